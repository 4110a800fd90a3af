TWIGA det_settle: detector, bias and both comparators through the test sequence, planned waits against waits four times longer
.include ../spice/twiga.spice
.include fixtures/mixer_load.spice

* Waits in clock cycles as twiga_ctrl counts them (START, TRACK, ZERO_WAIT, WAIT, TOP_WAIT,
* LEVEL_WAIT); scale multiplies all of them for the reference run.
.param scale=1
.param w_start={6*scale} w_track={4*scale} w_zero={4*scale}
.param w_step={3*scale} w_top={4*scale} w_level={2*scale}
.param clk=10n edge=0.1n rise=50p ramp=0.5n

* Clock edges of the sequence. The zero phase starts at t0 (ZERO, TRK and AZ rise), hold k
* falls at h_k, the step under test is applied a clock later at m_k (ZERO falls at m1), strobe
* k rises at s_k, and TRK rises again with the bank move at r_k, two clocks after the strobe.
.param t0=40n
.param h1={t0 + w_start*clk} m1={h1 + clk} s1={m1 + w_zero*clk}
.param r2={s1 + 2*clk} h2={r2 + w_track*clk} m2={h2 + clk} s2={m2 + w_step*clk}
.param r3={s2 + 2*clk} h3={r3 + w_track*clk} m3={h3 + clk} s3={m3 + w_step*clk}
.param r4={s3 + 2*clk} h4={r4 + w_track*clk} m4={h4 + clk} s4={m4 + w_top*clk}
.param r5={s4 + 2*clk} h5={r5 + w_track*clk} m5={h5 + clk} s5={m5 + w_level*clk}
.param r6={s5 + 2*clk} h6={r6 + w_track*clk} m6={h6 + clk} s6={m6 + w_level*clk}
.param r7={s6 + 2*clk} h7={r7 + w_track*clk} m7={h7 + clk} s7={m7 + w_level*clk}
.param t_end={s7 + 2*clk}

* OUT in each state of the sequence, from benches/det_levels.sp on the extracted core with the
* detector of the first cut: DC level of codes 0 to 3 (V) and the tone's open-circuit amplitude
* behind RD (V), which is OUT's tone there divided by the share of it that reaches OUT in
* test mode with that detector (an ac run of this drive at 7 GHz). States: code 0; steering at code 1,
* bank at code 0; code 1; steering 2, bank 1; code 2; steering 3, bank 2; steering 3 with
* bank unit 2 alone; code 3; steering 3 with unit 1 alone. Unit 0 alone is steering 3, bank 2.
.param dc_tt_0=1.0622 dc_tt_1=1.01923 dc_tt_2=0.937855 dc_tt_3=0.815065
.param dc_sh_0=0.929067 dc_sh_1=0.88226 dc_sh_2=0.793519 dc_sh_3=0.658133
.param dc_sc_0=0.97943 dc_sc_1=0.947925 dc_sc_2=0.888552 dc_sc_3=0.800983
.param dc_fc_0=1.19094 dc_fc_1=1.15052 dc_fc_2=1.07424 dc_fc_3=0.961012
.param share_tt=0.7288 share_sh=0.7390 share_sc=0.7391 share_fc=0.7210
.param a_tt_0={0.0261952/share_tt} a_tt_1={0.031623/share_tt} a_tt_2={0.0367902/share_tt}
+ a_tt_3={0.0488265/share_tt} a_tt_4={0.0528408/share_tt} a_tt_5={0.0700665/share_tt}
+ a_tt_6={0.0583246/share_tt} a_tt_7={0.0762068/share_tt} a_tt_8={0.0682808/share_tt}
.param a_sh_0={0.024188/share_sh} a_sh_1={0.0289091/share_sh} a_sh_2={0.0338174/share_sh}
+ a_sh_3={0.0444417/share_sh} a_sh_4={0.0483197/share_sh} a_sh_5={0.0632345/share_sh}
+ a_sh_6={0.0524252/share_sh} a_sh_7={0.0691661/share_sh} a_sh_8={0.0615871/share_sh}
.param a_sc_0={0.0226835/share_sc} a_sc_1={0.0270072/share_sc} a_sc_2={0.0307056/share_sc}
+ a_sc_3={0.0405925/share_sc} a_sc_4={0.0436734/share_sc} a_sc_5={0.0580032/share_sc}
+ a_sc_6={0.0488488/share_sc} a_sc_7={0.0629361/share_sc} a_sc_8={0.0566301/share_sc}
.param a_fc_0={0.0274641/share_fc} a_fc_1={0.0334914/share_fc} a_fc_2={0.038494/share_fc}
+ a_fc_3={0.0515263/share_fc} a_fc_4={0.0552618/share_fc} a_fc_5={0.0737555/share_fc}
+ a_fc_6={0.062232/share_fc} a_fc_7={0.0793485/share_fc} a_fc_8={0.0720174/share_fc}

