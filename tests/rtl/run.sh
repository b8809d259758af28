#!/usr/bin/env bash
# Calibration testbench in Icarus with a behavioural detector, and the d_cosim object for the benches
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
mkdir -p build/rtl

iverilog -g2012 -Wall -o build/rtl/tb_limqa_cal rtl/limqa_cal.sv tests/rtl/tb_limqa_cal.sv
iverilog -g2012 -o build/rtl/limqa_cal_cosim rtl/limqa_cal_cosim.sv

vvp -n build/rtl/tb_limqa_cal > build/rtl/tb_limqa_cal.log
grep '^FAIL' build/rtl/tb_limqa_cal.log || true

# a run that stopped before its summary counts as one that could not run
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' build/rtl/tb_limqa_cal.log)
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' build/rtl/tb_limqa_cal.log)
if [[ -z $failures || -z $unknowns ]]; then
  echo "run.sh: testbench gave no summary" >&2
  exit 1
fi
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
