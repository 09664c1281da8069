* vco_code: the ring VCO's frequency against its thermometer code, band trim, local Kv of each node, power, duty,
* supply sensitivity and start-up (bench/vco_code/README.md). Run by bench/run_bench.sh: setup.spice holds the only
* .lib line, .temp, run_vdd, run_form (short | long), the DUT netlist and its harness (ccpc writes
* <build>/vco_n<N>.harness.spice: .csparam vco_n and vco_bits, the instance XV, the node sources VC<k>, the band
* sources VB<i>, the start-up kick). Limits are counts: a transient's length is a fixed number of cycles of the
* frequency expected there (a floor of 20 MHz before anything is known), tran max step 50 ps.
.include setup.spice
* KLU, ngspice's other direct sparse solver, for time: a third less on an extracted view; its keys against the
* default solver's are in README's CI's time section (a direct solver either way: no accuracy is traded)
.option klu
VDD VDD 0 1.2
* A measurement that fails writes no figure, and nothing is derived from it (issue 13): a job whose output does not
* give the crossings it counts leaves its frequency at -1 (never a frequency), and every figure that reads a -1, or
* a job that did not run, is left out; the rows of a key left out fail (not measured). A `meas` that fails leaves
* its vector as it was (ngspice 45 writes nothing), so each is set to a value it cannot take just before.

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
if $?run_form
else
  set run_form = "short"
end

setplot new
set scratch = $curplot
let nn = vco_n
let nbits = vco_bits
let nb = 2^nbits
let ncode = nn + 1
let vsup = run_vdd
let vh = 0.5*vsup
let nset = 4
let nmeas = 8
let ncnt = 24
let ffloor = 20e6
let tmx = 50e-12
* a ramp: 4 cycles from logical 0 to 0.35, nkv cycles on to 0.65, 4 cycles to 1, then nhold cycles held
let nkv = 8
* the hold after the ramp: the bias chain settles in about 10 cycles, and the ramp's end level is read after it
let nhold = 32
let lwin0 = 0.35
let lwin1 = 0.65
set lw0_s = "0.35"
set lw1_s = "0.65"
let nstart = 10
let fpow = 100e6
* the range row's ends (spec/spec.toml, vco.range; crates/spec/tests/conditions.rs holds them to it)
let flo_spec = 57.6e6
let fhi_spec = 140.8e6
set vh_s = "$&vh"
set tmx_s = "$&tmx"
let vst = 0.9*vsup
set vst_s = "$&vst"
echo RESULT models $bench_models
echo RESULT temp_C $temp
echo RESULT vdd_V $&vsup
alter vdd dc = $&vsup

* results table, index b*ncode+c: period-based and counted frequency, Hz (-1 = not run or failed)
strcmp form_cmp $run_form "long"
let islong = $form_cmp = 0
let fper = vector(nb*ncode)*0 - 1
let fcnt = vector(nb*ncode)*0 - 1
* job table. type 0 static point, 1 slow ramp of node jk (Kv), 2 power point, 3 VDD+50 mV, 4 VDD-50 mV
let njmax = nb*ncode + 4*nn + 16
let jb = vector(njmax)*0
let jc = vector(njmax)*0
let jk = vector(njmax)*0 - 1
let jl0 = vector(njmax)*0
let jl1 = vector(njmax)*0
let jt = vector(njmax)*0
let nj = 0
let b = 0
while b < nb
  let c = 0
  while c < ncode
    if (islong = 1) | (c = 0)
      let jb[nj] = b
      let jc[nj] = c
      * the short form scans the bands with quick jobs (a mean period only); the chosen band runs again in full
      if islong = 0
        let jt[nj] = 6
      end
      let nj = nj + 1
    end
    let c = c + 1
  end
  let b = b + 1
end