* The corner is told apart by the supply and the temperature, which only a B source can read.
.param fc={vdd > 1.25} sc={vdd < 1.15} tc={1 - fc - sc}
Bhot hot 0 v = temper > 50
Bcold cold 0 v = temper < 0
Bdc0 dc0 0 v = {fc*dc_fc_0} + {sc*dc_sh_0}*v(hot) + {sc*dc_sc_0}*v(cold) + {tc*dc_tt_0}
Bdc1 dc1 0 v = {fc*dc_fc_1} + {sc*dc_sh_1}*v(hot) + {sc*dc_sc_1}*v(cold) + {tc*dc_tt_1}
Bdc2 dc2 0 v = {fc*dc_fc_2} + {sc*dc_sh_2}*v(hot) + {sc*dc_sc_2}*v(cold) + {tc*dc_tt_2}
Bdc3 dc3 0 v = {fc*dc_fc_3} + {sc*dc_sh_3}*v(hot) + {sc*dc_sc_3}*v(cold) + {tc*dc_tt_3}
Ba0 a0 0 v = {fc*a_fc_0} + {sc*a_sh_0}*v(hot) + {sc*a_sc_0}*v(cold) + {tc*a_tt_0}
Ba1 a1 0 v = {fc*a_fc_1} + {sc*a_sh_1}*v(hot) + {sc*a_sc_1}*v(cold) + {tc*a_tt_1}
Ba2 a2 0 v = {fc*a_fc_2} + {sc*a_sh_2}*v(hot) + {sc*a_sc_2}*v(cold) + {tc*a_tt_2}
Ba3 a3 0 v = {fc*a_fc_3} + {sc*a_sh_3}*v(hot) + {sc*a_sc_3}*v(cold) + {tc*a_tt_3}
Ba4 a4 0 v = {fc*a_fc_4} + {sc*a_sh_4}*v(hot) + {sc*a_sc_4}*v(cold) + {tc*a_tt_4}
Ba5 a5 0 v = {fc*a_fc_5} + {sc*a_sh_5}*v(hot) + {sc*a_sc_5}*v(cold) + {tc*a_tt_5}
Ba6 a6 0 v = {fc*a_fc_6} + {sc*a_sh_6}*v(hot) + {sc*a_sc_6}*v(cold) + {tc*a_tt_6}
Ba7 a7 0 v = {fc*a_fc_7} + {sc*a_sh_7}*v(hot) + {sc*a_sc_7}*v(cold) + {tc*a_tt_7}
Ba8 a8 0 v = {fc*a_fc_8} + {sc*a_sh_8}*v(hot) + {sc*a_sc_8}*v(cold) + {tc*a_tt_8}

