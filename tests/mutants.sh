#!/usr/bin/env bash
# Planted changes in the loop model (issue 5, item 8; issue 13): each is a patch in tests/cases/mutants/ (a unified
# diff against the loop model or the checker whose first lines say that it is a deliberate test bug, what it breaks and which
# tests must catch it), applied to a copy of the project, never to the project itself; the tests named beside it in
# the fixed list below must fail there. The copy is a slot (tests/slot.sh: the project's files, mtimes kept, with a
# cargo target of its own seeded from this tree's target/release); the changes go into it one after another, each
# one's predecessor taken back first, so cargo rebuilds only the crates the two touch.
# `git apply --check` then `git apply`: a patch that no longer applies exactly FAILS.
# Two slots side by side (JOBS, 2 at most): the changes to the loop model in one, the checker's in the other, each
# slot's changes in the list's order: a change rebuilds one crate, mostly on one core. A slot's cargo builds
# incrementally (CARGO_PROFILE_RELEASE_INCREMENTAL, in the copies only): a change after the first in a crate reuses
# what is unchanged, 3-5 s of rebuild against 20 (the code is the same; a build setting, no test changed). In a
# 2-core run: 196 s to 107 s, 332 to 182 CPU s, the same 20 lines (the list held 20 changes then).
# Prints one PASS/FAIL line a change, in the list's order; exits 1 if any change slips through.
# usage: tests/mutants.sh OUTDIR
set -u
out=${1:?usage: tests/mutants.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" && out=$(cd "$out" && pwd)
cd "$root"
. tests/slot.sh

# name (tests/cases/mutants/<name>.patch) | the package and test targets of `cargo test` that must fail
changes=(
  "icp_doubled|-p loopmodel --lib --test cli"
  "kv_doubled|-p loopmodel --test crosscheck"
  "cnode_halved|-p loopmodel --test crosscheck"
  "updn_swapped|-p loopmodel --test sense"
  "pm_max_for_min|-p loopmodel --test design"
  "bw_min_for_max|-p loopmodel --test design"
  # the checker's figures, each term planted alone, and its worst case (issue 14): the gate cases must fail
  "blk_slope_up_only|-p spec --test gates"
  "blk_xcheck_up_only|-p spec --test gates"
  "blk_handoff_up_only|-p spec --test gates"
  "blk_updn_up_stronger_only|-p spec --test gates"
  "vco_df_node_node0_only|-p spec --test gates"
  "vco_kv_sense_zero_passes|-p spec --test gates"
  "pfd_skew_up_only|-p spec --test gates"
  "pfd_width_up_only|-p spec --test gates"
  "pfd_width_sign|-p spec --test gates"
  "pfd_offset_sign|-p spec --test gates"
  "pfd_xcheck_lead_only|-p spec --test gates"
  "judge_min_for_max|-p spec --lib"
  # the checker's branches a random draw of operator flips left alive (issue 24, item 1), each pinned by a test
  "check_open_miss_gated_or|-p spec --test open_pvt --test open_views"
  "measure_design_n_or_and|-p spec --lib"
  "spec_pvt_point_and_or|-p spec --lib"
  "makevars_signoff_and_or|-p spec --test conditions"
  "report_bare_or_and|-p spec --test gates"
  # ccploop vco's least and greatest gain and worst margin, on unequal gains in both orders
  "ccploop_vco_best_margin|-p loopmodel --test cli"
  "ccploop_vco_gains_swapped|-p loopmodel --test cli"
  # ccploop vco's loop from the pump bench's C1 and C2, not the design point's
  "ccploop_vco_design_caps|-p loopmodel --test cli"
)

bad=0
names=()
for c in "${changes[@]}"; do names+=("${c%%|*}"); done
for p in tests/cases/mutants/*.patch; do
  [ -e "$p" ] || continue
  n=$(basename "$p" .patch)
  [[ " ${names[*]} " == *" $n "* ]] || { echo "FAIL planted change $p is in no list: add it to tests/mutants.sh"; bad=1; }
done

# the copies are seeded from this tree's build, test binaries and all: build them first
tgt=${CARGO_TARGET_DIR:-$root/target}/release
if ! cargo test --release --no-run -q -p loopmodel -p spec > "$out/seed.log" 2>&1; then
  echo "FAIL tests/mutants.sh: this tree's loop model does not build its tests (see $out/seed.log)"; exit 1
fi

jobs=${JOBS:-2}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "FAIL tests/mutants.sh: JOBS=$jobs is not a count of slots"; exit 1; }
[ "$jobs" -le 2 ] || jobs=2

# one change in slot SLOT: its PASS/FAIL line into OUTDIR/<name>.result
run_change() {
  local c=$1 slot=$2 name targets patch what dir src log rc caught k
  IFS='|' read -r name targets <<< "$c"
  patch=$root/tests/cases/mutants/$name.patch
  : > "$out/$name.result"
  if [ ! -f "$patch" ]; then echo "FAIL planted change $name: $patch is missing" > "$out/$name.result"; return; fi
  # what it breaks: its opening paragraph from "deliberate test bug: " to the first ";"
  what=$(awk 'NF == 0 { exit } { printf "%s%s", (NR > 1 ? " " : ""), $0 }' "$patch" 2>/dev/null \
    | sed -n 's/^deliberate test bug: \([^;]*\);.*/\1/p')
  if [ -z "$what" ]; then echo "FAIL planted change $name: $patch does not open with 'deliberate test bug: <what>;'" > "$out/$name.result"; return; fi
  dir=$out/$name src=$slot/src log=$out/$name.log
  rm -rf "$dir" && mkdir -p "$dir"
  if ! slot_apply "$slot" "$patch" > "$dir/apply.txt" 2>&1; then
    echo "FAIL planted change $name no longer applies exactly (see $dir/apply.txt): update $patch" > "$out/$name.result"; return
  fi
  # an integration test finds its crate's binaries by the absolute path it was built with (CARGO_BIN_EXE_*): the
  # seeded test binaries would still run this tree's, unpatched. Their sources touched, cargo builds them anew in
  # the slot, pointing at the slot's binaries.
  for k in $(cd "$src" && GIT_CEILING_DIRECTORIES=$slot git apply --numstat "$patch" | awk '{ print $3 }' | sed -n 's#^\(crates/[^/]*\|libs/[^/]*\|pdks/[^/]*\)/.*#\1#p' | sort -u); do
    find "$src/$k/tests" "$src/$k/benches" -name '*.rs' -exec touch {} + 2> /dev/null
  done
  # shellcheck disable=SC2086
  (cd "$src" && env -u CARGO_TARGET_DIR -u CARGO_BUILD_TARGET_DIR CARGO_PROFILE_RELEASE_INCREMENTAL=true cargo test --release -q $targets) > "$log" 2>&1
  rc=$?
  if [ $rc -eq 0 ]; then
    echo "FAIL planted change $name ($what) slipped through: $targets passed (see $log)"
  elif ! grep -q "^test result: FAILED" "$log"; then
    echo "FAIL planted change $name ($what) did not compile or run its tests (see $log)"
  else
    caught=$(grep -E "^    [a-z_:]+$" "$log" | sed 's/^ *//' | sort -u | tr '\n' ' ')
    echo "PASS planted change $name ($what) caught by: ${caught:-a failing test}"
  fi > "$out/$name.result"
}

