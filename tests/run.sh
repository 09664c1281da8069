#!/usr/bin/env bash
# The kit's tests (README: `make test`). Each line it prints is PASS or FAIL; the last line is `N passed, N failed`.
#  1. cargo tests of the workspace (compiler, spec checker and its gate cases, conditions against the Makefile), every
#     binary run, a crashed one and cargo's exit counted; the counting on a crate that crashes; the kit tests without
#     the kit fail with nokit:
#  2. README's main command as written (`make`): compile N=8 (the array, the VCO, the digital block), DRC (Magic,
#     KLayout), LVS, PEX, every bench at every PVT point and view its rows name, every row of spec/spec.toml held
#     against it, the figures, the spec table and the loop printed; make drc, lvs and check-measured pass on it
#  3. N=16 from the same compiler: both DRC decks and LVS clean, and its code walks both ways in order at tt
#  4. knobs: a changed N, TRIM or CAP in an existing build folder rebuilds what depends on it, and only that
#  5. bad input to the flow's scripts: one line, a non-zero exit
#  6. the planted faults (tests/faults.sh): each a patch applied to a copy of the project, each must fail its check
#  7. the loop model (crates/loopmodel): its design point and the thesis comparison as `make` prints them, the
#     planted changes (tests/mutants.sh: each must fail its tests), and the simulator's speed (printed only)
#  8. the digital block's logic (tests/logic, `make logic`): the divider, the PFD's sense, reset and complements in
#     Icarus on the kit's sc_hd models, the two views equal in netgen, the planted Verilog edits not (the REF/FB swap
#     in the design, which must fail the sense checks, is a fault of section 6: tests/cases/faults/pfd_swap.patch),
#     and the checks' own planted cases just past and just inside each limit (tests/logic/cases.sh)
#  9. LVS holds each block's interface (tests/lvs_damage.sh: one device just past netgen's tolerance, two ports
#     swapped, each must fail make lvs and pass make drc) and the sign-off scripts' guards (tests/signoff_guards.sh
#     for LVS and extraction, the gates' verdicts (every block's printed when one fails or cannot run) and the rules
#     one DRC deck alone checks, tests/drc_guards.sh for both DRC decks and the kit's grid check), and the decks' own
#     (tests/deck_guards.sh: a failed measurement writes no figure; tests/deck_worst.sh: each worst value a deck takes,
#     on stub blocks with known answers in both orders)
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
# tally OUT RC MIN PREFIX: count a script's PASS/FAIL lines (written to OUT, exit status RC) as this run's own,
# PREFIX before each; fewer than MIN verdict lines, or a non-zero exit with no FAIL line, is a FAIL too
tally() {
  local out=$1 rc=$2 min=$3 prefix=${4:-} verdict rest
  while read -r verdict rest; do case $verdict in PASS) ok "$prefix$rest" ;; FAIL) ko "$prefix$rest" ;; esac; done < "$out"
  [ "$(grep -cE '^(PASS|FAIL) ' "$out")" -ge "$min" ] || ko "$out holds fewer verdicts than its check makes ($min)"
  [ "$rc" -eq 0 ] || grep -q '^FAIL ' "$out" || ko "$out: its check exited $rc with no FAIL line"
}
# each step's time: wall, and the CPU of this script and of every process it waited for (the runs of that step),
# printed as the step ends and as a table at the end (README's time table is made from it)
hz=$(getconf CLK_TCK)
cpu_s() { awk -v hz="$hz" '{ printf "%.0f", ($14 + $15 + $16 + $17) / hz }' /proc/$$/stat; }
steps=(); step_name=""; t_all=$(date +%s)
step_end() {
  [ -n "$step_name" ] || return 0
  local w=$(( $(date +%s) - t_step )) c=$(( $(cpu_s) - c_step ))
  steps+=("$step_name|$w|$c")
  echo "time: $step_name: wall $w s, CPU $c s"
  step_name=""
}
step() { step_end; step_name=$1; t_step=$(date +%s); c_step=$(cpu_s); echo "== $1"; }
one_line_fail() { # expect a non-zero exit and one line on stderr that contains $1
  local want=$1; shift
  local err; err=$("$@" 2>&1 >/dev/null); local rc=$?
  [ $rc -ne 0 ] && [ "$(printf '%s\n' "$err" | wc -l)" -eq 1 ] && printf '%s' "$err" | grep -qF -- "$want"
}

