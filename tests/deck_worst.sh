#!/usr/bin/env bash
# The worst, least and greatest values the bench decks compute themselves (issue 14, item 4), each on stub DUTs with
# known answers, in both orders, through bench/run_bench.sh at tt 27 C before layout (short form):
#   cp_gain:  the array as known currents: node k takes w_k x g(t) (g a ramp in the time since UP, or DN, rose), so
#             the effective current over each window is W x g(t) and its least and greatest values are W x g at the
#             window's two ends (nodes 1 and N-2 crossing mid-rail, solved here). Order A: g rises over the UP hold
#             and falls over the DN hold; order B: the other way. ieff_{up,dn}_{min,max}_uA within 1 %;
#   vco_code: a behavioural VCO whose frequency is set by band and code from a table: two bands cover the range row's
#             ends, the slower of them is neither the faster nor the best-centred; order A: bands rise with their
#             number, order B: they fall. vco_band must be the slowest covering band;
#   pfd_div:  a behavioural divide-by-8 and PFD: each flip-flop reset its own delay after both are set (UP's and
#             DN's reset pulses 0.4 and 0.2 ns in order A, 0.2 and 0.4 ns in order B), each complement with its own
#             fall and rise delay (UP against UPB 30 and 80 ps, DN against DNB 110 and 40 ps in order A; each pair
#             the other way round in order B, so the worse edge changes places). pfd_reset_min_ns and _max_ns
#             within 60 ps above the shorter and longer delay (the stub's own 15 ps latches), pfd_skew_{up,dn}_ps
#             within 12 ps above the worse edge's delay;
#   pump:     the pump block as known networks: node k a current of w_k x (1 + trim code)/8 uA with the pump lines, an
#             ideal resistor R_k into C1_k and C2_k beside it (and 5 GOhm to VSS); order A has C1, R, C2 and w rising,
#             falling or mixed over the nodes, order B each the other way round. pump_{c1,c2}_{min,max}_fF,
#             pump_rz_{min,max}_ohm (the AC fit), pump_icp_{min,max}_uA and pump_icp_r_{min,max}_V within 0.1 %,
#             pump_x_r_pct (the node furthest from the model's line, signed) within 0.02 points, and each node's
#             transient current against its DC current within 0.5 % (the fit and the cross-check on ideal R and C);
#             and the pulse pairs: each node also takes a known charge on UP's rising edge and gives one on DN's
#             (order A 1.5 and 4 fC at node N/2, the pair net DN; order B 4 and 1.5 fC, net UP), so the pair's net
#             charge a cycle, each lone pulse's charge beyond its current x 4 ns, the lone UP pulse into the held node
#             and the static phase error they imply are known: within 2 % and 0.02 fC (3 % for the phase error).
# The stubs are test fixtures written here (their ports from the build's netlists, as the harnesses instance them),
# not blocks. They hold no transistor, so the runs use a stub kit (PDK_ROOT=OUTDIR/kit: a combined/sky130.lib.spice
# whose tt section is empty), which spares each run the model load; pfd_div's harness is ccpc's, copied beside a stub
# array (its ccp_array_n8.spice include, a capacitor on each pin). Two decks run as copies with counts cut, every
# line that computes the figures here untouched: vco_code stops adding jobs after its band choice (no staircase,
# ramps or power point), pfd_div runs one bisection step and the transfer's 0 and +-5 ps points (as
# tests/deck_guards.sh does).
# Then the planted bugs (tests/cases/deck_worst/*.patch, each applied to a copy of bench/ with git apply --check and
# git apply, no fuzz) must each fail the check of its key in both orders, and a measurement file with the key
# removed must fail its check.
# usage: tests/deck_worst.sh OUTDIR   (one PASS/FAIL line a check; exits 1 on a miss)
set -u
out=${1:?usage: tests/deck_worst.sh OUTDIR}
cd "$(dirname "$0")/.."
root=$(pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
B=$out/build
pass=0 fail=0
ok() { pass=$((pass + 1)); echo "PASS $*"; }
ko() { fail=$((fail + 1)); echo "FAIL $*"; }
pt=tt_27C_1.2V

if ! make --no-print-directory -s B="$B" gds > "$out/build.log" 2>&1; then
  ko "deck worst: the compile step failed (see $out/build.log)"
  echo "$pass passed, $fail failed"
  exit 1
fi
dp=$(make --no-print-directory -s B="$B" print-DP)

# the stub kit: the tt section the runner loads, with no model in it
kit=$out/kit
mkdir -p "$kit/sky130A/libs.tech/combined"
printf '* deliberate test kit for tests/deck_worst.sh: a tt section with no device model (the stub DUTs hold no transistor)\n.lib tt\n.endl tt\n' \
  > "$kit/sky130A/libs.tech/combined/sky130.lib.spice"

# ---------------- the stubs and their known answers ----------------
dut=$out/dut
mkdir -p "$dut"
# cp_gain: g0 and slope (uA, uA/ns) over the UP hold, then over the DN hold, a order; the node weights
cp_order() { case $1 in A) echo "2 0.05 6 -0.05" ;; B) echo "6 -0.05 2 0.05" ;; esac; }
cp_w="1.3 1.6 1.5 1.4 1.3 1.2 1.0 1.3"
cp_stub() { # ORDER: the array as known currents
  local ports ug us dg ds k=0 w
  ports=$(grep -m1 '^\.subckt ccp_array_n8 ' "$B/ccp_array_n8.spice")
  read -r ug us dg ds <<< "$(cp_order "$1")"
  cat <<EOT
* deliberate test DUT for tests/deck_worst.sh: the array as known currents (no pump). Node k (logical sense: even k
* its voltage, odd k VDD less it) takes w_k x g uA while UP is high and gives w_k x g' uA while DN is high, g and g'
* each g0 + slope x (ns since its line rose), each node stopped 50 mV short of its rail; 200 fF on each node
$ports
.func clip(x) {min(max(x, 0), 1)}
* a timer a line: 1 V a ns while it is high
Btu VSS tu I = 1e-3*v(UP)/v(VDD)
Ctu tu VSS 1p
Rtu tu VSS 1e12
Btd VSS td I = 1e-3*v(DN)/v(VDD)
Ctd td VSS 1p
Rtd td VSS 1e12
Bgu gu VSS V = max($ug + ($us)*min(v(tu), 300), 0.5)
Bgd gd VSS V = max($dg + ($ds)*min(v(td), 300), 0.5)
EOT
  for w in $cp_w; do
    if [ $((k % 2)) = 0 ]; then
      echo "B$k VSS CTRL$k I = 1e-6*$w*(v(gu)*v(UP)/v(VDD)*clip((v(VDD) - v(CTRL$k))/0.05) - v(gd)*v(DN)/v(VDD)*clip(v(CTRL$k)/0.05))"
    else
      echo "B$k CTRL$k VSS I = 1e-6*$w*(v(gu)*v(UP)/v(VDD)*clip(v(CTRL$k)/0.05) - v(gd)*v(DN)/v(VDD)*clip((v(VDD) - v(CTRL$k))/0.05))"
    fi
    echo "C$k CTRL$k VSS 200f"
    k=$((k + 1))
  done
  echo ".ends"
}
# the known effective current at a window's two ends: node k crosses mid-rail (120 fC at 1.2 V into 200 fF) when
# w_k (g0 t + slope t^2 / 2) = Q; prints min and max of W x g at the crossings of nodes 1 and N-2
cp_known() { # G0 SLOPE VDD
  awk -v g0="$1" -v sl="$2" -v vdd="$3" -v ws="$cp_w" 'BEGIN {
    n = split(ws, w, " "); W = 0; for (i = 1; i <= n; i++) W += w[i]
    q = 200e-15*vdd/2*1e15
    a = w[2]; b = w[n - 1]
    ta = (-g0 + sqrt(g0*g0 + 2*sl*q/a))/sl; tb = (-g0 + sqrt(g0*g0 + 2*sl*q/b))/sl
    ga = W*(g0 + sl*ta); gb = W*(g0 + sl*tb)
    printf "%.6g %.6g\n", (ga < gb ? ga : gb), (ga < gb ? gb : ga) }'
}
# vco_code: each band's code-0 and code-N frequency (MHz), band 0 first
vco_f0() { case $1 in A) echo "44 48 52.5 55 62 68 74 80" ;; B) echo "80 74 68 62 55 52.5 48 44" ;; esac; }
vco_fn() { case $1 in A) echo "120 130 145 170 190 210 230 250" ;; B) echo "250 230 210 190 170 145 130 120" ;; esac; }
vco_stub() { # ORDER: a behavioural VCO, f = f0(band) + (fN(band) - f0(band)) x code / N
  local ports w k b n=0 code="" bits="" f0 fn i pw0="" pwn=""
  ports=$(grep -m1 '^\.subckt vco_n8 ' "$B/vco_n8.spice")
  for w in $ports; do
    case $w in
      CTRL*) k=${w#CTRL}; n=$((n + 1))
        if [ $((k % 2)) = 0 ]; then code+="${code:+ + }v($w)/v(VDD)"; else code+="${code:+ + }(1 - v($w)/v(VDD))"; fi ;;
      BAND*) b=${w#BAND}; bits+="${bits:+ + }$((1 << b))*v($w)/v(VDD)" ;;
    esac
  done
  read -r -a f0 <<< "$(vco_f0 "$1")"
  read -r -a fn <<< "$(vco_fn "$1")"
  for i in "${!f0[@]}"; do pw0+="${pw0:+, }$i,${f0[$i]}"; pwn+="${pwn:+, }$i,${fn[$i]}"; done
  cat <<EOT
* deliberate test DUT for tests/deck_worst.sh: a behavioural VCO. Its frequency is set by its band bits (BAND0 the
* least significant) and its code (the count of its nodes' logical levels: v/VDD for even k, 1 - v/VDD for odd k):
* f = f0(band) + (fN(band) - f0(band)) x code / N, f0 and fN in MHz from the tables below
$ports
Bcode code VSS V = $code
Bband band VSS V = $bits
Bf0 f0 VSS V = pwl(v(band), $pw0)
Bfn fn VSS V = pwl(v(band), $pwn)
* the phase in cycles (1 V a cycle: 1 uA a MHz into 1 pF), from the first time point on; OUT rises as it passes a
* whole cycle
Bph VSS ph I = 1e-6*(v(f0) + (v(fn) - v(f0))*v(code)/$n)*(time > 0 ? 1 : 0)
Cph ph VSS 1p
Rph ph VSS 1e12
Bout OUT VSS V = 0.5*v(VDD)*(1 + tanh(20*sin(6.283185307*(v(ph) + 0.95))))
RL VDD VSS 1meg
* the ring nodes the harness starts (.ic)
R0 r0 VSS 1k
R1 r1 VSS 1k
R2 r2 VSS 1k
.ends
EOT
}
# the known band: among the bands whose code 0 and code N span [flo, fhi], the one of least code-0 frequency; also
# the fastest covering and the best-centred (log margins), which the stub keeps apart from it
vco_known() { # ORDER FLO_MHZ FHI_MHZ: prints slowest fastest best count
  awk -v f0s="$(vco_f0 "$1")" -v fns="$(vco_fn "$1")" -v lo="$2" -v hi="$3" 'BEGIN {
    n = split(f0s, f0, " "); split(fns, fn, " "); slow = -1; fast = -1; best = -1; bsc = -1e9; nc = 0
    for (i = 1; i <= n; i++) {
      sc = log(lo/f0[i]); if (log(fn[i]/hi) < sc) sc = log(fn[i]/hi)
      if (sc > bsc) { bsc = sc; best = i - 1 }
      if (sc >= 0) { nc++
        if (slow < 0 || f0[i] < f0[slow + 1]) slow = i - 1
        if (fast < 0 || f0[i] > f0[fast + 1]) fast = i - 1 } }
    print slow, fast, best, nc }'
}
# pump: each node's C1 (fF), R (MOhm), C2 (fF) and current weight, node 0 first
pump_c1() { case $1 in A) echo "1700 1720 1740 1760 1780 1800 1820 1840" ;; B) echo "1840 1820 1800 1780 1760 1740 1720 1700" ;; esac; }
pump_rz() { case $1 in A) echo "1.34 1.32 1.30 1.28 1.26 1.24 1.22 1.20" ;; B) echo "1.20 1.22 1.24 1.26 1.28 1.30 1.32 1.34" ;; esac; }
pump_c2() { case $1 in A) echo "58 62 56 64 60 57 63 59" ;; B) echo "59 63 57 60 64 56 62 58" ;; esac; }
pump_w() { case $1 in A) echo "0.96 1.00 1.04 0.98 1.02 1.06 0.94 1.01" ;; B) echo "1.01 0.94 1.06 1.02 0.98 1.04 1.00 0.96" ;; esac; }
# each node's charge (fC) on UP's rising edge (into the node, logical sense) and on DN's (out of it)
pump_qu() { case $1 in A) echo "0.5 0.7 0.9 1.1 1.5 1.3 1.7 1.9" ;; B) echo "1.9 1.7 1.3 1.5 4 1.1 0.9 0.7" ;; esac; }
pump_qd() { case $1 in A) echo "2.5 3.5 3 2 4 5 4.5 3.2" ;; B) echo "3.2 4.5 5 2 1.5 3 3.5 2.5" ;; esac; }
pump_stub() { # ORDER: the pump block as known networks
  local ports k=0 s c1 rz c2 w qu qd
  ports=$(grep -m1 '^\.subckt ccp_pump_n8 ' "$B/ccp_pump_n8.spice")
  read -r -a c1 <<< "$(pump_c1 "$1")"; read -r -a rz <<< "$(pump_rz "$1")"
  read -r -a c2 <<< "$(pump_c2 "$1")"; read -r -a w <<< "$(pump_w "$1")"
  read -r -a qu <<< "$(pump_qu "$1")"; read -r -a qd <<< "$(pump_qd "$1")"
  cat <<EOT
* deliberate test DUT for tests/deck_worst.sh: the pump block as known networks (no transistor). Node k takes
* w_k x (1 + code)/8 uA while UP is high and gives it while DN is high (logical sense: even k its voltage, odd k VDD
* less it), code the trim bits' binary value; it also takes qu_k as UP rises and gives qd_k as DN rises (q x the
* current of 1 fF and 100 kOhm in series on the line, where it flows one way, over 1 fF x VDD: none as the line falls
* or in a DC or AC analysis; a B source's ddt() read 0 in a transient after the first of a run, and 1 fF's own
* current, rectified, read its edges' charge 2-3 % short); an ideal R_k into C1_k and C2_k beside it; the bias lines
* at fixed fractions of the supply, which a resistor loads
$ports
Bcode code VSS V = v(TRIM0)/v(VDD) + 2*v(TRIM1)/v(VDD) + 4*v(TRIM2)/v(VDD) + 8*v(TRIM3)/v(VDD)
BPB PBIAS VSS V = 0.55*v(VDD)
BNB NBIAS VSS V = 0.45*v(VDD)
RB VDD VSS 240k
CXU UP xu 1f
RXU xu VSS 100k
CXD DN xd 1f
RXD xd VSS 100k
EOT
  for ((k = 0; k < 8; k++)); do
    s=1; [ $((k % 2)) = 1 ] && s=-1
    echo "B$k VSS CTRL$k I = $s*${w[$k]}*1.25e-7*(1 + v(code))*(v(UP) - v(DN))/v(VDD)"
    echo "BQ$k VSS CTRL$k I = $s*(${qu[$k]}*max(v(xu), 0) - ${qd[$k]}*max(v(xd), 0))/(1e5*v(VDD))"
    echo "R$k CTRL$k FLT$k ${rz[$k]}meg"
    echo "C1$k FLT$k VSS ${c1[$k]}f"
    echo "C2$k CTRL$k VSS ${c2[$k]}f"
    echo "RL$k CTRL$k VSS 5g"
  done
  echo ".ends"
}
# the known figures: least and greatest C1, C2 (fF), R (ohm), Icp (uA), Icp x R (V), and the node furthest from the
# model's line for R (signed %)
pump_known() { # ORDER
  awk -v c1s="$(pump_c1 "$1")" -v rzs="$(pump_rz "$1")" -v c2s="$(pump_c2 "$1")" -v ws="$(pump_w "$1")" 'BEGIN {
    n = split(c1s, c1, " "); split(rzs, rz, " "); split(c2s, c2, " "); split(ws, w, " ")
    line = 8*(7373.60*21.73 - 212.83)
    for (i = 1; i <= n; i++) {
      r = rz[i]*1e6; ir = w[i]*1e-6*r; x = 100*(r - line)/line
      if (i == 1 || c1[i] < a1) a1 = c1[i]; if (i == 1 || c1[i] > b1) b1 = c1[i]
      if (i == 1 || c2[i] < a2) a2 = c2[i]; if (i == 1 || c2[i] > b2) b2 = c2[i]
      if (i == 1 || r < ar) ar = r; if (i == 1 || r > br) br = r
      if (i == 1 || w[i] < aw) aw = w[i]; if (i == 1 || w[i] > bw) bw = w[i]
      if (i == 1 || ir < ai) ai = ir; if (i == 1 || ir > bi) bi = ir
      if (i == 1 || (x < 0 ? -x : x) > (xr < 0 ? -xr : xr)) xr = x }
    printf "%.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g\n", a1, b1, a2, b2, ar, br, aw, bw, ai, bi, xr }'
}
# the pulse pairs' known figures at node N/2 = 4 (code 7: w_4 uA, the pulses 4 ns wide at 50 % on linear ramps, so
# each carries w_4 x 4 fC of current): the pair's net charge, the lone UP's and DN's beyond it, the lone UP pulse
# into the held node, the static phase error (% of 62.5 ns)
pump_qknown() { # ORDER
  awk -v ws="$(pump_w "$1")" -v qus="$(pump_qu "$1")" -v qds="$(pump_qd "$1")" 'BEGIN {
    split(ws, w, " "); split(qus, u, " "); split(qds, d, " ")
    q = u[5] - d[5]
    printf "%.8g %.8g %.8g %.8g %.8g\n", q, u[5], -d[5], 4*w[5] + u[5], 100*(q < 0 ? -q : q)/(w[5]*62.5) }'
}
# pfd_div: reset delays of UP and DN, UPB's fall and rise delays, DNB's (ps)
pfd_order() { case $1 in A) echo "400 200 30 80 110 40" ;; B) echo "200 400 80 30 40 110" ;; esac; }
pfd_stub() { # ORDER: a behavioural pfd_div8
  local ports du dd fau rau fad rad
  ports=$(grep -m1 '^\.subckt pfd_div8 ' "$B/pfd_div8.spice")
  read -r du dd fau rau fad rad <<< "$(pfd_order "$1")"
  # a complement that falls later than it rises needs both delayed copies high to fall: min of the two, else max
  local cu=max cd=max
  [ "$fau" -gt "$rau" ] && cu=min
  [ "$fad" -gt "$rad" ] && cd=min
  cat <<EOT
* deliberate test DUT for tests/deck_worst.sh: a behavioural divide-by-8 and PFD with known delays
$ports
* a smooth step of x at f, w wide
.func hi(x, f, w) {0.5*(1 + tanh((x - f)/w))}
* the divider: a master-slave counter (master to slave + 1 while CKV is high, slave to master while it is low); FB is
* high while the count is 4 to 7 modulo 8
Bm VSS m I = 1e-4*(v(s) + 1 - v(m))*hi(v(CKV)/v(VDD), 0.7, 0.01)
Cm m VSS 1f
Bs VSS s I = 1e-4*(v(m) - v(s))*hi(0.3, v(CKV)/v(VDD), 0.01)
Cs s VSS 1f
BFB FB VSS V = 0.5*v(VDD)*(1 + tanh(30*sin(0.785398163*(v(s) - 3.5))))
* the PFD: two D=1 flip-flops (master while the clock is low, slave while high, 15 ps time constant; a weak cubic
* term settles each at 0 or 1, so no residue of a reset is left); z latches when both are set and clears once both
* are clear; while z is set, a timer a line runs (1 V a ns) and resets its flip-flop at the line's reset delay
Bmu VSS mu I = 6.7e-5*((1 - v(mu))*(1 - v(ru))*hi(0.5, v(REF)/v(VDD), 0.01) - v(mu)*v(ru)) + 8e-5*v(mu)*(1 - v(mu))*(v(mu) - 0.5)
Cmu mu VSS 1f
Bqu VSS qu I = 6.7e-5*((v(mu) - v(qu))*(1 - v(ru))*hi(v(REF)/v(VDD), 0.5, 0.01) - v(qu)*v(ru)) + 8e-5*v(qu)*(1 - v(qu))*(v(qu) - 0.5)
Cqu qu VSS 1f
Bmd VSS md I = 6.7e-5*((1 - v(md))*(1 - v(rd))*hi(0.5, v(FB)/v(VDD), 0.01) - v(md)*v(rd)) + 8e-5*v(md)*(1 - v(md))*(v(md) - 0.5)
Cmd md VSS 1f
Bqd VSS qd I = 6.7e-5*((v(md) - v(qd))*(1 - v(rd))*hi(v(FB)/v(VDD), 0.5, 0.01) - v(qd)*v(rd)) + 8e-5*v(qd)*(1 - v(qd))*(v(qd) - 0.5)
Cqd qd VSS 1f
Bz VSS z I = 2e-4*((1 - v(z))*hi(v(qu)*v(qd), 0.5, 0.01) - v(z)*hi(0.05, v(qu) + v(qd), 0.005))
Cz z VSS 1f
Btu VSS tu I = 1e-6*v(z) - 1e-3*(1 - v(z))*v(tu)
Ctu tu VSS 1f
Bru ru VSS V = hi(v(tu), ${du}e-3, 0.002)
Btd VSS td I = 1e-6*v(z) - 1e-3*(1 - v(z))*v(td)
Ctd td VSS 1f
Brd rd VSS V = hi(v(td), ${dd}e-3, 0.002)
* delayed copies of each flip-flop for its complement: a buffer into an RC of delay x ln 2 (a step crosses half-way
* the delay later)
EOT
  local name src d
  for name in ufa:qu:$fau ura:qu:$rau dfa:qd:$fad dra:qd:$rad; do
    IFS=: read -r name src d <<< "$name"
    printf 'B%s %s_b VSS V = v(%s)\nR%s %s_b %s_r 1k\nC%s %s_r VSS %sf\n' "$name" "$name" "$src" "$name" "$name" "$name" \
      "$name" "$name" "$(awk -v d="$d" 'BEGIN { printf "%.6f", d/log(2) }')"
  done
  cat <<EOT
BUP UP VSS V = v(VDD)*v(qu)
BDN DN VSS V = v(VDD)*v(qd)
* each complement falls its fall delay after its line rises, and rises its rise delay after it falls
BUPB UPB VSS V = v(VDD)*(1 - $cu(hi(v(ufa_r), 0.5, 0.1), hi(v(ura_r), 0.5, 0.1)))
BDNB DNB VSS V = v(VDD)*(1 - $cd(hi(v(dfa_r), 0.5, 0.1), hi(v(dra_r), 0.5, 0.1)))
* the nodes the harness starts (.ic)
Rq0 q0n VSS 1meg
Rq1 q1n VSS 1meg
Rq2 q2n VSS 1meg
Rupq upq VSS 1meg
Rdnq dnq VSS 1meg
.ends
EOT
}
# pfd_div's harness is ccpc's; its include of the array finds the stub array beside it
mkdir -p "$dut/pfd"
cp "$B/pfd_div8.harness.spice" "$dut/pfd/"
{ grep -m1 '^\.subckt ccp_array_n8 ' "$B/ccp_array_n8.spice"
  echo "* deliberate test DUT for tests/deck_worst.sh: the array as a load, a capacitor on each pin (no pump)"
  for w in $(grep -m1 '^\.subckt ccp_array_n8 ' "$B/ccp_array_n8.spice" | cut -d' ' -f5-); do
    case $w in CTRL*) echo "C$w $w VSS 200f" ;; *) echo "C$w $w VSS 20f" ;; esac
  done
  echo ".ends"; } > "$dut/pfd/ccp_array_n8.spice"
