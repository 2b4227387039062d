atacama-loop datasheet
======================

atacama-loop is a second-order, single-bit switched-capacitor delta-sigma modulator on IHP
SG13G2, for the readout of a wireless sensor node. It converts a 25 kHz band at a 3.2 MHz clock
(OSR 64) from a 1.08 to 1.32 V supply, with a 0.5 V reference and 1 V peak-to-peak differential
full scale, for about 42 uW at typical.

Two delaying integrators in the Boser-Wooley arrangement (a1 = 0.25, a2 = 0.5, c = 0.5) feed a
latched comparator. The noise transfer function is (1 - z^-1)^2, and the bitstream density
follows (1 + u) / 2 for an input u in full-scale units. Each integrator is built on a single-stage
NMOS pair with long, wide sg13_lv PMOS loads and switched-capacitor common-mode feedback, which
gives 40 to 48 dB with no second stage. The input is sampled on the bottom plates of Cs1 through
bootstrapped switches. A self-referenced bias with 5-bit triode-MOS degeneration feeds every
block. After reset, cal_sar trims it with a successive-approximation search that compares the
current through an rppd sense resistor with the reference, through the modulator's own
comparator.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - bootsw
     - Bootstrapped NMOS input switch with a cap_cmim boost capacitor, one a side
   * - int1 (sc1, ota1)
     - Cs1 = 0.5 pF and Ci1 = 2 pF a side in common-centroid cap_cmim arrays, self-cascode NMOS
       pair on a 10 uA tail
   * - int2 (sc2, ota2)
     - Cs2 = 0.25 pF, Cd2 = 0.125 pF and Ci2 = 0.5 pF a side in one common-centroid array, the
       same OTA on 2 uA
   * - cmp
     - Input mux, NMOS preamplifier, cross-coupled latch and SR latch
   * - bias
     - Self-referenced mirror, 5-bit triode degeneration, start-up, Rsense = 250 kOhm rppd
   * - clkgen
     - Non-overlapping phases and DAC gates from kit cells and rppd-cap_cmim delays
   * - cal_sar
     - The trim search in SystemVerilog, 100 sg13g2_stdcell cells from the stock OpenROAD flow
       (doc/cal_sar.rst, doc/flow.rst)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - Differential input, 0 to 0.5 V a side, common mode 0.25 V, full scale 1 V peak-to-peak
   * - vref
     - in
     - 0.5 V reference, also the target of the bias trim
   * - clk
     - in
     - 3.2 MHz, 50 % duty cycle
   * - rst_n
     - in
     - To cal_sar. Low holds the integrators in reset and starts a new trim when it rises
   * - q
     - out
     - Bitstream, decided at the rise of clk and held for the whole cycle (1 is +full scale)
   * - cal
     - out
     - From cal_sar. High during reset and the search
   * - code[4:0]
     - out
     - From cal_sar. Bias trim code, 10000 during reset
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs

The loop and start-up rows also run at -20 C and 85 C at every corner. Every combination of
process, supply and temperature, and the passives against the transistors, was run once outside CI
(doc/crossings.rst, doc/model_sweep.rst). The reference and the inputs are driven through 1 kOhm,
and the clock through a kit buffer.

Specification
-------------

