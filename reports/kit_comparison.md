# Folis against the kit (sky130_fd_sc_hd): FO4 figures, extracted against extracted

Made by `tclsh folis.tcl kit` (every built cell with outputs and a kit_twin: inv_1, nand3_1, nor3_1) at tt_025C_0v45 and ss_025C_0v45; written by folis::kit::write_report (Folis library specification, §6, Reporting).

- Netlists: Magic extracts each library's own layout with the same script and options
  (magic/extract.tcl through folis::extract::run); the C netlist (devices and every parasitic
  capacitance) is measured. Folis: cells/CELL/folis__CELL.mag. Kit: its own
  $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__CELL.mag, read in place (PDK=sky130A).
- Bench (§6): an ideal ramp drives an inv_1, which drives the driver inv_1, whose only load is
  the cell's input; side inputs tied to let it through; the output drives four inv_1 inputs.
  Each library's own extracted inv_1 drives and loads its cell (folis__inv_1 for Folis,
  sky130_fd_sc_hd__inv_1 for the kit). One ngspice session per cell, library and corner
  (folis::spice -full fo4).
- Delay 50 % to 50 %, transition 10 % to 90 %. Worst delay: the greatest single edge delay
  over the arcs (its arc and output edge). Mean delay: the mean over the arcs of (rise + fall) / 2.
  Transitions and energy: means over the arcs. Energy per transition: drawn from the cell's
  own VPWR over one output edge, leakage taken out, mean of the two edges. Leakage: DC power
  from VPWR, mean of the input states. PDP at 100 kHz: (mean energy of one cycle, both edges and
  the leakage over the period) / period x mean delay.
- Area: the FIXED_BBOX of each library's .mag (the kit's from its .mag, not its LEF).
- kit/Folis: the kit's figure over Folis's; above 1, Folis's figure is the lower.