grep -q '^\.include "ccp_array_n8.spice"$' "$dut/pfd/pfd_div8.harness.spice" \
  || ko "pfd_div: the harness does not include ccp_array_n8.spice as this test replaces it (see $dut/pfd/pfd_div8.harness.spice)"
for o in A B; do
  cp_stub $o > "$dut/cp_$o.spice"
  vco_stub $o > "$dut/vco_$o.spice"
  pfd_stub $o > "$dut/pfd/pfd_$o.spice"
  pump_stub $o > "$dut/pump_$o.spice"
done

# ---------------- decks: a copy of a bench folder, vco_code and pfd_div with counts cut ----------------
# decks SRC DEST: SRC's runner and decks; returns non-zero (with a FAIL) when a cut does not find its line
decks() {
  local src=$1 dst=$2 b
  rm -rf "$dst"; mkdir -p "$dst"
  cp "$src/run_bench.sh" "$dst/"
  for b in cp_gain vco_code pfd_div pump; do mkdir -p "$dst/$b"; cp "$src/$b/$b.spice" "$dst/$b/"; done
  # deliberate test change: no job after the band choice (its staircase loop runs no code, its ramp phase never opens)
  sed -i -E '/^  if \(ji = nj\) & \(phase = 5\)$/,/^    let phase = 1$/ s/^    while \(c < nn\) & \(bfound = 1\)$/    while (c < 0) \& (bfound = 1)/; s/^  if \(ji = nj\) & \(phase = 1\)$/  if (ji = nj) \& (phase = -1)/' "$dst/vco_code/vco_code.spice"
  # deliberate test change: one bisection step, the transfer's 0 and +-5 ps points (tests/deck_guards.sh's cut)
  sed -i -E 's/^let nbis = [0-9]+$/let nbis = 1/; s/^let dmag = vector\([0-9]+\)\*0$/let dmag = vector(2)*0/; /^let dmag\[[2-9]\] = /d' "$dst/pfd_div/pfd_div.spice"
  if [ "$(grep -cE '^    while \(c < 0\) & \(bfound = 1\)$|^  if \(ji = nj\) & \(phase = -1\)$' "$dst/vco_code/vco_code.spice")" != 2 ]; then
    ko "deck copy $dst: vco_code's band choice and ramp phase are not written as this test cuts them"; return 1
  fi
  if [ "$(grep -cE '^let nbis = 1$|^let dmag = vector\(2\)\*0$' "$dst/pfd_div/pfd_div.spice")" != 2 ] \
    || grep -qE '^let dmag\[[2-9]\]' "$dst/pfd_div/pfd_div.spice"; then
    ko "deck copy $dst: pfd_div's counts (nbis, dmag) are not written as this test cuts them"; return 1
  fi
}
# runs DECKS TAG: the six runs (three benches, two orders), two at a time; files in $out/TAG/<bench>_<order>/
runs() {
  local d=$1 tag=$2 o
  one() { # BENCH BLOCK DUT HARNESS NAME
    mkdir -p "$out/$tag/$5"
    rm -f "$out/$tag/$5/"*.txt
    PDK_ROOT=$kit "$d/run_bench.sh" "$1" "$2" $pt pre "$3" "$4" "$B/design.txt" "$out/$tag/$5/run" \
      "$out/$tag/$5/${2}__${1}__${pt}__pre__$dp.txt" > "$out/$tag/$5/runner.log" 2>&1
  }
  for o in A B; do one cp_gain ccp_array "$dut/cp_$o.spice" "$B/ccp_array_n8.harness.spice" cp_gain_$o & done; wait
  for o in A B; do one vco_code vco "$dut/vco_$o.spice" "$B/vco_n8.harness.spice" vco_code_$o & done; wait
  for o in A B; do one pfd_div pfd "$dut/pfd/pfd_$o.spice" "$dut/pfd/pfd_div8.harness.spice" pfd_div_$o & done; wait
  for o in A B; do one pump pump "$dut/pump_$o.spice" "$B/ccp_pump_n8.harness.spice" pump_$o & done; wait
}
mfile() { # TAG BENCH ORDER
  local blk
  case $2 in cp_gain) blk=ccp_array ;; vco_code) blk=vco ;; pfd_div) blk=pfd ;; pump) blk=pump ;; esac
  echo "$out/$1/$2_$3/${blk}__${2}__${pt}__pre__$dp.txt"
}
val() { awk -v k="$2" '$1 == k { print $2; exit }' "$1" 2>/dev/null; }
# within LABEL GOT LO HI: PASS when LO <= GOT <= HI (an absent value fails)
within() {
  if [ -n "$2" ] && awk -v g="$2" -v lo="$3" -v hi="$4" 'BEGIN { exit !(g >= lo && g <= hi) }'; then
    ok "$1: $2 (known: $3 to $4)"
  else ko "$1: ${2:-not written} (known: $3 to $4)"; fi
}

