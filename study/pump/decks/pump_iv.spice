* pump_iv: a slice's UP and DN DC currents against the node voltage (0.1..1.1 V, 50 mV steps) at trim codes
* 7 (nominal), 4 and 11 (the ends of the used span); Icp, Icp x R(zero), flatness, UP/DN mismatch; bias current.
* run.sh writes setup.spice (the one .lib load and .temp) and copies pump_cells.spice next to this deck.
.include setup.spice
.include pump_cells.spice
.param vdd=1.2
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}
* trim code 7 = 0111
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vddb 0 t0 t1 t2 t3 pb nb ccp_pump_bias
* even slice, the active node: left neighbour done (odd, 0 V), right neighbour fresh (odd, VDD)
*   ports: VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS
XEU vdd 0 vdd 0 0 vdd 0 vdd neu pb nb ccp_pump_e
XED vdd 0 0 vdd vdd 0 0 vdd ned pb nb ccp_pump_e
* odd slice, the active node: left neighbour done (even, VDD), right neighbour fresh (even, 0 V)
XOU vdd 0 vdd 0 0 vdd vdd 0 nou pb nb ccp_pump_o
XOD vdd 0 0 vdd vdd 0 vdd 0 nod pb nb ccp_pump_o
* all four nodes on one swept source through 0 V senses (current out of the slice into the node is positive)
Vn nx 0 0.6
Veu neu nx 0
Ved ned nx 0
Vou nou nx 0
Vod nod nx 0
* the zero resistor's kind and size: 0.35 um x 173.62 um xhrpoly (1.280 MOhm at tt 27 C from this model),
* read with 64 mV across it at the node's mid-rail, substrate at VSS
Vra ra 0 0.664
Vrb rb 0 0.6
XRZ ra rb 0 sky130_fd_pr__res_xhigh_po_0p35 l=173.62
.control
set num_threads=1
op
let rz = 0.064/(-i(vra))
let rzm = rz/1e6
let ibias = -1e6*i(vddb)
let pwr = 1.2*ibias
let iup7 = i(veu)
let idn7 = -i(ved)
let icp = (iup7 + idn7)/2
let icpr = icp*rz
let icpu = 1e6*icp
echo "RESULT icp_uA $&icpu"
echo "RESULT rzero_MOhm $&rzm"
echo "RESULT icp_r_V $&icpr"
echo "RESULT ibias_uA $&ibias"
echo "RESULT bias_power_uW $&pwr"
echo "RESULT nbias_V $&v(nb)"
echo "RESULT pbias_V $&v(pb)"
* --- code 7, even and odd slices
dc Vn 0.1 1.1 0.05
let iup = i(veu)
let idn = -i(ved)
let oup = -i(vou)
let odn = i(vod)
let mme = 200*abs(iup - idn)/(iup + idn)
let mmo = 200*abs(oup - odn)/(oup + odn)
* node index k: V = 0.1 + 0.05 k (0.1:0 0.15:1 0.2:2 0.25:3 0.6:10 0.9:16 0.95:17 1.0:18 1.05:19 1.1:20)
let m_all = vecmax(mme)
let m_a = vecmax(mme[1,19])
let m_b = vecmax(mme[2,18])
let m_c = vecmax(mme[2,17])
let m_d = vecmax(mme[3,16])
let o_all = vecmax(mmo)
let o_c = vecmax(mmo[2,17])
echo "RESULT updn_max_pct_0.10_1.10 $&m_all"
echo "RESULT updn_max_pct_0.15_1.05 $&m_a"
echo "RESULT updn_max_pct_0.20_1.00 $&m_b"
echo "RESULT updn_max_pct_0.20_0.95 $&m_c"
echo "RESULT updn_max_pct_0.25_0.90 $&m_d"
echo "RESULT updn_odd_max_pct_0.10_1.10 $&o_all"
echo "RESULT updn_odd_max_pct_0.20_0.95 $&o_c"
let umid = iup[10]
let dmid = idn[10]
let umidu = 1e6*umid
let dmidu = 1e6*dmid
let u01 = iup[0]/umid
let u02 = iup[2]/umid
let u095 = iup[17]/umid
let u11 = iup[20]/umid
let d01 = idn[0]/dmid
let d02 = idn[2]/dmid
let d095 = idn[17]/dmid
let d11 = idn[20]/dmid
let uw = iup[2,17]
let dw = idn[2,17]
let uwmax = vecmax(uw)
let uwmin = vecmin(uw)
let dwmax = vecmax(dw)
let dwmin = vecmin(dw)
let uflat = 100*(uwmax - uwmin)/umid
let dflat = 100*(dwmax - dwmin)/dmid
echo "RESULT iup_mid_uA $&umidu"
echo "RESULT idn_mid_uA $&dmidu"
echo "RESULT iup_0.10_over_mid $&u01"
echo "RESULT iup_0.20_over_mid $&u02"
echo "RESULT iup_0.95_over_mid $&u095"
echo "RESULT iup_1.10_over_mid $&u11"
echo "RESULT idn_0.10_over_mid $&d01"
echo "RESULT idn_0.20_over_mid $&d02"
echo "RESULT idn_0.95_over_mid $&d095"
echo "RESULT idn_1.10_over_mid $&d11"
echo "RESULT iup_spread_pct_0.20_0.95 $&uflat"
echo "RESULT idn_spread_pct_0.20_0.95 $&dflat"
wrdata iv_code7.txt iup idn oup odn
* --- code 4 = 0100
alter Vt0 dc=0
alter Vt1 dc=0
alter Vt2 dc=1.2
alter Vt3 dc=0
dc Vn 0.1 1.1 0.05
let iup = i(veu)
let idn = -i(ved)
let mme = 200*abs(iup - idn)/(iup + idn)
let c4mid = 1e6*(iup[10] + idn[10])/2
let c4_all = vecmax(mme)
let c4_c = vecmax(mme[2,17])
echo "RESULT c4_icp_uA $&c4mid"
echo "RESULT c4_updn_max_pct_0.10_1.10 $&c4_all"
echo "RESULT c4_updn_max_pct_0.20_0.95 $&c4_c"
* --- code 11 = 1011
alter Vt0 dc=1.2
alter Vt1 dc=1.2
alter Vt2 dc=0
alter Vt3 dc=1.2
dc Vn 0.1 1.1 0.05
let iup = i(veu)
let idn = -i(ved)
let mme = 200*abs(iup - idn)/(iup + idn)
let c11mid = 1e6*(iup[10] + idn[10])/2
let c11_all = vecmax(mme)
let c11_c = vecmax(mme[2,17])
let c11_b = vecmax(mme[3,16])
echo "RESULT c11_icp_uA $&c11mid"
echo "RESULT c11_updn_max_pct_0.10_1.10 $&c11_all"
echo "RESULT c11_updn_max_pct_0.20_0.95 $&c11_c"
echo "RESULT c11_updn_max_pct_0.25_0.90 $&c11_b"
echo "RESULT end 1"
.endc
.end
