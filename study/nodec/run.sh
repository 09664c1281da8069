#!/usr/bin/env bash
# study/nodec/run.sh RUNDIR [N]: each node's capacitance and zero resistor in ccp_pump_n<N> after layout (N = 4, 8 or
# 16; default 8), on two extracted views of the one GDS:
#  - post: the project's own (make's signoff-pump and pex: Magic R+C, flat, resistors under PEX_RMIN_pump shorted),
#    built into RUNDIR/build;
#  - conly: Magic's flat extraction with capacitance and coupling and no resistance (signoff/extract.sh MODE pexc), each coupling
#    capacitor written once;
# then probe.sh on each (ngspice, combined/sky130.lib.spice tt, 27 C, 1.2 V), and the sum of the extracted
# capacitors on each node's net. Writes RUNDIR/table.txt; the probes' own files under RUNDIR/<view>/.
set -euo pipefail
[ $# -ge 1 ] && [ $# -le 2 ] || { echo "run.sh: want RUNDIR [N]" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
n=${2:-8}
rm -rf "$1"; mkdir -p "$1"; run=$(realpath "$1")
top=ccp_pump_n$n
b=$run/build
(cd "$root" && make --no-print-directory JOBS=1 B="$b" N="$n" signoff-pump "$b/pex/$top.spice") > "$run/make.log" 2>&1 \
  || { echo "run.sh: make failed: read $run/make.log" >&2; exit 1; }
mkdir -p "$run/cext"
# the C-only view: the sign-off's own extraction in MODE pexc (capacitance and coupling, no wire R; its ports in the
# declared order, as probe.sh instances the block)
"$root/signoff/extract.sh" "$b/$top.gds" "$top" "$run/cext/run" "$run/cext/$top.spice" pexc "$b/$top.ports" > /dev/null \
  || { echo "run.sh: the C-only extraction failed: read $run/cext/run/magic.log" >&2; exit 1; }
"$here/probe.sh" "$b/pex/$top.spice" "$n" "$top" "$run/post" > /dev/null
"$here/probe.sh" "$run/cext/$top.spice" "$n" "$top" "$run/conly" > /dev/null
# the extracted capacitors on a net (its sub-nodes NET.* of the R+C view included), in fF; NET "" sums them all
csum() { awk -v net="$2" 'function fF(v,   m) { m = 1; if (v ~ /[fF]$/) m = 1; else if (v ~ /[pP]$/) m = 1e3
    else if (v ~ /[aA]$/) m = 1e-3; else m = 1e15; sub(/[fFpPaA]$/, "", v); return v * m }
  /^C/ { a = $2; b = $3; sub(/\..*/, "", a); sub(/\..*/, "", b)
  if (net == "" || (a == net) != (b == net)) s += fF($4) } END { printf "%.2f", s }' "$1"; }
c2=$(grep -m1 "^\.subckt ccp_cap_w" "$b/$top.spice" | awk '{ print $2 }')
mim=$(awk -v c="$c2" '$1 == ".subckt" { on = ($2 == c) } on && /cap_mim_m3_1/ { for (i = 1; i <= NF; i++) { split($i, kv, "="); if (kv[1] == "w") w = kv[2]; if (kv[1] == "l") l = kv[2] } }
  END { printf "%.4f", 2 * (w + 0.15) * (l + 0.15) }' "$b/$top.spice")
{
  echo "# study/nodec run of $top ($(git -C "$root" rev-parse --short HEAD)$(git -C "$root" diff --quiet HEAD -- crates pdks libs || echo ' + uncommitted changes')); C2 = $c2, its MiM $mim fF (2.0 fF/um2 x (W + 0.15)(L + 0.15))"
  echo "# view node c_ctrl_2.5MHz c_ctrl_10MHz own_2.5MHz(=c_ctrl-MiM) wiring_sum(CTRL) c_flt_2.5MHz wiring_sum(FLT) r_dc_ohm  (fF unless named)"
  for v in post conly; do
    view=$b/pex/$top.spice
    [ $v = conly ] && view=$run/cext/$top.spice
    while read -r _ k _ cc _ cc10 _ cf _ r; do
      own=$(awk -v a="$cc" -v m="$mim" 'BEGIN { printf "%.2f", a - m }')
      echo "$v $k $cc $cc10 $own $(csum "$view" "CTRL$k") $cf $(csum "$view" "FLT$k") $r"
    done < "$run/$v/probe.txt"
  done
  echo "# all extracted capacitors of the block: post $(csum "$b/pex/$top.spice" "") fF, conly $(csum "$run/cext/$top.spice" "") fF"
} > "$run/table.txt"
# the inner nodes' mean (nodes 1 .. N-2: the end nodes' tracks are shorter), each view
for v in post conly; do
  awk -v v=$v -v n=$n '$1 == v && $2 > 0 && $2 < n - 1 { s += $3; o += $5; k++ }
    END { printf "mean %s inner nodes (1..%d): c_ctrl %.2f own %.2f fF\n", v, n - 2, s / k, o / k }' "$run/table.txt"
done >> "$run/table.txt"
cat "$run/table.txt"
