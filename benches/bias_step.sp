* Bias steps of the trim search, with the code buffers and the loads that the modulator gives it

.param tclk = 312.5n

* Each code is held this many cycles, long enough to read it settled. The first hold covers the
* cold start, whose last tail lasts some 7 us at 1.08 V and 85 C.
.param hold = 17
.param first = 40
.param span = {hold}

* check = 1 holds the code at 10000 and steps an ideal current of time constant tau_check into
* vsense instead, i_lsb for each LSB of the code sequence, as a known answer for the measurement.
.param check = 0
.param tau_check = 1.5u
.param i_lsb = 40n
.param checking = {check}
.param run_codes = {1 - checking}
.param hold_msb = {checking*vdd}
.param check_gain = {checking*1e-6}

* supply: 1 us ramp from cold
vdd vdd 0 pwl(0 0 1u {vdd})

* phases: p1 while clk is high and p2 while it is low, 5 ns apart, each through a kit inverter as
* the clock generator gives them, and the strobe at the rise of p1
vp1 p1_src 0 pulse({vdd} 0 5n 1n 1n {tclk/2 - 6n} {tclk})
vp2 p2_src 0 pulse({vdd} 0 {tclk/2 + 5n} 1n 1n {tclk/2 - 6n} {tclk})
xp1 p1 p1_src vdd 0 sg13g2_inv_1
xp1b p1_b p1 vdd 0 sg13g2_inv_1
xp2 p2 p2_src vdd 0 sg13g2_inv_1
xp2b p2_b p2 vdd 0 sg13g2_inv_1
xstrobe strobe p1_src vdd 0 sg13g2_inv_1
xw_strobe strobe 0 cparasitic c=30f

