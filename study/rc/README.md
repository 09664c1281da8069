# study/rc: the CCP node's series zero resistor and MiM, from the kit's models and both DRC decks (issue 15, item 3)

Groundwork for putting each CCP node's series zero resistor R = 1.28 MOhm
(sky130_fd_pr__res_xhigh_po, 0.35 um wide), its MiM C1 = 1.785 pF (cap_mim_m3_1) and its pump under that node's own
MiM. This folder sizes R and C1 from the kit's models, draws test cells and checks them on both of the kit's DRC decks,
and runs LVS on a small resistor-plus-MiM cell. The Rust kit is not changed. Nothing here is wired into `make` or CI.

| file | what it is |
|---|---|
| `model/fit.cir` | ngspice, tt at 27 C: R of xhigh_po_0p35 at L = 20/50/100/200 um; C of cap_mim_m3_1 at W = L = 10/30 um |
| `model/corner.cir.in` | ngspice, one corner a run, at -40/27/125 C: the sized R (one device, eight legs), C1, C2 and a 10 um MiM |
| `model/tc_check.cir` | ngspice, no kit model: does a `.model` tc reach a resistor whose value depends on node voltages? |
| `model/run.sh RUNDIR` | runs the fit, works out the sizes (on the 5 nm grid), then the nine corners, three at a time |
| `drc/cells.py` | KLayout Python: the test cells (resistor legs, MiM, routing, the controls, the LVS cells) |
| `drc/run.sh RUNDIR` | `ccpc --nodes 4`, then cells.py, then `signoff/drc_magic.sh` and `signoff/drc_klayout.sh` on every cell, then a device extraction of three cells |
| `drc/rules.py` | lists the rule categories in a KLayout report, with their counts |
| `lvs/run.sh RUNDIR` | `signoff/lvs.sh` (Magic extraction + netgen with sky130A_setup.tcl) of `l1_node_rc` against each schematic in `lvs/sch/`, and of `l2_node_rc_w500` against `lvs/sch_w500/` |
| `lvs/l1_node_rc.ports` | the LVS cell's ports, in the format of `signoff/ports.awk` |

To run: `PYTHON_EXE=... CCPC=target/release/ccpc study/rc/{model,drc,lvs}/run.sh RUN/{model,drc,lvs}`.
At most three tools run at once.

## The runs behind every figure (2026-12-17, worktree h15-rc at df2f67a + this folder)

| run | command | tools, model set |
|---|---|---|
| **M1** | `model/run.sh RUN/model` | ngspice-45, one thread. Model set: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, one `.lib` section per run (tt ss ff sf fs ll hh hl lh), -40/27/125 C via `option temp` inside the run. R is 10 mV / I with the resistor at the loop node's 0.6 V common mode and its substrate at 0 V. C is \|I\| / (2 pi 1 MHz) for a 1 V AC source |
| **D1** | `drc/run.sh RUN/drc4` | Magic 8.3 rev 629 with sky130A.magicrc and `drc(full)` (signoff/magic_drc.tcl). KLayout 0.30.8 with sky130A_mr.drc, feol=1 beol=1 offgrid=1 thr=1, plus `ccpc grid` (signoff/drc_klayout.sh). Pump cells use ccpc's `ccp_slice_e` from `ccpc --nodes 4` (trim 0.5 um, Wn 0.5 um, Wp 1.8 um) |
| **L1** | `lvs/run.sh RUN/lvs3` | Magic 8.3 rev 629 extraction, flat, device only (signoff/extract.sh). Netgen 1.5.321 with `$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl` (signoff/lvs.sh, verdict read by signoff/netgen_errors.awk) |

## 1. R and the MiM from the models (run M1)

### The resistor's straight line (tt, 27 C)

