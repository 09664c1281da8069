# The pump slice's N enable at the rail: a schematic-level study (issue 15, item 1)

What this folder holds: the pump cells of two variants of the slice (`cells_a.spice`, `cells_b.spice`), three ngspice
decks (`decks/`), `run.sh`, which runs every deck of every variant at its PVT points (one model load a run, one
thread a run, two runs at once), and `summarize.sh`, which prints the tables below from a run's `results.txt`. No
outputs are kept here: each table names the run that made it, and `run.sh` makes it again.

Model set for every figure: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt ss ff sf fs,
VDD 1.2 V, ngspice 45, trim code 7 (TRIM0..2 high, TRIM3 low). Design point (`ccploop design`): N = 8, Icp 1 uA,
each node R 1.28 MOhm in series with C1 1.785 pF, C2 59.5 fF, Tref 62.5 ns (16 MHz).

## Why

The pump bench found, before layout at tt 27 C, one 10 ns pulse at a time, that DN leaves about 13 fC on the node
beyond Icp x width and UP about 1.5 fC. In the slice as drawn the N half's enable NE stands on the node side
(node - NE - NW - NSB - NSA - VSS): while DN is off, the N source (on: its gate is NBIAS) drains the nodes below NE to
VSS, and at each DN edge the node charges them again, the 16 um source's drain the most. In lock UP and DN are on
together for the PFD's reset (about 4 ns) every cycle, so that charge is left on the node every cycle, and the loop
cancels it by a phase offset of Q / Icp. The design point gives the UP/DN imbalance a share of 5 % x 4 ns / 62.5 ns
= 0.32 % of Tref, i.e. |Q| under 0.2 fC at 1 uA; 2 % of Tref is the binding row's whole budget.

## The variants