* OUT's DC level follows each steering move as the extracted core did at ss_hot (det_levels,
* move from code 0 to code 1, normalized). The step lags the line by 8 ns and still moves
* 0.3 mV/ns 30 ns later, while the bias lines of the core settle, so an ideal ramp would
* hide the slow part that reaches the detector.
.func settle(x) pwl(min(max(x, 0), 199n), 0n,0, 1n,0.0376, 2n,0.0149, 3n,-0.0312, 4n,-0.0500, 5n,-0.0518,
+ 6n,-0.0390, 7n,0.0045, 8n,0.0942, 9n,0.2147, 10n,0.3426, 11n,0.4596, 12n,0.5567, 13n,0.6330, 14n,0.6913,
+ 15n,0.7357, 16n,0.7699, 17n,0.7968, 18n,0.8186, 19n,0.8368, 20n,0.8524, 21n,0.8661, 22n,0.8785, 23n,0.8897,
+ 24n,0.9000, 25n,0.9095, 26n,0.9183, 27n,0.9264, 28n,0.9340, 29n,0.9411, 30n,0.9476, 32.5n,0.9620, 35n,0.9738,
+ 37.5n,0.9835, 40n,0.9914, 42.5n,0.9978, 45n,1.0028, 47.5n,1.0067, 50n,1.0098, 52.5n,1.0120, 55n,1.0137,
+ 57.5n,1.0148, 60n,1.0155, 65n,1.0159, 70n,1.0154, 75n,1.0143, 80n,1.0130, 85n,1.0115, 90n,1.0100, 95n,1.0085,
+ 100n,1.0071, 105n,1.0059, 110n,1.0048, 115n,1.0038, 120n,1.0029, 130n,1.0016, 140n,1.0006, 150n,1.0000,
+ 160n,0.9997, 170n,0.9996, 180n,0.9997, 190n,0.9998, 199n,1.0000)
Blevel level 0 v = v(dc0) + (v(dc1) - v(dc0))*settle(time - {m2 + edge}) + (v(dc2) - v(dc1))*settle(time - {m3 + edge})
+ + (v(dc3) - v(dc2))*settle(time - {m4 + edge})
* the tone moves with every move, over ramp, at the clock edge that moves the lines
Bamp amp 0 v = v(a0) + (v(a1) - v(a0))*min(max((time - {m2 + edge})/{ramp}, 0), 1) + (v(a2) - v(a1))*min(max((time - {r3 + edge})/{ramp}, 0), 1) + (v(a3) - v(a2))*min(max((time - {m3 + edge})/{ramp}, 0), 1)
+ + (v(a4) - v(a3))*min(max((time - {r4 + edge})/{ramp}, 0), 1) + (v(a5) - v(a4))*min(max((time - {m4 + edge})/{ramp}, 0), 1) + (v(a6) - v(a5))*min(max((time - {r5 + edge})/{ramp}, 0), 1)
+ + (v(a7) - v(a6))*min(max((time - {m5 + edge})/{ramp}, 0), 1) + (v(a8) - v(a7))*min(max((time - {r6 + edge})/{ramp}, 0), 1) + (v(a7) - v(a8))*min(max((time - {m6 + edge})/{ramp}, 0), 1)
+ + (v(a5) - v(a7))*min(max((time - {r7 + edge})/{ramp}, 0), 1) + (v(a7) - v(a5))*min(max((time - {m7 + edge})/{ramp}, 0), 1)
Btone tone 0 v = v(level) + v(amp)*sin(2*pi*7e9*time)
Rd tone out 190
Cout out 0 60f
VDDM vddm 0 {vdd}
Xmix out vddm 0 mixer_load

VDD vdd 0 {vdd}

* thresholds as the tester sets them, through 1 kohm
Vthref thref_s 0 0.1
Vthlo thlo_s 0 0.1033
Vthhi thhi_s 0 0.22
Rthref thref_s thref 1k
Rthlo thlo_s thlo 1k
Rthhi thhi_s thhi 1k

