#!/usr/bin/env bash
# Sign-off guards (issue 13, item 4): a check that cannot run fails. Each case below removes or garbles the input
# of one DRC step and must fail with that guard's own message and no output file; the controls beside them (the
# default blocks, and fixtures on the grid) must still pass, so a guard that fails everything is caught too.
# usage: tests/drc_guards.sh OUTDIR   (builds the default blocks' GDS in OUTDIR/build with `make gds`; the
#        fixture GDS files are written there at run time by tests/cases/signoff/fixtures.py and by cutting a built
#        GDS short; none is committed)
# Prints one PASS or FAIL line a check; exits 1 on any FAIL.
#   Magic (signoff/drc_magic.sh): a GDS cut short (at its end, and at half), a top cell absent, an empty top, a
#     cell placed by reference found in neither the file nor the kit's sc_hd, input snapped to Magic's grid, no GDS
#   the kit's grid check (ccpc grid, run by signoff/drc_klayout.sh): 1 nm off on capm, which neither deck's own
#     checks see, and the same on the grid; a file cut short, an absent and an empty top
#   KLayout (signoff/drc_klayout.sh, klayout_merge.py, klayout_items.py): no GDS, no report, a report without its
#     <items> section, one that does not parse, items the counter cannot read; the deck's run is replaced by a
#     stand-in klayout on PATH that writes the garbled report (the merge and the counter run the real one)
set -u
cd "$(dirname "$0")/.."
[ $# -eq 1 ] || { echo "usage: tests/drc_guards.sh OUTDIR" >&2; exit 2; }
O=$1
rm -rf "$O"; mkdir -p "$O/out" "$O/fx" "$O/run"; O=$(realpath "$O")
pass=0; fail=0
ok() { pass=$((pass + 1)); echo "PASS $*"; }
ko() { fail=$((fail + 1)); echo "FAIL $*"; }
CCPC=$PWD/target/release/ccpc
export CCPC
B=$O/build
# a case's run folder: its name with every character but letters, digits and _ as _
slug() { printf '%s' "$1" | tr -c 'A-Za-z0-9_' '_'; }

# must_fail NAME WANT SCRIPT GDS TOP: the DRC script exits non-zero, writes no OUT, and says WANT on stderr
must_fail() {
  local name=$1 want=$2 script=$3 gds=$4 top=$5 out err
  out=$O/out/$(slug "$1").txt
  err=$("$script" "$gds" "$top" "$O/run/$(slug "$name")" "$out" 2>&1 >/dev/null)
  local rc=$?
  if [ $rc -ne 0 ] && [ ! -e "$out" ] && printf '%s' "$err" | grep -qF -- "$want"; then ok "$name"
  else ko "$name: want a failure saying '$want' and no $out; got exit $rc: $err"; fi
}
# must_pass NAME LINE SCRIPT GDS TOP: the DRC script exits 0 and OUT is LINE
must_pass() {
  local name=$1 line=$2 script=$3 gds=$4 top=$5 out err
  out=$O/out/$(slug "$1").txt
  err=$("$script" "$gds" "$top" "$O/run/$(slug "$name")" "$out" 2>&1 >/dev/null)
  local rc=$?
  if [ $rc -eq 0 ] && [ "$(cat "$out" 2>/dev/null)" = "$line" ]; then ok "$name"
  else ko "$name: want exit 0 and '$line'; got exit $rc, '$(cat "$out" 2>/dev/null)': $err"; fi
}

make --no-print-directory B="$B" tools gds > "$O/make.log" 2>&1 \
  || { ko "make gds for the guards' inputs (see $O/make.log)"; echo "$pass passed, $fail failed"; exit 1; }
klayout -b -r tests/cases/signoff/fixtures.py -rd out="$O/fx" > "$O/fixtures.log" 2>&1 && grep -qx 'fixtures 6' "$O/fixtures.log" \
  || { ko "fixtures written (see $O/fixtures.log)"; echo "$pass passed, $fail failed"; exit 1; }
fx=$O/fx
# cut short: the last record (ENDLIB) lost, and half the file (the top struct, written last, lost)
size=$(stat -c %s "$B/vco_n8.gds")
head -c $((size - 4)) "$B/vco_n8.gds" > "$fx/cut_end.gds"
head -c $((size / 2)) "$B/vco_n8.gds" > "$fx/cut_half.gds"

echo "== Magic DRC (signoff/drc_magic.sh)"
M=signoff/drc_magic.sh
# controls: the default blocks pass the guards (pfd_div8 places sc_hd cells by reference; vco_n8's log carries
# Magic's "units rescaled" line), as does a fixture on the grid
for t in ccp_array_n8 vco_n8 pfd_div8 ccp_pump_n8; do must_pass "magic: $t is clean" "drc_magic_errors 0" $M "$B/$t.gds" $t; done
must_pass "magic: capm on the grid is clean" "drc_magic_errors 0" $M "$fx/capm_on.gds" guard
# a kit cell placed by reference alone is read from sc_hd and checked (its tap and latch-up faults, as a lone cell)
$M "$fx/kitref.gds" guard "$O/run/magic_kitref" "$O/out/magic_kitref.txt" > /dev/null 2>&1 \
  && awk '$1 == "drc_magic_errors" && $2 > 0 { ok = 1 } END { exit !ok }' "$O/out/magic_kitref.txt" \
  && grep -q 'nwell.4' "$O/run/magic_kitref/drc_magic.txt"
if [ $? -eq 0 ]; then ok "magic: sc_hd inv_2 placed by reference is read from the kit and checked (its lone-cell tap faults counted)"
else ko "magic: sc_hd inv_2 placed by reference alone: want its lone-cell faults counted (see $O/run/magic_kitref)"; fi
must_fail "magic: a GDS cut short by its last record" "Unexpected EOF" $M "$fx/cut_end.gds" vco_n8
must_fail "magic: a GDS cut at half" "holds no cell vco_n8" $M "$fx/cut_half.gds" vco_n8
must_fail "magic: a top cell the file does not hold" "holds no cell nokit_top" $M "$B/vco_n8.gds" nokit_top
must_fail "magic: an empty top cell" "cell guard in $fx/empty.gds is empty" $M "$fx/empty.gds" guard
must_fail "magic: a cell placed by reference found nowhere" \
  "cell sky130_fd_sc_hd__absent_1, placed by reference, is in neither" $M "$fx/ghost.gds" guard
must_fail "magic: capm 1 nm off the grid (Magic snaps it)" "snapped to grid" $M "$fx/capm_off.gds" guard
must_fail "magic: no GDS" "no GDS $fx/none.gds" $M "$fx/none.gds" guard

echo "== the kit's grid check (ccpc grid)"
# grid_case NAME WANT_EXIT WANT FILE TOP: ccpc grid exits WANT_EXIT and prints WANT (stdout or stderr)
grid_case() {
  local name=$1 want_rc=$2 want=$3 got
  got=$("$CCPC" grid "$4" "$5" 2>&1); local rc=$?
  if [ $rc -eq "$want_rc" ] && printf '%s\n' "$got" | grep -qF -- "$want"; then ok "grid: $name"
  else ko "grid: $name: want exit $want_rc and '$want'; got exit $rc: $(printf '%s' "$got" | tail -2)"; fi
}
for t in ccp_array_n8 vco_n8 pfd_div8 ccp_pump_n8; do grid_case "$t on the grid" 0 "grid_offgrid 0" "$B/$t.gds" $t; done
grid_case "capm on the grid" 0 "grid_offgrid 0" "$fx/capm_on.gds" guard
grid_case "capm 1 nm off" 1 "offgrid cell guard: boundary 89/44 at (11001, " "$fx/capm_off.gds" guard
grid_case "capm 1 nm off counted" 1 "grid_offgrid 1" "$fx/capm_off.gds" guard
grid_case "a GDS cut short" 2 "is not a whole GDS library" "$fx/cut_end.gds" vco_n8
grid_case "a top cell the file does not hold" 2 "holds no struct nokit_top" "$B/vco_n8.gds" nokit_top
grid_case "an empty top cell" 2 "top struct guard is empty" "$fx/empty.gds" guard
grid_case "no GDS" 2 "cannot read $fx/none.gds" "$fx/none.gds" guard

echo "== KLayout DRC (signoff/drc_klayout.sh)"
K=signoff/drc_klayout.sh
# 1 nm off on capm: the deck's own checks find nothing (0 items), the step's figure counts the kit's grid check
must_pass "klayout: capm on the grid is clean" "drc_klayout_errors 0" $K "$fx/capm_on.gds" guard
must_pass "klayout: capm 1 nm off fails the figure" "drc_klayout_errors 1" $K "$fx/capm_off.gds" guard
r=$O/run/$(slug "klayout: capm 1 nm off fails the figure")
grep -q "^items 0$" "$r/items.txt" 2>/dev/null && grep -q "^offgrid cell guard: boundary 89/44" "$r/grid.txt"
if [ $? -eq 0 ]; then ok "klayout: the 1 nm off capm is the grid check's find (the deck's report holds no item)"
else ko "klayout: the 1 nm off capm: want 0 report items and the grid check's line (see $O/run)"; fi
# a real item is counted: the control for the counter
must_pass "klayout: a met1 bar 0.10 um wide is one error" "drc_klayout_errors 1" $K "$fx/m1_narrow.gds" guard
must_fail "klayout: no GDS" "no GDS $fx/none.gds" $K "$fx/none.gds" guard
must_fail "klayout: a GDS cut short" "is not a whole GDS library" $K "$fx/cut_end.gds" vco_n8
must_fail "klayout: a top cell the file does not hold" "holds no struct nokit_top" $K "$B/vco_n8.gds" nokit_top
must_fail "klayout: a cell placed by reference found nowhere" \
  "does not define sky130_fd_sc_hd__absent_1" $K "$fx/ghost.gds" guard
# the merge's own guards, called as the step calls it
kit_hd="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
merge_case() {
  local name=$1 want=$2 got
  got=$(klayout -b -r signoff/klayout_merge.py -rd input="$3" -rd top_cell="$4" -rd kit="$kit_hd" -rd output="$O/run/merged.gds" 2>&1)
  local rc=$?
  if [ $rc -ne 0 ] && printf '%s' "$got" | grep -qF -- "$want"; then ok "klayout merge: $name"
  else ko "klayout merge: $name: want a failure saying '$want'; got exit $rc: $got"; fi
}
merge_case "an empty top cell" "cell guard in $fx/empty.gds is empty" "$fx/empty.gds" guard
merge_case "a top cell the file does not hold" "holds no cell nokit_top" "$B/vco_n8.gds" nokit_top
merge_case "a GDS cut short" "cannot read $fx/cut_half.gds" "$fx/cut_half.gds" vco_n8

# the deck's report, garbled: a stand-in klayout on PATH writes it from the real report of m1_narrow (one item)
saved=$O/run/$(slug "klayout: a met1 bar 0.10 um wide is one error")/drc_klayout.lyrdb
stub=$O/stub; mkdir -p "$stub"
real_klayout=$(command -v klayout)
cat > "$stub/klayout" <<'EOF'
#!/usr/bin/env bash
# stand-in for klayout (tests/drc_guards.sh): the DRC deck's run writes $STUB_REPORT garbled as $STUB_MODE says;
# every other call goes to the real klayout
[ -x "$REAL_KLAYOUT" ] && ! [ "$REAL_KLAYOUT" -ef "$0" ] || { echo "stand-in klayout: REAL_KLAYOUT=$REAL_KLAYOUT" >&2; exit 99; }
case " $* " in *sky130A_mr.drc*) ;; *) exec "$REAL_KLAYOUT" "$@" ;; esac
for a; do case $a in report=*) report=${a#report=} ;; esac; done
case $STUB_MODE in
  same) cp "$STUB_REPORT" "$report" ;;
  none) ;;
  noitems) sed '/<items>/,/<\/items>/d' "$STUB_REPORT" > "$report" ;;
  cut) head -c $(( $(stat -c %s "$STUB_REPORT") / 2 )) "$STUB_REPORT" > "$report" ;;
  category) sed "s/<category>'m1.1'<\/category>/<category>'nokit.9'<\/category>/" "$STUB_REPORT" > "$report" ;;
  stray) sed 's/^ <items>$/ <items>\n  <note>m1.1 width<\/note>/' "$STUB_REPORT" > "$report" ;;
  multiplicity) sed 's/<multiplicity>1</<multiplicity>one</' "$STUB_REPORT" > "$report" ;;
