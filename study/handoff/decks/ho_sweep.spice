* ho_sweep: the soft hand-off (issue 15 item 1; Allan thesis, section 4.4). Two adjacent slices on their own nodes
* (0 V senses; current out of a slice into its node is positive), trim code 7. The handing-over node is swept over
* its whole swing (0 -> 1.2 V, 5 mV steps) while the next node sits near its start; the summed current of the
* pair, in the direction the pulse drives the control vector, is divided by Icp (the even slice's UP current at
* 0.6 V with its neighbours at the rails, as study/pump's pump_handoff). Four cases, the array's four kinds:
*  h1 UP, even k -> odd k+1:  node k swept, node k+1 at 1.1 V (even k's P half fades near VDD; odd k+1's N switch,
*     gated by SHN(k), takes over)
*  h2 UP, odd k+1 -> even k+2: node k+1 swept, node k+2 at 0.1 V (odd's N half fades near 0; even's P switch,
*     gated by node k+1, takes over)
*  h3 DN, odd k+1 -> even k: node k+1 swept, node k at 1.1 V (odd's P half, DN, fades near VDD; even k's N switch,
*     gated by SHN(k+1), takes over)
*  h4 DN, even k+2 -> odd k+1: node k+2 swept, node k+1 at 0.1 V (even's N half, DN, fades near 0; odd's P switch,
*     gated by node k+2, takes over)
* Done / fresh neighbours outside the pair sit at their rails (through a shifter where they gate an N switch).
.include setup.spice
.include handoff_cells.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
* SHN of a node at VDD (a done even / fresh odd neighbour)
XSV vdd 0 vdd shv nb ccp_hshift
* Icp reference: even slice UP at 0.6 V; ports VDD VSS UP UPB DN DNB LEFT RIGHT NODE SHN PBIAS NBIAS
XR vdd 0 vdd 0 0 vdd 0 shv nr sr pb nb ccp_hpump_e
Vr nr 0 0.6
XRD vdd 0 0 vdd vdd 0 0 shv nrd srd pb nb ccp_hpump_e
Vrd nrd 0 0.6
Vsw sw 0 0.6
* h1 (UP): even k (LEFT = odd k-1 done = 0, RIGHT = SHN(k+1)), odd k+1 (LEFT = SHN(k), RIGHT = even k+2 fresh = 0)
X1E vdd 0 vdd 0 0 vdd 0 s1o n1e s1e pb nb ccp_hpump_e
X1O vdd 0 vdd 0 0 vdd s1e 0 n1o s1o pb nb ccp_hpump_o
V1E n1e sw 0
V1O n1o 0 1.1
* h2 (UP): odd k+1 (LEFT = SHN(even k done = VDD), RIGHT = node k+2), even k+2 (LEFT = node k+1, RIGHT = SHN(k+3 fresh = VDD))
X2O vdd 0 vdd 0 0 vdd shv n2e n2o s2o pb nb ccp_hpump_o
X2E vdd 0 vdd 0 0 vdd n2o shv n2e s2e pb nb ccp_hpump_e
V2O n2o sw 0
V2E n2e 0 0.1
* h3 (DN): odd k+1 swept (LEFT = SHN(k), RIGHT = even k+2 fresh = 0), even k at 1.1 (LEFT = 0, RIGHT = SHN(k+1))
X3O vdd 0 0 vdd vdd 0 s3e 0 n3o s3o pb nb ccp_hpump_o
X3E vdd 0 0 vdd vdd 0 0 s3o n3e s3e pb nb ccp_hpump_e
V3O n3o sw 0
V3E n3e 0 1.1
* h4 (DN): even k+2 swept (LEFT = node k+1, RIGHT = SHN(k+3 fresh = VDD)), odd k+1 at 0.1 (LEFT = SHN(k done = VDD), RIGHT = node k+2)
X4E vdd 0 0 vdd vdd 0 n4o shv n4e s4e pb nb ccp_hpump_e
X4O vdd 0 0 vdd vdd 0 shv n4e n4o s4o pb nb ccp_hpump_o
V4E n4e sw 0
V4O n4o 0 0.1
.control
set num_threads=1
op
let icp = i(vr)
let icpd = -i(vrd)
let icpu = 1e6*icp
let icpdu = 1e6*icpd
echo "RESULT icp_up_even_uA $&icpu"
echo "RESULT icp_dn_even_uA $&icpdu"
dc Vsw 0 1.2 0.005
* own and next, each in the pulse's direction, over Icp
let o1 = i(v1e)/op1.icp
let x1 = -i(v1o)/op1.icp
let o2 = -i(v2o)/op1.icp
let x2 = i(v2e)/op1.icp
let o3 = i(v3o)/op1.icp
let x3 = -i(v3e)/op1.icp
let o4 = -i(v4e)/op1.icp
let x4 = i(v4o)/op1.icp
let t1 = o1 + x1
let t2 = o2 + x2
let t3 = o3 + x3
let t4 = o4 + x4
let vs = v(sw)
let mx1 = vecmax(t1)
let mn1 = vecmin(t1)
let mx2 = vecmax(t2)
let mn2 = vecmin(t2)
let mx3 = vecmax(t3)
let mn3 = vecmin(t3)
let mx4 = vecmax(t4)
let mn4 = vecmin(t4)
echo "RESULT h1_total_max_rel $&mx1"
echo "RESULT h1_total_min_rel $&mn1"
echo "RESULT h2_total_max_rel $&mx2"
echo "RESULT h2_total_min_rel $&mn2"
echo "RESULT h3_total_max_rel $&mx3"
echo "RESULT h3_total_min_rel $&mn3"
echo "RESULT h4_total_max_rel $&mx4"
echo "RESULT h4_total_min_rel $&mn4"
* where the extremes sit (swept node's voltage) and the span outside 0.8-1.2 x Icp
let w1 = 0.005*(mean(t1 gt 1.2)*length(t1) + mean(t1 lt 0.8)*length(t1))
let w2 = 0.005*(mean(t2 gt 1.2)*length(t2) + mean(t2 lt 0.8)*length(t2))
let w3 = 0.005*(mean(t3 gt 1.2)*length(t3) + mean(t3 lt 0.8)*length(t3))
let w4 = 0.005*(mean(t4 gt 1.2)*length(t4) + mean(t4 lt 0.8)*length(t4))
echo "RESULT h1_width_outside_0.8_1.2_V $&w1"
echo "RESULT h2_width_outside_0.8_1.2_V $&w2"
echo "RESULT h3_width_outside_0.8_1.2_V $&w3"
echo "RESULT h4_width_outside_0.8_1.2_V $&w4"
let q1 = t1 ge mx1
let h1vmax = mean(q1*vs)/mean(q1)
let q2 = t2 ge mx2
let h2vmax = mean(q2*vs)/mean(q2)
let q3 = t3 ge mx3
let h3vmax = mean(q3*vs)/mean(q3)
let q4 = t4 ge mx4
let h4vmax = mean(q4*vs)/mean(q4)
echo "RESULT h1_V_at_max $&h1vmax"
echo "RESULT h2_V_at_max $&h2vmax"
echo "RESULT h3_V_at_max $&h3vmax"
echo "RESULT h4_V_at_max $&h4vmax"
* the incoming slice's current with the handing-over node at its rail (end of the sweep)
let xe1 = x1[240]
let xe2 = x2[0]
let xe3 = x3[240]
let xe4 = x4[0]
echo "RESULT h1_next_at_end_rel $&xe1"
echo "RESULT h2_next_at_end_rel $&xe2"
echo "RESULT h3_next_at_end_rel $&xe3"
echo "RESULT h4_next_at_end_rel $&xe4"
wrdata ho_sweep.txt o1 x1 o2 x2 o3 x3 o4 x4
echo "RESULT end 1"
.endc
.end
