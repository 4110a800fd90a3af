* twiga_det: follower envelope detector with AC-coupled input, replica, DC gain and threshold track-and-hold

.subckt twiga_det IN EN ZERO TRK THREF THLO THHI DET HLO HHI VBD VDD VSS

* control inverters
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ rise and fall alike
* TRKE is TRK or TEST low
XTKN1 TKB TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XTKN2 TKB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTKP1 TKM TRK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ two in series
XTKP2 TKB ENB TKM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTEN TRKE TKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XTEP TRKE TKB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ZB is high only in test mode outside the zero phase
XZRN ZB ZERO VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XZEN ZB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZRP ZM ZERO VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ two in series
XZEP ZB ENB ZM VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XZIN ZI ZB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XZIP ZI ZB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The bottom plates move only after the top-plate switches have opened, so the plate
* lines come from TRK through two slow inverters (about 1 ns).
XD1N TD1 TKB VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel for delay
XD1P TD1 TKB VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel for delay
XD2N TRDB TD1 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long channel for delay
XD2P TRDB TD1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long channel for delay
XD3N TRD TRDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
XD3P TRD TRDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ rise and fall alike

* The detector runs with TEST low too, and the holds track DET, so that every level has
* settled when TEST rises. Sinks that were cut or steered with TEST low moved their channel
* charge onto VBD and left DET slewing from near VDD, over 100 ns at ss_hot.
XBDC VBD VSS cap_cmim w=5u l=5u  $ keeps the sink gates quiet

* The main follower takes the tone through CC, and the zero switch has VDD as its drive at
* every code. The switch is open in the zero phase and with TEST low.
XCC IN CX cap_cmim w={det_cc} l={det_cc}  $ 0.95 of the tone at CX
XRBX VDD CX VSS rppd w=0.5u l={det_rb_l}  $ DC for CX, light on OUT at 7 GHz
XZSP GM ZI CX VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ shared drain on the gate side
XRBG VDD GM VSS rppd w=0.5u l={det_rb_l}  $ holds the gate while the switch is open

* A DC step of OUT at a code change, and its slow tail while the core's bias settles, reach
* CX as a pulse. The replica gate takes CX through a low-pass that stops the tone, so both
* followers see the pulse and the first stage rejects it. In the zero phase and with TEST low
* both gates are held at VDD, and CX sees only open switches, as the core was sized with.
XZSR GQ ZI CX VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ least load on CX when open
XRSR GQ GR VSS rppd w=0.5u l={det_rsr_l}  $ low-pass, light on CX
XCFR GR VDD cap_cmim w={det_cfr} l={det_cfr}  $ stops the tone at the replica gate
XGRP GR ZB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum, DC only

* RBT joins RBX and RBG in test mode outside the zero phase, so that the pulse is smaller and
* shorter. It hangs behind a small switch, so that CX keeps the returns that the core was
* sized with in normal mode.
XZST GM ZI GT VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ least load on GM when open
XRBT VDD GT VSS rppd w=0.5u l={det_rbt_l}  $ halves the return of CX in test mode

* Loads and degeneration are rppd like the bias reference resistor, so the drops and gains
* track the sink currents over corners.

* The two followers form the first gain stage themselves. Each source holds its rectified
* level on a capacitor, RDG1 turns the difference into current, and the drain loads return
* to VDD. The load drop stays small, because the followers' sources sit only a VGS below VDD.
XFM DM GM MH VSS sg13_lv_nmos w={det_fw} l={det_fl} as={det_f_as} ad={det_f_ad} ps={det_f_ps} pd={det_f_pd}  $ weak inversion rectifier
XFR DI GR RH VSS sg13_lv_nmos w={det_fw} l={det_fl} as={det_f_as} ad={det_f_ad} ps={det_f_ps} pd={det_f_pd}  $ same as the main one
XCHM MH VSS cap_cmim w={det_ch} l={det_ch}  $ averages the rectified current
XCHR RH VSS cap_cmim w={det_ch} l={det_ch}  $ same settling as the main node
XRDG1 MH RH VSS rppd w=0.5u l={det_rdeg1_l}  $ keeps the first stage linear
XS1M MH VBD VSS VSS sg13_lv_nmos w={det_s1_w} l={det_sl} as={det_s1_as} ad={det_s1_ad} ps={det_s1_ps} pd={det_s1_pd}  $ long, little change with the OUT step
XS1R RH VBD VSS VSS sg13_lv_nmos w={det_s1_w} l={det_sl} as={det_s1_as} ad={det_s1_ad} ps={det_s1_ps} pd={det_s1_pd}
XRL1M VDD DM VSS rppd w=0.5u l={det_rl1_l}  $ same as the replica side
XRL1R VDD DI VSS rppd w=0.5u l={det_rl1_l}  $ first-stage gain
XCDM DM VDD cap_cmim w={det_cd} l={det_cd}  $ 7 GHz filter near 1 ns with RL1
XCDR DI VDD cap_cmim w={det_cd} l={det_cd}  $ same load as the main drain

