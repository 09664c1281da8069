# study/nodec: each CCP node's capacitance and zero resistor in the pump block after layout (issue 15, item 3)

The design point (`ccploop design`) asks C2 = 59.5 fF at each node "in all": the MiM C2 plus everything else the node
carries inside the block. This folder measures what the node carries after layout, so that C2's MiM is sized to
the rest, and reads back C1 and R as drawn. It changes nothing in the kit and is not wired into `make` or CI.

| file | what it is |
|---|---|
| `run.sh RUNDIR [N]` | builds `ccp_pump_n<N>` (N = 4, 8, 16) with the project's `make ... signoff-pump` and its post view, extracts the same GDS C-only (`signoff/extract.sh` MODE `pexc`), runs `probe.sh` on both views and writes `RUNDIR/table.txt` |
| `probe.sh VIEW N TOP RUNDIR` | one ngspice run on one extracted view: for each node k in turn the active node (its hand-off switches on, its neighbours at the rails, the rest at 0.6 V, every FLT held at its node's level), the capacitance at CTRL<k> (imag(Y)/2 pi f at 2.5 and 10 MHz), at FLT<k>, and R_k by DC (10 mV across it) |
| `results.txt` | run NC1's table, NC2's and NC3's sums and means |

To run: `study/nodec/run.sh RUN/nc1 8` (and `4`, `16`). One ngspice thread a run.

## Runs

| run | command | tools, model set |
|---|---|---|
| **NC1** | `study/nodec/run.sh RUN/nc1 8` | Magic 8.3 (sky130A.magicrc; `signoff/extract.sh` for the post view, `magic_cext.tcl` for the C-only one: Magic's extraction with capacitance and coupling and no resistance, the settings of `signoff/extract.sh`'s MODE `pexc` that later replaced it; run NC6 below), ngspice 45 with `combined/sky130.lib.spice` section tt, 27 C, VDD 1.2 V, TRIM code 7 (TRIM0..2 high), UP and DN off |
| **NC2** | `study/nodec/run.sh RUN/nc2 4` | the same, N = 4 |
| **NC3** | `study/nodec/run.sh RUN/nc3 16` | the same, N = 16 |

## What they give (C2 = `ccp_cap_w1000_l5855`, its MiM 13.81 fF from the model)

| quantity (tt, 27 C, 1.2 V) | C-only view | post view (the project's R+C) |
|---|---|---|
| node capacitance, inner nodes (NC1: nodes 1-6), 2.5 MHz | 58.33 fF (even), 60.66-60.76 fF (odd), mean 59.53 | 82.38-87.39 fF, mean 84.85 |
| node capacitance, end nodes (NC1: 0 and 7) | 48.12 and 53.39 fF | 63.19 and 71.50 fF |
| the same at 10 MHz | 0.09 fF less | 0.18 fF less |
| inner mean, N = 4 (NC2) and 16 (NC3) | 59.49 and 59.54 fF | 84.78 and 84.88 fF |
| the node's own (total less C2's MiM), inner mean | 45.72 fF | 71.04 fF |
| of which the extracted capacitors on the node's net | 28.09-30.52 fF | 49.41-54.43 fF |
| C1 after layout (FLT<k>), inner nodes | 1841.5 fF | 1869.4 fF |
| R_k by DC | 1.28012 MOhm, every node | 1.28012 MOhm |

C2's MiM was sized on the C-only view's inner mean (59.53 fF against 59.5): 1.0 um wide (capm.1's least) and
5.855 um long. The end nodes come out 6-11 fF short of it; odd and even nodes differ by 2.4 fF (the odd node's track
runs beside the UP line).

Why the two views differ: Magic's `extresist` (the project's R+C extraction, signoff/magic_ext.tcl) adds each
coupling capacitor of a node it splits to that node's capacitance to ground as well, while `ext2spice` still writes
the coupling capacitor itself (Magic issue 550, "extresist converts coupling capacitance to substrate capacitance
and can double-count preserved coupling caps"). In NC1 the node's extracted capacitors sum to 30.5 fF in the C-only
view and 54.4 fF in the post view; the whole block's to 1247 fF and 2452 fF (NC2, N = 4: 786 and 1541 fF; NC3,
N = 16: 2170 and 4276 fF). The post view is what the benches
simulate after layout: there the nodes read about 25 fF above what they carry.

Checked (a scratch probe of NC1's C-only view, node 3, with FLT left free instead of held): it reads the R-C1
branch's share on top, 8.32 fF at 1 MHz and 0.07 fF at 10 MHz, against 8.39 and 0.08 fF from R = 1.28 MOhm and
C1 = 1.84 pF, so the FLT nets are where the labels say and R and C1 are in series on them. Not done here: other PVT points, the nodes' voltage dependence (all at 0.6 V), a node whose switches
are off (its P source's drain no longer hangs on it), and mismatch.

## Run NC4: the end nodes' own C2 (after NC1-NC3)

NC1 left node 0 and node N-1 6-11 fF short of 59.5 fF (one C2 for every node). Their MiMs are now longer by what their
shorter tracks lack (`crates/ccp/src/cells/pump/mod.rs`: `C2_FIRST_L` 10.8 um, `C2_LAST_L` 8.51 um, 1.0 um wide:
25.19 and 19.92 fF from the model). Run **NC4**: `study/nodec/run.sh RUN/nc4 8` on the commit that made them, the same
tools and point as NC1. By then the project's post view of the pump block is itself C with coupling and no wire R
(`PEX_MODE_pump = pexc`), so the run's two views read the same.

| node (N = 8, tt 27 C, 2.5 MHz) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| capacitance at CTRL<k> (fF) | 60.58 | 60.66 | 58.33 | 60.76 | 58.33 | 60.76 | 58.33 | 60.04 |
| C1 at FLT<k> (fF) | 1843.2 | 1841.6 | 1841.5 | 1841.5 | 1841.5 | 1841.5 | 1841.5 | 1836.7 |

R_k by DC: 1.28012 MOhm at every node. The same at N = 4 (`run.sh RUN/nc4-4 4`: 60.58, 60.66, 58.33, 60.04 fF) and
N = 16 (`run.sh RUN/nc4-16 16`: node 0 60.58, inner 58.33-60.76, node 15 60.04 fF), C1 1836.7-1843.2 fF at both. Sign-off
of the same commit at N = 4, 5, 8 and 16: both DRC decks 0, LVS a unique match with no property, pin or port error.

## Run NC5: after the N enable moved to the rail (study/nhalf)

With the N half's enable at the rail, the idle N source's drains hang on the active node through its switch, and the
C2 MiMs were cut to 1.505 um (inner nodes), 5.9 um (node 0) and 3.875 um (node N-1) to keep 59.5 fF in all. Run
**NC5**: `study/nodec/run.sh RUN/nc5 8` on that commit, the same tools and point as NC1 (both views C-only, as in NC4).

| node (N = 8, tt 27 C, 2.5 MHz) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| capacitance at CTRL<k> (fF) | 59.60 | 60.70 | 58.60 | 60.75 | 58.60 | 60.75 | 58.60 | 59.58 |
| C1 at FLT<k> (fF) | 1843.0 | 1841.4 | 1841.3 | 1841.3 | 1841.3 | 1841.3 | 1841.3 | 1836.4 |

The block's extracted capacitors sum to 1234.8 fF. Not run for NC5: N = 4 and 16, other PVT points (the pump bench
reads C2 at all five after layout: 52.0-66.7 fF, its junctions moving with the corner).

## Run NC6: the C-only view by the sign-off's own extraction

NC1-NC5 extracted the C-only view with a Magic script of this folder's own (`magic_cext.tcl`: flat, capacitance and
coupling, no resistance). `signoff/extract.sh` MODE `pexc`, which the pump block's post view uses, extracts with the
same settings, so `run.sh` now calls it and the folder's script is gone. Run **NC6**: `study/nodec/run.sh RUN/nc6 8`
on that commit, the same point as NC5: every figure of NC5's table the same (the table's rows compared line by line).