* lines as twiga_ctrl drives them, each through a kit buffer; TEST rises at 10 ns, after the
* operating point with TEST low
.func up(t) {t + edge} 
.func dn(t) {t + edge + rise}
Vtest test_q 0 pwl(0 0 {up(10n)} 0 {dn(10n)} {vdd})
Vzero zero_q 0 pwl(0 0 {up(t0)} 0 {dn(t0)} {vdd} {up(m1)} {vdd} {dn(m1)} 0)
Vtrk trk_q 0 pwl(0 0 {up(t0)} 0 {dn(t0)} {vdd} {up(h1)} {vdd} {dn(h1)} 0
+ {up(r2)} 0 {dn(r2)} {vdd} {up(h2)} {vdd} {dn(h2)} 0 {up(r3)} 0 {dn(r3)} {vdd} {up(h3)} {vdd} {dn(h3)} 0
+ {up(r4)} 0 {dn(r4)} {vdd} {up(h4)} {vdd} {dn(h4)} 0 {up(r5)} 0 {dn(r5)} {vdd} {up(h5)} {vdd} {dn(h5)} 0
+ {up(r6)} 0 {dn(r6)} {vdd} {up(h6)} {vdd} {dn(h6)} 0 {up(r7)} 0 {dn(r7)} {vdd} {up(h7)} {vdd} {dn(h7)} 0)
Vaz az_q 0 pwl(0 0 {up(t0)} 0 {dn(t0)} {vdd} {up(h1-clk)} {vdd} {dn(h1-clk)} 0
+ {up(r2)} 0 {dn(r2)} {vdd} {up(h2-clk)} {vdd} {dn(h2-clk)} 0 {up(r3)} 0 {dn(r3)} {vdd} {up(h3-clk)} {vdd} {dn(h3-clk)} 0
+ {up(r4)} 0 {dn(r4)} {vdd} {up(h4-clk)} {vdd} {dn(h4-clk)} 0 {up(r5)} 0 {dn(r5)} {vdd} {up(h5-clk)} {vdd} {dn(h5-clk)} 0
+ {up(r6)} 0 {dn(r6)} {vdd} {up(h6-clk)} {vdd} {dn(h6-clk)} 0 {up(r7)} 0 {dn(r7)} {vdd} {up(h7-clk)} {vdd} {dn(h7-clk)} 0)
Vstrb strb_q 0 pwl(0 0 {up(s1)} 0 {dn(s1)} {vdd} {up(s1+clk)} {vdd} {dn(s1+clk)} 0
+ {up(s2)} 0 {dn(s2)} {vdd} {up(s2+clk)} {vdd} {dn(s2+clk)} 0 {up(s3)} 0 {dn(s3)} {vdd} {up(s3+clk)} {vdd} {dn(s3+clk)} 0
+ {up(s4)} 0 {dn(s4)} {vdd} {up(s4+clk)} {vdd} {dn(s4+clk)} 0 {up(s5)} 0 {dn(s5)} {vdd} {up(s5+clk)} {vdd} {dn(s5+clk)} 0
+ {up(s6)} 0 {dn(s6)} {vdd} {up(s6+clk)} {vdd} {dn(s6+clk)} 0 {up(s7)} 0 {dn(s7)} {vdd} {up(s7+clk)} {vdd} {dn(s7+clk)} 0)
XTEST test test_q vdd 0 sg13g2_buf_1
XZERO zero zero_q vdd 0 sg13g2_buf_1
XTRK trk trk_q vdd 0 sg13g2_buf_1
XAZ az az_q vdd 0 sg13g2_buf_1
XSTRB strb strb_q vdd 0 sg13g2_buf_1

* the blocks as the top wires them
Xbias vb1 vcas vbd vdd 0 twiga_bias
Xdet out test zero trk thref thlo thhi det hlo hhi vbd vdd 0 twiga_det
Xcmplo det hlo strb az clo clon test vbd vdd 0 twiga_cmp
Xcmphi det hhi strb az chi chin test vbd vdd 0 twiga_cmp

.option method=trap

.control
set num_threads=1
save v(det) v(hlo) v(hhi) v(trk) v(strb) v(clo) v(chi) v(out) v(xdet.xskb.d)

* results of both runs, made before the first analysis so that every plot sees them
let judged_run = vector(7)
let judged_ref = vector(7)
let held_run = vector(7)
let level_run = vector(7)
let low_run = vector(7)
let high_run = vector(7)
let track_error = vector(7)
let decided = vector(7)
let zero_drift = vector(2)
let det_low = vector(2)
let ripple = vector(2)
let r = 0
let before = 0
let after = 0

