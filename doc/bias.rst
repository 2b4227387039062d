Bias
====

The bias (circuits/bias.sp) is a self-referenced beta multiplier. xp3 and xm1 carry the unit
current and set vbn, which every 2u/2u NMOS load of the modulator copies. xm2, sixteen times
xm1's W/L in each finger, runs at a much lower current density, so its source (deg) sits about
0.22 V below vbn's level, and that voltage drives the current through a triode-MOS degeneration.
The triode gates sit at von, which a diode of units as narrow as the triodes sets on top of deg,
so the triodes' overdrive (near 0.15 V) follows their own threshold over process and temperature.
The 5-bit code switches binary legs of the degeneration in and out, which moves the current by
about -38 % to +50 % around code 16 at typical. cal_sar trims the code after reset
(doc/cal_sar.rst). With the code held, the current still follows the supply and the temperature,
so the trim holds for those at which the search ran.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - code4 .. code0
     - in
     - Trim code from cal_sar through kit buffers, 10000 during reset
   * - vbn
     - out
     - Gate level of the 2u/2u NMOS unit, 2 uA a unit
   * - vbp
     - out
     - Gate level of the PMOS mirrors, used inside the bias only
   * - vocm
     - out
     - OTA output common mode, 1.4 vref after trim (0.70 V), 1 pF decoupling
   * - vsense
     - out
     - Sense tap, 1.45 % below Ibias Rsense (half a typical code step), compared with vref during calibration
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Degeneration
------------

Every triode unit is 0.15 um wide. A switched leg's units are 5 um long, the fixed strings' two
devices 7.365 and 9 um, and the diode's 7.5 um. A leg that is on runs from deg to vss through
a top and a foot switch. A leg that is off opens both switches and has both ends held on park, a
tap of the fixed degeneration, through two weak switches. Its channel stays on, so none of its
inner nodes floats, and it draws no current. The fixed degeneration is twelve strings of two devices
whose upper half is the shorter (7.365 um against 9 um, 0.45 of the string), so park sits near
0.36 of deg.
That is close to the mean channel voltage of a leg that is on, so a leg that turns on starts near
the charge it will settle to, and its slowest mode is hardly excited. With park at the plain
midpoint of two equal units (0.33 of deg) leg 0 took twice as long to settle.

.. list-table::
   :header-rows: 1

   * - Leg
     - Units
     - Conductance (leg 4 = 1)
     - Longest string
   * - fixed
     - 12 strings of 2 (7.365 and 9 um)
     - 11/3
     - 2 units
   * - 4
     - 4 strings of 4
     - 1
     - 4 units
   * - 3
     - 2 strings of 4
     - 1/2
     - 4 units
   * - 2
     - 1 string of 4
     - 1/4
     - 4 units
   * - 1
     - 1 string of 8
     - 1/8
     - 8 units
   * - 0
     - 1 string of 16
     - 1/16
     - 16 units

Legs 4 and 3 are arrays rather than single units, so that each unit's own width error (4 nm on a
0.15 um finger, about 2.7 % of its conductance) averages out over 16 and 8 units at the major
code transitions. Each leg is a subcircuit of its own (bias_leg0 to bias_leg4), which the bias and
the leg deck both instantiate. Each leg inverts its code bit with a kit inverter for the park
switches.

A string's slowest time constant grows with the square of its length, so the leg units are a
third as long as in the first bias (15 um), and the degenerated branch, the on-level diode and the
degeneration carry twice its current at the same 0.22 V drop. xp4, xm2 and xp5 are scaled by whole
fingers (two of the old 0.8 um, 32 um and 0.75 um fingers), because the kit's current density
changes with finger width. A first try at a third of the length with three times the current met
the settling by a wide margin but drew 6.9 uA at code 16. Scaled by width in place of fingers,
the same core ran 49 % high and drew 11.0 uA (doc/failures.rst).

Sense string and vocm
---------------------

xp6 feeds Rsense (250 kOhm of 25 kOhm rppd segments) alone, and Ibias Rsense is the voltage at its
top (top, which the trim bench reads). vocm has a branch of its own: xp7 gives a quarter of the
sense current into 1.4 MOhm, so vocm is 1.4 times Ibias Rsense (1.39 to 1.40 at the three corners),
decoupled by 1 pF (1.4 us). The CMFB of both OTAs draws on vocm for several cycles after every code
change, and on a shared string that charge was missing from Rsense when the bit was decided.

Start-up
--------

