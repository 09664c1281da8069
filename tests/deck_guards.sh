#!/usr/bin/env bash
# Guards of the bench decks (issue 13): a measurement that fails writes no figure, and no figure is derived from
# one; a run that stops short or is killed writes no file. Each check runs a deck through bench/run_bench.sh on a
# garbled DUT (a copy of the build's netlist, edited here) at tt 27 C before layout, and must see the affected keys
# absent from the measurement file, the keys of what still works present, and speccheck name those keys as missing
# at that point. With a deck that writes a sentinel instead (-1, 0) the key would be there, and the skew's (0 ps)
# passes its row.
#   cp_gain:  the array replaced by a stub with its ports and its node capacitors (no pump): no crossing, no
#             transient current, no ieff; the DC currents (0) and node capacitances still written;
#   vco_code: the VCO replaced by a stub with its ports (OUT never switches): no frequency, no band, no gain, no
#             power;
#   pfd_div:  FB tied low inside the block (the divider gives nothing): no top clock, margin or ratio, and no PFD
#             figure (the PFD is not run without a clock the divider runs at); and the four driver outputs cut
#             (UP, UPB, DN, DNB never switch): no skew (every edge measurement fails), the divider's figures and
#             the on-times (0, measured) still written. This one runs a copy of the deck with two counts cut (one
#             bisection step, the transfer's 0 and +-5 ps points): its guards are the deck's own;
#   pump:     the block with its slices left out (the bias generator alone), and with its slices' UP and DN lines
#             swapped: every node current reads 0 or less, so no leakage fraction, hand-off, flatness, trim step or
#             superposition, 125 C leakage, transient current or pulse pair is written, and the log names each with
#             a FAILED line; the currents, each node's filter (C1, C2, R), mismatch (200 %), bias lines and start-up
#             still written; the block with each node's zero resistor and C1 left out (C2 alone at the node; with C1
#             kept alone its plate would float, a singular DC matrix): the AC fit refuses every node, so no C1, C2 or
#             R, no Icp x R or R against the line, and no transient current or pulse pair (they need the filter) is
#             written, each named by a FAILED line, the currents and the trim still written; the pulse pairs' free
#             transient stopped short (a copy of the deck whose free-node transient ends half-way; the rest as it
#             is): none of the free node's pulse keys is written and the log says why, the held node's lone UP pulse
#             and every other key still written; and the block's netlist cut short inside its top subcircuit: the
#             run fails and writes no file;
#   the runner: an ngspice that is killed, or that prints a STALL, leaves no measurement file;
#   and the pfd_div deck's PFD points (it runs the PFD only there) are the points the PFD's rows name.
# usage: tests/deck_guards.sh OUTDIR   (one PASS/FAIL line a check; exits 1 on a miss)
set -u
out=${1:?usage: tests/deck_guards.sh OUTDIR}
cd "$(dirname "$0")/.."
root=$(pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
B=$out/build
pass=0 fail=0
ok() { pass=$((pass + 1)); echo "PASS $*"; }
ko() { fail=$((fail + 1)); echo "FAIL $*"; }
pt=tt_27C_1.2V

# the build's netlists and harnesses (compile step only)
if ! make --no-print-directory -s B="$B" gds > "$out/build.log" 2>&1; then
  ko "deck guards: the compile step failed (see $out/build.log)"
  echo "$pass passed, $fail failed"
  exit 1
fi
dp=$(make --no-print-directory -s B="$B" print-DP)

# run BENCH BLOCK DUT HARNESS NAME [DECKDIR]: one run of the (optionally patched) deck, its file in $out/<NAME>/
run() {
  local bench=$1 block=$2 dut=$3 harness=$4 name=$5 runner=${6:-bench/run_bench.sh}
  mkdir -p "$out/$name/measure"
  rm -f "$out/$name/measure/"*.txt
  "$runner" "$bench" "$block" $pt pre "$dut" "$harness" "$B/design.txt" "$out/$name/run" \
    "$out/$name/measure/${block}__${bench}__${pt}__pre__$dp.txt" > "$out/$name/runner.log" 2>&1
}
file() { echo "$out/$1/measure/${2}__${3}__${pt}__pre__$dp.txt"; }
# absent NAME FILE REGEX WHAT: no key of FILE matches REGEX
absent() {
  if [ ! -f "$2" ]; then ko "$1: no measurement file (see ${2%/measure/*}/runner.log)"; return; fi
  local got; got=$(grep -E "^($3) " "$2" | head -3 | tr '\n' ' ')
  if [ -z "$got" ]; then ok "$1: $4 not written"; else ko "$1: $4 written: $got"; fi
}
# present NAME FILE KEY...: every key is there
present() {
  local name=$1 f=$2; shift 2
  [ -f "$f" ] || { ko "$name: no measurement file"; return; }
  local k miss=""
  for k in "$@"; do grep -q "^$k " "$f" || miss="$miss $k"; done
  if [ -z "$miss" ]; then ok "$name: still written: $*"; else ko "$name: missing$miss (the run stopped early?)"; fi
}
# missing NAME DIR ROW KEY: speccheck on DIR names KEY as not given at tt/pre for ROW, and fails the row
missing() {
  local name=$1 dir=$2 row=$3 key=$4
  target/release/speccheck --spec spec/spec.toml --measure "$dir" > "$dir/../check.txt" 2>&1
  local line; line=$(grep -E "^  $row \[" "$dir/../check.txt" | head -1)
  local st; st=$(awk -v id="$row" '$1 == id { print $NF; exit }' "$dir/../check.txt")
  if [ "$st" = FAIL ] && printf '%s' "$line" | grep -qE "$pt/pre(, [^:]*)?: no ([^;]*, )?$key"; then
    ok "$name: speccheck fails $row for want of $key at $pt/pre"
  else
    ko "$name: speccheck does not fail $row for want of $key at $pt/pre (status ${st:-none}: $line; see $dir/../check.txt)"
  fi
}

# ---- pfd_div: the points its PFD jobs run at are the points the PFD's rows name (every pfd_div row but the
# divider's); the table's model set heads each. A garbled copy (one point dropped) must not agree. ----
rows_points() { # the PVT points of spec/spec.toml's pfd_div rows whose figure is not the divider's
  awk '/^\[\[row\]\]/ { flush(); inrow = 1; bench = ""; fig = ""; pvt = ""; next }
    /^\[/ { flush() }
    inrow && /^bench = / { bench = $3; gsub(/"/, "", bench) }
    inrow && /^figure = / { fig = $3; gsub(/"/, "", fig) }
    inrow && /^pvt = / { pvt = $0; sub(/^pvt = /, "", pvt) }
    function flush() { if (inrow && bench == "pfd_div" && fig !~ /^div_/) { gsub(/[][" ]/, "", pvt)
        n = split(pvt, a, ","); for (i = 1; i <= n; i++) if (a[i] != "") print a[i] }; inrow = 0 }
    END { flush() }' spec/spec.toml | sort -u
}
deck_points() { # the deck's pfd_points as <process>_<temp>C_<vdd>V, each checked for the table's model set
  local models; models=$(sed -n 's/^models = "\([^"]*\)".*/\1/p' spec/spec.toml)
  grep -m1 '^set pfd_points = ' "$1" | grep -o '"[^"]*"' | tr -d '"' \
    | awk -v m="$models" '{ split($1, a, ":"); if (a[1] != m || NF != 3) print "bad:" $0; else print a[2] "_" $2 "C_" $3 "V" }' | sort -u
}
want=$(rows_points)
got=$(deck_points bench/pfd_div/pfd_div.spice)
if [ -n "$want" ] && [ "$want" = "$got" ]; then ok "pfd_div: the deck's PFD points are the PFD rows' ($(echo $want))"
else ko "pfd_div: the deck's PFD points ($(echo $got)) are not the PFD rows' ($(echo $want)): edit pfd_points in bench/pfd_div/pfd_div.spice"; fi
mkdir -p "$out/deck"
sed 's/ "combined\/sky130.lib.spice:ss 85 1.2"//' bench/pfd_div/pfd_div.spice > "$out/deck/pfd_points_garbled.spice"
if [ "$want" != "$(deck_points "$out/deck/pfd_points_garbled.spice")" ]; then ok "pfd_div: a deck with a PFD point dropped disagrees with the rows"
else ko "pfd_div: a deck with a PFD point dropped still agrees with the rows (the check reads nothing)"; fi

# ---- cp_gain: the array as a stub (its ports, a capacitor on each node, no pump) ----
mkdir -p "$out/dut"
ports=$(grep -m1 '^\.subckt ccp_array_n8 ' "$B/ccp_array_n8.spice")
if [ -z "$ports" ]; then
  ko "cp_gain dead array: no .subckt ccp_array_n8 in $B/ccp_array_n8.spice"
else
  # each node keeps its capacitor and nothing drives it
  { echo "* deliberate test DUT: the array with its ports and each node's capacitor, no pump"
    echo "$ports"
    for w in $ports; do case $w in CTRL*) echo "C$w $w VSS 200f" ;; esac; done
    echo ".ends"; } > "$out/dut/ccp_array_dead.spice"
  run cp_gain ccp_array "$out/dut/ccp_array_dead.spice" "$B/ccp_array_n8.harness.spice" cp_dead
  f=$(file cp_dead ccp_array cp_gain)
  absent "cp_gain dead array" "$f" 'tr_[a-z_]+_[0-9]+' "crossings, slopes and transient currents (tr_*)"
  absent "cp_gain dead array" "$f" 'ieff_[a-z_]+' "effective current (ieff_*)"
  present "cp_gain dead array" "$f" dc_iup_uA_0 dc_idn_uA_7 cnode_fF_3
  missing "cp_gain dead array" "$out/cp_dead/measure" blk.order tr_tup_ns_
  missing "cp_gain dead array" "$out/cp_dead/measure" blk.handoff ieff_up_min_uA
  missing "cp_gain dead array" "$out/cp_dead/measure" blk.xcheck tr_iup_uA_
fi

# ---- vco_code: the VCO as a stub (its ports; OUT and the kicked ring nodes held at 0) ----
ports=$(grep -m1 '^\.subckt vco_n8 ' "$B/vco_n8.spice")
if [ -z "$ports" ]; then
  ko "vco_code dead VCO: no .subckt vco_n8 in $B/vco_n8.spice"
else
  printf '* deliberate test DUT: the VCO with its ports and a ring that never runs\n%s\nRO OUT VSS 1k\nR0 r0 VSS 1k\nR1 r1 VSS 1k\nR2 r2 VSS 1k\n.ends\n' \
    "$ports" > "$out/dut/vco_dead.spice"
  run vco_code vco "$out/dut/vco_dead.spice" "$B/vco_n8.harness.spice" vco_dead
  f=$(file vco_dead vco vco_code)
  absent "vco_code dead VCO" "$f" 'vco_f_[a-zA-Z0-9_]+|vco_fcnt_[a-zA-Z0-9_]+' "frequencies (vco_f_*, vco_fcnt_*)"
  absent "vco_code dead VCO" "$f" 'vco_band|vco_band_ok|vco_margin_[a-zA-Z0-9_]+' "band choice and margins"
  absent "vco_code dead VCO" "$f" 'vco_(df|kv|kvramp|kvint)_[a-zA-Z0-9_]+' "steps and gains"
  absent "vco_code dead VCO" "$f" 'vco_(power_uW|power_f_MHz|duty_pct|start_cycles|dfdvdd_MHz_per_V)' "power point"
  present "vco_code dead VCO" "$f" models temp_C vdd_V
  missing "vco_code dead VCO" "$out/vco_dead/measure" vco.range vco_f_code0_MHz
  missing "vco_code dead VCO" "$out/vco_dead/measure" vco.power vco_power_uW
fi

# ---- pfd_div: FB tied low inside the block ----
if ! grep -qE '^XFB q2 VSS VSS VDD VDD FB sky130_fd_sc_hd__buf_8$' "$B/pfd_div8.spice"; then
  ko "pfd_div dead divider: the FB buffer line is not in $B/pfd_div8.spice as this test edits it"
else
  sed 's/^XFB q2 /XFB VSS /; 1i * deliberate test DUT: pfd_div8 with its FB buffer fed from VSS (the divider gives nothing)' \
    "$B/pfd_div8.spice" > "$out/dut/pfd_nofb.spice"
  run pfd_div pfd "$out/dut/pfd_nofb.spice" "$B/pfd_div8.harness.spice" pfd_nofb
  f=$(file pfd_nofb pfd pfd_div)
  absent "pfd_div dead divider" "$f" 'div_fmax_MHz|div_margin_pct|div_ratio_128' "top clock, margin and ratio"
  absent "pfd_div dead divider" "$f" 'pfd_[a-zA-Z0-9_]+' "PFD figures (pfd_*)"
  present "pfd_div dead divider" "$f" div_fail_MHz
  missing "pfd_div dead divider" "$out/pfd_nofb/measure" pfd.div_margin div_margin_pct
  missing "pfd_div dead divider" "$out/pfd_nofb/measure" pfd.div_ratio div_ratio_128
  missing "pfd_div dead divider" "$out/pfd_nofb/measure" pfd.skew pfd_skew_up_ps
fi

# ---- pfd_div: the four drivers' outputs cut (a copy of the deck with two counts cut) ----
if [ "$(grep -cE '^X(UP|UPB|DN|DNB) [a-z]+ VSS VSS VDD VDD (UP|UPB|DN|DNB) sky130_fd_sc_hd__inv_[0-9]+$' "$B/pfd_div8.spice")" != 4 ]; then
  ko "pfd_div dead drivers: the four driver lines are not in $B/pfd_div8.spice as this test edits them"
else
  sed -E 's/^(X(UP|UPB|DN|DNB) [a-z]+ VSS VSS VDD VDD) (UP|UPB|DN|DNB) /\1 cut_\3 /; 1i * deliberate test DUT: pfd_div8 with its four driver outputs on nets of their own (UP, UPB, DN, DNB undriven)' \
    "$B/pfd_div8.spice" > "$out/dut/pfd_nodrv.spice"
  mkdir -p "$out/deck/pfd_div"
  cp bench/run_bench.sh "$out/deck/"
  # deliberate test change to a copy of the deck: one bisection step (512 MHz: the PFD then runs at 400 MHz) and
  # the transfer's 0 and +-5 ps points only, so the run stays short; no guard is touched
  sed -E 's/^let nbis = [0-9]+$/let nbis = 1/; s/^let dmag = vector\([0-9]+\)\*0$/let dmag = vector(2)*0/; /^let dmag\[[2-9]\] = /d' \
    bench/pfd_div/pfd_div.spice > "$out/deck/pfd_div/pfd_div.spice"
  if [ "$(grep -cE '^let nbis = 1$|^let dmag = vector\(2\)\*0$' "$out/deck/pfd_div/pfd_div.spice")" != 2 ] \
    || grep -qE '^let dmag\[[2-9]\]' "$out/deck/pfd_div/pfd_div.spice"; then
    ko "pfd_div dead drivers: the deck's counts (nbis, dmag) are not written as this test cuts them"
  else
    run pfd_div pfd "$out/dut/pfd_nodrv.spice" "$B/pfd_div8.harness.spice" pfd_nodrv "$out/deck/run_bench.sh"
    f=$(file pfd_nodrv pfd pfd_div)
    absent "pfd_div dead drivers" "$f" 'pfd_skew_up_ps|pfd_skew_dn_ps' "driver skew (every edge measurement fails)"
    present "pfd_div dead drivers" "$f" div_fmax_MHz div_ratio_128 pfd_ckv_MHz pfd_reset_min_ns pfd_width_up_ps pfd_power_uW
    grep -q '^EDGES comparison .* UP rise -1 ' "$out/pfd_nodrv/run/ngspice.log"
    [ $? = 0 ] && ok "pfd_div dead drivers: the log shows the failed edge measurements (EDGES ... -1)" \
      || ko "pfd_div dead drivers: no failed edge in the log (see $out/pfd_nodrv/run/ngspice.log)"
    missing "pfd_div dead drivers" "$out/pfd_nodrv/measure" pfd.skew pfd_skew_up_ps
  fi
fi

# ---- pump: the block with its slices left out (the bias generator alone: no node is pumped), and with its slices'
# UP and DN lines swapped (every node pumped the wrong way round): each current reads 0 or less, so no figure taken
# over a node's own current, or over the trim's step, is written, and the log names each with a FAILED line; and
# the block's netlist cut short inside its top subcircuit: the run fails and writes no file ----
pump_slice='^X[0-9]+ VDD VSS UP UPB DN DNB [A-Z0-9]+ [A-Z0-9]+ CTRL[0-9]+ PBIAS NBIAS ccp_pump_[eo]$'
if ! grep -q '^\.subckt ccp_pump_n8 ' "$B/ccp_pump_n8.spice" || [ "$(grep -cE "$pump_slice" "$B/ccp_pump_n8.spice")" != 8 ]; then
  ko "pump guards: the block's top subcircuit and its eight slice lines are not in $B/ccp_pump_n8.spice as this test edits them"
else
  sed -E "/$pump_slice/d; 1i * deliberate test DUT: ccp_pump_n8 with its eight slices left out (the bias generator alone, no node pumped)" \
    "$B/ccp_pump_n8.spice" > "$out/dut/pump_dead.spice"
  sed -E "/$pump_slice/s/^(X[0-9]+ VDD VSS) UP UPB DN DNB /\1 DN DNB UP UPB /; 1i * deliberate test DUT: ccp_pump_n8 with its slices' UP and DN lines swapped (UP/UPB on the slices' DN/DNB, and back)" \
    "$B/ccp_pump_n8.spice" > "$out/dut/pump_swap.spice"
  for t in dead swap; do
    case $t in dead) what="pump dead slices" ;; swap) what="pump UP/DN swapped" ;; esac
    run pump pump "$out/dut/pump_$t.spice" "$B/ccp_pump_n8.harness.spice" "pump_$t"
    f=$(file "pump_$t" pump pump)
    absent "$what" "$f" 'pump_leak_run_pct|pump_ho_[a-z_]+|pump_flat_[a-z0-9_]+' "leakage fraction, hand-off and flatness (each over a node's own current)"
    absent "$what" "$f" 'pump_trim_lsb_pct|pump_trim_step_min_lsb|pump_trim_dnl_max_lsb|pump_x_trim_[a-z0-9_]+' "trim step, monotonic sense and superposition"
    absent "$what" "$f" 'pump_tr1?_[a-z0-9_]+' "transient currents (pump_tr_*, pump_tr1_*)"
    absent "$what" "$f" 'pump_leak_(pct|nA|icp_uA)' "leakage at 125 C"
    absent "$what" "$f" 'pump_q[a-z0-9_]+' "pulse pairs and lone pulses (pump_qpair_*, pump_qup_*, pump_qdn_*)"
    present "$what" "$f" pump_iup_uA_0 pump_idn_uA_7 pump_icp_min_uA pump_cnode_fF_3 pump_c1_fF_3 pump_rz_min_ohm \
      pump_updn_pct pump_pbias_V pump_start_us
    log=$out/pump_$t/run/ngspice.log
    miss=""
    for l in 'FAILED pump_flat_\*_c7:' 'FAILED pump_leak_run_pct:' 'FAILED pump_ho_\*:' 'FAILED pump_trim_lsb_pct:' \
      'FAILED pump_trim_step_min_lsb ' 'FAILED pump_leak_pct:' 'FAILED pump_tr_\*:' 'FAILED pump_qpair_\*'; do
      grep -q "^$l" "$log" 2> /dev/null || miss="$miss '${l//\\/}'"
    done
    if [ -z "$miss" ]; then ok "$what: the log names each figure left out (FAILED lines)"
    else ko "$what: no line$miss in $log"; fi
    missing "$what" "$out/pump_$t/measure" pump.spe pump_leak_run_pct
    missing "$what" "$out/pump_$t/measure" pump.handoff pump_ho_
    missing "$what" "$out/pump_$t/measure" pump.trim_mono pump_trim_step_min_lsb
    missing "$what" "$out/pump_$t/measure" pump.xcheck pump_tr_iup_uA_
    missing "$what" "$out/pump_$t/measure" pump.qbal pump_qpair_fC
  done
  # each node's zero resistor and C1 left out (the lines the block draws them with): the node has C2 alone
  pump_xr='^XR[0-9]+ CTRL[0-9]+ FLT[0-9]+ VSS ccp_xres_0p35_l21730_n8$'
  pump_c1='^XC1[0-9]+ VSS FLT[0-9]+ ccp_cap_s29725$'
  if [ "$(grep -cE "$pump_xr" "$B/ccp_pump_n8.spice")" != 8 ] || [ "$(grep -cE "$pump_c1" "$B/ccp_pump_n8.spice")" != 8 ]; then
    ko "pump open filter: the eight zero-resistor lines (XR<k> CTRL<k> FLT<k> VSS ccp_xres_0p35_l21730_n8) and C1 lines (XC1<k> VSS FLT<k> ccp_cap_s29725) are not in $B/ccp_pump_n8.spice as this test edits them"
  else
    sed -E "/$pump_xr/d; /$pump_c1/d; 1i * deliberate test DUT: ccp_pump_n8 with each node's zero resistor and C1 left out (C2 alone at the node)" \
      "$B/ccp_pump_n8.spice" > "$out/dut/pump_nor.spice"
    what="pump open filter"
    run pump pump "$out/dut/pump_nor.spice" "$B/ccp_pump_n8.harness.spice" pump_nor
    f=$(file pump_nor pump pump)
    absent "$what" "$f" 'pump_(c1|c2|rz|cnode)_[a-zA-Z0-9_]+|pump_fit_res_pct' "each node's filter (C1, C2, R) and its fit"
    absent "$what" "$f" 'pump_r_ohm|pump_x_r_pct|pump_icp_r_[a-zA-Z_]+' "R, R against the line, Icp x R"
    absent "$what" "$f" 'pump_tr1?_[a-z0-9_]+' "transient currents (pump_tr_*, pump_tr1_*)"
    absent "$what" "$f" 'pump_q[a-z0-9_]+' "pulse pairs and lone pulses (pump_qpair_*, pump_qup_*, pump_qdn_*)"
    present "$what" "$f" pump_iup_uA_0 pump_idn_uA_7 pump_icp_min_uA pump_updn_pct pump_trim_lsb_pct pump_trim_step_min_lsb pump_start_us
    log=$out/pump_nor/run/ngspice.log
    miss=""
    for l in 'FAILED pump_c1_fF_0 ' 'FAILED pump_c1_fF_7 ' 'FAILED pump_c1_\*' 'FAILED pump_tr_iup_uA_0:' 'FAILED pump_tr_idn_uA_7:' \
      'FAILED pump_qpair_\*'; do
      grep -q "^$l" "$log" 2> /dev/null || miss="$miss '${l//\\/}'"
    done
    if [ -z "$miss" ]; then ok "$what: the log names each figure left out (FAILED lines)"
    else ko "$what: no line$miss in $log"; fi
    missing "$what" "$out/pump_nor/measure" pump.c1 pump_c1_fF_
    # pump.c2 is held after layout only (this guard runs before it): its keys' absence is checked above
    missing "$what" "$out/pump_nor/measure" pump.rz pump_rz_ohm_
    missing "$what" "$out/pump_nor/measure" pump.xr pump_x_r_pct
    missing "$what" "$out/pump_nor/measure" pump.icp_r pump_icp_r_min_V
    missing "$what" "$out/pump_nor/measure" pump.xcheck pump_tr_iup_uA_
    missing "$what" "$out/pump_nor/measure" pump.qbal pump_qpair_fC
  fi
  # the pulse pairs' free-node transient stopped short: a copy of the deck whose free transient ends half-way
  mkdir -p "$out/deck_q/pump"
  cp bench/run_bench.sh "$out/deck_q/"
  # deliberate test change to a copy of the deck: the free node's pulse transient stops at half its length (as a
  # transient that gives up would); the deck's own check against its full length is untouched
  awk '{ print } $0 == "    set qend_s = \"$&qend\"" { n++; print "    if $qfree = 0"; print "      let qcut = qend/2"; print "      set qend_s = \"$&qcut\""; print "    end" }
    END { if (n != 1) exit 1 }' bench/pump/pump.spice > "$out/deck_q/pump/pump.spice"
  if [ $? -ne 0 ]; then
    ko "pump pairs cut short: the deck's pulse transient's end (set qend_s = \"\$&qend\") is not written as this test cuts it"
  else
    what="pump pairs cut short"
    run pump pump "$B/ccp_pump_n8.spice" "$B/ccp_pump_n8.harness.spice" pump_qcut "$out/deck_q/run_bench.sh"
    f=$(file pump_qcut pump pump)
    absent "$what" "$f" 'pump_qpair_[a-zA-Z0-9_]+|pump_qup_(w4|extra)_fC|pump_qdn_[a-z0-9_]+' "the free node's pulse keys"
    present "$what" "$f" pump_qup_held_fC pump_iup_uA_4 pump_c1_fF_4 pump_tr_iup_uA_4 pump_trim_lsb_pct pump_start_us pump_leak_pct
    log=$out/pump_qcut/run/ngspice.log
    if grep -q "^FAILED pump_qpair_\* .*: the pulses at the free node stopped at " "$log" 2> /dev/null; then
      ok "$what: the log says the free node's pulses stopped short (FAILED line)"
    else ko "$what: no FAILED line for the free node's pulses in $log"; fi
    missing "$what" "$out/pump_qcut/measure" pump.qbal pump_qpair_fC
    missing "$what" "$out/pump_qcut/measure" pump.xqbal pump_qup_w4_fC
  fi
  # cut inside the top subcircuit, after its first slice line: no .ends, the other slices gone
  awk -v re="$pump_slice" '{ print } /^\.subckt ccp_pump_n8 / { top = 1 } top && $0 ~ re { exit }' "$B/ccp_pump_n8.spice" \
    > "$out/dut/pump_cut.spice"
  run pump pump "$out/dut/pump_cut.spice" "$B/ccp_pump_n8.harness.spice" pump_cut
  rc=$?
  f=$(file pump_cut pump pump)
  if [ $rc -ne 0 ] && [ ! -e "$f" ]; then ok "pump cut netlist: the run fails and writes no file"
  else ko "pump cut netlist: exit $rc and ${f##*/} $([ -e "$f" ] && echo written || echo absent) (see $out/pump_cut/runner.log)"; fi
fi

# ---- the runner: a killed ngspice, and one that reports a stall it could not run past, leave no file ----
mkdir -p "$out/fake/killed" "$out/fake/stall"
printf '#!/bin/sh\n# deliberate test tool: prints one figure, then is killed\necho "RESULT vdd_V 1.2"\nkill -9 $$\n' > "$out/fake/killed/ngspice"
printf '#!/bin/sh\n# deliberate test tool: a deck that checks its stalls and reports one\necho "CHECKS STALLS"\necho "RESULT vdd_V 1.2"\necho "STALL job 0 stopped short of its end three times"\nexit 0\n' > "$out/fake/stall/ngspice"
chmod +x "$out/fake/killed/ngspice" "$out/fake/stall/ngspice"
for t in killed stall; do
  case $t in killed) what="is killed" ;; stall) what="reports a stall it could not run past" ;; esac
  PATH="$out/fake/$t:$PATH" run cp_gain ccp_array "$B/ccp_array_n8.spice" "$B/ccp_array_n8.harness.spice" "fake_$t"
  rc=$?
  f=$(file "fake_$t" ccp_array cp_gain)
  if [ $rc -ne 0 ] && [ ! -e "$f" ]; then ok "runner: an ngspice that $what fails the run and writes no file"
  else ko "runner: an ngspice that $what gave exit $rc and ${f##*/} $([ -e "$f" ] && echo written || echo absent)"; fi
done

echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
