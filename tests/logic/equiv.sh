#!/usr/bin/env bash
# The digital block's two views shown equal: Yosys reads ccpc's Verilog (pfd_div8.v) with the kit's sc_hd cells as
# black boxes in the kit's SPICE pin order and writes a SPICE netlist; netgen compares it with ccpc's SPICE view
# (pfd_div8.spice), with the kit's netgen setup.
# Why black boxes: both views name the same kit cells, so netgen pairs each instance of one view with one of the
# other by cell and each pin by its place in the kit's order: a match is instance for instance and net for net,
# which is what "two views of one description" claims. With the cells' transistors included netgen would compare
# transistors, where some pins are interchangeable (a nand2's A and B): a narrower claim. The cells' contents are
# checked against the layout by LVS (signoff/lvs.sh), not here.
# usage: tests/logic/equiv.sh VERILOG SPICE RUNDIR
# Prints one line `match M, pin errors P, property errors Q, instances A and B (report RUNDIR/report.txt)`;
# exit 0 when the views agree (netgen's "Circuits match uniquely.", no pin or property error, the same instance
# count as ccpc's SPICE on both sides, not zero), 1 when they do not, 2 when a tool or an input fails.
set -uo pipefail
[ $# -eq 3 ] || { echo "equiv.sh: want VERILOG SPICE RUNDIR, got $# arguments" >&2; exit 2; }
v=$1 sp=$2 run=$3
[ -n "$run" ] || { echo "equiv.sh: RUNDIR is empty" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A" >&2
  exit 2
fi
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$v" "$sp" "$hd/spice/sky130_fd_sc_hd.spice" "$hd/verilog/sky130_fd_sc_hd__blackbox_pp.v" "$setup"; do
  [ -f "$f" ] || { echo "equiv.sh: $f is missing (make logic writes the views with ccpc)" >&2; exit 2; }
done
rm -rf "$run"
mkdir -p "$run" || { echo "equiv.sh: cannot make the run folder $run" >&2; exit 2; }
cp "$v" "$run/dut.v" || exit 2
cp "$sp" "$run/ccpc.spice" || exit 2
cells=$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' "$run/dut.v" | sort -u | tr '\n' ' ')
awk -v cells="$cells" -f "$here/blackbox.awk" "$hd/verilog/sky130_fd_sc_hd__blackbox_pp.v" \
  "$hd/spice/sky130_fd_sc_hd.spice" > "$run/cells_bb.v" || exit 2
(cd "$run" && yosys -q -l yosys.log "$here/to_spice.ys" > /dev/null 2>&1) \
  || { echo "equiv.sh: Yosys failed on $v: read $run/yosys.log" >&2; exit 2; }
(cd "$run" && netgen -batch lvs "yosys.spice pfd_div8" "ccpc.spice pfd_div8" "$setup" report.txt > netgen.log 2>&1)
[ -f "$run/report.txt" ] || { echo "equiv.sh: netgen wrote no report: read $run/netgen.log" >&2; exit 2; }
# the verdict, pin and property errors, read as signoff/lvs.sh reads them (a report it cannot read is no result);
# the kit's cells are black boxes here by design
counts=$(awk -v blackbox='^sky130_fd_(pr|sc_hd)__' -f "$here/../../signoff/netgen_errors.awk" "$run/report.txt") \
  || { echo "equiv.sh: cannot read netgen's report $run/report.txt" >&2; exit 2; }
read -r match prop pins <<< "$counts"
# netgen's count of each side's instances against ccpc's X lines: an empty or half-read netlist is no proof
want=$(grep -c '^X' "$run/ccpc.spice")
read -r a b < <(awk '/^Circuit pfd_div8 contains [0-9]+ device instances/ { n[++k] = $4 } END { print n[1] + 0, n[2] + 0 }' "$run/netgen.log")
printf 'equiv_match %s\nequiv_pin_errors %s\nequiv_property_errors %s\nequiv_instances %s %s %s\n' \
  "$match" "$pins" "$prop" "$a" "$b" "$want" > "$run/result.txt"
echo "match $match, pin errors $pins, property errors $prop, instances $a and $b (ccpc's SPICE: $want) (report $run/report.txt)"
[ "$match" = 1 ] && [ "$pins" = 0 ] && [ "$prop" = 0 ] && [ "$want" -gt 0 ] && [ "$a" = "$want" ] && [ "$b" = "$want" ]
