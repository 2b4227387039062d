cd dsm/spec/trim/typical_sample_1 && stdbuf -oL ngspice -b run.sp
