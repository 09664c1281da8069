# OverLockCheck

A Rust kit that designs and signs off, on SKY130 (sky130A), a low-area ring-oscillator PLL (x8: 8-16 MHz in,
64-128 MHz out, 1.2 V) whose loop filter is a cascaded charge-pump (CCP) array: a chain of small tri-state pump
cells, each driving its own `sky130_fd_pr__cap_mim_m3_1` node, together a thermometer-coded control vector for
the VCO (Allan thesis, sections 3.3 and 4.2).

Today the kit holds four blocks, each from the Rust compiler through layout, DRC, LVS, extraction and simulation
before and after layout: the CCP array, the thermometer-tuned ring VCO it drives (`vco_n8`, characterised
against its code at every PVT point by `bench/vco_code`), the digital block of sky130_fd_sc_hd cells (`pfd_div8`:
PFD, divide-by-8, pump drivers; `bench/pfd_div`, with its logic checked in Icarus and Yosys), and the pump of the
design point with its trimmable bias and each node's zero resistor, C1 and C2 under the node's own MiM (`ccp_pump_n8`, `bench/pump`: issue 15). Beside them is the hand analysis of the loop
(`crates/loopmodel`, `ccploop`): a linear model, a behavioural time-domain simulator, the thesis' one-node against
ten-node comparison, and the PLL's design point, from which the specification is fixed and the VCO's and the pump's
targets are written; `ccploop vco` predicts the loop from the VCO and the pump as measured. The PLL's other blocks
come next: its six binding rows stand in the unmet list until their benches exist.

## Two commands

On a machine with ngspice 45, Magic 8.3, netgen, KLayout 0.30, a Rust toolchain and the sky130A kit at
`$PDK_ROOT` (`.ci/run` installs what is missing). Both work on a fresh clone and with an empty HOME: the Makefile
finds the machine's rustup toolchain as `.ci/run` does, and keeps the crates it fetches in `target/cargo-home`.
Each bench run prints a progress line as it starts and as it ends (`progress: end <run>: 7 of 20 ended, 585 s since
the first run started`).

```
make          # main job on the embedded default (N = 8): compile the array, the VCO, the digital block and the pump
              # block, sign them off (DRC x2, LVS, PEX), run each block's bench at the PVT points its rows name
              # before and after layout, print the figures (the VCO's frequency against code, per point and band,
              # beside its cross-checks; the pump's current against trim code and node level, its UP/DN mismatch
              # and the static phase error it implies) and the spec table, print the loop's design point, the loop
              # predicted from the measured VCO and pump, and write the thesis comparison (table and plots) to
              # build/loop
make test     # the tests: cargo tests, the command above run as written (`make`, no target), N=16 and N=4 sign-off, knob
              # rebuilds, bad input, the planted bugs (patches on copies of the project), the digital block's logic
              # (Icarus, Yosys), LVS against damaged copies of each block, the sign-off scripts' guards; prints each
              # step's time, the unmet list, and ends with `N passed, N failed` (this is what CI runs)
```

Knobs: `make N=16 TRIM=0.6 CAP=8 B=build/n16`; a knob changed in an existing build folder
rebuilds what depends on it. The conditions (PVT points, model set, RC pairs) live in `spec/spec.toml` alone: the
Makefile includes what `speccheck --make-vars` writes from it and expands one bench-rule template over the PVT
points each bench's rows name. Every run is named and headed by its whole identity, block, bench, PVT point
(named by its values), view and design point: `build/measure/ccp_array__cp_gain__ss_85C_1.2V__post__n8_t0.5_c10.txt`
(docs/INTERFACES.md), and closed by an end line, `run_end <count of key lines>`, written last; `speccheck` (and
`ccploop vco`) refuse a file without it or with a count that disagrees (cut short), a key written twice or a value
that is not a number; `speccheck` also refuses a file whose content disagrees with its name, a run at a point the
table does not name, and files of two design points together.
Single steps: `make gds drc lvs pex signoff sim check figures faults logic logic-cases loop loop-vco vco-long
array-long loop-docs mutants`, and `make sim-<bench>`, `make signoff-<block>` for one bench or block; `make vco-long`
runs the VCO's long form (every band at every code, at every point of the long form's axes, before and after layout)
and prints its table; `make array-long` runs the array's bench and the pump's at every point of their own long axes
(five corners at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V: 180 runs, before and after layout, into
build/measure-array-long) and prints their figures. Neither runs in CI; no run of `make array-long` in full is recorded yet (two of its points were
run to try the target: sf -40 C 1.08 V before layout, fs 125 C 1.32 V after).
The loop model on its own: `target/release/ccploop --n N --kv-node HZ_PER_V --icp A --c-node F --r-node OHM
--c2-node F --m M --fref HZ` (series R at each node; `--zero shared|prop`, `--r-out`, `--icp-var`, `--freq-table`
for the other zeros, the pump's output resistance, the hand-off spread and a measured frequency-against-code
table), `ccploop design [--md]`, `ccploop compare OUTDIR`; each prints `key value` lines.
A kit that is not sky130A, or a `PDK_ROOT` that does not hold it, is reported as `nokit: ...`.

## The circuit

Each node k has one P stack and one N stack; a stack is rail - switch (L 0.35 um, gate = a neighbour node) -
enable (L 3 um, the current-setting device, gate = UP/UPB/DN/DNB) - node. The code is the inverting thermometer
code of the Allan thesis, section 4.2.1: even nodes count up from 0 V, odd ones from VDD, so every gate a node
drives is a plain transistor and no node feeds an inverter at mid-rail; the redundant halves of the tri-state
inverters are left out (Allan thesis, section 4.2.1, Figure 4.4). UP shifts logical ones from left to right (VCO faster), DN shifts
zeros from right to left. The missing neighbours at the ends are tied off. Sizes: N stack W = trim (0.5 um),
P stack W = 3.6 x trim (1.8 um, UP and DN matched at tt), node capacitor 10 x 10 um (206 fF).
Interfaces between the steps: `docs/INTERFACES.md`.

Measured (`make figures` prints every cell beside its cross-checks; the effective array current's hand-off
variation compares with the Allan thesis, section 4.4.1, about +-10 %):

<!-- speccheck --readme cp_gain -->
Runs: block `ccp_array`, bench `cp_gain`, design point `n8_t0.5_c10`, short form, model set `combined/sky130.lib.spice` (tt, ss, ff, sf, fs); one row a run (`make` writes them to build/measure; `speccheck --readme` prints this table).

| PVT point | view | C node (fF) | UP, DC (uA) | DN, DC (uA) | UP/DN mismatch, worst (%) | hand-off variation UP, DN (%) | transient against DC, worst (%) |
|---|---|---|---|---|---|---|---|
| tt_27C_1.2V | pre | 208 .. 212 | 7.76 .. 8.03 | 7.76 .. 8.03 | 3.4 | 16.1, 16.0 | 3.8 |
| ss_85C_1.2V | pre | 208 .. 212 | 5.73 .. 6.70 | 5.73 .. 6.70 | 15.5 | 12.1, 12.8 | 5.6 |
| ff_-40C_1.2V | pre | 208 .. 212 | 9.23 .. 12.03 | 9.23 .. 12.03 | 26.4 | 25.5, 25.7 | 3.9 |
| sf_-40C_1.2V | pre | 208 .. 210 | 4.72 .. 11.25 | 4.72 .. 11.25 | 81.8 | 47.1, 47.4 | 7.8 |
| fs_85C_1.2V | pre | 208 .. 213 | 6.23 .. 9.87 | 6.23 .. 9.87 | 45.3 | 8.9, 8.6 | 20.8 |
| tt_27C_1.2V | post | 219 .. 226 | 7.71 .. 7.96 | 7.70 .. 7.96 | 3.2 | 15.6, 15.6 | 4.0 |
| ss_85C_1.2V | post | 219 .. 226 | 5.70 .. 6.66 | 5.70 .. 6.66 | 15.6 | 11.7, 12.5 | 5.8 |
| ff_-40C_1.2V | post | 219 .. 226 | 9.15 .. 11.88 | 9.15 .. 11.88 | 26.0 | 24.8, 25.2 | 4.0 |
| sf_-40C_1.2V | post | 219 .. 223 | 4.69 .. 11.12 | 4.69 .. 11.12 | 81.3 | 46.6, 46.9 | 7.9 |
| fs_85C_1.2V | post | 219 .. 226 | 6.18 .. 9.79 | 6.18 .. 9.79 | 45.1 | 8.7, 8.4 | 20.9 |
<!-- end -->

## The pump block (issue 15: the design point's pump and its bias)

`ccp_pump_n8` is the pump of the design point (`ccploop design`: Icp 1 uA at trim code 7 of 0..15, 125 nA a step),
drawn by `ccpc` (`crates/ccp/src/cells/pump/`) from the design study in `study/pump`: eight current-source slices,
one a node, wired as the array's (inverting thermometer code, neighbour-gated hand-off switches, the ends tied off),
and one bias generator at the block's left end. Each half of a slice is an enable, a self-cascode current source
on one of the two bias lines and a hand-off switch in series (P: VDD - enable PE 0.42/1.5 - PSA 8/1 - PSB 16/0.35 -
switch PW 1/0.7 - node; N: node - switch NW 1/0.35 - NSB 16/0.5 - NSA 2/2 - enable NE 0.5/0.35 - VSS), so UP and DN
come from one bias, mirrored both ways, and both enables stand at their rails (below). The bias (`ccp_pump_bias`) is a weak-inversion beta multiplier (PTAT) and a
loop-free CTAT branch, both across xhrpoly resistors of the zero resistor's kind (R1 41.1 um, R2 71.3 um of
0.35 um, drawn as 3 and 5 legs, `cells/xres.rs`), summed into a 4-bit binary DAC (TRIM3..TRIM0, Icp = (1 + code)
units) whose output feeds PBIAS and, through a replica of a slice's P half, NBIAS (the NBIAS diode with a copy of
the N enable, RNE, under its source, as PBIAS's has RPE); a start-up injector runs while the core is off. Every device is a `mos::Chain`; the 16 um devices are drawn as two copies of 8 um (same W and L,
so the slice stays 28.46 um tall); the slices use li to met2 only, so each node's MiMs sit over them.

Each node's filter is drawn in the block (issue 15, item 3): the series zero resistor R_k, eight legs of 21.73 um of
0.35 um xhrpoly (`cells/xres.rs`, 1.28 MOhm from the kit model's line, study/rc run M1) from CTRL<k> to an internal
net FLT<k>, its substrate terminal on VSS; C1_k, a 29.725 um square MiM (1.785 pF) from FLT<k> to VSS; C2_k, a MiM
1.0 um wide from CTRL<k> to VSS (netlist: `XR<k> CTRL<k> FLT<k> VSS ccp_xres_0p35_l21730_n8`, `XC1<k> VSS FLT<k>
ccp_cap_s29725`, `XC2<k> VSS CTRL<k> ccp_cap_w1000_l<L>`; FLT<k> is labelled on C1's plate, so the extracted view
keeps the name). C2's MiM is what the design point's C2 (59.5 fF "in all") leaves once the node's own capacitance
after layout is counted: 1.505 um long (3.8 fF) at the inner nodes, whose own is about 55.7 fF, 5.9 um at node 0
and 3.875 um at node N-1, whose shorter tracks carry less (45.6 and 50.2 fF; the bench's AC fit after layout, tt
27 C, N = 8). With them the nodes carry 58.60-60.75 fF (study/nodec run NC5: an ngspice AC probe at 2.5 MHz on the
block extracted with capacitance and coupling, tt 27 C, code 7, the node active; even inner nodes 58.60, odd
60.70-60.75, node 0 59.60, node 7 59.58), C1 after layout 1836.4-1843.0 fF (the MiM's 1785 fF and its plate's
parasitics, 3 %), R_k 1.28012 MOhm by DC at every node. Most of C2 is the node's own junctions and gates since the
N enable stands at the rail (the idle N source's drains hang on the node through its switch), and they move with
the FET corner and temperature: after layout C2 reads 52.0 fF at sf -40 C and 66.7 fF at fs 85 C, past row
`pump.c2`'s 52.7-66.7 fF at both, where it stands open (no MiM size keeps a 14.7 fF spread inside a 14 fF window).

Both enables stand at their rails (study/nhalf). With the N enable on the node side, as first drawn, the idle N
source pulled the nodes below it to VSS and the node charged them again at every DN edge: in lock, where UP and DN
are on together for the PFD's reset every cycle, a pair of 4 ns at 16 MHz left -8.1 to -9.0 fC on its node once the
train had settled (13-14 % of Tref at 1 uA, for the loop to cancel by a phase offset), and -0.59 to +0.94 fC with
the enable at the rail (-0.95 to +1.50 % of Tref): study/nhalf run R2, the schematic of eight slices wired as the
block's, each node with the design point's filter, combined/sky130.lib.spice tt 27, ss 85, ff -40, sf -40, fs 85 C,
code 7. ss 85 C (-0.16 fC) is within the design point's 0.32 % share for UP/DN imbalance (0.2 fC), tt 27 C at it
(+0.20 fC); ff -40, sf -40 and fs 85 C are not (+0.55, -0.59, +0.94 fC): what is left follows the P half's enable
(study/nhalf, its two attempts). The DC figures moved by 0.2 % of Icp or 0.2 points at most. Floorplan (`cells/pump/top.rs`): the bias at the left end, then N node tiles 33.685 um apart; tile k
holds slice k and R_k under node k's C1 (study/rc run D1 found MiM over xhrpoly, over the lvt devices and over
met1/met2 clean on both decks), and C2 in a column right of C1, 1.48 um from it and from the next tile's C1 (capm.3 +
capm.11). VSS reaches the MiMs' top plates by met4 straps down to a via stack on the VSS rail in each column; node 0's
C1 starts 1.34 um right of the bias, whose met3 and met4 it keeps off. Sizes (ccpc): slice 10.11 x 28.46 um, bias
69.63 x 25.24 um (1757 um2), block 30.125 um tall: `ccp_pump_n4` 204.43 um wide (6158 um2), `ccp_pump_n8` 339.17 um
(10217 um2), `ccp_pump_n16` 608.65 um (18336 um2). At every N: the bias's strip 2138 um2 (the bias, its 1.34 um
keep-out, the lines above it), 1014.7 um2 a node tile, 6 um2 of right edge. Against `ccploop design`'s budget at N = 8
(filter 9797 + pumps 480 + bias and trims 600 = 10877 um2, 13052 um2 with its 20 % for wiring) the block is 94 % and
78 %; a node tile against the model's 1285 um2 a node (C1, C2, R with their spacing and a 60 um2 pump) is 79 %; the
bias strip (2138 um2) is 3.6 times the model's 600. Row `pump.area` holds the drawn area to the budget.

