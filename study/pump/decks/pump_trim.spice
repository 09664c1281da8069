* pump_trim: Icp against the trim code 0..15 (TRIM3..TRIM0 binary), read as the mean of a slice's UP and DN
* currents with the node at mid-rail (0.6 V); LSB, monotonicity, DNL and INL against the end-point line.
.include setup.spice
.include pump_cells.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
XEU vdd 0 vdd 0 0 vdd 0 vdd neu pb nb ccp_pump_e
XED vdd 0 0 vdd vdd 0 0 vdd ned pb nb ccp_pump_e
Veu neu 0 0.6
Ved ned 0 0.6
.control
set num_threads=1
let icode = vector(16)
let iupc = vector(16)
let idnc = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kk = $k
  let b3 = kk ge 8
  let r3 = kk - 8*b3
  let b2 = r3 ge 4
  let r2 = r3 - 4*b2
  let b1 = r2 ge 2
  let b0 = r2 - 2*b1
  let v3 = 1.2*b3
  let v2 = 1.2*b2
  let v1 = 1.2*b1
  let v0 = 1.2*b0
  alter Vt3 dc=$&v3
  alter Vt2 dc=$&v2
  alter Vt1 dc=$&v1
  alter Vt0 dc=$&v0
  op
  let iu = i(veu)
  let id = -i(ved)
  let ic = (iu + id)/2
  let icode[$k] = ic
  let iupc[$k] = iu
  let idnc[$k] = id
  let icu = 1e6*ic
  echo "RESULT icp_uA_code_$k $&icu"
end
let lsb = 1e9*(icode[15] - icode[0])/15
let steps = 1e9*(icode[1,15] - icode[0,14])
let smin = vecmin(steps)
let smax = vecmax(steps)
let dnlmax = (smax/lsb) - 1
let dnlmin = (smin/lsb) - 1
let line = 1e9*icode[0] + lsb*vector(16)
let inl = (1e9*icode - line)/lsb
let inlmax = vecmax(abs(inl))
let mono = smin gt 0
let ratio = icode[15]/icode[0]
let c7 = 1e6*icode[7]
let mmc = 200*abs(iupc - idnc)/(iupc + idnc)
let mmcmax = vecmax(mmc)
echo "RESULT lsb_nA $&lsb"
echo "RESULT step_min_nA $&smin"
echo "RESULT step_max_nA $&smax"
echo "RESULT dnl_min_lsb $&dnlmin"
echo "RESULT dnl_max_lsb $&dnlmax"
echo "RESULT inl_max_lsb $&inlmax"
echo "RESULT monotonic $&mono"
echo "RESULT icp15_over_icp0 $&ratio"
echo "RESULT icp_code7_uA $&c7"
echo "RESULT updn_mid_max_pct_all_codes $&mmcmax"
echo "RESULT end 1"
.endc
.end
