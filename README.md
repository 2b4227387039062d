# atacama-loop

atacama-loop is a second-order, single-bit, switched-capacitor delta-sigma modulator for the
readout of a wireless sensor node, on IHP SG13G2. It digitises a 25 kHz band with a 3.2 MHz clock
(OSR 64) from a 1.08 to 1.32 V supply, with a 0.5 V reference and 1 V peak-to-peak differential
full scale. Both integrators are built on single-stage NMOS differential pairs with long, wide
sg13_lv PMOS loads and switched-capacitor common-mode feedback, which give about 40 dB with no
second stage. After reset a small SystemVerilog state machine trims the bias current with a
successive-approximation search, using the modulator's own comparator to compare the voltage on an
rppd sense resistor with the reference.

```
 vinp ─[bootsw]─┐                          ┌────────── q (bitstream)
 vinn ─[bootsw]─┤                          │
                ├─ sc1 ─ ota1 ─ sc2 ─ ota2 ─ cmp ─┬─ q ──► cal_sar (SV) ──► code[4:0], cal
   vref, vss ──►┘  DAC ◄─────────────── DAC ◄──────┘            │
                                                                 ▼
 clk ──► clkgen ──► p1 p1d p2 p2d, strobe, DAC gates     bias ──► vbn, vocm, vsense
```

## Results

Every analog block is drawn (doc/layout.rst), and every figure below comes from the extracted
netlists (capacitance only): in dsm.toml and modulator.toml Magic's netlists with parallel fingers
merged and shorted dummies dropped (layout/reduce.py). The figures are from one run of `.ci/run` on
a clean clone with an empty HOME at commit 1b3e2e0, in ngspice and, for the model, Icarus Verilog.
In that run modulator.toml (the whole drawing, flat), int1.toml, int2.toml, bias.toml, cmp.toml and
clkgen.toml each ended in SIGNOFF PASS, and dsm.toml, where every bench holds the extracted blocks
inside the level circuits/dsm.sp with an estimate of the wiring between them
(benches/dsm_wires.inc), ended in SIGNOFF OPEN: every row and planted fault passed except the
comparator's two offset rows over mismatch (5.16 and 5.26 mV at 3 sigma of six samples against
4.5 mV), which are listed in signoff/pending. Each figure is the worst over the temperatures, ramps
and mismatch samples that its bench runs at that corner, and the last columns name the view and the
bench.

