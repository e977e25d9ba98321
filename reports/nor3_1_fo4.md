# folis__nor3_1: FO4 figures at tt_025C_0v45 and ss_025C_0v45

Made by `tclsh folis.tcl build nor3_1`:
one ngspice session per corner on the netlist with parasitic capacitance that Magic extracts from
cells/nor3_1/folis__nor3_1.mag; written by folis::spice::fo4_report.

- Bench (Folis library specification, §6): an ideal ramp drives an inv_1, which
  drives the driver inv_1, whose only load is the cell under test; the cell's
  output drives four inv_1 inputs (FO4). Every inv_1 is the extracted folis__inv_1.
- Delay 50 % to 50 % from the cell's input to its output; transition 10 % to 90 %.
  tpd = (tpLH + tpHL) / 2.
- E/transition: energy drawn from the cell's own VPWR source over one output edge
  (leakage taken out), mean of the rising and the falling edge; the load's
  charging energy is included, the driver's and loads' own energy is not.
- E/cycle: one rising and one falling edge plus the leakage over one period at
  100 kHz. P_avg = E/cycle x 100 kHz. PDP = P_avg x tpd (nW x ns = aJ).
- Leakage: DC power from the cell's VPWR, mean of the input states, FO4 load on the output.
- One FO4 bench per arc (every input of the cell driven through its own inv_1 pair, the
  side inputs held at the values that let the arc's input through), all in one session.

## Corner tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

One row per arc, then the mean over the arcs (its PDP: P_avg of the mean E/cycle x the mean tpd).

| arc | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) | FO4 load (fF) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 261.2 | 313.3 | 287.3 | 231.5 | 419.4 | 1.27 | 2.58 | 3.908 | 0.258 | 74.1 | 5.933 |
| B->Y | 237.5 | 295 | 266.2 | 233.6 | 388.2 | 1.124 | 2.286 | 3.908 | 0.2286 | 60.87 | 5.933 |
| C->Y | 189.1 | 263.2 | 226.2 | 235.1 | 356.4 | 0.9801 | 1.999 | 3.908 | 0.1999 | 45.22 | 5.933 |
| mean | 229.3 | 290.5 | 259.9 | 233.4 | 388 | 1.125 | 2.288 | 3.908 | 0.2288 | 59.47 | 5.933 |

Worst arc: A->Y, fall edge, 313.3 ns.

## Corner ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

One row per arc, then the mean over the arcs (its PDP: P_avg of the mean E/cycle x the mean tpd).

| arc | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) | FO4 load (fF) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 970.1 | 1840 | 1405 | 608.1 | 2854 | 1.253 | 2.512 | 0.6113 | 0.2512 | 352.9 | 5.702 |
| B->Y | 919.7 | 1639 | 1279 | 665.7 | 2621 | 1.105 | 2.216 | 0.6113 | 0.2216 | 283.5 | 5.702 |
| C->Y | 742.4 | 1415 | 1079 | 732.2 | 2349 | 0.961 | 1.928 | 0.6113 | 0.1928 | 208 | 5.702 |
| mean | 877.4 | 1631 | 1254 | 668.7 | 2608 | 1.106 | 2.219 | 0.6113 | 0.2219 | 278.3 | 5.702 |

Worst arc: A->Y, fall edge, 1840 ns.

The comparison with the cell's kit twin, both extracted and measured by the same bench
(§6 Reporting), is the kit comparison report, made by `tclsh folis.tcl kit`.