| variant | file | N half, node to VSS | the bias's NBIAS replica |
|---|---|---|---|
| (a) as drawn on main | `cells_a.spice` (the block's leaf cells from `make B=<dir> <dir>/ccp_pump_n8.spice` on main, its top and MiM cells left out) | node - NE 0.5/0.35 - NW 1/0.35 - NSB 16/0.5 (2 x 8) - NSA 2/2 - VSS | RNSA + RNSB, diode-connected |
| (b) NE at the rail | `cells_b.spice` ((a) edited: the three N lines of each slice, one line of the bias) | node - NW - NSB - NSA - NE 0.5/0.35 - VSS | RNE (NE's size, gate VDD) under RNSA + RNSB, as RPE stands over RPSA for PBIAS |

The P half is the same in both (VDD - PE 0.42/1.5 - PSA 8/1 - PSB 16/0.35 - PW 1/0.7 - node), as is the rest of the
bias generator. NE keeps its size in (b): at the rail with its gate at VDD it drops a few mV at 1 uA, and off (gate
0) it stands under NSA, whose source then rises until NSA is cut off, so its leakage is the stack's, below the P
half's (pump.leak, below).

## The decks

- `pulse.spice`: one even slice (P half = UP pump, N half = DN pump; active: LEFT 0, RIGHT VDD) and one odd slice
  (N half = UP, P half = DN; LEFT VDD, RIGHT 0), each on its own bias generator, each node through a 0 V meter into
  R 1.28 MOhm to C1 1.785 pF and C2 59.5 fF, starting at 0.6 V. UP, UPB, DN, DNB as the block takes them (the
  complements edge for edge), 150 ps edges. At 50 ns UP+DN together 4 ns; at 250 ns UP alone 10 ns; at 450 ns DN
  alone 10 ns; from 655 ns sixteen UP+DN pairs of 4 ns at 16 MHz. A charge is the meter's integral over its window
  (a lone pulse: 200 ns; a pair of the train: one period) less the idle current (20-45 ns) times the window; "beyond"
  is that less Icp x 10 ns, Icp from two DC-held copies of each slice (node held at 0.6 V) on the same bias lines.
  The lock figure is a pair of the train once it has settled (cycle 16): the internal nodes do not settle within a
  period, so a lone pair (200 ns window) reads more. Bias kicks: the lines' largest rise and fall from their level
  at 40 ns over the lone pulses. The pair figures of the odd slice equal the even slice's (both halves are on
  together; the two slices are the same devices): the table gives the even slice's.
- `block.spice`: eight slices wired as `ccp_pump_n8` wires them (each slice's LEFT and RIGHT its neighbours' nodes,
  the ends on VSS) on one bias, every node with the filter above, node 4 (even) active at 0.6 V, the done nodes 0-3
  and fresh nodes 5-7 at their rails (done even and fresh odd at VDD, done odd and fresh even at 0), so every
  slice's enables switch and load the bias lines as in the block. The sixteen-pair train of `pulse.spice`; the
  charge into node 4 in cycles 1, 8 and 16.
- `dc.spice`: one bias; an even and an odd slice with UP on and a copy of each with DN on, on one swept node source
  (both hand-off switches on), and an idle even and odd slice: Icp at code 7 (0.6 V), UP/DN mismatch |Iup-Idn|/mean,
  the worst over 0.1-1.1 V and 0.2-0.9 V, each half's flatness at 0.2 and 0.9 V, the idle leakage (worst over
  0.1-1.1 V; the 125 C runs are pump.leak's), Icp at codes 0..15.

## Runs

- R1: `study/nhalf/run.sh <root> a b` with `DECKS="pulse dc"` (pulse at tt 27, ss 85, ff -40, sf -40, fs 85 C; dc
  at those five and at the five corners at 125 C): 30 runs.
- R2: `DECKS=block study/nhalf/run.sh <root> a b` (block at the five points): 10 runs.
- R3: `DECKS="pulse block" study/nhalf/run.sh <root> c` (attempt 2, below): 10 runs.

### R1, pulse: charge on the node (fC), even slice

Signs: charge into the node is positive; "beyond" is the charge less the half's signed Icp x 10 ns, so -13.37
under DN alone means 13.37 fC more taken out than Icp x 10 ns, +2.06 that 2.06 fC less was taken out.

| variant | point | Icp UP / DN uA | pair, cycle 16 at 16 MHz | % of Tref at 1 uA | cycle 1 | cycle 8 | lone pair (200 ns) | UP alone beyond Icp x 10 ns | DN alone beyond | odd: UP (N half) beyond | odd: DN (P half) beyond | NBIAS rise / fall mV | PBIAS rise / fall mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a | tt 27 C | 0.998 / 0.997 | -8.873 | -14.196 | -10.84 | -9.385 | -11.49 | +0.96 | -13.37 | -13.14 | +0.76 | 41.8 / -10.9 | 11.7 / -1.0 |
| a | ss 85 C | 1.015 / 1.014 | -8.987 | -14.379 | -11.52 | -9.652 | -12.07 | +0.82 | -13.99 | -13.71 | +0.59 | 44.3 / -11.3 | 13.0 / -1.0 |
| a | ff -40 C | 0.982 / 0.981 | -8.602 | -13.762 | -10.24 | -9.004 | -10.90 | +1.04 | -12.70 | -12.48 | +0.89 | 38.6 / -10.4 | 10.2 / -0.9 |
| a | sf -40 C | 0.907 / 0.906 | -9.101 | -14.562 | -11.32 | -9.527 | -11.81 | +0.44 | -12.64 | -12.39 | +0.24 | 39.1 / -10.3 | 6.1 / -0.5 |
| a | fs 85 C | 1.090 / 1.086 | -8.630 | -13.808 | -10.63 | -9.255 | -11.25 | +1.37 | -14.25 | -14.02 | +1.18 | 43.0 / -11.2 | 18.0 / -1.7 |
| b | tt 27 C | 0.998 / 0.998 | +0.179 | +0.287 | +0.90 | +0.180 | +2.65 | +0.21 | +2.06 | +1.19 | -0.23 | 4.7 / -31.1 | 11.7 / -1.0 |
| b | ss 85 C | 1.015 / 1.015 | -0.084 | -0.134 | +0.73 | -0.084 | +2.76 | -0.01 | +2.06 | +1.10 | -0.52 | 5.0 / -35.9 | 12.9 / -1.1 |
| b | ff -40 C | 0.982 / 0.982 | +0.414 | +0.662 | +1.03 | +0.415 | +2.42 | +0.36 | +2.08 | +1.30 | +0.00 | 4.4 / -26.4 | 10.2 / -0.9 |
| b | sf -40 C | 0.907 / 0.907 | -0.399 | -0.638 | +0.03 | -0.399 | +1.21 | -0.24 | +1.81 | +1.11 | -0.61 | 4.2 / -26.5 | 6.1 / -0.5 |
| b | fs 85 C | 1.090 / 1.088 | +0.715 | +1.144 | +1.62 | +0.716 | +3.99 | +0.60 | +2.26 | +1.23 | +0.09 | 5.0 / -34.7 | 18.0 / -1.8 |

### R2, block: the pair in an array of eight as the block wires it (node 4 active)

| variant | point | pair, cycle 16 | % of Tref at 1 uA | cycle 1 | cycle 8 | NBIAS rise / fall mV, cycle 16 |
|---|---|---|---|---|---|---|
| a | tt 27 C | -8.629 | -13.807 | -10.85 | -9.002 | 20.9 / -2.5 |
| a | ss 85 C | -9.017 | -14.427 | -11.54 | -9.522 | 21.8 / -2.7 |
| a | ff -40 C | -8.129 | -13.007 | -10.16 | -8.444 | 19.6 / -2.4 |
| a | sf -40 C | -8.743 | -13.989 | -11.54 | -9.085 | 18.9 / -2.2 |
| a | fs 85 C | -8.584 | -13.734 | -10.19 | -9.068 | 25.2 / -3.2 |
| b | tt 27 C | +0.202 | +0.324 | +3.21 | +0.194 | 6.7 / -37.4 |
| b | ss 85 C | -0.162 | -0.260 | +3.48 | -0.152 | 8.2 / -39.1 |
| b | ff -40 C | +0.553 | +0.884 | +2.77 | +0.526 | 5.6 / -34.7 |
| b | sf -40 C | -0.591 | -0.945 | +1.53 | -0.593 | 6.3 / -31.7 |
| b | fs 85 C | +0.938 | +1.501 | +4.83 | +0.911 | 8.0 / -43.3 |

### R1, dc: Icp, UP/DN mismatch, flatness, trim (code 7 unless marked; node 0.6 V)

| variant | point | Icp uA | UP/DN 0.1-1.1 V even / odd % | UP/DN 0.2-0.9 V even / odd % | flat P 0.2 / 0.9 V | flat N 0.2 / 0.9 V | trim code 0 / 15 nA | LSB nA | step min / max nA | monotonic |
|---|---|---|---|---|---|---|---|---|---|---|
| a | tt 27 C | 0.998 | 37.2 / 37.2 | 1.73 / 1.73 | 1.001 / 0.983 | 0.985 / 1.000 | 127.8 / 1968.2 | 122.7 | 119.7 / 125.9 | yes |
| a | ss 85 C | 1.014 | 47.6 / 47.6 | 2.25 / 2.25 | 1.001 / 0.978 | 0.982 / 1.000 | 130.0 / 1993.2 | 124.2 | 118.5 / 127.9 | yes |
| a | ff -40 C | 0.981 | 26.9 / 26.9 | 1.70 / 1.70 | 1.001 / 0.987 | 0.985 / 1.000 | 125.5 / 1939.8 | 120.9 | 118.7 / 123.8 | yes |
| a | sf -40 C | 0.907 | 34.3 / 34.3 | 1.54 / 1.54 | 1.001 / 0.990 | 0.986 / 1.000 | 115.4 / 1727.2 | 107.5 | 85.7 / 114.3 | yes |
| a | fs 85 C | 1.088 | 43.5 / 43.5 | 2.53 / 2.53 | 1.004 / 0.977 | 0.982 / 1.000 | 149.7 / 2138.4 | 132.6 | 130.0 / 135.7 | yes |
| b | tt 27 C | 0.998 | 37.3 / 37.3 | 1.77 / 1.77 | 1.001 / 0.983 | 0.985 / 1.000 | 127.8 / 1969.8 | 122.8 | 119.8 / 125.9 | yes |
| b | ss 85 C | 1.015 | 47.7 / 47.7 | 2.38 / 2.38 | 1.001 / 0.978 | 0.984 / 1.000 | 130.0 / 1994.8 | 124.3 | 118.5 / 128.0 | yes |
| b | ff -40 C | 0.982 | 27.0 / 27.0 | 1.59 / 1.59 | 1.001 / 0.987 | 0.986 / 1.000 | 125.6 / 1941.1 | 121.0 | 118.8 / 123.8 | yes |
| b | sf -40 C | 0.907 | 34.4 / 34.4 | 1.44 / 1.44 | 1.001 / 0.990 | 0.986 / 1.000 | 115.4 / 1728.1 | 107.5 | 85.7 / 114.3 | yes |
| b | fs 85 C | 1.089 | 43.6 / 43.6 | 2.26 / 2.26 | 1.004 / 0.977 | 0.983 / 1.000 | 149.7 / 2140.7 | 132.7 | 130.2 / 135.7 | yes |

### R1, dc at 125 C: idle leakage into the active node, worst over 0.1-1.1 V (pump.leak: at most 1 % of Icp)

| variant | point | Icp uA | even nA | odd nA | % of Icp (worst) |
|---|---|---|---|---|---|
| a | tt 125 C | 1.015 | 0.421 | 0.421 | 0.041 |
| a | ss 125 C | 1.021 | 0.045 | 0.045 | 0.004 |
| a | ff 125 C | 1.020 | 3.166 | 3.166 | 0.310 |
| a | sf 125 C | 0.943 | 0.117 | 0.117 | 0.012 |
| a | fs 125 C | 1.123 | 8.500 | 8.500 | 0.757 |
| b | tt 125 C | 1.016 | 0.420 | 0.420 | 0.041 |
| b | ss 125 C | 1.022 | 0.044 | 0.044 | 0.004 |
| b | ff 125 C | 1.020 | 3.165 | 3.165 | 0.310 |
| b | sf 125 C | 0.944 | 0.095 | 0.095 | 0.010 |
| b | fs 125 C | 1.124 | 8.499 | 8.499 | 0.756 |

## Attempts

1. (b), NE moved to the rail (node - NW - NSB - NSA - NE - VSS), NE kept at 0.5/0.35, the bias's NBIAS replica given
   RNE under RNSA so that it stays a slice's N half from the rail (runs R1, R2). Kept, and drawn (below).
   - The pair's charge once the train has settled falls from -8.6 .. -9.1 fC (13.8-14.6 % of Tref at 1 uA) to
     -0.40 .. +0.72 fC (-0.64 .. +1.14 %) on one slice (R1), and from -8.1 .. -9.0 fC (13.0-14.4 %) to -0.59 ..
     +0.94 fC (-0.95 .. +1.50 %) in the array of eight (R2); ss 85 C (-0.08 / -0.16 fC) is within the 0.2 fC aim,
     tt 27 C at it (+0.18 fC on one slice, +0.20 fC = 0.32 % in the array), ff -40, sf -40 and fs 85 C are not
     (R2: +0.55, -0.59, +0.94 fC).
   - DN alone: from 12.6-14.3 fC more than Icp x 10 ns taken out to 1.8-2.3 fC less (R1); the N half now starts
     late instead of recharging its source's drain. UP alone (the P half, not changed): -0.24 .. +0.60 fC beyond.
   - NBIAS: the N half's kick on its bias line changes sign, from a 39-44 mV rise (a) to a 26-36 mV fall on one
     slice (b) and 32-43 mV in the array (R2): with NE at the rail, NSA's source is pulled to VSS at each DN edge
     under its 4 um2 gate. The line's sag lowers the N current at the start of each DN pulse; how much of the
     2 fC "less" it makes was not separated here.
   - DC rows: unchanged within 0.15 % of Icp and 0.2 points of mismatch. Icp at code 7 0.907-1.089 uA (a:
     0.907-1.088); UP/DN over 0.2-0.9 V 1.44-2.38 % (a: 1.54-2.53 %), over 0.1-1.1 V 27.0-47.7 % (a: 26.9-47.6 %,
     the known headroom miss); the N half's flatness at 0.2 V 0.983-0.986 (a: 0.982-0.986); the trim monotonic at
     all five, its LSB and steps within 0.2 nA of (a)'s; the leakage at 125 C the same to 0.02 nA but sf (0.095 nA
     against 0.117), worst 0.756 % of Icp at fs 125 C (a: 0.757 %): the idle leakage is the P half's (PE).

