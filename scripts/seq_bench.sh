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
done

echo "failures = $failures"
