* cp_gain: charge-pump gain of the CCP array (thesis Figure 4.9 procedure), see README.md
* Run by bench/run_bench.sh, which writes setup.spice (the run point: process corner, temperature, supply run_vdd,
* DUT and harness) into the run folder, and heads the measurement file with the run point and design point.
.include setup.spice
* KLU, ngspice's other direct sparse solver, for time: a third less on an extracted view; its keys against the
* default solver's are in README's CI's time section (a direct solver either way: no accuracy is traded)
.option klu
* A node left floating by a layout fault (an open capacitor plate) must not make the operating point singular:
* 1 Tohm from every node to ground leaks under 1 pA at mid-rail, far below the pump's microamps.
.option rshunt=1e12
* A measurement that fails writes no figure, and nothing is derived from it (issue 13): a `meas` that fails leaves
* its vector as it was (ngspice 45 writes nothing), an analysis that fails leaves no plot; every one is set to
* -1e30 just before and read as failed while it holds that. The rows of a key left out fail (not measured).

* Supply and pump drives. Values here are placeholders: the control script sets every one of them from the
* run's run_vdd and the harness's ccp_n and ccp_cnode before the first analysis.
VDD VDD 0 1.2
* XD, the DC instance (every node forced by VD<k> in the harness)
VUPD  UPD  0 0
VUPBD UPBD 0 1.2
VDND  DND  0 0
VDNBD DNBD 0 1.2
* XT, the transient instance: idle, UP hold, gap, DN hold (same point count as the altered PWLs)
VUPT  UPT  0 pwl(0 0   1n 0   2n 0   3n 0   4n 0)
VUPBT UPBT 0 pwl(0 1.2 1n 1.2 2n 1.2 3n 1.2 4n 1.2)
VDNT  DNT  0 pwl(0 0   1n 0   2n 0   3n 0   4n 0)
VDNBT DNBT 0 pwl(0 1.2 1n 1.2 2n 1.2 3n 1.2 4n 1.2)

.control
set num_threads=1
* bench_models comes from setup.spice; the netlist-only fallback keeps the key present
if $?bench_models
else
  set bench_models = "unknown"
end
* .temp in setup.spice sets $temp; without it ngspice simulates at its default 27 C
if $?temp
else
  set temp = 27
end

* ---- parameters, in a scratch plot that outlives the analyses' plots ----
setplot new
set scratch = $curplot
let n = ccp_n
let c = ccp_cnode
let vdd = run_vdd
let vh = vdd/2
* hold time per phase: the all-zero to all-one sweep at about 5 uA a node, N plus 3 node times for the
* overlap and the saturation tail, times 2 margin. Counted, never adaptive.
let inom = 5e-6
let tnode = c*vdd/inom
let hold = 2*(n + 3)*tnode
let tedge = 0.1e-9
let tup_on = 2e-9
let tup_off = tup_on + hold
let tdn_on = tup_off + 2e-9
let tdn_off = tdn_on + hold
let tstop = tdn_off
* times and levels as strings for the netlist edits and the meas lines
set n_s = "$&n"
set c_s = "$&c"
set vdd_s = "$&vdd"
set vh_s = "$&vh"
set tdn_on_s = "$&tdn_on"
set tstop_s = "$&tstop"
* level checks just before UP switches off and before the end of the DN hold
let tup_end = tup_off - 1e-9
let tdn_end = tdn_off - 1e-9
set tup_end_s = "$&tup_end"
set tdn_end_s = "$&tdn_end"
echo cp_gain: N=$n_s C=$c_s VDD=$vdd_s hold=$&hold tstop=$tstop_s

alter vdd dc = $vdd_s

let cnode_ff = 1e15*c
echo RESULT models $bench_models
echo RESULT temp_C $temp
echo RESULT vdd_V $vdd_s
echo RESULT cnode_fF $&cnode_ff
* ---- a) DC cross-check on XD ----
* cnok: every node's capacitance measured
let cnok = 1
* only the source currents of XD are needed from op; T<k> of XT are added for the transient
let k = 0
while k < n
  set ks = "$&k"
  save i(vd{$ks}) t{$ks}
  let k = k + 1
