# Pump slice and bias generator: a schematic-level design study (issue 15, items 1 and 2)

What this folder holds: the CCP array's new pump slice (`ccp_pump_e`, `ccp_pump_o`) and its bias generator with a
4-bit binary Icp trim (`ccp_pump_bias`) in `pump_cells.spice`; ngspice decks that characterise them (`decks/`);
`run.sh`, which runs every deck at its PVT points (one model load a run, one thread, cores 2-7, three at once);
`results.txt`, the RESULT lines of the last full run; `summarize.sh`, which prints the tables below from it.
Schematic level only: no layout, no Rust, nothing outside this folder was changed.

Model set for every figure: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt ss ff sf fs (and
hh ll for the resistor's sheet corners, which carry tt devices), VDD 1.2 V, ngspice 45. Design point (ccploop
design): N = 8, Icp = 1 uA at trim code 7 of 0..15, a 1.28 MOhm xhrpoly (0.35 um wide) in series at each node,
C1 1.785 pF, C2 59.5 fF. Rows held: pump.icp (0.59-1.84 uA at code 7), pump.icp_r (Icp x R within 1.024-1.6 V),
pump.updn (|Iup-Idn|/mean at most 5 % over the node's swing), pump.leak (net idle leakage into the active node at
most 1 % of Icp at 125 C).

## The circuit

### Slice (one per node; the even and the odd slice are the same devices, wired as the array's slices are)

```
            VDD                                   even slice: P half = UP pump (PE gate UPB, PW gate LEFT)
             |                                                N half = DN pump (NE gate DN,  NW gate RIGHT)
   UPB/DNB -| PE    0.42/1.5   enable (idle blocker)  odd slice: N half = UP pump (NE gate UP,  NW gate LEFT)
             | p0                                             P half = DN pump (PE gate DNB, PW gate RIGHT)
   PBIAS --+-| PSA  8/1        P source,
           | | pm               self-cascode
           +-| PSB  16/0.35
             | p1
  LEFT/   --| PW   1/0.7      hand-off switch (gate: a neighbour node)
  RIGHT      |
             +------------ NODE  (the node's filter - series R, C1, C2 - is not part of the slice)
             |
   DN/UP   --| NE   0.5/0.35   enable
             | n2
  RIGHT/  --| NW   1/0.35     hand-off switch (gate: a neighbour node)
  LEFT       | n1
   NBIAS --+-| NSB  16/0.5     N source,
           | | nm               self-cascode
           +-| NSA  2/2
             |
            VSS
```

| device | type | W/L (um) | m | why |
|---|---|---|---|---|
| PE | pfet_01v8_lvt | 0.42/1.5 | 1 | the idle leakage's only blocker (the source and switch are on in idle): an lvt pfet at VGS 0 leaks 1.17 uA/um at L 0.35, 51 nA/um at L 1, 11.5 nA/um at L 2 (fs 125 C, a scratch device sweep); 0.42/1.5 keeps the node's idle leakage at 8.5 nA (0.76 % of Icp) at fs 125 C. Put at the rail: on the node side, with its gate at 0 V it acted as a cascode with VSG of 0.85-1 V and starved the source; at the rail it has VSG = 1.2 V and drops about 65-105 mV at 0.9-1.2 uA |
| PSA + PSB | pfet_01v8_lvt | 8/1 under 16/0.35 | 1 | the UP (even) / DN (odd) current source, a self-cascode on PBIAS: output conductance about 0.03/V against 0.1-0.2/V for a single lvt pfet of L 1-2 at 1 uA (scratch sweeps) |
| PW | pfet_01v8_lvt | 1/0.7 | 1 | hand-off switch; L 0.7 and not 0.35 so that with its gate at VDD it is off: a fresh even node took 32 % of Icp through an L 0.35 switch at fs 85 C, 2.5 % through this one |
| NSA + NSB | nfet_01v8_lvt | 2/2 under 16/0.5 | 1 | the DN (even) / UP (odd) source, self-cascode on NBIAS: 0.035/V against 0.25/V for a single lvt nfet of L 1 (DIBL); the wide top device keeps the saturation edge near 0.15-0.2 V |
| NW | nfet_01v8_lvt | 1/0.35 | 1 | hand-off switch (nfet lvt off-current is below 0.2 nA/um at 125 C) |
| NE | nfet_01v8_lvt | 0.5/0.35 | 1 | enable on the node side: short, as nfet leakage is no concern; with the switch it clamps the N source's drain at about 0.5 V for high node voltages (a cascode) |

