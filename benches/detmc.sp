TWIGA detmc: detector and both comparators alone, effective low threshold of one mismatch sample
.include ../spice/twiga.spice
.include fixtures/mixer_load.spice

* OUT at code 0 seen from the detector: the tone on OUT's DC level through RD, the core's
* share of the OUT capacitance budget and the next stage's gate. out_drop is the drop across
* RD at code 0. The tone's amplitude is the voltage of Vamp, so that it can be altered while
* a transient is paused.
.param amp=0
.param out_drop=0.13
.param noisemode=0
Vamp tone_amp 0 {amp}
Btone tone 0 v = {vdd-out_drop} + v(tone_amp)*sin(2*pi*7e9*time)
Rd tone out 190
Cout out 0 60f
VDDM vddm 0 {vdd}
Xmix out vddm 0 mixer_load

VDD vdd 0 {vdd}

* thresholds as the tester sets them, through 1 kohm
Vthref thref_s 0 0.1
Vthlo thlo_s 0 0.1040
Vthhi thhi_s 0 0.22
Rthref thref_s thref 1k
Rthlo thlo_s thlo 1k
Rthhi thhi_s thhi 1k

* Lines as twiga_ctrl drives them for code 0 on the 100 MHz clock: TEST rises after the
* operating point, two clocks of synchronizer, then ZERO, TRK and AZ rise at 40 ns. AZ falls
* one clock before TRK (110 and 120 ns), ZERO a clock later, and STRB is first high from 250
* to 260 ns after the twelve-cycle settle, then again every 50 ns. In noise mode every line
* but STRB starts high. The first strobe comes after the twelve-cycle settle that twiga_ctrl
* gives code 0: 50 ns after ZERO falls, the preamplifiers are still coming out of the overload
* that the hold's threshold step puts on them, and their gain was half that of later strobes.
* The strobe period here and the control section's strobe_period must agree.
.param on0={noisemode*vdd}
Vtest test_q 0 pwl(0 {on0} 10.1n {on0} 10.15n {vdd})
Vzero zero_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} 130.1n {vdd} 130.15n 0)
Vtrk trk_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} 120.1n {vdd} 120.15n 0)
Vaz az_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} 110.1n {vdd} 110.15n 0)
Vstrb strb_q 0 pulse(0 {vdd} 250.1n 50p 50p 9.95n 50n)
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
save v(det) v(hlo) v(clo) v(chi)

* The DET step is read 1 ns before a strobe against the level 1 ns before the hold, as the
* testmode bench reads it, HLO's step at the same time, and the decision 0.8 ns after STRB
* falls. Every measure has a name of its own, so that a failed one cannot pass on an earlier
* value and voids the run instead.
echo "trial amp_v step_mv clo chi hlo_mv" > detmc_trials.txt

* search settings and state, set before the first analysis so that every plot sees them
let amp_first = 0.0215
let amp_large = 0.06
let resolution_mv = 0.1
let strobes_max = 12
let strobe_period = 50e-9
let zero_step = 0
let center = 0
let lo_step = 0
let hi_step = 1e3
let sq = 0
let last = 0
let j = 0
let step_mv = 0
let hlo_mv = 0
let clo_d = 0
let chi_d = 0
let a = 0
let pause = 0
let before = 0
let target = 0

* Zero trial: no tone, and DET sits about 4 mV below HLO, far from balance, so a 100 ps step
* limit serves. CLO must stay low. HLO's step here is the injected threshold through the
* hold, which centres the search.
alterparam amp = 0
reset
tran 100p 262n 0 100p
meas tran held_zero find v(det) at=119n
meas tran level_zero find v(det) at=249n
meas tran hlo_zero find v(hlo) at=249n
meas tran clo_zero find v(clo) at=260.9n
meas tran chi_zero find v(chi) at=260.9n
let zero_step = (level_zero - held_zero)*1e3
let center = (hlo_zero - held_zero)*1e3
let clo_d = clo_zero gt 0.5
let chi_d = chi_zero gt 0.5
echo "trial 0 $&zero_step $&clo_d $&chi_d $&center" >> detmc_trials.txt

