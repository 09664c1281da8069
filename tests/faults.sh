#!/usr/bin/env bash
# Planted faults (brief, "Proof"): each is built from its file in tests/cases/faults/, taken through the steps
# that must see it (sign-off always; the benches at every corner, pre and post layout, where a row needs them),
# and held against spec/spec.toml. The rows of the second field must FAIL, those of the third must still PASS
# (the pull-up and swap faults are in the design itself, so LVS agrees), and the make targets of the fourth must
# fail the build.
# usage: tests/faults.sh OUTDIR   (prints one PASS/FAIL line a check; exits 1 if any fault slips through)
set -u
out=${1:?usage: tests/faults.sh OUTDIR}
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"
cd "$(dirname "$0")/.."
speccheck=target/release/speccheck

# name | rows that must fail | rows that must pass | make targets that must fail the build | benches run (sim or -)
faults=(
  "pullup_quarter|blk.updn blk.handoff blk.iup|blk.lvs blk.drc_magic blk.drc_klayout|check|sim"
  "short_nodes|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|-"
  "open_cap|blk.lvs blk.cnode blk.slope|blk.drc_magic blk.drc_klayout|lvs|sim"
  "spacing_cut|blk.drc_magic blk.drc_klayout|blk.lvs|drc|-"
  "swap_updn|blk.iup blk.idn blk.order|blk.lvs blk.drc_magic blk.drc_klayout|check|sim"
)
bad=0
for f in "${faults[@]}"; do
  IFS='|' read -r name must_fail must_pass targets benches <<< "$f"
  dir=$out/$name
  rm -rf "$dir"
  # -k: a fault may stop one step (that step is what must catch it); the others still run
  make -k -j"$jobs" --no-print-directory B="$dir" FAULT="tests/cases/faults/$name.fault" \
    ${benches/-/} "$dir/measure/signoff.txt" > "$dir.log" 2>&1
  $speccheck --spec spec/spec.toml --measure "$dir/measure" > "$dir.check.txt" 2>&1
  status() { awk -v id="$1" '$1 == id { print $NF; exit }' "$dir.check.txt"; }
  for row in $must_fail; do
    s=$(status "$row")
    if [ "$s" = FAIL ]; then echo "PASS fault $name caught by $row"
    else echo "FAIL fault $name slipped through $row (status ${s:-none}; see $dir.check.txt, $dir.log)"; bad=1; fi
  done
  for row in $must_pass; do
    s=$(status "$row")
    if [ "$s" = PASS ]; then echo "PASS fault $name leaves $row passing"
    else echo "FAIL fault $name also broke $row (status ${s:-none}; see $dir.check.txt)"; bad=1; fi
  done
  for t in $targets; do
    if make --no-print-directory B="$dir" FAULT="tests/cases/faults/$name.fault" "$t" >> "$dir.log" 2>&1; then
      echo "FAIL fault $name: make $t passed (see $dir.log)"; bad=1
    else echo "PASS fault $name fails make $t"; fi
  done
done
exit $bad
