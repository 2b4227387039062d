Design failures
===============

Each note gives what failed, why, and what was changed. Open failures stay listed in
signoff/pending as well. Every figure here is from the schematic in ngspice unless the note says
that it is extracted (the drawn first integrator) or from the model, and each names the bench that
made it. Figures of the design as it stands are those of the README's run.

Clock generator delay line
--------------------------

The first clock generator built its non-overlap from a chain of the kit's delay cells. Its
operating point failed at the slow corner, and a bench with it took about 8 s of CPU per
simulated microsecond, too slow for the whole-modulator runs. The delays are now two rppd and
cap_cmim RC sections with inverters, and the clkgen bench starts from a supply ramp. The gap is
4.9 ns at typical, 6.3 ns at slow and 3.9 ns at fast (clkgen bench), against 3 ns.

Bootstrapped-switch bench clocked by clkgen
-------------------------------------------

With the delay-cell clock generator in the loop, the bootsw_sfdr run was estimated at 45 minutes
of CPU. Its clocks are bench sources shaped like the clkgen outputs instead, and the clkgen bench
checks those shapes on their own.

Noise referred through the signal gain
--------------------------------------

The first noise estimate (noise bench) divided the frozen integrator's output noise by its signal gain Cs1/Ci1.
OTA noise reaches the output through the noise gain, about five times the signal gain, so the
OTA's share came out about five times too large. The next bench took the noise of the integrator
state instead, with the wrong sign on the summing node (next note). kT/C is counted for the
sampling phase only, because the integrating-phase switches are in the .noise record.

Sign of the summing node in the noise state
-------------------------------------------

The noise row read 345 uV at typical, 314 uV at slow and 692 uV at fast, against 60 uV, and the
flicker of ota1's lower input devices was blamed. The circuit was not the cause. The noise bench
took the integrator state as (outp - outn) + (xn - xp), while the charge on Ci1 is
(outp - outn) - (xn - xp). In a copy of the typical deck with a source put in series with ota1's
input, that source read 2.25 at the bench's state, 0.26 at the true state and 0.99 across Cs1, so
every OTA source counted 8.7 times too high, and the record above the band never converged. The
frozen integrator also integrated the gate current into the summing nodes as 1/f^2 noise, which
the running loop takes as a charge per cycle.

The estimate now takes the differential voltage across Cs1, (tp - bp) - (tn - bn), which refers to
the input with unity gain: in band directly, and above the band 1/OSR of its integral, which runs
to 1 THz (100 GHz until the extracted int1 at fast needed more) and fails when its last decade adds 5 % or more. Summing-node currents come from a
second record with those nodes held through 1 kOhm, and count as i_n / (fs Cs1). Two known
sources check the deck on every run. A source in series with Cs1's bottom plate must read -1
across Cs1 (it read -0.84 while the deck was rebuilt, with tn - bn added by mistake), and a current
into x1p must read -1 kOhm across the held nodes. The noise bench now gives 36.9 uV at typical,
33.2 uV at slow and 41.1 uV at fast.

Brace expressions in a deck
---------------------------

A deck parameter written as '{a} + {b}' stopped ngspice with an undefined parameter. Expressions
are written inside one pair of braces, {a + b}.

In a B-source the opposite holds. In the first cmp deck, 'v = {test < 0.5 ? 1 : 0} * v(dseq)'
gave a differential input of 1 V in place of -1 mV, and the comparator decided the same way at
every strobe. Such factors are now .params, and a B-source line holds only single parameters in
braces, as in 'v = {use_seq} * v(dseq)'.

CMFB reference on the bias node
-------------------------------

Both OTAs first charged their CMFB refresh capacitors between vocm and the bias's own vbp. Until
the OTA outputs settle, those capacitors move charge into vbp every cycle, and vbp is a diode node
carrying a quarter of the unit current. In the whole modulator the bias then took about 10 us to
come up instead of 1 us, the search ran on a moving current, and at the typical corner the trimmed
error was 1.3 to 9.1 % over seven mismatch samples, against 1.1 % (without mismatch) once fixed.
Runs of the trim deck with ideal copies of vbp and of vocm in the CMFB showed that vbp alone was
the cause. Each CMFB now has its own diode reference (ref), fed by a vbn copy and sized to the load
current density, and nothing outside the bias draws on vbp.

First-OTA input pair out of saturation at fast
----------------------------------------------

The headroom bench gave -33 mV of Vds - Vdsat on ota1's upper input devices at the fast corner
(85 C) and the swing peaks, with vocm at 0.65 V. A quarter of the upper device's width (8 um in
place of 32 um) raised its Vgs and gave +44 mV, but the gain in the int1_loop bench fell to
34.3 dB, under the 36 dB limit, so that change was dropped. vocm was raised to 0.70 V by a fourth 25 kOhm segment above
Rsense. The headroom bench now gives +13 mV (pair, fast) and +56 mV (load, slow).

Second-OTA output CM error
--------------------------

With a replica of exactly one tail unit and two loads, ota2's output CM sat 23 to 31 mV above
vocm, over the 20 mV that the loop decks allow. Its tail runs at a low Vds under the self-cascode
pair and gives less current than the replica's NMOS, whose drain sits at the diode level. The
replica is now half a unit into a PMOS a quarter wider than a load, which gives 4 to 15 mV
(int2_loop bench).

Run time of the whole modulator
-------------------------------

