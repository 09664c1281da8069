# Interfaces between the kit's steps (compiler -> bench -> checker)

## The array (written by the Rust compiler `ccpc`, crate crates/ccp)
Top subcircuit `ccp_array_n{N}` (N = 4..16), ports in this order:
`VDD VSS UP UPB DN DNB CTRL0 CTRL1 ... CTRL{N-1}`

Cell k (k = 0..N-1) drives node CTRLk, which carries its own MiM capacitor
`sky130_fd_pr__cap_mim_m3_1` (first terminal = capm top plate = VSS, second = met3 bottom plate = CTRLk).
Inverting thermometer code (Allan thesis, section 4.2.1): logical level of node k is
l_k = v_k for even k and l_k = VDD - v_k for odd k. Sign s_k = +1 (even), -1 (odd).
UP drives logical ones from left to right (code rises, VCO speeds up); DN drives logical zeros from right to left.

Each cell = one P stack + one N stack, each stack = rail - switch (L 0.35, gate = a neighbour node) - enable (long L,
gate = UP/UPB/DN/DNB) - CTRLk:
- even k: P stack = UP pump (enable gate UPB, switch gate CTRL{k-1}); N stack = DN pump (enable DN, switch CTRL{k+1})
- odd k:  N stack = UP pump (enable gate UP, switch gate CTRL{k-1});  P stack = DN pump (enable DNB, switch CTRL{k+1})
- the missing neighbours at the ends are tied off: CTRL{-1} -> VSS (logical 1 of an odd position);
  CTRL{N} -> VSS if N is even, VDD if N is odd (logical 0).

