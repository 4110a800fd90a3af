* twiga_cmp: three auto-zeroed preamplifier stages ahead of a PMOS-input StrongARM with NOR output latch

.subckt twiga_cmp INP INN CLK AZ OUTP OUTN EN VBD VDD VSS

* The bias branch stays on with TEST low, because a VBD sink that is switched moves its
* channel charge onto VBD and the detector's levels drift for hundreds of ns. With TEST
* low the tails and VREF are cut by series switches instead.
XBS VBP VBD VSS VSS sg13_lv_nmos w={cmp_bsw} l=2u ng={cmp_bsng} as={cmp_bs_as} ad={cmp_bs_ad} ps={cmp_bs_ps} pd={cmp_bs_pd}  $ VBD sink units
XBD VBP VBP VDD VDD sg13_lv_pmos w={cmp_dw} l={cmp_ml} ng={cmp_dng} as={cmp_d_as} ad={cmp_d_ad} ps={cmp_d_ps} pd={cmp_d_pd}  $ mirror diode
XBC VBP VDD cap_cmim w=5u l=5u  $ keeps the tails steady through the strobe

* The tails start at the first AZ after TEST rises, not at TEST itself. Stage 1 turning on
* moves its pair's channel charge onto DET and HLO, and at TEST rise HLO is still held, so the
* kick stayed on it until TRK rose. With AZ, TRK is high and the kick leaves through the track
* path. OFF is set high while TEST is low, pulled low by AZ and then held low by ARM.
XOFR OFF EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overrides the keeper when TEST falls
XOFS OFF AZ VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u  $ weak, the tails start over a few ns and spread the kick
XOFK OFF ARM VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u  $ weak keeper, loses to XOFR
XARN ARM OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XARP ARM OFF VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the NMOS, equal edges

* Stages 2 and 3 and the latch sit on VREF while AZ is high. VREF is a scaled replica of one
* stage 2 output (a quarter of its current into four times its load), so it follows the
* outputs' common mode when the tails start and the stores take in little common-mode charge.
XRM SR VBP VDD VDD sg13_lv_pmos w={cmp_rw} l={cmp_ml} ng={cmp_rng} as={cmp_r_as} ad={cmp_r_ad} ps={cmp_r_ps} pd={cmp_r_pd}  $ mirror units
XRS VREF OFF SR VDD sg13_lv_pmos w={cmp_sw} l=0.13u ng={cmp_sng} as={cmp_s_as} ad={cmp_s_ad} ps={cmp_s_ps} pd={cmp_s_pd}  $ switched like the tails
XRR VREF VSS VSS rppd w=0.5u l={cmp_rr_l}  $ same drop as a stage load
XRC VREF VSS cap_cmim w={cmp_cref} l={cmp_cref}  $ takes the reset switches' charge

* stage 1, from the inputs
XT1 S1 VBP VDD VDD sg13_lv_pmos w={cmp_t1w} l={cmp_ml} ng={cmp_t1ng} as={cmp_t1_as} ad={cmp_t1_ad} ps={cmp_t1_ps} pd={cmp_t1_pd}  $ mirror units
XS1 T1 OFF S1 VDD sg13_lv_pmos w={cmp_s1w} l=0.13u ng={cmp_s1ng} as={cmp_s1_as} ad={cmp_s1_ad} ps={cmp_s1_ps} pd={cmp_s1_pd}  $ cut until ARM is set, a few mV across it
XP1A A1N INP T1 VDD sg13_lv_pmos w={cmp_aw} l={cmp_al} ng={cmp_ang} as={cmp_a_as} ad={cmp_a_ad} ps={cmp_a_ps} pd={cmp_a_pd}  $ offset stored, area against flicker noise
XP1B A1P INN T1 VDD sg13_lv_pmos w={cmp_aw} l={cmp_al} ng={cmp_ang} as={cmp_a_as} ad={cmp_a_ad} ps={cmp_a_ps} pd={cmp_a_pd}  $ matches XP1A
XL1A A1N VSS VSS rppd w=0.5u l={cmp_rl1_l}  $ gain near 8, pole near 0.5 ns with store 1
XL1B A1P VSS VSS rppd w=0.5u l={cmp_rl1_l}  $ matches XL1A
XCB1 A1P A1N cap_cmim w={cmp_cb1} l={cmp_cb1}  $ narrows the noise band; the three-cycle auto-zero still recovers

* first offset store
XC1P A1P G2P cap_cmim w={cmp_cc1} l={cmp_cc1}  $ small, so stage 1 stays fast, yet large against the next gates
XC1N A1N G2N cap_cmim w={cmp_cc1} l={cmp_cc1}  $ matches XC1P
XZ1P G2P AZ VREF VSS sg13_lv_nmos w={cmp_z1w} l=0.13u as={cmp_z1_as} ad={cmp_z1_ad} ps={cmp_z1_ps} pd={cmp_z1_pd}  $ wide, store 1 follows a moving stage 1
XZ1N G2N AZ VREF VSS sg13_lv_nmos w={cmp_z1w} l=0.13u as={cmp_z1_as} ad={cmp_z1_ad} ps={cmp_z1_ps} pd={cmp_z1_pd}  $ matches XZ1P