The plan allows 6 minutes on one thread for the top bench. A 10 us slice at the slow corner took
131 s with reltol = 1e-4 and 68 s with 1e-3 (top deck, before the CMFB change), and with the
final settings the whole run takes about 12 minutes at each corner (README's run). Profiling shows 88 % of the time in device evaluation, at about one accepted time step
per nanosecond and five Newton iterations a step. Merging the bias's 48 and 6 parallel triode
units into multi-finger devices (the same per-finger geometry, the same DC results to 1e-5) cut
the device count by 52. This is open and listed.

A later profile at 77ed224 (typical, extracted int1, one thread, copies of the decks that
`signoff sim` wrote, with `rusage all` and perf) shows where the time goes. The kit's transistor
model takes about 80 % of the CPU (its OSDI evaluation 63 %, the pow, log and exp calls inside it
17 %), the rppd model under 1 %, and the matrix factor and solve about 7 %. The cost is therefore
the number of transistors times the number of Newton iterations. The deck holds 264 transistors
(int1 61, bias 47, clkgen 44, int2 44, cmp 34, the logic's buffers 30, the bench's clock buffer
4), and the parked-leg bias (b631bf9) raises that to 311, which made trim 16 % and top 10 to
17 % slower at typical on the same options.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time
     - Accepted steps
     - Rejected
     - Newton iterations
     - Steps a microsecond
   * - trim (gear, cshunt)
     - 151 s
     - 27179
     - 8757
     - 120531
     - 1346
   * - top (trapezoidal)
     - 633 s
     - 107277
     - 31823
     - 507965
     - 1067

The cold start up to the reset release (5.5 us, with the failed operating point that becomes a
transient one, 3 s) takes 40 s of the trim sample and about 5 % of top. About three quarters of
the steps lie in the first 10 ns after each clock edge, at 10 to 50 ps, and a quarter are held at
the 3 ns cap between the edges. The steps at the edges are that short because ngspice sets
trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices");
`set xtrtol = N` gives it back, and the next note tells what that did.

Timestep too small in the whole modulator
-----------------------------------------

With reltol = 1e-3 the top run stopped with a timestep too small at the fast corner, 16.4 us in,
on the bias's degeneration node. With 5e-4 it stopped at 45 us (slow) and 70 us (fast), in both
cases within 10 ns of a clock edge. Loosening vntol to 10 uV or chgtol to 1e-13, or adding rshunt,
did not help. A time step capped at 2 ns, or abstol = 1e-11, carried the slow run through 50 us,
but abstol = 1e-11 still stopped the fast run at 70 us. abstol = 1e-10, or a 2 or 3 ns step cap,
carried the fast run through 75 us, and top now runs with reltol = 5e-4 and abstol = 1e-10. All
runs in this note are of the top deck.

Trim deck with a loose tolerance
--------------------------------

The trim deck with reltol = 1e-3 stopped with a timestep too small on the reference node, 18.8 us
into the run. It ran at 1e-4 until the next note.

Timestep too small in the trim samples on the extracted int1
------------------------------------------------------------

To fit the CI budget the trim deck moved to the top deck's reltol = 5e-4 and abstol = 1e-10, and
both decks set xtrtol, which gives the transistors beside the XSPICE bridges their default
truncation tolerance back. On the schematic that ran. Once int1 was simulated from its extracted
netlist, 6 of the 12 typical trim samples stopped with a timestep too small, each at the moment a
bias code bit switched (for example 16.096 us, as code1 fell and code0 rose), and top stopped at
45.9 us at typical. Without xtrtol, one typical and one slow sample of four still stopped; with
xtrtol = 2 or 4, or with 5 ns code edges in place of 1 ns, others did; with reltol = 1e-4, two of
eight stopped at 16.096 us. gmin = 1e-10 carried every failing sample through but moved the
untrimmed figure by 0.3 %. Up to 100 Newton iterations a time point (itl4 = 100, default 10)
carried them all through with the figures of reltol = 1e-4, and both decks now run that way,
without xtrtol. Runs: copies of the trim samples' decks from `signoff sim signoff/dsm.toml trim`.
In the crossings that followed, top still stopped at tt, 1.08 V and 85 C, 7.34 us in, as the clock
source began to fall. With gmin = 1e-10 it went on to 16.7 us, and with itl4 = 400 it stopped at
the same point; with the trim deck's 3 ns step cap in place of 5 ns it ran through, and so did
trapezoidal integration. On four trim samples that had stopped before (three typical, one fast),
trapezoidal integration with itl4 = 100 and the 3 ns cap ran through in 128 to 134 s against 165 s
for gear, with every trim figure within 0.01 % of gear's.

Those four samples were of the layout before its clock risers moved. The next CI run, on the moved
risers, stopped 15 of its 36 trim samples (10 of 12 at slow), each as a bias code bit switched on,
most with trouble on vbp. Saving the bias's inner nodes in a copy of slow sample 3 showed why: the
legs that are switched off float up to 0.24 V, above deg, with their series devices in
subthreshold, so their nodes hang on a few femtofarads and leakage, and the switch that closes on
them empties them at once. On copies of the stopped samples, gear with itl4 = 100 stopped 1 of 8,
a 10 kOhm and 20 fF edge on each code line stopped 2 of 8, and gmin = 1e-10, rshunt = 1e12,
vntol = 1e-5 and a 1 ns step cap each stopped slow sample 3 again. cshunt = 1e-15, 1 fF from every
node to ground, carried all six that were tried through (the three hardest among them) in 116 to
124 s, and moved the trim figures by under 0.05 %, except in one fast sample whose last bit was a
tie and fell the other way (final code 22 against 21, both within the row).

The next CI run, with trapezoidal integration and cshunt in both decks, still stopped 2 of 36 trim
samples (fast, at 10.3 and 17.3 us) and top at typical (25.0 us), each within a few nanoseconds of
a clock edge. With gear integration and cshunt in both decks the CI run after that carried all 36
trim samples through, but top at typical stopped at 98.0 us, 0.35 ns after a falling clock edge;
top at slow and fast ran through. Top with trapezoidal integration and no cshunt had run through
at every corner and at the crossing. So the decks now differ: trim runs gear, itl4 = 100,
cshunt = 1e-15 and a 3 ns cap; top runs trapezoidal integration, itl4 = 100 and a 3 ns cap. Each
set is the one that carried every run of its deck through in a whole CI run on the same netlists;
a stop in a later run would show up as a row that was not measured, never as a pass.

These sets are not robust. With them, trim ran through at all 14 crossings, but top stopped at 7 of
them (doc/crossings.rst), each within a few nanoseconds of a clock edge, 9.5 us to 91 us in.
Clocking cal_sar's bridge from the ideal clock source in place of the buffered clock stopped the
ff, 1.32 V, 85 C copy at the same point, so the stop comes from the analog circuit switching at
the edge, not from the bridge. It is open and listed (top-crossings in signoff/pending).

Timestep too small at seven crossings of the whole modulator
------------------------------------------------------------

The seven top runs that stopped in the crossings run (Crossings, top) stopped again when rerun at
77ed224, with top's options of that commit and the extracted int1 and bootsw. In six of
them ngspice named no node. One came 0.3 ns into a fall of the bench clock (ff, 1.32 V, 85 C at
9.53 us) and five came 6 to 8 ns after a rise, where late, p1 and strobe rise (ff, 1.32 V, -20 C
at 90.3 us, ff with the wcs passives at 1.08 V and 85 C at 90.6 us, ss, 1.08 V, -20 C at 87.2 us,
ss, 1.32 V, 85 C at 59.7 us and tt, 1.32 V, -20 C at 44.1 us). In each, a step of 0.4 to 1 ns
crossed an edge that switches a chain of gates. The kit's transistor model is an OSDI device with
no limiting of the Newton steps, so the iterates overshot by volts (the comparator's latch tail lt
fell to -3 to -5 V and strobe rose to 1.9 to 2.2 V). When such a try failed, or converged and was
then cut for its truncation error, ngspice restarted the devices from the last iterate of that try
and not from the last accepted point. From there a node ran off to 1e3 V or more within a few
iterations (q and q_b first at ff, 1.32 V, 85 C) and the model returned NaN. The convergence test
rejects a NaN without naming a node, every later try starts from it, and the step falls to its
minimum. The NaN came up in the comparator four times (a device of the SR latch, of its input
inverter and of each latch reset), once in the clock generator and once in the cal buffer. We found
this on copies of the stopped decks with `set ngdebug`, which reports the NaN on vref, and with a
preload library that unmasks the invalid-operation exception while the model is evaluated near the
stop and prints the device and its terminal voltages. With up to 1000 Newton iterations a time
point (itl4 = 1000) ff, 1.32 V, 85 C stopped at the same 9.53155 us.

The seventh stop, ss, 1.08 V, 85 C at 16.10 us as a bias code bit switched, named xdut.xbias.s4.
The inner nodes of legs 0 and 1, which float while a leg is off, swung by tens of volts between
iterations without a NaN. It is the failure of the trim samples above.

No single node carries the six stops, and no change of a block was kept. Wire loads on the clock
lines as the clkgen and cmp benches apply them (25 fF on strobe, 10 fF on clk, on each phase and on
each DAC gate) carried ff, 1.32 V, 85 C through in 598 s but moved the stop at tt, 1.32 V, -20 C to
5.63 us. Bench clock edges of 0.1 ns in place of 1 ns stopped ff, 1.32 V, 85 C at 2.82 us (with the
bias below). Counting every try of the run with the clock wire loads at ff, 1.32 V, 85 C gave 113
tries whose iterates passed 10 V, and each of the 111 that were logged lay 5 to 7 ns after a clock
edge, at the clock generator's delayed edges. None of them stopped that run, but each could have.
The options of top must keep a try like these from seeding the next one, and they are chosen on all
crossings at once.

With the bias whose off legs are parked on a tap of the fixed degeneration (b631bf9) as the only
change, the seven crossings gave these results (top, top's options at 77ed224, extracted int1 and
bootsw).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Result
     - Time
   * - ss, 1.08 V, 85 C
     - four rows met (power 26.93 uW, 42 cycles)
     - 639 s
   * - ss, 1.08 V, -20 C
     - four rows met (power 26.09 uW, 42 cycles)
     - 719 s
   * - ss, 1.32 V, 85 C
     - four rows met (power 33.70 uW, 42 cycles)
     - 706 s
   * - tt, 1.32 V, -20 C
     - four rows met (power 34.67 uW, 42 cycles)
     - 730 s
   * - ff, 1.32 V, -20 C
     - four rows met (power 36.40 uW, 42 cycles)
     - 747 s
   * - ff, 1.32 V, 85 C
     - stopped at 12.66 us, 0.35 ns into a fall, NaN in the clock generator's q_b inverter
     - 91 s
   * - ff, wcs passives, 1.08 V, 85 C
     - stopped at 75.32 us, 7.4 ns after a rise, NaN on int2's DAC plate dp
     - 530 s

The bias removed its own stop. The other five moved because any change of the circuit moves these
stops, so the runs that went through do not show that the mechanism is gone. Top stays open and
listed (top-crossings in signoff/pending).

Faster simulator sets on the whole modulator
--------------------------------------------

To bring a trim sample under 100 s and top under about 620 s, looser sets were tried on copies of
the typical decks at 77ed224 (extracted int1), and on the same decks with the parked-leg bias
(b631bf9) or the bias with its own vocm branch (afd0b1d) in place of circuits/bias.sp. Two of the
faster sets went through every run that they were given, and each was run once. Each time is the wall time of one run
on one thread, with four to six other simulations on the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Set
     - Deck, bias, corner
     - Time
     - Result
   * - trim's own (gear, cshunt, trtol 1)
     - trim, 77ed224, typical
     - 151 s
     - through
   * - trim's own and xtrtol = 7
     - trim, 77ed224, typical
     - 114 s
     - through, every figure within 0.01 %
   * - the same
     - trim, 77ed224, slow samples 1 to 4
     - 103 to 216 s
     - sample 1 stopped at 15.32 us, 8.7 ns after a rising clock edge
   * - trapezoidal, no cshunt, xtrtol = 7
     - trim, 77ed224, typical
     - 55 s
     - stopped at 13.44 us, 5.9 ns after a rising edge
   * - gear, cshunt, xtrtol = 7, reltol = 1e-3
     - trim, 77ed224, typical
     - 52 s
     - stopped at 11.41 us, 0.35 ns after a falling edge
   * - top's own and xtrtol = 7
     - top, 77ed224, typical
     - 66 s
     - stopped at 16.10 us on the bias's deg as a code bit switched
   * - top's own with a 5 ns cap
     - top, 77ed224, typical
     - 63 s
     - stopped at 10.01 us, 6.4 ns after a rising edge
   * - trapezoidal, no cshunt, xtrtol = 7
     - trim, b631bf9, typical
     - 92 s
     - through, figures within 0.06 % of trim's own set (176 s)
   * - top's own and xtrtol = 7
     - top, b631bf9, typical
     - 212 s
     - stopped at 49.38 us, 6.7 ns after a rising edge
   * - top's own and xtrtol = 3
     - top, b631bf9, typical
     - 47 s
     - stopped at 7.51 us, 7.3 ns after a rising edge
   * - top's own and xtrtol = 2
     - top, b631bf9, typical
     - 634 s
     - through, every figure as with top's own set (697 s)
   * - trapezoidal, no cshunt, xtrtol = 7
     - trim, afd0b1d, typical
     - 22 s
     - stopped at 3.13 us, 6.7 ns after a rising edge

Every stop after a clock edge came where the clock generator's delayed edges switch a chain of
gates: a step that has grown while such an edge approaches crosses it, the kit's model returns
NaN from the overshooting iterates of a failed try, and the next try starts from them. In a dump of the xtrtol = 3 run, the steps had grown to 0.8 ns before clkgen's late node went
from 0 to 0.7 V in one 0.2 ns step, and every later try failed. trtol = 1 keeps the steps at the
edges short enough, and that is what costs the time, so the decks keep their sets, and a set is
chosen on all the crossings, the corners and a few samples of the circuit that has the new bias
and the mended edges. xtrtol = 2 on top is the only faster set that has not stopped so far, and
it saves about 9 %.

Short steps were also forced only where the stops come, by two pulse sources on a node of their
own (each into 1 kOhm, nothing of the modulator on it) whose corners put breakpoints 2 to 9 ns
after every clock edge, with trapezoidal integration and xtrtol = 7. On afd0b1d at typical, top
went through in 475 s with 79156 accepted and 9342 rejected steps and 317961 Newton iterations,
against 105924, 31544 and 504874 for top's own set (869 s on a busier machine), with the same
figures (30.8 uW, 42 cycles, density error 0, trim error 0.21 %), and trim went through as well.
At ff, 1.32 V, 85 C it stopped at 64.38 us, 6.7 ns after a rising edge, between two of its
breakpoints, so it was not kept.

The cold start could not be shortened either. With b631bf9 at typical (trim deck, trim's own
set), Ibias Rsense / Vref still rose by 0.12 % a cycle at 7.0 us and 0.037 % at 8.3 us, just
before the first decision, so an earlier release would read the bias before trim while it moves.
With afd0b1d the sense tap stayed near 0 V until 4.8 us after the supply ramp, overshot to +98 %
at 5.2 us and settled by about 8 us, only just after the reset release at 5.5 us.

Comparator preamplifier load when hot at 1.08 V
-----------------------------------------------

In the first crossings run the comparator bench missed its decision rows at 1.08 V and 85 C (tt:
1 and 3 wrong decisions, 68 ns from strobe to q; ff: 3 and 2 wrong). The preamplifier's loads were
long PMOS devices in triode, whose resistance grew so much when hot and slow that the outputs fell
onto the tail and the latch never fired. The loads are now rppd strings of 500 kOhm, twice Rsense,
so that the drop across them tracks vref at every corner. The same crossings then decided every
strobe right in 0.71 ns (tt) and 0.59 ns (ff with the wcs passives), cmp bench on the schematic.

Narrow fingers in the drawn OTA
-------------------------------

The first drawing of int1 folded ota1's upper input devices into 4 um fingers, and its loads and
the CMFB's reference PMOS as well. On the extracted netlist the OTA gain fell to 41.1 dB from
44.9 dB, and the output common-mode error at .op rose to 20 mV from 10 mV (int1_loop, typical,
85 C, with the extracted capacitors taken out). The kit's model treats a narrow finger as a
different device: the upper devices' threshold moves the self-cascode's middle node, and the
loads carry less current than the reference expects. Putting the schematic's single devices back
into the extracted netlist gave 45.5 dB and 11 mV. The upper input devices are now drawn as two
16 um single-finger halves a side, the loads as single 20 um fingers and the reference as one 8 um
finger (44.3 dB and 11.9 mV, extracted with its capacitors).

Refresh-capacitor plates loaded by wiring
-----------------------------------------

In the first drawing the CMFB switches sat in the main rows, and the refresh capacitors' top
plates (rcp, rcn) ran beside ctl and vocm on long tracks. The output common-mode error read
28 mV at typical and 33 mV at fast against the 20 mV row (int1_loop, extracted). Any capacitance
Cp from a refresh capacitor's top plate to a node other than its own bottom plate scales the
error by (1 + Cp / Cr), and Cp was about 22 fF against Cr = 50 fF. The CMFB is now a cell of its
own with its switches, reference and capacitors close together, and each top plate's track lies
next to its own bottom plate's, which leaves about 9 fF on rcp (13.4 mV at typical, extracted).

Differential nets on long neighbouring tracks
---------------------------------------------

The first floorplan joined every net's tracks at a column of risers left of the rows, so that most
tracks crossed the whole cell, and the partners of each differential pair lay side by side. The
extraction found 41 fF between xp and xn, 49 fF between outp and outn and about 45 fF between the
CMFB's switched nodes. Each net now gets its riser near the middle of what it serves, and no
track lies next to its partner (9 fF between xp and xn, 10 fF between outp and outn).

Layout script read each PMOS strip twice
----------------------------------------

The first bootsw layout failed LVS with vdd, the gate, the boosted node and mid shorted together.
The kit's PMOS cell draws each source and drain strip twice, so the script counted twice as many
strips and wired source and drain to the same strip. It now takes each strip position once.

Offset from a clock riser in the drawn int1
-------------------------------------------

On the extracted int1 the first integrator's offset bench read -6.6 mV at typical and -7.6 mV at
fast (0.26 and 0.28 mV on the schematic), and its 3-sigma row over six mismatch samples missed at
fast (-10.8 mV against 10 mV). In the extracted netlist p2 coupled 3.3 fF into tp and 0.12 fF into
tn. The layout script had placed p2's M4 riser at the nearest free x, beside tp's riser, so each
p2 edge put about 4 fC onto one plate of Cs1 alone, some 7 mV at the input. Clock risers now keep
3 um clear of every other riser, and the bench reads 0.75 mV at typical and 0.80 mV at fast
(int1_offset, extracted, no mismatch).

Model's gain table read with the wrong scale
--------------------------------------------

The first run of the real-number model (rtl/dsm_model.sv, Icarus, a parameter file written by
hand) with a linear 40 dB OTA in both integrators gave 37.5 dB of SNDR at -6 dBFS, where the loop's equations run in numpy give 69.7 dB.
The table lookup multiplied the slope in V/V by the distance in table steps, so every summing-node
voltage came out 1/step times too large. It now interpolates between the two table points, and the
model then gave the numpy run's bitstream bit for bit. tests/test_model.py keeps that comparison
on 4096 cycles, with the 65536-point SNDR and the DC density.

Spectrum window and a tone off its bin
--------------------------------------

The spectrum measurement (measure/spectrum.py) first used numpy's symmetric Hann window, which
spreads even a coherent tone a little beyond its three bins. A -60 dBc harmonic out of band and a
noise floor 109 dB down read 102.7 dB. The periodic Hann window keeps a coherent tone in its three
bins and reads the floor within 0.5 dB. The check that rejects a tone off its bin first compared
the bins two away from the tone with the tone itself, and so rejected every level from -80 to
-50 dBFS in the model's sweep, where the noise floor lies within 60 dB of the tone. It now compares
them with the median of the bins up to thirty away, which a tone off its bin exceeds by far
(tests/test_spectrum.py has both).

Settling reference of the ota1_settle bench
-------------------------------------------

The ota1_settle bench took its settled reference from a second run with every p2 lengthened by
1.2 us, 38 s a corner, too long for the model bench, which runs the same deck. The reference now
comes from the same run with p2 0.3 us longer (ten more time constants at slow), read at p2's
normal end and at its lengthened end, 14 s a corner. On the extracted int1 the errors read lower
by 5 to 20 uV (84 uV instead of 103 uV at typical for the 0.75 V step, 260 uV instead of 286 uV at
slow, in the CI runs at f7defe7 and 9dd05c6), because the two runs of the old deck started their
integrations from slightly different reset states.

Bias settling after a code change
---------------------------------

The plan gives the bias 0.6 us to settle after each trial code, so that eight cycles (2.5 us) leave
a settled current for every decision. The trim bench shows otherwise: at typical and slow (mismatch
sample 1, extracted int1, CI run at f7defe7) the cycle means of Ibias Rsense / vref still move by 0.2 to 0.35 % a cycle when each bit
is decided. On the bias alone at typical, with no loads and a code sequence of 16, 8, 12, 14, 13
and 12 held 20 us each (a scratch deck built on measure/bias_table.py, schematic, not committed),
the large steps leave 1 to
3 % of themselves 2.34 us after the change, and the two one-LSB steps 17 and 56 %. Three changes
were tried on that deck, none kept. Tying an off leg's foot to deg made the last step worse (83 %
left). Switching each leg at its top, with its foot on vss, settled the large steps to 0.2 to 1 %
but left 31 and 25 % of the small ones. Foot switches of minimum width changed nothing, so charge
injection from the code edges is not the cause. The trim rows are still met over mismatch at
every corner (3.82 % worst). The next note tells how the bias was redesigned.