2. (c): (b) with a MOS capacitor on each bias line in the bias generator (`cells_c.spice`: NBIAS an lvt nfet 10/10
   um to VSS, PBIAS an lvt pfet 10/10 um to VDD), to see how much of (b)'s remaining charge the lines' kicks make
   (run R3). Not kept: the kicks fall (NBIAS 7-10 mV on one slice, 9-13 mV in the array; PBIAS 2-5 mV), DN alone
   turns from 1.8-2.3 fC short to 0.44-0.64 fC over (the N half's internal nodes, no longer masked by the line's
   sag), and the pair's charge moves to -0.25 .. -1.43 fC on one slice and -0.01 .. -1.36 fC in the array: further
   from 0 than (b) at four of the five points on one slice and three in the array (tt, ss, sf; sf -40 C: -2.2 % of
   Tref), its spread across the points (1.2-1.3 fC) no smaller.

| variant | point | Icp UP / DN uA | pair, cycle 16 at 16 MHz | % of Tref at 1 uA | cycle 1 | cycle 8 | lone pair (200 ns) | UP alone beyond Icp x 10 ns | DN alone beyond | odd: UP (N half) beyond | odd: DN (P half) beyond | NBIAS rise / fall mV | PBIAS rise / fall mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c | tt 27 C | 0.998 / 0.998 | -0.831 | -1.330 | -0.10 | -0.832 | +1.53 | +0.36 | -0.54 | -1.37 | -0.09 | 0.7 / -8.5 | 3.4 / -0.2 |
| c | ss 85 C | 1.015 / 1.015 | -1.054 | -1.686 | -0.23 | -1.054 | +1.66 | +0.16 | -0.58 | -1.50 | -0.36 | 0.8 / -9.7 | 3.5 / -0.2 |
| c | ff -40 C | 0.982 / 0.982 | -0.640 | -1.024 | -0.01 | -0.641 | +1.23 | +0.49 | -0.47 | -1.19 | +0.12 | 0.6 / -7.3 | 3.2 / -0.2 |
| c | sf -40 C | 0.907 / 0.907 | -1.429 | -2.287 | -1.01 | -1.429 | +0.08 | -0.16 | -0.64 | -1.27 | -0.53 | 0.6 / -7.2 | 1.8 / -0.1 |
| c | fs 85 C | 1.090 / 1.088 | -0.248 | -0.397 | +0.67 | -0.247 | +2.90 | +0.87 | -0.44 | -1.44 | +0.33 | 0.8 / -9.7 | 5.1 / -0.3 |

