#!/usr/bin/env bash
# study/rc/model/run.sh RUNDIR: the series zero resistor and the MiM from the kit's models (ngspice, one model load a
# run, model set $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice).
#  1. fit.cir at tt 27 C: R(L) of sky130_fd_pr__res_xhigh_po_0p35 at four lengths and C(W) of cap_mim_m3_1 at two;
#     the lengths for R_TARGET (one device, and NSEG devices in series) and the MiM sides for C1/C2 are solved from
#     them and put on the 5 nm grid.
#  2. corner.cir.in at each of the nine corners the library has (tt ss ff sf fs ll hh hl lh), -40/27/125 C, with
#     those sizes. At most 3 ngspice runs at once, on cores 2-7; one thread a run.
#  3. tc_check.cir (no kit model): whether ngspice applies a .model tc to a resistor whose value is an expression of
#     node voltages, as the kit's xhigh_po body is written.
# Writes RUNDIR/sizes.txt, RUNDIR/tc_check.txt and RUNDIR/table.txt (one row a corner and temperature; the column
# R_single_cardTC_ohm puts the model card's body tc1/tc2 on the simulated body, which ngspice leaves without them).
# A run without its figures fails.
set -euo pipefail
[ $# -eq 1 ] || { echo "run.sh: want RUNDIR" >&2; exit 2; }
lib="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($lib missing)" >&2; exit 3; }
here=$(cd "$(dirname "$0")" && pwd)
run=$1
R_TARGET=${R_TARGET:-1.28e6} C1_TARGET=${C1_TARGET:-1.785e-12} C2_TARGET=${C2_TARGET:-59.5e-15} NSEG=${NSEG:-8}
rm -rf "$run"; mkdir -p "$run"; run=$(realpath "$run")
sed "s|@PDK_ROOT@|$PDK_ROOT|" "$here/fit.cir" > "$run/fit.cir"
(cd "$run" && ngspice -b fit.cir > fit.log 2>&1) || { echo "run.sh: ngspice failed on fit.cir: read $run/fit.log" >&2; exit 1; }
# `name = value` lines of ngspice's print
val() { awk -v n="$1" '$1 == n && $2 == "=" { v = $3; c++ } END { if (c == 1) print v; else exit 1 }' "$2" \
  || { echo "run.sh: no single value of $1 in $2" >&2; exit 1; }; }
r20=$(val fit_r_20 "$run/fit.log") r50=$(val fit_r_50 "$run/fit.log") r100=$(val fit_r_100 "$run/fit.log")
r200=$(val fit_r_200 "$run/fit.log") c10=$(val fit_c_10 "$run/fit.log") c30=$(val fit_c_30 "$run/fit.log")
awk -v r20="$r20" -v r50="$r50" -v r100="$r100" -v r200="$r200" -v c10="$c10" -v c30="$c30" \
    -v rt="$R_TARGET" -v c1t="$C1_TARGET" -v c2t="$C2_TARGET" -v n="$NSEG" '
  function grid(x) { return sprintf("%.3f", int(x / 0.005 + 0.5) * 0.005) }
  BEGIN {
    # least squares over the four lengths; the largest residual says how straight the model is
    split("20 50 100 200", L); R[1] = r20; R[2] = r50; R[3] = r100; R[4] = r200
    for (i = 1; i <= 4; i++) { sx += L[i]; sy += R[i]; sxx += L[i] * L[i]; sxy += L[i] * R[i] }
    k = (4 * sxy - sx * sy) / (4 * sxx - sx * sx); b = (sy - k * sx) / 4
    for (i = 1; i <= 4; i++) { d = R[i] - (k * L[i] + b); if (d < 0) d = -d; if (d > dmax) dmax = d }
    l1 = (rt - b) / k; lseg = (rt / n - b) / k
    # MiM: sqrt(C) = sqrt(ca) (W + dw)
    s = (sqrt(c30) - sqrt(c10)) / 20; dw = sqrt(c10) / s - 10; ca = s * s
    w1 = sqrt(c1t / ca) - dw; w2 = sqrt(c2t / ca) - dw
    printf "res_k_ohm_per_um %.4f\nres_b_ohm %.3f\nres_fit_max_residual_ohm %.4f\n", k, b, dmax
    printf "res_l1_exact_um %.4f\nres_l1_um %s\nres_l1_ohm %.1f\n", l1, grid(l1), k * grid(l1) + b
    printf "res_nseg %d\nres_lseg_exact_um %.4f\nres_lseg_um %s\nres_chain_ohm %.1f\nres_chain_total_l_um %.3f\n", \
      n, lseg, grid(lseg), n * (k * grid(lseg) + b), n * grid(lseg)
    printf "mim_ca_fF_per_um2 %.5f\nmim_dw_um %.5f\n", ca * 1e15, dw
    printf "mim_c1_w_exact_um %.4f\nmim_c1_w_um %s\nmim_c1_fF %.2f\n", w1, grid(w1), ca * (grid(w1) + dw) ^ 2 * 1e15
    printf "mim_c2_w_exact_um %.4f\nmim_c2_w_um %s\nmim_c2_fF %.3f\n", w2, grid(w2), ca * (grid(w2) + dw) ^ 2 * 1e15
  }' > "$run/sizes.txt"
