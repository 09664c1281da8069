# Soft hand-off of the CCP pump slice: a schematic-level design study (issue 15, item 1)

**Outcome in one line: the goal is not reached.** The slice here (study/pump's slice with a level-shifted
neighbour on its N hand-off switch) brings the pair's summed current through the two hand-offs where an N switch
takes over (h1, h3) from 1.96-1.99 x Icp down to **1.54-1.66 x Icp** at the five points, but the two hand-offs where
a P switch takes over (h2, h4) are unchanged at **1.95-1.97 x Icp**. Both miss the +-20 % limit (0.8-1.2 x Icp) and
the +-10 % goal. The minimum of the sum stays at 0.97-1.00 x Icp. Every row of study/pump that this study re-ran
(Icp, Icp x R, UP/DN mismatch over 0.20-0.95 V, idle leakage at 125 C) is still met at the points run.

What this folder holds:

| file | what it is |
|---|---|
| `handoff_cells.spice` | `ccp_hshift` (the level shifter), `ccp_hpump_e` / `ccp_hpump_o` (the slices), and study/pump's bias generator `ccp_pump_bias`, copied without change |
| `decks/ho_sweep.spice` | the hand-off deck: two adjacent slices, each on its own node. The handing-over node is swept over its whole swing while the next node sits near its start. Four cases (h1-h4, below). It prints each pair's summed current over Icp, with its max and min over the sweep |
| `decks/ho_rows.spice` | study/pump's rows for this slice: Icp at code 7, Icp x R(zero), UP/DN mismatch over the swing (even and odd slice), the shifter's current, the bias current |
| `decks/ho_leak.spice` | idle leakage into the active node at 125 C, the same way as study/pump's pump_leak |
| `run.sh RUNROOT [DECK...]` | runs the decks at their points: one model load a run, one thread, at most two at once. It writes `results.txt` and exits 1 on any run that failed or printed an empty value |
| `results.txt` | the RESULT lines of the last full run (`run.sh`, all three decks, 15 runs, no FAIL line) |
| `attempts/e1.spice, e3.spice, e4.spice, e5.spice` | scratch decks of the attempts that were not kept (section "Attempts"). They were run by hand, not by run.sh |

Model set for every figure: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, one `.lib` section a run (tt ss
ff sf fs), VDD 1.2 V, ngspice 45, `set num_threads=1`. Design point as in study/pump: N = 8, Icp = 1 uA at trim
code 7. The node's filter (series xhrpoly R, C1, C2) is not part of the slice. Schematic level only: nothing outside
this folder was changed. That includes study/pump, the compiler `ccpc` and the array netlist.

## Which neighbour gates which switch (the array's inverting thermometer code)

From the repository's `views/ccp_array_n8.spice` (ccpc's netlist), an even slice's UP pump is its P half, gated by LEFT =
node k-1, and its DN pump is its N half, gated by RIGHT = node k+1. An odd slice's UP pump is its N half, gated by
LEFT = node k-1, and its DN pump is its P half, gated by RIGHT = node k+1. Even nodes rise on UP from 0 to VDD and
odd nodes fall from VDD to 0. This gives:

- Every node gates exactly one N switch and one P switch. Even node k gates the N switch of odd k+1 (UP) and the P
  switch of odd k-1 (DN). Odd node k gates the N switch of even k-1 (DN) and the P switch of even k+1 (UP).
- **An N switch always takes over from a P half that is fading near VDD.** In h1, even k hands over to odd k+1 on UP.
  In h3, odd k+1 hands back to even k on DN; there odd k+1's P half (its DN pump) fades as the node returns to VDD.
- **A P switch always takes over from an N half that is fading near 0 V.** In h2, odd k+1 hands over to even k+2 on
  UP. In h4, even k+2 hands back to odd k+1 on DN.
- So one down-shifted copy of each node (SHN), sent to the one neighbour whose N switch it gates, serves both N-switch
  hand-offs. An up-shifted copy (SHP) would do the same for the P switches. The P side is the part not solved here.
- h1 and h3 use the same devices in the same bias, so their figures are identical; the same holds for h2 and h4.
  `ho_sweep` runs all four anyway, and its results show this.

## The circuit