step "1. cargo tests"
# cargo_run LOG ARGS...: `cargo test --no-fail-fast ARGS` (every test binary runs, whatever fails before it), under
# `env "${c_env[@]}"`, its output in LOG. Sets c_rc (cargo's exit status), c_pass and c_fail (the tests the
# `test result:` lines count), c_started (the test binaries that started: `Running ...` and `Doc-tests ...` lines)
# and c_crashed (one line each for those that printed no `test result:` line: aborted, overflowed or killed, their
# tests counted by no line), and c_nonokit (the failed tests whose output holds no line starting `nokit:`).
c_env=()
cargo_run() {
  local log=$1; shift
  env "${c_env[@]}" cargo test --no-fail-fast "$@" > "$log" 2>&1
  c_rc=$?
  read -r c_pass c_fail c_started < <(awk '
    /^ +(Running [^ ]|Doc-tests [^ ])/ { n++ }
    /^test result:/ { for (i = 2; i <= NF; i++) { if ($(i) ~ /^passed/) p += $(i-1); if ($(i) ~ /^failed/) f += $(i-1) } }
    END { print p + 0, f + 0, n + 0 }' "$log")
  c_crashed=$(awk '
    /^ +(Running [^ ]|Doc-tests [^ ])/ { if (cur != "") print cur; cur = $0; sub(/^ +/, "", cur); next }
    /^test result:/ { cur = "" }
    END { if (cur != "") print cur }' "$log")
  c_nonokit=$(awk '
    /^test .* \.\.\. FAILED$/ { failed[$2] = 1 }
    /^---- .* stdout ----$/ { cur = $2; next }
    /^failures:$/ { cur = "" }
    cur != "" && /^nokit:/ { nokit[cur] = 1 }
    END { for (t in failed) if (!(t in nokit)) print t }' "$log" | sort | tr '\n' ' ')
}
# cargo_verdict LOG: one line for each FAIL the last cargo_run holds besides its failed tests: no binary ran, a
# binary crashed (its tests are in no count), or cargo failed with no failed test and no crash to say why
cargo_verdict() {
  if [ "$c_started" -eq 0 ]; then echo "cargo test ran no test binary (exit $c_rc; see $1)"; return; fi
  while IFS= read -r bin; do
    if [ -n "$bin" ]; then echo "cargo test: a test binary crashed before its test result line: $bin (see $1)"; fi
  done <<< "$c_crashed"
  if [ "$c_rc" -ne 0 ] && [ "$c_fail" -eq 0 ] && [ -z "$c_crashed" ]; then
    echo "cargo test exited $c_rc with no failed test counted (see $1)"
  fi
}
cargo_run "$B/cargo.txt" --workspace --release
grep -E "^test result|panicked|FAILED|^nokit:" "$B/cargo.txt"
pass=$((pass + c_pass)); fail=$((fail + c_fail))
while IFS= read -r why; do ko "$why"; done < <(cargo_verdict "$B/cargo.txt")
echo "cargo: $c_pass passed, $c_fail failed, $c_started test binaries, $(grep -c . <<< "$c_crashed") crashed, exit $c_rc"
# the counting itself, on a crate of its own (tests/cases/cargo_crash, copied): a passing binary, one that aborts
# (a deliberate test bug), then one with a passing and a failing test; the abort must be one crash, the binary after
# it must still run, and cargo's exit must be non-zero
CC=$B/cargo_crash
rm -rf "$CC" && cp -r tests/cases/cargo_crash "$CC"
cargo_run "$CC.txt" --offline --manifest-path "$CC/Cargo.toml" --target-dir "$CC/target"
v=$(cargo_verdict "$CC.txt")
[ "$c_rc" -ne 0 ] && [ "$c_pass $c_fail $c_started" = "2 1 5" ] && [ "$(grep -c . <<< "$v")" -eq 1 ] \
  && grep -q "^cargo test: a test binary crashed before its test result line: Running tests/b_abort.rs " <<< "$v"
check $? "cargo counting: an aborted test binary is one FAIL and the binaries after it still run (got $c_pass passed, $c_fail failed, $c_started binaries, exit $c_rc, ${v:-no FAIL}; see $CC.txt)"
# and a cargo that runs no binary (a manifest that is not there), and one that exits non-zero with nothing counted
cargo_run "$CC.none.txt" --offline --manifest-path "$CC/none/Cargo.toml"
v=$(cargo_verdict "$CC.none.txt")
[ "$c_rc" -ne 0 ] && [[ $v == "cargo test ran no test binary (exit $c_rc; "* ]]
check $? "cargo counting: a cargo test that runs no binary is a FAIL (${v:-no FAIL})"
v=$(c_rc=101 c_pass=3 c_fail=0 c_started=2 c_crashed="" cargo_verdict x.txt)
[ "$v" = "cargo test exited 101 with no failed test counted (see x.txt)" ]
check $? "cargo counting: a non-zero exit with no failed test and no crash is a FAIL (${v:-no FAIL})"
# the workspace's tests without the kit (PDK_ROOT and PDK unset): the tests that read it fail, each with a line
# starting `nokit:`, and every test that fails there says `nokit:` (a check that cannot run fails, and says why)
c_env=(-u PDK_ROOT -u PDK)
cargo_run "$B/cargo_nokit.txt" --workspace --release
c_env=()
kit_tests="stdcells::tests::the_table_matches_the_kits_spice_and_lef hd_abstract::tests::the_table_matches_the_kits_lef mim_density_and_edge_from_the_model xhrpoly_sheet_corners_and_temperature_from_the_model"
missing=""
for t in $kit_tests; do grep -qxF "test $t ... FAILED" "$B/cargo_nokit.txt" || missing+="$t "; done
[ "$c_rc" -ne 0 ] && [ -z "$c_crashed" ] && [ -z "$c_nonokit" ] && [ -z "$missing" ]
check $? "without PDK_ROOT the kit tests fail with nokit: ($c_fail failed; not failed: ${missing:-none}; failed without nokit: ${c_nonokit:-none}; see $B/cargo_nokit.txt)"

step "2. README's main command as README writes it: \`make\` with no target (in the tests' build folder)"
# the main job: compile, sign off, every bench at every PVT point and view its rows name, the figures, the spec
# table with the unmet list, the loop's design point and the loop from the measured VCO, the thesis comparison
make --no-print-directory B="$B/n8" > "$B/main.txt" 2>&1
check $? "make: the main job ran (see $B/main.txt)"
missing=""
for b in $(make -s --no-print-directory B="$B/n8" print-BENCHES); do
  grep -q "^$b figures" "$B/main.txt" || missing+=" the $b figures;"
done
grep -q "^speccheck: spec/spec.toml" "$B/main.txt" && grep -qE "^id +class +our limit" "$B/main.txt" || missing+=" the spec table;"
grep -q "^UNMET LIST" "$B/main.txt" || missing+=" the unmet list;"
grep -q "^before_trim_8mhz_pm_sampled_min_deg " "$B/main.txt" || missing+=" the loop's design point;"
grep -q "^loop: the thesis comparison" "$B/main.txt" && [ -s "$B/n8/loop/comparison.md" ] || missing+=" the thesis comparison;"
[ -z "$missing" ]
check $? "make prints what README promises${missing:+ (missing:$missing)}"
# README's measured tables are what these runs give (speccheck --readme writes them, each headed by its runs)
target/release/speccheck --spec spec/spec.toml --measure "$B/n8/measure" --readme-check README.md > "$B/readme_check.txt" 2>&1
check $? "README's measured tables are the ones the main job's runs give (see $B/readme_check.txt; paste \`speccheck --readme\`)"
# the Makefile's gates pass where they must: on the clean default build
for t in drc lvs check-measured; do
  make --no-print-directory B="$B/n8" $t > "$B/gate_$t.txt" 2>&1
  check $? "make $t passes on the clean default build (see $B/gate_$t.txt)"
done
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

step "3. N=16 and N=4 from the same compiler: DRC, LVS, and cp_gain and the pump bench at tt before layout (N=16); the pump block's DRC and LVS (N=4)"
make -j"$jobs" --no-print-directory B="$B/n16" N=16 signoff-ccp_array signoff-pump "$B/n16/measure/ccp_array__cp_gain__tt_27C_1.2V__pre__n16_t0.5_c10.txt" "$B/n16/measure/pump__pump__tt_27C_1.2V__pre__n16_t0.5_c10.txt" > "$B/n16.txt" 2>&1
check $? "N=16 compiled, checked, extracted and simulated (see $B/n16.txt)"
make -j"$jobs" --no-print-directory B="$B/n4" N=4 signoff-pump > "$B/n4.txt" 2>&1
check $? "N=4: the pump block compiled and checked (see $B/n4.txt)"
target/release/speccheck --spec spec/spec.toml --measure "$B/n16/measure" --figures > "$B/n16.figures.txt" 2>&1
grep -q "up hold: nodes cross mid-rail in the order 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15$" "$B/n16.figures.txt"
check $? "N=16: UP walks the code from node 0 to node 15"
grep -q "dn hold: nodes cross mid-rail in the order 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0$" "$B/n16.figures.txt"
check $? "N=16: DN walks it back from node 15 to node 0"
# a clean sign-off file: both DRC decks 0, a unique match, no property, pin, port or finger error
signoff_clean=("drc_magic_errors 0" "drc_klayout_errors 0" "lvs_match 1" "lvs_property_errors 0" "lvs_pin_errors 0" "lvs_port_errors 0" "lvs_finger_errors 0")
want() { grep -qx "$1" "$B/n16/measure/ccp_array__signoff__n16_t0.5_c10.txt" 2>/dev/null; }
for kv in "${signoff_clean[@]}"; do
  want "$kv"; check $? "N=16 $kv"
done
# the pump block at N = 16 and N = 4: sign-off clean, and at N = 16 its bench's rows held by the table (every node)
for n in 16 4; do
  for kv in "${signoff_clean[@]}"; do
    grep -qx "$kv" "$B/n$n/measure/pump__signoff__n${n}_t0.5_c10.txt" 2>/dev/null
    check $? "N=$n pump block: $kv"
  done
done
p16="$B/n16/measure/pump__pump__tt_27C_1.2V__pre__n16_t0.5_c10.txt"
grep -q "^pump_iup_uA_15 " "$p16" 2>/dev/null && ! grep -q "^pump_iup_uA_16 " "$p16"
check $? "N=16: the pump bench measured sixteen nodes"
# Icp at code 7 over the sixteen nodes inside row pump.icp's window (0.59-1.84 uA), read from the table
lim=$(awk '/^id = "pump.icp"$/ { r = 1 } r && /^min = / { lo = $3 } r && /^max = / { print lo, $3; exit }' spec/spec.toml)
awk -v lim="$lim" 'BEGIN { split(lim, l, " ") } $1 == "pump_icp_min_uA" { lo = $2 } $1 == "pump_icp_max_uA" { hi = $2 }
  END { exit !(l[1] != "" && lo != "" && hi != "" && lo + 0 >= l[1] && hi + 0 <= l[2]) }' "$p16" 2>/dev/null
check $? "N=16: Icp at code 7 inside pump.icp's window ($lim uA) at every node"

step "4. knobs rebuild what depends on them (compile step only, in a folder of its own)"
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

step "5. bad input to the scripts"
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

step "6. planted faults (patches applied to copies of the project, two at a time at most)"
CLEAN_CHECK="$B/check.txt" JOBS=$((jobs < 2 ? jobs : 2)) tests/faults.sh "$B/faults" > "$B/faults.txt" 2>&1
tally "$B/faults.txt" $? 100

step "7. loop model: design point, thesis comparison, planted changes, speed"
target/release/ccploop design > "$B/design.txt" 2>&1 && grep -q "^before_trim_8mhz_pm_sampled_min_deg " "$B/design.txt"
check $? "ccploop design prints the design point (see $B/design.txt)"
grep -E "^(n|icp_a|r_node_ohm|c1_node_f|c2_node_f|bw3db_hz|pm_deg|before_trim_8mhz_bw_max_hz|before_trim_8mhz_pm_sampled_min_deg|core_area_estimate_mm2) " "$B/design.txt" | sed 's/^/  /'
target/release/ccploop compare "$B/loop" > "$B/compare.txt" 2>&1 && [ -s "$B/loop/comparison.md" ] && [ -s "$B/loop/acquisition.svg" ]
check $? "ccploop compare writes the thesis comparison's table and plots (see $B/loop)"
tests/mutants.sh "$B/mutants" > "$B/mutants.txt" 2>&1
tally "$B/mutants.txt" $? 20
# a benchmark, not a test: a count of runs, the rate printed, nothing gated on it
cargo bench --quiet -p loopmodel --bench speed 2>/dev/null | sed 's/^/  /'

# ---- the digital block's logic (issue 7): tests/logic/run.sh through `make logic` ----
step "8. the digital block's logic"
# ccpc's pfd_div8.v in Icarus on the kit's sc_hd models, and its two views equal in netgen: one line a check
make --no-print-directory B="$B/n8" logic > "$B/logic.txt" 2>&1
tally "$B/logic.txt" $? 20 "logic: "

# the logic checks' own cases (tests/logic/cases.sh): each planted bug just past a check's limit fails exactly the
# checks it names; each twin just inside a tolerance passes them all
make --no-print-directory B="$B/n8" logic-cases > "$B/logic_cases.txt" 2>&1
tally "$B/logic_cases.txt" $? 56 "logic: "

step "9. LVS holds each block's interface and sizes (a copy with one device just past netgen's tolerance, a copy with two ports swapped); the sign-off scripts' guards"
# two streams side by side (one core each), balanced by their times in the clean-clone run of 44fef5b on 2 cores
# (the decks' guards took 174 s; the DRC guards 132 s, the decks' worst values 28 s, the LVS damage and the sign-off
# guards 25 s together): the decks' guards alone in one; in the other the DRC steps' guards and the kit's grid
# check, the decks' own worst, least and greatest values, then the two scripts that build and damage copies of the
# default build folder ($B/n8), one after the other (they share it). Each input removed or garbled must fail and
# the clean blocks pass; a measurement that fails writes no figure, a run killed or stalled writes no file; the
# decks' worst values on stub DUTs with known answers, both orders, and their planted bugs
# (tests/deck_worst.sh, tests/cases/deck_worst/*.patch) must each fail its key's check in both orders
rm -f "$B"/{lvs_damage,signoff_guards,drc_guards,deck_guards,deck_worst}.rc
(
  tests/deck_guards.sh "$B/deck_guards" > "$B/deck_guards.txt" 2>&1
  echo $? > "$B/deck_guards.rc"
) &
guards_a=$!
(
  for t in drc_guards deck_worst; do
    tests/$t.sh "$B/$t" > "$B/$t.txt" 2>&1
    echo $? > "$B/$t.rc"
  done
  for t in lvs_damage signoff_guards; do
    tests/$t.sh "$B/n8" "$B/$t" > "$B/$t.txt" 2>&1
    echo $? > "$B/$t.rc"
  done
) &
guards_b=$!
wait $guards_a $guards_b
# each script's verdicts, in a fixed order; a script that left no exit status failed
for g in "lvs_damage|10|" "signoff_guards|10|" "drc_guards|40|drc guards: " "deck_guards|48|deck guards: " "deck_worst|35|deck worst: "; do
  IFS='|' read -r t min prefix <<< "$g"
  rc=$(cat "$B/$t.rc" 2> /dev/null || echo 1)
  tally "$B/$t.txt" "$rc" "$min" "$prefix"
done

step_end
echo
echo "CI time by step (wall and CPU seconds; $(nproc) cores, JOBS=$jobs):"
printf '  %-90s %8s %8s\n' step wall CPU
for r in "${steps[@]}"; do IFS='|' read -r n w c <<< "$r"; printf '  %-90.90s %8s %8s\n' "$n" "$w" "$c"; done
printf '  %-90s %8s %8s\n' "all" "$(( $(date +%s) - t_all ))" "$(cpu_s)"
echo
sed -n '/^UNMET LIST/,$p' "$B/check.txt"
echo
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
