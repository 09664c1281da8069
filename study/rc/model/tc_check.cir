* study/rc/model/tc_check.cir: does ngspice apply a .model's tc1 to a resistor whose value is an expression of a
* node voltage (as the kit's sky130_fd_pr__res_xhigh_po body is: r = {rbody*(... v(t1,t2) ...)} with model resbody)?
*  ra: expression of v() + model tc1;  rb: plain value + model tc1;  rc: expression of v() + instance tc1.
* No kit model is loaded. run: ngspice -b tc_check.cir at .temp -40 and 125 (run.sh does both).
.temp @TEMP@
.model rm r tc1=-1.47e-3 tnom=25
v1 a 0 0.01
r1 a 0 rm r={1e6*(1+0*abs(v(a)))}
v2 b 0 0.01
r2 b 0 rm r=1e6
v3 c 0 0.01
r3 c 0 r={1e6*(1+0*abs(v(c)))} tc1=-1.47e-3
.control
set num_threads=1
set numdgt=8
op
let tc_ra = -0.01/i(v1)
let tc_rb = -0.01/i(v2)
let tc_rc = -0.01/i(v3)
print tc_ra tc_rb tc_rc
quit
.endc
.end
