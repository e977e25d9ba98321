# Lab 1: inverse-narrow-width sweep

Folis library specification, §9: the threshold voltage of each device against its
per-finger width, tt, 25 C, by the constant-current method. It is a figure, not a pass
mark; §3 takes inv_1's nfet base width from it. Every number below was written by the run.

- Command: `tclsh labs/lab1/inw_sweep.tcl`
- Date: 2026-12-17; ngspice-45; models
  `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice`, section tt (sky130A), 25 C.
- Method: Vth = |VGS| at which |ID| = 100 nA x W/L, L = 0.15 um, source and body
  at 0 V, |VDS| = 0.45 V and 0.05 V. |VGS| swept from 0 to 1.0 V in 5.0 mV steps
  (`.dc`), read where log10|ID| crosses log10(100 nA x W/L), linear between points.
  One instance per width, one ngspice session per device, one thread, `.option gmin=1e-15`.
- Widths: W per finger from 0.42 to 7.00 um, 659 widths (every 0.01 um).
  - nfet_01v8: ngspice refused W = 0.41 um ("could not find a valid modelname"): not legal; it accepted 659 of the 659 widths.
  - nfet_01v8_lvt: ngspice refused W = 0.41 um ("could not find a valid modelname"): not legal; it accepted 659 of the 659 widths.
  - pfet_01v8: ngspice refused W = 0.41 um ("could not find a valid modelname"): not legal; it accepted 659 of the 659 widths.
- Every point: `inw_sweep.csv` beside this report (one row per width, the threshold in V
  of each device and |VDS|).

## Least threshold

VDS below is the magnitude of VDS (the pfet's drain and gate are negative).

| device | VDS (V) | least Vth (V) | at W (um) | Vth at W = 0.42 um (V) | 0.42 um above the least (mV) | greatest Vth (V) | at W (um) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.45 | 0.6053 | 6.85 | 0.6571 | 51.8 | 0.6571 | 0.42 |
| nfet_01v8 | 0.05 | 0.6492 | 6.64 | 0.7012 | 52.0 | 0.7012 | 0.42 |
| nfet_01v8_lvt | 0.45 | 0.5411 | 7.00 | 0.5824 | 41.3 | 0.5824 | 0.42 |
| nfet_01v8_lvt | 0.05 | 0.5833 | 6.52 | 0.6178 | 34.5 | 0.6178 | 0.42 |
| pfet_01v8 | 0.45 | 0.6738 | 0.64 | 0.6892 | 15.4 | 0.7367 | 5.00 |
| pfet_01v8 | 0.05 | 0.7405 | 0.50 | 0.7446 | 4.0 | 0.8153 | 7.00 |

Least threshold of nfet_01v8 at |VDS| = 0.45 V: W = 6.85 um (0.605261 V).
Least threshold of nfet_01v8 at |VDS| = 0.05 V: W = 6.64 um (0.649177 V).
Least threshold of nfet_01v8_lvt at |VDS| = 0.45 V: W = 7.00 um (0.541100 V).
Least threshold of nfet_01v8_lvt at |VDS| = 0.05 V: W = 6.52 um (0.583318 V).
Least threshold of pfet_01v8 at |VDS| = 0.45 V: W = 0.64 um (0.673795 V).
Least threshold of pfet_01v8 at |VDS| = 0.05 V: W = 0.50 um (0.740526 V).

## Threshold at selected widths (V)

The grid's ends, each bin edge of the models at L = 0.15 um (0.55 um not in nfet_01v8_lvt, 1, 3, 5, 7 um)
with the width just below it, and widths between. Every width is in the CSV.

| W (um) | nfet_01v8 0.45 V | nfet_01v8 0.05 V | nfet_01v8_lvt 0.45 V | nfet_01v8_lvt 0.05 V | pfet_01v8 0.45 V | pfet_01v8 0.05 V |
| --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.6571 | 0.7012 | 0.5824 | 0.6178 | 0.6892 | 0.7446 |
| 0.45 | 0.6543 | 0.6987 | 0.5810 | 0.6168 | 0.6837 | 0.7418 |
| 0.50 | 0.6532 | 0.6980 | 0.5791 | 0.6154 | 0.6784 | 0.7405 |
| 0.54 | 0.6542 | 0.6994 | 0.5780 | 0.6146 | 0.6764 | 0.7413 |
| 0.55 | 0.6546 | 0.6999 | 0.5777 | 0.6145 | 0.6761 | 0.7417 |
| 0.60 | 0.6510 | 0.6960 | 0.5766 | 0.6138 | 0.6742 | 0.7431 |
| 0.65 | 0.6489 | 0.6938 | 0.5758 | 0.6132 | 0.6738 | 0.7454 |
| 0.70 | 0.6480 | 0.6926 | 0.5751 | 0.6128 | 0.6744 | 0.7482 |
| 0.80 | 0.6478 | 0.6922 | 0.5740 | 0.6121 | 0.6772 | 0.7545 |
| 0.90 | 0.6487 | 0.6930 | 0.5732 | 0.6116 | 0.6808 | 0.7606 |
| 0.99 | 0.6499 | 0.6940 | 0.5726 | 0.6113 | 0.6841 | 0.7657 |
| 1.00 | 0.6501 | 0.6941 | 0.5726 | 0.6113 | 0.6845 | 0.7663 |
| 1.50 | 0.6389 | 0.6823 | 0.5629 | 0.6044 | 0.7021 | 0.7830 |
| 2.00 | 0.6342 | 0.6774 | 0.5588 | 0.6016 | 0.7118 | 0.7924 |
| 2.99 | 0.6299 | 0.6731 | 0.5551 | 0.5993 | 0.7216 | 0.8020 |
| 3.00 | 0.6299 | 0.6730 | 0.5551 | 0.5992 | 0.7217 | 0.8021 |
| 4.00 | 0.6271 | 0.6707 | 0.5488 | 0.5896 | 0.7311 | 0.8078 |
| 4.99 | 0.6270 | 0.6709 | 0.5460 | 0.5849 | 0.7366 | 0.8111 |
| 5.00 | 0.6270 | 0.6709 | 0.5460 | 0.5849 | 0.7367 | 0.8112 |
| 6.00 | 0.6093 | 0.6519 | 0.5426 | 0.5835 | 0.7367 | 0.8136 |
| 6.99 | 0.6054 | 0.6498 | 0.5411 | 0.5834 | 0.7367 | 0.8153 |
| 7.00 | 0.6054 | 0.6498 | 0.5411 | 0.5834 | 0.7367 | 0.8153 |

## The nfet base width of §3

inv_1's nfet is nfet_01v8_lvt (cells/inv_1/README.md). At |VDS| = 0.45 V the least is at 7.00 um, 41.3 mV below the threshold at 0.42 um; up to 0.65 um the least is at 0.65 um, 6.7 mV below. At |VDS| = 0.05 V the least is at 6.52 um, 34.5 mV below the threshold at 0.42 um; up to 0.65 um the least is at 0.65 um, 4.6 mV below.

The least threshold lies past 0.65 um at every |VDS|. No nfet finger of the kit's
sky130_fd_sc_hd cells, drawn in the same 2.72 um height as the §2 template, is wider than
0.65 um: a wider nfet in this template is drawn as several fingers, and each finger takes the
threshold of its own width. Up to 0.65 um a wider finger gains only the few mV above.
Wn: 0.42 um stays (the recommendation; the cost of a wider finger, estimated:
reports/inw_cost.md; the decision: cells/inv_1/README.md).