# ---------------- the checks, each on one run's file ----------------
check_cp() { # FILE ORDER
  local f=$1 o=$2 vdd ug us dg ds lo hi
  read -r ug us dg ds <<< "$(cp_order "$o")"
  vdd=$(val "$f" vdd_V)
  read -r lo hi <<< "$(cp_known "$ug" "$us" "${vdd:-1.2}")"
  within "cp_gain order $o: ieff_up_min_uA (W x g at the window's two ends: the lesser, then the greater)" "$(val "$f" ieff_up_min_uA)" \
    "$(awk -v x="$lo" 'BEGIN { print 0.99*x }')" "$(awk -v x="$lo" 'BEGIN { print 1.01*x }')"
  within "cp_gain order $o: ieff_up_max_uA" "$(val "$f" ieff_up_max_uA)" \
    "$(awk -v x="$hi" 'BEGIN { print 0.99*x }')" "$(awk -v x="$hi" 'BEGIN { print 1.01*x }')"
  read -r lo hi <<< "$(cp_known "$dg" "$ds" "${vdd:-1.2}")"
  within "cp_gain order $o: ieff_dn_min_uA" "$(val "$f" ieff_dn_min_uA)" \
    "$(awk -v x="$lo" 'BEGIN { print 0.99*x }')" "$(awk -v x="$lo" 'BEGIN { print 1.01*x }')"
  within "cp_gain order $o: ieff_dn_max_uA" "$(val "$f" ieff_dn_max_uA)" \
    "$(awk -v x="$hi" 'BEGIN { print 0.99*x }')" "$(awk -v x="$hi" 'BEGIN { print 1.01*x }')"
}
check_vco() { # FILE ORDER DECK
  local f=$1 o=$2 deck=$3 flo fhi slow fast best nc
  flo=$(awk '$1 == "let" && $2 == "flo_spec" { print $4/1e6; exit }' "$deck")
  fhi=$(awk '$1 == "let" && $2 == "fhi_spec" { print $4/1e6; exit }' "$deck")
  read -r slow fast best nc <<< "$(vco_known "$o" "${flo:-0}" "${fhi:-0}")"
  if [ -z "$flo" ] || [ -z "$fhi" ] || [ "$nc" -lt 2 ] || [ "$slow" = "$fast" ] || [ "$slow" = "$best" ]; then
    ko "vco_code order $o: the stub's table no longer gives two covering bands apart from the best-centred one for the range ${flo:-?} to ${fhi:-?} MHz (flo_spec, fhi_spec in $deck): edit vco_f0/vco_fn in tests/deck_worst.sh"
    return
  fi
  local got; got=$(val "$f" vco_band)
  if [ "$got" = "$slow" ]; then ok "vco_code order $o: vco_band $got, the slowest of the covering bands (the fastest is $fast, the best-centred $best)"
  else ko "vco_code order $o: vco_band ${got:-not written}, want $slow, the slowest covering band (the fastest is $fast, the best-centred $best)"; fi
}
check_pfd() { # FILE ORDER
  local f=$1 o=$2 du dd fau rau fad rad rlo rhi su sd
  read -r du dd fau rau fad rad <<< "$(pfd_order "$o")"
  rlo=$((du < dd ? du : dd)); rhi=$((du < dd ? dd : du))
  su=$((fau > rau ? fau : rau)); sd=$((fad > rad ? fad : rad))
  within "pfd_div order $o: pfd_reset_min_ns, the shorter reset delay" "$(val "$f" pfd_reset_min_ns)" \
    "$(awk -v x="$rlo" 'BEGIN { print x/1000 }')" "$(awk -v x="$rlo" 'BEGIN { print (x + 60)/1000 }')"
  within "pfd_div order $o: pfd_reset_max_ns, the longer" "$(val "$f" pfd_reset_max_ns)" \
    "$(awk -v x="$rhi" 'BEGIN { print x/1000 }')" "$(awk -v x="$rhi" 'BEGIN { print (x + 60)/1000 }')"
  within "pfd_div order $o: pfd_skew_up_ps, UP's worse edge ($fau ps falling UPB, $rau ps rising)" "$(val "$f" pfd_skew_up_ps)" "$su" "$((su + 12))"
  within "pfd_div order $o: pfd_skew_dn_ps, DN's worse edge ($fad ps falling DNB, $rad ps rising)" "$(val "$f" pfd_skew_dn_ps)" "$sd" "$((sd + 12))"
}
# near LABEL GOT WANT TOL: PASS when GOT is within TOL (relative) of WANT
near() { within "$1" "$2" "$(awk -v x="$3" -v t="$4" 'BEGIN { y = x*(1 - t); z = x*(1 + t); print (y < z ? y : z) }')" \
  "$(awk -v x="$3" -v t="$4" 'BEGIN { y = x*(1 - t); z = x*(1 + t); print (y < z ? z : y) }')"; }