* stage 2
XT2 S2 VBP VDD VDD sg13_lv_pmos w={cmp_tailw} l={cmp_ml} ng={cmp_tailng} as={cmp_tail_as} ad={cmp_tail_ad} ps={cmp_tail_ps} pd={cmp_tail_pd}  $ mirror units
XS2 T2 OFF S2 VDD sg13_lv_pmos w={cmp_sw} l=0.13u ng={cmp_sng} as={cmp_s_as} ad={cmp_s_ad} ps={cmp_s_ps} pd={cmp_s_pd}  $ cut until ARM is set
XP2A A2N G2P T2 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} ng={cmp_bng} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}  $ smaller than stage 1, light on the store
XP2B A2P G2N T2 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} ng={cmp_bng} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}  $ matches XP2A
XL2A A2N VSS VSS rppd w=0.5u l={cmp_rl_l}  $ drop equal to VREF
XL2B A2P VSS VSS rppd w=0.5u l={cmp_rl_l}  $ matches XL2A

* second offset store
XC2P A2P G3P cap_cmim w={cmp_cc2} l={cmp_cc2}  $ large against the stage 3 gates
XC2N A2N G3N cap_cmim w={cmp_cc2} l={cmp_cc2}  $ matches XC2P
XZ2P G3P AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, stage 2 stands still in the auto-zero
XZ2N G3N AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matches XZ2P

* stage 3
XT3 S3 VBP VDD VDD sg13_lv_pmos w={cmp_tailw} l={cmp_ml} ng={cmp_tailng} as={cmp_tail_as} ad={cmp_tail_ad} ps={cmp_tail_ps} pd={cmp_tail_pd}  $ mirror units
XS3 T3 OFF S3 VDD sg13_lv_pmos w={cmp_sw} l=0.13u ng={cmp_sng} as={cmp_s_as} ad={cmp_s_ad} ps={cmp_s_ps} pd={cmp_s_pd}  $ cut until ARM is set
XP3A A3N G3P T3 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} ng={cmp_bng} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}  $ as stage 2
XP3B A3P G3N T3 VDD sg13_lv_pmos w={cmp_bw} l={cmp_bl} ng={cmp_bng} as={cmp_b_as} ad={cmp_b_ad} ps={cmp_b_ps} pd={cmp_b_pd}  $ matches XP3A
XL3A A3N VSS VSS rppd w=0.5u l={cmp_rl_l}  $ drop equal to VREF
XL3B A3P VSS VSS rppd w=0.5u l={cmp_rl_l}  $ matches XL3A

* third offset store, in front of the latch
XC3P A3P GP cap_cmim w={cmp_cc3} l={cmp_cc3}  $ large against the latch gates
XC3N A3N GN cap_cmim w={cmp_cc3} l={cmp_cc3}  $ matches XC3P
XZ3P GP AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, stage 3 stands still in the auto-zero
XZ3N GN AZ VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matches XZ3P

* clock inverter
XCKN CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives six reset gates and the tail
XCKP CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rise and fall alike

* tail and input pair
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w={cmp_tw} l=0.13u as={cmp_t_as} ad={cmp_t_ad} ps={cmp_t_ps} pd={cmp_t_pd}  $ off with CLK low, no static current
XINP P GP TAIL VDD sg13_lv_pmos w={cmp_pw} l={cmp_pl} as={cmp_p_as} ad={cmp_p_ad} ps={cmp_p_ps} pd={cmp_p_pd}  $ offset divided by the preamplifier gain
XINN Q GN TAIL VDD sg13_lv_pmos w={cmp_pw} l={cmp_pl} as={cmp_p_as} ad={cmp_p_ad} ps={cmp_p_ps} pd={cmp_p_pd}  $ matches XINP

* regenerative latch
XLPX X Y P VDD sg13_lv_pmos w={cmp_lpw} l=0.13u as={cmp_lp_as} ad={cmp_lp_ad} ps={cmp_lp_ps} pd={cmp_lp_pd}  $ passes P to X
XLPY Y X Q VDD sg13_lv_pmos w={cmp_lpw} l=0.13u as={cmp_lp_as} ad={cmp_lp_ad} ps={cmp_lp_ps} pd={cmp_lp_pd}  $ passes Q to Y
XLNX X Y VSS VSS sg13_lv_nmos w={cmp_lnw} l=0.13u as={cmp_ln_as} ad={cmp_ln_ad} ps={cmp_ln_ps} pd={cmp_ln_pd}  $ regeneration
XLNY Y X VSS VSS sg13_lv_nmos w={cmp_lnw} l=0.13u as={cmp_ln_as} ad={cmp_ln_ad} ps={cmp_ln_ps} pd={cmp_ln_pd}  $ regeneration

* reset to VSS with CLK low
XRSP P CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, only clears the node
XRSQ Q CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XRSP
XRSX X CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XRSP
XRSY Y CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XRSP

* NOR latch, holds while X and Y are both low
XOFL OUTP OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ OUTP low until ARM is set, so the latch never rests at its midpoint
XO1N1 OUTP X VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XO1N2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XO1P1 O1M X VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ two in series
XO1P2 OUTP OUTN O1M VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XO1P1
XO2N1 OUTN Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XO2N2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XO2P1 O2M Y VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ two in series
XO2P2 OUTN OUTP O2M VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XO2P1

.ends twiga_cmp
