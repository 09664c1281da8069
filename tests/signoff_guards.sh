#!/usr/bin/env bash
# The guards of LVS and extraction (issue 13, item 4), and of the area step (issue 15): every input of
# signoff/lvs.sh, signoff/extract.sh, signoff/netgen_errors.awk and signoff/area.sh is removed or garbled in a copy,
# and each must fail: a check that cannot run is never a pass, a zero or a silent skip. Beside each, the unharmed
# input must pass (so a failure means the guard, not a broken test). Also signoff/pex_reduce.awk on nets named
# sky130_* (issue 16, tests/cases/pex/sky130_nets.spice).
# The inputs come from an already signed-off build folder (its GDS, schematic, declaration and netgen report); the
# tools' outputs are garbled where only a tool could write them: netgen and Magic are wrapped (on PATH, in OUT) by
# scripts that run the real tool and then remove or cut what it wrote, or write nothing.
# The gates `make drc` and `make lvs` (issue 24): every block's verdict printed when one fails or cannot run.
# usage: tests/signoff_guards.sh BUILD OUT   (one PASS/FAIL line a check; exits 1 on any miss)
set -u
[ $# -eq 2 ] || { echo "usage: tests/signoff_guards.sh BUILD OUT" >&2; exit 2; }
build=${1%/} out=${2%/}
# the build folder as an absolute path: the checks run tools from folders of their own
build=$(cd "$build" 2>/dev/null && pwd || echo "$build")
cd "$(dirname "$0")/.."
here=$PWD
bad=0
pass() { echo "PASS guard $*"; }
fail() { echo "FAIL guard $*"; bad=1; }
var() { make -s --no-print-directory B="$build" "print-$1"; }
rm -rf "$out"; mkdir -p "$out"
out=$(realpath "$out")
# the build's sign-off is what the copies start from (nothing to do on a build just signed off)
make --no-print-directory JOBS="${JOBS:-2}" B="$build" signoff > "$out/build.log" 2>&1 \
  || { fail "make B=$build signoff failed (see $out/build.log)"; exit 1; }
kitlib=${PDK_ROOT:-/nonexistent}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -f "$kitlib" ] || { fail "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A"; exit 1; }
blocks=$(var SIGNOFF_BLOCKS)
b0=${blocks%% *}
[ -n "$b0" ] || { fail "the Makefile names no block to sign off"; exit 1; }
top=$(var "TOP_$b0")
gds=$build/$top.gds sch=$build/$top.spice decl=$build/$top.ports rep=$build/run/${b0}__lvs/lvs_report.txt
for f in "$gds" "$sch" "$decl" "$rep"; do
  [ -s "$f" ] || { fail "$f is missing: run make B=$build signoff first"; exit 1; }
done
# a block that places kit cells by reference (its schematic instances sky130_fd_sc_hd cells)
ref_blk=
for b in $blocks; do
  t=$(var "TOP_$b")
  grep -q '^X.* sky130_fd_sc_hd__[a-z0-9_]*$' "$build/$t.spice" && { ref_blk=$b; ref_top=$t; break; }
done
realnetgen=$(command -v netgen) realmagic=$(command -v magic)
[ -n "$realnetgen" ] && [ -n "$realmagic" ] || { fail "netgen or magic is not installed"; exit 1; }

# ---- netgen_errors.awk on the build's report and on copies of it ----
ne() { awk -f signoff/netgen_errors.awk "$@"; }
must_fail_ne() { # $1 what, $2 report
  local err; err=$(ne "$2" 2>&1 >/dev/null); local rc=$?
  if [ $rc -ne 0 ] && [ -n "$err" ]; then pass "netgen_errors.awk: $1 is not read ($err)"
  else fail "netgen_errors.awk: $1 was read (exit $rc: $(ne "$2" 2>/dev/null))"; fi
}
R=$out/reports; mkdir -p "$R"
got=$(ne "$rep") && [ "$got" = "1 0 0" ]
if [ $? -eq 0 ]; then pass "netgen_errors.awk: the build's report of $top reads 1 0 0"; else fail "netgen_errors.awk: the build's report of $top reads '$got'"; fi
# a report with property errors: the schematic with one transistor's W x1.015 (as tests/lvs_damage.sh makes it)
lay=$build/run/${b0}__lvs/layout.spice
read -r cell inst _ from < <(awk -v mode=pick -v top="$top" -f tests/lvs_damage.awk "$sch" "$kitlib")
if [ "$from" = own ]; then
  awk -v mode=scale -v cell="$cell" -v inst="$inst" -v scale=1.015 -f tests/lvs_damage.awk "$sch" > "$R/w.spice"
  (cd "$R" && netgen -batch lvs "$(realpath "$lay") $top" "$R/w.spice $top" "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" w.rep > w.log 2>&1)
