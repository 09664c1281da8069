* e5: P side: incoming even P half whose P-source current is stolen to VSS by an nfet gated by SHP(odd node) = node + VSG(pfet follower); cells: handoff_cells.spice
* Scratch attempt deck (README, Attempts), run by hand at tt 27, ss 85, ff -40, sf -40, fs 85 in a folder holding
* setup.spice (.lib sky130.lib.spice <corner> and .temp) and the included cells file; its echo lines were read by hand.
.include setup.spice
.include handoff_cells.spice
Vdd vdd 0 1.2
Vt0 t0 0 1.2
Vt1 t1 0 1.2
Vt2 t2 0 1.2
Vt3 t3 0 0
XB vdd 0 t0 t1 t2 t3 pb nb ccp_pump_bias
XSV vdd 0 vdd shv nb ccp_hshift
XR vdd 0 vdd 0 0 vdd 0 shv nr sr pb nb ccp_hpump_e
Vr nr 0 0.6
Vv v 0 0.6
* outgoing odd k+1 (UP = N half), LEFT = SHN(VDD), RIGHT = 0
XO vdd 0 vdd 0 0 vdd shv 0 no so pb nb ccp_hpump_o
Vo no v 0
Vlo lo 0 0.1
Vhi hi 0 0.95
V02 v02 0 0.2
XF1a 0 v sp1a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK1a sp1a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE1a p01a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA1a pm1a pb p01a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB1a p11a pb pm1a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW1a e1a v p11a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST1a p11a sp1a st1a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE1a st1a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve1a e1a lo 0
XF1b 0 v sp1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK1b sp1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE1b p01b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA1b pm1b pb p01b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB1b p11b pb pm1b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW1b e1b v p11b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST1b p11b sp1b st1b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE1b st1b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve1b e1b hi 0
XF1c 0 v sp1c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK1c sp1c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE1c p01c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA1c pm1c pb p01c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB1c p11c pb pm1c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW1c e1c v p11c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST1c p11c sp1c st1c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE1c st1c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve1c e1c v02 0
XF2a 0 v sp2a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK2a sp2a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE2a p02a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA2a pm2a pb p02a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB2a p12a pb pm2a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW2a e2a v p12a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST2a p12a sp2a st2a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE2a st2a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve2a e2a lo 0
XF2b 0 v sp2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK2b sp2b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE2b p02b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA2b pm2b pb p02b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB2b p12b pb pm2b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW2b e2b v p12b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST2b p12b sp2b st2b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE2b st2b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve2b e2b hi 0
XF2c 0 v sp2c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK2c sp2c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE2c p02c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA2c pm2c pb p02c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB2c p12c pb pm2c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW2c e2c v p12c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST2c p12c sp2c st2c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE2c st2c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve2c e2c v02 0
XF3a 0 v sp3a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK3a sp3a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE3a p03a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA3a pm3a pb p03a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB3a p13a pb pm3a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW3a e3a v p13a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST3a p13a sp3a st3a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE3a st3a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve3a e3a lo 0
XF3b 0 v sp3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK3b sp3b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE3b p03b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA3b pm3b pb p03b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB3b p13b pb pm3b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW3b e3b v p13b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST3b p13b sp3b st3b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE3b st3b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve3b e3b hi 0
XF3c 0 v sp3c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK3c sp3c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE3c p03c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA3c pm3c pb p03c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB3c p13c pb pm3c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW3c e3c v p13c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST3c p13c sp3c st3c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE3c st3c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve3c e3c v02 0
XF4a 0 v sp4a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK4a sp4a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE4a p04a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA4a pm4a pb p04a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB4a p14a pb pm4a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW4a e4a v p14a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST4a p14a sp4a st4a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE4a st4a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve4a e4a lo 0
XF4b 0 v sp4b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK4b sp4b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE4b p04b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA4b pm4b pb p04b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB4b p14b pb pm4b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW4b e4b v p14b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST4b p14b sp4b st4b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE4b st4b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve4b e4b hi 0
XF4c 0 v sp4c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK4c sp4c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE4c p04c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA4c pm4c pb p04c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB4c p14c pb pm4c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW4c e4c v p14c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST4c p14c sp4c st4c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE4c st4c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve4c e4c v02 0
XF5a 0 v sp5a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK5a sp5a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE5a p05a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA5a pm5a pb p05a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB5a p15a pb pm5a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW5a e5a v p15a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST5a p15a sp5a st5a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE5a st5a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve5a e5a lo 0
XF5b 0 v sp5b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK5b sp5b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE5b p05b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA5b pm5b pb p05b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB5b p15b pb pm5b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW5b e5b v p15b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST5b p15b sp5b st5b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE5b st5b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve5b e5b hi 0
XF5c 0 v sp5c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK5c sp5c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE5c p05c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA5c pm5c pb p05c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB5c p15c pb pm5c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW5c e5c v p15c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST5c p15c sp5c st5c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE5c st5c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve5c e5c v02 0
XF6a 0 v sp6a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK6a sp6a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE6a p06a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA6a pm6a pb p06a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB6a p16a pb pm6a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW6a e6a v p16a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST6a p16a sp6a st6a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE6a st6a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve6a e6a lo 0
XF6b 0 v sp6b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK6b sp6b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE6b p06b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA6b pm6b pb p06b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB6b p16b pb pm6b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW6b e6b v p16b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST6b p16b sp6b st6b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE6b st6b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve6b e6b hi 0
XF6c 0 v sp6c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XK6c sp6c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE6c p06c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA6c pm6c pb p06c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB6c p16c pb pm6c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW6c e6c v p16c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST6c p16c sp6c st6c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE6c st6c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve6c e6c v02 0
XF7a 0 v sp7a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK7a sp7a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE7a p07a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA7a pm7a pb p07a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB7a p17a pb pm7a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW7a e7a v p17a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST7a p17a sp7a st7a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE7a st7a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve7a e7a lo 0
XF7b 0 v sp7b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK7b sp7b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE7b p07b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA7b pm7b pb p07b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB7b p17b pb pm7b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW7b e7b v p17b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST7b p17b sp7b st7b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE7b st7b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve7b e7b hi 0
XF7c 0 v sp7c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK7c sp7c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE7c p07c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA7c pm7c pb p07c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB7c p17c pb pm7c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW7c e7c v p17c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST7c p17c sp7c st7c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE7c st7c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve7c e7c v02 0
XF8a 0 v sp8a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK8a sp8a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE8a p08a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA8a pm8a pb p08a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB8a p18a pb pm8a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW8a e8a v p18a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST8a p18a sp8a st8a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE8a st8a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve8a e8a lo 0
XF8b 0 v sp8b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK8b sp8b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE8b p08b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA8b pm8b pb p08b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB8b p18b pb pm8b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW8b e8b v p18b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST8b p18b sp8b st8b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE8b st8b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve8b e8b hi 0
XF8c 0 v sp8c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK8c sp8c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE8c p08c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA8c pm8c pb p08c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB8c p18c pb pm8c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW8c e8c v p18c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST8c p18c sp8c st8c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE8c st8c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve8c e8c v02 0
XF9a 0 v sp9a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK9a sp9a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE9a p09a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA9a pm9a pb p09a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB9a p19a pb pm9a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW9a e9a v p19a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST9a p19a sp9a st9a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE9a st9a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve9a e9a lo 0
XF9b 0 v sp9b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK9b sp9b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE9b p09b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA9b pm9b pb p09b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB9b p19b pb pm9b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW9b e9b v p19b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST9b p19b sp9b st9b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE9b st9b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve9b e9b hi 0
XF9c 0 v sp9c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK9c sp9c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
XPE9c p09c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA9c pm9c pb p09c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB9c p19c pb pm9c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW9c e9c v p19c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST9c p19c sp9c st9c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE9c st9c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve9c e9c v02 0
XF10a 0 v sp10a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK10a sp10a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE10a p010a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA10a pm10a pb p010a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB10a p110a pb pm10a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW10a e10a v p110a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST10a p110a sp10a st10a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE10a st10a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve10a e10a lo 0
XF10b 0 v sp10b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK10b sp10b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE10b p010b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA10b pm10b pb p010b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB10b p110b pb pm10b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW10b e10b v p110b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST10b p110b sp10b st10b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE10b st10b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve10b e10b hi 0
XF10c 0 v sp10c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK10c sp10c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE10c p010c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA10c pm10c pb p010c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB10c p110c pb pm10c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW10c e10c v p110c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST10c p110c sp10c st10c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
XSE10c st10c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve10c e10c v02 0
XF11a 0 v sp11a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK11a sp11a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE11a p011a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA11a pm11a pb p011a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB11a p111a pb pm11a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW11a e11a v p111a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST11a p111a sp11a st11a 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE11a st11a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve11a e11a lo 0
XF11b 0 v sp11b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK11b sp11b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE11b p011b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA11b pm11b pb p011b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB11b p111b pb pm11b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW11b e11b v p111b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST11b p111b sp11b st11b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE11b st11b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve11b e11b hi 0
XF11c 0 v sp11c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK11c sp11c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE11c p011c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA11c pm11c pb p011c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB11c p111c pb pm11c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW11c e11c v p111c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST11c p111c sp11c st11c 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
XSE11c st11c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve11c e11c v02 0
XF12a 0 v sp12a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK12a sp12a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE12a p012a 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA12a pm12a pb p012a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB12a p112a pb pm12a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW12a e12a v p112a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST12a p112a sp12a st12a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE12a st12a vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve12a e12a lo 0
XF12b 0 v sp12b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK12b sp12b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE12b p012b 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA12b pm12b pb p012b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB12b p112b pb pm12b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW12b e12b v p112b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST12b p112b sp12b st12b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE12b st12b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve12b e12b hi 0
XF12c 0 v sp12c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XK12c sp12c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XPE12c p012c 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPA12c pm12c pb p012c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XPB12c p112c pb pm12c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
XPW12c e12c v p112c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7
XST12c p112c sp12c st12c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2
XSE12c st12c vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Ve12c e12c v02 0
.control
set num_threads=1
op
let icp = i(vr)
dc Vv 0 1.2 0.005
let b = -i(vo)/op1.icp
let s = b + i(ve1a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve1b)[0]/op1.icp
let r02 = i(ve1c)[0]/op1.icp
echo "S1 F1/1 K0.5/2 ST0.42/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve2a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve2b)[0]/op1.icp
let r02 = i(ve2c)[0]/op1.icp
echo "S2 F1/1 K0.5/2 ST0.42/8 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve3a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve3b)[0]/op1.icp
let r02 = i(ve3c)[0]/op1.icp
echo "S3 F1/1 K0.5/2 ST1/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve4a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve4b)[0]/op1.icp
let r02 = i(ve4c)[0]/op1.icp
echo "S4 F1/1 K2/2 ST0.42/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve5a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve5b)[0]/op1.icp
let r02 = i(ve5c)[0]/op1.icp
echo "S5 F1/1 K2/2 ST0.42/8 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve6a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve6b)[0]/op1.icp
let r02 = i(ve6c)[0]/op1.icp
echo "S6 F1/1 K2/2 ST1/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve7a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve7b)[0]/op1.icp
let r02 = i(ve7c)[0]/op1.icp
echo "S7 F4/0.35 K0.5/2 ST0.42/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve8a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve8b)[0]/op1.icp
let r02 = i(ve8c)[0]/op1.icp
echo "S8 F4/0.35 K0.5/2 ST0.42/8 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve9a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve9b)[0]/op1.icp
let r02 = i(ve9c)[0]/op1.icp
echo "S9 F4/0.35 K0.5/2 ST1/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve10a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve10b)[0]/op1.icp
let r02 = i(ve10c)[0]/op1.icp
echo "S10 F4/0.35 K2/2 ST0.42/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve11a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve11b)[0]/op1.icp
let r02 = i(ve11c)[0]/op1.icp
echo "S11 F4/0.35 K2/2 ST0.42/8 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
let s = b + i(ve12a)/op1.icp
let mx = vecmax(s)
let mn = vecmin(s)
let r95 = i(ve12b)[0]/op1.icp
let r02 = i(ve12c)[0]/op1.icp
echo "S12 F4/0.35 K2/2 ST1/2 max $&mx min $&mn at0.95 $&r95 at0.2 $&r02"
.endc
.end