* Search: one transient with a 20 ps step limit, which resolves the tone in seven points.
* Its hold is taken with the first amplitude on, near the threshold at ss_hot. The
* transient pauses 0.8 ns after each strobe falls, and the tone's next amplitude is applied
* there, 39 ns before the next strobe. DET follows an amplitude change with a time constant
* of about 15 ns at ss_hot, which leaves about 7 % of the last change after 39 ns. With 19 ns
* (strobes 30 ns apart) seed 28 decided at 1.53 mV along one search path, while another had
* bracketed it between 1.14 and 1.37 mV. The step is read where the comparator sees it. A
* decision leaves no trace in the next one: with a fixed schedule of steps above and below
* the threshold, the latch input at equal DET steps differed by under 2 uV referred to DET.
* The amplitudes bisect the DET step between the largest step that left CLO low (at first
* the zero trial) and the smallest that set it, until the gap is at most 0.1 mV; until a
* step sets CLO, each next target doubles the last step. Bisection from a bracket of a few
* millivolts needs about six strobes, so twelve leave room for steps that land off their
* target while DET still moves. Each amplitude comes from a straight line in amp^2 through
* the zero trial and the last strobe. The last strobe takes a large tone and must set CLO.
let lo_step = zero_step
let sq = amp_first^2
alterparam amp = $&amp_first
reset
* The first pause prints "doAnalyses: Too many iterations without convergence", yet the run
* goes on. Where this was checked, DET and HLO before the first pause matched those of an
* uninterrupted transient to 0.1 uV.
let pause = 260.9e-9
stop when time > $&pause
* the transient reaches past the last strobe that strobes_max allows
let t_stop = 260.9e-9 + strobe_period*(strobes_max - 1) + 9e-9
tran 20p $&t_stop 0 20p
meas tran held_search find v(det) at=119n

let j = 0
while j < strobes_max
  set t = "$&j"
  let before = 249e-9 + strobe_period*j
  let pause = 260.9e-9 + strobe_period*j
  meas tran level$t find v(det) at=$&before
  meas tran hlo$t find v(hlo) at=$&before
  meas tran clo$t find v(clo) at=$&pause
  meas tran chi$t find v(chi) at=$&pause
  let step_mv = (level$t - held_search)*1e3
  let hlo_mv = (hlo$t - held_search)*1e3
  let clo_d = clo$t gt 0.5
  let chi_d = chi$t gt 0.5
  let a = sqrt(sq)
  echo "trial $&a $&step_mv $&clo_d $&chi_d $&hlo_mv" >> detmc_trials.txt
  if last
    break
  end

  * bracket
  if clo_d
    if step_mv < hi_step
      let hi_step = step_mv
    end
  else
    if step_mv > lo_step
      let lo_step = step_mv
    end
  end

  * next amplitude; a tone that moves DET by less than 10 uV ends the search undecided
  if hi_step - lo_step <= resolution_mv
    let last = 1
  end
  if step_mv - zero_step < 0.01
    let last = 1
  end
  if j eq strobes_max - 2
    let last = 1
  end
  if last
    let sq = amp_large^2
  else
    if hi_step > 100
      let target = max(2*step_mv, step_mv + 1)
    else
      let target = (lo_step + hi_step)/2
    end
    let sq = sq*(target - zero_step)/(step_mv - zero_step)
  end
  let a = sqrt(sq)
  alter vamp dc = $&a
  let j = j + 1

  * A stop on time equal to the pause was passed over at some strobes, so each pause is the
  * first point after its time, and the stop is replaced before every resume.
  let pause = 260.9e-9 + strobe_period*j
  delete all
  stop when time > $&pause
  resume
end
delete all

* Noise of the low comparator's first stage with AZ high, so that every node has a DC
* path. Its output noise is referred to the input by the gain at 1 MHz, because an
* input-referred total grows without bound above the stage's pole.
alterparam noisemode = 1
alterparam amp = 0
reset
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