A beta multiplier also rests with no current at all, so a start-up circuit pulls vbp down and
feeds xm1 (xinj) while kick is high. kick is the inverse of lit, the drain of xdp, a PMOS half of
xp6 on vbp, against xpd, a long NMOS that sinks some 50 nA at typical and more in the cold and at
1.32 V, since its gate is on vdd. lit rises once the mirror carries a small part of its running
current, and then kick falls and xinj is off at every code: every step of the code table is at
least 1.2 % in every sample of the trim range sweep below. The
detector reads a copy of the mirror current rather than vocm, because in the whole modulator the
CMFB refresh capacitors pump vocm up from the cold OTA outputs, and a detector on vocm held the
injector off for 4 us (doc/failures.rst). The trim bench prints the start-up time of the sense tap
in the whole modulator as well (start_us, row trim_start).

Trim range
----------

The trimmed current must lie within 6 % of vref / Rsense at every corner, over mismatch, and every
corner takes in each crossing of the supply and temperature ranges. Before trim the current lies
lowest against vref / Rsense with fast transistors and the bcs passives at 1.08 V, where Rsense is
about 10.5 % low and so raises the target, and highest with slow transistors and the wcs passives
at 1.32 V and -20 C. With the code held the current follows the supply: at each process it is
higher at 1.32 V than at 1.08 V by 9 to 11 % of the mean (table below).

The bias_range bench (benches/bias_range.sp, measure/bias_range.py) drives the bias through kit
sg13g2_buf_1 buffers, finds the operating point at each of the 32 codes, and reads
Ibias Rsense / vref - 1 as the voltage at the top of Rsense against vref = 0.5 V. It then runs
cal_sar's search (as rtl/cal_sar.sv makes it) on the table of vsense with the comparator's offset
at +5 mV and at -5 mV, beyond the offset row's 4.5 mV, and prints the worse trimmed error
(trim_err_pct), the error at code 0 and at code 31, and the largest and smallest steps. Four rows
of signoff/dsm.toml run it over 60 mismatch samples on the drawn bias: every sample's trimmed error
within 6 % and code 31 within 6 % at the mean less 3 sigma, with fast transistors and the bcs
passives at 1.08 V, -20 and 85 C; every sample's trimmed error and code 0 at the mean plus 3
sigma, with slow transistors and the wcs passives at 1.32 V and -20 C. A run whose operating point
fails at any code voids the row.

Every crossing, 60 samples each, drawn bias as dsm.toml simulates it (``signoff sim
signoff/dsm.toml bias_range --corner typical,slow,fast --at vdd=1.08,1.32 --at temp=-20,85
--samples 60``, run once outside CI at commit 1b3e2e0, 8.4 minutes on 8 threads):

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - Runs
     - Code 16, mean and sigma
     - Code 31, mean - 3 sigma
     - Code 0, mean + 3 sigma
     - Worst trimmed error
     - Steps
   * - ff, 1.08 V, -20 C
     - 60
     - -19.5 %, 4.6 %
     - +2.6 %
     - -42.6 %
     - 2.50 %
     - 1.64 to 4.42 %
   * - ff, 1.08 V, 85 C
     - 60
     - -20.2 %, 3.7 %
     - +4.4 %
     - -44.1 %
     - 2.52 %
     - 1.82 to 4.19 %
   * - ff, 1.32 V, -20 C
     - 60
     - -12.1 %, 5.0 %
     - +13.0 %
     - -37.9 %
     - 2.48 %
     - 1.73 to 4.51 %
   * - ff, 1.32 V, 85 C
     - 60
     - -13.3 %, 4.0 %
     - +14.3 %
     - -39.8 %
     - 2.60 %
     - 1.91 to 4.29 %
   * - tt, 1.08 V, -20 C
     - 59
     - -0.6 %, 5.8 %
     - +23.7 %
     - -26.9 %
     - 2.53 %
     - 1.42 to 4.35 %
   * - tt, 1.08 V, 85 C
     - 60
     - -5.0 %, 4.6 %
     - +22.0 %
     - -32.0 %
     - 2.59 %
     - 1.68 to 4.12 %
   * - tt, 1.32 V, -20 C
     - 59
     - +8.9 %, 6.3 %
     - +36.7 %
     - -20.7 %
     - 2.53 %
     - 1.52 to 4.44 %
   * - tt, 1.32 V, 85 C
     - 60
     - +3.9 %, 5.0 %
     - +34.4 %
     - -26.2 %
     - 2.52 %
     - 1.77 to 4.21 %
   * - ss, 1.08 V, -20 C
     - 46
     - +13.9 %, 7.7 %
     - +37.2 %
     - -12.4 %
     - 2.42 %
     - 1.25 to 4.21 %
   * - ss, 1.08 V, 85 C
     - 60
     - +7.1 %, 5.7 %
     - +34.5 %
     - -21.0 %
     - 2.51 %
     - 1.52 to 4.09 %
   * - ss, 1.32 V, -20 C
     - 60
     - +25.7 %, 8.0 %
     - +53.1 %
     - -5.3 %
     - 2.49 %
     - 1.35 to 4.44 %
   * - ss, 1.32 V, 85 C
     - 60
     - +18.0 %, 6.3 %
     - +48.7 %
     - -13.8 %
     - 2.65 %
     - 1.61 to 4.19 %

