# Lab 1: P/N sweep of inv_1

Folis library specification, §7: the P/N ratio of inv_1 swept with the
FO4 load of §6, PDP at 100 kHz, tt and ss; the DC swing of each
ratio at every corner of §4. Every number below was written by the run.

- Command: `tclsh labs/lab1/pn_sweep.tcl`
- Date: 2026-12-17; ngspice-45; models
  `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice (sky130A)`
- Inverter under test: the C netlist (devices and parasitic capacitance) Magic extracts from
  `cells/inv_1/folis__inv_1.mag` (nfet_01v8_lvt Wn = 0.42 um, L = 0.15 um),
  its pfet_01v8 set to Wp = k x Wn; its ad/as = Wp x Ld and pd/ps =
  2 x (Wp + Ld), with Ld = 0.26 um the extracted pfet's ad/w. The
  wiring capacitance is the reference layout's, not re-extracted for a wider pfet.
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
| 1/1 | 0.42 | 207.9 | 159.4 | 183.6 | 310.7 | 262.4 | 1.441 | 0.6566 | 0.1441 | 26.46 |
| 2/1 | 0.84 | 141.0 | 171.3 | 156.2 | 188.8 | 272.1 | 1.504 | 1.655 | 0.1504 | 23.48 |
| 3/1 | 1.26 | 137.5 | 182.7 | 160.1 | 174.4 | 281.5 | 1.557 | 1.638 | 0.1557 | 24.92 |
| 4/1 | 1.68 | 135.6 | 193.7 | 164.7 | 161.0 | 290.9 | 1.61 | 1.672 | 0.161 | 26.51 |
| 5/1 | 2.1 | 134.7 | 204.7 | 169.7 | 150.5 | 300.3 | 1.663 | 1.768 | 0.1663 | 28.22 |
| 6/1 | 2.52 | 134.7 | 215.6 | 175.2 | 142.7 | 309.5 | 1.716 | 1.894 | 0.1716 | 30.07 |

Least PDP at tt_025C_0v45: P/N 2/1 (23.48 aJ).
Input A's transitions (10-90 %, from the driver inv_1), over all ratios: 60.23 to 128.5 ns.

## Corner ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| P/N | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1/1 | 0.42 | 860.7 | 895.6 | 878.1 | 990.3 | 1753.6 | 1.394 | 0.05839 | 0.1394 | 122.4 |
| 2/1 | 0.84 | 577.9 | 950.9 | 764.4 | 532.8 | 1814.5 | 1.45 | 0.2366 | 0.145 | 110.9 |
| 3/1 | 1.26 | 592.7 | 1004.6 | 798.7 | 521.5 | 1874.7 | 1.505 | 0.1976 | 0.1505 | 120.2 |
| 4/1 | 1.68 | 611.8 | 1057.5 | 834.7 | 517.7 | 1935.1 | 1.56 | 0.1782 | 0.156 | 130.2 |
| 5/1 | 2.1 | 629.7 | 1110.1 | 869.9 | 518.0 | 1995.5 | 1.614 | 0.1753 | 0.1614 | 140.4 |
| 6/1 | 2.52 | 647.4 | 1162.4 | 904.9 | 523.1 | 2056.1 | 1.668 | 0.1792 | 0.1668 | 151.0 |

Least PDP at ss_025C_0v45: P/N 2/1 (110.9 aJ).
Input A's transitions (10-90 %, from the driver inv_1), over all ratios: 148.2 to 908.5 ns.

## Swing (DC, VOL and VOH in % of VDD)

Input from an ideal source at 0 and at VDD, FO4 load on Y. §5.3's limits:
VOL <= 10.0 %, VOH >= 90.0 %.

| P/N | tt_025C_0v45 VOL | tt_025C_0v45 VOH | ss_025C_0v45 VOL | ss_025C_0v45 VOH | sf_025C_0v45 VOL | sf_025C_0v45 VOH | fs_025C_0v45 VOL | fs_025C_0v45 VOH | loses swing at |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1/1 | 0.0025 | 100 | 0.00156 | 100 | 3.35e-06 | 99.966 | 1.46 | 100 | none |
| 2/1 | 0.00661 | 100 | 0.00672 | 100 | 3.01e-05 | 99.989 | 1.33 | 100 | none |
| 3/1 | 0.00654 | 100 | 0.00559 | 100 | 4.14e-05 | 99.992 | 1.05 | 100 | none |
| 4/1 | 0.00668 | 100 | 0.00503 | 100 | 4.96e-05 | 99.993 | 0.957 | 100 | none |
| 5/1 | 0.00707 | 100 | 0.00494 | 100 | 5.76e-05 | 99.994 | 0.948 | 100 | none |
| 6/1 | 0.00759 | 100 | 0.00506 | 100 | 6.58e-05 | 99.995 | 0.973 | 100 | none |

Ratios that lose swing: none, at any of tt_025C_0v45, ss_025C_0v45, sf_025C_0v45, fs_025C_0v45.
