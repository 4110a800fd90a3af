TWIGA testmode with bank line B0 stuck low, so feedback unit 0 is never added
.include ../spice/twiga.spice
.include tester.spice

* the steering line S0 still follows the sequencer
XS0 s0 q_s0 vdd 0 sg13g2_buf_1
XB0 b0 0 vdd 0 sg13g2_buf_1
.end