Gate area 27.5 um2 a slice (the array's present slice: 7.7 um2); 220 um2 for eight.

### Bias generator (one for the array)

```
 PTAT core (weak-inversion beta multiplier)      CTAT branch (no loop)                sum, DAC, bias lines
  P2 ]-b-[ P1          (P 0.5/2, m 2 each)        QK (10 units of I_p/2) --> d         QJ (12 units) --> r
  |b       |a                                     d: ND diode 8/1 || R2 (71.3 um)      NC (copy of ND) <-- r
  N2 8x    N1 (diode)  (N 2/1)                    I(R2) = VGS(ND)/R2                   r: NR diode, 8 DAC units
  |s                                              I(ND) = 5 I_p - I(R2)               I(NR) = I_p + VGS(ND)/R2
  R1 (41.1 um)         I_p = n UT ln 8 / R1
                                                  DAC: legs of 1 (always), 1, 2, 4, 8 units of NR, each with an nfet
  start-up: XSP 0.42/20 + XSN 4/1 invert a,       switch in its source (gate TRIMk), summed into PBIAS:
  XSI (VDD -> a) injects while a is low           Icp = (1 + code) x I(NR)/8
                                                  PBIAS: a slice's P source diode-connected under an enable replica
                                                  NBIAS: a replica of a slice's whole P half feeds a slice's N source,
                                                         diode-connected
```

Both terms of I(NR) are a voltage over an xhrpoly resistor of the zero resistor's kind (I_p = dVGS/R1,
I(R2) = VGS(ND)/R2), so Icp x R(zero) = (dVGS x R(zero)/R1 + VGS(ND) x R(zero)/R2) x (1 + code)/8 x (mirror
ratios): the resistors' sheet and temperature spread cancel and only the bias voltages' spread is left. A PTAT term alone (the beta multiplier) spread 1.62 : 1 over the five points in an
early run (the pump.icp_r window is 1.5625 : 1), so a CTAT term, VGS(ND)/R2, is added in the ratio that makes the sum
flat from -40 to 125 C at tt (12 and 10 PTAT units: 0.98-1.02 uA at tt over -40..125 C, pump_iv).

| device | type | W/L (um) | m | why |
|---|---|---|---|---|
| P1, P2 | pfet_01v8_lvt | 0.5/2 | 2 each | core mirror, one unit = I_p/2 |
| N1 | nfet_01v8_lvt | 2/1 | 1 | core diode, weak inversion |
| N2 | nfet_01v8_lvt | 2/1 | 8 | 8x N1: dVGS = n UT ln 8 |
| R1 | res_xhigh_po_0p35 | L 41.1 | 1 | 0.30 MOhm: I_p = 0.24 uA at tt 27 C (0.19-0.35 uA over -40..125 C) |
| QK | pfet_01v8_lvt | 0.5/2 | 10 | ten PTAT units into node d |
| ND | nfet_01v8_lvt | 8/1 | 1 | diode sharing d with R2: VGS(ND) is the CTAT voltage |
| R2 | res_xhigh_po_0p35 | L 71.3 | 1 | 0.53 MOhm: I(R2) = VGS(ND)/R2, about 0.78 uA at tt 27 C (VGS(ND) 0.41 V) |
| QJ | pfet_01v8_lvt | 0.5/2 | 12 | twelve PTAT units into the sum node r |
| NC | nfet_01v8_lvt | 8/1 | 1 | copy of I(ND), out of r |
| NRA + NRB, SR | nfet_01v8_lvt | 0.42/2 under 1.68/0.5; switch 0.42/0.35 (gate VDD) | 8 | DAC reference diode (8 units) with its switch replica |
| L0..L4 (A+B), K0..K4 | nfet_01v8_lvt | unit 0.42/2 under 1.68/0.5; switch 0.42/0.35 | 1, 1, 2, 4, 8 | DAC legs; switches in the source (full VGS when on, nfet leakage when off) |
| RPE, RPSA + RPSB | pfet_01v8_lvt | 0.42/1.5 (gate VSS); 8/1 under 16/0.35 | 1 | PBIAS: a slice's P source diode-connected under its enable's replica |
| CPE, CPSA + CPSB, CPW | pfet_01v8_lvt | as a slice's P half (enable and switch gates at VSS) | 1 | copy of the UP current into NBIAS, as a slice at mid-rail sees it |
| RNSA + RNSB | nfet_01v8_lvt | 2/2 under 16/0.5 | 1 | NBIAS: a slice's N source, diode-connected |
| SP, SN, SI | pfet / nfet / nfet | 0.42/20, 4/1, 0.42/0.35 | 1 | start-up: SP/SN invert a; while the core is off (a low) x is high and SI feeds a from VDD; running, a = VGS(N1) = 0.36-0.53 V holds x at 0.1-10 mV (op at the thirteen corner/temperature points) and SI has VGS < 0 |