| quantity | value | how |
|---|---|---|
| R(L) of one sky130_fd_pr__res_xhigh_po_0p35 | **R = 7373.60 Ohm/um x L - 212.83 Ohm** | least squares over L = 20, 50, 100, 200 um. Largest residual 0.0003 Ohm, so the model is a straight line in L |
| what the model does with L | leff = L - 0.0592 um; weff = 0.35 - 0.056 = 0.294 um, narrowed further to 0.2712 um by the w < 0.69 crowding term; body = 2000 Ohm/sq x leff / 0.2712 = 7375.9 Ohm/um, times 0.99969 from the substrate term at the 0.6 V common mode | `models_resistors.spice`, subckt sky130_fd_pr__res_xhigh_po (read, not changed) |
| heads (contact/head resistance as the model has it) | 2 x 111.95 Ohm = 223.9 Ohm (rhead0 = 188.2 / (weff - 0.0228 + 1.41)). Net of the 0.0592 um length offset (-436.7 Ohm), **the fixed part of one device is -212.8 Ohm** | the fit's intercept agrees with the card's equations |
| L meant here | the length between the inner edges of the two licon slots, i.e. the POLYRES (66/13) marker length. Each head adds 2.08 um of poly (0.19 x 2.0 um slot plus 0.08 um of poly around it) | both the model and Magic's extraction (section 3) use this L |
| **one device for 1.28 MOhm** | **L = 173.620 um** (exact 173.6211), R = 1,279,992 Ohm. Poly length including both heads: 177.78 um | solved from the line, then rounded to the 5 nm grid |
| **eight legs in series (the drawn serpentine)** | **8 x L = 21.730 um** (exact 21.7279), R = 1,280,125 Ohm computed from the line / 1,280,122 Ohm simulated (corner.cir, tt 27 C). Total L = 173.840 um, which is 0.22 um more than one device because every leg brings its own -212.8 Ohm | each leg is one device (two heads and a body); legs are joined by li at alternate ends |
| the generic name `sky130_fd_pr__res_xhigh_po w=0.35` | the same R as `_0p35` at every corner and temperature (column R_generic) | `_0p35` is a wrapper around it with w=0.35 |
| common mode | R at 0 V common mode is 0.03 % above R at 0.6 V (the model's substrate term). The voltage coefficient over 10 mV is below the print resolution | column R_single_cm0 |

How the model handles segments in series: every instance is a separate head-body-head, and nothing in the
model joins the bodies of separate devices. N legs give N x (7373.6 x Lseg - 212.8) Ohm, so N x Lseg = (R + 212.8 N) / 7373.6.
At the scale of 1.28 MOhm the legs' count hardly matters (N = 8 adds 0.22 um in all). Netgen, in contrast, adds the legs' L
(section 3).

### R at the library's corners and at -40/27/125 C (ngspice, kit model as it is)

| corner(s) | -40 C | 27 C | 125 C | 27 C vs tt |
|---|---|---|---|---|
| tt, ss, ff, sf, fs (one device, L = 173.62) | 1,279,986 | 1,279,992 | 1,279,954 | 0 |
| ll, lh (res_low: 1700 Ohm/sq, heads x 0.875) | 1,087,994 | 1,087,999 | 1,087,965 | -15.0 % |
| hh, hl (res_high: 2300 Ohm/sq, heads x 1.125) | 1,471,979 | 1,471,985 | 1,471,942 | +15.0 % |
| eight legs of 21.73, tt | 1,280,075 | 1,280,122 | 1,279,813 | |
| eight legs, ll / hh | 1,088,107 / 1,472,043 | 1,088,148 / 1,472,095 | 1,087,878 / 1,471,748 | |

Units are Ohm. The complete per-corner table, which also holds the cm0 and generic columns, is in M1's `table.txt`.
The FET corners ss/ff leave xhigh_po unchanged. The card adds `2*sw_polycd` to weff, but sw_polycd is ±5.5e-9
(metres) while weff is in um, so the shift is 1.1e-8 um. Only the res corners (ll/lh/hh/hl) move R.

**The temperature finding:** in ngspice the kit's model gives R with **no body temperature coefficient**. Only the
heads vary, by -0.003 % from 27 to 125 C. The card gives the body
`.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25`, but the body is
written as `r = {rbody*(... v(t1,t2) ...)}`, and ngspice drops a `.model` tc on such a resistor.
`model/tc_check.cir` (run M1, no kit model) shows this in isolation:

| 1 MOhm resistor, .model tc1 = -1.47e-3 tnom 25 | -40 C | 125 C |
|---|---|---|
| value an expression of v(), tc on the .model (as the kit's body) | 1,000,000 | 1,000,000 |
| plain value, tc on the .model | 1,095,550 | 853,000 |
| value an expression of v(), tc1 on the instance | 1,098,490 | 855,940 |

The card's tc as written evaluates to tc1 = -1.47e-3 - 5e-7 x 2000 = **-2.47e-3 /K** at tt (-2.32e-3 at ll, -2.62e-3 at
hh), with tc2 = 2.7e-6. KIT-NOTES quotes only the first term. If the card's tc were applied to the simulated body
(column R_single_cardTC, computed in run.sh from M1's figures and not simulated), the device of L = 173.62 would give:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1,500,052 (+17.2 %) | 1,273,684 (-0.5 %) | 998,405 (-22.0 %) |
| ll | 1,264,444 | 1,082,963 | 864,966 (-32.4 %) |
| hh | 1,739,404 (+35.9 %) | 1,464,289 | 1,126,085 |

Percentages are against 1,279,992 Ohm (tt, 27 C, as simulated). The loop's benches therefore see R fixed over
temperature, while the card implies about -22 % at 125 C and +17 % at -40 C. Whichever is true of silicon, the benches
do not cover it. This is for the loop owner to decide (for example with an instance tc1/tc2 in the bench's own
netlist, or a temperature-swept R). This study changes nothing.

### The MiM (cap_mim_m3_1, W = L)

| quantity | value |
|---|---|
| model, from the fit (10 and 30 um) | C = 2.000 fF/um2 x (W + 0.150)(L + 0.150). The fit gives ca = 2.00000 fF/um2 and dw = 0.15000 um, as in parameters_cap_nom.spice |
| **C1 = 1.785 pF** | **W = L = 29.725 um** (exact 29.7247), giving 1785.03 fF. Area of capm: 883.6 um2 |
| C2 = 59.5 fF, if it is a MiM too | W = L = 5.305 um (exact 5.3044), giving 59.514 fF |
| 10 x 10 um check | 206.05 fF (KIT-NOTES: 206 fF) |

| corner(s) | C1 (fF) | C2 (fF) | 10 x 10 (fF) |
|---|---|---|---|
| tt, ss, ff, sf, fs (cap_nom) | 1785.03 | 59.514 | 206.05 |
| ll, hl (cap_low: 1.78 fF/um2, dw 0.055) | 1578.59 (-11.6 %) | 51.139 (-14.1 %) | 179.96 |
| hh, lh (cap_high: 2.23 fF/um2, dw 0.245) | 2002.99 (+12.2 %) | 68.690 (+15.4 %) | 234.06 |

The MiM model has no temperature term: the values are the same at -40, 27 and 125 C.

RC (the zero's time constant R x C1) at 27 C from the tables above. This is arithmetic on M1's figures:
tt 2.285 us; ll 1.718 us (-24.8 %); hh 2.948 us (+29.0 %); hl 2.324 us (+1.7 %); lh 2.179 us (-4.6 %). The library couples R
and C corners as ll/hh/hl/lh, so the zero moves -25 %/+29 % across them before any temperature effect.

## 2. DRC of the stackings (run D1)

What was drawn (`drc/cells.py`; all coordinates on the 5 nm grid):
- The resistor is 8 legs of poly, each 0.35 um wide, with 21.73 um between the slots. The legs sit on a 0.56 um pitch:
  0.21 um apart, the kit's minimum between precision resistors. Each leg has a 2.08 um head at each end, with a licon
  slot of 0.19 x 2.0 um and 0.08 um of poly around it. POLYRES (66/13) covers the body. NPC encloses the poly by
  0.095 um, URPM (79/20) by 0.2 um and PSDM by 0.125 um. These enclosures are the ones Magic's `sky130_fd_pr__res_xhigh_po_0p35` generator
  writes. The generator was run once in scratch, only to read its layer stack; nothing of its output is committed.
  li joins the legs at alternate ends. Both free ends go up li-mcon-met1-via-met2. The resistor's outline
  (URPM) is 4.67 x 26.29 um, or 122.8 um2.
- The MiM has a capm of 29.725 um square. The met3 bottom plate extends 0.14 um beyond the capm on three sides and
  2.14 um on the fourth, where a via2 reaches the plate from met2 outside the capm. The top plate has a via3 grid at
  1 um pitch with met4 over it. The met3 plate is 30.005 x 32.005 um.
- The pump is the compiler's `ccp_slice_e` (from `ccpc --nodes 4`), flattened. Its own MiM and everything on met3, via2,
  via3, met4 and capm is removed. It keeps its lvt nfets and pfets, taps, nwell, li, met1, via and met2.
- The routing is five met1 and five met2 lines at minimum width and spacing (0.14/0.14 um), plus five of each at
  0.32 um with a via at each wide crossing, spread over 27.7 um.

| cell | what | Magic drc(full) | KLayout mr + grid | rule that fired |
|---|---|---|---|---|
| a0_res | the resistor alone | **0** | **0** | none |
| a1_res_mim | **(a) MiM over the xhrpoly resistor** (far end to the bottom plate) | **0** | **0** | none |
| b0_pump | the pump slice alone | **0** | **0** | none |
| b1_pump_mim | **(b) MiM over the lvt nfet/pfet pump with its met1/met2** | **0** | **0** | none |
| c0_route | met1/met2 routing alone | **0** | **0** | none |
| c1_route_mim | **(c) MiM over met1/met2 routing** | **0** | **0** | none |
| e1_node_mim | the node as planned: pump and resistor side by side under one 29.725 um MiM | **0** | **0** | none |
| l1_node_rc | the LVS cell (a1 plus ports and a p-tap) | 0 | 0 | none |
| l2_node_rc_w500 | l1 with 0.5 um legs | 0 | 0 | none. Neither deck checks xhrpoly's fixed widths. Magic's tech only notes them |
| c2_m3_route_1200 | c1 plus an unrelated met3 line 1.2 um from the plate | 0 | 0 | none |
| x1_via2_under_capm (control) | a1 plus a via2 (on a met2 pad) under the capm | **8** | **0** | Magic: capm.8 (via2 to capm < 0.1 um), 4 + 4 boxes. KLayout: **no rule**. The mr deck has no capm.8 |
| x2_m3_encl_130 (control) | met3 around the capm 0.13 um on one side | 59 | 1 | capm.3 on both (0.14 um) |
| x3_leg_pitch_555 (control) | legs 0.205 um apart | 42 | 7 | poly.2 on both (Magic: "Distance between precision resistors < 0.21um" and "poly spacing") |
| x4_m3_route_1195 (control) | the unrelated met3 line 1.195 um from the plate | 63 | 1 | Magic capm.11 (1.34 um from capm), KLayout capm.2b_a (1.2 um from the plate) |

No "capm over poly/diff" rule exists on either deck, and neither fired. Both decks are live on these cells: every
control fails, each just past its limit. Magic read the cells as the intended devices (D1's `devices.txt`: device-only
extraction with signoff/magic_ext.tcl):
a0_res gives 8 x `sky130_fd_pr__res_xhigh_po_0p35 l=21.73`.
b0_pump gives `nfet_01v8_lvt` w=0.5 l=0.35 and l=3, and `pfet_01v8_lvt` w=1.8 l=0.35 and l=3.
e1_node_mim gives all of those plus one `cap_mim_m3_1 l=29.725 w=29.725`.

What the DRC results mean for the plan:
- A MiM may sit over the xhrpoly resistor, over the lvt pump and over met1/met2 routing. Both decks report zero on all of them.
- The MiM bottom plate is met3, so met3 cannot route under a MiM. Unrelated met3 must stay 1.2 um from the plate on both
  decks (Magic: 1.34 um from the capm).
- A via2 may not sit under the capm (Magic capm.8, 0.1 um). The plate must be reached by a via2 outside the capm, or
  from met4 by via3. KLayout's mr deck does not check this, so Magic is the gate for it.

## 3. Extraction and LVS (run L1)

Magic's extraction of the drawn legs (L1's `extracted.txt`, l1_node_rc):

| drawn | Magic extracts |
|---|---|
| a leg 0.35 um wide, 21.730 um between slots (POLYRES 21.73 um, poly 25.89 um) | `sky130_fd_pr__res_xhigh_po_0p35 l=21.73`, one device a leg. **No W is written**: the width is carried in the name. Magic's tech extracts the `_0p35` name for 0.34 < w < 0.36 with `l = l + 0.16`, where its internal resistor layer stops 0.08 um short of each slot, so the L reported is the drawn slot-to-slot length |
| the MiM, capm 29.725 um square | `sky130_fd_pr__cap_mim_m3_1 l=29.725 w=29.725`; first terminal is the top plate (vss) |
| the same legs 0.5 um wide (l2_node_rc_w500) | `sky130_fd_pr__res_xhigh_po w=0.5 l=21.73`: the generic name, with W as a number |
| the resistors' substrate terminal | the p-tap's net (`sub`) |

The extracted `_0p35 l=...` lines are the form the model decks of section 1 simulate (the subckt takes `l` and `mult` only).

Netgen (sky130A_setup.tcl) against each schematic. match = "Circuits match uniquely."; props = property errors.
signoff/lvs.sh passes only when match = 1 and props = 0:

| schematic (`lvs/sch/`, cell l1_node_rc) | match | props | pins | what netgen said |
|---|---|---|---|---|
| legs: 8 x `_0p35 l=21.73` + MiM 29.725 | 1 | **0** | 0 | pass |
| one_sum: one `_0p35 l=173.84` (the legs' sum) | 1 | **0** | 0 | pass: netgen merges series resistors and adds their L (log: "Merged 7 series devices") |
| one_model: one `_0p35 l=173.62` (the single device that gives 1.28 MOhm) | 1 | 0 | 0 | pass: 0.13 % apart, inside the 1 % tolerance |
| one_l_plus0p9: one `l=175.40` (+0.9 %) | 1 | 0 | 0 | pass (inside 1 %) |
| one_l_plus2: one `l=177.32` (+2 %) | 1 | **1** | 0 | `l circuit1: 173.84 circuit2: 177.32 (delta=1.98%, cutoff=1%)`: fails |
| legs7: 7 legs (one missing) | 1 | **1** | 0 | `l 173.84 vs 152.11 (13.3 %)`: fails (as a property error, not a mismatch) |
| legs_one_plus2: 8 legs, one 2 % long (22.165) | 1 | **0** | 0 | **pass**: after the series merge only the sum is compared (+0.25 %). One leg wrong by up to about 8 % would pass |
| cap_plus2: MiM 30.32 um (+2 %) | 1 | 2 | 0 | w and l property errors: fails |
| generic_w035: `sky130_fd_pr__res_xhigh_po w=0.35 l=173.84` | 0 | 0 | 2 | "Top level cell failed pin matching": a different device class from `_0p35`, so the schematic must use `_0p35` |
| generic_w069: generic name, w=0.69 | 0 | 0 | 2 | fails (different class) |
| name_0p69: `sky130_fd_pr__res_xhigh_po_0p69 l=173.84` | 0 | 0 | 2 | fails (different class) |
| `lvs/sch_w500/` w500 (cell l2_node_rc_w500): generic w=0.5 l=173.84 | 1 | 0 | 0 | pass |
| `lvs/sch_w500/` w490: generic w=0.49 | 1 | **1** | 0 | `w circuit1: 0.5 circuit2: 0.49 (delta=2.02%)`: fails |

So netgen does compare L (1 % tolerance) on the series-merged total. It compares W as a number only for the generic
name. For 0.35 um legs W is compared through the device class, where any other fixed width or the generic name
does not match at all. The netlister therefore has to write `sky130_fd_pr__res_xhigh_po_0p35 l=<leg>` per leg, or
one device with the summed L. Both pass. A single mis-sized leg hides in the sum.

## Not checked here, and why

- **Density and fill** were not run. The kit's `check_density.py` refuses layouts under 700 x 700 um, the KLayout mr
  deck has no density rules, and the brief gates density only on a finished tile. A MiM is about 100 % met3 and met4
  locally, against the 0.60 maximum that check_density.py applies per 700 um window. The whole 0.02 mm2 core is 4 % of
  such a window, so this is a chip-level matter, and it is unmeasured here.
- **Magic's latch-up/tap rules** passed on these cells, but they are small. The pump slice brings its own taps. The
  resistor has no guard ring (no rule asks for one), and whether it needs one for substrate noise is not studied.
- **Parasitic extraction**: neither the resistor's coupling to the MiM bottom plate above it (poly to met3 through
  the stack) nor the contact/li/mcon resistance, which the model's heads do not include, was extracted or simulated.
  A resistor under its own node's MiM couples to that node's plate. Its effect on the zero is not known.
- **Mismatch and process Monte Carlo** (`_mm`, `mc`) of R and C were not run. Only the nine fixed corners were.
- **Voltage dependence** beyond 10 mV across the resistor and the 0/0.6 V common mode was not swept.
- **A snake drawn as one bent poly under one POLYRES**: the kit's 0p35 generator has no snake mode, and this study
  drew separate legs only. How Magic would extract a bent body was not tried.
- **The KLayout LVS deck** (`sky130.lvs`) was not run. Only Magic + netgen, the project's sign-off, was.
- **An array of nodes** (MiM to MiM spacing, capm.2a/2b, abutment) was not drawn. The one-line spacing case
  (c2/x4) covers unrelated met3 only.
- The ccpc binary used by D1 was built from this worktree into the scratch folder. The kit's Rust code was not changed.
