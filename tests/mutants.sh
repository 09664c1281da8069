#!/usr/bin/env bash
# Planted changes in the loop model (issue 5, item 8; issue 13): each is a patch in tests/cases/mutants/ (a unified
# diff against the loop model or the checker whose first lines say that it is a deliberate test bug, what it breaks and which
# tests must catch it), applied to a copy of the project, never to the project itself; the tests named beside it in
# the fixed list below must fail there. The copy is a slot (tests/slot.sh: the project's files, mtimes kept, with a
# cargo target of its own seeded from this tree's target/release); the changes go into it one after another, each
# one's predecessor taken back first, so cargo rebuilds only the crates the two touch.
# `git apply --check` then `git apply`: a patch that no longer applies exactly FAILS.
# Prints one PASS/FAIL line a change; exits 1 if any change slips through.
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

# one slot (tests/slot.sh), the changes one after another in it, each one's predecessor taken back first
if ! slot_init "$out/slot" "$root" "$tgt"; then
  echo "FAIL tests/mutants.sh: the project could not be copied to $out/slot"; exit 1
fi
for c in "${changes[@]}"; do
  IFS='|' read -r name targets <<< "$c"
  patch=$root/tests/cases/mutants/$name.patch
  # what it breaks: its opening paragraph from "deliberate test bug: " to the first ";"
  what=$(awk 'NF == 0 { exit } { printf "%s%s", (NR > 1 ? " " : ""), $0 }' "$patch" 2>/dev/null \
    | sed -n 's/^deliberate test bug: \([^;]*\);.*/\1/p')
  if [ ! -f "$patch" ]; then echo "FAIL planted change $name: $patch is missing"; bad=1; continue; fi
  if [ -z "$what" ]; then echo "FAIL planted change $name: $patch does not open with 'deliberate test bug: <what>;'"; bad=1; continue; fi
  dir=$out/$name src=$out/slot/src log=$out/$name.log
  rm -rf "$dir" && mkdir -p "$dir"
  if ! slot_apply "$out/slot" "$patch" > "$dir/apply.txt" 2>&1; then
    echo "FAIL planted change $name no longer applies exactly (see $dir/apply.txt): update $patch"; bad=1; continue
  fi
  # an integration test finds its crate's binaries by the absolute path it was built with (CARGO_BIN_EXE_*): the
  # seeded test binaries would still run this tree's, unpatched. Their sources touched, cargo builds them anew in
  # the slot, pointing at the slot's binaries.
  for c in $(cd "$src" && GIT_CEILING_DIRECTORIES=$out/slot git apply --numstat "$patch" | awk '{ print $3 }' | sed -n 's#^\(crates/[^/]*\|libs/[^/]*\|pdks/[^/]*\)/.*#\1#p' | sort -u); do
    find "$src/$c/tests" "$src/$c/benches" -name '*.rs' -exec touch {} + 2> /dev/null
  done
  # shellcheck disable=SC2086
  (cd "$src" && env -u CARGO_TARGET_DIR -u CARGO_BUILD_TARGET_DIR cargo test --release -q $targets) > "$log" 2>&1
  rc=$?
  if [ $rc -eq 0 ]; then
    echo "FAIL planted change $name ($what) slipped through: $targets passed (see $log)"; bad=1
  elif ! grep -q "^test result: FAILED" "$log"; then
    echo "FAIL planted change $name ($what) did not compile or run its tests (see $log)"; bad=1
  else
    caught=$(grep -E "^    [a-z_:]+$" "$log" | sed 's/^ *//' | sort -u | tr '\n' ' ')
    echo "PASS planted change $name ($what) caught by: ${caught:-a failing test}"
  fi
done
[ "${KEEP:-0}" = 1 ] || rm -rf "$out/slot/src/target"
exit $bad
