#!/usr/bin/env bash
# The logic checks' own cases (issue 14, item 5): every check the three testbenches print (tests/logic/run.sh's div8,
# phase and freq) against planted bugs just past its limit, each side and kind, which must fail it, and, where the
# check has a tolerance (1 ps, the ratio 4, the count of samples), a twin just inside it, which must pass.
# usage: tests/logic/cases.sh VERILOG SPICE RUNDIR
#   VERILOG, SPICE  pfd_div8.v and pfd_div8.spice as ccpc writes them (run.sh wants both; these cases run Icarus only)
#   RUNDIR          made afresh; each case gets RUNDIR/<case>/ (its copy under src/, run.sh's run folder under run/)
# Each planted bug is a patch in tests/cases/logic/checks/ (`deliberate test bug` on its first line), applied with
# git apply (no fuzz) to a copy of tests/logic and of the Verilog view; the copy's run.sh then runs the testbenches
# that read a patched file. Each line run.sh prints is matched to one check by the table below; a case passes when
# every check it names FAILS and every other check of the testbenches it runs PASSES, each seen exactly once (a
# testbench cut short, an unknown line or a check seen twice is a miss). Testbenches a patch does not touch are
# not run again: the unpatched run (first) holds them. A patch that no longer applies exactly fails.
# Prints one PASS or FAIL line a case; exits 1 on any miss, 2 on bad input.
set -uo pipefail
[ $# -eq 3 ] || { echo "tests/logic/cases.sh: want VERILOG SPICE RUNDIR, got $# arguments" >&2; exit 2; }
v=$1 sp=$2 run=$3
[ -n "$run" ] || { echo "tests/logic/cases.sh: RUNDIR is empty" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
cases_dir=$(cd "$here/../cases/logic/checks" 2> /dev/null && pwd) \
  || { echo "tests/logic/cases.sh: $here/../cases/logic/checks is missing" >&2; exit 2; }
for f in "$v" "$sp"; do
  [ -f "$f" ] || { echo "tests/logic/cases.sh: $f is missing (make logic writes the views with ccpc)" >&2; exit 2; }
done
command -v git > /dev/null || { echo "tests/logic/cases.sh: git is not on PATH (it applies the patches)" >&2; exit 2; }
v=$(realpath "$v") sp=$(realpath "$sp")
rm -rf "$run"
mkdir -p "$run" || { echo "tests/logic/cases.sh: cannot make the run folder $run" >&2; exit 2; }
# absolute: git takes only absolute ceiling folders
run=$(cd "$run" && pwd)
fail=0
pass() { echo "PASS $*"; }
miss() { echo "FAIL $*"; fail=1; }

# every check the testbenches print: key | testbench | the start of its line (an ERE on the text after PASS/FAIL)
checks=(
  "div8.start|tb_div8|^div8: starts known "
  "div8.ratio128|tb_div8|^div8: CKV at 128 MHz: "
  "div8.duty|tb_div8|^div8: FB high at "
  "div8.ratio64|tb_div8|^div8: CKV at 64 MHz: "
  "phase.start|tb_pfd_phase|^phase: starts known "
  "phase.fb|tb_pfd_phase|^phase: FB rose once and on time "
  "phase.lead|tb_pfd_phase|^sense: REF leading FB by d "
  "phase.lag|tb_pfd_phase|^sense: FB leading REF by d "
  "phase.zero|tb_pfd_phase|^phase: equal edges "
  "phase.ends|tb_pfd_phase|^reset: [0-9]+ of [0-9]+ comparisons end "
  "phase.reset|tb_pfd_phase|^reset: UP and DN high together "
  "phase.compl|tb_pfd_phase|^complements: UPB "
  "freq.start|tb_pfd_freq|^freq: starts known "
  "freq.fast|tb_pfd_freq|^sense: REF 5 % faster "
  "freq.slow|tb_pfd_freq|^sense: REF 5 % slower "
  "freq.reset|tb_pfd_freq|^reset: with a frequency difference, "
  "freq.compl|tb_pfd_freq|^complements: with a frequency difference, "
)
# a testbench's run cut short: its bound in simulated time (tb_pfd_phase.v) and run.sh's count of its verdicts;
# a case that expects it names `<tb key>.cut`
cut_re='^([a-z0-9]+: still running after |tb_[a-z0-9_]+: ended with )'

# the cases: patch name | the checks it must fail (none: a twin just inside, every check must pass) | a text the
# runs must print (shows where the damage landed; optional)
cases=(
  "div7|div8.ratio128 div8.ratio64 phase.fb phase.lead phase.lag phase.zero phase.ends freq.fast|each 7 to 7 CKV rising edges"
  "div9|div8.ratio128 div8.duty div8.ratio64 phase.fb phase.lead phase.lag phase.zero phase.ends freq.slow|each 9 to 9 CKV rising edges"
  "reset_removed|phase.lead phase.lag phase.zero phase.ends phase.reset freq.fast freq.slow freq.reset|"
  "lead_up_late_1001|phase.lead|REF leads FB by  12.340 ns: UP  13.341 ns, DN   1.000 ns"
  "lead_up_late_0999||REF leads FB by  12.340 ns: UP  13.341 ns, DN   1.000 ns"
  "lead_up_early_1001|phase.lead|REF leads FB by  12.340 ns: UP  13.339 ns, DN   1.000 ns"
  "lead_up_early_0999||REF leads FB by  12.340 ns: UP  13.339 ns, DN   1.000 ns"
  "lead_reset_late_1001|phase.lead|REF leads FB by  12.340 ns: UP  13.341 ns, DN   1.001 ns"
  "lead_reset_late_0999||REF leads FB by  12.340 ns: UP  13.341 ns, DN   1.001 ns"
  "lead_reset_early_1001|phase.lead|REF leads FB by  12.340 ns: UP  13.339 ns, DN   0.999 ns"
  "lead_reset_early_0999||REF leads FB by  12.340 ns: UP  13.339 ns, DN   0.999 ns"
  "lag_dn_late_1001|phase.lag|REF leads FB by -12.340 ns: UP   1.000 ns, DN  13.341 ns"
  "lag_dn_late_0999||REF leads FB by -12.340 ns: UP   1.000 ns, DN  13.341 ns"
  "lag_dn_early_1001|phase.lag|REF leads FB by -12.340 ns: UP   1.000 ns, DN  13.339 ns"
  "lag_dn_early_0999||REF leads FB by -12.340 ns: UP   1.000 ns, DN  13.339 ns"
  "lag_reset_late_1001|phase.lag|REF leads FB by -12.340 ns: UP   1.001 ns, DN  13.341 ns"
  "lag_reset_late_0999||REF leads FB by -12.340 ns: UP   1.001 ns, DN  13.341 ns"
  "lag_reset_early_1001|phase.lag|REF leads FB by -12.340 ns: UP   0.999 ns, DN  13.339 ns"
  "lag_reset_early_0999||REF leads FB by -12.340 ns: UP   0.999 ns, DN  13.339 ns"
  "zero_up_late_1001|phase.zero|REF leads FB by   0.000 ns: UP   1.001 ns, DN   1.000 ns"
  "zero_up_late_0999||REF leads FB by   0.000 ns: UP   1.001 ns, DN   1.000 ns"
  "zero_up_early_1001|phase.zero|REF leads FB by   0.000 ns: UP   0.999 ns, DN   1.000 ns"
  "zero_up_early_0999||REF leads FB by   0.000 ns: UP   0.999 ns, DN   1.000 ns"
  "zero_dn_late_1001|phase.zero|REF leads FB by   0.000 ns: UP   1.000 ns, DN   1.001 ns"
  "zero_dn_late_0999||REF leads FB by   0.000 ns: UP   1.000 ns, DN   1.001 ns"
  "zero_dn_early_1001|phase.zero|REF leads FB by   0.000 ns: UP   1.000 ns, DN   0.999 ns"
  "zero_dn_early_0999||REF leads FB by   0.000 ns: UP   1.000 ns, DN   0.999 ns"
  "both_late_1001|phase.reset freq.reset|UP and DN high together for 1.001 ns at most"
  "both_late_0999||UP and DN high together for 1.001 ns at most"
  "compl_upb_one|phase.compl freq.compl|(first miss at "
  "compl_dnb_one|phase.compl freq.compl|(first miss at "
  "samples_10000|phase.compl freq.compl|at 10000 of 10000 samples"
  "samples_10001||at 10001 of 10001 samples"
  "fb_late_1001|phase.fb|at 29 of 30 comparisons"
  "fb_late_0999||"
  "fb_early_1001|phase.fb|at 29 of 30 comparisons"
  "fb_early_0999||"
  "fb_twice|phase.fb|at 29 of 30 comparisons"
  "ends_up_high|phase.ends|29 of 30 comparisons end"
  "ends_dn_high|phase.ends|29 of 30 comparisons end"
  "ends_two_pulses|phase.ends|29 of 30 comparisons end"
  "freq_fast_3999|freq.fast|"
  "freq_fast_4001||"
  "freq_slow_3999|freq.slow|"
  "freq_slow_4001||"
  "lat_late_1001|div8.duty|rising 3.001 to 3.001 ns after"
  "lat_late_0999||rising 3.001 to 3.001 ns after"
  "lat_early_1001|div8.duty|rising 2.999 to 2.999 ns after"
  "lat_early_0999||rising 2.999 to 2.999 ns after"
  "lat_one_late_1001|div8.duty|rising 3.000 to 3.001 ns after"
  "lat_one_late_0999||rising 3.000 to 3.001 ns after"
  "duty_high5|div8.duty|FB high at 4 to 5 of the 8 CKV edges"
  "duty_high3|div8.duty|FB high at 3 to 4 of the 8 CKV edges"
  "start_no_div2_load|div8.start div8.ratio128 div8.duty div8.ratio64 phase.start phase.cut freq.start freq.fast freq.slow freq.reset freq.compl|"
  "start_no_pfd_reset|div8.start phase.start phase.lead phase.lag phase.zero phase.ends phase.reset phase.compl freq.start freq.fast freq.slow freq.reset freq.compl|"
)

# the checks of one testbench run: prints `key PASS|FAIL` a line it matched (and `cut`, `? line` for the rest)
classify() {
  local out=$1 line verdict text entry key re hit
  while IFS= read -r line; do
    verdict=${line%% *} text=${line#* }
    case $verdict in PASS | FAIL) ;; *) continue ;; esac
    if [[ $text =~ $cut_re ]]; then
      echo "cut $text"
      continue
    fi
    hit=
    for entry in "${checks[@]}"; do
      key=${entry%%|*} re=${entry##*|}
      if [[ $text =~ $re ]]; then
        hit=$key
        echo "$key $verdict"
        break
      fi
    done
    [ -n "$hit" ] || echo "? $line"
  done < "$out"
}

# the testbenches a patch's files feed (its paths as git apply lists them)
tbs_of() {
  local f
  for f in "$@"; do
    case $f in
      pfd_div8.v | start.vh) echo div8 phase freq ;;
      pfd_watch.v) echo phase freq ;;
      tb_div8.v) echo div8 ;;
      tb_pfd_phase.v) echo phase ;;
      tb_pfd_freq.v) echo freq ;;
      *) echo "?$f" ;;
    esac
  done | tr ' ' '\n' | sort -u | tr '\n' ' '
}
tb_of_check() { case $1 in div8) echo tb_div8 ;; phase) echo tb_pfd_phase ;; freq) echo tb_pfd_freq ;; esac; }

