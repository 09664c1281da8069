* xhr_length: the length of a 0.35 um res_xhigh_po_0p35 that the model puts at 1.28 MOhm (tt 27 C), read with
* 64 mV across it at the node's mid-rail (0.6 V), substrate at VSS: R at L = 100 and 200 um, the straight line
* between them solved for 1.28 MOhm, then R at the rounded length 173.62 um (the length pump_iv uses).
.include setup.spice
Vb b 0 0.6
Va1 a1 0 0.664
Va2 a2 0 0.664
Va3 a3 0 0.664
XR1 a1 b 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 a2 b 0 sky130_fd_pr__res_xhigh_po_0p35 l=200
XR3 a3 b 0 sky130_fd_pr__res_xhigh_po_0p35 l=173.62
.control
set num_threads=1
op
let r100 = 0.064/(-i(va1))/1e6
let r200 = 0.064/(-i(va2))/1e6
let slope = (r200 - r100)/100
let lfit = 100 + (1.28 - r100)/slope
let r17362 = 0.064/(-i(va3))/1e6
echo "RESULT r_L100_MOhm $&r100"
echo "RESULT r_L200_MOhm $&r200"
let opu = 1e6*slope
echo "RESULT ohm_per_um $&opu"
echo "RESULT length_for_1.28MOhm_um $&lfit"
echo "RESULT r_L173.62_MOhm $&r17362"
echo "RESULT end 1"
.endc
.end
