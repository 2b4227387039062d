Bias
====

The bias (circuits/bias.sp) is a self-referenced beta multiplier. xp3 and xm1 carry the unit
current and set vbn, which every 2u/2u NMOS load of the modulator copies. xm2, sixteen times
xm1's W/L in each finger, runs at a much lower current density, so its source (deg) sits about
0.22 V below vbn's level, and that voltage drives the current through a triode-MOS degeneration.
The triode gates sit at von, which a diode built from the triode unit sets on top of deg, so the
triodes' overdrive (near 0.15 V) follows their own threshold over process and temperature and the
supply drops out. The 5-bit code switches binary legs of the degeneration in and out, which moves
the current by about -28 % to +33 % around code 16. cal_sar trims the code after reset
(doc/cal_sar.rst).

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
     - Sense tap, half a code step below Ibias Rsense, compared with vref during calibration
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Degeneration
------------

Every triode unit is 0.15 um wide and 7.5 um long. A leg that is on runs from deg to vss through
a top and a foot switch. A leg that is off opens both switches and has both ends held on park, a
tap of the fixed degeneration, through two weak switches. Its channel stays on, so none of its
inner nodes floats, and it draws no current. The fixed degeneration is twelve strings of two units
whose upper half is the shorter (6.75 um against 8.25 um), so park sits at 0.36 to 0.37 of deg.
That is close to the mean channel voltage of a leg that is on, so a leg that turns on starts near
the charge it will settle to, and its slowest mode is hardly excited. With park at the plain
midpoint of two equal units (0.33 of deg) leg 0 took twice as long to settle.

.. list-table::
   :header-rows: 1

   * - Leg
     - Units
     - Conductance (units)
     - Longest string
   * - fixed
     - 12 strings of 2
     - 6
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

A string's slowest time constant grows with the square of its length, so the units are half as
long as in the first bias (15 um), and the degenerated branch, the on-level diode and the
degeneration carry twice the current at the same 0.22 V drop. xp4, xm2 and xp5 are scaled by whole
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
feeds xm1 (xinj) while kick is high. kick is the inverse of lit, the drain of xdp, a PMOS an eighth
of xp6 on vbp, against xpd, a long NMOS that sinks some 50 nA. lit rises once the mirror carries
about a fifth of its running current, and then kick falls and xinj is off at every code. The
detector reads a copy of the mirror current rather than vocm, because in the whole modulator the
CMFB refresh capacitors pump vocm up from the cold OTA outputs, and a detector on vocm held the
injector off for 4 us (doc/failures.rst). The trim bench prints the start-up time of the sense tap
in the whole modulator as well (start_us, row trim_start).

Layout
------

The bias is drawn (layout/bias.py, doc/layout.rst). All 124 triode units, the diode's and the fixed
degeneration's included, stand in one array with their dummies, and Rsense is interleaved with the
vocm string. Every bench of signoff/dsm.toml simulates the extracted netlist, except that bias_leg
takes the legs alone from the schematic, since the drawn bias is flat. The extraction adds 1183 fF
of wiring, 271 fF of it on von, which makes the start-up about 0.5 us slower than on the schematic
(1.93 against 1.39 us at typical).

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

From the CI run at acdab8a (schematic, ``.ci/run`` on a clean clone), apart from the supply
current, which is from the bias_table bench at afd0b1d (the bias has not changed since):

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
     - 0.315 us
     - 0.306 us
     - 0.356 us
     - bias_leg
   * - Largest part of a search step left at its decision
     - 0.25 LSB
     - 0.014 LSB
     - 0.010 LSB
     - 0.021 LSB
     - bias_step
   * - Supply current of the bias at code 16
     - 7 uA (typical)
     - 6.55 uA
     - 6.54 uA
     - 6.14 uA
     - bias_table
   * - Start-up, both ramps, -20 and 85 C
     - 5 us
     - 1.39 us
     - 1.80 us
     - 1.07 us
     - startup
   * - Start-up of the sense tap in the whole modulator, 12 mismatch samples
     - 5 us
     - 1.36 us
     - 1.42 us
     - 1.17 us
     - trim
   * - Bias error after trim, 12 mismatch samples
     - 6 %
     - 1.78 %
     - 1.35 %
     - 2.29 %
     - trim

The start-up times are the worst over both ramps and temperatures, and all of them come on the
1 us ramp. On the 100 us ramp the current is within its band at the supply's 90 % point at
typical and fast, and 0.39 us (-20 C) and 0.08 us (85 C) after it at slow. Over the twelve mismatch samples at typical the bias's supply
current at code 16 lies between 6.26 and 6.70 uA (bias_table, afd0b1d). The worst trimmed error,
2.29 %, is within the 3.05 % of the trim budget. At the fourteen crossings (doc/crossings.rst,
commit d477871) the leg settled within 0.38 us, the steps left at most 0.027 LSB and the start-up
took 1.79 us at most.

Each bias_step run takes about 65 s on one thread, bias_leg about 16 s and bias_table about 13 s.

Planted fault
-------------

tests/faults/triode_gates_at_vdd.patch ties the gates of the fixed degeneration and of every leg
to vdd in place of von, so the current follows the supply. On a patched copy of commit 45fa150 the
startup bench missed bias_startup on the 100 us ramp at every corner: 6.66 and 6.77 us at typical,
7.95 and 7.79 us at slow and 5.49 and 5.61 us at fast (-20 and 85 C), against 5 us. On the 1 us ramp
it started within 0.41 to 0.64 us.