fi
read -r m p q < <(ne "$R/w.rep" 2>/dev/null)
if [ "${p:-0}" -gt 0 ] 2>/dev/null; then pass "netgen_errors.awk: a W 1.5 % off in $inst of $cell reads $m $p $q (property errors)"
else fail "netgen_errors.awk: the report of a W 1.5 % off ($R/w.rep) reads '${m:-} ${p:-} ${q:-}'"; fi
must_fail_ne "a missing report" "$R/none.rep"
: > "$R/empty.rep"; must_fail_ne "an empty report" "$R/empty.rep"
sed '/^Final result:/,$d' "$rep" > "$R/nofinal.rep"; must_fail_ne "a report cut before its \"Final result:\" section" "$R/nofinal.rep"
sed 's/^Final result: .*/Final result:/' "$rep" > "$R/noverdict.rep"; must_fail_ne "a final result with no verdict" "$R/noverdict.rep"
{ cat "$rep"; echo "Circuits match, but see the log."; } > "$R/finalline.rep"
must_fail_ne "a final result section with a line netgen does not write there" "$R/finalline.rep"
cat "$rep" "$rep" > "$R/twice.rep"; must_fail_ne "a report with two final results" "$R/twice.rep"
# the top cell's pin table: its last table before the final result
last=$(awk '/^Subcircuit pins:/ { t = NR } /^Final result:/ { print t; exit }' "$rep")
row=$((last + 3))
sed "${row}s/|/ /" "$rep" > "$R/onecol.rep"; must_fail_ne "a pin table row of one column" "$R/onecol.rep"
sed "${row}s/^\([^ |]*\)\( *\)|\([^ ]*\)/\1\2|\3X/" "$rep" > "$R/unpaired.rep"
must_fail_ne "a pin table row pairing two names without netgen's mark" "$R/unpaired.rep"
sed "${row}s/^\([^ |]*\)\( *\)|\([^ ]*\)/\1\2|\3 **MISMATCH**/" "$rep" > "$R/reworded.rep"
must_fail_ne "a pin table row with its mark reworded" "$R/reworded.rep"
head -n $((last + 3)) "$rep" > "$R/cut_table.rep"; must_fail_ne "a report cut inside a pin table" "$R/cut_table.rep"
if [ -s "$R/w.rep" ]; then
  sed '0,/^ [^ ]* circuit1: /s/ circuit1: / c1: /' "$R/w.rep" > "$R/propline.rep"
  must_fail_ne "a property list with a line netgen does not write there" "$R/propline.rep"
fi

# ---- signoff/lvs.sh: its inputs, and netgen's report as netgen leaves it ----
L=$out/lvs
mkdir -p "$L/bin"
lvs() { # $1 tag, then GDS SCHEMATIC PORTS; runs lvs.sh into $L/$1
  local tag=$1; shift
  signoff/lvs.sh "$1" "$top" "$2" "$3" "$L/$tag" "$L/$tag.txt" > "$L/$tag.log" 2>&1
}
must_fail_lvs() { # $1 what, $2 tag, then GDS SCHEMATIC PORTS
  local what=$1 tag=$2; shift 2
  if lvs "$tag" "$@"; then fail "lvs.sh: $what passed (see $L/$tag.log)"
  elif [ -e "$L/$tag.txt" ]; then fail "lvs.sh: $what failed but left a result $L/$tag.txt"
  else pass "lvs.sh: $what fails with no result ($(tail -1 "$L/$tag.log"))"; fi
}
if lvs clean "$gds" "$sch" "$decl" && [ "$(tr '\n' ' ' < "$L/clean.txt")" = "lvs_match 1 lvs_property_errors 0 lvs_pin_errors 0 lvs_port_errors 0 lvs_finger_errors 0 " ]; then
  pass "lvs.sh: the build's own inputs of $top pass with all five keys"