Every figure below is from one run of ``.ci/run`` on a clean clone with an empty HOME (commit
1b3e2e0), in ngspice and, for the model, Icarus Verilog. Every analog block is drawn, and the view
says what was simulated: Magic's extraction of each drawn block (capacitance only) with parallel
fingers merged, inside the level circuits/dsm.sp with an estimate of the wiring between the blocks,
or the whole drawing extracted flat, or the real-number model fed by block simulations of the same
corner. A figure is the worst over the temperatures, ramps and mismatch samples that its row runs
at that corner. In that run every configuration ended in SIGNOFF PASS except signoff/dsm.toml,
which ended in SIGNOFF OPEN on the comparator's two offset rows over mismatch (5.16 and 5.26 mV at
3 sigma against 4.5 mV), listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - View
     - Bench
   * - Peak SNDR at -6 dBFS in 25 kHz
     - at least 60 dB
     - 68.6 dB
     - 68.0 dB
     - 67.7 dB
     - model from extracted blocks
     - model
   * - Model against transistors, sinc-squared density over 256 cycles
     - at most 2 % FS
     - 0.06 %
     - 0.05 %
     - 0.04 %
     - model and extracted
     - model
   * - Density error at +0.25 FS DC, 256 cycles after calibration
     - at most 0.02
     - 0.0039
     - 0
     - 0
     - extracted
     - top
   * - Density error on the whole drawing, +0.25 FS DC
     - at most 0.02 at typical
     - 0.0039
     -
     -
     - extracted dsm, flat
     - top (modulator.toml)
   * - Calibration, clock cycles after reset release
     - at most 64
     - 42
     - 42
     - 42
     - extracted
     - top
   * - Total power: the whole drawing at typical; the blocks with estimated wiring at slow and fast, without the assembly's wiring (9.6 uW at typical)
     - at most 60 uW at typical
     - 42.4 uW
     - 25.0 uW
     - 42.4 uW
     - extracted dsm, flat (typical); extracted blocks (slow, fast)
     - top (modulator.toml at typical, dsm.toml at slow and fast)
   * - First-OTA DC gain, -20 and 85 C
     - at least 36 dB
     - 44.3 dB
     - 43.2 dB
     - 44.7 dB
     - extracted
     - int1_loop
   * - First-integrator phase margin, -20 and 85 C
     - at least 55 deg
     - 90.8 deg
     - 92.1 deg
     - 90.3 deg
     - extracted
     - int1_loop
   * - Second-integrator phase margin, -20 and 85 C
     - at least 55 deg
     - 92.0 deg
     - 94.3 deg
     - 91.3 deg
     - extracted
     - int2_loop
   * - CM loop phase margins, both OTAs
     - at least 45 deg
     - 91.2 deg
     - 91.6 deg
     - 91.2 deg
     - extracted
     - int1_loop, int2_loop
   * - Bias current after trim against vref / Rsense, 12 mismatch samples
     - within 6 %
     - 1.69 %
     - 1.46 %
     - 1.70 %
     - extracted
     - trim
   * - Bias error before trim, 12 mismatch samples
     - reported
     - -3.0 to +12.4 %
     - +3.9 to +25.1 %
     - -17.7 to -6.9 %
     - extracted
     - trim
   * - Bias current after trim, 12 mismatch samples
     - reported
     - 1.97 to 2.03 uA
     - 1.81 to 1.85 uA
     - 2.18 to 2.23 uA
     - extracted
     - trim
   * - Bias start-up, 1 us and 100 us ramps, -20 and 85 C
     - at most 5 us
     - 2.40 us
     - 3.28 us
     - 2.06 us
     - extracted
     - startup
   * - Bias error after trim at the end of the top run (own row)
     - within 6 %
     - 0.34 %
     - 0.98 %
     - 0.23 %
     - extracted
     - top
   * - Trimmed bias error of the search on the DC code table, 60 mismatch samples: ff and bcs at 1.08 V, -20 and 85 C; ss and wcs at 1.32 V, -20 C (own row)
     - within 6 %
     -
     - 2.49 %
     - 2.53 %
     - extracted
     - bias_range
   * - Largest part of a bias search step left at its decision (own row)
     - at most 0.25 LSB
     - 0.014 LSB
     - 0.022 LSB
     - 0.023 LSB
     - extracted
     - bias_step
   * - In-band input-referred noise (estimate from .noise and kT/C)
     - at most 60 uV
     - 35.9 uV
     - 32.7 uV
     - 39.8 uV
     - extracted
     - noise
   * - Bootstrapped-switch SFDR, 21.9 kHz (stretch)
     - 75 dB
     - 133.6 dB
     - 123.7 dB
     - 114.1 dB
     - extracted bootsw
     - bootsw_sfdr
   * - Logic bench failures
     - 0
     - 0 of 486 cases (3 stress misses, counted apart)
     -
     -
     - RTL and trim path model
     - logic
   * - Unknown outputs of cal_sar after reset
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - Routing violations of cal_sar
     - 0
     - 0
     -
     -
     - stock OpenROAD flow
     - flow
   * - Setup and hold slack, slow and fast Liberty corners, 5 % derate
     - at least 0 ns
     - 55.1 and 0.116 ns
     -
     -
     - stock OpenROAD flow
     - flow