| Figure | Limit | Typical | Slow | Fast | View | Bench |
|---|---|---|---|---|---|---|
| Peak SNDR at -6 dBFS, 25 kHz, 65536 points | >= 60 dB | 68.6 dB | 68.0 dB | 67.7 dB | model from extracted blocks | model |
| Model against transistors, sinc-squared density of 256 cycles | <= 2 % FS | 0.06 % | 0.05 % | 0.04 % | model and extracted | model |
| Density error, +0.25 FS DC, 256 cycles | <= 0.02 | 0.0039 | 0 | 0 | extracted | top |
| Density error on the whole drawing, +0.25 FS DC | <= 0.02 (typical) | 0.0039 |  |  | extracted dsm, flat | top (modulator.toml) |
| Calibration, clock cycles after reset release | <= 64 | 42 | 42 | 42 | extracted | top |
| Total power: the whole drawing at typical; the blocks with estimated wiring at slow and fast, without the assembly's wiring (9.6 uW at typical) | <= 60 uW (typical) | 42.4 uW | 25.0 uW | 42.4 uW | extracted dsm, flat (typical); extracted blocks (slow, fast) | top (modulator.toml at typical, dsm.toml at slow and fast) |
| First-OTA gain, -20 and 85 C | >= 36 dB | 44.3 dB | 43.2 dB | 44.7 dB | extracted | int1_loop |
| First-integrator phase margin | >= 55 deg | 90.8 deg | 92.1 deg | 90.3 deg | extracted | int1_loop |
| First-OTA CM phase margin | >= 45 deg | 91.8 deg | 91.8 deg | 91.9 deg | extracted | int1_loop |
| Second-integrator phase margin | >= 55 deg | 92.0 deg | 94.3 deg | 91.3 deg | extracted | int2_loop |
| Second-OTA CM phase margin | >= 45 deg | 91.2 deg | 91.6 deg | 91.2 deg | extracted | int2_loop |
| Bias error after trim, 12 mismatch samples | <= 6 % | 1.69 % | 1.46 % | 1.70 % | extracted | trim |
| Bias error before trim, 12 mismatch samples | reported | -3.0 to +12.4 % | +3.9 to +25.1 % | -17.7 to -6.9 % | extracted | trim |
| Bias current after trim, 12 mismatch samples | reported | 1.97 to 2.03 uA | 1.81 to 1.85 uA | 2.18 to 2.23 uA | extracted | trim |
| Bias start-up time | <= 5 us | 2.40 us | 3.28 us | 2.06 us | extracted | startup |
| In-band input noise (estimate) | <= 60 uV | 35.9 uV | 32.7 uV | 39.8 uV | extracted | noise |
| Bootstrapped-switch SFDR | 75 dB (stretch) | 133.6 dB | 123.7 dB | 114.1 dB | extracted bootsw | bootsw_sfdr |
| Failures of the logic bench | 0 | 0 |  |  | RTL and trim path model | logic |
| Unknown outputs after reset | 0 | 0 |  |  | RTL | logic |
| Routing violations of cal_sar | 0 | 0 |  |  | stock OpenROAD flow | flow |
| Setup slack, slow and fast Liberty corners, 5 % derate | >= 0 ns | 55.1 ns |  |  | stock OpenROAD flow | flow |
| Hold slack, slow and fast Liberty corners, 5 % derate | >= 0 ns | 0.116 ns |  |  | stock OpenROAD flow | flow |
| Bias error after trim at the end of the top run | <= 6 % | 0.34 % | 0.98 % | 0.23 % | extracted | top |
| The same on the whole drawing | <= 6 % (typical) | 0.34 % |  |  | extracted dsm, flat | top (modulator.toml) |
| Bias drift a cycle where it is read before trim | <= 0.1 % | 0.002 % | 0.011 % | 0.0002 % | extracted | trim |
| Start-up of the sense tap in the whole modulator, 12 mismatch samples | <= 5 us | 2.01 us | 2.63 us | 1.33 us | extracted | trim |
| Trimmed bias error of cal_sar's search on the DC code table, comparator offset -+5 mV, 60 mismatch samples (ff and bcs at 1.08 V, -20 and 85 C; ss and wcs at 1.32 V, -20 C) | <= 6 % |  | 2.49 % | 2.53 % | extracted | bias_range |
| Code 31 at mean - 3 sigma (ff, bcs, 1.08 V) and code 0 at mean + 3 sigma (ss, wcs, 1.32 V, -20 C), 60 samples | >= -6 % and <= 6 % |  | -5.3 % (code 0) | +2.6 % (code 31) | extracted | bias_range |
| Slowest bias leg alone to 99 % after its code edge | <= 0.5 us | 0.13 us | 0.12 us | 0.26 us | extracted bias, schematic legs | bias_leg |
| Largest part of a search step left at its decision | <= 0.25 LSB | 0.014 LSB | 0.022 LSB | 0.023 LSB | extracted | bias_step |
| Worst bootsw terminal voltage | <= 1.6 V | 1.42 V | 1.33 V | 1.49 V | extracted bootsw | bootsw_sfdr |
| ota1 pair and load margins at the -6 dBFS peaks | >= 0 mV | 139 and 152 mV | 236 and 56 mV | 32 and 246 mV | extracted | headroom |
| ota2 pair and load margins at the -6 dBFS peaks | >= 0 mV | 189 and 212 mV | 284 and 117 mV | 86 and 307 mV | extracted | headroom |
| First-integrator offset, nominal | within 10 mV | 0.77 mV | 0.80 mV | 0.85 mV | extracted | int1_offset |
| Comparator wrong decisions at 1 mV, running and calibrating CM | 0 | 0 | 0 | 0 | extracted | cmp |
| Comparator decision time at 1 mV | <= 20 ns | 1.26 ns | 2.32 ns | 0.87 ns | extracted | cmp |
| Clock non-overlap | >= 3 ns | 5.18 ns | 6.71 ns | 4.20 ns | extracted | clkgen |
| Clock generator power | <= 8 uW | 4.3 uW | 3.5 uW | 6.1 uW | extracted | clkgen |
| First-integrator settling error, 0.75 V step | reported | 74 uV | 230 uV | 74 uV | extracted | ota1_settle |

