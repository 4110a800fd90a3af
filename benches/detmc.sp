TWIGA detmc: detector and both comparators alone, effective low threshold of one mismatch sample
.include ../spice/twiga.spice
.include fixtures/mixer_load.spice

* OUT at code 0 seen from the detector: the tone on OUT's DC level through RD, the core's
* share of the OUT capacitance budget and the next stage's gate. out_drop is the drop across
* RD at code 0. The tone's amplitude is the voltage of Vamp, so that it can be altered while
* a transient is paused.
.param amp=0
.param out_drop=0.13
Vamp tone_amp 0 {amp}
Btone tone 0 v = {vdd-out_drop} + v(tone_amp)*sin(2*pi*7e9*time)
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

* Lines as twiga_ctrl drives them on the 100 MHz clock. The control section sets their times from
* the sequencer's waits, and the noise analysis sets every line but STRB high.
Vtest test_q 0 pwl(0 0 1n 0)
Vzero zero_q 0 pwl(0 0 1n 0)
Vtrk trk_q 0 pwl(0 0 1n 0)
Vaz az_q 0 pwl(0 0 1n 0)
Vstrb1 strb_q strb_m pwl(0 0 1n 0)
Vstrb2 strb_m 0 pulse(0 {vdd} 1u 50p 50p 9.95n 1u)
XTEST test test_q vdd 0 sg13g2_buf_1
XZERO zero zero_q vdd 0 sg13g2_buf_1
XTRK trk trk_q vdd 0 sg13g2_buf_1
XAZ az az_q vdd 0 sg13g2_buf_1
XSTRB strb strb_q vdd 0 sg13g2_buf_1

* the blocks as the top wires them; Iprobe is the noise and gain input of the low comparator
* and is open in the transient
Xbias vb1 vcas vbd vdd 0 twiga_bias
Xdet out test zero trk thref thlo thhi det hlo hhi vbd vdd 0 twiga_det
Iprobe 0 hlo dc 0 ac 1u
.nodeset v(clo)=0 v(clon)=1 v(chi)=0 v(chin)=1
Xcmplo det hlo strb az clo clon test vbd vdd 0 twiga_cmp
Xcmphi det hhi strb az chi chin test vbd vdd 0 twiga_cmp

.option method=gear

.control
set num_threads=1
save v(det) v(hlo) v(clo) v(chi) v(xcmplo.gp) v(xcmplo.gn) v(xcmplo.x) v(xcmplo.y)

* twiga_ctrl's default waits, in 10 ns cycles (tests/test_detmc.py compares them with the RTL)
let cycle = 10n
let start_cycles = 6
let track_cycles = 4
let zero_wait_cycles = 4
let wait_cycles = 3

* Line times as the tester sees them: TEST rises at 15 ns, the synchroniser and IDLE take the edges
* at 20 and 30 ns, and the zero phase starts at 40 ns. The first strobe judges a healthy code-0
* step against the zero level, the second hold keeps that level, and the search strobes follow the
* wait of codes 1 and 2 and then come every wait_cycles, so that each comparison of the search
* starts from an auto-zero that has just recovered from a real comparison.
let supply = @vdd[dc]
let edge = 0.1n
let ramp = 50p
let t_test = 15n + edge
let t_on = 4*cycle + edge
let t_az = t_on + (start_cycles - 1)*cycle
let t_hold = t_on + start_cycles*cycle
let t_zero = t_hold + cycle
let t_healthy = t_zero + zero_wait_cycles*cycle
let t_track = t_healthy + 2*cycle
let t_az2 = t_track + (track_cycles - 1)*cycle
let t_hold2 = t_track + track_cycles*cycle
let t_search = t_hold2 + (wait_cycles + 1)*cycle
let strobe_period = wait_cycles*cycle
let width = cycle - 2*ramp
let e1 = t_test + ramp
alter @vtest[pwl] = [ 0 0 $&t_test 0 $&e1 $&supply ]
let e1 = t_on + ramp
let e2 = t_zero + ramp
alter @vzero[pwl] = [ 0 0 $&t_on 0 $&e1 $&supply $&t_zero $&supply $&e2 0 ]
let e2 = t_hold + ramp
let e3 = t_track + ramp
let e4 = t_hold2 + ramp
alter @vtrk[pwl] = [ 0 0 $&t_on 0 $&e1 $&supply $&t_hold $&supply $&e2 0 $&t_track 0 $&e3 $&supply $&t_hold2 $&supply $&e4 0 ]
let e2 = t_az + ramp
let e4 = t_az2 + ramp
alter @vaz[pwl] = [ 0 0 $&t_on 0 $&e1 $&supply $&t_az $&supply $&e2 0 $&t_track 0 $&e3 $&supply $&t_az2 $&supply $&e4 0 ]
let e1 = t_healthy + ramp
let e2 = t_healthy + cycle - ramp
let e3 = t_healthy + cycle
alter @vstrb1[pwl] = [ 0 0 $&t_healthy 0 $&e1 $&supply $&e2 $&supply $&e3 0 ]
alter @vstrb2[pulse] = [ 0 $&supply $&t_search $&ramp $&ramp $&width $&strobe_period ]