# the slots (tests/slot.sh): the loop model's changes in slot 0, the checker's in slot 1 (one slot: all in slot 0),
# each slot's one after another, each one's predecessor taken back first
rm -f "$out"/*.result
for ((q = 0; q < jobs; q++)); do
  (
    if ! slot_init "$out/slot$q" "$root" "$tgt"; then
      echo "FAIL tests/mutants.sh: the project could not be copied to $out/slot$q" > "$out/slot$q.result"; exit 1
    fi
    for c in "${changes[@]}"; do
      s=0
      [ "$jobs" -gt 1 ] && [[ " ${c#*|} " == *" -p spec "* ]] && s=1
      [ "$s" = "$q" ] && run_change "$c" "$out/slot$q"
    done
    [ "${KEEP:-0}" = 1 ] || rm -rf "$out/slot$q/src/target"
  ) &
done
wait
for ((q = 0; q < jobs; q++)); do
  [ -f "$out/slot$q.result" ] && { cat "$out/slot$q.result"; bad=1; }
done
for n in "${names[@]}"; do
  if [ -s "$out/$n.result" ]; then
    cat "$out/$n.result"
    grep -q '^FAIL ' "$out/$n.result" && bad=1
  else
    echo "FAIL planted change $n printed nothing (see $out/$n.log)"; bad=1
  fi
done
exit $bad
