#!/usr/bin/env bash
# Planted faults (brief, "Proof"; issue 13): each is a patch in tests/cases/faults/ (a unified diff against the
# project's sources whose first lines say that it is a deliberate test bug, what it breaks and which check must catch
# it), applied to a copy of the project and never to the project itself: no code path of the product exists for a
# fault. For each fault of the fixed list below:
#  - the patch is applied to a slot (tests/slot.sh: a copy of the project's files with a cargo target of its own,
#    seeded once from this tree's target/release; one slot a job, the faults of a slot one after another, each
#    slot's previous patch taken back first, so cargo rebuilds only the crates the two patches touch);
#  - `git apply --check`, then `git apply` (no fuzz: a patch that no longer applies exactly FAILS);
#  - make, in the slot, builds what the fault needs into the fault's own build folder (OUTDIR/<name>/build, made
#    afresh): its block's sign-off always, and one bench
#    run, before layout for a fault in the design and after it for one in the layout, where a row needs it; the
#    copy's ccpc must differ from this tree's (the patch was built);
#  - the copy's speccheck holds the measurements against spec/spec.toml: the rows of the second field must FAIL by
#    their value (not by a run left out), those of the third must still PASS (the pull-up and swap faults are in the
#    design itself, so LVS agrees), the make targets of the fourth must fail the build, and the sixth, when given,
#    holds the sign-off values of the block it signs off that the fault must produce exactly: the property faults
#    leave a unique match and no pin error, and netgen's errors are counted one by one (one W, one L, one MiM, the
#    two devices on a narrowed diffusion, the pump bias's one halved W), so only the property count can catch them.
# usage: tests/faults.sh OUTDIR [NAME ...]   (default: every fault of the list)
#   JOBS   faults built at once, 2 at most (default 2); each one's make runs one step at a time
#   KEEP=1 keeps each slot's cargo target (by default removed once its slot's faults are done, to spare the disk)
#   CLEAN_CHECK  the clean build's `speccheck` output: an open row (a known miss) catches a fault only where the fault
#          build misses it further than the clean build (or the clean build passes it)
# Prints one PASS/FAIL line a check, in the list's order, then each fault's time; exits 1 if any check misses.
set -u
out=${1:?usage: tests/faults.sh OUTDIR [NAME ...]}
shift
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" && out=$(cd "$out" && pwd)
jobs=${JOBS:-2}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "FAIL tests/faults.sh: JOBS=$jobs is not a count of faults to build at once"; exit 1; }
# two at a time at most: each builds and checks a block of its own, with Magic, KLayout, netgen and ngspice
[ "$jobs" -le 2 ] || jobs=2
cd "$root"
. tests/slot.sh
# name | rows that must fail | rows that must pass | make targets that must fail the build | what it builds: make
#      targets (sim-<bench>, signoff-<block>), `run:<block>:<bench>:<pvt>:<view>` for one bench run | the sign-off
#      values of the array it must give (optional) | make knobs of its build (optional) | logic: the Icarus sense
#      checks of tests/logic must all fail on the copy's views, which must still agree (optional)
same="lvs_match=1 lvs_pin_errors=0"
so=signoff-ccp_array
# a fault in the design shows at any point: one cp_gain run (tt, before layout) is enough to catch it by its value
tt=run:ccp_array:cp_gain:tt_27C_1.2V:pre
# a fault in the layout only shows after extraction
tt_post=run:ccp_array:cp_gain:tt_27C_1.2V:post
# the pump block's faults in the design: one pump run (tt, before layout)
pump_tt=run:pump:pump:tt_27C_1.2V:pre
faults=(
  # the brief's four: a pull-up mis-sized to a quarter, two adjacent nodes shorted in the layout, a node capacitor
  # opened, a metal spacing cut (just past m1.2, with its passing twin at the rule)
  "pullup_quarter|blk.updn blk.handoff blk.iup|blk.lvs blk.drc_magic blk.drc_klayout|check-measured|$so $tt"
  "short_nodes|blk.lvs|blk.drc_magic blk.drc_klayout|lvs|$so"
  "open_cap|blk.lvs blk.cnode blk.slope|blk.drc_magic blk.drc_klayout|lvs|$so $tt_post"
  "spacing_cut|blk.drc_magic blk.drc_klayout|blk.lvs|drc|$so"
  "spacing_at_rule||blk.drc_magic blk.drc_klayout blk.lvs||$so|drc_magic_errors=0 drc_klayout_errors=0 $same lvs_property_errors=0"
  # swapped, no node crosses in the UP hold, so the deck writes no crossing time and blk.order is "not measured" (a
  # missing figure fails the row, but not by its value): the currents' sense catches it by value
  "swap_updn|blk.iup blk.idn|blk.lvs blk.drc_magic blk.drc_klayout|check-measured|$so $tt"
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
  # the pump block (issue 15): node 2's track left without its via on slice 2's NODE riser, in the layout only (LVS
  # fails, DRC stays clean)
  "pump_ctrl_open|pump.lvs|pump.drc_magic pump.drc_klayout|lvs|signoff-pump"
  # the array's faults moved to the pump block, and its own (issue 15, item 8): the slices' P sources at a quarter
  # of their width and the UP/DN enables swapped, in the design (LVS passes; caught by value at tt before layout);
  # a trim bit stuck at 0 in the design (the trim's monotonic sense fails, LVS passes); the bias's PBIAS mirror
  # device at half its W and two adjacent nodes bridged, in the layout only (LVS fails)
  "pump_pullup_quarter|pump.icp_r pump.updn pump.spe pump.handoff pump.xtrim|pump.lvs pump.drc_magic pump.drc_klayout|check-measured|signoff-pump $pump_tt"
  "pump_trim_stuck|pump.trim_mono pump.trim_lsb pump.icp pump.icp_r|pump.lvs pump.drc_magic pump.drc_klayout|check-measured|signoff-pump $pump_tt"
  "pump_swap_updn|pump.icp pump.icp_r pump.updn|pump.lvs pump.drc_magic pump.drc_klayout|check-measured|signoff-pump $pump_tt"
  "pump_mirror_half|pump.lvs|pump.drc_magic pump.drc_klayout|lvs|signoff-pump|$same lvs_property_errors=1"
  "pump_short_nodes|pump.lvs|pump.drc_magic pump.drc_klayout|lvs|signoff-pump"
  # the pump block's node filters (issue 15, item 3), in the layout only: node 2's C1 plate cut off its resistor (LVS
  # fails; the pump bench after layout writes no filter figure at all: the cut-off plate is a net of capacitors
  # alone, which leaves the simulation's DC solution singular, so every node's fit is refused and pump.c1 misses by
  # want of data, not by value), node 6's C1 MiM drawn 1.35 % taller (LVS by its property error alone), and a met1
  # spacing cut beside node 1's resistor with its passing twin at the rule
  "pump_open_cap|pump.lvs|pump.drc_magic pump.drc_klayout|lvs|signoff-pump"
  "pump_mim_grow|pump.lvs|pump.drc_magic pump.drc_klayout|lvs|signoff-pump|$same lvs_property_errors=1"
  "pump_spacing_cut|pump.drc_magic pump.drc_klayout|pump.lvs|drc|signoff-pump"
  "pump_spacing_at_rule||pump.drc_magic pump.drc_klayout pump.lvs||signoff-pump|drc_magic_errors=0 drc_klayout_errors=0 $same lvs_property_errors=0"
  # a rule only Magic's deck checks (issue 24, item 3): an n-diffusion island 0.145 um from a poly contact in the
  # odd pump slices (licon.14 asks 0.19 um): Magic fails it, the kit's KLayout deck has no such rule and must pass
  # it (README, "Sign-off, as run": the rules only one deck checks); LVS still passes
  "pump_polycont_diff|pump.drc_magic|pump.drc_klayout pump.lvs|drc|signoff-pump|drc_klayout_errors=0 $same lvs_property_errors=0"
  # the digital block (issue 7): divider flip-flop 1's clock left off its net in the layout only (LVS fails, DRC
  # stays clean)
  "div_clk_open|pfd.lvs|pfd.drc_magic pfd.drc_klayout|lvs|signoff-pfd"
  # REF and FB swapped at the PFD in the design (netlist, Verilog and layout alike: LVS passes): the
  # transistor-level PFD's sense, slope and dead zone fail at tt before layout, and so do the four Icarus sense
  # checks, while the two views still agree (the fault is in the description, which both views come from)
  "pfd_swap|pfd.sense pfd.slope pfd.deadzone|pfd.lvs pfd.drc_magic pfd.drc_klayout|check-measured|signoff-pfd run:pfd:pfd_div:tt_27C_1.2V:pre|||sense"
)
names=()
for f in "${faults[@]}"; do names+=("${f%%|*}"); done