* The DET step is read 1 ns before a strobe against the level 1 ns before the hold, as the
* testmode bench reads it, and HLO's step and AIM, the low comparator's latch input (GP less
* GN), at the same time. The decision is read 0.8 ns after STRB falls, and REGEN is the time
* from the strobe's edge until the first of the latch nodes X and Y crosses half the supply.
* Every measure has a name of its own, so that a failed one cannot pass on an earlier value and
* voids the run instead.
echo "trial amp_v step_mv clo chi hlo_mv aim_mv regen_ps" > detmc_trials.txt

* Search settings. The aiming constants come from the seeds at ss_hot in
* runs/detmc/search_ss_hot.txt, on the comparator before XCB1. There AIM rose by 33.7 to 36.7 mV
* for each mV of step, and 31.8 to 37.0 on the 50 seeds of runs/detmc/ss_hot_50.txt. The latch
* threshold lies at -10 to 10 mV of AIM. Between the zero trial and 30 mV from that threshold REGEN
* grows by about 110 ps for each e-fold that the distance shrinks (93 to 102 ps within 60 mV). The
* search's DET gain is 0.97 to 1.12 times what the healthy step gives, and DET lags by about 5 % of
* its latest move when it is read. Other corners only cost more trials.
let resolution_mv = 0.1
let strobes_max = 12
let margin_mv = 0.02
let confidence_mv = 0.02
let reach_mv = 5
let lag = 0.05
let healthy_ratio = 1.04
let aim_gain = 35
let aim_prior_mv = 0
let aim_spread_mv = 5
let regen_tau_ps = 110
let regen_near_mv = 30

* search state, set before the first analysis so that every plot sees it
let steps = vector(strobes_max)*0
let aims = vector(strobes_max)*0
let regens = vector(strobes_max)*0
let decisions = vector(strobes_max)*0
let squares = vector(strobes_max)*0
let zero_step = 0
let zero_aim = 0
let lo_step = 0
let hi_step = 1e3
let lo_aim = 0
let hi_aim = 1e3
let regen_t0 = 0
let sq = 0
let last = 0
let j = 0
let i = 0
let nearest = 0
let step_mv = 0
let hlo_mv = 0
let aim_mv = 0
let regen_ps = 0
let clo_d = 0
let chi_d = 0
let a = 0
let pause = 0
let before = 0
let edge_at = 0
let half = supply/2
let latch_mv = 0
let distance = 0
let weight = 0
let num = 0
let den = 0
let slope = 0
let estimate = 0
let target = 0
let gain_sq = 0
let step_healthy_mv = 0

