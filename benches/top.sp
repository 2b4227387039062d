* top: whole modulator from a cold supply ramp, calibration by cal_sar, +0.25 FS DC

* +0.25 FS DC: 0.125 V differential around 0.25 V
.param vin_p = 0.3125 vin_n = 0.1875
.include $ROOT/benches/modulator_cold_start.inc

* the estimated wiring between the blocks, around the extracted leaves
.include $ROOT/benches/dsm_wires.inc

.include $ROOT/benches/top_run.inc
.end
