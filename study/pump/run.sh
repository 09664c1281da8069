#!/usr/bin/env bash
# Run the pump study's decks at their PVT points and collect their RESULT lines.
# usage: study/pump/run.sh RUNROOT [DECK ...]
#   RUNROOT  scratch folder for the run folders (one per deck and point; made fresh, never inside the repository)
#   DECK     decks to run (default: all); each runs at the points listed below for it. pump_iv_rtc is pump_iv
#            with every xhrpoly body lengthened by the model's own body temperature factor
#            1 + tc1 (T-25) + tc2 (T-25)^2 (tc1 -2.47e-3, tc2 2.7e-6, from models_resistors.spice at 2000 ohm/sq):
#            ngspice 45 drops that model's tc1/tc2 (README, "Simulator notes"), so this run puts it back by hand
# Each run: RUNROOT/<deck>__<corner>_<temp>C/ holds setup.spice (the run's only .lib load, from
# $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, and its .temp), a copy of pump_cells.spice and of the
# deck; ngspice 45 runs there on one thread (set num_threads=1 in every deck), pinned to cores 2-7, at most three
# at once. Output: results.txt beside this script, one line per RESULT: <deck> <corner> <temp> <key> <value>.
# A run that ends without its `RESULT end 1` line is written as `<deck> <corner> <temp> FAIL <reason>` and makes
# the script exit 1.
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
ends="tt:-40 tt:125 ss:-40 ss:125 ff:125 sf:125 fs:-40 fs:125"
hot="tt:125 ss:125 ff:125 sf:125 fs:125"
res="hh:27 ll:27 hh:-40 ll:125"
points() {
  case $1 in
    pump_iv) echo "$five $ends $res";;
    pump_trim) echo "$five";;
    pump_leak) echo "$hot";;
    pump_startup) echo "$five $ends";;
    pump_handoff) echo "$five";;
    xhr_length) echo "tt:27";;
    pump_iv_rtc) echo "$five tt:-40 tt:125 fs:125 sf:125 ff:125 ss:125";;
    *) echo "unknown deck $1" >&2; exit 2;;
  esac
}
all=(xhr_length pump_iv pump_iv_rtc pump_trim pump_leak pump_startup pump_handoff)
decks=("$@"); [ ${#decks[@]} -gt 0 ] || decks=("${all[@]}")

jobs_list=()
for d in "${decks[@]}"; do
  src=$d; [ "$d" = pump_iv_rtc ] && src=pump_iv
  [ -f "$here/decks/$src.spice" ] || { echo "no deck decks/$src.spice" >&2; exit 2; }
  for p in $(points "$d"); do
    c=${p%%:*}; t=${p#*:}
    dir="$root/${d}__${c}_${t}C"
    rm -rf "$dir"; mkdir -p "$dir"
    printf '* run point: %s %s C, 1.2 V\n.lib "%s" %s\n.temp %s\n' "$c" "$t" "$lib" "$c" "$t" > "$dir/setup.spice"
    cp "$here/pump_cells.spice" "$dir/"; cp "$here/decks/$src.spice" "$dir/$d.spice"
    if [ "$d" = pump_iv_rtc ]; then
      for f in "$dir/pump_cells.spice" "$dir/$d.spice"; do
        awk -v t="$t" 'BEGIN { dt = t - 25; k = 1 - 2.47e-3*dt + 2.7e-6*dt*dt }
          /sky130_fd_pr__res_xhigh_po_0p35/ { for (i = 1; i <= NF; i++) if ($i ~ /^l=/) { l = substr($i, 3); $i = sprintf("l=%.4f", (l - 0.0592)*k + 0.0592) } }
          { print }' "$f" > "$f.tmp" && mv "$f.tmp" "$f"
      done
    fi
    jobs_list+=("$d $c $t $dir")
  done
done

run_one() { (cd "$4" && ngspice -b "$1.spice" > log.txt 2>&1) || true; }
for j in "${jobs_list[@]}"; do
  set -- $j
  run_one "$@" &
  while [ "$(jobs -rp | wc -l)" -ge 3 ]; do sleep 0.5; done
done
wait

out="$here/results.txt"; tmp="$out.tmp"; fail=0
{
  echo "# pump study results: <deck> <corner> <temp C> <key> <value>; model set: sky130A combined sky130.lib.spice, VDD 1.2 V"
  echo "# written by study/pump/run.sh (its run folder, RUNROOT, lies outside the repository)"
  for j in "${jobs_list[@]}"; do
    set -- $j
    if grep -q '^RESULT end 1' "$4/log.txt" 2>/dev/null && ! grep -qi 'error' "$4/log.txt"; then
      awk -v d="$1" -v c="$2" -v t="$3" '$1=="RESULT" && $2!="end" {print d, c, t, $2, $3}' "$4/log.txt"
    else
      echo "$1 $2 $3 FAIL no_end_line_or_error(see_$4/log.txt)"; fail=1
    fi
  done
} > "$tmp"
if [ ${#decks[@]} -lt ${#all[@]} ] && [ -f "$out" ]; then
  # a partial run replaces only its decks' lines
  pat="^($(IFS='|'; echo "${decks[*]}")) "
  { grep -v '^#' "$out" | grep -v -E "$pat" || true; grep -v '^#' "$tmp" || true; } | sort -s -k1,1 > "$tmp.2"
  { head -2 "$tmp"; cat "$tmp.2"; } > "$out"; rm -f "$tmp.2" "$tmp"
else
  mv "$tmp" "$out"
fi
echo "results: $out"; exit $fail