let bsel = -1
let kpow = 0
let lpow = 0.5
let fp_res = vector(3)*0 - 1
let pw_res = -1
let duty_res = -1
let start_res = -1
* (-1e30: not measured)
let kvloc = vector(nn)*0 - 1e30
let kvint = vector(nn)*0 - 1e30
let kvslo = vector(nn)*0
let kvshi = vector(nn)*0
* the held levels either side of mid-rail the local gain is read between (logical)
let lkv0 = 0.4
let lkv1 = 0.6
let phase = 0
* a band chosen (both its ends measured), the power point set from measured codes
let bfound = 0
let powok = 0
* retries of a stalled transient (count-limited) and the shift of its breakpoints
let nretry = 0
let jit = 0
* tells bench/run_bench.sh that this deck checks every transient's end and runs a stalled one again
echo CHECKS STALLS
let ji = 0
while ji < nj
  * ---------------- one job: sources, transient, crossing times ----------------
  let b = jb[ji]
  let c = jc[ji]
  let ty = jt[ji]
  let ka = jk[ji]
  let la0 = jl0[ji]
  let la1 = jl1[ji]
  let vj = vsup
  if ty = 3
    let vj = vsup + 0.05
  end
  if ty = 4
    let vj = vsup - 0.05
  end
  alter vdd dc = $&vj
  * band b's bits, BAND0 the least significant
  let i = 0
  while i < nbits
    set is = "$&i"
    let bvi = vj*(floor(b/2^i) - 2*floor(b/2^(i + 1)))
    alter vb{$is} dc = $&bvi
    let i = i + 1
  end
  * expected frequency: the highest measured lower code of this band, else the floor
  let fg = ffloor
  let cq = 0
  while cq < c
    let ix = b*ncode + cq
    if fper[ix] > fg
      let fg = fper[ix]
    end
    let cq = cq + 1
  end
  * bands rise with b: the band below's code 0 is a floor for this one's; code N is at least 2.5 x code 0
  if (c = 0) & (b > 0)
    if fper[(b - 1)*ncode] > fg
      let fg = fper[(b - 1)*ncode]
    end
  end
  if (c = nn) & (fper[b*ncode] > 0)
    let fg = 2.5*fper[b*ncode]
  end
  if (ty >= 2) & (ty <= 4)
    let fg = 0.8*fpow
  end
  if (ty = 5) & (fper[b*ncode + c] > 0)
    let fg = fper[b*ncode + c]
  end
  let ta = 1
  let t1 = 2
  let t2 = 3
  let tb = 4
  let te = 5
  let tstop = (nset + ncnt)/fg
  let tw0 = nset/fg
  if ty = 1
    let fs0 = fper[b*ncode + c]
    let fs1 = fper[b*ncode + c + 1]
    if fs0 < ffloor
      let fs0 = ffloor
    end
    if fs1 < fs0
      let fs1 = fs0
    end
    let fsm = 0.5*(fs0 + fs1)
    * the last breakpoint past the stop; a PWL corner that falls a hair off one of the solver's own time points can
    * stall it ("timestep too small"): the job is then run again with its corners moved by a few ps (below)
    let sh = 1.37e-12*jit
    let ta = (nset + 2)/fs0 + sh
    let t1 = ta + 4/fs0 + 0.71*sh
    let t2 = t1 + nkv/fsm + 0.53*sh
    let tb = t2 + 4/fs1 + 0.29*sh
    let tstop = tb + nhold/fs1
    let te = tstop + 1e-9
    let tw0 = tstop
  end
  if (ty >= 2) & (ty <= 4)
    let tstop = (nstart + nset + ncnt)/fg
    let tw0 = (nstart + 2)/fg
  end
  if (ty = 5) | (ty = 6)
    * a held level of the active node, or a band scan's point: its mean period only
    let tstop = (nset + nmeas + 2)/fg
    let tw0 = tstop
  end
  * node drives: code c, node ka (if any) at logical level la0 ramping to la1 between ta and tb, through the
  * window levels lwin0 and lwin1 at t1 and t2 (a static job holds one level throughout)
  let k = 0
  while k < nn
    set ks = "$&k"
    let s = 1 - 2*(k - 2*floor(k/2))
    if k < c
      let l0 = 1
    else
      let l0 = 0
    end
    let l1 = l0
    let lm0 = l0
    let lm1 = l0
    if k = ka
      let l0 = la0
      let l1 = la1
      let lm0 = la0
      let lm1 = la1
      if ty = 1
        let lm0 = lwin0
        let lm1 = lwin1
      end
    end
    let v0 = vj*((1 - s)/2 + s*l0)
    let v1 = vj*((1 - s)/2 + s*l1)
    let vm0 = vj*((1 - s)/2 + s*lm0)
    let vm1 = vj*((1 - s)/2 + s*lm1)
    if (k = ka) & (ty >= 3) & (ty <= 4)
      * the analog node keeps its absolute level when the supply moves; rail nodes follow the rail
      let v0 = vsup*((1 - s)/2 + s*l0)
      let v1 = v0
      let vm0 = v0
      let vm1 = v0
    end
    alter @vc{$ks}[pwl] = [ 0 $&v0 $&ta $&v0 $&t1 $&vm0 $&t2 $&vm1 $&tb $&v1 $&te $&v1 ]
    let k = k + 1
  end
  set tstop_s = "$&tstop"
  set tw0_s = "$&tw0"
  set ty_s = "$&ty"
  set ta_s = "$&ta"
  set tr1_s = "$&t1"
  set tr2_s = "$&t2"
  set tb_s = "$&tb"
  set la0_s = "$&la0"
  set la1_s = "$&la1"
  set fg_s = "$&fg"
  set nset_s = "$&nset"
  set nmeas_s = "$&nmeas"
  set nstart_s = "$&nstart"
  set vsup_s = "$&vsup"
  if ty = 2
    save out vdd#branch
  else
    save out
  end
  tran $tmx_s $tstop_s 0 $tmx_s
  set tp = $curplot
  strcmp plotcmp $tp $scratch
  if $plotcmp = 0
    * the transient did not run: an empty plot keeps the bookkeeping below uniform
    setplot new
    set tp = $curplot
    let out = vector(2)*0
  end
  * all rising crossings of VDD/2 at OUT, in order
  let tcx = vector(600)*0
  let nc = 0
  let go = 1
  while go > 0
    let nn1 = nc + 1
    set nn_s = "$&nn1"
    let tcr = -1
    meas tran tcr when v(out)=$vh_s rise=$nn_s
    if tcr > 0
      let tcx[nc] = tcr
      let nc = nc + 1
    else
      let go = 0
    end
    if nc >= 599
      let go = 0
    end
  end
  let fpm = -1
  if nc > $nset_s + $nmeas_s
    let i1 = $nset_s - 1
    let i2 = i1 + $nmeas_s
    let fpm = $nmeas_s/(tcx[i2] - tcx[i1])
    let t1v = tcx[i1]
    set t1_s = "$&t1v"
    let t2v = tcx[i2]
    set t2_s = "$&t2v"
  end
  * cycles counted in the fixed window [tw0, tstop]
  let ncw = 0
  let i = 0
  while i < nc
    if tcx[i] >= $tw0_s
      let ncw = ncw + 1
    end
    let i = i + 1
  end
  let fcw = ncw/($tstop_s - $tw0_s + 1e-30)
  if $ty_s = 2
    * power over the measured cycles, duty at OUT, full-swing cycles in the first nstart periods
    let pwm = -1
    let dtm = -1
    if fpm > 0
      meas tran iavg avg vdd#branch from=$t1_s to=$t2_s
      let pwm = -1e6*iavg*$vsup_s
      let hi = v(out) gt $vh_s
      meas tran dty avg hi from=$t1_s to=$t2_s
      let dtm = 100*dty
    end
    let tsw = $nstart_s/$fg_s
    set tsw_s = "$&tsw"
    let nfs = 0
    let go = 1
    while go > 0
      let nn1 = nfs + 1
      set nn_s = "$&nn1"
      let tcr = -1
      meas tran tcr when v(out)=$vst_s rise=$nn_s
      if (tcr > 0) & (tcr <= $tsw_s)
        let nfs = nfs + 1
      else
        let go = 0
      end
      if nfs >= 599
        let go = 0
      end
    end
  end
  if $ty_s = 1
    * instantaneous frequency of every period against the node's logical level (linear ramp, known times)
    let np = nc - 1
    let fi = vector(np)*0
    let li = vector(np)*0
    let ti = vector(np)*0
    let i = 0
    while i < np
      let tm = 0.5*(tcx[i] + tcx[i + 1])
      let fi[i] = 1/(tcx[i + 1] - tcx[i])
      let ti[i] = tm
      * the level the node had at the period's middle, along the three segments of the ramp
      let lv = $la0_s
      if tm > $ta_s
        let lv = $la0_s + (tm - $ta_s)/($tr1_s - $ta_s)*($lw0_s - $la0_s)
      end
      if tm > $tr1_s
        let lv = $lw0_s + (tm - $tr1_s)/($tr2_s - $tr1_s)*($lw1_s - $lw0_s)
      end
      if tm > $tr2_s
        let lv = $lw1_s + (tm - $tr2_s)/($tb_s - $tr2_s)*($la1_s - $lw1_s)
      end
      if tm > $tb_s
        let lv = $la1_s
      end
      let li[i] = lv
      let i = i + 1
    end
    * local Kv: least-squares slope of f against the logical voltage within +-0.125 VDD of mid-rail
    let xv = li*$vsup_s
    let w = abs(li - 0.5) le 0.125
    let wn = mean(w)*length(w) + 1e-12
    let xm = mean(w*xv)*length(w)/wn
    let ym = mean(w*fi)*length(w)/wn
    let sxy = mean(w*(xv - xm)*(fi - ym))
    let sxx = mean(w*(xv - xm)*(xv - xm))
    * (printed only; a window with no period in it writes none)
    let kvl = -1e30
    if sxx > 0
      let kvl = 1e-6*sxy/sxx
    end
    * integrated: last full period before the ramp minus last full period of the end hold
    let fa = -1
    let fz = -1
    let i = 0
    while i < np
      if tcx[i + 1] <= $ta_s
        let fa = fi[i]
      end
      let fz = fi[i]
      let i = i + 1
    end
    let kvi = -1e30
    if (fa > 0) & (fz > 0)
      let kvi = 1e-6*(fz - fa)
    end
  end
  * where the transient ends (one that stalled, "timestep too small", ends short of its stop) and where the output's
  * crossings end
  let tend = time[length(time) - 1]
  let tlx = 0
  let fx = 0
  if nc > 2
    let tlx = tcx[nc - 1]
    let fx = 1/(tcx[nc - 1] - tcx[nc - 2])
  end
  setplot $scratch
  let tej = 0
  let tlj = 0
  let fxj = 0
  let tej = {$tp}.tend
  let tlj = {$tp}.tlx
  let fxj = {$tp}.fx
  let shrt = tej lt (tstop*(1 - 1e-6))
  let dead = 1
  if fxj > 0
    let dead = tlj lt (tstop - 3/fxj)
  end
  * a transient that stopped short and took the crossings with it runs again (one that stalls near its end with
  * its crossings taken measures as it is); an output that stops switching in a transient that ran to its end
  * measured nothing, and another run would not change that
  let stalled = dead & shrt
  if (stalled = 1) & (nretry < 3)
    * run it again with its breakpoints moved a few ps (count-limited)
    echo RETRY job $&ji stalled at $&tlj of $&tstop s: run again with its breakpoints moved
    destroy $tp
    let nretry = nretry + 1
    let jit = jit + 1
  else
  if (nretry > 0) & (stalled = 0)
    echo RETRY ok job $&ji
  end
  if stalled = 1
    echo STALL job $&ji stopped short of its end three times
  end
  let nretry = 0
  * the job's figures, each -1 (failed) unless its vector is there and the job ran to its end with its output
  * switching throughout
  let fpj = -1
  let fcj = -1
  let fpj = {$tp}.fpm
  let fcj = {$tp}.fcw
  if (dead = 1) | (fpj <= 0)
    echo FAILED job $&ji type $&ty band $&b code $&c: its output stopped switching before the transient ended
    let fpj = -1
    let fcj = -1
  end
  if ty = 0
    let fper[b*ncode + c] = fpj
    let fcnt[b*ncode + c] = fcj
  end
  if ty = 6
    let fper[b*ncode + c] = fpj
  end
  if ty = 1
    let kvl = -1e30
    let kvi = -1e30
    if fpj > 0
      let kvl = {$tp}.kvl
      let kvi = {$tp}.kvi
    end
    let kvloc[ka] = kvl
    let kvint[ka] = kvi
  end
  if ty = 5
    if la0 < 0.5
      let kvslo[ka] = fpj
    else
      let kvshi[ka] = fpj
    end
  end
  if ty = 2
    let fp_res[0] = fpj
    let pw_res = -1
    let duty_res = -1
    let start_res = -1
    if fpj > 0
      let pw_res = {$tp}.pwm
      let duty_res = {$tp}.dtm
      let start_res = {$tp}.nfs
    end
  end
  if ty = 3
    let fp_res[1] = fpj
  end
  if ty = 4
    let fp_res[2] = fpj
  end
  echo JOB $&ji type $&ty band $&b code $&c f $&fpj fcnt $&fcj
  destroy $tp
  let ji = ji + 1
  end

  * ---------------- phase changes: band choice, staircase, Kv ramps, power point ----------------
  if (ji = nj) & (phase = 0)
    * short form: code N only where it can matter, in every band whose code 0 reaches below the range's low end
    * (none reaching: the slowest band)
    if islong = 0
      let nadd = 0
      let bi = 0
      while bi < nb
        let f0q = fper[bi*ncode]
        if (f0q > 0) & (f0q <= flo_spec)
          let jb[nj] = bi
          let jc[nj] = nn
          let jt[nj] = 6
          let nj = nj + 1
          let nadd = nadd + 1
        end
        let bi = bi + 1
      end
      if nadd = 0
        let jb[nj] = 0
        let jc[nj] = nn
        let jt[nj] = 6
        let nj = nj + 1
      end
    end
    let phase = 5
  end
  if (ji = nj) & (phase = 5)
    * the slowest band that covers the range: the least gain a node and the least power (the range holds 10 %
    * at each end already); none covering: the best-centred one (log margins), which fails the range row.
    * Slowest by the code-0 frequency measured, not by the band's number (tests/deck_worst.sh runs both orders)
    let best = -1e9
    let bcov = -1
    let fcov = 0
    let bq = 0
    while bq < nb
      let f0q = fper[bq*ncode]
      let f8q = fper[bq*ncode + nn]
      if (f0q > 0) & (f8q > 0)
        let sc = ln(flo_spec/f0q)
        if ln(f8q/fhi_spec) < sc
          let sc = ln(f8q/fhi_spec)
        end
        if sc > best
          let best = sc
          let bsel = bq
        end
        if (sc >= 0) & ((bcov < 0) | (f0q < fcov))
          let bcov = bq
          let fcov = f0q
        end
      end
      let bq = bq + 1
    end
    let bandok = best ge 0
    if bcov >= 0
      let bsel = bcov
    end
    * no band measured at both ends: no band is chosen, and nothing of one is measured or written
    let bfound = bsel ge 0
    if bsel < 0
      echo FAILED band choice: no band setting gave both code 0 and code N
      let bsel = 1
    end
    * short form: the chosen band's staircase in full, codes 0 to N-1 (code N's mean period is enough)
    let c = 0
    while (c < nn) & (bfound = 1)
      if fcnt[bsel*ncode + c] < 0
        let jb[nj] = bsel
        let jc[nj] = c
        let jt[nj] = 0
        let nj = nj + 1
      end
      let c = c + 1
    end
    let phase = 1
  end
  if (ji = nj) & (phase = 1)
    * one slow ramp per node: node k from logical 0 to 1, the others at code k
    let k = 0
    while (k < nn) & (bfound = 1)
      let jb[nj] = bsel
      let jc[nj] = k
      let jk[nj] = k
      let jl0[nj] = 0
      let jl1[nj] = 1
      let jt[nj] = 1
      let nj = nj + 1
      * and the node held just below and just above mid-rail: the local gain the loop sees, which moves a node
      * over microseconds (a ramp of tens of cycles runs faster than the bias chain settles and reads its lag)
      let lq = lkv0
      while lq < 0.7
        let jb[nj] = bsel
        let jc[nj] = k
        let jk[nj] = k
        let jl0[nj] = lq
        let jl1[nj] = lq
        let jt[nj] = 5
        let nj = nj + 1
        let lq = lq + (lkv1 - lkv0)
      end
      let k = k + 1
    end
    let phase = 2
  end
  if (ji = nj) & (phase = 2)
    * analog level of the active node for about fpow, interpolated on the staircase
    * (only between two measured codes; the nearest end only when every code is measured)
    let kpow = -1
    let nmiss = 0
    let k = 0
    while k < nn
      let fa = fper[bsel*ncode + k]
      let fz = fper[bsel*ncode + k + 1]
      if (kpow < 0) & (fa > 0) & (fa <= fpow) & (fz > fpow)
        let kpow = k
        let lpow = (fpow - fa)/(fz - fa)
      end
      if (fa <= 0) | (fz <= 0)
        let nmiss = nmiss + 1
      end
      let k = k + 1
    end
    let powok = bfound
    if kpow < 0
      * 100 MHz outside the band's span: nearest end
      let kpow = 0
      let lpow = 0
      if fper[bsel*ncode + nn] < fpow
        let kpow = nn - 1
        let lpow = 1
      end
      if nmiss > 0
        echo FAILED power point: a code of the staircase was not measured, so the level for 100 MHz is not known
        let powok = 0
      end
    end
    let t = 2
    while (t < 5) & (powok = 1)
      let jb[nj] = bsel
      let jc[nj] = kpow
      let jk[nj] = kpow
      let jl0[nj] = lpow
      let jl1[nj] = lpow
      let jt[nj] = t
      let nj = nj + 1
      let t = t + 1
    end
    let phase = 3
  end
