# vco_code: the ring VCO against its thermometer code

This bench measures the VCO (`vco_n<N>`, drawn by `ccpc`) the way the CCP array drives it: through its N control
nodes in the array's inverting thermometer code. Even nodes count up from 0 V and odd nodes from VDD, so every
second node drives an active-low element (Allan thesis, section 4.2.1; the
per-node steps and Kvco of the thesis' 60-node VCO are in its appendix B). Code k puts nodes 0..k-1 at
logical one and the rest at logical zero.

## How

The Makefile's bench template calls `bench/run_bench.sh vco_code vco PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE`
for every PVT point and view that the vco rows of `spec/spec.toml` name. `make vco-long` runs the long form
(`RUN_FORM=long`) at every point of the long form's axes, into `build/measure-long`.

Each run is one ngspice process with one model load. The `.control` script drives every sweep. The harness
(`ccpc` writes `<build>/vco_n<N>.harness.spice`) provides:
- the instance `XV`, with 10 fF on OUT (about one sc_hd flip-flop clock input and its wiring);
- the node sources `VC<k>` (PWL, altered per transient) and the band-bit sources `VB<i>`;
- `vco_n`, `vco_bits`;
- the start-up kick: `.ic` on three ring nodes, r0..r2. The layout labels them, so the extracted view keeps their
  names. The operating point is solved with the nodes held apart, then the transient releases them.

Every limit is a count, never a time:
- each transient lasts a fixed number of cycles of the frequency expected at that point (the highest frequency
  measured at a lower code of the band, or a 20 MHz floor);
- `tran` has a 50 ps maximum step (KIT-NOTES: 50 ps or less at 128 MHz);
- a transient that stalls ("timestep too small" at a PWL corner: its time axis ends short of its stop) before its
  output's last three periods is run again with its corners moved by a few ps, at most three times (one that stalls
  later keeps the crossings it counts and measures as it is); the deck prints `CHECKS STALLS` and `RETRY` lines, and
  a `STALL` line fails the run.

## Jobs, in order

1. **Band ends.** Quick points (a mean period over 8 cycles): code 0 in every band setting, then code N in every band
   whose code 0 is at or below 60.8 MHz
   (the others cannot cover); the long form runs every code of every band. From these the deck picks the slowest
   band whose code span covers 60.8-134.4 MHz, the range row's ends (the least gain a node and the least power; the
   range keeps 5 % at each end already), or, when none covers, the best-centred one (log margins), which then fails the range row.
2. **Staircase.** Codes 0 to N-1 of the chosen band in full (period and count).
   - `vco_f_MHz_<k>`: the frequency at code k, as the mean period over 8 cycles after 4 cycles of settling.
   - `vco_fcnt_MHz_<k>`: the same frequency counted independently, as rising crossings in a fixed window of 24
     expected cycles.
   - `vco_df_MHz_<k>`: node k's step, f(code k+1) - f(code k).
3. **Ramps and held levels.** For each node k, with the others at code k:
   - one ramp of node k from logical 0 to 1: 4 cycles to 0.35, 8 cycles on to 0.65, 4 cycles to 1, 32 held.
     `vco_kvint_MHz_<k>` is its frequency change from the hold before to the hold after, the local gain integrated
     over the swing; it is checked against the static step. `vco_kvramp_MHz_per_V_<k>` is its least-squares slope
     within +-0.125 VDD of mid-rail, printed only: a ramp of tens of cycles runs faster than the bias chain settles
     (the starvers' gates, about 1 pF, on a diode of a few uA), and its slope reads that lag, low on the nodes that
     add and high on those that subtract;
   - two held levels of node k, logical 0.4 and 0.6: `vco_kv_MHz_per_V_<k>` is their frequency difference over
     0.2 VDD, the quasi-static local gain at mid-rail in the logical sense (positive when raising the node's logical
     value speeds the VCO up). That is the gain the loop sees: it moves a node over microseconds.
4. **Power point.** The active node is set to the analog level that gives 100 MHz, interpolated on the staircase.
   - `vco_power_uW`: supply power of VCO plus buffer, and `vco_power_f_MHz`, the frequency it ran at.
   - `vco_duty_pct`: duty cycle at OUT.
   - `vco_start_cycles`: full-swing (90 % VDD) cycles of OUT in the first 10 expected periods after the kick.
   - `vco_dfdvdd_MHz_per_V`: dF/dVDD from VDD +-50 mV. It is printed for the supply-step row later and gates
     nothing.

Also written: `vco_band`, `vco_band_ok`, `vco_f_code0_MHz`, `vco_f_codeN_MHz`, the margins at both ends, and
`vco_f_b<b>_c<k>_MHz` and `vco_fcnt_b<b>_c<k>_MHz` for every band and code run.

**A measurement that fails writes no figure**, and no figure is derived from one (issue 13). A job whose output
gives too few crossings for its mean period, or stops switching more than three periods before the transient's end,
measured nothing: its frequency is held as -1 (never a frequency) and every key that reads it is left out, with a
`FAILED` line in the log: `vco_f_MHz_<k>` and `vco_fcnt_MHz_<k>` of its code, the steps `vco_df_MHz_<k>` on either
side, `vco_kv_MHz_per_V_<k>` (both held levels needed), `vco_kvint_MHz_<k>` and `vco_kvramp_MHz_per_V_<k>` (the ramp
and a full period before it and after it), the range ends and their margins, and the power point's keys (its job,
and for `vco_dfdvdd_MHz_per_V` both supply steps). No band measured at both ends: no band is chosen, and nothing of one is
run or written (`vco_band`, `vco_band_ok` and every per-code key left out). The power point is set only between two
measured codes (the nearest end only when every code is measured). The checker fails a row whose keys a run lacks
(not measured); `tests/deck_guards.sh` runs the deck on a VCO whose output never switches and holds this.

## Cross-checks (independent, each catches a factor of 2 or a swapped sense)

- **Frequency counted two ways** (row `vco.f_xcheck`): mean period against cycles in a fixed window, at every code.
- **Ramp against step** (row `vco.kv_xcheck`): the ramp's integral over the swing against the staircase's step, node
  by node.
- **Sense** (row `vco.kv_sense`): the local gain of every node must be positive in the logical sense.
- **Monotonic** (row `vco.monotonic`): the staircase must rise at every code.
