* OverLockCheck, issue 15 item 1 (soft hand-off, design study, schematic level): the pump slice of study/pump with a
* level-shifted neighbour on its N hand-off switch, and study/pump's bias generator (copied unchanged below).
* Devices: sky130A nfet_01v8_lvt / pfet_01v8_lvt (L >= 0.35 um) and res_xhigh_po_0p35. No ideal element.
* W and L in um; multipliers only on kit devices (study/pump README, "Simulator notes").
*
* What changed against study/pump's ccp_pump_e / ccp_pump_o:
*  - every slice carries a source follower on its own node, SHN = NODE - VGS (ccp_hshift: nfet 4/0.35 from VDD,
*    sunk by an nfet 0.5/2 on NBIAS, about 0.2-0.3 uA); SHN, not the node, gates the neighbours' N hand-off switches;
*  - the N hand-off switch NW is 4/0.35 (was 1/0.35), so that it still passes the full current when its gate is at
*    SHN of a done neighbour (VDD - VGS, about 0.6-0.7 V) and the node is at 0.2 V.
*  The P halves and P switches are the study's (their gates are the neighbours' nodes, as before).
* Ports: LEFT / RIGHT as in the array, but a neighbour's N-switch gate is that neighbour's SHN:
*  even slice k: LEFT = NODE(k-1) (P switch, UP), RIGHT = SHN(k+1) (N switch, DN)
*  odd slice k:  LEFT = SHN(k-1) (N switch, UP),  RIGHT = NODE(k+1) (P switch, DN)
*  array ends as today: slice 0 LEFT = VSS, slice N-1 (odd) RIGHT = VSS.

* level shifter: SHN follows NODE one nfet VGS down (gate only on NODE: no load on the node)
.subckt ccp_hshift VDD VSS NODE SHN NBIAS
XF VDD NODE SHN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK SHN NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
.ends ccp_hshift

.subckt ccp_hpump_e VDD VSS UP UPB DN DNB LEFT RIGHT NODE SHN PBIAS NBIAS
XPE p0 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPSA pm PBIAS p0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPSB p1 PBIAS pm VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW NODE LEFT p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XNSA nm NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XNSB n1 NBIAS nm VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XNW n2 RIGHT n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XNE NODE DN n2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XSH VDD VSS NODE SHN NBIAS ccp_hshift
.ends ccp_hpump_e

.subckt ccp_hpump_o VDD VSS UP UPB DN DNB LEFT RIGHT NODE SHN PBIAS NBIAS
XPE p0 DNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPSA pm PBIAS p0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPSB p1 PBIAS pm VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW NODE RIGHT p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XNSA nm NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XNSB n1 NBIAS nm VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XNW n2 LEFT n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XNE NODE UP n2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XSH VDD VSS NODE SHN NBIAS ccp_hshift
.ends ccp_hpump_o

* ---------------------------------------------------------------------------------------------------------------
* (copied from study/pump/pump_cells.spice, unchanged)
* Bias generator, one for the array. TRIM3..TRIM0 = binary code (static, full swing), Icp = (1 + code) units of
* I(NR)/8; code 7 = 8 units = 1.0 uA at tt 27 C. PBIAS and NBIAS go to every slice.
*
*  I_p  = n UT ln 8 / R1                      (PTAT core, weak inversion)
*  I_R2 = VGS(ND) / R2 = 10 (I_p/2) - I(ND)   (CTAT: ND and R2 share ten PTAT units at node d)
*  I(NR) = 12 (I_p/2) - I(ND) = (I_p) + VGS(ND)/R2
* Both terms are a voltage over an xhrpoly resistor, so Icp x R(zero) = V x R(zero)/R(bias) holds to the bias
* voltage's spread: a PTAT and a CTAT part weighted to cancel over -40..125 C.
.subckt ccp_pump_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 PBIAS NBIAS
* PTAT core: N1 diode (1x), N2 (8x) over R1, P1:P2 mirror (one unit = W 0.5 / L 2, I_p/2)
XP1 a b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=2
XP2 b b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=2
XN1 a a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2 b a s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
XR1 s VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=41.1
* CTAT branch: ten PTAT units into d, shared by the diode ND and R2 (no loop, nothing to compensate)
XQK d b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=10
XND d d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XR2 d VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=71.3
* sum at r: twelve PTAT units in, a copy of I(ND) out, into the DAC's reference diode NR (8 units)
XQJ r b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 m=12
XNC r d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XNRA nrm r r0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 m=8
XNRB r r nrm VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=8
XSR r0 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8
* start-up: a ratioed inverter on a (weak long P, strong N) drives the injector SI from VDD into a;
* with the core running, a = VGS(N1) >= 0.3 V pulls x to a few tens of mV and SI is off (VGS < 0)
XSP x a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XSN x a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XSI VDD x a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* 4-bit binary DAC: legs of 1 (always on), 1, 2, 4, 8 units, each unit a self-cascode N (0.42/2 under 1.68/0.5)
* with its switch in the source (gate = bit, VGS = VDD when on, nfet leakage when off); the legs sum into PBIAS
XL0A l0m r q0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XL0B PBIAS r l0m VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
XK0 q0 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XL1A l1m r q1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XL1B PBIAS r l1m VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
XK1 q1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XL2A l2m r q2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 m=2
XL2B PBIAS r l2m VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=2
XK2 q2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2
XL3A l3m r q3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 m=4
XL3B PBIAS r l3m VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=4
XK3 q3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=4
XL4A l4m r q4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 m=8
XL4B PBIAS r l4m VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 m=8
XK4 q4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8
* PBIAS: a slice's P source, diode-connected, under a replica of its enable (gate at VSS)
XRPE rp0 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XRPSA rpm PBIAS rp0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XRPSB PBIAS PBIAS rpm VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
* NBIAS: a replica of a slice's whole P half (enable and switch on) feeds a slice's N source, diode-connected
XCPE cp0 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XCPSA cpm PBIAS cp0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XCPSB cp1 PBIAS cpm VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XCPW NBIAS VSS cp1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XRNSA rnm NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XRNSB NBIAS NBIAS rnm VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
.ends ccp_pump_bias
