* pfd_div: the PLL's digital block (pfd_div8: PFD, divide-by-8 and pump drivers of sky130_fd_sc_hd cells) at
* transistor level, with the real CCP array on its outputs (bench/pfd_div/README.md). Run by bench/run_bench.sh:
* setup.spice holds the only .lib line, the kit's sc_hd SPICE, .temp, run_vdd, run_form, the DUT netlist and its
* harness (ccpc writes <build>/pfd_div8.harness.spice: the block XP on VDDP; the array XA on its four outputs with
* every node held by VA<k> but node pfd_node, which a switch holds on VHK until SEN falls; the DC instance XD with
* every node held by VD<k>). One ngspice process a PVT point; every limit is a count (bisection steps, clock
* cycles, comparisons, retries); tran max step 50 ps, less at the divider's fastest clocks.
.include setup.spice
* KLU, ngspice's other direct sparse solver, for time: a third less on an extracted view; its keys against the
* default solver's are in README's CI's time section (a direct solver either way: no accuracy is traded)
.option klu
* 1 Tohm from every node to ground: node K, once its hold opens, is held by nothing but its pumps
.option rshunt=1e12
* A measurement that fails writes no figure, and nothing is derived from it (issue 13). A `meas` that fails leaves
* its vector as it was (ngspice 45 writes nothing), and one over a window past a transient's end reads 0 without a
* word: every one is set to a value it cannot take just before (-1 for a time, -1e30 else), every window is held
* inside the transient, and a comparison, job or bisection that measured nothing writes none of the figures drawn
* from it. The rows of a key left out fail (not measured).