end
alter vdd dc = $&vsup

* ---------------- results ----------------
* each figure only from measured values: a frequency is positive, -1 a failed or missing one
let b = 0
while b < nb
  let c = 0
  while c < ncode
    let ix = b*ncode + c
    if fper[ix] > 0
      set bs = "$&b"
      set cs = "$&c"
      let fm = 1e-6*fper[ix]
      let fc = 1e-6*fcnt[ix]
      echo RESULT vco_f_b{$bs}_c{$cs}_MHz $&fm
      if fcnt[ix] > 0
        echo RESULT vco_fcnt_b{$bs}_c{$cs}_MHz $&fc
      end
    end
    let c = c + 1
  end
  let b = b + 1
end
if bfound
  let f0q = fper[bsel*ncode]
  let f8q = fper[bsel*ncode + nn]
  let f0s = 1e-6*f0q
  let f8s = 1e-6*f8q
  echo RESULT vco_band $&bsel
  echo RESULT vco_band_ok $&bandok
  if f0q > 0
    echo RESULT vco_f_code0_MHz $&f0s
  end
  if f8q > 0
    echo RESULT vco_f_codeN_MHz $&f8s
  end
  if f0q > 0
    let mlo = 100*(1e-6*flo_spec/f0s - 1)
    echo RESULT vco_margin_code0_pct $&mlo
  end
  if f8q > 0
    let mhi = 100*(f8s/(1e-6*fhi_spec) - 1)
    echo RESULT vco_margin_codeN_pct $&mhi
  end
