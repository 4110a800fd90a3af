* twiga_cmp: PMOS-input StrongARM latch with NOR output latch

.subckt twiga_cmp INP INN CLK AZ OUTP OUTN VDD VSS

* clock inverter
XCKN CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives six reset gates and the tail
XCKP CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rise and fall alike

* The pair's gate charge moves by tens of fC when the tail turns on. INN is a hold capacitor
* behind a resistive bottom plate and INP a driven node, so each gate has its own RC section and
* both take the same kick during the decision.
XRIP INP GP VSS rhigh w=0.5u l={cmp_riso_l}  $ slow against the decision, fast against 12 cycles
XRIN INN GN VSS rhigh w=0.5u l={cmp_riso_l}
XCIP GP VSS cap_cmim w={cmp_ciso} l={cmp_ciso}  $ a tenth of the hold capacitor, so a threshold keeps 0.87 of its step
XCIN GN VSS cap_cmim w={cmp_ciso} l={cmp_ciso}

* tail and input pair
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w={cmp_tw} l=0.13u as={cmp_t_as} ad={cmp_t_ad} ps={cmp_t_ps} pd={cmp_t_pd}  $ off with CLK low, no static current
XINP P GP TAIL VDD sg13_lv_pmos w={cmp_pw} l={cmp_pl} as={cmp_p_as} ad={cmp_p_ad} ps={cmp_p_ps} pd={cmp_p_pd}  $ area for the offset budget
XINN Q GN TAIL VDD sg13_lv_pmos w={cmp_pw} l={cmp_pl} as={cmp_p_as} ad={cmp_p_ad} ps={cmp_p_ps} pd={cmp_p_pd}  $ well on VDD, so the floating tail does not pull the gates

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