## inv_1 at tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| figure | Folis folis__inv_1 | kit sky130_fd_sc_hd__inv_1 | kit/Folis |
| --- | ---: | ---: | ---: |
| worst delay (ns) | 174.2 (A->Y fall) | 4890 (A->Y rise) | 28.08 |
| mean delay (ns) | 159 | 3876 | 24.39 |
| mean rise transition (ns) | 189.3 | 1.012e+04 | 53.44 |
| mean fall transition (ns) | 272 | 1853 | 6.811 |
| energy per transition (fJ) | 0.7425 | 0.8995 | 1.211 |
| leakage (pW) | 1.655 | 0.005568 | 0.003364 |
| PDP at 100 kHz (aJ) | 23.87 | 697.4 | 29.22 |
| area (um²) | 3.754 | 3.754 | 1 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 143.8 | 174.2 | 4890 | 2863 | 34.02 | 16.44 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A | Y high | 0.09662 | 0.01036 | 0.1072 |
| A | Y low | 3.213 | 0.0007775 | 0.000242 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## inv_1 at ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| figure | Folis folis__inv_1 | kit sky130_fd_sc_hd__inv_1 | kit/Folis |
| --- | ---: | ---: | ---: |
| worst delay (ns) | 990.2 (A->Y fall) | 3.538e+04 (A->Y rise) | 35.73 |
| mean delay (ns) | 787.1 | 2.571e+04 | 32.66 |
| mean rise transition (ns) | 536.1 | 6.963e+04 | 129.9 |
| mean fall transition (ns) | 1815 | 9089 | 5.007 |
| energy per transition (fJ) | 0.7208 | 0.8955 | 1.242 |
| leakage (pW) | 0.2366 | 0.001764 | 0.007457 |
| PDP at 100 kHz (aJ) | 113.7 | 4604 | 40.51 |
| area (um²) | 3.754 | 3.754 | 1 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 583.9 | 990.2 | 3.538e+04 | 1.604e+04 | 60.58 | 16.2 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A | Y high | 0.009056 | 0.00318 | 0.3512 |
| A | Y low | 0.4641 | 0.0003482 | 0.0007501 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## nand3_1 at tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| figure | Folis folis__nand3_1 | kit sky130_fd_sc_hd__nand3_1 | kit/Folis |
| --- | ---: | ---: | ---: |
| worst delay (ns) | 325.8 (C->Y fall) | 6249 (C->Y rise) | 19.18 |
| mean delay (ns) | 244.6 | 5757 | 23.53 |
| mean rise transition (ns) | 249.5 | 1.196e+04 | 47.93 |
| mean fall transition (ns) | 346.4 | 5465 | 15.78 |
| energy per transition (fJ) | 1.006 | 1.098 | 1.091 |
| leakage (pW) | 1.346 | 0.005159 | 0.003832 |
| PDP at 100 kHz (aJ) | 49.55 | 1264 | 25.51 |
| area (um²) | 8.758 | 5.005 | 0.5714 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 189.1 | 234.9 | 5691 | 4891 | 30.1 | 20.82 |
| B->Y | 207.1 | 288.5 | 6093 | 5676 | 29.43 | 19.67 |
| C->Y | 222.5 | 325.8 | 6249 | 5944 | 28.09 | 18.24 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A&!B&!C | Y high | 0.06005 | 0.002078 | 0.0346 |
| !A&!B&C | Y high | 0.09939 | 0.003213 | 0.03233 |
| !A&B&!C | Y high | 0.09956 | 0.003295 | 0.0331 |
| !A&B&C | Y high | 0.2827 | 0.01036 | 0.03665 |
| A&!B&!C | Y high | 0.09672 | 0.003275 | 0.03387 |
| A&!B&C | Y high | 0.2508 | 0.008688 | 0.03464 |
| A&B&!C | Y high | 0.2436 | 0.008522 | 0.03498 |
| A&B&C | Y low | 9.638 | 0.00184 | 0.0001909 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## nand3_1 at ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| figure | Folis folis__nand3_1 | kit sky130_fd_sc_hd__nand3_1 | kit/Folis |
| --- | ---: | ---: | ---: |
| worst delay (ns) | 1469 (C->Y fall) | 4.677e+04 (C->Y rise) | 31.83 |
| mean delay (ns) | 1071 | 3.39e+04 | 31.66 |
| mean rise transition (ns) | 710.1 | 8.344e+04 | 117.5 |
| mean fall transition (ns) | 1753 | 1.602e+04 | 9.139 |
| energy per transition (fJ) | 0.9827 | 1.102 | 1.122 |
| leakage (pW) | 0.1953 | 0.001818 | 0.009308 |
| PDP at 100 kHz (aJ) | 210.7 | 7472 | 35.47 |
| area (um²) | 8.758 | 5.005 | 0.5714 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 791.1 | 1094 | 4.146e+04 | 2.071e+04 | 52.41 | 18.92 |
| B->Y | 840.7 | 1332 | 4.499e+04 | 2.432e+04 | 53.52 | 18.25 |
| C->Y | 896.5 | 1469 | 4.677e+04 | 2.514e+04 | 52.17 | 17.11 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A&!B&!C | Y high | 0.00936 | 0.0009539 | 0.1019 |
| !A&!B&C | Y high | 0.01506 | 0.001249 | 0.08294 |
| !A&B&!C | Y high | 0.01523 | 0.001322 | 0.0868 |
| !A&B&C | Y high | 0.04164 | 0.003183 | 0.07643 |
| A&!B&!C | Y high | 0.01503 | 0.001416 | 0.09425 |
| A&!B&C | Y high | 0.03735 | 0.002886 | 0.07727 |
| A&B&!C | Y high | 0.03672 | 0.002984 | 0.08127 |
| A&B&C | Y low | 1.392 | 0.0005488 | 0.0003943 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## nor3_1 at tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| figure | Folis folis__nor3_1 | kit sky130_fd_sc_hd__nor3_1 | kit/Folis |
| --- | ---: | ---: | ---: |
| worst delay (ns) | 313.3 (A->Y fall) | 2.372e+04 (A->Y rise) | 75.71 |
| mean delay (ns) | 259.9 | 1.287e+04 | 49.52 |
| mean rise transition (ns) | 233.4 | 3.873e+04 | 166 |
| mean fall transition (ns) | 388 | 2090 | 5.386 |
| energy per transition (fJ) | 1.125 | 1.084 | 0.9642 |
| leakage (pW) | 3.908 | 0.004403 | 0.001127 |
| PDP at 100 kHz (aJ) | 59.47 | 2791 | 46.93 |
| area (um²) | 11.26 | 5.005 | 0.4444 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 261.2 | 313.3 | 2.372e+04 | 3123 | 90.8 | 9.968 |
| B->Y | 237.5 | 295 | 2.328e+04 | 3206 | 98.05 | 10.87 |
| C->Y | 189.1 | 263.2 | 2.084e+04 | 3047 | 110.2 | 11.57 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A&!B&!C | Y high | 0.2896 | 0.03068 | 0.106 |
| !A&!B&C | Y low | 9.623 | 0.0007728 | 8.031e-05 |
| !A&B&!C | Y low | 6.888 | 0.0008134 | 0.0001181 |
| !A&B&C | Y low | 2.295 | 0.0004926 | 0.0002146 |
| A&!B&!C | Y low | 6.455 | 0.000904 | 0.00014 |
| A&!B&C | Y low | 2.296 | 0.0005183 | 0.0002258 |
| A&B&!C | Y low | 2.138 | 0.0005886 | 0.0002753 |
| A&B&C | Y low | 1.279 | 0.0004512 | 0.0003528 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## nor3_1 at ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| figure | Folis folis__nor3_1 | kit sky130_fd_sc_hd__nor3_1 | kit/Folis |
| --- | ---: | ---: | ---: |
| worst delay (ns) | 1840 (A->Y fall) | 1.648e+05 (A->Y rise) | 89.58 |
| mean delay (ns) | 1254 | 8.774e+04 | 69.96 |
| mean rise transition (ns) | 668.7 | 2.655e+05 | 397.1 |
| mean fall transition (ns) | 2608 | 9900 | 3.796 |
| energy per transition (fJ) | 1.106 | 1.083 | 0.9792 |
| leakage (pW) | 0.6113 | 0.001493 | 0.002442 |
| PDP at 100 kHz (aJ) | 278.3 | 1.901e+04 | 68.31 |
| area (um²) | 11.26 | 5.005 | 0.4444 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 970.1 | 1840 | 1.648e+05 | 1.74e+04 | 169.9 | 9.456 |
| B->Y | 919.7 | 1639 | 1.626e+05 | 1.79e+04 | 176.8 | 10.92 |
| C->Y | 742.4 | 1415 | 1.467e+05 | 1.704e+04 | 197.6 | 12.04 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A&!B&!C | Y high | 0.02685 | 0.009154 | 0.3409 |
| !A&!B&C | Y low | 1.391 | 0.000345 | 0.000248 |
| !A&B&!C | Y low | 1.07 | 0.0004512 | 0.0004215 |
| !A&B&C | Y low | 0.3937 | 0.0003325 | 0.0008446 |
| A&!B&!C | Y low | 1.019 | 0.0005511 | 0.0005407 |
| A&!B&C | Y low | 0.3938 | 0.000338 | 0.0008583 |
| A&B&!C | Y low | 0.3692 | 0.0004356 | 0.00118 |
| A&B&C | Y low | 0.2263 | 0.0003341 | 0.001476 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## Against the aim