Triode legs that settle slowly and float when off
-------------------------------------------------

Each switched leg of the first bias was a distributed RC line of 0.15 um by 15 um units, sixteen
in series for leg 0, and an off leg floated on femtofarads with its units in subthreshold. In the
bias_step bench at typical (a scratch copy with the first bias of 77ed224, schematic), the run
stopped with a timestep too small on deg at 67.7 us, as a code bit switched. With cshunt = 1e-15
and 64 cycles a code it ran through and left 0.13 to 0.41 LSB of the search steps at their
decision, 0.24 and 0.36 LSB of the two 1 LSB steps, against 0.25 LSB.

The slowest time constant of a string goes with the square of its length, so the units are now
7.5 um long and the core runs at twice its current for the same 0.22 V drop. A leg that is off has
both ends parked on a tap of the fixed degeneration with its channel on, so no node floats. Legs 4
and 3 are arrays of 16 and 8 units for matching. Three attempts on the way, all in scratch decks at
typical unless said:

- Units of 5 um with the core's devices three times as wide ran 49 % high (11.0 uA, top at 0.765
  V against 0.514 V). The kit's current density grows with finger width (2.6 uA/um in a 32 um
  finger, 3.3 in a 96 um one at the same bias), and the self-referenced loop multiplies any such
  shift. Scaling by whole fingers put the core back on the first bias's levels within 0.7 %. That
  version drew 6.9 uA at code 16, too close to 7 uA, hence twice the current and 7.5 um units.