Gate area 157.6 um2 and 112.4 um of 0.35 um xhrpoly (about 133 um2 with its guard, at KIT-NOTES' 1.18 um2 a
micron). Supply current 4.3-6.9 uA (5.1-8.2 uW) over the thirteen tt/ss/ff/sf/fs points, 3.9-7.4 uA with the resistor's sheet corners (pump_iv, pump_startup): about 3 % of the 250 uW power row.

## Figures

Each table names its deck; each row is one run at that point (corner, temperature, 1.2 V), from `results.txt`.
Currents in uA unless marked; "mid" is the node at 0.6 V.

xhr_length (tt 27 C): R(L=100 um) 0.737147 MOhm, R(L=200 um) 1.47451 MOhm, 7373.6 ohm/um; 1.28 MOhm at L = 173.621 um; R(173.62 um) = 1.27999 MOhm

### pump_iv (trim code 7 unless noted): Icp, Icp x R, bias current
| point | Icp uA | R(zero) MOhm | Icp x R V | pump.icp 0.59-1.84 | pump.icp_r 1.024-1.6 | bias uA | bias uW | NBIAS V | PBIAS V |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0.998 | 1.2800 | 1.277 | meets | meets | 5.20 | 6.24 | 0.535 | 0.618 |
| ss 85 C | 1.014 | 1.2800 | 1.298 | meets | meets | 5.71 | 6.85 | 0.528 | 0.606 |
| ff -40 C | 0.981 | 1.2800 | 1.256 | meets | meets | 4.64 | 5.56 | 0.552 | 0.603 |
| sf -40 C | 0.907 | 1.2800 | 1.160 | meets | meets | 4.25 | 5.10 | 0.540 | 0.336 |
| fs 85 C | 1.088 | 1.2800 | 1.392 | meets | meets | 6.19 | 7.43 | 0.541 | 0.864 |
| tt -40 C | 0.980 | 1.2800 | 1.255 | meets | meets | 4.51 | 5.42 | 0.575 | 0.500 |
| tt 125 C | 1.015 | 1.2799 | 1.299 | meets | meets | 6.32 | 7.58 | 0.485 | 0.784 |
| ss -40 C | 0.972 | 1.2800 | 1.244 | meets | meets | 4.38 | 5.26 | 0.597 | 0.383 |
| ss 125 C | 1.021 | 1.2799 | 1.307 | meets | meets | 6.16 | 7.40 | 0.509 | 0.674 |
| ff 125 C | 1.019 | 1.2799 | 1.305 | meets | meets | 6.55 | 7.87 | 0.462 | 0.884 |
| sf 125 C | 0.943 | 1.2799 | 1.207 | meets | meets | 6.03 | 7.23 | 0.449 | 0.636 |
| fs -40 C | 1.050 | 1.2800 | 1.345 | meets | meets | 4.77 | 5.73 | 0.609 | 0.653 |
| fs 125 C | 1.123 | 1.2799 | 1.437 | meets | meets | 6.85 | 8.22 | 0.524 | 0.924 |
| hh 27 C | 0.861 | 1.4720 | 1.267 | meets | meets | 4.51 | 5.41 | 0.526 | 0.641 |
| ll 27 C | 1.184 | 1.0880 | 1.288 | meets | meets | 6.14 | 7.37 | 0.546 | 0.589 |
| hh -40 C | 0.847 | 1.4720 | 1.247 | meets | meets | 3.90 | 4.68 | 0.567 | 0.520 |
| ll 125 C | 1.207 | 1.0880 | 1.313 | meets | meets | 7.44 | 8.93 | 0.498 | 0.752 |

