* signoff/pex_reduce.awk on nets whose names start with sky130_ (issue 16): an extracted netlist may name a net
* after a kit cell's pin (sky130_fd_sc_hd__inv_2_0/A) or a port so; only the device model (sky130_fd_pr__...) ends
* a device's nodes. R0 and R1 (under RMIN=100) short g.t1 and g.t2 onto the port G; X0 and X1 are then one device
* drawn twice, and C0 and C1 one capacitor. tests/signoff_guards.sh holds the reduced netlist to this.
.subckt blk sky130_in G OUT VSS
X0 sky130_in g.t1 OUT VSS sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=1 l=0.15
X1 sky130_in g.t2 OUT VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=3 ps=3 w=1 l=0.15
X2 OUT sky130_fd_sc_hd__inv_2_0/A sky130_in VSS sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=2 l=0.15
R0 G g.t1 10
R1 g.t1 g.t2 20
R2 sky130_fd_sc_hd__inv_2_0/A a.t1 5
R3 a.t1 OUT 5000
C0 sky130_in VSS 1f
C1 VSS sky130_in 2f
C2 a.t1 VSS 1f
.ends blk
