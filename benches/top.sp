* top: whole modulator from a cold supply ramp, calibration by cal_sar, +0.25 FS DC

.include $ROOT/circuits/dsm.sp

.param tclk = 312.5n
.param trelease = 6u
* 42 cycles of search, 256 measured and a few to spare
.param cycles = 304
.param run_cycles = {cycles}
.param tend = {trelease + run_cycles*tclk}

* supply: 1 us ramp from cold, bench drivers on their own supply
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})

* reference through a real source impedance
vrefs vref_src 0 0.5
rref vref_src vref 1k

* +0.25 FS DC: 0.125 V differential around 0.25 V, 1 kOhm each side
vinp vinp_src 0 0.3125
vinn vinn_src 0 0.1875
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* clock: 3.2 MHz, 50 %, 1 ns edges through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xclkbuf clk clk_src vbench 0 sg13g2_buf_2

* reset released once the bias is up
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})

* cal_sar through d_cosim: in = [rst_n clk q], out = [cal code4..code0]
aadc [rst_n clk q] [drst dclk dq] logic_in
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p)
alogic [drst dclk dq] [dcal dc4 dc3 dc2 dc1 dc0] cal_sar
.model cal_sar d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cal_sar.vvp"]
adac [dcal dc4 dc3 dc2 dc1 dc0] [cal code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 1n t_fall = 1n)

xdut vinp vinn vref clk cal code4 code3 code2 code1 code0 q vdd 0 dsm

* reltol = 1e-4 more than doubles the run time, which is already over the 6-minute budget, and
* 1e-3 stopped with a timestep too small at the fast corner, as did 5e-4 with an abstol under 1e-10
.options method = gear reltol = 5e-4 abstol = 1e-10
.tran 1n {tend} 0 5n
.control
save v(vdd) v(clk) v(rst_n) v(cal) v(q) i(vdd) i(vrefs)
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let supply = v(vdd)[last]
meas tran t_cal when v(cal) = $&half fall = 1
let t_end = t_cal + 256 * 312.5e-9
meas tran i_vdd avg i(vdd) from = $&t_cal to = $&t_end
meas tran i_vref avg i(vrefs) from = $&t_cal to = $&t_end
let power_uw = -(supply * i_vdd + 0.5 * i_vref) * 1e6
echo "power_uw = $&power_uw"
set wr_singlescale
set wr_vecnames
wrdata top.txt v(clk) v(rst_n) v(cal) v(q)
.endc
.end