### pump_iv: UP/DN mismatch |Iup-Idn|/mean (max over the window, %) and flatness (I(V)/I(0.6 V))
| point | 0.10-1.10 V | 0.15-1.05 V | 0.20-1.00 V | 0.20-0.95 V | 0.25-0.90 V | odd slice 0.20-0.95 | code 4, 0.20-0.95 | code 11, 0.20-0.95 | code 11, 0.25-0.90 | Iup 0.1/0.2/0.95/1.1 | Idn 0.1/0.2/0.95/1.1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 37.2 | 15.7 | 6.8 | 3.2 | 1.7 | 3.2 | 2.6 | 6.0 | 2.7 | 1.001/1.001/0.968/0.686 | 0.897/0.985/1.000/1.000 |
| ss 85 C | 47.6 | 22.4 | 10.1 | 4.6 | 2.3 | 4.6 | 2.9 | 11.0 | 5.3 | 1.002/1.001/0.954/0.615 | 0.843/0.983/1.000/1.000 |
| ff -40 C | 26.9 | 10.5 | 4.6 | 2.3 | 1.3 | 2.3 | 2.2 | 3.2 | 1.5 | 1.001/1.001/0.977/0.762 | 0.942/0.985/1.000/1.000 |
| sf -40 C | 34.3 | 13.3 | 5.3 | 2.2 | 1.2 | 2.2 | 1.6 | 5.9 | 2.5 | 1.001/1.001/0.978/0.707 | 0.944/0.986/1.000/1.000 |
| fs 85 C | 43.5 | 20.0 | 9.0 | 4.2 | 2.0 | 4.2 | 2.9 | 8.0 | 3.7 | 1.004/1.004/0.956/0.641 | 0.839/0.982/1.000/1.001 |
| tt -40 C | 29.6 | 11.2 | 4.5 | 1.9 | 1.5 | 1.9 | 1.7 | 3.5 | 1.7 | 1.001/1.001/0.978/0.740 | 0.940/0.986/1.000/1.000 |
| tt 125 C | 45.4 | 21.5 | 10.1 | 5.0 | 2.7 | 5.0 | 3.6 | 9.4 | 4.7 | 1.003/1.003/0.954/0.632 | 0.819/0.980/1.001/1.001 |
| ss -40 C | 36.5 | 14.2 | 5.3 | 2.0 | 1.7 | 2.0 | 1.8 | 6.1 | 2.3 | 1.001/1.001/0.975/0.688 | 0.938/0.986/1.000/1.000 |
| ss 125 C | 50.2 | 24.5 | 11.5 | 5.4 | 2.7 | 5.4 | 3.4 | 12.3 | 6.1 | 1.002/1.002/0.948/0.600 | 0.809/0.979/1.001/1.001 |
| ff 125 C | 43.0 | 20.1 | 9.5 | 4.7 | 2.6 | 4.7 | 3.4 | 8.1 | 4.1 | 1.004/1.004/0.956/0.648 | 0.826/0.981/1.001/1.002 |
| sf 125 C | 46.2 | 21.8 | 10.2 | 5.1 | 2.8 | 5.1 | 3.5 | 10.3 | 5.3 | 1.002/1.002/0.955/0.628 | 0.832/0.982/1.001/1.001 |
| fs -40 C | 29.5 | 11.2 | 4.4 | 2.3 | 1.9 | 2.3 | 2.1 | 3.1 | 2.1 | 1.002/1.002/0.975/0.737 | 0.936/0.986/1.000/1.000 |
| fs 125 C | 47.6 | 22.8 | 10.4 | 4.7 | 2.3 | 4.7 | 3.0 | 9.6 | 4.5 | 1.004/1.004/0.948/0.612 | 0.800/0.978/1.001/1.002 |
| hh 27 C | 32.3 | 13.3 | 5.8 | 2.9 | 1.6 | 2.9 | 2.5 | 4.5 | 2.1 | 1.001/1.001/0.972/0.722 | 0.909/0.985/1.000/1.000 |
| ll 27 C | 44.1 | 19.9 | 8.7 | 3.9 | 1.9 | 3.9 | 2.7 | 9.0 | 4.2 | 1.001/1.001/0.960/0.638 | 0.882/0.984/1.000/1.000 |
| hh -40 C | 25.3 | 9.4 | 3.9 | 1.8 | 1.4 | 1.8 | 1.8 | 2.6 | 1.6 | 1.001/1.001/0.980/0.773 | 0.946/0.986/1.000/1.000 |
| ll 125 C | 52.7 | 26.5 | 12.9 | 6.3 | 3.2 | 6.3 | 3.9 | 13.5 | 7.0 | 1.003/1.003/0.941/0.584 | 0.795/0.977/1.001/1.001 |

