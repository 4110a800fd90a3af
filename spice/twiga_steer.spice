* twiga_steer: cascode gate drivers on the VCAS rail and the gate decoupling (schematic)
.include twiga_params.spice

.subckt twiga_steer VCAS GL2 GL1 GL0 GD2 GD1 GD0 S2 S1 S0 VDD VSS

* load-side drivers, with the inverted lines
XDL0 GL0 S0 VCAS VSS S0N VDD twiga_steer_driver
XDL1 GL1 S1 VCAS VSS S1N VDD twiga_steer_driver
XDL2 GL2 S2 VCAS VSS S2N VDD twiga_steer_driver

* dump-side drivers
XDD0 GD0 S0N VCAS VSS twiga_steer_rail
XDD1 GD1 S1N VCAS VSS twiga_steer_rail
XDD2 GD2 S2N VCAS VSS twiga_steer_rail

* cascode gate decoupling
XCG0 GL0 VSS cap_cmim w={cdec_w} l={cdec_w}  $ holds the cascode gate at RF
XCH0 GD0 VSS cap_cmim w={cdec_w} l={cdec_w}
XCG1 GL1 VSS cap_cmim w={cdec_w} l={cdec_w}
XCH1 GD1 VSS cap_cmim w={cdec_w} l={cdec_w}
XCG2 GL2 VSS cap_cmim w={cdec_w} l={cdec_w}
XCH2 GD2 VSS cap_cmim w={cdec_w} l={cdec_w}

* cascode bias decoupling
XCVC VCAS VSS cap_cmim w={cdec_w} l={cdec_w}  $ switching charge of the drivers
.ends twiga_steer

* cascode gate driver on the VCAS rail, with the inverted line for the dump side
.subckt twiga_steer_driver GATE S VCAS VSS SN VDD
XN GATE S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pulls the gate off
XP GATE S VCAS VCAS sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ passes VCAS
XNI SN S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ line inverter
XPI SN S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends twiga_steer_driver

* plain VCAS-rail inverter for the dump gates
.subckt twiga_steer_rail GATE IN VCAS VSS
XN GATE IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pulls the gate off
XP GATE IN VCAS VCAS sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ passes VCAS
.ends twiga_steer_rail