The rows down to the flow's hold slack are the specification's, with its stretch and reported
rows; the rows below them are the project's own.
The flow's figures are the worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners of sg13g2_stdcell, one run; doc/flow.rst has each corner. In the same CI run every drawn
block passed DRC with no error, LVS and capacitance extraction in its own configuration, and its
rows there: int1_gain at least 43.2 dB (slow, 85 C), int2_pm at least 91.3 deg, bias_start at most
3.28 us, and the comparator's decisions and the clock's non-overlap as in the table; int1's planted
layout fault was caught by LVS. The whole drawing passed DRC, LVS against circuits/dsm.sp, the
extraction and its LEF check, and its top run gave the density and trim rows above. `make latchup`
found no part of an N+ active more than 20 um from a substrate tie in any drawn cell or in the
assembly.

The specification names the schematic view for the second integrator's phase margin and the noise
estimate. Both rows are held on the extracted netlists, and the schematic figures were recorded
once beside them (`signoff sim ... --schematic` at commit bf291d3, outside CI): the second
integrator's phase margin is 92.3, 95.5 and 91.4 deg on the schematic against 92.0, 94.3 and
91.3 deg extracted (typical, slow, fast, worst of -20 and 85 C), and the noise estimate is 37.1,
33.4 and 41.3 uV on the schematic against 35.9, 32.7 and 39.8 uV extracted. The extraction slows
the second integrator's loop by about a quarter (unity gain 4.8 against 6.6 MHz at typical,
-20 C) and leaves its phase margin where it was.

Power at slow and fast is printed by the
same top runs and judged only at typical. The noise figure is an estimate from .noise of the first
integrator frozen in its integrating phase (the voltage across Cs1, in band directly and 1/OSR of
its integral above the band), plus kT/C of the sampling phase and the summing-node currents as a
charge per cycle, because ngspice has no periodic noise analysis; doc/failures.rst tells how the
earlier estimate went wrong. Every figure that misses, and every part not built yet, is listed in
signoff/pending, which CI prints. The datasheet is doc/datasheet.rst, the layout doc/layout.rst,
the model's sweep over input level, corners and crossings doc/model_sweep.rst, the bias and its
settling doc/bias.rst, cal_sar and its logic bench doc/cal_sar.rst, and cal_sar's run through the
stock OpenROAD flow doc/flow.rst.

### Mismatch

