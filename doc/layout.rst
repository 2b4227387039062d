Layout of the first integrator
==============================

The first integrator is drawn as one cell, int1, by layout/int1.py on the kit's KLayout device cells
(library SG13_dev: nmos, pmos, cmim). It holds ota1 with its common-mode feedback, sc1 and the two
bootstrapped input switches, and its ports are those of circuits/int1.sp, each labelled on its M3
track in the top cell. ``make layout`` writes build/gds/int1.gds and build/gds/bootsw.gds, and
``make picture`` renders doc/int1.png from the first. The cell is 136.5 um by 159.5 um
(21767 um2).

.. image:: int1.png

Floorplan
---------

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
---------------

Cs1 and Ci1 are built of one unit of 0.25 pF (12.91 um square), so Cs1 is two units a side and
Ci1 eight. The units stand in five columns of four: Ci1n, Ci1p, Cs1, Ci1p, Ci1n. The Cs1 column
holds Cs1p in its outer rows and Cs1n in its inner rows, so both sides of Cs1 and of Ci1 have
their centroid at the centre of the array. A ring of dummy units surrounds the twenty, with both
plates on a Metal5 ring that is tied to vss (LVS drops them as shorted devices).

A Ci1 column shares one Metal5 bottom plate. Each top plate reaches, on TopMetal1, a spine in the
gap beside its column, and the spines run down out of the array to their landings. The gaps are
5 um wide so that a spine keeps TopMetal1's 1.64 um spacing to the neighbouring column's plates.

Input pair and loads
--------------------

Each of ota1's input devices is split in two halves, laid out A B B A for the lower devices and
again for the upper devices. The upper halves are single 16 um fingers and the loads single 20 um
fingers, as in the schematic. In the kit's model, narrow fingers are not the same device: with
4 um fingers the upper devices lost 4 dB of gain and the loads moved the output common mode by
10 mV (see doc/failures.rst). The loads are 20 um tall, more than the latch-up rule allows from one
well tie, so their well has a tie row above them as well as below.

Checks
------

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
-----------------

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

Bias
====

The bias is drawn as one cell, bias, by layout/bias.py on the same device cells (nmos, pmos, rppd,
cmim) and the kit's sg13g2_inv_1 for the five legs' park switches. Its ports are those of
circuits/bias.sp (code4 to code0, vbn, vbp, vocm, vsense, vdd, vss), each labelled on its Metal3
track in the top cell, and so are the inner nets that the benches probe (deg, von, park, top, lit,
kick). ``make layout`` writes build/gds/bias.gds. The cell is 121.9 um by 218.9 um (26678 um2), and
its height is that of the 1.4 MOhm vocm string.

Floorplan
---------

The resistor columns fill the right side of the cell from the bottom channel to the top one. Left of
them, from the bottom, lie the triode array, the NMOS row with every leg's top, foot and park
switches, the start-up devices and the mirror's NMOS, the PMOS row with the mirror's PMOS and the
start-up inverter, the five kit inverters, and the 1 pF vocm capacitor. xpd, a single 0.15 um by
100 um device, has a row of its own along the bottom edge, under the channel that the array and
the resistors start from. Rows and channels are wired as in int1, and a channel's tracks reach
across to the resistor side only where a net has a riser there.

In the NMOS row, xm2's two 32 um fingers are drawn as two devices either side of xm1, so that the
reference and degenerated branches share their centroid. In the PMOS row, xp4's two fingers stand
either side of xp3 and xp6, which are the same device and sit next to each other, and xp5 and xp7
are beside them in the same orientation.

Triode array
------------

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
---------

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
------

``signoff run signoff/bias.toml -j 2`` runs the kit's KLayout DRC, LVS with Magic and netgen,
a capacitance extraction, and the bias_start row (startup bench) on the extracted netlist at three
corners, both temperature ends and both supply ramps. In signoff/dsm.toml the bias has its layout,
so every bench that holds it simulates the extracted netlist. The bias_leg bench instantiates the
legs alone, which do not exist as subcircuits in a flat extracted netlist, so it takes them from the
schematic and holds them at the levels of the drawn bias.

The planted fault triode_gates_at_vdd lands the gate spines on vdd in the drawing as well as in the
schematic, so the patched project still passes LVS and its extracted bias fails bias_startup.

Extracted figures
-----------------

The extraction adds 1183 fF of wiring capacitance, of which von carries 271 fF, deg 120 fF, vbp
53 fF, vocm 34 fF, vbn 31 fF and vsense 11 fF. The start-up figures are from
``signoff run signoff/bias.toml -j 2`` (the worst of both ramps and both temperature ends at each
corner, all of them on the 1 us ramp and at 85 C), the others from one ``signoff sim`` run of
signoff/dsm.toml at the typical corner, all at commit a0bf7f1. The schematic column is the same bench
with ``--schematic`` at typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Extracted
     - Schematic
     - Bench
   * - start_us, typical
     - 5 us
     - 1.93 us
     - 1.39 us
     - startup
   * - start_us, slow
     - 5 us
     - 2.49 us
     -
     - startup
   * - start_us, fast
     - 5 us
     - 1.41 us
     -
     - startup
   * - leg_us (leg 0, on)
     - 0.5 us
     - 0.315 us (schematic legs)
     - 0.315 us
     - bias_leg
   * - left_lsb (step 16 to 8)
     - 0.25 LSB
     - 0.0128 LSB
     - 0.0136 LSB
     - bias_step
   * - Largest and smallest step
     - 2.3 %
     - 2.19 and 1.85 %
     - 2.19 and 1.85 %
     - bias_table
   * - Range about code 16
     - -27 to +33 %
     - -28.2 to +32.9 %
     - -28.2 to +32.9 %
     - bias_table
   * - Supply current at code 16
     - 7 uA
     - 6.80 uA
     - 6.80 uA
     - bias_table

The wiring leaves the DC figures as they were and barely moves the search steps. What it costs is
start-up time, mostly through von (doc/failures.rst). On a patched copy of commit a0bf7f1 the planted
fault passed DRC and LVS, and ``signoff run signoff/dsm.toml --only spec --items bias_startup``
missed the row at every corner on the 100 us ramp (6.66 and 6.77 us at typical, 7.95 and 7.79 us at
slow, 5.50 and 5.62 us at fast, at -20 and 85 C, against 5 us). The same run of the clean project
passes, at 2.49 us at worst.

At slow and fast (one ``signoff sim`` run each, same commit) leg_us is 0.306 and 0.356 us,
left_lsb 0.0102 and 0.0263 LSB, the largest step 2.14 and 2.20 %, the range -27.6 to +31.9 % and
-28.5 to +33.7 %, and the supply current 6.74 and 6.42 uA.
