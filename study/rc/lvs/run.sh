#!/usr/bin/env bash
# study/rc/lvs/run.sh RUNDIR: LVS of the node cell l1_node_rc (8 xhrpoly legs in series under a 29.725 um MiM, drawn
# by study/rc/drc/cells.py) against each schematic in sch/, with the project's sign-off: signoff/lvs.sh (Magic 8.3
# device-only extraction, flat; netgen with the kit's sky130A_setup.tcl). At most 3 at once, on cores 2-7.
# Writes RUNDIR/table.txt: schematic, lvs_match, lvs_property_errors, lvs_pin_errors, lvs_port_errors and netgen's
# property lines; RUNDIR/extracted.txt: the device lines Magic extracted, of l1_node_rc and of the same cell with
# 0.5 um legs (l2_node_rc_w500, extraction only).
set -euo pipefail
[ $# -eq 1 ] || { echo "run.sh: want RUNDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
: "${PYTHON_EXE:?run.sh: PYTHON_EXE (a python with the klayout module) is not set}"
run=$1
rm -rf "$run"; mkdir -p "$run"; run=$(realpath "$run")
"$PYTHON_EXE" "$here/../drc/cells.py" "$run/gds" > "$run/cells.log" 2>&1 \
  || { echo "run.sh: cells.py failed: read $run/cells.log" >&2; exit 1; }
[ -s "$run/gds/l1_node_rc.gds" ] || { echo "run.sh: cells.py wrote no l1_node_rc.gds" >&2; exit 1; }
sed 's/^# l1_node_rc /# l2_node_rc_w500 /' "$here/l1_node_rc.ports" > "$run/l2.ports"
schs=$(cd "$here/sch" && ls *.spice | sed 's/\.spice$//')
printf '%s\n' $schs | xargs -P 3 -I{} sh -c '
  "$1/signoff/lvs.sh" "$2/gds/l1_node_rc.gds" l1_node_rc "$3/sch/$4.spice" "$3/l1_node_rc.ports" "$2/$4" "$2/$4.out" > "$2/$4.log" 2>&1' \
  _ "$root" "$run" "$here" {} || true
# the 0.5 um-leg cell against its own schematics (the generic model name, where W is a number)
schs2=$(cd "$here/sch_w500" && ls *.spice | sed 's/\.spice$//')
printf '%s\n' $schs2 | xargs -P 3 -I{} sh -c '
  "$1/signoff/lvs.sh" "$2/gds/l2_node_rc_w500.gds" l2_node_rc_w500 "$3/sch_w500/$4.spice" "$2/l2.ports" "$2/w500_$4" "$2/w500_$4.out" > "$2/w500_$4.log" 2>&1' \
  _ "$root" "$run" "$here" {} || true
{
  echo "schematic lvs_match lvs_property_errors lvs_pin_errors lvs_port_errors | netgen property lines"
  for s in $schs $(printf 'w500_%s ' $schs2); do
    if [ -s "$run/$s.out" ]; then
      v=$(awk '{ printf "%s ", $2 }' "$run/$s.out")
      p=$(grep -E "circuit1: .* circuit2: |has no matching property|parallel/series network|has no (property )?match in circuit" "$run/$s/lvs_report.txt" | sed 's/  */ /g' | head -4 | paste -sd';' - || true)
      final=$(grep -m1 "^Final result" "$run/$s/lvs_report.txt" | sed 's/^Final result: //' || true)
      echo "$s $v| ${p:-none} | final: ${final:-?}"
    else
      echo "$s CANNOT-CHECK $(head -1 "$run/$s.log")"
    fi
  done
} > "$run/table.txt"
first=$(printf '%s\n' $schs | head -1)
# the same cell with 0.5 um legs: extraction only (signoff/extract.sh, device-only), to see the name and W it gets
"$root/signoff/extract.sh" "$run/gds/l2_node_rc_w500.gds" l2_node_rc_w500 "$run/w500" "$run/w500.spice" lvs \
  "$here/l1_node_rc.ports" > "$run/w500.log" 2>&1 || { echo "run.sh: extraction of l2_node_rc_w500 failed: read $run/w500.log" >&2; exit 1; }
{
  echo "# l1_node_rc (0.35 um legs), from $run/$first/layout.spice"
  grep -E "^X" "$run/$first/layout.spice"
  echo "# l2_node_rc_w500 (0.5 um legs), from $run/w500.spice"
  grep -E "^X" "$run/w500.spice"
} > "$run/extracted.txt" || { echo "run.sh: no device lines extracted" >&2; exit 1; }
cat "$run/extracted.txt" "$run/table.txt"
