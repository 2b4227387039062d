Design review
=============

The plan was reviewed before any circuit was designed, from the requirement and the plan alone.
Concrete cases were worked through it by reading and arithmetic, and only faults that could be
shown were kept. A second reading of the plan and the specification added cases A1 and A2, again
without simulation. Each finding below was fixed in the plan or the design, and the last column
names the bench, row or test that covers it now. The figures in the failing cases of R1 to R6, A1
and A2 come from that arithmetic, not from a simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Hot and fast, a -6 dBFS swing pulls the low output of an OTA whose output sits at the
       input's 0.5 V common mode to about 80 mV of Vds, so the pair leaves saturation, the gain
       falls to about 20 dB and SNDR to 55 to 62 dB.
     - loses sndr_peak
     - The OTA outputs sit at vocm = 0.65 V, an rppd tap above Rsense, while the inputs stay at
       0.5 V. Headroom is checked at both extremes.
     - int1_loop and int2_loop at 85 C on every corner; the headroom bench (pair Vds and load Vsd
       margins at the swing peaks) at typical, slow and fast.
   * - R2
     - A circuit frozen in p2 has nodes that only capacitors reach, so .op is singular or parks
       the pair off, and a gain read through the broken loop is beta A, 2.1 dB below A.
     - six rows measured wrongly
     - 1 TOhm ties to the levels of a clocked transient, figures read well above that pole, and
       dc_gain_db is the OTA's own A.
     - int1_loop, int2_loop and noise print cm_err_mv, held to 20 mV by rows of signoff/dsm.toml.
   * - R3
     - Triode gates at vdd make the bias follow the supply (1.3 to 1.5 %/%), so on a 100 us ramp
       the current reaches its band 6 to 7 us after the supply's 90 % point.
     - loses bias_startup
     - Triode gates from a supply-independent on-level; start-up time defined as the last exit
       from the 5 % band after the supply's 90 % point, 0 when it never leaves.
     - startup bench over both ramps and both temperatures at every corner; tests of
       measure/startup.py with a current settled at the 90 % point and one that re-enters late.
   * - R4
     - The search truncates, so its error lies in (-1 step, 0], and the budget added up to exactly
       6 %; a slow bias could flip bit 3 and give 9.5 %.
     - loses bias_trim
     - The comparator reads a centring tap at (1 - step / 2) of Rsense; step at most 2.5 %;
       comparator offset sigma at most 1.5 mV; bias tau at most 0.6 us; up to 12 cycles a bit.
     - trim bench, 12 mismatch samples at every corner, printing the untrimmed and final errors.
       The redesigned bias leaves at most 0.021 LSB of a search step at its decision (bias_step,
       R14), and the trim rows are met (2.29 % worst, CI run at acdab8a); the logic bench checks
       the search with a first-order bias of 0.6 and 1.2 us.
   * - R5
     - A bootstrapped gate at vin + vdd reaches 1.82 V against the substrate at 1.32 V and full
       scale, above the kit's 1.6 V.
     - reliability
     - The boost is limited and the gate pull-down is cascoded.
     - bootsw_sfdr prints soa_v, the worst terminal-pair voltage of every bootsw device, held to
       1.6 V by a row of signoff/dsm.toml at every corner.
   * - R6
     - 72 runs per CI pass, nine of them whole-modulator transients, about 220 CPU minutes.
     - CI time
     - top takes at most 6 minutes on one thread; a 1 us supply ramp and an early reset release.
     - A 10 us slice of top at the slow corner (81 s) and every bench's run time are recorded in
       the README. top takes about 12 minutes, so the 6-minute budget is missed and listed in
       signoff/pending.
   * - A1
     - In calibration the reset switches tie both OTA outputs to vocm, an unbuffered tap of the
       325 kOhm sense string. A 2 % difference between load and tail currents then flows into the
       string and moves the trimmed current by about 8 %, and the trim bench, without the
       integrators, would not see it.
     - loses bias_trim
     - In reset each OTA's outputs are shorted together and the CMFB sets their level. Nothing
       connects an OTA output to vocm. The trim bench holds sc1 and sc2 with their reset switches.
     - trim bench.
   * - A2
     - At the slow corner, u = +0.5 and v = -1, each side of the first OTA must move 0.19 pC, which
       a 6 uA tail takes about 60 ns to slew. The settling error then depends on the step, so it is
       a distortion that a model with one time constant would not show.
     - may lose sndr_peak
     - The first OTA's tail is sized from its settling error against step size. The model takes
       that curve, linear between its 0.25, 0.5 and 0.75 V steps, and its SNDR tone (6.2 kHz) lies
       below 8 kHz so that the third harmonic falls in band.
     - ota1_settle bench; the model bench's sndr_peak row (68.1 dB worst); the planted fault
       ota1_tail_one_unit (one tail unit instead of five gives 16.5 dB in the model).

