* dc: the DC rows a change to the N half can move (study/nhalf). One bias generator; an even and an odd slice
* with UP on and a copy of each with DN on, their nodes on one swept source through their own meters, both
* hand-off switches on (even: LEFT 0, RIGHT VDD; odd: LEFT VDD, RIGHT 0); an idle even and odd slice (UP, DN off)
* on the same source for the leakage. Figures: Icp at code 7 (node 0.6 V); UP/DN mismatch |Iup-Idn|/mean, the
* worst over 0.1-1.1 V and over 0.2-0.9 V, each slice; flatness (I(V)/I(0.6 V)) of each half at 0.2 and 0.9 V;
* idle leakage, the worst over 0.1-1.1 V, in % of Icp (pump.leak reads it at 125 C); Icp at codes 0..15 (node
* 0.6 V), from which run.sh's summary takes the LSB, the least and greatest step and the monotonic sense.
.include setup.spice
.include cells.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
Vn nx 0 0.6
* even: UP = P half, DN = N half; odd: UP = N half, DN = P half
XEU vdd 0 vdd 0 0 vdd 0 vdd neu pb nb ccp_pump_e
XED vdd 0 0 vdd vdd 0 0 vdd ned pb nb ccp_pump_e
XOU vdd 0 vdd 0 0 vdd vdd 0 nou pb nb ccp_pump_o
XOD vdd 0 0 vdd vdd 0 vdd 0 nod pb nb ccp_pump_o
XEI vdd 0 0 vdd 0 vdd 0 vdd nei pb nb ccp_pump_e
XOI vdd 0 0 vdd 0 vdd vdd 0 noi pb nb ccp_pump_o
Veu neu nx 0
Ved ned nx 0
Vou nou nx 0
Vod nod nx 0
Vei nei nx 0
Voi noi nx 0
.control
set num_threads=1
op
* current out of a slice into its node: positive charges the node (even UP, odd DN)
let icp = (i(veu) - i(ved))/2
let icpu = 1e6*icp
let icpo = 1e6*(i(vod) - i(vou))/2
echo "RESULT icp_uA $&icpu"
echo "RESULT icp_odd_uA $&icpo"
dc Vn 0.1 1.1 0.01
let upe = i(veu)
let dne = -i(ved)
let upo = -i(vou)
let dno = i(vod)
* index 0 = 0.1 V, 10 = 0.2 V, 50 = 0.6 V, 80 = 0.9 V, 100 = 1.1 V
let mme = 200*abs(upe - dne)/(upe + dne)
let mmo = 200*abs(upo - dno)/(upo + dno)
let mmew = vecmax(mme)
let mmow = vecmax(mmo)
let mmen = vecmax(mme[10,80])
let mmon = vecmax(mmo[10,80])
echo "RESULT updn_even_0.1_1.1_pct $&mmew"
echo "RESULT updn_odd_0.1_1.1_pct $&mmow"
echo "RESULT updn_even_0.2_0.9_pct $&mmen"
echo "RESULT updn_odd_0.2_0.9_pct $&mmon"
let fpe2 = upe[10]/upe[50]
let fpe9 = upe[80]/upe[50]
let fne2 = dne[10]/dne[50]
let fne9 = dne[80]/dne[50]
echo "RESULT flat_even_P_0.2_0.9 $&fpe2 $&fpe9"
echo "RESULT flat_even_N_0.2_0.9 $&fne2 $&fne9"
let lke = vecmax(abs(i(vei)))
let lko = vecmax(abs(i(voi)))
let lkw = 100*vecmax(lke) / op1.icp
let lkw2 = 100*vecmax(lko) / op1.icp
let lken = 1e9*lke
let lkon = 1e9*lko
echo "RESULT leak_even_max_nA $&lken"
echo "RESULT leak_odd_max_nA $&lkon"
echo "RESULT leak_even_pct_of_icp $&lkw"
echo "RESULT leak_odd_pct_of_icp $&lkw2"
* the trim: codes 0..15, node at 0.6 V
alter Vn dc = 0.6
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = 1.2*($c % 2)
  let b1 = 1.2*(floor($c/2) % 2)
  let b2 = 1.2*(floor($c/4) % 2)
  let b3 = 1.2*(floor($c/8) % 2)
  alter Vt0 dc = $&b0
  alter Vt1 dc = $&b1
  alter Vt2 dc = $&b2
  alter Vt3 dc = $&b3
  op
  let ic = 1e9*(i(veu) - i(ved))/2
  echo "RESULT trim_code_nA $c $&ic"
end
echo "RESULT end 1"
.endc
.end