else fail "lvs.sh: the build's own inputs of $top do not pass (see $L/clean.log)"; fi
# signoff/fingers.awk (the finger check) on the clean run's layout: the schematic as built pairs every finger; a W it
# cannot read, an m that is no whole count, a missing layout or a top the schematic lacks give no count (exit 2)
F=$L/fingers
mkdir -p "$F"
finger() { awk -v top="$top" -v kitcells="$L/clean/kit_cells.spice" -f signoff/fingers.awk "$1" "$2" "$L/clean/kit_cells.spice" > "$F/$3.out" 2> "$F/$3.err"; }
if finger "$sch" "$L/clean/layout.spice" clean && [[ $(cat "$F/clean.out") =~ ^0\ [0-9]+\ [0-9]+$ ]]; then
  pass "fingers.awk: $top's schematic pairs every layout finger ($(cat "$F/clean.out"): errors, own fingers, kit cell fingers)"
else fail "fingers.awk: $top's own inputs do not pass ($(cat "$F/clean.out" "$F/clean.err" | head -3))"; fi
dev=$(awk '$1 ~ /^[Xx]/ && / [wW]=[0-9.]+ / && /sky130_fd_pr__/ { print FNR; exit }' "$sch")
sed "${dev}s/ \([wW]\)=\([0-9.]*\) / \1=\2x /" "$sch" > "$F/badw.spice"
sed "${dev}s/\$/ m=1.5/" "$sch" > "$F/badm.spice"
for c in "badw:a W it cannot read:$F/badw.spice:$L/clean/layout.spice" "badm:an m of 1.5:$F/badm.spice:$L/clean/layout.spice" \
  "nolay:a missing layout:$sch:$F/none.spice" "notop:a schematic without $top:$L/notop.spice:$L/clean/layout.spice"; do
  IFS=: read -r tag what s_in l_in <<< "$c"
  [ "$tag" = notop ] && grep -v "^\.subckt $top " "$sch" > "$L/notop.spice"
  if finger "$s_in" "$l_in" "$tag"; then fail "fingers.awk: $what gave a count ($(cat "$F/$tag.out"))"
  elif [ -s "$F/$tag.out" ]; then fail "fingers.awk: $what failed but printed a count ($(cat "$F/$tag.out"))"
  else pass "fingers.awk: $what gives no count ($(tail -1 "$F/$tag.err"))"; fi
done
must_fail_lvs "a missing GDS" nogds "$L/none.gds" "$sch" "$decl"
must_fail_lvs "a missing schematic" nosch "$gds" "$L/none.spice" "$decl"
must_fail_lvs "a missing port declaration" nodecl "$gds" "$sch" "$L/none.ports"
sed 's/^\([0-9]*\) \([^ ]*\) input /\1 \2 sideways /' "$decl" > "$L/garbled.ports"
must_fail_lvs "a declaration with a direction it does not know" garbled "$gds" "$sch" "$L/garbled.ports"
awk '!/^#/ && !done { print; print; done = 1; next } { print }' "$decl" > "$L/dup.ports"
must_fail_lvs "a declaration with a line twice" dup "$gds" "$sch" "$L/dup.ports"
grep -v "^\.subckt $top " "$sch" > "$L/notop.spice"
must_fail_lvs "a schematic without its top subcircuit" notop "$gds" "$L/notop.spice" "$decl"
{ cat "$sch"; printf '.subckt guard_nokit A VGND VNB VPB VPWR Y\nX0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__nokit_1\n.ends\n'; } > "$L/nokit.spice"
must_fail_lvs "a schematic using a kit cell the kit does not have" nokitcell "$gds" "$L/nokit.spice" "$decl"
# a cell defined twice: netgen would compare the first definition only
first=$(awk '/^\.subckt /{ c = $2 } /^\.ends/ && c != "" { print c; exit }' "$sch")
{ cat "$sch"; awk -v c="$first" '$1 == ".subckt" && $2 == c { on = 1 } on { print } on && $1 == ".ends" { exit }' "$sch"; } > "$L/twice.spice"
must_fail_lvs "a schematic that defines a cell twice ($first)" twicecell "$gds" "$L/twice.spice" "$decl"
# netgen that writes no report, or a report cut before its final result
printf '#!/usr/bin/env bash\n# a netgen that writes nothing (tests/signoff_guards.sh)\nexit 0\n' > "$L/bin/netgen"
chmod +x "$L/bin/netgen"
PATH=$L/bin:$PATH must_fail_lvs "netgen writing no report" noreport "$gds" "$sch" "$decl"
cat > "$L/bin/netgen" <<SHIM
#!/usr/bin/env bash
# the real netgen, its report then cut before "Final result:" (tests/signoff_guards.sh)
"$realnetgen" "\$@"; rc=\$?
rep=\${@: -1}
sed -i '/^Final result:/,\$d' "\$rep"
exit \$rc
SHIM
PATH=$L/bin:$PATH must_fail_lvs "netgen's report cut before its final result" cutreport "$gds" "$sch" "$decl"
rm -f "$L/bin/netgen"

