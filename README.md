# OverLockCheck

A Rust kit that designs and signs off, on SKY130 (sky130A), a low-area ring-oscillator PLL (x8: 8-16 MHz in,
64-128 MHz out, 1.2 V) whose loop filter is a cascaded charge-pump (CCP) array: a chain of small tri-state pump
cells, each driving its own `sky130_fd_pr__cap_mim_m3_1` node, together a thermometer-coded control vector for
the VCO (thesis `../shared/seeds/000_50ceec7e00fdd013.txt`, sections 3.3 and 4.2, lines 1944-2060 and 2523-2556).

Today the kit holds its spine: the CCP array, from the Rust compiler through layout, DRC, LVS, extraction and
post-layout simulation, each step failing the build on a miss. The PLL around it (loop model, VCO, PFD,
divider) comes next; its six binding rows stand in the unmet list until then.

## Two commands

On a machine with ngspice 45, Magic 8.3, netgen, KLayout 0.30, a Rust toolchain and the sky130A kit at
`$PDK_ROOT` (`.ci/run` installs what is missing):

```
make          # main job on the embedded default: compile the 4-node array, sign it off (DRC x2, LVS, PEX),
              # run cp_gain at tt/ss/ff before and after layout, print the figures and the spec table
make test     # the tests: cargo tests, the flow above, N=16 sign-off, bad input, the planted faults;
              # prints the unmet list and ends with `N passed, N failed` (this is what CI runs)
```

Knobs: `make N=16 TRIM=0.6 CAP=8 B=build/n16`. Single steps: `make gds drc lvs pex sim check figures faults`.
A kit that is not sky130A, or a `PDK_ROOT` that does not hold it, is reported as `nokit: ...`.

## The circuit

Each node k has one P stack and one N stack; a stack is rail - switch (L 0.35 um, gate = a neighbour node) -
enable (L 3 um, the current-setting device, gate = UP/UPB/DN/DNB) - node. The code is the inverting thermometer
code of thesis section 4.2.1 (line 2553): even nodes count up from 0 V, odd ones from VDD, so every gate a node
drives is a plain transistor and no node feeds an inverter at mid-rail; the redundant halves of the tri-state
inverters are left out (Figure 4.4, line 2556). UP shifts logical ones from left to right (VCO faster), DN shifts
zeros from right to left. The missing neighbours at the ends are tied off. Sizes: N stack W = trim (0.5 um),
P stack W = 3.6 x trim (1.8 um, UP and DN matched at tt), node capacitor 10 x 10 um (206 fF).
Interfaces between the steps: `docs/INTERFACES.md`.

Measured (default, model set `combined/sky130.lib.spice`, `make figures` prints the full table): cell pump current
at mid-rail 7.8-8.0 uA at tt 27 C, 5.7-6.7 uA at ss 85 C, 9.2-12.0 uA at ff -40 C; node capacitance 208-212 fF
before layout, 219-226 fF after; the transient's current (node capacitance x slope) agrees with the DC bench within
6 %; effective array current 14 uA at tt with a +-14.5 % hand-off ripple (thesis: about +-10 %, lines 2678-2684).

## Layout of the repository (the flow a designer follows)

| folder | step |
|---|---|
| `spec/spec.toml` | the specification table as data: the brief's 6 binding and 3 stretch rows, our block rows with reasons, the run conditions |
| `crates/ccp` | the array compiler `ccpc`: `cells/` (one cell a file: `stack.rs`, `cap.rs`, `slice.rs`), `tiler.rs`, `netlist.rs`, `gdsout.rs` (gds21), `lef.rs` (lef21), `faults.rs`, `kit.rs` |
| `crates/spec` | `speccheck`: figures from the measurements, the table, the unmet list, the gate cases |
| `bench/cp_gain` | the charge-pump gain bench (thesis Figure 4.9 procedure), one ngspice deck with its `.control` script |
| `signoff/` | Magic DRC (`drc(full)`), KLayout DRC (feol, beol, offgrid), Magic extraction (flat; devices for LVS, R and C for PEX), netgen LVS |
| `tests/` | `run.sh` (README's test command), `faults.sh`; `cases/` holds the inputs the kit writes (fault files, gate cases) |
| `views/` | the committed small views of the default array (LEF, schematic netlist), checked against the compiler |

The compiler writes, into the build folder: `ccp_array_nN.spice` (schematic), `ccp_array_nN.gds` (whole
hierarchy, for the tools), `ccp_array_nN.lef`, `ccp_array_nN.harness.spice` (bench instances), and one SPICE and
one GDS file a cell under `cells/`. GDS, waveforms and extraction output are never committed.

## Sign-off, as run

- DRC: Magic `drc(full)` = 0 boxes, and `sky130A_mr.drc` with feol, beol and offgrid on = 0 items.
- LVS: Magic's flat device extraction against the compiler's netlist, netgen with `sky130A_setup.tcl`: unique
  match, no pin mismatch, no property error (W, L, MiM W/L).
- PEX: Magic, flat, R and C (Magic's nominal RC corner, the only one it has; paired with every device corner).
- Post-layout: the same cp_gain deck on the extracted netlist at every corner.
- Planted faults (`tests/cases/faults/`), each must fail in every test run: a pull-up at a quarter of its width
  (UP/DN balance, hand-off and current rows fail, LVS still passes), two adjacent nodes shorted in met2 (LVS),
  a node capacitor's plate left unconnected (LVS, node capacitance and node slope), a met1 spacing cut (both DRCs),
  and UP/DN swapped where they enter the array (LVS passes; the current sense, node slope and node order fail).

## Packages

The brief's Rust crates `gds21` and `lef21` are served by crates.io at 0.2.0 and used as they are (lef21 0.2.0
writes `MACRO name` without the stray `;` some versions add; the test reads the LEF back). Other crates: `chrono`
(fixed GDS dates, so the output is byte-reproducible), `serde` and `toml` (the spec table).

## Left out, for later issues

The PLL itself (hand-analysis loop model, VCO, sc_hd PFD and divider, lock, jitter, supply, trim, Monte Carlo,
datasheet, symbol, Verilog-A): its rows are in the unmet list. The CCP's state-retention tie-offs and shared
filter sections (thesis sections 4.6, 4.7) are not drawn yet.
