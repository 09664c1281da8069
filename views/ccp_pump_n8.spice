* ccp_pump_n8 written by ccpc 0.1.0 (OverLockCheck). N=8 (the pump study's slices and bias generator)

* ccp_mos_p1_w420_l1500_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 1.5 um, 1 in parallel
.subckt ccp_mos_p1_w420_l1500_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
.ends ccp_mos_p1_w420_l1500_m1

* ccp_mos_p1_w8000_l1000_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 8 um, L 1 um, 1 in parallel
.subckt ccp_mos_p1_w8000_l1000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=8 l=1
.ends ccp_mos_p1_w8000_l1000_m1

* ccp_mos_p1_w8000_l350_m2: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 8 um, L 0.35 um, 2 in parallel
.subckt ccp_mos_p1_w8000_l350_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2
.ends ccp_mos_p1_w8000_l350_m2

* ccp_mos_p1_w1000_l700_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 1 um, L 0.7 um, 1 in parallel
.subckt ccp_mos_p1_w1000_l700_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
.ends ccp_mos_p1_w1000_l700_m1

* ccp_mos_n1_w500_l350_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.5 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_n1_w500_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
.ends ccp_mos_n1_w500_l350_m1

* ccp_mos_n1_w2000_l2000_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 2 um, L 2 um, 1 in parallel
.subckt ccp_mos_n1_w2000_l2000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=2
.ends ccp_mos_n1_w2000_l2000_m1

* ccp_mos_n1_w8000_l500_m2: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 8 um, L 0.5 um, 2 in parallel
.subckt ccp_mos_n1_w8000_l500_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=2
.ends ccp_mos_n1_w8000_l500_m2

* ccp_mos_n1_w1000_l350_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_n1_w1000_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends ccp_mos_n1_w1000_l350_m1

* ccp_pump_e: current-source pump slice (study/pump), even slice: P half = UP pump (PE gate UPB, PW gate LEFT), N half = DN pump (NE gate DN, NW gate RIGHT); self-cascode sources on PBIAS / NBIAS
.subckt ccp_pump_e VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS
XPE VDD UPB p0 VDD ccp_mos_p1_w420_l1500_m1
XPSA p0 PBIAS pm VDD ccp_mos_p1_w8000_l1000_m1
XPSB pm PBIAS p1 VDD ccp_mos_p1_w8000_l350_m2
XPW p1 LEFT NODE VDD ccp_mos_p1_w1000_l700_m1
XNE VSS DN ne VSS ccp_mos_n1_w500_l350_m1
XNSA ne NBIAS nm VSS ccp_mos_n1_w2000_l2000_m1
XNSB nm NBIAS n1 VSS ccp_mos_n1_w8000_l500_m2
XNW n1 RIGHT NODE VSS ccp_mos_n1_w1000_l350_m1
.ends ccp_pump_e

* ccp_pump_o: current-source pump slice (study/pump), odd slice: N half = UP pump (NE gate UP, NW gate LEFT), P half = DN pump (PE gate DNB, PW gate RIGHT); self-cascode sources on PBIAS / NBIAS
.subckt ccp_pump_o VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS
XPE VDD DNB p0 VDD ccp_mos_p1_w420_l1500_m1
XPSA p0 PBIAS pm VDD ccp_mos_p1_w8000_l1000_m1
XPSB pm PBIAS p1 VDD ccp_mos_p1_w8000_l350_m2
XPW p1 RIGHT NODE VDD ccp_mos_p1_w1000_l700_m1
XNE VSS UP ne VSS ccp_mos_n1_w500_l350_m1
XNSA ne NBIAS nm VSS ccp_mos_n1_w2000_l2000_m1
XNSB nm NBIAS n1 VSS ccp_mos_n1_w8000_l500_m2
XNW n1 LEFT NODE VSS ccp_mos_n1_w1000_l350_m1
.ends ccp_pump_o

* ccp_mos_n1_w2000_l1000_m8: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 2 um, L 1 um, 8 in parallel
.subckt ccp_mos_n1_w2000_l1000_m8 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
.ends ccp_mos_n1_w2000_l1000_m8

* ccp_mos_n1_w1680_l500_m8: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1.68 um, L 0.5 um, 8 in parallel
.subckt ccp_mos_n1_w1680_l500_m8 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=8
.ends ccp_mos_n1_w1680_l500_m8

* ccp_mos_n1_w1680_l500_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1.68 um, L 0.5 um, 1 in parallel
.subckt ccp_mos_n1_w1680_l500_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
.ends ccp_mos_n1_w1680_l500_m1

* ccp_mos_n1_w1680_l500_m2: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1.68 um, L 0.5 um, 2 in parallel
.subckt ccp_mos_n1_w1680_l500_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=2
.ends ccp_mos_n1_w1680_l500_m2

* ccp_mos_n1_w1680_l500_m4: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 1.68 um, L 0.5 um, 4 in parallel
.subckt ccp_mos_n1_w1680_l500_m4 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=4
.ends ccp_mos_n1_w1680_l500_m4

* ccp_mos_n1_w4000_l1000_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 4 um, L 1 um, 1 in parallel
.subckt ccp_mos_n1_w4000_l1000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends ccp_mos_n1_w4000_l1000_m1

* ccp_mos_n1_w2000_l1000_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 2 um, L 1 um, 1 in parallel
.subckt ccp_mos_n1_w2000_l1000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends ccp_mos_n1_w2000_l1000_m1

* ccp_mos_n1_w420_l350_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_n1_w420_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends ccp_mos_n1_w420_l350_m1

* ccp_mos_p1_w500_l2000_m12: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.5 um, L 2 um, 12 in parallel
.subckt ccp_mos_p1_w500_l2000_m12 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=12
.ends ccp_mos_p1_w500_l2000_m12

* ccp_mos_p1_w500_l2000_m2: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.5 um, L 2 um, 2 in parallel
.subckt ccp_mos_p1_w500_l2000_m2 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=2
.ends ccp_mos_p1_w500_l2000_m2

* ccp_mos_p1_w500_l2000_m10: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.5 um, L 2 um, 10 in parallel
.subckt ccp_mos_p1_w500_l2000_m10 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=10
.ends ccp_mos_p1_w500_l2000_m10

* ccp_mos_p1_w420_l20000_m1: sky130_fd_pr__pfet_01v8_lvt chain S - G0 - D, W 0.42 um, L 20 um, 1 in parallel
.subckt ccp_mos_p1_w420_l20000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends ccp_mos_p1_w420_l20000_m1

* ccp_mos_n2_w420_l350_2000_m8: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - G1 - D, W 0.42 um, L 0.35, 2 um, 8 in parallel
.subckt ccp_mos_n2_w420_l350_2000_m8 S G0 G1 D B
XM0_0 a0_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM0_1 D G1 a0_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM1_0 a1_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM1_1 D G1 a1_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM2_0 a2_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM2_1 D G1 a2_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM3_0 a3_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM3_1 D G1 a3_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM4_0 a4_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM4_1 D G1 a4_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM5_0 a5_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM5_1 D G1 a5_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM6_0 a6_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM6_1 D G1 a6_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM7_0 a7_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM7_1 D G1 a7_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends ccp_mos_n2_w420_l350_2000_m8

* ccp_mos_n2_w420_l350_2000_m4: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - G1 - D, W 0.42 um, L 0.35, 2 um, 4 in parallel
.subckt ccp_mos_n2_w420_l350_2000_m4 S G0 G1 D B
XM0_0 a0_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM0_1 D G1 a0_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM1_0 a1_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM1_1 D G1 a1_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM2_0 a2_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM2_1 D G1 a2_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM3_0 a3_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM3_1 D G1 a3_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends ccp_mos_n2_w420_l350_2000_m4

* ccp_mos_n2_w420_l350_2000_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - G1 - D, W 0.42 um, L 0.35, 2 um, 1 in parallel
.subckt ccp_mos_n2_w420_l350_2000_m1 S G0 G1 D B
XM0_0 a0_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM0_1 D G1 a0_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends ccp_mos_n2_w420_l350_2000_m1

* ccp_mos_n2_w420_l350_2000_m2: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - G1 - D, W 0.42 um, L 0.35, 2 um, 2 in parallel
.subckt ccp_mos_n2_w420_l350_2000_m2 S G0 G1 D B
XM0_0 a0_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM0_1 D G1 a0_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XM1_0 a1_0 G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XM1_1 D G1 a1_0 B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends ccp_mos_n2_w420_l350_2000_m2

* ccp_mos_n1_w8000_l1000_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 8 um, L 1 um, 1 in parallel
.subckt ccp_mos_n1_w8000_l1000_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=8 l=1
.ends ccp_mos_n1_w8000_l1000_m1

* ccp_xres_0p35_l13720_n3: 3 legs of sky130_fd_pr__res_xhigh_po_0p35, L 13.72 um each (41.16 um in all), 302859 Ohm at tt 27 C (kit model line)
.subckt ccp_xres_0p35_l13720_n3 A B SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.72
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.72
XR2 n2 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=13.72
.ends ccp_xres_0p35_l13720_n3

* ccp_xres_0p35_l14285_n5: 5 legs of sky130_fd_pr__res_xhigh_po_0p35, L 14.285 um each (71.425 um in all), 525595 Ohm at tt 27 C (kit model line)
.subckt ccp_xres_0p35_l14285_n5 A B SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=14.285
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=14.285
XR2 n2 n3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=14.285
XR3 n3 n4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=14.285
XR4 n4 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=14.285
.ends ccp_xres_0p35_l14285_n5

* ccp_pump_bias: pump bias generator (study/pump, "Bias generator"): PTAT core over R1 (41.16 um), CTAT branch over R2 (71.425 um), sum, 4-bit binary DAC into PBIAS (Icp = (1 + code) units of I(NR)/8), PBIAS and NBIAS replicas, start-up
.subckt ccp_pump_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS
XP1 VDD b a VDD ccp_mos_p1_w500_l2000_m2
XP2 VDD b b VDD ccp_mos_p1_w500_l2000_m2
XN1 VSS a a VSS ccp_mos_n1_w2000_l1000_m1
XN2 s a b VSS ccp_mos_n1_w2000_l1000_m8
XQK VDD b d VDD ccp_mos_p1_w500_l2000_m10
XND VSS d d VSS ccp_mos_n1_w8000_l1000_m1
XQJ VDD b r VDD ccp_mos_p1_w500_l2000_m12
XNC VSS d r VSS ccp_mos_n1_w8000_l1000_m1
XNRA VSS VDD r nrm VSS ccp_mos_n2_w420_l350_2000_m8
XNRB nrm r r VSS ccp_mos_n1_w1680_l500_m8
XSP VDD a x VDD ccp_mos_p1_w420_l20000_m1
XSN VSS a x VSS ccp_mos_n1_w4000_l1000_m1
XSI a x VDD VSS ccp_mos_n1_w420_l350_m1
XL0A VSS VDD r l0m VSS ccp_mos_n2_w420_l350_2000_m1
XL0B l0m r PBIAS VSS ccp_mos_n1_w1680_l500_m1
XL1A VSS TRIM0 r l1m VSS ccp_mos_n2_w420_l350_2000_m1
XL1B l1m r PBIAS VSS ccp_mos_n1_w1680_l500_m1
XL2A VSS TRIM1 r l2m VSS ccp_mos_n2_w420_l350_2000_m2
XL2B l2m r PBIAS VSS ccp_mos_n1_w1680_l500_m2
XL3A VSS TRIM2 r l3m VSS ccp_mos_n2_w420_l350_2000_m4
XL3B l3m r PBIAS VSS ccp_mos_n1_w1680_l500_m4
XL4A VSS TRIM3 r l4m VSS ccp_mos_n2_w420_l350_2000_m8
XL4B l4m r PBIAS VSS ccp_mos_n1_w1680_l500_m8
XRPE VDD VSS rp0 VDD ccp_mos_p1_w420_l1500_m1
XRPSA rp0 PBIAS rpm VDD ccp_mos_p1_w8000_l1000_m1
XRPSB rpm PBIAS PBIAS VDD ccp_mos_p1_w8000_l350_m2
XCPE VDD VSS cp0 VDD ccp_mos_p1_w420_l1500_m1
XCPSA cp0 PBIAS cpm VDD ccp_mos_p1_w8000_l1000_m1
XCPSB cpm PBIAS cp1 VDD ccp_mos_p1_w8000_l350_m2
XCPW cp1 VSS NBIAS VDD ccp_mos_p1_w1000_l700_m1
XRNE VSS VDD rne VSS ccp_mos_n1_w500_l350_m1
XRNSA rne NBIAS rnm VSS ccp_mos_n1_w2000_l2000_m1
XRNSB rnm NBIAS NBIAS VSS ccp_mos_n1_w8000_l500_m2
XR1 s VSS VSS ccp_xres_0p35_l13720_n3
XR2 d VSS VSS ccp_xres_0p35_l14285_n5
.ends ccp_pump_bias

* ccp_xres_0p35_l21730_n8: 8 legs of sky130_fd_pr__res_xhigh_po_0p35, L 21.73 um each (173.84 um in all), 1280124 Ohm at tt 27 C (kit model line)
.subckt ccp_xres_0p35_l21730_n8 A B SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR2 n2 n3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR3 n3 n4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR4 n4 n5 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR5 n5 n6 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR6 n6 n7 SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR7 n7 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=21.73
.ends ccp_xres_0p35_l21730_n8

* ccp_cap_s29725: node capacitor, capm top plate = TOP, met3 bottom plate = BOT
.subckt ccp_cap_s29725 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends ccp_cap_s29725

* ccp_cap_w1000_l1505: node capacitor, capm top plate = TOP, met3 bottom plate = BOT
.subckt ccp_cap_w1000_l1505 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1.505
.ends ccp_cap_w1000_l1505

* ccp_cap_w1000_l5900: node capacitor, capm top plate = TOP, met3 bottom plate = BOT
.subckt ccp_cap_w1000_l5900 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=5.9
.ends ccp_cap_w1000_l5900

* ccp_cap_w1000_l3875: node capacitor, capm top plate = TOP, met3 bottom plate = BOT
.subckt ccp_cap_w1000_l3875 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=3.875
.ends ccp_cap_w1000_l3875

* ccp_pump_n8: current-source pump slices of the 8-node CCP array (study/pump), their bias generator and each node's zero resistor, C1 and C2
.subckt ccp_pump_n8 VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7
XB VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS ccp_pump_bias
X0 VDD VSS UP UPB DN DNB VSS CTRL1 CTRL0 PBIAS NBIAS ccp_pump_e
X1 VDD VSS UP UPB DN DNB CTRL0 CTRL2 CTRL1 PBIAS NBIAS ccp_pump_o
X2 VDD VSS UP UPB DN DNB CTRL1 CTRL3 CTRL2 PBIAS NBIAS ccp_pump_e
X3 VDD VSS UP UPB DN DNB CTRL2 CTRL4 CTRL3 PBIAS NBIAS ccp_pump_o
X4 VDD VSS UP UPB DN DNB CTRL3 CTRL5 CTRL4 PBIAS NBIAS ccp_pump_e
X5 VDD VSS UP UPB DN DNB CTRL4 CTRL6 CTRL5 PBIAS NBIAS ccp_pump_o
X6 VDD VSS UP UPB DN DNB CTRL5 CTRL7 CTRL6 PBIAS NBIAS ccp_pump_e
X7 VDD VSS UP UPB DN DNB CTRL6 VSS CTRL7 PBIAS NBIAS ccp_pump_o
XR0 CTRL0 FLT0 VSS ccp_xres_0p35_l21730_n8
XC10 VSS FLT0 ccp_cap_s29725
XC20 VSS CTRL0 ccp_cap_w1000_l5900
XR1 CTRL1 FLT1 VSS ccp_xres_0p35_l21730_n8
XC11 VSS FLT1 ccp_cap_s29725
XC21 VSS CTRL1 ccp_cap_w1000_l1505
XR2 CTRL2 FLT2 VSS ccp_xres_0p35_l21730_n8
XC12 VSS FLT2 ccp_cap_s29725
XC22 VSS CTRL2 ccp_cap_w1000_l1505
XR3 CTRL3 FLT3 VSS ccp_xres_0p35_l21730_n8
XC13 VSS FLT3 ccp_cap_s29725
XC23 VSS CTRL3 ccp_cap_w1000_l1505
XR4 CTRL4 FLT4 VSS ccp_xres_0p35_l21730_n8
XC14 VSS FLT4 ccp_cap_s29725
XC24 VSS CTRL4 ccp_cap_w1000_l1505
XR5 CTRL5 FLT5 VSS ccp_xres_0p35_l21730_n8
XC15 VSS FLT5 ccp_cap_s29725
XC25 VSS CTRL5 ccp_cap_w1000_l1505
XR6 CTRL6 FLT6 VSS ccp_xres_0p35_l21730_n8
XC16 VSS FLT6 ccp_cap_s29725
XC26 VSS CTRL6 ccp_cap_w1000_l1505
XR7 CTRL7 FLT7 VSS ccp_xres_0p35_l21730_n8
XC17 VSS FLT7 ccp_cap_s29725
XC27 VSS CTRL7 ccp_cap_w1000_l3875
.ends ccp_pump_n8
