* study/rc/lvs/sch/legs7.spice: 7 legs of 21.73 um (one leg missing): the summed L is 12.5 % short
.subckt l1_node_rc node vss sub
XR1 node n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XR7 n6 bot sub sky130_fd_pr__res_xhigh_po_0p35 l=21.73
XC1 vss bot sky130_fd_pr__cap_mim_m3_1 w=29.725 l=29.725
.ends
