TWIGA core: voltage gain from G to OUT at 7 GHz, top code, with RD and the mixer load
.include ../spice/twiga.spice
.include fixtures/rf_source.spice
.include fixtures/lg_coil.spice
.include fixtures/pad_esd.spice
.include fixtures/mixer_load.spice
.include lines.spice

.param s0=0 s1=0 s2=0 b0=0 b1=0 b2=0

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

Vsrc vs 0 dc 0 ac 1
Xsrc vs a rf_source
Xlg a rfin lg_coil
Xpad rfin 0 pad_esd

Vth thsrc 0 0.6
Rth thsrc th 1k

Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb th th th clo chi vdd 0 twiga
Xlines s2 s1 s0 b2 b1 b0 test zero trk az strb vdd 0 twiga_lines
Xmix out vddm 0 mixer_load

.control
set num_threads=1
save out xdut.g
ac lin 1 7e9 7e9
let gain_db = db(mag(v(out)/v(xdut.g)))
echo "gain_db = $&gain_db"
.endc
.end
