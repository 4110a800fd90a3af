TWIGA testmode with every sequencer phase four times longer, the reference of the settling residual
.include ../spice/twiga.spice

.control
set sequencer_args = "-s twiga_ctrl_paced $ROOT/benches/twiga_ctrl_paced.sv"
.endc

.include tester.spice

XS0 s0 q_s0 vdd 0 sg13g2_buf_1
XB0 b0 q_b0 vdd 0 sg13g2_buf_1
.end
