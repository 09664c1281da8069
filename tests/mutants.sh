#!/usr/bin/env bash
# Planted changes in the loop model (issue 5, item 8): each is made in a scratch copy of crates/loopmodel and the
# tests named beside it must fail. Prints one PASS/FAIL line a change; exits 1 if any change slips through.
# usage: tests/mutants.sh OUTDIR
set -u
out=${1:?usage: tests/mutants.sh OUTDIR}
cd "$(dirname "$0")/.."
mkdir -p "$out"
out=$(cd "$out" && pwd)
# one target folder for every change, so the dependencies build once
export CARGO_TARGET_DIR=$out/target

# name | file under crates/loopmodel | text that must appear exactly once | its replacement | test targets
changes=(
  "Icp doubled in the linear model|src/linear.rs|* (self.icp * self.kv_node) / (s * self.m)|* (2.0 * self.icp * self.kv_node) / (s * self.m)|--lib --test cli"
  "Kv doubled in the time-domain VCO|src/timesim.rs|Vco::Linear { f0, kv_node } => f0 + kv_node *|Vco::Linear { f0, kv_node } => f0 + 2.0 * kv_node *|--test crosscheck"
  "node capacitance halved in the time domain|src/timesim.rs|let (c1, c2) = (net.c1, net.c2);|let (c1, c2) = (0.5 * net.c1, 0.5 * net.c2);|--test crosscheck"
  "UP and DN swapped where the simulator's array receives them|src/timesim.rs|Sense::Normal => (up, dn),|Sense::Normal => (dn, up),|--test sense"
  "min taken for max: worst phase margin|src/design.rs|self.pm_min_deg = self.pm_min_deg.min(pm);|self.pm_min_deg = self.pm_min_deg.max(pm);|--test design"
  "max taken for min: worst bandwidth|src/design.rs|self.bw_max_hz = self.bw_max_hz.max(bw);|self.bw_max_hz = self.bw_max_hz.min(bw);|--test design"
)

bad=0
i=0
for c in "${changes[@]}"; do
  IFS='|' read -r name file from to targets <<< "$c"
  i=$((i + 1))
  ws=$out/ws$i
  rm -rf "$ws"; mkdir -p "$ws/crates" "$ws/docs" "$ws/tests/cases"
  cp -r crates/loopmodel "$ws/crates/"
  cp -r docs/loop "$ws/docs/"
  cp -r tests/cases/loop "$ws/tests/cases/"
  cp Cargo.lock "$ws/"
  printf '[workspace]\nresolver = "2"\nmembers = ["crates/loopmodel"]\n' > "$ws/Cargo.toml"
  # make the change; it must apply exactly once, or the change no longer tests what it names
  if ! python3 - "$ws/crates/loopmodel/$file" "$from" "$to" <<'PY'
import sys
path, a, b = sys.argv[1], sys.argv[2].replace("\\n", "\n"), sys.argv[3].replace("\\n", "\n")
s = open(path).read()
if s.count(a) != 1:
    sys.exit(1)
open(path, "w").write(s.replace(a, b))
PY
  then
    echo "FAIL planted change '$name' no longer applies to crates/loopmodel/$file (update tests/mutants.sh)"; bad=1; continue
  fi
  log=$out/mutant$i.log
  # shellcheck disable=SC2086
  if (cd "$ws" && cargo test --release --offline -q -p loopmodel $targets) > "$log" 2>&1; then
    echo "FAIL planted change '$name' slipped through: $targets passed (see $log)"; bad=1
  elif grep -q "^error\(\[E[0-9]*\]\)\?:" "$log" && ! grep -q "test result" "$log"; then
    echo "FAIL planted change '$name' did not compile (see $log)"; bad=1
  else
    caught=$(grep -E "^    [a-z_:]+$" "$log" | sed 's/^ *//' | sort -u | tr '\n' ' ')
    echo "PASS planted change '$name' caught by: ${caught:-a failing test} "
  fi
done
exit $bad
