#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
rtl="rtl/clearshuffle_logic.sv rtl/prbs15.sv rtl/barrel_shifter.sv rtl/clock_gate.sv"
mkdir -p "$work"

for tool in make verilator python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
test -f model/clearshuffle_sar_model.sv || { echo "missing model: model/clearshuffle_sar_model.sv"; exit 1; }

# LINT
# A lint warning in the RTL counts as one failure of the bench.
lint_failures=0
if ! make --no-print-directory lint > "$work/lint.log" 2>&1; then
  cat "$work/lint.log"
  lint_failures=1
fi

# BUILD
# One job and one thread, so that the bench leaves room for the others.
rm -rf "$work/obj"
if ! verilator --binary --timing --timescale 1ns/1ps -j 1 --threads 1 --top-module logic_tb --Mdir "$work/obj" \
     benches/logic_tb.sv model/clearshuffle_sar_model.sv $rtl > "$work/build.log" 2>&1; then
  tail -n 40 "$work/build.log"
  echo "Verilator could not build the logic testbench"
  exit 1
fi

# SIMULATE
if ! "$work/obj/Vlogic_tb" > "$work/simulation.log" 2>&1; then
  tail -n 40 "$work/simulation.log"
  echo "the logic testbench stopped"
  exit 1
fi

if [ "$lint_failures" -ne 0 ]; then
  echo "failure: lint: verilator -Wall warns on the RTL"
fi
python3 benches/logic_report.py failures "$work/simulation.log" --extra "$lint_failures"
