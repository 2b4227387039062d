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

Every figure below is from one run of `.ci/run` on a clean clone with an empty HOME (commit
acdab8a), in ngspice and, for the model, Icarus Verilog. The first integrator (int1, with its two
bootstrapped switches) is drawn, and every bench that holds it simulates its extracted netlist
(capacitance only): int1_loop, noise, headroom, ota1_settle, int1_offset, trim, top and the model's
block simulations and transistor run; bootsw_sfdr simulates the extracted bootsw. The other blocks
are transistor-level schematics. The model rows come from the real-number model fed by block
simulations of the same corner. Each figure is the worst over the temperatures, ramps and
mismatch samples that its bench runs at that corner, and the last columns name the view and the
bench. `signoff run signoff/dsm.toml` ended in SIGNOFF PASS, with all 44 row items met and its
three planted faults caught.

| Figure | Limit | Typical | Slow | Fast | View | Bench |
|---|---|---|---|---|---|---|
| Peak SNDR at -6 dBFS, 25 kHz, 65536 points | >= 60 dB | 68.5 dB | 68.7 dB | 68.1 dB | model | model |
| Model against transistors, sinc-squared density of 256 cycles | <= 2 % FS | 0.04 % | 0.06 % | 0.07 % | model and extracted int1 | model |
| Density error, +0.25 FS DC, 256 cycles | <= 0.02 | 0 | 0 | 0 | extracted int1 | top |
| Calibration, clock cycles after reset release | <= 64 | 42 | 42 | 42 | extracted int1 | top |
| Total power | <= 60 uW (typical) | 31.2 uW | 24.4 uW | 40.6 uW | extracted int1 | top |
| First-OTA gain, -20 and 85 C | >= 36 dB | 44.3 dB | 43.2 dB | 44.7 dB | extracted int1 | int1_loop |
| First-integrator phase margin | >= 55 deg | 90.8 deg | 92.1 deg | 90.3 deg | extracted int1 | int1_loop |
| First-OTA CM phase margin | >= 45 deg | 91.8 deg | 91.8 deg | 91.9 deg | extracted int1 | int1_loop |
| Second-integrator phase margin | >= 55 deg | 92.3 deg | 95.4 deg | 91.5 deg | schematic | int2_loop |
| Second-OTA CM phase margin | >= 45 deg | 91.2 deg | 91.7 deg | 91.2 deg | schematic | int2_loop |
| Bias error after trim, 12 mismatch samples | <= 6 % | 1.78 % | 1.35 % | 2.29 % | extracted int1 | trim |
| Bias error before trim, 12 mismatch samples | reported | -1.7 to +8.3 % | +7.5 to +19.3 % | -17.2 to -9.3 % | extracted int1 | trim |
| Bias current after trim, 12 mismatch samples | reported | 1.99 to 2.03 uA | 1.82 to 1.85 uA | 2.18 to 2.24 uA | extracted int1 | trim |
| Bias start-up time | <= 5 us | 1.39 us | 1.80 us | 1.07 us | schematic | startup |
| In-band input noise (estimate) | <= 60 uV | 36.0 uV | 32.7 uV | 39.8 uV | extracted int1 | noise |
| Bootstrapped-switch SFDR | 75 dB (stretch) | 133.5 dB | 123.8 dB | 114.1 dB | extracted bootsw | bootsw_sfdr |
| Failures of the logic bench | 0 | 0 | | | RTL and trim path model | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic |
| Routing violations of cal_sar | 0 | 0 | | | stock OpenROAD flow | flow |
| Setup slack, slow and fast Liberty corners, 5 % derate | >= 0 ns | 55.1 ns | | | stock OpenROAD flow | flow |
| Hold slack, slow and fast Liberty corners, 5 % derate | >= 0 ns | 0.116 ns | | | stock OpenROAD flow | flow |
| Bias error after trim at the end of the top run | <= 6 % | 0.20 % | 1.53 % | 0.07 % | extracted int1 | top |
| Bias drift a cycle where it is read before trim | <= 0.1 % | 0.011 % | 0.017 % | 0.005 % | extracted int1 | trim |
| Start-up of the sense tap in the whole modulator, 12 mismatch samples | <= 5 us | 1.36 us | 1.42 us | 1.17 us | extracted int1 | trim |
| Slowest bias leg alone to 99 % after its code edge | <= 0.5 us | 0.31 us | 0.31 us | 0.36 us | schematic | bias_leg |
| Largest part of a search step left at its decision | <= 0.25 LSB | 0.014 LSB | 0.010 LSB | 0.021 LSB | schematic | bias_step |
| Worst bootsw terminal voltage | <= 1.6 V | 1.42 V | 1.33 V | 1.49 V | extracted bootsw | bootsw_sfdr |
| ota1 pair and load margins at the -6 dBFS peaks | >= 0 mV | 138 and 152 mV | 235 and 56 mV | 31 and 245 mV | extracted int1 | headroom |
| First-integrator offset, nominal | within 10 mV | 0.75 mV | 0.80 mV | 0.80 mV | extracted int1 | int1_offset |
| First-integrator offset, 3 sigma of 6 samples | within 10 mV | -2.4 to +3.5 mV | | | extracted int1 | int1_offset |
| Comparator wrong decisions at 1 mV, running and calibrating CM | 0 | 0 | 0 | 0 | schematic | cmp |
| Comparator offset, 3 sigma of 6 samples, running and calibrating CM | within 4.5 mV | -3.9 to +3.2 mV | | | schematic | cmp |
| First-integrator settling error, 0.75 V step | reported | 84 uV | 260 uV | 88 uV | extracted int1 | ota1_settle |

