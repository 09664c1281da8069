#!/usr/bin/env bash
# study/nodec/probe.sh VIEW N TOP RUNDIR: the node probes of run.sh on one extracted view of ccp_pump_n<N> (a flat
# subcircuit with the declared ports), in one ngspice run (one model load: combined/sky130.lib.spice tt, 27 C,
# 1.2 V, one thread). The view is copied with FLT0..FLT<N-1> added to its ports, so that a source can hold them.
# Bias: VDD 1.2 V, TRIM code 7 (TRIM0..2 high), UP and DN off (UPB, DNB high). For each node k in turn, node k is
# the active node: its hand-off switches full on (an even node's left neighbour at 0 V and right one at 1.2 V, an
# odd node's the other way round), every other node at 0.6 V, each FLT held at its node's level:
#  - c_ctrl: the capacitance at CTRL<k> (1 V AC on its source, every other source AC ground), imag(Y)/(2 pi f) at
#    2.5 and 10 MHz: the MiM C2, the node's own wiring, junctions and gates, and what R's legs put on it;
#  - c_flt: the capacitance at FLT<k> the same way (the MiM C1 and what its plate and R's other end add);
#  - r: 10 mV across R_k (CTRL<k> 0.61 V, FLT<k> 0.6 V), 10 mV over the current, at DC.
# Writes RUNDIR/probe.txt: one line a node, `node K c_ctrl_ff_2p5mhz X c_ctrl_ff_10mhz X c_flt_ff_2p5mhz X r_ohm X`.
set -euo pipefail
[ $# -eq 4 ] || { echo "probe.sh: want VIEW N TOP RUNDIR" >&2; exit 2; }
view=$1 n=$2 top=$3 run=$4
lib="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($lib missing)" >&2; exit 3; }
rm -rf "$run"; mkdir -p "$run"; run=$(realpath "$run")
flts=$(for ((k = 0; k < n; k++)); do printf ' FLT%d' $k; done)
# the .subckt line (with Magic's continuation lines) joined, the FLT nets added to it
awk -v top="$top" -v add="$flts" 'tolower($1) == ".subckt" && $2 == top { hdr = $0; inh = 1; next }
  inh && /^\+/ { sub(/^\+/, ""); hdr = hdr " " $0; next } inh { print hdr add; inh = 0; done = 1 } { print }
  END { if (!done) exit 1 }' "$view" > "$run/dut.spice" || { echo "probe.sh: no .subckt $top in $view" >&2; exit 1; }
for ((k = 0; k < n; k++)); do
  grep -qw "FLT$k" "$run/dut.spice" || { echo "probe.sh: $view names no net FLT$k (its label)" >&2; exit 1; }
done
lvl() { # node j's level while node k is active
  local j=$1 k=$2
  if [ "$j" -eq $((k - 1)) ]; then [ $((k % 2)) -eq 0 ] && echo 0 || echo 1.2
  elif [ "$j" -eq $((k + 1)) ]; then [ $((k % 2)) -eq 0 ] && echo 1.2 || echo 0
  else echo 0.6; fi
}
{
  echo "* study/nodec: node capacitance and R probes of $top ($(basename "$view"))"
  echo ".lib \"$lib\" tt"
  echo ".temp 27"
  echo ".include dut.spice"
  printf 'XA VDD VSS UP UPB DN DNB T0 T1 T2 T3'
  for ((k = 0; k < n; k++)); do printf ' C%d' $k; done
  for ((k = 0; k < n; k++)); do printf ' F%d' $k; done
  echo " $top"
  echo "VDD VDD 0 1.2"; echo "VSS VSS 0 0"
  echo "VUP UP 0 0"; echo "VUPB UPB 0 1.2"; echo "VDN DN 0 0"; echo "VDNB DNB 0 1.2"
  echo "VT0 T0 0 1.2"; echo "VT1 T1 0 1.2"; echo "VT2 T2 0 1.2"; echo "VT3 T3 0 0"
  for ((k = 0; k < n; k++)); do echo "VC$k C$k 0 DC 0.6 AC 0"; echo "VF$k F$k 0 DC 0.6 AC 0"; done
  echo ".control"
  echo "set num_threads=1"
  for ((k = 0; k < n; k++)); do
    for ((j = 0; j < n; j++)); do
      v=$(lvl $j $k)
      echo "alter vc$j dc=$v"; echo "alter vf$j dc=$v"
      echo "alter @vc$j[acmag]=$([ $j -eq $k ] && echo 1 || echo 0)"; echo "alter @vf$j[acmag]=0"
    done
    # one frequency an analysis: ngspice's $& reads a whole (one-point) vector
    echo "ac lin 1 2.5e6 2.5e6"
    echo "let cc = real(imag(-i(vc$k))/(2*pi*frequency)*1e15)"
    echo "set cc0 = \$&cc"
    echo "ac lin 1 10e6 10e6"
    echo "let cc = real(imag(-i(vc$k))/(2*pi*frequency)*1e15)"
    echo "set cc1 = \$&cc"
    echo "alter @vc$k[acmag]=0"; echo "alter @vf$k[acmag]=1"
    echo "ac lin 1 2.5e6 2.5e6"
    echo "let cf = real(imag(-i(vf$k))/(2*pi*frequency)*1e15)"
    echo "set cf0 = \$&cf"
    echo "alter @vf$k[acmag]=0"; echo "alter vc$k dc=0.61"
    echo "op"
    echo "let r = 0.01/i(vf$k)"
    echo "echo node $k c_ctrl_ff_2p5mhz \$cc0 c_ctrl_ff_10mhz \$cc1 c_flt_ff_2p5mhz \$cf0 r_ohm \$&r >> probe.txt"
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > "$run/probe.cir"
(cd "$run" && ngspice -b probe.cir > ngspice.log 2>&1) || { echo "probe.sh: ngspice failed: read $run/ngspice.log" >&2; exit 1; }
if grep -qiE "error|singular|not available" "$run/ngspice.log"; then
  echo "probe.sh: ngspice's log holds an error: read $run/ngspice.log" >&2; exit 1
fi
[ "$(grep -c '^node ' "$run/probe.txt" 2>/dev/null)" -eq "$n" ] || { echo "probe.sh: $run/probe.txt has not one line a node" >&2; exit 1; }
cat "$run/probe.txt"
