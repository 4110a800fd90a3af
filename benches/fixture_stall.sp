TWIGA fixture_stall: the mixer-load fixture alone under the tester's clock and sequencer, OUT as with the bias dead
.include fixtures/mixer_load.spice

.param half={vdd/2}

* The amplifier draws about 2 mA from VDD in the tester. The line buffers alone draw almost
* nothing, and VDD's branch would then fail Newton's test at the short steps before the fixture.
VDD vdd 0 {vdd}
RDUT vdd 0 540
VDDM vddm 0 {vdd}

* OUT as with the bias block's supply open, at VDD with a 10 mV tone
Vout out 0 sin({vdd} 10m 7e9)
Xmix out vddm 0 mixer_load

* tester clock and reset, with TEST restarting the sequence every 850 ns and CLO and CHI low
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 10n 0 10.2n {vdd})
Rrst rst_s rst_n 50
Vtest test_s 0 pulse(0 {vdd} 15n 200p 200p 750n 850n)
Rtest test_s test_in 50
Vgain gain_in 0 0
Vclo clo 0 0
Vchi chi 0 0

* sequencer and line buffers as in tester.spice
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model to_line dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p
.model sequencer d_cosim simulation="ivlng" sim_args=["twiga_ctrl.vvp"]
Aseq_in [clk rst_n test_in gain_in gain_in clo chi] [d_clk d_rst_n d_test d_gain1 d_gain0 d_clo d_chi] to_logic
Aseq [d_clk d_rst_n d_test d_gain1 d_gain0 d_clo d_chi]
+ [d_s2 d_s1 d_s0 d_b2 d_b1 d_b0 d_zero d_trk d_az d_strb d_pass d_fail1 d_fail0 d_done] sequencer
Aseq_out [d_s2 d_s1 d_s0 d_b2 d_b1 d_b0 d_zero d_trk d_az d_strb d_pass d_fail1 d_fail0 d_done]
+ [q_s2 q_s1 q_s0 q_b2 q_b1 q_b0 q_zero q_trk q_az q_strb pass fail1 fail0 done] to_line
XS2 s2 q_s2 vdd 0 sg13g2_buf_1
XS1 s1 q_s1 vdd 0 sg13g2_buf_1
XS0 s0 q_s0 vdd 0 sg13g2_buf_1
XB2 b2 q_b2 vdd 0 sg13g2_buf_1
XB1 b1 q_b1 vdd 0 sg13g2_buf_1
XB0 b0 q_b0 vdd 0 sg13g2_buf_1
XZERO zero q_zero vdd 0 sg13g2_buf_1
XTRK trk q_trk vdd 0 sg13g2_buf_1
XAZ az q_az vdd 0 sg13g2_buf_1
XSTRB strb q_strb vdd 0 sg13g2_buf_1
XTEST test test_in vdd 0 sg13g2_buf_1

.option method=trap
.option klu

.control
set num_threads=1
set xtrtol=7
shell iverilog -g2012 -o twiga_ctrl.vvp $ROOT/rtl/twiga_ctrl.sv
save v(out) v(xmix.gate) i(v.xmix.vgate)
tran 10p 1.7u 0 10p

* accepted steps below 1 fs, taken at some edges of the sequencer
let points = length(time)
let steps = time[1,points-1] - time[0,points-2]
let sub_fs = steps lt 1e-15
let sub_fs_steps = mean(sub_fs)*length(sub_fs)
let shortest_step_s = vecmin(steps)
let t_end_ns = time[points-1]*1e9
let vgate_peak_ua = vecmax(abs(i(v.xmix.vgate)))*1e6
echo "t_end_ns = $&t_end_ns"
echo "sub_fs_steps = $&sub_fs_steps"
echo "shortest_step_s = $&shortest_step_s"
echo "vgate_peak_ua = $&vgate_peak_ua"
.endc
.end