* The second stage takes DI minus DM. A load on the DI side took XGA into triode at the top
* code at ff_cold, so that side has none.
XGA VDD DI SA2 VSS sg13_lv_nmos w={det_gw} l={det_gl} as={det_g_as} ad={det_g_ad} ps={det_g_ps} pd={det_g_pd}  $ drain on VDD, so it stays saturated as DI rises
XGB DO DM SB2 VSS sg13_lv_nmos w={det_gw} l={det_gl} as={det_g_as} ad={det_g_ad} ps={det_g_ps} pd={det_g_pd}  $ DO rises with the tone
XRDG2 SA2 SB2 VSS rppd w=0.5u l={det_rdeg2_l}  $ second-stage gain and range
XS2A SA2 VB2 VSS VSS sg13_lv_nmos w={det_s2_w} l={det_sl} as={det_s2_as} ad={det_s2_ad} ps={det_s2_ps} pd={det_s2_pd}
XS2B SB2 VB2 VSS VSS sg13_lv_nmos w={det_s2_w} l={det_sl} as={det_s2_as} ad={det_s2_ad} ps={det_s2_ps} pd={det_s2_pd}
XRL2B VDD DO VSS rppd w=0.5u l={det_rl2_l}  $ second-stage gain

* DO has a load on one side only, so a change of the stage-2 sink current reaches DET about ten
* times over (RL2 times the sink's gm). DET's own swing kicks VBD through XSKB's gate-drain
* capacitance, and VBD recovers over tens of ns, so the stage-2 sinks take VBD through a low-pass.
XRB2 VBD VB2 VSS rhigh w=0.5u l={det_rb2_l}  $ far slower than any kick
XCB2 VB2 VSS cap_cmim w={det_cb2} l={det_cb2}  $ with the sink gates

* DET buffer
XBF VDD DO DET VSS sg13_lv_nmos w={det_bw} l={det_bl} as={det_b_as} ad={det_b_ad} ps={det_b_ps} pd={det_b_pd}  $ drives the hold and comparator inputs
XSKB DET VBD VSS VSS sg13_lv_nmos w={det_bsink_w} l=2u as={det_bsink_as} ad={det_bsink_ad} ps={det_bsink_ps} pd={det_bsink_pd}  $ 1 uA a micron, drives both holds while tracking
XCDT DET VSS cap_cmim w={det_cdt} l={det_cdt}  $ tone ripple only, the holds carry the switch edges

* threshold track-and-hold
XTLN DET TRKE HLO VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ DET stays low enough for an NMOS
XTLD HLO TKB HLO VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy takes back the channel charge
XTHN DET TRKE HHI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ DET stays low enough for an NMOS
XTHD HHI TKB HHI VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy takes back the channel charge
XCTL HLO BL cap_cmim w={det_ct} l={det_ct}  $ threshold hold, low side
XCTH HHI BH cap_cmim w={det_ct} l={det_ct}  $ threshold hold, high side

* bottom plates, THREF while tracking
XRLN THREF TRD BL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ driven side, size not critical
XRLP THREF TRDB BL VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRHN THREF TRD BH VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ driven side, size not critical
XRHP THREF TRDB BH VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLN THLO TRDB BL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ driven side, size not critical
XLLP THLO TRD BL VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLHN THHI TRDB BH VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ driven side, size not critical
XLHP THHI TRD BH VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
XWIN IN VSS cparasitic c=3f  $ route from OUT
XWDT DET VSS cparasitic c=5f  $ DET to both comparators and the hold switches

.ends twiga_det