These figures were run over mismatch, with fixed seeds: the trim rows (12 samples at each
corner: bias error after trim, bias error before trim, bias current, how far the bias still
drifts when it is read, and the sense tap's start-up), the first integrator's input-referred
offset (6 samples at typical, judged at 3 sigma about the mean), the comparator's offset at the
running and the calibrating input common mode (6 samples at typical, 3 sigma), and the bias's trim
range (bias_range, 60 samples at ff with the bcs passives at 1.08 V, -20 and 85 C, and at ss with
the wcs passives at 1.32 V, -20 C: the search's trimmed error in every sample, and code 31 and
code 0 at 3 sigma, doc/bias.rst). In CI all other
figures (top's density, calibration, power and trim error, the loops, noise, headroom, settling,
SFDR, start-up, the bias legs and steps, the clock and the comparator's decisions and timing) are
run on nominal devices only. Outside CI, top was also run over two mismatch samples at each corner
(doc/crossings.rst): every sample met the density (0.0078 at most), calibration (42 cycles) and
trim (1.69 % at most) rows.

### Crossings

`make crossings` runs top and trim, then each block's shortest bench, once at every combination
of process (ss, tt, ff), supply (1.08, 1.32 V) and temperature (-20, 85 C), and with the passives
against the transistors (ff with wcs, ss with bcs), outside CI, and `make crossings-mismatch` runs
top over mismatch. doc/crossings.rst holds every result, each with the commit it ran. At commit
d477871 every row of every bench was met at all 14 crossings, top and trim included: top calibrated
in 42 cycles everywhere, with a density error of 0.0039 at most, 25.9 to 44.0 uW and a trimmed
bias error of 1.64 % at most. The comparator missed its decision rows at 1.08 V and 85 C before
its loads were mended, and that case is a row of signoff/dsm.toml. The top deck had stopped with a
timestep too small at 7 of the crossings with earlier simulator sets (doc/failures.rst); top, trim
and the model's transistor run now share the set that carried every crossing, every corner and
every run over mismatch (gear integration, reltol = 1e-4, 1 fF on every node, a 3 ns cap).
The trim range bench ran once outside CI, at commit 1b3e2e0, at all twelve crossings of process,
supply and temperature over 60 mismatch samples each: the search's trimmed error was at most
2.65 % everywhere (doc/bias.rst, Trim range). `make model-sweep` runs the model's block
simulations at the same crossings and the three corners, and the model at fifteen input levels
from each: the peak SNDR lies between 68.0 and 69.7 dB everywhere, and -6 dBFS gives at least 67.3 dB (doc/model_sweep.rst).

## Running it

The main job runs the whole modulator at the typical corner, from a cold supply ramp through the
bias search to 256 cycles of bitstream, and prints cal_cycles, density_err and power_uw. It also
prints trim_err_pct, the bias error Ibias Rsense / Vref - 1 at the code that cal_sar holds, read
over the last two clock periods of the run as the trim bench reads it, so that every run of top
checks the trim against the 6 % of the trim row:

    make top

The model bench (`signoff sim signoff/dsm.toml model --corner typical`) runs the block
simulations of one corner, writes the real-number model's parameters from them, runs the model in
Icarus Verilog on a -6 dBFS sine (65536 points) and on the +0.25 FS DC record, and compares it
with the transistor modulator's density on the same record: it reads the record of top's run at
the same corner in the same sign-off where that run used the same header and cells, and runs top's
deck itself otherwise (about 26 minutes a corner on the extracted blocks, under a minute without). Without the transistor run, and held to 60 dB, it is

    make model-check

and the SNDR against input level at the three corners and the fourteen crossings (outside CI,
about 40 CPU-minutes, recorded in doc/model_sweep.rst) is

    make model-sweep PARALLEL=4

The logic bench runs cal_sar around a real-number model of the trim path, and its reset test, in
Icarus Verilog in under a second, and prints failures and reset_unknowns. Both are described in
doc/cal_sar.rst. cal_sar's run through the stock OpenROAD flow (doc/flow.rst) takes about a minute
and prints route_violations, setup_slack_ns and hold_slack_ns:

    make logic
    make flow

The kit's DRC deck judges the latch-up rule LU.b (every part of an N+ active outside an n-well
within 20 um of a substrate tie) on whole active shapes, so a tall device whose lower end is near a
tie passes it however far its upper end lies. `make latchup` reads the rule part by part on every
drawn cell in build/gds (layout/latchup.py), prints each part out of reach, and fails if there is
one; tests/test_latchup.py runs it on two drawn cases with answers worked by hand:

    make latchup

The full check builds the logic and the layout, runs the measurement tests and `make latchup`,
runs `signoff run` whole on every configuration in signoff/ (dsm.toml, modulator.toml, int1.toml,
int2.toml, bias.toml, cmp.toml and clkgen.toml; the limits files are included by them), all at once on the
machine's cores, and prints what is still pending, the run time of every simulation and the
sign-off's wall time. dsm.toml, the longest chain, takes every core but one. modulator.toml, whose
top bench on the whole drawing is the next longest run, starts on the last core at the same time,
and the five drawn blocks' configurations follow it there one after another:

    make check

Both targets make a Python virtual environment in build/venv from requirements.txt (numpy, scipy,
pytest and matplotlib from PyPI) the first time, and reuse it after that. They put build/venv/bin
first on the path, so that the post steps of the benches, which call python3, find those packages.
They need ngspice, Icarus Verilog, KLayout, Magic, netgen, yosys, OpenROAD with its flow scripts
in $FLOW_HOME, `signoff` and a python3 with the venv module on the path. CI runs `.ci/run`, which installs make and python3-venv from Debian where
they are missing, checks for the other tools and calls `make check`. `make layout` writes the
drawn blocks (int1 with bootsw, int2, bias, cmp, clkgen) and then the assembled modulator dsm
with its LEF into build/gds/ (never committed), and `make picture` renders doc/CELL.png of each.

The project needs `signoff`, its sign-off tool: it runs every bench at the typical, slow and fast
corners (and DRC, LVS, extraction and, for the assembly, a LEF check for the drawn cells) and
judges each figure against the specification's limits in the signoff/*.limits.toml files, and
the project's own rows of cmp.toml and clkgen.toml against theirs. The last line
of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. `make check` fails when any configuration ends in
SIGNOFF FAIL or SIGNOFF ERROR.

## Run times

Each figure is the wall time of one tool run in the `.ci/run` at commit 1b3e2e0 (clean clone,
empty HOME, eight cores, nothing else running), read by measure/runtimes.py: a run starts when its
log was created and ends at the log's last write (signoff writes the command file when it queues a
run, which for a run that waits for a core is long before it starts). `make check` prints this
table and the sign-off's wall time. dsm.toml ran on seven cores, and modulator.toml and the five
blocks' configurations one after another on the eighth. The whole `.ci/run` took 43.3 minutes,
the sign-off 42.1 minutes of it (5.33 CPU-hours), within the plan's 55; at the 2.2 times slower
speed seen on one CI machine the whole run would take about 95 minutes. A second run at 5a7fbae,
which after 1b3e2e0 changed only documents and a docstring, gave the same value in every row in
41.3 minutes (sign-off 40.1, 5.09 CPU-hours). The two runs before them, on
the bias without its second substrate tie, took 42.7 minutes at 86aa334 (sign-off 41.7, 5.27
CPU-hours) and 46.4 minutes at 083aad0 (sign-off 45.5, 5.75 CPU-hours, top up to 1638 s a corner
and the whole drawing's top 1788 s, the longest runs recorded).

| Bench | Runs | Typical | Slow | Fast | Sum |
|---|---|---|---|---|---|
| bias: cells/bias | 1 |  |  |  | 0.0 min |
| bias: cells/sg13g2_buf_1 | 1 |  |  |  | 0.0 min |
| bias: drc | 1 |  |  |  | 0.2 min |
| bias: startup | 12 | 8 to 18 s | 9 to 21 s | 8 to 20 s | 2.8 min |
| clkgen: cells/clkgen | 1 |  |  |  | 0.0 min |
| clkgen: clkgen | 3 | 3 s | 3 s | 3 s | 0.2 min |
| clkgen: drc | 1 |  |  |  | 0.2 min |
| cmp: cells/cmp | 1 |  |  |  | 0.0 min |
| cmp: cells/sg13g2_buf_1 | 1 |  |  |  | 0.0 min |
| cmp: cells/sg13g2_inv_1 | 1 |  |  |  | 0.0 min |
| cmp: cmp | 3 | 19 s | 19 s | 17 s | 0.9 min |
| cmp: drc | 1 |  |  |  | 0.2 min |
| dsm: bias_leg | 3 | 21 s | 20 s | 20 s | 1.0 min |
| dsm: bias_range | 180 |  | 2 to 16 s | 2 to 7 s | 9.4 min |
| dsm: bias_step | 3 | 85 s | 76 s | 88 s | 4.2 min |
| dsm: bootsw_sfdr | 3 | 110 s | 105 s | 106 s | 5.3 min |
| dsm: cells/bias | 2 |  |  |  | 0.0 min |
| dsm: cells/bootsw | 2 |  |  |  | 0.0 min |
| dsm: cells/clkgen | 2 |  |  |  | 0.0 min |
| dsm: cells/cmp | 2 |  |  |  | 0.0 min |
| dsm: cells/int1 | 2 |  |  |  | 0.0 min |
| dsm: cells/int2 | 2 |  |  |  | 0.0 min |
| dsm: clkgen | 3 | 3 s | 3 s | 3 s | 0.1 min |
| dsm: cmp | 11 | 17 to 21 s | 20 s | 19 to 21 s | 3.6 min |
| dsm: flow | 1 | 65 s |  |  | 1.1 min |
| dsm: headroom | 3 | 24 s | 24 s | 22 s | 1.2 min |
| dsm: int1_loop | 6 | 10 to 11 s | 9 to 12 s | 10 s | 1.0 min |
| dsm: int1_offset | 9 | 9 to 10 s | 9 s | 10 s | 1.4 min |
| dsm: int2_loop | 6 | 3 to 4 s | 4 s | 3 to 4 s | 0.4 min |
| dsm: logic | 1 | 1 s |  |  | 0.0 min |
| dsm: model | 3 | 42 s | 42 s | 43 s | 2.1 min |
| dsm: noise | 3 | 9 s | 10 s | 9 s | 0.5 min |
| dsm: ota1_settle | 3 | 14 s | 15 s | 15 s | 0.7 min |
| dsm: startup | 12 | 4 to 9 s | 4 to 9 s | 4 to 10 s | 1.4 min |
| dsm: top | 3 | 1581 s | 1559 s | 1526 s | 77.8 min |
| dsm: trim | 36 | 278 to 331 s | 271 to 329 s | 240 to 275 s | 170.6 min |
| int1: cells/int1 | 1 |  |  |  | 0.0 min |
| int1: drc | 1 |  |  |  | 0.2 min |
| int1: int1_loop | 6 | 8 s | 9 s | 8 to 10 s | 0.9 min |
| int2: cells/int2 | 1 |  |  |  | 0.0 min |
| int2: drc | 1 |  |  |  | 0.2 min |
| int2: int2_loop | 6 | 4 to 5 s | 4 s | 4 s | 0.4 min |
| modulator: cells/dsm | 2 |  |  |  | 0.0 min |
| modulator: cells/sg13g2_buf_2 | 1 |  |  |  | 0.0 min |
| modulator: drc | 1 |  |  |  | 0.3 min |
| modulator: top | 1 | 1671 s |  |  | 27.9 min |
| dsm: fault ota1_tail_one_unit | 1 |  |  |  | 0.9 min |
| dsm: fault sar_bit_cleared_on_low_q | 1 |  |  |  | 0.0 min |
| dsm: fault sar_bit_cleared_on_low_q: logic | 1 | 1 s |  |  | 0.0 min |
| dsm: fault triode_gates_at_vdd | 3 |  |  |  | 0.2 min |
| dsm: fault triode_gates_at_vdd: startup | 12 | 4 to 9 s | 4 to 11 s | 4 to 10 s | 1.4 min |
| dsm: faults | 1 |  |  |  | 0.8 min |
| int1: fault ci1_spine_on_wrong_summing_node | 2 |  |  |  | 0.1 min |
| All runs | 370 |  |  |  | 319.7 min (5.33 h) |

Each whole-modulator run is longer on the extracted blocks than it was with only int1 drawn (top
31 minutes, a trim sample 5.8): Magic's netlists hold one transistor a finger and every shorted
dummy (432 kit transistors, 235 of them in the bias). The benches of dsm.toml and modulator.toml
simulate those netlists with parallel fingers merged and shorted dummies dropped
(layout/reduce.py, `make netlists`; doc/failures.rst, The whole modulator on the extracted
blocks), and the model bench reads top's record of the same deck instead of running it again, so
its three runs take under a minute each. top, trim and the model's transistor run use ngspice's
KLU solver, which took 0.86 of the time on a 40-cycle cut of top with the same decisions, and gave
the same top figures as the run at d915701 without it. Each time-out is at least three times the longest run recorded for its
bench (top 140 minutes, trim 35, the model bench 180, the whole drawing's top 180, bias_range 30
against 16 s at most). The crossings
are outside CI: the 140 block-bench runs on the drawn blocks in doc/crossings.rst (commit 1111c2c)
took about 30 minutes on four cores, and every row was met.

The bias is read before trim 3.1 us after reset release (6.75 us from the start of the ramp). The
trim rows check in every sample that it drifts under 0.1 % a cycle where it is read (0.011 % at
most in the run above), and that the sense tap is within 5 % of that reading 2.63 us after the
supply's 90 % point at most.

The top, trim and bootsw_sfdr decks start from a supply at 0 V, and signoff notes that their
operating point at time zero converged only through ngspice's transient fallback. The circuits
are meant to start cold from the supply ramp, so no node is expected to hold a state at that
point.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block; int1 and int2 gather the integrators' blocks as drawn, and dsm the modulator |
| layout/ | One script a drawn block on the kit's KLayout device cells, their shared helpers (draw.py), the assembly with its LEF (dsm.py), the reduction of the extracted netlists that the benches simulate (reduce.py), the part-by-part latch-up check (latchup.py), and the pictures |
| rtl/ | cal_sar, its d_cosim wrapper, the real-number modulator model, and the trim path model with its generated code table |
| benches/ | ngspice decks, one a bench, the model's testbench, and the logic bench's testbenches and script |
| measure/ | Python measurements that the benches' post steps call, the model bench, the flow's report reader and the run-time table |
| crossings/ | The crossings' corners, their runner, the generator of doc/crossings.rst and the model's sweep |
| flow/ | cal_sar's configuration, constraints and hooks for the stock OpenROAD flow, and its script |
| signoff/ | The sign-off configurations, the copied limits and the pending list |
| tests/ | pytest tests of the measurements and of the latch-up check, their cases, and the planted faults |
| doc/ | Design review, design failures, layout, crossings, the model's sweep, cal_sar and its flow, datasheet and its plots (doc/plots.py) |
