#!/usr/bin/env bash
# study/rc/drc/run.sh RUNDIR: draws the stacking test cells (cells.py) and checks each on both of the kit's decks the
# way the project's sign-off does: signoff/drc_magic.sh (Magic 8.3, sky130A tech, drc(full)) and
# signoff/drc_klayout.sh (KLayout 0.30, sky130A_mr.drc with feol, beol, offgrid, plus the kit's 5 nm grid check).
# The pump cells take the compiler's slice: ccpc --nodes 4 is run into RUNDIR/ccpc first. ccpc is $CCPC (else the
# worktree's target/release/ccpc). At most 3 checks at once, on cores 2-7.
# Writes RUNDIR/table.txt: cell, Magic's count, KLayout's count, and the rules that fired on each; RUNDIR/devices.txt:
# the devices Magic extracts from the resistor, the pump and the node cells (counted by model, W and L).
set -euo pipefail
[ $# -eq 1 ] || { echo "run.sh: want RUNDIR" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
export CCPC=${CCPC:-$root/target/release/ccpc}
[ -x "$CCPC" ] || { echo "run.sh: no ccpc at $CCPC: build it or set CCPC" >&2; exit 1; }
: "${PYTHON_EXE:?run.sh: PYTHON_EXE (a python with the klayout module) is not set}"
run=$1
rm -rf "$run"; mkdir -p "$run"; run=$(realpath "$run")
"$CCPC" --nodes 4 --out "$run/ccpc" > "$run/ccpc.log" 2>&1 || { echo "run.sh: ccpc failed: read $run/ccpc.log" >&2; exit 1; }
"$PYTHON_EXE" "$here/cells.py" "$run/gds" "$run/ccpc/ccp_array_n4.gds" > "$run/cells.log" 2>&1 \
  || { echo "run.sh: cells.py failed: read $run/cells.log" >&2; exit 1; }
cells=$(sed -n 's|^cells.py: .*/\([^/]*\)\.gds$|\1|p' "$run/cells.log")
[ -n "$cells" ] || { echo "run.sh: cells.py wrote no cell" >&2; exit 1; }
jobs=""
for c in $cells; do jobs="$jobs magic:$c klayout:$c"; done
printf '%s\n' $jobs | xargs -P 3 -I{} sh -c '
  tool=${1%%:*} c=${1#*:}
  if [ "$tool" = magic ]; then
    "$2/signoff/drc_magic.sh" "$3/gds/$c.gds" "$c" "$3/magic/$c" "$3/magic/$c.out" > "$3/magic_$c.log" 2>&1
  else
    "$2/signoff/drc_klayout.sh" "$3/gds/$c.gds" "$c" "$3/klayout/$c" "$3/klayout/$c.out" > "$3/klayout_$c.log" 2>&1
  fi' _ {} "$root" "$run" || true
{
  echo "cell magic_errors klayout_errors | magic rules | klayout rules"
  for c in $cells; do
    m=$(sed -n 's/^drc_magic_errors //p' "$run/magic/$c.out" 2>/dev/null || true)
    k=$(sed -n 's/^drc_klayout_errors //p' "$run/klayout/$c.out" 2>/dev/null || true)
    [ -n "$m" ] || m="CANNOT-CHECK($(head -1 "$run/magic_$c.log"))"
    [ -n "$k" ] || k="CANNOT-CHECK($(head -1 "$run/klayout_$c.log"))"
    mr=$( [ -f "$run/magic/$c/drc_magic.txt" ] && sed -n 's/ :: .*//p' "$run/magic/$c/drc_magic.txt" | sort | uniq -c | awk '{ n = $1; $1 = ""; printf "%s%s x%d", sep, substr($0, 2), n; sep = "; " }')
    kr=$( [ -f "$run/klayout/$c/drc_klayout.lyrdb" ] && klayout -b -r "$here/rules.py" -rd report="$run/klayout/$c/drc_klayout.lyrdb" | awk '{ printf "%s%s x%s", sep, $1, $2; sep = "; " }')
    g=$(sed -n 's/^grid_offgrid //p' "$run/klayout/$c/grid.txt" 2>/dev/null || true)
    echo "$c $m $k | ${mr:-none} | ${kr:-none} (offgrid ${g:-?})"
  done
} > "$run/table.txt"
# what Magic reads the cells as: a device-only extraction (signoff/magic_ext.tcl, flat) of the resistor, the pump
# and the node, so that a clean DRC is known to have been a DRC of xhrpoly resistors and lvt fets (a cell Magic read
# as plain poly would be clean too)
for c in a0_res b0_pump e1_node_mim; do
  mkdir -p "$run/ext/$c"
  (cd "$run/ext/$c" && GDS="$run/gds/$c.gds" TOP=$c OUT="$run/ext/$c.spice" MODE=lvs magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/signoff/magic_ext.tcl" > magic.log 2>&1) \
    && grep -qxF "magic_ext: $c (lvs) -> $run/ext/$c.spice" "$run/ext/$c/magic.log" \
    || { echo "run.sh: extraction of $c failed: read $run/ext/$c/magic.log" >&2; exit 1; }
  echo "# $c"
  grep -E "^X" "$run/ext/$c.spice" | awk '{ d = ""; for (i = 2; i <= NF; i++) if ($i ~ /^sky130_fd_pr__/) { d = $i; for (j = i + 1; j <= NF; j++) if ($j ~ /^(w|l)=/) d = d " " $j } print d }' | sort | uniq -c
done > "$run/devices.txt"
cat "$run/table.txt" "$run/devices.txt"
