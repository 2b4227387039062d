* top on the drawn modulator: its flat extraction holds the wiring between the blocks

* +0.25 FS DC: 0.125 V differential around 0.25 V
.param vin_p = 0.3125 vin_n = 0.1875
.include $ROOT/benches/modulator_cold_start.inc
.include $ROOT/benches/top_run.inc
.end