```
 slice (even shown; the odd slice is the same devices with UP/DN and LEFT/RIGHT as in study/pump)

        VDD                                           ccp_hshift (one a slice, on its own node)
         |                                                 VDD
 UPB  -| PE    0.42/1.5                                     |
         |                                          NODE --| XF  nfet 4/0.35   (gate only: no load on NODE)
 PBIAS -| PSA 8/1 + PSB 16/0.35 (self-cascode)              +------ SHN  (= NODE - VGS, to the one neighbour
         |                                                  |             whose N switch this node gates)
 LEFT --| PW    1/0.7   P hand-off switch:        NBIAS --| XK  nfet 0.5/2  (sink, about 0.22-0.28 uA)
         |              gate = the neighbour's NODE        |
         +------ NODE                                      VSS
         |
 DN   --| NE    0.5/0.35
         |
 RIGHT -| NW    4/0.35  N hand-off switch: gate = the neighbour's SHN (was its NODE, and 1/0.35)
         |
 NBIAS -| NSB 16/0.5 + NSA 2/2 (self-cascode)
         |
        VSS
 ports: VDD VSS UP UPB DN DNB LEFT RIGHT NODE SHN PBIAS NBIAS
   even k: LEFT = NODE(k-1), RIGHT = SHN(k+1);   odd k: LEFT = SHN(k-1), RIGHT = NODE(k+1)
   array ends as today: slice 0 LEFT = VSS, last (odd) slice RIGHT = VSS
```

| device | type | W/L (um) | why |
|---|---|---|---|
| PE, PSA, PSB, PW, NSA, NSB, NE | as study/pump | as study/pump | unchanged (study/pump README gives the reasons). The P half's fade near VDD (0.95-0.98 of mid-rail at 0.95 V, 0 at 1.2 V) is kept as it is: it holds the UP/DN row at 0.95 V |
| XF (follower) | nfet_01v8_lvt | 4/0.35 | a wide, short follower: VGS at about 0.25 uA is 0.50-0.56 V (SHN of a node at VDD is 0.64-0.70 V, ho_rows `shv_V`). This is a shift of about half a volt, so the N switch turns on near the top of the neighbour's travel and not at 0.56 V |
| XK (sink) | nfet_01v8_lvt | 0.5/2 | the follower's bias off NBIAS. It draws 217-284 nA a slice (ho_rows `shifter_nA_max`): about 2 uA (2.4 uW) for eight slices. A stronger sink (1/2) shifts further and lowers the peak, but it broke the UP/DN row (attempt 2b) |
| NW | nfet_01v8_lvt | 4/0.35 (was 1/0.35) | with its gate at SHN of a done neighbour (0.64-0.70 V, not VDD) it must still pass the full current into a node at 0.2 V. At 4 um, odd UP at 0.2 V is 0.988-0.997 of mid-rail (ho_rows). At 1 um the drive was too low (attempt 2, W1 rows) |

