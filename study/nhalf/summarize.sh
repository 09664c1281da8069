#!/usr/bin/env bash
# Print the nhalf study's tables from a run.sh results file.
# usage: study/nhalf/summarize.sh RUNROOT/results.txt
set -euo pipefail
[ $# -eq 1 ] && [ -f "$1" ] || { echo "usage: $0 RUNROOT/results.txt" >&2; exit 2; }
if grep -q ' FAIL' "$1"; then echo "failed runs:" >&2; grep ' FAIL' "$1" >&2; exit 1; fi
awk '
function g(v, d, c, t, k) { return val[v " " d " " c " " t " " k] }
{ key = $1 " " $2 " " $3 " " $4 " " $5; $1 = $1; s = ""; for (i = 6; i <= NF; i++) s = s (i > 6 ? " " : "") $i; val[key] = s
  if (!($1 in seen)) { seen[$1] = 1; vs[++nv] = $1 }
  if ($2 == "pulse") { key = $1 " " $2 " " $3 " " $4 " " $5 " " $6; s = ""; for (i = 7; i <= NF; i++) s = s (i > 7 ? " " : "") $i; val[key] = s }
  if ($2 == "dc" && $5 == "trim_code_nA") tc[$1 " " $3 " " $4 " " $6] = $7 }
END {
  split("tt:27 ss:85 ff:-40 sf:-40 fs:85", five, " ")
  split("tt:125 ss:125 ff:125 sf:125 fs:125", hot, " ")
  print "### pulse: charge on the node (fC; even slice unless marked; the pair figures are the same for the odd slice)"
  print "| variant | point | Icp UP / DN uA | pair, cycle 16 at 16 MHz | % of Tref at 1 uA | cycle 1 | cycle 8 | lone pair (200 ns) | UP alone beyond Icp x 10 ns | DN alone beyond | odd: UP (N half) beyond | odd: DN (P half) beyond | NBIAS rise / fall mV | PBIAS rise / fall mV |"
  print "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
  for (i = 1; i <= nv; i++) for (j = 1; j <= 5; j++) {
    split(five[j], p, ":"); v = vs[i]; c = p[1]; t = p[2]
    pre = v " pulse " c " " t " e "; po = v " pulse " c " " t " o "
    if (!((pre "q_pair_cycle16_fC") in val)) continue
    printf "| %s | %s %s C | %.3f / %.3f | %+.3f | %+.3f | %+.2f | %+.3f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %.1f / %.1f | %.1f / %.1f |\n", v, c, t,
      val[pre "icp_up_uA"], val[pre "icp_dn_uA"], val[pre "q_pair_cycle16_fC"], val[pre "q_pair_cycle16_pct_tref_at_1uA"],
      val[pre "q_pair_cycle1_fC"], val[pre "q_pair_cycle8_fC"], val[pre "q_pair_single_fC"], val[pre "q_up_beyond_fC"],
      val[pre "q_dn_beyond_fC"], val[po "q_up_beyond_fC"], val[po "q_dn_beyond_fC"], val[pre "nbias_rise_mV"], val[pre "nbias_fall_mV"],
      val[pre "pbias_rise_mV"], val[pre "pbias_fall_mV"]
  }
  print ""
  print "### block: the pair in an 8-node array as the block wires it (node 4 active; fC)"
  print "| variant | point | pair, cycle 16 | % of Tref at 1 uA | cycle 1 | cycle 8 | NBIAS rise / fall mV, cycle 16 |"
  print "|---|---|---|---|---|---|---|"
  for (i = 1; i <= nv; i++) for (j = 1; j <= 5; j++) {
    split(five[j], p, ":"); v = vs[i]; c = p[1]; t = p[2]; pre = v " block " c " " t " "
    if (!((pre "q_pair_cycle16_fC") in val)) continue
    split(val[pre "nbias_rise_fall_cycle16_mV"], nb, " ")
    printf "| %s | %s %s C | %+.3f | %+.3f | %+.2f | %+.3f | %.1f / %.1f |\n", v, c, t, val[pre "q_pair_cycle16_fC"],
      val[pre "q_pair_cycle16_pct_tref_at_1uA"], val[pre "q_pair_cycle1_fC"], val[pre "q_pair_cycle8_fC"], nb[1], nb[2]
  }
  print ""
  print "### dc: Icp, UP/DN mismatch, flatness, trim (code 7 unless marked; node 0.6 V)"
  print "| variant | point | Icp uA | UP/DN 0.1-1.1 V even / odd % | UP/DN 0.2-0.9 V even / odd % | flat P 0.2 / 0.9 V | flat N 0.2 / 0.9 V | trim code 0 / 15 nA | LSB nA | step min / max nA | monotonic |"
  print "|---|---|---|---|---|---|---|---|---|---|---|"
  for (i = 1; i <= nv; i++) for (j = 1; j <= 5; j++) {
    split(five[j], p, ":"); v = vs[i]; c = p[1]; t = p[2]; pre = v " dc " c " " t " "
    if (!((pre "icp_uA") in val)) continue
    smin = 1e9; smax = -1e9
    for (k = 1; k <= 15; k++) { st = tc[v " " c " " t " " k] - tc[v " " c " " t " " (k - 1)]; if (st < smin) smin = st; if (st > smax) smax = st }
    lsb = (tc[v " " c " " t " 15"] - tc[v " " c " " t " 0"]) / 15
    split(val[pre "flat_even_P_0.2_0.9"], fp, " "); split(val[pre "flat_even_N_0.2_0.9"], fn, " ")
    printf "| %s | %s %s C | %.3f | %.1f / %.1f | %.2f / %.2f | %.3f / %.3f | %.3f / %.3f | %.1f / %.1f | %.1f | %.1f / %.1f | %s |\n", v, c, t,
      val[pre "icp_uA"], val[pre "updn_even_0.1_1.1_pct"], val[pre "updn_odd_0.1_1.1_pct"], val[pre "updn_even_0.2_0.9_pct"],
      val[pre "updn_odd_0.2_0.9_pct"], fp[1], fp[2], fn[1], fn[2], tc[v " " c " " t " 0"], tc[v " " c " " t " 15"], lsb, smin, smax,
      (smin > 0 ? "yes" : "no")
  }
  print ""
  print "### dc at 125 C: idle leakage into the active node, worst over 0.1-1.1 V (pump.leak: at most 1 % of Icp)"
  print "| variant | point | Icp uA | even nA | odd nA | % of Icp (worst) |"
  print "|---|---|---|---|---|---|"
  for (i = 1; i <= nv; i++) for (j = 1; j <= 5; j++) {
    split(hot[j], p, ":"); v = vs[i]; c = p[1]; t = p[2]; pre = v " dc " c " " t " "
    if (!((pre "icp_uA") in val)) continue
    a = val[pre "leak_even_pct_of_icp"]; b = val[pre "leak_odd_pct_of_icp"]
    printf "| %s | %s %s C | %.3f | %.3f | %.3f | %.3f |\n", v, c, t, val[pre "icp_uA"], val[pre "leak_even_max_nA"], val[pre "leak_odd_max_nA"], (a > b ? a : b)
  }
}' "$1"
