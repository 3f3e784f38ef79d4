#!/bin/sh
# The controller's command bench (signoff bench 'rtl', no corners): builds the Verilator bench and the
# Icarus reset test from source, runs both and prints their figures. Exits non-zero when a build or a
# run fails, or when a figure is missing from a run's output.
set -e
make -s rtl >&2
out=$(build/rtl/Vtb_ash_ctrl) || { echo "$out" >&2; echo "controller bench failed to run" >&2; exit 1; }
echo "$out" | grep '^FAIL' | head -40 >&2 || true
failures=$(echo "$out" | sed -n 's/^failures = \([0-9]*\)$/\1/p')
codes=$(echo "$out" | sed -n 's/^codes_checked = \([0-9]*\)$/\1/p')
rst=$(vvp -n build/rtl/tb_reset) || { echo "$rst" >&2; echo "reset test failed to run" >&2; exit 1; }
unknowns=$(echo "$rst" | sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p')
if [ -z "$failures" ] || [ -z "$codes" ] || [ -z "$unknowns" ]; then
  echo "a figure is missing from the bench output" >&2
  exit 1
fi
echo "$out" | grep '^r8_' || { echo "the R8 comparison printed nothing" >&2; exit 1; }
echo "failures = $failures"
echo "codes_checked = $codes"
echo "reset_unknowns = $unknowns"
