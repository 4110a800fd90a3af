* twiga_cmp: three auto-zeroed preamplifier stages ahead of a PMOS-input StrongARM with NOR output latch

.subckt twiga_cmp INP INN CLK AZ OUTP OUTN EN VBD VDD VSS

* The bias branch stays on with TEST low, because a VBD sink that is switched moves its
* channel charge onto VBD and the detector's levels drift for hundreds of ns. With TEST
* low the tails and VREF are cut by series switches instead.
XBS VBP VBD VSS VSS sg13_lv_nmos w={cmp_bsw} l=2u ng={cmp_bsng} as={cmp_bs_as} ad={cmp_bs_ad} ps={cmp_bs_ps} pd={cmp_bs_pd}  $ VBD sink units
XBD VBP VBP VDD VDD sg13_lv_pmos w={cmp_dw} l={cmp_ml} ng={cmp_dng} as={cmp_d_as} ad={cmp_d_ad} ps={cmp_d_ps} pd={cmp_d_pd}  $ mirror diode
XBC VBP VDD cap_cmim w=5u l=5u  $ keeps the tails steady through the strobe
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stages 2 and 3 and the latch sit on VREF while AZ is high. VREF is a replica of one
* stage output (half a tail into one load), so it follows the outputs' common mode when the
* tails start and the stores take in little common-mode charge.
XRM SR VBP VDD VDD sg13_lv_pmos w={cmp_rw} l={cmp_ml} ng={cmp_rng} as={cmp_r_as} ad={cmp_r_ad} ps={cmp_r_ps} pd={cmp_r_pd}  $ half a tail
XRS VREF ENB SR VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ switched like the tails
XRR VREF VSS VSS rppd w=0.5u l={cmp_rl_l}  $ same as a stage load
XRC VREF VSS cap_cmim w={cmp_cref} l={cmp_cref}  $ takes the reset switches' charge

* stage 1, from the inputs
XT1 S1 VBP VDD VDD sg13_lv_pmos w={cmp_tailw} l={cmp_ml} ng={cmp_tailng} as={cmp_tail_as} ad={cmp_tail_ad} ps={cmp_tail_ps} pd={cmp_tail_pd}  $ mirror units
XS1 T1 ENB S1 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cuts the tail with TEST low, drops a few mV
XP1A A1N INP T1 VDD sg13_lv_pmos w={cmp_aw} l={cmp_al} as={cmp_a_as} ad={cmp_a_ad} ps={cmp_a_ps} pd={cmp_a_pd}  $ offset stored, area against flicker noise
XP1B A1P INN T1 VDD sg13_lv_pmos w={cmp_aw} l={cmp_al} as={cmp_a_as} ad={cmp_a_ad} ps={cmp_a_ps} pd={cmp_a_pd}
XL1A A1N VSS VSS rppd w=0.5u l={cmp_rl_l}  $ gain, and a pole of a few ns so that each auto-zero settles
XL1B A1P VSS VSS rppd w=0.5u l={cmp_rl_l}
XCB1 A1P A1N cap_cmim w={cmp_cb} l={cmp_cb}  $ ends the stage 1 noise band near its pole

* first offset store
XC1P A1P G2P cap_cmim w={cmp_cc1} l={cmp_cc1}  $ large against the next stage's gates
XC1N A1N G2N cap_cmim w={cmp_cc1} l={cmp_cc1}
XZ1P G2P AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, little charge to inject
XZ1N G2N AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 2
XT2 S2 VBP VDD VDD sg13_lv_pmos w={cmp_tailw} l={cmp_ml} ng={cmp_tailng} as={cmp_tail_as} ad={cmp_tail_ad} ps={cmp_tail_ps} pd={cmp_tail_pd}  $ mirror units
XS2 T2 ENB S2 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2A A2N G2P T2 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}  $ smaller than stage 1, light on the store
XP2B A2P G2N T2 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}
XL2A A2N VSS VSS rppd w=0.5u l={cmp_rl_l}
XL2B A2P VSS VSS rppd w=0.5u l={cmp_rl_l}

* second offset store
XC2P A2P G3P cap_cmim w={cmp_cc1} l={cmp_cc1}
XC2N A2N G3N cap_cmim w={cmp_cc1} l={cmp_cc1}
XZ2P G3P AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZ2N G3N AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 3
XT3 S3 VBP VDD VDD sg13_lv_pmos w={cmp_tailw} l={cmp_ml} ng={cmp_tailng} as={cmp_tail_as} ad={cmp_tail_ad} ps={cmp_tail_ps} pd={cmp_tail_pd}  $ mirror units
XS3 T3 ENB S3 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP3A A3N G3P T3 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}
XP3B A3P G3N T3 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}
XL3A A3N VSS VSS rppd w=0.5u l={cmp_rl_l}
XL3B A3P VSS VSS rppd w=0.5u l={cmp_rl_l}

* third offset store, in front of the latch
XC3P A3P GP cap_cmim w={cmp_cc2} l={cmp_cc2}  $ large against the latch gates
XC3N A3N GN cap_cmim w={cmp_cc2} l={cmp_cc2}
XZ3P GP AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZ3N GN AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clock inverter
XCKN CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives six reset gates and the tail
XCKP CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rise and fall alike

* tail and input pair
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w={cmp_tw} l=0.13u as={cmp_t_as} ad={cmp_t_ad} ps={cmp_t_ps} pd={cmp_t_pd}  $ off with CLK low, no static current
XINP P GP TAIL VDD sg13_lv_pmos w={cmp_pw} l={cmp_pl} as={cmp_p_as} ad={cmp_p_ad} ps={cmp_p_ps} pd={cmp_p_pd}
XINN Q GN TAIL VDD sg13_lv_pmos w={cmp_pw} l={cmp_pl} as={cmp_p_as} ad={cmp_p_ad} ps={cmp_p_ps} pd={cmp_p_pd}

* regenerative latch
XLPX X Y P VDD sg13_lv_pmos w={cmp_lpw} l=0.13u as={cmp_lp_as} ad={cmp_lp_ad} ps={cmp_lp_ps} pd={cmp_lp_pd}  $ passes P to X
XLPY Y X Q VDD sg13_lv_pmos w={cmp_lpw} l=0.13u as={cmp_lp_as} ad={cmp_lp_ad} ps={cmp_lp_ps} pd={cmp_lp_pd}  $ passes Q to Y
XLNX X Y VSS VSS sg13_lv_nmos w={cmp_lnw} l=0.13u as={cmp_ln_as} ad={cmp_ln_ad} ps={cmp_ln_ps} pd={cmp_ln_pd}  $ regeneration
XLNY Y X VSS VSS sg13_lv_nmos w={cmp_lnw} l=0.13u as={cmp_ln_as} ad={cmp_ln_ad} ps={cmp_ln_ps} pd={cmp_ln_pd}  $ regeneration

* reset to VSS with CLK low
XRSP P CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, only clears the node
XRSQ Q CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSX X CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSY Y CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR latch, holds while X and Y are both low
XO1N1 OUTP X VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XO1N2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO1P1 O1M X VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ two in series
XO1P2 OUTP OUTN O1M VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO2N1 OUTN Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XO2N2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO2P1 O2M Y VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ two in series
XO2P2 OUTN OUTP O2M VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends twiga_cmp