Signed off at N = 4, 8 and 16 (`make B=<folder> N=<n> signoff-pump`; CI signs off N = 8 in step 2, N = 16 and N = 4
in step 3) and at N = 5 (signoff/drc_magic.sh, drc_klayout.sh and lvs.sh directly; the odd end tie to VDD): Magic
drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0 and the 5 nm grid check 0, LVS a unique match with 0
property, pin and port errors at all four. Magic extracts the 64 legs as `res_xhigh_po_0p35 l=21.73` and netgen
merges each node's eight into one resistor and compares the summed L: a scratch LVS of the N = 8 layout against its
netlist with every leg 1.2 % long gave 8 property errors, one a node, and with 0.55 % none. The post view is C with
coupling and no wire R (`PEX_MODE_pump = pexc`, "Sign-off, as run").

`ccp_array_n8` (above) stays the array the digital block's bench drives (bench/pfd_div) until the PLL's top takes
the pump block (issue 25). `ccploop vco` (below) takes the pump bench's measured Icp and each node's R, C1 and C2
(its AC probe in the block, the mean over the nodes) at each PVT point and view where both benches ran.

`bench/pump` (its README says how) measures, in one ngspice run a PVT point and view, every node's UP and DN
current over the node's swing at codes 4, 7 and 11, the trim codes 0..15 (LSB, monotonic sense, a code against the
sum of its bits), each node's zero resistor, C1 and C2 in the block by an AC probe at the node (pumps idle, code 7,
mid-rail, 20, 110 and 200 kHz, fit exactly to Y = G + jwC2 + jwC1/(1 + jwRC1): C2 is all the node's capacitance
beside the zero's branch, its MiM, the pump's junctions, the neighbours' gates and, after layout, the wiring; a node
that is no such network writes no figure), Icp x R with each node's own R, the idle leakage at 125 C (in the same
run, one model load), the bias's start-up from a 1 us supply ramp and its power, the hand-off (the array's whole
current while a node crosses its swing), and each node's current by a transient against DC: at trim code 1 (a
steady code-7 current would lift the node by Icp R C1/(C1 + C2), 1.2 V, at once), the node released with its pump on
and its filter settled, (C1 + C2) x its slope over a 0.1 V window at mid-rail once the filter and the bias lines
have settled, taken to code 7 by the trim sweep's own ratio. The block's area is its sign-off's (`signoff/area.sh`:
the LEF's SIZE, cross-checked against the GDS top cell's box by KLayout). Measured (`make figures` prints every level
and code):

<!-- speccheck --readme pump -->
Runs: block `pump`, bench `pump`, design point `n8_t0.5_c10`, short form, model set `combined/sky130.lib.spice` (tt, ss, ff, sf, fs); one row a run (`make` writes them to build/measure; `speccheck --readme` prints this table).

| PVT point | view | Icp code 7 (uA) | Icp x R (V) | LSB (% Icp) | UP/DN over the swing, over 0.2-0.9 V of node voltage, worst of codes 4, 7, 11 (%) | UP/DN at code 7: over the swing, over 0.2-0.9 V of node voltage (%) | flatness, worst of codes 4, 7, 11 (%) | flatness at code 7 (%) | hand-off UP, DN max (x Icp) | leakage 125 C (% Icp) | static phase error (% Tref) | pulse pair's charge (fC) | pulse pair (% Tref) | start-up (us) | bias (uW) | C1 (fF) | C2 (fF) | R (MOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1.2V | pre | 0.998 .. 0.998 | 1.275 .. 1.276 | 12.3 | 55.5, 2.9 | 37.3, 1.8 | 43.4 | 31.4 | 1.98, 1.98 | 0.04 | 3.55 | -0.02 | 0.04 | 1.51 | 6.2 | 1791 .. 1791 | 22.3 .. 31.1 | 1.2778 .. 1.2778 |
| ss_85C_1.2V | pre | 1.015 .. 1.015 | 1.292 .. 1.293 | 12.3 | 69.3, 5.4 | 47.7, 2.4 | 51.5 | 38.5 | 1.98, 1.98 | 0.00 | 4.44 | -0.22 | 0.34 | 1.45 | 6.9 | 1792 .. 1792 | 23.6 .. 32.5 | 1.2737 .. 1.2737 |
| ff_-40C_1.2V | pre | 0.982 .. 0.982 | 1.255 .. 1.256 | 12.3 | 40.8, 1.7 | 27.0, 1.6 | 33.9 | 23.8 | 1.98, 1.98 | 0.31 | 2.61 | 0.17 | 0.28 | 1.61 | 5.6 | 1789 .. 1789 | 21.1 .. 30.0 | 1.2786 .. 1.2786 |
| sf_-40C_1.2V | pre | 0.907 .. 0.907 | 1.158 .. 1.159 | 11.9 | 56.5, 2.6 | 34.4, 1.4 | 44.1 | 29.3 | 1.99, 1.99 | 0.01 | 3.61 | -0.73 | 1.29 | 2.75 | 5.1 | 1790 .. 1790 | 19.2 .. 28.0 | 1.2775 .. 1.2775 |
| fs_85C_1.2V | pre | 1.087 .. 1.090 | 1.390 .. 1.393 | 12.2 | 61.1, 3.9 | 43.6, 2.3 | 46.9 | 35.9 | 2.08, 2.08 | 0.76 | 4.13 | 0.74 | 1.09 | 1.01 | 7.4 | 1789 .. 1789 | 27.0 .. 36.0 | 1.2785 .. 1.2785 |
| tt_27C_1.2V | post | 0.998 .. 0.998 | 1.281 .. 1.284 | 12.3 | 55.5, 2.9 | 37.3, 1.8 | 43.4 | 31.4 | 1.98, 1.98 | 0.02 | 3.55 | -2.49 | 3.99 | 1.43 | 6.2 | 1828 .. 1838 | 58.6 .. 60.8 | 1.2842 .. 1.2863 |
| ss_85C_1.2V | post | 1.015 .. 1.015 | 1.297 .. 1.300 | 12.2 | 69.3, 5.4 | 47.7, 2.4 | 51.5 | 38.5 | 1.98, 1.98 | 0.02 | 4.44 | -2.66 | 4.20 | 1.39 | 6.9 | 1837 .. 1847 | 60.2 .. 62.4 | 1.2788 .. 1.2809 |
| ff_-40C_1.2V | post | 0.982 .. 0.982 | 1.261 .. 1.263 | 12.3 | 40.8, 1.7 | 27.0, 1.6 | 33.9 | 23.8 | 1.98, 1.98 | 0.29 | 2.61 | -2.57 | 4.18 | 1.61 | 5.6 | 1827 .. 1837 | 56.7 .. 58.8 | 1.2845 .. 1.2866 |
| sf_-40C_1.2V | post | 0.907 .. 0.907 | 1.160 .. 1.162 | 11.9 | 56.5, 2.6 | 34.4, 1.4 | 44.1 | 29.3 | 1.99, 1.99 | 0.04 | 3.61 | -3.94 | 6.95 | 3.01 | 5.1 | 1829 .. 1838 | 52.0 .. 54.2 | 1.2791 .. 1.2811 |
| fs_85C_1.2V | post | 1.088 .. 1.090 | 1.397 .. 1.402 | 12.2 | 61.1, 3.9 | 43.6, 2.3 | 46.9 | 35.9 | 2.08, 2.08 | 0.74 | 4.13 | -1.53 | 2.24 | 1.25 | 7.4 | 1826 .. 1836 | 64.6 .. 66.7 | 1.2846 .. 1.2868 |
<!-- end -->

The pulse pairs (row `pump.qbal`, bench step 6): in lock the PFD turns UP and DN on together for its reset every
reference cycle, and the net charge Q they leave on the node is cancelled by a phase offset Q / Icp. The bench runs
node N/2 free on its own filter at code 7 from mid-rail, UP and DN (UPB and DNB with them) on together for 4 ns every
62.5 ns (16 MHz) with 150 ps edges, and reads a cycle's charge on the node's two plates (C2 v(node) + C1 v(FLT4), C1
and C2 from the AC fit) in the periodic state, beside a lone UP and a lone DN pulse; the row holds |Q| / (Icp x
62.5 ns) to 0.32 % of Tref, the design point's share for UP/DN imbalance over the reset (5 % x 4 ns / 62.5 ns; 0.2 fC
a cycle at 1 uA). With both enables at their rails the pair leaves -0.73 to +0.74 fC before layout (0.04-1.29 % of
Tref) and -1.5 to -3.9 fC after (2.2-6.9 %, the most at sf -40 C): after layout a lone DN pulse leaves 5.5-6.2 fC
beyond Idn x 4 ns against 1.7-2.0 before, its edges and UP's kicking the extracted bias lines (PBIAS 58 mV at UP's
edge). The row stands open; in lock UP leads DN, which adds to DN's charge, so the offset there is larger than this
open-loop figure (bench/pump/README.md). Its cross-check (row `pump.xqbal`, 10 %): the lone UP pulse into the node
held at mid-rail, its charge the hold source's, against the free node's plates: within 9.3 % at every point and view.

How far the pump is from the design point, from these runs (after layout the DC currents equal those before it:
the post view is C with coupling and no wire R, so what it adds is the extracted capacitance, which moves the
start-up by up to 10 % and the idle leakage, tens of pA, by up to a factor of 2): Icp at code 7 is 0.91-1.09 uA over the five points
(1.0 uA designed; lowest at sf -40 C, highest at fs 85 C), Icp x R 1.158-1.402 V (1.28 V designed, window
1.024-1.6 V). Each node's filter: C1 1789-1792 fF before layout and 1826-1847 fF after (1785 fF designed, window
1579-2002: the MiM and, after layout, its plate's wiring), R 1.274-1.279 MOhm before and 1.279-1.287 after (1.28
designed; 0.1-0.5 % under the model's line for eight legs of 21.73 um, row pump.xr), C2 52.0-66.7 fF after layout
(59.5 designed, window 52.7-66.7, held after layout only: before it the node carries no wiring, and reads
19.2-36.0 fF; open at sf -40 C and fs 85 C, above); the area 10217 um2 (budget 13052). The transient reads each
node's current within 2.5 % of DC at the five points before and after layout. The LSB 11.9-12.3 % of Icp (12.5 %), the trim monotonic at every point. At mid-swing the current is
flat and UP and DN agree: over 0.2-0.9 V of node voltage the mismatch is at most 1.7-5.4 % over codes 4, 7 and 11 (the
most at code 11, ss 85 C) and 1.4-2.4 % at code 7; read as logical level (an odd node's 0.2-0.9 V is 0.3-1.0 V of node
voltage) 7.4-21.8 % and 4.7-10.3 % (scratch runs at the five points before layout, bench/pump/README.md). At the
swing's ends it is not: within about 0.25 V of a rail the pushing half (source, switch and enable in series) runs
out of headroom, and at 0.1 V from a rail the mismatch reaches 41-69 % and the current falls 34-52 % from its
mid-rail value. Rows `pump.updn`, `pump.flat` and `pump.spe` are held over the node's whole swing (0.1 V short of
each rail: the loop locks wherever the active node has VCO gain, from about 0.4 V to the rail for both kinds of
node) and stand open with these figures; `pump.handoff` stands open at 1.98-2.07 x Icp (a node and its next pump
together at full current over half of the outgoing node's travel: study/pump and study/handoff, where a
level-shifted neighbour on the N switch brought its side to 1.54-1.66 x Icp but not the P side). Leakage at 125 C
is 0.00-0.76 % of Icp (limit 1 %), the bias starts within 1.0-3.0 us of the ramp's start (limit 5 us) and takes
5.1-7.4 uW.

