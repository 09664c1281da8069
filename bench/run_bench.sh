#!/usr/bin/env bash
# Run one ngspice bench at one run point in its own run folder and collect its RESULT lines.
# usage: bench/run_bench.sh BENCH BLOCK PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE
#   BENCH    bench name; the deck is bench/BENCH/BENCH.spice
#   BLOCK    the block it measures (ccp_array, vco)
#   PVT      the PVT point, named by its values: <process>_<temp>C_<vdd>V (e.g. ff_-40C_1.2V); the process is a
#            section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (tt ss ff sf fs ...)
#   VIEW     pre (schematic netlist) or post (extracted)
#   DUT      netlist of the block in that view (e.g. build/ccp_array_n4.spice)
#   HARNESS  bench harness of that block (e.g. build/ccp_array_n4.harness.spice)
#   DESIGN   the design point's `design_<knob> value` lines (build/design.txt)
#   RUNDIR   run folder, one per run (made fresh; a folder this script did not make is never wiped)
#   OUTFILE  <BLOCK>__<BENCH>__<PVT>__<VIEW>__<design tag>.txt: the run point, the design point, then one
#            `key value` line per RESULT line of the deck, and last the end line `run_end <count of key lines>`
#            (written whole into a temporary file and moved into place: a file without it is cut short)
# One model load per run: the deck includes RUNDIR/setup.spice, which holds the only .lib line. Its supply is
# `run_vdd` (.param and .csparam), its form `run_form` (short; RUN_FORM=long in the environment for the long form).
set -euo pipefail

die() { echo "run_bench.sh: $*" >&2; exit 1; }

