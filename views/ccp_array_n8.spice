* ccp_array_n8 written by ccpc 0.1.0 (OverLockCheck). N=8 trim=0.5 um cap=10 um

* ccp_nstack_w500: rail - switch (gate GSW) - enable (gate GEN) - OUT
.subckt ccp_nstack_w500 RAIL GSW GEN OUT B
XSW mid GSW RAIL B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XEN OUT GEN mid B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3
.ends ccp_nstack_w500

* ccp_pstack_w1800: rail - switch (gate GSW) - enable (gate GEN) - OUT
.subckt ccp_pstack_w1800 RAIL GSW GEN OUT B
XSW mid GSW RAIL B sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35
XEN OUT GEN mid B sky130_fd_pr__pfet_01v8_lvt w=1.8 l=3
.ends ccp_pstack_w1800

* ccp_cap_s10000: node capacitor, capm top plate = TOP, met3 bottom plate = BOT
.subckt ccp_cap_s10000 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ccp_cap_s10000

* ccp_slice_e: one CCP node (even slice)
.subckt ccp_slice_e VDD VSS UP UPB DN DNB LEFT RIGHT NODE
XP VDD LEFT UPB NODE VDD ccp_pstack_w1800
XN VSS RIGHT DN NODE VSS ccp_nstack_w500
XC VSS NODE ccp_cap_s10000
.ends ccp_slice_e

* ccp_slice_o: one CCP node (odd slice)
.subckt ccp_slice_o VDD VSS UP UPB DN DNB LEFT RIGHT NODE
XN VSS LEFT UP NODE VSS ccp_nstack_w500
XP VDD RIGHT DNB NODE VDD ccp_pstack_w1800
XC VSS NODE ccp_cap_s10000
.ends ccp_slice_o

* ccp_array_n8: cascaded charge-pump array, 8 nodes, inverting thermometer code
.subckt ccp_array_n8 VDD VSS UP UPB DN DNB CTRL0 CTRL1 CTRL2 CTRL3 CTRL4 CTRL5 CTRL6 CTRL7
X0 VDD VSS UP UPB DN DNB VSS CTRL1 CTRL0 ccp_slice_e
X1 VDD VSS UP UPB DN DNB CTRL0 CTRL2 CTRL1 ccp_slice_o
X2 VDD VSS UP UPB DN DNB CTRL1 CTRL3 CTRL2 ccp_slice_e
X3 VDD VSS UP UPB DN DNB CTRL2 CTRL4 CTRL3 ccp_slice_o
X4 VDD VSS UP UPB DN DNB CTRL3 CTRL5 CTRL4 ccp_slice_e
X5 VDD VSS UP UPB DN DNB CTRL4 CTRL6 CTRL5 ccp_slice_o
X6 VDD VSS UP UPB DN DNB CTRL5 CTRL7 CTRL6 ccp_slice_e
X7 VDD VSS UP UPB DN DNB CTRL6 VSS CTRL7 ccp_slice_o
.ends ccp_array_n8
