#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
platform=$flow_home/platforms/ihp-sg13g2

# TOOLS
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "missing flow: $flow_home/Makefile"; exit 1; }

# STOCK FLOW
# One thread, so that the flow leaves room for the other benches.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
     NUM_CORES=1 finish > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log"
  echo "the flow failed, log in $work/orfs.log"
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

# TIMING AT EACH CORNER
results=$work/orfs/results/ihp-sg13g2/clearshuffle_logic/base
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner CORNER_LIB=$lib RESULTS_DIR=$results FLOW_SDC=$root/flow/clearshuffle_logic.sdc \
       openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log"
    echo "timing at $corner failed"
    exit 1
  fi
done

# FIGURES
python3 flow/report.py "$work"
