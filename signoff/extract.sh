#!/usr/bin/env bash
# Magic extraction, flat. usage: signoff/extract.sh GDS TOP RUNDIR OUT MODE [PORTS]   (MODE lvs | pex | pexc)
# With PORTS (<top>.ports, the block's port declaration, which ccpc writes from the top cell's declared ports), the
# extracted subcircuit's ports are put in the declared order: Magic numbers them in the order it reads the pin
# labels, and a bench instances the block by position. A layout whose pin names are not the declared ones fails.
# A read that went wrong fails and never extracts what it could: a GDS missing or empty, Magic crashing or stopping
# before its last line, an error in Magic's log (but for the kit cells the GDS places by reference: Magic says each
# was used but not defined, then reads it from the kit's own .mag, and the log must say that too), a netlist without
# the top subcircuit or with no device in it.
set -euo pipefail
[ $# -eq 5 ] || [ $# -eq 6 ] || { echo "extract.sh: want GDS TOP RUNDIR OUT MODE [PORTS], got $#" >&2; exit 2; }
gds=$1 top=$2 run=$3 out=$4 mode=$5 decl=${6:-}
here=$(cd "$(dirname "$0")" && pwd)
rc="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rc" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($rc missing)" >&2; exit 3; }
case $mode in lvs | pex | pexc) ;; *) echo "extract.sh: MODE $mode is none of lvs, pex (R and C), pexc (C only)" >&2; exit 2 ;; esac
[ -s "$gds" ] || { echo "extract.sh: the GDS $gds is missing or empty (make gds writes it with ccpc)" >&2; exit 1; }
if [ -n "$decl" ]; then
  want=$(awk -f "$here/ports.awk" "$decl") || { echo "extract.sh: cannot read the port declaration $decl" >&2; exit 1; }
fi
gds=$(realpath "$gds")
rm -rf "$run" "$out"; mkdir -p "$run" "$(dirname "$out")"
outabs=$(realpath "$(dirname "$out")")/$(basename "$out")
log=$run/magic.log
(cd "$run" && GDS=$gds TOP=$top OUT=$outabs MODE=$mode magic -dnull -noconsole -rcfile "$rc" "$here/magic_ext.tcl" > magic.log 2>&1) \
  || { echo "extract.sh: Magic failed (exit $?) on $gds: read $log" >&2; rm -f "$out"; exit 1; }
grep -qxF "magic_ext: $top ($mode) -> $outabs" "$log" \
  || { echo "extract.sh: Magic stopped before the end of magic_ext.tcl on $gds: read $log" >&2; rm -f "$out"; exit 1; }
# the log: every error is one, but a kit cell placed by reference and then read from the kit's own folder
kitref=$(realpath "$PDK_ROOT")/sky130A/libs.ref/
if ! awk -v kit="$kitref" -v pdk="$PDK_ROOT/sky130A/libs.ref/" '
    /^Error while reading cell .*: cell [^ ]+ was used but not defined\.$/ { ref[$(NF - 5)] = FNR; next }
    /^Cell [^ ]+ read from path / { if (index($NF, kit) == 1 || index($NF, pdk) == 1) got[$2] = 1; next }
    /[Ee]rror|Unexpected EOF|couldn.t be read|Creating new cell|nothing here to extract|[Ss]egmentation/ {
      print "line " FNR ": " $0; bad = 1
    }
    END {
      for (c in ref) if (!(c in got)) { print "line " ref[c] ": " c " was used but not defined, and not read from the kit"; bad = 1 }
      exit bad
    }' "$log" > "$run/log_errors.txt"; then
  echo "extract.sh: Magic's log of $gds holds errors ($(head -1 "$run/log_errors.txt")): read $log" >&2
  rm -f "$out"; exit 1
fi
got=$(awk -v top="$top" -f "$here/subckt_ports.awk" "$out" 2> /dev/null) \
  || { echo "extract.sh: no subcircuit $top in $out (or more than one): read $log" >&2; rm -f "$out"; exit 1; }
devices=$(awk -v top="$top" 'tolower($1) == ".subckt" { on = ($2 == top); next } tolower($1) == ".ends" { on = 0 }
  on && /^[XxMmCcRrDdQq]/ { n++ } END { print n + 0 }' "$out")
[ "$devices" -gt 0 ] || { echo "extract.sh: the subcircuit $top in $out holds no device: read $log" >&2; rm -f "$out"; exit 1; }
if [ -n "$decl" ]; then
  if [ "$(sort <<< "$want")" != "$(sort <<< "$got")" ]; then
    echo "extract.sh: the extracted $top has ports $(echo $got) but $decl declares $(echo $want): a pin is missing, extra or misnamed in the layout" >&2
    rm -f "$out"; exit 1
  fi
  # one .subckt line in the declared order, continuation lines of Magic's own dropped
  awk -v top="$top" -v order="$(echo $want)" 'tolower($1) == ".subckt" && $2 == top { print ".subckt " top " " order; skip = 1; next }
    skip && /^\+/ { next } { skip = 0; print }' "$out" > "$out.tmp" && mv "$out.tmp" "$out"
fi
echo "extract: $top ($mode) -> $out ($devices elements)"
