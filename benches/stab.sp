TWIGA stab: mu from 0.05 to 30 GHz at each code and each bank state that the test mode visits at code 3, coil outside the two-port
.include ../spice/twiga.spice
.include fixtures/pad_esd.spice
.include fixtures/mixer_load.spice
.include lines.spice

.param s0=0 s1=0 s2=0 b0=0 b1=0 b2=0

VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* port 1 at RFIN, so a negative input resistance is not hidden by the coil's loss
V1 rfin 0 dc 0 ac 1 portnum=1 z0=50
Xpad rfin 0 pad_esd

* port 2 at OUT through a bench DC block
V2 p2 0 dc 0 ac 1 portnum=2 z0=50
Cblock p2 out 1n

Vth thsrc 0 0.6
Rth thsrc th 1k

Xdut rfin out s2 s1 s0 b2 b1 b0 test zero trk az strb th th th clo chi vdd 0 twiga
Xlines s2 s1 s0 b2 b1 b0 test zero trk az strb vdd 0 twiga_lines
Xmix out vddm 0 mixer_load

.control
set num_threads=1

* The codes run from the top down, with the bank states of the test mode at code 3.

* code 3
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
let rin = vecmin(real(50*(1 + S_1_1)/(1 - S_1_1)))
set mu3 = "$&least"
echo "code 3: least mu $&least, least input resistance at RFIN $&rin ohm"

* test mode: steering at code 3, bank unit 2 alone
alterparam b2=1
reset
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
set mub2 = "$&least"
echo "S 000, B 100: least mu $&least"

* bank unit 1 alone
alterparam b2=0
alterparam b1=1
reset
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
set mub1 = "$&least"
echo "S 000, B 010: least mu $&least"

* bank unit 0 alone, also the steering step of code 3
alterparam b1=0
alterparam b0=1
reset
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
set mub0 = "$&least"
echo "S 000, B 001: least mu $&least"

* code 2
alterparam s0=1
reset
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
let rin = vecmin(real(50*(1 + S_1_1)/(1 - S_1_1)))
set mu2 = "$&least"
echo "code 2: least mu $&least, least input resistance at RFIN $&rin ohm"

* code 1
alterparam b1=1
alterparam s1=1
reset
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
let rin = vecmin(real(50*(1 + S_1_1)/(1 - S_1_1)))
set mu1 = "$&least"
echo "code 1: least mu $&least, least input resistance at RFIN $&rin ohm"

* code 0
alterparam b2=1
alterparam s2=1
reset
sp dec 40 5e7 3e10
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let least = vecmin(mu)
let rin = vecmin(real(50*(1 + S_1_1)/(1 - S_1_1)))
set mu0 = "$&least"
echo "code 0: least mu $&least, least input resistance at RFIN $&rin ohm"

let mu_codes = min(min($mu0, $mu1), min($mu2, $mu3))
let mu_test = min(min($mub0, $mub1), $mub2)
let mu_min = min(mu_codes, mu_test)
echo "mu_min = $&mu_min"
.endc
.end