# every patch in the folder is in the list, and each opens with the words "deliberate test bug"
# further ROW FAULT_CHECK CLEAN_CHECK: "yes <why>" when the open row ROW misses in the fault's check further past its
# limit (<= or >=) than in the clean build's check, or passes there; "no <why>" otherwise, and when it cannot tell
further() {
  local row=$1 fc=$2 cc=$3
  [ -n "$cc" ] && [ -f "$cc" ] || { echo "no the clean build's check (CLEAN_CHECK) is not given"; return; }
  local cs fw cw kind
  cs=$(awk -v id="$row" '$1 == id { print $NF; exit }' "$cc")
  [ "$cs" = PASS ] && { echo "yes the clean build passes it"; return; }
  fw=$(sed -n "s/^  $row \[[a-z]*\] misses: \([-0-9.e+]*\) at .*/\1/p" "$fc")
  cw=$(sed -n "s/^  $row \[[a-z]*\] misses: \([-0-9.e+]*\) at .*/\1/p" "$cc")
  kind=$(sed -n "s/^  $row \[[a-z]*\] misses: .*, limit \([<>]=\) .*/\1/p" "$fc")
  if [ -z "$fw" ] || [ -z "$cw" ] || [ -z "$kind" ]; then echo "no its miss is not one number under <= or >= in both checks"; return; fi
  if awk -v f="$fw" -v c="$cw" -v k="$kind" 'BEGIN { exit !((k == "<=" && f > c) || (k == ">=" && f < c)) }'; then
    echo "yes $fw against the clean build's $cw"
  else echo "no $fw, not past the clean build's $cw"; fi
}

