#!/usr/bin/env bash
# Magic full-deck DRC. usage: signoff/drc_magic.sh GDS TOP RUNDIR OUT
# OUT gets `drc_magic_errors N`; the error boxes are in RUNDIR/drc_magic.txt.
set -euo pipefail
[ $# -eq 4 ] || { echo "drc_magic.sh: want GDS TOP RUNDIR OUT, got $#" >&2; exit 2; }
gds=$(realpath "$1") top=$2 run=$3 out=$4
here=$(cd "$(dirname "$0")" && pwd)
rc="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rc" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($rc missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run"
(cd "$run" && GDS=$gds TOP=$top REPORT=drc_magic.txt magic -dnull -noconsole -rcfile "$rc" "$here/magic_drc.tcl" > magic.log 2>&1)
n=$(awk '/^errors /{print $2}' "$run/drc_magic.txt")
[ -n "$n" ] || { echo "drc_magic.sh: Magic wrote no count for $top: read $run/magic.log" >&2; exit 1; }
echo "drc_magic_errors $n" > "$out"
echo "drc_magic: $top $n errors (Magic drc(full))"