# ---- signoff/extract.sh: the GDS, Magic's log and netlist, the declaration ----
E=$out/extract
mkdir -p "$E/bin"
ex() { # $1 tag, $2 GDS, $3 TOP, [$4 PORTS]; pex mode (the mode that orders the ports)
  local tag=$1 g=$2 t=$3; shift 3
  signoff/extract.sh "$g" "$t" "$E/$tag" "$E/$tag.spice" pex "$@" > "$E/$tag.log" 2>&1
}
must_fail_ex() { # $1 what, then ex's arguments
  local what=$1; shift
  if ex "$@"; then fail "extract.sh: $what passed (see $E/$1.log)"
  elif [ -e "$E/$1.spice" ]; then fail "extract.sh: $what failed but left $E/$1.spice"
  else pass "extract.sh: $what fails with no netlist ($(tail -1 "$E/$1.log"))"; fi
}
ports_of() { awk -v top="$2" -f signoff/subckt_ports.awk "$1" 2>/dev/null | tr '\n' ' '; }
if ex clean "$gds" "$top" "$decl" && [ "$(ports_of "$E/clean.spice" "$top")" = "$(awk -f signoff/ports.awk "$decl" | tr '\n' ' ')" ]; then
  pass "extract.sh: $top extracts with its ports in the declared order"
else fail "extract.sh: $top does not extract with its ports in the declared order (see $E/clean.log)"; fi
# the declaration, not Magic, sets the order: the same ports declared last to first come out last to first
awk '/^#/ { next } { l[++n] = $0 } END { for (i = n; i >= 1; i--) { split(l[i], f, " "); print n - i + 1, f[2], f[3], f[4] } }' "$decl" > "$E/reversed.ports"
if ex reversed "$gds" "$top" "$E/reversed.ports" && [ "$(ports_of "$E/reversed.spice" "$top")" = "$(awk -f signoff/ports.awk "$E/reversed.ports" | tr '\n' ' ')" ]; then
  pass "extract.sh: the ports declared in reverse come out in reverse"
else fail "extract.sh: the ports declared in reverse do not come out in reverse (see $E/reversed.log)"; fi
must_fail_ex "a missing GDS" nogds "$E/none.gds" "$top"
: > "$E/empty.gds"; must_fail_ex "an empty GDS" empty "$E/empty.gds" "$top"
# the GDS less its last record (ENDLIB, 4 bytes): Magic still extracts every device, and logs the early end
size=$(stat -c %s "$gds")
head -c $((size - 4)) "$gds" > "$E/cut4.gds"
must_fail_ex "a GDS cut short by its last 4 bytes (Magic extracts it whole and logs the read error)" cut4 "$E/cut4.gds" "$top"
head -c $((size - 8)) "$gds" > "$E/cut8.gds"
must_fail_ex "a GDS cut short by 8 bytes" cut8 "$E/cut8.gds" "$top"
head -c $((size / 2)) "$gds" > "$E/half.gds"
must_fail_ex "a GDS cut to half" half "$E/half.gds" "$top"
must_fail_ex "a top cell the GDS does not hold" nocell "$gds" nokit_top
if signoff/extract.sh "$gds" "$top" "$E/badmode" "$E/badmode.spice" rc "$decl" > "$E/badmode.log" 2>&1 || [ -e "$E/badmode.spice" ]; then
  fail "extract.sh: a MODE that is none of lvs, pex, pexc passed or left a netlist (see $E/badmode.log)"