| variant | point | pair, cycle 16 | % of Tref at 1 uA | cycle 1 | cycle 8 | NBIAS rise / fall mV, cycle 16 |
|---|---|---|---|---|---|---|
| c | tt 27 C | -0.660 | -1.057 | +2.58 | -0.624 | 3.0 / -11.0 |
| c | ss 85 C | -0.926 | -1.482 | +2.82 | -0.865 | 3.6 / -11.4 |
| c | ff -40 C | -0.417 | -0.667 | +2.17 | -0.402 | 2.6 / -10.3 |
| c | sf -40 C | -1.356 | -2.169 | +0.92 | -1.341 | 2.9 / -9.0 |
| c | fs 85 C | -0.012 | -0.019 | +4.15 | +0.029 | 3.8 / -13.2 |

No third attempt was run: what is left of the pair's charge follows the P half, not the N half. Across the five
points the N half's part is nearly constant in (b) (DN alone 1.8-2.3 fC short) while the pair's charge moves with
the P half's own excess (UP alone: sf -0.24, ss -0.01, tt +0.21, ff +0.36, fs +0.60 fC; the pair in R1: -0.40,
-0.08, +0.18, +0.41, +0.72 fC, the same order), so no size of NE can cancel it at every corner: a fixed offset on
the N side moves all five points alike, and their spread (1.1 fC in R1, 1.5 fC in R2, 1.2-1.3 fC with the lines
stiffened in R3) is three to four times the aim's window of -0.2 .. +0.2 fC.

