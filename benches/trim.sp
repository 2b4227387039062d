* trim: bias search by cal_sar inside the whole modulator, from a cold start

.include $ROOT/circuits/dsm.sp

.param tclk = 312.5n
.param trelease = 6u
.param tend = {trelease + 46*tclk}

* supply: 1 us ramp from cold, bench drivers on their own supply
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})

* reference and inputs through real source impedances, inputs at their common mode
vrefs vref_src 0 0.5
rref vref_src vref 1k
vinp vinp_src 0 0.25
vinn vinn_src 0 0.25
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* clock: 3.2 MHz, 50 %, 1 ns edges through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xclkbuf clk clk_src vbench 0 sg13g2_buf_2

vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})

* cal_sar through d_cosim: in = [rst_n clk q], out = [cal code4..code0]
aadc [rst_n clk q] [drst dclk dq] logic_in
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p)
alogic [drst dclk dq] [dcal dc4 dc3 dc2 dc1 dc0] cal_sar
.model cal_sar d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cal_sar.vvp"]
adac [dcal dc4 dc3 dc2 dc1 dc0] [cal code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 1n t_fall = 1n)

xdut vinp vinn vref clk cal code4 code3 code2 code1 code0 q vdd 0 dsm

.options method = gear reltol = 1e-4
.tran 1n {tend} 0 5n
.control
save v(vdd) v(vref) v(cal) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xbias.top) @n.xdut.xbias.xr0.nr1[ibody]
save @n.xdut.xint1.xota.xcore.xtail1.nsg13_lv_nmos[ids]
run
let last = length(time) - 1
let half = v(vdd)[last] / 2
let stop = time[last]

* Ibias is the current in the sense string and Rsense the string's own resistance below the top
* tap, so Ibias Rsense is the top tap's voltage.
meas tran i_before avg @n.xdut.xbias.xr0.nr1[ibody] from = 5.5u to = 5.95u
meas tran v_before avg v(xdut.xbias.top) from = 5.5u to = 5.95u
meas tran ref_before avg v(vref) from = 5.5u to = 5.95u
let from = stop - 0.5u
meas tran i_after avg @n.xdut.xbias.xr0.nr1[ibody] from = $&from to = $&stop
meas tran v_after avg v(xdut.xbias.top) from = $&from to = $&stop
meas tran ref_after avg v(vref) from = $&from to = $&stop
meas tran tail_after avg @n.xdut.xint1.xota.xcore.xtail1.nsg13_lv_nmos[ids] from = $&from to = $&stop
meas tran t_release when v(rst_n) = $&half rise = 1
meas tran t_cal when v(cal) = $&half fall = 1

let untrimmed_pct = (v_before / ref_before - 1) * 100
let err_pct = abs(v_after / ref_after - 1) * 100
let i_ua = abs(i_after) * 1e6
let rsense_kohm = v_after / abs(i_after) / 1e3
let tail_unit_ua = tail_after * 1e6
let final_code = 16 * (v(code4)[last] gt half) + 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
let search_cycles = (t_cal - t_release) / 312.5e-9
echo "untrimmed_pct = $&untrimmed_pct"
echo "err_pct = $&err_pct"
echo "i_ua = $&i_ua"
echo "rsense_kohm = $&rsense_kohm"
echo "tail_unit_ua = $&tail_unit_ua"
echo "final_code = $&final_code"
echo "search_cycles = $&search_cycles"

* the search, for the datasheet
let sense = v(xdut.xbias.top)
set wr_singlescale
set wr_vecnames
wrdata trim.txt sense v(vref) v(cal)
.endc
.end