* Supplies and drives; the control script sets every value from run_vdd before the first analysis.
* VDDP feeds the block alone (its current is the block's power), VDDA the arrays.
VDDP VDDP 0 1.2
VDDA VDDA 0 1.2
VCKV CKV 0 pulse(0 1.2 1n 50p 50p 4.95n 10n)
VREF REF 0 pwl(0 0 1 0)
* XD's pump drives (idle until the DC bench)
VUPD  UPD  0 0
VUPBD UPBD 0 1.2
VDND  DND  0 0
VDNBD DNBD 0 1.2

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
let vsup = run_vdd
let vh = 0.5*vsup
let nn = pfd_ccp_n
let kn = pfd_node
* node K's sign: +1 even (logical level = voltage), -1 odd (logical level = VDD - voltage)
let sk = 1 - 2*(kn - 2*floor(kn/2))
* the time step: under 20 ps for the comparisons (their sub-ns pulses and the ps they are compared to: 50 ps moves
* the transfer curve's points by +-3 ps), 50 ps elsewhere (KIT-NOTES), per/25 at the divider's fastest clocks; a
* step that divides the clock's edges evenly can stall the solver on them, hence 19.4 ps; the source edges
let tmx = 50e-12
let tmxp = 19.4e-12
let tedge = 50e-12
* ---- the divider: the brief's top output frequency, the search's bracket (x16 above it) and its steps ----
let fspec = 128e6
let nbis = 6
* a divider point: 8 clocks to settle, then 3 FB periods (24 clocks) counted
let nset = 8
let nwin = 24
* ---- the PFD: its clock for the comparisons (FB = CKV/8; the fastest of these the divider runs at with a quarter
* of its measured clock to spare: a short reference period is a short transient), and for the power point ----
let fpfds = vector(4)*0
let fpfds[0] = 400e6
let fpfds[1] = 300e6
let fpfds[2] = 200e6
let fpfds[3] = 100e6
let fpow = 100e6
* the points the PFD's rows name (spec/spec.toml: every pfd row but the divider's, pfd.div_margin and pfd.div_ratio,
* which hold ss -40 C too): "<model set>:<process> <temp> <vdd>" as setup.spice gives them. Elsewhere the divider
* alone runs; a point a PFD row gains and this list lacks is not measured there, and the row fails (not measured)
set pfd_points = ( "combined/sky130.lib.spice:tt 27 1.2" "combined/sky130.lib.spice:ss 85 1.2" "combined/sky130.lib.spice:ff -40 1.2" )
* comparisons in phase before anything is measured (the flip-flops' state at the operating point is arbitrary: a
* PFD left in its DN state needs two to settle), node K held meanwhile
let nsettle = 2
* the cross-check: ncx comparisons with REF leading by dtx, then ncx with FB leading by dtx (long pulses, so what
* each edge adds or takes is small beside them); node K starts at logical lx0 and stays within about 0.35-0.7 of
* its swing at every corner
let ncx = 1
let dtx = 6e-9
let lx0 = 0.35
* the transfer curve's time differences, REF leading positive: the in-phase point, then each magnitude leading and
* lagging, as few as the rows need (a count: each is a 20 ns comparison at 19.4 ps): fine up to the dead zone's limit
* (5, 10, 20 ps: pfd.deadzone reads the smallest of these from which every larger one follows), and 100 and 500 ps
* for the slope's least-squares line and the sense rows (500 ps, the last pair)
let dmag = vector(6)*0
let dmag[1] = 5e-12
let dmag[2] = 10e-12
let dmag[3] = 20e-12
let dmag[4] = 100e-12
let dmag[5] = 500e-12
let ndt = 2*length(dmag) - 1
let dts = vector(ndt)*0
let i = 1
while i < length(dmag)
  let dts[2*i - 1] = dmag[i]
  let dts[2*i] = -dmag[i]
  let i = i + 1
end
* a transient that stalls ("timestep too small" where a source's corner meets the solver's own time points) runs
* again with every source corner moved by a few ps, at most three times (bench/run_bench.sh reads these lines)
echo CHECKS STALLS
let nretry = 3
set vh_s = "$&vh"
set vsup_s = "$&vsup"
set kn_s = "$&kn"
echo RESULT models $bench_models
echo RESULT temp_C $temp
echo RESULT vdd_V $&vsup
alter vddp dc = $&vsup
alter vdda dc = $&vsup
alter vupbd dc = $&vsup
alter vdnbd dc = $&vsup

* both arrays at code K: nodes below K at logical 1, above K at logical 0; XA's node K held at logical lx0 until the
* cross-check starts, XD's set by the DC bench
let k = 0
while k < nn
  set ks = "$&k"
  let s = 1 - 2*(k - 2*floor(k/2))
  let l = k lt kn
  let v = vsup*((1 - s)/2 + s*l)
  if k ne kn
    alter va{$ks} dc = $&v
  end
  alter vd{$ks} dc = $&v
  let k = k + 1
end
let vhk = vsup*((1 - sk)/2 + sk*lx0)
alter vhk dc = $&vhk
alter @vsen[pwl] = [ 0 $&vsup 1 $&vsup ]

* ================= 1. the divider: does it divide by exactly 8 at f? =================
* 128 MHz first (FB's ratio there is printed), then a bisection in log f over [128 MHz, 16 x 128 MHz] (none when
* it does not divide at 128 MHz); nbis steps leave a bracket of 16^(1/2^nbis), 4.4 % at 6; the top clock written is
* its low end. fbad: the lowest clock that failed (-1: none); divok 0 once a point stalled past its
* retries (nothing of the divider is then written)
let fgood = -1
let fbad = -1
let divok = 1
let ratio128 = -1
let flo = fspec
let fhi = 16*fspec
let ibis = -1
let fcur = fspec
let ntry = 0
while ibis < nbis
  let per = 1/fcur
  let tr = tedge
  if per/10 < tr
    let tr = per/10
  end
  let td = per/2 + 1.37e-12*ntry
  let pw = per/2 - tr
  alter @vckv[pulse] = [ 0 $&vsup $&td $&tr $&tr $&pw $&per ]
  alter @vref[pwl] = [ 0 0 1 0 ]
  let tw0 = td + nset*per
  let tw1 = tw0 + nwin*per
  let tstop = tw1 + per
  let tm = tmx*(1 - 0.03*ntry)
  if per/25 < tm
    let tm = per/25
  end
  set per_s = "$&per"
  set tw0_s = "$&tw0"
  set tw1_s = "$&tw1"
  save fb
  tran $&tm $&tstop 0 $&tm
  set tp = $curplot
  let tlast = time[length(time) - 1]
  * FB's rising crossings in the window (at most 6: three are wanted)
  let cx = vector(6)*0 - 1
  let nc = 0
  let go = 1
  while go > 0
    let r1 = nc + 1
    let tcr = -1
    meas tran tcr when v(fb)=$vh_s rise=$&r1 from=$tw0_s
    if (tcr > 0) & (tcr <= $tw1_s)
      let cx[nc] = tcr
      let nc = nc + 1
    else
      let go = 0
    end
    if nc >= 6
      let go = 0
    end
  end
  let fbhi = -1e30
  let fblo = 1e30
  if tlast >= $tw1_s
    meas tran fbhi max v(fb) from=$tw0_s to=$tw1_s
    meas tran fblo min v(fb) from=$tw0_s to=$tw1_s
  end
  * divides by 8: three FB periods in 24 clocks, each 8 clocks +- half a clock, full swing
  let ok = (nc eq 3) & (fbhi ge 0.9*$vsup_s) & (fblo le 0.1*$vsup_s)
  let i = 1
  while i < nc
    if abs((cx[i] - cx[i - 1])/$per_s - 8) > 0.5
      let ok = 0
    end
    let i = i + 1
  end
  let rt = -1
  if nc >= 3
    let rt = (cx[2] - cx[0])/(2*$per_s)
  end
  setplot $scratch
  let stalled = {$tp}.tlast lt (tstop - 0.5*per)
  let okj = {$tp}.ok
  let ncj = {$tp}.nc
  let rtj = {$tp}.rt
  destroy $tp
  if (stalled = 1) & (ntry < nretry)
    echo RETRY divider at $&fcur Hz stalled: run again with its edges moved
    let ntry = ntry + 1
  else
    if stalled = 1
      echo STALL divider at $&fcur Hz stopped short of its end $&nretry times
      echo FAILED div_fmax_MHz, div_fail_MHz, div_margin_pct: the bisection stalled at $&fcur Hz
      let divok = 0
      let okj = 0
      let rtj = -1
      let ibis = nbis
    end
    let ntry = 0
    echo DIV job $&ibis f $&fcur ok $&okj FB crossings $&ncj ratio $&rtj
    if ibis < 0
      let ratio128 = rtj
    end
    if okj
      if fcur > fgood
        let fgood = fcur
      end
    else
      if (fbad < 0) | (fcur < fbad)
        let fbad = fcur
      end
    end
    if ibis < 0
      if okj = 0
        * no search below 128 MHz: the margin row fails there whatever the figure, and each step down costs
        * twice the transient of the one above (a clock count at a 50 ps step)
        let fhi = fspec
        let ibis = nbis
      end
    else
      if okj
        let flo = fcur
      else
        let fhi = fcur
      end
    end
    let ibis = ibis + 1
    let fcur = sqrt(flo*fhi)
  end
end
* the highest clock that divided (the bracket's low end) and its margin over 128 MHz; none divided: neither is
* written (the bisection ended by its count without a result), nor the failing clock when none failed
let fmax = flo
if (fgood < 0) | (divok = 0)
  let fmax = 0
end
let fmaxm = 1e-6*fmax
let margin = 100*(fmax/fspec - 1)
let fhim = 1e-6*fbad
if fmax > 0
  echo RESULT div_fmax_MHz $&fmaxm
else
  echo FAILED div_fmax_MHz, div_margin_pct: no clock divided by 8
end
if (fbad > 0) & (divok = 1)
  echo RESULT div_fail_MHz $&fhim
end
if fmax > 0
  echo RESULT div_margin_pct $&margin
end
if ratio128 > 0
  echo RESULT div_ratio_128 $&ratio128
else
  echo FAILED div_ratio_128: FB did not rise three times at 128 MHz
end
* the PFD's clock: the fastest of fpfds the divider runs at with a quarter to spare; none: the PFD is not run
let fpfd = -1
let i = length(fpfds) - 1
while i >= 0
  if fpfds[i]*1.25 <= fmax
    let fpfd = fpfds[i]
  end
  let i = i - 1
end

* ================= 2. the PFD, node K and power: CKV at fpfd, then at fpow =================
* only at the points the PFD's rows name (pfd_points); the divider's rows alone hold the others
let pfdpt = 0
foreach pq $pfd_points
  strcmp cmpq "$pq" "$bench_models $temp $vsup_s"
  if $cmpq = 0
    let pfdpt = 1
  end
end
let pfdrun = pfdpt
if pfdpt = 0
  echo PFD not run: $bench_models $temp $vsup_s is not a point the PFD's rows name
end
if (pfdpt = 1) & (fpfd < 0)
  echo FAILED pfd_*: the divider runs at none of the PFD's clocks with a quarter to spare
  let pfdrun = 0
end
if pfdrun = 1
  let fpfdm = 1e-6*fpfd
  echo RESULT pfd_ckv_MHz $&fpfdm
end
* each job: a short calibration transient (REF low) gives FB's first rise from the operating point, tfb; the job's
* transient then puts REF's rising edges dt ahead of FB's edges tfb + (m + 1) Tref (the divider starts from the same
* operating point with the same clock, so its edges fall on the same times)
* the comparisons of job 0: nsettle in phase, ncx with REF leading by dtx, ncx with FB leading, the transfer points
let ncmp = nsettle + 2*ncx + ndt
let dtc = vector(ncmp)*0
let i = 0
while i < ncx
  let dtc[nsettle + i] = dtx
  let dtc[nsettle + ncx + i] = -dtx
  let i = i + 1
end
let i = 0
while i < ndt
  let dtc[nsettle + 2*ncx + i] = dts[i]
  let i = i + 1
end
let nx0 = nsettle
let nx1 = nsettle + ncx
let nx2 = nsettle + 2*ncx
set nx0_s = "$&nx0"
set nx1_s = "$&nx1"
set nx2_s = "$&nx2"
* job 1 (power): two comparisons in phase, the second measured (the first settles the flip-flops; one reference
* period of a steady state is its mean power, and each comparison is 80 ns at 50 ps)
let npw = 2
* what the jobs give, each marked measured or not: a job that ran to its end (jobok), each comparison whose edges
* were found and whose window lies inside the transient (okc0, okc1), every edge of the skew found (skok), node K's
* levels (vst, -1e30 until read), the power (-1e30 until read)
let jobok = vector(2)*0
let okc0 = vector(ncmp)*0
let okc1 = vector(npw)*0
let skok = 0
let dtm = vector(ncmp)*0
let onup = vector(ncmp)*0
let ondn = vector(ncmp)*0
let onupb = vector(ncmp)*0
let ondnb = vector(ncmp)*0
let sku = vector(ncmp)*0
let skd = vector(ncmp)*0
let vst = vector(3)*0 - 1e30
let pwr = -1e30
let dtp = vector(npw)*0
let job = 0
let ntry = 0
let tfb = -1
while (job < 2) & (pfdrun = 1)
  if job = 0
    let fj = fpfd
    let nj = ncmp
    let tmj = tmxp
  else
    let fj = fpow
    let nj = npw
    let tmj = tmx
  end
  let per = 1/fj
  let tref = 8*per
  let tr = tedge
  * a retry moves every edge and shortens the step a little, so the solver's time points fall elsewhere
  let tmj = tmj*(1 - 0.03*ntry)
  let sh = 1.37e-12*ntry
  let td = per/2 + sh
  let pw = per/2 - tr
  alter @vckv[pulse] = [ 0 $&vsup $&td $&tr $&tr $&pw $&per ]
  alter @vref[pwl] = [ 0 0 1 0 ]
  alter @vsen[pwl] = [ 0 $&vsup 1 $&vsup ]
  * calibration: FB's first rise, within 10 clocks, at the job's own step (the divider's delay moves with it)
  let tstop = td + 10*per
  save fb
  tran $&tmj $&tstop 0 $&tmj
  set tp = $curplot
  let tcr = -1
  meas tran tcr when v(fb)=$vh_s rise=1
  setplot $scratch
  let tfb = -1
  let tfb = {$tp}.tcr
  strcmp newp $tp $scratch
  if $newp ne 0
    destroy $tp
  end
  if tfb < 0
    * nothing of this job is measured: its transient is not run
    echo FAILED pfd job $&job: FB does not rise within 10 clocks of $&fj Hz: the divider does not run at this clock
    let ntry = 0
    let job = job + 1
  else
  * REF: rising 50 % crossing at tfb + (m + 1) Tref - dt_m, falling half a period later
  let pref = vector(2 + 8*nj)*0
  let i = 0
  while i < nj
    let dti = 0
    if job = 0
      let dti = dtc[i]
    end
    let tc = tfb + (i + 1)*tref - dti
    let pref[2 + 8*i] = tc - tr/2
    let pref[3 + 8*i] = 0
    let pref[4 + 8*i] = tc + tr/2
    let pref[5 + 8*i] = vsup
    let pref[6 + 8*i] = tc + tref/2 - tr/2
    let pref[7 + 8*i] = vsup
    let pref[8 + 8*i] = tc + tref/2 + tr/2
    let pref[9 + 8*i] = 0
    let i = i + 1
  end
  alter @vref[pwl] = [ $&pref ]
  * node K's hold opens between the last settling comparison and the first of the cross-check (job 0)
  if job = 0
    let tsen = tfb + (nx0 + 0.5)*tref
    let tsen1 = tsen + 0.1e-9
    alter @vsen[pwl] = [ 0 $&vsup $&tsen $&vsup $&tsen1 0 ]
  end
  let tstop = tfb + (nj + 0.5)*tref
  set tstop_s = "$&tstop"
  set per_s = "$&per"
  set tfb_s = "$&tfb"
  set tref_s = "$&tref"
  set nj_s = "$&nj"
  set job_s = "$&job"
  if job = 0
    save ref fb up upb dn dnb a{$kn_s}
  else
    save ref fb vddp#branch
  end
  tran $&tmj $&tstop 0 $&tmj
  set tp = $curplot
  strcmp newp $tp $scratch
  if $newp = 0
    * the transient did not run: an empty plot keeps the script below uniform (it stalls, and writes nothing)
    setplot new
    set tp = $curplot
    let time = vector(2)*0
  end
  let tlast = time[length(time) - 1]
  * per comparison m: the time difference at the pins (FB's rise minus REF's, 50 %), the on-times of UP, DN and of
  * the active-low UPB, DNB (the line's integral over a period about FB's edge, from 0.45 of it before, over VDD);
  * okc: both edges found and the window inside the transient (the last one ends at the stop, 0.05 Tref early:
  * every line is idle there), to the half clock a transient may end short of its stop and still count as run
  let dtm = vector($nj_s)*0
  let okc = vector($nj_s)*0
  let onup = vector($nj_s)*0
  let ondn = vector($nj_s)*0
  let onupb = vector($nj_s)*0
  let ondnb = vector($nj_s)*0
  let sku = vector($nj_s)*0
  let skd = vector($nj_s)*0
  let skok = 1
  let i = 0
  while i < $nj_s
    let w0 = $tfb_s + (i + 1)*$tref_s - 0.45*$tref_s
    let w1 = w0 + $tref_s
    if w1 > $tstop_s
      let w1 = $tstop_s
    end
    let ta = -1
    let tb = -1
    meas tran ta when v(ref)=$vh_s rise=1 from=$&w0
    meas tran tb when v(fb)=$vh_s rise=1 from=$&w0
    let dtm[i] = tb - ta
    let inw = (w1 - tlast) le 0.5*$per_s
    let okc[i] = (ta gt 0) & (tb gt 0) & inw
    if ($job_s = 0) & (inw = 1)
      let iu = -1e30
      let id = -1e30
      let iub = -1e30
      let idb = -1e30
      meas tran iu integ v(up) from=$&w0 to=$&w1
      meas tran id integ v(dn) from=$&w0 to=$&w1
      meas tran iub integ v(upb) from=$&w0 to=$&w1
      meas tran idb integ v(dnb) from=$&w0 to=$&w1
      if (iu < -1e29) | (id < -1e29) | (iub < -1e29) | (idb < -1e29)
        let okc[i] = 0
      end
      let onup[i] = iu/$vsup_s
      let ondn[i] = id/$vsup_s
      let onupb[i] = (w1 - w0) - iub/$vsup_s
      let ondnb[i] = (w1 - w0) - idb/$vsup_s
      * driver skew, both edges, where both pulses are long (the cross-check's comparisons); an edge not found
      * (a line that does not switch) leaves the skew unmeasured, never 0
      if (i >= $nx0_s) & (i < $nx2_s)
        let e1 = -1
        let e2 = -1
        let e3 = -1
        let e4 = -1
        meas tran e1 when v(up)=$vh_s rise=1 from=$&w0
        meas tran e2 when v(upb)=$vh_s fall=1 from=$&w0
        meas tran e3 when v(up)=$vh_s fall=1 from=$&w0
        meas tran e4 when v(upb)=$vh_s rise=1 from=$&w0
        if (e1 > 0) & (e2 > 0) & (e3 > 0) & (e4 > 0)
          let sku[i] = max(abs(e1 - e2), abs(e3 - e4))
        else
          let skok = 0
        end
        echo EDGES comparison $&i UP rise $&e1 UPB fall $&e2 UP fall $&e3 UPB rise $&e4
        let e1 = -1
        let e2 = -1
        let e3 = -1
        let e4 = -1
        meas tran e1 when v(dn)=$vh_s rise=1 from=$&w0
        meas tran e2 when v(dnb)=$vh_s fall=1 from=$&w0
        meas tran e3 when v(dn)=$vh_s fall=1 from=$&w0
        meas tran e4 when v(dnb)=$vh_s rise=1 from=$&w0
        if (e1 > 0) & (e2 > 0) & (e3 > 0) & (e4 > 0)
          let skd[i] = max(abs(e1 - e2), abs(e3 - e4))
        else
          let skok = 0
        end
        echo EDGES comparison $&i DN rise $&e1 DNB fall $&e2 DN fall $&e3 DNB rise $&e4
      end
    end
    let i = i + 1
  end
  let vk0 = -1e30
  let vk1 = -1e30
  let vk2 = -1e30
  let pwr = -1e30
  if $job_s = 0
    * node K between comparisons (pumps idle): before the REF-leading run, between the runs, after the FB-leading run
    let ta = $tfb_s + ($nx0_s + 0.5)*$tref_s + 1e-9
    let tb = $tfb_s + ($nx1_s + 0.5)*$tref_s
    let tc = $tfb_s + ($nx2_s + 0.5)*$tref_s
    meas tran vk0 find v(a{$kn_s}) at=$&ta
    meas tran vk1 find v(a{$kn_s}) at=$&tb
    meas tran vk2 find v(a{$kn_s}) at=$&tc
  else
    * the block's supply current over the reference periods after the first
    let ta = $tfb_s + 1.5*$tref_s
    let tb = ta + ($nj_s - 1)*$tref_s
    let ivdd = -1e30
    if (tb - tlast) <= 0.5*$per_s
      meas tran ivdd avg vddp#branch from=$&ta to=$&tb
    end
    if ivdd > -1e29
      let pwr = -ivdd*$vsup_s
    end
  end
  setplot $scratch
  let tl = {$tp}.tlast
  let stalled = tl lt (tstop - 0.5*per)
  if (stalled = 1) & (ntry < nretry)
    echo RETRY pfd job $&job stalled at $&tl of $&tstop s: run again with its edges moved
    destroy $tp
    let ntry = ntry + 1
  else
    if stalled = 1
      echo STALL pfd job $&job stopped short of its end $&nretry times
      echo FAILED pfd job $&job: nothing of it is written
    end
    let ntry = 0
    let jobok[job] = 1 - stalled
    if (job = 0) & (stalled = 0)
      let dtm = {$tp}.dtm
      let okc0 = {$tp}.okc
      let onup = {$tp}.onup
      let ondn = {$tp}.ondn
      let onupb = {$tp}.onupb
      let ondnb = {$tp}.ondnb
      let sku = {$tp}.sku
      let skd = {$tp}.skd
      let skok = {$tp}.skok
      let vst[0] = {$tp}.vk0
      let vst[1] = {$tp}.vk1
      let vst[2] = {$tp}.vk2
    end
    if (job = 1) & (stalled = 0)
      let pwr = {$tp}.pwr
      let dtp = {$tp}.dtm
      let okc1 = {$tp}.okc
    end
    destroy $tp
    let job = job + 1
  end
  end
end

* ---- the transfer curve: (UP on-time - DN on-time) per comparison against the time difference ----
* the time difference is REF's rise against FB's as the divider gives it undisturbed (the calibration's, at FB's
* pin): REF's source is exact. The difference read at the pins is printed beside it: after layout FB's pin moves by
* tens of ps with the PFD's own switching (its rails' resistance, its wiring's coupling), which would blur the x axis
* every figure of the curve needs every point of it: job 0 ran to its end and each comparison of the curve measured
let i0 = nsettle + 2*ncx
let trok = jobok[0]
let i = 0
while i < ndt
  if okc0[i0 + i] = 0
    let trok = 0
  end
  let i = i + 1
end
if (pfdrun = 1) & (trok = 0)
  echo FAILED pfd_tr_* slope offset sense deadzone reset width: a comparison of the transfer curve measured nothing
end
if trok = 1
let dd = vector(ndt)*0
let xx = vector(ndt)*0
let pdev = 0
let i = 0
while i < ndt
  let xx[i] = dts[i]
  let dd[i] = onup[i0 + i] - ondn[i0 + i]
  let xps = 1e12*xx[i]
  let pps = 1e12*dtm[i0 + i]
  let dps = 1e12*dd[i]
  if abs(pps - xps) > pdev
    let pdev = abs(pps - xps)
  end
  echo RESULT pfd_tr_dt_ps_$&i $&xps
  echo RESULT pfd_tr_pin_ps_$&i $&pps
  echo RESULT pfd_tr_d_ps_$&i $&dps
  echo TRANSFER set $&xps ps at the pins $&pps ps UP-DN $&dps ps
  let i = i + 1
end
echo RESULT pfd_pin_dev_ps $&pdev
* slope and offset: least squares over every point
let xm = mean(xx)
let ym = mean(dd)
let sxy = mean((xx - xm)*(dd - ym))
let sxx = mean((xx - xm)*(xx - xm))
let slope = sxy/sxx
let offs = 1e12*(ym - slope*xm)
echo RESULT pfd_slope $&slope
echo RESULT pfd_offset_ps $&offs
* sense: REF leading by the largest lead moves the output towards UP from the in-phase point's (positive), FB leading
* by it towards DN (negative); where the in-phase point sits is the offset's
let ilead = ndt - 2
let ilag = ndt - 1
let slead = 1e12*(dd[ilead] - dd[0])
let slag = 1e12*(dd[ilag] - dd[0])
echo RESULT pfd_sense_lead_ps $&slead
echo RESULT pfd_sense_lag_ps $&slag
* dead zone: a point follows when its output, counted from the fitted line's at zero (the offset: the in-phase
* point alone carries the comparisons' few-ps scatter, which read as a 50 ps dead zone after layout), has the sign
* of its time difference and is within half of it; the dead zone is the smallest |dt| from which every larger lead
* and lag follows (the finest tested when all do; twice the largest when the largest does not)
let dz = 2*dmag[length(dmag) - 1]
let m = length(dmag) - 1
let go = 1
while (m > 0) & (go > 0)
  let fm = 1
  let j = 2*m - 1
  while j <= 2*m
    let x = xx[j]
    let y = dd[j] - (ym - slope*xm)
    if (x*y <= 0) | (abs(y - x) > 0.5*abs(x))
      let fm = 0
    end
    let j = j + 1
  end
  if fm
    let dz = dmag[m]
  else
    let go = 0
  end
  let m = m - 1
end
let dzps = 1e12*dz
echo RESULT pfd_deadzone_ps $&dzps
* reset pulse: UP's and DN's on-times in phase, DN's when REF leads by the largest lead, UP's when FB leads by it
let r1 = 1e9*onup[i0]
let r2 = 1e9*ondn[i0]
let r3 = 1e9*ondn[i0 + ilead]
let r4 = 1e9*onup[i0 + ilag]
let rmin = min(min(r1, r2), min(r3, r4))
let rmax = max(max(r1, r2), max(r3, r4))
echo RESULT pfd_reset_min_ns $&rmin
echo RESULT pfd_reset_max_ns $&rmax
echo RESULT pfd_reset_up0_ns $&r1
echo RESULT pfd_reset_dn0_ns $&r2
echo RESULT pfd_reset_dn_ns $&r3
echo RESULT pfd_reset_up_ns $&r4
end
* driver skew at the array's pins: the worst edge of the cross-check's comparisons, every edge of them found
let skewok = jobok[0] & skok
let i = nx0
while i < nx2
  if okc0[i] = 0
    let skewok = 0
  end
  let i = i + 1
end
if skewok = 1
  let su = 1e12*vecmax(sku)
  let sd = 1e12*vecmax(skd)
  echo RESULT pfd_skew_up_ps $&su
  echo RESULT pfd_skew_dn_ps $&sd
else
  if pfdrun = 1
    echo FAILED pfd_skew_up_ps, pfd_skew_dn_ps: an edge of UP, UPB, DN or DNB was not found (EDGES lines: -1)
  end
end
* width distortion: each complement's on-time less its line's, in phase (the P stacks conduct on UPB and DNB, the N
* stacks on UP and DN: a complement pulse wider than its line's moves the lock point by the difference on every
* other node; a delay common to both edges moves nothing)
if trok = 1
  let wu = 1e12*(onupb[i0] - onup[i0])
  let wd = 1e12*(ondnb[i0] - ondn[i0])
  echo RESULT pfd_width_up_ps $&wu
  echo RESULT pfd_width_dn_ps $&wd
end
* power at fpow, REF in phase (near lock): the block alone (VDDP), its drivers charging the array's gates
if (jobok[1] = 1) & (pwr > -1e29)
  let pu = 1e6*pwr
  let ckm = 1e-6*fpow
  echo RESULT pfd_power_uW $&pu
  echo RESULT pfd_power_ckv_MHz $&ckm
  if vecmin(okc1) > 0
    let dtpw = 1e12*vecmax(abs(dtp))
    echo RESULT pfd_power_dt_ps $&dtpw
  end
else
  if pfdrun = 1
    echo FAILED pfd_power_uW: the power job measured nothing
  end
end

* ================= 3. the cross-check: node K's charge against pump current x on-time =================
* it needs job 0's cross-check comparisons and node K's three levels, all measured
let xok = jobok[0]
let i = nx0
while i < nx2
  if okc0[i] = 0
    let xok = 0
  end
  let i = i + 1
end
if vecmin(vst) < -1e29
  let xok = 0
end
if (pfdrun = 1) & (xok = 0)
  echo FAILED pfd_x_*: a cross-check comparison or a level of node K was not measured
end
* the lines that enable node K's pumps: even K, UP pump = P stack (UPB low), DN pump = N stack (DN high); odd K,
* UP pump = N stack (UP high), DN pump = P stack (DNB low)
let tupx = vector(2)*0
let tdnx = vector(2)*0
let i = 0
while i < 2*ncx
  let ph = floor(i/ncx)
  if sk > 0
    let tupx[ph] = tupx[ph] + onupb[nsettle + i]
    let tdnx[ph] = tdnx[ph] + ondn[nsettle + i]
  else
    let tupx[ph] = tupx[ph] + onup[nsettle + i]
    let tdnx[ph] = tdnx[ph] + ondnb[nsettle + i]
  end
  let i = i + 1
end
* XD: node K held at each run's mean level, neighbours at code K: the pumps' DC currents (logical sense, positive
* when a pump drives the node's logical level its own way) and node K's capacitance by an AC probe, pumps idle
save vd{$kn_s}#branch
let ph = 0
while (ph < 2) & (xok = 1)
  let vm = 0.5*(vst[ph] + vst[ph + 1])
  alter vd{$kn_s} dc = $&vm
  alter vupd dc = $&vsup
  alter vupbd dc = 0
  alter vdnd dc = 0
  alter vdnbd dc = $&vsup
  let iup = -1e30
  op
  set opp = $curplot
  setplot $scratch
  let iup = sk*{$opp}.vd{$kn_s}#branch
  strcmp newp $opp $scratch
  if $newp ne 0
    destroy $opp
  end
  alter vupd dc = 0
  alter vupbd dc = $&vsup
  alter vdnd dc = $&vsup
  alter vdnbd dc = 0
  let idn = -1e30
  op
  set opp = $curplot
  setplot $scratch
  let idn = -sk*{$opp}.vd{$kn_s}#branch
  strcmp newp $opp $scratch
  if $newp ne 0
    destroy $opp
  end
  alter vdnd dc = 0
  alter vdnbd dc = $&vsup
  alter @vd{$kn_s}[acmag] = 1
  let cn = -1e30
  ac lin 1 1e6 1e6
  set acp = $curplot
  setplot $scratch
  let cn = -imag({$acp}.vd{$kn_s}#branch)/(2*pi*1e6)
  strcmp newp $acp $scratch
  if $newp ne 0
    destroy $acp
  end
  alter @vd{$kn_s}[acmag] = 0
  if (iup < -1e29) | (idn < -1e29) | (cn < -1e29)
    echo FAILED pfd_x_*: the operating point or the AC probe on XD did not solve
    let xok = 0
  end
  * the charge the node received (its capacitance times its logical change) against pump current x on-time
  let qm = 1e15*cn*sk*(vst[ph + 1] - vst[ph])
  let qe = 1e15*(iup*tupx[ph] - idn*tdnx[ph])
  let iu = 1e6*iup
  let id = 1e6*idn
  let cf = 1e15*cn
  let tu = 1e9*tupx[ph]
  let tn = 1e9*tdnx[ph]
  let va = vst[ph]
  let vb = vst[ph + 1]
  if ph = 0
    set pn = "lead"
  else
    set pn = "lag"
  end
  if xok = 1
    echo RESULT pfd_x_{$pn}_iup_uA $&iu
    echo RESULT pfd_x_{$pn}_idn_uA $&id
    echo RESULT pfd_x_{$pn}_cnode_fF $&cf
    echo RESULT pfd_x_{$pn}_ton_up_ns $&tu
    echo RESULT pfd_x_{$pn}_ton_dn_ns $&tn
    echo RESULT pfd_x_{$pn}_v0_V $&va
    echo RESULT pfd_x_{$pn}_v1_V $&vb
    echo RESULT pfd_x_{$pn}_q_fC $&qm
    echo RESULT pfd_x_{$pn}_qexp_fC $&qe
  end
  let ph = ph + 1
end
if xok = 1
  echo RESULT pfd_x_node $&kn
end
.endc
.end
