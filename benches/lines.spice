* static control lines through kit buffers, set by the code parameters s0..s2 and b0..b2
.subckt twiga_lines S2 S1 S0 B2 B1 B0 TEST ZERO TRK AZ STRB VDD VSS
VS0 s0in VSS {s0*vdd}
VS1 s1in VSS {s1*vdd}
VS2 s2in VSS {s2*vdd}
VB0 b0in VSS {b0*vdd}
VB1 b1in VSS {b1*vdd}
VB2 b2in VSS {b2*vdd}
XS0 S0 s0in VDD VSS sg13g2_buf_1
XS1 S1 s1in VDD VSS sg13g2_buf_1
XS2 S2 s2in VDD VSS sg13g2_buf_1
XB0 B0 b0in VDD VSS sg13g2_buf_1
XB1 B1 b1in VDD VSS sg13g2_buf_1
XB2 B2 b2in VDD VSS sg13g2_buf_1
XTEST TEST VSS VDD VSS sg13g2_buf_1
XZERO ZERO VSS VDD VSS sg13g2_buf_1
XTRK TRK VSS VDD VSS sg13g2_buf_1
XAZ AZ VSS VDD VSS sg13g2_buf_1
XSTRB STRB VSS VDD VSS sg13g2_buf_1
.ends twiga_lines
