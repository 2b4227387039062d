* Bias start-up from a cold supply ramp
.param tramp=1e-6

* supply ramp from zero
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* code 10000 through kit buffers
xc4 code4 vdd vdd 0 sg13g2_buf_1
xc3 code3 0 vdd 0 sg13g2_buf_1
xc2 code2 0 vdd 0 sg13g2_buf_1
xc1 code1 0 vdd 0 sg13g2_buf_1
xc0 code0 0 vdd 0 sg13g2_buf_1

xbias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd 0 bias

* loads: ota1 tail (four units), ota2 and comparator tails, PMOS current sources
* the measured unit sits at a tail-like drain level, so its own DIBL stays out of the reading
vdrain drain 0 0.3
vmeas drain dmeas 0
xtail0 dmeas vbn 0 0 sg13_lv_nmos w=2u l=2u
xtail1 vdd vbn 0 0 sg13_lv_nmos w=2u l=2u
xtail2 vdd vbn 0 0 sg13_lv_nmos w=2u l=2u
xtail3 vdd vbn 0 0 sg13_lv_nmos w=2u l=2u
xtail4 vdd vbn 0 0 sg13_lv_nmos w=2u l=2u
xtail5 vdd vbn 0 0 sg13_lv_nmos w=1.5u l=2u
xsrc0 0 vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsrc1 0 vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsrc2 0 vbp vdd vdd sg13_lv_pmos w=4u l=2u
xsrc3 0 vbp vdd vdd sg13_lv_pmos w=4u l=2u

.option method=gear reltol=1e-4
.tran 1n {1.2*tramp+12u} 0 {min(tramp/200, 20n)} uic
.control
save v(vdd) i(vmeas)
run
let iload = i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) iload
.endc
.end
