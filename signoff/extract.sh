#!/usr/bin/env bash
# Magic extraction, flat. usage: signoff/extract.sh GDS TOP RUNDIR OUT MODE [SCHEMATIC]   (MODE lvs | pex)
# With SCHEMATIC (the compiler's netlist of TOP), the extracted subcircuit's ports are put in the schematic's order:
# Magic numbers them in the order it reads the pin labels, and a bench instances the block by position.
set -euo pipefail
[ $# -eq 5 ] || [ $# -eq 6 ] || { echo "extract.sh: want GDS TOP RUNDIR OUT MODE [SCHEMATIC], got $#" >&2; exit 2; }
gds=$(realpath "$1") top=$2 run=$3 out=$4 mode=$5 sch=${6:-}
here=$(cd "$(dirname "$0")" && pwd)
rc="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rc" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($rc missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run" "$(dirname "$out")"
outabs=$(realpath "$(dirname "$out")")/$(basename "$out")
(cd "$run" && GDS=$gds TOP=$top OUT=$outabs MODE=$mode magic -dnull -noconsole -rcfile "$rc" "$here/magic_ext.tcl" > magic.log 2>&1)
grep -q "^.subckt $top " "$out" || { echo "extract.sh: no subcircuit $top in $out: read $run/magic.log" >&2; exit 1; }
if [ -n "$sch" ]; then
  # the port lists of both, continuation lines joined
  ports() { awk -v top="$top" '$1 == ".subckt" && $2 == top { on = 1; for (i = 3; i <= NF; i++) print $i; next }
    on && $1 == "+" { for (i = 2; i <= NF; i++) print $i; next } { on = 0 }' "$1"; }
  want=$(ports "$sch"); got=$(ports "$out")
  [ -n "$want" ] || { echo "extract.sh: no subcircuit $top in the schematic $sch" >&2; exit 1; }
  if [ "$(sort <<< "$want")" != "$(sort <<< "$got")" ]; then
    echo "extract.sh: the extracted $top has ports $(echo $got) but the schematic $sch has $(echo $want): a pin is missing or extra in the layout" >&2
    exit 1
  fi
  awk -v top="$top" -v order="$(echo $want)" '$1 == ".subckt" && $2 == top { print ".subckt " top " " order; skip = 1; next }
    skip && $1 == "+" { next } { skip = 0; print }' "$out" > "$out.tmp" && mv "$out.tmp" "$out"
fi
echo "extract: $top ($mode) -> $out"
