* study/rc/lvs/sch/cap_plus2.spice: the MiM 2 % wider and longer: must give a property error
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po_0p35 l=173.84
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=30.32 l=30.32
.ends
