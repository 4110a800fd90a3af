TWIGA idd: supply current with TEST low, from a transient
.include ../spice/twiga.spice
.include fixtures/rf_source.spice
.include fixtures/lg_coil.spice
.include fixtures/pad_esd.spice
.include fixtures/mixer_load.spice
.include lines.spice

.param s0=0 s1=0 s2=0 b0=0 b1=0 b2=0

* TWIGA alone on VDD; the line drivers and the next stage have their own supplies
VDD vdd 0 pwl(0 0 100n {vdd})
VDDL vddl 0 pwl(0 0 100n {vdd})
VDDM vddm 0 {vdd}

Vsrc vs 0 dc 0
Xsrc vs a rf_source
Xlg a rfin lg_coil
Xpad rfin 0 pad_esd

Vth thsrc 0 0.6
Rth thsrc th 1k

Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb th th th clo chi vdd 0 twiga
Xlines s2 s1 s0 b2 b1 b0 test zero trk az strb vddl 0 twiga_lines
Xmix out vddm 0 mixer_load

.control
set num_threads=1
save i(VDD)
tran 1n 2u 0 5n
meas tran idd_avg avg i(VDD) from=1.8u to=2u
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
