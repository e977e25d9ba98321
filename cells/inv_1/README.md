# folis__inv_1 — reference inverter (Lab 1)

- Function: `Y = !A`.
- Pins, in the port order of every netlist view (Folis library
  specification, §2): `A VGND VNB VPB VPWR Y`. A (input) and Y (output) are
  li1 pins; VPWR and VGND are the met1 rails; VPB is the nwell, VNB the pwell.
- Size: 3 unithd sites, 1.38 um x 2.72 um (area 3.7536 um²), the kit
  template of §2 (rails 0.48 um wide, nwell from y = 1.305 to 2.910 um and
  0.19 um past each side).
- Devices (§3): `sky130_fd_pr__nfet_01v8_lvt` W = 0.42 um and
  `sky130_fd_pr__pfet_01v8` W = 0.84 um, L = 0.15 um: P/N = 2/1, the
  "unbalanced" reference. 0.42 um is the least width the kit's models accept.
- Kit twin: `sky130_fd_sc_hd__inv_1` (nfet_01v8 0.65 um, pfet_01v8_hvt
  1.00 um, same 3-site footprint).
- Sources: `folis__inv_1.mag` (layout written as hand-placed rectangles),
  `folis__inv_1.cdl` (hand-written netlist), `cell.tcl` (this description as
  data).

## Why nfet_01v8_lvt

A quick DC check of this inverter (nfet 0.42 um, pfet_01v8 0.84 um, input at
VDD, output level read with ngspice 45 on the kit's
`libs.tech/combined/sky130.lib.spice`, 0.45 V, 25 C, `gmin` 1e-18, no load)
gave VOL as a fraction of VDD:

| nfet | tt | ss | sf | fs |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 0.07 % | 0.12 % | 0.0002 % | 57 % |
| nfet_01v8_lvt | 0.007 % | 0.007 % | 0.00003 % | 1.3 % |

VOH was above 99.98 % of VDD in every case. At the kit's `fs` section (slow
nfet, fast pfet: the 180 mV FFT paper's "SF corner") the regular-threshold
nfet cannot hold the output low against the pfet's leakage, so the §5.3 swing
limit (VOL <= 10 % of VDD) fails; the low-threshold nfet holds it at 1.3 %.
The swing of the extracted cell at every corner is measured by `build` and
judged by the swing gate.

## Why Wn = 0.42 um (the inverse-narrow-width sweep)

§3 chooses the nfet base width from the inverse-narrow-width sweep of §9:
`tclsh labs/lab1/inw_sweep.tcl` (`make inw-sweep`), reports/inw_sweep.md,
every point in reports/inw_sweep.csv. It ran ngspice 45 on the kit's tt
section, 25 C, L = 0.15 um, Vth = |VGS| at |ID| = 100 nA x W/L, every 0.01 um
of per-finger W from 0.42 to 7.00 um; ngspice refused 0.41 um ("could not find
a valid modelname") for each of the three devices. For inv_1's nfet,
nfet_01v8_lvt (V):

| VDS | W 0.42 um | 0.50 um | 0.65 um | least (at W) |
| --- | --- | --- | --- | --- |
| 0.45 V | 0.5824 | 0.5791 | 0.5758 | 0.5411 (7.00 um) |
| 0.05 V | 0.6178 | 0.6154 | 0.6132 | 0.5833 (6.52 um) |

Its threshold falls as the width grows over the whole range (at 0.45 V at
every one of the 658 steps; at 0.05 V it rises only past 6.62 um, by less
than 0.1 mV): in these models the low-threshold nfet has no narrow-width
minimum (the subthreshold logic family paper found one at 220 nm nfet width
in its 0.18 um process). The pfet_01v8 has one: least at 0.64 um (|VDS|
0.45 V, 15.4 mV below 0.42 um's) and 0.50 um (0.05 V, 4.0 mV below);
nfet_01v8 has a local one at 0.49 um (0.45 V) and 0.48 um (0.05 V) inside its
narrowest bin, and its least at 6.85 um and 6.64 um. No nfet finger of the
kit's sky130_fd_sc_hd cells (same 2.72 um height) is wider than 0.65 um, so
the sweep's least is out of reach of one finger; up to 0.65 um a wider finger
lowers the threshold by 6.7 mV (0.45 V) or 4.6 mV (0.05 V) at most.

The cost of a wider Wn is estimated by `tclsh labs/lab1/inw_cost.tcl`
(reports/inw_cost.md, run by `make inw-sweep` after the sweep): schematic
inverters of nfet_01v8_lvt Wn and pfet_01v8 Wp = 2 x Wn (1.30 um as two
fingers of 0.65 um), junctions ad/as = W x 0.26 um and pd/ps =
2 x (W + 0.26 um) (inv_1's extracted pfet Ld), no wiring capacitance; an
ideal 100 ns ramp -> a same-size inverter -> the inverter under test -> four
same-size inverters, 100 kHz, energy from the tested inverter's own supply
over one period, maximum step 1/4000 of the half period, `gmin` 1e-18; DC
levels with an ideal input and the same four loads. Its figures are lower
than the extracted cell's (Lab 1's P/N sweep: PDP 23.5 aJ at tt for 2/1);
only the comparison between widths is read from it.

| Wn / Wp (um) | tt tpd (ns) | tt E/cycle (fJ) | tt PDP (aJ) | ss tpd (ns) | ss PDP (aJ) | fs VOL | sf VOH |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 / 0.84 | 113.7 | 1.106 | 12.58 | 552.6 | 58.19 | 1.33 % | 99.989 % |
| 0.50 / 1.00 | 118.3 | 1.324 | 15.65 | 499.2 | 63.09 | 0.76 % | 99.991 % |
| 0.65 / 2 x 0.65 | 101.7 | 1.725 | 17.55 | 404.5 | 67.01 | 1.11 % | 99.994 % |

Area: the kit's sky130_fd_sc_hd__inv_1 holds an nfet of 0.65 um and a pfet of
1.00 um in 3 sites, and its inv_2 two fingers of each in 3 sites, so both
wider choices would likely still fit 3 sites (neither was drawn or checked
by DRC). VOL and VOH stayed inside §5.3's limits at every corner for every
width tried.

0.42 um stays because the sweep gives no narrow width with a lower threshold
than a wider one for nfet_01v8_lvt (its least lies at 6.5 to 7 um, past any
finger of this cell height), and the widths a finger can take cost more
energy than they save in delay: E/cycle +20 % at 0.50 um and +56 % at
0.65 um for a tpd 4 % longer and 11 % shorter at tt (10 % and 27 % shorter at
ss), so PDP is least at 0.42 um at tt and at ss in the estimate above.
