Layout
======

Every analog block of the modulator is drawn by one short KLayout script in layout/, on the kit's
device cells (library SG13_dev: nmos, pmos, cmim, rppd) and, where the schematic uses them, kit
standard cells placed from the kit's GDS. The scripts share the helpers of layout/draw.py: a
sheet for each cell, horizontal Metal3 channels with one track a net between the rows of
devices, Metal2 drops from the devices to the channels, and one Metal4 riser a net that joins
its tracks. Nothing is routed automatically. ``make layout`` writes every cell to build/gds/, the
blocks first and then the assembled modulator with its LEF, and ``make picture`` renders
doc/CELL.png from each. Besides the kit's DRC in each configuration, ``make latchup``
(layout/latchup.py) checks that every part of an N+ active in the p-well of every cell lies within
20 um of a contacted substrate tie: the latch-up rule LU.b read part by part, since the kit's deck
judges an active shape whole.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Size
     - Area
     - Extracted wiring
   * - int1 (with two bootsw)
     - layout/int1.py
     - 136.5 x 159.5 um
     - 21767 um2
     - 819 fF
   * - int2
     - layout/int2.py
     - 123.4 x 102.2 um
     - 12615 um2
     - 512 fF
   * - cmp
     - layout/cmp.py
     - 250.5 x 52.7 um
     - 13204 um2
     - 631 fF
   * - clkgen
     - layout/clkgen.py
     - 110.4 x 30.9 um
     - 3413 um2
     - 124 fF
   * - bias
     - layout/bias.py
     - 121.9 x 218.9 um
     - 26678 um2
     - 1183 fF
   * - dsm, the assembled modulator
     - layout/dsm.py
     - 845.1 x 254.4 um
     - 214522 um2
     - 6051 fF

The area is signoff's figure for each cell's outline, and the wiring is the capacitance that
Magic's extraction adds. The blocks fill about a third of the assembly's outline. The rest is
the space above the lower blocks, which the bias's height and the comparator's straight load
resistors leave, so the floorplan can still shrink.

The modulator
-------------

