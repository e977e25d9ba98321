# Lab 1: the cost of a wider nfet base width (estimate)

Folis library specification, §3 and §9: the inverse-narrow-width sweep
(reports/inw_sweep.md) gives the threshold of each width; this estimate gives what a wider
Wn costs inv_1 in delay, energy and swing. Every number below was written by the run.

- Command: `tclsh labs/lab1/inw_cost.tcl`
- Date: 2026-12-17; ngspice-45; models
  `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice` (sky130A), one section per corner of §4.
- Inverters: schematic, nfet_01v8_lvt Wn and pfet_01v8 Wp = 2 x Wn, L = 0.15 um; a pfet wider
  than 1.00 um as two fingers of Wp / 2. Junctions ad/as = W x 0.26 um, pd/ps = 2 x (W + 0.26 um)
  (0.26 um: the diffusion length of inv_1's extracted pfet); no wiring capacitance, so every
  figure is below the extracted cell's: read the widths against each other.
- Wn: 0.42, 0.50, 0.65 um (the least legal width; the widest whose pfet is one finger of
  1.00 um; the widest nfet finger of the kit's sky130_fd_sc_hd cells).
- Bench at tt and ss: ideal pulse (ramps 100 ns, period 10 us) -> same-size inverter -> DUT ->
  4 x same-size inverter (FO4), each on a supply of its own; delay 50 % to 50 % from the DUT's
  input, tpd = (tpLH + tpHL) / 2; E/cycle from the DUT's supply over one period; PDP =
  E/cycle x 100 kHz x tpd. `.option gmin=1e-18`, maximum step 1/4000 of the half period,
  one thread.
- Swing and leakage at every corner: the DUT with an ideal input at 0 and at VDD, the same
  four loads; leakage the mean of the two states.

## Corner tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| Wn (um) | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | E/cycle (fJ) | PDP (aJ) | leakage (pW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.84 | 102.4 | 125.0 | 113.7 | 1.106 | 12.58 | 1.655 |
| 0.50 | 1.00 | 109.9 | 126.7 | 118.3 | 1.324 | 15.65 | 1.674 |
| 0.65 | 2 x 0.65 | 92.8 | 110.7 | 101.7 | 1.725 | 17.55 | 2.982 |

Least PDP at tt_025C_0v45: Wn 0.42 um (12.58 aJ).

## Corner ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| Wn (um) | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | E/cycle (fJ) | PDP (aJ) | leakage (pW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.84 | 416.4 | 688.9 | 552.6 | 1.053 | 58.19 | 0.2366 |
| 0.50 | 1.00 | 397.9 | 600.6 | 499.2 | 1.264 | 63.09 | 0.2274 |
| 0.65 | 2 x 0.65 | 325.5 | 483.5 | 404.5 | 1.657 | 67.01 | 0.4648 |

Least PDP at ss_025C_0v45: Wn 0.42 um (58.19 aJ).

## Swing (DC, % of VDD)

§5.3's limits: VOL <= 10.0 %, VOH >= 90.0 %.

| Wn (um) | tt_025C_0v45 VOL | tt_025C_0v45 VOH | ss_025C_0v45 VOL | ss_025C_0v45 VOH | sf_025C_0v45 VOL | sf_025C_0v45 VOH | fs_025C_0v45 VOL | fs_025C_0v45 VOH |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.00661 | 100 | 0.00672 | 100 | 3.01e-05 | 99.989 | 1.33 | 100 |
| 0.50 | 0.00545 | 100 | 0.00447 | 100 | 3.54e-05 | 99.991 | 0.757 | 100 |
| 0.65 | 0.00738 | 100 | 0.00569 | 100 | 3.75e-05 | 99.994 | 1.11 | 100 |
