* pump_handoff: (a) a slice's UP current against its hand-off switch's gate (the neighbour node), node at 0.6 V:
* the even slice's P half (gate LEFT falling from VDD) and the odd slice's N half (gate LEFT rising from 0);
* (b) the pair's total UP current through a hand-off (Allan thesis, section 4.4: the total should stay about
* constant as one node saturates and the next starts): even node i rising 0.3 -> 1.2 V with odd node i+1 held at
* 1.1 V (its N switch gated by node i), and odd node i+1 falling VDD -> 0 V with even node i+2 held at 0.1 V
* (its P switch gated by node i+1). Trim code 7.
.include setup.spice
.include pump_cells.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
* (a) switch transfer; UP pulse: UP=1 UPB=0 DN=0 DNB=1
Vg g 0 0
XSE vdd 0 vdd 0 0 vdd g vdd nse pb nb ccp_pump_e
XSO vdd 0 vdd 0 0 vdd g 0 nso pb nb ccp_pump_o
Vse nse 0 0.6
Vso nso 0 0.6
* (b1) even i (left done = 0, right = node i+1) and odd i+1 (left = node i, right fresh = 0)
XHE vdd 0 vdd 0 0 vdd 0 hi1 hi pb nb ccp_pump_e
XHO vdd 0 vdd 0 0 vdd hi 0 hi1 pb nb ccp_pump_o
Vhi hi 0 0.6
Vhi1 hi1 0 1.1
* (b2) odd i+1 (left done = VDD, right = node i+2) and even i+2 (left = node i+1, right fresh = VDD)
XKO vdd 0 vdd 0 0 vdd vdd ki2 ki1 pb nb ccp_pump_o
XKE vdd 0 vdd 0 0 vdd ki1 vdd ki2 pb nb ccp_pump_e
Vki1 ki1 0 0.6
Vki2 ki2 0 0.1
.control
set num_threads=1
op
let icp = i(vse)
let icpu = 1e6*icp
echo "RESULT icp_up_even_uA $&icpu"
* (a) even: P half, gate from VDD down to 0
dc Vg 0 1.2 0.01
let ie = i(vse)/op1.icp
let io = -i(vso)/op1.icp
let ie0 = ie[0]
let io1 = io[120]
echo "RESULT even_up_at_gate0_rel $&ie0"
echo "RESULT odd_up_at_gateVDD_rel $&io1"
meas dc e90 when ie=0.9 fall=1
meas dc e50 when ie=0.5 fall=1
meas dc o50 when io=0.5 rise=1
meas dc o90 when io=0.9 rise=1
echo "RESULT even_switch_gate_at_90pct_V $&e90"
echo "RESULT even_switch_gate_at_50pct_V $&e50"
let ieoff = ie[120]
echo "RESULT even_up_at_gateVDD_rel $&ieoff"
let iooff = io[0]
echo "RESULT odd_up_at_gate0_rel $&iooff"
echo "RESULT odd_switch_gate_at_50pct_V $&o50"
echo "RESULT odd_switch_gate_at_90pct_V $&o90"
* (b1) node i rising; node i's own UP current and node i+1's UP current (N half sinks: sign flipped)
dc Vhi 0.3 1.2 0.01
let own = i(vhi)/op1.icp
let nxt = -i(vhi1)/op1.icp
let tot = own + nxt
let tmax1 = vecmax(tot)
let tmin1 = vecmin(tot)
let over = tot gt 1.2
let wover = 0.01*mean(over)*length(over)
echo "RESULT b1_total_max_rel $&tmax1"
echo "RESULT b1_total_min_rel $&tmin1"
echo "RESULT b1_width_total_over_1.2_V $&wover"
meas dc b1n50 when nxt=0.5 rise=1
meas dc b1o50 when own=0.5 fall=1
echo "RESULT b1_next_half_on_at_V $&b1n50"
echo "RESULT b1_own_half_off_at_V $&b1o50"
wrdata handoff_b1.txt own nxt
* (b2) node i+1 falling from VDD to 0: its own UP current (N half, sinking) and node i+2's (P half)
dc Vki1 0 1.2 0.01
let own2 = -i(vki1)/op1.icp
let nxt2 = i(vki2)/op1.icp
let tot2 = own2 + nxt2
let tmax2 = vecmax(tot2)
let tmin2 = vecmin(tot2)
let over2 = tot2 gt 1.2
let wover2 = 0.01*mean(over2)*length(over2)
echo "RESULT b2_total_max_rel $&tmax2"
echo "RESULT b2_total_min_rel $&tmin2"
echo "RESULT b2_width_total_over_1.2_V $&wover2"
meas dc b2n50 when nxt2=0.5 fall=1
meas dc b2o50 when own2=0.5 rise=1
echo "RESULT b2_next_half_on_at_V $&b2n50"
echo "RESULT b2_own_half_off_at_V $&b2o50"
wrdata handoff_b2.txt own2 nxt2
echo "RESULT end 1"
.endc
.end