- In the 5 um version, park switches of 0.15 um by 0.5 um leaked 3.4 nA from park at fast, which made the code table
  step alternately by 2.45 and 2.20 % at the low codes (1.45 % at code 15 to 16). Minimum-length
  switches leak far less there (0.47 nA for one 1 um wide), because the kit's short devices have
  the higher threshold, and the table now steps by 1.89 to 2.20 % at fast.
- With park at the midpoint of two equal units (0.33 of deg) leg 0 of 5 um units reached 1 % of
  its step 0.34 to 0.40 us after its edge at the three corners. The upper half of the fixed
  strings is now shorter, which puts park at 0.36 to 0.37 of deg, near the mean channel voltage of
  an on leg, and the same leg took 0.14 to 0.16 us (leg deck, ideal levels).

The leg deck now gives 0.31, 0.31 and 0.36 us for leg 0 at typical, slow and fast, and bias_step
leaves at most 0.009 to 0.018 LSB of any step (commit afd0b1d, schematic).

CMFB charge on the sense string
-------------------------------

vocm was a tap of the sense string, so the charge that both OTAs' CMFB refresh capacitors draw
from vocm after a code change came out of Rsense. The output common mode follows vocm by a third
of the difference each cycle, so that draw lasts about 0.8 us. In a two-code copy of the bias_step
bench (typical, schematic, the bias with 5 um units) the +8 step left 0.23 LSB at its decision with
the CMFB loads and 0.038 LSB without them, and code 24 still drifted 0.055 LSB at the end of its
hold. vocm now has a branch of its own, a quarter of the sense current into 1.4 MOhm, and the same
step leaves 0.011 LSB (bias_step, commit afd0b1d). xp6 now works into 0.5 V, not 0.7 V, which also removes a
compression at slow: from code 16 to 31 the reference branch rose 33 % and the sense current only
22 %, because xp6 had 0.13 V left at 1.08 V (scratch deck). The slow table now spans -27.6 to
+31.9 %.

