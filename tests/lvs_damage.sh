#!/usr/bin/env bash
# LVS holds each block's interface and its device sizes (issue 13): for every block the Makefile signs off, copies of
# an already signed-off build folder get one damage each in the block's schematic (<top>.spice), and LVS alone must
# catch it, DRC unchanged:
#  - W x1.015 of one transistor that netgen cannot merge with another (tests/lvs_damage.awk picks it from the netlist:
#    netgen adds parallel widths and series lengths before it compares, with a 1 % tolerance): `make lvs` fails,
#    `make drc` passes. For a block of kit cells (the digital block) the device is in a kit cell the block uses: the
#    copy carries its own definition of that cell, which signoff/lvs.sh then compares instead of the kit's;
#  - the same device at W x1.005, inside the tolerance: `make lvs` passes (the damage above sits just past it);
#  - one finger of the block's widest multi-finger device (its device line of largest W x m with m >= 2, in the
#    block's own cells; tests/lvs_damage.awk) split off from the others at W x1.015: netgen, which adds the fingers'
#    widths before its 1 %, still matches with no property error, and the finger check alone (lvs_finger_errors,
#    signoff/fingers.awk) fails `make lvs`; `make drc` passes. At W x1.005 both pass. A block whose own cells hold no
#    device line of m >= 2 has no finger to split, and the script says so;
#  - two ports of the same direction and use (the first such pair the block's declaration <top>.ports gives) swapped
#    in the .subckt line: netgen pairs pins by name and matches, the declaration does not: `make lvs` fails,
#    `make drc` passes.
# Each copy keeps the build's time stamps, so make redoes only the damaged block's LVS; a copy whose damage a rebuild
# undid fails. Nothing here names a block: the blocks and their tops come from the Makefile.
# usage: tests/lvs_damage.sh BUILD OUT [BLOCK ...]   (BUILD: the default build folder, signed off (make brings it up
# to date first); BLOCK: only these of the Makefile's blocks, every make step limited to them (SIGNOFF_BLOCKS);
# prints one PASS/FAIL line a check and exits 1 on any miss)
set -u
[ $# -ge 2 ] || { echo "usage: tests/lvs_damage.sh BUILD OUT [BLOCK ...]" >&2; exit 2; }
build=${1%/} out=${2%/}
shift 2
only="$*"
cd "$(dirname "$0")/.."
jobs=${JOBS:-2}
kitlib=${PDK_ROOT:-/nonexistent}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
bad=0
pass() { echo "PASS lvs_damage $*"; }
fail() { echo "FAIL lvs_damage $*"; bad=1; }
mk() { make --no-print-directory JOBS="$jobs" ${only:+"SIGNOFF_BLOCKS=$only"} "$@"; }
var() { make -s --no-print-directory B="$build" "print-$1"; }
[ -f "$kitlib" ] || { fail "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A ($kitlib missing)"; exit 1; }
blocks=$(var SIGNOFF_BLOCKS)
[ -n "$blocks" ] || { fail "the Makefile names no block to sign off (print-SIGNOFF_BLOCKS)"; exit 1; }
for b in $only; do
  [[ " $blocks " == *" $b "* ]] || { fail "block $b is not one the Makefile signs off ($blocks)"; exit 1; }
done
[ -n "$only" ] && blocks=$only
# the build must be signed off and current, or the copies would rebuild (and undo) what they damage: make brings
# it up to date (nothing to do on a build just signed off), then must have nothing left to do
rm -rf "$out"; mkdir -p "$out"
mk B="$build" signoff > "$out/build.log" 2>&1 || { fail "make B=$build signoff failed (see $out/build.log)"; exit 1; }
want=()
for b in $blocks; do
  top=$(var "TOP_$b")
  want+=("$build/$top.spice" "$build/$top.ports" "$build/signoff/$b/lvs.txt" "$build/signoff/$b/drc_magic.txt" "$build/signoff/$b/drc_klayout.txt")
done
if ! mk -q B="$build" "${want[@]}" > /dev/null 2>&1; then
  fail "$build is not signed off or not current: run make B=$build signoff first"
  exit 1
fi
mk -s B="$build" lvs drc > /dev/null 2>&1 || { fail "$build does not pass make lvs and make drc before any damage"; exit 1; }
# a copy of the build folder with its time stamps; what sign-off does not read (bench runs, measurements, the post
# view) stays behind; cp -a keeps the time stamps to the nanosecond (make compares them so finely)
copy() {
  local e
  mkdir -p "$1"
  for e in "$build"/* "$build"/.[!.]*; do
    [ -e "$e" ] || continue
    case ${e##*/} in run | measure | measure-long | pex) continue ;; esac
    cp -a "$e" "$1/"
  done
}
# the copy's LVS result for the block, one line
result() { tr '\n' ' ' < "$1/signoff/$2/lvs.txt" 2>/dev/null | sed 's/ $//'; }
# run make lvs and make drc in copy $1 for block $2; $3 = want lvs to fail (1) or pass (0); $4 = what was done
judge() {
  local c=$1 b=$2 lvs_fails=$3 what=$4 log=$1.log o
  mk B="$c" lvs > "$log" 2>&1; local rc=$?
  local sch=$c/$(var "TOP_$b").spice
  if ! cmp -s "$sch" "$c.damaged.spice"; then
    fail "$b: $what: the damaged schematic was rewritten by make (the build is not current; see $log)"
    return
  fi
  if [ "$lvs_fails" = 1 ]; then
    # the block's own verdict fails (signoff/gate.sh, naming the copy's file), and every other block's is still
    # printed, and passes: a failing block hides no other's verdict
    local others=""
    for o in $blocks; do [ "$o" = "$b" ] || grep -q "^lvs $o: PASS" "$log" || others+=" $o"; done
    if [ $rc -ne 0 ] && [ -f "$c/signoff/$b/lvs.txt" ] && grep -q "^lvs $b: FAIL: .*($c/signoff/$b/lvs.txt)$" "$log" && [ -z "$others" ]; then
      pass "$b: $what fails make lvs ($(result "$c" "$b")), the other blocks' verdicts printed"
    else
      fail "$b: $what: make lvs did not fail on the block's LVS result, or hid a block's verdict (exit $rc, $(result "$c" "$b"), no PASS printed for:${others:- none}; see $log)"
    fi
  else
    if [ $rc -eq 0 ]; then pass "$b: $what passes make lvs ($(result "$c" "$b"))"
    else fail "$b: $what: make lvs failed (exit $rc, $(result "$c" "$b"); see $log)"; fi
  fi
  # the damage is in the schematic only: DRC stays as it was, and so does every other block's LVS
  if mk B="$c" drc >> "$log" 2>&1; then pass "$b: $what passes make drc"
  else fail "$b: $what: make drc failed (see $log)"; fi
  local o
  for o in $blocks; do
    [ "$o" = "$b" ] && continue
    cmp -s "$build/signoff/$o/lvs.txt" "$c/signoff/$o/lvs.txt" || fail "$b: $what: the LVS result of $o changed"
  done
}
for b in $blocks; do
  top=$(var "TOP_$b")
  sch=$build/$top.spice
  # the device: its cell, instance, W as written, and whether the cell is the schematic's own or the kit's
  if ! pick=$(awk -v mode=pick -v top="$top" -f tests/lvs_damage.awk "$sch" "$kitlib"); then
    fail "$b: no transistor of $top to damage (tests/lvs_damage.awk)"; continue
  fi
  read -r cell inst w0 from <<< "$pick"
  for kind in w_past w_inside; do
    case $kind in w_past) scale=1.015 lvs_fails=1 ;; w_inside) scale=1.005 lvs_fails=0 ;; esac
    c=$out/${b}__$kind
    copy "$c"
    if [ "$from" = own ]; then
      awk -v mode=scale -v cell="$cell" -v inst="$inst" -v scale="$scale" -f tests/lvs_damage.awk "$sch" > "$c.damaged.spice"
    else
      # the kit's cell, copied into the schematic with the one W changed (the schematic's definition is compared)
      { cat "$sch"; echo; echo "* $cell: the kit's cell with $inst's W x$scale (tests/lvs_damage.sh)"
        awk -v mode=cell -v cell="$cell" -f tests/lvs_damage.awk "$kitlib" \
          | awk -v mode=scale -v cell="$cell" -v inst="$inst" -v scale="$scale" -f tests/lvs_damage.awk; } > "$c.damaged.spice"
    fi
    if [ $? -ne 0 ] || cmp -s "$sch" "$c.damaged.spice"; then fail "$b: could not damage $inst in $cell"; continue; fi
    w1=$(awk -v cell="$cell" -v inst="$inst" 'tolower($1) == ".subckt" { on = ($2 == cell) } on && $1 == inst {
      for (i = 2; i <= NF; i++) if (tolower($i) ~ /^w=/) w = substr($i, 3) } END { print w }' "$c.damaged.spice")
    cp "$c.damaged.spice" "$c/$top.spice"
    judge "$c" "$b" "$lvs_fails" "W of $inst in $cell ($from) x$scale ($w0 -> $w1)"
  done
  # one finger of the widest multi-finger device (tests/lvs_damage.awk mode=fpick) apart from the others: netgen adds
  # the fingers' widths before its 1 % and still matches; signoff/fingers.awk holds each finger (lvs_finger_errors)
  if ! fpick=$(awk -v mode=fpick -f tests/lvs_damage.awk "$sch" 2> /dev/null); then
    # every device line of the block's own cells is one finger (m = 1): netgen's own comparison is a finger's
    pass "$b: $top has no device line of m >= 2 in its own cells (tests/lvs_damage.awk mode=fpick): no finger to split"
  else
    read -r cell inst w0 m0 <<< "$fpick"
    for kind in finger_past finger_inside; do
      case $kind in finger_past) scale=1.015 lvs_fails=1 ;; finger_inside) scale=1.005 lvs_fails=0 ;; esac
      c=$out/${b}__$kind
      copy "$c"
      if ! awk -v mode=split -v cell="$cell" -v inst="$inst" -v scale="$scale" -f tests/lvs_damage.awk "$sch" > "$c.damaged.spice" \
        || cmp -s "$sch" "$c.damaged.spice"; then
        fail "$b: could not split a finger off $inst in $cell"; continue
      fi
      cp "$c.damaged.spice" "$c/$top.spice"
      judge "$c" "$b" "$lvs_fails" "one of the $m0 fingers of $inst in $cell at W x$scale ($w0 -> $(awk -v w="$w0" -v s="$scale" 'BEGIN { printf "%.6g", w * s }'))"
      # past the tolerance, the miss is the finger check's alone: netgen matches, its properties within 1 %
      if [ "$lvs_fails" = 1 ]; then
        r=$(result "$c" "$b")
        if [[ " $r " == *" lvs_match 1 lvs_property_errors 0 lvs_pin_errors 0 lvs_port_errors 0 lvs_finger_errors "[1-9]* ]]; then
          pass "$b: $kind: netgen matches and sees no property error, lvs_finger_errors alone fails ($r)"
        else
          fail "$b: $kind: want netgen clean and lvs_finger_errors >= 1, got ($r)"
        fi
      fi
    done
  fi
  # two ports of the same direction and use, as the declaration gives them
  read -r pa pb < <(awk '!/^#/ && $4 != "power" && $4 != "ground" { k = $3 " " $4; if (k in first) { print first[k], $2; exit } first[k] = $2 }' "$build/$top.ports")
  if [ -z "${pb:-}" ]; then
    read -r pa pb < <(awk '!/^#/ { n[++i] = $2 } END { print n[1], n[2] }' "$build/$top.ports")
  fi
  c=$out/${b}__port_swap
  copy "$c"
  if ! awk -v mode=swap -v top="$top" -v a="$pa" -v b="$pb" -f tests/lvs_damage.awk "$sch" > "$c.damaged.spice"; then
    fail "$b: could not swap $pa and $pb in the .subckt line of $top"; continue
  fi
  cp "$c.damaged.spice" "$c/$top.spice"
  judge "$c" "$b" 1 "ports $pa and $pb swapped in .subckt $top"
done
exit $bad
