#!/bin/sh
set -eu

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# INPUTS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile in $FLOW_HOME"
for tool in make openroad python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the repository root"

work=${SIGNOFF_DIR:-build/flow}
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac
orfs_home=$work/orfs
results=$orfs_home/results/ihp-sg13g2/acl_seq/base

# Every run starts from an empty work folder, because the flow's make rules do not see a change to config.mk.
rm -rf "$orfs_home"
mkdir -p "$orfs_home"

# Yosys's abc hangs when TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"

orfs() {
  make --no-print-directory -C "$orfs_home" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs_home" "$@"
}

# FLOW
orfs finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
}
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done

# TIMING
for corner in slow fast; do
  name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(orfs -s "print-$name" | sed -n "s/^$name: *\(.*[^ ]\) *$/\1/p")
  [ -f "$liberty" ] || fail "no single Liberty file for the $corner corner (got '$liberty')"
  FLOW_RESULTS=$results TIMING_LIBERTY=$liberty FLOW_SDC=$root/flow/acl_seq.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/seq_timing.tcl" > "$work/timing_$corner.rpt" 2>&1 || {
    tail -n 20 "$work/timing_$corner.rpt" >&2
    fail "timing at the $corner corner stopped"
  }
done

# ROUTING CHECK
rm -f "$work/drc.rpt"
FLOW_RESULTS=$results DRC_REPORT=$work/drc.rpt \
  openroad -no_init -threads "$NUM_CORES" -exit "$root/flow/seq_drc.tcl" > "$work/drc.log" 2>&1 || {
  tail -n 20 "$work/drc.log" >&2
  fail "the DRC check stopped"
}

# FIGURES
python3 "$root/flow/seq_flow_figures.py" --drc "$work/drc.rpt" "$work/timing_slow.rpt" "$work/timing_fast.rpt"
