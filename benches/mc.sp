TWIGA mc: one mismatch sample, top code, gain and NF against their rows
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
ac lin 1 7e9 7e9
let gain_top_db = db(2*mag(v(out)))
set gain = "$&gain_top_db"
noise v(out) Vsrc lin 1 7e9 7e9
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
* the gain_top and nf rows: 10 dB and 5 dB
let gain_top_db = $gain
let meets = (gain_top_db ge 10) and (nf_db le 5)
echo "gain_top_db = $&gain_top_db"
echo "nf_db = $&nf_db"
echo "meets = $&meets"
.endc
.end