Planted faults check the benches in every CI run. Each is a patch applied to a copy of the
project: the triode gates of the bias tied to vdd (caught by bias_startup), ota1's tail drawn and
netlisted as one unit instead of five (the model's own check, make model-check, finds the model under 60 dB),
Ci1's output spine on the wrong summing node in the drawn int1 (caught by LVS), and cal_sar
clearing the bit under test on the wrong comparator level (caught by the logic bench).

The whole sign-off of that run (every configuration, with the planted faults) took 42.1 minutes
on eight cores, 5.33 CPU-hours in all. The whole-modulator runs take 25 to 28 minutes for top and
4.0 to 5.5 minutes for a trim sample on one thread (README, Run times).

Curves
------

The spectrum below is the model's at typical, from the parameters of the block simulations
recorded in doc/model_typical.par. The third harmonic of the 6.2 kHz tone falls at 18.6 kHz, in
band.

.. image:: spectrum.png

SNDR against input level comes from ``make model-sweep``, which runs the model_blocks bench at the
three corners and the fourteen crossings and the model at each level (doc/model_sweep.rst). The
peak, 68.0 to 69.7 dB, lies between -6 and -3 dBFS at every corner and crossing. Above -2 dBFS the
SNDR falls, to 58.6 to 60.4 dB at -1 dBFS and about 41 dB at full scale, where the second-order
loop overloads.

.. image:: sndr_level.png

Bias start-up from a 1 us supply ramp, at each corner and both ends of the temperature range
(startup bench, CI run at 1b3e2e0):

.. image:: startup.png


Layout
------

Every analog block is drawn, and the blocks are assembled into one cell, dsm, with the logic's
buffers and a LEF for integration (build/gds/dsm.gds and build/gds/dsm.lef from ``make layout``,
doc/layout.rst). cal_sar is placed and routed apart by the stock OpenROAD flow (doc/flow.rst).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - int1, with its two bootstrapped switches
     - 136.5 x 159.5 um
     - 0.0218 mm2
   * - int2
     - 123.4 x 102.2 um
     - 0.0126 mm2
   * - cmp
     - 250.5 x 52.7 um
     - 0.0132 mm2
   * - clkgen
     - 110.4 x 30.9 um
     - 0.0034 mm2
   * - bias
     - 121.9 x 218.9 um
     - 0.0267 mm2
   * - dsm, the whole modulator
     - 845.1 x 254.4 um
     - 0.2145 mm2

The pins leave on Metal4 at the lower left corner of dsm, in the order vinp, vinn, vref, clk, cal,
code4 to code0, q, vdd, vss.

.. image:: dsm.png

Calibration
-----------

While rst_n is low the bias runs at code 10000, cal is high, both integrators are held in reset and
the comparator reads the sense tap against vref. After rst_n rises, cal_sar takes two falling edges
to synchronise the release and then tests one code bit every eight cycles, MSB first. A bit is
cleared when the comparator finds the sense tap above vref, which means the current is too high.
The sense tap sits 1.45 % below the top of Rsense, half of a typical code step, so the truncating
search ends within about half a step (1.5 %) of vref / Rsense. cal falls 42 cycles after the release, within the limit
of 64, and the code holds until the next reset. The trimmed current holds for the supply and
temperature at which the search ran: after either has moved, rst_n must be asserted again.
doc/cal_sar.rst gives the logic, its ports and registers, a worked example and its testbenches.

.. image:: trim.png

The plot shows the current, as Ibias Rsense / vref averaged over each cycle, through the search at
each corner (trim bench, mismatch sample 1, CI run at 1b3e2e0). The bias leaves at most 0.023 LSB
of any search step at its decision (bias_step bench, same run, doc/bias.rst), so each trial level
is flat when its bit is decided.

After calibration the bitstream follows the input. With +0.25 FS of DC input, the running density
of the 256 cycles after calibration settles at 0.625 (top bench, CI run at 1b3e2e0):

.. image:: top.png

The model
---------

rtl/dsm_model.sv is the modulator as a real-number model, one update a clock, written as the
loop's equations in volts. Each integrator balances charge at its summing node, so an OTA's gain
enters as the summing-node voltage e(y) that its output y needs. For the first integrator the
model solves::

    y' + (1 + a1) e1(y') = y + e1(y) + a1 (u - v vref)

for the new output y', and the second integrator has the same form with both of its input
capacitors. The parameters come from
block simulations of the same corner, run by the model bench through the corner's netlists:

.. list-table::
   :header-rows: 1

   * - Effect
     - Taken from
   * - Gain against swing and the swing limit of both OTAs
     - DC sweeps of the summing nodes of both integrators, frozen in p2 as in the noise deck
   * - ota1's settling error against the bottom-plate step
     - The ota1_settle deck, at 0.25, 0.5 and 0.75 V steps, linear between them
   * - ota1's input offset
     - The noise deck's clocked run, from the drift of y1 with alternating feedback
   * - ota2's offset
     - The same DC sweep, the summing-node voltage at zero output
   * - The comparator's offset
     - The cmp deck, its running offset alone
   * - Input-referred noise
     - The noise bench's estimate, as white noise of 8 times its in-band rms (OSR 64) from a
       seeded generator

The capacitor ratios are the design's (Cs1/Ci1 = 0.25, Cs2/Ci2 = 0.5, Cd2/Ci2 = 0.25). Driving
5 mV of differential input through the noise deck's clocked run raised the offset that it reads by
4.89 mV at typical, 2.2 % less than the 5 mV that a ratio of 0.25 and an ideal OTA give. The
OTA's 46 dB account for about 0.6 % of that, and the rest lies in the drawn int1's capacitor ratio
and parasitics, which the model leaves out. The DC transfer does not depend on the ratio, because
Cs1 takes both the input and the reference.

The model agrees with the transistors on the density of the +0.25 FS DC record: the sinc-squared
weighted densities over the 256 cycles after calibration differ by 0.06 % of full scale at most
(limit 2 %).