check_pump() { # FILE ORDER
  local f=$1 o=$2 a1 b1 a2 b2 ar br aw bw ai bi xr k d t c
  read -r a1 b1 a2 b2 ar br aw bw ai bi xr <<< "$(pump_known "$o")"
  near "pump order $o: pump_c1_min_fF (the AC fit: the least C1 of the nodes)" "$(val "$f" pump_c1_min_fF)" "$a1" 0.001
  near "pump order $o: pump_c1_max_fF" "$(val "$f" pump_c1_max_fF)" "$b1" 0.001
  near "pump order $o: pump_c2_min_fF" "$(val "$f" pump_c2_min_fF)" "$a2" 0.001
  near "pump order $o: pump_c2_max_fF" "$(val "$f" pump_c2_max_fF)" "$b2" 0.001
  near "pump order $o: pump_rz_min_ohm" "$(val "$f" pump_rz_min_ohm)" "$ar" 0.001
  near "pump order $o: pump_rz_max_ohm" "$(val "$f" pump_rz_max_ohm)" "$br" 0.001
  near "pump order $o: pump_icp_min_uA" "$(val "$f" pump_icp_min_uA)" "$aw" 0.001
  near "pump order $o: pump_icp_max_uA" "$(val "$f" pump_icp_max_uA)" "$bw" 0.001
  near "pump order $o: pump_icp_r_min_V (node by node, Icp x its own R)" "$(val "$f" pump_icp_r_min_V)" "$ai" 0.001
  near "pump order $o: pump_icp_r_max_V" "$(val "$f" pump_icp_r_max_V)" "$bi" 0.001
  within "pump order $o: pump_x_r_pct, the node furthest from the model's line (signed)" "$(val "$f" pump_x_r_pct)" \
    "$(awk -v x="$xr" 'BEGIN { print x - 0.02 }')" "$(awk -v x="$xr" 'BEGIN { print x + 0.02 }')"
  # the transient on the ideal networks: each node's current against its DC current
  local worst="" miss=""
  for k in 0 1 2 3 4 5 6 7; do
    for d in iup idn; do
      t=$(val "$f" "pump_tr_${d}_uA_$k"); c=$(val "$f" "pump_${d}_uA_$k")
      if [ -z "$t" ] || [ -z "$c" ]; then miss="$miss pump_tr_${d}_uA_$k"; continue; fi
      worst=$(awk -v t="$t" -v c="$c" -v w="${worst:-0}" 'BEGIN { x = 100*(t - c)/c; x = x < 0 ? -x : x; print (x > w ? x : w) }')
    done
  done
  if [ -n "$miss" ]; then ko "pump order $o: the transient currents:$miss not written"
  else within "pump order $o: each node's transient current against its DC current, worst (%)" "$worst" 0 0.5; fi
  # the pulse pairs at node N/2: each within 2 % and 0.02 fC of its known value (the stub's own edge charge comes out
  # of the integration 1-1.5 % over its q; the held and the free readings of one pulse agree to 0.3 %)
  local q qu qd qh sp
  read -r q qu qd qh sp <<< "$(pump_qknown "$o")"
  qwithin() { within "$1" "$2" "$(awk -v x="$3" 'BEGIN { a = x < 0 ? -x : x; print x - 0.02 - 0.02*a }')" \
    "$(awk -v x="$3" 'BEGIN { a = x < 0 ? -x : x; print x + 0.02 + 0.02*a }')"; }
  qwithin "pump order $o: pump_qpair_fC, the pair's net charge a cycle (known qu - qd at node 4)" "$(val "$f" pump_qpair_fC)" "$q"
  qwithin "pump order $o: pump_qup_extra_fC, a lone UP pulse beyond Iup x 4 ns" "$(val "$f" pump_qup_extra_fC)" "$qu"
  qwithin "pump order $o: pump_qdn_extra_fC, a lone DN pulse beyond Idn x 4 ns" "$(val "$f" pump_qdn_extra_fC)" "$qd"
  qwithin "pump order $o: pump_qup_held_fC, the lone UP pulse into the held node" "$(val "$f" pump_qup_held_fC)" "$qh"
  near "pump order $o: pump_qpair_spe_pct, |Q| over Icp x 62.5 ns" "$(val "$f" pump_qpair_spe_pct)" "$sp" 0.03
}
check_all() { # TAG DECKS
  local o
  for o in A B; do
    check_cp "$(mfile "$1" cp_gain $o)" $o
    check_vco "$(mfile "$1" vco_code $o)" $o "$2/vco_code/vco_code.spice"
    check_pfd "$(mfile "$1" pfd_div $o)" $o
    check_pump "$(mfile "$1" pump $o)" $o
  done
}