The aim: every cell a lead of 20x or more on its worst arc (kit worst delay over Folis worst
delay) in no more area than its kit twin.

- inv_1 at tt_025C_0v45: worst delay kit/Folis 28.08 (kit A->Y rise 4890 ns, Folis A->Y fall 174.2 ns): the lead of 20x or more is kept; on Folis's worst arc A->Y edge by edge, kit/Folis rise 34.02, fall 16.44 (the fall under 20x); area Folis 3.754 um², kit 3.754 um²: no more than the kit's. Leakage 1.655 pW against the kit's 0.005568 pW: 297.2 times the kit's.
- inv_1 at ss_025C_0v45: worst delay kit/Folis 35.73 (kit A->Y rise 3.538e+04 ns, Folis A->Y fall 990.2 ns): the lead of 20x or more is kept; on Folis's worst arc A->Y edge by edge, kit/Folis rise 60.58, fall 16.2 (the fall under 20x); area Folis 3.754 um², kit 3.754 um²: no more than the kit's. Leakage 0.2366 pW against the kit's 0.001764 pW: 134.1 times the kit's.
- nand3_1 at tt_025C_0v45: worst delay kit/Folis 19.18 (kit C->Y rise 6249 ns, Folis C->Y fall 325.8 ns): misses the aim on speed (under 20x); on Folis's worst arc C->Y edge by edge, kit/Folis rise 28.09, fall 18.24 (the fall under 20x); area Folis 8.758 um², kit 5.005 um²: misses the aim on area (more than the kit's). Leakage 1.346 pW against the kit's 0.005159 pW: 261 times the kit's.
- nand3_1 at ss_025C_0v45: worst delay kit/Folis 31.83 (kit C->Y rise 4.677e+04 ns, Folis C->Y fall 1469 ns): the lead of 20x or more is kept; on Folis's worst arc C->Y edge by edge, kit/Folis rise 52.17, fall 17.11 (the fall under 20x); area Folis 8.758 um², kit 5.005 um²: misses the aim on area (more than the kit's). Leakage 0.1953 pW against the kit's 0.001818 pW: 107.4 times the kit's.
- nor3_1 at tt_025C_0v45: worst delay kit/Folis 75.71 (kit A->Y rise 2.372e+04 ns, Folis A->Y fall 313.3 ns): the lead of 20x or more is kept; on Folis's worst arc A->Y edge by edge, kit/Folis rise 90.8, fall 9.968 (the fall under 20x); area Folis 11.26 um², kit 5.005 um²: misses the aim on area (more than the kit's). Leakage 3.908 pW against the kit's 0.004403 pW: 887.6 times the kit's.
- nor3_1 at ss_025C_0v45: worst delay kit/Folis 89.58 (kit A->Y rise 1.648e+05 ns, Folis A->Y fall 1840 ns): the lead of 20x or more is kept; on Folis's worst arc A->Y edge by edge, kit/Folis rise 169.9, fall 9.456 (the fall under 20x); area Folis 11.26 um², kit 5.005 um²: misses the aim on area (more than the kit's). Leakage 0.6113 pW against the kit's 0.001493 pW: 409.5 times the kit's.

