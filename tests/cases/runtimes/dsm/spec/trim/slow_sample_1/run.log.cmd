cd dsm/spec/trim/slow_sample_1 && stdbuf -oL ngspice -b run.sp