The assembly, layout/dsm.py, places the five blocks side by side above one bus and joins them as
circuits/dsm.sp does, with the logic's kit buffers in a row of kit cells under the bus. It reads
each block's GDS from build/gds and the port lists from circuits/, so the drawing follows the
netlist. Each block's ports are labelled on Metal3 tracks inside the block, and a port leaves the
block at its left edge on its own track, which nothing else occupies at that height (the script
checks this on the block's Metal3 and stops if it does not hold). In the gap left of each block
one Metal4 vertical a port runs down to the port's track in the bus.

.. image:: dsm.png

From left to right the blocks are int1, int2, the clock generator, the comparator and the bias.
The clock generator sits next to the integrators, which take ten of its eleven outputs, and the
bias next to the comparator, which reads vsense. With the clock generator at the far end of the
row instead, every phase ran the whole bus and carried about 370 fF against about 230 fF now. The bus
holds one Metal3 track a net, ordered from the blocks down:

* a 1 um vss track, vsense, and a second vss track, so that vsense runs between vss shields,
* the quiet analog nets (vref, vocm, vbn, the inputs, y1 and y2 in pairs),
* a 1 um vdd track,
* the logic's nets (cal and its buffered copies, code and the buffered codes, q),
* clk, strobe, the DAC gates and the eight phases, as far from vsense as the bus allows,
* a 1 um vss track.

vsense's vertical takes the column of its gap that faces the other end of its track, the last
column beside the comparator and the first beside the bias, between two vss verticals, so no
other vertical crosses its track and no other stub crosses its vertical. Its source impedance is about 72 kOhm and the comparator reads it 3 ns after a clock
edge, so a clock line beside it would move the trim. In the flat extraction of the assembly
vsense carries 138 fF of wiring, 100 fF of it to vss. Its largest coupling is 14 fF to y2p along
the comparator's input tracks, where int2 is held in reset while vsense is read; against any phase, strobe or
clk it is under 0.1 fF. The summing nodes and Cs1's plates stay inside int1 and int2, between
their own vss-tied dummy rings and away from the clock risers (First integrator, below).

The dsm ports (vinp, vinn, vref, clk, cal, code4 to code0, q, vdd, vss) leave at the lower left
corner, each a Metal4 pin 0.2 um wide, labelled, with its bus track above it. build/gds/dsm.lef
gives the cell's size, these pins on Metal4 and every metal layer from Metal1 to TopMetal1 as an
obstruction, with the pins' first micrometre left open for a router.

Checks
~~~~~~

``signoff run signoff/modulator.toml`` runs the kit's KLayout DRC, LVS of the flattened
assembly against circuits/dsm.sp and every block's schematic, a capacitance extraction of the
whole, the LEF check, and the top bench on the flat extraction at the typical corner
(benches/top_drawn.sp, which leaves out the estimated wiring between the blocks that the decks
on the blocks alone add from benches/dsm_wires.inc). It prints density_drawn and top's trimmed
bias error there. The README gives the figures of the last CI run.

First integrator
----------------

The first integrator is drawn as one cell, int1, by layout/int1.py on the kit's KLayout device cells
(library SG13_dev: nmos, pmos, cmim). It holds ota1 with its common-mode feedback, sc1 and the two
bootstrapped input switches, and its ports are those of circuits/int1.sp, each labelled on its M3
track in the top cell. ``make layout`` writes build/gds/int1.gds and build/gds/bootsw.gds, and
``make picture`` renders doc/int1.png from the first. The cell is 136.5 um by 159.5 um
(21767 um2).

.. image:: int1.png

Floorplan
~~~~~~~~~

Cs1 and Ci1 fill the array at the top. Below it, three rows of transistors run from left to right:
sc1's switches at the bottom, ota1's tail and input pair, and ota1's loads with sc1's PMOS reset
switch. ota1's CMFB and the two bootsw cells sit right of the rows. The CMFB is a cell of its own
(ota1_cmfb) with its reference devices, its sixteen switches and its four capacitors, so that the
refresh capacitors' plates stay a few micrometres long.

Every row is wired the same way. The source and drain strips of a device drop on Metal2 to the
Metal3 channel below its row, and its gates, joined by a poly bar, rise to the channel above. Each
channel holds one track a net in two halves, the lower half for the row below and the upper half
for the row above, so that the drops of two rows never meet. One Metal4 riser a net joins its
tracks in different channels, placed near the middle of what the net serves. The risers of the
clocks p1 and p2 keep 3 um clear of every other riser, so that no clock edge lands on one side
of a differential pair alone. The capacitors use
Metal5 and TopMetal1 and come down on Metal4 to the channel under them. The bootsw and CMFB cells
bring their ports down on Metal4 to their lower edge, where int1 lands them on its bottom channel.

Capacitor array
~~~~~~~~~~~~~~~

Cs1 and Ci1 are built of one unit of 0.25 pF (12.91 um square), so Cs1 is two units a side and
Ci1 eight. The units stand in five columns of four: Ci1n, Ci1p, Cs1, Ci1p, Ci1n. The Cs1 column
holds Cs1p in its outer rows and Cs1n in its inner rows, so both sides of Cs1 and of Ci1 have
their centroid at the centre of the array. A ring of dummy units surrounds the twenty, with both
plates on a Metal5 ring that is tied to vss (LVS drops them as shorted devices).

A Ci1 column shares one Metal5 bottom plate. Each top plate reaches, on TopMetal1, a spine in the
gap beside its column, and the spines run down out of the array to their landings. The gaps are
5 um wide so that a spine keeps TopMetal1's 1.64 um spacing to the neighbouring column's plates.

Input pair and loads
~~~~~~~~~~~~~~~~~~~~

Each of ota1's input devices is split in two halves, laid out A B B A for the lower devices and
again for the upper devices. The upper halves are single 16 um fingers and the loads single 20 um
fingers, as in the schematic. In the kit's model, narrow fingers are not the same device: with
4 um fingers the upper devices lost 4 dB of gain and the loads moved the output common mode by
10 mV (see doc/failures.rst). The loads are 20 um tall, more than the latch-up rule allows from one
well tie, so their well has a tie row above them as well as below.

Checks
~~~~~~

``signoff run signoff/int1.toml`` runs the kit's KLayout DRC, LVS with Magic and netgen, a
capacitance extraction, and int1_loop at three corners and both temperature ends on the extracted
netlist. Its planted fault (tests/faults/ci1_spine_on_wrong_summing_node.patch) sends one Ci1
spine to the wrong summing node, and LVS catches it. In signoff/dsm.toml, int1 and bootsw have
their layouts, so every bench that holds them simulates the extracted netlists.

The headroom bench cannot probe ota1's devices on the extracted netlist, because extraction
renumbers them. It reads their margins from replicas of the upper input devices and the loads,
whose terminals copy the node voltages of the drawn int1. On the schematic the replicas give the
figures of the devices themselves (13.20 mV against 13.19 mV for the pair at fast).

Extracted figures
~~~~~~~~~~~~~~~~~

The figures below are from the extracted netlists of the layout at commit 9721e49, before the
clock risers were moved away from the other risers (doc/failures.rst), each from one
``signoff sim`` run at the typical corner, except int1_gain, which is from
``signoff run signoff/int1.toml`` (slow, typical and fast at -20 and 85 C). The figures of the
current layout, at every corner, are those of the CI run in the README. The schematic column
is the same bench on the schematic without wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted
     - Schematic
     - Bench
   * - int1_gain, worst of the corners
     - >= 36 dB
     - 43.2 dB (slow, 85 C)
     -
     - int1_loop (int1.toml)
   * - ota1 gain, -20 and 85 C
     - >= 36 dB
     - 47.6 and 44.3 dB
     - 48.1 and 44.9 dB
     - int1_loop
   * - Phase margin, -20 and 85 C
     - >= 55 deg
     - 91.1 and 91.0 deg
     - 91.0 and 90.8 deg
     - int1_loop
   * - Loop unity gain, -20 and 85 C
     - reported
     - 12.3 and 9.5 MHz
     - 17.0 and 13.1 MHz
     - int1_loop
   * - CM phase margin, -20 and 85 C
     - >= 45 deg
     - 91.6 and 91.8 deg
     -
     - int1_loop
   * - Output CM error at .op, -20 and 85 C
     - <= 20 mV
     - 13.4 and 11.9 mV
     - 11.6 and 10.2 mV
     - int1_loop
   * - Pair and load margins at the swing peaks
     - >= 0 mV
     - 135 and 146 mV
     -
     - headroom
   * - Settling error, 0.25, 0.5, 0.75 V steps
     - reported
     - 61, 96, 147 uV
     - 1.0, 4.1, 8.9 uV
     - ota1_settle
   * - Sampled-sine SFDR
     - 75 dB (stretch)
     - 133.5 dB
     -
     - bootsw_sfdr
   * - Worst bootsw terminal voltage
     - <= 1.6 V
     - 1.417 V
     -
     - bootsw_sfdr

The extraction adds 819 fF of wiring capacitance, and outp and outn each carry about 25 fF of it
to vss. The loop's unity-gain frequency falls by about a quarter. With the extracted capacitors on
outp and outn taken out of the netlist it rose from 9.5 to 11.3 MHz (typical, 85 C), and with those
on xp and xn taken out to 10.4 MHz. The settling error grows exponentially with the time constant,
from about 1 uV to about 60 uV for a 0.25 V step, while the phase margin does not move.

At 9721e49 the slow and fast corners of headroom, ota1_settle and bootsw_sfdr, trim and noise had
not been run on the extracted netlists; the CI run in the README ran them all.

Second integrator
-----------------

The second integrator is drawn as one cell, int2, by layout/int2.py on the same device cells and
helpers as int1. It holds ota2 with its common-mode feedback, sc2's switches and one capacitor
array for Cs2, Cd2 and Ci2, and its ports are those of circuits/int2.sp, each labelled on its M3
track in the top cell. As in int1, ota2's outputs (amp_outp, amp_outn) and Ci2's output plates with
the CMFB sense (outp, outn) are separate pins, which the modulator joins, so that int2_loop opens
the differential and the common-mode loop at one place on the drawn cell. ``make layout`` writes
build/gds/int2.gds. The cell is 123.4 um by 102.2 um (12615 um2), and the array sets its width.

.. image:: int2.png

Floorplan
~~~~~~~~~

The array lies at the top. Below it, three rows of transistors are wired through M3 channels and
M4 risers exactly as in int1: sc2's NMOS switches at the bottom, ota2's tail and input pair, and
ota2's loads with sc2's four PMOS switches. The switch row is mirrored about its middle, with the
devices of the N side on the left, those of the P side on the right, and the devices that join
both sides (the Cs2 and Cd2 shorts and the output reset) between them. ota2's CMFB is a cell of its
own, ota2_cmfb, drawn like ota1's at ota2's sizes and placed right of the rows. It is taller than
the rows, so the top channel runs above it and the array's tracks pass over it.

Capacitor array
~~~~~~~~~~~~~~~

Cs2, Cd2 and Ci2 are built of one unit of 0.125 pF (9.13 um square): Cs2 is two units a side, Cd2
one and Ci2 four. The fourteen units stand in two rows of seven inside a ring of dummy units, whose
plates are tied to vss on a Metal5 ring as in int1.

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - upper
     - Ci2n
     - Ci2p
     - Cs2p
     - Cd2n
     - Cs2n
     - Ci2p
     - Ci2n
   * - lower
     - Ci2n
     - Ci2p
     - Cs2n
     - Cd2p
     - Cs2p
     - Ci2p
     - Ci2n

Each side of Ci2 fills two mirrored columns, and each side of Cs2 two units on a diagonal of the
three middle columns, so all four have their centroid at the centre of the array. Cd2 is one unit
a side and cannot be common-centroid. Its two units share the middle column, one above the other,
and their centroids lie 5.6 um above and below the centre.

A Ci2 column shares one Metal5 bottom plate. Every top plate reaches on TopMetal1 a spine in the
gap beside its column, as in int1. The xp spines use the outer gaps and the xn spines the next ones.
Cs2 and Cd2 share their top plates (tp, tn), whose four spines lie in the gaps of the middle columns,
alternately tn and tp. The six middle units each have their own bottom plate (bsp, bsn, dp, dn) and
come down on M4 from the lower rim of the plate. The riser of an upper unit passes under the lower
unit's plate, 2.5 um to the other side of the column's middle.

Input pair and loads
~~~~~~~~~~~~~~~~~~~~

The lower input devices, which set the pair's offset, are split in halves of 1 um laid out
A B B A. The upper devices are single 8 um fingers, one on each side of the lower halves, and the
loads are single 4 um fingers, all as in the schematic. Drawn as 4 um halves, the upper devices lost
2 dB of gain in the kit's model (Design failures, section Narrow upper input devices in the drawn ota2).

Wiring
~~~~~~

Every riser that joins a net's tracks keeps 1.5 um from the others, and the clocks p1 and p2 keep
3 um, so that no switched net runs beside a summing node for the height of the rows. The CMFB brings
its ports down at its right side, the clocks among them, so the risers also keep 3 um from that
side. In the bottom channel each summing node lies between its own top plate and vref, and in the
top channel vss lies between the clock tracks of the PMOS row and the array's nets. In the CMFB,
outp and outn lie at the ends of the switched group of tracks, each between its own refresh plate
and a quiet net, and come down at the two ends of the port group. This took 10 fF off outp and
raised the loop's unity gain by 3 %. The clock lines couple at most 0.14 fF into any summing node,
top plate or Cs2 and Cd2 bottom plate in the extracted netlist, about equally on both sides.

Checks
~~~~~~

``signoff run signoff/int2.toml`` runs the kit's KLayout DRC, LVS with Magic and netgen, a
capacitance extraction, and int2_loop at three corners and both temperature ends on the extracted
netlist, against the locked row int2_pm. In signoff/dsm.toml int2 has its layout, so every bench
that holds it simulates the extracted netlist. The benches tie xp, xn, bsp, bsn and ctl at int2's
pins. The headroom bench reads ota2's margins from replicas, as it does for ota1, and on the
schematic the replicas give exactly the figures of ota2's own devices (188.1 mV for the pair and
208.8 mV for the loads at typical).

