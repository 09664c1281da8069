* pump: the pump block's bench (issue 15): Icp at the trim codes, Icp x R, UP/DN mismatch and flatness over the
* node's swing, hand-off, idle leakage (at the run's temperature and at 125 C), the bias's start-up and power, and
* the cross-checks (DC against the transient, a code against its bits, R against the model's line). README.md
* beside this deck says how and lists the keys. Run by bench/run_bench.sh: setup.spice holds the only .lib line,
* .temp, run_vdd, the DUT netlist and its harness (ccpc writes <build>/ccp_pump_n<N>.harness.spice: .csparam
* pump_n and pump_cb, the one instance XA with its node sources VA<k> behind the holds BA<k> (v(SEN) siemens) and
* its bench capacitors CA<k>). Every sweep and transient is a fixed count of points or a length computed from what
* was measured before it; nothing loops on a condition.
.include setup.spice
* Every analysis starts from an operating point found afresh, and this block's idle pumps leave nodes that float on
* leakage: plain iteration from the junction guess mostly spent its 100 tries and ngspice went on to gmin stepping
* (33 times in a run at tt 27 C before layout). noopiter goes to gmin stepping at once: 14 % fewer iterations in
* that run, every key the same to its printed digits.
.option noopiter

* Supply and the hold line (a PWL each, for the transients). The values are placeholders: the control script sets
* each from run_vdd.
VDD VDD 0 pwl(0 1.2 1 1.2 2 1.2)
VSEN SEN 0 pwl(0 1 1 1 2 1)
* The selector: one source, swept in the DC benches and a PWL in the transient, sets the pump lines and the trim
* code (B sources of it and of the supply; ideal drivers are the bench's, none is in the block):
*   0 idle, 1 UP, 2 DN at code 7; 3 UP, 4 DN at code 4; 5 UP, 6 DN at code 11; 7+i UP at code g(i) and 38-i DN at
*   code g(i), i = 0..15, g the Gray sequence 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 (one bit changes a step, so the
*   solver follows the bias from one code to the next)
VSEL SEL 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)
BUP UP 0 V = v(vdd)*pwl(v(sel), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,1, 9,1, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1, 16,1, 17,1, 18,1, 19,1, 20,1, 21,1, 22,1, 23,0, 24,0, 25,0, 26,0, 27,0, 28,0, 29,0, 30,0, 31,0, 32,0, 33,0, 34,0, 35,0, 36,0, 37,0, 38,0)
BDN DN 0 V = v(vdd)*pwl(v(sel), 0,0, 1,0, 2,1, 3,0, 4,1, 5,0, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0, 16,0, 17,0, 18,0, 19,0, 20,0, 21,0, 22,0, 23,1, 24,1, 25,1, 26,1, 27,1, 28,1, 29,1, 30,1, 31,1, 32,1, 33,1, 34,1, 35,1, 36,1, 37,1, 38,1)
BUPB UPB 0 V = v(vdd) - v(up)
BDNB DNB 0 V = v(vdd) - v(dn)
BTR0 TR0 0 V = v(vdd)*pwl(v(sel), 0,1, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,1, 9,1, 10,0, 11,0, 12,1, 13,1, 14,0, 15,0, 16,1, 17,1, 18,0, 19,0, 20,1, 21,1, 22,0, 23,0, 24,1, 25,1, 26,0, 27,0, 28,1, 29,1, 30,0, 31,0, 32,1, 33,1, 34,0, 35,0, 36,1, 37,1, 38,0)
BTR1 TR1 0 V = v(vdd)*pwl(v(sel), 0,1, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0, 9,1, 10,1, 11,1, 12,1, 13,0, 14,0, 15,0, 16,0, 17,1, 18,1, 19,1, 20,1, 21,0, 22,0, 23,0, 24,0, 25,1, 26,1, 27,1, 28,1, 29,0, 30,0, 31,0, 32,0, 33,1, 34,1, 35,1, 36,1, 37,0, 38,0)
BTR2 TR2 0 V = v(vdd)*pwl(v(sel), 0,1, 1,1, 2,1, 3,1, 4,1, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,1, 12,1, 13,1, 14,1, 15,1, 16,1, 17,1, 18,1, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0, 26,0, 27,1, 28,1, 29,1, 30,1, 31,1, 32,1, 33,1, 34,1, 35,0, 36,0, 37,0, 38,0)
BTR3 TR3 0 V = v(vdd)*pwl(v(sel), 0,0, 1,0, 2,0, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,1, 16,1, 17,1, 18,1, 19,1, 20,1, 21,1, 22,1, 23,1, 24,1, 25,1, 26,1, 27,1, 28,1, 29,1, 30,1, 31,0, 32,0, 33,0, 34,0, 35,0, 36,0, 37,0, 38,0)

* The zero resistor's kind and size, the bench's own (study/rc): eight legs of 21.73 um of 0.35 um xhrpoly in
* series, read by a DC probe of 10 mV at mid-rail with its substrate at VSS. The legs carry one current, so the
* probe holds one leg at an eighth of that (1.25 mV, each leg's own share) and reads R as eight times its R: one
* behavioural body instead of eight, which every analysis evaluates at every iteration (the body's substrate
* term moves by about 1e-5 of R over the chain's 10 mV, well under the keys' printed digits).
VRA RA 0 0.60125
VRB RB 0 0.6
XR0 RA RB 0 sky130_fd_pr__res_xhigh_po_0p35 l=21.73
.control
set num_threads=1
if $?bench_models
else
  set bench_models = "unknown"
end
if $?temp
else
  set temp = 27
end
* the run's temperature, kept: `option temp` (the leakage at 125 C) sets $temp too
set run_temp = "$temp"

* ---- parameters, in a scratch plot that outlives the analyses' plots ----
setplot new
set scratch = $curplot
let n = pump_n
let cb = pump_cb
let vdd = run_vdd
let vh = vdd/2
* the node's levels: 0 .. VDD in 12 steps (100 mV at 1.2 V); level 6 is mid-rail; the mismatch, flatness and
* leakage read 0.1 .. 1.1 V scaled by VDD/1.2 (levels 1 .. 11), the hand-off the whole swing
let dv = vdd/12
* the window the mismatch and flatness rows read: the node's swing short of each rail by one level, 0.1 .. 1.1 V at
* 1.2 V (levels 1 .. 11), written with the keys: a node swings rail to rail as the code moves, and the loop locks
* wherever the active node has VCO gain (both kinds of node drive NMOS gates, so from about 0.4 V to the rail; the
* hand-off overlaps the next node with the last part of that travel), so no narrower window is the loop's
let iwlo = 1
let iwhi = 11
* the model's straight line for one leg of the probe (study/rc: tt, 27 C), eight legs
let rline = 8*(7373.60*21.73 - 212.83)
* the start-up: supply ramp, the settling tolerances (each bias line within 5 mV of its DC value and the supply
* current within 2 % of its own), and the run's length after the ramp starts
let tramp = 1e-6
let tolv = 5e-3
let toli = 0.02
let tst = 6e-6
set n_s = "$&n"
set vdd_s = "$&vdd"
set vh_s = "$&vh"
set dv_s = "$&dv"
let lv1 = dv
let lv11 = 11*dv
set lv1_s = "$&lv1"
set lv11_s = "$&lv11"
echo pump: N=$n_s VDD=$vdd_s bench C=$&cb
alter @vdd[pwl] = [ 0 $&vdd 1 $&vdd 2 $&vdd ]
let vra = vh + 0.01/8
alter vra dc = $&vra
alter vrb dc = $vh_s
alter vsel dc = 0
alter vsen dc = 1

* what the analyses keep: each node source's current and each node, the supply's current, the bias lines, the probe
let k = 0
while k < n
  set ks = "$&k"
  save i(va{$ks}) v(a{$ks})
  let k = k + 1
end
save i(vdd) i(vra) v(xa.pbias) v(xa.nbias) v(sel)

* per node: measured (1) or not (0), code 7 at mid-rail, capacitance; -1e30 until measured
let okn = vector(n)*0
let iu7 = vector(n)*0 - 1e30
let id7 = vector(n)*0 - 1e30
let cnk = vector(n)*0 - 1e30
let ibias = -1e30
let pbref = -1e30
let nbref = -1e30
let rprobe = -1e30

* ---- the DC benches, node by node: node k swept over its swing, the others at their code values ----
let k = 0
while k < n
  set ks = "$&k"
  let s = 1 - 2*(k - 2*floor(k/2))
  let j = 0
  while j < n
    set js = "$&j"
    let sj = 1 - 2*(j - 2*floor(j/2))
    if j < k
      let lj = vdd
    else
      let lj = 0
    end
    let vj = (1 - sj)/2*vdd + sj*lj
    alter va{$js} dc = $&vj
    let j = j + 1
  end
  * (1) code 7: idle, UP, DN (selector 0, 1, 2), node k over 0 .. VDD: 39 points
  setplot $scratch
  dc va{$ks} 0 $vdd_s $dv_s vsel 0 2 1
  set dp = $curplot
  strcmp newp $dp $scratch
  if $newp ne 0
    let pbt = v(xa.pbias)
    let nbt = v(xa.nbias)
  end
  setplot $scratch
  let got = 0
  if $newp ne 0
    let got = length({$dp}.va{$ks}#branch)
  end
  if got = 39
    let okn[$ks] = 1
    let ia = {$dp}.va{$ks}#branch
    * the current the block pushes into node k (leak, nA); UP and DN in the logical sense, uA (positive when it works)
    let lk{$ks} = 1e9*ia[0,12]
    let u7k{$ks} = 1e6*s*ia[13,25]
    let d7k{$ks} = -1e6*s*ia[26,38]
    let iu7[$ks] = u7k{$ks}[6]
    let id7[$ks] = d7k{$ks}[6]
    * every node's current, logical sense: what the array pumps in all while node k hands over
    let tu = 0*ia[13,25]
    let td = 0*ia[26,38]
    let j = 0
    while j < n
      set js = "$&j"
      let sj = 1 - 2*(j - 2*floor(j/2))
      let ij = {$dp}.va{$js}#branch
      let tu = tu + 1e6*sj*ij[13,25]
      let td = td - 1e6*sj*ij[26,38]
      let j = j + 1
    end
    let hu{$ks} = tu
    let hd{$ks} = td
    if k = 0
      * the bias: the supply current with the pumps idle at code 7 (node 0 at mid-rail), its lines, and the probe
      let ibias = -1e6*{$dp}.vdd#branch[6]
      let pbref = {$dp}.pbt[6]
      let nbref = {$dp}.nbt[6]
      let rprobe = 8*(0.01/8)/(-{$dp}.vra#branch[6])
    end
  else
    echo FAILED node $ks at code 7: the sweep did not run ($&got points of 39): no key of node $ks is written
  end
  if $newp ne 0
    destroy $dp
  end
  * (2) codes 4 and 11, UP and DN (selector 3 .. 6), node k over 0.1 .. 1.1 V (scaled): 44 points
  if okn[$ks] = 1
    setplot $scratch
    dc va{$ks} $lv1_s $lv11_s $dv_s vsel 3 6 1
    set dp = $curplot
    setplot $scratch
    strcmp newp $dp $scratch
    let got = 0
    if $newp ne 0
      let got = length({$dp}.va{$ks}#branch)
    end
    if got = 44
      let ia = {$dp}.va{$ks}#branch
      let u4k{$ks} = 1e6*s*ia[0,10]
      let d4k{$ks} = -1e6*s*ia[11,21]
      let u11k{$ks} = 1e6*s*ia[22,32]
      let d11k{$ks} = -1e6*s*ia[33,43]
    else
      echo FAILED node $ks at codes 4 and 11: the sweep did not run ($&got points of 44): no key of node $ks is written
      let okn[$ks] = 0
    end
    if $newp ne 0
      destroy $dp
    end
  end
  * (3) node k's capacitance by an AC probe at mid-rail, pumps idle, code 7: C = -Im(I)/omega
  if okn[$ks] = 1
    alter va{$ks} dc = $vh_s
    alter vsel dc = 0
    alter @va{$ks}[acmag] = 1
    setplot $scratch
    ac lin 1 1e6 1e6
    set acp = $curplot
    setplot $scratch
    strcmp newp $acp $scratch
    if $newp ne 0
      let cnk[$ks] = -imag({$acp}.va{$ks}#branch)/(2*pi*1e6)
      destroy $acp
    else
      echo FAILED pump_cnode_fF_$ks: the AC probe did not run
    end
    alter @va{$ks}[acmag] = 0
  end
  let k = k + 1
end

* ---- the trim codes 0..15, UP and DN, at node m = N/2 at mid-rail (selector 7 .. 38, the codes in Gray order) ----
let m = floor(n/2)
set ms = "$&m"
let sm = 1 - 2*(m - 2*floor(m/2))
let j = 0
while j < n
  set js = "$&j"
  let sj = 1 - 2*(j - 2*floor(j/2))
  if j < m
    let lj = vdd
  else
    let lj = 0
  end
  let vj = (1 - sj)/2*vdd + sj*lj
  alter va{$js} dc = $&vj
  let j = j + 1
end
alter va{$ms} dc = $vh_s
setplot $scratch
dc vsel 7 38 1
set dp = $curplot
setplot $scratch
strcmp newp $dp $scratch
let got = 0
if $newp ne 0
  let got = length({$dp}.va{$ms}#branch)
end
let oktrim = 0
let lsb = 0
let icu = vector(16)
let icd = vector(16)
if got = 32
  let oktrim = 1
  let ia = {$dp}.va{$ms}#branch
  compose gray values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
  let i = 0
  while i < 16
    let gi = gray[i]
    set gs = "$&gi"
    let icu[$gs] = 1e6*sm*ia[i]
    let icd[$gs] = -1e6*sm*ia[31 - i]
    let i = i + 1
  end
else
  echo FAILED trim codes: the sweep over the codes did not run ($&got points of 32): no trim key is written
end
if $newp ne 0
  destroy $dp
end

* ---- idle leakage at 125 C (the same run: one model load), over 0.1 .. 1.1 V (scaled), every node; Icp there at
* node m, UP and DN, for its fraction ----
option temp=125
let okh = 1
let lmaxh = 0
let k = 0
while k < n
  set ks = "$&k"
  let j = 0
  while j < n
    set js = "$&j"
    let sj = 1 - 2*(j - 2*floor(j/2))
    if j < k
      let lj = vdd
    else
      let lj = 0
    end
    let vj = (1 - sj)/2*vdd + sj*lj
    alter va{$js} dc = $&vj
    let j = j + 1
  end
  setplot $scratch
  dc va{$ks} $lv1_s $lv11_s $dv_s
  set dp = $curplot
  setplot $scratch
  strcmp newp $dp $scratch
  let got = 0
  if $newp ne 0
    let got = length({$dp}.va{$ks}#branch)
  end
  if got = 11
    let l = 1e9*abs({$dp}.va{$ks}#branch)
    if vecmax(l) > lmaxh
      let lmaxh = vecmax(l)
    end
  else
    let okh = 0
    echo FAILED leakage at 125 C, node $ks: the sweep did not run ($&got points of 11): no pump_leak key is written
  end
  if $newp ne 0
    destroy $dp
  end
  let k = k + 1
end
let j = 0
while j < n
  set js = "$&j"
  let sj = 1 - 2*(j - 2*floor(j/2))
  if j < m
    let lj = vdd
  else
    let lj = 0
  end
  let vj = (1 - sj)/2*vdd + sj*lj
  alter va{$js} dc = $&vj
  let j = j + 1
end
alter va{$ms} dc = $vh_s
setplot $scratch
dc vsel 1 2 1
set dp = $curplot
setplot $scratch
strcmp newp $dp $scratch
let got = 0
if $newp ne 0
  let got = length({$dp}.va{$ms}#branch)
end
let okleak = 0
let ihm = -1e30
if (got = 2) & (okh = 1)
  let ih = {$dp}.va{$ms}#branch
  let ihu = 1e6*sm*ih[0]
  let ihd = -1e6*sm*ih[1]
  let ihm = ihu
  if ihd < ihm
    let ihm = ihd
  end
end
if ihm > 0
  let lp = 100*lmaxh/(1000*ihm)
  let okleak = 1
else
  echo FAILED pump_leak_pct: Icp at 125 C was not measured ($&got points of 2), is not positive, or a leakage sweep failed
end
if $newp ne 0
  destroy $dp
end
option temp=$run_temp
* ---- the bias's start-up: the supply ramps from 0 V over tramp, pumps idle at code 7, every node held at 0 V ----
let k = 0
while k < n
  set ks = "$&k"
  alter va{$ks} dc = 0
  let k = k + 1
end
alter vsel dc = 0
alter @vdd[pwl] = [ 0 0 $&tramp $&vdd $&tst $&vdd ]
let tmx = tst/300
set tst_s = "$&tst"
set tmx_s = "$&tmx"
setplot $scratch
tran $tmx_s $tst_s 0 $tmx_s
set tp = $curplot
setplot $scratch
strcmp newp $tp $scratch
let okst = 0
if ($newp ne 0) & (ibias > -1e29)
  let tl = {$tp}.time[length({$tp}.time) - 1]
  if tl > tst - 1e-9
    let okst = 1
  else
    echo FAILED start-up: the transient stopped at $&tl s, short of $tst_s s: no start-up key is written
  end
else
  echo FAILED start-up: the transient did not run or the DC bias was not measured: no start-up key is written
end
if okst = 1
  setplot $tp
  let isup = -1e6*i(vdd)
  let ep = abs(v(xa.pbias) - {$scratch}.pbref)
  let en = abs(v(xa.nbias) - {$scratch}.nbref)
  let ei = abs(isup - {$scratch}.ibias)
  let bad = ((ep gt {$scratch}.tolv) + (en gt {$scratch}.tolv) + (ei gt {$scratch}.toli*{$scratch}.ibias)) gt 0
  let tset = vecmax(time*bad)
  let nset = mean(time le tset)*length(time)
  let npts = length(time)
  let kl = length(time) - 1
  let endok = 1 - bad[kl]
  let tsetu = 1e6*tset
  let epm = 1000*ep[kl]
  let enm = 1000*en[kl]
  let eip = 100*ei[kl]/{$scratch}.ibias
  setplot $scratch
  foreach v tsetu nset npts endok epm enm eip
    let st_$v = {$tp}.$v
  end
end
if $newp ne 0
  destroy $tp
end
alter @vdd[pwl] = [ 0 $&vdd 1 $&vdd 2 $&vdd ]

* ---- the transient cross-check: every node free on its bench capacitor from logical zero, code 7, UP held until
* every node is at logical one, then DN until every node is back; each node's current C_k x its logical slope at
* mid-rail against its DC current. The hold: N + 2 node times at the largest C and the smallest DC current (the last
* node reached 0.9 VDD logical 4.2-4.8 node times into the UP hold, and node 0 was back below 0.1 VDD 4.2 node
* times into the DN hold, at ff -40 C and ss 85 C before layout and sf -40 C after; the guard below stays).
let oktr = 0
let tri = vector(n)*0 - 1e30
let trd = vector(n)*0 - 1e30
let nok = mean(okn)*length(okn)
let imin = -1e30
if nok = n
  let imin = vecmin(iu7)
  if vecmin(id7) < imin
    let imin = vecmin(id7)
  end
end
set newp = 0
if (nok = n) & (vecmin(cnk) > 0) & (imin > 0)
  let oktr = 1
else
  echo FAILED pump_tr_*: a node, its capacitance or its DC current was not measured, or a current is not positive: no transient is run
end
if oktr = 1
  let k = 0
  while k < n
    set ks = "$&k"
    let sk = 1 - 2*(k - 2*floor(k/2))
    let v0 = (1 - sk)/2*vdd
    alter va{$ks} dc = $&v0
    let k = k + 1
  end
  let tnode = vecmax(cnk)*vdd/(1e-6*imin)
  let hold = (n + 2)*tnode
  let trel = 2e-9
  let tup = 4e-9
  let tdn = tup + hold
  let tend = tdn + hold
  let t1 = trel + 1e-9
  alter @vsen[pwl] = [ 0 1 $&trel 1 $&t1 0 ]
  let t1 = tup + 1e-10
  let t2 = tdn + 1e-10
  alter @vsel[pwl] = [ 0 0 $&tup 0 $&t1 1 $&tdn 1 $&t2 2 $&tend 2 ]
  let tmx = tnode/30
  set tend_s = "$&tend"
  set tmx_s = "$&tmx"
  set tdn_s = "$&tdn"
  let tupe = tdn - 1e-9
  let tdne = tend - 1e-9
  set tupe_s = "$&tupe"
  set tdne_s = "$&tdne"
  setplot $scratch
  tran $tmx_s $tend_s 0 $tmx_s
  set tp = $curplot
  setplot $scratch
  strcmp newp $tp $scratch
  if $newp = 0
    let oktr = 0
    echo FAILED transient: it did not run: no pump_tr_ key is written
  else
    let tl = {$tp}.time[length({$tp}.time) - 1]
    if tl < tend - 1e-9
      let oktr = 0
      echo FAILED transient: it stopped at $&tl s, short of $tend_s s: no pump_tr_ key is written
    end
  end
end
if $?trbad
  unset trbad
end
if oktr = 1
  setplot $tp
  let k = 0
  while k < $n_s
    set ks = "$&k"
    let sk = 1 - 2*(k - 2*floor(k/2))
    let l{$ks} = (1 - sk)/2*$vdd_s + sk*v(a{$ks})
    let dl{$ks} = sk*deriv(v(a{$ks}))
    let lu = -1e30
    let ld = -1e30
    meas tran lu find l{$ks} at=$tupe_s
    meas tran ld find l{$ks} at=$tdne_s
    if (lu < 0.9*$vdd_s) | (ld < -1e29) | (ld > 0.1*$vdd_s)
      echo FAILED transient: node $ks at logical $&lu V at the end of the UP hold, $&ld V at the end of the DN hold: the sweep did not complete, no pump_tr_ key is written
      set trbad = 1
    end
    let k = k + 1
  end
  setplot $scratch
  if $?trbad
    let oktr = 0
  end
end
if oktr = 1
  setplot $tp
  let k = 0
  while k < $n_s
    set ks = "$&k"
    let triu{$ks} = -1e30
    let trid{$ks} = -1e30
    let k = k + 1
  end
  let k = 0
  while k < $n_s
    set ks = "$&k"
    let tcu = -1
    let tcd = -1
    meas tran tcu when l{$ks}=$vh_s rise=1
    meas tran tcd when l{$ks}=$vh_s fall=1 td=$tdn_s
    if (tcu > 0) & (tcd > 0)
      let su = -1e30
      let sd = -1e30
      meas tran su find dl{$ks} at=$&tcu
      meas tran sd find dl{$ks} at=$&tcd
      if (su > -1e29) & (sd > -1e29)
        let iu = 1e6*{$scratch}.cnk[$ks]*su
        let id = -1e6*{$scratch}.cnk[$ks]*sd
        let triu{$ks} = iu
        let trid{$ks} = id
      else
        echo FAILED pump_tr_iup_uA_$ks, pump_tr_idn_uA_$ks: the slope at mid-rail was not read
      end
    else
      echo FAILED pump_tr_iup_uA_$ks, pump_tr_idn_uA_$ks: node $ks does not cross mid-rail in a hold
    end
    let k = k + 1
  end
  setplot $scratch
  let k = 0
  while k < n
    set ks = "$&k"
    let tri[$ks] = {$tp}.triu{$ks}
    let trd[$ks] = {$tp}.trid{$ks}
    let k = k + 1
  end
end
if $newp ne 0
  destroy $tp
end
alter @vsen[pwl] = [ 0 1 1 1 2 1 ]
alter vsel dc = 0

* ---- the report: every RESULT line after the last analysis, so that no warning the analyses print (ngspice
* writes them unbuffered) can fall inside one ----
setplot $scratch
echo RESULT models $bench_models
echo RESULT temp_C $run_temp
echo RESULT vdd_V $vdd_s
echo RESULT pump_n $n_s
let cbf = 1e15*cb
echo RESULT pump_cbench_fF $&cbf
let wlo = iwlo*dv
let whi = iwhi*dv
echo RESULT pump_win_lo_V $&wlo
echo RESULT pump_win_hi_V $&whi

* ---- results of the DC benches ----
let nok = mean(okn)*length(okn)
set nok_s = "$&nok"
if nok < n
  echo FAILED $nok_s of $n_s nodes measured: no key that reads every node is written
end
let k = 0
while k < n
  set ks = "$&k"
  if okn[$ks] = 1
    let x = iu7[$ks]
    echo RESULT pump_iup_uA_$ks $&x
    let x = id7[$ks]
    echo RESULT pump_idn_uA_$ks $&x
    let x = cnk[$ks]
    if x > -1e29
      let x = 1e15*cnk[$ks]
      echo RESULT pump_cnode_fF_$ks $&x
    end
  end
  let k = k + 1
end
let imin = -1e30
if nok = n
  let imin = vecmin(iu7)
  let imax = vecmax(iu7)
  if vecmin(id7) < imin
    let imin = vecmin(id7)
  end
  if vecmax(id7) > imax
    let imax = vecmax(id7)
  end
  echo RESULT pump_icp_min_uA $&imin
  echo RESULT pump_icp_max_uA $&imax
  let icp7 = mean(iu7 + id7)/2
  echo RESULT pump_icp_uA $&icp7
  if rprobe > -1e29
    let xr = 100*(rprobe - rline)/rline
    echo RESULT pump_r_ohm $&rprobe
    echo RESULT pump_r_line_ohm $&rline
    echo RESULT pump_x_r_pct $&xr
    let irlo = 1e-6*imin*rprobe
    let irhi = 1e-6*imax*rprobe
    echo RESULT pump_icp_r_min_V $&irlo
    echo RESULT pump_icp_r_max_V $&irhi
  end
  if ibias > -1e29
    let pw = ibias*vdd
    echo RESULT pump_bias_uA $&ibias
    echo RESULT pump_bias_uW $&pw
    echo RESULT pump_pbias_V $&pbref
    echo RESULT pump_nbias_V $&nbref
  end
  * UP/DN mismatch |Iup-Idn|/mean at each level, worst over the nodes, codes 7, 4 and 11; a current at or below
  * zero counts as zero (a dead pump reads 200 %, never matched). Flatness: I(V)/I(mid) at the window's ends, the
  * node furthest from 1. The levels of code 7 are 0 .. 12, those of codes 4 and 11 are 1 .. 11 (index 0 .. 10).
  foreach code 7 4 11
    if $code = 7
      let i0 = 1
      let i1 = 11
    else
      let i0 = 0
      let i1 = 10
    end
    set i0s = "$&i0"
    set i1s = "$&i1"
    let mw = vector(i1 - i0 + 1)*0
    let mu = vector(i1 - i0 + 1)*0
    let md = vector(i1 - i0 + 1)*0
    let fl = vector(4)*0 + 1
    let fok = 1
    let k = 0
    while k < n
      set ks = "$&k"
      let u = u{$code}k{$ks}[$i0s,$i1s]
      let d = d{$code}k{$ks}[$i0s,$i1s]
      let up = u*(u gt 0)
      let dq = d*(d gt 0)
      let sm2 = up + dq
      let dead = sm2 le 0
      let mm = 200*(abs(up - dq) + dead)/(sm2 + dead)
      let mw = mw + (mm - mw)*(mm gt mw)
      let mu = mu + u/n
      let md = md + d/n
      * flatness at the window's ends against mid-rail (level 6)
      let uc = u{$code}k{$ks}
      let dc7 = d{$code}k{$ks}
      let im = 6 - 1 + i0
      let a = iwlo - 1 + i0
      let b = iwhi - 1 + i0
      if (uc[im] le 0) | (dc7[im] le 0)
        let fok = 0
        let uc = 0*uc + 1
        let dc7 = 0*dc7 + 1
      end
      let r = vector(4)
      let r[0] = uc[a]/uc[im]
      let r[1] = uc[b]/uc[im]
      let r[2] = dc7[a]/dc7[im]
      let r[3] = dc7[b]/dc7[im]
      let fl = fl + (r - fl)*(abs(r - 1) gt abs(fl - 1))
      let k = k + 1
    end
    let i = 0
    let wmax = 0
    let fmax = 0
    while i < length(mw)
      set is = "$&i"
      let lvl = i + 1
      let lmv = 1000*lvl*dv
      set lmv_s = "$&lmv"
      let x = mw[$is]
      echo RESULT pump_updn_c{$code}_pct_at_$lmv_s $&x
      let x = mu[$is]
      echo RESULT pump_iup_c{$code}_uA_at_$lmv_s $&x
      let x = md[$is]
      echo RESULT pump_idn_c{$code}_uA_at_$lmv_s $&x
      if (lvl ge iwlo) & (lvl le iwhi) & (mw[$is] > wmax)
        let wmax = mw[$is]
      end
      if mw[$is] > fmax
        let fmax = mw[$is]
      end
      let i = i + 1
    end
    echo RESULT pump_updn_c{$code}_pct $&wmax
    echo RESULT pump_updn_c{$code}_full_pct $&fmax
    let updn_c{$code} = wmax
    let updnf_c{$code} = fmax
    if fok = 1
      let x = fl[0]
      echo RESULT pump_flat_up_lo_c{$code} $&x
      let x = fl[1]
      echo RESULT pump_flat_up_hi_c{$code} $&x
      let x = fl[2]
      echo RESULT pump_flat_dn_lo_c{$code} $&x
      let x = fl[3]
      echo RESULT pump_flat_dn_hi_c{$code} $&x
    else
      echo FAILED pump_flat_*_c{$code}: a node pumps nothing at mid-rail, so no ratio to it is written
    end
  end
  let x = updn_c7
  if updn_c4 > x
    let x = updn_c4
  end
  if updn_c11 > x
    let x = updn_c11
  end
  echo RESULT pump_updn_pct $&x
  let x = updnf_c7
  if updnf_c4 > x
    let x = updnf_c4
  end
  if updnf_c11 > x
    let x = updnf_c11
  end
  echo RESULT pump_updn_full_pct $&x
  * idle leakage into each node at the run's temperature, over 0.1 .. 1.1 V (scaled), worst over the nodes
  let lmax = 0
  let k = 0
  while k < n
    set ks = "$&k"
    let l = abs(lk{$ks}[1,11])
    if vecmax(l) > lmax
      let lmax = vecmax(l)
    end
    let k = k + 1
  end
  echo RESULT pump_leak_run_nA $&lmax
  if imin > 0
    let lpct = 100*lmax/(1000*imin)
    echo RESULT pump_leak_run_pct $&lpct
  else
    echo FAILED pump_leak_run_pct: a node pumps nothing at code 7, so no fraction of it is written
  end
  * hand-off: the array's whole pumped current while node k crosses its swing, over node k's own current at
  * mid-rail; UP from node k to k+1 (k = 0 .. N-2), DN from node k to k-1 (k = 1 .. N-1)
  let hmax_u = -1e30
  let hmin_u = 1e30
  let hmax_d = -1e30
  let hmin_d = 1e30
  let k = 0
  while k < n
    set ks = "$&k"
    if k < n - 1
      let x = hu{$ks}/(u7k{$ks}[6] + (u7k{$ks}[6] le 0))
      if vecmax(x) > hmax_u
        let hmax_u = vecmax(x)
      end
      if vecmin(x) < hmin_u
        let hmin_u = vecmin(x)
      end
    end
    if k > 0
      let x = hd{$ks}/(d7k{$ks}[6] + (d7k{$ks}[6] le 0))
      if vecmax(x) > hmax_d
        let hmax_d = vecmax(x)
      end
      if vecmin(x) < hmin_d
        let hmin_d = vecmin(x)
      end
    end
    let k = k + 1
  end
  if (vecmin(iu7) > 0) & (vecmin(id7) > 0)
    echo RESULT pump_ho_up_min_x $&hmin_u
    echo RESULT pump_ho_up_max_x $&hmax_u
    echo RESULT pump_ho_dn_min_x $&hmin_d
    echo RESULT pump_ho_dn_max_x $&hmax_d
  else
    echo FAILED pump_ho_*: a node pumps nothing at mid-rail, so no current over its own is written
  end
end

* the trim: Icp(code) = (UP + DN)/2 at node m; the LSB over the end points, the smallest step over either
* direction in LSB (monotonic sense), the largest |DNL|; a code's rise from code 0 against the sum of its bits' own
* rises (a code of two bits or more), the worst in % of its rise
if oktrim = 1
  let ic = (icu + icd)/2
  let c = 0
  while c < 16
    set cs = "$&c"
    let x = ic[$cs]
    echo RESULT pump_icp_uA_c$cs $&x
    let c = c + 1
  end
  let lsb = (ic[15] - ic[0])/15
  let lsbn = 1000*lsb
  echo RESULT pump_trim_lsb_nA $&lsbn
  if ic[7] > 0
    let lsbp = 100*lsb/ic[7]
    echo RESULT pump_trim_lsb_pct $&lsbp
  else
    echo FAILED pump_trim_lsb_pct: code 7 pumps nothing, so no fraction of it is written
  end
end
if (oktrim = 1) & (lsb le 0)
  echo FAILED pump_trim_step_min_lsb, pump_trim_dnl_max_lsb, pump_x_trim_*: code 15 is not above code 0, so no step in LSB is written
end
if (oktrim = 1) & (lsb > 0)
  let su = icu[1,15] - icu[0,14]
  let sd = icd[1,15] - icd[0,14]
  let smin = vecmin(su)
  if vecmin(sd) < smin
    let smin = vecmin(sd)
  end
  let smin = smin/lsb
  let dnl = vecmax(abs(su/lsb - 1))
  if vecmax(abs(sd/lsb - 1)) > dnl
    let dnl = vecmax(abs(sd/lsb - 1))
  end
  echo RESULT pump_trim_step_min_lsb $&smin
  echo RESULT pump_trim_dnl_max_lsb $&dnl
  let xw = 0
  let xcode = 0
  foreach c 3 5 6 7 9 10 11 12 13 14 15
    let b0 = $c - 2*floor($c/2)
    let b1 = floor($c/2) - 2*floor($c/4)
    let b2 = floor($c/4) - 2*floor($c/8)
    let b3 = floor($c/8)
    foreach dirv icu icd
      let y = $dirv
      let rise = y[$c] - y[0]
      let bits = b0*(y[1] - y[0]) + b1*(y[2] - y[0]) + b2*(y[4] - y[0]) + b3*(y[8] - y[0])
      * a code that does not move from code 0 reads 200 %
      let flat0 = abs(rise) le 0
      let e = 100*abs(rise - bits)/(abs(rise) + flat0) + 200*flat0
      if e > xw
        let xw = e
        let xcode = $c
      end
    end
  end
  let r15 = ic[15] - ic[0]
  let b15 = (ic[1] - ic[0]) + (ic[2] - ic[0]) + (ic[4] - ic[0]) + (ic[8] - ic[0])
  echo RESULT pump_x_trim_pct $&xw
  echo RESULT pump_x_trim_code $&xcode
  echo RESULT pump_x_trim_rise15_uA $&r15
  echo RESULT pump_x_trim_bits15_uA $&b15
end

if okst = 1
  echo RESULT pump_start_us $&st_tsetu
  echo RESULT pump_start_steps $&st_nset
  echo RESULT pump_start_points $&st_npts
  echo RESULT pump_start_settled $&st_endok
  echo RESULT pump_start_end_dpbias_mV $&st_epm
  echo RESULT pump_start_end_dnbias_mV $&st_enm
  echo RESULT pump_start_end_dibias_pct $&st_eip
end
if oktr = 1
  let holdu = 1e6*hold
  echo RESULT pump_tr_hold_us $&holdu
  let k = 0
  while k < n
    set ks = "$&k"
    if (tri[$ks] > -1e29) & (trd[$ks] > -1e29)
      let x = tri[$ks]
      echo RESULT pump_tr_iup_uA_$ks $&x
      let x = trd[$ks]
      echo RESULT pump_tr_idn_uA_$ks $&x
    end
    let k = k + 1
  end
end
if okleak = 1
  echo RESULT pump_leak_nA $&lmaxh
  echo RESULT pump_leak_icp_uA $&ihm
  echo RESULT pump_leak_pct $&lp
end
.endc
.end
