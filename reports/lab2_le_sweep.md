# Lab 2: logical-effort stacks against minimum stacks

Folis library specification, §7 (Lab 2) and §3 (sizing): nand3_1 and nor3_1 sized by
logical effort and with minimum stacks, each at P/N 2/1 and 5/1, with the FO4 load of §6, PDP at
100 kHz, at tt and ss. Every number below was written by the run.

- Command: `tclsh labs/lab2/le_sweep.tcl`
- Date: 2026-12-17; ngspice-45; models
  `$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice (sky130A)`
- Schematic variants: netlists written by labs/lab2/le_netlist.tcl into the run folder, one
  X-device per transistor with the kit's full names (nfet_01v8_lvt, pfet_01v8), L = 0.15 um, each
  one finger. LE: a device in a stack of 3 is 3 x its reference width (Wn = 0.42 um, Wp = k x Wn at
  P/N k/1), parallel devices keep it; min: every device at the reference widths. Series order: nand3_1
  Y-A-B-C-VGND, nor3_1 VPWR-A-B-C-Y. Junctions: each drain and source its own W x Ld rectangle,
  ad = as = W x Ld, pd = ps = 2 x (W + Ld), Ld = the extracted inv_1's ad/w (nfet 0.27 um,
  pfet 0.26 um); internal stack nodes are not shared as in a layout. No wiring capacitance.
- Drawn: the C netlist (devices and parasitic capacitance) Magic extracts from the cell's .mag
  (the LE 2/1 layout), the netlist the characteriser reads for the library; and the same netlist
  with its capacitors taken out ("no wiring C": the devices as drawn, their fingers and junctions),
  which tells the wiring capacitance's share from the devices' (a finger's width sets its model bin).
- Bench: the characteriser's (folis::spice::prepare and run_jobs, -full fo4; one ngspice session per
  netlist and corner, one thread, sessions read by folis::ngspice::parse): per arc, an ideal ramp ->
  inv_1 -> driver inv_1 -> the cell's input, side inputs at the values that let it through, Y driving
  4 inv_1 inputs; drivers and loads the extracted folis__inv_1.
- Worst delay: the greatest single edge delay (50 % to 50 %) over the three arcs, with its arc and
  output edge. Mean delay: the mean over the arcs of (rise + fall) / 2.
- E/transition: the mean over the arcs of the energy per output transition drawn from the cell's
  VPWR, leakage taken out. E/cycle: the mean over the arcs of one rise, one fall and the leakage of
  one period. PDP = E/cycle x f x mean delay (aJ). Leakage: the cell's DC leakage, mean over its
  8 input states, FO4 load on Y.
- Area: gate area is the sum of W x L over the netlist's devices (not a cell area: a schematic has
  no layout); cell area is the drawn cell's boundary (FIXED_BBOX of its .mag).
- Least PDP is judged among the four schematic variants (same netlist kind); the drawn rows show
  what the layout changes against its schematic, LE 2/1.

## folis__nand3_1

| variant | devices (count x model W um) | gate area (um2) | netlist |
| --- | --- | --- | --- |
| LE 2/1 | 3 x nfet_01v8_lvt 1.26, 3 x pfet_01v8 0.84 | 0.945 | schematic, run folder lab2_le_sweep/nand3_1/folis__nand3_1_le21.spice |
| LE 5/1 | 3 x nfet_01v8_lvt 1.26, 3 x pfet_01v8 2.1 | 1.512 | schematic, run folder lab2_le_sweep/nand3_1/folis__nand3_1_le51.spice |
| min 2/1 | 3 x nfet_01v8_lvt 0.42, 3 x pfet_01v8 0.84 | 0.567 | schematic, run folder lab2_le_sweep/nand3_1/folis__nand3_1_min21.spice |
| min 5/1 | 3 x nfet_01v8_lvt 0.42, 3 x pfet_01v8 2.1 | 1.134 | schematic, run folder lab2_le_sweep/nand3_1/folis__nand3_1_min51.spice |
| LE 2/1 drawn | 6 x nfet_01v8_lvt 0.63, 3 x pfet_01v8 0.84 | 0.945 | extracted from cells/nand3_1/folis__nand3_1.mag (Magic, C netlist) |
| LE 2/1 drawn, no wiring C | 6 x nfet_01v8_lvt 0.63, 3 x pfet_01v8 0.84 | 0.945 | extracted from cells/nand3_1/folis__nand3_1.mag (Magic, C netlist), its 45 capacitors taken out |

### tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| variant | worst delay (ns) | worst arc | worst edge | mean delay (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | PDP (aJ) | gate area (um2) | cell area (um2) | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| LE 2/1 | 281.4 | C->Y | fall | 217.1 | 1.015 | 2.044 | 1.37 | 44.39 | 0.945 | - | schematic |
| LE 5/1 | 343.0 | C->Y | fall | 243.3 | 1.236 | 2.486 | 1.455 | 60.48 | 1.512 | - | schematic |
| min 2/1 | 638.3 | C->Y | fall | 375.7 | 0.847 | 1.707 | 1.254 | 64.12 | 0.567 | - | schematic |
| min 5/1 | 824.5 | C->Y | fall | 468.8 | 1.066 | 2.146 | 1.338 | 100.6 | 1.134 | - | schematic |
| LE 2/1 drawn | 325.8 | C->Y | fall | 244.6 | 1.006 | 2.026 | 1.346 | 49.55 | 0.945 | 8.758 | extracted |
| LE 2/1 drawn, no wiring C | 287.5 | C->Y | fall | 216.0 | 0.9373 | 1.888 | 1.346 | 40.79 | 0.945 | 8.758 | extracted, no C |

Least PDP at tt_025C_0v45: LE 2/1 (44.39 aJ).
Logical effort against minimum stacks: at 2/1 LE/min PDP 0.692, worst delay 0.441; at 5/1 LE/min PDP 0.601, worst delay 0.416.
Drawn LE 2/1 (extracted) against its schematic: worst delay +15.8 %, mean delay +12.7 %, E/transition -0.9 %, leakage -1.7 %, PDP +11.6 %.
Drawn LE 2/1 devices, no wiring C, against the schematic: worst delay +2.2 %, mean delay -0.5 %, E/transition -7.7 %, leakage -1.7 %, PDP -8.1 %.
Drawn LE 2/1, the wiring capacitance's share (extracted against no wiring C): worst delay +13.3 %, mean delay +13.2 %, E/transition +7.3 %, leakage +0.0 %, PDP +21.5 %.

### ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| variant | worst delay (ns) | worst arc | worst edge | mean delay (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | PDP (aJ) | gate area (um2) | cell area (um2) | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| LE 2/1 | 1017.2 | C->Y | fall | 814.5 | 1.001 | 2.004 | 0.2094 | 163.2 | 0.945 | - | schematic |
| LE 5/1 | 1231.3 | C->Y | fall | 951.3 | 1.232 | 2.466 | 0.1634 | 234.6 | 1.512 | - | schematic |
| min 2/1 | 4495.6 | C->Y | fall | 2419.1 | 0.8293 | 1.66 | 0.1789 | 401.7 | 0.567 | - | schematic |
| min 5/1 | 5831.8 | C->Y | fall | 3129.7 | 1.06 | 2.121 | 0.133 | 663.8 | 1.134 | - | schematic |
| LE 2/1 drawn | 1469.4 | C->Y | fall | 1070.8 | 0.9827 | 1.967 | 0.1953 | 210.7 | 0.945 | 8.758 | extracted |
| LE 2/1 drawn, no wiring C | 1327.2 | C->Y | fall | 942.8 | 0.9142 | 1.83 | 0.1953 | 172.6 | 0.945 | 8.758 | extracted, no C |

Least PDP at ss_025C_0v45: LE 2/1 (163.2 aJ).
Logical effort against minimum stacks: at 2/1 LE/min PDP 0.406, worst delay 0.226; at 5/1 LE/min PDP 0.353, worst delay 0.211.
Drawn LE 2/1 (extracted) against its schematic: worst delay +44.5 %, mean delay +31.5 %, E/transition -1.8 %, leakage -6.7 %, PDP +29.1 %.
Drawn LE 2/1 devices, no wiring C, against the schematic: worst delay +30.5 %, mean delay +15.8 %, E/transition -8.7 %, leakage -6.7 %, PDP +5.7 %.
Drawn LE 2/1, the wiring capacitance's share (extracted against no wiring C): worst delay +10.7 %, mean delay +13.6 %, E/transition +7.5 %, leakage +0.0 %, PDP +22.1 %.

## folis__nor3_1

| variant | devices (count x model W um) | gate area (um2) | netlist |
| --- | --- | --- | --- |
| LE 2/1 | 3 x pfet_01v8 2.52, 3 x nfet_01v8_lvt 0.42 | 1.323 | schematic, run folder lab2_le_sweep/nor3_1/folis__nor3_1_le21.spice |
| LE 5/1 | 3 x pfet_01v8 6.3, 3 x nfet_01v8_lvt 0.42 | 3.024 | schematic, run folder lab2_le_sweep/nor3_1/folis__nor3_1_le51.spice |
| min 2/1 | 3 x pfet_01v8 0.84, 3 x nfet_01v8_lvt 0.42 | 0.567 | schematic, run folder lab2_le_sweep/nor3_1/folis__nor3_1_min21.spice |
| min 5/1 | 3 x pfet_01v8 2.1, 3 x nfet_01v8_lvt 0.42 | 1.134 | schematic, run folder lab2_le_sweep/nor3_1/folis__nor3_1_min51.spice |
| LE 2/1 drawn | 9 x pfet_01v8 0.84, 3 x nfet_01v8_lvt 0.42 | 1.323 | extracted from cells/nor3_1/folis__nor3_1.mag (Magic, C netlist) |
| LE 2/1 drawn, no wiring C | 9 x pfet_01v8 0.84, 3 x nfet_01v8_lvt 0.42 | 1.323 | extracted from cells/nor3_1/folis__nor3_1.mag (Magic, C netlist), its 54 capacitors taken out |