## The VCO

`vco_n8` is a current-starved 5-stage ring tuned by the array's eight nodes, each an equal share, in the array's
inverting thermometer code (Allan thesis, section 4.2.1: every second node drives an active-low element; appendix B
gives the per-node steps and Kvco of the thesis' 60-node VCO). Every node drives the gate of a pair
of long NMOS in series (the node's device over a degeneration device gated by VDD, W 0.42 / L 12 um, m = 16/N): the
even nodes sink their current from the summing diode, the odd nodes from a diode whose mirror subtracts it, so
raising any node's logical level adds the same current. Both kinds of node are NMOS: a PMOS node device passes only
nA at mid-rail at -40 C on the slow corners. A base pair of the same devices sets code 0. The sum is mirrored into
the ring's starvers through a PMOS diode of 3 copies with three switched legs of 1, 2 and 5 copies (a leg is in
while its BAND bit is low): BAND2:BAND0 is a coarse band of 8 settings, a diode of 3 to 11 copies, x1.1 to x1.33
apart over x3.7. The span is set by the long form's two ends: the fast schematic at sf -40 C (code 0 at 65 MHz in
the slowest band of a binary 1-2-4 set, over 60.8) and the slow extraction at fs 125 C (code N at 117 MHz in the
fastest band but one); the 5 gives up the setting of 7 copies, where no point has its only covering band. Each ring
node carries an NMOS and a PMOS MOS capacitor and the inverters are m = 5, so the drawn wiring (10-18 fF a node)
slows the ring by about a third instead of the four times it did to a minimum ring; two inverters restore a
full-swing OUT. No proportional path: the loop's zero is the series R at each node (`ccploop design`). Drawn by
`ccpc` (`crates/ccp/src/cells/vco/`): 122.8 x 41.5 um (5098 um2; the loop model budgeted 1500 um2, the PLL's area
row is binding and is checked on the PLL's layout), CTRL0..CTRL7 on met2 along the top edge in node order, facing
the array; VSS and VDD on the side edges; BAND0..BAND2 and OUT on the bottom edge. Both DRC decks clean, LVS unique
with no property or pin error, R and C extracted.

`bench/vco_code` (its README says how) measures, in one ngspice run a PVT point, the code span in every band, the
staircase in the band it picks (the slowest that covers the `vco.range` row's ends, 57.6-140.8 MHz), each node's step and its quasi-static
local gain at mid-rail, power and duty at 100 MHz, dF/dVDD and the start-up, with three independent cross-checks
(frequency by period and by count, a ramp's integral against the step, the gain's sign against the code's).
Measured (short form, model set `combined/sky130.lib.spice`, VDD 1.2 V; `make figures` prints the full table,
every code beside its cross-checks; `make vco-long` every band at every code at the long form's 15 points):

<!-- speccheck --readme vco_code -->
Runs: block `vco`, bench `vco_code`, design point `n8_t0.5_c10`, short form, model set `combined/sky130.lib.spice` (tt, ss, ff); one row a run (`make` writes them to build/measure; `speccheck --readme` prints this table).

| PVT point | view | band | code span (MHz) | node step (MHz) | local gain (MHz/V) | power (uW) at (MHz) | duty (%) | dF/dVDD (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1.2V | pre | 1 | 37.5 .. 150.3 | 13.4 .. 14.7 | 10.7 .. 12.6 | 60.0 at 94.1 | 47.8 | 177 |
| ss_85C_1.2V | pre | 1 | 39.4 .. 141.5 | 11.6 .. 13.5 | 10.1 .. 11.7 | 49.8 at 95.2 | 49.3 | 140 |
| ff_-40C_1.2V | pre | 0 | 34.0 .. 153.0 | 12.9 .. 16.9 | 9.1 .. 13.2 | 78.0 at 94.4 | 46.3 | 227 |
| tt_27C_1.2V | post | 5 | 48.7 .. 152.3 | 10.9 .. 15.5 | 9.1 .. 12.8 | 82.5 at 105.4 | 50.3 | 234 |
| ss_85C_1.2V | post | 5 | 47.4 .. 130.2 | 8.3 .. 13.4 | 7.4 .. 11.8 | 68.0 at 96.3 | 51.9 | 181 |
| ff_-40C_1.2V | post | 4 | 43.2 .. 161.4 | 13.3 .. 15.7 | 10.0 .. 11.4 | 99.3 at 105.2 | 48.5 | 284 |
<!-- end -->

After layout the ring runs about a third slower (its wiring, 10-18 fF a node), and the bench picks a band three to six
steps up. At the first limits, restored this session, the VCO misses `vco.range` (no band covers 57.6-140.8 MHz at
ss 85 C after layout), `vco.power`, `vco.power_f` and both cross-checks: they stand in the unmet list as open rows
with their worst figures (issue 19 takes up the redraw). The loop predicted from these
(`make loop-vco`, `ccploop vco`): the design point's loop with the lowest and highest measured node gain, at the 8
and the 16 MHz reference.

<!-- ccploop vco: build/measure -->
From the same runs (`ccploop vco build/measure`):
```
# the loop of the design point (ccploop design) with the VCO's measured gain; before trim (pump at its nominal code)
# run                        kv 64-128 MHz/V    kv mid-rail MHz/V   bw3db kHz (8 MHz ref)  pm deg (8 MHz, sampled)  bw3db kHz (16 MHz)  pm deg (16 MHz)  icp uA  R MOhm  C1 pF  C2 fF
ff_-40C_1.2V/post                  11.98-12.97         10.02-11.44                343-438                     62.6             343-438             65.6   0.981  1.2850 1.8340  58.55
ff_-40C_1.2V/pre                   12.00-13.19          9.07-13.22                303-420                     65.3             303-420             67.9   0.981  1.2787 1.7891  26.35
ss_85C_1.2V/post                    6.93-10.09          7.36-11.80                255-412                     60.8             255-412             62.8   1.014  1.2794 1.8441  60.53
ss_85C_1.2V/pre                     9.64-11.24         10.07-11.66                327-386                     65.7             327-386             68.5   1.014  1.2737 1.7920  28.13
tt_27C_1.2V/post                    9.94-12.93          9.13-12.75                321-445                     62.4             321-445             65.0   0.998  1.2847 1.8349  59.72
tt_27C_1.2V/pre                    11.40-12.00         10.66-12.60                353-409                     66.2             353-409             69.3   0.998  1.2778 1.7912  27.23
```
<!-- end -->

### The band trim over the long form

`make vco-long` runs every band at every code at the long form's 15 points (five process corners at -40, 27 and
125 C, 1.2 V; spec/spec.toml `[conditions] long`), before and after layout, and prints every band's staircase
beside the cross-checks (30 runs, 53 minutes on 5 cores). The table below is from the long form as run for issue 6
(commit 66f3248, the deck and the range row of then, 60.8-134.4 MHz): it was not run again this session, after the
decks' guards and the range row's return to 57.6-140.8 MHz. Then the band the bench picked covered 60.8-134.4 MHz at all 30;
margins are 100 (60.8/f(code 0) - 1) and 100 (f(code N)/134.4 - 1). The least are 1.7 % (sf -40 C after layout, at
code 0: its span is x2.55 against the x2.21 the range needs, and no band centres it better) and 0.1 % (tt 27 C before
layout, at code N: the bench takes the slowest band that covers, and band 1 covers there with 11 % at both ends).
Model set `combined/sky130.lib.spice`:

<!-- vco-long: build/measure-long -->
| PVT point | view | band | code span (MHz) | margins (%) | node step (MHz) | local gain (MHz/V) | power (uW) | duty (%) |
|---|---|---|---|---|---|---|---|---|
| tt_-40C_1.2V | pre | 0 | 44.3 .. 159.1 | +37.3 / +18.4 | 13.5 .. 14.9 | 9.3 .. 10.6 | 63.6 at 102.3 MHz | 46.9 |
| tt_-40C_1.2V | post | 4 | 48.6 .. 145.9 | +25.2 / +8.6 | 10.5 .. 14.1 | 7.3 .. 9.6 | 82.8 at 100.9 MHz | 49.3 |
| tt_27C_1.2V | pre | 0 | 33.4 .. 134.5 | +82.0 / +0.1 | 11.9 .. 13.4 | 9.4 .. 11.5 | 64.2 at 104.5 MHz | 47.9 |
| tt_27C_1.2V | post | 5 | 48.7 .. 152.3 | +24.8 / +13.4 | 10.9 .. 15.5 | 9.1 .. 12.8 | 82.5 at 105.4 MHz | 50.3 |
| tt_125C_1.2V | pre | 3 | 33.9 .. 147.4 | +79.2 / +9.6 | 12.1 .. 15.9 | 11.1 .. 15.5 | 69.2 at 98.8 MHz | 49.4 |
| tt_125C_1.2V | post | 6 | 45.6 .. 150.6 | +33.4 / +12.1 | 11.0 .. 15.2 | 10.5 .. 14.3 | 88.6 at 103.5 MHz | 51.7 |
| ss_-40C_1.2V | pre | 0 | 54.5 .. 160.6 | +11.5 / +19.5 | 11.8 .. 14.6 | 7.6 .. 8.9 | 53.8 at 104.7 MHz | 48.4 |
| ss_-40C_1.2V | post | 5 | 57.7 .. 146.9 | +5.5 / +9.3 | 9.1 .. 13.8 | 5.9 .. 8.5 | 74.4 at 105.0 MHz | 51.1 |
| ss_27C_1.2V | pre | 0 | 45.5 .. 144.7 | +33.7 / +7.7 | 11.0 .. 14.1 | 8.7 .. 10.8 | 49.1 at 98.3 MHz | 48.7 |
| ss_27C_1.2V | post | 5 | 53.8 .. 137.9 | +13.1 / +2.6 | 8.5 .. 13.5 | 6.7 .. 10.6 | 69.4 at 101.4 MHz | 51.5 |
| ss_125C_1.2V | pre | 2 | 37.6 .. 142.7 | +61.5 / +6.2 | 12.3 .. 13.7 | 11.4 .. 12.5 | 52.5 at 95.8 MHz | 49.7 |
| ss_125C_1.2V | post | 6 | 52.4 .. 140.9 | +15.9 / +4.9 | 8.5 .. 14.8 | 7.9 .. 13.9 | 73.1 at 103.9 MHz | 52.3 |
| ff_-40C_1.2V | pre | 0 | 34.0 .. 153.0 | +78.6 / +13.8 | 12.9 .. 16.9 | 9.1 .. 13.2 | 78.0 at 94.4 MHz | 46.3 |
| ff_-40C_1.2V | post | 3 | 33.2 .. 138.4 | +83.1 / +2.9 | 12.4 .. 13.5 | 9.1 .. 10.4 | 101.4 at 100.9 MHz | 48.4 |
| ff_27C_1.2V | pre | 1 | 29.8 .. 137.0 | +103.8 / +1.9 | 11.0 .. 16.1 | 9.1 .. 14.8 | 80.3 at 105.7 MHz | 47.9 |
| ff_27C_1.2V | post | 4 | 33.9 .. 137.3 | +79.4 / +2.2 | 12.3 .. 13.3 | 10.6 .. 11.7 | 100.3 at 101.1 MHz | 49.8 |
| ff_125C_1.2V | pre | 4 | 40.1 .. 169.8 | +51.5 / +26.3 | 13.1 .. 18.8 | 12.3 .. 18.1 | 86.0 at 98.4 MHz | 49.4 |
| ff_125C_1.2V | post | 6 | 41.9 .. 157.3 | +45.0 / +17.0 | 13.4 .. 15.4 | 12.6 .. 14.9 | 108.9 at 100.8 MHz | 51.4 |
| sf_-40C_1.2V | pre | 0 | 58.1 .. 172.8 | +4.6 / +28.6 | 12.5 .. 15.5 | 11.6 .. 13.1 | 60.1 at 98.2 MHz | 51.4 |
| sf_-40C_1.2V | post | 5 | 59.8 .. 152.5 | +1.7 / +13.4 | 9.4 .. 13.7 | 8.9 .. 11.7 | 81.3 at 102.0 MHz | 54.1 |
| sf_27C_1.2V | pre | 0 | 51.4 .. 171.3 | +18.4 / +27.4 | 13.1 .. 16.3 | 12.9 .. 14.9 | 58.5 at 101.1 MHz | 50.7 |
| sf_27C_1.2V | post | 4 | 49.8 .. 135.2 | +22.1 / +0.6 | 8.7 .. 13.0 | 8.7 .. 12.1 | 74.3 at 96.7 MHz | 53.9 |
| sf_125C_1.2V | pre | 0 | 32.9 .. 146.7 | +84.7 / +9.2 | 12.2 .. 16.1 | 11.7 .. 16.2 | 61.8 at 99.6 MHz | 51.5 |
| sf_125C_1.2V | post | 5 | 48.0 .. 148.8 | +26.7 / +10.7 | 10.1 .. 15.5 | 10.3 .. 15.4 | 80.0 at 104.4 MHz | 54.0 |
| fs_-40C_1.2V | pre | 3 | 34.7 .. 152.4 | +75.1 / +13.4 | 12.8 .. 16.6 | 6.9 .. 10.4 | 65.4 at 93.6 MHz | 45.1 |
| fs_-40C_1.2V | post | 5 | 37.4 .. 138.6 | +62.4 / +3.1 | 11.8 .. 13.1 | 6.7 .. 7.6 | 86.3 at 97.1 MHz | 47.0 |
| fs_27C_1.2V | pre | 4 | 39.5 .. 154.7 | +54.1 / +15.1 | 13.1 .. 15.8 | 9.4 .. 12.5 | 65.9 at 94.6 MHz | 46.5 |
| fs_27C_1.2V | post | 6 | 41.0 .. 141.5 | +48.4 / +5.3 | 11.3 .. 13.4 | 8.5 .. 9.8 | 84.8 at 94.6 MHz | 48.3 |
| fs_125C_1.2V | pre | 5 | 45.5 .. 148.8 | +33.5 / +10.7 | 10.4 .. 14.1 | 9.5 .. 12.8 | 77.9 at 94.6 MHz | 47.8 |
| fs_125C_1.2V | post | 7 | 49.8 .. 145.8 | +22.2 / +8.5 | 10.5 .. 13.4 | 9.0 .. 12.1 | 101.4 at 99.5 MHz | 50.2 |
<!-- end -->

Outside the CI points two gains leave the `vco.kv_node` window (6.25-16.66 MHz/V), which is held at tt 27 C, ss
85 C and ff -40 C only: 18.1 MHz/V on node 7 at ff 125 C before layout (the band below it ends at 131 MHz, short of
134.4), and 5.9 at ss -40 C after layout. `ccploop vco build/measure-long` puts the design point's loop, before trim,
at 222-628 kHz and 58.5 deg or more (sampled, 8 MHz reference) at all 30; the pump's trim (issue 8) is there to pull
such ends in.

## The digital block (PFD, divide-by-8, pump drivers)

`pfd_div8` is described once, as sky130_fd_sc_hd instances and the nets between them (`crates/ccp/src/cells/pfd/
mod.rs`), and `ccpc` writes both its views from that description: structural Verilog (`pfd_div8.v`, with the cells'
power pins) and SPICE (`pfd_div8.spice`). Three dfxbp_1 make a ripple divide-by-8 of CKV, whose output leaves on a
buf_8 as FB; two dfrbp_1 with D tied high (conb_1) and a nand2_1 of the driven UP and DN make the tri-state PFD;
UP and DN leave on inv_2 from the flip-flops' Q_N into the array's N-stack enables, UPB and DNB on inv_8 from Q into
its P-stack enables (3.6 times the gate area). The kit's cells are instanced by reference only.

- Logic (`make logic`, `tests/logic/`): Icarus on the kit's own sc_hd models: the divider divides by exactly 8 over
  100 FB periods at 64 and 128 MHz; REF leading by 0.25-25 ns gives UP - DN equal to the lead to 1 ps, FB leading
  the mirror; every comparison ends in a reset; a 5 % frequency difference drives the right sign; UPB and DNB are
  the complements at every sample. Yosys (read_slang) reads the Verilog and writes SPICE, and netgen matches it with
  ccpc's SPICE instance for instance and net for net; four edited netlists (a moved net, REF/FB swapped in one
  view, Q/Q_N swapped, another driver size; patches on the Verilog view in `tests/cases/logic/`) must each fail to
  match. The 17 Icarus checks are held to their own planted bugs (`make logic-cases`, `tests/logic/cases.sh`): each
  patch of `tests/cases/logic/checks/` goes on a copy of `tests/logic` and the Verilog view, the testbenches that
  read a patched file run again, and exactly the checks the case names must fail, each other one pass: a divider
  dividing by 7 and by 9, the PFD's reset removed, a start without a load; an edge the watch or a testbench reads
  1.001 ps late and early at one phase point (each term of each check: fails) and 0.999 ps (passes), the on-time
  ratio at 3.999 (fails) and 4.001 (passes), one complement sample wrong, the watch stopped at 10000 samples (fails)
  and 10001 (passes). Each tolerance is one named constant in its testbench (`TOL`, `RATIO`, `MIN_SAMPLES`); a wait
  for FB that never ends is cut short by a bound in simulated time and fails. 55 cases, two at a time.
- Layout (`crates/ccp/src/cells/pfd/layout.rs`): one row of the cells by reference on the 0.46 um site grid with
  tapvpwrvgnd_1 at most 14 um apart, routed by the compiler on li, met1 and met2 (each pin an mcon and a met1 pad on
  its li shape clear of the cell's own met1, a met2 column into a channel of met1 trunks), 71.3 x 6.6 um (472 um2,
  `views/pfd_div8.lef`); inputs on the left edge, outputs on the right, facing the array. Magic `drc(full)` and
  KLayout (on a copy with the kit's sc_hd GDS merged in) report 0; netgen matches the extraction against ccpc's
  SPICE joined to the kit's sc_hd SPICE with no property or pin error; R and C are extracted.
- Bench `bench/pfd_div` (its README says how): transistor level with the kit's sc_hd SPICE and the combined models
  (model set `combined/sky130.lib.spice`), the real CCP array of the build on the four lines, at tt 27 C, ss 85 C and
  ff -40 C, and ss -40 C for the divider, before and after layout. It measures the divider's top clock by a
  count-limited bisection, the PFD's transfer (slope, offset, dead zone, sense) from 15 time differences, the reset
  pulse, each line's skew against its complement and the width distortion (a complement's on-time less its line's,
  what moves the lock point), the power at 100 MHz, and cross-checks the charge one array node takes from the PFD
  (C dV) against the array's own pump current times the measured on-times.

<!-- speccheck --readme pfd_div -->
Runs: block `pfd`, bench `pfd_div`, design point `n8_t0.5_c10`, short form, model set `combined/sky130.lib.spice` (tt, ss, ff); one row a run (`make` writes them to build/measure; `speccheck --readme` prints this table).

| PVT point | view | divider top (MHz) | slope | offset (ps) | dead zone (ps) | reset (ns) | skew UP, DN (ps) | width UP, DN (ps) | power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1.2V | pre | 861 | 1.018 | -1 | 5 | 1.14 .. 1.22 | 270, 264 | 88, 63 | 9.8 |
| ss_85C_1.2V | pre | 664 | 1.024 | 1 | 5 | 1.42 .. 1.51 | 273, 266 | 80, 51 | 9.8 |
| ff_-40C_1.2V | pre | 1024 | 1.019 | -3 | 5 | 1.00 .. 1.08 | 265, 263 | 86, 62 | 9.7 |
| ss_-40C_1.2V | pre | 256 | - | - | - | - | - | - | - |
| tt_27C_1.2V | post | 512 | 0.912 | 151 | 5 | 2.90 .. 3.42 | 202, 37 | -141, 63 | 18.3 |
| ss_85C_1.2V | post | 395 | 0.881 | 146 | 10 | 3.51 .. 3.76 | 178, 9 | -174, 3 | 18.3 |
| ff_-40C_1.2V | post | 583 | 0.956 | 165 | 5 | 2.59 .. 2.84 | 250, 77 | -190, 42 | 18.1 |
| ss_-40C_1.2V | post | 146 | - | - | - | - | - | - | - |
<!-- end -->

Before layout every row passes. After extraction the cells run about (the kit's sc_hd netlists carry no junction areas) and the offset, the width distortion, the slope and the divider's
margin at ss -40 C miss; their post view is an open view (`open_views`: measured and printed every
run, a miss there is unmet rather than failed, no release while one stands; the pre view still gates). The reason
held since issue 7, that the post runs did not reproduce, no longer stands (an independent run found them
reproducible with the harness's `.ic`); issue 16 takes the rows back to gating after layout and draws the matched
paths. The divider's bisection now stops at 6 steps and searches no clock below 128 MHz, and the PFD runs only at
the PFD rows' points (tt 27, ss 85, ff -40 C), so at ss -40 C only the divider's figures are written.

## Layout of the repository (the flow a designer follows)

| folder | step |
|---|---|
| `spec/spec.toml` | the specification table as data: the brief's 6 binding and 3 stretch rows, our block rows with reasons (each names its bench, block, PVT points and views), and the conditions: the named PVT points and the long form's axes |
| `libs/layout` | the layout kernel, knowing no kit: geometry, all 8 orientations, cells whose ports are declared once with direction and use, instances of cells drawn elsewhere (sc_hd by reference), GDS (gds21) and LEF (lef21) writers |
| `pdks/sky130` | the kit's values: layers, design rules, contacts and vias, sc_hd references, the kit check (`nokit`) |
| `crates/ccp` | the compiler `ccpc` (the designs): `cells/` (one cell a file: `stack.rs`, `cap.rs`, `slice.rs`; `xres.rs`, a series xhrpoly resistor; `pump/`, the pump block: `slice.rs`, `bias.rs`, `top.rs`, `harness.rs`), `tiler.rs`, `netlist.rs` |
| `crates/loopmodel` | hand analysis, `ccploop`: `linear.rs` (L(s) from the active node), `net.rs` (each way of making the zero), `closed.rs` (second-order closed forms), `handoff.rs` (node step, hand-off spread, the VCO bench's table), `timesim.rs` (behavioural loop), `stepresp.rs` (the cross-check), `thesis.rs`, `plot.rs` (plotters, SVG), `process.rs` (the kit's MiM and xhrpoly values), `design.rs` (the design point) |
| `crates/spec` | `speccheck`: the run point (`run.rs`), the benches as plug-ins (`benches/`, one file a bench: its block, figures, figures table and passing gate-case file), the table, the unmet list, the gate cases, the Makefile's conditions (`makevars.rs`) |
| `crates/ccp/src/cells/vco/` | the VCO, one cell a file: `tune.rs` (the tuning and base pairs as a dense array of vertical long-L columns), `mirror.rs`, `bias.rs` (the band legs), `stage.rs` (a starved inverter with its node's MOS capacitors), `buf.rs`, `top.rs` (floorplan, routing, pins); `cells/mos.rs` draws any chain of 1 to 4 lvt devices with its taps, and what more than one block uses lives beside it: `cells/mos/route.rs` (met1/met2 paths, and met3/met4 `Routes` with a net-aware spacing check), `cells/mos/placed.rs` (placed chains and their helpers); `crates/ccp/tests/modules.rs` holds every block folder off every other's |
| `bench/` | one folder a bench, one ngspice deck with its `.control` script each (`cp_gain`: the charge-pump gain, thesis Figure 4.9 procedure; `vco_code`: the VCO against its code; `pfd_div`: the digital block; `pump`: the pump block); `run_bench.sh` runs one at one run point |
| `signoff/` | Magic DRC (`drc(full)`), KLayout DRC (feol, beol, offgrid), Magic extraction (flat; devices for LVS, R and C for PEX), netgen LVS |
| `tests/` | `run.sh` (README's test command), `faults.sh` (planted faults, each a patch on a copy), `mutants.sh` (planted changes in the loop model, the same way), `logic/` (the digital block's logic checks); `cases/` holds the inputs the kit writes (the planted bugs as patches under `faults/`, `mutants/` and `logic/`, gate cases, a frequency-table example) |
| `docs/loop/` | the thesis comparison as `ccploop compare` writes it (table and SVG plots), checked against the tool |
| `study/` | design studies ahead of a block (issue 15): `rc/` (the node's xhrpoly resistor and MiM from the kit's models, MiM stackings on both DRC decks, LVS of resistor legs), `pump/` (the pump slice and its bias with the 4-bit trim at schematic level, at the five PVT points), `handoff/` (a level-shifted neighbour on the pump's N hand-off switch), `nodec/` (each pump node's capacitance, C1 and R after layout by ngspice probes on the R+C and on a C-only extraction: C2's size, and the R+C view's double-counted coupling); each README names its runs and what it did not do; the pump block is drawn from `pump/`'s schematic |
| `views/` | the committed small views of the default blocks (LEF, schematic netlist and port declaration of `ccp_array_n8`, `vco_n8`, `pfd_div8` and `ccp_pump_n8`), checked against the compiler |

The compiler writes, into the build folder: `ccp_array_nN.spice` (schematic), `ccp_array_nN.gds` (whole
hierarchy, for the tools), `ccp_array_nN.lef`, `ccp_array_nN.harness.spice` (bench instances), and one SPICE and
one GDS file a cell under `cells/`. GDS, waveforms and extraction output are never committed.

## Sign-off, as run

- DRC: Magic `drc(full)` = 0 boxes, and `sky130A_mr.drc` with feol, beol and offgrid on = 0 items plus the kit's
  own grid check (`ccpc grid FILE.gds TOP`: every vertex of every shape on every layer, every placement and every
  text of the GDS on the 5 nm grid; Magic snaps off-grid input and checks the snapped copy, and the KLayout deck's
  off-grid section covers some layers only), counted into `drc_klayout_errors`. Magic's DRC fails, writing no
  figure, on a GDS missing or cut short, a top cell absent or empty, a cell placed by reference that neither the
  file nor the kit's sc_hd holds, and any line of its log it does not print on a clean read ("snapped to grid"
  among them); it takes the top's extent after the kit's cells are loaded (before, a cell placed by reference is a
  1 x 1 placeholder and its faults go unchecked). KLayout's report is read as XML: a missing input or report, a
  report without its categories or items, or an item it cannot read fails. `tests/drc_guards.sh` garbles each input
  and must see each fail, with the clean blocks passing.
- **Rules only one DRC deck checks.** Both decks run on every block and `make drc` fails on either's error, but
  the two decks are not the same rule set: a rule one deck alone checks has one checker, and a fault against it is
  seen by that deck only. `signoff/rules_only_one.sh` compares the rule names of Magic's full deck (`sky130A.tech`,
  drc(full)) with the checks KLayout's `sky130A_mr.drc` ran (a sign-off report's categories, feol, beol and offgrid
  on); on the pump block's report of the default build (N=8; the other blocks' give the same) it reads 172 names
  in Magic's deck, 140 in KLayout's, 81 in both, 91 in Magic's alone, 59 in KLayout's alone. It compares names
  only: a rule both name may differ in value or scope, and a rule may be checked under another number (Magic's
  licon.1 is the contact's width, which KLayout calls licon.3).
  - Magic's alone, because Magic checks relations between the devices and contacts it derives (a gate is poly
    over diffusion, a poly contact is licon on poly), which the KLayout deck checks layer by layer and mostly not:
    poly contact to diffusion (licon.14, 0.19 um) and to p-diffusion (licon.9, with psdm.5a: 0.235 um),
    diffusion contact to gate (licon.11), licon.1b, .1c, .5a-c, .7, .8, .8a, .10, .16; poly to diffusion
    (poly.4), poly.1b, .5-.9, .11, .13; the diffusion and tap rules difftap.4, .5, .8-.11, .14-.17, .19-.23, the
    wells' nwell.4, .5a, .7, .8, dnwell.3, .5 and latch-up LU.2, LU.3 (Magic's full deck; KLayout's has no tap or
    latch-up rule); the butted-junction and tap-area implant rules nsdm.5a, .5b, .10b, psdm.5a, .5b, .10b
    (Magic's nsd/psd); lvtn.3a, .3b, .4b, .9, .10; capm.8, cap2m.8, via2.4a; and rules of devices and layers the
    kit does not draw (hvi.5, hvntm.3, hvtp.4, denmos, depmos, var, varac, tunm.6a, .8, photo.2-4, rpm.3, .6, .7,
    .9, rdl.1-3, .6).
  - KLayout's alone, because the KLayout deck checks each layer's own width, spacing and enclosure, where Magic
    reads the implants and npc into its device and contact types (and writes them back from those) and names no
    such rule for them: the implants (nsdm.1-.4, .6, .6a, psdm likewise, nsdm_psdm_overlap), npc.1, .2, lvtn.1a,
    .2, hvtp.1, .2, hvtr.1, .2, ncm.1, .2a, and
    layers the kit does not draw (ldntm, thkox, tunm.1, .2, pwde, rpm.1a, .2, urpm, nsm, hvi.1, .2a, pad.2,
    dnwell.1, nwell.6, .9); and licon.3-.6, ct.4, li.8, m1.4a, m2.4, m3.7, m4.7, m5.7, via2.5, capm.2b, cap2m.2b,
    the off-grid check x.1b (beside which the kit's own grid check runs, `ccpc grid`) and x.2c.
  The planted fault `pump_polycont_diff` shows one: an n-diffusion 0.145 um from a poly contact (licon.14 asks
  0.19 um) gives Magic 28 boxes (16 licon.14, 12 poly.4) and KLayout 0; `make drc` fails by Magic alone.
- LVS: Magic's flat device extraction against the compiler's netlist, netgen with `sky130A_setup.tcl`: unique
  match, no pin mismatch, no property error (W, L, MiM W/L); the errors are counted one by one from netgen's
  report, and `make lvs` fails on any of them. `make drc` and `make lvs` run every block's check whatever another block's gives, print one verdict a block (and deck: `drc <block> magic|klayout: PASS|FAIL ...`, `lvs <block>: PASS|FAIL ...`) and the count, and fail if any fails (`signoff/gate.sh`). A check that cannot run is a FAIL: its result file missing, one a failed run left behind (make could not bring it up to date), a line or value the gate does not read. `tests/signoff_guards.sh` cuts the array's GDS short in a copy of the build and requires both gates to fail with every other block's PASS still printed; `tests/lvs_damage.sh` requires the same of each block's LVS damage. netgen pairs top-level pins by name, never by position (two ports
  swapped in a `.subckt` line match there), so each block's ports are declared once: `ccpc` writes `<top>.ports`
  (position, name, direction, use) from the top cell's declaration, and LVS holds the schematic's `.subckt` line
  (names and order) and the layout's pin names to it (`lvs_port_errors`, gated like the others). A block of kit
  cells is compared with the kit's netlists of the cells it does not define itself (netgen keeps the first of two
  definitions and ignores the second, so the whole library prepended would hide a design's own copy of a cell).
  A report, log or netlist the scripts cannot read (no "Final result", a line of a pin table or property list or
  of the final result netgen does not write there, a Magic read error, a GDS cut short) fails: it is never a
  result. Beside netgen, `signoff/fingers.awk` holds each finger of the block's own devices to a schematic finger
  within 1 % on W and L (netgen's setup adds parallel widths before it applies its 1 %, so one finger of m could
  move by about m x 1 % and pass): `lvs_finger_errors`, gated like the others; the kit cells' fingers are paired off
  the layout and left to the kit's setup. `tests/lvs_damage.sh` splits one finger of each block's widest
  multi-finger device at W x1.015 (it must fail by `lvs_finger_errors` alone, netgen matching) and at x1.005 (it must
  pass): the VCO's starver (3.67 um, m = 7) and the pump's PSB (8 um, m = 2); the array and the digital block have no
  device of m >= 2 of their own, and the split edits the cell's definition, so every instance of it carries the
  finger. `tests/lvs_damage.sh` damages copies of each block's schematic (one transistor's W just past netgen's
  1 % tolerance, two like ports swapped) and requires `make lvs` to fail and `make drc` to pass; `tests/
  signoff_guards.sh` removes or garbles each input of LVS and extraction.
- PEX: Magic, flat, R and C (Magic's nominal RC corner, the only one it has; paired with every device corner),
  written whole (`pex/<top>.rc.spice`). The benches' post view of the VCO shorts the resistors under 1 kOhm (with
  the 30 fF or less of a node, RC under 30 ps, below the benches' 40-50 ps step) and merges what is then in parallel
  (`signoff/pex_reduce.awk`): 308 devices and 3,600 capacitors become 98 and 260, and a run takes minutes, not
  hours. The array's and the digital block's post views short the resistors under 100 ohm (RC far under a ps; the
  array's pump currents move by 0.2 % at most against the whole extraction, cp_gain at tt 27 C, and the run is four
  times faster without the fractions of an ohm). Extracted ports are put in the declared order (`<top>.ports`); a
  layout whose pin names are not the declared ones fails extraction.
- **Magic's R+C extraction counts coupling twice.** Its `extresist` adds every coupling capacitor of a node it splits
  to that node's capacitance to ground as well, while `ext2spice` still writes the coupling capacitor (Magic issue
  550, "extresist converts coupling capacitance to substrate capacitance and can double-count preserved coupling
  caps", open). On `ccp_pump_n8` (study/nodec run NC1, before the end nodes' C2 were resized) the extracted
  capacitors summed to 2452 fF in the R+C view against 1247 fF extracted with capacitance and coupling alone, and a
  node read 84.9 fF against 59.5 fF. So the pump block's post view is Magic's flat extraction with capacitance and
  coupling and no wire R (`signoff/extract.sh` MODE `pexc`, Makefile `PEX_MODE_pump`): its lines carry microamps,
  and the 1 kOhm reduction it had before kept no wire resistor on a current path (Icp within 0.09 % of the view that
  keeps them from 100 ohm, tt 27 C). The array's, the VCO's and the digital block's post views are still R+C
  (`pex`) and carry the double count: their figures after layout see more capacitance than the layout has (not
  measured for them here; the VCO's and the digital block's post views are issues 19 and 16). `tests/signoff_guards.sh`
  holds each post view to its mode (a pexc view has coupling capacitors and no wire resistor, a pex view wire
  resistors) and fails a mode that is none of the three.
- Post-layout: the same decks on the extracted netlists at every PVT point.
- Planted faults: each a patch applied to a copy of the project, which sign-off, the benches or the logic checks
  must catch in every test run (the list is under "Planted bugs" below).
- Missing data: a row of a bench that exists (cp_gain, vco_code, pfd_div, pump, sign-off) fails when a point, a
  view, a cell or a key is missing; only rows of benches not written yet (the PLL's) stand in the unmet list
  unmeasured. A deck writes no figure from a measurement that failed (`tests/deck_guards.sh` runs each deck on a
  block that does not switch), and every measure file ends with `run_end <count>`: a file cut short is refused.

## Planted bugs

Every planted bug is a patch (a unified diff, applied with `git apply`, which allows no fuzz) whose first lines say
that it is a deliberate test bug, what it breaks and which check must catch it. The scripts apply it to a copy of
the project (its files as git lists them, with a cargo target seeded from the tree's, one target folder a copy),
never to the project itself: no code path of the product, no switch and no knob, exists for a fault. A patch that
no longer applies exactly fails the test run, and each list is fixed in its script (a patch in a folder that no
list names fails too). `make test` runs them all on every run: `tests/faults.sh` (section 6 of `tests/run.sh`; two
faults at a time, each built by the copy's own make with `B=build`, its rows checked by the copy's `speccheck`),
`tests/logic/run.sh` and `tests/logic/cases.sh` (section 8, `make logic` and `make logic-cases`) and
`tests/mutants.sh` (section 7). Unless a knob is named, a fault builds the default design point (N = 8) and runs its
block's sign-off, plus one bench run at tt 27 C: before layout for damage in the design, after it for damage in the
layout only. A row "caught" fails by its value (the unmet list
says `fails:`), not by a run left out.

| patch | what it damages | what must catch it |
|---|---|---|
| `tests/cases/faults/pullup_quarter.patch` | slice 2's pull-up (the P stack, an even node's UP pump) at a quarter of its width (1.8 -> 0.45 um), in netlist and layout | `blk.updn`, `blk.handoff`, `blk.iup` (cp_gain, before layout), `make check-measured`; DRC and LVS still pass |
| `tests/cases/faults/short_nodes.patch` | adjacent nodes 1 and 2 bridged in met2, layout only | `blk.lvs`, `make lvs`; both DRC decks still pass |
| `tests/cases/faults/open_cap.patch` | node 2's via2 into its MiM plate left out, layout only | `blk.lvs`, `make lvs`; `blk.cnode`, `blk.slope` (cp_gain, after layout); DRC still passes |
| `tests/cases/faults/spacing_cut.patch` | a met1 tab 0.135 um from the VDD rail, just past m1.2 (0.14 um) | `blk.drc_magic`, `blk.drc_klayout`, `make drc`; LVS still passes |
| `tests/cases/faults/spacing_at_rule.patch` | the same tab at exactly 0.14 um: the passing twin of the spacing cut | nothing may: both DRC decks report 0, LVS a unique match with no property or pin error |
| `tests/cases/faults/swap_updn.patch` | UP/UPB and DN/DNB swapped where they enter the array, in netlist and layout | `blk.iup`, `blk.idn` (cp_gain, before layout), `make check-measured` (and `blk.order`, not measured: no node crosses, so the deck writes no crossing time); DRC and LVS still pass |
| `tests/cases/faults/sch_w_double.patch` | slice 1's P-stack switch at twice its width, netlist only (N = 4) | `blk.lvs` by its property error alone (`lvs_property_errors 1`, unique match, no pin error), `make lvs` |
| `tests/cases/faults/sch_l_skew.patch` | slice 2's N-stack enable 1.4 % longer (3 -> 3.042 um, past netgen's 1 %), netlist only | `blk.lvs` (`lvs_property_errors 1`, unique match, no pin error), `make lvs` |
| `tests/cases/faults/narrow_diff.patch` | slice 1's P-stack diffusion at 90 % of its width (1.8 -> 1.62 um), layout only | `blk.lvs` (`lvs_property_errors 2`: both devices on it, unique match, no pin error), `make lvs` |
| `tests/cases/faults/mim_grow.patch` | node 1's MiM drawn 10 x 10.5 um, layout only | `blk.lvs` (`lvs_property_errors 1`, unique match, no pin error), `make lvs` |
| `tests/cases/faults/vco_node_open.patch` | vco_n8: node 3's tuning device drains into a net of its own, in schematic and layout | `vco.df_node`, `vco.step_spread` (vco_code, before layout), `make check-measured`; DRC and LVS still pass |
| `tests/cases/faults/vco_ctrl_open.patch` | vco_n8: node 2's CTRL pin joined to no gate, layout only | `vco.lvs`, `make lvs`; both DRC decks still pass |
| `tests/cases/faults/div_clk_open.patch` | pfd_div8: divider flip-flop 1's clock pin left without its mcon, layout only | `pfd.lvs`, `make lvs`; both DRC decks still pass |
| `tests/cases/faults/pfd_swap.patch` | REF and FB swapped at the PFD's flip-flop clocks, in netlist, Verilog and layout | `pfd.sense`, `pfd.slope`, `pfd.deadzone` (pfd_div, before layout), `make check-measured`, and all four Icarus sense checks (tests/logic); DRC, LVS and the views' equivalence still pass |
| `tests/cases/faults/pump_ctrl_open.patch` | ccp_pump_n8: node 2's track left without its via on slice 2's NODE riser, layout only | `pump.lvs`, `make lvs`; both DRC decks still pass |
| `tests/cases/faults/pump_pullup_quarter.patch` | ccp_pump_n8: every slice's P current source (PSA and PSB, the pull-up) at a quarter of its width, in netlist and layout (the brief's pull-up fault on the new cells) | `pump.icp_r` (1.277 to 0.822 V), `pump.xtrim`, and past the clean build's worst on the open rows `pump.updn`, `pump.spe` (3.54 to 5.77 % of Tref), `pump.handoff` (pump bench, before layout), `make check-measured`; DRC and LVS still pass (`pump.icp` does not: the quarter source still pumps 0.64 uA, inside 0.59-1.84) |
| `tests/cases/faults/pump_trim_stuck.patch` | ccp_pump_n8: trim bit TRIM2 stuck at 0 (its DAC leg's switch gate on VSS), in netlist and layout | `pump.trim_mono` (a step of -4.15 LSB), `pump.trim_lsb`, `pump.icp`, `pump.icp_r` (pump bench, before layout), `make check-measured`; LVS (a unique match) and DRC still pass |
| `tests/cases/faults/pump_swap_updn.patch` | ccp_pump_n8: the slices' UP and DN enables swapped, in netlist and layout | `pump.icp`, `pump.icp_r` (the currents' sense), `pump.updn` past the clean build's worst (pump bench, before layout), `make check-measured`; DRC and LVS still pass |
| `tests/cases/faults/pump_mirror_half.patch` | ccp_pump_n8: the bias's PBIAS mirror device (RPSB) drawn at half its W, layout only | `pump.lvs` by its property error alone (`lvs_property_errors 1`, unique match, no pin error), `make lvs`; both DRC decks still pass |
| `tests/cases/faults/pump_short_nodes.patch` | ccp_pump_n8: adjacent nodes 1 and 2 bridged in met2, layout only | `pump.lvs`, `make lvs`; both DRC decks still pass |
| `tests/cases/faults/pump_open_cap.patch` | ccp_pump_n8: node 2's via2 from its zero resistor's FLT route into C1's plate left out (the brief's opened node capacitor on the new cells), layout only | `pump.lvs`, `make lvs`; both DRC decks still pass. After layout the pump bench writes no filter figure (the cut-off plate is a net of capacitors alone, which leaves the simulation's DC solution singular: every node's fit is refused, so `pump.c1` misses by want of data, not by value; a run of the fault at tt 27 C). That it breaks the phase margin is the ledger's `fault.open_cap_pm` (the PLL's loop-gain bench) |
| `tests/cases/faults/pump_mim_grow.patch` | ccp_pump_n8: node 6's C1 MiM drawn 29.725 x 30.125 um (L +1.35 %, past netgen's 1 %), layout only | `pump.lvs` by its property error alone (`lvs_property_errors 1`, unique match, no pin error), `make lvs`; both DRC decks still pass. Node 6, not node 1: with node 0's, 1's or 2's C1 grown netgen paired the block with its mirror image (node k with N-1-k, UP/DN exchanged) and failed on pins besides the property, which would not show that the property error alone catches it |
| `tests/cases/faults/pump_spacing_cut.patch` | ccp_pump_n8: a met1 tab from node 1's resistor's A riser 0.135 um from its SUB strip, just past m1.2 (0.14 um) | `pump.drc_magic`, `pump.drc_klayout`, `make drc`; LVS still passes |
| `tests/cases/faults/pump_spacing_at_rule.patch` | the same tab at exactly 0.14 um: the passing twin | nothing may: both DRC decks report 0, LVS a unique match with no property or pin error |
| `tests/cases/faults/pump_polycont_diff.patch` | ccp_pump_n8: in the odd slices, an n-diffusion island 0.145 um above the UP/DN enable's first poly contact (licon.14: 0.19 um; also 0.065 um from its poly, poly.4: 0.075 um), layout only | `pump.drc_magic`, `make drc` (Magic alone: 28 boxes, 16 licon.14 and 12 poly.4); `pump.drc_klayout` must pass (`drc_klayout_errors 0`: the kit's KLayout deck has neither rule), LVS a unique match with no property or pin error |
| `tests/cases/logic/moved_net.patch` | pfd_div8.v (the Verilog view ccpc writes): the reset nand's B input moved from DN to DNB | `tests/logic/equiv.sh`: the two views must not match |
| `tests/cases/logic/swapped_clocks.patch` | pfd_div8.v: REF and FB swapped at the PFD's clocks in the Verilog only | `tests/logic/equiv.sh` |
| `tests/cases/logic/swapped_pins.patch` | pfd_div8.v: the last divider flip-flop's Q and Q_N swapped | `tests/logic/equiv.sh` |
| `tests/cases/logic/other_cell.patch` | pfd_div8.v: the UPB driver an inv_4 instead of the inv_8 | `tests/logic/equiv.sh` |
| `tests/cases/logic/checks/div7.patch` | pfd_div8.v: the divider divides by 7 (XDIV0 reset in state 1: 0 -> 1 -> 2 on one CKV edge; FB still high for 4 edges) | `tests/logic/cases.sh`: tb_div8's divide-by-8 checks at 128 and 64 MHz; what follows from FB's period: tb_pfd_phase's FB timing, both senses, equal edges and one pulse each, tb_pfd_freq's 'REF faster'; every other check passes |
| `tests/cases/logic/checks/div9.patch` | pfd_div8.v: the divider divides by 9 (a dfxbp remembers state 1 and holds Q0 low for one edge: state 2 lasts two CKV periods) | the same, with tb_div8's duty and delay check by its count of FB periods (90 of 100) and tb_pfd_freq's 'REF slower' instead of 'REF faster' |
| `tests/cases/logic/checks/reset_removed.patch` | pfd_div8.v: the reset nand's B input tied low: the PFD never resets after the forced start | tb_pfd_phase's both senses, equal edges, reset after every comparison and reset pulse (never both high and low again: its lower side), tb_pfd_freq's both senses and reset pulse; start, FB timing, complements and the divider pass |
| `tests/cases/logic/checks/lead_up_late_1001.patch`, `tests/cases/logic/checks/lead_up_early_1001.patch`, `tests/cases/logic/checks/lead_up_late_0999.patch`, `tests/cases/logic/checks/lead_up_early_0999.patch` | pfd_watch.v (what the checks read): UP's falling edge at the 12.34 ns lead read 1.001 ps late, early; the twins 0.999 ps | tb_pfd_phase's REF-leading sense check (UP - DN equal to the lead to 1 ps, TOL) fails the 1.001 ps ones alone; the 0.999 ps twins pass every check |
| `tests/cases/logic/checks/lead_reset_late_1001.patch`, `tests/cases/logic/checks/lead_reset_early_1001.patch`, `tests/cases/logic/checks/lead_reset_late_0999.patch`, `tests/cases/logic/checks/lead_reset_early_0999.patch` | pfd_watch.v: both falling edges at the 12.34 ns lead read 1.001 ps late, early (the difference exact, the reset width off); twins 0.999 ps | the REF-leading sense check by its reset-width term alone; the twins pass |
| `tests/cases/logic/checks/lag_dn_late_1001.patch`, `tests/cases/logic/checks/lag_dn_early_1001.patch`, `tests/cases/logic/checks/lag_dn_late_0999.patch`, `tests/cases/logic/checks/lag_dn_early_0999.patch` | pfd_watch.v: DN's falling edge at the 12.34 ns lag read 1.001 ps late, early; twins 0.999 ps | tb_pfd_phase's FB-leading sense check alone; the twins pass |
| `tests/cases/logic/checks/lag_reset_late_1001.patch`, `tests/cases/logic/checks/lag_reset_early_1001.patch`, `tests/cases/logic/checks/lag_reset_late_0999.patch`, `tests/cases/logic/checks/lag_reset_early_0999.patch` | pfd_watch.v: both falling edges at the 12.34 ns lag read 1.001 ps late, early; twins 0.999 ps | the FB-leading sense check by its reset-width term alone; the twins pass |
| `tests/cases/logic/checks/zero_up_late_1001.patch`, `tests/cases/logic/checks/zero_up_early_1001.patch`, `tests/cases/logic/checks/zero_up_late_0999.patch`, `tests/cases/logic/checks/zero_up_early_0999.patch`, `tests/cases/logic/checks/zero_dn_late_1001.patch`, `tests/cases/logic/checks/zero_dn_early_1001.patch`, `tests/cases/logic/checks/zero_dn_late_0999.patch`, `tests/cases/logic/checks/zero_dn_early_0999.patch` | pfd_watch.v: UP's, then DN's, falling edge at equal edges read 1.001 ps late, early; twins 0.999 ps | tb_pfd_phase's equal-edges check (both the reset width to 1 ps) alone; the twins pass |
| `tests/cases/logic/checks/both_late_1001.patch`, `tests/cases/logic/checks/both_late_0999.patch` | pfd_watch.v: the 10th time UP and DN are high together read as ending 1.001 ps late; twin 0.999 ps | both reset-pulse checks (tb_pfd_phase, tb_pfd_freq: at most the reset delay + 1 ps) alone; the twin passes |
| `tests/cases/logic/checks/compl_upb_one.patch`, `tests/cases/logic/checks/compl_dnb_one.patch` | pfd_watch.v: UPB, then DNB, read inverted at one sample (the 5000th) | both complement checks (tb_pfd_phase, tb_pfd_freq) alone |
| `tests/cases/logic/checks/samples_10000.patch`, `tests/cases/logic/checks/samples_10001.patch` | pfd_watch.v: the watch stops after 10000 samples; twin after 10001 | both complement checks (they want more than MIN_SAMPLES, 10000) alone; the twin passes |
| `tests/cases/logic/checks/fb_late_1001.patch`, `tests/cases/logic/checks/fb_early_1001.patch`, `tests/cases/logic/checks/fb_late_0999.patch`, `tests/cases/logic/checks/fb_early_0999.patch`, `tests/cases/logic/checks/fb_twice.patch` | tb_pfd_phase.v: FB's rising edge at comparison 6 read 1.001 ps late, early (twins 0.999 ps); counted twice | tb_pfd_phase's 'FB rose once and on time' (to 1 ps) alone; the twins pass |
| `tests/cases/logic/checks/ends_up_high.patch`, `tests/cases/logic/checks/ends_dn_high.patch`, `tests/cases/logic/checks/ends_two_pulses.patch` | tb_pfd_phase.v: UP, then DN, read high at the end of one comparison (a reset missing once); a second UP pulse counted | tb_pfd_phase's 'comparisons end with UP and DN low after one pulse each' alone |
| `tests/cases/logic/checks/freq_fast_3999.patch`, `tests/cases/logic/checks/freq_fast_4001.patch`, `tests/cases/logic/checks/freq_slow_3999.patch`, `tests/cases/logic/checks/freq_slow_4001.patch` | tb_pfd_freq.v: the leading line's on-time read as 3.999 times the other's, REF faster, then slower; twins 4.001 | tb_pfd_freq's sense check of that run (RATIO 4) alone; the 4.001 twins pass |
| `tests/cases/logic/checks/lat_late_1001.patch`, `tests/cases/logic/checks/lat_early_1001.patch`, `tests/cases/logic/checks/lat_late_0999.patch`, `tests/cases/logic/checks/lat_early_0999.patch`, `tests/cases/logic/checks/lat_one_late_1001.patch`, `tests/cases/logic/checks/lat_one_late_0999.patch` | tb_div8.v: every FB rise read 1.001 ps late, early after its CKV edge; one FB rise 1.001 ps late (a spread); twins 0.999 ps | tb_div8's duty and delay check (3 unit delays to 1 ps, TOL) alone; the twins pass |
| `tests/cases/logic/checks/duty_high5.patch`, `tests/cases/logic/checks/duty_high3.patch` | tb_div8.v: one CKV edge of one FB period read as finding FB high (5 of 8), then low (3 of 8) | tb_div8's duty and delay check alone |
| `tests/cases/logic/checks/start_no_div2_load.patch` | start.vh: the forced load of the last divider flip-flop left out (FB stays X) | every start check, all of tb_div8 and tb_pfd_freq; tb_pfd_phase waits for FB and is cut short by its bound in simulated time |
| `tests/cases/logic/checks/start_no_pfd_reset.patch` | start.vh: the PFD's forced reset left out (both PFD flip-flops start X) | every start check and every PFD check that reads UP or DN; FB's timing and the divider's ratio and duty pass |
| `tests/cases/mutants/icp_doubled.patch` | the loop model: Icp doubled in the linear model's L(s) | `cargo test -p loopmodel --lib --test cli` |
| `tests/cases/mutants/kv_doubled.patch` | the loop model: Kv doubled in the time-domain simulator's VCO | `cargo test -p loopmodel --test crosscheck` |
| `tests/cases/mutants/cnode_halved.patch` | the loop model: the node capacitances halved in the time domain | `cargo test -p loopmodel --test crosscheck` |
| `tests/cases/mutants/updn_swapped.patch` | the loop model: UP and DN swapped where the simulator's array and proportional path take them (the loop runs away) | `cargo test -p loopmodel --test sense` |
| `tests/cases/mutants/pm_max_for_min.patch` | the loop model: max taken for min of the worst phase margin | `cargo test -p loopmodel --test design` |
| `tests/cases/mutants/bw_min_for_max.patch` | the loop model: min taken for max of the worst bandwidth | `cargo test -p loopmodel --test design` |
| `tests/cases/mutants/blk_slope_up_only.patch` | the checker: the array's slope read on its UP side only | `cargo test -p spec --test gates` (the DN side planted alone) |
| `tests/cases/mutants/blk_xcheck_up_only.patch` | the checker: the array's transient-against-DC cross-check read on its UP side only | `cargo test -p spec --test gates` |
| `tests/cases/mutants/blk_handoff_up_only.patch` | the checker: the hand-off variation read on its UP side only | `cargo test -p spec --test gates` |
| `tests/cases/mutants/blk_updn_up_stronger_only.patch` | the checker: the UP/DN mismatch counted only when UP is the stronger | `cargo test -p spec --test gates` (DN the stronger, planted alone) |
| `tests/cases/mutants/vco_df_node_node0_only.patch` | the checker: the VCO's node step read at node 0 only | `cargo test -p spec --test gates` (one other node planted alone) |
| `tests/cases/mutants/vco_kv_sense_zero_passes.patch` | the checker: a flat node (zero gain) taken as the right sense | `cargo test -p spec --test gates` (cases at the limit, 0, and each side of it) |
| `tests/cases/mutants/pfd_skew_up_only.patch` | the checker: the drivers' skew read on the UP line only | `cargo test -p spec --test gates` |
| `tests/cases/mutants/pfd_width_up_only.patch` | the checker: the width distortion read on the UP line only | `cargo test -p spec --test gates` |
| `tests/cases/mutants/pfd_width_sign.patch` | the checker: the width distortion read with its sign, not its size | `cargo test -p spec --test gates` (each sign planted) |
| `tests/cases/mutants/pfd_offset_sign.patch` | the checker: the PFD's offset read with its sign, not its size | `cargo test -p spec --test gates` |
| `tests/cases/mutants/pfd_xcheck_lead_only.patch` | the checker: the charge cross-check read on the REF-leading run only | `cargo test -p spec --test gates` (the FB-leading run planted alone) |
| `tests/cases/mutants/judge_min_for_max.patch` | the checker: a max limit's worst case taken as the lowest sample | `cargo test -p spec --lib` (unequal samples, both orders) |
| `tests/cases/mutants/ccploop_vco_best_margin.patch` | `ccploop vco`: the best phase margin of the two gains printed, not the worst | `cargo test -p loopmodel --test cli` (unequal gains, both orders) |
| `tests/cases/mutants/ccploop_vco_gains_swapped.patch` | `ccploop vco`: the mid-rail gains printed greatest first | `cargo test -p loopmodel --test cli` |
| `tests/cases/mutants/ccploop_vco_design_caps.patch` | `ccploop vco`: the measured C1 and C2 printed, the loop predicted from the design point's | `cargo test -p loopmodel --test cli` (twice C1, twice C2) |
| `tests/cases/mutants/check_open_miss_gated_or.patch` | the checker: a row's gated verdict read with `||` in the open-miss branch (a gated miss beside an open one listed as open) | `cargo test -p spec --test open_pvt` (a gated and an open point both past the limit must fail) |
| `tests/cases/mutants/measure_design_n_or_and.patch` | the checker: a measure file's `design_n` check read with `&&` (0 and 5.5 taken) | `cargo test -p spec --lib` |
| `tests/cases/mutants/spec_pvt_point_and_or.patch` | the checker: a PVT point's check read with `||` after its process (a 2.5 V supply or a temperature that is not a number taken) | `cargo test -p spec --lib` (each bad term alone) |
| `tests/cases/mutants/makevars_signoff_and_or.patch` | the checker: the blocks that sign off read with `||` (a block without a sign-off row signed off) | `cargo test -p spec --test conditions` |
| `tests/cases/mutants/report_bare_or_and.patch` | the checker: a bare row's measured column read with `&&` ("not measured uA") | `cargo test -p spec --test gates` |

