* pfd_div8: PFD, divide-by-8 and pump drivers of sky130_fd_sc_hd cells (by reference; the kit's SPICE defines them)
.subckt pfd_div8 VDD VSS REF CKV FB UP UPB DN DNB
XDIV0 CKV q0n VSS VSS VDD VDD XDIV0_Q q0n sky130_fd_sc_hd__dfxbp_1
XDIV1 q0n q1n VSS VSS VDD VDD XDIV1_Q q1n sky130_fd_sc_hd__dfxbp_1
XDIV2 q1n q2n VSS VSS VDD VDD q2 q2n sky130_fd_sc_hd__dfxbp_1
XFB q2 VSS VSS VDD VDD FB sky130_fd_sc_hd__buf_8
XTIE VSS VSS VDD VDD tie_hi XTIE_LO sky130_fd_sc_hd__conb_1
XFUP REF tie_hi rst_b VSS VSS VDD VDD upq upqn sky130_fd_sc_hd__dfrbp_1
XFDN FB tie_hi rst_b VSS VSS VDD VDD dnq dnqn sky130_fd_sc_hd__dfrbp_1
XRST UP DN VSS VSS VDD VDD rst_b sky130_fd_sc_hd__nand2_1
XUP upqn VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2
XUPB upq VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_8
XDN dnqn VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_2
XDNB dnq VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_8
.ends pfd_div8