## Where Folis loses

Every figure where Folis's is the greater (kit/Folis under 1), from the tables above:

- inv_1 at tt_025C_0v45, leakage, pW: Folis 1.655, kit 0.005568; kit/Folis 0.003364, Folis 297.2 times the kit's; by output level: Y high (the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 1 state (!A): Folis 0.09662 pW, kit 0.01036 pW, Folis 9.328 times the kit's; Y low (the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 1 state (A): Folis 3.213 pW, kit 0.0007775 pW, Folis 4133 times the kit's.
- inv_1 at ss_025C_0v45, leakage, pW: Folis 0.2366, kit 0.001764; kit/Folis 0.007457, Folis 134.1 times the kit's; by output level: Y high (the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 1 state (!A): Folis 0.009056 pW, kit 0.00318 pW, Folis 2.848 times the kit's; Y low (the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 1 state (A): Folis 0.4641 pW, kit 0.0003482 pW, Folis 1333 times the kit's.
- nand3_1 at tt_025C_0v45, leakage, pW: Folis 1.346, kit 0.005159; kit/Folis 0.003832, Folis 261 times the kit's; by output level: Y high (the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 7 states: Folis 0.06005 to 0.2827 pW, kit 0.002078 to 0.01036 pW, Folis 27.28 to 30.93 times the kit's; Y low (the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 1 state (A&B&C): Folis 9.638 pW, kit 0.00184 pW, Folis 5238 times the kit's.
- nand3_1 at tt_025C_0v45, area, um²: Folis 8.758, kit 5.005; kit/Folis 0.5714, Folis 1.75 times the kit's.
- nand3_1 at ss_025C_0v45, leakage, pW: Folis 0.1953, kit 0.001818; kit/Folis 0.009308, Folis 107.4 times the kit's; by output level: Y high (the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 7 states: Folis 0.00936 to 0.04164 pW, kit 0.0009539 to 0.003183 pW, Folis 9.812 to 13.08 times the kit's; Y low (the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 1 state (A&B&C): Folis 1.392 pW, kit 0.0005488 pW, Folis 2536 times the kit's.
- nand3_1 at ss_025C_0v45, area, um²: Folis 8.758, kit 5.005; kit/Folis 0.5714, Folis 1.75 times the kit's.
- nor3_1 at tt_025C_0v45, energy per transition, fJ: Folis 1.125, kit 1.084; kit/Folis 0.9642, Folis 1.037 times the kit's.
- nor3_1 at tt_025C_0v45, leakage, pW: Folis 3.908, kit 0.004403; kit/Folis 0.001127, Folis 887.6 times the kit's; by output level: Y high (the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 1 state (!A&!B&!C): Folis 0.2896 pW, kit 0.03068 pW, Folis 9.437 times the kit's; Y low (the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 7 states: Folis 1.279 to 9.623 pW, kit 0.0004512 to 0.000904 pW, Folis 2834 to 1.245e+04 times the kit's.
- nor3_1 at tt_025C_0v45, area, um²: Folis 11.26, kit 5.005; kit/Folis 0.4444, Folis 2.25 times the kit's.
- nor3_1 at ss_025C_0v45, energy per transition, fJ: Folis 1.106, kit 1.083; kit/Folis 0.9792, Folis 1.021 times the kit's.
- nor3_1 at ss_025C_0v45, leakage, pW: Folis 0.6113, kit 0.001493; kit/Folis 0.002442, Folis 409.5 times the kit's; by output level: Y high (the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 1 state (!A&!B&!C): Folis 0.02685 pW, kit 0.009154 pW, Folis 2.934 times the kit's; Y low (the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 7 states: Folis 0.2263 to 1.391 pW, kit 0.0003325 to 0.0005511 pW, Folis 677.3 to 4031 times the kit's.
- nor3_1 at ss_025C_0v45, area, um²: Folis 11.26, kit 5.005; kit/Folis 0.4444, Folis 2.25 times the kit's.