### tt_025C_0v45 (tt, 25 C, VDD 0.45 V)

| variant | worst delay (ns) | worst arc | worst edge | mean delay (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | PDP (aJ) | gate area (um2) | cell area (um2) | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| LE 2/1 | 400.6 | A->Y | rise | 288.5 | 1.077 | 2.168 | 1.43 | 62.54 | 1.323 | - | schematic |
| LE 5/1 | 461.1 | A->Y | fall | 371.3 | 1.586 | 3.189 | 1.639 | 118.4 | 3.024 | - | schematic |
| min 2/1 | 413.4 | A->Y | rise | 277.8 | 0.8458 | 1.705 | 1.327 | 47.36 | 0.567 | - | schematic |
| min 5/1 | 405.9 | A->Y | rise | 285.4 | 1.019 | 2.052 | 1.338 | 58.56 | 1.134 | - | schematic |
| LE 2/1 drawn | 313.3 | A->Y | fall | 259.9 | 1.125 | 2.288 | 3.908 | 59.47 | 1.323 | 11.26 | extracted |
| LE 2/1 drawn, no wiring C | 265.9 | A->Y | fall | 213.9 | 0.99 | 2.019 | 3.908 | 43.19 | 1.323 | 11.26 | extracted, no C |

Least PDP at tt_025C_0v45: min 2/1 (47.36 aJ).
Logical effort against minimum stacks: at 2/1 LE/min PDP 1.32, worst delay 0.969; at 5/1 LE/min PDP 2.02, worst delay 1.14.
Drawn LE 2/1 (extracted) against its schematic: worst delay -21.8 %, mean delay -9.9 %, E/transition +4.5 %, leakage +173.3 %, PDP -4.9 %.
Drawn LE 2/1 devices, no wiring C, against the schematic: worst delay -33.6 %, mean delay -25.9 %, E/transition -8.0 %, leakage +173.3 %, PDP -30.9 %.
Drawn LE 2/1, the wiring capacitance's share (extracted against no wiring C): worst delay +17.8 %, mean delay +21.5 %, E/transition +13.6 %, leakage +0.0 %, PDP +37.7 %.

### ss_025C_0v45 (ss, 25 C, VDD 0.45 V)

| variant | worst delay (ns) | worst arc | worst edge | mean delay (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | PDP (aJ) | gate area (um2) | cell area (um2) | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| LE 2/1 | 1730.0 | A->Y | fall | 1293.5 | 1.062 | 2.126 | 0.1512 | 275.0 | 1.323 | - | schematic |
| LE 5/1 | 2916.6 | A->Y | fall | 1852.1 | 1.579 | 3.159 | 0.1498 | 585.1 | 3.024 | - | schematic |
| min 2/1 | 1220.4 | A->Y | fall | 1091.7 | 0.8304 | 1.663 | 0.2065 | 181.5 | 0.567 | - | schematic |
| min 5/1 | 1599.2 | A->Y | fall | 1243.3 | 1.004 | 2.01 | 0.1478 | 249.9 | 1.134 | - | schematic |
| LE 2/1 drawn | 1839.9 | A->Y | fall | 1254.3 | 1.106 | 2.219 | 0.6113 | 278.3 | 1.323 | 11.26 | extracted |
| LE 2/1 drawn, no wiring C | 1613.9 | A->Y | fall | 1044.1 | 0.9718 | 1.95 | 0.6113 | 203.6 | 1.323 | 11.26 | extracted, no C |

Least PDP at ss_025C_0v45: min 2/1 (181.5 aJ).
Logical effort against minimum stacks: at 2/1 LE/min PDP 1.51, worst delay 1.42; at 5/1 LE/min PDP 2.34, worst delay 1.82.
Drawn LE 2/1 (extracted) against its schematic: worst delay +6.4 %, mean delay -3.0 %, E/transition +4.1 %, leakage +304.3 %, PDP +1.2 %.
Drawn LE 2/1 devices, no wiring C, against the schematic: worst delay -6.7 %, mean delay -19.3 %, E/transition -8.5 %, leakage +304.3 %, PDP -26.0 %.
Drawn LE 2/1, the wiring capacitance's share (extracted against no wiring C): worst delay +14.0 %, mean delay +20.1 %, E/transition +13.8 %, leakage +0.0 %, PDP +36.7 %.
