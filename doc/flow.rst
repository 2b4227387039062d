Layout of cal_sar by the stock flow
===================================

cal_sar, the bias-trim search, is the only logic in the modulator. We take it through the stock
OpenROAD-flow-scripts flow in $FLOW_HOME on the ihp-sg13g2 platform with the stock sg13g2_stdcell
library, to show that it routes cleanly and meets timing at the slow and fast corners with a 5 %
derate. The flow is used as installed. Everything of ours is configuration in flow/: config.mk,
cal_sar.sdc and four small Tcl hooks that the flow offers. ``flow/run.sh`` runs the flow and then
``python3 -m measure.flow`` reads the figures from the flow's reports. ``make flow`` writes
everything into build/flow, and the sign-off bench ``flow`` writes into its run folder. The GDS,
ODB, DEF and reports stay there and are never committed.

Synthesis
---------

Yosys reads rtl/cal_sar.sv through the flow's slang front end (``SYNTH_HDL_FRONTEND = slang``),
which the flow offers for SystemVerilog. This yosys has read_slang built in, so no plugin needs to
be loaded. The flow maps at the typical Liberty corner.

The design has 17 registers (release_sync, trial, code, count and cal). The library has no
falling-edge flip-flop, so each register is an sg13g2_dfrbpq_1 behind an inverted clock. Before
building the tree, the flow clones the clock inverters next to their registers
(repair_clock_inverters), which gives the 20 clock inverters in the table below.

Floorplan
---------

The core is sized for 40 % utilisation, square, with the platform's 17.5 um margin around it to
hold the TopMetal1 and TopMetal2 power rings. That gives a die of 93.17 um by 93.17 um and a core of
57.60 um by 56.70 um (15 rows of 120 sites). The cells fill 41 % of the core after synthesis and
48 % at the end, with the port buffers, the clock tree and the repair buffers. The flow places
the pins on Metal2 and Metal3.

Corners and derate
------------------

The flow repairs and times both Liberty corners of the kit in one session (``CORNERS = slow fast``).
These are the library's own corners, not the project's ngspice corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Supply
     - Temperature
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - 1.08 V
     - 125 C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - 1.32 V
     - -40 C

The 5 % derate is set in the SDC as ``set_timing_derate -early 0.95`` and ``-late 1.05``, so it
covers cells and nets on data and clock paths. The flow rewrites the SDC at every stage with
write_sdc, which keeps the derate, so each repair and the final report see it. Timed again
without the derate, the final layout's fast hold slack reads 0.123 ns instead of 0.116 ns. Hold
is repaired to a margin of 0.1 ns (``HOLD_SLACK_MARGIN``). The clock uncertainty is 0.2 ns for
setup and 0.05 ns for hold. Parasitics come from the flow's OpenRCX rules, one set for both corners.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 312.5 ns (3.2 MHz), 50 % duty, driven by sg13g2_buf_4
     - The modulator's clock. Every register takes its falling edge.
   * - q
     - Input delay 50 ns max and 0 min after the rise of clk, driven by sg13g2_nor2_1
     - q comes from the comparator's SR latch and changes after the strobe that follows the rise.
       50 ns covers the clkgen's RC delay to the strobe and the comparator's 20 ns decision,
       with room to spare.
       The registers sample q half a period later, on the fall.
   * - rst_n
     - set_max_delay of half a period, no hold check, driven by sg13g2_buf_4
     - The bench releases reset with no relation to clk. If the release reaches every register
       within half a period, at most one falling edge finds some registers still in reset, and
       release_sync absorbs that edge because only release_sync[0] moves on it.
   * - cal, code[4:0]
     - Output delay 100 ns max and 0 min against the rise of clk, 10 fF load
     - Each drives one sg13g2_buf_1 in the analog (2.3 fF) and its wire. They are launched on
       the fall, and the analog's buffers, switches and bias get 100 ns of the half period to
       settle before the next strobe.

The port budgets count from the clock port. After the tree is built the registers see 0.34 ns to
0.40 ns of insertion delay, which is small against the 50 ns and 100 ns budgets, so the SDC is not
re-read after clock tree synthesis.

Routing
-------

The platform's Metal1 to Metal5 tracks do not line up with the cells. ``MAKE_TRACKS`` puts them at
0.48 um in x (the site width) and 0.42 um in y (a ninth of the row), and ``FASTROUTE_TCL`` leaves
more room on each layer (an adjustment of 0.3 in place of 0.05). With both, global and detailed
routing take 12 s instead of 35 s on two threads. The fill uses sg13g2_fill_1 and sg13g2_fill_2
only, without the decap cells, and a ``PRE_DETAIL_ROUTE_TCL`` hook places the fillers before
detailed routing, so the router's violation count covers them. The flow's own fill step after
routing then finds the rows full.

OpenROAD runs with two threads (``NUM_CORES = 2``), and with the one core that signoff grants a
command when the bench runs under signoff. Its threads spin at every step, and with all eight,
global placement of these 100 cells took 45 s instead of under a second while a single ngspice run
shared the machine.

Results
-------

Every figure below comes from one run, ``signoff sim signoff/dsm.toml flow --corner typical --out
/tmp/runs/flow`` at commit 7407d65, which took 63 s of wall time (53 s user and 16 s system CPU,
OpenROAD on one thread). The route violations are the detailed router's count after its last
iteration (5_route_drc.rpt, checked against the step's metrics). The slacks are the worst over
every path group in the flow's final session, read for each corner from 6_finish_corners.rpt and
checked against the flow's own worst slack in 6_report.json.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
     - Worst
   * - Detailed-routing violations
     - 0
     -
     -
     - 0
   * - Worst setup slack (at the cal output)
     - >= 0 ns
     - 55.112 ns
     - 55.670 ns
     - 55.112 ns
   * - Worst hold slack (count[3] to itself)
     - >= 0 ns
     - 0.344 ns
     - 0.116 ns
     - 0.116 ns

The setup figure is set by our output budget, not by the logic. The other paths have more
slack: q to the registers 105.2 ns (slow), rst_n to the reset pins 155.4 ns (slow) and register to
register 310.6 ns (slow). The hold figure is the shortest register-to-register path, the count
increment, at the fast corner.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um2)
   * - Registers (sg13g2_dfrbpq_1)
     - 17
     - 832.8
   * - Logic with two or more inputs
     - 37
     - 448.2
   * - Inverters
     - 8
     - 43.5
   * - Clock inverters
     - 20
     - 108.9
   * - Clock buffers
     - 5
     - 45.4
   * - Port and repair buffers
     - 13
     - 94.3
   * - All but fillers
     - 100
     - 1573.1

The 484 fillers add 1692.8 um2. ``make flow`` at commit f770f2c, with eight threads, gave the same
figures and the same layout, as did the same sign-off command at 128e581 with two.

Limits of this check
--------------------

The flow's ``make lvs`` fails as installed, so the layout gets no LVS. The bench does not run the
flow's ``make drc`` (the platform's minimal KLayout deck) either. Run by hand in the folder of the
run above, it took 7 s and flagged 15 rules, all of them global density rules (Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) measured over this small block as if it were a chip.
Those belong to the chip's fill, and no width, spacing or enclosure rule was flagged. The sign-off
configuration is of kind models, so signoff judges the three figures that the script prints and
does not look at the layout itself.
