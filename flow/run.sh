#!/usr/bin/env bash
# cal_sar through the stock ORFS flow into $SIGNOFF_DIR, the folder given, or build/flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
out=${SIGNOFF_DIR:-${1:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in
  /opt/orfs/*|"$flow_home"/*) echo "flow: will not write into $out" >&2; exit 2 ;;
esac

# A fresh run, because make would keep stages that an earlier configuration built
for kind in logs objects reports results; do
  rm -rf "$out/$kind/ihp-sg13g2/cal_sar"
done

# signoff grants a command one core and says so in OMP_NUM_THREADS
threads=()
if [ -n "${SIGNOFF_DIR:-}" ] && [ -n "${OMP_NUM_THREADS:-}" ]; then
  threads=(NUM_CORES="$OMP_NUM_THREADS")
fi

start=$(date +%s)
if ! (cd "$out" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" "${threads[@]}" finish) >"$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: a step of the flow failed; the whole log is $out/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s, log in $out/flow.log" >&2

cd "$root"
python3 -m measure.flow "$out/reports/ihp-sg13g2/cal_sar/base" "$out/logs/ihp-sg13g2/cal_sar/base"
