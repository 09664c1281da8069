#!/usr/bin/env bash
# Print the README's tables from results.txt (study/pump/run.sh writes it).
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
r="$here/results.txt"
[ -f "$r" ] || { echo "no $r: run study/pump/run.sh first" >&2; exit 1; }
if grep -q ' FAIL ' "$r"; then echo "results.txt holds failed runs:" >&2; grep ' FAIL ' "$r" >&2; exit 1; fi
# get DECK CORNER TEMP KEY -> value (empty if absent)
awk -v want="$*" 'BEGIN{}
!/^#/ { v[$1" "$2" "$3" "$4]=$5; pts[$1]=pts[$1] " " $2":"$3 }
function g(d,c,t,k,   x) { x=v[d" "c" "t" "k]; return (x=="") ? "n/a" : x }
function f(x,n) { return (x=="n/a") ? x : sprintf("%." n "f", x) }
END {
  five="tt:27 ss:85 ff:-40 sf:-40 fs:85"; n5=split(five,P5," ")
  ends="tt:-40 tt:125 ss:-40 ss:125 ff:125 sf:125 fs:-40 fs:125"; ne=split(ends,PE," ")
  res="hh:27 ll:27 hh:-40 ll:125"; nr=split(res,PR," ")
  printf "xhr_length (tt 27 C): R(L=100 um) %s MOhm, R(L=200 um) %s MOhm, %s ohm/um; 1.28 MOhm at L = %s um; R(173.62 um) = %s MOhm\n\n", g("xhr_length","tt","27","r_L100_MOhm"), g("xhr_length","tt","27","r_L200_MOhm"), f(g("xhr_length","tt","27","ohm_per_um"),1), f(g("xhr_length","tt","27","length_for_1.28MOhm_um"),3), g("xhr_length","tt","27","r_L173.62_MOhm")
  print "### pump_iv (trim code 7 unless noted): Icp, Icp x R, bias current"
  print "| point | Icp uA | R(zero) MOhm | Icp x R V | pump.icp 0.59-1.84 | pump.icp_r 1.024-1.6 | bias uA | bias uW | NBIAS V | PBIAS V |"
  print "|---|---|---|---|---|---|---|---|---|---|"
  for (i=1;i<=n5+ne+nr;i++) { p=(i<=n5)?P5[i]:((i<=n5+ne)?PE[i-n5]:PR[i-n5-ne]); split(p,a,":"); d="pump_iv"
    icp=g(d,a[1],a[2],"icp_uA"); ir=g(d,a[1],a[2],"icp_r_V")
    m1=(icp=="n/a")?"n/a":((icp>=0.59 && icp<=1.84)?"meets":"MISSES"); m2=(ir=="n/a")?"n/a":((ir>=1.024 && ir<=1.6)?"meets":"MISSES")
    printf "| %s %s C | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", a[1], a[2], f(icp,3), f(g(d,a[1],a[2],"rzero_MOhm"),4), f(ir,3), m1, m2, f(g(d,a[1],a[2],"ibias_uA"),2), f(g(d,a[1],a[2],"bias_power_uW"),2), f(g(d,a[1],a[2],"nbias_V"),3), f(g(d,a[1],a[2],"pbias_V"),3) }
  print ""
  print "### pump_iv: UP/DN mismatch |Iup-Idn|/mean (max over the window, %) and flatness (I(V)/I(0.6 V))"
  print "| point | 0.10-1.10 V | 0.15-1.05 V | 0.20-1.00 V | 0.20-0.95 V | 0.25-0.90 V | odd slice 0.20-0.95 | code 4, 0.20-0.95 | code 11, 0.20-0.95 | code 11, 0.25-0.90 | Iup 0.1/0.2/0.95/1.1 | Idn 0.1/0.2/0.95/1.1 |"
  print "|---|---|---|---|---|---|---|---|---|---|---|---|"
  for (i=1;i<=n5+ne+nr;i++) { p=(i<=n5)?P5[i]:((i<=n5+ne)?PE[i-n5]:PR[i-n5-ne]); split(p,a,":"); d="pump_iv"; c=a[1]; t=a[2]
    printf "| %s %s C | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s/%s/%s/%s | %s/%s/%s/%s |\n", c, t, f(g(d,c,t,"updn_max_pct_0.10_1.10"),1), f(g(d,c,t,"updn_max_pct_0.15_1.05"),1), f(g(d,c,t,"updn_max_pct_0.20_1.00"),1), f(g(d,c,t,"updn_max_pct_0.20_0.95"),1), f(g(d,c,t,"updn_max_pct_0.25_0.90"),1), f(g(d,c,t,"updn_odd_max_pct_0.20_0.95"),1), f(g(d,c,t,"c4_updn_max_pct_0.20_0.95"),1), f(g(d,c,t,"c11_updn_max_pct_0.20_0.95"),1), f(g(d,c,t,"c11_updn_max_pct_0.25_0.90"),1), f(g(d,c,t,"iup_0.10_over_mid"),3), f(g(d,c,t,"iup_0.20_over_mid"),3), f(g(d,c,t,"iup_0.95_over_mid"),3), f(g(d,c,t,"iup_1.10_over_mid"),3), f(g(d,c,t,"idn_0.10_over_mid"),3), f(g(d,c,t,"idn_0.20_over_mid"),3), f(g(d,c,t,"idn_0.95_over_mid"),3), f(g(d,c,t,"idn_1.10_over_mid"),3) }
  print ""
  print "### pump_iv_rtc: pump_iv with the xhrpoly body temperature factor put back by hand (README, Simulator notes)"
  print "| point | Icp uA | R(zero) MOhm | Icp x R V | pump.icp | pump.icp_r | UP/DN 0.20-0.95 V | 0.25-0.90 V | 0.20-1.00 V | code 11, 0.25-0.90 V |"
  print "|---|---|---|---|---|---|---|---|---|---|"
  split("tt:27 ss:85 ff:-40 sf:-40 fs:85 tt:-40 tt:125 ss:125 ff:125 sf:125 fs:125",PT," ")
  for (i=1;i<=11;i++) { split(PT[i],a,":"); d="pump_iv_rtc"; c=a[1]; t=a[2]; icp=g(d,c,t,"icp_uA"); ir=g(d,c,t,"icp_r_V")
    m1=(icp=="n/a")?"n/a":((icp>=0.59 && icp<=1.84)?"meets":"MISSES"); m2=(ir=="n/a")?"n/a":((ir>=1.024 && ir<=1.6)?"meets":"MISSES")
    printf "| %s %s C | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", c, t, f(icp,3), f(g(d,c,t,"rzero_MOhm"),4), f(ir,3), m1, m2, f(g(d,c,t,"updn_max_pct_0.20_0.95"),1), f(g(d,c,t,"updn_max_pct_0.25_0.90"),1), f(g(d,c,t,"updn_max_pct_0.20_1.00"),1), f(g(d,c,t,"c11_updn_max_pct_0.25_0.90"),1) }
  print ""
  print "### pump_trim: Icp against the code (node at 0.6 V)"
  print "| point | code 0 uA | code 4 uA | code 7 uA | code 11 uA | code 15 uA | LSB nA | step min/max nA | DNL min/max LSB | INL max LSB | monotonic | UP/DN at mid, worst code % |"
  print "|---|---|---|---|---|---|---|---|---|---|---|---|"
  for (i=1;i<=n5;i++) { split(P5[i],a,":"); d="pump_trim"; c=a[1]; t=a[2]
    printf "| %s %s C | %s | %s | %s | %s | %s | %s | %s/%s | %s/%s | %s | %s | %s |\n", c, t, f(g(d,c,t,"icp_uA_code_0"),3), f(g(d,c,t,"icp_uA_code_4"),3), f(g(d,c,t,"icp_uA_code_7"),3), f(g(d,c,t,"icp_uA_code_11"),3), f(g(d,c,t,"icp_uA_code_15"),3), f(g(d,c,t,"lsb_nA"),1), f(g(d,c,t,"step_min_nA"),1), f(g(d,c,t,"step_max_nA"),1), f(g(d,c,t,"dnl_min_lsb"),3), f(g(d,c,t,"dnl_max_lsb"),3), f(g(d,c,t,"inl_max_lsb"),3), (g(d,c,t,"monotonic")==1)?"yes":"NO", f(g(d,c,t,"updn_mid_max_pct_all_codes"),2) }
  print ""
  print "### pump_leak: pumps idle, 125 C, node 0.1-1.1 V (pump.leak: at most 1 % of Icp)"
  print "| point | Icp uA | even: max nA | even at 0.6 V nA | odd: max nA | % of Icp (worst) | pump.leak |"
  print "|---|---|---|---|---|---|---|"
  split("tt:125 ss:125 ff:125 sf:125 fs:125",PH," ")
  for (i=1;i<=5;i++) { split(PH[i],a,":"); d="pump_leak"; c=a[1]; t=a[2]; pe=g(d,c,t,"leak_even_pct_of_icp"); po=g(d,c,t,"leak_odd_pct_of_icp"); w=(pe>po)?pe:po
    printf "| %s %s C | %s | %s | %s | %s | %s | %s |\n", c, t, f(g(d,c,t,"icp_uA"),3), f(g(d,c,t,"leak_even_max_nA"),2), f(g(d,c,t,"leak_even_at_0.6_nA"),2), f(g(d,c,t,"leak_odd_max_nA"),2), f(w,2), (w<=1.0)?"meets":"MISSES" }
  print ""
  print "### pump_startup: VDD ramps, against a DC copy (settled: last time the sum of |dNBIAS|+|dPBIAS| exceeded 5 mV)"
  print "| point | bias uA | zero-state solve: dNBIAS mV / dIref % | 1 us ramp: settled us | end dNBIAS/dPBIAS mV | end dIref % | 100 us ramp: settled us | end dIref % | tran points |"
  print "|---|---|---|---|---|---|---|---|---|"
  for (i=1;i<=n5+ne;i++) { p=(i<=n5)?P5[i]:PE[i-n5]; split(p,a,":"); d="pump_startup"; c=a[1]; t=a[2]
    printf "| %s %s C | %s | %s / %s | %s | %s/%s | %s | %s | %s | %s |\n", c, t, f(g(d,c,t,"ibias_uA"),2), f(g(d,c,t,"zero_state_dnbias_mV"),3), f(g(d,c,t,"zero_state_diref_pct"),3), f(g(d,c,t,"ramp1us_settled_us"),2), f(g(d,c,t,"ramp1us_end_dnbias_mV"),3), f(g(d,c,t,"ramp1us_end_dpbias_mV"),3), f(g(d,c,t,"ramp1us_end_diref_pct"),3), f(g(d,c,t,"ramp100us_settled_us"),2), f(g(d,c,t,"ramp100us_end_diref_pct"),3), g(d,c,t,"tran_points") }
  print ""
  print "### pump_handoff (code 7; currents relative to the even slice UP current at node 0.6 V, gate 0)"
  print "| point | Icp uA | even P switch: gate at 90 % / 50 % V | even: at gate VDD | odd N switch: gate at 50 % / 90 % V | odd: at gate 0 | even i -> odd i+1: next 50 % on at V_i / own 50 % off at V_i, total max (x Icp), width >1.2 Icp V | odd i+1 -> even i+2: next 50 % on at V_i+1 / own 50 % off, total max, width >1.2 Icp V |"
  print "|---|---|---|---|---|---|---|---|"
  for (i=1;i<=n5;i++) { split(P5[i],a,":"); d="pump_handoff"; c=a[1]; t=a[2]
    printf "| %s %s C | %s | %s / %s | %s | %s / %s | %s | %s / %s, %s, %s | %s / %s, %s, %s |\n", c, t, f(g(d,c,t,"icp_up_even_uA"),3), f(g(d,c,t,"even_switch_gate_at_90pct_V"),3), f(g(d,c,t,"even_switch_gate_at_50pct_V"),3), f(g(d,c,t,"even_up_at_gateVDD_rel"),4), f(g(d,c,t,"odd_switch_gate_at_50pct_V"),3), f(g(d,c,t,"odd_switch_gate_at_90pct_V"),3), f(g(d,c,t,"odd_up_at_gate0_rel"),5), f(g(d,c,t,"b1_next_half_on_at_V"),3), f(g(d,c,t,"b1_own_half_off_at_V"),3), f(g(d,c,t,"b1_total_max_rel"),2), f(g(d,c,t,"b1_width_total_over_1.2_V"),2), f(g(d,c,t,"b2_next_half_on_at_V"),3), f(g(d,c,t,"b2_own_half_off_at_V"),3), f(g(d,c,t,"b2_total_max_rel"),2), f(g(d,c,t,"b2_width_total_over_1.2_V"),2) }
}' "$r"
