#!/usr/bin/env bash
# Run the hand-off study's decks at their PVT points and collect their RESULT lines.
# usage: study/handoff/run.sh RUNROOT [DECK ...]
#   RUNROOT  scratch folder for the run folders (one per deck and point; made fresh, never inside the repository)
#   DECK     decks to run (default: all): ho_sweep, ho_rows (tt 27, ss 85, ff -40, sf -40, fs 85) and ho_leak
#            (tt, ss, ff, sf, fs at 125 C)
# Each run: RUNROOT/<deck>__<corner>_<temp>C/ holds setup.spice (the run's only .lib load, from
# $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section = corner, and its .temp), a copy of
# handoff_cells.spice and of the deck; ngspice runs there on one thread (set num_threads=1 in every deck), at most
# two at once (pin the script to free cores from outside if the machine asks for it). Output: results.txt beside
# this script, one line per RESULT: <deck> <corner> <temp> <key> <value>. A run that ends without its
# `RESULT end 1` line, or whose log holds an error, is written as `<deck> <corner> <temp> FAIL <reason>` and
# makes the script exit 1.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
[ $# -ge 1 ] || { echo "usage: $0 RUNROOT [DECK ...]" >&2; exit 2; }
root=$1; shift
lib="${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A (want $lib)" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
case "$root" in "$here"*) echo "RUNROOT must be outside the study folder" >&2; exit 2;; esac
mkdir -p "$root"

five="tt:27 ss:85 ff:-40 sf:-40 fs:85"
hot="tt:125 ss:125 ff:125 sf:125 fs:125"
points() {
  case $1 in
    ho_sweep|ho_rows) echo "$five";;
    ho_leak) echo "$hot";;
    *) echo "unknown deck $1" >&2; exit 2;;
  esac
}
all=(ho_sweep ho_rows ho_leak)
decks=("$@"); [ ${#decks[@]} -gt 0 ] || decks=("${all[@]}")

jobs_list=()
for d in "${decks[@]}"; do
  [ -f "$here/decks/$d.spice" ] || { echo "no deck decks/$d.spice" >&2; exit 2; }
  for p in $(points "$d"); do
    c=${p%%:*}; t=${p#*:}
    dir="$root/${d}__${c}_${t}C"
    rm -rf "$dir"; mkdir -p "$dir"
    printf '* run point: %s %s C, 1.2 V\n.lib "%s" %s\n.temp %s\n' "$c" "$t" "$lib" "$c" "$t" > "$dir/setup.spice"
    cp "$here/handoff_cells.spice" "$dir/"; cp "$here/decks/$d.spice" "$dir/"
    jobs_list+=("$d $c $t $dir")
  done
done

run_one() { (cd "$4" && ngspice -b "$1.spice" > log.txt 2>&1) || true; }
for j in "${jobs_list[@]}"; do
  set -- $j
  run_one "$@" &
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do sleep 0.5; done
done
wait

out="$here/results.txt"; tmp="$out.tmp"; fail=0
{
  echo "# hand-off study results: <deck> <corner> <temp C> <key> <value>; model set: sky130A combined sky130.lib.spice, VDD 1.2 V, trim code 7"
  echo "# written by study/handoff/run.sh (its run folder, RUNROOT, lies outside the repository)"
  for j in "${jobs_list[@]}"; do
    set -- $j
    if grep -q '^RESULT end 1' "$4/log.txt" 2>/dev/null && ! grep -qi 'error' "$4/log.txt" \
       && ! grep -q '^RESULT [^ ]* *$' "$4/log.txt"; then
      awk -v d="$1" -v c="$2" -v t="$3" '$1=="RESULT" && $2!="end" {print d, c, t, $2, $3}' "$4/log.txt"
    else
      echo "$1 $2 $3 FAIL no_end_line_or_error_or_empty_value(see_$4/log.txt)"; fail=1
    fi
  done
} > "$tmp"
mv "$tmp" "$out"
echo "results: $out"; exit $fail
