TWIGA det_levels: OUT's DC level and 7 GHz tone in each state of the test sequence, and OUT's step after a steering move
.include ../spice/twiga.spice
.include fixtures/rf_source.spice
.include fixtures/lg_coil.spice
.include fixtures/pad_esd.spice
.include fixtures/mixer_load.spice

* -25 dBm available from 50 ohm is 35.57 mV peak open-circuit
.param tone=35.57m
.param s0=1 s1=1 s2=1 b0=1 b1=1 b2=1
.param move=0

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

Vsrc vs 0 dc 0 ac 1
Xsrc vs a rf_source
Xlg a rfin lg_coil
Xpad rfin 0 pad_esd

Vthref thref_s 0 0.1
Vthlo thlo_s 0 0.1033
Vthhi thhi_s 0 0.22
Rthref thref_s thref 1k
Rthlo thlo_s thlo 1k
Rthhi thhi_s thhi 1k

* test mode after the zero phase: TEST high, ZERO, TRK, AZ and STRB low. S2 falls at 5 ns
* when move is 1 (code 0 to code 1 with the bank at code 0).
VS0 s0_q 0 {s0*vdd}
VS1 s1_q 0 {s1*vdd}
VS2 s2_q 0 pwl(0 {s2*vdd} 5n {s2*vdd} 5.05n {(1-move)*s2*vdd})
VB0 b0_q 0 {b0*vdd}
VB1 b1_q 0 {b1*vdd}
VB2 b2_q 0 {b2*vdd}
VTEST test_q 0 {vdd}
VLOW low_q 0 0
XS0 s0 s0_q vdd 0 sg13g2_buf_1
XS1 s1 s1_q vdd 0 sg13g2_buf_1
XS2 s2 s2_q vdd 0 sg13g2_buf_1
XB0 b0 b0_q vdd 0 sg13g2_buf_1
XB1 b1 b1_q vdd 0 sg13g2_buf_1
XB2 b2 b2_q vdd 0 sg13g2_buf_1
XTEST test test_q vdd 0 sg13g2_buf_1
XZERO zero low_q vdd 0 sg13g2_buf_1
XTRK trk low_q vdd 0 sg13g2_buf_1
XAZ az low_q vdd 0 sg13g2_buf_1
XSTRB strb low_q vdd 0 sg13g2_buf_1

Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb thref thlo thhi clo chi vdd 0 twiga
Xmix out vddm 0 mixer_load

* rshunt lets the operating point converge at ss_cold
.option method=trap rshunt=1e12

.control
set num_threads=1
save out xdut.vcas xdut.vb1 xdut.gl2 xdut.gd2

* the sequence's nine states: steering lines, then bank lines (thermometer, 1 dumps)
set names = ( code0 step1 code1 step2 code2 step3 unit2 code3 unit1 )
set svals = ( 111 011 011 001 001 000 000 000 000 )
set bvals = ( 111 111 011 011 001 001 100 000 010 )
echo "state out_dc_v tone_v" > det_levels.txt
let k = 1
foreach name $names
  set sv = $svals[$&k]
  set bv = $bvals[$&k]
  let s2v = floor($sv/100)
  let s1v = floor($sv/10) - 10*s2v
  let s0v = $sv - 100*s2v - 10*s1v
  let b2v = floor($bv/100)
  let b1v = floor($bv/10) - 10*b2v
  let b0v = $bv - 100*b2v - 10*b1v
  alterparam s2 = $&s2v
  alterparam s1 = $&s1v
  alterparam s0 = $&s0v
  alterparam b2 = $&b2v
  alterparam b1 = $&b1v
  alterparam b0 = $&b0v
  reset
  op
  let dc = v(out)
  set dc = "$&dc"
  ac lin 1 7e9 7e9
  let amp = mag(v(out))*35.57e-3
  echo "$name $dc $&amp" >> det_levels.txt
  echo "out_dc_$name = $dc"
  echo "tone_$name = $&amp"
  let k = k + 1
end

* OUT after the steering move from code 0 to code 1, no tone
alterparam s2 = 1
alterparam s1 = 1
alterparam s0 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam move = 1
reset
tran 20p 205n 0 50p
wrdata det_levels_step.txt v(out) v(xdut.vcas) v(xdut.vb1) v(xdut.gl2) v(xdut.gd2)
meas tran out_before find v(out) at=5n
meas tran out_after find v(out) at=204n
let half = (out_before + out_after)/2
meas tran t_half when v(out)=half
let lo = out_before + 0.1*(out_after - out_before)
let hi = out_before + 0.9*(out_after - out_before)
meas tran t10 when v(out)=lo
meas tran t90 when v(out)=hi
let step_t50_ns = (t_half - 5n)*1e9
let step_t10_ns = (t10 - 5n)*1e9
let step_t90_ns = (t90 - 5n)*1e9
echo "step_t10_ns = $&step_t10_ns"
echo "step_t50_ns = $&step_t50_ns"
echo "step_t90_ns = $&step_t90_ns"
.endc
.end
