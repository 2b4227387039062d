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

Every figure below is from the transistor-level schematic with estimated wire loads, in ngspice,
from one run of `.ci/run` (the whole `signoff run signoff/dsm.toml`) on a clean clone. Nothing is
extracted yet, and the real-number model is not built. Each figure is the worst over the
temperatures, ramps and mismatch samples that its bench runs at that corner, and the last column
names the bench.

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Density error, +0.25 FS DC, 256 cycles | <= 0.02 | 0.0039 | 0 | 0.0039 | top |
| Calibration, clock cycles after reset release | <= 64 | 41 | 41 | 41 | top |
| Total power | <= 60 uW (typical) | 28.6 uW | 22.0 uW | 37.2 uW | top |
| First-OTA gain | >= 36 dB | 44.9 dB | 43.6 dB | 45.5 dB | int1_loop |
| First-integrator phase margin | >= 55 deg | 90.8 deg | 92.7 deg | 90.2 deg | int1_loop |
| First-OTA CM phase margin | >= 45 deg | 92.3 deg | 92.1 deg | 92.6 deg | int1_loop |
| Second-integrator phase margin | >= 55 deg | 92.3 deg | 95.4 deg | 91.5 deg | int2_loop |
| Second-OTA CM phase margin | >= 45 deg | 91.2 deg | 91.7 deg | 91.2 deg | int2_loop |
| Bias error after trim, 12 mismatch samples | <= 6 % | 2.22 % | 2.66 % | 3.38 % | trim |
| Bias error before trim, 12 mismatch samples | reported | -6.4 to +7.3 % | +1.4 to +17.2 % | -19.9 to -9.1 % | trim |
| Bias start-up time | <= 5 us | 0.76 us | 0.85 us | 1.57 us | startup |
| In-band input noise (estimate) | <= 60 uV | 345 uV | 314 uV | 692 uV | noise |
| Bootstrapped-switch SFDR | 75 dB (stretch) | 132.7 dB | 123.9 dB | 119.2 dB | bootsw_sfdr |
| Peak SNDR at -6 dBFS (model) | >= 60 dB | not built | | | model |

Power at slow and fast is printed by the same top runs and judged only at typical. The noise
figure is an estimate from .noise of the first integrator frozen in its integrating phase plus
kT/C of the sampling phase, because ngspice has no periodic noise analysis. It misses its limit,
and doc/failures.rst gives the cause. Every figure that misses, and every part not built yet, is
listed in signoff/pending, which CI prints. The datasheet is doc/datasheet.rst.

## Running it

The main job runs the whole modulator at the typical corner, from a cold supply ramp through the
bias search to 256 cycles of bitstream, and prints cal_cycles, density_err and power_uw:

    make top

The full check builds the logic, runs the measurement tests, runs `signoff run` whole on every
configuration in signoff/ (each *.toml there except the limits files), and prints what is still
pending and the run time of every simulation:

    make check

Both targets make a Python virtual environment in build/venv from requirements.txt (numpy, scipy,
pytest and matplotlib from PyPI) the first time, and reuse it after that. They put build/venv/bin
first on the path, so that the post steps of the benches, which call python3, find those packages.
ngspice, Icarus Verilog, `signoff` and a python3 with the venv module must be on the path. CI runs
`.ci/run`, which checks for those tools and calls `make check`.

`signoff` is the project's sign-off tool: it runs every bench at the typical, slow and fast
corners and judges each figure against the specification's limits in signoff/dsm.limits.toml.
The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. `make check` fails when any
configuration ends in SIGNOFF FAIL or SIGNOFF ERROR.

## Run times

Each figure is the wall time of one ngspice run in the same `.ci/run`, read from the times at which
its deck and its log were last written. Eight runs shared the machine's eight cores, so each run
had one thread. The whole `.ci/run` took 23 minutes.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| top | 721 s | 707 s | 697 s |
| trim (each of 12 samples) | 212 to 251 s | 208 to 238 s | 210 to 261 s |
| startup (each of 4 runs) | 2 to 5 s | 2 to 5 s | 2 to 5 s |
| int1_loop (each of 2 temperatures) | 15 to 16 s | 15 to 16 s | 15 to 16 s |
| int2_loop (each of 2 temperatures) | 5 to 6 s | 5 to 6 s | 5 s |
| noise | 7 s | 7 s | 7 s |
| bootsw_sfdr | 94 s | 94 s | 93 s |
| headroom | 21 s | 20 s | 19 s |
| ota1_settle | 35 s | 37 s | 36 s |
| clkgen | 2 s | 3 s | 2 s |

The plan budgets top at 6 minutes on one thread. A 10 us slice at the slow corner
(`signoff sim signoff/dsm.toml top --corner slow --at cycles=13`) took 81 s with the final deck,
about 8 s per simulated microsecond, and the whole run takes about 12 minutes, so the budget is
not met. Profiling the slice put 88 % of the time in device evaluation. The miss is listed in
signoff/pending, and doc/failures.rst records what was tried.

The top, trim and bootsw_sfdr decks start from a supply at 0 V, and signoff notes that their
operating point at time zero converged only through ngspice's transient fallback. The circuits
are meant to start cold from the supply ramp, so no node is expected to hold a state at that
point.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block; int1, int2 and dsm are the levels above the leaves |
| rtl/ | cal_sar and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| measure/ | Python measurements that the benches' post steps call |
| signoff/ | The sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests of the measurements, and the planted faults |
| doc/ | Design review, design failures, datasheet and its plots (made by doc/plots.py) |
