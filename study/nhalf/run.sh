#!/usr/bin/env bash
# Run the nhalf study's decks for its variants at their PVT points and collect their RESULT lines.
# usage: study/nhalf/run.sh RUNROOT [VARIANT ...]
#   RUNROOT  scratch folder (made fresh a run; never inside the repository): RUNROOT/<variant>__<deck>__<corner>_<temp>C/
#            holds setup.spice (the run's only .lib load, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, and
#            its .temp), cells_<variant>.spice as cells.spice and the deck; ngspice 45, one thread (set num_threads=1 in
#            every deck), two runs at once.
#   VARIANT  a b c ... (default: every cells_*.spice beside this script)
#   DECKS    (environment) the decks to run, default "pulse dc block"
# Points: pulse and block at tt 27, ss 85, ff -40, sf -40, fs 85 C; dc at those five and at the five corners at 125 C (the
# leakage row's). Output: RUNROOT/results.txt, one line per RESULT: <variant> <deck> <corner> <temp> <key> <values>;
# a run that ends without its `RESULT end 1` line is written as `<variant> <deck> <corner> <temp> FAIL` and the
# script exits 1. study/nhalf/summarize.sh RUNROOT/results.txt prints the README's tables.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
[ $# -ge 1 ] || { echo "usage: $0 RUNROOT [VARIANT ...]" >&2; exit 2; }
root=$1; shift
lib="${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A (want $lib)" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
case "$root" in "$here"*) echo "RUNROOT must be outside the study folder" >&2; exit 2;; esac
mkdir -p "$root"
variants=("$@")
if [ ${#variants[@]} -eq 0 ]; then
  for f in "$here"/cells_*.spice; do v=${f##*/cells_}; variants+=("${v%.spice}"); done
fi
five="tt:27 ss:85 ff:-40 sf:-40 fs:85"
hot="tt:125 ss:125 ff:125 sf:125 fs:125"
list=()
for v in "${variants[@]}"; do
  [ -f "$here/cells_$v.spice" ] || { echo "no cells_$v.spice beside $0" >&2; exit 2; }
  for d in ${DECKS:-pulse dc block}; do
    [ -f "$here/decks/$d.spice" ] || { echo "no deck decks/$d.spice" >&2; exit 2; }
    pts=$five; [ $d = dc ] && pts="$five $hot"
    for p in $pts; do
      c=${p%%:*}; t=${p#*:}
      dir="$root/${v}__${d}__${c}_${t}C"
      rm -rf "$dir"; mkdir -p "$dir"
      printf '* run point: %s %s C, 1.2 V\n.lib "%s" %s\n.temp %s\n' "$c" "$t" "$lib" "$c" "$t" > "$dir/setup.spice"
      cp "$here/cells_$v.spice" "$dir/cells.spice"; cp "$here/decks/$d.spice" "$dir/"
      list+=("$dir")
    done
  done
done
printf '%s\n' "${list[@]}" | xargs -P 2 -I{} sh -c 'cd "{}" && d=$(ls *.spice | grep -v -e setup -e cells) && ngspice -b "$d" > run.log 2>&1 || true'
out="$root/results.txt"; : > "$out"; bad=0
for dir in "${list[@]}"; do
  n=${dir##*/}; v=${n%%__*}; r=${n#*__}; d=${r%%__*}; p=${r#*__}; c=${p%%_*}; t=${p#*_}; t=${t%C}
  if grep -q '^RESULT end 1' "$dir/run.log"; then
    grep '^RESULT ' "$dir/run.log" | grep -v '^RESULT end' | sed "s/^RESULT /$v $d $c $t /" >> "$out"
  else
    echo "$v $d $c $t FAIL" >> "$out"; bad=1
  fi
done
echo "wrote $out"
exit $bad
