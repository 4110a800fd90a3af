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
Vthlo thlo_s 0 0.1040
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
save v(det) v(hlo) v(clo) v(chi)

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
* testmode bench reads it, HLO's step at the same time, and the decision 0.8 ns after STRB
* falls. Every measure has a name of its own, so that a failed one cannot pass on an earlier
* value and voids the run instead.
echo "trial amp_v step_mv clo chi hlo_mv" > detmc_trials.txt

* search settings and state, set before the first analysis so that every plot sees them
let resolution_mv = 0.1
let strobes_max = 12
let offset_mv = -1.0
let reach = 0.4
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
let step_healthy_mv = 0

* One transient with a 20 ps step limit, which resolves the tone in seven points. The tone has
* the amplitude of code 0 from the start (amp_healthy), as the tester's tone has with TEST low.
* amp_healthy gives the code-0 step of the testmode run at ss_hot (12.1 mV against 12.0 mV).
* The transient pauses 0.8 ns after each search strobe falls and the tone's next amplitude is
* applied there. The first search strobe keeps the held amplitude (the zero step, CLO must stay
* low), and the first target lies offset_mv from HLO's step there, where the threshold sat on
* the nominal circuit. Until a step has set CLO, each next target lies reach above the largest
* step that left it low, and until one has left it low above the zero step, reach below the
* smallest that set it, reach doubling each time; then the targets bisect the gap until it is at
* most 0.1 mV. Each amplitude comes from a straight line in amp^2 through the zero step and the
* last strobe (the first from the healthy step). The last strobe takes a large tone and must set
* CLO.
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
let before = t_healthy + cycle + 0.8n
meas tran clo_healthy find v(clo) at=$&before
meas tran chi_healthy find v(chi) at=$&before
let step_mv = (level_healthy - held_zero)*1e3
let hlo_mv = (hlo_healthy - held_zero)*1e3
let clo_d = clo_healthy gt 0.5
let chi_d = chi_healthy gt 0.5
let step_healthy_mv = step_mv
echo "healthy $&amp_healthy $&step_mv $&clo_d $&chi_d $&hlo_mv" >> detmc_trials.txt
let before = t_hold2 - 1n
meas tran held_search find v(det) at=$&before

let j = 0
while j < strobes_max
  set t = "$&j"
  let before = t_search - 1n + strobe_period*j
  let pause = t_search + cycle + 0.8n + strobe_period*j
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
  if j eq 0
    let zero_step = step_mv
    let lo_step = step_mv
    let center = hlo_mv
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
    if j eq 0
      let target = center + offset_mv
    else
      if hi_step > 100
        let target = lo_step + reach
        let reach = 2*reach
      else
        if lo_step eq zero_step
          let target = max((lo_step + hi_step)/2, hi_step - reach)
          let reach = 2*reach
        else
          let target = (lo_step + hi_step)/2
        end
      end
    end
    if j eq 0
      let sq = amp_healthy^2*(1 + (target - zero_step)/step_healthy_mv)
    else
      let sq = amp_healthy^2 + (sq - amp_healthy^2)*(target - zero_step)/(step_mv - zero_step)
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
