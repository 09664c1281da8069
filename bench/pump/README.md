# pump: the pump block at its design point

This bench measures the pump block `ccp_pump_n{N}` (issue 15): N pump slices, each node's filter (its zero resistor
into C1, and C2 at the node) and their bias generator with its 4-bit Icp trim. Its ports are `VDD VSS UP UPB DN DNB
TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 .. CTRL{N-1}`. It checks the block against the design point (`ccploop design`: Icp 1 uA
at trim code 7 of 0..15, 125 nA a step, codes 4..11 used; a 1.28 MOhm zero resistor of 0.35 um xhrpoly, C1 1.785 pF
and C2 59.5 fF at each node; UP/DN mismatch at most 5 %, leakage at most 1 % of Icp).
It reuses the methods of the design study (study/pump: pump_iv, pump_trim, pump_leak, pump_startup, pump_handoff)
in the bench's form: one ngspice run a PVT point and view, and `RESULT` lines the runner collects.

## How

`bench/run_bench.sh pump pump PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE` writes `RUNDIR/setup.spice`, copies
`pump.spice` beside it and runs `ngspice -b` there (docs/INTERFACES.md). `setup.spice` holds the one `.lib` line
(`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <process>`), `.temp`, the supply `run_vdd`, the DUT and the
harness that ccpc writes as `<build>/ccp_pump_n{N}.harness.spice` (crates/ccp/src/cells/pump/harness.rs).

