* twiga: LNA with bias, detector and two comparators
.include twiga_pass.spice
.include twiga_core.spice
.include twiga_steer.spice
.include twiga_bias.spice
.include twiga_det.spice
.include twiga_cmp.spice

.subckt twiga RFIN OUT S2 S1 S0 B2 B1 B0 TEST ZERO TRK AZ STRB THREF THLO THHI CLO CHI VDD VSS
Xpass RFIN G OUT VB1 VDD VSS twiga_pass
Xcore G OUT VCAS GL2 GL1 GL0 GD2 GD1 GD0 B2 B1 B0 VDD VSS twiga_core
Xsteer VCAS GL2 GL1 GL0 GD2 GD1 GD0 S2 S1 S0 VDD VSS twiga_steer
Xbias VB1 VCAS VBD VDD VSS twiga_bias
Xdet OUT TEST ZERO TRK THREF THLO THHI DET HLO HHI VBD VDD VSS twiga_det
Xcmplo DET HLO STRB AZ CLO CLON TEST VBD VDD VSS twiga_cmp
Xcmphi DET HHI STRB AZ CHI CHIN TEST VBD VDD VSS twiga_cmp
.ends twiga
