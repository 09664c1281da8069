* e3: follower-shifted neighbour on the hand-off switch: N side (even node top, nfet follower) and P side (odd node bottom, pfet follower); cells: study/pump/pump_cells.spice
* Scratch attempt deck (README, Attempts), run by hand at tt 27, ss 85, ff -40, sf -40, fs 85 in a folder holding
* setup.spice (.lib sky130.lib.spice <corner> and .temp) and the included cells file; its echo lines were read by hand.
.include setup.spice
.include pump_cells.spice
Vdd vdd 0 1.2
Vt0 t0 0 1.2
Vt1 t1 0 1.2
Vt2 t2 0 1.2
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
Vv v 0 0.6
XE vdd 0 vdd 0 0 vdd 0 vdd ne pb nb ccp_pump_e
Ve ne v 0
XO vdd 0 vdd 0 0 vdd vdd 0 no pb nb ccp_pump_o
Vo no v 0
Vhi hi 0 1.1
Vlo lo 0 0.2
Vlo2 lo2 0 0.1
Vhi2 hi2 0 0.95
XF1a vdd v sh1a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK1a sh1a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA1a nm1a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC1a n11a nb nm1a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW1a n21a sh1a n11a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN1a d1a vdd n21a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd1a d1a hi 0
XF1b vdd v sh1b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK1b sh1b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA1b nm1b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC1b n11b nb nm1b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW1b n21b sh1b n11b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN1b d1b vdd n21b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd1b d1b lo 0
XF2a vdd v sh2a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK2a sh2a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA2a nm2a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC2a n12a nb nm2a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW2a n22a sh2a n12a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN2a d2a vdd n22a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd2a d2a hi 0
XF2b vdd v sh2b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK2b sh2b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA2b nm2b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC2b n12b nb nm2b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW2b n22b sh2b n12b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN2b d2b vdd n22b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd2b d2b lo 0
XF3a vdd v sh3a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK3a sh3a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA3a nm3a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC3a n13a nb nm3a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW3a n23a sh3a n13a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN3a d3a vdd n23a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd3a d3a hi 0
XF3b vdd v sh3b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK3b sh3b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA3b nm3b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC3b n13b nb nm3b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW3b n23b sh3b n13b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN3b d3b vdd n23b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd3b d3b lo 0
XF4a vdd v sh4a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK4a sh4a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA4a nm4a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC4a n14a nb nm4a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW4a n24a sh4a n14a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN4a d4a vdd n24a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd4a d4a hi 0
XF4b vdd v sh4b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK4b sh4b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA4b nm4b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC4b n14b nb nm4b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW4b n24b sh4b n14b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN4b d4b vdd n24b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd4b d4b lo 0
XF5a vdd v sh5a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK5a sh5a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA5a nm5a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC5a n15a nb nm5a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW5a n25a sh5a n15a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN5a d5a vdd n25a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd5a d5a hi 0
XF5b vdd v sh5b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK5b sh5b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA5b nm5b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC5b n15b nb nm5b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW5b n25b sh5b n15b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN5b d5b vdd n25b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd5b d5b lo 0
XF6a vdd v sh6a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK6a sh6a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA6a nm6a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC6a n16a nb nm6a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW6a n26a sh6a n16a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN6a d6a vdd n26a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd6a d6a hi 0
XF6b vdd v sh6b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XK6b sh6b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA6b nm6b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC6b n16b nb nm6b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW6b n26b sh6b n16b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN6b d6b vdd n26b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd6b d6b lo 0
XF7a vdd v sh7a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK7a sh7a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA7a nm7a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC7a n17a nb nm7a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW7a n27a sh7a n17a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN7a d7a vdd n27a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd7a d7a hi 0
XF7b vdd v sh7b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK7b sh7b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA7b nm7b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC7b n17b nb nm7b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW7b n27b sh7b n17b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN7b d7b vdd n27b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd7b d7b lo 0
XF8a vdd v sh8a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK8a sh8a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA8a nm8a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC8a n18a nb nm8a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW8a n28a sh8a n18a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN8a d8a vdd n28a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd8a d8a hi 0
XF8b vdd v sh8b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK8b sh8b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA8b nm8b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC8b n18b nb nm8b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW8b n28b sh8b n18b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN8b d8b vdd n28b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd8b d8b lo 0
XF9a vdd v sh9a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK9a sh9a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA9a nm9a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC9a n19a nb nm9a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW9a n29a sh9a n19a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN9a d9a vdd n29a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd9a d9a hi 0
XF9b vdd v sh9b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK9b sh9b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA9b nm9b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC9b n19b nb nm9b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW9b n29b sh9b n19b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN9b d9b vdd n29b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd9b d9b lo 0
XF10a vdd v sh10a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK10a sh10a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA10a nm10a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC10a n110a nb nm10a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW10a n210a sh10a n110a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN10a d10a vdd n210a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd10a d10a hi 0
XF10b vdd v sh10b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK10b sh10b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA10b nm10b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC10b n110b nb nm10b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW10b n210b sh10b n110b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN10b d10b vdd n210b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd10b d10b lo 0
XF11a vdd v sh11a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK11a sh11a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA11a nm11a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC11a n111a nb nm11a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW11a n211a sh11a n111a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN11a d11a vdd n211a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd11a d11a hi 0
XF11b vdd v sh11b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK11b sh11b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA11b nm11b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC11b n111b nb nm11b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW11b n211b sh11b n111b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN11b d11b vdd n211b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd11b d11b lo 0
XF12a vdd v sh12a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK12a sh12a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA12a nm12a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC12a n112a nb nm12a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW12a n212a sh12a n112a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN12a d12a vdd n212a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd12a d12a hi 0
XF12b vdd v sh12b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XK12b sh12b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA12b nm12b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC12b n112b nb nm12b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW12b n212b sh12b n112b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN12b d12b vdd n212b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd12b d12b lo 0
XF13a vdd v sh13a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK13a sh13a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA13a nm13a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC13a n113a nb nm13a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW13a n213a sh13a n113a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN13a d13a vdd n213a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd13a d13a hi 0
XF13b vdd v sh13b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK13b sh13b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA13b nm13b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC13b n113b nb nm13b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW13b n213b sh13b n113b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN13b d13b vdd n213b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd13b d13b lo 0
XF14a vdd v sh14a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK14a sh14a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA14a nm14a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC14a n114a nb nm14a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW14a n214a sh14a n114a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN14a d14a vdd n214a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd14a d14a hi 0
XF14b vdd v sh14b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK14b sh14b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA14b nm14b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC14b n114b nb nm14b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW14b n214b sh14b n114b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN14b d14b vdd n214b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd14b d14b lo 0
XF15a vdd v sh15a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK15a sh15a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA15a nm15a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC15a n115a nb nm15a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW15a n215a sh15a n115a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN15a d15a vdd n215a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd15a d15a hi 0
XF15b vdd v sh15b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK15b sh15b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XA15b nm15b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC15b n115b nb nm15b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW15b n215b sh15b n115b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN15b d15b vdd n215b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd15b d15b lo 0
XF16a vdd v sh16a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK16a sh16a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA16a nm16a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC16a n116a nb nm16a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW16a n216a sh16a n116a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN16a d16a vdd n216a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd16a d16a hi 0
XF16b vdd v sh16b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK16b sh16b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA16b nm16b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC16b n116b nb nm16b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW16b n216b sh16b n116b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN16b d16b vdd n216b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd16b d16b lo 0
XF17a vdd v sh17a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK17a sh17a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA17a nm17a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC17a n117a nb nm17a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW17a n217a sh17a n117a 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN17a d17a vdd n217a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd17a d17a hi 0
XF17b vdd v sh17b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK17b sh17b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA17b nm17b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC17b n117b nb nm17b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW17b n217b sh17b n117b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XN17b d17b vdd n217b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd17b d17b lo 0
XF18a vdd v sh18a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK18a sh18a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA18a nm18a nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC18a n118a nb nm18a 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW18a n218a sh18a n118a 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN18a d18a vdd n218a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd18a d18a hi 0
XF18b vdd v sh18b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XK18b sh18b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XA18b nm18b nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XC18b n118b nb nm18b 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
XW18b n218b sh18b n118b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XN18b d18b vdd n218b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Vd18b d18b lo 0
XG1a 0 v sp1a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ1a sp1a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE1a p01a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA1a pm1a pb p01a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB1a p11a pb pm1a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW1a e1a sp1a p11a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve1a e1a lo2 0
XG1b 0 v sp1b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ1b sp1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE1b p01b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA1b pm1b pb p01b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB1b p11b pb pm1b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW1b e1b sp1b p11b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve1b e1b hi2 0
XG2a 0 v sp2a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ2a sp2a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE2a p02a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA2a pm2a pb p02a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB2a p12a pb pm2a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW2a e2a sp2a p12a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve2a e2a lo2 0
XG2b 0 v sp2b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ2b sp2b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE2b p02b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA2b pm2b pb p02b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB2b p12b pb pm2b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW2b e2b sp2b p12b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve2b e2b hi2 0
XG3a 0 v sp3a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ3a sp3a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE3a p03a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA3a pm3a pb p03a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB3a p13a pb pm3a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW3a e3a sp3a p13a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve3a e3a lo2 0
XG3b 0 v sp3b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ3b sp3b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE3b p03b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA3b pm3b pb p03b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB3b p13b pb pm3b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW3b e3b sp3b p13b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve3b e3b hi2 0
XG4a 0 v sp4a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ4a sp4a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE4a p04a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA4a pm4a pb p04a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB4a p14a pb pm4a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW4a e4a sp4a p14a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve4a e4a lo2 0
XG4b 0 v sp4b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ4b sp4b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE4b p04b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA4b pm4b pb p04b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB4b p14b pb pm4b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW4b e4b sp4b p14b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve4b e4b hi2 0
XG5a 0 v sp5a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ5a sp5a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE5a p05a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA5a pm5a pb p05a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB5a p15a pb pm5a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW5a e5a sp5a p15a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve5a e5a lo2 0
XG5b 0 v sp5b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ5b sp5b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE5b p05b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA5b pm5b pb p05b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB5b p15b pb pm5b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW5b e5b sp5b p15b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve5b e5b hi2 0
XG6a 0 v sp6a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ6a sp6a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE6a p06a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA6a pm6a pb p06a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB6a p16a pb pm6a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW6a e6a sp6a p16a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve6a e6a lo2 0
XG6b 0 v sp6b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XJ6b sp6b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE6b p06b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA6b pm6b pb p06b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB6b p16b pb pm6b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW6b e6b sp6b p16b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve6b e6b hi2 0
XG7a 0 v sp7a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ7a sp7a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE7a p07a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA7a pm7a pb p07a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB7a p17a pb pm7a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW7a e7a sp7a p17a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve7a e7a lo2 0
XG7b 0 v sp7b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ7b sp7b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE7b p07b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA7b pm7b pb p07b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB7b p17b pb pm7b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW7b e7b sp7b p17b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve7b e7b hi2 0
XG8a 0 v sp8a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ8a sp8a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE8a p08a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA8a pm8a pb p08a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB8a p18a pb pm8a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW8a e8a sp8a p18a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve8a e8a lo2 0
XG8b 0 v sp8b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ8b sp8b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE8b p08b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA8b pm8b pb p08b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB8b p18b pb pm8b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW8b e8b sp8b p18b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve8b e8b hi2 0
XG9a 0 v sp9a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ9a sp9a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE9a p09a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA9a pm9a pb p09a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB9a p19a pb pm9a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW9a e9a sp9a p19a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve9a e9a lo2 0
XG9b 0 v sp9b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ9b sp9b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE9b p09b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA9b pm9b pb p09b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB9b p19b pb pm9b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW9b e9b sp9b p19b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve9b e9b hi2 0
XG10a 0 v sp10a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ10a sp10a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE10a p010a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA10a pm10a pb p010a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB10a p110a pb pm10a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW10a e10a sp10a p110a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve10a e10a lo2 0
XG10b 0 v sp10b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ10b sp10b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE10b p010b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA10b pm10b pb p010b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB10b p110b pb pm10b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW10b e10b sp10b p110b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve10b e10b hi2 0
XG11a 0 v sp11a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ11a sp11a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE11a p011a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA11a pm11a pb p011a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB11a p111a pb pm11a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW11a e11a sp11a p111a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve11a e11a lo2 0
XG11b 0 v sp11b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ11b sp11b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE11b p011b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA11b pm11b pb p011b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB11b p111b pb pm11b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW11b e11b sp11b p111b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve11b e11b hi2 0
XG12a 0 v sp12a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ12a sp12a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE12a p012a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA12a pm12a pb p012a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB12a p112a pb pm12a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW12a e12a sp12a p112a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve12a e12a lo2 0
XG12b 0 v sp12b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XJ12b sp12b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE12b p012b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA12b pm12b pb p012b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB12b p112b pb pm12b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW12b e12b sp12b p112b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve12b e12b hi2 0
XG13a 0 v sp13a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ13a sp13a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE13a p013a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA13a pm13a pb p013a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB13a p113a pb pm13a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW13a e13a sp13a p113a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve13a e13a lo2 0
XG13b 0 v sp13b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ13b sp13b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE13b p013b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA13b pm13b pb p013b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB13b p113b pb pm13b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW13b e13b sp13b p113b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve13b e13b hi2 0
XG14a 0 v sp14a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ14a sp14a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE14a p014a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA14a pm14a pb p014a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB14a p114a pb pm14a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW14a e14a sp14a p114a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve14a e14a lo2 0
XG14b 0 v sp14b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ14b sp14b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE14b p014b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA14b pm14b pb p014b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB14b p114b pb pm14b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW14b e14b sp14b p114b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve14b e14b hi2 0
XG15a 0 v sp15a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ15a sp15a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE15a p015a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA15a pm15a pb p015a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB15a p115a pb pm15a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW15a e15a sp15a p115a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve15a e15a lo2 0
XG15b 0 v sp15b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ15b sp15b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE15b p015b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA15b pm15b pb p015b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB15b p115b pb pm15b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW15b e15b sp15b p115b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve15b e15b hi2 0
XG16a 0 v sp16a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ16a sp16a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE16a p016a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA16a pm16a pb p016a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB16a p116a pb pm16a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW16a e16a sp16a p116a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve16a e16a lo2 0
XG16b 0 v sp16b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ16b sp16b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE16b p016b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA16b pm16b pb p016b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB16b p116b pb pm16b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW16b e16b sp16b p116b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
Ve16b e16b hi2 0
XG17a 0 v sp17a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ17a sp17a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE17a p017a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA17a pm17a pb p017a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB17a p117a pb pm17a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW17a e17a sp17a p117a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve17a e17a lo2 0
XG17b 0 v sp17b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ17b sp17b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE17b p017b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA17b pm17b pb p017b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB17b p117b pb pm17b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW17b e17b sp17b p117b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
Ve17b e17b hi2 0
XG18a 0 v sp18a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ18a sp18a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE18a p018a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA18a pm18a pb p018a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB18a p118a pb pm18a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW18a e18a sp18a p118a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve18a e18a lo2 0
XG18b 0 v sp18b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XJ18b sp18b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
XPE18b p018b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA18b pm18b pb p018b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB18b p118b pb pm18b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW18b e18b sp18b p118b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7
Ve18b e18b hi2 0
.control
set num_threads=1
op
let icp = i(ve)
dc Vv 0 1.2 0.005
let a = i(ve)/op1.icp
let b = -i(vo)/op1.icp
let s = a - i(vd1a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd1b)[240]/op1.icp
let inc2 = -i(vd1a)[240]/op1.icp
echo "N1 N F4/0.35 K0.5/2 W1 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd2a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd2b)[240]/op1.icp
let inc2 = -i(vd2a)[240]/op1.icp
echo "N2 N F4/0.35 K0.5/2 W2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd3a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd3b)[240]/op1.icp
let inc2 = -i(vd3a)[240]/op1.icp
echo "N3 N F4/0.35 K0.5/2 W4 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd4a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd4b)[240]/op1.icp
let inc2 = -i(vd4a)[240]/op1.icp
echo "N4 N F4/0.35 K1/2 W1 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd5a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd5b)[240]/op1.icp
let inc2 = -i(vd5a)[240]/op1.icp
echo "N5 N F4/0.35 K1/2 W2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd6a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd6b)[240]/op1.icp
let inc2 = -i(vd6a)[240]/op1.icp
echo "N6 N F4/0.35 K1/2 W4 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd7a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd7b)[240]/op1.icp
let inc2 = -i(vd7a)[240]/op1.icp
echo "N7 N F2/0.35 K0.5/2 W1 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd8a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd8b)[240]/op1.icp
let inc2 = -i(vd8a)[240]/op1.icp
echo "N8 N F2/0.35 K0.5/2 W2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd9a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd9b)[240]/op1.icp
let inc2 = -i(vd9a)[240]/op1.icp
echo "N9 N F2/0.35 K0.5/2 W4 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd10a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd10b)[240]/op1.icp
let inc2 = -i(vd10a)[240]/op1.icp
echo "N10 N F2/0.35 K1/2 W1 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd11a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd11b)[240]/op1.icp
let inc2 = -i(vd11a)[240]/op1.icp
echo "N11 N F2/0.35 K1/2 W2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd12a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd12b)[240]/op1.icp
let inc2 = -i(vd12a)[240]/op1.icp
echo "N12 N F2/0.35 K1/2 W4 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd13a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd13b)[240]/op1.icp
let inc2 = -i(vd13a)[240]/op1.icp
echo "N13 N F0.42/1 K0.5/2 W1 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd14a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd14b)[240]/op1.icp
let inc2 = -i(vd14a)[240]/op1.icp
echo "N14 N F0.42/1 K0.5/2 W2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd15a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd15b)[240]/op1.icp
let inc2 = -i(vd15a)[240]/op1.icp
echo "N15 N F0.42/1 K0.5/2 W4 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd16a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd16b)[240]/op1.icp
let inc2 = -i(vd16a)[240]/op1.icp
echo "N16 N F0.42/1 K1/2 W1 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd17a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd17b)[240]/op1.icp
let inc2 = -i(vd17a)[240]/op1.icp
echo "N17 N F0.42/1 K1/2 W2 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = a - i(vd18a)/op1.icp
let sm = s[60,240]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = -i(vd18b)[240]/op1.icp
let inc2 = -i(vd18a)[240]/op1.icp
echo "N18 N F0.42/1 K1/2 W4 max $&mx min $&mn inc_node0.2 $&inc inc_node1.1 $&inc2"
let s = b + i(ve1a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve1b)[0]/op1.icp
let inc2 = i(ve1a)[0]/op1.icp
echo "P1 P F8/0.35 K0.5/2 W1/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve2a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve2b)[0]/op1.icp
let inc2 = i(ve2a)[0]/op1.icp
echo "P2 P F8/0.35 K0.5/2 W2/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve3a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve3b)[0]/op1.icp
let inc2 = i(ve3a)[0]/op1.icp
echo "P3 P F8/0.35 K0.5/2 W4/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve4a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve4b)[0]/op1.icp
let inc2 = i(ve4a)[0]/op1.icp
echo "P4 P F8/0.35 K1/2 W1/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve5a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve5b)[0]/op1.icp
let inc2 = i(ve5a)[0]/op1.icp
echo "P5 P F8/0.35 K1/2 W2/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve6a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve6b)[0]/op1.icp
let inc2 = i(ve6a)[0]/op1.icp
echo "P6 P F8/0.35 K1/2 W4/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve7a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve7b)[0]/op1.icp
let inc2 = i(ve7a)[0]/op1.icp
echo "P7 P F4/0.35 K0.5/2 W1/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve8a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve8b)[0]/op1.icp
let inc2 = i(ve8a)[0]/op1.icp
echo "P8 P F4/0.35 K0.5/2 W2/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve9a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve9b)[0]/op1.icp
let inc2 = i(ve9a)[0]/op1.icp
echo "P9 P F4/0.35 K0.5/2 W4/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve10a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve10b)[0]/op1.icp
let inc2 = i(ve10a)[0]/op1.icp
echo "P10 P F4/0.35 K1/2 W1/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve11a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve11b)[0]/op1.icp
let inc2 = i(ve11a)[0]/op1.icp
echo "P11 P F4/0.35 K1/2 W2/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve12a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve12b)[0]/op1.icp
let inc2 = i(ve12a)[0]/op1.icp
echo "P12 P F4/0.35 K1/2 W4/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve13a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve13b)[0]/op1.icp
let inc2 = i(ve13a)[0]/op1.icp
echo "P13 P F1/1 K0.5/2 W1/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve14a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve14b)[0]/op1.icp
let inc2 = i(ve14a)[0]/op1.icp
echo "P14 P F1/1 K0.5/2 W2/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve15a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve15b)[0]/op1.icp
let inc2 = i(ve15a)[0]/op1.icp
echo "P15 P F1/1 K0.5/2 W4/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve16a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve16b)[0]/op1.icp
let inc2 = i(ve16a)[0]/op1.icp
echo "P16 P F1/1 K1/2 W1/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve17a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve17b)[0]/op1.icp
let inc2 = i(ve17a)[0]/op1.icp
echo "P17 P F1/1 K1/2 W2/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
let s = b + i(ve18a)/op1.icp
let sm = s[0,180]
let mx = vecmax(sm)
let mn = vecmin(sm)
let inc = i(ve18b)[0]/op1.icp
let inc2 = i(ve18a)[0]/op1.icp
echo "P18 P F1/1 K1/2 W4/0.7 max $&mx min $&mn inc_node0.95 $&inc inc_node0.1 $&inc2"
.endc
.end
