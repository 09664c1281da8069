#!/usr/bin/env bash
# The digital block's logic checks (issue 7): ccpc's Verilog view of pfd_div8 simulated in Icarus on the kit's own
# sc_hd models, and its two views shown equal by Yosys and netgen (equiv.sh). `make logic` runs it on $(B).
# usage: tests/logic/run.sh VERILOG SPICE RUNDIR [CHECK ...]
#   VERILOG, SPICE  pfd_div8.v and pfd_div8.spice as ccpc writes them
#   RUNDIR          made afresh; everything the checks write goes there (a folder under the build folder)
#   CHECK           div8 (the divider), phase (PFD sense, reset, complements at exact phase offsets), freq (the
#                   sign under a frequency difference), equiv (the two views, and the Verilog with each planted
#                   bug of tests/cases/logic/*.patch, which must not match); all four when none is named
# Prints one PASS or FAIL line a check; exits 1 when any check fails, 2 on bad input.
# The kit's models are read where the kit keeps them ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog), never
# copied: compiled FUNCTIONAL with power pins (VDD/VSS on supply nets) and UNIT_DELAY: every flip-flop's
# clock-to-Q and reset-to-Q one unit delay (UD ns), every gate none, so pulse widths come out in exact multiples.
set -uo pipefail
[ $# -ge 3 ] || { echo "tests/logic/run.sh: want VERILOG SPICE RUNDIR [CHECK ...], got $# arguments" >&2; exit 2; }
v=$1 sp=$2 run=$3
[ -n "$run" ] || { echo "tests/logic/run.sh: RUNDIR is empty" >&2; exit 2; }
shift 3
checks=("$@")
[ ${#checks[@]} -gt 0 ] || checks=(div8 phase freq equiv)
here=$(cd "$(dirname "$0")" && pwd)
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A" >&2
  exit 2
fi
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$v" "$sp" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || { echo "tests/logic/run.sh: $f is missing (make logic writes the views with ccpc)" >&2; exit 2; }
done
for t in iverilog vvp yosys netgen; do
  command -v "$t" > /dev/null || { echo "tests/logic/run.sh: $t is not on PATH" >&2; exit 2; }
done
for c in "${checks[@]}"; do
  case $c in div8 | phase | freq | equiv) ;; *) echo "tests/logic/run.sh: unknown check '$c': use div8, phase, freq or equiv" >&2; exit 2 ;; esac
done
v=$(realpath "$v") sp=$(realpath "$sp")
rm -rf "$run"
mkdir -p "$run" || { echo "tests/logic/run.sh: cannot make the run folder $run" >&2; exit 2; }
# absolute: git takes only absolute ceiling folders (the equiv check's patches)
run=$(cd "$run" && pwd)
ud=1 # the unit delay (ns), one a flip-flop: the divider's ripple (3 ns) stays inside a CKV period at 128 MHz (7.8 ns)
fail=0
pass() { echo "PASS $*"; }
miss() { echo "FAIL $*"; fail=1; }

# one testbench: compile, run, pass its PASS/FAIL lines on; it must end with its END line and as many verdicts as
# that line counts (a testbench cut short fails)
icarus() {
  local tb=$1 d=$run/$1
  mkdir -p "$d"
  if ! iverilog -g2012 -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY="#$ud" -DUD="$ud.0" -I "$here" -o "$d/sim.vvp" \
    -s "$tb" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$v" "$here/pfd_watch.v" "$here/$tb.v" > "$d/compile.txt" 2>&1; then
    miss "$tb: Icarus did not compile it (see $d/compile.txt)"
    return
  fi
  (cd "$d" && vvp -n sim.vvp > sim.txt 2>&1)
  grep -E '^(PASS|FAIL) ' "$d/sim.txt"
  grep -q '^FAIL ' "$d/sim.txt" && fail=1
  local want got
  want=$(sed -n 's/^END [a-z0-9_]* checks=\([0-9]*\)$/\1/p' "$d/sim.txt")
  got=$(grep -cE '^(PASS|FAIL) ' "$d/sim.txt")
  if [ -z "$want" ] || [ "$want" -eq 0 ] || [ "$got" != "$want" ]; then
    miss "$tb: ended with $got of ${want:-no} verdicts (see $d/sim.txt)"
  fi
}

# the two views, then planted bugs in the Verilog view that must not match: each a patch in tests/cases/logic/
# (`deliberate test bug` on its first line), applied with git apply (no fuzz) to a copy of the view; a patch that no
# longer applies exactly, or that leaves the copy as it was, fails
equiv() {
  local out
  out=$("$here/equiv.sh" "$v" "$sp" "$run/equiv/views" 2>&1)
  case $? in
    0) pass "equiv: Yosys's netlist of pfd_div8.v matches ccpc's pfd_div8.spice in netgen, instance for instance and net for net ($out)" ;;
    *) miss "equiv: the two views of pfd_div8 do not match ($out)" ;;
  esac
  local p name what d m
  # the fixed list: every one runs, and a patch in the folder that is not listed is an error too
  local names=(moved_net swapped_clocks swapped_pins other_cell)
  for p in "$here"/../cases/logic/*.patch; do
    [ -e "$p" ] || continue
    name=$(basename "$p" .patch)
    [[ " ${names[*]} " == *" $name "* ]] || miss "equiv: $p is in no list: add it to the equiv check of tests/logic/run.sh"
  done
  for name in "${names[@]}"; do
    p=$(cd "$here/../cases/logic" && pwd)/$name.patch
    [ -f "$p" ] || { miss "equiv: the planted bug $p is missing"; continue; }
    what=$(sed -n '1s/^deliberate test bug: \([^(;]*\).*/\1/p' "$p" | sed 's/ *$//')
    if [ -z "$what" ]; then
      miss "equiv: $p does not open with 'deliberate test bug: <what it breaks>'"
      continue
    fi
    # the copy stands beside the comparison's run folder, which equiv.sh makes afresh
    d=$run/equiv/src/$name
    mkdir -p "$d" && cp "$v" "$d/pfd_div8.v"
    # git finds no repository above the copy (inside one, git apply skips a path outside the current folder)
    if ! (cd "$d" && GIT_CEILING_DIRECTORIES=$(dirname "$d") git apply --check "$p" && GIT_CEILING_DIRECTORIES=$(dirname "$d") git apply "$p") > "$d/apply.txt" 2>&1; then
      miss "equiv: $name.patch no longer applies exactly to $v (see $d/apply.txt; update tests/cases/logic)"
      continue
    fi
    m=$d/pfd_div8.v
    if cmp -s "$m" "$v"; then
      miss "equiv: $name.patch left $v as it was (update tests/cases/logic)"
      continue
    fi
    out=$("$here/equiv.sh" "$m" "$sp" "$run/equiv/$name" 2>&1)
    case $? in
      1) pass "equiv: $what is caught ($name.patch; $out)" ;;
      0) miss "equiv: $what is NOT caught: the views still match ($name.patch; $out)" ;;
      *) miss "equiv: $what: the comparison did not run ($name.patch; $out)" ;;
    esac
  done
}

for c in "${checks[@]}"; do
  case $c in
    div8) icarus tb_div8 ;;
    phase) icarus tb_pfd_phase ;;
    freq) icarus tb_pfd_freq ;;
    equiv) equiv ;;
  esac
done
exit $fail
