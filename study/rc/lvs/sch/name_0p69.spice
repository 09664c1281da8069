* study/rc/lvs/sch/name_0p69.spice: the 0.69 um fixed-width device: a W error by name
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po_0p69 l=173.84
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