At ss, 1.08 V, -20 C (the slow corner itself) 14 of the 60 runs, and at tt, -20 C one at each supply,
stopped because the operating point at one code (a different code in each) did not converge, even
after gmin stepping, source stepping and a transient op; those samples are left out of their rows
above. The trim bench runs the slow corner over 12 samples in the whole modulator by transient,
where the question does not arise. The three crossings that the rows hold all went through.
signoff notes that some operating points of the bench converged only through ngspice's transient
fallback. The bias has a second DC solution: a .dc sweep of the codes, tried as a faster bench on
ss, 1.08 V, -20 C, sample 13, found one 15 % below the op's at every code. A cold-start transient
of that sample at code 0 settled to the op's value (0.40656 V at top against 0.40657 V), and one
started from the sweep's node levels went there within 1 us, so the sweep's solution is not a
state the bias rests in, and the bench keeps one op a code.

The mismatch here is wider than on the schematic. The reduced netlist merges the diode's 48
fingers, and the 12 of each fixed half, into one device each with m, and the kit draws one width
error (4 nm) a device, so merged fingers share one draw of 2.7 % of a 0.15 um finger. At ss,
1.32 V, -20 C, on this bias with its sense tap still 0.95 % below top, the sigma at code 16 was
7.6 % over 60 samples on the reduced netlist, 5.5 % over the 15 samples that finished on Magic's
netlist (a draw a finger), and 3.9 % over 58 on the schematic (one draw on a multi-finger device's
whole width). The rows run on the reduced netlist, the widest of the three.

Known answer
~~~~~~~~~~~~

tests/cases/bias_range/known_bias.sp stands in for the bias with top = 0.403 V + 10 mV a code and
vsense 5 mV below it. By hand, code 0 reads -19.4 %, code 16 +12.6 % and code 31 +42.6 %; with
+5 mV of offset the comparator calls vsense low up to code 9 (-1.4 %), with -5 mV up to code 10
(+0.6 %), so trim_err_pct is 1.4 at code 9. The deck with the stand-in in place of the bias, run
once outside CI in ngspice with the kit's tt models and standard cells, printed exactly those
figures. tests/test_bias_range.py holds the same search to a brute-force scan of rising tables
and to this worked case.

Layout
------

The bias is drawn (layout/bias.py, doc/layout.rst). All 124 triode units, the diode's and the fixed
degeneration's included, stand in one array with their dummies, and Rsense is interleaved with the
vocm string. Every bench of signoff/dsm.toml simulates the extracted netlist, except that bias_leg
takes the legs alone from the schematic, since the drawn bias is flat. The extraction adds 1183 fF
of wiring, 250 fF of it on von, which makes the start-up slower than on the schematic (doc/layout.rst).

Settling
--------

Two benches hold the settling, each with a row of our own in signoff/dsm.toml.

bias_leg runs each leg alone, with deg, von and park held by ideal sources at the levels of a
reference bias at code 16 in the same deck, and its code driven through a kit buffer. It prints
the time from each code edge to the last exit of the leg's current from 1 % of its step, on and
off, and the worst of them as leg_us (row bias_leg_settling, at most 0.5 us). A leg turns off in
about a nanosecond, because its top switch opens.

