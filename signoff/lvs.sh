#!/usr/bin/env bash
# LVS: Magic's device-only extraction against the compiler's schematic, with netgen and the kit's setup, and both
# views' interface held to the block's port declaration.
# usage: signoff/lvs.sh GDS TOP SCHEMATIC PORTS RUNDIR OUT
# OUT gets lvs_match (1 = netgen's final result "Circuits match uniquely.", no black box but the kit's device
# models), lvs_property_errors (W/L/MiM values netgen finds apart beyond its tolerance, one a device property),
# lvs_pin_errors (rows of netgen's pin tables that do not pair; signoff/netgen_errors.awk reads the report),
# lvs_finger_errors (the block's own devices finger by finger, signoff/fingers.awk: netgen adds parallel fingers'
# widths before its 1 % tolerance, so one finger of m could be off by about m x 1 %) and
# lvs_port_errors: the interface against PORTS (<top>.ports, the ports ccpc declares for the top cell, in order):
# each position of the schematic's .subckt line that does not hold the declared name, and each declared port the
# layout has no pin for or layout pin that is not declared. netgen pairs top-level pins by name, never by position,
# so a .subckt line with two ports swapped still matches there; the declaration holds the order. The layout's pins
# have no order of their own (Magic numbers them as it reads them): the extracted view takes the declared order
# (signoff/extract.sh).
# A check that cannot run writes no OUT and exits non-zero: a missing or empty input, a declaration, netlist or
# netgen report that cannot be read, a failed extraction.
set -euo pipefail
[ $# -eq 6 ] || { echo "lvs.sh: want GDS TOP SCHEMATIC PORTS RUNDIR OUT, got $#" >&2; exit 2; }
gds=$1 top=$2 sch=$3 decl=$4 run=$5 out=$6
here=$(cd "$(dirname "$0")" && pwd)
setup="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
kitlib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -f "$setup" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($setup missing)" >&2; exit 3; }
for f in "$gds" "$sch" "$decl"; do
  [ -s "$f" ] || { echo "lvs.sh: $f is missing or empty (make gds writes it with ccpc)" >&2; exit 1; }
done
rm -f "$out"
mkdir -p "$run"
sch=$(realpath "$sch")
own_sch=$sch
# the declaration, the schematic's .subckt line, and (after extraction) the layout's pins, one name a line
awk -f "$here/ports.awk" "$decl" > "$run/ports.declared" || { echo "lvs.sh: cannot read the declaration $decl" >&2; exit 1; }
awk -v top="$top" -f "$here/subckt_ports.awk" "$sch" > "$run/ports.schematic" \
  || { echo "lvs.sh: cannot read the ports of $top in the schematic $sch" >&2; exit 1; }
"$here/extract.sh" "$gds" "$top" "$run/ext" "$run/layout.spice" lvs > /dev/null
awk -v top="$top" -f "$here/subckt_ports.awk" "$run/layout.spice" > "$run/ports.layout" \
  || { echo "lvs.sh: cannot read the ports of $top in the extraction $run/layout.spice" >&2; exit 1; }
# the schematic position by position; the layout by name
read -r ports detail < <(awk '
  FILENAME ~ /declared$/ { d[++nd] = $1; isd[$1] = 1; next }
  FILENAME ~ /schematic$/ { s[++ns] = $1; next }
  { l[$1] = 1; nl++; if (!($1 in isd)) { e++; msg = msg " layout pin " $1 " is not declared;" } }
  END {
    for (i = 1; i <= (nd > ns ? nd : ns); i++) if (d[i] != s[i]) {
      e++; msg = msg sprintf(" schematic port %d is %s, declared %s;", i, i <= ns ? s[i] : "absent", i <= nd ? d[i] : "none")
    }
    for (i = 1; i <= nd; i++) if (!(d[i] in l)) { e++; msg = msg " declared " d[i] " has no layout pin;" }
    print e + 0, msg
  }' "$run/ports.declared" "$run/ports.schematic" "$run/ports.layout")
[[ $ports =~ ^[0-9]+$ ]] || { echo "lvs.sh: the port comparison of $top gave no count" >&2; exit 1; }
printf '%s\n' "${detail:-the schematic and the layout hold the declared ports}" > "$run/ports.txt"
# a schematic of kit cells (the digital block) is compared with the kit's netlists of the cells it uses and does not
# define itself, read from one file with it (the layout side is extracted flat, so netgen flattens the cells)
awk -v prefix=sky130_fd_sc_hd__ -f "$here/kit_cells.awk" "$sch" "$kitlib" > "$run/kit_cells.spice" \
  || { echo "lvs.sh: the schematic $sch uses a kit cell the kit does not hold" >&2; exit 1; }
if [ -s "$run/kit_cells.spice" ]; then
  cat "$run/kit_cells.spice" "$sch" > "$run/schematic.spice"
  sch=$(realpath "$run/schematic.spice")
fi
lay=$(realpath "$run/layout.spice")
# each finger of the block's own devices against a schematic finger (the kit cells' devices keep the kit's setup)
fingers=$(awk -v top="$top" -v kitcells="$run/kit_cells.spice" -f "$here/fingers.awk" "$own_sch" "$lay" "$run/kit_cells.spice" 2> "$run/fingers.txt") \
  || { echo "lvs.sh: the finger comparison of $top did not run: read $run/fingers.txt" >&2; exit 1; }
read -r finger_errors fingers_compared kit_fingers <<< "$fingers"
[[ $finger_errors =~ ^[0-9]+$ && $fingers_compared =~ ^[0-9]+$ && $kit_fingers =~ ^[0-9]+$ ]] || { echo "lvs.sh: the finger comparison of $top gave no count ($fingers)" >&2; exit 1; }
rep="$run/lvs_report.txt"
rm -f "$rep"
(cd "$run" && netgen -batch lvs "$lay $top" "$sch $top" "$setup" lvs_report.txt > netgen.log 2>&1) || true
[ -s "$rep" ] || { echo "lvs.sh: netgen wrote no report for $top: read $run/netgen.log" >&2; exit 1; }
# netgen reads the first of two definitions of a cell and ignores the second with a note: a schematic's own copy of
# a cell would then go uncompared
if dup=$(grep -m1 "^Duplicate cell " "$run/netgen.log"); then
  echo "lvs.sh: a netlist of $top defines a cell twice and netgen compares only the first ($dup): read $run/netgen.log" >&2
  exit 1
fi
# the verdict and the errors, counted one by one; a report it cannot read is no result (signoff/netgen_errors.awk)
counts=$(awk -f "$here/netgen_errors.awk" "$rep") || { echo "lvs.sh: cannot read netgen's report $rep" >&2; exit 1; }
read -r match prop pins <<< "$counts"
printf 'lvs_match %s\nlvs_property_errors %s\nlvs_pin_errors %s\nlvs_port_errors %s\nlvs_finger_errors %s\n' "$match" "$prop" "$pins" "$ports" "$finger_errors" > "$out"
echo "lvs: $top match=$match property_errors=$prop pin_errors=$pins port_errors=$ports finger_errors=$finger_errors of $fingers_compared own fingers, $kit_fingers kit cell fingers paired (signoff/fingers.awk; $run/fingers.txt) (netgen, sky130A_setup.tcl; report $rep; ports against $decl: $(cat "$run/ports.txt"))"
