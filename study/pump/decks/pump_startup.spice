* pump_startup: the bias generator from a VDD ramp (0 -> 1.2 V in 1 us, and in 100 us), each loaded by eight
* idle slices (4 even, 4 odd) on PBIAS/NBIAS; it must reach the operating point of a copy held at DC. Also: a DC
* copy whose solve starts from the zero-current state (.nodeset) must land on the same point; the bias current.
* Transient counts: tstop 150 us, tmax 50 ns (at least 3000 steps).
.include setup.spice
.include pump_cells.spice
.param vdd=1.2
* reference at DC, code 7 (TRIM0..2 high, TRIM3 low)
Vddr vddr 0 {vdd}
XR vddr 0 vddr vddr vddr 0 pbr nbr ccp_pump_bias
* DC copy, solved from the zero-current state
Vddz vddz 0 {vdd}
XZ vddz 0 vddz vddz vddz 0 pbz nbz ccp_pump_bias
.nodeset v(xz.a)=0 v(xz.b)=1.2 v(xz.s)=0 v(xz.d)=0 v(xz.r)=0 v(xz.x)=1.2 v(pbz)=1.2 v(nbz)=0
* ramped copies with their loads
Vdd1 vdd1 0 PWL(0 0 1u {vdd})
X1 vdd1 0 vdd1 vdd1 vdd1 0 pb1 nb1 ccp_pump_bias
XL1E0 vdd1 0 0 vdd1 0 vdd1 0 vdd1 a10 pb1 nb1 ccp_pump_e
XL1O1 vdd1 0 0 vdd1 0 vdd1 vdd1 0 a11 pb1 nb1 ccp_pump_o
XL1E2 vdd1 0 0 vdd1 0 vdd1 0 vdd1 a12 pb1 nb1 ccp_pump_e
XL1O3 vdd1 0 0 vdd1 0 vdd1 vdd1 0 a13 pb1 nb1 ccp_pump_o
XL1E4 vdd1 0 0 vdd1 0 vdd1 0 vdd1 a14 pb1 nb1 ccp_pump_e
XL1O5 vdd1 0 0 vdd1 0 vdd1 vdd1 0 a15 pb1 nb1 ccp_pump_o
XL1E6 vdd1 0 0 vdd1 0 vdd1 0 vdd1 a16 pb1 nb1 ccp_pump_e
XL1O7 vdd1 0 0 vdd1 0 vdd1 vdd1 0 a17 pb1 nb1 ccp_pump_o
Vdd2 vdd2 0 PWL(0 0 100u {vdd})
X2 vdd2 0 vdd2 vdd2 vdd2 0 pb2 nb2 ccp_pump_bias
XL2E0 vdd2 0 0 vdd2 0 vdd2 0 vdd2 a20 pb2 nb2 ccp_pump_e
XL2O1 vdd2 0 0 vdd2 0 vdd2 vdd2 0 a21 pb2 nb2 ccp_pump_o
XL2E2 vdd2 0 0 vdd2 0 vdd2 0 vdd2 a22 pb2 nb2 ccp_pump_e
XL2O3 vdd2 0 0 vdd2 0 vdd2 vdd2 0 a23 pb2 nb2 ccp_pump_o
XL2E4 vdd2 0 0 vdd2 0 vdd2 0 vdd2 a24 pb2 nb2 ccp_pump_e
XL2O5 vdd2 0 0 vdd2 0 vdd2 vdd2 0 a25 pb2 nb2 ccp_pump_o
XL2E6 vdd2 0 0 vdd2 0 vdd2 0 vdd2 a26 pb2 nb2 ccp_pump_e
XL2O7 vdd2 0 0 vdd2 0 vdd2 vdd2 0 a27 pb2 nb2 ccp_pump_o
* each node of the load slices on a 100 fF cap (the slices are idle; the caps only give the nodes a DC path)
C10 a10 0 100f
C11 a11 0 100f
C12 a12 0 100f
C13 a13 0 100f
C14 a14 0 100f
C15 a15 0 100f
C16 a16 0 100f
C17 a17 0 100f
C20 a20 0 100f
C21 a21 0 100f
C22 a22 0 100f
C23 a23 0 100f
C24 a24 0 100f
C25 a25 0 100f
C26 a26 0 100f
C27 a27 0 100f
.control
set num_threads=1
op
let ibias = -1e6*i(vddr)
let inr = 1e6*@m.xr.xnra.msky130_fd_pr__nfet_01v8_lvt[id]
let inz = 1e6*@m.xz.xnra.msky130_fd_pr__nfet_01v8_lvt[id]
let znb = 1000*(v(nbz) - v(nbr))
let zpb = 1000*(v(pbz) - v(pbr))
let zi = 100*(inz - inr)/inr
echo "RESULT ibias_uA $&ibias"
echo "RESULT iref_nr_uA $&inr"
echo "RESULT zero_state_dnbias_mV $&znb"
echo "RESULT zero_state_dpbias_mV $&zpb"
echo "RESULT zero_state_diref_pct $&zi"
echo "RESULT startup_x_V $&v(xr.x)"
let nbr0 = v(nbr)
let pbr0 = v(pbr)
save v(nb1) v(pb1) v(nb2) v(pb2) v(nbr) v(pbr) v(vdd1) v(vdd2) i(vdd1) i(vdd2) @m.x1.xnra.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xnra.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 150u 0 50n
let e1 = abs(v(nb1) - v(nbr)) + abs(v(pb1) - v(pbr))
let e2 = abs(v(nb2) - v(nbr)) + abs(v(pb2) - v(pbr))
let bad1 = e1 gt 0.005
let bad2 = e2 gt 0.005
let t1 = time*bad1
let t2 = time*bad2
let ts1 = 1e6*vecmax(t1)
let ts2 = 1e6*vecmax(t2)
let n = length(time)
let k = n - 1
let f1nb = 1000*(v(nb1)[k] - v(nbr)[k])
let f1pb = 1000*(v(pb1)[k] - v(pbr)[k])
let f2nb = 1000*(v(nb2)[k] - v(nbr)[k])
let f2pb = 1000*(v(pb2)[k] - v(pbr)[k])
let i1 = 1e6*@m.x1.xnra.msky130_fd_pr__nfet_01v8_lvt[id]
let i2 = 1e6*@m.x2.xnra.msky130_fd_pr__nfet_01v8_lvt[id]
let f1i = 100*(i1[k] - op1.inr)/op1.inr
let f2i = 100*(i2[k] - op1.inr)/op1.inr
echo "RESULT tran_points $&n"
echo "RESULT ramp1us_settled_us $&ts1"
echo "RESULT ramp1us_end_dnbias_mV $&f1nb"
echo "RESULT ramp1us_end_dpbias_mV $&f1pb"
echo "RESULT ramp1us_end_diref_pct $&f1i"
echo "RESULT ramp100us_settled_us $&ts2"
echo "RESULT ramp100us_end_dnbias_mV $&f2nb"
echo "RESULT ramp100us_end_dpbias_mV $&f2pb"
echo "RESULT ramp100us_end_diref_pct $&f2i"
echo "RESULT end 1"
.endc
.end