end

let k = 0
while k < n
  set ks = "$&k"
  let s = 1 - 2*(k - 2*floor(k/2))
  * neighbours at their code values: j<k logical 1, j>k logical 0; node k at VDD/2
  let j = 0
  while j < n
    set js = "$&j"
    let sj = 1 - 2*(j - 2*floor(j/2))
    if j < k
      let lj = vdd
    else
      let lj = 0
    end
    if j = k
      let vj = vh
    else
      let vj = (1 - sj)/2*vdd + sj*lj
    end
    alter vd{$js} dc = $&vj
    let j = j + 1
  end
  * UP asserted
  alter vupd dc = $vdd_s
  alter vupbd dc = 0
  alter vdnd dc = 0
  alter vdnbd dc = $vdd_s
  let iup = -1e30
  op
  set opp = $curplot
  setplot $scratch
  let iup = 1e6*s*{$opp}.vd{$ks}#branch
  strcmp newp $opp $scratch
  if $newp ne 0
    destroy $opp
  end
  * DN asserted
  alter vupd dc = 0
  alter vupbd dc = $vdd_s
  alter vdnd dc = $vdd_s
  alter vdnbd dc = 0
  let idn = -1e30
  op
  set opp = $curplot
  setplot $scratch
  let idn = -1e6*s*{$opp}.vd{$ks}#branch
  strcmp newp $opp $scratch
  if $newp ne 0
    destroy $opp
  end
  if iup > -1e29
    echo RESULT dc_iup_uA_$ks $&iup
  else
    echo FAILED dc_iup_uA_$ks: the operating point with UP asserted did not solve
  end
  if idn > -1e29
    echo RESULT dc_idn_uA_$ks $&idn
  else
    echo FAILED dc_idn_uA_$ks: the operating point with DN asserted did not solve
  end
  * node capacitance by an AC probe at the same bias, pumps idle: C_k = -Im(I)/omega. It takes in the MiM, the
  * junctions and, post-layout, the extracted wiring; the open-capacitor fault shows here as a tiny C_k.
  alter vupd dc = 0
  alter vupbd dc = $vdd_s
  alter vdnd dc = 0
  alter vdnbd dc = $vdd_s
  alter @vd{$ks}[acmag] = 1
  let cn{$ks} = -1e30
  ac lin 1 1e6 1e6
  set acp = $curplot
  setplot $scratch
  let cn{$ks} = -imag({$acp}.vd{$ks}#branch)/(2*pi*1e6)
  strcmp newp $acp $scratch
  if $newp ne 0
    destroy $acp
  end
  alter @vd{$ks}[acmag] = 0
  * a node whose capacitance failed spoils every transient current (C_k x slope, and ieff sums them all)
  * (an `if` takes no {} substitution: the value is read into cnk first)
  let cnk = cn{$ks}
  if cnk > -1e29
    let cnff = 1e15*cn{$ks}
    echo RESULT cnode_fF_$ks $&cnff
  else
    let cnok = 0
    echo FAILED cnode_fF_$ks: the AC probe did not run
  end
  let k = k + 1
end
* XD idle during the transient
alter vupd dc = 0
alter vupbd dc = $vdd_s
alter vdnd dc = 0
alter vdnbd dc = $vdd_s

* ---- b) transient on XT: all-zero (.ic) -> UP hold -> all-one -> DN hold -> all-zero ----
let t1 = tup_on
let t2 = tup_on + tedge
let t3 = tup_off
let t4 = tup_off + tedge
alter @vupt[pwl]  = [ 0 0 $&t1 0 $&t2 $&vdd $&t3 $&vdd $&t4 0 ]
alter @vupbt[pwl] = [ 0 $&vdd $&t1 $&vdd $&t2 0 $&t3 0 $&t4 $&vdd ]
let t1 = tdn_on
let t2 = tdn_on + tedge
let t3 = tdn_off
let t4 = tdn_off + tedge
alter @vdnt[pwl]  = [ 0 0 $&t1 0 $&t2 $&vdd $&t3 $&vdd $&t4 0 ]
alter @vdnbt[pwl] = [ 0 $&vdd $&t1 $&vdd $&t2 0 $&t3 0 $&t4 $&vdd ]

