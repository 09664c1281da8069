#!/usr/bin/env bash
# LVS: Magic's device-only extraction against the compiler's schematic, with netgen and the kit's setup.
# usage: signoff/lvs.sh GDS TOP SCHEMATIC RUNDIR OUT
# OUT gets lvs_match (1 = "Circuits match uniquely." in the final result), lvs_property_errors (W/L/MiM values
# netgen finds apart beyond its tolerance, one a device property) and lvs_pin_errors (top pins that do not pair).
set -euo pipefail
[ $# -eq 5 ] || { echo "lvs.sh: want GDS TOP SCHEMATIC RUNDIR OUT, got $#" >&2; exit 2; }
gds=$1 top=$2 sch=$(realpath "$3") run=$4 out=$5
here=$(cd "$(dirname "$0")" && pwd)
setup="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
[ -f "$setup" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($setup missing)" >&2; exit 3; }
"$here/extract.sh" "$gds" "$top" "$run/ext" "$run/layout.spice" lvs > /dev/null
# a schematic of sc_hd instances (the digital block) is compared with the kit's own netlists of those cells: netgen
# reads both from one file in the run folder (the layout side is extracted flat, so netgen flattens the cells)
if grep -q '^X.* sky130_fd_sc_hd__[a-z0-9_]*$' "$sch"; then
  cat "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$sch" > "$run/schematic.spice"
  sch=$(realpath "$run/schematic.spice")
fi
lay=$(realpath "$run/layout.spice")
(cd "$run" && netgen -batch lvs "$lay $top" "$sch $top" "$setup" lvs_report.txt > netgen.log 2>&1) || true
rep="$run/lvs_report.txt"
[ -f "$rep" ] || { echo "lvs.sh: netgen wrote no report for $top: read $run/netgen.log" >&2; exit 1; }
# the verdict is the line after "Final result:" for the top cell; a W mismatch still says "match uniquely"
match=0
if grep -A1 "^Final result" "$rep" | grep -q "Circuits match uniquely"; then match=1; fi
# our own cells are compared device by device: one treated as a black box is no match
if grep -q "cell ccp_[a-z0-9_]* is a placeholder\|ccp_[a-z0-9_]* .*black box" "$rep"; then match=0; fi
# count the errors, not the lines that talk about them (signoff/netgen_errors.awk says how)
read -r prop pins < <(awk -f "$here/netgen_errors.awk" "$rep")
printf 'lvs_match %s\nlvs_property_errors %s\nlvs_pin_errors %s\n' "$match" "$prop" "$pins" > "$out"
echo "lvs: $top match=$match property_errors=$prop pin_errors=$pins (netgen, sky130A_setup.tcl; report $rep)"
