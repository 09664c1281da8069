# pfd_div: the PLL's digital block at transistor level

This bench measures `pfd_div8`, the block `ccpc` describes once as sky130_fd_sc_hd cells
(`crates/ccp/src/cells/pfd/mod.rs`): a ripple divide-by-8 of three dfxbp_1 (CKV in, FB out), a tri-state PFD of
two dfrbp_1 clocked by REF and FB and reset by a nand2_1 of UP and DN, and four inv_4 drivers for UP, UPB, DN and
DNB. It runs the cells' own transistor netlists from the kit (`libs.ref/sky130_fd_sc_hd/spice`, included by
`bench/run_bench.sh` after the models whenever the DUT instances sc_hd cells) with the combined models at 1.2 V,
and it loads the block with the real CCP array of the same build.

## How

The Makefile's bench template calls `bench/run_bench.sh pfd_div pfd PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE`
at every PVT point and view the pfd rows of `spec/spec.toml` name: tt 27 C, ss 85 C, ff -40 C, and ss -40 C for
the divider's rows (its flip-flops are slowest there), before layout (`<build>/pfd_div8.spice`) and after it
(`<build>/pex/pfd_div8.spice`). The PFD's jobs (2 to 4 below) run only at the points the PFD's rows name (the deck's
`pfd_points`: tt 27 C, ss 85 C, ff -40 C); at ss -40 C the divider runs alone. A point a PFD row gains and that list
lacks is not measured there, and the row fails (not measured).

Each run is one ngspice process with one model load; the `.control` script drives every sweep. The harness
(`ccpc` writes `<build>/pfd_div8.harness.spice`, `crates/ccp/src/netlist.rs` `pfd_harness`) provides:
- the block `XP` on its own supply `VDDP`, so the block's current is read alone;
- the array `XA` (`ccp_array_n<N>`, the build's schematic, included from the harness's folder) on UP, UPB, DN and
  DNB: the drivers' load is the array's own gates. Every node is held by a source at the code N/2 (nodes below at
  logical 1, above at logical 0), except node K = N/2, which a switch holds at logical 0.35 until the cross-check
  starts and then leaves to its pumps;
- the DC instance `XD`, every node held, its pump lines driven by the deck's own sources.

Every limit is a count, never a time: bisection steps, clocks, comparisons, retries. The time step is 19.4 ps at
most in the comparisons (their pulses are about a nanosecond and the transfer curve is read to a picosecond: at
50 ps its points move by +-3 ps), 50 ps elsewhere and a 25th of the clock at the divider's fastest clocks. A
transient that stalls ("timestep too small") is run again with its edges moved and its step shortened by 3 %, at
most three times; the deck prints `CHECKS STALLS` and `RETRY` lines, and a `STALL` line fails the run.

## Jobs, in order

1. **Divider.** A transient at 128 MHz, then six bisection steps in log f over 128 MHz to 16 x 128 MHz (a bracket
   of 16^(1/64), 4.4 %, whose low end is written); none when it fails at 128 MHz (the margin row fails there whatever
   the figure, and each octave down doubles the transient). A clock passes when, after 8 clocks to settle, FB rises
   exactly three times in the next 24 clocks, each period 8 clocks to half a clock, at full swing.
   - `div_fmax_MHz`: the highest clock that passed (none passed: not written); `div_fail_MHz`: the lowest that
     failed (none failed: not written);
   - `div_margin_pct`: `div_fmax_MHz` over 128 MHz, less 1, in %;
   - `div_ratio_128`: FB's period over CKV's at 128 MHz, from two FB periods.
2. **PFD.** A short transient with REF low gives FB's first rise from the operating point at the PFD's clock
   (`pfd_ckv_MHz`: 400, 300, 200 or 100 MHz, the fastest the divider runs at with a quarter of its measured clock
   to spare; none: the PFD's jobs are not run); the divider starts from the same operating point with the same
   clock in the next transient, so its FB edges fall on the same times, and REF's rising edges (50 ps ramps) are put
   `dt` ahead of them. One transient
   of comparisons: two in phase to settle the flip-flops (node K held), one with REF leading by 6 ns and one with
   FB leading by 6 ns (the cross-check), then the transfer's 11 points: 0, +-5, +-10, +-20, +-100, +-500 ps (as
   few as the rows need: fine up to the dead zone's 20 ps limit, 100 and 500 ps for the slope and the sense). For
   each comparison, over one period about FB's edge: the time difference read at the pins (FB's
   50 % crossing less REF's), and the on-times of UP and DN and of the active-low UPB and DNB (each line's
   integral over VDD). The transfer's x axis is the time difference as set: REF's edge (an exact source) against
   FB's as the divider gives it undisturbed (the calibration's, at FB's pin). The difference read at the pins is
   printed beside it: before layout they agree to a picosecond; after layout FB's pin moves by tens of ps with the
   PFD's own switching (its rails' resistance, its wiring's coupling), which would blur the axis.
   - `pfd_tr_dt_ps_<i>`, `pfd_tr_pin_ps_<i>`, `pfd_tr_d_ps_<i>`: each transfer point, the time difference as set
     and as read at the pins, and UP's on-time less DN's; `pfd_pin_dev_ps`, the largest gap between the two;
   - `pfd_slope`, `pfd_offset_ps`: least-squares line through the 11 points; the offset is where the loop settles
     (UP and DN equal), a static phase error by itself;
   - `pfd_sense_lead_ps`, `pfd_sense_lag_ps`: UP-DN with REF leading by 500 ps and with FB leading by 500 ps, each
     from the in-phase point's (positive: towards UP; negative: towards DN);
   - `pfd_deadzone_ps`: a point follows when its UP-DN, from the fitted line's at zero (its offset; the in-phase
     point alone carries the comparisons' few-ps scatter), has the sign of its time difference and is within half
     of it; the dead zone is the smallest |dt| from which every larger lead and lag
     follows (5 ps, the finest, when all do; 1000 ps when the largest does not);
   - `pfd_reset_min_ns`, `pfd_reset_max_ns`: the reset pulse, the least and most of UP's and DN's on-times in
     phase, DN's with REF leading by 500 ps and UP's with FB leading by 500 ps (each printed too);
   - `pfd_skew_up_ps`, `pfd_skew_dn_ps`: UP against UPB and DN against DNB at the array's pins, 50 % crossings,
     the worse of the two edges over the 6 ns comparisons (`EDGES` lines in the log give each edge).