get() { awk -v n="$1" '$1 == n { print $2 }' "$run/sizes.txt"; }
l1=$(get res_l1_um) lseg=$(get res_lseg_um) wc1=$(get mim_c1_w_um) wc2=$(get mim_c2_w_um)
# the chain: vds drives s0; leg i runs s(i-1) -> s(i); the last node is the common mode
chain=$(awk -v n="$NSEG" -v l="$lseg" 'BEGIN { for (i = 1; i <= n; i++) {
  to = (i == n) ? "cm" : "s" i; printf "xs%d s%d %s 0 sky130_fd_pr__res_xhigh_po_0p35 l=%s\\n", i, i - 1, to, l } }')
corners="tt ss ff sf fs ll hh hl lh"
for c in $corners; do
  mkdir -p "$run/$c"
  sed -e "s|@PDK_ROOT@|$PDK_ROOT|" -e "s|@CORNER@|$c|g" -e "s|@L1@|$l1|g" -e "s|@LSEG@|$lseg|g" -e "s|@NSEG@|$NSEG|g" \
      -e "s|@WC1@|$wc1|g" -e "s|@WC2@|$wc2|g" -e "s|^@CHAIN@$|$chain|" "$here/corner.cir.in" > "$run/$c/corner.cir"
done
# three at a time
printf '%s\n' $corners | xargs -P 3 -I{} sh -c 'cd "$1/$2" && ngspice -b corner.cir > corner.log 2>&1' _ "$run" {} \
  || { echo "run.sh: an ngspice corner run failed: read $run/*/corner.log" >&2; exit 1; }
# ngspice and the body's temperature coefficient (tc_check.cir, no kit model loaded)
for t in -40 125; do
  sed "s|@TEMP@|$t|" "$here/tc_check.cir" > "$run/tc_check_$t.cir"
  (cd "$run" && ngspice -b "tc_check_$t.cir" > "tc_check_$t.log" 2>&1) \
    || { echo "run.sh: ngspice failed on tc_check.cir at $t C: read $run/tc_check_$t.log" >&2; exit 1; }
  echo "tc_check temp $t tc_ra $(val tc_ra "$run/tc_check_$t.log") tc_rb $(val tc_rb "$run/tc_check_$t.log") tc_rc $(val tc_rc "$run/tc_check_$t.log")"
done > "$run/tc_check.txt"
# The model card's own coefficients, read back from the kit (a changed card fails here, not silently): the body
# (model resbody) and the heads (model reshead), tnom 25 C; rs and the head factor per corner from
# parameters_res_{nom,low,high}.spice.
card="$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
grep -qxF '.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25' "$card" \
  && grep -qxF '.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25' "$card" \
  && grep -qF '+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}' "$card" \
  || { echo "run.sh: $card no longer holds the xhigh_po temperature and head lines this script reads" >&2; exit 1; }
for s in nom:2000:1.0 low:1700:0.875 high:2300:1.125; do
  f="$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_${s%%:*}.spice"
  rs=$(echo "$s" | cut -d: -f2) hf=$(echo "$s" | cut -d: -f3)
  grep -qF ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*$( [ "$rs" = 2000 ] && echo 0.0 || echo $(( rs - 2000 )).0)}" "$f" \
    && grep -qF ".param sw_poly_head_res = {1.0+corner_factor*$(awk -v h="$hf" 'BEGIN { d = h - 1; printf (d == 0 ? "0.0" : "%g"), d }')}" "$f" \
    || { echo "run.sh: $f does not hold rs=$rs and head factor $hf for xhigh_po" >&2; exit 1; }
done
{
  echo "corner temp_C R_single_ohm R_single_cm0_ohm R_generic_ohm R_chain${NSEG}_ohm R_single_cardTC_ohm C1_fF C2_fF C10x10_fF"
  for c in $corners; do
    case $c in ll|lh) rs=1700 hf=0.875 ;; hh|hl) rs=2300 hf=1.125 ;; *) rs=2000 hf=1.0 ;; esac
    awk -v c="$c" -v rs="$rs" -v hf="$hf" '
      /^corner / { t = $4; next }
      $2 == "=" && $1 ~ /^(r_single|r_single_cm0|r_generic|r_chain|c_c1|c_c2|c_c10)$/ { v[t, $1] = $3; seen[t] = 1 }
      END {
        split("-40 27 125", T)
        for (i = 1; i <= 3; i++) {
          t = T[i]
          if (!(t in seen)) { print "missing " c " " t > "/dev/stderr"; exit 1 }
          # heads as ngspice has them (a plain R: its tc is applied); the body as simulated carries no tc (see
          # tc_check), so the model card tc is put on it here: R_card = heads(T) + (R_sim - heads(T)) (1 + tc1 dT + tc2 dT^2)
          dT = t - 25
          heads = 2 * hf * 188.2 / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35) + 1.41) * (1 - 4.3e-4 * dT - 1.3e-5 * dT * dT)
          tc1 = -1.47e-3 - 5e-7 * rs; tc2 = 2.7e-6
          rcard = heads + (v[t, "r_single"] - heads) * (1 + tc1 * dT + tc2 * dT * dT)
          printf "%s %s %.0f %.0f %.0f %.0f %.0f %.2f %.3f %.2f\n", c, t, v[t, "r_single"], v[t, "r_single_cm0"], \
            v[t, "r_generic"], v[t, "r_chain"], rcard, v[t, "c_c1"] * 1e15, v[t, "c_c2"] * 1e15, v[t, "c_c10"] * 1e15
        }
      }' "$run/$c/corner.log" || { echo "run.sh: $c's log lacks a figure: read $run/$c/corner.log" >&2; exit 1; }
  done
} > "$run/table.txt"
cat "$run/sizes.txt" "$run/tc_check.txt" "$run/table.txt"
