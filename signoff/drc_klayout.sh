#!/usr/bin/env bash
# The kit's KLayout DRC deck with front end, back end and off-grid checks on (all three default to off), and the
# kit's own grid check of every shape on every layer (`ccpc grid`: the deck's off-grid section names some layers
# only, capm for one not).
# usage: signoff/drc_klayout.sh GDS TOP RUNDIR OUT ; OUT gets `drc_klayout_errors N`: the report's items plus the
# shapes and placements off the 5 nm grid (RUNDIR/grid.txt lists them). ccpc is $CCPC, else target/release/ccpc.
# A layout that places kit cells by reference is checked as a copy with the kit's sc_hd GDS merged in
# (signoff/klayout_merge.py), in RUNDIR.
# A check that cannot run exits 1 with one line and writes no OUT: a GDS missing or unreadable, a top cell absent
# or empty, KLayout failing, a report missing, not parsing, or lacking a section, an item the counter cannot read
# (signoff/klayout_items.py), or a grid check that cannot read the file.
set -euo pipefail
[ $# -eq 4 ] || { echo "drc_klayout.sh: want GDS TOP RUNDIR OUT, got $#" >&2; exit 2; }
rm -f "$4"
[ -s "$1" ] || { echo "drc_klayout.sh: no GDS $1 (missing or empty): build it first (make gds)" >&2; exit 1; }
gds=$(realpath "$1") top=$2 run=$3 out=$4
deck="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
[ -f "$deck" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($deck missing)" >&2; exit 3; }
here=$(cd "$(dirname "$0")" && pwd)
ccpc=${CCPC:-$here/../target/release/ccpc}
[ -x "$ccpc" ] || { echo "drc_klayout.sh: no ccpc at $ccpc for the grid check: build it (make tools) or set CCPC" >&2; exit 1; }
rm -rf "$run"; mkdir -p "$run"
run=$(realpath "$run")
report=$run/drc_klayout.lyrdb
# the kit's grid check: exit 0 none off, 1 some off (both counted), anything else cannot check
grc=0; "$ccpc" grid "$gds" "$top" > "$run/grid.txt" 2> "$run/grid.err" || grc=$?
if [ $grc -gt 1 ]; then echo "drc_klayout.sh: the grid check cannot run on $top: $(head -1 "$run/grid.err")" >&2; exit 1; fi
offgrid=$(awk '/^grid_offgrid [0-9]+$/ { n = $2; c++ } END { if (c == 1) print n }' "$run/grid.txt")
[ -n "$offgrid" ] || { echo "drc_klayout.sh: the grid check printed no count for $top: read $run/grid.txt" >&2; exit 1; }
# cells placed by reference (sc_hd) are empty to KLayout: check a copy with the kit's cells merged in, in the run
# folder (the array and the VCO place none, and are checked as they are)
hd_gds="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
merged=$run/merged.gds
klayout -b -r "$here/klayout_merge.py" -rd input="$gds" -rd top_cell="$top" -rd kit="$hd_gds" -rd output="$merged" \
  > "$run/merge.log" 2>&1 || { echo "drc_klayout.sh: merging the kit's cells into $top failed: $(grep -m1 '^klayout_merge: ' "$run/merge.log" || echo "read $run/merge.log")" >&2; exit 1; }
merged_n=$(sed -n 's/^merged \([0-9][0-9]*\)$/\1/p' "$run/merge.log")
[ -n "$merged_n" ] || { echo "drc_klayout.sh: the merge printed no count for $top: read $run/merge.log" >&2; exit 1; }
if [ "$merged_n" != 0 ]; then gds=$merged; fi
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$report" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > "$run/klayout.log" 2>&1 \
  || { echo "drc_klayout.sh: KLayout failed on $top: read $run/klayout.log" >&2; exit 1; }
klayout -b -r "$here/klayout_items.py" -rd report="$report" -rd top_cell="$top" > "$run/items.txt" 2>&1 \
  || { echo "drc_klayout.sh: $(grep -m1 '^klayout_items: ' "$run/items.txt" || echo "the report's counter failed on $top: read $run/items.txt")" >&2; exit 1; }
items=$(sed -n 's/^items \([0-9][0-9]*\)$/\1/p' "$run/items.txt")
[ -n "$items" ] || { echo "drc_klayout.sh: the report's counter printed no count for $top: read $run/items.txt" >&2; exit 1; }
echo "drc_klayout_errors $((items + offgrid))" > "$out"
echo "drc_klayout: $top $((items + offgrid)) errors (sky130A_mr.drc, feol beol offgrid: $items; off the kit's 5 nm grid: $offgrid)"
