* pfd_div: the PLL's digital block (pfd_div8: PFD, divide-by-8 and pump drivers of sky130_fd_sc_hd cells) at
* transistor level, with the real CCP array on its outputs (bench/pfd_div/README.md). Run by bench/run_bench.sh:
* setup.spice holds the only .lib line, the kit's sc_hd SPICE, .temp, run_vdd, run_form, the DUT netlist and its
* harness (ccpc writes <build>/pfd_div8.harness.spice: the block XP on VDDP; the array XA on its four outputs with
* every node held by VA<k> but node pfd_node, which a switch holds on VHK until SEN falls; the DC instance XD with
* every node held by VD<k>). One ngspice process a PVT point; every limit is a count (bisection steps, clock
* cycles, comparisons, retries); tran max step 50 ps, less at the divider's fastest clocks.
.include setup.spice
* 1 Tohm from every node to ground: node K, once its hold opens, is held by nothing but its pumps
.option rshunt=1e12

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
let nbis = 8
* a divider point: 8 clocks to settle, then 3 FB periods (24 clocks) counted
let nset = 8
let nwin = 24
* ---- the PFD: its clock for the comparisons (FB = CKV/8; the fastest of these the divider runs at with a quarter
* of its measured clock to spare: a short reference period is a short transient), and for the power point ----
let fpfds = vector(3)*0
let fpfds[0] = 400e6
let fpfds[1] = 200e6
let fpfds[2] = 100e6
let fpow = 100e6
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
* lagging, fine near zero
let dmag = vector(8)*0
let dmag[1] = 5e-12
let dmag[2] = 10e-12
let dmag[3] = 20e-12
let dmag[4] = 50e-12
let dmag[5] = 100e-12
let dmag[6] = 200e-12
let dmag[7] = 500e-12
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
* 128 MHz first (FB's ratio there is printed), then a bisection in log f over [128 MHz, 16 x 128 MHz] (or below
* 128 MHz when it does not divide there)
let fgood = -1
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
  let fbhi = 0
  let fblo = $vsup_s
  meas tran fbhi max v(fb) from=$tw0_s to=$tw1_s
  meas tran fblo min v(fb) from=$tw0_s to=$tw1_s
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
    end
    if ibis < 0
      if okj = 0
        let flo = fspec/16
        let fhi = fspec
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
* the highest clock that divided (the bracket's low end) and its margin over 128 MHz; none: 0
let fmax = flo
if fgood < 0
  let fmax = 0
end
let fmaxm = 1e-6*fmax
let margin = 100*(fmax/fspec - 1)
let fhim = 1e-6*fhi
echo RESULT div_fmax_MHz $&fmaxm
echo RESULT div_fail_MHz $&fhim
echo RESULT div_margin_pct $&margin
echo RESULT div_ratio_128 $&ratio128
let fpfd = fpfds[2]
let i = 2
while i >= 0
  if fpfds[i]*1.25 <= fmax
    let fpfd = fpfds[i]
  end
  let i = i - 1
end
let fpfdm = 1e-6*fpfd
echo RESULT pfd_ckv_MHz $&fpfdm

* ================= 2. the PFD, node K and power: CKV at fpfd, then at fpow =================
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
* job 1 (power): three comparisons in phase, two measured
let npw = 3
let job = 0
let ntry = 0
let tfb = -1
while job < 2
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
  let tfb = {$tp}.tcr
  destroy $tp
  if tfb < 0
    echo ERROR pfd_div.spice: FB does not rise within 10 clocks of $&fj Hz: the divider does not run at this clock
    let tfb = td + 8*per
  end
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
  let tlast = time[length(time) - 1]
  * per comparison m: the time difference at the pins (FB's rise minus REF's, 50 %), the on-times of UP, DN and of
  * the active-low UPB, DNB (the line's integral over a period about FB's edge, from 0.45 of it before, over VDD)
  let dtm = vector($nj_s)*0
  let onup = vector($nj_s)*0
  let ondn = vector($nj_s)*0
  let onupb = vector($nj_s)*0
  let ondnb = vector($nj_s)*0
  let sku = vector($nj_s)*0
  let skd = vector($nj_s)*0
  let i = 0
  while i < $nj_s
    let w0 = $tfb_s + (i + 1)*$tref_s - 0.45*$tref_s
    let w1 = w0 + $tref_s
    let ta = -1
    let tb = -1
    meas tran ta when v(ref)=$vh_s rise=1 from=$&w0
    meas tran tb when v(fb)=$vh_s rise=1 from=$&w0
    let dtm[i] = tb - ta
    if $job_s = 0
      meas tran iu integ v(up) from=$&w0 to=$&w1
      meas tran id integ v(dn) from=$&w0 to=$&w1
      meas tran iub integ v(upb) from=$&w0 to=$&w1
      meas tran idb integ v(dnb) from=$&w0 to=$&w1
      let onup[i] = iu/$vsup_s
      let ondn[i] = id/$vsup_s
      let onupb[i] = (w1 - w0) - iub/$vsup_s
      let ondnb[i] = (w1 - w0) - idb/$vsup_s
      * driver skew, both edges, where both pulses are long (the cross-check's comparisons)
      if (i >= $nx0_s) & (i < $nx2_s)
        let e1 = -1
        let e2 = -1
        let e3 = -1
        let e4 = -1
        meas tran e1 when v(up)=$vh_s rise=1 from=$&w0
        meas tran e2 when v(upb)=$vh_s fall=1 from=$&w0
        meas tran e3 when v(up)=$vh_s fall=1 from=$&w0
        meas tran e4 when v(upb)=$vh_s rise=1 from=$&w0
        let sku[i] = max(abs(e1 - e2), abs(e3 - e4))
        echo EDGES comparison $&i UP rise $&e1 UPB fall $&e2 UP fall $&e3 UPB rise $&e4
        meas tran e1 when v(dn)=$vh_s rise=1 from=$&w0
        meas tran e2 when v(dnb)=$vh_s fall=1 from=$&w0
        meas tran e3 when v(dn)=$vh_s fall=1 from=$&w0
        meas tran e4 when v(dnb)=$vh_s rise=1 from=$&w0
        let skd[i] = max(abs(e1 - e2), abs(e3 - e4))
        echo EDGES comparison $&i DN rise $&e1 DNB fall $&e2 DN fall $&e3 DNB rise $&e4
      end
    end
    let i = i + 1
  end
  let vk0 = -1
  let vk1 = -1
  let vk2 = -1
  let pwr = -1
  if $job_s = 0
    * node K between comparisons (pumps idle): before the REF-leading run, between the runs, after the FB-leading run
    let ta = $tfb_s + ($nx0_s + 0.5)*$tref_s + 1e-9
    let tb = $tfb_s + ($nx1_s + 0.5)*$tref_s
    let tc = $tfb_s + ($nx2_s + 0.5)*$tref_s
    meas tran vk0 find v(a{$kn_s}) at=$&ta
    meas tran vk1 find v(a{$kn_s}) at=$&tb
    meas tran vk2 find v(a{$kn_s}) at=$&tc
  else
    * the block's supply current over the last two reference periods
    let ta = $tfb_s + 1.5*$tref_s
    let tb = ta + 2*$tref_s
    meas tran ivdd avg vddp#branch from=$&ta to=$&tb
    let pwr = -ivdd*$vsup_s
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
    end
    let ntry = 0
    if job = 0
      let dtm = {$tp}.dtm
      let onup = {$tp}.onup
      let ondn = {$tp}.ondn
      let onupb = {$tp}.onupb
      let ondnb = {$tp}.ondnb
      let sku = {$tp}.sku
      let skd = {$tp}.skd
      let vst = vector(3)*0
      let vst[0] = {$tp}.vk0
      let vst[1] = {$tp}.vk1
      let vst[2] = {$tp}.vk2
    else
      let pwr = {$tp}.pwr
      let dtp = {$tp}.dtm
    end
    destroy $tp
    let job = job + 1
  end
end

* ---- the transfer curve: (UP on-time - DN on-time) per comparison against the time difference ----
* the time difference is REF's rise against FB's as the divider gives it undisturbed (the calibration's, at FB's
* pin): REF's source is exact. The difference read at the pins is printed beside it: after layout FB's pin moves by
* tens of ps with the PFD's own switching (its rails' resistance, its wiring's coupling), which would blur the x axis
let i0 = nsettle + 2*ncx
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
* driver skew at the array's pins: the worst edge of the cross-check's comparisons
let su = 1e12*vecmax(sku)
let sd = 1e12*vecmax(skd)
echo RESULT pfd_skew_up_ps $&su
echo RESULT pfd_skew_dn_ps $&sd
* width distortion: each complement's on-time less its line's, in phase (the P stacks conduct on UPB and DNB, the N
* stacks on UP and DN: a complement pulse wider than its line's moves the lock point by the difference on every
* other node; a delay common to both edges moves nothing)
let wu = 1e12*(onupb[i0] - onup[i0])
let wd = 1e12*(ondnb[i0] - ondn[i0])
echo RESULT pfd_width_up_ps $&wu
echo RESULT pfd_width_dn_ps $&wd
* power at fpow, REF in phase (near lock): the block alone (VDDP), its drivers charging the array's gates
let pu = 1e6*pwr
let ckm = 1e-6*fpow
let dtpw = 1e12*vecmax(abs(dtp))
echo RESULT pfd_power_uW $&pu
echo RESULT pfd_power_ckv_MHz $&ckm
echo RESULT pfd_power_dt_ps $&dtpw

* ================= 3. the cross-check: node K's charge against pump current x on-time =================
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
while ph < 2
  let vm = 0.5*(vst[ph] + vst[ph + 1])
  alter vd{$kn_s} dc = $&vm
  alter vupd dc = $&vsup
  alter vupbd dc = 0
  alter vdnd dc = 0
  alter vdnbd dc = $&vsup
  op
  set opp = $curplot
  setplot $scratch
  let iup = sk*{$opp}.vd{$kn_s}#branch
  destroy $opp
  alter vupd dc = 0
  alter vupbd dc = $&vsup
  alter vdnd dc = $&vsup
  alter vdnbd dc = 0
  op
  set opp = $curplot
  setplot $scratch
  let idn = -sk*{$opp}.vd{$kn_s}#branch
  destroy $opp
  alter vdnd dc = 0
  alter vdnbd dc = $&vsup
  alter @vd{$kn_s}[acmag] = 1
  ac lin 1 1e6 1e6
  set acp = $curplot
  setplot $scratch
  let cn = -imag({$acp}.vd{$kn_s}#branch)/(2*pi*1e6)
  destroy $acp
  alter @vd{$kn_s}[acmag] = 0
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
  echo RESULT pfd_x_{$pn}_iup_uA $&iu
  echo RESULT pfd_x_{$pn}_idn_uA $&id
  echo RESULT pfd_x_{$pn}_cnode_fF $&cf
  echo RESULT pfd_x_{$pn}_ton_up_ns $&tu
  echo RESULT pfd_x_{$pn}_ton_dn_ns $&tn
  echo RESULT pfd_x_{$pn}_v0_V $&va
  echo RESULT pfd_x_{$pn}_v1_V $&vb
  echo RESULT pfd_x_{$pn}_q_fC $&qm
  echo RESULT pfd_x_{$pn}_qexp_fC $&qe
  let ph = ph + 1
end
echo RESULT pfd_x_node $&kn
.endc
.end
