* vco_n8 written by ccpc 0.1.0 (OverLockCheck). N=8 node_m=2 (the designer's VCO, three band bits)

* vco_tune_n8: 8 tuning pairs (node k: CTRLk gate over a VDD-gated degeneration device, even nodes into PA, odd into PO) and the base pair (both gates VDD, into PA), 30 unit columns
.subckt vco_tune_n8 VDD VSS CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 PA PO
XT0 PA CTRL0 ns0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD0 ns0 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT1 PO CTRL1 ns1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD1 ns1 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT2 PA CTRL2 ns2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD2 ns2 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT3 PO CTRL3 ns3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD3 ns3 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT4 PA CTRL4 ns4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD4 ns4 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT5 PO CTRL5 ns5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD5 ns5 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT6 PA CTRL6 ns6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD6 ns6 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XT7 PO CTRL7 ns7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XD7 ns7 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=2
XTB PA VDD nsb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=14
XDB nsb VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 m=14
.ends vco_tune_n8

* ccp_mos_p1_w840_l1000_m14: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.84 um, L 1 um, 14 in parallel
.subckt ccp_mos_p1_w840_l1000_m14 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=14
.ends ccp_mos_p1_w840_l1000_m14

* ccp_mos_p1_w840_l1000_m13: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.84 um, L 1 um, 13 in parallel
.subckt ccp_mos_p1_w840_l1000_m13 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=13
.ends ccp_mos_p1_w840_l1000_m13

* ccp_mos_p1_w840_l1000_m11: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.84 um, L 1 um, 11 in parallel
.subckt ccp_mos_p1_w840_l1000_m11 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=11
.ends ccp_mos_p1_w840_l1000_m11

* vco_mirror: PO diodes (MPO), PO into PA (MPOM), PA diodes (MPSUM)
.subckt vco_mirror VDD PA PO
XMPO0 VDD PO PO VDD ccp_mos_p1_w840_l1000_m14
XMPO1 VDD PO PO VDD ccp_mos_p1_w840_l1000_m13
XMPOM0 VDD PO PA VDD ccp_mos_p1_w840_l1000_m14
XMPOM1 VDD PO PA VDD ccp_mos_p1_w840_l1000_m13
XMPSUM0 VDD PA PA VDD ccp_mos_p1_w840_l1000_m11
XMPSUM1 VDD PA PA VDD ccp_mos_p1_w840_l1000_m11
.ends vco_mirror

* ccp_mos_p1_w840_l1000_m2: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.84 um, L 1 um, 2 in parallel
.subckt ccp_mos_p1_w840_l1000_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=2
.ends ccp_mos_p1_w840_l1000_m2

* ccp_mos_p1_w420_l1000_m3: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 3 in parallel
.subckt ccp_mos_p1_w420_l1000_m3 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=3
.ends ccp_mos_p1_w420_l1000_m3

* ccp_mos_p1_w1680_l1000_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 1.68 um, L 1 um, 1 in parallel
.subckt ccp_mos_p1_w1680_l1000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1
.ends ccp_mos_p1_w1680_l1000_m1

* ccp_mos_p1_w420_l1000_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 1 in parallel
.subckt ccp_mos_p1_w420_l1000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends ccp_mos_p1_w420_l1000_m1

* ccp_mos_p1_w420_l1000_m2: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 2 in parallel
.subckt ccp_mos_p1_w420_l1000_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=2
.ends ccp_mos_p1_w420_l1000_m2

* ccp_mos_p1_w420_l1000_m5: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 5 in parallel
.subckt ccp_mos_p1_w420_l1000_m5 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=5
.ends ccp_mos_p1_w420_l1000_m5

* ccp_mos_p1_w420_l1000_m8: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 8 in parallel
.subckt ccp_mos_p1_w420_l1000_m8 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=8
.ends ccp_mos_p1_w420_l1000_m8

* ccp_mos_n1_w420_l1000_m2: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 2 in parallel
.subckt ccp_mos_n1_w420_l1000_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=2
.ends ccp_mos_n1_w420_l1000_m2

* ccp_mos_n1_w420_l1000_m4: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 4 in parallel
.subckt ccp_mos_n1_w420_l1000_m4 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=4
.ends ccp_mos_n1_w420_l1000_m4

* ccp_mos_n1_w420_l1000_m8: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1 um, 8 in parallel
.subckt ccp_mos_n1_w420_l1000_m8 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=8
.ends ccp_mos_n1_w420_l1000_m8

* vco_bias: PA copied into NA, PB with 3 band legs, NB
.subckt vco_bias VDD VSS PA PB NB BAND0 BAND1 BAND2
XMPX VDD PA NA VDD ccp_mos_p1_w840_l1000_m2
XMPB VDD PB PB VDD ccp_mos_p1_w420_l1000_m3
XMSW0 VDD BAND0 pb0 VDD ccp_mos_p1_w1680_l1000_m1
XMPB0 pb0 PB PB VDD ccp_mos_p1_w420_l1000_m1
XMSW1 VDD BAND1 pb1 VDD ccp_mos_p1_w1680_l1000_m1
XMPB1 pb1 PB PB VDD ccp_mos_p1_w420_l1000_m2
XMSW2 VDD BAND2 pb2 VDD ccp_mos_p1_w1680_l1000_m1
XMPB2 pb2 PB PB VDD ccp_mos_p1_w420_l1000_m5
XMPL NB PB VDD VDD ccp_mos_p1_w420_l1000_m8
XMNA VSS NA NA VSS ccp_mos_n1_w420_l1000_m2
XMNX VSS NA PB VSS ccp_mos_n1_w420_l1000_m4
XMNBD VSS NB NB VSS ccp_mos_n1_w420_l1000_m8
.ends vco_bias

* ccp_mos_p1_w3670_l1000_m7: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 3.67 um, L 1 um, 7 in parallel
.subckt ccp_mos_p1_w3670_l1000_m7 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=3.67 l=1 m=7
.ends ccp_mos_p1_w3670_l1000_m7

* ccp_mos_p1_w840_l350_m5: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.84 um, L 0.35 um, 5 in parallel
.subckt ccp_mos_p1_w840_l350_m5 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=5
.ends ccp_mos_p1_w840_l350_m5

* ccp_mos_n1_w630_l350_m5: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.63 um, L 0.35 um, 5 in parallel
.subckt ccp_mos_n1_w630_l350_m5 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.35 m=5
.ends ccp_mos_n1_w630_l350_m5

* ccp_mos_n1_w3670_l1000_m7: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 3.67 um, L 1 um, 7 in parallel
.subckt ccp_mos_n1_w3670_l1000_m7 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=3.67 l=1 m=7
.ends ccp_mos_n1_w3670_l1000_m7

* ccp_mos_p1_w1200_l600_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 1.2 um, L 0.6 um, 1 in parallel
.subckt ccp_mos_p1_w1200_l600_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.6
.ends ccp_mos_p1_w1200_l600_m1

* ccp_mos_n1_w1200_l600_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1.2 um, L 0.6 um, 1 in parallel
.subckt ccp_mos_n1_w1200_l600_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.6
.ends ccp_mos_n1_w1200_l600_m1

* vco_stage: current-starved inverter, P starve gate PB, N starve gate NB, MOS capacitors on OUT
.subckt vco_stage VDD VSS PB NB IN OUT
XMPS VDD PB sp VDD ccp_mos_p1_w3670_l1000_m7
XMPI sp IN OUT VDD ccp_mos_p1_w840_l350_m5
XMNI sn IN OUT VSS ccp_mos_n1_w630_l350_m5
XMNS VSS NB sn VSS ccp_mos_n1_w3670_l1000_m7
XMCP VDD OUT VDD VDD ccp_mos_p1_w1200_l600_m1
XMCN VSS OUT VSS VSS ccp_mos_n1_w1200_l600_m1
.ends vco_stage

* ccp_mos_p1_w840_l350_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.84 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_p1_w840_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends ccp_mos_p1_w840_l350_m1

* ccp_mos_n1_w1260_l350_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1.26 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_n1_w1260_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
.ends ccp_mos_n1_w1260_l350_m1

* ccp_mos_p1_w1260_l350_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 1.26 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_p1_w1260_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
.ends ccp_mos_p1_w1260_l350_m1

* ccp_mos_n1_w630_l350_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.63 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_n1_w630_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.35
.ends ccp_mos_n1_w630_l350_m1

* vco_buf: two inverters, IN -> ob1 -> OUT
.subckt vco_buf VDD VSS IN OUT
XMQP1 VDD IN ob1 VDD ccp_mos_p1_w840_l350_m1
XMQN1 VSS IN ob1 VSS ccp_mos_n1_w1260_l350_m1
XMQP2 VDD ob1 OUT VDD ccp_mos_p1_w1260_l350_m1
XMQN2 VSS ob1 OUT VSS ccp_mos_n1_w630_l350_m1
.ends vco_buf

* vco_n8: thermometer-tuned current-starved 5-stage ring VCO for the 8-node CCP array
.subckt vco_n8 VDD VSS CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 BAND0 BAND1 BAND2 OUT
XTUNE VDD VSS CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 PA PO vco_tune_n8
XMIRROR VDD PA PO vco_mirror
XBIAS VDD VSS PA PB NB BAND0 BAND1 BAND2 vco_bias
XS0 VDD VSS PB NB r4 r0 vco_stage
XS1 VDD VSS PB NB r0 r1 vco_stage
XS2 VDD VSS PB NB r1 r2 vco_stage
XS3 VDD VSS PB NB r2 r3 vco_stage
XS4 VDD VSS PB NB r3 r4 vco_stage
XBUF VDD VSS r4 OUT vco_buf
.ends vco_n8
