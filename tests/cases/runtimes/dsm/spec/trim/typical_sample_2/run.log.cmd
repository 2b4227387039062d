cd dsm/spec/trim/typical_sample_2 && stdbuf -oL ngspice -b run.sp