### pump_iv_rtc: pump_iv with the xhrpoly body temperature factor put back by hand (README, Simulator notes)
| point | Icp uA | R(zero) MOhm | Icp x R V | pump.icp | pump.icp_r | UP/DN 0.20-0.95 V | 0.25-0.90 V | 0.20-1.00 V | code 11, 0.25-0.90 V |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.003 | 1.2737 | 1.277 | meets | meets | 3.2 | 1.7 | 6.9 | 2.8 |
| ss 85 C | 1.188 | 1.1027 | 1.310 | meets | meets | 6.2 | 2.9 | 13.4 | 8.6 |
| ff -40 C | 0.831 | 1.5001 | 1.247 | meets | meets | 2.2 | 1.3 | 4.2 | 1.4 |
| sf -40 C | 0.768 | 1.5001 | 1.151 | meets | meets | 1.9 | 1.1 | 4.2 | 1.5 |
| fs 85 C | 1.270 | 1.1027 | 1.401 | meets | meets | 5.2 | 2.4 | 11.2 | 5.3 |
| tt -40 C | 0.830 | 1.5001 | 1.246 | meets | meets | 1.8 | 1.4 | 3.9 | 1.6 |
| tt 125 C | 1.322 | 0.9984 | 1.320 | meets | meets | 7.3 | 3.7 | 14.9 | 8.9 |
| ss 125 C | 1.330 | 0.9984 | 1.328 | meets | meets | 9.0 | 4.4 | 18.2 | 13.2 |
| ff 125 C | 1.323 | 0.9984 | 1.321 | meets | meets | 6.6 | 3.4 | 13.3 | 7.0 |
| sf 125 C | 1.232 | 0.9984 | 1.230 | meets | meets | 7.8 | 4.0 | 15.8 | 10.8 |
| fs 125 C | 1.446 | 0.9984 | 1.443 | meets | meets | 7.3 | 3.3 | 15.5 | 8.7 |

### pump_trim: Icp against the code (node at 0.6 V)
| point | code 0 uA | code 4 uA | code 7 uA | code 11 uA | code 15 uA | LSB nA | step min/max nA | DNL min/max LSB | INL max LSB | monotonic | UP/DN at mid, worst code % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0.128 | 0.627 | 0.998 | 1.486 | 1.968 | 122.7 | 119.7/125.9 | -0.025/0.026 | 0.089 | yes | 0.56 |
| ss 85 C | 0.130 | 0.638 | 1.014 | 1.510 | 1.993 | 124.2 | 118.5/127.9 | -0.046/0.030 | 0.122 | yes | 0.55 |
| ff -40 C | 0.126 | 0.617 | 0.981 | 1.463 | 1.940 | 120.9 | 118.7/123.8 | -0.019/0.023 | 0.076 | yes | 0.50 |
| sf -40 C | 0.115 | 0.570 | 0.907 | 1.343 | 1.727 | 107.5 | 85.7/114.3 | -0.203/0.063 | 0.428 | yes | 0.36 |
| fs 85 C | 0.150 | 0.688 | 1.088 | 1.616 | 2.138 | 132.6 | 130.0/135.6 | -0.020/0.023 | 0.075 | yes | 0.72 |

### pump_leak: pumps idle, 125 C, node 0.1-1.1 V (pump.leak: at most 1 % of Icp)
| point | Icp uA | even: max nA | even at 0.6 V nA | odd: max nA | % of Icp (worst) | pump.leak |
|---|---|---|---|---|---|---|
| tt 125 C | 1.015 | 0.42 | 0.41 | 0.42 | 0.04 | meets |
| ss 125 C | 1.021 | 0.04 | 0.04 | 0.04 | 0.00 | meets |
| ff 125 C | 1.019 | 3.16 | 3.14 | 3.16 | 0.31 | meets |
| sf 125 C | 0.943 | 0.12 | -0.09 | 0.12 | 0.01 | meets |
| fs 125 C | 1.123 | 8.50 | 8.49 | 8.50 | 0.76 | meets |

