* study/rc/lvs/sch_w500/w500.spice: the 0.5 um legs as Magic extracts them, in one device of the summed L (generic model name)
.subckt l2_node_rc_w500 node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po w=0.5 l=173.84
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