bias_step deck run time
-----------------------

The first bias_step deck used the clock generator and the whole comparator and took 317 s at
typical for 232 cycles. At reltol = 5e-4 it stopped with a timestep too small in the clock's kit
buffer. p1, p2 and the strobe now come from bench pulses through kit inverters, the comparator's
sense input is its mux, preamplifier pair, tail and loads, and each code is held 17 cycles, so a
run takes about 60 s with gear, reltol = 5e-4 and itl4 = 100. On a two-code copy at typical these
changes moved the figure from 0.0108 to 0.0111 LSB.

Logic bench with the regenerated code table
-------------------------------------------

With the table of the redesigned bias, ``make logic`` (commit afd0b1d) gave failures = 3. All three
misses are cases of the 1.2 us lag, in which the current still carries 14 % of the step from code
16 at code 8, bit 3 is cleared, and the search ends two LSB below its reference (doc/cal_sar.rst).
With the earlier table the same cases ended one LSB below and passed. A first-order bias of 1.2 us
leaves 1.1 LSB of the first trial at its decision, over four times the 0.25 LSB that the bias is
now held to (bias_step), while 0.6 us leaves 0.16 LSB. The cases were kept, and the testbench now
counts the misses of a lag over its 0.6 us budget apart, as stress_misses, which it prints but
which the logic_bench row does not judge. Inside the budget every case still counts as a failure.
The bench at 43c071f gives failures = 0 and stress_misses = 3, the same three cases.

