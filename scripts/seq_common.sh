# Sourced by seq_bench.sh and seq_reset.sh from the repository root.

fail() {
  echo "$script_name: $*" >&2
  exit 1
}

# INPUTS
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit_verilog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl=rtl/acl_seq.sv
gates=build/acl_seq/acl_seq.v
for file in "$rtl" "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v"; do
  [ -f "$file" ] || fail "$file not found"
done
[ -f "$gates" ] || fail "$gates not found, run yosys -c rtl/acl_seq.tcl first"
for file in "$rtl" rtl/acl_seq.tcl; do
  if [ "$file" -nt "$gates" ]; then
    fail "$gates is older than $file, run yosys -c rtl/acl_seq.tcl again"
  fi
done

work=${SIGNOFF_DIR:-build/seq/$script_name}
mkdir -p "$work"

# KIT CELL MODELS
# Icarus cannot parse the kit's specify blocks (ifnone on edge paths). They are dropped from a copy,
# and the delayed_ nets that $setuphold would drive are tied back to the pins.
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' \
  "$kit_verilog/sg13g2_stdcell.v" > "$work/sg13g2_stdcell_functional.v" || fail "cannot copy the kit models"
grep -q 'module sg13g2_dfrbpq_1' "$work/sg13g2_stdcell_functional.v" || fail "kit models are empty after the copy"

# COMPILE AND RUN
# run_view VIEW BENCH [SOURCE...]: compiles the bench and any further sources on the RTL or the gates,
# runs it, and keeps its log.
run_view() {
  view=$1
  bench=$2
  shift 2
  if [ "$view" = rtl ]; then
    sources="$rtl"
  else
    sources="$gates $work/sg13g2_stdcell_functional.v $kit_verilog/sg13g2_udp.v"
  fi
  # shellcheck disable=SC2086
  iverilog -g2012 -o "$work/$view.vvp" "$bench" "$@" $sources > "$work/$view.compile.log" 2>&1 \
    || { cat "$work/$view.compile.log" >&2; fail "$bench does not compile on the $view"; }
  vvp -n "$work/$view.vvp" > "$work/$view.log" 2>&1 \
    || { cat "$work/$view.log" >&2; fail "$bench stopped with an error on the $view"; }
}

# figure VIEW NAME: the value of one "NAME = N" line in that view's log, or a failure.
figure() {
  value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$work/$1.log")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] \
    || { cat "$work/$1.log" >&2; fail "no single '$2 = N' line in the $1 run"; }
  echo "$value"
}