## The VCO (written by `ccpc`, crate crates/ccp, cells/vco/)
Top subcircuit `vco_n{N}` (N = 4, 8 or 16), ports in this order: `VDD VSS CTRL0 ... CTRL{N-1} BAND0 BAND1 BAND2 OUT`.
CTRLk takes node k of the array in the same inverting thermometer code: raising node k's logical level speeds the
VCO up, every node by an equal share. Each node drives the gates of a pair of long-L NMOS (node device over a
degeneration device, m = 16/N units); even nodes add their current into the summing diode, odd nodes subtract theirs
through a mirror. BAND2:BAND0 is the coarse band (0..7, higher is faster), full-swing static bits. OUT is a
full-swing clock from a two-inverter buffer. Pins: CTRL0..CTRL{N-1} on met2 along the top edge in node order (the
array's node pins face them in the PLL top), VSS on the left edge and VDD on the right edge (met3), BAND0..BAND2
and OUT on the bottom edge (met3). The ring nodes r0..r2 carry labels in the layout, so the extracted view keeps their
names (the bench's start-up kick uses them). Extraction puts the extracted subcircuit's ports in the order of the
block's port declaration (signoff/extract.sh, sixth argument: `<top>.ports`, below). The benches' post view is the R
and C extraction (`pex/<top>.rc.spice`) reduced by `signoff/pex_reduce.awk`: resistors under `PEX_RMIN_<block>` ohm shorted (1 kOhm for the VCO and the pump block, 100 ohm for
the array and the digital block), then parallel capacitors and parallel device copies merged.

VCO harness (`<build>/vco_n{N}.harness.spice`): the design point as a comment, `.csparam vco_n` and `vco_bits`,
the instance `XV VDD 0 C0 .. C{N-1} B0 B1 B2 OUT vco_n{N}` with 10 fF on OUT, the node sources `VC<k>` (PWL), the band
sources `VB<i>`, and `.ic v(xv.r0)=0 v(xv.r1)={run_vdd} v(xv.r2)=0`.

## The digital block (written by `ccpc`, crate crates/ccp, cells/pfd/)
One description (`cells/pfd/mod.rs`: sky130_fd_sc_hd instances, by reference, and their nets) gives both views:
`<build>/pfd_div8.v` (structural Verilog with the cells' power pins, for Icarus with the kit's models under
`-DFUNCTIONAL -DUSE_POWER_PINS`, and Yosys) and `<build>/pfd_div8.spice` (the kit's SPICE pin order; the runner and
the LVS script add the kit's `sky130_fd_sc_hd.spice`). Top subcircuit `pfd_div8`, ports in this order:
`VDD VSS REF CKV FB UP UPB DN DNB`. CKV is the VCO's clock, FB = CKV/8 (also the PFD's second input), UP/DN the
PFD's pulses (active high, into the array's N-stack enables), UPB/DNB their complements (active low, into the P-stack
enables). Pins on met1 with labels on the pin purpose: inputs on the left edge, outputs on the right. Internal nets
keep their names through extraction (q0n q1n q2n q2 upq upqn dnq dnqn rst_b tie_hi). Harness
(`<build>/pfd_div8.harness.spice`): the block `XP` on its own supply `VDDP`, the build's array `XA` on its four
lines (every node held but node N/2, which a switch leaves free for the cross-check), the DC array `XD`, and
`.ic` on the flip-flops' state nets (divider at Q = 0, PFD reset). Keys: bench/pfd_div/README.md.

## The pump block (written by `ccpc`, crate crates/ccp, cells/pump/; issue 15)
The current-source pump slices of study/pump (`ccp_pump_e`, `ccp_pump_o`, ports `VDD VSS UP UPB DN DNB LEFT RIGHT
NODE PBIAS NBIAS`), one a node, wired as the array's: slice k sees node k-1 on LEFT and node k+1 on RIGHT, the
missing neighbours tied (CTRL{-1} -> VSS; CTRL{N} -> VSS for even N, VDD for odd N), and their bias generator
`ccp_pump_bias` (ports `VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS`, 69.63 x 25.24 um) at the block's left end.
Top subcircuit `ccp_pump_n{N}` (N = 4..16), ports `VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 ...
CTRL{N-1}`; it instances the bias as `XB VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS ccp_pump_bias` and the slices as
`X<k>`. PBIAS and NBIAS are internal nets, labelled (met2) in the top cell, so the extracted view keeps the names
`PBIAS` and `NBIAS`. TRIM3..TRIM0 is the binary trim code (TRIM0 the LSB; Icp = (1 + code) units, the study's
0.998 uA at code 7, tt 27 C). Layers: li, met1 and met2 over the slices and the gap between them and the bias; the
bias uses met3 and met4 over its own outline (from the origin, 69.63 x 25.24 um): the LEF obstructs li to met2 over
the whole block and met3, met4 over the bias only, so met3 and up stay free over the slices for the nodes' MiM
capacitors. Pins, all but CTRLk on the left edge (x = 0): VSS (met1, the bottom rail, y 0.40 um) and VDD (met1, the
top rail, y 28.06 um); UP, UPB, DN, DNB (met2, above the bias, y 25.50, 26.10, 26.70, 27.30 um); TRIM0..TRIM3
(met2, the bias's own pins, y 16.50, 24.30, 15.70, 17.30 um); CTRLk on met2 over node k's track above its slice.
Outline: (75.99 + 10.11 N + 2) x 28.46 um (N = 8: 158.87 x 28.46 um). Post view: resistors under 1 kOhm shorted
(`PEX_RMIN_pump`). Every cell of the block,
the bias's among them, is written under `<build>/cells/` with its SPICE, GDS and port file (`ccpc bias`, which wrote
the bias alone, is gone).

Each node's filter (issue 15 item 3) sits in the block: `XR<k> CTRL<k> FLT<k> VSS <zero resistor>`, C1 from FLT<k>
to VSS and C2 from CTRL<k> to VSS (MiMs, top plate on VSS); FLT<k> is labelled, so the extracted view keeps it. The
bench reads each node's R, C1 and C2 through the node's port alone (an AC probe fit to the network).

Pump harness (`<build>/ccp_pump_n{N}.harness.spice`, cells/pump/harness.rs): the design point as a comment, `.csparam
pump_n`, the one instance `XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 A0 .. A{N-1}`, each node held by `VA<k>` through
the hold `BA<k>` (v(S<k>) siemens: held while its own hold line `S<k>`, the source `VS<k>`, is high, as it is by
default; free on the block's own filter once the deck takes it low). No bench capacitor. The deck drives UP UPB DN
DNB, TR0..TR3 and the hold lines. Keys: bench/pump/README.md.

## Port declaration (written by `ccpc`, file `<build>/<top>.ports`, one a block; the default's in views/)
Each block's ports are declared once, on its top layout cell (libs/layout, `Cell::port`), with direction and use;
the netlist's `.subckt` line, the LEF's pins and this file are written from that declaration. One line a port, in
`.subckt` order, `<position> <name> <direction> <use>` (position from 1; direction input, output or inout; use
signal, analog, power, ground or clock); `#` lines are comments. signoff/ports.awk reads it and refuses anything
else. LVS (signoff/lvs.sh GDS TOP SCHEMATIC PORTS RUNDIR OUT) holds the schematic's `.subckt` line (names and
order) and the extracted layout's pin names to it; extraction (signoff/extract.sh, PEX) orders the extracted
view's ports by it and fails when the layout's pin names are not the declared ones.

## Bench harness (written by `ccpc`, file `<build>/ccp_array_n{N}.harness.spice`)
```
* bench harness for ccp_array_n4, written by ccpc
* design point: N=4 trim=0.5 um cap=10 um
.csparam ccp_n=4
.csparam ccp_cnode=<farad>        $ nominal MiM capacitance of one node
XT VDD 0 UPT UPBT DNT DNBT T0 T1 T2 T3 ccp_array_n4       $ transient instance (free nodes)
XD VDD 0 UPD UPBD DND DNBD D0 D1 D2 D3 ccp_array_n4       $ DC instance, every node forced
VD0 D0 0 0
... VD{N-1}
.ic v(T0)=0 v(T1)={run_vdd} v(T2)=0 v(T3)={run_vdd}      $ logical all-zero at the run's supply
```
The supply is the run's, never the design's: `run_vdd` comes from the runner's `setup.spice`.

## Design point and rebuilds
The Makefile's knobs N, TRIM and CAP make the design point. It writes them (at parse time, only when they change)
into `<build>/design.txt` as `design_n`, `design_trim_um`, `design_cap_um` lines, so a knob changed in an existing
build folder rebuilds what depends on it. ccpc leaves a file whose bytes are already there untouched. Its tag
`n<N>_t<TRIM>_c<CAP>` names every run. A planted fault is no knob: it is a patch applied to a copy of the project,
built in that copy's own build folder (tests/faults.sh; README, "Planted bugs").

## Conditions: PVT points, in spec/spec.toml only
`[conditions]` names the PVT points (`pvt = [{ process, temp, vdd, rc }, ...]`, each named by its values
`<process>_<temp>C_<vdd>V`, e.g. `ff_-40C_1.2V`) and the long form's axes (`long = { process, temp, vdd }`, every
combination). `speccheck --make-vars` writes from the table, into `<build>/conditions.mk`, the built benches
(`BENCHES`), each one's block, PVT points and views (the union of what its rows name), the blocks with sign-off
rows, the model set and the RC corner paired with each point; the Makefile includes it and expands one template
a bench, point and view, and one a signed-off block.

