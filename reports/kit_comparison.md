# Folis against the kit (sky130_fd_sc_hd): FO4 figures, extracted against extracted

Made by `tclsh folis.tcl kit` (every built cell with outputs and a kit_twin: inv_1) at tt_025C_0v45 and ss_025C_0v45; written by folis::kit::write_report (Folis library specification, §6, Reporting).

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
| mean rise transition (ns) | 189.4 | 1.012e+04 | 53.42 |
| mean fall transition (ns) | 272 | 1853 | 6.812 |
| energy per transition (fJ) | 0.7426 | 0.8995 | 1.211 |
| leakage (pW) | 1.655 | 0.005568 | 0.003364 |
| PDP at 100 kHz (aJ) | 23.87 | 697.4 | 29.22 |
| area (um²) | 3.754 | 3.754 | 1 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 143.8 | 174.2 | 4890 | 2862 | 34.02 | 16.44 |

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
| worst delay (ns) | 990.2 (A->Y fall) | 3.538e+04 (A->Y rise) | 35.72 |
| mean delay (ns) | 787 | 2.571e+04 | 32.66 |
| mean rise transition (ns) | 535.9 | 6.963e+04 | 129.9 |
| mean fall transition (ns) | 1815 | 9087 | 5.005 |
| energy per transition (fJ) | 0.7208 | 0.8955 | 1.242 |
| leakage (pW) | 0.2366 | 0.001764 | 0.007457 |
| PDP at 100 kHz (aJ) | 113.7 | 4604 | 40.51 |
| area (um²) | 3.754 | 3.754 | 1 |

Delays per arc, 50 % to 50 %:

| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 583.9 | 990.2 | 3.538e+04 | 1.604e+04 | 60.59 | 16.2 |

Leakage per input state (pW, DC power from VPWR, FO4 load on the output):

| input state | output | Folis | kit | kit/Folis |
| --- | --- | ---: | ---: | ---: |
| !A | Y high | 0.009056 | 0.00318 | 0.3512 |
| A | Y low | 0.4641 | 0.0003482 | 0.0007501 |

Devices of Folis's extracted netlist: nfet sky130_fd_pr__nfet_01v8_lvt; pfet sky130_fd_pr__pfet_01v8.
Devices of kit's extracted netlist: nfet sky130_fd_pr__nfet_01v8; pfet sky130_fd_pr__pfet_01v8_hvt.

## Against the aim

The aim: every cell a lead of 20x or more on its worst arc (kit worst delay over Folis worst
delay) in no more area than its kit twin.

- inv_1 at tt_025C_0v45: worst delay kit/Folis 28.08 (kit A->Y rise 4890 ns, Folis A->Y fall 174.2 ns): the lead of 20x or more is kept; on Folis's worst arc A->Y edge by edge, kit/Folis rise 34.02, fall 16.44 (the fall under 20x); area Folis 3.754 um², kit 3.754 um²: no more than the kit's. Leakage 1.655 pW against the kit's 0.005568 pW: 297.2 times the kit's.
- inv_1 at ss_025C_0v45: worst delay kit/Folis 35.72 (kit A->Y rise 3.538e+04 ns, Folis A->Y fall 990.2 ns): the lead of 20x or more is kept; on Folis's worst arc A->Y edge by edge, kit/Folis rise 60.59, fall 16.2 (the fall under 20x); area Folis 3.754 um², kit 3.754 um²: no more than the kit's. Leakage 0.2366 pW against the kit's 0.001764 pW: 134.1 times the kit's.

## Where Folis loses

Every figure where Folis's is the greater (kit/Folis under 1), from the tables above:

- inv_1 at tt_025C_0v45, leakage, pW: Folis 1.655, kit 0.005568; kit/Folis 0.003364, Folis 297.2 times the kit's; by output level: Y high (its nfets off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 1 state (!A): Folis 0.09662 pW, kit 0.01036 pW, Folis 9.328 times the kit's; Y low (its pfets off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 1 state (A): Folis 3.213 pW, kit 0.0007775 pW, Folis 4133 times the kit's.
- inv_1 at ss_025C_0v45, leakage, pW: Folis 0.2366, kit 0.001764; kit/Folis 0.007457, Folis 134.1 times the kit's; by output level: Y high (its nfets off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8) in 1 state (!A): Folis 0.009056 pW, kit 0.00318 pW, Folis 2.848 times the kit's; Y low (its pfets off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt) in 1 state (A): Folis 0.4641 pW, kit 0.0003482 pW, Folis 1333 times the kit's.