Gate area: 30.9 um2 a slice (study/pump's slice 27.5 um2, plus NW +1.05 and the shifter +2.4), 247 um2 for eight.
The bias generator is unchanged (157.6 um2 of gates plus its resistors).

## Figures

Each figure is one run at the named point, from `results.txt` (written by `run.sh`, decks and cells of this commit).

### ho_sweep: the summed current through a hand-off (over Icp = even UP at 0.6 V with neighbours at the rails)

h1 (UP, even k -> odd k+1): node k swept 0 -> 1.2 V, node k+1 at 1.1 V. h2 (UP, odd k+1 -> even k+2): node k+1
swept, node k+2 at 0.1 V. h3 = h1 and h4 = h2 by symmetry (the deck prints them; the values are equal to the
last digit). "width outside" is the span of the swept node's voltage over which the sum lies outside 0.8-1.2 x Icp.
"next at end" is the incoming slice's current with the handing-over node at its rail.

| point | Icp uA | h1 = h3 max / min | h1 width outside V | h1 max at V | h1 next at end | h2 = h4 max / min | h2 width outside V | h2 max at V | h2 next at end |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0.998 | **1.635** / 0.980 | 0.255 | 1.065 | 0.980 | **1.972** / 0.980 | 0.765 | 0.225 | 1.001 |
| ss 85 C | 1.014 | **1.656** / 0.984 | 0.305 | 1.040 | 0.984 | **1.974** / 0.984 | 0.765 | 0.240 | 1.002 |
| ff -40 C | 0.982 | **1.538** / 0.968 | 0.180 | 1.100 | 0.968 | **1.958** / 0.968 | 0.730 | 0.200 | 1.001 |
| sf -40 C | 0.907 | **1.620** / 0.979 | 0.215 | 1.080 | 0.979 | **1.952** / 0.979 | 0.485 | 0.145 | 1.001 |
| fs 85 C | 1.089 | **1.569** / 0.974 | 0.265 | 1.060 | 0.974 | **1.970** / 1.002 | 1.015 | 0.290 | 1.004 |

For comparison, study/pump's slice (study/pump README, pump_handoff, same points) reached 1.97-1.98 in h1 and
1.96-1.99 in h2, and its sum stayed above 1.2 x Icp over 0.67-0.69 V (h1) and 0.49-1.03 V (h2) of the swing. Here h1
is outside 0.8-1.2 over 0.18-0.31 V. h2 is the study's slice unchanged: its P switches and P halves are the same devices,
and the small differences in h2 come from this deck sweeping 0-1.2 V and from the N switch of the outgoing odd slice.

### ho_rows (code 7; neighbours at their rails, N switches through the neighbour's shifter) and ho_leak (125 C)

| point | Icp uA | R(zero) MOhm | Icp x R V | UP/DN 0.20-0.95 V even / odd % | 0.25-0.90 V % | odd UP at 0.2 V / mid | even UP at 0.95 V / mid | shifter nA | SHN of VDD V | bias uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0.988 | 1.2800 | 1.264 | 2.66 / 2.66 | 2.37 | 0.995 | 0.968 | 250 | 0.673 | 5.20 |
| ss 85 C | 1.006 | 1.2800 | 1.288 | 3.06 / 3.06 | 2.02 | 0.990 | 0.954 | 217 | 0.697 | 5.71 |
| ff -40 C | 0.966 | 1.2800 | 1.237 | 3.92 / 3.92 | 3.75 | 0.994 | 0.977 | 284 | 0.643 | 4.64 |
| sf -40 C | 0.897 | 1.2800 | 1.149 | 2.45 / 2.45 | 2.35 | 0.997 | 0.978 | 255 | 0.657 | 4.25 |
| fs 85 C | 1.075 | 1.2800 | 1.376 | 4.28 / 4.28 | 3.46 | 0.988 | 0.956 | 249 | 0.681 | 6.19 |

The even and odd figures are equal because the even slice's DN half and the odd slice's UP half are the same devices
in the same bias, and so are the even slice's UP half and the odd slice's DN half. This was also the case in study/pump.

| ho_leak point | Icp uA | idle leakage max over 0.1-1.1 V, even = odd, nA | % of Icp |
|---|---|---|---|
| tt 125 C | 1.011 | 0.42 | 0.04 |
| ss 125 C | 1.016 | 0.04 | 0.00 |
| ff 125 C | 1.016 | 3.16 | 0.31 |
| sf 125 C | 0.941 | 0.12 | 0.01 |
| fs 125 C | 1.115 | 8.50 | 0.76 |

### Rows: met and missed (this slice, five points)

| row | limit | tt 27 | ss 85 | ff -40 | sf -40 | fs 85 | deck |
|---|---|---|---|---|---|---|---|
| hand-off sum, h1/h3 (N switch takes over) | 0.8-1.2 x Icp (goal 0.9-1.1) | 0.980-1.635 **misses** | 0.984-1.656 **misses** | 0.968-1.538 **misses** | 0.979-1.620 **misses** | 0.974-1.569 **misses** | ho_sweep |
| hand-off sum, h2/h4 (P switch takes over) | 0.8-1.2 x Icp | 0.980-1.972 **misses** | 0.984-1.974 **misses** | 0.968-1.958 **misses** | 0.979-1.952 **misses** | 1.002-1.970 **misses** | ho_sweep |
| pump.icp | 0.59-1.84 uA at code 7 | 0.988 meets | 1.006 meets | 0.966 meets | 0.897 meets | 1.075 meets | ho_rows |
| pump.icp_r | 1.024-1.6 V | 1.264 meets | 1.288 meets | 1.237 meets | 1.149 meets | 1.376 meets | ho_rows |
| pump.updn, 0.20-0.95 V | 5 % | 2.66 meets | 3.06 meets | 3.92 meets | 2.45 meets | 4.28 meets | ho_rows |
| pump.leak | 1 % of Icp at 125 C | 0.04 (tt) meets | 0.00 (ss) meets | 0.31 (ff) meets | 0.01 (sf) meets | 0.76 (fs) meets | ho_leak |
| lvt, L >= 0.35 um, no ideal element in the cells | - | met by construction (handoff_cells.spice) | | | | | |

The rows were re-run only at code 7 and only at the five points (leakage at the five corners at 125 C). Not re-run
here, and so not claimed for this slice: study/pump's other eight temperature points, the hh/ll resistor corners,
codes 4 and 11, the pump_iv_rtc resistor-temperature variant, pump_trim, and the bias start-up. The mismatch row is
met with less margin than in study/pump at ff -40 C (3.92 % against 2.3 %), with about the same at sf -40 C and
fs 85 C (2.45 against 2.2, 4.28 against 4.2), and with more at tt and ss 85 C (2.66 against 3.2, 3.06 against 4.6).
The N half (even DN, odd UP) now passes 0.968-0.984 of the P half's current at mid-rail: its switch's gate is a
done neighbour's SHN, 0.64-0.70 V, and no longer VDD (ho_sweep icp_dn / icp_up: 0.980 tt, 0.984 ss 85, 0.968 ff -40,
0.979 sf -40, 0.974 fs 85; study/pump's mid-rail UP/DN offset was at most 0.6 %). This is why Icp (the mean of the
two) reads 0.8-1.5 % below study/pump's, and why "next at end" in ho_sweep is 0.97-0.98 and not 1.0.