tran 0.2n $tstop_s 0 0.2n
set tp = $curplot
strcmp newp $tp $scratch
if $newp = 0
  * the transient did not run: an empty plot keeps the script below uniform, and nothing of it is written
  setplot new
  set tp = $curplot
  let time = vector(2)*0
end
* a transient that stopped short of its end measures nothing
let tlast = time[length(time) - 1]
let tshort = tlast lt ($tstop_s - 1e-9)
let unsat = tshort
if tshort
  echo ERROR cp_gain.spice: the transient stopped at $&tlast s, short of $tstop_s s: no transient key is written
end

* logical level l_k and logical slope per node, kept in the tran plot so meas sees them on its time scale
let k = 0
let dsum = 0*time
while (k < $n_s) & (tshort = 0)
  set ks = "$&k"
  let s = 1 - 2*(k - 2*floor(k/2))
  let l{$ks} = (1 - s)/2*$vdd_s + s*v(t{$ks})
  let d{$ks} = s*deriv(v(t{$ks}))
  * node charge rate with the node's own measured capacitance
  let dsum = dsum + {$scratch}.cn{$ks}*d{$ks}
  * every node must reach logical 1 by the end of the UP hold and logical 0 by the end of the DN hold,
  * else the crossings below belong to a sweep that never completed
  let lupend = -1e30
  let ldnend = -1e30
  meas tran lupend find l{$ks} at=$tup_end_s
  meas tran ldnend find l{$ks} at=$tdn_end_s
  if (lupend < 0.9*$vdd_s) | (ldnend < -1e29)
    echo ERROR cp_gain.spice: node $ks logical level $&lupend V at the end of the UP hold is below 0.9 VDD - the sweep did not complete: a pump running the wrong way or too weak, or a hold too short for this corner (let hold = ... in bench/cp_gain/cp_gain.spice)
    let unsat = 1
  end
  if ldnend > 0.1*$vdd_s
    echo ERROR cp_gain.spice: node $ks logical level $&ldnend V at the end of the DN hold is above 0.1 VDD - the sweep did not complete: a pump running the wrong way or too weak, or a hold too short for this corner (let hold = ... in bench/cp_gain/cp_gain.spice)
    let unsat = 1
  end
  let k = k + 1
end

* per node: crossing of VDD/2 (logical), the logical slope there and C_k times it; DN reported positive.
* A node that never crosses, or a sweep that never completes (a pump that runs the wrong way, or not at all), writes
* no transient key: blk.order, blk.slope and blk.xcheck then fail as not measured, and the ERROR line above says
* why. A crossing is a time after the first hold starts, so -1 marks one not found.
let k = 0
while k < $n_s
  set ks = "$&k"
  let tup = -1
  let tdn = -1
  if unsat = 0
    meas tran tup when l{$ks}=$vh_s rise=1
    meas tran tdn when l{$ks}=$vh_s fall=1 td=$tdn_on_s
  end
  let tup{$ks} = tup
  let tdn{$ks} = tdn
  if tup > 0
    let dup = -1e30
    meas tran dup find d{$ks} at=$&tup
    let tupns = 1e9*tup
    echo RESULT tr_tup_ns_$ks $&tupns
    let cnk = {$scratch}.cn{$ks}
    if dup > -1e29
      let sup = 1e-6*dup
      echo RESULT tr_slope_up_Vus_$ks $&sup
      if cnk > -1e29
        let iup = 1e6*{$scratch}.cn{$ks}*dup
        echo RESULT tr_iup_uA_$ks $&iup
      end
    end
  else
    echo FAILED tr_tup_ns_$ks, tr_slope_up_Vus_$ks, tr_iup_uA_$ks: node $ks does not cross mid-rail in the UP hold
  end
  if tdn > 0
    let ddn = -1e30
    meas tran ddn find d{$ks} at=$&tdn
    let tdnns = 1e9*tdn
    echo RESULT tr_tdn_ns_$ks $&tdnns
    let cnk = {$scratch}.cn{$ks}
    if ddn > -1e29
      let sdn = -1e-6*ddn
      echo RESULT tr_slope_dn_Vus_$ks $&sdn
      if cnk > -1e29
        let idn = -1e6*{$scratch}.cn{$ks}*ddn
        echo RESULT tr_idn_uA_$ks $&idn
      end
    end
  else
    echo FAILED tr_tdn_ns_$ks, tr_slope_dn_Vus_$ks, tr_idn_uA_$ks: node $ks does not cross mid-rail in the DN hold
  end
  let k = k + 1
