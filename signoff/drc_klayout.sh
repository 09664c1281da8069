#!/usr/bin/env bash
# The kit's KLayout DRC deck with front end, back end and off-grid checks on (all three default to off).
# usage: signoff/drc_klayout.sh GDS TOP RUNDIR OUT ; OUT gets `drc_klayout_errors N` (items in the report)
# A layout that places kit cells by reference is checked as a copy with the kit's sc_hd GDS merged in
# (signoff/klayout_merge.py), in RUNDIR.
set -euo pipefail
[ $# -eq 4 ] || { echo "drc_klayout.sh: want GDS TOP RUNDIR OUT, got $#" >&2; exit 2; }
gds=$(realpath "$1") top=$2 run=$3 out=$4
deck="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
[ -f "$deck" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($deck missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run"
report=$(realpath "$run")/drc_klayout.lyrdb
# cells placed by reference (sc_hd) are empty to KLayout: check a copy with the kit's cells merged in, in the run
# folder (the array and the VCO place none, and are checked as they are)
here=$(cd "$(dirname "$0")" && pwd)
hd_gds="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
merged=$(realpath "$run")/merged.gds
klayout -b -r "$here/klayout_merge.py" -rd input="$gds" -rd top_cell="$top" -rd kit="$hd_gds" -rd output="$merged" \
  > "$run/merge.log" 2>&1 || { echo "drc_klayout.sh: merging the kit's cells into $top failed: read $run/merge.log" >&2; exit 1; }
if ! grep -q '^merged 0$' "$run/merge.log"; then gds=$merged; fi
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$report" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > "$run/klayout.log" 2>&1 \
  || { echo "drc_klayout.sh: KLayout failed on $top: read $run/klayout.log" >&2; exit 1; }
[ -f "$report" ] || { echo "drc_klayout.sh: no report from KLayout for $top: read $run/klayout.log" >&2; exit 1; }
n=$(grep -c '<item>' "$report" || true)
echo "drc_klayout_errors $n" > "$out"
echo "drc_klayout: $top $n errors (sky130A_mr.drc, feol beol offgrid)"
