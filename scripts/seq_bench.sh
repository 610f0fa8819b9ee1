#!/bin/sh
set -eu
script_name=seq_bench
. scripts/seq_common.sh

failures=0
for view in rtl gates; do
  run_view "$view" tb/acl_seq_tb.sv
  grep '^FAIL' "$work/$view.log" | sed "s/^/$view: /" || true
  scenarios=$(figure "$view" scenarios)
  [ "$scenarios" -gt 0 ] || fail "no scenario ran on the $view"
  count=$(figure "$view" failures)
  failures=$((failures + count))
  cycles=$(figure "$view" sequence_cycles)
  if [ "$view" = rtl ]; then
    rtl_cycles=$cycles
  elif [ "$cycles" -ne "$rtl_cycles" ]; then
    fail "the gates take $cycles cycles from start to busy low, the RTL $rtl_cycles"
  fi
done

# Rising clk edges from start to busy low with mode = 0. The selftest transient must cover them.
echo "sequence_cycles = $cycles"
echo "failures = $failures"
