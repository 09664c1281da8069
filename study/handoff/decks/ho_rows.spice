* ho_rows: the study's rows for the hand-off slice (ccp_hpump_e / ccp_hpump_o), trim code 7: Icp (mean of the even
* slice's UP and DN at 0.6 V), Icp x R(zero), UP/DN mismatch |Iup-Idn|/mean over the node's swing for the even and
* the odd slice (neighbours at their rails, the N switches gated through the neighbour's shifter), the shifter's
* supply current and the bias generator's. Same method and node grid as study/pump's pump_iv.
.include setup.spice
.include handoff_cells.spice
.param vdd=1.2
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vddb 0 t0 t1 t2 t3 pb nb ccp_pump_bias
XSV vdd 0 vdd shv nb ccp_hshift
* even active: LEFT = odd done (0 V), RIGHT = SHN(odd fresh = VDD); odd active: LEFT = SHN(even done = VDD), RIGHT = even fresh (0 V)
XEU vdd 0 vdd 0 0 vdd 0 shv neu seu pb nb ccp_hpump_e
XED vdd 0 0 vdd vdd 0 0 shv ned sed pb nb ccp_hpump_e
XOU vdd 0 vdd 0 0 vdd shv 0 nou sou pb nb ccp_hpump_o
XOD vdd 0 0 vdd vdd 0 shv 0 nod sod pb nb ccp_hpump_o
Vn nx 0 0.6
Veu neu nx 0
Ved ned nx 0
Vou nou nx 0
Vod nod nx 0
* a shifter alone on its own supply, input on the swept node: its supply current
XSS vdds 0 nx sss nb ccp_hshift
Vra ra 0 0.664
Vrb rb 0 0.6
XRZ ra rb 0 sky130_fd_pr__res_xhigh_po_0p35 l=173.62
.control
set num_threads=1
op
let rz = 0.064/(-i(vra))
let rzm = rz/1e6
let ibias = -1e6*i(vddb)
let iup7 = i(veu)
let idn7 = -i(ved)
let icp = (iup7 + idn7)/2
let icpr = icp*rz
let icpu = 1e6*icp
let ish = -1e9*i(vdds)
echo "RESULT icp_uA $&icpu"
echo "RESULT rzero_MOhm $&rzm"
echo "RESULT icp_r_V $&icpr"
echo "RESULT ibias_uA $&ibias"
echo "RESULT shifter_nA_node0.6 $&ish"
echo "RESULT shv_V $&v(shv)"
dc Vn 0.1 1.1 0.05
let iup = i(veu)
let idn = -i(ved)
let oup = -i(vou)
let odn = i(vod)
let mme = 200*abs(iup - idn)/(iup + idn)
let mmo = 200*abs(oup - odn)/(oup + odn)
* index k: V = 0.1 + 0.05 k (0.2:2 0.25:3 0.6:10 0.9:16 0.95:17)
let e_c = vecmax(mme[2,17])
let e_d = vecmax(mme[3,16])
let o_c = vecmax(mmo[2,17])
let o_d = vecmax(mmo[3,16])
echo "RESULT updn_even_max_pct_0.20_0.95 $&e_c"
echo "RESULT updn_even_max_pct_0.25_0.90 $&e_d"
echo "RESULT updn_odd_max_pct_0.20_0.95 $&o_c"
echo "RESULT updn_odd_max_pct_0.25_0.90 $&o_d"
let omid = 1e6*(oup[10] + odn[10])/2
echo "RESULT icp_odd_uA $&omid"
let ou02 = oup[2]/oup[10]
let od095 = odn[17]/odn[10]
let eu095 = iup[17]/iup[10]
let ed02 = idn[2]/idn[10]
echo "RESULT odd_up_0.20_over_mid $&ou02"
echo "RESULT odd_dn_0.95_over_mid $&od095"
echo "RESULT even_up_0.95_over_mid $&eu095"
echo "RESULT even_dn_0.20_over_mid $&ed02"
let ishmax = -1e9*vecmin(i(vdds))
echo "RESULT shifter_nA_max $&ishmax"
wrdata rows_iv.txt iup idn oup odn
echo "RESULT end 1"
.endc
.end