# a copy of tests/logic and the view (run.sh finds the testbenches beside itself)
copy_src() {
  mkdir -p "$1" && cp "$here"/*.v "$here"/*.vh "$here"/*.sh "$here"/*.awk "$here"/*.ys "$1"/ && cp "$v" "$1/pfd_div8.v"
}

# the unpatched copy: every check PASSES, each matched once, nothing else printed
base=$run/unpatched
copy_src "$base/src"
"$base/src/run.sh" "$base/src/pfd_div8.v" "$sp" "$base/run" div8 phase freq > "$base/run.txt" 2>&1
classify "$base/run.txt" > "$base/checks.txt"
bad=
for entry in "${checks[@]}"; do
  key=${entry%%|*}
  [ "$(grep -c "^$key PASS$" "$base/checks.txt")" = 1 ] || bad+=" $key"
done
extra=$(grep -cvE '^[a-z0-9]+\.[a-z0-9]+ PASS$' "$base/checks.txt")
if [ -z "$bad" ] && [ "$extra" = 0 ] && [ "$(wc -l < "$base/checks.txt")" = ${#checks[@]} ]; then
  pass "logic cases: the unpatched testbenches pass each of the ${#checks[@]} checks, each matched once by the case table"
else
  miss "logic cases: the unpatched testbenches do not pass each check once (not once or not PASS:${bad:- none}; $extra other lines; see $base/run.txt)"
fi

# the fixed list: every one runs, and a patch in the folder that is not listed is an error too
names=()
for c in "${cases[@]}"; do names+=("${c%%|*}"); done
for p in "$cases_dir"/*.patch; do
  [ -e "$p" ] || continue
  n=$(basename "$p" .patch)
  [[ " ${names[*]} " == *" $n "* ]] || miss "logic cases: $p is in no list: add it to the cases of tests/logic/cases.sh"
done

# one case: prints its PASS or FAIL line (the cases run two at a time, each in its own folder)
one_case() {
  local name=$1 must=$2 text=$3 p what d tbs changed f wrong nchk t cut_want ncut entry key tb np nf k tbnames l
  p=$cases_dir/$name.patch
  [ -f "$p" ] || { echo "FAIL logic case $name: the planted bug $p is missing"; return; }
  # what it breaks: the opening up to its first `;` (the header is the text before the first blank line)
  what=$(sed '/^$/q' "$p" | tr '\n' ' ' | sed -n 's/^deliberate test bug: \([^;]*\);.*/\1/p')
  [ -n "$what" ] || { echo "FAIL logic case $name: $p does not open with 'deliberate test bug: <what>; ...'"; return; }
  d=$run/$name
  copy_src "$d/src" || { echo "FAIL logic case $name: cannot copy tests/logic to $d/src"; return; }
  # shellcheck disable=SC2046 # the paths are single words
  tbs=$(tbs_of $(cd "$d/src" && GIT_CEILING_DIRECTORIES="$d" git apply --numstat "$p" | awk '{ print $3 }'))
  if ! (cd "$d/src" && export GIT_CEILING_DIRECTORIES="$d" && git apply --check "$p" && git apply "$p") > "$d/apply.txt" 2>&1; then
    echo "FAIL logic case $name: $name.patch no longer applies exactly to tests/logic and $v (see $d/apply.txt; update tests/cases/logic/checks)"
    return
  fi
  if [ -z "$tbs" ] || [[ $tbs == *'?'* ]]; then
    echo "FAIL logic case $name: $name.patch changes a file no testbench reads (${tbs:-none})"
    return
  fi
  changed=0
  for f in "$d"/src/*; do cmp -s "$f" "$base/src/$(basename "$f")" || changed=1; done
  [ $changed = 1 ] || { echo "FAIL logic case $name: $name.patch left the copy as it was"; return; }
  # shellcheck disable=SC2086 # one word a testbench
  "$d/src/run.sh" "$d/src/pfd_div8.v" "$sp" "$d/run" $tbs > "$d/run.txt" 2>&1
  classify "$d/run.txt" > "$d/checks.txt"
  wrong=() nchk=0
  # every line matched: an unknown one is a miss
  while IFS= read -r l; do wrong+=("unknown line '${l#? }'"); done < <(grep '^? ' "$d/checks.txt")
  for t in $tbs; do
    cut_want=0
    [[ " $must " == *" $t.cut "* ]] && cut_want=1
    ncut=$(grep -c "^cut $t: \|^cut $(tb_of_check "$t"): " "$d/checks.txt")
    if [ $cut_want = 1 ] && [ "$ncut" != 2 ]; then wrong+=("$(tb_of_check "$t") not cut short by its bound"); fi
    if [ $cut_want = 0 ] && [ "$ncut" != 0 ]; then wrong+=("$(tb_of_check "$t") cut short"); fi
    for entry in "${checks[@]}"; do
      key=${entry%%|*} tb=${entry#*|} tb=${tb%%|*}
      [ "$tb" = "$(tb_of_check "$t")" ] || continue
      nchk=$((nchk + 1))
      np=$(grep -c "^$key PASS$" "$d/checks.txt") nf=$(grep -c "^$key FAIL$" "$d/checks.txt")
      if [[ " $must " == *" $key "* ]]; then
        [ "$np$nf" = 01 ] || wrong+=("$key: want one FAIL, got $np PASS and $nf FAIL")
      elif [ $cut_want = 1 ]; then
        # a run cut short prints no verdict after its cut
        [ "$np$nf" = 00 ] || wrong+=("$key: want none after the cut, got $np PASS and $nf FAIL")
      else
        [ "$np$nf" = 10 ] || wrong+=("$key: want one PASS, got $np PASS and $nf FAIL")
      fi
    done
  done
  # a named check the runs do not hold is an error of the table
  for k in $must; do
    case $k in *.cut) continue ;; esac
    # a here-string, not a pipe: under pipefail, grep -q leaving early can kill printf and fail the test
    grep -q "^$k|" <<< "$(printf '%s\n' "${checks[@]}")" || wrong+=("$k is no check of the table")
    [[ " $tbs " == *" ${k%%.*} "* ]] || wrong+=("$k is in a testbench the patch does not feed")
  done
  if [ -n "$text" ] && ! grep -qF -- "$text" "$d/run.txt" "$d"/run/tb_*/sim.txt 2> /dev/null; then
    wrong+=("the runs do not print '$text' (the damage did not land where the patch says)")
  fi
  tbnames=$(for t in $tbs; do tb_of_check "$t"; done | paste -sd, - | sed 's/,/, /g')
  if [ ${#wrong[@]} -eq 0 ]; then
    np=$(grep -c ' PASS$' "$d/checks.txt")
    if [ -n "$must" ]; then
      echo "PASS logic case $name: $what: fails ${must// /, } as it must; $([ "$np" = 0 ] && echo "no check" || echo "the other $np checks") of $tbnames pass"
    else
      echo "PASS logic case $name: $what: passes all $np checks of $tbnames as it must (just inside the limit)"
    fi
  else
    echo "FAIL logic case $name: $what: $(IFS=';'; echo "${wrong[*]}") (see $d/run.txt)"
  fi
}

# two at a time (this machine's share: one run folder a worker); the lines print in the list's order
workers=${LOGIC_JOBS:-2}
[[ $workers =~ ^[12]$ ]] || { echo "tests/logic/cases.sh: LOGIC_JOBS=$workers: use 1 or 2" >&2; exit 2; }
for c in "${cases[@]}"; do
  IFS='|' read -r name must text <<< "$c"
  while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do wait -n; done
  one_case "$name" "$must" "$text" > "$run/$name.verdict" 2>&1 &
done
wait
for c in "${cases[@]}"; do
  name=${c%%|*}
  line=$(cat "$run/$name.verdict" 2> /dev/null)
  [ "$(wc -l < "$run/$name.verdict" 2> /dev/null)" = 1 ] || line="more or less than one line: $line"
  case $line in
    "PASS "*) echo "$line" ;;
    "FAIL "*) echo "$line"; fail=1 ;;
    *) miss "logic case $name: gave no verdict (${line:-nothing}; see $run/$name)" ;;
  esac
done
exit $fail
