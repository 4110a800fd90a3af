TWIGA detmc: detector and both comparators alone, effective low threshold of one mismatch sample
.include ../spice/twiga.spice
.include fixtures/mixer_load.spice

* OUT at code 0 seen from the detector: the tone on OUT's DC level through RD, the core's
* share of the OUT capacitance budget and the next stage's gate. out_drop is the drop across
* RD at code 0.
.param amp=0
.param out_drop=0.13
.param noisemode=0
Vtone tone 0 dc {vdd-out_drop} sin({vdd-out_drop} {amp} 7e9)
Rd tone out 190
Cout out 0 60f
VDDM vddm 0 {vdd}
Xmix out vddm 0 mixer_load

VDD vdd 0 {vdd}

* thresholds as the tester sets them, through 1 kohm
Vthref thref_s 0 0.1
Vthlo thlo_s 0 0.102
Vthhi thhi_s 0 0.4
Rthref thref_s thref 1k
Rthlo thlo_s thlo 1k
Rthhi thhi_s thhi 1k

* Lines as twiga_ctrl drives them for code 0 on the 100 MHz clock: TEST rises after the
* operating point, two clocks of synchronizer, then ZERO, TRK and AZ rise at 40 ns. AZ falls
* one clock before TRK (110 and 120 ns), ZERO a clock later, and STRB is high from 250 to
* 260 ns after the twelve-cycle settle. In noise mode every line but STRB starts high.
.param on0={noisemode*vdd}
Vtest test_q 0 pwl(0 {on0} 10.1n {on0} 10.15n {vdd})
Vzero zero_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} 130.1n {vdd} 130.15n 0)
Vtrk trk_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} 120.1n {vdd} 120.15n 0)
Vaz az_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} 110.1n {vdd} 110.15n 0)
Vstrb strb_q 0 pwl(0 0 250.1n 0 250.15n {vdd} 260.1n {vdd} 260.15n 0)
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

* One trial is one transient at tone amplitude amp. The DET step is read 1 ns before the
* strobe against the level 1 ns before the hold, as the testmode bench reads it.
* Bisection runs on amp^2, which is nearly linear in the step. A 20 ps step limit
* resolves the tone in seven points, which moves DET's level a little but not the
* comparison, since the threshold is read as a DET step.
let amp_large = 0.06
let trials = 9
let k = 0
let lo = 0
let hi = amp_large^2
echo "trial amp_v step_mv clo chi hlo_mv" > detmc_trials.txt
while k < trials
  if k eq 0
    let sq = 0
  else
    if k eq 1
      let sq = hi
    else
      let sq = (lo + hi)/2
    end
  end
  let a = sqrt(sq)
  alterparam amp = $&a
  reset
  tran 20p 266n 0 20p
  meas tran held find v(det) at=119n
  meas tran level find v(det) at=249n
  meas tran hlo_v find v(hlo) at=249n
  meas tran clo_v find v(clo) at=265n
  meas tran chi_v find v(chi) at=265n
  let step_mv = (level - held)*1e3
  let hlo_mv = (hlo_v - held)*1e3
  let clo_d = clo_v gt 0.5
  let chi_d = chi_v gt 0.5
  echo "trial $&a $&step_mv $&clo_d $&chi_d $&hlo_mv" >> detmc_trials.txt
  if k > 1
    if clo_d
      let hi = sq
    else
      let lo = sq
    end
  end
  let k = k + 1
end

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
