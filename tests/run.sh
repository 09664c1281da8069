#!/usr/bin/env bash
# The kit's tests (README: `make test`). Each line it prints is PASS or FAIL; the last line is `N passed, N failed`.
#  1. cargo tests of the workspace (compiler, spec checker and its gate cases, conditions against the Makefile)
#  2. the default flow: compile N=8 (the CCP array and the VCO), DRC (Magic, KLayout), LVS, PEX, every bench at every PVT point and view its
#     rows name, every block row of spec/spec.toml held against it; the figures and the unmet list are printed
#  3. N=16 from the same compiler: both DRC decks and LVS clean, and its code walks both ways in order at tt
#  4. knobs: a changed N, TRIM or CAP in an existing build folder rebuilds what depends on it, and only that
#  5. bad input to the flow's scripts: one line, a non-zero exit
#  6. the planted faults (tests/faults.sh): each a patch applied to a copy of the project, each must fail its check
#  7. the loop model (crates/loopmodel): its design point and the thesis comparison as `make` prints them, the
#     planted changes (tests/mutants.sh: each must fail its tests), and the simulator's speed (printed only)
#  8. the digital block's logic (tests/logic, `make logic`): the divider, the PFD's sense, reset and complements in
#     Icarus on the kit's sc_hd models, the two views equal in netgen, the planted Verilog edits not (the REF/FB swap
#     in the design, which must fail the sense checks, is a fault of section 6: tests/cases/faults/pfd_swap.patch)
set -u
cd "$(dirname "$0")/.."
jobs=${JOBS:-$(nproc)}
# TEST_BUILD: a folder of one's own when others run the tests on the same tree
B=${TEST_BUILD:-build/test}
rm -rf "$B"; mkdir -p "$B"
pass=0; fail=0
ok() { pass=$((pass + 1)); echo "PASS $*"; }
ko() { fail=$((fail + 1)); echo "FAIL $*"; }
check() { if [ "$1" = 0 ]; then ok "$2"; else ko "$2"; fi; }
one_line_fail() { # expect a non-zero exit and one line on stderr that contains $1
  local want=$1; shift
  local err; err=$("$@" 2>&1 >/dev/null); local rc=$?
  [ $rc -ne 0 ] && [ "$(printf '%s\n' "$err" | wc -l)" -eq 1 ] && printf '%s' "$err" | grep -qF -- "$want"
}

echo "== 1. cargo tests"
cargo test --workspace --release 2>&1 | tee "$B/cargo.txt" | grep -E "^test result|panicked|FAILED" || true
read -r cp cf < <(awk '/^test result:/ { for (i = 1; i <= NF; i++) { if ($(i) ~ /^passed/) p += $(i-1); if ($(i) ~ /^failed/) f += $(i-1) } } END { print p + 0, f + 0 }' "$B/cargo.txt")
pass=$((pass + cp)); fail=$((fail + cf))
grep -q "^test result:" "$B/cargo.txt" || ko "cargo test ran no test (see $B/cargo.txt)"
echo "cargo: $cp passed, $cf failed"

echo "== 2. default flow (N=8): sign-off, benches pre and post layout at every PVT point, spec check"
make -j"$jobs" --no-print-directory B="$B/n8" sim signoff tools > "$B/flow.txt" 2>&1
check $? "flow: compile, DRC, LVS, PEX and every bench ran (see $B/flow.txt)"
make --no-print-directory B="$B/n8" check > "$B/check.txt" 2>&1
rows=0
# every block's rows (pfd: the digital block's, issue 7)
while read -r id status; do
  rows=$((rows + 1))
  case $status in
    PASS) ok "spec row $id" ;;
    FAIL) ko "spec row $id: $(grep "^  $id " "$B/check.txt")" ;;
  esac
done < <(awk '$1 ~ /^(blk|pll|vco|pump|pfd)\./ && NF > 3 { print $1, $NF }' "$B/check.txt")
[ $rows -gt 0 ] || ko "the spec check printed no row (see $B/check.txt)"
make --no-print-directory B="$B/n8" figures
# the loop model with the VCO as measured, every point and view
make --no-print-directory B="$B/n8" loop-vco > "$B/loop-vco.txt" 2>&1 && sed 's/^/  /' "$B/loop-vco.txt" \
  && [ "$(grep -c '__\|/pre\|/post' "$B/loop-vco.txt")" -ge 6 ]
