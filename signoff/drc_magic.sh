#!/usr/bin/env bash
# Magic full-deck DRC. usage: signoff/drc_magic.sh GDS TOP RUNDIR OUT
# OUT gets `drc_magic_errors N`; the error boxes are in RUNDIR/drc_magic.txt.
# A check that cannot run exits 1 with one line and writes no OUT: a GDS missing, cut short or garbled, a top cell
# absent or empty, a cell placed by reference that neither the file nor the kit's sc_hd holds, input Magic snapped
# onto its grid, or any line of Magic's log this script does not know (signoff/magic_drc.tcl; the log's known
# lines are listed below, as Magic 8.3 prints them on the kit's clean blocks). Magic itself reports such runs clean.
set -euo pipefail
[ $# -eq 4 ] || { echo "drc_magic.sh: want GDS TOP RUNDIR OUT, got $#" >&2; exit 2; }
rm -f "$4"
[ -s "$1" ] || { echo "drc_magic.sh: no GDS $1 (missing or empty): build it first (make gds)" >&2; exit 1; }
gds=$(realpath "$1") top=$2 run=$3 out=$4
here=$(cd "$(dirname "$0")" && pwd)
rc="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rc" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($rc missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run"
log=$run/magic.log
(cd "$run" && GDS=$gds TOP=$top REPORT=drc_magic.txt magic -dnull -noconsole -rcfile "$rc" "$here/magic_drc.tcl" > magic.log 2>&1) \
  || { echo "drc_magic.sh: Magic exited with an error on $top: read $log" >&2; exit 1; }
why=$(sed -n 's/^magic_drc: cannot check: //p' "$log" | head -1)
[ -z "$why" ] || { echo "drc_magic.sh: Magic cannot check $top: $why (see $log)" >&2; exit 1; }
# Every line of the log is one Magic prints on a clean read of a whole file; a cell placed by reference must be
# read from the kit's sc_hd. Anything else (Unexpected EOF, a read error, "snapped to grid", a cell not found) fails.
kitmag="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag"
bad=$(awk -v kitmag="$kitmag" -v kitreal="$(realpath -m "$kitmag")" '
  function fail(why) { if (msg == "") msg = why }
  /^$/ || /^Magic 8\.3 revision [0-9]+ / || /^Starting magic under Tcl interpreter$/ { next }
  /^Using the terminal as the console\.$/ || /^Using NULL graphics device\.$/ { next }
  /^WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues / { next }
  /^Processing system \.magicrc file$/ || /^Switching to (WIRING|NETLIST|PICK|BOX) tool\.$/ { next }
  /^Sourcing design \.magicrc for technology sky130A \.\.\.$/ || /^2 Magic internal units = 1 Lambda$/ { next }
  /^Input style sky130\(\): scaleFactor=2, multiplier=2$/ || /^Scaled tech values by 2 \/ 1 to match internal grid scaling$/ { next }
  /^The following types are not handled by extraction and will be treated as non-electrical types:$/ || /^    ubm $/ { next }
  /^Loading sky130A Device Generator Menu \.\.\.$/ || /^Loading ".*" from command line\.$/ { next }
  /^Warning: Calma reading is not undoable!  I hope that.s OK\.$/ { next }
  /^Library written using GDS-II Release [0-9.]+$/ || /^Library name: [^ ]+$/ || /^Reading "[^"]+"\.$/ { next }
  # the grid grows finer for input on a finer grid (the VCO pin texts); a point off it is snapped, below
  /^CIF file read warning: CIF style sky130\(\): units rescaled by factor of [0-9]+ \/ 1$/ { next }
  # a cell placed by reference: pending until Magic reads it from the kit
  match($0, /^Error while reading cell "[^"]+" \(byte position [0-9]+\): cell [^ ]+ was used but not defined\.$/) {
    c = $0; sub(/ was used but not defined\.$/, "", c); sub(/.* cell /, "", c); pending[c] = NR; next
  }
  $0 ~ /^Cell [^ ]+ read from path / {
    path = substr($0, index($0, " read from path ") + 16)
    if (!($2 in pending)) fail("line " NR ": " $0 " (a cell the file does not place by reference)")
    else if (path != kitmag && path != kitreal) fail("line " NR ": " $0 " (not the kit'"'"'s sc_hd, " kitmag ")")
    delete pending[$2]; next
  }
  # the kit'"'"'s sc_hd views print these on every read
  /^Processing timestamp mismatches\.$/ || /^Timestamp mismatches found in these cells: / { next }
  /^Mask-hint property number of values is not divisible by four\.  Truncated\.$/ { next }
  /^DRC style is now "drc\(full\)"$/ || /^Loading DRC CIF style\.$/ || /^No errors found\.$/ { next }
  /^magic_drc: [^ ]+ errors [0-9]+$/ { done = 1; next }
  { fail("line " NR ": " $0); next }
  END {
    for (c in pending) if (msg == "") msg = "cell " c " was placed by reference and never read from the kit"
    if (msg == "" && !done) msg = "no count line (magic_drc: TOP errors N)"
    print msg
  }' "$log")
[ -z "$bad" ] || { echo "drc_magic.sh: Magic's log for $top holds what a clean read does not: $bad (see $log)" >&2; exit 1; }
rep=$run/drc_magic.txt
n=$(awk '/^errors [0-9]+$/ { n = $2; c++ } END { if (c == 1) print n }' "$rep" 2>/dev/null || true)
[ -n "$n" ] || { echo "drc_magic.sh: Magic wrote no count for $top in $rep: read $log" >&2; exit 1; }
# the count line agrees with the boxes listed above it
[ "$(grep -vc '^errors [0-9]*$' "$rep")" -eq "$n" ] \
  || { echo "drc_magic.sh: $rep lists a number of boxes other than its count $n" >&2; exit 1; }
echo "drc_magic_errors $n" > "$out"
echo "drc_magic: $top $n errors (Magic drc(full))"