Start-up held off by the pumped vocm
------------------------------------

The start-up injector of the redesigned bias first sensed vocm, as in the first bias, and stopped
once vocm passed about 0.35 V. In the whole modulator vocm now hangs on 1.4 MOhm, and from a cold
start the CMFB refresh capacitors pump it towards the OTA outputs, which sit high while the tails
are dark. In a 9 us copy of the top deck at typical (commit 4ae2b21, extracted int1) vocm stood at
0.42 V at 0.5 us and fell below the threshold only at 4.5 us, so the injector stayed off and the
bias lit at 4.8 us. It overshot to twice its current at 5.2 us, just before the reset release, and
settled near 7 us. The startup bench had not shown this, because its loads do not pump vocm. The
detector now reads a copy of the mirror current (xdp, an eighth of xp6, against a 50 nA sink), so
kick stays high until the mirror carries about a fifth of its current. The same copy of the deck
lit the bias at 1.0 us and had it within 1.5 % of its final level from 3 us. The trim bench now prints the sense tap's
start-up time in the whole modulator (start_us, row trim_start, 5 us).

Fewer devices in the bias
-------------------------

The redesigned bias has 97 transistors against 47, which costs the whole-modulator runs about 10 %
of their time. Two reductions were tried on the bias alone (bias_leg, bias_step and bias_table at
the three corners, and bias_table over 12 mismatch samples at each, schematic) and not kept. Legs
1 and 0 built of 15 um devices, two units each, made the code table step by 1.2 to 1.6 % where
leg 2 comes on and 2.3 to 2.4 % elsewhere (slow and typical): in the kit's model a 15 um device
carries some 15 % more than two 7.5 um units in series, so every device stays the unit. Leg 4 as
two strings of two units and leg 3 as one string of two kept the table monotonic over every sample
and the settling within its rows, but the largest step over mismatch grew to 3.15 % (slow) from
2.56 %, which adds 0.3 % to the quantisation line of the trim budget (half a step), so the
arrays of 16 and 8 units stay.

Start-up detector on the triode gates
-------------------------------------

A start-up detector that read von, the triode gates' level, in place of the copy of the mirror
current was tried and not kept. It held the injector on until von was up, through a weak pull-up
against an NMOS on von and two inverters. In the startup bench at 1.08 V and 85 C (schematic,
one run each at 4eef2bd, with and without the detector patched in) it reached the 5 % band 3.30 us
after the supply's 90 % point at typical, against 1.60 us for the mirror copy, and was still
54 % low 3 us into the run, where the mirror copy was 1.6 % low. At slow it was faster (0.60 us
against 1.80 us) and at fast slower (1.86 us against 1.39 us). The mirror copy stays.

One simulator set for the whole modulator
-----------------------------------------

With the parked-leg bias, gear integration, reltol = 5e-4 and 1 fF on every node carried top
through the fourteen crossings and the three corners, and trim through its samples, but one run of
top over mismatch still stopped about 9 ns after a clock rise, 59 us in, with no node named. No
node of the circuit was found to float or to switch without a load at any of the stops (the
notes above). They come from the kit model's NaN on a retried Newton step, which any change of
the time steps moves, so no circuit change can be shown to remove them. The set was therefore
chosen on all the runs at once: with reltol = 1e-4 and everything else unchanged, top ran through
and met every row at all 14 crossings, at the three corners and in two mismatch samples at each
corner, and trim at all 14 crossings (doc/crossings.rst, commit d477871, 37 runs). The price is
time: top took 1549 to 1864 s and trim 261 to 348 s on one thread, with eight simulations on the
eight cores, where the longest runs with 5e-4 in the CI run at 4eef2bd were 18 minutes for top and
231 s for a trim sample.

Comparator offset from the strobe
---------------------------------

The first drawing of the comparator (commit 98594d1) met its rows but had an offset of its own. The
cmp bench on its extracted netlist, with no mismatch, found -9.9 mV at typical, -6.6 mV at slow and
-13.2 mV at fast at the running level. The strobe's tracks lay next to xb's in the middle and top
channels, and its riser stood beside xb's, so the extraction put 4.37 fF between strobe and xb and
0.56 fF between strobe and xa. Each strobe edge kicked one latch node alone. The tracks are now
ordered so that xa and xb flank the strobe in every channel, the strobe rises on the latch's axis,
and the risers of each pair keep 1.5 um clear of every other riser. Both couplings are now 4.4 fF,
and the offset is 0.12 mV at typical and 0.20 mV at slow and at fast (cmp bench, extracted, one run
each). The offset rows allow 4.5 mV at three sigma for mismatch, so the wiring had used up twice
that.

