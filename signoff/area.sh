#!/usr/bin/env bash
# The block's drawn area: its LEF's SIZE (the outline the PLL's floorplan places), and beside it the GDS top cell's
# bounding box read by KLayout (signoff/klayout_bbox.py), an independent reading of the same outline.
# usage: signoff/area.sh GDS LEF TOP RUNDIR OUT ; OUT gets `area_um2` (the LEF's W x H), `area_w_um`, `area_h_um`
# (the LEF's SIZE), `area_gds_w_um`, `area_gds_h_um` (the bounding box's width and height). The row on the area reads
# the LEF's figure; its cross-check holds the two readings within a grid step (speccheck, figure area_x_um).
# A reading that cannot be taken exits 1 with one line and writes no OUT: a LEF missing, without the macro TOP,
# with no SIZE or two in it, or a SIZE that is not two positive numbers; a GDS missing or unreadable, without TOP,
# or with TOP empty; KLayout failing or printing no box.
set -euo pipefail
[ $# -eq 5 ] || { echo "area.sh: want GDS LEF TOP RUNDIR OUT, got $#" >&2; exit 2; }
gds=$1 lef=$2 top=$3 run=$4 out=$5
rm -f "$out"
here=$(cd "$(dirname "$0")" && pwd)
[ -s "$lef" ] || { echo "area.sh: no LEF $lef (missing or empty): build it first (make gds)" >&2; exit 1; }
[ -s "$gds" ] || { echo "area.sh: no GDS $gds (missing or empty): build it first (make gds)" >&2; exit 1; }
# the SIZE line of MACRO TOP, once: `SIZE <w> BY <h> ;`
size=$(awk -v top="$top" '
  $1 == "MACRO" { inm = ($2 == top || $2 == top ";"); if (inm) seen = 1; next }
  inm && $1 == "END" && ($2 == top || $2 == top ";") { inm = 0; next }
  inm && $1 == "SIZE" { n++; s = (NF == 5 && $3 == "BY" && $5 == ";") ? $2 " " $4 : "bad" }
  END { if (!seen) print "nomacro"; else if (n != 1) print "count", n + 0; else print s }' "$lef")
case $size in
  nomacro) echo "area.sh: $lef holds no MACRO $top" >&2; exit 1 ;;
  count*) echo "area.sh: MACRO $top in $lef holds ${size#count } SIZE lines, not one" >&2; exit 1 ;;
esac
read -r w h extra <<< "$size"
num='^[0-9]+(\.[0-9]+)?$'
if [ -n "${extra:-}" ] || ! [[ "$w" =~ $num ]] || ! [[ "${h:-}" =~ $num ]] || awk -v w="$w" -v h="$h" 'BEGIN { exit !(w <= 0 || h <= 0) }'; then
  echo "area.sh: MACRO $top in $lef has SIZE '$size', not two positive numbers (SIZE <w> BY <h> ;)" >&2; exit 1
fi
rm -rf "$run"; mkdir -p "$run"
klayout -b -r "$here/klayout_bbox.py" -rd input="$(realpath "$gds")" -rd top_cell="$top" > "$run/bbox.txt" 2>&1 \
  || { echo "area.sh: $(grep -m1 '^klayout_bbox: ' "$run/bbox.txt" || echo "KLayout failed on $gds: read $run/bbox.txt")" >&2; exit 1; }
box=$(awk '$1 == "gds_bbox_um" && NF == 5 { c++; b = $2 " " $3 " " $4 " " $5 } END { if (c == 1) print b }' "$run/bbox.txt")
[ -n "$box" ] || { echo "area.sh: KLayout printed no box for $top: read $run/bbox.txt" >&2; exit 1; }
read -r x0 y0 x1 y1 <<< "$box"
awk -v w="$w" -v h="$h" -v x0="$x0" -v y0="$y0" -v x1="$x1" -v y1="$y1" 'BEGIN {
  printf "area_um2 %.4f\narea_w_um %.4f\narea_h_um %.4f\narea_gds_w_um %.4f\narea_gds_h_um %.4f\n", w * h, w, h, x1 - x0, y1 - y0 }' > "$out.tmp"
mv -f "$out.tmp" "$out"
echo "area: $top $(awk '$1 == "area_um2" { print $2 }' "$out") um2 (LEF $w x $h um; GDS box $(awk -v a="$x0" -v b="$x1" 'BEGIN { printf "%.3f", b - a }') x $(awk -v a="$y0" -v b="$y1" 'BEGIN { printf "%.3f", b - a }') um)"