* One transient with a 20 ps step limit, which resolves the tone in seven points. The tone has
* the amplitude of code 0 from the start (amp_healthy), as the tester's tone has with TEST low.
* amp_healthy gives the code-0 step of the testmode run at ss_hot (12.1 mV against 12.0 mV).
* The transient pauses 0.8 ns after each search strobe falls and the tone's next amplitude is
* applied there. The first search strobe keeps the held amplitude (the zero step, CLO must stay
* low) and the last takes a large tone (CLO must be set). The decisions alone bracket the
* threshold, and AIM and REGEN only choose the next step. AIM is nearly linear in the step, so the
* zero trial and the latest give the step at any AIM, and the latch's own threshold in AIM is
* estimated from the regeneration times. The search ends at a gap of resolution_mv.
let amp_healthy = 0.0398
let amp_large = 0.06
let sq = amp_healthy^2
alter vamp dc = $&amp_healthy
let pause = t_search + cycle + 0.8n
stop when time > $&pause
* the transient reaches past the last strobe that strobes_max allows
let t_stop = pause + strobe_period*(strobes_max - 1) + 1n
tran 20p $&t_stop 0 20p
let before = t_hold - 1n
meas tran held_zero find v(det) at=$&before
let before = t_healthy - 1n
meas tran level_healthy find v(det) at=$&before
meas tran hlo_healthy find v(hlo) at=$&before
meas tran gp_healthy find v(xcmplo.gp) at=$&before
meas tran gn_healthy find v(xcmplo.gn) at=$&before
let latch_high = (v(xcmplo.x) + v(xcmplo.y) + abs(v(xcmplo.x) - v(xcmplo.y)))/2
meas tran regen_healthy when latch_high=$&half rise=1 from=$&t_healthy
let before = t_healthy + cycle + 0.8n
meas tran clo_healthy find v(clo) at=$&before
meas tran chi_healthy find v(chi) at=$&before
let step_mv = (level_healthy - held_zero)*1e3
let hlo_mv = (hlo_healthy - held_zero)*1e3
let aim_mv = (gp_healthy - gn_healthy)*1e3
let regen_ps = (regen_healthy - t_healthy)*1e12
let clo_d = clo_healthy gt 0.5
let chi_d = chi_healthy gt 0.5
let step_healthy_mv = step_mv
echo "healthy $&amp_healthy $&step_mv $&clo_d $&chi_d $&hlo_mv $&aim_mv $&regen_ps" >> detmc_trials.txt
let before = t_hold2 - 1n
meas tran held_search find v(det) at=$&before