* code sequence: 16, then 24 20 22 21 (+8 -4 +2 -1), back to 16, then 8 12 10 11 (-8 +4 -2 +1)
* Each change comes 1 ns after the fall of clk (the end of p1), as cal_sar's register gives it.
* Its bit is decided at the strobe 7.5 cycles later.
.param t1 = {(first + 0.5)*tclk + 1n}
.param t2 = {t1 + span*tclk}
.param t3 = {t2 + span*tclk}
.param t4 = {t3 + span*tclk}
.param t5 = {t4 + span*tclk}
.param t6 = {t5 + span*tclk}
.param t7 = {t6 + span*tclk}
.param t8 = {t7 + span*tclk}
.param t9 = {t8 + span*tclk}
.param tend = {t9 + span*tclk}
vseq4 seq4 0 pwl(0 {vdd} {t6} {vdd} {t6 + 1n} 0)
vseq3 seq3 0 pwl(0 0 {t1} 0 {t1 + 1n} {vdd} {t2} {vdd} {t2 + 1n} 0 {t6} 0 {t6 + 1n} {vdd})
vseq2 seq2 0 pwl(0 0 {t2} 0 {t2 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0 {t7} 0 {t7 + 1n} {vdd} {t8} {vdd} {t8 + 1n} 0)
vseq1 seq1 0 pwl(0 0 {t3} 0 {t3 + 1n} {vdd} {t4} {vdd} {t4 + 1n} 0 {t8} 0 {t8 + 1n} {vdd})
vseq0 seq0 0 pwl(0 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0 {t9} 0 {t9 + 1n} {vdd})

* logic outputs into the bias through kit buffers, as in the modulator
bin4 in4 0 v = {run_codes} * v(seq4) + {hold_msb}
bin3 in3 0 v = {run_codes} * v(seq3)
bin2 in2 0 v = {run_codes} * v(seq2)
bin1 in1 0 v = {run_codes} * v(seq1)
bin0 in0 0 v = {run_codes} * v(seq0)
xbufc4 c4 in4 vdd 0 sg13g2_buf_1
xbufc3 c3 in3 vdd 0 sg13g2_buf_1
xbufc2 c2 in2 vdd 0 sg13g2_buf_1
xbufc1 c1 in1 vdd 0 sg13g2_buf_1
xbufc0 c0 in0 vdd 0 sg13g2_buf_1
xbufcal calb0 vdd vdd 0 sg13g2_buf_1
xinvcal cal_b calb0 vdd 0 sg13g2_inv_1
xbufcal2 cal_a calb0 vdd 0 sg13g2_buf_1

xbias c4 c3 c2 c1 c0 vbn vbp vocm vsense vdd 0 bias

* comparator sense input as during calibration: the mux, the preamplifier pair, its tail and loads
vrefs vref_src 0 0.5
rref vref_src vref 1k
xmp2 vsense cal_a gp 0 sg13_lv_nmos w=1u l=0.13u
xmp3 vsense cal_b gp vdd sg13_lv_pmos w=2u l=0.13u
xmn2 vref cal_a gn 0 sg13_lv_nmos w=1u l=0.13u
xmn3 vref cal_b gn vdd sg13_lv_pmos w=2u l=0.13u
xctail ctail vbn 0 0 sg13_lv_nmos w=1.5u l=2u
xcinp dm gp ctail 0 sg13_lv_nmos w=10u l=6u
xcinn dp gn ctail 0 sg13_lv_nmos w=10u l=6u
xldm vdd dm 0 rppd w=0.5u l=979.2u
xldp vdd dp 0 rppd w=0.5u l=979.2u

* vbn loads: ota1's five tail units and CMFB reference, ota2's tail and half-unit reference
vtail tail 0 0.2
vrefd refd 0 0.75
xt1a tail vbn 0 0 sg13_lv_nmos w=2u l=2u
xt1b tail vbn 0 0 sg13_lv_nmos w=2u l=2u
xt1c tail vbn 0 0 sg13_lv_nmos w=2u l=2u
xt1d tail vbn 0 0 sg13_lv_nmos w=2u l=2u
xt1e tail vbn 0 0 sg13_lv_nmos w=2u l=2u
xr1 refd vbn 0 0 sg13_lv_nmos w=2u l=2u
xt2 tail vbn 0 0 sg13_lv_nmos w=2u l=2u
xr2 refd vbn 0 0 sg13_lv_nmos w=1u l=2u

* vocm loads: each OTA's CMFB refresh capacitors, on vocm in p1 and on the output in p2
* The output side is a capacitor of the sense capacitors' size, so that it follows vocm by a
* third of the difference each cycle, as the CMFB moves the output common mode.
xcmfb1p vocm p1 p1_b p2 p2_b vdd bias_step_refresh_ota1
xcmfb1n vocm p1 p1_b p2 p2_b vdd bias_step_refresh_ota1
xcmfb2p vocm p1 p1_b p2 p2_b vdd bias_step_refresh_ota2
xcmfb2n vocm p1 p1_b p2 p2_b vdd bias_step_refresh_ota2

* estimated wire loads between blocks, as in the modulator
xw1 vbn 0 cparasitic c=20f
xw2 vbp 0 cparasitic c=20f
xw3 vocm 0 cparasitic c=15f
xw4 vsense 0 cparasitic c=5f
xw10 cal_a 0 cparasitic c=5f
xw11 cal_b 0 cparasitic c=5f

* known answer: an ideal current of first order into vsense, zero unless check = 1
vlevel level 0 pwl(0 0 {t1} 0 {t1 + 1n} {8*i_lsb/1u} {t2} {8*i_lsb/1u} {t2 + 1n} {4*i_lsb/1u}
+ {t3} {4*i_lsb/1u} {t3 + 1n} {6*i_lsb/1u} {t4} {6*i_lsb/1u} {t4 + 1n} {5*i_lsb/1u}
+ {t5} {5*i_lsb/1u} {t5 + 1n} 0 {t6} 0 {t6 + 1n} {-8*i_lsb/1u} {t7} {-8*i_lsb/1u} {t7 + 1n} {-4*i_lsb/1u}
+ {t8} {-4*i_lsb/1u} {t8 + 1n} {-6*i_lsb/1u} {t9} {-6*i_lsb/1u} {t9 + 1n} {-5*i_lsb/1u})
rfilter level filtered {tau_check/1p}
cfilter filtered 0 1p
gcheck 0 vsense filtered 0 {check_gain}

.subckt bias_step_refresh_ota1 vocm p1 p1_b p2 p2_b vdd
xcr rop 0 cap_cmim w=5.77u l=5.77u
xcs out 0 cap_cmim w=8.16u l=8.16u
xs1n rop p1 vocm 0 sg13_lv_nmos w=1u l=0.13u
xs1p rop p1_b vocm vdd sg13_lv_pmos w=1u l=0.13u
xs2n rop p2 out 0 sg13_lv_nmos w=1u l=0.13u
xs2p rop p2_b out vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt bias_step_refresh_ota2 vocm p1 p1_b p2 p2_b vdd
xcr rop 0 cap_cmim w=3.16u l=3.16u
xcs out 0 cap_cmim w=4.47u l=4.47u
xs1n rop p1 vocm 0 sg13_lv_nmos w=1u l=0.13u
xs1p rop p1_b vocm vdd sg13_lv_pmos w=1u l=0.13u
xs2n rop p2 out 0 sg13_lv_nmos w=1u l=0.13u
xs2p rop p2_b out vdd sg13_lv_pmos w=1u l=0.13u
.ends

.option method=gear reltol=5e-4 itl4=100
.tran 1n {tend} 0 10n
.control
save v(strobe) v(seq4) v(seq3) v(seq2) v(seq1) v(seq0) v(vsense)
run
set wr_singlescale
set wr_vecnames
wrdata bias_step.txt v(strobe) v(seq4) v(seq3) v(seq2) v(seq1) v(seq0) v(vsense)
.endc
.end