The rows down to the flow's hold slack are the specification's, with its stretch and reported
rows; the rows below them are the project's own. The flow's figures are the worst of the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners of sg13g2_stdcell, one run; doc/flow.rst has each corner.
`signoff run signoff/int1.toml` in the same run gave SIGNOFF PASS for the drawn int1: no DRC
error, an LVS match, capacitance extraction, int1_gain at least 43.2 dB (worst, slow at 85 C)
against 36 dB, and its planted layout fault caught by LVS. Power at slow and fast is printed by the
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
offset (6 samples at typical, judged at 3 sigma about the mean) and the comparator's offset at the
running and the calibrating input common mode (6 samples at typical, 3 sigma). In CI all other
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
`make model-sweep` runs the model's block simulations at the same crossings and the three corners,
and the model at fifteen input levels from each: the peak SNDR lies between 68.0 and 69.7 dB
everywhere, and -6 dBFS gives at least 67.3 dB (doc/model_sweep.rst).

## Running it

The main job runs the whole modulator at the typical corner, from a cold supply ramp through the
bias search to 256 cycles of bitstream, and prints cal_cycles, density_err and power_uw. It also
prints trim_err_pct, the bias error Ibias Rsense / Vref - 1 at the code that cal_sar holds, read
over the last two clock periods of the run as the trim bench reads it, so that every run of top
checks the trim against the 6 % of the trim row:

    make top

The model bench (`signoff sim signoff/dsm.toml model --corner typical`) runs the block
simulations of one corner, writes the real-number model's parameters from them, runs the model in
Icarus Verilog on a -6 dBFS sine (65536 points) and on the +0.25 FS DC record, and then reruns the
transistor modulator of top for the density that the model is compared with; about 12 minutes a
corner. Without the transistor run, and held to 60 dB, it is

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

The full check builds the logic and the layout, runs the measurement tests, runs `signoff run`
whole on every configuration in signoff/ (dsm.toml, modulator.toml, int1.toml, int2.toml,
bias.toml, cmp.toml and clkgen.toml; the limits files are included by them), all at once on the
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

Each figure is the wall time of one tool run in the same `.ci/run` (commit acdab8a, on a clean
clone with an empty HOME), read by measure/runtimes.py from the times at which signoff wrote each
run's command and its log; `make check` prints this table and the sign-off's wall time. The two
configurations ran together, dsm.toml on seven of the machine's eight cores and int1.toml on one,
each run on one thread. The whole `.ci/run` took 3464 s (57.7 minutes) of wall time, 57.3 of them
from the first simulation's start to the last one's end.

| Bench | Runs | Typical | Slow | Fast | Sum |
|---|---|---|---|---|---|
| dsm: bias_leg | 3 | 15 s | 17 s | 16 s | 0.8 min |
| dsm: bias_step | 3 | 67 s | 63 s | 70 s | 3.3 min |
| dsm: bootsw_sfdr | 3 | 110 s | 106 s | 104 s | 5.3 min |
| dsm: cells/bootsw | 1 |  |  |  | 0.0 min |
| dsm: cells/int1 | 1 |  |  |  | 0.0 min |
| dsm: clkgen | 3 | 2 s | 3 s | 2 s | 0.1 min |
| dsm: cmp | 11 | 15 to 19 s | 15 s | 15 to 17 s | 3.0 min |
| dsm: flow | 1 | 55 s |  |  | 0.9 min |
| dsm: headroom | 3 | 22 s | 21 s | 22 s | 1.1 min |
| dsm: int1_loop | 6 | 8 s | 8 s | 8 s | 0.8 min |
| dsm: int1_offset | 9 | 9 to 10 s | 10 s | 9 s | 1.4 min |
| dsm: int2_loop | 6 | 5 s | 5 s | 5 to 6 s | 0.5 min |
| dsm: logic | 1 | 0 s |  |  | 0.0 min |
| dsm: model | 3 | 1456 s | 1466 s | 1408 s | 72.2 min |
| dsm: noise | 3 | 10 s | 12 s | 10 s | 0.5 min |
| dsm: ota1_settle | 3 | 15 s | 15 s | 15 s | 0.8 min |
| dsm: startup | 12 | 5 to 9 s | 4 to 9 s | 4 to 9 s | 1.3 min |
| dsm: top | 3 | 1324 s | 1335 s | 1274 s | 65.6 min |
| dsm: trim | 36 | 236 to 259 s | 251 to 260 s | 243 to 277 s | 153.5 min |
| int1: cells/int1 | 1 |  |  |  | 0.2 min |
| int1: drc | 1 |  |  |  | 0.3 min |
| int1: int1_loop | 6 | 10 to 18 s | 16 s | 18 to 19 s | 1.6 min |
| dsm: fault ota1_tail_one_unit | 1 |  |  |  | 0.7 min |
| dsm: fault sar_bit_cleared_on_low_q | 1 |  |  |  | 0.0 min |
| dsm: fault sar_bit_cleared_on_low_q: logic | 1 | 0 s |  |  | 0.0 min |
| dsm: fault triode_gates_at_vdd | 1 |  |  |  | 0.0 min |
| dsm: fault triode_gates_at_vdd: startup | 12 | 3 to 8 s | 4 to 8 s | 4 to 9 s | 1.2 min |
| dsm: faults | 1 |  |  |  | 0.6 min |
| int1: fault ci1_spine_on_wrong_summing_node | 2 |  |  |  | 0.0 min |
| All runs | 138 |  |  |  | 315.8 min (5.26 h) |

