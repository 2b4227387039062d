* Whole modulator with cal_sar from a cold supply ramp, shared by the top and trim decks.
* The including deck sets vin_p and vin_n, the input levels of each side.

.include $ROOT/circuits/dsm.sp
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp

.param tclk = 312.5n
.param trelease = 3.625u

* simulator options, one set for top, trim and the model's transistor run
* ngspice starts the kit's OSDI transistor models on a retried time step from the last iterate
* of the failed try, so a try that overshoots at a clock edge can end the run with a timestep
* too small (doc/failures.rst). Gear integration, 1 fF from every node to ground and the trtol of 1
* that ngspice sets for XSPICE devices keep the tries at the edges short, and reltol = 1e-4
* carried the run over mismatch that still stopped at 5e-4. The set was chosen on the fourteen
* crossings, the three corners and runs over mismatch together (doc/crossings.rst). The decks
* cap the step at 3 ns. KLU, ngspice's other linear solver, solves the same equations as its
* default and took 0.86 of the time on the extracted blocks with the same time points to 0.1 %
* (doc/failures.rst, The whole modulator on the extracted blocks).
.options klu method = gear reltol = 1e-4 abstol = 1e-10 itl4 = 100 cshunt = 1e-15

* supply: 1 us ramp from cold, bench drivers on their own supply
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})

* reference and inputs through real source impedances
vrefs vref_src 0 0.5
rref vref_src vref 1k
vinp vinp_src 0 {vin_p}
vinn vinn_src 0 {vin_n}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* clock: 3.2 MHz, 50 %, 1 ns edges through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xclkbuf clk clk_src vbench 0 sg13g2_buf_2

* reset released once the bias is up
* The release falls in the low phase of clk, 31 ns after its fall. The first decision comes 10
* cycles after release, and the bias before trim is read just before it. The bias is within 1.5 % of its level 3 us after the supply starts (trim_start).
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})

* cal_sar through d_cosim: in = [rst_n clk q], out = [cal code4..code0]
aadc [rst_n clk q] [drst dclk dq] logic_in
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p)
alogic [drst dclk dq] [dcal dc4 dc3 dc2 dc1 dc0] cal_sar
.model cal_sar d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cal_sar.vvp"]
adac [dcal dc4 dc3 dc2 dc1 dc0] [cal code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 1n t_fall = 1n)

xdut vinp vinn vref clk cal code4 code3 code2 code1 code0 q vdd 0 dsm
