# cp_gain: charge-pump gain of the CCP array

This bench measures the pump current of each cell and the effective charge-pump current Icp of the whole
array as the thermometer code is swept up and back down. It follows the procedure of the Allan thesis,
section 4.4.1, Figure 4.9. It also gives the UP/DN current mismatch that the thesis discusses in the same
section.

## How

`bench/run_bench.sh cp_gain ccp_array PVT VIEW DUT HARNESS DESIGN RUNDIR OUTFILE` (the Makefile's bench template
calls it for every PVT point and view the cp_gain rows of spec/spec.toml name) writes `RUNDIR/setup.spice` and
copies `cp_gain.spice` into RUNDIR. It then runs `ngspice -b` there and collects the `RESULT` lines into OUTFILE
as `key value` lines, after the run point and the design point (docs/INTERFACES.md).

`setup.spice` holds the following:
- the one `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <process>`;
- `.temp`, and the supply as `run_vdd` (`.param` and `.csparam`), all read from the PVT point's name;
- the DUT and harness includes;
- a small `.control` block that sets `bench_models` (the model-set name that the deck prints) and `run_form`.

Each run loads the models once, in one ngspice process, with `num_threads=1`. The deck takes N and C_nom from the
harness's `ccp_n` and `ccp_cnode`, VDD from the run's `run_vdd`. The logical level is l_k = v_k for even k and
VDD - v_k for odd k, with sign s_k = +1 for even k and -1 for odd k (docs/INTERFACES.md).

1. **DC, on instance XD.** For each k:
   - node k is held at VDD/2;
   - nodes j<k are held at logical 1 and nodes j>k at logical 0;
   - UP is asserted, then DN, and `op` runs for each.

   The sources are changed with `alter` and the models are not reloaded. The DC current is
   s_k * i(VDk) (the current the cell pushes into node k). For DN the deck reports its negative, so a pump
   that works the right way round reads positive.
   Then, at the same bias with the pumps idle, an AC probe (1 V on VDk at 1 MHz) gives the node's own
   capacitance C_k = -Im(I)/omega: the MiM, the junctions and, post-layout, the extracted wiring. An open node
   capacitor reads a few tens of fF here.
2. **Transient, on instance XT.** The run starts from the harness `.ic` (logical all-zero). UP is held until
   every node is at logical 1, then DN is held until every node is back at 0.
   - Each hold lasts 2 (N+3) C_nom VDD / 5 uA. This is a count, not adaptive. `tran` has a 0.2 ns maximum step.
   - If any node is short of 0.9 VDD (logical) at the end of the UP hold, or above 0.1 VDD at the end of the
     DN hold, or the transient stops short of its end, the deck prints an `ERROR` line and writes no transient key
     (`tr_*`, `ieff_*`): the rows that read them fail as not measured.
   - For each node, the deck takes the VDD/2 crossing of l_k, the logical slope dl_k/dt there (`deriv`) and
     C_k * dl_k/dt, the transient's pump current.
   - ieff(t) = sum_k C_k s_k dv_k/dt. Its average, minimum and maximum are taken over the interior of the sweep,
     leaving the end cells out as the thesis does ("neglecting end-effects", Allan thesis, section 4.4.1):
     - UP: from node 1's crossing to node N-2's crossing;
     - DN: from node N-2's crossing to node 1's crossing.
     A code that walks the wrong way still gets its window (in time order); blk.order fails it.

**A measurement that fails writes no figure**, and no figure is derived from one (issue 13). ngspice 45 leaves a
vector as it was when its `meas` fails, and an analysis that fails leaves no plot, so the deck sets each value to
-1e30 just before and writes its key only when the value moved: an `op` that does not solve leaves out that
`dc_i*_uA_<k>`; an AC probe that does not run leaves out `cnode_fF_<k>`, that node's `tr_i*_uA_<k>` and both `ieff_*`
windows (ieff sums every node's C_k); a node that does not cross mid-rail leaves out its `tr_t*_ns_<k>`,
`tr_slope_*_Vus_<k>` and `tr_i*_uA_<k>`, and an `ieff_*` window that lacks an end crossing is not written. A `FAILED`
line in the log names what was left out and why. The checker fails a row whose keys a run lacks (not measured);
`tests/deck_guards.sh` runs the deck on an array without pumps and holds this.

`.option rshunt=1e12` keeps a node that a layout fault leaves floating (an open capacitor plate) from making the
operating point singular; it leaks under 1 pA at mid-rail.

`set bench_debug` (in setup.spice) makes the deck also write `ieff_up.txt` for a plot.

## Keys (currents in uA, logical sense, positive when the pump works)

| key | meaning |
|---|---|
| `models`, `temp_C`, `vdd_V`, `cnode_fF` | model set (`combined/sky130.lib.spice:<corner>`), temperature, supply, nominal MiM C |
| `dc_iup_uA_<k>`, `dc_idn_uA_<k>` | DC pump current into node k held at VDD/2, neighbours at their code values |
| `cnode_fF_<k>` | node k's capacitance from the AC probe |
| `tr_tup_ns_<k>`, `tr_tdn_ns_<k>` | time node k crosses VDD/2 during the UP hold / DN hold |
| `tr_slope_up_Vus_<k>`, `tr_slope_dn_Vus_<k>` | logical slope of node k at that crossing (DN positive) |
| `tr_iup_uA_<k>`, `tr_idn_uA_<k>` | C_k * logical slope of node k at that crossing |
| `ieff_up_mean_uA`, `ieff_up_min_uA`, `ieff_up_max_uA` | effective array current over the UP window |
| `ieff_dn_mean_uA`, `ieff_dn_min_uA`, `ieff_dn_max_uA` | the same over the DN window |

## Reading it

The transient per-cell current is normally a few per cent below the DC one, for two reasons:
- When node k crosses VDD/2, its upstream neighbour is still on its way to its rail, so that neighbour's switch
  is not yet fully on. The DC case holds the neighbour at the rail.
- - The end cells (k = 0 for UP, k = N-1 for DN) have a tied-off neighbour, so their DC and transient figures agree
  to within about 1 %.

An even cell's UP pump is a P stack and an odd cell's UP pump is an N stack, so dc_iup alternates between two
values. dc_idn_uA_k of an even cell equals dc_iup_uA_k of an odd cell. That is the symmetry behind the thesis
remark on matched UP/DN extremes (Allan thesis, section 4.4).

A sign flip (UP/DN swapped) makes the DC keys negative.
