* pump_leak: net leakage into the active node with the pumps idle (UP=0, UPB=1, DN=0, DNB=1), node swept
* 0.1..1.1 V, even and odd active slice (both hand-off switches on: neighbours at the rails as in the
* thermometer code); Icp at the same point (code 7, node at 0.6 V) for the per-cent figure.
.include setup.spice
.include pump_cells.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
* idle, active even node (left done = 0, right fresh = VDD) and active odd node (left done = VDD, right fresh = 0)
XE vdd 0 0 vdd 0 vdd 0 vdd nde pb nb ccp_pump_e
XO vdd 0 0 vdd 0 vdd vdd 0 ndo pb nb ccp_pump_o
Vn nx 0 0.6
Vse nde nx 0
Vso ndo nx 0
* live pumps for Icp
XEU vdd 0 vdd 0 0 vdd 0 vdd neu pb nb ccp_pump_e
XED vdd 0 0 vdd vdd 0 0 vdd ned pb nb ccp_pump_e
Veu neu 0 0.6
Ved ned 0 0.6
.control
set num_threads=1
op
let icp = (i(veu) - i(ved))/2
let icpu = 1e6*icp
echo "RESULT icp_uA $&icpu"
dc Vn 0.1 1.1 0.05
* current out of the idle slice into the node: positive charges the node
let lke = 1e9*i(vse)
let lko = 1e9*i(vso)
let lkemax = vecmax(abs(lke))
let lkomax = vecmax(abs(lko))
let lkemid = lke[10]
let lkomid = lko[10]
let pe = 100*lkemax/(1e9*op1.icp)
let po = 100*lkomax/(1e9*op1.icp)
echo "RESULT leak_even_max_nA $&lkemax"
echo "RESULT leak_even_at_0.6_nA $&lkemid"
echo "RESULT leak_odd_max_nA $&lkomax"
echo "RESULT leak_odd_at_0.6_nA $&lkomid"
echo "RESULT leak_even_pct_of_icp $&pe"
echo "RESULT leak_odd_pct_of_icp $&po"
echo "RESULT end 1"
.endc
.end
