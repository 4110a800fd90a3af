* testmode tester: tone, thresholds, clock, sequencer in d_cosim and the line buffers, with figures
.include fixtures/rf_source.spice
.include fixtures/lg_coil.spice
.include fixtures/pad_esd.spice
.include fixtures/mixer_load.spice

* -25 dBm available from 50 ohm is 35.57 mV peak open-circuit
.param tone=35.57m
.param half={vdd/2}

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* tester tone, coil and pad
Vsrc vs 0 sin(0 {tone} 7e9)
Xsrc vs a rf_source
Xlg a rfin lg_coil
Xpad rfin 0 pad_esd

* tester pins: thresholds through 1 kohm, 100 MHz clock, reset, TEST
* The thresholds sit low, where the bottom-plate switches conduct at 1.08 V and -20 C. The hold
* node takes about 0.84 of each difference, so THLO - THREF = 3.3 mV puts the low comparison's
* flip near a 3.0 mV step at ss_hot (benches/detmc.sp, 3.04 mV over 50 seeds), midway between a
* zero step and the smallest judged step (6.22 mV, ss_cold code 1); HHI sits 91 to 101 mV above
* the held level over the four corners (runs/testmode/extracted).
Vthref thref_s 0 0.1
Vthlo thlo_s 0 0.1033
Vthhi thhi_s 0 0.22
Rthref thref_s thref 1k
Rthlo thlo_s thlo 1k
Rthhi thhi_s thhi 1k
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 10n 0 10.2n {vdd})
Rrst rst_s rst_n 50
* TEST stays low through the operating point and rises with the tone already on, so a
* detector bias that is still charging when the test starts shows in the zero phase.
Vtest test_s 0 pwl(0 0 15n 0 15.2n {vdd})
Rtest test_s test_in 50
Vgain gain_s 0 0
Rgain gain_s gain_in 50

Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb thref thlo thhi clo chi vdd 0 twiga
Xmix out vddm 0 mixer_load

* sequencer
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model to_line dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p
.model sequencer d_cosim simulation="ivlng" sim_args=["twiga_ctrl.vvp"]
Aseq_in [clk rst_n test_in gain_in gain_in clo chi] [d_clk d_rst_n d_test d_gain1 d_gain0 d_clo d_chi] to_logic
Aseq [d_clk d_rst_n d_test d_gain1 d_gain0 d_clo d_chi]
+ [d_s2 d_s1 d_s0 d_b2 d_b1 d_b0 d_zero d_trk d_az d_strb d_pass d_fail1 d_fail0 d_done] sequencer
Aseq_out [d_s2 d_s1 d_s0 d_b2 d_b1 d_b0 d_zero d_trk d_az d_strb d_pass d_fail1 d_fail0 d_done]
+ [q_s2 q_s1 q_s0 q_b2 q_b1 q_b0 q_zero q_trk q_az q_strb pass fail1 fail0 done] to_line

* every line into TWIGA through a kit buffer; the deck adds S0 and B0
XS2 s2 q_s2 vdd 0 sg13g2_buf_1
XS1 s1 q_s1 vdd 0 sg13g2_buf_1
XB2 b2 q_b2 vdd 0 sg13g2_buf_1
XB1 b1 q_b1 vdd 0 sg13g2_buf_1
XZERO zero q_zero vdd 0 sg13g2_buf_1
XTRK trk q_trk vdd 0 sg13g2_buf_1
XAZ az q_az vdd 0 sg13g2_buf_1
XSTRB strb q_strb vdd 0 sg13g2_buf_1
XTEST test test_in vdd 0 sg13g2_buf_1

.option method=trap
* Trapezoidal integration: on a 420 ns slice at ss_hot it ran 1.5 times faster than gear, whose
* damping read the code-0 DET step 1.4 mV (11 %) lower; gear's step limit of 10 or 20 ps changed
* neither, because truncation error sets the step
* KLU solves the extracted core's many finger devices about a third faster; the deck has no .noise
.option klu

.control
set num_threads=1
* The sequencer's A devices make XSPICE cut trtol from 7 to 1 for the whole circuit, so truncation
* error set a step of about 8 ps with many rejected points. With trtol back at 7 the 10 ps limit
* sets the step (runs/testmode/time/xtrtol_ss_hot.txt).
set xtrtol=7

* a deck may set sequencer_args first, for example to override twiga_ctrl's parameters
if $?sequencer_args
else
  set sequencer_args = ""
end
shell iverilog -g2012 $sequencer_args -o twiga_ctrl.vvp $ROOT/rtl/twiga_ctrl.sv
save v(xdut.det) v(xdut.hlo) v(xdut.hhi) v(strb) v(trk) v(pass) v(done) v(fail1) v(fail0)