[ $# -eq 9 ] || die "want 9 arguments (BENCH BLOCK PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE), got $#: see the usage at the top of bench/run_bench.sh"
bench=$1 block=$2 pvt=$3 view=$4 dut=$5 harness=$6 design=$7 rundir=$8 outfile=$9
form=${RUN_FORM:-short}

libfile="${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -n "${PDK_ROOT:-}" ] && [ -f "$libfile" ] || { echo "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A (want $libfile; set PDK_ROOT to the folder holding sky130A)" >&2; exit 1; }

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
deck="$here/$bench/$bench.spice"
[ -f "$deck" ] || die "no deck $deck for bench '$bench': name a folder under bench/ that holds <name>.spice"
[[ "$pvt" =~ ^([a-z_]+)_(-?[0-9]+(\.[0-9]+)?)C_([0-9]+(\.[0-9]+)?)V$ ]] || die "PVT point '$pvt' is not <process>_<temp>C_<vdd>V (e.g. tt_27C_1.2V, ff_-40C_1.2V)"
corner=${BASH_REMATCH[1]} temp=${BASH_REMATCH[2]} vdd=${BASH_REMATCH[4]}
grep -qi "^\.lib[[:space:]]\+$corner[[:space:]]*$" "$libfile" || die "corner '$corner' is not a section of $libfile: use tt ss ff sf fs ll hh hl lh (or _mm, mc)"
awk -v v="$vdd" 'BEGIN { exit !(v >= 0.8 && v <= 1.95) }' || die "supply $vdd V of $pvt is out of range: the 1.8 V devices take 0.8 to 1.95 V"
[ "$view" = pre ] || [ "$view" = post ] || die "view '$view' is not pre or post"
[[ "$form" = short || "$form" = long ]] || die "RUN_FORM=$form: use short or long"
name=$(basename "$outfile")
prefix="${block}__${bench}__${pvt}__${view}__"
[[ "$name" == "$prefix"*.txt ]] || die "OUTFILE $name does not name its run: want ${prefix}<design tag>.txt"
tag=${name#"$prefix"}; tag=${tag%.txt}
[ -f "$dut" ] || die "no DUT netlist $dut: build it first (e.g. make build/ccp_array_n4.spice)"
[ -f "$harness" ] || die "no harness $harness: build it with the DUT (ccpc writes <build>/<top>.harness.spice)"
[ -f "$design" ] && grep -q '^design_n ' "$design" || die "no design point in '$design': give the build's design.txt (the Makefile writes it)"
command -v ngspice >/dev/null || die "ngspice is not on PATH: install ngspice 45 or add it to PATH"

dut_abs=$(cd "$(dirname "$dut")" && pwd)/$(basename "$dut")
harness_abs=$(cd "$(dirname "$harness")" && pwd)/$(basename "$harness")

# Fresh run folder. Only a folder carrying our marker is wiped, so a mistyped RUNDIR cannot delete anything else.
marker=.run_bench
if [ -e "$rundir" ]; then
  if [ -f "$rundir/$marker" ]; then
    rm -rf -- "$rundir"
  elif [ -d "$rundir" ] && [ -z "$(ls -A "$rundir")" ]; then
    rmdir -- "$rundir"
  else
    die "run folder $rundir exists and was not made by run_bench.sh: remove it or pick another RUNDIR"
  fi
fi
mkdir -p "$rundir"
# progress (the Makefile gives PROGRESS_FILE and PROGRESS_TOTAL): one line as the run starts and one as it ends,
# with how many runs of this make have started or ended, of how many, and the seconds since the first one started
progress() {
  [ -n "${PROGRESS_FILE:-}" ] || return 0
  mkdir -p "$(dirname "$PROGRESS_FILE")"
  local line
  line=$( (flock 9; now=$(date +%s); [ -s "$PROGRESS_FILE" ] || echo "t0 $now" >> "$PROGRESS_FILE"
    echo "$1 $(basename "$rundir")" >> "$PROGRESS_FILE"
    awk -v what="$1" -v now="$now" '$1 == "t0" && !t0 { t0 = $2 } $1 == what { n++ } END { print n, now - t0 }' "$PROGRESS_FILE"
  ) 9>> "$PROGRESS_FILE.lock")
  echo "progress: $1 $(basename "$rundir"): ${line% *} of ${PROGRESS_TOTAL:-?} ${1}ed, ${line#* } s since the first run started"
}
progress start
: > "$rundir/$marker"

models="combined/sky130.lib.spice:$corner"
# a DUT that instances the kit's standard cells (by reference: an X line ending in the cell's name) reads their
# transistor netlists from the kit itself, after the models (an extracted, flat view has none and loads nothing more)
schd="* the DUT instances no sky130_fd_sc_hd cell"
if grep -qE '^[Xx][^*]*[[:space:]]sky130_fd_sc_hd__[a-z0-9_]+[[:space:]]*$' "$dut_abs"; then
  schd_spice="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  [ -f "$schd_spice" ] || die "the DUT $dut instances sky130_fd_sc_hd cells but the kit has no $schd_spice: install the kit's sc_hd library"
  schd=".include \"$schd_spice\""
fi
cat > "$rundir/setup.spice" <<EOF
* written by bench/run_bench.sh: $block $bench at $pvt ($view), model set $models, $form form
.lib "$libfile" $corner
$schd
.temp $temp
.param run_vdd=$vdd
.csparam run_vdd=$vdd
.include "$dut_abs"
.include "$harness_abs"
.control
set bench_models = "$models"
set run_form = "$form"
.endc
EOF
cp "$deck" "$rundir/$bench.spice"

log="$rundir/ngspice.log"
set +e
(cd "$rundir" && ngspice -b "$bench.spice" > ngspice.log 2>&1)
rc=$?
set -e
[ $rc -eq 0 ] || die "ngspice exited $rc on $rundir/$bench.spice: read $log for the first error"
# ngspice -b exits 0 after some fatal netlist errors; catch them by their text
if grep -qiE "^(Error: .*(unknown|could not find|no such|cannot|can't)|.*fatal error)" "$log"; then
  first=$(grep -iE "^(Error: .*(unknown|could not find|no such|cannot|can't)|.*fatal error)" "$log" | head -1)
  die "ngspice reported '$first' on $rundir/$bench.spice: see $log"
fi
# a transient that stalls ("timestep too small", "simulation(s) aborted") is fatal, unless the deck checks each
# transient's end itself (it prints `CHECKS STALLS`): then only a stall it could not run again past (`STALL`) is
if grep -q "^CHECKS STALLS" "$log"; then
  if grep -q "^STALL " "$log"; then die "$(grep -m1 '^STALL ' "$log") on $rundir/$bench.spice: see $log"; fi
elif grep -qiE "timestep too small|simulation\(s\) aborted" "$log"; then
  die "ngspice reported '$(grep -m1 -oiE "timestep too small|simulation\(s\) aborted" "$log")' on $rundir/$bench.spice: see $log"
fi

tmp="$outfile.tmp.$$"
mkdir -p "$(dirname "$outfile")"
grep -E '^RESULT ' "$log" | sed -E 's/^RESULT[[:space:]]+//; s/[[:space:]]+$//' > "$tmp.res" || true
if [ ! -s "$tmp.res" ]; then
  rm -f "$tmp.res"
  die "no RESULT line in $log: the deck $deck stopped early, read the log for its error"
fi
# the run point and the design point head the file (docs/INTERFACES.md)
{ printf 'run_block %s\nrun_bench %s\nrun_pvt %s\nrun_view %s\nrun_design %s\nrun_form %s\n' "$block" "$bench" "$pvt" "$view" "$tag" "$form"
  cat "$design" "$tmp.res"; } > "$tmp"
rm -f "$tmp.res"
# every key once, every value present and a finite number (the model set and the run point are the text values)
bad=$(awk '
  { key = $1; val = $2 }
  key == "run_end" { print "key run_end is the end line the runner writes; a deck may not print it"; exit }
  NF < 2 { print "key " key " has no value"; exit }
  NF > 2 { print "key " key " has more than one value: " $0; exit }
  seen[key]++ { print "key " key " appears twice"; exit }
  key == "models" || key ~ /^run_/ { next }
  tolower(val) ~ /nan|inf/ { print "key " key " is " val; exit }
  val !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { print "key " key " value " val " is not a number"; exit }
' "$tmp")
if [ -n "$bad" ]; then
  rm -f "$tmp"
  why=$(grep -m1 '^ERROR' "$log" || true)
  die "$bad in $log${why:+ ($why)}: fix $deck or the DUT (a failed meas or a hold too short shows as nan)"
fi
# the end line, last: the count of key lines before it (every line is one, checked above); readers refuse a file
# without it or with a count that disagrees (docs/INTERFACES.md)
keys=$(awk 'END { print NR }' "$tmp")
printf 'run_end %d\n' "$keys" >> "$tmp"
mv "$tmp" "$outfile"
echo "run_bench.sh: $block $bench $pvt $view ($models, $form form) -> $outfile ($keys keys)"
progress end
