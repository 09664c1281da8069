* pump: the pump block's bench (issue 15): Icp at the trim codes, each node's filter (its zero resistor, C1 and C2,
* by an AC probe) and Icp x R, UP/DN mismatch and flatness over the node's swing, hand-off, idle leakage (at the
* run's temperature and at 125 C), the bias's start-up and power, and the cross-checks (DC against the transient, a
* code against its bits, R against the model's line). README.md beside this deck says how and lists the keys. Run by
* bench/run_bench.sh: setup.spice holds the only .lib line, .temp, run_vdd, the DUT netlist and its harness (ccpc
* writes <build>/ccp_pump_n<N>.harness.spice: .csparam pump_n, the one instance XA with its node sources VA<k>
* behind the holds BA<k>, each v(S<k>) siemens from its own hold line VS<k>). Every sweep and transient is a fixed
* count of points or a length computed from what was measured before it; nothing loops on a condition.
.include setup.spice
* Every analysis starts from an operating point found afresh, and this block's idle pumps leave nodes that float on
* leakage: plain iteration from the junction guess mostly spent its 100 tries and ngspice went on to gmin stepping
* (33 times in a run at tt 27 C before layout). noopiter goes to gmin stepping at once: 14 % fewer iterations in
* that run, every key the same to its printed digits.
.option noopiter

* Supply (a PWL, for the start-up). The values are placeholders: the control script sets them from run_vdd.
VDD VDD 0 pwl(0 1.2 1 1.2 2 1.2)
* The selector: one source, swept in the DC benches and a PWL in the transient, sets the pump lines and the trim
* code (B sources of it and of the supply; ideal drivers are the bench's, none is in the block):
*   0 idle, 1 UP, 2 DN at code 7; 3 UP, 4 DN at code 4; 5 UP, 6 DN at code 11; 7+i UP at code g(i) and 38-i DN at
*   code g(i), i = 0..15, g the Gray sequence 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 (one bit changes a step, so the
*   solver follows the bias from one code to the next); -2 UP, -1 DN at code 1 (the transient cross-check); and at 0,
*   UP and DN pulsed by PU and PD (the pulse pairs)
VSEL SEL 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)
* The pulse pairs' lines (the last transient): UP and DN also rise with PU and PD, 0 V in every other analysis, pulsed
* only while the selector is at 0 (idle, code 7), where the table above gives 0
VPU PU 0 dc 0 pwl(0 0 1 0)
VPD PD 0 dc 0 pwl(0 0 1 0)
BUP UP 0 V = v(vdd)*(pwl(v(sel), -2,1, -1,0, 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,1, 9,1, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1, 16,1, 17,1, 18,1, 19,1, 20,1, 21,1, 22,1, 23,0, 24,0, 25,0, 26,0, 27,0, 28,0, 29,0, 30,0, 31,0, 32,0, 33,0, 34,0, 35,0, 36,0, 37,0, 38,0) + v(pu))
BDN DN 0 V = v(vdd)*(pwl(v(sel), -2,0, -1,1, 0,0, 1,0, 2,1, 3,0, 4,1, 5,0, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0, 16,0, 17,0, 18,0, 19,0, 20,0, 21,0, 22,0, 23,1, 24,1, 25,1, 26,1, 27,1, 28,1, 29,1, 30,1, 31,1, 32,1, 33,1, 34,1, 35,1, 36,1, 37,1, 38,1) + v(pd))
BUPB UPB 0 V = v(vdd) - v(up)
BDNB DNB 0 V = v(vdd) - v(dn)
BTR0 TR0 0 V = v(vdd)*pwl(v(sel), -2,1, -1,1, 0,1, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,1, 9,1, 10,0, 11,0, 12,1, 13,1, 14,0, 15,0, 16,1, 17,1, 18,0, 19,0, 20,1, 21,1, 22,0, 23,0, 24,1, 25,1, 26,0, 27,0, 28,1, 29,1, 30,0, 31,0, 32,1, 33,1, 34,0, 35,0, 36,1, 37,1, 38,0)
BTR1 TR1 0 V = v(vdd)*pwl(v(sel), -2,0, -1,0, 0,1, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0, 9,1, 10,1, 11,1, 12,1, 13,0, 14,0, 15,0, 16,0, 17,1, 18,1, 19,1, 20,1, 21,0, 22,0, 23,0, 24,0, 25,1, 26,1, 27,1, 28,1, 29,0, 30,0, 31,0, 32,0, 33,1, 34,1, 35,1, 36,1, 37,0, 38,0)
BTR2 TR2 0 V = v(vdd)*pwl(v(sel), -2,0, -1,0, 0,1, 1,1, 2,1, 3,1, 4,1, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,1, 12,1, 13,1, 14,1, 15,1, 16,1, 17,1, 18,1, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0, 26,0, 27,1, 28,1, 29,1, 30,1, 31,1, 32,1, 33,1, 34,1, 35,0, 36,0, 37,0, 38,0)
BTR3 TR3 0 V = v(vdd)*pwl(v(sel), -2,0, -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,1, 16,1, 17,1, 18,1, 19,1, 20,1, 21,1, 22,1, 23,1, 24,1, 25,1, 26,1, 27,1, 28,1, 29,1, 30,1, 31,0, 32,0, 33,0, 34,0, 35,0, 36,0, 37,0, 38,0)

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
* the model's straight line for the zero resistor, eight legs of 21.73 um (study/rc: tt, 27 C)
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
echo pump: N=$n_s VDD=$vdd_s
alter @vdd[pwl] = [ 0 $&vdd 1 $&vdd 2 $&vdd ]
alter vsel dc = 0

* what the analyses keep: each node source's current and each node, the supply's current, the bias lines
let k = 0
while k < n
  set ks = "$&k"
  save i(va{$ks}) v(a{$ks})
  let k = k + 1
end
save i(vdd) v(xa.pbias) v(xa.nbias) v(sel)

* per node: measured (1) or not (0), code 7 at mid-rail; the filter by the AC fit (C1, C2, R, their fit's
* residual); -1e30 until measured
let okn = vector(n)*0
let iu7 = vector(n)*0 - 1e30
let id7 = vector(n)*0 - 1e30
let c1k = vector(n)*0 - 1e30
let c2k = vector(n)*0 - 1e30
let rzk = vector(n)*0 - 1e30
let fres = vector(n)*0 - 1e30
let ibias = -1e30
let pbref = -1e30
let nbref = -1e30
* the AC probe's three frequencies (Hz), 20, 110 and 200 kHz, about the zero (70 kHz at the design point), where
* each of R, C1 and C2 moves the admittance; lin 3, as ngspice 45's `ac lin 2` gives one point. Higher up the idle
* pump's own internal poles enter (from about 300 kHz at sf -40 C): with 30 kHz to 600 kHz the fit read C1 1.4 %
* low there (its model misses the probe by 0.9 %), with these 0.05 % (0.08 %)
let fac1 = 20e3
let fac2 = 200e3
set fac1_s = "$&fac1"
set fac2_s = "$&fac2"
* the fit's model is refused when it misses any of the three points by more than this (%), or when its branch
* carries less than this share of the admittance at the middle point
let fresmax = 1
let brmin = 0.5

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
      * the bias: the supply current with the pumps idle at code 7 (node 0 at mid-rail), and its lines
      let ibias = -1e6*{$dp}.vdd#branch[6]
      let pbref = {$dp}.pbt[6]
      let nbref = {$dp}.nbt[6]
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
  * (3) node k's filter by an AC probe at mid-rail, pumps idle, code 7: the admittance Y the source sees (its hold's
  * 1 ohm taken off) at three frequencies, fit exactly to Y = G + jwC2 + jwC1/(1 + jw tau), tau = R C1. The branch's
  * real over imaginary part is w tau, so each point gives Re Y = G + w Im(Y) tau - w^2 tau C2: linear in G, tau and
  * tau C2, three points three equations (Cramer's rule); then R and C1 from the middle point's branch. The model's
  * admittance at all three points against the probe's is the fit's residual. A node that is not such a network
  * writes no figure: a singular system, a residual over fresmax, or a branch that carries under brmin of the
  * admittance at the middle point (the design point's carries about 95 %; with the resistor left out, the idle
  * pump's own internal nodes fit as a branch of 1.4 GOhm and 3.6 fF that carries 1.5 %, and on the block before its
  * filter was drawn up to 24 %).
  if okn[$ks] = 1
    alter va{$ks} dc = $vh_s
    alter vsel dc = 0
    alter @va{$ks}[acmag] = 1
    setplot $scratch
    ac lin 3 $fac1_s $fac2_s
    set acp = $curplot
    setplot $scratch
    strcmp newp $acp $scratch
    let okf = 0
    let got = 0
    if $newp ne 0
      let got = length({$acp}.va{$ks}#branch)
    end
    if got = 3
      let ya = -{$acp}.va{$ks}#branch
      let w = real(2*pi*{$acp}.frequency)
      if vecmin(mag(ya)) > 0
        let ya1 = 1/ya - 1
        if vecmin(mag(ya1)) > 0
          let okf = 1
        end
      end
    end
    if okf = 1
      let y = 1/ya1
      let g = real(y)
      let u = w*imag(y)
      let v = -w*w
      let det = (u[1]*v[2] - u[2]*v[1]) - (u[0]*v[2] - u[2]*v[0]) + (u[0]*v[1] - u[1]*v[0])
      * a singular system: the three points do not tell the branch's time constant apart from C2
      if abs(det) le 1e-9*abs(u[1]*v[2])
        let okf = 0
      end
    end
    if okf = 1
      let gg = (g[0]*(u[1]*v[2] - u[2]*v[1]) - u[0]*(g[1]*v[2] - g[2]*v[1]) + v[0]*(g[1]*u[2] - g[2]*u[1]))/det
      let tau = ((g[1]*v[2] - g[2]*v[1]) - (g[0]*v[2] - g[2]*v[0]) + (g[0]*v[1] - g[1]*v[0]))/det
      let ptc = ((u[1]*g[2] - u[2]*g[1]) - (u[0]*g[2] - u[2]*g[0]) + (u[0]*g[1] - u[1]*g[0]))/det
      if (tau le 0) | (ptc le 0)
        let okf = 0
      end
    end
    if okf = 1
      let c2 = ptc/tau
      let xb = imag(y[1]) - w[1]*c2
      let gb = g[1] - gg
      if (gb le 0) | (xb le 0)
        let okf = 0
      end
    end
    if okf = 1
      let rz = gb/(gb*gb + xb*xb)
      let c1 = tau/rz
      let yp = gg + j(w*c2) + j(w*c1)/(1 + j(w*tau))
      let res = 100*vecmax(mag(yp - y)/mag(y))
      let fres[$ks] = res
      let ybr = j(w[1]*c1)/(1 + j(w[1]*tau))
      let share = mag(ybr)/mag(y[1])
      if res > fresmax
        let okf = 0
        echo FAILED pump_c1_fF_$ks, pump_c2_fF_$ks, pump_rz_ohm_$ks: the fit misses the probe by $&res % (over $&fresmax %): node $ks is no resistor into C1 beside C2
      end
      if share < brmin
        let okf = 0
        echo FAILED pump_c1_fF_$ks, pump_c2_fF_$ks, pump_rz_ohm_$ks: the fit's branch carries $&share of the admittance (under $&brmin): node $ks has no resistor into C1
      end
    else
      echo FAILED pump_c1_fF_$ks, pump_c2_fF_$ks, pump_rz_ohm_$ks: the AC probe did not run ($&got points of 3) or its three points fit no resistor into C1 beside C2
    end
    if okf = 1
      let c1k[$ks] = c1
      let c2k[$ks] = c2
      let rzk[$ks] = rz
    end
    if $newp ne 0
      destroy $acp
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

* ---- the transient cross-check: each node's current by its charge rate on its own filter against the DC bench, UP
* and DN. At code 7 a steady current lifts the node by Icp R C1/(C1 + C2), 1.2 V, at once, so no steady ramp fits the
* swing, and short pulses read the edges' charge more than the current (1.5 fC an UP pulse, 13 fC a DN pulse at tt
* 27 C, against 10 fC for 10 ns of Icp). So the transient runs at trim code 1 (two units: a quarter of the lift), and
* its current is taken to code 7 by the trim sweep's own ratio, I(7)/I(1) at node N/2, each stack's own (the slices
* share the bias lines, so the ratio is the bias's; pump.xtrim holds the codes to their bits). Node k is held at v0
* with its pump on at code 1 and its filter settled (the operating point: no enable edge kicks the bias lines), is
* released, and once the filter has settled (10 R C1 C2/(C1 + C2): the two plates then ramp together) and one more
* window's time has passed (the release's step kicks the bias lines, which recover far slower than the filter: with
* 10 R C1 C2/(C1 + C2) alone the schematic's UP read 9-11.5 % under DC, and 1.2-2.6 % with 40 of them, tt 27 C) its
* code-1 current is (C1 + C2) x its logical slope over a window of fixed rise; the window's two halves must rise
* alike within 4 %, or the node writes no key (settled: with the shorter wait, tt 27 C before layout, the halves
* parted by 12.5-13 % where the node read 9.3-9.6 % under DC, 4.9 % where 5.1 %, 3.3 % where 4.3 %, 0.6 % where 1 %;
* with the wait, at most 2.2 % over the five points before and after layout). v0 puts the window's middle at mid-rail, from
* the DC current and the fit; the window must stay inside 0.05 .. 0.95 VDD (logical) or the node writes no key. A
* free node's neighbours are held at the levels the DC bench held them at (left logical 1, right logical 0), and
* nodes four apart run together: four groups (k mod 4), each one transient UP and one DN. (Three apart, the groups
* read up to 5.7 % over DC at ss -40 C 1.08 V, where each node alone read 0.9 % and four apart 1.1 %.) ----
let trw = 0.1*vdd/1.2
let tr1u = vector(n)*0 - 1e30
let tr1d = vector(n)*0 - 1e30
let trwin = -1e30
let nok = mean(okn)*length(okn)
set newp = 0
* the trim sweep's code-1 over code-7 currents, UP and DN
let rtu = -1e30
let rtd = -1e30
if (oktrim = 1) & (nok = n)
  if (icu[1] > 0) & (icd[1] > 0) & (icu[7] > 0) & (icd[7] > 0)
    let rtu = icu[1]/icu[7]
    let rtd = icd[1]/icd[7]
  end
end
if (nok < n) | (rtu < -1e29)
  echo FAILED pump_tr_*: not every node was measured, or the trim sweep gave no positive code 1 and code 7: no transient is run
  let nok = 0
end
* each node's ratio is its own stack's: the P stack pumps UP at nodes of node N/2's parity and DN at the others, the
* N stack the other way round (a node of the other parity takes N/2's DN ratio for its UP)
let rku = vector(n)*0 + rtu
let rkd = vector(n)*0 + rtd
let k = 0
while k < n
  set ks = "$&k"
  if (k - m) - 2*floor((k - m)/2) > 0
    let rku[$ks] = rtd
    let rkd[$ks] = rtu
  end
  let k = k + 1
end
* the groups: nodes ngap apart run together
let ngap = 4
let ng = ngap
if n < ngap
  let ng = n
end
let grp = 0
while (grp < ng) & (nok = n)
  foreach dir up dn
    setplot $scratch
    strcmp dcmp $dir up
    * the free nodes (k = grp mod ngap) and their DC currents, fits and settling times
    let okg = 1
    let t2mx = 0
    let t2mn = 1
    let cimin = 1
    let k = grp
    while k < n
      set ks = "$&k"
      if $dcmp = 0
        let ik = 1e-6*iu7[$ks]*rku[$ks]
      else
        let ik = 1e-6*id7[$ks]*rkd[$ks]
      end
      if (ik le 0) | (c1k[$ks] le 0) | (c2k[$ks] le 0) | (rzk[$ks] le 0)
        let okg = 0
        echo FAILED pump_tr_i{$dir}_uA_$ks: its current or its filter was not measured, or the current is not positive: no transient is run
      else
        let t2 = rzk[$ks]*c1k[$ks]*c2k[$ks]/(c1k[$ks] + c2k[$ks])
        if t2 > t2mx
          let t2mx = t2
        end
        if t2 < t2mn
          let t2mn = t2
        end
        if (c1k[$ks] + c2k[$ks])/ik < cimin
          let cimin = (c1k[$ks] + c2k[$ks])/ik
        end
      end
      let k = k + ngap
    end
    if okg = 1
      * the timing: the pump on from the operating point, the node released by ton, the window from ta to tb (its
      * rise trw at the fastest node), the end just after
      let ton = 3e-9
      let tw = trw*cimin
      let ta = ton + 10*t2mx + tw
      let tb = ta + tw
      let tend = tb + 1e-9
      let tmid = (ta + tb)/2 - ton
      let trwin = tw
      if $dcmp = 0
        let selon = -2
      else
        let selon = -1
      end
      * the held levels, and each free node's start: its lift at the window's middle is i R C1/(C1 + C2) + i tmid/(C1
      * + C2), so it starts that far below mid-rail (UP) or above it (DN), logical
      let j = 0
      while j < n
        set js = "$&j"
        let sj = 1 - 2*(j - 2*floor(j/2))
        let r3 = j - ngap*floor(j/ngap)
        if r3 = grp
          let ctj = c1k[$js] + c2k[$js]
          if $dcmp = 0
            let ij = 1e-6*iu7[$js]*rku[$js]
            let lj = vh - (ij*rzk[$js]*c1k[$js]/ctj + ij*tmid/ctj)
          else
            let ij = 1e-6*id7[$js]*rkd[$js]
            let lj = vh + (ij*rzk[$js]*c1k[$js]/ctj + ij*tmid/ctj)
          end
          let lj = lj + (0.02*vdd - lj)*(lj lt 0.02*vdd) + (0.98*vdd - lj)*(lj gt 0.98*vdd)
          alter @vs{$js}[pwl] = [ 0 1 2e-9 1 3e-9 0 ]
        else
          * the left neighbour of a free node logical 1, the others (its right neighbour among them) logical 0
          let d3 = r3 - grp + ngap*(r3 lt grp)
          if d3 = ngap - 1
            let lj = vdd
          else
            let lj = 0
          end
        end
        let vj = (1 - sj)/2*vdd + sj*lj
        alter va{$js} dc = $&vj
        let j = j + 1
      end
      alter vsel dc = $&selon
      alter @vsel[pwl] = [ 0 $&selon 1 $&selon ]
      let tmx = t2mn/4
      set tend_s = "$&tend"
      set tmx_s = "$&tmx"
      set ta_s = "$&ta"
      set tb_s = "$&tb"
      let tm = (ta + tb)/2
      set tm_s = "$&tm"
      setplot $scratch
      tran $tmx_s $tend_s 0 $tmx_s
      set tp = $curplot
      setplot $scratch
      strcmp newp $tp $scratch
      let okt = 0
      if $newp ne 0
        let tl = {$tp}.time[length({$tp}.time) - 1]
        if tl > tend - 1e-10
          let okt = 1
        else
          echo FAILED pump_tr_i{$dir}_uA_*: group $&grp: its transient stopped at $&tl s, short of $tend_s s: no key of its nodes is written
        end
      else
        echo FAILED pump_tr_i{$dir}_uA_*: group $&grp: its transient did not run: no key of its nodes is written
      end
      if okt = 1
        let k = grp
        while k < n
          set ks = "$&k"
          let sk = 1 - 2*(k - 2*floor(k/2))
          setplot $tp
          let la = -1e30
          let lb = -1e30
          let lm = -1e30
          meas tran la find v(a{$ks}) at=$ta_s
          meas tran lb find v(a{$ks}) at=$tb_s
          meas tran lm find v(a{$ks}) at=$tm_s
          setplot $scratch
          let la = {$tp}.la
          let lb = {$tp}.lb
          let lm = {$tp}.lm
          if (la > -1e29) & (lb > -1e29) & (lm > -1e29)
            let la = (1 - sk)/2*vdd + sk*la
            let lb = (1 - sk)/2*vdd + sk*lb
            let lm = (1 - sk)/2*vdd + sk*lm
            * settled: the window's two halves rise alike (a ratio under 0 or past 4 % is not)
            let hr = 0
            if abs(lm - la) > 0
              let hr = abs((lb - lm)/(lm - la) - 1)
            else
              let hr = 1
            end
            if hr > 0.04
              echo FAILED pump_tr_i{$dir}_uA_$ks: node $ks: its two half-windows rise $&la to $&lm and $&lm to $&lb V: not settled within 4 %, no key is written
            else
              if (la < 0.05*vdd) | (la > 0.95*vdd) | (lb < 0.05*vdd) | (lb > 0.95*vdd)
                echo FAILED pump_tr_i{$dir}_uA_$ks: node $ks at logical $&la V and $&lb V over the window, outside 0.05 .. 0.95 VDD: no key is written
              else
                let ix = 1e6*(c1k[$ks] + c2k[$ks])*(lb - la)/(tb - ta)
                if $dcmp = 0
                  let tr1u[$ks] = ix
                else
                  let tr1d[$ks] = -ix
                end
              end
            end
          else
            echo FAILED pump_tr_i{$dir}_uA_$ks: node $ks: its level over the window was not read
          end
          let k = k + ngap
        end
      end
      if $newp ne 0
        destroy $tp
      end
    end
    * every node held again, the selector back at idle code 7
    let j = 0
    while j < n
      set js = "$&j"
      alter @vs{$js}[pwl] = [ 0 1 1 1 ]
      let j = j + 1
    end
    alter @vsel[pwl] = [ 0 0 1 0 ]
    alter vsel dc = 0
  end
  let grp = grp + 1
end

* ---- the pulse pairs (issue 15 items 5 and 6): in lock the PFD turns UP and DN on together for its reset pulse every
* reference cycle, and the net charge they leave on the node is cancelled by a phase offset, that charge over Icp.
* Node m = N/2 runs free on its own filter at code 7 from mid-rail (held there until 3 ns with its filter settled),
* the others held at their code values as in the DC bench (left logical 1, right logical 0), and UP and DN (their
* complements with them) pulse together for 4 ns (the design point's reset, ccploop design) once every 62.5 ns (16
* MHz, its shortest reference period); each edge a 150 ps ramp (the sc_hd buffers that drive the lines: 100-200 ps),
* the width taken at 50 %. Eight cycles: four pairs, two lone UP pulses, two lone DN pulses, each kind read in its
* periodic state (the last two pairs, the second of each lone pulse): the pump's internal nodes, and after layout the
* bias lines coupled to the node's plates, do not recover in one period, and a reading over cycles of one kind cancels
* them (after layout the first lone UP pulse after the pairs read 7 % over the third of a train, the second 1.2 %). A
* cycle's charge is that of the node's two plates just before the next pulse, C2 v(node) + C1 v(FLT<m>), C1 and C2 the
* AC fit's: the node does not come back to its plate between pulses (a pair throws it some 0.4 V down, R C2 is about
* half a period) and its offset from the plate moves with it, so (C1 + C2) x the node's own drift read 15 % low at tt
* 27 C before layout. The filter plate is the loop's level (in lock the node's mean sits on it): its level at the read
* window's middle is written, and the node's own as the pulse fires (a pair's charge grows with it: its DN half shares
* charge with the node at turn-on, 24 fC/V at tt 27 C before layout). The cross-check (pump_x_qbal): the lone UP pulse
* again, node m held at mid-rail, its charge the hold source's over a cycle (no C, no plate: the DC bench's own
* sense), against the free node's reading (UP's enable is at the rail, so its charge moves little with the node's
* level): a factor of 2 in the reading reads 50 % or 100 %, the sense swapped 200 %. The PWL's corners are the
* transient's breakpoints, so the step follows each ramp; 1 ns at most elsewhere (0.2, 0.5 and 2 ns moved the pair's
* charge by 0.4 % at most at tt 27 C before layout). A transient that stops short, a level, plate or charge not read,
* or a free node outside 0.05 .. 0.95 VDD (logical) at a sample writes none of its keys (the free node's:
* pump_qpair_*, pump_qup_w4_fC, pump_qdn_w4_fC and the extras; the held node's: pump_qup_held_fC). ----
let qper = 62.5e-9
let qw = 4e-9
let qtr = 150e-12
let qt0 = 10e-9
let qts = 1e-9
let qtmx = 1e-9
set qtmx_s = "$&qtmx"
let qok = 0
let qokf = 0
let qokh = 0
let m = floor(n/2)
set ms = "$&m"
let sm = 1 - 2*(m - 2*floor(m/2))
if okn[$ms] = 1
  if (c1k[$ms] > 0) & (c2k[$ms] > 0) & (iu7[$ms] > 0) & (id7[$ms] > 0)
    let qok = 1
  end
end
if qok = 0
  echo FAILED pump_qpair_*, pump_qup_*, pump_qdn_*: node $ms's currents or its filter were not measured, or a current is not positive: no pulse pair is run
end
* each run's own: 1 until it fails
let qokf = qok
let qokh = qok
save v(xa.flt{$ms})
* the two transients: node m free (UP's and DN's width in each cycle, ns; 0 off), then held (lone UP pulses)
foreach qrun free held
  setplot $scratch
  strcmp qfree $qrun free
  if $qfree = 0
    let qok = qokf
    set qkeys = "pump_qpair_* pump_qup_w4_* pump_qup_extra_* pump_qdn_*"
  else
    let qok = qokh
    set qkeys = "pump_qup_held_*"
  end
  if qok = 1
    if $qfree = 0
      compose qwu values 4 4 4 4 4 4 0 0
      compose qwd values 4 4 4 4 0 0 4 4
    else
      compose qwu values 4 4 4
      compose qwd values 0 0 0
    end
    let qnc = length(qwu)
    * every node at its code value, node m at mid-rail; node m's hold line falls by 3 ns when it runs free
    let j = 0
    while j < n
      set js = "$&j"
      let sj = 1 - 2*(j - 2*floor(j/2))
      if j < m
        let lj = vdd
      else
        let lj = 0
      end
      if j = m
        let lj = vh
      end
      let vj = (1 - sj)/2*vdd + sj*lj
      alter va{$js} dc = $&vj
      let j = j + 1
    end
    if $qfree = 0
      alter @vs{$ms}[pwl] = [ 0 1 2e-9 1 3e-9 0 ]
    else
      alter @vs{$ms}[pwl] = [ 0 1 1 1 ]
    end
    alter vsel dc = 0
    alter @vsel[pwl] = [ 0 0 1 0 ]
    * each line's PWL: a ramp up starting qtr/2 before the cycle's mark, flat to its width, a ramp down (a line that
    * stays off still gets four corners, in order)
    let qpu = vector(8*qnc)
    let qpd = vector(8*qnc)
    let k = 0
    while k < qnc
      let ta = qt0 + k*qper - qtr/2
      let wu = 1e-9*qwu[k]
      let wd = 1e-9*qwd[k]
      let qpu[8*k] = ta
      let qpu[8*k + 1] = 0
      let qpu[8*k + 2] = ta + qtr
      let qpu[8*k + 3] = wu gt 0
      let qpu[8*k + 4] = ta + wu + (qtr + 1e-12)*(wu eq 0)
      let qpu[8*k + 5] = wu gt 0
      let qpu[8*k + 6] = ta + wu + qtr + (qtr + 2e-12)*(wu eq 0)
      let qpu[8*k + 7] = 0
      let qpd[8*k] = ta
      let qpd[8*k + 1] = 0
      let qpd[8*k + 2] = ta + qtr
      let qpd[8*k + 3] = wd gt 0
      let qpd[8*k + 4] = ta + wd + (qtr + 1e-12)*(wd eq 0)
      let qpd[8*k + 5] = wd gt 0
      let qpd[8*k + 6] = ta + wd + qtr + (qtr + 2e-12)*(wd eq 0)
      let qpd[8*k + 7] = 0
      let k = k + 1
    end
    alter @vpu[pwl] = qpu
    alter @vpd[pwl] = qpd
    let qend = qt0 + qnc*qper - qts + 0.5e-9
    set qend_s = "$&qend"
    setplot $scratch
    tran $qtmx_s $qend_s 0 $qtmx_s
    set tp = $curplot
    setplot $scratch
    strcmp newp $tp $scratch
    let okt = 0
    if $newp ne 0
      let tl = {$tp}.time[length({$tp}.time) - 1]
      if tl > qend - 1e-10
        let okt = 1
      else
        echo FAILED $qkeys: the pulses at the $qrun node stopped at $&tl s, short of $&qend s: none is written
      end
    else
      echo FAILED $qkeys: the pulses at the $qrun node did not run: none is written
    end
    if okt = 0
      let qok = 0
    end
    * just before each pulse and after the last cycle: free, node m's level and its filter plate; held, the charge
    * its hold source has given since the start
    if okt = 1
      setplot $tp
      if $qfree ne 0
        let qint = integ(va{$ms}#branch)
      end
      setplot $scratch
    end
    let qv = vector(qnc + 1)*0 - 1e30
    let qf = vector(qnc + 1)*0 - 1e30
    let k = 0
    while (k le qnc) & (okt = 1)
      set ks = "$&k"
      let tt = qt0 + k*qper - qts
      set tt_s = "$&tt"
      setplot $tp
      let la = -1e30
      let lf = -1e30
      if $qfree = 0
        meas tran la find v(a{$ms}) at=$tt_s
        meas tran lf find v(xa.flt{$ms}) at=$tt_s
      else
        meas tran la find qint at=$tt_s
        let lf = 0
      end
      setplot $scratch
      let qv[$ks] = {$tp}.la
      let qf[$ks] = {$tp}.lf
      let k = k + 1
    end
    if okt = 1
      if (vecmin(qv) < -1e29) | (vecmin(qf) < -1e29)
        let qok = 0
        echo FAILED $qkeys: the level, filter plate or charge of the $qrun node was not read at a pulse: none is written
      end
    end
    if (qok = 1) & ($qfree = 0)
      * logical levels; a node at a rail pumps no full current, so its charge is not the pulses'
      let ql = (1 - sm)/2*vdd + sm*qv
      if (vecmin(ql) < 0.05*vdd) | (vecmax(ql) > 0.95*vdd)
        let qok = 0
        echo FAILED $qkeys: node $ms left 0.05 .. 0.95 VDD (logical $&ql V at the pulses): none is written
      end
    end
    if qok = 1
      if $qfree = 0
        * the network's charge at each sample (fC), logical sense: positive when the cycle leaves net UP
        let qq = 1e15*sm*(c2k[$ms]*qv + c1k[$ms]*qf)
        let qpair = (qq[4] - qq[2])/2
        let qlev = (1 - sm)/2*vdd + sm*qf[3]
        let qvp = ql[3]
        let qup4 = qq[6] - qq[5]
        let qdn4 = qq[8] - qq[7]
        let qiu = iu7[$ms]
        let qid = id7[$ms]
        let qupx = qup4 - qiu*1e9*qw
        let qdnx = qdn4 + qid*1e9*qw
        let qspe = 100*abs(qpair)/((qiu + qid)/2*1e9*qper)
      else
        * the third lone UP pulse into the held node, logical sense
        let qheld = 1e15*sm*(qv[3] - qv[2])
      end
    end
    if $newp ne 0
      destroy $tp
    end
  end
  if $qfree = 0
    let qokf = qok
  else
    let qokh = qok
  end
end
* every line back to idle, node m held again
alter @vpu[pwl] = [ 0 0 1 0 ]
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vs{$ms}[pwl] = [ 0 1 1 1 ]

* ---- the report: every RESULT line after the last analysis, so that no warning the analyses print (ngspice
* writes them unbuffered) can fall inside one ----
setplot $scratch
echo RESULT models $bench_models
echo RESULT temp_C $run_temp
echo RESULT vdd_V $vdd_s
echo RESULT pump_n $n_s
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
    * the node's filter (AC fit) and its whole capacitance at low frequency, C1 + C2
    if rzk[$ks] > -1e29
      let x = 1e15*c1k[$ks]
      echo RESULT pump_c1_fF_$ks $&x
      let x = 1e15*c2k[$ks]
      echo RESULT pump_c2_fF_$ks $&x
      let x = rzk[$ks]
      echo RESULT pump_rz_ohm_$ks $&x
      let x = 1e15*(c1k[$ks] + c2k[$ks])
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
  * each node's filter, its least and greatest over the nodes; R against the model's line, the node furthest from it
  * (signed); Icp x R node by node, UP and DN, least and greatest
  if vecmin(rzk) > -1e29
    let x = 1e15*vecmin(c1k)
    echo RESULT pump_c1_min_fF $&x
    let x = 1e15*vecmax(c1k)
    echo RESULT pump_c1_max_fF $&x
    let x = 1e15*vecmin(c2k)
    echo RESULT pump_c2_min_fF $&x
    let x = 1e15*vecmax(c2k)
    echo RESULT pump_c2_max_fF $&x
    let x = vecmin(rzk)
    echo RESULT pump_rz_min_ohm $&x
    let x = vecmax(rzk)
    echo RESULT pump_rz_max_ohm $&x
    let x = vecmax(fres)
    echo RESULT pump_fit_res_pct $&x
    let rmean = mean(rzk)
    echo RESULT pump_r_ohm $&rmean
    echo RESULT pump_r_line_ohm $&rline
    let xrk = 100*(rzk - rline)/rline
    let xr = xrk[0]
    let i = 1
    while i < n
      set is = "$&i"
      if abs(xrk[$is]) > abs(xr)
        let xr = xrk[$is]
      end
      let i = i + 1
    end
    echo RESULT pump_x_r_pct $&xr
    let iru = 1e-6*iu7*rzk
    let ird = 1e-6*id7*rzk
    let irlo = vecmin(iru)
    let irhi = vecmax(iru)
    if vecmin(ird) < irlo
      let irlo = vecmin(ird)
    end
    if vecmax(ird) > irhi
      let irhi = vecmax(ird)
    end
    echo RESULT pump_icp_r_min_V $&irlo
    echo RESULT pump_icp_r_max_V $&irhi
  else
    echo FAILED pump_c1_*, pump_c2_*, pump_rz_*, pump_r_ohm, pump_x_r_pct, pump_icp_r_*: a node's filter was not measured: no figure over the nodes is written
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
* the transient's currents at code 1, and taken to code 7 by the trim sweep's ratio
if trwin > 0
  let x = 1e6*trwin
  echo RESULT pump_tr_window_us $&x
  echo RESULT pump_tr_ratio_up $&rtu
  echo RESULT pump_tr_ratio_dn $&rtd
end
let k = 0
while k < n
  set ks = "$&k"
  if (tr1u[$ks] > -1e29) & (tr1d[$ks] > -1e29)
    let x = tr1u[$ks]
    echo RESULT pump_tr1_iup_uA_$ks $&x
    let x = tr1d[$ks]
    echo RESULT pump_tr1_idn_uA_$ks $&x
    let x = tr1u[$ks]/rku[$ks]
    echo RESULT pump_tr_iup_uA_$ks $&x
    let x = tr1d[$ks]/rkd[$ks]
    echo RESULT pump_tr_idn_uA_$ks $&x
  end
  let k = k + 1
end
* the pulse pairs at node m: the free node's, then the held node's
if qokf = 1
  echo RESULT pump_qpair_fC $&qpair
  echo RESULT pump_qpair_level_V $&qlev
  echo RESULT pump_qpair_vpulse_V $&qvp
  echo RESULT pump_qpair_iup_uA $&qiu
  echo RESULT pump_qpair_idn_uA $&qid
  echo RESULT pump_qpair_spe_pct $&qspe
  echo RESULT pump_qup_w4_fC $&qup4
  echo RESULT pump_qdn_w4_fC $&qdn4
  echo RESULT pump_qup_extra_fC $&qupx
  echo RESULT pump_qdn_extra_fC $&qdnx
end
if qokh = 1
  echo RESULT pump_qup_held_fC $&qheld
end
if okleak = 1
  echo RESULT pump_leak_nA $&lmaxh
  echo RESULT pump_leak_icp_uA $&ihm
  echo RESULT pump_leak_pct $&lp
end
.endc
.end