### pump_startup: VDD ramps, against a DC copy (settled: last time the sum of |dNBIAS|+|dPBIAS| exceeded 5 mV)
| point | bias uA | zero-state solve: dNBIAS mV / dIref % | 1 us ramp: settled us | end dNBIAS/dPBIAS mV | end dIref % | 100 us ramp: settled us | end dIref % | tran points |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 5.20 | 0.000 / -0.000 | 1.68 | 0.000/-0.000 | 0.000 | 99.62 | 0.000 | 3015 |
| ss 85 C | 5.71 | -0.000 / 0.000 | 1.57 | -0.000/0.000 | -0.000 | 99.62 | 0.000 | 3015 |
| ff -40 C | 4.64 | 0.000 / 0.000 | 1.77 | 0.000/-0.000 | -0.000 | 99.62 | 0.000 | 3015 |
| sf -40 C | 4.25 | 0.000 / -0.000 | 3.02 | 0.000/-0.000 | 0.000 | 99.67 | 0.000 | 3015 |
| fs 85 C | 6.19 | 0.000 / 0.000 | 1.18 | 0.000/-0.000 | 0.000 | 99.62 | 0.000 | 3015 |
| tt -40 C | 4.51 | -0.000 / -0.000 | 2.17 | 0.000/-0.000 | -0.000 | 99.62 | 0.000 | 3015 |
| tt 125 C | 6.32 | 0.000 / -0.000 | 1.18 | -0.003/0.006 | 0.000 | 99.62 | 0.000 | 3015 |
| ss -40 C | 4.38 | 0.000 / 0.000 | 3.07 | 0.000/-0.000 | -0.000 | 99.67 | 0.000 | 3015 |
| ss 125 C | 6.16 | 0.000 / 0.000 | 1.43 | -0.000/0.000 | 0.000 | 99.62 | -0.000 | 3015 |
| ff 125 C | 6.55 | 0.000 / 0.000 | 1.12 | -0.000/0.000 | 0.000 | 99.62 | -0.000 | 3015 |
| sf 125 C | 6.03 | -0.000 / -0.000 | 1.32 | 0.000/-0.000 | -0.000 | 99.62 | -0.000 | 3015 |
| fs -40 C | 4.77 | 0.000 / 0.000 | 1.88 | -0.000/0.000 | -0.000 | 99.62 | 0.000 | 3015 |
| fs 125 C | 6.85 | -0.000 / -0.000 | 1.12 | -0.000/0.000 | -0.000 | 99.62 | -0.000 | 3015 |

### pump_handoff (code 7; currents relative to the even slice UP current at node 0.6 V, gate 0)
| point | Icp uA | even P switch: gate at 90 % / 50 % V | even: at gate VDD | odd N switch: gate at 50 % / 90 % V | odd: at gate 0 | even i -> odd i+1: next 50 % on at V_i / own 50 % off at V_i, total max (x Icp), width >1.2 Icp V | odd i+1 -> even i+2: next 50 % on at V_i+1 / own 50 % off, total max, width >1.2 Icp V |
|---|---|---|---|---|---|---|---|
| tt 27 C | 0.998 | 0.477 / 0.655 | 0.0000 | 0.563 / 0.662 | -0.00000 | 0.563 / 1.135, 1.98, 0.68 | 0.668 / 0.037, 1.98, 0.77 |
| ss 85 C | 1.014 | 0.451 / 0.645 | 0.0001 | 0.564 / 0.677 | -0.00000 | 0.563 / 1.123, 1.98, 0.69 | 0.659 / 0.044, 1.98, 0.77 |
| ff -40 C | 0.982 | 0.484 / 0.643 | 0.0000 | 0.573 / 0.657 | -0.00000 | 0.573 / 1.146, 1.98, 0.67 | 0.656 / 0.030, 1.98, 0.74 |
| sf -40 C | 0.907 | 0.241 / 0.391 | -0.0000 | 0.555 / 0.639 | -0.00000 | 0.555 / 1.137, 1.98, 0.68 | 0.405 / 0.029, 1.96, 0.49 |
| fs 85 C | 1.089 | 0.690 / 0.896 | 0.0251 | 0.582 / 0.697 | -0.00216 | 0.581 / 1.128, 1.97, 0.67 | 0.909 / 0.045, 1.99, 1.03 |

## Rows: met and missed

