* Bias trim: bias, comparator and cal_sar from a cold start
.param tclk=312.5n trst=5u

* supply, reference and clocks
vsup vdd 0 pwl(0 0 1u {vdd})
vref0 vref0 0 0.5
rref vref0 vref 1k
cref vref 0 10p
vclk clk0 0 pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tclk})
rclk clk0 clk 1k
* strobe rises with p1, which is clk high less the non-overlap
vstb stb0 0 pulse(0 {vdd} {tclk+1n} 1n 1n {tclk/2-8n} {tclk})
rstb stb0 strobe 1k
vrst rst0 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst0 rst_n 1k

* search logic in Icarus
aclk [rst_n clk q] [rst_d clk_d q_d] tobits
.model tobits adc_bridge in_low=0.4 in_high=0.7 rise_delay=10p fall_delay=10p
asar [rst_d clk_d q_d] [cal_d c4_d c3_d c2_d c1_d c0_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=10p
aout [cal_d c4_d c3_d c2_d c1_d c0_d] [cal_l c4_l c3_l c2_l c1_l c0_l] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

* logic outputs through kit buffers
xbcal cal cal_l vdd 0 sg13g2_buf_1
xical cal_b cal vdd 0 sg13g2_inv_1
xb4 code4 c4_l vdd 0 sg13g2_buf_1
xb3 code3 c3_l vdd 0 sg13g2_buf_1
xb2 code2 c2_l vdd 0 sg13g2_buf_1
xb1 code1 c1_l vdd 0 sg13g2_buf_1
xb0 code0 c0_l vdd 0 sg13g2_buf_1

* blocks
xbias code4 code3 code2 code1 code0 vbn vbp vocm vsense vdd 0 bias
* the integrator outputs sit at vocm while both integrators are held in reset
xcmp vocm vocm vsense vref cal cal_b strobe q qb vbn vdd 0 cmp
xlq dq q vdd vdd 0 sg13g2_and2_1
xlqb dqb qb vdd vdd 0 sg13g2_and2_1

* bias loads until the integrators are placed: ota1 tail (four units), ota2 tail,
* and PMOS current sources; the NMOS tails are read as the bias current
vtl tl 0 0.3
vtail tl tails 0
xt0 tails vbn 0 0 sg13_lv_nmos w=2u l=2u
xt1 tails vbn 0 0 sg13_lv_nmos w=2u l=2u
xt2 tails vbn 0 0 sg13_lv_nmos w=2u l=2u
xt3 tails vbn 0 0 sg13_lv_nmos w=2u l=2u
xt4 tails vbn 0 0 sg13_lv_nmos w=2u l=2u
vsl sl 0 0.65
xs0 sl vbp vdd vdd sg13_lv_pmos w=4u l=2u
xs1 sl vbp vdd vdd sg13_lv_pmos w=4u l=2u
xs2 sl vbp vdd vdd sg13_lv_pmos w=4u l=2u
xs3 sl vbp vdd vdd sg13_lv_pmos w=4u l=2u

.option method=gear reltol=1e-4
.tran 0.5n {trst+48*tclk+2.5u} 0 2n uic
.control
save v(vdd) v(vref) v(xbias.top) @n.xbias.xr0.nr1[ibody] i(vtail) v(cal) v(code4) v(code3) v(code2) v(code1) v(code0) v(rst_n) v(vsense)
run

* untrimmed, just before reset release
meas tran iu0 avg i(vtail) from=4.5u to=4.95u
meas tran vt0 avg v(xbias.top) from=4.5u to=4.95u
meas tran ir0 avg @n.xbias.xr0.nr1[ibody] from=4.5u to=4.95u
meas tran vr0 avg v(vref) from=4.5u to=4.95u

* after the search
let tend = length(time) - 1
let tstop = time[tend]
let tfrom = tstop - 0.5u
meas tran iu1 avg i(vtail) from=$&tfrom to=$&tstop
meas tran vt1 avg v(xbias.top) from=$&tfrom to=$&tstop
meas tran ir1 avg @n.xbias.xr0.nr1[ibody] from=$&tfrom to=$&tstop
meas tran vr1 avg v(vref) from=$&tfrom to=$&tstop
meas tran tcal when v(cal)=0.6 fall=1
meas tran trel when v(rst_n)=0.6 rise=1

let ib0 = iu0 / 5
let ib1 = iu1 / 5
let rs0 = vt0 / abs(ir0)
let rs1 = vt1 / abs(ir1)
let untrimmed_pct = (ib0 * rs0 / vr0 - 1) * 100
let err_pct = abs(ib1 * rs1 / vr1 - 1) * 100
let i_ua = ib1 * 1e6
let vh = v(vdd)[tend] / 2
let final_code = 16*(v(code4)[tend] gt vh) + 8*(v(code3)[tend] gt vh) + 4*(v(code2)[tend] gt vh) + 2*(v(code1)[tend] gt vh) + (v(code0)[tend] gt vh)
let cal_cycle = (tcal - trel) / 312.5n
echo "untrimmed_pct = $&untrimmed_pct"
echo "err_pct = $&err_pct"
echo "i_ua = $&i_ua"
echo "final_code = $&final_code"
echo "cal_cycle = $&cal_cycle"
echo "rsense_ohm = $&rs1"
.endc
.end
