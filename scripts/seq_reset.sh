#!/bin/sh
set -eu
script_name=seq_reset
. scripts/seq_common.sh

unknown=0
for view in rtl gates; do
  run_view "$view" tb/acl_seq_reset_tb.sv
  grep -E '^(unknown output|cold =|reset value)' "$work/$view.log" | sed "s/^/$view: /" || true
  checks=$(figure "$view" checks)
  [ "$checks" -gt 0 ] || fail "no reset check ran on the $view"
  mismatches=$(figure "$view" cold_mismatches)
  [ "$mismatches" -eq 0 ] || fail "cold does not follow mode in $mismatches checks on the $view"
  mismatches=$(figure "$view" reset_mismatches)
  [ "$mismatches" -eq 0 ] || fail "an output left its reset value in $mismatches checks on the $view"
  count=$(figure "$view" unknown_outputs)
  unknown=$((unknown + count))
done

echo "unknown_outputs = $unknown"
