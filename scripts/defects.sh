#!/bin/sh
# Run from the repository root: sh scripts/defects.sh [NAME ...]
set -u

script_name=defects

fail() {
  echo "$script_name: $*" >&2
  exit 1
}

# DEFECTS AND THEIR FAULT CODES
# fault0 = 1 (cold below the low edge), fault1 = 2 (cold above the high edge), fault2 = 4 (ambient not low)
expected_code() {
  case "$1" in
    trim_msb_stuck_low) echo 1 ;;
    s1_never_closes) echo 4 ;;
    *) return 1 ;;
  esac
}

names=${*:-"trim_msb_stuck_low s1_never_closes"}
for name in $names; do
  expected_code "$name" > /dev/null || fail "$name is not a known defect"
  [ -f "tests/defects/$name.patch" ] || fail "tests/defects/$name.patch not found"
done
git rev-parse --verify -q HEAD > /dev/null || fail "not in a git repository with a commit"

root=$(pwd)
mkdir -p build/defects

# ONE DEFECT
# The copy is HEAD's tree, so a patch or a change that is not committed is not tested.
run_defect() {
  name=$1
  copy=$root/build/defects/$name
  log=$root/build/defects/$name.log
  rm -rf "$copy" && mkdir -p "$copy/build/tmp" || return 1
  {
    git archive HEAD | tar -x -C "$copy" &&
      cd "$copy" &&
      patch -p1 --forward --batch < "tests/defects/$name.patch" &&
      TMPDIR=$copy/build/tmp make seq layout extract
  } > "$log" 2>&1 || { echo "$name: the patch did not apply or the copy did not build, see $log" >&2; return 1; }

  # signoff sim exits 1 on the missed self-test row that a defect must give, so its status is not used;
  # the verdict needs the figure line.
  (cd "$copy" && TMPDIR=$copy/build/tmp signoff sim signoff/arl_cold_load.toml selftest --corner typ -j 1 \
    --out build/sim/selftest) > "$copy/sim.log" 2>&1
  echo "$name: run folder $copy/build/sim/selftest/spec/selftest/typ"
  python3 "$root/scripts/defect_verdict.py" "$copy/sim.log" --name "$name" --expect "$(expected_code "$name")"
}

# SIDE BY SIDE
pids=""
for name in $names; do
  run_defect "$name" > "build/defects/$name.verdict" 2>&1 &
  pids="$pids $!"
done

status=0
for pid in $pids; do
  wait "$pid" || status=1
done
for name in $names; do
  cat "build/defects/$name.verdict"
done
[ "$status" -eq 0 ] || fail "a defect was not caught as expected or could not run"
echo "$script_name: every defect ended with pass = 0 and its fault code"
