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
unless the source column says otherwise. Nothing is extracted yet, and the real-number model is
not built. The run column names the command that made the figure.

| Figure | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Density error, +0.25 FS DC, 256 cycles | <= 0.02 | 0 | | | top |
| Calibration, cycles after reset | <= 64 | 41 | | | top |
| Total power | <= 60 uW | 28.6 uW | | | top |
| First-OTA gain | >= 36 dB | 44.8 dB | | | int1_loop |
| First-integrator phase margin | >= 55 deg | 90.8 deg | | | int1_loop |
| First-OTA CM phase margin | >= 45 deg | 92.2 deg | | | int1_loop |
| Second-integrator phase margin | >= 55 deg | 92.4 deg | | | int2_loop |
| Second-OTA CM phase margin | >= 45 deg | 91.1 deg | | | int2_loop |
| Bias error after trim (no mismatch) | <= 6 % | 1.06 % | | | trim |
| Bias error before trim (no mismatch) | reported | +2.99 % | | | trim |
| Bias start-up time | <= 5 us | 0.76 us | 0.80 us | 1.57 us | startup |
| In-band input noise (estimate) | <= 60 uV | 344 uV | | | noise |
| Bootstrapped-switch SFDR | 75 dB (stretch) | | | | bootsw_sfdr |
| Peak SNDR at -6 dBFS (model) | >= 60 dB | not built | | | model |

The noise figure is an estimate from .noise of the first integrator frozen in its integrating
phase plus kT/C of the sampling phase, because ngspice has no periodic noise analysis. It misses
its limit, and the cause is in doc/failures.rst. Every figure that misses, and every part not
built yet, is listed in signoff/pending, which CI prints.

## Running it

The main job runs the whole modulator at the typical corner, from a cold supply ramp through the
bias search to 256 cycles of bitstream, and prints cal_cycles, density_err and power_uw:

    make top

The tests build the logic, run the measurement tests and the whole sign-off, and print what is
still pending:

    .ci/run

`.ci/run` makes a Python virtual environment in build/venv and then calls `make check`. It needs
ngspice, Icarus Verilog and `signoff` on the path. `signoff` is the project's sign-off tool: it
runs every bench at the typical, slow and fast corners and judges each figure against the
specification's limits in signoff/dsm.limits.toml. The last line of its output is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Run times

Times are on one thread of this machine, for one run of each bench.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| top | | | |
| trim (one sample) | | | |
| startup (one ramp) | | | |
| int1_loop | | | |
| noise | | | |
| bootsw_sfdr | | | |

The plan budgets top at 6 minutes on one thread. A 10 us slice at the slow corner
(`signoff sim signoff/dsm.toml top --corner slow --at cycles=13`) took 81 s with the final deck,
about 8 s per simulated microsecond, so the budget is not met. Almost all of the time is spent in
device evaluation, and most time steps fall near logic edges. The miss is listed in
signoff/pending, and doc/failures.rst records what was tried.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block; int1, int2 and dsm are the levels above the leaves |
| rtl/ | cal_sar and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| measure/ | Python measurements that the benches' post steps call |
| signoff/ | The sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests of the measurements, and the planted faults |
| doc/ | Design review, design failures |
