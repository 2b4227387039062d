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
09c4cf2), in ngspice and, for the model, Icarus Verilog. An earlier run at f7defe7 gave the same
figures. The first integrator (int1, with its two
bootstrapped switches) is drawn, and every bench that holds it simulates its extracted netlist
(capacitance only): int1_loop, noise, headroom, ota1_settle, int1_offset, trim, top and the model's
block simulations and transistor run; bootsw_sfdr simulates the extracted bootsw. The other blocks
are transistor-level schematics. The model rows come from the real-number model fed by block
simulations of the same corner. Each figure is the worst over the temperatures, ramps and
mismatch samples that its bench runs at that corner, and the last columns name the view and the
bench. `signoff run signoff/dsm.toml` ended in SIGNOFF PASS, with all 40 row items met and its
three planted faults caught.

| Figure | Limit | Typical | Slow | Fast | View | Bench |
|---|---|---|---|---|---|---|
| Peak SNDR at -6 dBFS, 25 kHz, 65536 points | >= 60 dB | 68.5 dB | 68.7 dB | 68.1 dB | model | model |
| Model against transistors, sinc-squared density of 256 cycles | <= 2 % FS | 0.05 % | 0.06 % | 0.07 % | model and extracted int1 | model |
| Density error, +0.25 FS DC, 256 cycles | <= 0.02 | 0.0039 | 0.0039 | 0 | extracted int1 | top |
| Calibration, clock cycles after reset release | <= 64 | 42 | 42 | 42 | extracted int1 | top |
| Total power | <= 60 uW (typical) | 29.2 uW | 22.4 uW | 37.9 uW | extracted int1 | top |
| First-OTA gain, -20 and 85 C | >= 36 dB | 44.3 dB | 43.2 dB | 44.7 dB | extracted int1 | int1_loop |
| First-integrator phase margin | >= 55 deg | 90.8 deg | 92.1 deg | 90.3 deg | extracted int1 | int1_loop |
| First-OTA CM phase margin | >= 45 deg | 91.8 deg | 91.8 deg | 91.9 deg | extracted int1 | int1_loop |
| Second-integrator phase margin | >= 55 deg | 92.3 deg | 95.4 deg | 91.5 deg | schematic | int2_loop |
| Second-OTA CM phase margin | >= 45 deg | 91.2 deg | 91.7 deg | 91.2 deg | schematic | int2_loop |
| Bias error after trim, 12 mismatch samples | <= 6 % | 3.82 % | 2.61 % | 3.60 % | extracted int1 | trim |
| Bias error before trim, 12 mismatch samples | reported | -5.7 to +8.1 % | +2.5 to +18.5 % | -19.5 to -8.6 % | extracted int1 | trim |
| Bias current after trim, 12 mismatch samples | reported | 1.99 to 2.07 uA | 1.78 to 1.86 uA | 2.19 to 2.27 uA | extracted int1 | trim |
| Bias start-up time | <= 5 us | 0.76 us | 0.85 us | 1.57 us | schematic | startup |
| In-band input noise (estimate) | <= 60 uV | 36.0 uV | 32.7 uV | 39.8 uV | extracted int1 | noise |
| Bootstrapped-switch SFDR | 75 dB (stretch) | 133.5 dB | 123.8 dB | 114.1 dB | extracted bootsw | bootsw_sfdr |
| Failures of the logic bench | 0 | 0 of 279 cases | | | RTL and trim path model | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic |
| Routing violations of cal_sar | 0 | 0 | | | stock OpenROAD flow | flow |
| Setup slack, slow and fast Liberty corners, 5 % derate | >= 0 ns | 55.1 ns | | | stock OpenROAD flow | flow |
| Hold slack, slow and fast Liberty corners, 5 % derate | >= 0 ns | 0.116 ns | | | stock OpenROAD flow | flow |
| Bias drift a cycle where it is read before trim | <= 0.1 % | 0.062 % | 0.073 % | 0.017 % | extracted int1 | trim |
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
corner: bias error after trim, bias error before trim, bias current, and how far the bias still
drifts when it is read), the first integrator's input-referred offset (6 samples at typical, judged
at 3 sigma about the mean) and the comparator's offset at the running and the calibrating input
common mode (6 samples at typical, 3 sigma). All other figures (top's density, calibration and
power, the loops, noise, headroom, settling, SFDR, start-up, the clock and the comparator's
decisions and timing) were run on nominal devices only.