3. **Power.** CKV at 100 MHz, REF at 12.5 MHz in phase with FB (near lock), two comparisons (the first settles the flip-flops):
   `pfd_power_uW`, VDDP's mean current over the last reference period times the supply (the drivers charging
   the array's gates included); `pfd_power_dt_ps`, the largest REF-FB difference there.
4. **Cross-check with the array.** Node K's voltage between comparisons (pumps idle) before the 6 ns lead, between
   it and the 6 ns lag, and after; then, on `XD` with node K held at each run's mean level and its neighbours at
   code K, the DC current of its UP pump and of its DN pump (logical sense) and its capacitance by an AC probe
   (pumps idle). For each run, the charge the node received, `C dV` in the logical sense, against
   `Iup x t_up - Idn x t_dn`, where `t_up` and `t_dn` are the on-times of the lines that enable node K's pumps
   (even K: UPB low for its P stack, DN high for its N stack; odd K: UP and DNB).
   Keys `pfd_x_<run>_*` (`run` = `lead`, `lag`): `iup_uA`, `idn_uA`, `cnode_fF`, `ton_up_ns`, `ton_dn_ns`,
   `v0_V`, `v1_V`, `q_fC`, `qexp_fC`; `pfd_x_node` names K.

**A measurement that fails writes no figure**, and no figure is derived from one (issue 13). ngspice 45 leaves a
vector as it was when its `meas` fails and reads 0 from a window past a transient's end without a word, so the deck
sets each value to one it cannot take just before (-1 for a time, -1e30 else), holds every window inside its
transient, and marks each comparison measured only when REF's and FB's edges were found and its window lies inside.
What is left out, with a `FAILED` line in the log:
- the divider: no clock divided, or a point stalled past its retries: `div_fmax_MHz`, `div_margin_pct` (and on a
  stall `div_fail_MHz`); FB short of three rises at 128 MHz: `div_ratio_128`; no PFD clock the divider runs at: every
  `pfd_*` key (the PFD's jobs are not run);
- a job whose calibration finds no FB edge (its transient is not run) or that stalls past its retries: everything of
  that job;
- a comparison of the transfer curve not measured: every key of the curve (`pfd_tr_*`, slope, offset, sense, dead
  zone, reset, width);
- an edge of UP, UPB, DN or DNB not found in a cross-check comparison: both skew keys (the `EDGES` lines show -1;
  before issue 13 the skew was the largest difference of the -1 sentinels, 0 ps, and passed);
- the power window past the transient's end: `pfd_power_uW` (and `pfd_power_dt_ps` when a comparison's edges are
  missing);
- a cross-check comparison, a level of node K, or XD's operating point or AC probe not measured: every `pfd_x_*` key.

The checker fails a row whose keys a run lacks (not measured). `tests/deck_guards.sh` runs the deck on the block
with FB tied low (no divider figure, no PFD figure) and with the four driver outputs cut (no skew).

## Cross-checks (independent, each catches a factor of 2 or a swapped sense)

- **Node charge against pump current x on-time** (row `pfd.xcheck`): the array node's `C dV` against the array's
  DC currents times the PFD's on-times; a factor of 2 reads 50 % or 100 %, UP and DN swapped 200 %.
- **Transfer slope** (row `pfd.slope`): the PFD's on-time difference against the time difference set at its
  pins: one for one; the difference read at the pins is printed beside the set one.
- **Sense** (row `pfd.sense`): REF leading gives UP; the planted fault `tests/cases/faults/pfd_swap.patch` (REF and FB
  swapped at the PFD, LVS passes) fails it.
- **Divider** (row `pfd.div_ratio`): FB's period over CKV's at 128 MHz, apart from the bisection's pass or fail.