Changes found in simulation
---------------------------

The first whole-modulator runs changed the plan in three places. Each change was worked through
in the same way, with its failing case, before it was made. Their figures are from schematic
simulations in ngspice, by the bench in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The SC CMFB of both OTAs referred the load gates to the bias's vbp. Until the outputs
       settle, the refresh capacitors pump charge into that diode node every cycle, so the bias
       took about 10 us to come up in the whole modulator and the search ran on a moving current.
     - loses bias_trim
     - Each CMFB has its own diode reference fed by a vbn copy. Nothing outside the bias loads
       vbp.
     - trim bench (the whole modulator, 12 mismatch samples a corner); top.
   * - S2
     - At fast and 85 C the upper device of ota1's self-cascode input pair had -33 mV of
       Vds - Vdsat at the -6 dBFS swing peaks with vocm at 0.65 V.
     - may lose sndr_peak
     - vocm is 0.70 V. The pair keeps +13 mV at fast and the loads +56 mV at slow.
     - headroom bench at typical, slow and fast, rows of signoff/dsm.toml.
   * - S3
     - Case A2 at the plan's 6 uA tail.
     - may lose sndr_peak
     - ota1's tail is five vbn units (about 9 uA at typical), and its settling error is
       measured against step size up to 0.75 V.
     - ota1_settle bench at every corner (stretch rows).

After the first complete circuit
--------------------------------