## Why the N-side figure stops near 1.55-1.65 and the P side does not move (what the attempts showed)

- The outgoing half's fade comes from its stack running out of headroom: the P half delivers 0.95-0.98 of its current
  at 0.95 V, 0.62-0.76 at 1.1 V and 0 at 1.2 V (`attempts/e1.spice`, five points). Over its last 0.1 V the fade is
  close to linear. For a constant sum, the incoming half would need the complement: about 3 % at 0.95 V, 30 % at
  1.1 V, 60 % at 1.15 V, and the full current at 1.2 V.
- The incoming half must also pass the full current when the neighbour is done, because that is the state the
  mismatch row is measured in. A node at VDD gives the N switch only SHN = 0.64-0.70 V, and the switch's transfer
  around its turn-on is exponential in its gate (about one e-fold per 40 mV). Full current at 1.2 V therefore means
  that about half the current already flows 50-90 mV lower. That is where the outgoing half still delivers 0.7-0.9,
  so the sum peaks at 1.5-1.7. A larger shift lowers the peak but starves the incoming node at 0.2 V, and the UP/DN
  row fails (attempt 2b). This trade-off is what holds the N side at about 1.55-1.65.
- On the P side the turn-on of the P switch (50 % at a gate of 0.39 V at sf -40 C, 0.66 V at tt, 0.90 V at fs 85 C,
  study/pump pump_handoff) moves with the P source's headroom and the pfets' VT over 0.5 V across the five points.
  A fixed pfet follower moves the wrong way with those corners: its VSG is largest at sf -40 C, where the switch
  needs the smallest shift. So no fixed shift held all five points (attempts 3 and 4), and shifting the P switch's
  gate at all costs the UP/DN row at 0.95 V.

## Attempts (scratch runs; a range is min..max over the five points; a single figure in a table is the worst of the five: the largest max, the smallest min)

0. **study/pump's slice** (pump_handoff): h1 max 1.97-1.98, h2 max 1.96-1.99, min 1.0. The starting point.
1. **The neighbour-gated N switch as a current-limited cascode** (the brief's suggestion: long/narrow NW, gate = the
   neighbour's node; `attempts/e4.spice` on study/pump's cells; "at 0.2" = the odd UP current into a node at 0.2 V
   with the neighbour at VDD, over Icp):

   | NW W/L | h1 max | h1 min | odd UP at 0.2 V |
   |---|---|---|---|
   | 1/0.35 (study) | 1.98 | 1.00 | 0.98-0.99 |
   | 0.42/2 | 1.95-1.98 | 1.00 | 0.95-0.98 |
   | 0.42/8 | 1.70 (ss 85) - 1.95 | 0.98-0.99 | 0.66 (ss 85) - 0.96 |
   | 0.42/16 | 1.40 (ss 85) - 1.85 | 0.77-0.99 | 0.41 (ss 85) - 0.81 |
   | 0.42/20 | 1.31 (ss 85) - 1.76 | 0.65-0.98 | 0.35 (ss 85) - 0.72 |

   A switch weak enough to delay the take-over starves its own node at the bottom of the swing, so UP/DN fails. Its
   turn-on also moves with the corner (ss 85 / fs 85 against ff / sf -40). Not kept.