end

* effective current of the whole array, logical sense: sum_k C_k s_k dv_k/dt, every C_k measured
let ieffup = 1e6*dsum
let ieffdn = -ieffup
let cnok = {$scratch}.cnok
* windows leave the end cells out, as the thesis does ("neglecting end-effects", Allan thesis,
* section 4.4.1): from node 1's crossing to node N-2's
let nl = $n_s - 2
set nl_s = "$&nl"
* UP window: left to right
let ta = tup1
let tb = tup{$nl_s}
* a code that walks the wrong way (blk.order fails on it) still gets its window, taken in time order
if tb < ta
  let tswap = ta
  let ta = tb
  let tb = tswap
end
let ieff_up_mean = -1e30
let ieff_up_min = -1e30
let ieff_up_max = -1e30
if (ta > 0) & (tb > ta) & (cnok = 1)
  meas tran ieff_up_mean avg ieffup from=$&ta to=$&tb
  meas tran ieff_up_min min ieffup from=$&ta to=$&tb
  meas tran ieff_up_max max ieffup from=$&ta to=$&tb
end
if (ieff_up_mean > -1e29) & (ieff_up_min > -1e29) & (ieff_up_max > -1e29)
  echo RESULT ieff_up_mean_uA $&ieff_up_mean
  echo RESULT ieff_up_min_uA $&ieff_up_min
  echo RESULT ieff_up_max_uA $&ieff_up_max
else
  echo FAILED ieff_up_mean_uA, ieff_up_min_uA, ieff_up_max_uA: no UP window (a crossing or a node capacitance failed)
end
* DN window: right to left
let ta = tdn{$nl_s}
let tb = tdn1
* a code that walks the wrong way (blk.order fails on it) still gets its window, taken in time order
if tb < ta
  let tswap = ta
  let ta = tb
  let tb = tswap
end
let ieff_dn_mean = -1e30
let ieff_dn_min = -1e30
let ieff_dn_max = -1e30
if (ta > 0) & (tb > ta) & (cnok = 1)
  meas tran ieff_dn_mean avg ieffdn from=$&ta to=$&tb
  meas tran ieff_dn_min min ieffdn from=$&ta to=$&tb
  meas tran ieff_dn_max max ieffdn from=$&ta to=$&tb
end
if (ieff_dn_mean > -1e29) & (ieff_dn_min > -1e29) & (ieff_dn_max > -1e29)
  echo RESULT ieff_dn_mean_uA $&ieff_dn_mean
  echo RESULT ieff_dn_min_uA $&ieff_dn_min
  echo RESULT ieff_dn_max_uA $&ieff_dn_max
else
  echo FAILED ieff_dn_mean_uA, ieff_dn_min_uA, ieff_dn_max_uA: no DN window (a crossing or a node capacitance failed)
end
* set bench_debug (e.g. in setup.spice) to keep the effective-current waveform for a plot
if $?bench_debug
  wrdata ieff_up.txt ieffup
end

.endc
.end