end
* the chosen band: code k by period and by count, node k's step, local gain at mid-rail and its ramp
let k = 0
while (k < nn) & (bfound = 1)
  let fa = fper[bsel*ncode + k]
  let fz = fper[bsel*ncode + k + 1]
  let ca = fcnt[bsel*ncode + k]
  let fk = 1e-6*fa
  let ck = 1e-6*ca
  let st = 1e-6*(fz - fa)
  let kl = kvloc[k]
  let ki = kvint[k]
  let ks = 1e-6*(kvshi[k] - kvslo[k])/((lkv1 - lkv0)*vsup)
  if fa > 0
    echo RESULT vco_f_MHz_$&k $&fk
  end
  if ca > 0
    echo RESULT vco_fcnt_MHz_$&k $&ck
  end
  if (fa > 0) & (fz > 0)
    echo RESULT vco_df_MHz_$&k $&st
  end
  if (kvslo[k] > 0) & (kvshi[k] > 0)
    echo RESULT vco_kv_MHz_per_V_$&k $&ks
  end
  if kl > -1e29
    echo RESULT vco_kvramp_MHz_per_V_$&k $&kl
  end
  if ki > -1e29
    echo RESULT vco_kvint_MHz_$&k $&ki
  end
  let k = k + 1
end
if powok
  let fpw = 1e-6*fp_res[0]
  if fp_res[0] > 0
    echo RESULT vco_power_uW $&pw_res
    echo RESULT vco_power_f_MHz $&fpw
    echo RESULT vco_power_node $&kpow
    echo RESULT vco_power_level $&lpow
    echo RESULT vco_duty_pct $&duty_res
  end
  if (fp_res[0] > 0) & (fp_res[1] > 0) & (fp_res[2] > 0)
    let dfdv = 1e-6*(fp_res[1] - fp_res[2])/0.1
    echo RESULT vco_dfdvdd_MHz_per_V $&dfdv
  end
  if fp_res[0] > 0
    echo RESULT vco_start_cycles $&start_res
  end
end
.endc
.end
