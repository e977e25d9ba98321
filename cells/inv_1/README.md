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

The width 0.42 um is provisional: §3 chooses the nfet base width from the
inverse-narrow-width sweep of §9, which is not built yet (a row of the unmet
list).
