* study/rc/lvs/sch/generic_w035.spice: the generic model name with w=0.35
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po w=0.35 l=173.84
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
