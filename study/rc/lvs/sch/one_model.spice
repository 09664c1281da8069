* study/rc/lvs/sch/one_model.spice: one device of the L that gives 1.28 MOhm alone in the model (0.13 % under the legs' sum)
.subckt l1_node_rc node vss sub
XR1 node bot sub sky130_fd_pr__res_xhigh_po_0p35 l=173.62
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
