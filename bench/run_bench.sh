#!/usr/bin/env bash
# Run one ngspice bench for one corner in its own run folder and collect its RESULT lines.
# usage: bench/run_bench.sh BENCH CORNER TEMP DUT HARNESS RUNDIR OUTFILE
#   BENCH    bench name; the deck is bench/BENCH/BENCH.spice
#   CORNER   section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (tt ss ff sf fs ...)
#   TEMP     temperature in C
#   DUT      netlist of the array (e.g. build/ccp_array_n4.spice)
#   HARNESS  bench harness of that netlist (e.g. build/ccp_array_n4.harness.spice)
#   RUNDIR   run folder, one per run (made fresh; a folder this script did not make is never wiped)
#   OUTFILE  `key value` lines, one per RESULT line of the deck
# One model load per run: the deck includes RUNDIR/setup.spice, which holds the only .lib line.
set -euo pipefail

die() { echo "run_bench.sh: $*" >&2; exit 1; }

[ $# -eq 7 ] || die "want 7 arguments (BENCH CORNER TEMP DUT HARNESS RUNDIR OUTFILE), got $#: see the usage at the top of bench/run_bench.sh"
bench=$1 corner=$2 temp=$3 dut=$4 harness=$5 rundir=$6 outfile=$7

libfile="${PDK_ROOT:-}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -n "${PDK_ROOT:-}" ] && [ -f "$libfile" ] || { echo "nokit: PDK_ROOT=${PDK_ROOT:-} holds no sky130A (want $libfile; set PDK_ROOT to the folder holding sky130A)" >&2; exit 1; }

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
deck="$here/$bench/$bench.spice"
[ -f "$deck" ] || die "no deck $deck for bench '$bench': name a folder under bench/ that holds <name>.spice"
[[ "$corner" =~ ^[a-z_]+$ ]] || die "corner '$corner' is not a section name of $libfile (tt ss ff sf fs ll hh hl lh, _mm, mc)"
grep -qi "^\.lib[[:space:]]\+$corner[[:space:]]*$" "$libfile" || die "corner '$corner' is not a section of $libfile: use tt ss ff sf fs ll hh hl lh (or _mm, mc)"
[[ "$temp" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || die "temperature '$temp' is not a number in C (e.g. 27, -40, 85)"
[ -f "$dut" ] || die "no DUT netlist $dut: build it first (e.g. make build/ccp_array_n4.spice)"
[ -f "$harness" ] || die "no harness $harness: build it with the DUT (ccpc writes <build>/ccp_array_n<N>.harness.spice)"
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
: > "$rundir/$marker"

models="combined/sky130.lib.spice:$corner"
cat > "$rundir/setup.spice" <<EOF
* written by bench/run_bench.sh: model set $models, $temp C
.lib "$libfile" $corner
.temp $temp
.include "$dut_abs"
.include "$harness_abs"
.control
set bench_models = "$models"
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
if grep -qiE "^(Error: .*(unknown|could not find|no such|cannot|can't)|.*fatal error|.*simulation\(s\) aborted|.*timestep too small)" "$log"; then
  first=$(grep -iE "^(Error: .*(unknown|could not find|no such|cannot|can't)|.*fatal error|.*simulation\(s\) aborted|.*timestep too small)" "$log" | head -1)
  die "ngspice reported '$first' on $rundir/$bench.spice: see $log"
fi

tmp="$outfile.tmp.$$"
mkdir -p "$(dirname "$outfile")"
grep -E '^RESULT ' "$log" | sed -E 's/^RESULT[[:space:]]+//; s/[[:space:]]+$//' > "$tmp" || true
if [ ! -s "$tmp" ]; then
  rm -f "$tmp"
  die "no RESULT line in $log: the deck $deck stopped early, read the log for its error"
fi
# every key once, every value present and a finite number (the model set and the fault file are the text values)
bad=$(awk '
  { key = $1; val = $2 }
  NF < 2 { print "key " key " has no value"; exit }
  NF > 2 { print "key " key " has more than one value: " $0; exit }
  seen[key]++ { print "key " key " appears twice"; exit }
  key == "models" || key == "design_fault" { next }
  tolower(val) ~ /nan|inf/ { print "key " key " is " val; exit }
  val !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { print "key " key " value " val " is not a number"; exit }
' "$tmp")
if [ -n "$bad" ]; then
  rm -f "$tmp"
  why=$(grep -m1 '^ERROR' "$log" || true)
  die "$bad in $log${why:+ ($why)}: fix $deck or the DUT (a failed meas or a hold too short shows as nan)"
fi
mv "$tmp" "$outfile"
echo "run_bench.sh: $bench $models $temp C -> $outfile ($(wc -l < "$outfile") keys)"