A review of the first complete circuit, with every transistor row run at the three corners, found
four more faults. Each was shown on the decks of that circuit before it was fixed. The figures in
the failing cases are from those decks in ngspice at the commit that the review read.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The noise bench took the first integrator's state as the output plus the summing node,
       where the charge on Ci1 is the output minus the summing node. A source at ota1's input read
       2.25 at the bench's state instead of 0.26, so every OTA source counted 8.7 times too high
       and the record above the band never converged. The noise row read 345 to 692 uV against
       60 uV, and the circuit was blamed.
     - the noise row was no measurement
     - The estimate takes the differential voltage across Cs1, which refers to the input with
       unity gain: in band directly and 1/OSR of its integral above the band. The deck checks
       its own orientation on every run: a known source in series with Cs1 must arrive with gain
       -1 within 2 %, or the run fails.
     - noise row at typical, slow and fast (noise bench, extracted int1); the deck's sig_gain
       check; tests test_gain_off_its_hand_value_fails and
       test_noise_with_a_wrong_orientation_fails.
   * - R8
     - The frozen integrator integrated the currents into its summing nodes (the gate currents of
       the pair and of the CMFB's switches) as 1/f^2 noise, and at ff and 85 C the nodes' leakage
       conductance gave the OTA noise a 1/f^2 rise that the running loop does not have.
     - the noise row was no measurement
     - Currents into the summing nodes come from a second record with those nodes held through
       1 kOhm and count as a charge per cycle, i_n / (fs Cs1). A record whose last decade adds
       5 % or more fails.
     - tests test_current_source_of_known_density, test_white_source_of_known_bandwidth,
       test_flicker_source_in_band and test_record_that_has_not_converged_fails; the deck's
       sense check (a known current into the held node must read -1 kOhm).
   * - R9
     - CI took about 3 CPU-hours, 2.3 of them in the 36 trim samples, so about 95 minutes on a
       2-core machine before the drawn block and the model were added; CI must end within
       120 minutes.
     - blocks every landing
     - The trim deck releases reset at 5.5 us, once the bias has settled, and ends 47 cycles after
       release; its measurement reads the bias over whole clock periods and reports how far it
       still drifts. The README records every run's time and the sum. The per-part lines were
       later replaced by a budget on wall time (R24), which CI met at fc7ffb7 (44.3 minutes of
       sign-off on eight cores).
     - the README's run-time table, printed by make check (measure/runtimes.py, tests in
       tests/test_runtimes.py); the trim_settled_before row.
   * - R10
     - The locked row int1_gain needs int1_loop to hold the drawn int1 whole, but in its extracted
       netlist ota1's output, Ci1's plate and y1 are one net, and a deck can probe inner nets but
       not break them, so neither gain nor phase margin could be measured.
     - blocks the extracted gain and phase-margin rows
     - int1 brings out ota1's outputs (amp_outp, amp_outn) apart from Ci1's output plates
       (outp, outn), and the summing nodes, Cs1's plates and ota1's CMFB control node as pins.
       dsm joins the outputs, and int1_loop breaks the loop between them with its probe.
     - int1_gain in signoff/int1.toml on the drawn int1; ota1_gain and int1_phase_margin in
       signoff/dsm.toml on the extracted netlist.

After the signed-off circuit
----------------------------

