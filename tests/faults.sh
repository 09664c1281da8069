#!/usr/bin/env bash
# Planted faults (brief, "Proof"): each is built from its file in tests/cases/faults/, taken through the steps
# that must see it (its block's sign-off always; one bench run, before layout for a fault in the design and after it
# for one in the layout, where a row needs it; a row must fail by its value, not by the runs left out),
# and held against spec/spec.toml. The rows of the second field must FAIL, those of the third must still PASS
# (the pull-up and swap faults are in the design itself, so LVS agrees), and the make targets of the fourth must
# fail the build. The sixth, when given, holds sign-off values the fault must produce exactly: the property faults
# leave a unique match and no pin error, and netgen's errors are counted one by one (one W, one L, one MiM, and
# the two devices on a narrowed diffusion), so only the property count can catch them.
# usage: tests/faults.sh OUTDIR   (prints one PASS/FAIL line a check; exits 1 if any fault slips through)
set -u
out=${1:?usage: tests/faults.sh OUTDIR}
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"
cd "$(dirname "$0")/.."
speccheck=target/release/speccheck

# name | rows that must fail | rows that must pass | make targets that must fail the build | what it builds: make
#      targets (sim-<bench>, signoff-<block>), `run:<block>:<bench>:<pvt>:<view>` for one bench run | the sign-off
#      values of its block it must give (optional) | make knobs of its build (optional)
same="lvs_match=1 lvs_pin_errors=0"
so=signoff-ccp_array
# a fault in the design shows at any point: one cp_gain run (tt, before layout) is enough to catch it by its value
tt=run:ccp_array:cp_gain:tt_27C_1.2V:pre
# a fault in the layout only shows after extraction
tt_post=run:ccp_array:cp_gain:tt_27C_1.2V:post
faults=(
  "pullup_quarter|blk.updn blk.handoff blk.iup|blk.lvs blk.drc_magic blk.drc_klayout|check-measured|$so $tt"
  "short_nodes|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|$so"
  "open_cap|blk.lvs blk.cnode blk.slope|blk.drc_magic blk.drc_klayout|lvs|$so $tt_post"
  "spacing_cut|blk.drc_magic blk.drc_klayout|blk.lvs|drc|$so"
  "swap_updn|blk.iup blk.idn blk.order|blk.lvs blk.drc_magic blk.drc_klayout|check-measured|$so $tt"
  # at N=8 a doubled W in one of eight like slices leaves netgen unable to pair the symmetric nets (it fails LVS all
  # the same); the 4-node array shows that the property error alone catches it
  "sch_w_double|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|$so|$same lvs_property_errors=1|N=4"
  "sch_l_skew|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|$so|$same lvs_property_errors=1"
  "narrow_diff|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|$so|$same lvs_property_errors=2"
  "mim_grow|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|$so|$same lvs_property_errors=1"
  # the VCO: a tuning node disconnected in the design (schematic and layout alike: LVS passes, its step vanishes,
  # caught at tt before layout), and a control line opened in the layout only (LVS fails)
  "vco_node_open|vco.df_node vco.step_spread|vco.lvs vco.drc_magic vco.drc_klayout|check-measured|signoff-vco run:vco:vco_code:tt_27C_1.2V:pre"
  "vco_ctrl_open|vco.lvs|vco.drc_magic vco.drc_klayout|lvs|signoff-vco"
  # the digital block (issue 7): divider flip-flop 1's clock left off its net in the layout only (LVS fails, DRC
  # stays clean)
  "div_clk_open|pfd.lvs|pfd.drc_magic pfd.drc_klayout|lvs|signoff-pfd"
  # REF and FB swapped at the PFD in the design (netlist and layout alike: LVS passes): the transistor-level PFD's
  # sense, slope and dead zone fail at tt before layout
  "pfd_swap|pfd.sense pfd.slope pfd.deadzone|pfd.lvs pfd.drc_magic pfd.drc_klayout|check-measured|signoff-pfd run:pfd:pfd_div:tt_27C_1.2V:pre"
)
bad=0
for f in "${faults[@]}"; do
  IFS='|' read -r name must_fail must_pass targets benches values knobs <<< "$f"
  dir=$out/$name
  rm -rf "$dir"
  dp=$(make --no-print-directory -s B="$dir" FAULT="tests/cases/faults/$name.fault" $knobs print-DP)
  builds=()
  for t in $benches; do
    case $t in
      run:*) IFS=: read -r _ blk bch pvt view <<< "$t"; builds+=("$dir/measure/${blk}__${bch}__${pvt}__${view}__$dp.txt") ;;
      *) builds+=("$t") ;;
    esac
  done
  # -k: a fault may stop one step (that step is what must catch it); the others still run
  make -k -j"$jobs" --no-print-directory B="$dir" FAULT="tests/cases/faults/$name.fault" $knobs "${builds[@]}" > "$dir.log" 2>&1
  $speccheck --spec spec/spec.toml --measure "$dir/measure" > "$dir.check.txt" 2>&1
  status() { awk -v id="$1" '$1 == id { print $NF; exit }' "$dir.check.txt"; }
  for row in $must_fail; do
    s=$(status "$row")
    # caught by its value, not by a run the fault build left out: the unmet list says `fails:`
    if [ "$s" = FAIL ] && grep -q "^  $row \[[a-z]*\] fails:" "$dir.check.txt"; then echo "PASS fault $name caught by $row"
    else echo "FAIL fault $name slipped through $row (status ${s:-none}; see $dir.check.txt, $dir.log)"; bad=1; fi
  done
  for row in $must_pass; do
    s=$(status "$row")
    if [ "$s" = PASS ]; then echo "PASS fault $name leaves $row passing"
    else echo "FAIL fault $name also broke $row (status ${s:-none}; see $dir.check.txt)"; bad=1; fi
  done
  for kv in $values; do
    got=$(awk -v k="${kv%%=*}" '$1 == k { print $2 }' "$dir"/measure/ccp_array__signoff__*.txt 2>/dev/null)
    if [ "$got" = "${kv#*=}" ]; then echo "PASS fault $name gives ${kv%%=*} ${kv#*=}"
    else echo "FAIL fault $name gives ${kv%%=*} ${got:-nothing}, want ${kv#*=} (see $dir/measure/ccp_array__signoff__*.txt, $dir/run/ccp_array__lvs/lvs_report.txt)"; bad=1; fi
  done
  for t in $targets; do
    if make --no-print-directory B="$dir" FAULT="tests/cases/faults/$name.fault" $knobs "$t" >> "$dir.log" 2>&1; then
      echo "FAIL fault $name: make $t passed (see $dir.log)"; bad=1
    else echo "PASS fault $name fails make $t"; fi
  done
done
exit $bad
