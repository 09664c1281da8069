* ccp_pump_n8 written by ccpc 0.1.0 (OverLockCheck). N=8 (the pump study's slices; bias generator not joined yet)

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

* ccp_mos_n1_w500_l350_m1: sky130_fd_pr__nfet_01v8_lvt chain S - G0 - D, W 0.5 um, L 0.35 um, 1 in parallel
.subckt ccp_mos_n1_w500_l350_m1 S G0 D B
XM0_0 D G0 S B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
.ends ccp_mos_n1_w500_l350_m1

* ccp_pump_e: current-source pump slice (study/pump), even slice: P half = UP pump (PE gate UPB, PW gate LEFT), N half = DN pump (NE gate DN, NW gate RIGHT); self-cascode sources on PBIAS / NBIAS
.subckt ccp_pump_e VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS
XPE VDD UPB p0 VDD ccp_mos_p1_w420_l1500_m1
XPSA p0 PBIAS pm VDD ccp_mos_p1_w8000_l1000_m1
XPSB pm PBIAS p1 VDD ccp_mos_p1_w8000_l350_m2
XPW p1 LEFT NODE VDD ccp_mos_p1_w1000_l700_m1
XNSA VSS NBIAS nm VSS ccp_mos_n1_w2000_l2000_m1
XNSB nm NBIAS n1 VSS ccp_mos_n1_w8000_l500_m2
XNW n1 RIGHT n2 VSS ccp_mos_n1_w1000_l350_m1
XNE n2 DN NODE VSS ccp_mos_n1_w500_l350_m1
.ends ccp_pump_e

* ccp_pump_o: current-source pump slice (study/pump), odd slice: N half = UP pump (NE gate UP, NW gate LEFT), P half = DN pump (PE gate DNB, PW gate RIGHT); self-cascode sources on PBIAS / NBIAS
.subckt ccp_pump_o VDD VSS UP UPB DN DNB LEFT RIGHT NODE PBIAS NBIAS
XPE VDD DNB p0 VDD ccp_mos_p1_w420_l1500_m1
XPSA p0 PBIAS pm VDD ccp_mos_p1_w8000_l1000_m1
XPSB pm PBIAS p1 VDD ccp_mos_p1_w8000_l350_m2
XPW p1 RIGHT NODE VDD ccp_mos_p1_w1000_l700_m1
XNSA VSS NBIAS nm VSS ccp_mos_n1_w2000_l2000_m1
XNSB nm NBIAS n1 VSS ccp_mos_n1_w8000_l500_m2
XNW n1 LEFT n2 VSS ccp_mos_n1_w1000_l350_m1
XNE n2 UP NODE VSS ccp_mos_n1_w500_l350_m1
.ends ccp_pump_o

* ccp_pump_n8: current-source pump slices of the 8-node CCP array (study/pump); TEMPORARY form without the bias generator: PBIAS and NBIAS are ports
.subckt ccp_pump_n8 VDD VSS UP UPB DN DNB CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7 PBIAS NBIAS
X0 VDD VSS UP UPB DN DNB VSS CTRL1 CTRL0 PBIAS NBIAS ccp_pump_e
X1 VDD VSS UP UPB DN DNB CTRL0 CTRL2 CTRL1 PBIAS NBIAS ccp_pump_o
X2 VDD VSS UP UPB DN DNB CTRL1 CTRL3 CTRL2 PBIAS NBIAS ccp_pump_e
X3 VDD VSS UP UPB DN DNB CTRL2 CTRL4 CTRL3 PBIAS NBIAS ccp_pump_o
X4 VDD VSS UP UPB DN DNB CTRL3 CTRL5 CTRL4 PBIAS NBIAS ccp_pump_e
X5 VDD VSS UP UPB DN DNB CTRL4 CTRL6 CTRL5 PBIAS NBIAS ccp_pump_o
X6 VDD VSS UP UPB DN DNB CTRL5 CTRL7 CTRL6 PBIAS NBIAS ccp_pump_e
X7 VDD VSS UP UPB DN DNB CTRL6 VSS CTRL7 PBIAS NBIAS ccp_pump_o
.ends ccp_pump_n8
