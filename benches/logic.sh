#!/bin/sh
# Logic bench: cal_sar around the trim path model, and its reset test, in Icarus
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# compile
iverilog -g2012 -Wall -Wno-timescale -Irtl -o "$out/cal_sar_tb.vvp" rtl/cal_sar.sv rtl/trim_model.sv benches/cal_sar_tb.sv
iverilog -g2012 -Wall -Wno-timescale -o "$out/cal_sar_reset_tb.vvp" rtl/cal_sar.sv benches/cal_sar_reset_tb.sv

# simulate
vvp -n "$out/cal_sar_tb.vvp" > "$out/cal_sar_tb.log"
vvp -n "$out/cal_sar_reset_tb.vvp" > "$out/cal_sar_reset_tb.log"
cat "$out/cal_sar_tb.log" "$out/cal_sar_reset_tb.log"

# A testbench that stops early prints no figure, which must not pass as a clean run.
for figure in failures:cal_sar_tb stress_misses:cal_sar_tb reset_unknowns:cal_sar_reset_tb; do
    name=${figure%%:*}
    log="$out/${figure#*:}.log"
    if [ "$(grep -c "^$name = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
        echo "logic.sh: $log does not hold exactly one line '$name = N'" >&2
        exit 1
    fi
done