esac
exit 0
EOF
chmod +x "$stub/klayout"
stub_case() { # NAME MODE then must_pass/must_fail arguments
  local name=$1 mode=$2; shift 2
  if [ ! -s "$saved" ]; then ko "klayout report: $name: no saved report to garble ($saved)"; return; fi
  PATH=$stub:$PATH REAL_KLAYOUT=$real_klayout STUB_REPORT=$saved STUB_MODE=$mode "$@"
}
stub_case "unchanged" same must_pass "klayout report: the stand-in passing the report unchanged gives its one error" \
  "drc_klayout_errors 1" $K "$fx/m1_narrow.gds" guard
stub_case "none" none must_fail "klayout report: none written" "no such report (KLayout wrote none)" $K "$fx/m1_narrow.gds" guard
stub_case "noitems" noitems must_fail "klayout report: no <items> section" "holds 0 <items> sections, not one" $K "$fx/m1_narrow.gds" guard
stub_case "cut" cut must_fail "klayout report: cut at half (XML does not parse)" "does not parse as XML" $K "$fx/m1_narrow.gds" guard
stub_case "category" category must_fail "klayout report: an item of a category the report does not declare" \
  "element 1 of <items> names category 'nokit.9'" $K "$fx/m1_narrow.gds" guard
stub_case "stray" stray must_fail "klayout report: an element in <items> that is not an item" \
  "element 1 of <items> is <note>, not an <item>" $K "$fx/m1_narrow.gds" guard
stub_case "multiplicity" multiplicity must_fail "klayout report: an item whose multiplicity is not a number" \
  "has multiplicity 'one'" $K "$fx/m1_narrow.gds" guard

echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
