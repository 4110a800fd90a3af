TWIGA testmode: tester sequence on the whole circuit, sequencer in d_cosim
.include ../spice/twiga.spice
.include tester.spice

XS0 s0 q_s0 vdd 0 sg13g2_buf_1
XB0 b0 q_b0 vdd 0 sg13g2_buf_1
.end
