* cmp_recovery stimulus: detector, bias and both comparators in the test sequence
* OUT at code 0 with no tone, as the detmc deck's zero trial sees it
.param out_drop=0.13
VOUT tone 0 {vdd-out_drop}
Rd tone out 190
Cout out 0 60f

VDD vdd 0 {vdd}

* thresholds through 1 kohm as the tester sets them, but with THLO 2.4 mV higher, so that HLO
* sits about 4 mV above DET after the hold at ss_hot; THLO steps 10 mV at the end to read the
* share of a bottom-plate step that reaches HLO
Vthref thref_s 0 0.1
Vthlo thlo_s 0 pwl(0 0.1064 {t_share} 0.1064 {t_share+50p} 0.1164)
Vthhi thhi_s 0 0.22
Rthref thref_s thref 1k
Rthlo thlo_s thlo 1k
Rthhi thhi_s thhi 1k

* twiga_ctrl timing on the 100 MHz clock; twiga/cmp_recovery.py sets rest, w1, w2, naz,
* i1 and i2 for each run. ZERO stays low: with no tone, opening the zero switch at the end of
* the zero phase pulls DET down by about 40 mV for tens of ns at ss_hot, which would hide the
* comparator's own recovery. With rest=1, TEST, TRK and AZ are high through the operating
* point, which stands for a long auto-zero. With rest=0, TEST rises at 10 ns and the six-cycle
* zero phase starts at 40 ns. AZ falls a clock before each hold, and
* the step under test comes a clock after it. Comparison 1 strobes w1 cycles after its step.
* Then TRK and AZ rise 20 ns after that strobe, AZ stays high for naz cycles, and comparison 2
* strobes w2 cycles after its own step.
.param on0={rest*vdd}
.param t_azf1=90.1n t_hold1=100.1n t_step1=110.1n
.param t_strb1={t_step1+w1*10n}
.param t_rt={t_strb1+20n}
.param t_azf2={t_rt+naz*10n}
.param t_hold2={t_azf2+10n}
.param t_step2={t_hold2+10n}
.param t_strb2={t_step2+w2*10n}
.param t_share={t_strb2+20n}
.param t_stop={t_share+12n}
Vtest test_q 0 pwl(0 {on0} 10.1n {on0} 10.15n {vdd})
Vzero zero_q 0 0
Vtrk trk_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} {t_hold1} {vdd} {t_hold1+50p} 0
+ {t_rt} 0 {t_rt+50p} {vdd} {t_hold2} {vdd} {t_hold2+50p} 0)
Vaz az_q 0 pwl(0 {on0} 40.1n {on0} 40.15n {vdd} {t_azf1} {vdd} {t_azf1+50p} 0
+ {t_rt} 0 {t_rt+50p} {vdd} {t_azf2} {vdd} {t_azf2+50p} 0)
Vstrb strb_q 0 pwl(0 0 {t_strb1} 0 {t_strb1+50p} {vdd} {t_strb1+10n} {vdd} {t_strb1+10.05n} 0
+ {t_strb2} 0 {t_strb2+50p} {vdd} {t_strb2+10n} {vdd} {t_strb2+10.05n} 0)
XTEST test test_q vdd 0 sg13g2_buf_1
XZERO zero zero_q vdd 0 sg13g2_buf_1
XTRK trk trk_q vdd 0 sg13g2_buf_1
XAZ az az_q vdd 0 sg13g2_buf_1
XSTRB strb strb_q vdd 0 sg13g2_buf_1

* The steps under test are currents into the detector's second-stage output DO, so that DET
* moves through its own follower as it does with the tone. A current into DET itself cut the
* follower off well below a 60 mV step. i1 is applied at the first step and i2 is added at
* the second.
Istep 0 xdet.do pwl(0 0 {t_step1} 0 {t_step1+50p} {i1} {t_step2} {i1} {t_step2+50p} {i1+i2})

* the blocks as the top wires them
Xbias vb1 vcas vbd vdd 0 twiga_bias
Xdet out test zero trk thref thlo thhi det hlo hhi vbd vdd 0 twiga_det
.nodeset v(clo)=0 v(clon)=1 v(chi)=0 v(chin)=1
Xcmplo det hlo strb az clo clon test vbd vdd 0 twiga_cmp
Xcmphi det hhi strb az chi chin test vbd vdd 0 twiga_cmp

.option method=trap

