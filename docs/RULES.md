# Rules every developer on OverLockCheck follows (binding)

Project: a Rust kit that designs and signs off, on SKY130 (sky130A at $PDK_ROOT), a ring-oscillator PLL whose loop
filter is a cascaded charge-pump (CCP) array, then a multiphase DLL from the same array. Read ../shared/brief.md,
../shared/seeds/INDEX.md (the thesis and two papers) and ../shared/KIT-NOTES.md (tool facts measured here).

## The field
- Cite the reference documents by title and section (e.g. "Allan thesis, section 4.2"; "Toifl 2005, section III";
  "Razavi 2018, The delay-locked loop"), never by file name or line number; retype none of them.
- Draw our own circuits: no kit macro or bitcell copied; only processes under PDK_ROOT are used, sky130_fd_sc_hd
  cells by reference. No ideal element stays in a signed-off block; benches may drive it with sources.
- Write as the field does: SPICE or xschem, ngspice control scripts, Magic Tcl or KLayout Python, Makefiles; Rust
  for the kit.
- Commit sources, small views (LEF, symbol, Verilog-A, Liberty), datasheets, short reports; never GDS, waveforms or
  extraction output. What the kit writes as test input goes in tests/cases/, what comes from elsewhere in
  tests/fixtures/; commit every fixture.
- A limit never changes, and none is eased (spec/first_limits.toml holds each row to its first value). Waive no
  rule. Build no server.
- Name no process or kit that is not on this machine, in tests either: a test of a wrong kit uses `nokit`.
- Project files speak in the project's terms; none says that a person did what was done here.

## The gates
- One unmet list, printed by CI from spec/spec.toml, holds every figure not yet met and every row, bench, cell,
  view, fault, proof and release item of the brief not built yet. No release while it holds an item.
- Nothing is skipped (no `#[ignore]`). A failing case stays in, as a listed miss (an `open` row) that does not fail
  CI; it is never swapped for one that passes.
- Every gate has cases just past its limit, each side and kind, that must fail; over several corners, ports, clocks
  or layers, one case where a single item fails while the rest pass, for each side and each term.
- Each gate has a test that removes or garbles its input and must fail: a check that cannot run fails.
- Each worst, least or greatest value has a test on unequal inputs in both orders.
- Each reported figure is compared with an independent simulation tight enough to catch a factor of 2, a swapped
  edge or sense, and min for max.
- A planted bug is a patch that a test applies to a copy of the project (tests/cases/faults, tests/cases/mutants),
  never a switch in the product; its first lines say it is a deliberate test bug.
- LVS alone fails two damages of each block: one device's W or L just past the setup's tolerance, and two ports
  swapped in the subcircuit line (tests/lvs_damage.sh).
- A random draw beyond the fixed seeds is a score, not a gate.
- Reports, comments and docs say what was run and what was not; a figure in the docs names the run that made it
  (block, bench, PVT point, view, design point).

## Simulation and CI
- One run folder a worker; `set num_threads=1`; parallelise across runs. Fixed seeds. Limits by count (steps,
  cycles, runs), never by seconds. One model load per corner from combined/sky130.lib.spice; name the model set in
  every report. Always give `tran` a maximum step.
- `.ci/run` installs all it uses, passes with an empty HOME, calls README's test command, prints the unmet list and
  each step's time, ends with `N passed, N failed`, and ends within 60 minutes on 2 cores.
- No absolute paths of a machine in committed files: use $PDK_ROOT and paths relative to the repo.
- Errors name the file, the value and the fix. Comments say why, briefly. `cargo fmt` and `clippy` are clean.
- Ask a registry only for packages the project imports.