Extracted figures
~~~~~~~~~~~~~~~~~

The figures below are from ``signoff sim signoff/dsm.toml`` at the typical corner, each bench once
on the extracted netlists and once with ``--schematic`` (both integrators' schematics, without wire
loads), except int2_pm, which is from ``signoff run signoff/int2.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted
     - Schematic
     - Bench
   * - int2_pm, worst of the corners
     - >= 55 deg
     - 91.3 deg (fast, -20 C)
     - 91.4 deg (fast, -20 C)
     - int2_loop (int2.toml)
   * - Phase margin, -20 and 85 C
     - >= 55 deg
     - 92.1 and 92.0 deg
     - 92.7 and 92.3 deg
     - int2_loop
   * - Loop unity gain, -20 and 85 C
     - reported
     - 4.8 and 3.7 MHz
     - 6.5 and 5.1 MHz
     - int2_loop
   * - ota2 gain, -20 and 85 C
     - reported
     - 45.1 and 41.2 dB
     - 44.4 and 40.7 dB
     - int2_loop
   * - CM phase margin, -20 and 85 C
     - >= 45 deg
     - 91.2 and 91.3 deg
     - 90.7 and 90.7 deg
     - int2_loop
   * - Output CM error at .op, -20 and 85 C
     - <= 20 mV
     - 2.8 and 8.7 mV
     - 3.2 and 7.4 mV
     - int2_loop
   * - ota2 pair and load margins at the swing peaks
     - >= 0 mV
     - 188.9 and 211.7 mV
     - 188.1 and 208.8 mV
     - headroom
   * - In-band input noise (estimate)
     - <= 60 uV
     - 35.9 uV
     - 37.1 uV
     - noise

