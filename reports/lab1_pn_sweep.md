# Lab 1: P/N sweep of inv_1

Folis library specification, §7: the P/N ratio of inv_1 swept with the
FO4 load of §6, PDP at 100 kHz, tt and ss; the DC swing of each
ratio at every corner of §4. Every number below was written by the run.

- Command: `tclsh labs/lab1/pn_sweep.tcl`
- Date: 2026-12-17; ngspice-45; models
  `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice (sky130A)`
- Inverter under test: the R+C netlist Magic extracts from
  `cells/inv_1/folis__inv_1.mag` (nfet_01v8_lvt Wn = 0.42 um, L = 0.15 um),
  its pfet_01v8 set to Wp = k x Wn; its ad/as = Wp x Ld and pd/ps =
  2 x (Wp + Ld), with Ld = 0.26 um the extracted pfet's ad/w. The
  wiring R and C are the reference layout's, not re-extracted for a wider pfet.
- Bench: ideal pulse (ramps 100 ns, period 10 us) -> inv_1 ->
  DUT -> 4 x inv_1 (FO4), driver and loads the extracted inv_1 unchanged, on
  supplies of their own. `.option gmin=1e-18`, maximum step 1/4000 of the half
  period, one ngspice thread.
- Delay 50 % to 50 % from the DUT's input A to Y; transition 10 % to 90 %.
  tpd = (tpLH + tpHL) / 2.
- E/cycle: energy drawn from the DUT's supply alone over one period (one
  rise, one fall, and the leakage between them); the driver's and loads'
  energy is not included. P_avg = E/cycle x f. PDP = P_avg x tpd
  (nW x ns = aJ).
- Leakage: DC power from the DUT's supply, mean of input A = 0 and A = VDD,
  input from an ideal source, FO4 load on Y.

## Corner tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| P/N | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1/1 | 0.42 | 240.2 | 184.3 | 212.3 | 353.2 | 292.6 | 1.629 | 0.6566 | 0.1629 | 34.57 |
| 2/1 | 0.84 | 162.0 | 196.3 | 179.1 | 215.3 | 302.5 | 1.692 | 1.655 | 0.1692 | 30.31 |
| 3/1 | 1.26 | 156.7 | 207.6 | 182.2 | 198.0 | 312.2 | 1.745 | 1.638 | 0.1745 | 31.79 |
| 4/1 | 1.68 | 153.4 | 218.7 | 186.0 | 182.2 | 321.8 | 1.798 | 1.672 | 0.1798 | 33.45 |
| 5/1 | 2.1 | 151.2 | 229.6 | 190.4 | 169.6 | 331.5 | 1.851 | 1.768 | 0.1851 | 35.26 |
| 6/1 | 2.52 | 150.3 | 240.6 | 195.5 | 160.1 | 341.0 | 1.905 | 1.894 | 0.1905 | 37.23 |

Least PDP at tt_025C_0v45: P/N 2/1 (30.31 aJ).
Input A's transitions (10-90 %, from the driver inv_1), over all ratios: 71.10 to 143.1 ns.

## Corner ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| P/N | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1/1 | 0.42 | 1000.9 | 1034.4 | 1017.6 | 1144.9 | 1986.4 | 1.581 | 0.05839 | 0.1581 | 160.9 |
| 2/1 | 0.84 | 666.7 | 1089.7 | 878.2 | 615.5 | 2047.5 | 1.638 | 0.2366 | 0.1638 | 143.9 |
| 3/1 | 1.26 | 676.8 | 1143.3 | 910.0 | 597.4 | 2107.8 | 1.693 | 0.1976 | 0.1693 | 154.1 |
| 4/1 | 1.68 | 692.4 | 1196.1 | 944.2 | 588.3 | 2168.2 | 1.748 | 0.1782 | 0.1748 | 165.0 |
| 5/1 | 2.1 | 706.9 | 1248.7 | 977.8 | 584.1 | 2228.7 | 1.802 | 0.1753 | 0.1802 | 176.2 |
| 6/1 | 2.52 | 721.7 | 1300.9 | 1011.3 | 585.6 | 2289.3 | 1.857 | 0.1792 | 0.1857 | 187.8 |

Least PDP at ss_025C_0v45: P/N 2/1 (143.9 aJ).
Input A's transitions (10-90 %, from the driver inv_1), over all ratios: 177.1 to 1009.1 ns.

## Swing (DC, VOL and VOH in % of VDD)

Input from an ideal source at 0 and at VDD, FO4 load on Y. §5.3's limits:
VOL <= 10.0 %, VOH >= 90.0 %.

| P/N | tt_025C_0v45 VOL | tt_025C_0v45 VOH | ss_025C_0v45 VOL | ss_025C_0v45 VOH | sf_025C_0v45 VOL | sf_025C_0v45 VOH | fs_025C_0v45 VOL | fs_025C_0v45 VOH | loses swing at |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1/1 | 0.0025 | 100 | 0.00156 | 100 | 3.36e-06 | 99.966 | 1.46 | 100 | none |
| 2/1 | 0.00661 | 100 | 0.00672 | 100 | 3.01e-05 | 99.989 | 1.33 | 100 | none |
| 3/1 | 0.00654 | 100 | 0.00559 | 100 | 4.15e-05 | 99.992 | 1.05 | 100 | none |
| 4/1 | 0.00668 | 100 | 0.00503 | 100 | 4.96e-05 | 99.993 | 0.957 | 100 | none |
| 5/1 | 0.00707 | 100 | 0.00494 | 100 | 5.77e-05 | 99.994 | 0.948 | 100 | none |
| 6/1 | 0.00759 | 100 | 0.00506 | 100 | 6.59e-05 | 99.995 | 0.973 | 100 | none |

Ratios that lose swing: none, at any of tt_025C_0v45, ss_025C_0v45, sf_025C_0v45, fs_025C_0v45.