else pass "extract.sh: a MODE that is none of lvs, pex, pexc fails with no netlist ($(tail -1 "$E/badmode.log"))"; fi
# a C-only post view (pexc, the pump block's: Makefile PEX_MODE_pump) holds capacitors, coupling ones among them,
# and no wire resistor; an R+C one (pex) holds wire resistors
for b in $blocks; do
  t=$(var "TOP_$b") m=$(var "PEX_MODE_$b")
  f=$build/pex/$t.rc.spice
  [ -s "$f" ] || { fail "extract.sh: $f is missing: run make B=$build pex first"; continue; }
  read -r nr nc ncc < <(awk -v top="$t" 'tolower($1) == ".subckt" { on = ($2 == top); next } tolower($1) == ".ends" { on = 0 }
    on && /^[Rr]/ { r++ } on && /^[Cc]/ { c++; if ($3 != "VSS" && $3 != "0" && $2 != "VSS" && $2 != "0") cc++ }
    END { print r + 0, c + 0, cc + 0 }' "$f")
  if [ "${m:-pex}" = pexc ]; then
    if [ "$nr" -eq 0 ] && [ "$ncc" -gt 0 ]; then pass "extract.sh: $t's post view (pexc) holds $nc capacitors, $ncc of them coupling, and no wire resistor"
    else fail "extract.sh: $t's post view (pexc) holds $nr wire resistors and $ncc coupling capacitors (see $f)"; fi
  elif [ "$nr" -gt 0 ] && [ "$nc" -gt 0 ]; then pass "extract.sh: $t's post view (pex) holds $nr wire resistors and $nc capacitors"
  else fail "extract.sh: $t's post view (pex) holds $nr wire resistors and $nc capacitors (see $f)"; fi
done
awk '/^#/ { print; next } { print } END { printf "%d NOKIT input signal\n", NR - 1 }' "$decl" > "$E/extra.ports"
must_fail_ex "a declared port the layout has no pin for" extra "$gds" "$top" "$E/extra.ports"
# Magic's netlist without the top subcircuit (the real Magic, then the .subckt line removed)
cat > "$E/bin/magic" <<SHIM
#!/usr/bin/env bash
# the real Magic, then the top's .subckt line taken out of its netlist (tests/signoff_guards.sh)
"$realmagic" "\$@"; rc=\$?
sed -i "/^\.subckt \$TOP /d" "\$OUT"
exit \$rc
SHIM
chmod +x "$E/bin/magic"
PATH=$E/bin:$PATH must_fail_ex "a netlist without the top subcircuit" nosubckt "$gds" "$top"
rm -f "$E/bin/magic"
# a kit cell placed by reference that the kit does not have (the name edited in the GDS, same length)
if [ -n "$ref_blk" ]; then
  rgds=$build/$ref_top.gds
  cellname=$(grep -ao 'sky130_fd_sc_hd__[a-z0-9_]*' "$rgds" | awk 'length($0) > 23 { print; exit }')
  fake=$(printf '%s' "$cellname" | sed 's/__.*/__nokit/'); while [ ${#fake} -lt ${#cellname} ]; do fake=${fake}x; done
  if LC_ALL=C sed "s/$cellname/$fake/g" "$rgds" > "$E/nokitref.gds" && ! cmp -s "$rgds" "$E/nokitref.gds"; then
    if ex refclean "$rgds" "$ref_top"; then pass "extract.sh: $ref_top, whose kit cells Magic reads from the kit, extracts"
    else fail "extract.sh: $ref_top does not extract (see $E/refclean.log)"; fi
    must_fail_ex "a cell placed by reference that the kit does not have ($fake)" nokitref "$E/nokitref.gds" "$ref_top"
  else fail "extract.sh: could not rename $cellname in $rgds"; fi
else
  fail "no block places kit cells by reference: the by-reference guard is untested"
fi

# ---- signoff/area.sh: the block's LEF and GDS, each missing or garbled (issue 15: the area row and its cross-check)
A=$out/area; mkdir -p "$A"
lef=$build/$top.lef
area() { # $1 tag, then GDS LEF TOP; runs area.sh into $A/$1.txt
  local tag=$1; shift
  signoff/area.sh "$@" "$A/$tag.run" "$A/$tag.txt" > "$A/$tag.log" 2>&1
}
must_fail_area() { # $1 what, then area's arguments
  local what=$1; shift
  area "$@"; local rc=$?
  if [ $rc -ne 0 ] && [ ! -e "$A/$1.txt" ]; then pass "area.sh: $what fails ($(head -1 "$A/$1.log"))"
  else fail "area.sh: $what gave exit $rc and $([ -e "$A/$1.txt" ] && echo a result || echo no result) (see $A/$1.log)"; fi
}
if area clean "$gds" "$lef" "$top" && [ "$(grep -cE '^area_(um2|w_um|h_um|gds_w_um|gds_h_um) [0-9.]+$' "$A/clean.txt")" = 5 ]; then
  pass "area.sh: $top reads $(awk '$1 == "area_um2" { print $2 }' "$A/clean.txt") um2, its five keys written"
else fail "area.sh: $top does not read (see $A/clean.log)"; fi
must_fail_area "a LEF missing" nolef "$gds" "$A/none.lef" "$top"
sed "s/^MACRO $top\b/MACRO other_$top/; s/^END $top\b/END other_$top/" "$lef" > "$A/nomacro.lef"
must_fail_area "a LEF without the macro $top" nomacro "$gds" "$A/nomacro.lef" "$top"
awk '{ print } $1 == "SIZE" { print }' "$lef" > "$A/twosize.lef"
must_fail_area "a LEF with two SIZE lines" twosize "$gds" "$A/twosize.lef" "$top"
grep -v '^ *SIZE ' "$lef" > "$A/nosize.lef"
must_fail_area "a LEF with no SIZE line" nosize "$gds" "$A/nosize.lef" "$top"
sed -E 's/^( *SIZE [0-9.]+ BY )[0-9.]+/\1x/' "$lef" > "$A/badsize.lef"
must_fail_area "a LEF whose SIZE is not two numbers" badsize "$gds" "$A/badsize.lef" "$top"
must_fail_area "a GDS missing" nogds "$A/none.gds" "$lef" "$top"
head -c 3000 "$gds" > "$A/cut.gds"
must_fail_area "a GDS cut short" cutgds "$A/cut.gds" "$lef" "$top"
# the LEF names the top cell, the GDS has none of that name; then a GDS whose top cell of that name is empty
sed "s/^MACRO $top\b/MACRO nocell_$top/; s/^END $top\b/END nocell_$top/" "$lef" > "$A/nocell.lef"
must_fail_area "a GDS without the LEF's cell" nocell "$gds" "$A/nocell.lef" "nocell_$top"
printf 'import klayout.db as db\nly = db.Layout()\nly.read(input)\nly.create_cell("empty_%s")\nly.write(output)\n' "$top" > "$A/empty.py"
sed "s/^MACRO $top\b/MACRO empty_$top/; s/^END $top\b/END empty_$top/" "$lef" > "$A/empty.lef"
if klayout -b -r "$A/empty.py" -rd input="$gds" -rd output="$A/empty.gds" > "$A/empty_make.log" 2>&1; then
  must_fail_area "a top cell with no shape" empty "$A/empty.gds" "$A/empty.lef" "empty_$top"
else fail "area.sh: could not write the GDS with an empty cell (see $A/empty_make.log)"; fi

# ---- signoff/pex_reduce.awk: nets named sky130_* (issue 16) ----
P=$out/pex_reduce.spice
awk -v RMIN=100 -f signoff/pex_reduce.awk tests/cases/pex/sky130_nets.spice > "$P"
want_lines=(
  "X0 sky130_in G OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.2 as=0.2 pd=2 ps=2 m=2"
  "X2 OUT a.t1 sky130_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.1 as=0.1 pd=1 ps=1"
  "R3 a.t1 OUT 5000"
  "C0 VSS sky130_in 3f"
)
ok=1
for l in "${want_lines[@]}"; do grep -qxF "$l" "$P" || ok=0; done
[ "$(grep -c '^[XRC]' "$P")" -eq 5 ] || ok=0
grep -v '^\*' "$P" | grep -q 'g\.t\|inv_2_0/A' && ok=0
if [ $ok = 1 ]; then pass "pex_reduce.awk: a device's nodes named sky130_* are merged and renamed like any other (see $P)"
else fail "pex_reduce.awk: nets named sky130_* are not reduced as other nets (see $P)"; fi
# ---- the gates (issue 24, item 4): `make drc` and `make lvs` run every block's check and print every verdict,
# whatever one block gives, and fail if any fails; a check that cannot run is a failure ----
G=$out/gate
rm -rf "$G"; mkdir -p "$G"
# signoff/gate.sh on stub results: blocks a (clean), b (a miss), c (no file), d (a line it does not read), e (a key
# twice), f (a previous run's file: STALE); a block's failure must not hide the blocks after it
stub() { mkdir -p "$G/stub/signoff/$1"; printf '%s\n' "${@:3}" > "$G/stub/signoff/$1/$2"; }
clean_lvs=("lvs_match 1" "lvs_property_errors 0" "lvs_pin_errors 0" "lvs_port_errors 0" "lvs_finger_errors 0")
for b in a b d e f; do stub "$b" drc_magic.txt "drc_magic_errors 0"; stub "$b" drc_klayout.txt "drc_klayout_errors 0"; stub "$b" lvs.txt "${clean_lvs[@]}"; done
stub b drc_magic.txt "drc_magic_errors 16"
stub b lvs.txt "lvs_match 0" "lvs_property_errors 0" "lvs_pin_errors 2" "lvs_port_errors 0" "lvs_finger_errors 0"
# g: netgen clean, one finger apart (the finger check alone); h: the finger key missing
for b in g h; do stub "$b" drc_magic.txt "drc_magic_errors 0"; stub "$b" drc_klayout.txt "drc_klayout_errors 0"; done
stub g lvs.txt "lvs_match 1" "lvs_property_errors 0" "lvs_pin_errors 0" "lvs_port_errors 0" "lvs_finger_errors 1"
stub h lvs.txt "lvs_match 1" "lvs_property_errors 0" "lvs_pin_errors 0" "lvs_port_errors 0"
stub d drc_klayout.txt "drc_klayout_errors zero"
stub d lvs.txt "${clean_lvs[@]}" "lvs_extra 0"
stub e drc_magic.txt "drc_magic_errors 0" "drc_magic_errors 0"
stub e lvs.txt "${clean_lvs[@]}" "lvs_pin_errors 0"
# gate_case KIND BLOCKS WANT-EXIT WANT-LINES...: each WANT line (a prefix) printed once, in that order
gate_case() {
  local kind=$1 blocks=$2 want_rc=$3 what=$4
  shift 4
  local o=$G/$kind.$(echo "$blocks" | tr -d ' ').txt rc
  STALE="$G/stub/signoff/f/drc_magic.txt $G/stub/signoff/f/lvs.txt" signoff/gate.sh "$kind" "$G/stub" $blocks > "$o" 2>&1
  rc=$?
  local got want
  got=$(grep -E "^$kind [a-z]+( [a-z]+)?: (PASS|FAIL)" "$o" | sed 's/\(PASS\|FAIL\).*/\1/' | tr '\n' '|')
  want=$(printf '%s|' "$@")
  if [ "$rc" = "$want_rc" ] && [ "$got" = "$want" ] && tail -1 "$o" | grep -q "^$kind: [0-9]* of [0-9]* checks pass"; then
    pass "gate.sh $kind: $what (exit $rc; see $o)"
  else fail "gate.sh $kind: $what: exit $rc (want $want_rc), verdicts '$got' (want '$want'; see $o)"; fi
}
gate_case drc "a" 0 "a clean block passes" "drc a magic: PASS" "drc a klayout: PASS"
gate_case lvs "a" 0 "a clean block passes" "lvs a: PASS"
gate_case drc "b a" 1 "a Magic miss in the first block fails, and the block after it still has its verdict" \
  "drc b magic: FAIL" "drc b klayout: PASS" "drc a magic: PASS" "drc a klayout: PASS"
gate_case lvs "b a" 1 "an LVS miss in the first block fails, and the block after it still has its verdict" "lvs b: FAIL" "lvs a: PASS"
gate_case drc "a c d e f" 1 "no file, an unread value, a key twice and a stale file each fail; the clean block passes" \
  "drc a magic: PASS" "drc a klayout: PASS" "drc c magic: FAIL" "drc c klayout: FAIL" "drc d magic: PASS" "drc d klayout: FAIL" \
  "drc e magic: FAIL" "drc e klayout: PASS" "drc f magic: FAIL" "drc f klayout: PASS"
gate_case lvs "c d e f a" 1 "no file, an unread line, a key twice and a stale file each fail; the clean block after them passes" \
  "lvs c: FAIL" "lvs d: FAIL" "lvs e: FAIL" "lvs f: FAIL" "lvs a: PASS"
gate_case lvs "g h a" 1 "one finger apart (netgen clean) fails, no lvs_finger_errors fails; the clean block after them passes" \
  "lvs g: FAIL" "lvs h: FAIL" "lvs a: PASS"
o=$G/none.txt
if signoff/gate.sh drc "$G/stub" > "$o" 2>&1; then fail "gate.sh: no block given passed (see $o)"
else pass "gate.sh: no block given fails ($(head -1 "$o"))"; fi
# the Makefile's gates on a copy of the build (its time stamps kept: only the damaged block's checks rerun) whose
# first block's GDS is cut short: that block's checks cannot run, so both gates fail; every block's verdict is still
# printed, the others' PASS
copy_build() {
  local e
  mkdir -p "$1"
  for e in "$build"/* "$build"/.[!.]*; do
    [ -e "$e" ] || continue
    case ${e##*/} in run | measure | measure-long | measure-array-long | pex | faults | loop) continue ;; esac
    cp -a "$e" "$1/"
  done
}
C=$G/build
copy_build "$C"
head -c 2000 "$gds" > "$C/$top.gds"
for kind in drc lvs; do
  o=$G/make_$kind.txt
  make --no-print-directory JOBS="${JOBS:-2}" B="$C" "$kind" > "$o" 2>&1
  rc=$?
  miss=""
  for b in $blocks; do
    if [ "$kind" = drc ]; then labels="drc $b magic|drc $b klayout"; else labels="lvs $b"; fi
    IFS='|' read -r -a ls <<< "$labels"
    for l in "${ls[@]}"; do
      if [ "$b" = "$b0" ]; then v=FAIL; else v=PASS; fi
      [ "$(grep -c "^$l: $v" "$o")" -eq 1 ] || miss+=" '$l: $v';"
    done
  done
  if [ $rc -ne 0 ] && [ -z "$miss" ]; then
    pass "make $kind: $b0's GDS cut short fails the gate, and every block's verdict is printed ($(grep -m1 "^$kind: [0-9]* of " "$o"); see $o)"
  else fail "make $kind on $b0's GDS cut short: exit $rc, missing verdicts:${miss:- none} (see $o)"; fi
done
# a previous run's result is no verdict: the first block's declaration emptied, signoff/lvs.sh stops before it
# removes its old lvs.txt (which passed), so make leaves that file behind, out of date; the gate must fail it
C=$G/stale
copy_build "$C"
: > "$C/$top.ports"
o=$G/make_lvs_stale.txt
make --no-print-directory JOBS="${JOBS:-2}" B="$C" lvs > "$o" 2>&1
rc=$?
if [ $rc -ne 0 ] && [ -s "$C/signoff/$b0/lvs.txt" ] && grep -q "^lvs $b0: FAIL: .* is a previous run's" "$o"; then
  pass "make lvs: a previous run's lvs.txt left behind by a check that could not run is a FAIL, not its old PASS (see $o)"
else fail "make lvs: a check that could not run left its previous lvs.txt and the gate read it (exit $rc; see $o)"; fi
# ---- signoff/rules_only_one.sh (issue 24, item 3): the rules one DRC deck checks and the other does not, by name,
# against the KLayout report of the build's first block; README quotes its output ----
o=$G/rules.txt
klrep=$build/run/${b0}__drc_klayout/drc_klayout.lyrdb
if signoff/rules_only_one.sh "$klrep" > "$o" 2> "$o.err" && grep -qx "magic_only licon.9" "$o" && grep -qx "magic_only licon.11" "$o" \
  && grep -qx "magic_only licon.14" "$o" && ! grep -q "^klayout_only licon.1$" "$o" && grep -q "^rules: magic [0-9]*, klayout [0-9]*, both " "$o"; then
  pass "rules_only_one.sh: licon.9, licon.11 and licon.14 are Magic's alone ($(tail -1 "$o"); see $o)"
else fail "rules_only_one.sh on $klrep: licon.9, .11, .14 not listed as Magic's alone (see $o, $o.err)"; fi
# its inputs removed or garbled: no report, a report without categories, one with a category it cannot read
: > "$G/empty.lyrdb"
sed 's|<description>licon.1 *:|<description>licon one:|' "$klrep" > "$G/garbled.lyrdb"
for r in "$G/none.lyrdb" "$G/empty.lyrdb" "$G/garbled.lyrdb"; do
  if signoff/rules_only_one.sh "$r" > /dev/null 2> "$G/rules.err"; then fail "rules_only_one.sh: $r was read"
  else pass "rules_only_one.sh: $r is not read ($(head -1 "$G/rules.err"))"; fi
done
if env PDK_ROOT=/nonexistent signoff/rules_only_one.sh "$klrep" > /dev/null 2> "$G/rules.err" || ! grep -q "^nokit:" "$G/rules.err"; then
  fail "rules_only_one.sh: a PDK_ROOT without sky130A was not refused with nokit: (see $G/rules.err)"
else pass "rules_only_one.sh: a PDK_ROOT without sky130A is refused ($(head -1 "$G/rules.err"))"; fi
exit $bad
