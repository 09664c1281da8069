* pulse: charge that a slice's pulses leave on a node with the block's filter (study/nhalf). One even slice
* (P half = UP pump, N half = DN pump; active: LEFT = 0, RIGHT = VDD) and one odd slice (N half = UP, P half = DN;
* active: LEFT = VDD, RIGHT = 0), each on its own bias generator at trim code 7, each node with R 1.28 MOhm to C1
* 1.785 pF and C2 59.5 fF, starting at 0.6 V (.ic). Complements driven as the block takes them: UPB and DNB are
* UP and DN inverted, edge for edge, 150 ps edges (10-90 % of a linear ramp: 120 ps).
* Sequence: 50 ns UP+DN together 4 ns (at 50 %); 250 ns UP alone 10 ns; 450 ns DN alone 10 ns; from 655 ns sixteen
* UP+DN pairs of 4 ns at 16 MHz (62.5 ns). Each charge is the integral of the current into the filter over its
* window (the single pulses: 200 ns from 5 ns before the edge; the pairs: one period), less the idle current
* (the mean over 20-45 ns) times the window; the lock figure is the last pair's (cycle 16: the internal nodes
* do not settle within a period, so a lone pair's 200 ns window differs from it). Bias kicks: the bias lines'
* largest rise and fall from their level at 40 ns, over the single UP and DN pulses (245-645 ns). Two DC-held copies of each slice (UP on / DN on, node held at
* 0.6 V, on the same bias lines) give Icp for "beyond Icp x width".
.include setup.spice
.include cells.spice
.param vdd=1.2 tr=150p
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
* UP: pair at 50 ns, alone at 250 ns, pairs from 655 ns; DN: pair at 50 ns, alone at 450 ns, pairs from 655 ns
.param w4=3.85n w10=9.85n
Vup up 0 PWL(0 0 50n 0 {50n+tr} {vdd} {50n+tr+w4} {vdd} {50n+2*tr+w4} 0
+ 250n 0 {250n+tr} {vdd} {250n+tr+w10} {vdd} {250n+2*tr+w10} 0)
Vdn dn 0 PWL(0 0 50n 0 {50n+tr} {vdd} {50n+tr+w4} {vdd} {50n+2*tr+w4} 0
+ 450n 0 {450n+tr} {vdd} {450n+tr+w10} {vdd} {450n+2*tr+w10} 0)
Vupp upp 0 PULSE(0 {vdd} 655n {tr} {tr} {w4} 62.5n 16)
Vdnp dnp 0 PULSE(0 {vdd} 655n {tr} {tr} {w4} 62.5n 16)
* the drive: the sum of the single pulses and the pairs (they never overlap); complements by B sources
Bu upx 0 V = v(up) + v(upp)
Bd dnx 0 V = v(dn) + v(dnp)
Bub upb 0 V = {vdd} - v(upx)
Bdb dnb 0 V = {vdd} - v(dnx)
* even slice
XBe vdd 0 t0 t1 t2 t3 pbe nbe ccp_pump_bias
XE vdd 0 upx upb dnx dnb 0 vdd nse pbe nbe ccp_pump_e
Vme nse ce 0
Rze ce fe 1.28meg
C1e fe 0 1.785p
C2e ce 0 59.5f
XEU vdd 0 vdd 0 0 vdd 0 vdd neu pbe nbe ccp_pump_e
XED vdd 0 0 vdd vdd 0 0 vdd ned pbe nbe ccp_pump_e
Vue neu 0 0.6
Vde ned 0 0.6
* odd slice
XBo vdd 0 t0 t1 t2 t3 pbo nbo ccp_pump_bias
XO vdd 0 upx upb dnx dnb vdd 0 nso pbo nbo ccp_pump_o
Vmo nso co 0
Rzo co fo 1.28meg
C1o fo 0 1.785p
C2o co 0 59.5f
XOU vdd 0 vdd 0 0 vdd vdd 0 nou pbo nbo ccp_pump_o
XOD vdd 0 0 vdd vdd 0 vdd 0 nod pbo nbo ccp_pump_o
Vuo nou 0 0.6
Vdo nod 0 0.6
.ic v(ce)=0.6 v(fe)=0.6 v(co)=0.6 v(fo)=0.6
.control
set num_threads=1
tran 10p 1655n 0 50p
foreach s e o
  meas tran i0_$s avg i(vm$s) from=20n to=45n
  meas tran iu_$s find i(vu$s) at=40n
  meas tran id_$s find i(vd$s) at=40n
  meas tran qp_$s integ i(vm$s) from=45n to=245n
  meas tran qu_$s integ i(vm$s) from=245n to=445n
  meas tran qd_$s integ i(vm$s) from=445n to=645n
  meas tran qc1_$s integ i(vm$s) from=650n to=712.5n
  meas tran qc8_$s integ i(vm$s) from=1087.5n to=1150n
  meas tran qc16_$s integ i(vm$s) from=1587.5n to=1650n
  meas tran nb0_$s find v(nb$s) at=40n
  meas tran nbmax_$s max v(nb$s) from=245n to=645n
  meas tran nbmin_$s min v(nb$s) from=245n to=645n
  meas tran pb0_$s find v(pb$s) at=40n
  meas tran pbmax_$s max v(pb$s) from=245n to=645n
  meas tran pbmin_$s min v(pb$s) from=245n to=645n
end
foreach s e o
  let qpair = 1e15*(qp_$s - 200e-9*i0_$s)
  let qup = 1e15*(qu_$s - 200e-9*i0_$s - 10e-9*iu_$s)
  let qdn = 1e15*(qd_$s - 200e-9*i0_$s - 10e-9*id_$s)
  let qc1 = 1e15*(qc1_$s - 62.5e-9*i0_$s)
  let qc8 = 1e15*(qc8_$s - 62.5e-9*i0_$s)
  let qc16 = 1e15*(qc16_$s - 62.5e-9*i0_$s)
  let qraw16 = 1e15*qc16_$s
  let icu = 1e6*iu_$s
  let icd = -1e6*id_$s
  let qdc = 1e15*4e-9*(iu_$s + id_$s)
  let idle = 1e12*i0_$s
  let nbu = 1e3*(nbmax_$s - nb0_$s)
  let nbd = 1e3*(nbmin_$s - nb0_$s)
  let pbu = 1e3*(pbmax_$s - pb0_$s)
  let pbd = 1e3*(pbmin_$s - pb0_$s)
  let pct = 100*(qc16/1e15)/(1e-6*62.5e-9)
  echo "RESULT $s icp_up_uA $&icu"
  echo "RESULT $s icp_dn_uA $&icd"
  echo "RESULT $s idle_pA $&idle"
  echo "RESULT $s q_pair_single_fC $&qpair"
  echo "RESULT $s q_pair_dc_share_fC $&qdc"
  echo "RESULT $s q_up_beyond_fC $&qup"
  echo "RESULT $s q_dn_beyond_fC $&qdn"
  echo "RESULT $s q_pair_cycle1_fC $&qc1"
  echo "RESULT $s q_pair_cycle8_fC $&qc8"
  echo "RESULT $s q_pair_cycle16_fC $&qc16"
  echo "RESULT $s q_pair_cycle16_raw_fC $&qraw16"
  echo "RESULT $s q_pair_cycle16_pct_tref_at_1uA $&pct"
  echo "RESULT $s nbias_rise_mV $&nbu"
  echo "RESULT $s nbias_fall_mV $&nbd"
  echo "RESULT $s pbias_rise_mV $&pbu"
  echo "RESULT $s pbias_fall_mV $&pbd"
end
echo "RESULT end 1"
.endc
.end