The sum of every run is 5.26 CPU-hours, and whole-modulator runs make up 92 % of it. top takes
1274 to 1335 s, a trim sample 236 to 277 s and the model bench 1408 to 1466 s a corner, nearly all
of it the transistor run of the top deck. The longest of these are 1.2 to 1.3 times those of the CI
run at 4eef2bd (18 minutes, 231 s and 19 minutes), which ran the earlier simulator set
(reltol = 5e-4) that a run over mismatch stopped (doc/failures.rst, One simulator set for the whole
modulator). In the crossings, with eight simulations at once on the eight
cores, top took up to 1864 s and trim up to 348 s. Each bench's time-out in signoff/dsm.toml is at
least three times the longest of these (top 100 minutes, the model bench 110, trim 25).

signoff starts the runs of a configuration in the order of its rows, and the locked rows put the
36 trim samples ahead of the model bench. The model's three runs therefore start only about 33
minutes in, once most trim samples have run, and end the sign-off about 24 minutes later on their
own. That puts the wall time at 57 minutes, a little over the 55 minutes that the plan allows. A
second `.ci/run` on a clean clone of the final commit (0403f02, which changes docs, plots and the
run-time script's code only) gave the same verdicts in 3814 s, 63.1 minutes of sign-off, with every
whole-modulator run 6 to 11 % longer (top up to 1442 s, a trim sample up to 302 s, the model bench
up to 1627 s). A machine that runs every thread 2.2 times slower would take about 127 to 139
minutes, over CI's 120.
This is listed as ci-wall-time in signoff/pending. A 2-core machine cannot run this CI within
120 minutes. The layout scripts, DRC, LVS and extraction took seconds each and the pytest tests
10 s. The model's planted fault runs its own check (`make model-check`, the block simulations and
the model at typical, without the transistors) in under a minute. The crossings are outside CI:
the 168 runs in doc/crossings.rst add up to 9.1 hours of one-thread wall time, and the nine runs of
top over mismatch took 5200 s of wall time on three cores.

The bias is read before trim 3.1 us after reset release (6.75 us from the start of the ramp). The
trim rows check in every sample that it drifts under 0.1 % a cycle where it is read (0.017 % at
most in the run above), and that the sense tap is within 5 % of that reading 1.42 us after the
supply's 90 % point at most.

The top, trim and bootsw_sfdr decks start from a supply at 0 V, and signoff notes that their
operating point at time zero converged only through ngspice's transient fallback. The circuits
are meant to start cold from the supply ramp, so no node is expected to hold a state at that
point.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block; int1 and int2 gather the integrators' blocks as drawn, and dsm the modulator |
| layout/ | One script a drawn block on the kit's KLayout device cells, their shared helpers (draw.py), the assembly with its LEF (dsm.py), and the pictures |
| rtl/ | cal_sar, its d_cosim wrapper, the real-number modulator model, and the trim path model with its generated code table |
| benches/ | ngspice decks, one a bench, the model's testbench, and the logic bench's testbenches and script |
| measure/ | Python measurements that the benches' post steps call, the model bench, the flow's report reader and the run-time table |
| crossings/ | The crossings' corners, their runner, the generator of doc/crossings.rst and the model's sweep |
| flow/ | cal_sar's configuration, constraints and hooks for the stock OpenROAD flow, and its script |
| signoff/ | The sign-off configurations, the copied limits and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | Design review, design failures, layout, crossings, the model's sweep, cal_sar and its flow, datasheet and its plots (doc/plots.py) |