The extraction adds 512 fF of wiring capacitance. outp and outn carry about 65 fF each and the
summing nodes 45 to 53 fF, against about 25 fF on int1's outputs, while ota2 runs on a fifth of
ota1's current, so the loop's unity gain falls by about 27 %. The phase margin does not move. The
worst output CM error is 16.9 mV extracted (14.2 mV on the schematic) at slow and 85 C, against
the 20 mV of int2_loop_cm.

Comparator
----------

The comparator is drawn as one cell, cmp, by layout/cmp.py on the kit's device cells and two of its
standard cells (sg13g2_inv_1 and sg13g2_nor2_1, placed from the kit's GDS). Rows and channels are
wired as in the first integrator (Floorplan, above). ``make layout`` writes build/gds/cmp.gds. The cell is 250.5 um by 52.7 um
(13204 um2). The loads set its width.

.. image:: cmp.png

Floorplan
~~~~~~~~~

Three Metal3 channels and two rows of transistors fill the lower part of the cell. The NMOS row holds
the tail device, the input mux's NMOS switches, the preamplifier pair and the latch's NMOS half. The
PMOS row above it holds the mux's PMOS switches over their NMOS partners, and the latch's cross-coupled
and reset devices over its NMOS half. The SR latch is a row of four kit cells (inverter, NOR, NOR,
inverter) right of the NMOS row, on its own rails, with its pins rising on Metal2 to the middle channel.
The rppd loads lie above the top channel across the whole width of the cell.

Matching
~~~~~~~~

The preamplifier pair is split into halves of 5 um by 6 um, laid out A B B A, so that both input
devices share one centroid. LVS merges each pair of halves into the schematic's device. The mux and the
latch are drawn mirror-symmetric. The right half of each group is the left half reversed, with source
and drain swapped and every net replaced by its partner (inp by inn, xa by xb, and so on). The latch's
axis is its tail switch.

Each load is four 125 kOhm segments, each a straight rppd 244.8 um long lying along the cell. The
ten segments stand in rows D A B B A A B B A D, where A is the dm side, B the dp side and D a dummy.
Both sides then have their centroid at the middle of the array. Each side's chain turns at every end of the
array, and its heads reach Metal2 columns beside the array on short Metal1 stubs. vdd, dm and dp come
down from there to the top channel. A dummy has both heads on one Metal1 strip tied to vdd, which LVS
drops as a shorted device. The segments are not bent, because signoff's help on drawn layouts warns
that a bent rppd is extracted at least one width longer than drawn, which simulates too high.

Both sides of the comparator must see the same wiring, for the inputs (inp, inn, senp, senn) as well
as for the mux outputs, the preamplifier outputs and the latch nodes. Four rules give that:

* The tracks of a channel are ordered so that each side's track has its partner's neighbours.
* The two risers of a pair stand at mirror positions about the axis of their group and keep 1.5 um
  clear of every other riser.
* Both tracks of a pair are drawn over the same span.
* The strobe rises on the latch's axis, so that its edge couples into both latch nodes alike.

The extracted wiring of the two sides then agrees within about 1 fF on the inputs:

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring capacitance, extracted
   * - inp, inn
     - 30.0 and 29.5 fF
   * - senp, senn
     - 24.4 and 23.5 fF
   * - gp, gn (mux outputs)
     - 47.2 and 46.1 fF
   * - dp, dm (preamplifier outputs)
     - 23.3 and 25.8 fF
   * - xa, xb (latch nodes)
     - 25.3 and 24.4 fF
   * - strobe to xa, strobe to xb
     - 4.43 and 4.42 fF

The last rule came from the first drawing, in which the strobe's tracks ran beside xb alone (Design
failures, Comparator offset from the strobe).