The signed-off circuit (main at 90360e4) was measured again outside its three corners: a CI rerun
in a fresh clone on a slower machine, the top deck at the crossings, and a deck of one bias leg.
Its plan was then read once more with the bias netlist and cal_sar, by arithmetic and a numpy sweep
of the search's decisions. R11 to R13 and R18 come from those runs, R14 to R17 from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Each switched leg of the bias was a distributed RC line of 0.15 by 15 um units. Leg 0 alone
       reached 99 % of its current 2.0 to 2.5 us after its switch closed, a one-LSB trial still
       had 17 to 56 % of its step to go when its bit was decided, and an off leg floated on a few
       femtofarads, which is where trim samples stopped with a timestep too small.
     - the search decided on a moving current (3.82 % after trim)
     - Units of 7.5 um with twice the current in the degenerated branch for the same drop. An off
       leg has both ends parked on a tap of the fixed degeneration with its channel on, so no
       node floats. Legs 4 and 3 are arrays of 16 and 8 units for matching.
     - bias_leg (row bias_leg_settling, 0.5 us) and bias_step (row bias_step_settling,
       0.25 LSB) at every corner and crossing; the trim rows over mismatch.
   * - R12
     - The top deck stopped with a timestep too small at 7 of the 14 crossings, each within a few
       nanoseconds of a clock edge. Six were numerical: ngspice restarts the kit's OSDI
       transistor models on a retried step from the failed try's last iterate, which had run
       off to NaN. The seventh was a floating bias leg.
     - the range of the specification was not shown at transistor level
     - The bias has no floating node. top, trim and the model's transistor run share one
       simulator set (gear integration, reltol = 1e-4, 1 fF on every node, trtol 1), chosen on
       all 14 crossings, the three corners and runs over mismatch together (R29).
     - doc/crossings.rst, with all 14 top and trim runs meeting every row (commit d477871);
       top at the three corners in CI.
   * - R13
     - CI summed 3.11 to 3.13 CPU-hours against 3.2, with trim 100 of the 188 minutes, so the
       drawing of more blocks had no room.
     - no landing from a 2-core machine with more blocks drawn
     - Each trim sample and top were to come down once no leg floats. The sets that were faster
       stopped at a clock edge (R12, R29). The budget is now held on wall time (R24): CI took
       57.3 minutes of sign-off at acdab8a and 63.1 at 0403f02 against about 55, which is listed.
       With every block drawn and extracted each whole-modulator run grew 1.3 to 1.7 times (the
       drawn dummies and one transistor a finger), and the CI run at 7858522 ran past 120
       minutes. The benches now simulate the extracted netlists with parallel fingers merged and
       shorted dummies dropped, the model bench reads top's record instead of running the same
       deck again, and the long decks use ngspice's KLU solver: CI took 45.4 minutes at fc7ffb7,
       44.3 of them sign-off (README, Run times).
     - the README's run-time table and CI's wall time.
   * - R14
     - A settling rule relative to the step passes a bias that fails the trim: a bias leaving a
       quarter of every step clears bit 3 on a target of 9.4 LSB and ends 2.4 LSB low.
     - loses bias_trim
     - At most 0.25 LSB of any step of the search left at the strobe that decides it, 7.5 cycles
       after the code changes.
     - bias_step, with its known-answer run (doc/bias.rst).
   * - R15
     - A range of -35 to +35 % and a step of 2.5 % cannot both hold, since the current goes about
       as the 2.1st power of the conductance over the code.
     - the trim budget's quantisation line
     - Range -27 to +33 % and a step of at most 2.3 % at the worst code; R30 widened it to about
       -38 to +50 % in steps of 2.6 to 3.3 % at typical.
     - the code table at every corner and over 12 mismatch samples at each (make bias-table,
       doc/cal_sar.rst); the trim rows over mismatch.
   * - R16
     - The CPU budget used typical run times, so with every part at its longest run the first
       table gave about 122 minutes on two cores.
     - CI's 120 minutes
     - The plan budgets each part at its longest measured run, and the search stays at 8 cycles
       a bit.
     - the README's run-time table.
   * - R17
     - vsense has about 72 kOhm of source impedance and is read 3 ns after the p2 edge, so drawn
       wiring can move the trim by several per cent, and top printed no trim figure.
     - bias_trim on the drawn modulator
     - top prints the trimmed bias error as well; the drawing keeps vsense, the summing nodes and
       Cs1's plates between vss shields. In the assembly vsense runs between vss tracks and vss
       verticals, and its extracted coupling to every clock line is under 0.1 fF
       (doc/layout.rst, The modulator).
     - top_trim in signoff/dsm.toml at every corner (6 %); top_trim_drawn and density_drawn in
       signoff/modulator.toml on the flat extraction of the whole drawing, at typical.
   * - R18
     - A CI rerun on a slower machine ran every thread about 2.2 times slower, and 11 of the 36
       trim samples passed their 6-minute time-out, so CI failed.
     - blocks a landing from a slower machine
     - Every bench's time-out is at least three times the longest run that a CI run recorded for
       it (top 100 minutes, the model bench 110, trim 25, against 31, 24 and 5.8 minutes).
     - signoff/dsm.toml's minutes; the README's run-time table.

The decimation filter
---------------------

The plan's review of an on-chip decimation filter (R19 to R23: the droop correction, the output
rate, the SNDR comparison's fill and window, the integrators' width, and the filter's power) is
not covered by any test or run here: the filter is not built, since the specification names it
only as a later addition and its issue was deferred.

The trim deck and the run times
-------------------------------