The harness holds one instance of the block, `XA`. Node k is on `A<k>`. It is held by the source `VA<k>` through the
hold `BA<k>` (a conductance of v(S<k>) siemens) while its own hold line `S<k>` (source `VS<k>`, high by default) is
high, and it is free on the block's own filter once the deck takes that line low. There is no bench capacitor: each
node carries its C1 (behind its zero resistor) and C2 in the block, and the deck measures them. The harness also gives
`.csparam pump_n`. The deck drives the pump lines and the trim bits from one selector source `VSEL` through B
sources. The selector values are: 0 idle, 1 UP, 2 DN at code 7; 3 UP, 4 DN at code 4; 5 UP, 6 DN at code 11; 7+i UP
and 38-i DN at code g(i), i = 0..15, where g is the Gray sequence 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 (one bit
changes a step, which cut the trim sweep's time by a third); -2 UP, -1 DN at code 1 (the transient cross-check).
A sweep of `VSEL` is a sweep over those settings, and a PWL on it is a transient's pulse train. Two more sources,
`VPU` and `VPD` (0 V in every other analysis), add to UP and DN: the pulse pairs' PWLs, run with the selector at 0
(idle, code 7), where UPB and DNB follow as VDD less them. There is one
instance of the block only: each instance costs the run about a second and a half of device set-up in ngspice 45
with the kit's models, and every analysis evaluates it. So the deck walks the nodes by altering the sources.

Every sweep is a fixed count of points. Every transient's length is a count of node times, worked out from what was
measured before it. The run loads the models once and uses one thread (`set num_threads=1`). The temperature
moves only by `option temp` inside the run.

Logical level of node k: its voltage for even k, VDD less it for odd k; sign s_k = +1 (even), -1 (odd). Currents are
in uA, logical sense (positive when the pump works). The node's levels are 0 .. VDD in 12 steps (100 mV at 1.2 V).
The DC benches sweep each node's own voltage (its source `VA<k>`), so their levels, the per-level keys, the window
and the flatness's low and high ends are node voltage, even and odd nodes alike, not the logical level: an odd
node's logical 0.2 V is its 1.0 V of node voltage (below, "Keys" and "Reading it").

1. **DC benches, node by node.** For each node k, the other nodes are held at their code values (j < k logical 1,
   j > k logical 0).
   - (1) One nested sweep: node k over 0 .. VDD, times the selector 0, 1, 2 (idle, UP and DN at code 7), 39 points.
     It gives node k's idle leakage at the run's temperature, its UP and DN currents over the whole swing, and the
     array's whole current (every node source's, logical sense) while node k crosses its swing (the hand-off).
     At node 0 it also gives the bias: the supply current with the pumps idle, and PBIAS and NBIAS (`v(xa.pbias)`,
     `v(xa.nbias)`: the block labels the nets, so the extracted view keeps their names).
   - (2) One nested sweep: node k over 0.1 .. 1.1 V (scaled by VDD/1.2), times the selector 3 .. 6 (UP and DN at
     codes 4 and 11), 44 points.
   - (3) The node's filter by an AC probe at mid-rail, pumps idle, code 7: 1 V on `VA<k>` at 20, 110 and 200 kHz
     (`ac lin 3`; the zero is at 70 kHz at the design point) gives the node's admittance Y (the hold's 1 ohm taken
     off), fit exactly to Y = G + jwC2 + jwC1/(1 + jw tau), tau = R C1: G the idle node's conductance, C2 all the
     node's capacitance beside the zero's branch (its MiM, the pump's junctions, the neighbours' switch gates, the
     resistor's own capacitance at its end and, after layout, wiring), R and C1 the branch. The branch's real over
     imaginary part is w tau, so each frequency gives Re Y = G + w Im(Y) tau - w^2 tau C2, linear in G, tau and
     tau C2: three frequencies, three equations (Cramer's rule); R and C1 then come from the middle frequency's
     branch. The model's admittance at the three frequencies against the probe's is the fit's residual
     (`pump_fit_res_pct`). A node that is not such a network writes no figure: a singular system (a node with no
     branch at all: Y = G + jwC), a residual over 1 %, or a branch that carries under half of the admittance at 110
     kHz (the design point's carries about 95 %; with the resistor left out, the idle pump's own internal nodes fit
     as a branch of 1.4 GOhm and 3.6 fF that carries 1.5 %, tests/deck_guards.sh; on the block as it was before its
     filter was drawn, up to 24 %, or a residual over 1 %, at the five points). The same fit gives the node's
     R for Icp x R and for the cross-check against the model's line (eight legs of 21.73 um, 7373.60 ohm/um x L -
     212.83 ohm a leg, study/rc).
2. **Trim codes 0..15**, UP and DN, at node N/2 at mid-rail: one sweep of the selector 7 .. 38, 32 points (the
   other nodes have codes 4, 7 and 11 from step 1). It gives
   the LSB ((I15 - I0)/15, and in % of Icp at code 7), the smallest step in LSB over either direction (the monotonic
   sense), the largest |DNL|, and the bit-weight cross-check. For every code of two bits or more, the deck compares
   the code's rise from code 0 with the sum of its bits' own rises, and writes the worst, in % of the rise.
3. **Idle leakage at 125 C** (`option temp=125`; the run's temperature is restored after it). Every node is swept
   over 0.1 .. 1.1 V with the pumps idle, 11 points. Icp there is UP and DN at node N/2 at code 7. The leakage is the
   worst |current| over the nodes and levels, and its % is taken of the smaller of the two.
4. **Start-up.** The supply ramps from 0 V to VDD in 1 us, with the pumps idle at code 7 and every node held at
   0 V. The transient runs to 6 us with a 20 ns step at most (at least 300 points). The bias has settled once PBIAS
   and NBIAS stay within 5 mV of their DC values (step 1) and the supply current stays within 2 % of its own. The
   settling time is the last time any of the three was outside its band. A bias that never starts reads the run's
   end (6 us), and `pump_start_settled` is 0.
5. **Transient cross-check**, each node's current by its charge rate on its own filter against the DC bench. With
   the series R a steady current at code 7 lifts the node by Icp R C1/(C1 + C2), 1.2 V, at once, so the slope at
   mid-rail of a node pumped from rail to rail (the method before the filter was drawn) cannot work: no ramp fits
   inside the swing. Short pulses of code 7 were tried first, on a scratch copy of this deck at node 4 of the
   stand-in (below): a single pulse's settled step reads the edges' charge more than the current (the enables kick
   the bias lines: at tt 27 C 1.5 fC an UP pulse and 13 fC a DN pulse, against 10 fC for 10 ns of Icp; NBIAS jumps
   19 mV at DN's edge and the DN current runs 14 % over its DC value 10-20 ns into a pulse, 4 % at 40-80 ns), and
   the difference of two widths (10 and 20 ns), which cancels the edges, still read UP 33 % low at fs 85 C (a held
   node's UP current there is 5 % low 10-20 ns into a pulse, so most of the rest comes with the free node's fast
   move, 0.3 V in 20 ns; not isolated further). So the deck measures a settled current at a code whose lift fits
   the swing, and takes it to code 7 by the trim's own ratio:
   - at trim code 1 (two units, a quarter of the lift: about 0.3 V), nodes four apart run together (four groups,
     k mod 4), each group one transient UP and one DN; a free node's neighbours are held at the levels the DC
     bench held them at (left logical 1, right logical 0), the others at logical 0. (Three apart, the groups read
     up to 5.7 % over DC at ss -40 C 1.08 V, where each node alone read 0.9 % and four apart 1.1 %; not isolated.)
   - each free node is held at v0 with its pump on at code 1 (selector -2 UP, -1 DN) and its filter settled: that
     is the transient's operating point, so no enable edge kicks the bias lines; it is released by 3 ns;
   - once the filter has settled (10 R C1 C2/(C1 + C2) after the release: the two plates then ramp together) and
     one more window's time has passed, its code-1 current is (C1 + C2) x its logical slope over a window of fixed
     rise, 0.1 V (scaled by VDD/1.2) at the fastest node of the group (0.65-0.82 us at the five points); v0 puts the
     window's middle at mid-rail (from the node's DC current and its fit), and a node whose window leaves 0.05 ..
     0.95 VDD (logical) writes no key. The extra window: the release's step kicks the bias lines, which recover far
     slower than the filter. On the drawn block before layout, whose node carries 25 fF beside C1 (no wiring) and
     so settles in a third of the stand-in's time, the wait of 10 R C1 C2/(C1 + C2) alone read the P stack 4-9.6 %
     under DC at tt 27 C (pump.xcheck 11.5 % at fs 85 C); with the extra window every node reads 0.9-2.2 % under
     DC at the five points before and after layout (runs of this deck on `ccp_pump_n8`, n8_t0.5_c10). The window's
     two halves must rise alike within 4 %, or the node writes no key: with the short wait the halves parted by
     12.5-13 % where a node read 9.3-9.6 % under DC, 4.9 % where 5.1 %, 3.3 % where 4.3 % (tt 27 C before layout);
     with the wait by at most 2.2 %;
   - the code-1 current is taken to code 7 by the trim sweep's ratio I(7)/I(1) at node N/2, each stack's own
     (`pump_tr_ratio_up`, `_dn` are node N/2's; the P stack pumps UP at nodes of N/2's parity and DN at the others,
     so a node of the other parity takes the DN ratio for its UP): the slices share one bias, so the ratio is the
     bias's, and row pump.xtrim holds each code to the sum of its bits (at ss -40 C 1.08 V node 3's own code 1 and
     code 7 by DC give node 4's DN ratio to the printed digits);
   - the step is a quarter of the fastest settling time at most. The transient has no edge in its window, so the
     pulses' edge charge does not enter it; a factor of 2 in the DC or in C reads 50 % or 100 %, a node pumped the
     wrong way reads a negative current (200 %), and a current that is not positive runs no transient (no key).
   On ideal networks (tests/deck_worst.sh: known R, C1, C2 and currents at every node, no transistor) the fit returns
   every value to the printed digits and the transient each node's current to 0.02 %.

6. **Pulse pairs** (issue 15 items 5 and 6). In lock the PFD turns UP and DN on together for its reset pulse every
   reference cycle; their net charge Q a cycle is cancelled by a phase offset Q / Icp. Node m = N/2 runs free on its
   own filter at code 7: held at mid-rail with its filter settled until 3 ns, the others at their code values as in
   the DC bench (left logical 1, right logical 0). UP and DN (UPB and DNB with them) are on together for 4 ns (the
   design point's reset, `ccploop design`) once every 62.5 ns (16 MHz, its shortest reference period), each edge a
   150 ps linear ramp (the sc_hd buffers that drive the lines: 100-200 ps is fair), the width taken at 50 %.
   - One transient of eight cycles: four pairs, two lone UP pulses, two lone DN pulses, each 4 ns. Each kind is read
     in its periodic state: the pair over its third and fourth cycles (the first two are the pump's own settling: the
     first pair from the idle operating point leaves 0.9 fC more than the third at tt 27 C), each lone pulse the
     second of its two. The pump's internal nodes and, after layout, the bias lines and internal nodes coupled to the
     node's plates (FLT4 couples 1.7-3.4 fF to each of UP, UPB, DN, DNB, PBIAS and NBIAS and 2.4 fF to its slice's
     internal nodes in the extracted block) do not recover in one period, so a reading across cycles of different
     kinds carries them: at tt 27 C after layout the first lone UP pulse after the pairs read 7 % over the third of
     a train of three, the second 1.2 %.
   - A cycle's charge is that of the node's two plates just before the next pulse (1 ns before its 50 % mark): C2
     v(node) + C1 v(FLT<m>), C1 and C2 the AC probe's fit (step 1(3)); `xa.flt<m>` is the block's net, labelled in
     the layout, so the extracted view has it too. The node does not come back to its plate between pulses (a pair
     throws it some 0.4 V down, and R C2 is about half a period), and its offset from the plate moves as the node
     drifts, so (C1 + C2) x the node's own drift a cycle read 15 % low at tt 27 C before layout (5.1 fC against 6.0
     fC), where the charge on both plates is the fitted network's at any instant.
   - Positive is net UP (logical sense). `pump_qpair_fC` is the pair's net charge a cycle, `pump_qpair_spe_pct` its
     static phase error, |Q| / (Icp x 62.5 ns) with Icp node m's DC (UP + DN)/2 at code 7 (`pump_qpair_iup_uA`,
     `_idn_uA`). `pump_qup_extra_fC` and `pump_qdn_extra_fC` are each lone pulse beyond its DC current x 4 ns: where
     the pair's charge comes from (the lone pulses' charges do not add up to the pair's on a free node: alone, each
     moves the node further during its pulse).
   - The level: the filter plate starts at mid-rail and has drifted 10-16 mV down by the read cycles; its level at
     the read window's middle is `pump_qpair_level_V` (the loop's level: in lock the node's mean sits on its plate),
     and the node's own as the pulse fires `pump_qpair_vpulse_V` (21-29 mV under the plate before layout, 90-101 mV
     after). A pair's charge grows with the node's level at DN's turn-on (the charge the node shares with the N
     half's internal nodes): about 24 fC/V at tt 27 C before layout.
   - The cross-check (row pump.xqbal): the lone UP pulse again, in a second transient of three cycles with node m
     held at mid-rail: its charge is the hold source's over the third cycle (`integ` of its current; no C, no level:
     the DC bench's own sense), `pump_qup_held_fC`, against the free node's reading `pump_qup_w4_fC`. UP's enable is
     at the rail, so its charge moves little with the node's level. A factor of 2 in the reading reads 50 % or
     100 %, UP read as DN 200 %. (Tried first: an 8 ns UP pulse less a 4 ns one against the DC UP current x 4 ns.
     Before layout it agreed within 4 %, but not after: at tt 27 C the held node took 24 % more than the DC current
     x 4 ns between its 4 ns and 8 ns pulses. There UP's turn-on throws PBIAS from 0.622 V to 0.564 V, and it is
     still 0.58 V 8 ns later, so the UP current at the node runs at 1.23 uA against 0.998 uA DC; before layout PBIAS
     moves 5 mV. The current into a held node also takes about 3 ns to rise, charging the P stack's internal nodes,
     and runs on after UP falls as they empty: a 4 ns pulse is mostly edge. And pairs of 4 ns against pairs with UP
     8 ns: the later UP raises the node at the next DN's turn-on, 10 % off before layout.)
   - The PWL's corners are the transient's breakpoints, so the step follows each ramp; the step is 1 ns at most
     elsewhere (0.2, 0.5 and 2 ns moved the pair's charge by 0.4 % at most at tt 27 C before layout). A transient
     that stops short, a level, plate or charge not read, or a free node outside 0.05 .. 0.95 VDD (logical) at a
     sample writes none of its keys (the free node's or the held node's), with a FAILED line; a node whose currents
     or filter were not measured, or whose current is not positive, runs neither.
   On ideal networks (tests/deck_worst.sh: each node also takes a known charge as UP rises and gives one as DN
   rises) the pair's net charge, the lone pulses' extras and the held node's pulse come back within 1.5 %, net DN in
   one order and net UP in the other.

**A measurement that fails writes no figure**, and no figure is derived from one (issue 13). Every analysis runs
from the scratch plot. A sweep that makes no plot, or one shorter than its count, is read as failed. A `meas` or a
value is set to -1e30 just before it is taken, and a key is written only when the value moved. A node whose
sweeps fail writes no key of its own, and every key that reads every node (Icp's ends, mismatch, flatness, leakage,
hand-off, the transient) is then left out. A trim sweep that fails leaves out every trim key. A `FAILED` line in the
log names what was left out and why. All `RESULT` lines are written after the last analysis. ngspice writes its
warnings unbuffered and its output buffered, so a warning that an analysis printed (the kit's Eta0 check at 125 C
at ss) could otherwise fall inside a line. tests/deck_guards.sh runs this deck at tt 27 C before layout on three DUTs
made from the block's netlist: one with its slices left out and one with its slices' UP and DN lines swapped, where
every current reads 0 or less, the figures taken over a node's own current or over the trim's step are left out,
each named by a FAILED line (ngspice's `echo` drops their commas), and the mismatch reads 200 % (each node's filter
is still read); one with each node's zero resistor left out, where the fit refuses every node and no C1, C2, R,
Icp x R, transient current or pulse pair is written; on a copy of this deck whose free-node pulse transient stops
half-way, where none of the free node's pulse keys is written and the held node's and every other key are; and on
the netlist cut short inside its top subcircuit, where the run fails and writes no file. A key that reads every node (C1's, C2's and R's ends, R against the line, Icp x R) is
written only when every node's fit was.

The mismatch and flatness window is the node's swing short of each rail by one level: 0.1 .. 1.1 V at 1.2 V
(levels 1 .. 11, `pump_win_lo_V`, `pump_win_hi_V`, scaled with the run's VDD). A node swings rail to rail as the code
moves, and the loop locks wherever the active node has VCO gain: both kinds of node drive NMOS gates, so from about
0.4 V up to the rail, and the hand-off runs the next node over the last part of that travel. No narrower window is
the loop's, so the rows read this one. The keys give every level, so the figures inside it (for example 0.2 .. 0.9
V) can be read off the file and stand in `speccheck --figures`' per-level table. The window is symmetric about
mid-rail, so over it node voltage and logical level give the same worst; a window that is not, such as 0.2 .. 0.9 V,
reads differently the two ways, and the per-level keys give it as node voltage only (each level the worst over the
nodes at that voltage, even and odd together).

## Keys

| key | meaning |
|---|---|
| `models`, `temp_C`, `vdd_V`, `pump_n` | model set, temperature, supply, N |
| `pump_iup_uA_<k>`, `pump_idn_uA_<k>` | node k's UP and DN current at mid-rail, code 7, the others at their code values |
| `pump_c1_fF_<k>`, `pump_c2_fF_<k>`, `pump_rz_ohm_<k>` | node k's filter by the AC probe's fit: C1, C2 (all the node's capacitance beside the branch), the zero resistor |
| `pump_c1_min_fF`, `pump_c1_max_fF`, `pump_c2_min_fF`, `pump_c2_max_fF`, `pump_rz_min_ohm`, `pump_rz_max_ohm` | their least and greatest over the nodes (written when every node's fit is) |
| `pump_cnode_fF_<k>` | node k's whole capacitance at low frequency, C1 + C2 (the transient's) |
| `pump_fit_res_pct` | the fit's model against the probe at its three frequencies, worst over the nodes and frequencies |
| `pump_icp_min_uA`, `pump_icp_max_uA`, `pump_icp_uA` | the least and greatest of those 2N currents, their mean |
| `pump_r_ohm`, `pump_r_line_ohm`, `pump_x_r_pct` | the nodes' R (fit), their mean; the model's line for eight legs of 21.73 um of 0.35 um xhrpoly (7373.60 ohm/um x L - 212.83 ohm a leg, study/rc); the node furthest from the line, signed % |
| `pump_icp_r_min_V`, `pump_icp_r_max_V` | each node's UP and DN current at code 7 times its own R, least and greatest |
| `pump_bias_uA`, `pump_bias_uW`, `pump_pbias_V`, `pump_nbias_V` | the bias's supply current (pumps idle, code 7) and power at VDD, its two lines |
| `pump_win_lo_V`, `pump_win_hi_V` | the window the mismatch and flatness read |
| `pump_updn_c<c>_pct_at_<mV>` | c = 7, 4, 11: mismatch \|Iup-Idn\|/mean, worst over the nodes, at each node voltage 0.1 .. 1.1 V (scaled; mV at the run's VDD; the node's own voltage, even and odd nodes alike, not the logical level) |
| `pump_iup_c<c>_uA_at_<mV>`, `pump_idn_c<c>_uA_at_<mV>` | UP and DN current at that level, mean over the nodes |
| `pump_updn_c<c>_pct`, `pump_updn_c<c>_full_pct` | the worst over the window, and over 0.1 .. 1.1 V |
| `pump_updn_pct`, `pump_updn_full_pct` | the same, worst over the three codes (pump.updn reads the first) |
| `pump_flat_{up,dn}_{lo,hi}_c<c>` | I(V)/I(mid-rail) at the window's low and high end of node voltage (an odd node's logical high end is its `lo`), the node furthest from 1 |
| `pump_leak_run_nA`, `pump_leak_run_pct` | idle leakage at the run's temperature, worst, and in % of the smallest Icp at code 7 |
| `pump_ho_{up,dn}_{min,max}_x` | the array's whole pumped current while a node crosses 0 .. VDD, over that node's own mid-rail current: UP from node k to k+1 (k = 0 .. N-2), DN from k to k-1 (k = 1 .. N-1); least and greatest over the nodes |
| `pump_icp_uA_c<c>` | c = 0..15: (UP + DN)/2 at node N/2 at mid-rail |
| `pump_trim_lsb_nA`, `pump_trim_lsb_pct` | (I15 - I0)/15, and in % of I7 |
| `pump_trim_step_min_lsb`, `pump_trim_dnl_max_lsb` | the smallest step between adjacent codes, UP or DN, in LSB; the largest \|step/LSB - 1\| |
| `pump_x_trim_pct`, `pump_x_trim_code` | a code's rise from code 0 against the sum of its bits' own rises, worst (UP or DN), and its code |
| `pump_x_trim_rise15_uA`, `pump_x_trim_bits15_uA` | code 15's rise and the sum of the four bits' rises, (UP + DN)/2 |
| `pump_leak_nA`, `pump_leak_icp_uA`, `pump_leak_pct` | idle leakage at 125 C, worst; Icp at 125 C; their ratio in % |
| `pump_start_us`, `pump_start_steps`, `pump_start_points`, `pump_start_settled` | settling time from the ramp's start; time points until then, in all; settled at the run's end (1/0) |
| `pump_start_end_dpbias_mV`, `pump_start_end_dnbias_mV`, `pump_start_end_dibias_pct` | the bias lines and current at the run's end against their DC values |
| `pump_tr1_iup_uA_<k>`, `pump_tr1_idn_uA_<k>` | (C1 + C2) x node k's logical slope at code 1 once its filter has settled, UP and DN |
| `pump_tr_ratio_up`, `pump_tr_ratio_dn`, `pump_tr_window_us` | the trim sweep's code-1 over code-7 current at node N/2, UP and DN; the slope's window |
| `pump_tr_iup_uA_<k>`, `pump_tr_idn_uA_<k>` | the code-1 transient currents over those ratios: node k's transient current at code 7 |
| `pump_qpair_fC` | the pulse pair's net charge a cycle at node N/2 (UP and DN on together 4 ns every 62.5 ns, the node free on its filter), logical sense, + = net UP |
| `pump_qpair_spe_pct` | its static phase error, \|Q\| / (Icp x 62.5 ns), % of Tref |
| `pump_qpair_iup_uA`, `pump_qpair_idn_uA` | node N/2's DC UP and DN currents at code 7 that Icp is taken from |
| `pump_qpair_level_V`, `pump_qpair_vpulse_V` | the node's filter plate at the read window's middle; the node itself as that pulse fires (logical) |
| `pump_qup_w4_fC`, `pump_qdn_w4_fC` | a lone 4 ns UP pulse's and DN pulse's charge on the free node |
| `pump_qup_extra_fC`, `pump_qdn_extra_fC` | each beyond its DC current x 4 ns (signed, logical sense) |
| `pump_qup_held_fC` | the lone UP pulse into node N/2 held at mid-rail: its hold source's charge over the cycle |

The checker's figures (crates/spec/src/benches/pump.rs): `pump_icp` and `pump_icp_r` are pairs of ends. The key
figures are `pump_updn_pct`, `pump_leak_pct`, `pump_trim_lsb_pct`, `pump_trim_step_min_lsb`, `pump_start_us` and
`pump_x_trim_pct`. The computed ones are these:
- `pump_c1`, `pump_c2`, `pump_rz`: each node's value a sample (rows pump.c1, pump.c2, pump.rz: one node past a limit
  fails the row); the file's least and greatest must be the nodes' own, or the file is refused as a broken run.
- `pump_flat`: |ratio - 1| in %, twelve samples. README's table prints their worst and, beside it, the worst of
  code 7's four; and the mismatch over the swing and over 0.2 .. 0.9 V (node voltage, from the per-level keys), the
  worst of the three codes and code 7's (neither gates a row).
- `pump_handoff`: (max - min)/((max + min)/2) in %, UP and DN.
- `pump_spe`: `pump_updn_pct` x 4 ns / 62.5 ns + `pump_leak_run_pct`, the static phase error the pump implies at
  the run's point. The pulse pairs' charge is not added: row pump.qbal holds it against the imbalance's own share
  (it is measured at mid-rail only, where pump.spe's mismatch is taken over the swing).
- `pump_qbal`: |`pump_qpair_fC`| / (Icp x 62.5 ns) in %, Icp = (`pump_qpair_iup_uA` + `pump_qpair_idn_uA`)/2; the
  deck's own `pump_qpair_spe_pct` must agree, or the file is refused as a broken run.
- `pump_x_qbal`: |`pump_qup_w4_fC` - `pump_qup_held_fC`| / `pump_qup_held_fC` in %.
- `pump_xcheck`: |tr - dc|/dc per node and direction (`pump_tr_i{up,dn}_uA_<k>` against `pump_i{up,dn}_uA_<k>`).
- `pump_x_r`: |`pump_x_r_pct`|.

The block's area is the sign-off's (signoff/area.sh: the LEF's SIZE as `area_um2`, and the GDS top cell's bounding
box by KLayout as its cross-check, figure `area_x_um`; rows pump.area and pump.area_x).

## Reading it

- The odd and even slices are the same devices wired the other way round, so node k's UP current is node k+1's DN
  current. The nodes at the array's ends see a tied neighbour (VSS) where the others see a held node at the same
  level, so all nodes read the same current before layout.
- The mismatch over the whole swing (0.1 .. 1.1 V) is large: 19-69 % over codes 4, 7 and 11 at the five points
  (stand-in DUT). Each half has a source, a switch and an enable in series, and 0.1 V leaves either half too little
  headroom (study/pump). Rows pump.updn, pump.flat and pump.spe are held over this swing and stand open with it.
- The hand-off reads about 2 x Icp. Both the outgoing node's and the next node's pumps run at full current over half
  of the outgoing node's travel (study/pump, study/handoff). That is the open item of row pump.handoff.
- On the drawn block (`ccp_pump_n8` with its filters, the N enable at the rail; the lead's runs of this deck at the
  five points before and after layout, n8_t0.5_c10): C1 1789-1792 fF before layout and 1826-1847 fF after, R
  1.274-1.279 and 1.279-1.287 MOhm, C2 19.2-36.0 fF before layout (no wiring; row pump.c2 is held after layout only)
  and 52.0-66.7 fF after (its MiMs are sized to what the wiring and the pump's junctions leave of 59.5 fF), the
  transient within 2.5 % of DC at every node. README's pump table is these runs'.
- README's table (issue 24 item 6): the mismatch over the swing (`pump_updn_pct`, the row's figure) and over 0.2 ..
  0.9 V, each the worst of codes 4, 7 and 11 and beside it code 7's (`pump_updn_c7_pct`, the code-7 levels), and the
  flatness, the worst of the three codes' twelve keys and code 7's four. Its 0.2 .. 0.9 V is node voltage: it is
  read from the per-level keys, each the worst over the nodes at that voltage (the deck sweeps each node's own
  source). Read as logical level, an odd node's 0.2 .. 0.9 V is its 0.3 .. 1.0 V of node voltage, where the P half
  is 0.2 V from VDD and short of headroom. Scratch runs of this deck's DC sweeps on `ccp_pump_n8` of branch h24-d
  (node k over 0.1 .. 1.1 V in 25 mV steps at codes 7, 4, 11, the others at their code values, each node's current
  kept; combined/sky130.lib.spice, before layout, n8_t0.5_c10, the five points), worst over the nodes over 0.2 .. 0.9
  V, tt 27 / ss 85 / ff -40 / sf -40 / fs 85 C: node voltage, codes 4, 7, 11: 2.88 / 5.45 / 1.74 / 2.63 / 3.88 %, code
  7: 1.77 / 2.38 / 1.59 / 1.44 / 2.26 %; logical level, codes 4, 7, 11: 13.3 / 21.8 / 7.4 / 13.5 / 16.8 %, code 7:
  6.9 / 10.3 / 4.7 / 5.3 / 9.2 % (each an odd node at 1.0 V of node voltage). On the 25 mV grid and the 100 mV grid the
  worsts are the same (they sit at the window's ends, 0.2 or 0.9 V, or 1.0 V for an odd node's logical 0.2 V), and
  nodes 3 and 4 alone give the same as all eight; the scratch runs' 100 mV points are within 0.08 points of the
  deck's keys at every level and code. The node-voltage window is what the sentence "UP and DN agree at mid-swing"
  means for each node (both halves have 0.2 V or more of headroom); a logical window holding the same for both
  kinds of node must be symmetric (0.2 .. 1.0 V is not). With the others held at mid-rail instead of their code
  values (the neighbours gate the node's hand-off switches) the same scratch runs read 23-188 % over 0.2 .. 0.9 V at
  tt 27 C and sf -40 C (not isolated further), so the mismatch is read with the others at their code values only.
- 2.4 % against 2.53 % at sf -40 C over 0.2 .. 0.9 V (issue 24: README's table on the block at d832c65, the N
  enable on the node's side, against a bench apart from the project). Both are code 11 at 0.9 V of node voltage.
  This deck on that block (its DUT from ccpc at d832c65, sf -40 C before layout) wrote 2.44 % there: node 3's DN
  current 1.30959 uA against UP 1.34194 uA. A 25 mV sweep, a fresh operating point at 0.9 V, and either sweep with
  reltol 1e-6, abstol 1e-15 and vntol 1e-9 all give DN 1.30843 uA, 2.53 %. So 2.53 % is right: the deck's sweep
  (100 mV steps, ngspice's default reltol 1e-3) stopped 1.2 nA (0.09 %) off the solution, inside its tolerance, and
  the mismatch of two currents 2.4 % apart carries that error as about 0.1 point. At tt 27 C on the same block the
  ways agreed (2.73 %). On this branch's block the deck's 2.630 % at sf -40 C (code 11, 0.9 V) is what the 25 mV
  sweep and the fresh operating point give at either tolerance (UP 1.34329, DN 1.30842 uA). The deck's sweeps keep
  the default tolerance: a figure in the table carries about 0.1 point from it, within its printed digit at most
  levels (the largest difference between the scratch and the deck at a level was 0.08 points, fs 85 C code 4 at 0.9
  V). A whole sweep at the tight tolerance did not converge at every level on this block at sf -40 C (gmin and source
  stepping failed, some levels read 200 %), so it is not a fix as it stands.
- The stand-in: the runs of issue 15 item 3 below were made before the block was drawn with its filter, on the
  block's netlist (ccpc) with each node's filter added by a script in the form the block draws it (`XR<k> CTRL<k>
  FLT<k> VSS ccp_xres_0p35_l21730_n8`, eight legs of 21.73 um; `XC1<k> VSS FLT<k> ccp_cap_s29725`, a 29.725 um MiM;
  `XC2<k> VSS CTRL<k>` a 5.305 um MiM) and, after layout, on the block's extracted netlist with the same lines added
  (the pump extracted, its filter not).
- The filter (issue 15 item 3), on that stand-in, at the five points
  before and after layout: C1 1789.0-1800.2 fF (the MiM's 1785.0 fF and the resistor's own capacitance at its end,
  about 4 fF; the MiM is the same at every point, so the 3-11 fF more at ss 85 C is the fit's error, from the idle
  pump's own admittance), R 1.2713-1.2787 MOhm (0.11-0.69 % under the model's line; the kit's resistor and MiMs
  alone, with no pump, read 0.11 % under it), the fit's model within 0.21 % of the probe. C2 reads 67.2-75.1 fF
  before layout and 80.8-103.2 fF after: the stand-in's C2 is a whole 59.5 fF MiM, and the node's own capacitance
  comes on top of it, 7.7-15.6 fF before layout (the pump's junctions, the neighbours' switch gates, the
  resistor's end) and 21.3-43.6 fF after (the extracted wiring; the array's inner nodes about 10 fF more than the
  end nodes). The drawn C2 must be 59.5 fF less that, and what layout adds here (13.6-28.0 fF over the nodes and
  points) is wider than row pump.c2's window (52.7-66.7 fF, 14 fF wide): with this wiring no one C2 MiM keeps every
  node inside it before and after layout; the drawn block's own wiring decides it.
- The transient cross-check agrees with DC within 2.6 % at every node, direction, point and view of the stand-in
  (-1.4 .. -2.6 %: the nodes the P stack pumps read about 0.9 % low, those the N stack pumps 1.9-2.6 %; worst ss
  85 C before layout, nodes 1 and 5 UP), and at two points of the long form (before layout: ss -40 C 1.08 V +1.1 %, ff
  125 C 1.32 V -2.6 %). The few per cent low are not isolated: a held node's transient current at code 1 agrees
  with DC to 0.3 %, the node's capacitance with its pump on differs from the idle probe's by 0.1-0.25 %, a finer step
  or reltol 1e-4 moved nothing, and on ideal networks the method is exact to 0.02 % (tests/deck_worst.sh).
- The pulse pairs (issue 15 items 5 and 6; the drawn block of branch h15-qpulse, combined/sky130.lib.spice, node 4
  of N = 8, design point n8_t0.5_c10, the five points before and after layout, `make sim-pump`): the pair leaves
  net DN charge at every point, 5.86-6.77 fC a cycle before layout (8.6-12.0 % of Tref at 16 MHz; tt 27 C -6.10 fC,
  9.78 %) and 8.80-9.91 fC after (12.9-17.5 %; worst sf -40 C after layout), against the 0.32 % (0.2 fC at 1 uA)
  row pump.qbal holds it to. A lone DN pulse leaves 6.2-6.7 fC beyond Idn x 4 ns before layout and 10.8-11.5 fC
  after, a lone UP pulse 0.6-2.4 fC and 1.9-4.0 fC beyond Iup x 4 ns: the N half's enable sits on the node's side
  of its switch, and when DN turns it on the node charges the internal nodes between it and the source (the node
  drops about 0.4 V at DN's edge on its 25 fF before layout). The cross-check (free node against held node, the lone
  UP pulse) agrees within 0.4 % before layout and 1.6-4.3 % after (worst sf -40 C). On a scratch copy at tt 27 C
  before layout, a lock-like pulse (UP leading DN by 6.6 ns, the pair's Q / Icp) still left 3.0 fC a cycle net DN:
  UP's lead raises the node before DN shares its charge, so the offset in lock is larger than |Q| / Icp.
- What the pairs cost (ngspice's `rusage`, one run a core, two to four at a time on the shared machine): 3 300-3 700
  Newton iterations, 3.9-6.2 s of analysis a run (the runs 25-46 s in all), about 15 % of each run; `make
  sim-pump`'s ten runs took 4 min 35 s on two cores. tests/deck_guards.sh gains one pump run (its free transient cut
  short; the script took 3 min 15 s in all), tests/deck_worst.sh two planted bugs on the stub (about 4 s).
- Run time (combined/sky130.lib.spice, stand-in DUT, one run on one core while other jobs ran on the machine's
  other cores; ngspice's own `rusage` figures, which move less with the load than the wall clock): tt 27 C before
  layout 25.1 s (7.7 s loading the models, 15.9 s of analyses) before the cut below and 20.4 s (7.0 s, 12.2 s)
  after it; ss 85 C before layout 32.7 s (7.7 s, 23.9 s) and 27.3 s (11.7 s, 14.2 s); tt 27 C after layout 38.5 s
  (8.0 s, 28.9 s) and 31.6 s (8.6 s, 21.3 s). The loading takes 7-12 s with the machine's load. Of the analyses,
  about three quarters is the devices' evaluation (ngspice's matrix load time, about 0.6-0.8 ms a Newton
  iteration), so a run costs its count of iterations: 17 800 at tt 27 C before layout (21 500 before the cut),
  24 100 at ss 85 C (30 400), 22 100 at tt 27 C after layout (27 200).
- Where they go (tt 27 C before layout, after the cut): a node's code-7 sweep about 640, codes 4 and 11 about 710,
  the leakage at 125 C about 275, the AC probe about 100; the trim sweep 1 730; the start-up 940; the cross-check
  transient 2 070. A sweep point 0.1 V from the last one takes about 6 iterations. An analysis's operating point
  (found afresh from the junction guess each time, by gmin stepping: the idle pumps leave nodes that float on
  leakage) takes about 100-250, and so does a nested sweep's step of its outer source (the node jumps back a whole
  swing and the pump lines or the code change at once). So the per-node analyses (four operating points and five
  outer steps a node) cost most, and a shorter list of levels saves little: codes 4 and 11 at 0.1, 0.6 and 1.1 V
  alone took 727 iterations at node 0 against 500 for the eleven levels, each 0.5 V step needing 100 or more.
- The cut (against the runs before it at the ten points: every key written as before, each within 0.02 % or, for
  a key in %, 0.0003 points, `pump_tr_hold_us` aside; the row figures the same to their printed digits but
  pump_xcheck, 0.011 points at most, and pump_x_r, 0.0002 points):
  `.option noopiter` (14 % fewer iterations, every key the same); the R probe as one leg at its share of the 10 mV
  (each iteration about a tenth cheaper than with eight behavioural bodies); the cross-check's holds N + 2 node
  times (a quarter of the transient). No level, node, code, PVT point or view is left out.
- Tried and not kept (tt 27 C before layout unless named): `rshunt=1e12` (the iterations of the idle sweeps fell
  by a third, but it moved pump_x_r_pct by 0.1 points and the leakage at the run's temperature by half);
  `gminsteps=0` for the 125 C leakage (source stepping: 3x the iterations, and it found another operating point,
  41 uA of leakage); `gminfactor` 30, 100 and 1000, `itl2` 20, 100 and 200 (no fewer iterations); KLU (more
  iterations); a transient step of a twentieth of a node time (pump_xcheck moved by 0.11 points); the selector
  swept in finer steps through the trim codes (more iterations). A run of its own for the R probe is not allowed
  (one model load a run), and a switch in front of it would not spare its evaluation.
- What would go further: every per-node analysis starts from a fresh operating point or a full-swing jump. One
  continuous path through the states (a node's levels up at one setting and down at the next, the selector moved in
  fine steps between settings, where 31 steps of 0.1 cost 158 iterations against 257 for three whole steps) would
  spare most of them, but ngspice's DC sweep restarts its inner source at every outer step and starts every
  analysis afresh, so that path needs the node's level to be a function of one swept source, which the harness's
  plain node sources do not give.
- Run time with the filter drawn (issue 15 item 3; combined/sky130.lib.spice, one run a core, three at a time on an
  otherwise shared machine, so the seconds move with its load; ngspice's `rusage`): most of the cost is the block's
  own. Its 64 xhrpoly legs (eight a node), each a behavioural body with two parasitic capacitors, take a Newton
  iteration from 0.31 to 0.98 ms: the deck before this issue's item 3, at tt 27 C before layout, on the block without
  its filter and on the stand-in with it, 17 817 and 17 903 iterations, 5.6 s and 17.6 s of analyses, 11.1 s and
  23.1 s in all. This deck on the stand-in: tt 27 C before layout 18 790 iterations (the earlier deck 17 903), 21.0 s
  of analyses, 26.7 s in all; ss 85 C before layout 26 293 (24 139), 26.5 s (26.7 s), 31.7 s (33.3 s); tt 27 C after
  layout 24 350 (22 146), 27.7 s (29.5 s), 32.9 s (35.3 s). So the deck itself adds 5-10 % of iterations: its eight
  cross-check transients take 2 740-3 092 (the old one 2 888-2 972), each with its own operating point, and the
  three-frequency probe costs what the 1 MHz probe did (one operating point a node); the R probe's body is gone. The
  ten runs of `make sim-pump` on the stand-in took 123 s on three cores.