Clock generator power with long phase tracks
--------------------------------------------

The first drawing of the clock generator, which was not committed, took every phase out at the right
edge of the cell, past the 80 um resistor, on tracks about 110 um long. Its extraction held 284 fF of
wiring, and the clkgen bench on it gave 8.37 uW at fast against the row's 8 uW (6.16 uW at typical).
The phases now leave at the left edge, where their drivers open the row, and the delay line's
inverters sit next to their resistors. The wiring fell to 124 fF, and the power to 6.06 uW at fast
and 4.30 uW at typical.

Narrow upper input devices in the drawn ota2
--------------------------------------------

The first drawing of int2 split each of ota2's input devices into two halves laid out A B B A, the
upper devices as 4 um fingers. On the extracted netlist the OTA gain read 42.4 dB at -20 C and
39.1 dB at 85 C, against 44.4 and 40.7 dB on the schematic (int2_loop, typical). Putting single
8 um upper devices back into the extracted netlist gave 41.2 dB at 85 C, while merging the 1 um
lower halves lowered it by 0.5 dB. As with ota1's narrow fingers, the kit's model moves the
self-cascode's middle node with the finger width. The upper devices are now single 8 um fingers
beside the A B B A lower halves (45.1 and 41.2 dB, extracted).

Switched risers beside int2's summing nodes
-------------------------------------------

In the first drawing of int2 the risers were placed by the shared join helper, 0.35 um apart. The
extraction found 8.4 fF between xp and Cd2's N plate dn, whose 48 um riser ran beside xp's, against
1.1 fF between xn and dp, so each DAC edge put charge on one summing node alone, and 3.7 fF from the
CMFB's p2_b port riser onto tp alone. The block's own riser placement now keeps every riser 1.5 um
from the others, clocks 3 um, and all of them 3 um from the CMFB's port side. In the extraction of
the current layout xp and dn share 0.25 fF, xn and dp 1.3 fF, and no clock puts more than 0.14 fF
into a summing node or a top plate.

Narrow triode pads in the drawn bias
------------------------------------

The first drawing of the bias had 167 errors of the Metal1 minimum area (0.09 um2) in the kit's
DRC. The kit's nmos cell gives a 0.15 um finger a contact pad whose Metal1 is 0.16 um by 0.26 um,
and in a series string most pads carry nothing else. Every pad of a narrow device now has a
Metal1 extension below it (0.21 um by 0.5 um), and a gate bar contacted at a single point has a
Metal1 pad of 0.4 um by 0.26 um.

Inverter pins off the grid
--------------------------

The vias on the kit inverters' A pins were placed 0.4675 um into the cell, which is not on the
5 nm grid. Rounding made some of them 0.185 um wide and left the Metal2 drop with no enclosure
(V1.a, M2.c, V2.c). The offset is now 0.47 um.

Latch-up in the triode array
----------------------------

With substrate ties only down the two sides of the triode array, the middle of its 70 um rows was
more than the 20 um of rule LU.b from a tie (13 errors). A tie now runs under every row, between
the end dummies, and joins the dummies' Metal1.

Leg bench on the drawn bias
---------------------------

Once the bias had its layout in signoff/dsm.toml, the bias_leg bench stopped with 'unknown subckt'
for bias_leg4: the drawn bias is one flat netlist, and its legs no longer exist as subcircuits.
The bench now includes circuits/bias.sp itself. The sign-off takes the subcircuit bias out of that
include, so the reference bias is still the drawn one, and the legs come from the schematic,
held at the drawn bias's levels. At typical it gives the schematic's 0.315 us.

Start-up slowed by the wiring on von
------------------------------------

The first extraction of the drawn bias put 335 fF of wiring on von, most of it the Metal1 bars
that joined the gate contacts along every row of the triode array. The startup bench at typical
went from 1.39 us (schematic) to 2.08 us (extracted, 85 C, 1 us ramp). A schematic run with 335 fF
added on von alone gave 1.87 us, against 1.56 us for the added vbn and vbp and 1.52 us for deg.
The long rows are now contacted only where the spines cross them (the diode rows at their von
pads), which leaves 270 fF on von, and the same run gives 1.99 us. With the rows moved next to
the array (1183 fF of wiring in all) it gives 1.93 us.

vocm over the parked legs
-------------------------

After the rows moved above the triode array, the bias_table bench (typical, extracted) refused its
first reading: the sense string still moved 1.08e-4 of its value in the microsecond before it, against
the bench's 1e-4 (6.9e-5 on the schematic). vocm's Metal4 riser crossed the array's channels and
put 4.2 fF on leg 1's top node and 1.4 fF on leg 2's foot. At code 0 every leg is parked on
weak switches, so vocm's own 1.4 us settling after the code step leaked into park and the bias
current. Without the capacitors on vocm the same deck gave 5.2e-5. vocm now rises in the gap
between the array and the resistor columns, and the bench reads 5.8e-5.

Clock power of the first assembly
---------------------------------

The first assembly placed the clock generator at the right end of the row, after the comparator,
with the bias between int2 and the comparator. Every phase then ran the whole bus to int1 at the
left end: p1 and p2 carried 367 and 381 fF in the flat extraction, and the top bench on the whole
drawing gave 51.3 uW at typical (density error 0.0117, trimmed bias error 0.11 %), against
32.7 uW for the same blocks with the estimated wiring between them. The clock generator now sits
between int2 and the comparator, next to the integrators that take ten of its eleven outputs,
and the bias after the comparator, which brings p1 and p2 down to 228 and 241 fF.

A replica that followed vsense
------------------------------

Once the bias was drawn, the trim deck could no longer read the sense current from the string's
bottom resistor, because the extraction renames its devices and drops its inner nodes. Its first
replacement was a replica of the string below vsense, driven by a behavioural source that copied
vsense. In the CI run at 59e3445 it stopped one trim sample (slow, sample 2) 7.8 us in with a
timestep too small on an inner node of one of the replica's own resistors; the modulator's nodes
were not involved. The replica now sits at a constant 0.5 V, and the deck takes the current as
vsense over the replica's resistance. The same sample then ran through (trimmed error 0.66 %), and
sample 1 gave the same figures as in the CI run, so the mismatch draws of the modulator did not
move.

