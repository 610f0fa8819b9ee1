#!/bin/sh
set -eu
script_name=seq_bench
. scripts/seq_common.sh

# MODEL
# The bench reads each part's parameters from the files that its model instances name, relative to the root.
bench=tb/acl_seq_tb.sv
model=model/acl_model.sv
[ -f "$model" ] || fail "$model not found"
params=$(sed -n 's/.*PARAMS("\([^"]*\)").*/\1/p' "$bench")
[ -n "$params" ] || fail "$bench names no model parameter file"
for file in $params; do
  [ -f "$file" ] || fail "$file not found"
done

failures=0
for view in rtl gates; do
  run_view "$view" "$bench" "$model"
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