# ---------------- the decks as they are ----------------
if decks bench "$out/decks"; then
  runs "$out/decks" good
  check_all good "$out/decks"
  # a check that reads nothing fails: each key removed from a copy of a good file
  for kv in cp_gain:A:ieff_up_min_uA cp_gain:B:ieff_dn_max_uA vco_code:A:vco_band pfd_div:B:pfd_reset_max_ns pfd_div:A:pfd_skew_up_ps \
    pump:A:pump_c1_min_fF pump:B:pump_rz_max_ohm pump:A:pump_icp_r_max_V pump:B:pump_x_r_pct pump:A:pump_tr_idn_uA_3 \
    pump:B:pump_qpair_fC pump:A:pump_qup_held_fC; do
    IFS=: read -r b o k <<< "$kv"
    g=$out/garbled/$b/$(basename "$(mfile good "$b" "$o")")
    mkdir -p "$(dirname "$g")"
    grep -v "^$k " "$(mfile good "$b" "$o")" > "$g" 2>/dev/null
    case $b in
      cp_gain) r=$(check_cp "$g" "$o") ;;
      vco_code) r=$(check_vco "$g" "$o" "$out/decks/vco_code/vco_code.spice") ;;
      pfd_div) r=$(check_pfd "$g" "$o") ;;
      pump) r=$(check_pump "$g" "$o") ;;
    esac
    if grep -q "^FAIL .*not written" <<< "$r"; then ok "$b order $o: a file without $k fails its check"
    else ko "$b order $o: a file without $k does not fail its check"; fi
  done
