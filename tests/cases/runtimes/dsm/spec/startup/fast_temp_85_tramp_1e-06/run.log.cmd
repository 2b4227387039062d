cd dsm/spec/startup/fast_temp_85_tramp_1e-06 && stdbuf -oL ngspice -b run.sp
