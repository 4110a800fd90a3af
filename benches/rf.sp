TWIGA rf: gain and S11 at each code, steps between codes
.include ../spice/twiga.spice
.include fixtures/rf_source.spice
.include fixtures/lg_coil.spice
.include fixtures/pad_esd.spice
.include fixtures/mixer_load.spice
.include lines.spice

.param s0=0 s1=0 s2=0 b0=0 b1=0 b2=0

* supplies, the next stage on its own
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* source, coil and pad
Vsrc vs 0 dc 0 ac 1
Xsrc vs a rf_source
Xlg a rfin lg_coil
Xpad rfin 0 pad_esd

* thresholds, unused with TEST low
Vth thsrc 0 0.6
Rth thsrc th 1k

Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb th th th clo chi vdd 0 twiga
Xlines s2 s1 s0 b2 b1 b0 test zero trk az strb vdd 0 twiga_lines
Xmix out vddm 0 mixer_load

.control
set num_threads=1
save a out

* code 3
ac lin 21 6.75e9 7.25e9
let gain = db(2*mag(v(out)[10]))
let s11 = vecmax(db(mag(2*v(a) - 1)))
set gain3 = "$&gain"
set s11_3 = "$&s11"
echo "code 3: gain $&gain dB, S11 $&s11 dB"

* code 2
alterparam s0=1
alterparam b0=1
reset
ac lin 21 6.75e9 7.25e9
let gain = db(2*mag(v(out)[10]))
let s11 = vecmax(db(mag(2*v(a) - 1)))
set gain2 = "$&gain"
set s11_2 = "$&s11"
echo "code 2: gain $&gain dB, S11 $&s11 dB"

* code 1
alterparam s1=1
alterparam b1=1
reset
ac lin 21 6.75e9 7.25e9
let gain = db(2*mag(v(out)[10]))
let s11 = vecmax(db(mag(2*v(a) - 1)))
set gain1 = "$&gain"
set s11_1 = "$&s11"
echo "code 1: gain $&gain dB, S11 $&s11 dB"

* code 0
alterparam s2=1
alterparam b2=1
reset
ac lin 21 6.75e9 7.25e9
let gain = db(2*mag(v(out)[10]))
let s11 = vecmax(db(mag(2*v(a) - 1)))
set gain0 = "$&gain"
set s11_0 = "$&s11"
echo "code 0: gain $&gain dB, S11 $&s11 dB"

* figures
let gains = vector(4)
let gains[0] = $gain0
let gains[1] = $gain1
let gains[2] = $gain2
let gains[3] = $gain3
let steps = vector(3)
let steps[0] = gains[1] - gains[0]
let steps[1] = gains[2] - gains[1]
let steps[2] = gains[3] - gains[2]
let gain_top_db = gains[3]
let s11_top_db = $s11_3
let s11_low_db = max(max($s11_0, $s11_1), $s11_2)
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
echo "gain_top_db = $&gain_top_db"
echo "s11_top_db = $&s11_top_db"
echo "s11_low_db = $&s11_low_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
.endc
.end