| row | limit | tt 27 | ss 85 | ff -40 | sf -40 | fs 85 | other points |
|---|---|---|---|---|---|---|---|
| pump.icp | 0.59-1.84 uA at code 7 | 0.998 meets | 1.014 meets | 0.981 meets | 0.907 meets | 1.088 meets | all twelve others meet (0.847 hh -40 .. 1.207 ll 125, pump_iv); with the resistor's temperature factor put back (pump_iv_rtc) 0.768 sf -40 .. 1.446 fs 125, all meet |
| pump.icp_r | 1.024-1.6 V | 1.277 meets | 1.298 meets | 1.256 meets | 1.160 meets | 1.392 meets | all meet: 1.160 (sf -40) .. 1.437 (fs 125) in pump_iv; 1.151 .. 1.443 in pump_iv_rtc |
| pump.updn, 0.10-1.10 V | 5 % | 37.2 misses | 47.6 misses | 26.9 misses | 34.3 misses | 43.5 misses | misses everywhere: with a source, a switch and an enable in each half, 0.1 V is not enough headroom for either half |
| pump.updn, 0.20-0.95 V | 5 % | 3.2 meets | 4.6 meets | 2.3 meets | 2.2 meets | 4.2 meets | at 125 C: tt 4.97, ff 4.74, fs 4.68 meet, ss 5.44 and sf 5.05 miss; ll 125 6.26 misses; with the resistor's temperature factor (Icp 19-45 % higher when hot) ss 85 6.2 and fs 85 5.2 miss |
| pump.updn, 0.25-0.90 V | 5 % | 1.7 meets | 2.3 meets | 1.3 meets | 1.2 meets | 2.0 meets | meets at every point, with the resistor's temperature factor too (at most 4.4, ss 125) |
| pump.leak | 1 % of Icp at 125 C | 0.04 meets | 0.00 (ss) meets | 0.31 (ff) meets | 0.01 (sf) meets | 0.76 (fs) meets | (the five corners at 125 C; with the resistor's factor Icp is 28 % higher at 125 C and fs falls to about 0.59 %, computed, not run) |

At the used trim codes' ends: code 4 stays within 3.9 % over 0.20-0.95 V everywhere; code 11 (1.5 uA) needs the
narrower 0.25-0.90 V and still reaches 5.3 % at ss 85 and up to 7.0 % hot (pump_iv), 8.6 % at ss 85 and up to 13.2 %
hot with the resistor's factor (pump_iv_rtc): the P half's headroom at the top of the swing scales with Icp (enable drop, source Vdsat).

Against the array as it is (its slices' on-resistance pumps): 6-12 uA over tt/ss/ff falling from 8.1 to 3.3 uA
across the swing and 82 % / 45 % P/N mismatch at sf -40 / fs 85; this slice holds 0.91-1.09 uA at code 7 over the
five points, its UP current spreading 2.3-4.7 % and its DN current 1.4-1.8 % (max - min, of mid-rail) from 0.20 to 0.95 V (pump_iv).

## The hand-off against the Allan thesis, section 4.4

The thesis' soft hand-off keeps the total pump current about constant (within about 10 %) while one node saturates
and the next takes over, because its tri-state stages' currents fade as the outgoing node nears its rail and grow as
the neighbour's input crosses the switching threshold (Allan thesis, sections 3.3 and 4.4). Here each half is a
current source, flat until the node is within about 0.25 V of the rail, and the neighbour-gated switch passes the
full Icp as soon as its gate is a few hundred mV past threshold (odd N switch 90 % on at 0.64-0.70 V, even P switch
90 % on at 0.24-0.69 V, pump_handoff (a)). So in pump_handoff (b) both the outgoing and the incoming slice pump at
full current over a wide span: the pair's total rises from 1.0 to 1.96-1.99 Icp at all five points, and stays
above 1.2 Icp over 0.67-0.69 V of the outgoing even node's swing and 0.49-1.03 V of the outgoing odd node's. That
is a loop-gain step of about x2 through half of each node's travel, not the 20 % pk-pk the loop model assumes
(ccploop design). The slice does not fix this and the deck only measures it; the way out is outside this study's
brief (see below).

## Simulator notes (ngspice 45, measured here)

- `m=` on an instance of one of our own subcircuits was honoured in some netlists and silently ignored in others
  (a 1:4 composite mirror read 1:1; a four-line test honoured it only after a kit device with `m=` was added at
  top level). `pump_cells.spice` gives every multiplier on the kit device itself.
- The xhrpoly body's value is an expression of its node voltages (its voltage coefficient), so ngspice 45 makes it
  a behavioural resistor and drops the model's tc1/tc2: the 1.28 MOhm resistor reads 1.2800 MOhm at -40, 27 and
  125 C (pump_iv), and a test resistor with the same model tc1 kept its value with an expression value and moved
  with a constant one. Icp x R is not affected (both resistors lose it alike), but Icp itself then does not move
  against R with temperature as the silicon's would. `pump_iv_rtc` puts the model's body factor
  1 - 2.47e-3 (T-25) + 2.7e-6 (T-25)^2 back by lengthening every xhrpoly body (heads left alone).
- A `.param sw_sky130_fd_pr__res_xhigh_po_rs=...` before or after the `.lib` line did not change the resistor.
- In `.control`, vectors named `ne` or `le` are read as operators.
- The five process sections carry the nominal sheet resistance; the resistor's sheet corners are hh/ll (tt
  devices): R(zero) 1.472 / 1.088 MOhm there, Icp 0.86 / 1.18 uA, Icp x R 1.267 / 1.288 V (pump_iv).

## How the design got here (attempts: scratch runs, not kept in the repository)

1. First cut: P half VDD - source - switch - enable (0.42/1.5) - node, single-device sources (P 4/1, N 2/1), bias
   from a beta multiplier plus an N follower driving R2 into a P diode, a P-leg DAC with nfet switches into
   NBIAS. tt 27: Icp 0.93 uA, UP/DN within 5 % only over 0.45-0.85 V: lvt nfet DIBL (0.25/V at L 1) on the low side,
   the P half's headroom on the high side.
2. N self-cascode (0.035/V); the P enable moved from the node side to the rail (its gate-at-0 cascode action
   starved the source): the P half's flat range grew from about 0.75 V to 0.95 V; leakage at fs 125 C 8.6 nA.
3. Full-stack replicas for PBIAS put the replica's output at PBIAS itself (0.95 V at fs 85), where its source had
   0.15 V: 11 % UP/DN offset at fs 85. Replaced by a plain diode for PBIAS and a replica of a slice's P half into
   NBIAS: mid-rail offset at most 0.6 %.
4. Bias: PTAT alone spread 1.62 : 1 (window 1.5625 : 1). The follower-plus-P-diode CTAT branch ran out of headroom
   at sf/ss -40 C (VGS + VGS + VSG > 1.2 V: the core fell to 6 nA). An amplifier-closed CTAT loop (R2 driven by a
   P mirror) oscillated in the start-up transient. The loop-free form (ND and R2 sharing PTAT units, the sum
   subtracting a copy of I(ND)) is the one kept; 12 vs 13 vs 14 PTAT units tried, 12 flattest over temperature.
5. The P-leg DAC's nfet switches into NBIAS did not turn on at ss -40 C (VGS 0.55 V): Icp 0.50 uA. The DAC became
   N legs with the switch in the source, summing into PBIAS.
6. Hand-off switch PW from L 0.35 to 0.7 (fresh-node creep 32 % -> 2.5 % at fs 85, UP/DN at 0.95 V about 1 % worse).
7. P enable L 1.0/1.2/1.5 (leakage 14.9/11.4/8.5 nA at fs 125 C); single-device and wider P sources (8/1, 16/1,
   8/2, 16/1 under 32/0.35) against the self-cascode: none widened the 5 % window usefully, and the single devices moved the mid-rail and low-side mismatch up.

## Not done

- No layout, no extraction, no LVS/DRC; areas above are gate areas only.
- No Monte Carlo: device mismatch (the sources' and the DAC's), and the yield of pump.updn under it, are not
  simulated. The sources are in weak-to-moderate inversion, where a given VT offset moves the current most.
- No transient pump test: charge sharing at the internal nodes, the enables' clock feed-through, the rail-side P
  enable's turn-on delay (it charges p0 through about 70 kOhm), and UP/DN charge matching over the PFD's reset
  pulse are not measured; pump.updn is judged here on DC currents only.
- The hand-off overlap (above) is measured, not fixed. Ways out, not tried: steer each half's current between the
  node and a dump with a pair whose other gate is a reference near the rail (needs headroom the 1.2 V supply does
  not give on the far side of the swing), or drive the hand-off switch from a level-shifted neighbour.
- Power supply rejection, noise of the bias, and a slow-ramp start-up longer than 100 us are not run.
- The compiler (`ccpc`) and the array netlist are unchanged; the slices here carry no node capacitor or resistor.

## Rerun

```
study/pump/run.sh RUNROOT      # all decks, all points (about 3 minutes on three cores)
study/pump/summarize.sh                      # the tables above, from results.txt
```