The whole modulator on the extracted blocks
-------------------------------------------

The CI run of the drawing at 7858522 did not end within CI's 120 minutes: with every block
extracted, each whole-modulator run took 1.3 to 1.7 times as long as with only int1 drawn (top up
to 2386 s a corner against 31 minutes, a trim sample up to 594 s against 5.8 minutes, the model
bench's transistor run about 55 minutes), and the model bench's three runs began only after the 36 trim samples. Magic's
netlists hold one transistor a finger and every shorted dummy: 432 kit transistors against some
260 devices of the schematics, 235 of them in the bias (48 fingers of the on-level diode, the
fixed degeneration, the legs, and 66 dummies of the triode array). The same 40-cycle top deck at
typical, run alone, took 558 s on Magic's netlists, 470 s with the shorted dummies dropped and
346 s with the parallel fingers merged as well, with the same decisions and codes and the sense
voltage 40 uV apart; int1_loop gave the same figures to the fifth digit. The benches of dsm.toml
and modulator.toml now simulate the reduced netlists (layout/reduce.py, make netlists): the
reductions are those that LVS makes before it compares, every wiring capacitor stays, and signoff
matches each reduced netlist against its schematic and Magic's capacitance before it simulates
it. The model bench also ran the same deck as top at the same corner; it now reads top's record
where top's run in the same sign-off used the same header and cells, and runs the deck itself
otherwise.

In the CI run at d915701, the first with the reduced netlists, the whole-modulator runs ran under
full load only 0.8 to 0.85 of their earlier times (top 1994 to 2168 s a corner, trim samples 333
to 461 s, the whole drawing's top 2231 s), so the sign-off still took about an hour. The same
40-cycle deck on the reduced netlists then took 356 s with ngspice's default linear solver and 307
s with KLU, its other one, which solves the same equations: the decisions and codes were the same
and the sense voltage 40 nV apart. top, trim and the model's transistor run now use KLU; the
crossings were not rerun with it.

The CI run at fc7ffb7, with KLU, gave the same top figures as the run at d915701 and took 45.4
minutes in all (top 1525 to 1595 s a corner, trim samples 274 to 340 s, the whole drawing's top
1750 s).

The trim range at fast transistors and 1.08 V
---------------------------------------------

The trim bench runs over mismatch only at the three corners, where fast is 1.32 V and 85 C, and the
crossings ran once without mismatch, so no run put the untrimmed current near an end of the code
range. The bias_range bench (operating point at each code, cal_sar's search on the table, 60
mismatch samples, drawn bias as dsm.toml simulates it) showed the fault on the bias of 849ada0:
with fast transistors and the bcs passives at 1.08 V and -20 C, code 16 read -31.5 to -8.1 %
(sigma 4.4 %), code 31 reached only -8.2 % at the mean less 3 sigma, and one sample's search ended
at code 31 at -7.2 %, against 6 %. The 5-bit range spanned about -28 to +33 % around code 16, while
the untrimmed current over the crossings and the drawn bias's mismatch spans about -32 to +44 %.

Three changes, each checked on that bench at the two ends:

- The switched legs' units are 5 um long in place of 7.5 um, one and a half times the conductance,
  and the fixed strings are longer (7.365 and 9 um in place of 6.75 and 8.25 um), 11/3 of leg 4's
  conductance in place of 6, so that code 16 stays near its old current. The range is now about
  -38 to +50 % at typical, in steps of 2.6 to 3.3 %.
- With the wider range the lowest codes met the start-up detector. At -20 C and 1.32 V (tt and ss)
  and at ff, 1.08 V and -20 C, codes 0 to 6 all read about 0.75 of the code-16 current: xpd, whose
  gate is on vdd, sinks more in the cold and at the higher supply, lit fell to the inverter's
  threshold and the injector held the current up. xdp is now half of xp6 in place of an eighth, and in the sweep of every crossing
  (doc/bias.rst, Trim range) every step is at least 1.2 %. The start-up at slow, 85 C, 1 us ramp, is 3.29 us against 2.49 us
  before (startup bench, bias alone, extracted, CI run at 86aa334), within the 5 us.
- The sense tap sat 0.95 % below top, half of the old step. It is now 1.45 % below, half of a
  typical new step (xr10 7.1 um, xr9 41.58 um, Rsense unchanged), so the trimmed error is centred.

The bias_range bench also showed that the reduced netlists overstate width mismatch where fingers
are merged: the kit draws one width error of 4 nm a device, so the 48 fingers of the diode and the
12 of each fixed half, merged into one device with m, share one draw of 2.7 % of a 0.15 um finger.
At ss, wcs, 1.32 V and -20 C the code-16 sigma of the new bias was 7.6 % over 60 samples on the
reduced netlist, 5.5 % over the 15 samples that finished on Magic's netlist (one draw a finger), and
3.9 % over 58 on the schematic (one draw on the whole width of a multi-finger device). The rows run
on the reduced netlist, the widest of the three; reduce.py was not changed in this work.

The bench's operating points were first found by a .dc sweep of the codes, which needed gmin
stepping at nearly every point; one op a code took a seventh of the time but missed a code in a
few samples, so every op now starts with gmin stepping and the transient op that ngspice tries
last integrates with gear (doc/bias.rst, Trim range). At ss, 1.08 V, -20 C 13 of 60 runs still
missed a code. In the CI run at 86aa334 the four rows passed on all 180 runs (2 to 13 s each), with
the comparator's offset rows as the only items of dsm.toml open.

Bias mirrors out of a substrate tie's reach
-------------------------------------------

The bias's NMOS row had a substrate tie under it only. xm2's two 32 um devices stand 32 um tall,
so their upper 12.4 um lay more than the 20 um of the latch-up rule LU.b from any tie, in the bias
and in the assembly. The kit's DRC deck passed them, because it judges an active shape whole and
their lower ends are near the tie; a part-by-part reading of the rule found them. The row now has
a second tie over it, joined to vss on a track of the channel above, and ``make latchup`` (in
``make check``) reads the rule part by part on every drawn cell.