bad=0
for p in tests/cases/faults/*.patch; do
  [ -e "$p" ] || continue
  n=$(basename "$p" .patch)
  [[ " ${names[*]} " == *" $n "* ]] || { echo "FAIL fault patch $p is in no list: add it to tests/faults.sh"; bad=1; }
done
for n in "${names[@]}"; do
  p=tests/cases/faults/$n.patch
  if [ ! -f "$p" ]; then echo "FAIL fault $n: $p is missing"; bad=1
  elif ! head -1 "$p" | grep -q "^deliberate test bug"; then
    echo "FAIL fault $n: $p does not open with the words 'deliberate test bug'"; bad=1
  fi
done
[ $# -gt 0 ] && names=("$@")

# the copies are seeded from this tree's binaries: build them first (the Makefile's `tools` does the same)
tgt=${CARGO_TARGET_DIR:-$root/target}/release
if ! cargo build --release --quiet --bins > "$out/tools.log" 2>&1; then
  echo "FAIL tests/faults.sh: this tree's tools do not build (see $out/tools.log)"; exit 1
fi

# one fault: copy, patch, build, check; its PASS/FAIL lines into OUTDIR/<name>.result
run_fault() {
  local name=$1 entry=$2
  local must_fail must_pass targets benches values knobs logic
  IFS='|' read -r _ must_fail must_pass targets benches values knobs logic <<< "$entry"
  local slot=$out/slot$3
  local dir=$out/$name src=$slot/src res=$out/$name.result log=$out/$name.log
  local t0=$SECONDS
  rm -rf "$dir" "$res" "$log"
  mkdir -p "$dir"
  say() { echo "$*" >> "$res"; }
  local patch=$root/tests/cases/faults/$name.patch
  if ! slot_apply "$slot" "$patch" > "$dir/apply.txt" 2>&1; then
    say "FAIL fault $name: $patch no longer applies exactly (see $dir/apply.txt): update the patch"
    return
  fi
  say "PASS fault $name: its patch applies exactly"
  # the copy's make, one step at a time, its cargo target the slot's (never another slot's or this tree's), its
  # build folder the fault's own (made afresh), and nothing of a calling make's flags or knobs
  local b=$dir/build
  mk() {
    (cd "$src" && env -u CARGO_TARGET_DIR -u CARGO_BUILD_TARGET_DIR -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
      make --no-print-directory JOBS=1 B="$b" $knobs "$@")
  }
  local dp
  dp=$(mk -s print-DP 2>> "$log")
  local builds=() t
  for t in $benches; do
    case $t in
      run:*) IFS=: read -r _ blk bch pvt view <<< "$t"; builds+=("$b/measure/${blk}__${bch}__${pvt}__${view}__$dp.txt") ;;
      *) builds+=("$t") ;;
    esac
  done
  # -k: a fault may stop one step (that step is what must catch it); the others still run
  mk -k "${builds[@]}" >> "$log" 2>&1
  if cmp -s "$src/target/release/ccpc" "$tgt/ccpc"; then
    say "FAIL fault $name: the copy's ccpc is this tree's: the patch was not built (see $log)"
    return
  fi
  say "PASS fault $name: the copy's ccpc was rebuilt from the patched sources"
  local check=$dir/check.txt
  (cd "$src" && target/release/speccheck --spec spec/spec.toml --measure "$b/measure") > "$check" 2>&1
  status() { awk -v id="$1" '$1 == id { print $NF; exit }' "$check"; }
  local row s kv got
  for row in $must_fail; do
    s=$(status "$row")
    # caught by its value, not by a run the fault build left out: the unmet list says `fails:`; an open row (a
    # known miss) says `misses:`, and catches the fault only where it misses in the fault build further than in the
    # clean one (CLEAN_CHECK, the clean build's check)
    if [ "$s" = FAIL ] && grep -q "^  $row \[[a-z]*\] fails:" "$check"; then say "PASS fault $name caught by $row"
    elif [ "$s" = UNMET ] && grep -q "^  $row \[[a-z]*\] misses:" "$check"; then
      local verdict
      verdict=$(further "$row" "$check" "${CLEAN_CHECK:-}")
      case $verdict in
        yes*) say "PASS fault $name caught by $row (an open row: ${verdict#yes })" ;;
        *) say "FAIL fault $name slipped through $row (an open row: ${verdict#no }; see $check)" ;;
      esac
    else say "FAIL fault $name slipped through $row (status ${s:-none}; see $check, $log)"; fi
  done
  for row in $must_pass; do
    s=$(status "$row")
    if [ "$s" = PASS ]; then say "PASS fault $name leaves $row passing"
    else say "FAIL fault $name also broke $row (status ${s:-none}; see $check)"; fi
  done
  # the block the fault signs off: its sign-off values, and the gates (`make lvs`, `make drc`) held to it, not to
  # every block's sign-off
  local blk=
  for t in $benches; do case $t in signoff-*) blk=${t#signoff-} ;; esac; done
  local sb=${blk:-ccp_array}
  for kv in $values; do
    got=$(awk -v k="${kv%%=*}" '$1 == k { print $2 }' "$b"/measure/${sb}__signoff__*.txt 2>/dev/null)
    if [ "$got" = "${kv#*=}" ]; then say "PASS fault $name gives ${kv%%=*} ${kv#*=}"
    else say "FAIL fault $name gives ${kv%%=*} ${got:-nothing}, want ${kv#*=} (see $b/measure/${sb}__signoff__*.txt, $b/run/${sb}__lvs/lvs_report.txt)"; fi
  done
  for t in $targets; do
    if mk ${blk:+SIGNOFF_BLOCKS=$blk} "$t" >> "$log" 2>&1; then say "FAIL fault $name: make $t passed (see $log)"
    else say "PASS fault $name fails make $t"; fi
  done
  if [ "$logic" = sense ]; then
    # the Icarus sense checks on the copy's Verilog: all four must fail, none pass; the two views still agree
    local lg=$dir/logic.txt
    (cd "$src" && tests/logic/run.sh "$b/pfd_div8.v" "$b/pfd_div8.spice" "$b/run/pfd__logic" phase freq) > "$lg" 2>&1
    local rc=$?
    if [ $rc -eq 1 ] && [ "$(grep -c '^FAIL sense: ' "$lg")" -eq 4 ] && ! grep -q '^PASS sense: ' "$lg"; then
      say "PASS fault $name fails all four Icarus sense checks (tests/logic)"
    else say "FAIL fault $name: the Icarus sense checks did not all fail (exit $rc; see $lg)"; fi
    if (cd "$src" && tests/logic/equiv.sh "$b/pfd_div8.v" "$b/pfd_div8.spice" "$b/run/pfd__logic_equiv") >> "$lg" 2>&1; then
      say "PASS fault $name leaves the two views agreeing in netgen (the fault is in the description, LVS cannot see it)"
    else say "FAIL fault $name: the copy's two views do not agree (see $lg)"; fi
  fi
  echo "$name $((SECONDS - t0))" > "$dir/time.txt"
}

start=$SECONDS
rm -f "$out"/slot*.result
# the faults that run a bench take the longest: they start first, so the short ones fill the other slot; the two
# that run the VCO's and the digital block's benches (minutes each) lead, so they land in different slots
slow=() quick=()
for n in "${names[@]}"; do
  if printf '%s\n' "${faults[@]}" | grep -q "^$n|.*run:\(vco\|pfd\):"; then slow=("$n" "${slow[@]}")
  elif printf '%s\n' "${faults[@]}" | grep -q "^$n|.*run:"; then slow+=("$n"); else quick+=("$n"); fi
done
order=("${slow[@]}" "${quick[@]}")
# one slot a job (tests/slot.sh): each slot takes the next fault of that order from one shared count as soon as it
# is free (a fixed list and a fixed order; which slot runs a fault does not change what is checked)
echo 0 > "$out/queue.next"
next_fault() {
  local i
  i=$( (flock 9; i=$(cat "$out/queue.next"); echo $((i + 1)) > "$out/queue.next"; echo "$i") 9>> "$out/queue.lock")
  [ "$i" -lt ${#order[@]} ] && echo "$i"
}
for ((q = 0; q < jobs; q++)); do
  (
    slot_init "$out/slot$q" "$root" "$tgt" || { echo "FAIL tests/faults.sh: the project could not be copied to $out/slot$q" > "$out/slot$q.result"; exit 1; }
    while i=$(next_fault); do
      n=${order[i]} e=
      for f in "${faults[@]}"; do [ "${f%%|*}" = "$n" ] && e=$f; done
      if [ -z "$e" ]; then echo "FAIL fault $n is not in the list of tests/faults.sh" > "$out/$n.result"; continue; fi
      run_fault "$n" "$e" "$q"
    done
    [ "${KEEP:-0}" = 1 ] || rm -rf "$out/slot$q/src/target"
  ) &
done
wait
for ((q = 0; q < jobs; q++)); do
  [ -f "$out/slot$q.result" ] && { cat "$out/slot$q.result"; bad=1; }
done
for n in "${names[@]}"; do
  [ -f "$out/$n.result" ] || { grep -q "^$n|" <(printf '%s\n' "${faults[@]}") && { echo "FAIL fault $n printed nothing"; bad=1; }; continue; }
  cat "$out/$n.result"
  grep -q '^FAIL ' "$out/$n.result" && bad=1
  # a fault whose checks stopped short without a FAIL line (its shell killed) is no pass
  [ -f "$out/$n/time.txt" ] || grep -q '^FAIL ' "$out/$n.result" || { echo "FAIL fault $n did not finish its checks (see $out/$n.log)"; bad=1; }
done
for n in "${names[@]}"; do
  [ -f "$out/$n/time.txt" ] && printf 'time %s s\n' "$(cat "$out/$n/time.txt")"
done
echo "time all $((SECONDS - start)) s (JOBS=$jobs)"
exit $bad
