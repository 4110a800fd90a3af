* TWIGA start-up bench: twiga_bias, twiga_pass, twiga_core and twiga_steer wired as in the top, from supply ramps of 1 us and 100 us
* Every S and B line is tied low (top code) through sg13g2_buf_1 cells on the same supply, OUT carries the mixer-gate
* fixture on its own supply, RFIN is terminated in 50 ohm. VICORE returns the core's VSS pin to ground and is the core
* current meter. Each run writes time, supply and core current to startup_<ramp>.txt in the run folder, which
* `python3 -m twiga.startup` (the bench's post command) reduces to t_start_us and icore_ma.

.include spice/twiga_params.spice
.include fixtures/mixer_load.spice

.param tramp=1u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VDDM vddm 0 {vdd}

Xbias vb1 vcas vbd vdd 0 twiga_bias
Xpass rfin g out vb1 vdd 0 twiga_pass
Xcore g out vcas gl2 gl1 gl0 gd2 gd1 gd0 b2 b1 b0 vdd vss_core twiga_core
Xsteer vcas gl2 gl1 gl0 gd2 gd1 gd0 s2 s1 s0 vdd vss_core twiga_steer
VICORE vss_core 0 0

* control lines tied low through buffers on the ramped supply
Xbs2 s2 0 vdd 0 sg13g2_buf_1
Xbs1 s1 0 vdd 0 sg13g2_buf_1
Xbs0 s0 0 vdd 0 sg13g2_buf_1
Xbb2 b2 0 vdd 0 sg13g2_buf_1
Xbb1 b1 0 vdd 0 sg13g2_buf_1
Xbb0 b0 0 vdd 0 sg13g2_buf_1

Rterm rfin 0 50
Xmix out vddm 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vdd) i(vicore)
* 1 us ramp: 5 us of settling after it
tran 1n 6u 0 5n
wrdata startup_1us.txt v(vdd) i(vicore)
let ramp_end_1us_us = 1
print ramp_end_1us_us
* 100 us ramp: 10 us after it, coarse steps (the PWL corners are breakpoints)
alterparam tramp=100u
reset
save v(vdd) i(vicore)
tran 10n 110u 0 100n
wrdata startup_100us.txt v(vdd) i(vicore)
let ramp_end_100us_us = 100
print ramp_end_100us_us
.endc
