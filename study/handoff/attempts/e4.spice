* e4: brief's idea: the neighbour-gated N switch as a current-limited cascode (long/narrow), gate = neighbour node directly; cells: study/pump/pump_cells.spice
* Scratch attempt deck (README, Attempts), run by hand at tt 27, ss 85, ff -40, sf -40, fs 85 in a folder holding
* setup.spice (.lib sky130.lib.spice <corner> and .temp) and the included cells file; its echo lines were read by hand.
.include setup.spice
.include pump_cells.spice
Vdd vdd 0 1.2
Vt0 t0 0 1.2
Vt1 t1 0 1.2
Vt2 t2 0 1.2
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
Vv v 0 0.6
XE vdd 0 vdd 0 0 vdd 0 vdd ne pb nb ccp_pump_e
Ve ne v 0
Vhi hi 0 1.1
Vlo lo 0 0.2
XA1a nm1a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC1a n11a nb nm1a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW1a n21a v n11a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN1a d1a vdd n21a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd1a d1a hi 0
XA1b nm1b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC1b n11b nb nm1b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW1b n21b v n11b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN1b d1b vdd n21b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd1b d1b lo 0
XA2a nm2a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC2a n12a nb nm2a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW2a n22a v n12a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XN2a d2a vdd n22a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd2a d2a hi 0
XA2b nm2b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC2b n12b nb nm2b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW2b n22b v n12b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XN2b d2b vdd n22b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd2b d2b lo 0
XA3a nm3a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC3a n13a nb nm3a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW3a n23a v n13a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XN3a d3a vdd n23a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd3a d3a hi 0
XA3b nm3b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC3b n13b nb nm3b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW3b n23b v n13b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XN3b d3b vdd n23b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd3b d3b lo 0
XA4a nm4a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC4a n14a nb nm4a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW4a n24a v n14a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XN4a d4a vdd n24a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd4a d4a hi 0
XA4b nm4b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC4b n14b nb nm4b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW4b n24b v n14b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
XN4b d4b vdd n24b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd4b d4b lo 0
XA5a nm5a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC5a n15a nb nm5a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW5a n25a v n15a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
XN5a d5a vdd n25a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd5a d5a hi 0
XA5b nm5b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC5b n15b nb nm5b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW5b n25b v n15b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
XN5b d5b vdd n25b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd5b d5b lo 0
.control
set num_threads=1
op
let icp = i(ve)
dc Vv 0 1.2 0.005
let a = i(ve)/op1.icp
let s = a - i(vd1a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd1b)[240]/op1.icp
let inc2 = -i(vd1a)[240]/op1.icp
echo "N1 NW1/0.35 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd2a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd2b)[240]/op1.icp
let inc2 = -i(vd2a)[240]/op1.icp
echo "N2 NW0.42/2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd3a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd3b)[240]/op1.icp
let inc2 = -i(vd3a)[240]/op1.icp
echo "N3 NW0.42/8 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd4a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd4b)[240]/op1.icp
let inc2 = -i(vd4a)[240]/op1.icp
echo "N4 NW0.42/20 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd5a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd5b)[240]/op1.icp
let inc2 = -i(vd5a)[240]/op1.icp
echo "N5 NW0.42/16 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
.endc
.end
