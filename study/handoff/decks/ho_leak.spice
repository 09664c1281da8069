* ho_leak: net leakage into the active node with the pumps idle (UP=0, UPB=1, DN=0, DNB=1), node 0.1..1.1 V, even
* and odd active slice, neighbours at their rails (N switches through the neighbour's shifter, so both hand-off
* switches are on); Icp at the same point (code 7, 0.6 V) for the per-cent figure. As study/pump's pump_leak.
.include setup.spice
.include handoff_cells.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
XSV vdd 0 vdd shv nb ccp_hshift
XE vdd 0 0 vdd 0 vdd 0 shv nde sde pb nb ccp_hpump_e
XO vdd 0 0 vdd 0 vdd shv 0 ndo sdo pb nb ccp_hpump_o
Vn nx 0 0.6
Vse nde nx 0
Vso ndo nx 0
XEU vdd 0 vdd 0 0 vdd 0 shv neu seu pb nb ccp_hpump_e
XED vdd 0 0 vdd vdd 0 0 shv ned sed pb nb ccp_hpump_e
Veu neu 0 0.6
Ved ned 0 0.6
.control
set num_threads=1
op
let icp = (i(veu) - i(ved))/2
let icpu = 1e6*icp
echo "RESULT icp_uA $&icpu"
dc Vn 0.1 1.1 0.05
let lke = 1e9*i(vse)
let lko = 1e9*i(vso)
let lkemax = vecmax(abs(lke))
let lkomax = vecmax(abs(lko))
let pe = 100*lkemax/(1e9*op1.icp)
let po = 100*lkomax/(1e9*op1.icp)
echo "RESULT leak_even_max_nA $&lkemax"
echo "RESULT leak_odd_max_nA $&lkomax"
echo "RESULT leak_even_pct_of_icp $&pe"
echo "RESULT leak_odd_pct_of_icp $&po"
echo "RESULT end 1"
.endc
.end
