* e1: fades and follower-shifted switch transfers (outgoing P fade "a", incoming N switch on the node and on two followers); cells: study/pump/pump_cells.spice
* Scratch attempt deck (README, Attempts), run by hand at tt 27, ss 85, ff -40, sf -40, fs 85 in a folder holding
* setup.spice (.lib sky130.lib.spice <corner> and .temp) and the included cells file; its wrdata file was read by hand.
.include setup.spice
.include pump_cells.spice
Vdd vdd 0 1.2
Vt0 t0 0 1.2
Vt1 t1 0 1.2
Vt2 t2 0 1.2
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
Vv v 0 0.6
* outgoing even P half (UP): left=0, right= 1.1
XE vdd 0 vdd 0 0 vdd 0 vdd ne pb nb ccp_pump_e
Ve ne v 0
* incoming odd N half gate=v directly, node at 1.1
XO vdd 0 vdd 0 0 vdd v 0 no pb nb ccp_pump_o
Vo no 0 1.1
* follower variants: gate v, source sh_k, sink on NBIAS
.param wf=0.42 lf=4
XF1 vdd v sh1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XB1 sh1 nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XO1 vdd 0 vdd 0 0 vdd sh1 0 no1 pb nb ccp_pump_o
Vo1 no1 0 1.1
XF2 vdd v sh2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XB2 sh2 nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XO2 vdd 0 vdd 0 0 vdd sh2 0 no2 pb nb ccp_pump_o
Vo2 no2 0 1.1
.control
set num_threads=1
op
let icp = i(ve)
print icp v(sh1) v(sh2)
dc Vv 0 1.2 0.01
let a = i(ve)/op1.icp
let b = -i(vo)/op1.icp
let b1 = -i(vo1)/op1.icp
let b2 = -i(vo2)/op1.icp
wrdata e1.txt a b b1 b2 v(sh1) v(sh2)
.endc
.end
