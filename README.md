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
9dd05c6), in ngspice. The first integrator (int1, with its two bootstrapped switches) is drawn,
and every bench that holds it simulates its extracted netlist (capacitance only): int1_loop,
noise, headroom, ota1_settle, int1_offset, trim and top; bootsw_sfdr simulates the extracted
bootsw. The other blocks are transistor-level schematics. The real-number model is not built yet.
Each figure is the worst over the temperatures, ramps and mismatch samples that its bench runs at
that corner, and the last columns name the view and the bench.

| Figure | Limit | Typical | Slow | Fast | View | Bench |
|---|---|---|---|---|---|---|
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
| Bias drift a cycle where it is read before trim | <= 0.1 % | 0.062 % | 0.073 % | 0.017 % | extracted int1 | trim |
| Bias start-up time | <= 5 us | 0.76 us | 0.85 us | 1.57 us | schematic | startup |
| In-band input noise (estimate) | <= 60 uV | 36.0 uV | 32.7 uV | 39.8 uV | extracted int1 | noise |
| Bootstrapped-switch SFDR | 75 dB (stretch) | 133.5 dB | 123.8 dB | 114.1 dB | extracted bootsw | bootsw_sfdr |
| Worst bootsw terminal voltage | <= 1.6 V | 1.42 V | 1.33 V | 1.49 V | extracted bootsw | bootsw_sfdr |
| ota1 pair and load margins at the -6 dBFS peaks | >= 0 mV | 138 and 152 mV | 235 and 56 mV | 31 and 245 mV | extracted int1 | headroom |
| First-integrator offset, nominal | within 10 mV | 0.75 mV | 0.80 mV | 0.80 mV | extracted int1 | int1_offset |
| First-integrator offset, 3 sigma of 6 samples | within 10 mV | -2.4 to +3.5 mV | | | extracted int1 | int1_offset |
| Comparator wrong decisions at 1 mV, running and calibrating CM | 0 | 0 | 0 | 0 | schematic | cmp |
| Comparator offset, 3 sigma of 6 samples, running and calibrating CM | within 4.5 mV | -3.9 to +3.2 mV | | | schematic | cmp |
| First-integrator settling error, 0.75 V step | reported | 103 uV | 286 uV | 108 uV | extracted int1 | ota1_settle |
| Peak SNDR at -6 dBFS (model) | >= 60 dB | not built | | | | model |

`signoff run signoff/int1.toml` in the same run gave SIGNOFF PASS for the drawn int1: no DRC
error, an LVS match, capacitance extraction, int1_gain at least 43.2 dB (worst, slow at 85 C)
against 36 dB, and its planted layout fault caught by LVS. Power at slow and fast is printed by the same
top runs and judged only at typical. The noise figure is an estimate from .noise of the first
integrator frozen in its integrating phase (the voltage across Cs1, in band directly and 1/OSR of
its integral above the band), plus kT/C of the sampling phase and the summing-node currents as a
charge per cycle, because ngspice has no periodic noise analysis; doc/failures.rst tells how the
earlier estimate went wrong. Every figure that misses, and every part not built yet, is listed in
signoff/pending, which CI prints. The datasheet is doc/datasheet.rst, the layout doc/layout.rst,
and cal_sar's run through the stock OpenROAD flow (`make flow`) doc/flow.rst.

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

## Running it

The main job runs the whole modulator at the typical corner, from a cold supply ramp through the
bias search to 256 cycles of bitstream, and prints cal_cycles, density_err and power_uw:

    make top

The logic bench runs cal_sar around a real-number model of the trim path, and its reset test, in
Icarus Verilog in under a second, and prints failures and reset_unknowns. Both are described in
"cal_sar, the bias trim search".

    make logic

The full check builds the logic and the layout, runs the measurement tests, runs `signoff run`
whole on every configuration in signoff/ (dsm.toml and int1.toml; the limits files are included
by them), and prints what is still pending and the run time of every simulation:

    make check

Both targets make a Python virtual environment in build/venv from requirements.txt (numpy, scipy,
pytest and matplotlib from PyPI) the first time, and reuse it after that. They put build/venv/bin
first on the path, so that the post steps of the benches, which call python3, find those packages.
They need ngspice, Icarus Verilog, KLayout, Magic, netgen, `signoff` and a python3 with the venv
module on the path. CI runs `.ci/run`, which installs make and python3-venv from Debian where
they are missing, checks for the other tools and calls `make check`. `make layout` writes the
drawn int1 and bootsw into build/gds/ (never committed), and `make picture` renders doc/int1.png.

