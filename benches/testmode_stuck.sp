TWIGA testmode with steering line S0 stuck high, so segment 0 always dumps
.include ../spice/twiga.spice
.include tester.spice

* the bank line B0 still follows the sequencer
XS0 s0 vdd vdd 0 sg13g2_buf_1
XB0 b0 q_b0 vdd 0 sg13g2_buf_1
.end
