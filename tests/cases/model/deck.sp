* test deck
.include $ROOT/level.sp
.param cycles = 304
vin in 0 1
xlevel in out level
xbuf out2 out vdd 0 sg13g2_buf_1
.control
op
.endc
.end