* The planned waits first, then the reference with every wait four times longer. Levels are
* read 1 ns before each hold and each strobe, because the TRK and STRB edges kick DET.
foreach waits 1 4
  alterparam scale = $waits
  reset
  * cycles from t0 to two clocks after strobe 7: the waits (6 start, 4 zero, 2 x 3 steering,
  * 4 top, 3 x 2 level, 6 x 3 track) and three fixed cycles around each later hold
  let cycles = $waits*44 + 1 + 6*3 + 2
  let t_stop = 40n + cycles*10n
  tran 10p $&t_stop 0 10p
  foreach k 1 2 3 4 5 6 7
    let i = $k - 1
    meas tran hold_at$k when v(trk)=0.5 fall=$k
    meas tran strobe_at$k when v(strb)=0.5 rise=$k
    let before = hold_at$k - 1n
    meas tran held$k find v(det) at=$&before
    meas tran hlo_held$k find v(hlo) at=$&before
    meas tran hhi_held$k find v(hhi) at=$&before
    let before = strobe_at$k - 1n
    meas tran det$k find v(det) at=$&before
    meas tran hlo$k find v(hlo) at=$&before
    meas tran hhi$k find v(hhi) at=$&before
    let after = strobe_at$k + 5n
    meas tran clo$k find v(clo) at=$&after
    meas tran chi$k find v(chi) at=$&after
    if $waits eq 1
      let judged_run[$&i] = (det$k - held$k)*1e3
      let held_run[$&i] = held$k
      let level_run[$&i] = det$k
      let low_run[$&i] = (hlo$k - held$k)*1e3
      let high_run[$&i] = (hhi$k - held$k)*1e3
      let track_error[$&i] = max(abs(hlo_held$k - held$k), abs(hhi_held$k - held$k))*1e3
      let decided[$&i] = (clo$k gt 0.5) - (chi$k gt 0.5)
    else
      let judged_ref[$&i] = (det$k - held$k)*1e3
    end
  end
  let r = ($waits - 1)/3
  let before = hold_at1 - 51n
  meas tran zero_early find v(det) at=$&before
  let zero_drift[$&r] = (held1 - zero_early)*1e3
  let before = strobe_at7 - 1n
  meas tran det_min min v(det) from=10n to=$&before
  let det_low[$&r] = det_min
  let after = strobe_at7 - 1n - 10/7e9
  meas tran ripple_pp pp v(det) from=$&after to=$&before
  let ripple[$&r] = ripple_pp*1e3
end

let residual = judged_run - judged_ref
let steering = judged_run[0,3]
let bank = judged_run[4,6]
echo held levels before holds 1 to 7, V: $&held_run
echo DET before strobes 1 to 7, V: $&level_run
echo judged steps, planned waits, mV: $&judged_run
echo judged steps, waits four times longer, mV: $&judged_ref
echo residual, mV: $&residual
echo HLO above the held level at strobes 1 to 7, mV: $&low_run
echo HHI above the held level at strobes 1 to 7, mV: $&high_run
echo HLO and HHI against DET before each hold, largest, mV: $&track_error
echo decisions, 1 for CLO high and CHI low: $&decided
let residual_max_mv = max(vecmax(residual), -vecmin(residual))
let judged_step_min_mv = vecmin(judged_run)
let judged_step_max_mv = vecmax(judged_run)
let steering_step_min_mv = vecmin(steering)
let top_over_next = judged_run[3]/judged_run[2]
let zero_drift_mv = zero_drift[0]
let det_min_v = det_low[0]
let ripple_top_mv = ripple[1]
let track_error_max_mv = vecmax(track_error)
let passed = vecmin(decided)
echo "residual_max_mv = $&residual_max_mv"
echo "judged_step_min_mv = $&judged_step_min_mv"
echo "judged_step_max_mv = $&judged_step_max_mv"
echo "steering_step_min_mv = $&steering_step_min_mv"
echo "top_over_next = $&top_over_next"
echo "zero_drift_mv = $&zero_drift_mv"
echo "det_min_v = $&det_min_v"
echo "ripple_top_mv = $&ripple_top_mv"
echo "track_error_max_mv = $&track_error_max_mv"
echo "seq_pass = $&passed"
.endc
.end
