# folis__nand3_1: FO4 figures at tt_025C_0v45 and ss_025C_0v45

Made by `tclsh folis.tcl build nand3_1`:
one ngspice session per corner on the netlist with parasitic capacitance that Magic extracts from
cells/nand3_1/folis__nand3_1.mag; written by folis::spice::fo4_report.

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
| A->Y | 189.1 | 234.9 | 212 | 235 | 346 | 0.9021 | 1.818 | 1.346 | 0.1818 | 38.53 | 5.933 |
| B->Y | 207.1 | 288.5 | 247.8 | 249.6 | 346.6 | 1.015 | 2.043 | 1.346 | 0.2043 | 50.61 | 5.933 |
| C->Y | 222.5 | 325.8 | 274.1 | 263.7 | 346.5 | 1.102 | 2.217 | 1.346 | 0.2217 | 60.76 | 5.933 |
| mean | 206.2 | 283.1 | 244.6 | 249.5 | 346.4 | 1.006 | 2.026 | 1.346 | 0.2026 | 49.55 | 5.933 |

Worst arc: C->Y, fall edge, 325.8 ns.

## Corner ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

One row per arc, then the mean over the arcs (its PDP: P_avg of the mean E/cycle x the mean tpd).

| arc | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) | FO4 load (fF) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 791.1 | 1094 | 942.8 | 695.7 | 1752 | 0.8825 | 1.767 | 0.1953 | 0.1767 | 166.6 | 5.7 |
| B->Y | 840.7 | 1332 | 1087 | 700.6 | 1753 | 0.9919 | 1.986 | 0.1953 | 0.1986 | 215.8 | 5.7 |
| C->Y | 896.5 | 1469 | 1183 | 733.9 | 1753 | 1.074 | 2.149 | 0.1953 | 0.2149 | 254.3 | 5.7 |
| mean | 842.8 | 1299 | 1071 | 710.1 | 1753 | 0.9827 | 1.967 | 0.1953 | 0.1967 | 210.7 | 5.7 |

Worst arc: C->Y, fall edge, 1469 ns.

The comparison with the cell's kit twin, both extracted and measured by the same bench
(§6 Reporting), is the kit comparison report, made by `tclsh folis.tcl kit`.