2. **An nfet follower (level-shifted neighbour) on the N switch** (`attempts/e3.spice`, N rows; on study/pump's
   cells). Follower W/L x sink W/L (on NBIAS) x NW width: h1 max / min / odd UP at 0.2 V over Icp (e3's own
   normalisation, which is lower than ho_rows' "over mid"):

   | follower, sink, NW | h1 max | h1 min | odd UP at 0.2 V |
   |---|---|---|---|
   | 4/0.35, 0.5/2, 1 | 1.33 | 0.86 | 0.83 |
   | 4/0.35, 0.5/2, 2 | 1.52 | 0.94 | 0.93 |
   | **4/0.35, 0.5/2, 4 (kept)** | 1.66 | 0.97 | 0.96 |
   | 4/0.35, 1/2, 1 | 1.20 | 0.77 | 0.74 |
   | 4/0.35, 1/2, 4 | 1.55 | 0.96 | 0.94 |
   | 2/0.35, 1/2, 2 | 1.25 | 0.82 | 0.79 |
   | 2/0.35, 1/2, 4 | 1.42 | 0.92 | 0.90 |
   | 0.42/1, 0.5/2, 2 | 1.12 | 0.73 | 0.69 |

   The follower tracks the corners well enough: for a given sizing the five points spread by only 0.1-0.25 in h1's
   max. The trade-off between the peak and the incoming node's drive is set by the shape argument above.
   2b. The sizing with the 1/2 sink and NW 4 was run through ho_sweep and ho_rows (scratch, cells edited by sed).
   It gave h1 1.447-1.546 / 0.956-0.976, and UP/DN over 0.20-0.95 V of 3.65 (tt), 3.84 (ss 85), **5.50 (ff -40)**,
   3.03 (sf -40) and **6.55 (fs 85)**: two misses, so not kept.
3. **A pfet follower on the P switch** (`attempts/e3.spice`, P rows): source follower from the odd node, bias pfet on
   PBIAS, P switch W 1/2/4 at L 0.7. Follower 8/0.35 with sink 0.5/2: h2 max 1.87-1.99 at tt/ss/ff/fs. At sf -40 C
   the incoming P half never turns on: sum min 0.06, and UP at 0.95 V is 0.03 of Icp. Follower 1/1 with sink 0.5/2:
   h2 max 1.34-1.42 at tt/ss/ff, but even UP at 0.95 V is only 0.56-0.64 there, 0.00 at sf -40 C, and fs 85 C peaks
   at 1.97. Not kept.
4. **Steering the incoming P half's current to VSS** with an nfet (plus an enable) gated by the up-shifted
   neighbour (`attempts/e5.spice`, on this folder's cells). Follower 1/1, sink 0.5/2, steal 0.42/8 gave h2 1.50-1.68
   at tt/ss/ff with even UP at 0.95 V of 0.80-0.87, which is a row miss. At sf -40 C the steal ate everything (min
   0.00), and fs 85 C peaked at 1.92. Follower 4/0.35 with steal 0.42/8 gave 1.93-1.97 at four points and 1.51 / 0.82
   at sf -40. Mixing an nfet threshold with a pfet shift did not cancel the corners. Not kept.

## Not done

- **The goal and the +-20 % limit are not met at any point, in any of the four hand-offs.** This is stated plainly
  in the rows table. The loop model's assumed hand-off spread (Icp x0.8-x1.25) does not hold for this slice: h1 and
  h3 step to about x1.6, and h2 and h4 to about x2.
- What would be needed, judged from the attempts and not tried (no time in this study):
  (a) For the incoming half, a transfer shaped like the complement of the outgoing half's triode fade and
  referenced to the same rail. One way is a replica of the P stack in the bias generator that sets the shift by a
  loop, so that the incoming half's 50 % point sits where a replica of the outgoing half passes half its current at
  every corner. This fixes the centring but not the shape. The shape needs a gain stage between the neighbour's node
  and the switch (a per-slice comparator-like stage), which costs current and area in every slice.
  (b) Or more headroom in the P half, so that its fade starts above 1.0 V. Then a steering "dump" that is a replica
  of the incoming half could be added to the outgoing half. It makes the two complementary by construction, and the
  sum then equals the outgoing stack's own current. The rail-side enable (the idle-leak blocker) and the P source's
  saturation voltage leave too little room for this today (0.90-0.95 of mid at 1.0 V, `attempts/e1.spice`).
- No transient hand-off (a ramped node with a real MiM and pulses), no loop-level check of what a x1.6 / x2 step does
  to the phase margin, no Monte Carlo (follower and switch mismatch move the take-over point), no layout.
- The rows were not re-run at the other eight temperature points, at the hh/ll resistor corners, or at codes 4 and
  11 (see above). The shifter's start-up is not checked separately; it is a plain follower on NBIAS.
- ccpc and the array netlist are unchanged. Using this slice needs the SHN port and the new LEFT/RIGHT wiring
  (section "The circuit") in the compiler.

## Rerun

```
study/handoff/run.sh RUNROOT              # ho_sweep, ho_rows at the five points, ho_leak at 125 C (15 runs, two at a time)
study/handoff/run.sh RUNROOT ho_sweep     # one deck
```
