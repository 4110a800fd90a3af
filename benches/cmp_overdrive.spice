* cmp_overdrive stimulus: the low comparator alone, driven from ideal sources
VDD vdd 0 {vdd}
Xbias vb1 vcas vbd vdd 0 twiga_bias

* DET and HLO sit at a code-0 level. twiga/cmp_overdrive.py writes Vdet: comparison 1 sees an
* overdrive from its step until TRK rises, then DET returns within a nanosecond or along the
* detector's own exponential tail, and comparison 2 sees x2 after its own step.
Vhlo hlo 0 {level}

* twiga_ctrl timing on the 100 MHz clock, as in cmp_recovery. EN is tied high and AZ is high
* through the operating point, which stands for a long auto-zero.
.param t_azf1=90.1n t_hold1=100.1n t_step1=110.1n
.param t_strb1={t_step1+w1*10n}
.param t_rt={t_strb1+20n}
.param t_azf2={t_rt+naz*10n}
.param t_hold2={t_azf2+10n}
.param t_step2={t_hold2+10n}
.param t_strb2={t_step2+w2*10n}
.param t_stop={t_strb2+12n}
Vaz az_q 0 pwl(0 {vdd} {t_azf1} {vdd} {t_azf1+50p} 0
+ {t_rt} 0 {t_rt+50p} {vdd} {t_azf2} {vdd} {t_azf2+50p} 0)
Vstrb strb_q 0 pwl(0 0 {t_strb1} 0 {t_strb1+50p} {vdd} {t_strb1+10n} {vdd} {t_strb1+10.05n} 0
+ {t_strb2} 0 {t_strb2+50p} {vdd} {t_strb2+10n} {vdd} {t_strb2+10.05n} 0)
XAZ az az_q vdd 0 sg13g2_buf_1
XSTRB strb strb_q vdd 0 sg13g2_buf_1

.nodeset v(clo)=0 v(clon)=1
Xcmplo det hlo strb az clo clon vdd vbd vdd 0 twiga_cmp

.option method=trap