<!-- ci time -->
## CI's time

Each step of `tests/run.sh` prints its wall time and the CPU time of the runs it waited for, and `make` prints a
progress line as each bench run starts and ends (its name, n of N, seconds since the first run). Run that made this
table: `.ci/run` on a clean clone of commit a6c1785 (issue 15's work whole: the pump block with its node filters and
both enables at its rails, its bench with the pulse pairs) with an empty HOME (`d=$(mktemp -d); git clone -q . $d &&
cd $d && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), held to 2 cores of this session's machine (`nproc`,
and so JOBS, read 2; helpers worked on the other six cores, load average 5-7). It ended **927 passed, 0 failed**, and
took **37.6 minutes** from start to end, apt-get and the tools' build included (36.5 in `tests/run.sh`): under the
60-minute limit.

| step | wall (s) | CPU (s) |
|---|---|---|
| 1. cargo tests | 62 | 104 |
| 2. README's main command as README writes it: `make` with no target (in the tests' build folder) | 1227 | 2428 |
| 3. N=16 and N=4 from the same compiler: DRC, LVS, and cp_gain and the pump bench at tt before layout (N=16); the pump block's DRC and LVS (N=4) | 116 | 144 |
| 4. knobs rebuild what depends on them (compile step only, in a folder of its own) | 1 | 1 |
| 5. bad input to the scripts | 0 | 0 |
| 6. planted faults (patches applied to copies of the project, two at a time at most) | 460 | 909 |
| 7. loop model: design point, thesis comparison, planted changes, speed | 144 | 254 |
| 8. the digital block's logic | 20 | 37 |
| 9. LVS holds each block's interface and sizes (a copy with one device just past netgen's tolerance, a copy with two ports swapped); the sign-off scripts' guards | 159 | 289 |
| all steps | 2189 | 4166 |

As far as these runs show:
- **The machine moves the time most.** README's earlier 2-core run (01688e1) took 73.1 minutes; the main job's 34
  bench runs, then without the node filters, took 5249 CPU s there, and 2172 and 2515 s in two 2-core runs of this
  session (clean clones of 3613275 and 4edfb84, the CI cuts below, before the filters were merged); with the filters,
  2428 s in this one. A run at 01688e1's speed is not recorded since; scaled to it (an estimate, not a measurement),
  this commit would take about 70 minutes.
- **What issue 15 added**: the node filters' 64 xhrpoly legs make each pump run about twice as long (a Newton
  iteration 0.31 to 0.98 ms, bench/pump/README.md), the pulse pairs about 15 % of a run more, the N = 16 pump run in
  step 3 (116 s against 50), six more planted faults (pump_open_cap, pump_mim_grow, pump_spacing_cut and its twin,
  and issue 24's pump_polycont_diff after this run) and the deck guards' two pump runs.
- **What was cut, by tooling** (no point, view, row, fault, case or check dropped): the planted changes in the loop
  model and the checker run in two slots side by side, each slot's cargo incremental (tests/mutants.sh: 196 s to
  107 s, 332 to 182 CPU s on one input, the same lines); the main job starts its runs longest first, the views after
  layout extracted first (`.WAIT`), so no run of minutes starts last. The decks' simulator settings are as they were.
- **After this run**: issue 24's changes (five planted changes in the checker, one planted fault, the gates' and the
  citation check's tests) add a few minutes of CPU; the clean-clone run of the final commit was made on all 8
  cores (its time is in the closing note, not here).
- **Next to cut**: the VCO's and the digital block's runs, about 89 % of step 2 (issues 19 and 16).
<!-- end ci time -->

## Hand analysis: the loop, the thesis comparison and the design point

`crates/loopmodel` models the loop seen from the active node, L(s) = Icp Kv_node Z_node(s) / (s M) (Allan thesis,
sections 2.4, 2.5 and 4.5.1), with the node's capacitor, the element that makes the zero (a series R at each node; the
thesis' shared rotating RC of section 4.6; a proportional path into the VCO), the ripple capacitor and the pump's
output resistance (section 4.4.1). It gives fc, phase margin (also with the PFD's sampling delay of Tref/2), the
closed loop's -3 dB bandwidth, zeta and fn, the poles and zero, BW/fref, the node step and the spread under a
pk-pk pump-current variation at hand-off. Its behavioural simulator runs the whole loop: an event-driven tri-state
PFD with reset delay and dead zone, N node networks advanced exactly over each step, the square-law soft hand-off
with the thesis' sinusoidal current variation (Allan thesis, section 3.4, Figure 3.7), a VCO phase integrator (linear or
the VCO bench's table) and the divider; it is limited by step and cycle counts. It runs 1,500 to 3,000 simulated
us a wall second on the thesis' 50 MHz loops and 6,000 to 12,000 on ours (`cargo bench -p loopmodel`; the thesis'
model was 20,000 times faster than transistor level, here about 1,300 us a second).

The two agree: a 0.2 % reference step in the simulator, read back through the second-order closed forms
(overshoot to zeta to phase margin, rise time to bandwidth), gives the linear model's phase margin within
0.7 deg and its bandwidth within 4 % on the thesis' loops (65 deg and 39 deg), and within 5 deg and 3 % on our
design point, whose C2 adds the pole the second-order reading leaves out. A factor of 2 in Icp, Kv or C moves
the phase margin by 11 to 14 deg (the bandwidth by 11 to 89 %), and the tests fail on it; with UP and DN swapped the loop runs away, and a test
sees it (`crates/loopmodel/tests/`; `tests/mutants.sh` plants each of these changes, a patch in `tests/cases/mutants/`,
in a copy of the code and requires a failing test).

### The thesis' comparison (Figures 3.8 and 3.9), reproduced

The OCR drops decimal points: Figure 3.8's ten-node values are read as C1 4.2 pF and C2 40 fF ("1/N the
requirements", Allan thesis, section 3.4), and "Kv/10" (same section) as each node's gain. The thesis leaves Icp,
Kv, M and fref illegible; the choices below are stated in `crates/loopmodel/src/thesis.rs` (M = 1 as in its loop
analysis, section 2.4; a 50 MHz reference as its system simulator, section 3.1; 10 MHz/V a node, section 3.2).

<!-- ccploop compare: docs/loop/comparison.md -->
Chosen values: Icp 5 uA, Kv 100 MHz/V (single node; Kv/N a node), M 1, fref 50 MHz, swing 1 V (normalised), f0 5 MHz; PFD reset 200 ps, dead zone 40 ps. Bandwidth and phase margin from the linear model over the pump current's pk-pk range; lock time (phase error within 1 % of Tref to the end), overshoot of the effective control and final phase error from the time-domain simulator, from an all-zero code.

| case | R a node | C1 a node | C2 a node | Kv a node | fz | bandwidth (-3 dB) | phase margin | lock time | overshoot | final phase error |
|---|---|---|---|---|---|---|---|---|---|---|
| N=1 | 10 kOhm | 42 pF | 400 fF | 100 MHz/V | 379 kHz | 1156 kHz | 65.0 deg | 6.71 us | 2.8 % | 0.000 % Tref |
| N=10, R x10, 0 % pk-pk | 100 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 379 kHz | 1156 kHz | 65.0 deg | 6.71 us | 2.8 % | 0.000 % Tref |
| N=10, R x10, 20 % pk-pk | 100 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 379 kHz | 1069 .. 1243 kHz | 63.2 .. 66.6 deg | 6.87 us | 3.6 % | 0.000 % Tref |
| N=10, R x10, 50 % pk-pk | 100 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 379 kHz | 938 .. 1372 kHz | 59.8 .. 68.6 deg | 7.09 us | 4.2 % | -0.006 % Tref |
| N=10, R unscaled, 0 % pk-pk | 10 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 3789 kHz | 852 kHz | 8.2 deg | not locked in 10 us | 2.5 % | 1.6 % Tref, still ringing |
| N=10, R unscaled, 20 % pk-pk | 10 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 3789 kHz | 808 .. 894 kHz | 7.8 .. 8.6 deg | not locked in 10 us | 5.0 % | -1.1 % Tref, still ringing |
| N=10, R unscaled, 50 % pk-pk | 10 kOhm | 4.2 pF | 40 fF | 10 MHz/V | 3789 kHz | 738 .. 954 kHz | 7.1 .. 9.1 deg | not locked in 10 us | 6.0 % | 34.7 % Tref, still ringing |
<!-- end -->

With R scaled x10 the ten-node loop is the one-node loop, in the linear model and in the time domain (the
effective control, the sum of the node levels, obeys the same equations whatever the split). With R unscaled the
zero moves out ten times and the phase margin falls from 65 to 8 deg: the loop rings for 10 us (thesis section
4.5.3). A 20 % pk-pk current variation at hand-off moves this loop's bandwidth by +-7.5 % (the thesis' +-5 % for
+-10 % (Allan thesis, section 4.4.1) is the square-root law; this loop, damped at 0.72, follows Icp more closely) and does not
disturb acquisition; 50 % slows it by 0.4 us. Plots in `docs/loop/`: `acquisition.svg` (below), `nodes.svg` (the
ten node voltages), `variation.svg` (0, 20 and 50 %), `bode.svg`.

![acquisition](docs/loop/acquisition.svg)

### The design point (`ccploop design`)

The array as built today cannot close a stable loop: 6-12 uA into 210-226 fF a node and no zero
(`ccploop --n 4 --kv-node 16.5e6 --icp 8e-6 --c-node 210e-15 --m 8 --fref 8e6 --zero none`: fc 1.41 MHz, a sixth of
the reference, and 0 deg of phase margin; 3.4 MHz at the 63 MHz/V peak gain and 12 uA). The design point
below is written from windows the next blocks must hold at all five process corners from -40 to 125 C; the loop
is checked at every combination of their ends, at 8 and at 16 MHz, before and after trim. Three ways of making
the zero were built to the same loop: the series R at each node is chosen (its zero is set by passives only; the
proportional path's zero follows Icp Kv and loses 17 deg at the windows' ends). The shared rotating RC (thesis
4.6) would make the filter 2.4 times smaller but needs transmission gates driven by analog neighbours and an odd
number of sections against charge sharing (Allan thesis, section 4.6.1): it is the fallback if the laid-out area misses.

<!-- ccploop design --md -->
| quantity | value | why |
|---|---|---|
| nodes N | 8 | total capacitance does not depend on N (C1 goes as Kv/N); the series R grows as N, its area as N^2; 8 nodes keep the node step at 12.5 MHz and Icp R at 1.3 V |
| code span, tt 27 C | 50 to 150 MHz | ratio 3: with 10 % kept at each end, one of four band-trim settings covers 64-128 MHz over a x1.9 spread of the ring's speed |
| per-node gain Kv_node, mean | 10.42 MHz/V | code span / (N x 1.2 V) |
| node step | 12.5 MHz | Kv_node x 1.2 V |
| pump current Icp | 1.00 uA at trim code 7 of 0..15 | capacitance goes as Icp; below about 1 uA the pump's off-leakage at 125 C (lvt, a few nA) passes 1 % of Icp |
| Icp trim | 4 binary bits, Icp = 125 nA x (code + 1); the routine uses codes 4..11 | spans the x4.2 gain window before trim with half a step (at most 10 %) left |
| zero | series R at each node: 1.28 MOhm of 0.35 um xhrpoly, 173.6 um | a zero set by passives only; see the comparison below |
| node capacitor C1 | 1.785 pF, MiM 29.725 x 29.725 um | fz = 1/(2 pi R C1) |
| ripple capacitance C2 | 59.5 fF (C1/30) in all, MiM 5.305 um a side less the node's own | ripple pole at most fref/3 (8 MHz) |
| Icp x R | 1.28 V | the proportional kick; C2 absorbs pulses much shorter than R C2 = 76 ns |
| pump bias | from an xhrpoly resistor of the zero's kind | Icp R then holds to the bias voltage's spread, not the resistor's (x2.0 over corners and temperature) |
| PFD reset, UP/DN mismatch, leakage | <= 4 ns, <= 5 %, <= 1 % of Icp | static phase error 1.32 % of Tref at 16 MHz, inside the 2 % row |

Nominal loop: fc 264 kHz, -3 dB bandwidth 363 kHz, phase margin 68.2 deg (62.3 with the PFD's sampling delay at 8 MHz), zeta 0.96, fz 70 kHz, fp2 2159 kHz.

Windows held at every end (five process corners, -40 to 125 C): Kv_node x0.60 .. x1.60 (corner mean x0.8 .. x1.2, local over a node's swing x0.75 .. x1.33), Icp R x0.80 .. x1.25, so loop gain x0.48 .. x2.00; R x0.676 .. x1.359 (sheet corners, tc1 -2.47e-3/K); C x0.884 .. x1.122.

| reference | trim | -3 dB bandwidth | phase margin | with sampling delay |
|---|---|---|---|---|
| 8 MHz | before | 180 kHz .. 749 kHz (limit 800 kHz) | >= 50.5 deg | >= 47.0 deg |
| 8 MHz | after | 244 kHz .. 539 kHz | >= 56.6 deg | >= 52.1 deg |
| 16 MHz | before | 180 kHz .. 749 kHz (limit 800 kHz) | >= 50.5 deg | >= 48.7 deg |
| 16 MHz | after | 244 kHz .. 539 kHz | >= 56.6 deg | >= 54.4 deg |

| zero | elements | worst PM (sampled) | worst bandwidth | filter area | ripple | R noise |
|---|---|---|---|---|---|---|
| series R at each node | N = 8 x (R 1.28 MOhm, C1 1.785 pF, C2 59.5 fF) | 50.5 deg (47.0) | 749 kHz | 9797 um2 | 1.75 ps | 0.44 ps |
| shared rotating RC, 3 sections (thesis 4.6) | 3 x (R 1.28 MOhm, C1 1.785 pF) + N x C2 59.5 fF + N transmission gates | 50.5 deg (47.0) | 749 kHz | 4104 um2 | 1.75 ps | 0.44 ps |
| proportional path into the VCO | N x C 1.845 pF + a 13.3 MHz step while UP/DN, tau_p 76 ns | 33.8 deg (27.4) | 700 kHz | 8189 um2 | 1.75 ps | 0.00 ps |

Core area estimate: filter 9797 um2 + pumps 480 + VCO 1500 + PFD, divider and drivers 1000 + bias and trims 600, plus 20 % for wiring and wells = 0.0161 mm2 (limit 0.02).
<!-- end -->

What changes for the array (rebuilt to it in a later issue): N = 8 by default (today 4); a node capacitor of
29.725 um (1.785 pF, today 10 um); a 1.28 MOhm xhrpoly resistor in series with it at each node, with about 60 fF
left across the node; a pump current of 1 uA (today about 8 uA) mirrored from one bias that an xhrpoly resistor
of the same kind defines, with a 4-bit binary trim, instead of the on-resistance of a rail-driven L = 3 um enable
device; and a pump whose idle path leaks under 1 % of Icp at 125 C.

### The specification, fixed

Every binding row is confirmed at the brief's figure, with the reason in `spec/spec.toml` (the brief's figure is
printed beside ours in every report, and `crates/spec/tests/binding.rs` fails if a binding limit moves):

| row | limit | milestone | from the hand analysis |
|---|---|---|---|
| lock range | covers 64-128 MHz from 8-16 MHz | confirmed | code span 50-150 MHz (x3) with a 2-bit band trim reaches 10 % past both ends |
| static phase error | <= 2 % Tref | confirmed | 1.32 % budgeted at 16 MHz: 10 % mismatch x 2 ns reset (0.32 %; 5 % x 4 ns since the PFD was extracted, issue 7), 1 % leakage |
| phase margin | >= 45 deg | confirmed | >= 47.0 deg with the sampling delay at every window end before trim |
| cycle-to-cycle jitter | <= 50 ps rms | confirmed | the filter adds under 2 ps; the ring sets it |
| power at 100 MHz | <= 250 uW | confirmed | about 100 uW estimated (ring about 20 uW) |
| core area | <= 0.02 mm2 | confirmed | 0.0161 mm2 estimated |

New block rows hold the next blocks to the design point (`crates/spec/tests/design_rows.rs` compares them with
`ccploop design`): `vco.kv_node` 6.25-16.66 MHz/V, `vco.df_node` 7.5-20 MHz, `vco.range` covering 57.6-140.8 MHz,
`pump.icp` 0.59-1.84 uA at the nominal trim code, `pump.icp_r` 1.024-1.6 V, `pump.updn` <= 5 % (10 % when first
set, tightened with issue 7: the extracted PFD resets in up to 4 ns), `pump.leak` <= 1 % of Icp.

A limit never changes once it is set. `spec/first_limits.toml` records every row's first limit and the limit it is
held at, and `crates/spec/tests/first_limits.rs` fails when a row differs from its record, when a record is looser
than its first value, or when a row has none. Eight block limits had been eased after they were set (`blk.handoff`,
`vco.power_f`, `vco.f_xcheck`, `vco.power`, `vco.range`, `vco.kv_xcheck`, `vco.step_spread`, `pfd.skew`); they are
back at their first values, each an `open` row: measured and printed every run, a miss stands in the unmet list
with its worst figure and the reason (what is out of reach, and the issue that takes it up) instead of failing the
check. Three rows were tightened soon after they were set (`blk.iup` and `blk.idn` 3-25 -> 4-16 uA, `pump.updn` 10
-> 5 %) and are held at the tighter value, their first beside it in the record.

The unmet list is the brief's ledger, printed by CI from `spec/spec.toml` alone: every binding, block and stretch
row not met or not measured (a stretch row stands in it until it is measured), then every bench, cell, view, fault,
proof, trim and release item of the brief not built yet (`[[ledger]]`: the pump bench, lock from a preset code,
static phase error, loop gain, supply step, jitter and its check against `.noise`, the Rust model against ngspice,
the trim routine and its proof at ss and ff, the 30-run Monte Carlo, the PLL's layout, the datasheet, the symbol, the
Verilog-A view, the Liberty view checked against an independent simulation, the SDC file (x8 generated clock,
derates, corner-RC pairs) and the test holding it to spec/spec.toml, the brief's faults on the PLL's rows, the DLL
release and the 8- and 16-node variants, and the post views extracted with each coupling capacitor counted once)
and the long form's misses. An item leaves the list only when a measurement shows it built: a file of its own bench that
writes its key, or, for a long-form miss, a run at its point and view that passes its row
(`crates/spec/tests/ledger.rs`). No release while the list holds anything (`speccheck --release`).

## Packages

The brief's Rust crates `gds21` and `lef21` are served by crates.io at 0.2.0 and used as they are (lef21 0.2.0
writes `MACRO name` without the stray `;` some versions add; the test reads the LEF back). Other crates: `chrono`
(fixed GDS dates, so the output is byte-reproducible), `serde` and `toml` (the spec table), `plotters` 0.3 with its
SVG backend only (the loop model's plots; no fonts needed, byte-reproducible).

## Left out, for later issues

The PLL itself (lock, jitter, supply, trim, Monte Carlo, datasheet, symbol, Verilog-A): its rows are in the unmet
list. The array at the design point is the pump block (`ccp_pump_n8`, above: pump slices, bias and trim, each node's
zero resistor, C1 and C2); the spine array (`ccp_array_n8`) stays as the digital block's bench load until the PLL's
top takes the pump block (issue 25), with its rows open at sf -40 C and fs 85 C, and is not redrawn. The pump block's
rows that stand open, each with its best figure and reason in the unmet list:
- pump.updn, pump.flat and pump.spe over the node's whole swing: the current sources run out of headroom within
  about 0.25 V of a rail (study/pump, three attempts);
- pump.handoff: a node and its next pump together at full current over half a node's travel, which the loop model
  does not assume (`study/handoff/README.md` brings the two hand-offs an N switch takes over down to 1.54-1.66 x Icp
  and leaves the two a P switch takes over at 1.95-1.97, with four attempts recorded);
- pump.qbal, the pulse pairs' net charge: within 0.32 % of Tref before layout at two points only, 2.2-6.9 % after
  (study/nhalf: the N enable moved to the rail, and a MOS capacitor on the bias lines tried and not kept); the
  offset in lock, where UP leads DN, is not measured;
- pump.c2 at sf -40 C and fs 85 C after layout: the node's own junctions, most of C2 since the N enable stands at
  the rail, move 52.0-66.7 fF over the points, past the 14 fF window.
No Monte Carlo of the pump's mismatch (its sources sit in weak to moderate inversion) is run yet. ngspice 45 drops
the xhrpoly model's temperature coefficient (`study/rc/README.md`): simulated, the zero resistor and the pump's bias
resistor are flat over -40 to 125 C. `make array-long` (the pump bench at the long axes' points) was not run with the
node filters in the block. The array's, the VCO's and the digital block's post views count a split node's coupling
capacitors twice (Magic's R+C flow; ledger item view.pex_coupling_once). The CCP's state-retention tie-offs and
shared filter sections (thesis sections 4.6, 4.7) are not drawn. The time-domain model leaves out the pump's linear
output resistance (the linear model has it; the simulator has the square-law headroom), the shared sections'
rotation, leakage and noise sources.

The VCO: the conditions name sf -40 C and fs 85 C since the array's rows took them (issue 15, item 4); the VCO's
rows do not name them yet, so its short form runs tt, ss and ff only, and its long form shows the band at sf -40 C
and fs -40..125 C. Its drawn area (5098 um2) is above the 1500 um2 the loop
model budgeted: the starvers (W 3.67 um, m = 7, five stages) and the tuning array dominate, and the PLL's binding
area row is held on the PLL's layout. The local gain at mid-rail is read from two held levels; the slow ramp's own
slope (printed) reads the bias chain's lag, as the starvers' gates (about 1 pF) settle on their diode in about ten
cycles. dF/dVDD (140-294 MHz/V at the CI points, 51-333 over the long form) is printed for the supply-step row and
gates nothing. The sc_hd flip-flop load on OUT is modelled by 10 fF.
