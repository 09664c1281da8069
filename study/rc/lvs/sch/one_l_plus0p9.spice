* study/rc/lvs/sch/one_l_plus0p9.spice: one device 0.9 % longer than the legs' sum: inside netgen's 1 % tolerance
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po_0p35 l=175.40
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
