#!/usr/bin/env bash
# The digital block's logic checks (issue 7): ccpc's Verilog view of pfd_div8 simulated in Icarus on the kit's own
# sc_hd models, and its two views shown equal by Yosys and netgen (equiv.sh). `make logic` runs it on $(B).
# usage: tests/logic/run.sh VERILOG SPICE RUNDIR [CHECK ...]
#   VERILOG, SPICE  pfd_div8.v and pfd_div8.spice as ccpc writes them
#   RUNDIR          made afresh; everything the checks write goes there (a folder under the build folder)
#   CHECK           div8 (the divider), phase (PFD sense, reset, complements at exact phase offsets), freq (the
#                   sign under a frequency difference), equiv (the two views, and edited Verilog that must not
#                   match); all four when none is named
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

# the two views, then edited copies of the Verilog that must not match (one edit each, checked to have applied)
equiv() {
  local out
  out=$("$here/equiv.sh" "$v" "$sp" "$run/equiv/views" 2>&1)
  case $? in
    0) pass "equiv: Yosys's netlist of pfd_div8.v matches ccpc's pfd_div8.spice in netgen, instance for instance and net for net ($out)" ;;
    *) miss "equiv: the two views of pfd_div8 do not match ($out)" ;;
  esac
  local name edit what m
  while IFS='|' read -r name edit what; do
    m=$run/equiv/$name.v
    sed "$edit" "$v" > "$m"
    if cmp -s "$m" "$v"; then
      miss "equiv: the edit '$name' did not apply to $v (update tests/logic/run.sh)"
      continue
    fi
    out=$("$here/equiv.sh" "$m" "$sp" "$run/equiv/$name" 2>&1)
    case $? in
      1) pass "equiv: $what is caught ($out)" ;;
      0) miss "equiv: $what is NOT caught: the views still match ($out)" ;;
      *) miss "equiv: $what: the comparison did not run ($out)" ;;
    esac
  done << 'EOF'
moved_net|s/XRST (.A(UP), .B(DN)/XRST (.A(UP), .B(DNB)/|the reset nand's B moved from DN to DNB in the Verilog
swapped_clocks|s/\.CLK(REF)/.CLK(@)/; s/\.CLK(FB)/.CLK(REF)/; s/\.CLK(@)/.CLK(FB)/|REF and FB swapped at the PFD in the Verilog only
swapped_pins|s/.Q(q2), .Q_N(q2n)/.Q(q2n), .Q_N(q2)/|the last divider flip-flop's Q and Q_N swapped in the Verilog
other_cell|s/sky130_fd_sc_hd__inv_8 XUPB /sky130_fd_sc_hd__inv_4 XUPB /|the UPB driver as an inv_4 in the Verilog
EOF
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