## Runs: `bench/run_bench.sh BENCH BLOCK PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE`
It reads the process corner, temperature and supply back from the PVT point's name and writes `RUNDIR/setup.spice`:
the one `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <process>`, `.temp`, `.param run_vdd` and
`.csparam run_vdd`, the DUT and harness includes, and `bench_models` and `run_form` (`short`, or `long` with
`RUN_FORM=long`) for the `.control` script. OUTFILE must be named after its run (below); the runner heads it with
the run point and the design point and then the deck's `RESULT` lines.

## Measurements: `key value` lines, one file a run, named by the run
Benches print `RESULT <key> <value>` on stdout; the runner collects them into
`build/measure/<block>__<bench>__<pvt>__<view>__<design>.txt`, e.g.
`ccp_array__cp_gain__ss_85C_1.2V__post__n4_t0.5_c10.txt` (view = pre | post; a planted fault runs in a copy of
the project with its own build folder), and a block's sign-off into `build/measure/<block>__signoff__<design>.txt`. Every file opens with its run
point, `run_block`, `run_bench`, `run_pvt`, `run_view`, `run_form` (benches only; `long` runs go to
`build/measure-long`) and `run_design`, and the design point,
`design_n`, `design_trim_um`, `design_cap_um`.
Every file ends with one end line, `run_end <count>`, the count of `key value` lines before it; its writers
(bench/run_bench.sh, the Makefile's sign-off rule, `speccheck --write-cases`) write it last, into a temporary file
moved into place whole. Every reader (`speccheck`; `ccploop vco`, which reads the vco_code files) refuses, in one
line naming the file, the line, the value and the fix: a file with no end line (cut short, or left by a writer that
stopped: `12.9` cut to `1` is such a file), an end line whose count disagrees, a line after it, a key written
twice, a value that is not a finite number (every key but the run point's `run_` keys and `models`), and a line that is not `key value`. Lines
starting with `#` and blank lines are skipped and not counted.
`speccheck` refuses (exit 2, one line naming the file, the value and the fix): a file whose content disagrees with
its name; a bench file whose `vdd_V`, `temp_C` or `models` is not its point's, or whose point is neither a named
point nor one of the long form's; a set whose files differ in their design point, and a file that records none.
Its report and `--figures` name the design point.
Each spec row names its bench and block; each bench is a plug-in in crates/spec/src/benches (one file a bench:
its block, whether it exists yet, its figures, its figures table, a passing file for the gate cases), registered
by one line in `BENCHES`. A gating row of a built bench with data missing or partial (a point/view file absent,
a cell short of `design_n`, one key of several) is FAIL with a note naming what is missing; a row of a bench not
written yet stands in the unmet list (UNMET) until it is. A row's `open_views` (a subset of its views, never all)
are measured and printed like the others, but a miss there is UNMET with a note `open at <views>: ...`, not FAIL:
a known open item, in the unmet list (no release while it stands) and explained in the row's reason. A row's
`open_pvt` (a subset of its PVT points, never all, each named in its reason) does the same at points: the array's
mismatch and cross-check rows at sf -40 C and fs 85 C until the pump is drawn to the design point (issue 15).
cp_gain keys (currents in uA, logical sense, positive when the pump works the right way round):
- `cnode_fF`, `vdd_V`, `temp_C`, `models` (model set, e.g. combined/sky130.lib.spice:tt)
- `dc_iup_uA_<k>`, `dc_idn_uA_<k>`: DC bench, node k held at VDD/2, neighbours at their code values
- `cnode_fF_<k>`: node k's capacitance from an AC probe at the DC bias, pumps idle
- `tr_slope_up_Vus_<k>`, `tr_slope_dn_Vus_<k>`: transient, logical slope when node k crosses VDD/2
- `tr_iup_uA_<k>`, `tr_idn_uA_<k>`: transient, C_k * logical slope when node k crosses VDD/2
- `tr_tup_ns_<k>`, `tr_tdn_ns_<k>`: time node k crosses VDD/2 during UP hold / DN hold
- `ieff_up_mean_uA`, `ieff_up_min_uA`, `ieff_up_max_uA` (same for dn): effective current sum_k C_k s_k dv_k/dt over
  the interior window, node 1's crossing to node N-2's (thesis Figure 4.9 procedure, end effects left out)
vco_code keys (bench/vco_code/README.md): `vco_band`, `vco_f_code0_MHz`, `vco_f_codeN_MHz` (the chosen band's
code span), `vco_f_MHz_<k>` and `vco_fcnt_MHz_<k>` (code k by mean period and by count), `vco_df_MHz_<k>` (node k's
step), `vco_kv_MHz_per_V_<k>` (local gain at mid-rail, logical sense, from the node held at 0.4 and 0.6 of its swing),
`vco_kvramp_MHz_per_V_<k>` (the ramp's slope there, printed only), `vco_kvint_MHz_<k>` (the ramp over the swing),
`vco_power_uW`, `vco_power_f_MHz`, `vco_duty_pct`, `vco_dfdvdd_MHz_per_V`, `vco_start_cycles`, and
`vco_f_b<b>_c<k>_MHz`, `vco_fcnt_b<b>_c<k>_MHz` for every band and code run.
PLL figures (no bench yet): `pll_lock_lo_MHz`, `pll_lock_hi_MHz`, `pll_spe_pct`, `pll_pm_deg`, `pll_jitter_c2c_ps`,
`pll_power_uW`, `pll_area_mm2` (the PLL's sign-off), stretch `pll_spur_dBc`, `pll_supply_step_ps`, `pll_lock_time_us`.
Sign-off writes `build/measure/<block>__signoff__<design>.txt`: the run point, the design point (from
`design.txt`), `drc_magic_errors`,
`drc_klayout_errors`, `lvs_match` (1/0), `lvs_property_errors` (netgen's property mismatches, one per device
property outside its tolerance), `lvs_pin_errors` (rows of netgen's pin tables that do not pair), `lvs_port_errors`
(the interface against the block's port declaration `<top>.ports`: each position of the schematic's `.subckt` line
that does not hold the declared name, each declared port the layout has no pin for, each layout pin not declared),
`lvs_finger_errors` (signoff/fingers.awk: each finger of the block's own devices, the schematic's m expanded, that
pairs with no layout finger of its model within 1 % on W and L; netgen adds parallel fingers' widths before its 1 %,
so one finger of m could move by about m x 1 % unseen; the kit cells' fingers are only paired off the layout),
and the block's area (signoff/area.sh): `area_um2` (its LEF's SIZE, W x H), `area_w_um`, `area_h_um` (the SIZE),
`area_gds_w_um`, `area_gds_h_um` (the GDS top cell's bounding box, by KLayout: signoff/klayout_bbox.py).
`make lvs` fails on lvs_match != 1 or any property, pin, port or finger error, `make drc` on any error of either deck; each
runs every block's check whatever another's gives and prints one verdict a block and deck (signoff/gate.sh), a check
that could not run (its file missing or a previous run's) failing like a miss. The file closes with the end line
`run_end <count>`.