bias_step runs the bias alone with the code buffers of the modulator (kit sg13g2_buf_1) and its
loads: ota1's five tail units and CMFB reference, ota2's tail and half-unit reference and the
comparator's tail on vbn; each OTA's two CMFB refresh capacitors on vocm, switched by p1 and p2
onto an output capacitor the size of the sense capacitors, so that the output follows vocm by a
third of the difference each cycle as the CMFB moves it; and the comparator's mux and preamplifier
pair on vsense, with the estimated wire loads of the modulator. p1, p2 and the strobe come from
3.2 MHz bench pulses through kit inverters. From code 16 after a cold start the code steps through
24, 20, 22 and 21 (+8, -4, +2, -1), back to 16, then 8, 12, 10 and 11 (-8, +4, -2, +1), 1 ns after
a fall of clk as cal_sar changes it. Each code is held 17 cycles. measure/bias_step.py reads vsense
1 ns before each strobe. The step's LSB is its settled change over its size, both settled values
must have moved less than 0.02 LSB over the last eight cycles of their hold, and what is left at
the eighth strobe after the change (7.5 cycles) is printed in LSB, positive while the step is
still incomplete. left_lsb is the largest (row bias_step_settling, at most 0.25 LSB). The return
to code 16 is the bench's own and is not judged.

Known answer
~~~~~~~~~~~~

With ``--at check=1 --at hold=48`` the code stays at 16 and an ideal current of first order
(tau_check = 1.5 us) steps into vsense by 40 nA for each LSB of the same sequence. By hand, the
deciding reading comes 7.5 cycles plus 3.0 ns after the code edge (the strobe 5.5 ns after the clk
rise, the edge 1.5 ns after the fall, the reading 1 ns early), t = 2.3468 us, so a step of n LSB
leaves n exp(-t / 1.5 us) = 0.2092 n. vsense has a pole of its own, 247.5 kOhm of Rsense below it
with the comparator's input. With that pole at tau_v the share is
(1.5 exp(-t / 1.5) - tau_v exp(-t / tau_v)) / (1.5 - tau_v), with times in us, which is 0.2092 for
tau_v = 0, 0.2164 for 50 ns and 0.2241 for 100 ns.

The run (typical, schematic, commit 84a2884, run once outside CI) printed 1.732 and 1.735 for the
8 LSB steps, 0.8677 and 0.8677 for 4 LSB, 0.4333 and 0.4338 for 2 LSB and 0.2168 and 0.2169 for
1 LSB, so 0.2166 to 0.2169 n, with the right sign on steps up and down. That matches tau_v = 52 ns
(0.21 pF of comparator input and wiring on 247.5 kOhm). Reading one cycle early would give
0.258 n, and a wrong LSB a factor of 2.

Results
-------

From the CI run at 1b3e2e0 (``.ci/run`` on a clean clone, the drawn bias as extracted), apart from
the supply current, which is from ``make bias-table`` at the same commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Bench
   * - Slowest leg alone to 1 % (leg 0, on)
     - 0.5 us
     - 0.132 us
     - 0.123 us
     - 0.262 us
     - bias_leg
   * - Largest part of a search step left at its decision
     - 0.25 LSB
     - 0.014 LSB
     - 0.022 LSB
     - 0.023 LSB
     - bias_step
   * - Supply current of the bias at code 16
     - 7 uA (typical)
     - 6.76 uA
     - 6.69 uA
     - 6.39 uA
     - bias_table
   * - Start-up, both ramps, -20 and 85 C
     - 5 us
     - 2.40 us
     - 3.28 us
     - 2.06 us
     - startup
   * - Start-up of the sense tap in the whole modulator, 12 mismatch samples
     - 5 us
     - 2.01 us
     - 2.63 us
     - 1.33 us
     - trim
   * - Bias error after trim, 12 mismatch samples
     - 6 %
     - 1.69 %
     - 1.46 %
     - 1.70 %
     - trim

The start-up times are the worst over both ramps and temperatures, and all of them come on the
1 us ramp. Over the twelve mismatch samples at typical the bias's supply current at code 16 lies
between 6.23 and 7.30 uA (bias_table, make bias-table at 1b3e2e0). The block benches of the bias
(bias_leg, bias_step, startup) were not rerun at the fourteen crossings after the trim range was
widened; the crossings of doc/crossings.rst hold the bias before it. The trim range bench ran at
every crossing of process, supply and temperature (Trim range, above).

In that CI run each bias_step run took 76 to 88 s on one thread, bias_leg 20 to 21 s and a
bias_range run 2 to 16 s; a bias_table run took 22 s alone (make bias-table at 1b3e2e0).

Planted fault
-------------

tests/faults/triode_gates_at_vdd.patch ties the gates of the fixed degeneration and of every leg
to vdd in place of von, so the current follows the supply. In the CI run at 1b3e2e0 the patched
copy missed bias_startup on the 100 us ramp at every corner: 6.67 and 6.77 us at typical,
7.95 and 7.79 us at slow and 5.52 and 5.66 us at fast (-20 and 85 C), against 5 us. On the 1 us ramp
it started within 0.28 to 0.63 us.
