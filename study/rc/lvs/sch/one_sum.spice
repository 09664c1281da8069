* study/rc/lvs/sch/one_sum.spice: one device of the legs' summed L (netgen adds L in series)
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po_0p35 l=173.84
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
