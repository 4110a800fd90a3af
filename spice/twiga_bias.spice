* twiga_bias: constant-gm reference with start-up, VB1 from an M1 replica, VCAS and VBD
* Finger counts here are expressions, so junction areas are left to the kit's own z1 and z2 calculation (as=0).
.include twiga_params.spice

.subckt twiga_bias VB1 VCAS VBD VDD VSS
* beta multiplier
XMP1 PG PG VDD VDD sg13_lv_pmos w={bias_pwf*bias_png} l={bias_pl} ng={bias_png}  $ long, every output a whole number of these fingers
XMP2 NG PG VDD VDD sg13_lv_pmos w={bias_pwf*bias_png} l={bias_pl} ng={bias_png}  $ equal to MP1
XMN1 NG NG VSS VSS sg13_lv_nmos w={bias_nw} l={bias_nl} ng={bias_nng}  $ unit device, weak inversion at 20 uA
XMN2 PG NG NS VSS sg13_lv_nmos w={bias_nw*bias_k} l={bias_nl} ng={bias_nng*bias_k}  $ K of the unit, sets gm near a constant over RS
XRS NS VSS VSS rppd w={bias_rs_w} l={bias_rs_l}  $ sets the reference current
* start-up, static, so it also works in an operating point
XMS2 SX VSS VDD VDD sg13_lv_pmos w={bias_su_pw} l={bias_su_pl} ng=1  $ weak pull-up, well under 1 uA
XMS3 SX NG VSS VSS sg13_lv_nmos w={bias_nw*bias_su_k} l={bias_nl} ng=1  $ overrides MS2 once the loop runs
XMS1 PG SX VSS VSS sg13_lv_nmos w={bias_su_nw} l={bias_su_nl} ng=1  $ pulls PG down while SX is high
* VB1, cascoded M1 replica
XMPR VB1 PG VDD VDD sg13_lv_pmos w={bias_pwf*bias_png_rep} l={bias_pl} ng={bias_png_rep}  $ m1_id scaled by the replica's fingers
XMRC VB1 VCAS DR VSS sg13_lv_nmos w={bias_rc_w} l={bias_cas_l} ng={bias_rc_ng}  $ core cascode density, so DR sits at M1's drain
XMR DR VB1 VSS VSS sg13_lv_nmos w={m1_wf*bias_rep_ng} l={m1_l} ng={bias_rep_ng}  $ whole fingers of M1
XCVB1 VB1 VSS cap_cmim w={bias_cvb_w} l={bias_cvb_w}  $ quiet gate bias behind RG
* VCAS, cascode diode on RV
XMPC VCAS PG VDD VDD sg13_lv_pmos w={bias_pwf*bias_png_c} l={bias_pl} ng={bias_png_c}  $ core cascode density in MCD
XMCD VCAS VCAS VR VSS sg13_lv_nmos w={bias_cas_wf*bias_cd_ng} l={bias_cas_l} ng={bias_cd_ng}  $ two fingers of the core cascode
XRV VR VSS VSS rppd w={bias_rv_w} l={bias_rv_l}  $ puts M1's drain near bias_vdr
XCVCAS VCAS VSS cap_cmim w={bias_cvc_w} l={bias_cvc_w}  $ holds VCAS while the cascode gates recharge
* VBD, detector sink bias
XMPD VBD PG VDD VDD sg13_lv_pmos w={bias_pwf*bias_png_d} l={bias_pl} ng={bias_png_d}  $ one finger a 1 uA unit
XMBD VBD VBD VSS VSS sg13_lv_nmos w={bias_bd_ng*1e-6} l=2u ng={bias_bd_ng}  $ 1 uA units of the detector sinks, stiff against the sink switching
.ends twiga_bias