## Drawn: (b) in the block

`crates/ccp/src/cells/pump/`: the slice's N row is drawn NE, NSA, NSB, NW from left to right (NE's source on the
VSS rail, NW's drain out to the NODE riser), its netlist `XNE VSS DN ne VSS`, `XNSA ne NBIAS nm VSS`,
`XNSB nm NBIAS n1 VSS`, `XNW n1 RIGHT NODE VSS` (the odd slice: UP, LEFT); `PumpSizes::devices` lists the N half
from the rail; the bias generator gains RNE (`BiasSizes::ne_w`, `ne_l`, held to the slice's NE by
`PumpSizes::check`) in its tall block under RNSA. The block's leaf cells are `cells_b.spice`'s devices line for
line (a scratch diff of `make B=<dir> <dir>/ccp_pump_n8.spice` against it). The slice keeps its 10.11 x 28.46 um;
the bias is 0.14 um wider (69.63 x 25.24 um) and so is every block: `ccp_pump_n4` 204.43 um (6158 um2),
`ccp_pump_n8` 339.17 um (10217 um2), `ccp_pump_n16` 608.65 um (18336 um2).

The active node now carries the N source's drain through its switch: the pump bench's AC fit on the post view
(tt 27 C, N = 8) read C2 69.7-72.0 fF with the former MiMs, past pump.c2's 66.7 fF, so C2's MiMs were cut (inner
1.0 x 1.505 um, node 0 1.0 x 5.9 um, node N-1 1.0 x 3.875 um; `cells/pump/mod.rs` says how): the same fit then reads
58.60-60.76 fF (main: 58.33-60.75 fF, study/nodec run NC1's figures). The decks above put an ideal 59.5 fF
beside the slice's own devices, so their node is heavier than the drawn block's 59.5 fF in all, and in (b) by
about 11 fF more than in (a); they were not run again with a lighter C2.

## What is left

- The pair's charge at ff -40, sf -40 and fs 85 C (0.4-0.9 fC, 0.6-1.5 % of Tref at 1 uA): under the 2 % row, over
  the 0.32 % share. It tracks the P half's turn-on (PE 0.42/1.5 charging the source's top node through about
  70 kOhm, sized for the idle leakage); stiffer bias lines alone make it worse (attempt 2). A P enable that turns on
  as fast as NE without more idle leakage is the next thing to try; not run here.
- Only the schematic was simulated here: the drawn block's pair charge (with its wiring) is the pump bench's pulse
  row's, not this study's.
- No Monte Carlo: the pair's charge under device mismatch is not simulated.

## Rerun

```
DECKS="pulse dc" study/nhalf/run.sh RUNROOT a b     # R1: 30 runs, about 8 minutes on two cores
DECKS=block study/nhalf/run.sh RUNROOT2 a b         # R2: 10 runs, about 4 minutes on two cores
DECKS="pulse block" study/nhalf/run.sh RUNROOT3 c   # R3: 10 runs, about 5 minutes on two cores
study/nhalf/summarize.sh RUNROOT/results.txt        # the tables above
```