let j = 0
while j < strobes_max
  set t = "$&j"
  let edge_at = t_search + strobe_period*j
  let before = edge_at - 1n
  let pause = edge_at + cycle + 0.8n
  meas tran level$t find v(det) at=$&before
  meas tran hlo$t find v(hlo) at=$&before
  meas tran gp$t find v(xcmplo.gp) at=$&before
  meas tran gn$t find v(xcmplo.gn) at=$&before
  meas tran clo$t find v(clo) at=$&pause
  meas tran chi$t find v(chi) at=$&pause
  let latch_high = (v(xcmplo.x) + v(xcmplo.y) + abs(v(xcmplo.x) - v(xcmplo.y)))/2
  meas tran regen$t when latch_high=$&half rise=1 from=$&edge_at
  let step_mv = (level$t - held_search)*1e3
  let hlo_mv = (hlo$t - held_search)*1e3
  let aim_mv = (gp$t - gn$t)*1e3
  let regen_ps = (regen$t - edge_at)*1e12
  let clo_d = clo$t gt 0.5
  let chi_d = chi$t gt 0.5
  let a = sqrt(sq)
  echo "trial $&a $&step_mv $&clo_d $&chi_d $&hlo_mv $&aim_mv $&regen_ps" >> detmc_trials.txt
  if last
    break
  end
  let steps[j] = step_mv
  let aims[j] = aim_mv
  let regens[j] = regen_ps
  let decisions[j] = clo_d
  let squares[j] = sq

  * The zero trial sets the time origin of the regeneration, taking its own distance from the
  * latch threshold to be that from aim_prior_mv. The latch is far from metastable there, so
  * the error is small against the spread of that origin between samples.
  if j eq 0
    let zero_step = step_mv
    let zero_aim = aim_mv
    let lo_step = step_mv
    let lo_aim = aim_mv
    let distance = abs(aim_mv - aim_prior_mv)
    if distance < 1
      let distance = 1
    end
    let regen_t0 = regen_ps + regen_tau_ps*ln(distance)
  end

  * bracket
  if clo_d
    if step_mv < hi_step
      let hi_step = step_mv
    end
    if aim_mv < hi_aim
      let hi_aim = aim_mv
    end
  else
    if step_mv > lo_step
      let lo_step = step_mv
    end
    if aim_mv > lo_aim
      let lo_aim = aim_mv
    end
  end

  * end of the search; a tone that moves DET by less than 10 uV ends it undecided
  if hi_step - lo_step <= resolution_mv
    let last = 1
  end
  if j gt 0
    if step_mv - zero_step < 0.01
      let last = 1
    end
  end
  if j eq strobes_max - 2
    let last = 1
  end

  if last
    let sq = amp_large^2
  else
    * The latch threshold in AIM is the prior, pulled by each aimed trial whose regeneration
    * gives a distance below regen_near_mv. The side comes from the decision, and the weight
    * allows a quarter of the distance in error. The threshold is kept inside the span that
    * the decisions leave for it.
    let num = aim_prior_mv/aim_spread_mv^2
    let den = 1/aim_spread_mv^2
    let i = 1
    while i <= j
      let distance = exp((regen_t0 - regens[i])/regen_tau_ps)
      if distance < regen_near_mv
        let weight = 1/(0.25*distance + 0.3)^2
        if decisions[i]
          let num = num + weight*(aims[i] - distance)
        else
          let num = num + weight*(aims[i] + distance)
        end
        let den = den + weight
      end
      let i = i + 1
    end
    let latch_mv = num/den
    if hi_aim - lo_aim > 0.6
      let latch_mv = min(max(latch_mv, lo_aim + 0.3), hi_aim - 0.3)
    else
      let latch_mv = (lo_aim + hi_aim)/2
    end

    * step at that AIM, from the trial nearest to it and the slope from the zero trial
    if j eq 0
      let slope = aim_gain
    else
      let slope = (aim_mv - zero_aim)/(step_mv - zero_step)
    end
    let nearest = 0
    let i = 1
    while i <= j
      if abs(aims[i] - latch_mv) < abs(aims[nearest] - latch_mv)
        let nearest = i
      end
      let i = i + 1
    end
    let estimate = steps[nearest] + (latch_mv - aims[nearest])/slope
    if slope < aim_gain/4
      if hi_step > 100
        let estimate = lo_step + 1
      else
        let estimate = (lo_step + hi_step)/2
      end
    end

    * Next target: the middle of a gap that one more decision closes either way, the far end
    * of the resolution from a bracketing step when the estimate lies that close to it, and
    * otherwise the estimate, inside the gap.
    if hi_step - lo_step <= 2*(resolution_mv - margin_mv)
      let target = (lo_step + hi_step)/2
    else
      let target = min(max(estimate, lo_step + margin_mv), hi_step - margin_mv)
      let target = min(target, lo_step + reach_mv)
      if estimate > lo_step
        if estimate < lo_step + resolution_mv - margin_mv - confidence_mv
          let target = lo_step + resolution_mv - margin_mv
        end
      end
      if estimate < hi_step
        if estimate > hi_step - resolution_mv + margin_mv + confidence_mv
          let target = hi_step - resolution_mv + margin_mv
        end
      end
    end

    * DET still lags by lag of its latest move when it is read, so each step is taken as that
    * mix of the last two amplitudes, on a straight line in amp^2 through the zero trial. The
    * first move scales the healthy step by healthy_ratio.
    if j eq 0
      let sq = amp_healthy^2*(1 + (target - zero_step)/((1 - lag)*healthy_ratio*step_healthy_mv))
    else
      let gain_sq = (step_mv - zero_step)/((1 - lag)*(sq - amp_healthy^2) + lag*(squares[j-1] - amp_healthy^2))
      let sq = amp_healthy^2 + ((target - zero_step)/gain_sq - lag*(sq - amp_healthy^2))/(1 - lag)
    end
  end
  let a = sqrt(sq)
  alter vamp dc = $&a
  let j = j + 1

  * A stop on time equal to the pause was passed over at some strobes, so each pause is the
  * first point after its time, and the stop is replaced before every resume.
  let pause = t_search + cycle + 0.8n + strobe_period*j
  delete all
  stop when time > $&pause
  resume
end
delete all

* Noise of the low comparator's first stage with AZ high, so that every node has a DC
* path. Its output noise is referred to the input by the gain at 1 MHz, because an
* input-referred total grows without bound above the stage's pole.
alterparam amp = 0
reset
alter @vtest[pwl] = [ 0 $&supply 1n $&supply ]
alter @vzero[pwl] = [ 0 $&supply 1n $&supply ]
alter @vtrk[pwl] = [ 0 $&supply 1n $&supply ]
alter @vaz[pwl] = [ 0 $&supply 1n $&supply ]
alter @vstrb1[pwl] = [ 0 0 1n 0 ]
op
ac lin 1 1e6 1e6
let pre_gain = mag(v(xcmplo.a1p) - v(xcmplo.a1n))/mag(v(det) - v(hlo))
set pre_gain = "$&pre_gain"
* the integrated totals are the current plot after the noise analysis
noise v(xcmplo.a1p, xcmplo.a1n) iprobe dec 20 1e6 1e10
let noise_mv = onoise_total*1e3/$pre_gain
echo "preamp_noise_mv $&noise_mv" >> detmc_trials.txt
echo "preamp_gain = $pre_gain"
.endc
.end
