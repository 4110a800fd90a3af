* twiga_core: common-source M1, steered cascode, feedback CF with co-switched bank (the drawn core)
.include twiga_params.spice

.subckt twiga_core G OUT VCAS GL2 GL1 GL0 GD2 GD1 GD0 B2 B1 B0 VDD VSS

* input device
XM1 X G VSS VSS sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng} as={m1_as} ad={m1_ad} ps={m1_ps} pd={m1_pd}  $ ft*gm/ID peak, gm set by make size

* always-on cascode segment
XCON OUT VCAS X VSS sg13_lv_nmos w={cason_w} l={cas_l} ng={cason_ng} as={cason_as} ad={cason_ad} ps={cason_ps} pd={cason_pd}  $ share left at code 0

* row-end dummies of the cascode row, held off; each end finger's outer junction is unshared
XDUM X VSS X VSS sg13_lv_nmos w={2*cas_wf} l={cas_l} ng=2 as={2*cas_wf*0.3u} ad={2*cas_wf*0.3u} ps={4*cas_wf+1.2u} pd={4*cas_wf+1.2u}

* steered segment 0 (S0)
XCL0 OUT GL0 X VSS sg13_lv_nmos w={cas0_w} l={cas_l} ng={cas0_ng} as={cas0_as} ad={cas0_ad} ps={cas0_ps} pd={cas0_pd}  $ step 3 to 2 share
XCD0 VDD GD0 X VSS sg13_lv_nmos w={cas0_w} l={cas_l} ng={cas0_ng} as={cas0_as} ad={cas0_ad} ps={cas0_ps} pd={cas0_pd}  $ same as load side, so X sees one width

* steered segment 1 (S1)
XCL1 OUT GL1 X VSS sg13_lv_nmos w={cas1_w} l={cas_l} ng={cas1_ng} as={cas1_as} ad={cas1_ad} ps={cas1_ps} pd={cas1_pd}  $ step 2 to 1 share
XCD1 VDD GD1 X VSS sg13_lv_nmos w={cas1_w} l={cas_l} ng={cas1_ng} as={cas1_as} ad={cas1_ad} ps={cas1_ps} pd={cas1_pd}  $ same as load side

* steered segment 2 (S2)
XCL2 OUT GL2 X VSS sg13_lv_nmos w={cas2_w} l={cas_l} ng={cas2_ng} as={cas2_as} ad={cas2_ad} ps={cas2_ps} pd={cas2_pd}  $ step 1 to 0 share
XCD2 VDD GD2 X VSS sg13_lv_nmos w={cas2_w} l={cas_l} ng={cas2_ng} as={cas2_as} ad={cas2_ad} ps={cas2_ps} pd={cas2_pd}  $ same as load side

* feedback capacitor
XCF OUT G cap_cmim w={cf_w} l={cf_w}  $ sets Re(Zin) at the top code

* co-switched bank: capacitor, switch, capacitor
XBA0 OUT NA0 cap_cmim w={bank0_w} l={bank0_w}  $ unit 0, series pair gives half
XBS0 NA0 B0 NB0 VSS sg13_lv_nmos w={sw_w} l=0.13u ng={sw_ng} as={sw_as} ad={sw_ad} ps={sw_ps} pd={sw_pd}  $ Ron well below 1/(omega Cbank)
XBB0 G NB0 cap_cmim w={bank0_w} l={bank0_w}  $ top plate on G, bottom plate on the switch side
XRA0 NA0 VSS VSS rhigh w=0.5u l={rbank_l}  $ returns the switch to VSS, full VDD drive
XRB0 NB0 VSS VSS rhigh w=0.5u l={rbank_l}

XBA1 OUT NA1 cap_cmim w={bank1_w} l={bank1_w}  $ unit 1
XBS1 NA1 B1 NB1 VSS sg13_lv_nmos w={sw_w} l=0.13u ng={sw_ng} as={sw_as} ad={sw_ad} ps={sw_ps} pd={sw_pd}
XBB1 G NB1 cap_cmim w={bank1_w} l={bank1_w}
XRA1 NA1 VSS VSS rhigh w=0.5u l={rbank_l}
XRB1 NB1 VSS VSS rhigh w=0.5u l={rbank_l}

XBA2 OUT NA2 cap_cmim w={bank2_w} l={bank2_w}  $ unit 2
XBS2 NA2 B2 NB2 VSS sg13_lv_nmos w={sw_w} l=0.13u ng={sw_ng} as={sw_as} ad={sw_ad} ps={sw_ps} pd={sw_pd}
XBB2 G NB2 cap_cmim w={bank2_w} l={bank2_w}
XRA2 NA2 VSS VSS rhigh w=0.5u l={rbank_l}
XRB2 NB2 VSS VSS rhigh w=0.5u l={rbank_l}

* damping branch
XRFB OUT NF VSS rppd w={rfb_w} l={rfb_l}  $ Re part that keeps mu above 1 near 1.5 GHz
XCDC G NF cap_cmim w={cdc_w} l={cdc_w}  $ DC block, well below RFB at 7 GHz; top plate on G, so its Metal5 plate loads NF
.ends twiga_core
