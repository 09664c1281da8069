* study/rc/model/fit.cir: sky130_fd_pr__res_xhigh_po_0p35 against its drawn length L at tt, 27 C
* (model set: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt; one load).
* Four lengths show the model's straight line R = k*L + b (k: the body per um, b: the two heads less the body of
* the model's 0.0592 um length offset); run.sh solves L for the target from it. The resistor sits at the loop
* node's 0.6 V common mode with its substrate terminal at 0 V, 10 mV across it. Two MiM sides give the MiM's line.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
vcm cm 0 0.6
vd1 a1 cm 0.01
vd2 a2 cm 0.01
vd3 a3 cm 0.01
vd4 a4 cm 0.01
xr1 a1 cm 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
xr2 a2 cm 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
xr3 a3 cm 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
xr4 a4 cm 0 sky130_fd_pr__res_xhigh_po_0p35 l=200
* cap_mim_m3_1 at two sides: sqrt(C) is a straight line in W=L (C = ca (W + dw)^2 in the model)
vc1 t1 0 dc 0 ac 1
xc1 t1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vc2 t2 0 dc 0 ac 1
xc2 t2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.control
set num_threads=1
set numdgt=12
op
let fit_r_20 = -0.01/i(vd1)
let fit_r_50 = -0.01/i(vd2)
let fit_r_100 = -0.01/i(vd3)
let fit_r_200 = -0.01/i(vd4)
print fit_r_20 fit_r_50 fit_r_100 fit_r_200
ac lin 1 1e6 1e6
let fit_c_10 = mag(i(vc1))/(2*pi*1e6)
let fit_c_30 = mag(i(vc2))/(2*pi*1e6)
print fit_c_10 fit_c_30
quit
.endc
.end