* The transient pauses where DONE rises and then runs 25 ns on, so its length follows the
* sequencer's waits. A sequence that never ends runs to 4 us and voids the run.
stop when v(done) > 0.5
tran 10p 4u 0 10p
meas tran done_time when v(done)=0.5 rise=1
let t_end = done_time + 25n
delete all
stop when time > $&t_end
resume

* Strobes 1 to 4 judge the steering of codes 0 to 3, strobes 5 to 7 the removal of bank
* units 2, 1 and 0, each in alone, with the steering at code 3. Levels are read 1 ns
* before each edge, because the TRK and STRB edges kick DET, and every measure has a
* name of its own so that a failed one cannot reuse an earlier value.
let done_ns = done_time*1e9
let held = vector(8)
let level = vector(8)
let low = vector(8)
let high = vector(8)
foreach k 1 2 3 4 5 6 7
  meas tran hold_at$k when v(trk)=0.5 fall=$k
  meas tran strobe_at$k when v(strb)=0.5 rise=$k
  let before = hold_at$k - 1n
  meas tran held$k find v(xdut.det) at=$&before
  let before = strobe_at$k - 1n
  meas tran det$k find v(xdut.det) at=$&before
  meas tran hlo$k find v(xdut.hlo) at=$&before
  meas tran hhi$k find v(xdut.hhi) at=$&before
  let held[$k] = held$k
  let level[$k] = det$k
  let low[$k] = hlo$k
  let high[$k] = hhi$k
end

* zero phase: DET over its last 30 ns, which a bias still charging would move
let before = hold_at1 - 31n
meas tran zero_early find v(xdut.det) at=$&before
let zero_drift_mv = (held1 - zero_early)*1e3

* results 20 ns after DONE, every line then at code 3
let after = done_time + 20n
meas tran pass_v find v(pass) at=$&after
meas tran fail1_v find v(fail1) at=$&after
meas tran fail0_v find v(fail0) at=$&after
meas tran top_level find v(xdut.det) at=$&after

* Setting steps take each setting against the one below with all lines at their codes:
* the holds before strobes 1 to 4 see zero and codes 0 to 2, DONE sees code 3. The judged
* steps are the comparators' differences, steering (strobes 1 to 4) and bank (5 to 7).
let settings = vector(4)
let settings[0] = held[2] - held[1]
let settings[1] = held[3] - held[2]
let settings[2] = held[4] - held[3]
let settings[3] = top_level - held[4]
let settings = settings*1e3
let judged = (level - held)*1e3
let steering = judged[1,4]
let bank = judged[5,7]
let thresholds_low = (low - held)*1e3
let thresholds_high = (high - held)*1e3
let thresholds_low = thresholds_low[1,7]
let thresholds_high = thresholds_high[1,7]

* Strobe 1 sees the setting that the next hold keeps again, and strobes 5 to 7 the one after
* DONE, so DET at the strobe minus that later level is what was still settling.
let residual = vector(4)
let residual[0] = level[1] - held[2]
let residual[1] = level[5] - top_level
let residual[2] = level[6] - top_level
let residual[3] = level[7] - top_level
let residual = residual*1e3

let det_step_min_mv = vecmin(settings)
let steering_step_min_mv = vecmin(steering)
let bank_step_min_mv = vecmin(bank)
let judged_step_min_mv = min(steering_step_min_mv, bank_step_min_mv)
let judged_step_max_mv = max(vecmax(steering), vecmax(bank))
let settle_residual_max_mv = max(vecmax(residual), -vecmin(residual))
let seq_pass = pass_v gt 0.5
let fail_code = 2*(fail1_v gt 0.5) + (fail0_v gt 0.5)
let held = held[1,7]
let level = level[1,7]
let low = low[1,7]
let high = high[1,7]
echo held level before strobes 1 to 7, V: $&held
echo DET at strobes 1 to 7, V: $&level
echo HLO at strobes 1 to 7, V: $&low
echo HHI at strobes 1 to 7, V: $&high
echo setting steps, codes 0 to 3, mV: $&settings
echo judged steering steps, codes 0 to 3, mV: $&steering
echo judged bank steps, units 2, 1 and 0 at codes 1 to 3, mV: $&bank
echo HLO above the held level at strobes 1 to 7, mV: $&thresholds_low
echo HHI above the held level at strobes 1 to 7, mV: $&thresholds_high
echo DET at strobes 1, 5, 6 and 7 less its later level in the same setting, mV: $&residual
echo "done_ns = $&done_ns"
echo "zero_drift_mv = $&zero_drift_mv"
echo "settle_residual_max_mv = $&settle_residual_max_mv"
echo "steering_step_min_mv = $&steering_step_min_mv"
echo "bank_step_min_mv = $&bank_step_min_mv"
echo "judged_step_min_mv = $&judged_step_min_mv"
echo "judged_step_max_mv = $&judged_step_max_mv"
echo "fail_code = $&fail_code"
echo "det_step_min_mv = $&det_step_min_mv"
echo "seq_pass = $&seq_pass"
.endc