### Crossings

`make crossings` runs each block's shortest bench, then trim and top, once at every combination
of process (ss, tt, ff), supply (1.08, 1.32 V) and temperature (-20, 85 C), and with the passives
against the transistors (ff with wcs, ss with bcs), outside CI. doc/crossings.rst holds every
result, failures too, each with the commit it ran. The comparator missed its decision rows at
1.08 V and 85 C before its loads were mended; that case is now a row of signoff/dsm.toml. Every
block row is met at every crossing and trim runs through everywhere, but the top deck stops with a
timestep too small at 7 of the 14 crossings (it meets every row at the other 7), which is listed (top-crossings in signoff/pending).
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
whole on every configuration in signoff/ (dsm.toml and int1.toml; the limits files are included
by them), and prints what is still pending and the run time of every simulation:

    make check

Both targets make a Python virtual environment in build/venv from requirements.txt (numpy, scipy,
pytest and matplotlib from PyPI) the first time, and reuse it after that. They put build/venv/bin
first on the path, so that the post steps of the benches, which call python3, find those packages.
They need ngspice, Icarus Verilog, KLayout, Magic, netgen, yosys, OpenROAD with its flow scripts
in $FLOW_HOME, `signoff` and a python3 with the venv module on the path. CI runs `.ci/run`, which installs make and python3-venv from Debian where
they are missing, checks for the other tools and calls `make check`. `make layout` writes the
drawn int1 and bootsw into build/gds/ (never committed), and `make picture` renders doc/int1.png.

The project needs `signoff`, its sign-off tool: it runs every bench at the typical, slow and fast
corners (and DRC, LVS and extraction for the drawn cells) and judges each figure against the
specification's limits in signoff/dsm.limits.toml and signoff/int1.limits.toml. The last line
of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. `make check` fails when any configuration ends in
SIGNOFF FAIL or SIGNOFF ERROR.

## Run times

Each figure is the wall time of one tool run in the same `.ci/run` (commit 09c4cf2, on a clean
clone with an empty HOME), read by measure/runtimes.py from the times at which signoff wrote each
run's command and its log; `make check` prints this table. Eight runs shared the machine's eight
cores, one thread each. The whole `.ci/run` took 1863 s (31 minutes) of wall time.

| Bench | Runs | Typical | Slow | Fast | Sum |
|---|---|---|---|---|---|
| dsm: top | 3 | 660 s | 674 s | 671 s | 33.4 min |
| dsm: trim (12 mismatch samples a corner) | 36 | 156 to 178 s | 153 to 177 s | 160 to 187 s | 100.5 min |
| dsm: model (block simulations, model and transistor run) | 3 | 691 s | 697 s | 715 s | 35.0 min |
| dsm: bootsw_sfdr | 3 | 112 s | 109 s | 110 s | 5.5 min |
| dsm: cmp (with 6 mismatch samples and the hot, low-supply row) | 11 | 14 to 17 s | 15 s | 14 to 15 s | 2.8 min |
| dsm: int1_offset (with 6 mismatch samples) | 9 | 9 to 10 s | 9 s | 10 s | 1.4 min |
| dsm: headroom | 3 | 28 s | 24 s | 25 s | 1.3 min |
| dsm: flow (cal_sar through OpenROAD, once) | 1 | 61 s | | | 1.0 min |
| dsm: startup | 12 | 2 to 7 s | 3 to 6 s | 3 to 7 s | 0.9 min |
| dsm: int1_loop | 6 | 8 s | 8 s | 8 to 9 s | 0.8 min |
| dsm: ota1_settle | 3 | 14 s | 15 s | 17 s | 0.8 min |
| dsm: noise | 3 | 13 s | 11 s | 10 s | 0.6 min |
| dsm: int2_loop | 6 | 5 s | 5 to 6 s | 5 to 6 s | 0.5 min |
| dsm: clkgen | 3 | 2 s | 3 s | 3 s | 0.1 min |
| dsm: logic (Icarus, once) | 1 | 0 s | | | 0.0 min |
| dsm: extraction of int1 and bootsw | 2 | | | | 0.0 min |
| int1: DRC | 1 | | | | 0.2 min |
| int1: int1_loop | 6 | 9 to 10 s | 8 to 9 s | 8 to 9 s | 0.9 min |
| dsm: fault ota1_tail_one_unit (make model-check on the copy with the slip, and on a clean copy) | 2 | | | | 1.2 min |
| dsm: fault triode_gates_at_vdd (startup rerun) | 13 | 2 to 5 s | 2 to 5 s | 2 to 5 s | 0.7 min |
| dsm: fault sar_bit_cleared_on_low_q (logic rerun) | 2 | 0 s | | | 0.0 min |
| int1: fault ci1_spine_on_wrong_summing_node | 2 | | | | 0.0 min |
| All runs | 132 | | | | 187.8 min (3.13 h) |