fi

# ---------------- planted bugs: each must fail its key's check in both orders ----------------
# name | bench | the key whose check must fail
planted=(
  "cp_ieff_up_min_max_swapped|cp_gain|ieff_up_m"
  "cp_ieff_dn_min_max_swapped|cp_gain|ieff_dn_m"
  "pfd_reset_min_max_swapped|pfd_div|pfd_reset_m"
  "pfd_skew_up_better_edge|pfd_div|pfd_skew_up_ps"
  "pfd_skew_dn_better_edge|pfd_div|pfd_skew_dn_ps"
  "vco_band_fastest_covering|vco_code|vco_band"
  "pump_c1_min_max_swapped|pump|pump_c1_m"
  "pump_c2_min_max_swapped|pump|pump_c2_m"
  "pump_rz_min_max_swapped|pump|pump_rz_m"
  "pump_icp_r_min_max_swapped|pump|pump_icp_r_m"
  "pump_x_r_nearest_node|pump|pump_x_r_pct"
  "pump_qpair_sign|pump|pump_qpair_fC"
  "pump_qpair_two_cycles|pump|pump_qpair_fC"
)
for entry in "${planted[@]}"; do
  IFS='|' read -r name bench key <<< "$entry"
  patch=$root/tests/cases/deck_worst/$name.patch
  dir=$out/planted/$name
  rm -rf "$dir"; mkdir -p "$dir/src"
  cp -r bench "$dir/src/"
  # git must find no repository above the copy: inside one, git apply skips paths outside the current folder
  if ! head -1 "$patch" 2>/dev/null | grep -q '^deliberate test bug: '; then
    ko "planted $name: $patch is missing or does not say on its first line that it is a deliberate test bug"; continue
  fi
  if ! (cd "$dir/src" && export GIT_CEILING_DIRECTORIES=$dir && git apply --check "$patch" && git apply "$patch") > "$dir/apply.txt" 2>&1; then
    ko "planted $name: the patch does not apply exactly (see $dir/apply.txt)"; continue
  fi
  decks "$dir/src/bench" "$dir/decks" || continue
  for o in A B; do
    case $bench in
      cp_gain) blk=ccp_array; d=$dut/cp_$o.spice; h=$B/ccp_array_n8.harness.spice ;;
      vco_code) blk=vco; d=$dut/vco_$o.spice; h=$B/vco_n8.harness.spice ;;
      pfd_div) blk=pfd; d=$dut/pfd/pfd_$o.spice; h=$dut/pfd/pfd_div8.harness.spice ;;
      pump) blk=pump; d=$dut/pump_$o.spice; h=$B/ccp_pump_n8.harness.spice ;;
    esac
    ( mkdir -p "$out/planted_$name/${bench}_$o"; rm -f "$out/planted_$name/${bench}_$o/"*.txt
      PDK_ROOT=$kit "$dir/decks/run_bench.sh" "$bench" "$blk" $pt pre "$d" "$h" "$B/design.txt" \
        "$out/planted_$name/${bench}_$o/run" "$(mfile "planted_$name" "$bench" $o)" > "$out/planted_$name/${bench}_$o/runner.log" 2>&1 ) &
  done
  wait
  for o in A B; do
    f=$(mfile "planted_$name" "$bench" $o)
    case $bench in
      cp_gain) r=$(check_cp "$f" $o) ;;
      vco_code) r=$(check_vco "$f" $o "$dir/decks/vco_code/vco_code.spice") ;;
      pfd_div) r=$(check_pfd "$f" $o) ;;
      pump) r=$(check_pump "$f" $o) ;;
    esac
    printf '%s\n' "$r" > "$dir/check_$o.txt"
    if [ ! -f "$f" ]; then
      ko "planted $name order $o: the run wrote no file (see $out/planted_$name/${bench}_$o/runner.log): caught by nothing"
    elif grep -q "^FAIL .*$key" <<< "$r"; then
      ok "planted $name order $o: caught ($(grep -m1 "^FAIL .*$key" <<< "$r" | cut -c6-))"
    else
      ko "planted $name order $o: not caught by the $key check (see $dir/check_$o.txt)"
    fi
  done
done

echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
