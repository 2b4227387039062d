cd dsm/faults/triode_gates_at_vdd/run/spec/startup/slow_temp_-20_tramp_0.0001 && stdbuf -oL ngspice -b run.sp
