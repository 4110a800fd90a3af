* The cells of bench core
* twiga_core, extracted by Magic
.subckt twiga_core G OUT VCAS GL2 GL1 GL0 GD2 GD1 GD0 B2 B1 B0 VDD VSS
.ends twiga_core