check $? "ccploop vco predicts the loop from the measured VCO at every point, pre and post layout (see $B/loop-vco.txt)"
# every run was made at the PVT point its name gives: the runner's setup.spice against the name
bad=0
for d in "$B"/n8/run/*__*__*_*C_*V__*; do
  [[ $(basename "$d") =~ __([a-z]+)_(-?[0-9.]+)C_([0-9.]+)V__ ]] || { bad=1; continue; }
  grep -q "^\.lib .*combined/sky130.lib.spice\" ${BASH_REMATCH[1]}$" "$d/setup.spice" \
    && grep -qx "\.temp ${BASH_REMATCH[2]}" "$d/setup.spice" && grep -qx "\.param run_vdd=${BASH_REMATCH[3]}" "$d/setup.spice" || bad=1
done
[ $bad = 0 ] && ls -d "$B"/n8/run/*__tt_27C_1.2V__* > /dev/null 2>&1
check $? "every run's setup.spice loads the process, temperature and supply its name gives"

echo "== 3. N=16 from the same compiler: DRC, LVS, and cp_gain at tt before layout"
make -j"$jobs" --no-print-directory B="$B/n16" N=16 signoff-ccp_array "$B/n16/measure/ccp_array__cp_gain__tt_27C_1.2V__pre__n16_t0.5_c10.txt" > "$B/n16.txt" 2>&1
check $? "N=16 compiled, checked, extracted and simulated (see $B/n16.txt)"
target/release/speccheck --spec spec/spec.toml --measure "$B/n16/measure" --figures > "$B/n16.figures.txt" 2>&1
grep -q "up hold: nodes cross mid-rail in the order 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15$" "$B/n16.figures.txt"
check $? "N=16: UP walks the code from node 0 to node 15"
grep -q "dn hold: nodes cross mid-rail in the order 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0$" "$B/n16.figures.txt"
check $? "N=16: DN walks it back from node 15 to node 0"
want() { grep -qx "$1" "$B/n16/measure/ccp_array__signoff__n16_t0.5_c10.txt" 2>/dev/null; }
for kv in "drc_magic_errors 0" "drc_klayout_errors 0" "lvs_match 1" "lvs_property_errors 0" "lvs_pin_errors 0"; do
  want "$kv"; check $? "N=16 $kv"
done

echo "== 4. knobs rebuild what depends on them (compile step only, in a folder of its own)"
K=$B/knobs
mk() { make --no-print-directory B="$K" "$@" >> "$B/knobs.txt" 2>&1; }
mk gds "$K/ccp_array_n8.harness.spice"
check $? "knobs: the default array compiles"
mk -q gds "$K/ccp_array_n8.harness.spice"
check $? "knobs: a second make with the same knobs has nothing to do"
mk -q TRIM=0.6 CAP=8 gds
[ $? -ne 0 ]; check $? "knobs: TRIM=0.6 CAP=8 puts the layout out of date"
mk TRIM=0.6 CAP=8 gds "$K/ccp_array_n8.harness.spice" && grep -q "w=0.6 l=0.35" "$K/ccp_array_n8.spice" \
  && grep -q "design point: N=8 trim=0.6 um cap=8 um" "$K/ccp_array_n8.harness.spice"
check $? "knobs: TRIM=0.6 CAP=8 rebuilds the netlist and the harness at 0.6 um and 8 um"
mk TRIM=0.6 CAP=8 "$K/ccp_array_n8.harness.spice" \
  && [ "$(awk '{ printf "%s ", $1 }' "$K/design.txt")" = "design_n design_trim_um design_cap_um " ] \
  && ! grep -qi "vdd" "$K/design.txt" && grep -q "v(T1)={run_vdd}" "$K/ccp_array_n8.harness.spice"
check $? "knobs: the design point is N, TRIM and CAP and holds no supply: the harness starts its nodes at the run's (run_vdd)"
mk N=4 TRIM=0.6 CAP=8 gds && [ -f "$K/ccp_array_n4.gds" ] && [ -f "$K/vco_n4.gds" ] && grep -qx "design_n 4" "$K/design.txt"
check $? "knobs: N=4 builds the 4-node array and its VCO"
one_line_fail "N=5: the flow builds the array and the VCO for N = 4, 8 or 16" make --no-print-directory B="$K" N=5 gds
check $? "knobs: an N the VCO is not drawn for is refused in one line"

echo "== 5. bad input to the scripts"
rb() { # a cp_gain run of the default build at PVT point $1, its output in $B/bad
  bench/run_bench.sh cp_gain ccp_array "$1" pre "$B/n8/ccp_array_n8.spice" "$B/n8/ccp_array_n8.harness.spice" "$B/n8/design.txt" "$B/bad/run_$2" "$B/bad/ccp_array__cp_gain__$1__pre__n8_t0.5_c10.txt"
}
one_line_fail "corner 'xx' is not a section" rb xx_27C_1.2V x
check $? "an unknown corner is refused in one line"
one_line_fail "supply 3 V of tt_27C_3V is out of range" rb tt_27C_3V v
check $? "a supply the 1.8 V devices cannot take is refused in one line"
one_line_fail "PVT point 'tt_27_1.2' is not <process>_<temp>C_<vdd>V" rb tt_27_1.2 p
check $? "a PVT point not named by its values is refused in one line"
one_line_fail "does not name its run" bench/run_bench.sh cp_gain ccp_array tt_27C_1.2V pre "$B/n8/ccp_array_n8.spice" "$B/n8/ccp_array_n8.harness.spice" "$B/n8/design.txt" "$B/bad/run_n" "$B/bad/cp_gain_tt_pre.txt"
check $? "an output file that does not name its run is refused in one line"
one_line_fail "nokit: PDK_ROOT=/nonexistent holds no sky130A" env PDK_ROOT=/nonexistent bench/run_bench.sh cp_gain ccp_array tt_27C_1.2V pre "$B/n8/ccp_array_n8.spice" "$B/n8/ccp_array_n8.harness.spice" "$B/n8/design.txt" "$B/bad/run_k" "$B/bad/ccp_array__cp_gain__tt_27C_1.2V__pre__n8_t0.5_c10.txt"
check $? "nokit: a PDK_ROOT without sky130A is reported as nokit by the bench runner"
one_line_fail "nokit:" env PDK_ROOT=/nonexistent target/release/ccpc kit
check $? "nokit: ccpc kit with a PDK_ROOT without sky130A"
one_line_fail "spec/missing.toml" target/release/speccheck --spec spec/missing.toml --measure "$B/n8/measure"
check $? "a missing spec file is one line naming it"
printf '[[row]\nid = \n' > "$B/broken.toml"
one_line_fail "broken.toml" target/release/speccheck --spec "$B/broken.toml" --measure "$B/n8/measure"
check $? "a broken spec file is one line naming it"
! ls "$B"/bad/*.txt > /dev/null 2>&1
check $? "refused runs leave no measurement file"

echo "== 6. planted faults (patches applied to copies of the project, two at a time at most)"
JOBS=$((jobs < 2 ? jobs : 2)) tests/faults.sh "$B/faults" > "$B/faults.txt" 2>&1
while read -r verdict rest; do
  case $verdict in PASS) ok "$rest" ;; FAIL) ko "$rest" ;; esac
done < "$B/faults.txt"
grep -q . "$B/faults.txt" || ko "tests/faults.sh printed nothing"

echo "== 7. loop model: design point, thesis comparison, planted changes, speed"
target/release/ccploop design > "$B/design.txt" 2>&1 && grep -q "^before_trim_8mhz_pm_sampled_min_deg " "$B/design.txt"
check $? "ccploop design prints the design point (see $B/design.txt)"
grep -E "^(n|icp_a|r_node_ohm|c1_node_f|c2_node_f|bw3db_hz|pm_deg|before_trim_8mhz_bw_max_hz|before_trim_8mhz_pm_sampled_min_deg|core_area_estimate_mm2) " "$B/design.txt" | sed 's/^/  /'
target/release/ccploop compare "$B/loop" > "$B/compare.txt" 2>&1 && [ -s "$B/loop/comparison.md" ] && [ -s "$B/loop/acquisition.svg" ]
check $? "ccploop compare writes the thesis comparison's table and plots (see $B/loop)"
tests/mutants.sh "$B/mutants" > "$B/mutants.txt" 2>&1
while read -r verdict rest; do
  case $verdict in PASS) ok "$rest" ;; FAIL) ko "$rest" ;; esac
done < "$B/mutants.txt"
grep -q . "$B/mutants.txt" || ko "tests/mutants.sh printed nothing"
# a benchmark, not a test: a count of runs, the rate printed, nothing gated on it
cargo bench --quiet -p loopmodel --bench speed 2>/dev/null | sed 's/^/  /'

# ---- the digital block's logic (issue 7): tests/logic/run.sh through `make logic` ----
echo "== 8. the digital block's logic"
# ccpc's pfd_div8.v in Icarus on the kit's sc_hd models, and its two views equal in netgen: one line a check
make --no-print-directory B="$B/n8" logic > "$B/logic.txt" 2>&1
rc=$?
while read -r verdict rest; do
  case $verdict in PASS) ok "logic: $rest" ;; FAIL) ko "logic: $rest" ;; esac
done < "$B/logic.txt"
[ "$(grep -cE '^(PASS|FAIL) ' "$B/logic.txt")" -ge 20 ] || ko "make logic printed fewer checks than it holds (see $B/logic.txt)"
[ $rc -eq 0 ] || grep -q '^FAIL ' "$B/logic.txt" || ko "make logic failed with no FAIL line (see $B/logic.txt)"

echo
sed -n '/^UNMET LIST/,$p' "$B/check.txt"
echo
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
