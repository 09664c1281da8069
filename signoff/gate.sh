#!/usr/bin/env bash
# The sign-off gates' verdicts (`make drc`, `make lvs`): one line a block and deck, every block whatever another
# gives, and the exit status 1 when any of them fails.
# usage: signoff/gate.sh drc|lvs BUILD BLOCK ...
#   drc: BUILD/signoff/BLOCK/drc_magic.txt and drc_klayout.txt, each one line `drc_<deck>_errors N`: 0 passes
#   lvs: BUILD/signoff/BLOCK/lvs.txt, each of lvs_match (want 1), lvs_property_errors, lvs_pin_errors,
#        lvs_port_errors and lvs_finger_errors (want 0) once
#   STALE (environment): the files make could not bring up to date (their check failed or could not run); such a
#        file is a failure whatever it holds, since it is a previous run's
# A check that cannot run fails: a file missing, stale, empty, with a line or a value this does not read, a key
# missing or given twice; no block given is a failure too.
# Prints `<kind> <block>[ <deck>]: PASS|FAIL ...` for each, then `<kind>: N of M checks pass`.
set -u
[ $# -ge 2 ] || { echo "gate.sh: want drc|lvs BUILD BLOCK ..., got $#" >&2; exit 2; }
kind=$1 build=$2
shift 2
case $kind in drc | lvs) ;; *) echo "gate.sh: the kind is drc or lvs, not '$kind'" >&2; exit 2 ;; esac
[ $# -gt 0 ] || { echo "$kind: FAIL: no block to check (SIGNOFF_BLOCKS is empty: check spec/spec.toml's sign-off rows)"; exit 1; }
stale=" ${STALE:-} "
stale=${stale//$'\n'/ }
n=0 ok=0
# verdict FILE LABEL WANT...: WANT is key=value, each key exactly once, no other line
verdict() {
  local f=$1 label=$2
  shift 2
  n=$((n + 1))
  if [ ! -s "$f" ]; then
    echo "$label: FAIL: its check did not run to the end, $f is missing or empty (see make's output above)"
    return
  fi
  if [[ $stale == *" $f "* ]]; then
    echo "$label: FAIL: its check did not run to the end, $f is a previous run's (see make's output above)"
    return
  fi
  local why
  why=$(awk -v wants="$*" '
    BEGIN { k = split(wants, w, " "); for (i = 1; i <= k; i++) { split(w[i], p, "="); want[p[1]] = p[2]; order[i] = p[1] } }
    NF == 2 && ($1 in want) && $2 ~ /^[0-9]+$/ { if ($1 in got) { bad = bad "; " $1 " given twice" } got[$1] = $2; next }
    { bad = bad "; line " FNR " unread: " $0 }
    END {
      for (i = 1; i <= k; i++) {
        key = order[i]
        if (!(key in got)) bad = bad "; no " key
        else if (got[key] + 0 != want[key] + 0) miss = miss "; " key " " got[key] " (want " want[key] ")"
        else good = good ", " key " " got[key]
      }
      if (bad != "") print "cannot read it" bad
      else if (miss != "") print "miss" miss
      else print "ok" substr(good, 2)
    }' "$f")
  case $why in
    ok*) ok=$((ok + 1)); echo "$label: PASS (${why#ok })" ;;
    miss*) echo "$label: FAIL: ${why#miss; } ($f)" ;;
    *) echo "$label: FAIL: $why ($f)" ;;
  esac
}
for b in "$@"; do
  d=$build/signoff/$b
  if [ "$kind" = drc ]; then
    verdict "$d/drc_magic.txt" "drc $b magic" drc_magic_errors=0
    verdict "$d/drc_klayout.txt" "drc $b klayout" drc_klayout_errors=0
  else
    verdict "$d/lvs.txt" "lvs $b" lvs_match=1 lvs_property_errors=0 lvs_pin_errors=0 lvs_port_errors=0 lvs_finger_errors=0
  fi
done
if [ "$kind" = drc ]; then where="the boxes in $build/run/<block>__drc_magic/drc_magic.txt, the items in $build/run/<block>__drc_klayout"
else where="lvs_report.txt and ports.txt in $build/run/<block>__lvs"; fi
echo "$kind: $ok of $n checks pass$([ "$ok" -eq "$n" ] || echo " (see $where)")"
[ "$ok" -eq "$n" ]