The project needs `signoff`, its sign-off tool: it runs every bench at the typical, slow and fast
corners (and DRC, LVS and extraction for the drawn cells) and judges each figure against the
specification's limits in signoff/dsm.limits.toml and signoff/int1.limits.toml. The last line
of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. `make check` fails when any configuration ends in
SIGNOFF FAIL or SIGNOFF ERROR.

## Run times

Each figure is the wall time of one tool run in the same `.ci/run` (commit 9dd05c6, on a clean
clone with an empty HOME), read by measure/runtimes.py from the times at which signoff wrote each
run's command and its log; `make check` prints this table. Eight runs shared the machine's eight
cores, one thread each. The whole `.ci/run` took 1185 s (20 minutes) of wall time.

| Bench | Runs | Typical | Slow | Fast | Sum |
|---|---|---|---|---|---|
| dsm: top | 3 | 683 s | 700 s | 697 s | 34.7 min |
| dsm: trim (12 mismatch samples a corner) | 36 | 150 to 185 s | 156 to 194 s | 141 to 153 s | 96.6 min |
| dsm: bootsw_sfdr | 3 | 114 s | 109 s | 108 s | 5.5 min |
| dsm: ota1_settle | 3 | 43 s | 45 s | 39 s | 2.1 min |
| dsm: headroom | 3 | 30 s | 27 s | 33 s | 1.5 min |
| dsm: cmp (with 6 mismatch samples and the hot, low-supply row) | 11 | 15 to 22 s | 21 s | 15 to 18 s | 3.2 min |
| dsm: int1_offset (with 6 mismatch samples) | 9 | 9 to 12 s | 10 s | 10 s | 1.5 min |
| dsm: int1_loop | 6 | 12 s | 10 to 11 s | 13 to 16 s | 1.2 min |
| dsm: int2_loop | 6 | 6 to 9 s | 6 to 8 s | 7 to 9 s | 0.8 min |
| dsm: noise | 3 | 9 s | 9 s | 9 s | 0.5 min |
| dsm: startup | 12 | 2 to 5 s | 2 to 5 s | 2 to 5 s | 0.7 min |
| dsm: clkgen | 3 | 3 s | 4 s | 4 s | 0.2 min |
| dsm: extraction of int1 and bootsw | 2 | | | | 0.0 min |
| int1: DRC | 1 | | | | 0.2 min |
| int1: int1_loop | 6 | 10 to 12 s | 11 s | 9 to 15 s | 1.1 min |
| dsm: fault triode_gates_at_vdd (startup rerun) | 13 | 2 to 6 s | 3 to 6 s | 2 to 9 s | 0.9 min |
| int1: fault ci1_spine_on_wrong_summing_node | 2 | | | | 0.1 min |
| All runs | 123 | | | | 150.7 min (2.51 h) |

The sum of every run is 2.51 CPU-hours, within the plan's 3.2, so on a 2-core machine the
simulations take about 75 minutes. The LVS, extraction and layout-script runs took seconds and
the pytest tests 6 s. Top takes 683 to 700 s on one thread, within the plan's 12 minutes. Each
trim sample takes 141 to 194 s, over the plan's 2 minutes; that is listed as trim-run-time in
signoff/pending with what was tried, and doc/failures.rst tells why the trim deck runs gear
integration with 1 fF from every node to ground, which is slower than the sets that stopped some
samples. The crossings are outside CI: the 140 runs in doc/crossings.rst add up to 3.5 CPU-hours, and
doc/crossings.rst gives each run's time.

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
| rtl/ | cal_sar, its d_cosim wrapper, and the trim path model with its generated code table |
| benches/ | ngspice decks, one a bench, and the logic bench's testbenches and script |
| measure/ | Python measurements that the benches' post steps call, and the run-time table |
| crossings/ | The crossings' corners, their runner and the generator of doc/crossings.rst |
| signoff/ | The sign-off configurations, the copied limits and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | Design review, design failures, layout, crossings, datasheet and its plots (doc/plots.py) |