Ports
~~~~~

Every port's tracks run to the left edge of the cell, where the port is labelled on Metal3.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - inp, inn
     - running inputs (int2's outputs)
   * - senp, senn
     - calibrating inputs (vsense and vref)
   * - cal, cal_b
     - mux select, high while the bias is trimmed
   * - strobe
     - latch strobe, high to decide
   * - q, qb
     - SR latch outputs
   * - vbn
     - bias for the tail
   * - vdd, vss
     - supplies

Checks
~~~~~~

``signoff run signoff/cmp.toml -j 2`` runs the kit's KLayout DRC, LVS with Magic and netgen, a
capacitance extraction, and the cmp bench on the extracted netlist at the three corners. Its rows are
the project's own, since no row of the specification lies on the comparator alone. They are the
decisions at 1 mV about the offset, with no wrong decision allowed, and the decision times, within
20 ns, at the running and the calibrating levels. In signoff/dsm.toml the comparator has its
layout, so every bench there simulates its extracted netlist.

Extracted figures
~~~~~~~~~~~~~~~~~

The figures below are from ``signoff run signoff/cmp.toml -j 2`` at commit d27556e, one run at each
corner with no mismatch. The schematic column is the cmp bench at typical on the schematic, with the
estimated wire loads that the drawing replaced. The extraction adds 631 fF of wiring, about 25 fF of it
on each latch node where 2 fF was estimated, so the decision takes about twice as long as on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Schematic, typical
   * - Wrong decisions at 1 mV, running and calibrating
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - Decision time at 1 mV, running and calibrating
     - <= 20 ns
     - 1.26 and 1.25 ns
     - 2.24 and 2.32 ns
     - 0.86 and 0.86 ns
     - 0.53 and 0.52 ns
   * - Offset, running and calibrating
     - reported
     - 0.12 and -0.14 mV
     - 0.20 and -0.29 mV
     - 0.20 and -0.12 mV
     - 0.00 and 0.02 mV
   * - Threshold after 250 mV less offset (run_overdrive_mv)
     - reported
     - 3.34 mV
     - 3.96 mV
     - 2.32 mV
     - 0.88 mV

In signoff/dsm.toml at typical, the cmp bench on the extracted comparator met every row. The offset's
mean -+ 3 sigma over six mismatch samples reached -3.04 mV running and -3.48 mV calibrating
(limits +-4.5 mV), and no decision was wrong at 1.08 V and 85 C.

Clock generator
---------------

The clock generator is drawn as one cell, clkgen, by layout/clkgen.py. Its sixteen kit cells
(sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 from the kit's GDS) stand abutted in one row on their
vdd and vss rails, and one Metal3 channel above the row carries a track for each net. ``make layout``
writes build/gds/clkgen.gds. The cell is 110.4 um by 30.9 um (3413 um2).

.. image:: clkgen.png

The two RC delays sit right of the row. Both resistors (rppd, 32 um and 80 um, straight for the same
reason as the comparator's loads) lie within the row's height. Their capacitors (cap_cmim, 5.8 um and
10 um square) stand above the channel and come down on Metal4 to it. The inverters of the delay line
close the row next to the resistors, and each resistor has its RC node at its left end, so the slow
nodes early_rc and late_rc stay a few micrometres long. Their tracks lie between the vss and vdd
tracks, away from every clock edge.

The phase drivers open the row at its left edge, and every port leaves the cell there on its own
track, labelled on Metal3. The phases that fall at the end of p1 (p1, p1d, strobe, p2_b, p2d_b) have
neighbouring tracks, as do those that rise there, so that few neighbours swing against each other.
Short phase tracks matter here because every phase's wiring is charged once a clock cycle. A first
drawing that took the phases out at the right edge, past the 80 um resistor, failed the power row at
fast (Design failures, Clock generator power with long phase tracks).

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - clk
     - clock in, 3.2 MHz
   * - q
     - comparator decision, for the DAC gates
   * - p1, p1_b, p1d, p1d_b, p2, p2_b, p2d, p2d_b
     - non-overlapping phases, their delayed copies and complements
   * - strobe
     - comparator strobe
   * - dac_p, dac_n
     - DAC gates
   * - vdd, vss
     - supplies

``signoff run signoff/clkgen.toml -j 2`` runs DRC, LVS and the extraction, and the clkgen bench on the
extracted netlist at the three corners. Its rows are the project's own: the non-overlap of the
phases (gap_ns, at least 3 ns) and the supply power with the modulator's switch loads (power_uw, at
most 8 uW). In signoff/dsm.toml the clock generator has its layout as well.

The figures below are from ``signoff run signoff/clkgen.toml -j 2`` at commit d27556e. The schematic
column is the clkgen bench on the schematic with its estimated wire loads. The extraction adds 124 fF
of wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Schematic (typical, slow, fast)
   * - Non-overlap (gap_ns)
     - >= 3 ns
     - 5.18 ns
     - 6.71 ns
     - 4.20 ns
     - 4.89, 6.26, 3.95 ns
   * - Supply power (power_uw)
     - <= 8 uW
     - 4.30 uW
     - 3.49 uW
     - 6.06 uW
     - 3.70, 3.00, 5.30 uW
   * - Delay of p1d after p1 (p1d_delay_ns)
     - reported
     - 1.40 ns
     - 2.27 ns
     - 0.97 ns
     - 1.07 ns (typical)

The same bench in signoff/dsm.toml at typical gave 5.18 ns and 4.30 uW.

Bias
----

The bias is drawn as one cell, bias, by layout/bias.py on the same device cells (nmos, pmos, rppd,
cmim) and the kit's sg13g2_inv_1 for the five legs' park switches. Its ports are those of
circuits/bias.sp (code4 to code0, vbn, vbp, vocm, vsense, vdd, vss), each labelled on its Metal3
track in the top cell, and so are the inner nets that the benches probe (deg, von, park, top, lit,
kick). ``make layout`` writes build/gds/bias.gds. The cell is 121.9 um by 218.9 um (26678 um2), and
its height is that of the 1.4 MOhm vocm string.

.. image:: bias.png

Floorplan
~~~~~~~~~

The resistor columns fill the right side of the cell from the bottom channel to the top one. Left of
them, from the bottom, lie the triode array, the NMOS row with every leg's top, foot and park
switches, the start-up devices and the mirror's NMOS, the PMOS row with the mirror's PMOS and the
start-up inverter, the five kit inverters, and the 1 pF vocm capacitor. xpd, a single 0.15 um by
100 um device, has a row of its own along the bottom edge, under the channel that the array and
the resistors start from. Rows and channels are wired as in int1, and a channel's tracks reach
across to the resistor side only where a net has a riser there.

In the NMOS row, xm2's two 32 um fingers are drawn as two devices either side of xm1, so that the
reference and degenerated branches share their centroid. They stand 32 um tall, more than the 20 um
that the latch-up rule allows from any part of an N+ active to a substrate tie, so the NMOS row has a
substrate tie over it as well as under it, joined to vss on its own track in the channel above. In
the PMOS row, xp4's two fingers stand either side of xp3 and xp6, which are the same device and sit
next to each other, and xp5 and xp7 are beside them in the same orientation.

Triode array
~~~~~~~~~~~~

Every triode unit in the bias, the on-level diode's 48 fingers, the fixed degeneration's 24 and the
legs' 52, is drawn as a 0.15 um wide kit nmos placed one at a time, with neighbours in a row sharing
their contact pads. A series string is therefore a line of units with no wiring between them, and
a multi-finger device is a line whose pads alternate between its two nets. The finger width is a
multiple of 10 nm, so the kit's PCell draws it correctly.

Each row holds four units of a leg or six of the diode or the fixed degeneration. The thirteen leg
rows are ordered so that every leg has its centroid on the middle row (leg 2), and leg 0 and leg 1
turn at the array's right edge between their non-adjacent rows. Above and below them, each with its
centroid on that same row, lie the two rows of each half of the fixed degeneration and the eight
rows of the diode. Every row has a dummy unit at each end, and the array has a whole dummy row at
the top and bottom. The dummies' gates are contacted below the row, and every dummy terminal is
tied on Metal1 to substrate ties down both sides of the array. A substrate tie also runs under every
row, because the side ties alone leave the middle of the wide rows more than the 20 um of the
latch-up rule from a tie.

The gates of a row are joined by a poly bar above it. Two Metal2 spines, 1.8 um either side of the
centre line, join the bars of the legs and of the fixed degeneration and take them down to von.
The diode rows are not on the spines; their gates meet their von pads on Metal1. The named pads of
each row drop to a small channel under the row, and one Metal4 riser a net joins those channels.
The kit's pad Metal1 on a 0.15 um device is under the minimum area, so every pad gets a short
extension downwards.

Resistors
~~~~~~~~~

The resistors stand in nineteen columns at a 2 um pitch: a dummy column at each end, the fourteen
vocm segments, and three Rsense columns among them at the fifth, tenth and fifteenth places, so
that Rsense and the vocm string have their centroids on the middle column. Rsense is stacked in
its columns, four 25 kOhm segments in each outer one and r8, r9 and r10 in the middle one, so only
the ends of a column and the vsense tap are wired. vsense leaves on Metal2 beside its column to the
top channel. The vocm segments alternate their ends, so that each node of the string lies in one
channel only. Every segment is a straight kit rppd (no bends), whose PCell draws its own EXTBlock,
so the GDS needs no additions for Magic. vocm rises on Metal4 in the gap between the array and the
resistors, because over the array it coupled into the parked legs (doc/failures.rst).

Checks
~~~~~~

``signoff run signoff/bias.toml -j 2`` runs the kit's KLayout DRC, LVS with Magic and netgen,
a capacitance extraction, and the bias_start row (startup bench) on the extracted netlist at three
corners, both temperature ends and both supply ramps. In signoff/dsm.toml the bias has its layout,
so every bench that holds it simulates the extracted netlist. The bias_leg bench instantiates the
legs alone, which do not exist as subcircuits in a flat extracted netlist, so it takes them from the
schematic and holds them at the levels of the drawn bias.

The planted fault triode_gates_at_vdd lands the gate spines on vdd in the drawing as well as in the
schematic, so the patched project still passes LVS and its extracted bias fails bias_startup.

Extracted figures
~~~~~~~~~~~~~~~~~

The extraction adds 1183 fF of wiring capacitance, of which von carries 250 fF, deg 117 fF, vbp
52 fF, vocm 34 fF, vbn 30 fF and vsense 11 fF. The extracted figures are from the ``.ci/run`` at
commit 1b3e2e0 (bias.toml for the start-up, the worst of both ramps and both temperature ends at
each corner, all on the 1 us ramp; dsm.toml for the legs and steps), the code table from ``make
bias-table`` at the same commit. The schematic column is the same bench with ``--schematic`` at
typical, run once outside CI on the same circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted
     - Schematic
     - Bench
   * - start_us, typical
     - 5 us
     - 2.40 us
     - 1.88 us
     - startup
   * - start_us, slow
     - 5 us
     - 3.28 us
     -
     - startup
   * - start_us, fast
     - 5 us
     - 2.06 us
     -
     - startup
   * - leg_us (leg 0, on)
     - 0.5 us
     - 0.132 us (schematic legs)
     - 0.132 us
     - bias_leg
   * - left_lsb, worst step
     - 0.25 LSB
     - 0.0140 LSB
     - 0.0162 LSB
     - bias_step
   * - Largest and smallest step
     - none (doc/bias.rst, Trim range)
     - 3.26 and 2.60 %
     - 3.26 and 2.60 %
     - bias_table
   * - Range about code 16
     - covers the untrimmed current (bias_range)
     - -38.2 to +49.7 %
     - -38.2 to +49.7 %
     - bias_table
   * - Supply current at code 16
     - 7 uA
     - 6.76 uA
     - 6.76 uA
     - bias_table

The wiring leaves the DC figures as they were and barely moves the search steps. What it costs is
start-up time, mostly through von (doc/failures.rst). In the same CI run the planted fault
triode_gates_at_vdd passed DRC and LVS on its patched copy and missed bias_startup at every corner
on the 100 us ramp (6.67 and 6.77 us at typical, 7.95 and 7.79 us at slow, 5.52 and 5.66 us at
fast, at -20 and 85 C, against 5 us), where the clean project gives 3.28 us at worst.

At slow and fast (same CI run and ``make bias-table``) leg_us is 0.123 and 0.262 us, left_lsb
0.0223 and 0.0229 LSB, the largest step 3.08 and 3.33 %, the range -36.6 to +46.5 % and
-39.1 to +52.0 %, and the supply current 6.69 and 6.39 uA.
