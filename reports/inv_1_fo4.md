# folis__inv_1: FO4 figures at tt_025C_0v45 and ss_025C_0v45

Made by `tclsh folis.tcl build inv_1`:
one ngspice session per corner on the netlist with parasitic capacitance that Magic extracts from
cells/inv_1/folis__inv_1.mag; written by folis::spice::fo4_report.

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
| A->Y | 143.8 | 174.2 | 159 | 189.3 | 272 | 0.7425 | 1.502 | 1.655 | 0.1502 | 23.87 | 5.933 |
| mean | 143.8 | 174.2 | 159 | 189.3 | 272 | 0.7425 | 1.502 | 1.655 | 0.1502 | 23.87 | 5.933 |

Worst arc: A->Y, fall edge, 174.2 ns.

## Corner ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

One row per arc, then the mean over the arcs (its PDP: P_avg of the mean E/cycle x the mean tpd).

| arc | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) | FO4 load (fF) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| A->Y | 583.9 | 990.2 | 787.1 | 536.1 | 1815 | 0.7208 | 1.444 | 0.2366 | 0.1444 | 113.7 | 5.707 |
| mean | 583.9 | 990.2 | 787.1 | 536.1 | 1815 | 0.7208 | 1.444 | 0.2366 | 0.1444 | 113.7 | 5.707 |

Worst arc: A->Y, fall edge, 990.2 ns.

The comparison with the cell's kit twin, both extracted and measured by the same bench
(§6 Reporting), is the kit comparison report, made by `tclsh folis.tcl kit`.
