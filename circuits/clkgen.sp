* Two-phase non-overlapping clock generator from kit standard cells

.subckt clkgen clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strobe dac_p dac_n vdd vss

* Clock input
xclkb clock_b clk vdd vss sg13g2_inv_1

* Delayed clocks
* Two RC delays in series replace a gate delay line. The phases are the AND (or NOR) of the
* clock and the late copy, and the delayed phases use the early copy in place of the clock.
* The inverter after each RC sees a slow ramp, so the late copy gets a second inverter to
* sharpen the edge before it reaches four gates.
xre clock_b early_rc vss rppd w=0.5u l=32u
xce early_rc vss cap_cmim w=5.8u l=5.8u
xe early early_rc vdd vss sg13g2_inv_1
xrl early late_rc vss rppd w=0.5u l=80u
xcl late_rc vss cap_cmim w=10u l=10u
xlb late_b late_rc vdd vss sg13g2_inv_1
xl late late_b vdd vss sg13g2_inv_1

* Phase 1 and strobe
xg1 p1_b late clk vdd vss sg13g2_nand2_1
xo1 p1 p1_b vdd vss sg13g2_inv_1
xstrobe strobe p1_b vdd vss sg13g2_inv_1
xg1d p1d_b late early vdd vss sg13g2_nand2_1
xo1d p1d p1d_b vdd vss sg13g2_inv_1

* Phase 2
xg2 p2 clk late vdd vss sg13g2_nor2_1
xo2 p2_b p2 vdd vss sg13g2_inv_1
xg2d p2d early late vdd vss sg13g2_nor2_1
xo2d p2d_b p2d vdd vss sg13g2_inv_1

* DAC gates
xqb q_b q vdd vss sg13g2_inv_1
xdacp dac_p p2d_b q_b vdd vss sg13g2_nor2_1
xdacn dac_n p2d_b q vdd vss sg13g2_nor2_1

.ends clkgen
