#!/usr/bin/env bash
# Magic extraction, flat. usage: signoff/extract.sh GDS TOP RUNDIR OUT MODE   (MODE lvs | pex)
set -euo pipefail
[ $# -eq 5 ] || { echo "extract.sh: want GDS TOP RUNDIR OUT MODE, got $#" >&2; exit 2; }
gds=$(realpath "$1") top=$2 run=$3 out=$4 mode=$5
here=$(cd "$(dirname "$0")" && pwd)
rc="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rc" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($rc missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run" "$(dirname "$out")"
outabs=$(realpath "$(dirname "$out")")/$(basename "$out")
(cd "$run" && GDS=$gds TOP=$top OUT=$outabs MODE=$mode magic -dnull -noconsole -rcfile "$rc" "$here/magic_ext.tcl" > magic.log 2>&1)
grep -q "^.subckt $top " "$out" || { echo "extract.sh: no subcircuit $top in $out: read $run/magic.log" >&2; exit 1; }
echo "extract: $top ($mode) -> $out"
