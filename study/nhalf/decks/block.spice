* block: the UP+DN pair's charge in an 8-node array as the block wires it (study/nhalf): one bias generator at code
* 7, slices X0..X7 (even, odd, ...) as ccp_pump_n8 joins them (each slice's LEFT and RIGHT the neighbour nodes, the
* ends on VSS), every node with R 1.28 MOhm to C1 1.785 pF and C2 59.5 fF (the design point's C2 in all; the
* schematic's node carries no wiring), node 4 (even) the active one at 0.6 V, the done nodes 0-3 and the fresh
* nodes 5-7 at their rails (inverting thermometer: done even and fresh odd at VDD, done odd and fresh even at 0),
* so every slice's enables switch as in the block and all eight load and kick the bias lines. UP and DN as in
* pulse.spice's pairs: from 55 ns, sixteen pairs of 4 ns at 16 MHz, complements edge for edge, 150 ps edges.
* Figure: the charge into node 4's filter in cycles 1, 8 and 16, less the idle current (20-45 ns) times a period.
.include setup.spice
.include cells.spice
.param vdd=1.2 tr=150p w4=3.85n
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vup up 0 PULSE(0 {vdd} 55n {tr} {tr} {w4} 62.5n 16)
Vdn dn 0 PULSE(0 {vdd} 55n {tr} {tr} {w4} 62.5n 16)
Bub upb 0 V = {vdd} - v(up)
Bdb dnb 0 V = {vdd} - v(dn)
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
X0 vdd 0 up upb dn dnb 0 c1 c0 pb nb ccp_pump_e
X1 vdd 0 up upb dn dnb c0 c2 c1 pb nb ccp_pump_o
X2 vdd 0 up upb dn dnb c1 c3 c2 pb nb ccp_pump_e
X3 vdd 0 up upb dn dnb c2 c4 c3 pb nb ccp_pump_o
X4 vdd 0 up upb dn dnb c3 c5 m4 pb nb ccp_pump_e
X5 vdd 0 up upb dn dnb c4 c6 c5 pb nb ccp_pump_o
X6 vdd 0 up upb dn dnb c5 c7 c6 pb nb ccp_pump_e
X7 vdd 0 up upb dn dnb c6 0 c7 pb nb ccp_pump_o
Vm4 m4 c4 0
.subckt filt c
R c f 1.28meg
C1 f 0 1.785p
C2 c 0 59.5f
.ends filt
XF0 c0 filt
XF1 c1 filt
XF2 c2 filt
XF3 c3 filt
XF4 c4 filt
XF5 c5 filt
XF6 c6 filt
XF7 c7 filt
.ic v(c0)=1.2 v(xf0.f)=1.2 v(c1)=0 v(xf1.f)=0 v(c2)=1.2 v(xf2.f)=1.2 v(c3)=0 v(xf3.f)=0
+ v(c4)=0.6 v(xf4.f)=0.6 v(c5)=1.2 v(xf5.f)=1.2 v(c6)=0 v(xf6.f)=0 v(c7)=1.2 v(xf7.f)=1.2
.control
set num_threads=1
tran 10p 1060n 0 50p
meas tran i0 avg i(vm4) from=20n to=45n
meas tran q1 integ i(vm4) from=50n to=112.5n
meas tran q8 integ i(vm4) from=487.5n to=550n
meas tran q16 integ i(vm4) from=987.5n to=1050n
meas tran nb0 find v(nb) at=40n
meas tran nbmin min v(nb) from=987.5n to=1050n
meas tran nbmax max v(nb) from=987.5n to=1050n
meas tran v4 find v(c4) at=1050n
let qc1 = 1e15*(q1 - 62.5e-9*i0)
let qc8 = 1e15*(q8 - 62.5e-9*i0)
let qc16 = 1e15*(q16 - 62.5e-9*i0)
let idle = 1e12*i0
let pct = 100*(qc16/1e15)/(1e-6*62.5e-9)
let nbf = 1e3*(nbmin - nb0)
let nbr = 1e3*(nbmax - nb0)
echo "RESULT idle_pA $&idle"
echo "RESULT q_pair_cycle1_fC $&qc1"
echo "RESULT q_pair_cycle8_fC $&qc8"
echo "RESULT q_pair_cycle16_fC $&qc16"
echo "RESULT q_pair_cycle16_pct_tref_at_1uA $&pct"
echo "RESULT nbias_rise_fall_cycle16_mV $&nbr $&nbf"
echo "RESULT node4_at_end_V $&v4"
echo "RESULT end 1"
.endc
.end