The sum of every run is 3.13 CPU-hours, within the plan's 3.2 but with little to spare, so on a
2-core machine the simulations take about 95 minutes. An earlier run at f7defe7, before the
model's code was tidied, gave the same figures and summed to 2.92 CPU-hours with the same runs,
so run times on this machine vary by about 7 % from one CI run to the next. The LVS, extraction and layout-script
runs took seconds and the pytest tests 13 s. Top takes 660 to 674 s on one thread, and the model
bench 691 to 715 s a corner with its transistor run, both within the plan's 12 minutes in this run.
A third run at bebb193 gave the same figures but took 726 to 747 s a corner for the model bench
(3.11 CPU-hours in all), over its 12 minutes, which is listed as model-run-time in signoff/pending. The
model's planted fault runs its own check (`make model-check`, the block simulations and the model
at typical, without the transistors) in about 36 s a copy. Each trim sample takes 153 to 187 s,
over the plan's 2 minutes; that is listed as trim-run-time in signoff/pending with what was tried,
and doc/failures.rst tells why the trim deck runs gear integration with 1 fF from every node to
ground, which is slower than the sets that stopped some samples. The crossings are outside CI: the 140 runs in doc/crossings.rst
add up to 3.5 CPU-hours, and `make model-sweep` (doc/model_sweep.rst) took 40 CPU-minutes for its
block runs and 26 for its levels.

The bias is read before trim 3.1 us after reset release (8.6 us from the start of the ramp). In a
copy of the trim deck that held reset for 40 us (typical, no mismatch, gear with reltol = 1e-4,
before the layout's clock risers moved) the bias at 8.1 us was within 0.3 % of its value at 38 us,
and the trim rows check in every sample that it drifts under 0.1 % a cycle where it is read.

The top, trim and bootsw_sfdr decks start from a supply at 0 V, and signoff notes that their
operating point at time zero converged only through ngspice's transient fallback. The circuits
are meant to start cold from the supply ramp, so no node is expected to hold a state at that
point.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block; int1, int2 and dsm are the levels above the leaves |
| layout/ | The script that draws int1 and bootsw on the kit's KLayout device cells, and its picture |
| rtl/ | cal_sar, its d_cosim wrapper, the real-number modulator model, and the trim path model with its generated code table |
| benches/ | ngspice decks, one a bench, the model's testbench, and the logic bench's testbenches and script |
| measure/ | Python measurements that the benches' post steps call, the model bench, the flow's report reader and the run-time table |
| crossings/ | The crossings' corners, their runner, the generator of doc/crossings.rst and the model's sweep |
| flow/ | cal_sar's configuration, constraints and hooks for the stock OpenROAD flow, and its script |
| signoff/ | The sign-off configurations, the copied limits and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | Design review, design failures, layout, crossings, the model's sweep, cal_sar and its flow, datasheet and its plots (doc/plots.py) |
