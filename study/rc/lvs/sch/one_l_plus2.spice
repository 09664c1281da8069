* study/rc/lvs/sch/one_l_plus2.spice: one device 2 % longer than the legs' sum: must give a property error
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po_0p35 l=177.32
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
