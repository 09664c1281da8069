# Rules every developer on OverLockCheck follows (binding)

Project: a Rust kit that designs and signs off, on SKY130 (sky130A at $PDK_ROOT), a ring-oscillator PLL whose loop
filter is a cascaded charge-pump (CCP) array. Read ../shared/brief.md, ../shared/KIT-NOTES.md (tool facts measured
here). Cite the thesis ../shared/seeds/000_50ceec7e00fdd013.txt by file and line; never retype or summarise it.

- Draw our own circuits: no kit macro or bitcell copied; only models, tech files, rule decks under PDK_ROOT, and
  sky130_fd_sc_hd cells by reference. No ideal element (switch, controlled source, ideal R/C) in a signed-off block;
  benches may drive with sources.
- Write as the field does: SPICE / ngspice .control scripts, Magic Tcl, KLayout, Makefiles; Rust for the kit.
- Never commit GDS, .raw, extraction output (.ext .spef .def .log .sim .nodes). Commit sources, small views, short reports.
- A figure not met goes in the one unmet list CI prints. No #[ignore], no skipped test.
- Every gate has a case just past its limit (each side, each kind: min, max, count, match) that must fail, and one
  just inside that passes.
- Test inputs the kit writes: tests/cases/. Files taken from elsewhere: tests/fixtures/.
- ngspice: one run folder per worker (no two runs share a folder); `set num_threads=1`; one model load per corner
  from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (name the model set in every report); fixed seeds;
  limits by count, never by seconds; always give `tran` a maximum step.
- No absolute paths of a machine in committed files: use $PDK_ROOT and paths relative to the repo.
- Errors name the file, the value and the fix. Comments say why, briefly.
- Do not ask registries (crates.io, PyPI, Debian) for anything the project does not import.

- Share the cores: at most 2 ngspice/magic processes at a time from you.