A plan to cut the trim deck down to the trim path alone (the bias, the comparator, clkgen, the
buffers and cal_sar, with the OTAs replaced by their loads) was read against the specification,
the plan, the circuits and the decks, again by reading and arithmetic. The change was withdrawn,
and the trim keeps the whole modulator. R29 came later, from runs of the whole modulator over
mismatch after the bias redesign.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - make check ran the configurations one after another, so a long configuration that comes
       second (the drawn modulator's, later) would add its whole chain to CI's wall time.
     - CI's 120 minutes on a slower machine
     - make check starts every configuration at once. dsm.toml, the longest chain, starts first
       and takes every core that the others leave, one each. The budget is held on wall time.
     - the wall time that make check prints under the run-time table (measure/runtimes.py,
       tests/test_runtimes.py), recorded in the README.
   * - R25
     - A trim deck that ends when cal falls has no held code to read: cal_sar sets bit 0 and
       clears cal on the same edge, so a reading taken before the fall sees the trial code, one
       LSB off in about half the samples.
     - loses bias_trim
     - The trim deck runs four cycles after cal falls and reads the bias over whole clock periods
       there.
     - trim bench (47 cycles after release) and its measurement's tests.
   * - R26
     - The DAC's charge on vref reaches the trim decision: Cs1's bottom plates step onto vref as
       the strobe rises, some 20 mV on vref for a few ns through the bench's 1 kOhm, which a deck
       without sc1, sc2 and the input switches would not see.
     - bias_trim over mismatch
     - The trim keeps every load of vref, vsense, vocm, vbn and the clock lines, that is the
       whole modulator.
     - trim bench, the whole modulator over 12 mismatch samples at every corner.
   * - R27
     - A model of the CMFB's load on vocm that charges a grounded capacitor pulls vocm from
       below, while the cold OTA outputs pump it up, the case in which the start-up detector once
       held the injector off for 4 us.
     - trim_start, the cold start over mismatch
     - The whole-modulator trim keeps the real CMFB loads and the trim_start row.
     - trim_start in signoff/dsm.toml, 12 samples at every corner.
   * - R28
     - The kit draws mismatch in the netlist's order under one seed, so sample k of two decks
       whose devices come in another order are different draws.
     - any comparison of two decks over mismatch
     - No figure here compares two decks sample by sample. The code table's samples (bias_table,
       the bias alone) are read as a spread of steps and never matched to the trim's samples.
     - doc/cal_sar.rst, which states how the table's samples are used.
   * - R29
     - A whole-modulator run over mismatch still stopped with a timestep too small about 9 ns
       after a clock rise, with the earlier set (gear, reltol = 5e-4, 1 fF on every node), while
       30 other runs of top's length went through. The kit model's NaN on a retried step can
       come back on any run.
     - CI lands or fails by chance
     - top, trim and the model's transistor run take one set, gear with reltol = 1e-4, 1 fF on
       every node, trtol 1 and a 3 ns cap, chosen on the 14 crossings, the three corners and six
       runs of top over mismatch together. Its longest runs in CI are 1.2 to 1.3 times those of the earlier set.
     - doc/crossings.rst (top and trim at every crossing, top over mismatch); top, trim and the
       model bench in every CI run.

After the drawing
-----------------

Three faults were found after every block was drawn: one by runs over mismatch at the crossings,
one by reading the documents against the project's own records, and one by reading the latch-up
rule part by part on the drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - Trim range -28 to +33 % against an untrimmed spread to -32 %: ff, bcs, 1.08 V sample ended at code 31, -7.2 %.
     - bias_trim
     - Wider range, larger start-up detector, tap at half a step.
     - bias_range rows, signoff/dsm.toml.
   * - R31
     - Documents gave the blocks' 32.7 uW as the IP's power and said the trimmed current ignores the supply.
     - datasheet
     - The whole drawing's power; trim holds where the search ran.
     - README, datasheet, doc/cal_sar.rst.
   * - R32
     - The upper 12.4 um of the bias's two 32 um NMOS mirrors lay more than 20 um from any substrate tie (LU.b, in the bias and the assembly); the kit's deck judges whole shapes and passed them.
     - latch-up
     - A substrate tie over the NMOS row as well as under it.
     - make latchup (layout/latchup.py, part by part, every drawn cell), tests/test_latchup.py.
