# cal_sar in the stock ORFS flow (ns, pF)

set clk_period 312.5
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers
# clk and rst_n come from the bench through a kit buffer, q from the comparator's SR latch (a nor2).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports q]

# q changes after the strobe that follows the rise of clk. We allow 50 ns for the clkgen's RC delay
# to the strobe plus the comparator's 20 ns decision, and the registers sample it on the fall.
set_input_delay -clock clk -max 50 [get_ports q]
set_input_delay -clock clk -min 0 [get_ports q]

# rst_n is asynchronous. Its release must reach every register within half a period, so that at most
# one falling edge finds some registers still in reset, and release_sync absorbs that edge.
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cal and code each drive one sg13g2_buf_1 in the analog (2.3 fF) and its wire. Nothing latches them,
# but cal steers the comparator's inputs and code the bias, so they are launched on the fall and
# leave the analog 100 ns to settle before the next strobe.
set_load 0.010 [get_ports {cal code[*]}]
set_output_delay -clock clk -max 100 [get_ports {cal code[*]}]
set_output_delay -clock clk -min 0 [get_ports {cal code[*]}]

# 5 % derate on cells and nets, data and clock. It is set here, so write_sdc carries it into every
# stage's SDC and the flow repairs and reports both corners with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
