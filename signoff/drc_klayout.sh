#!/usr/bin/env bash
# The kit's KLayout DRC deck with front end, back end and off-grid checks on (all three default to off).
# usage: signoff/drc_klayout.sh GDS TOP RUNDIR OUT ; OUT gets `drc_klayout_errors N` (items in the report)
set -euo pipefail
[ $# -eq 4 ] || { echo "drc_klayout.sh: want GDS TOP RUNDIR OUT, got $#" >&2; exit 2; }
gds=$(realpath "$1") top=$2 run=$3 out=$4
deck="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
[ -f "$deck" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($deck missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run"
report=$(realpath "$run")/drc_klayout.lyrdb
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$report" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > "$run/klayout.log" 2>&1 \
  || { echo "drc_klayout.sh: KLayout failed on $top: read $run/klayout.log" >&2; exit 1; }
[ -f "$report" ] || { echo "drc_klayout.sh: no report from KLayout for $top: read $run/klayout.log" >&2; exit 1; }
n=$(grep -c '<item>' "$report" || true)
echo "drc_klayout_errors $n" > "$out"
echo "drc_klayout: $top $n errors (sky130A_mr.drc, feol beol offgrid)"
