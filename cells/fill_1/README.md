# folis__fill_1

Filler of the Folis library (Lab 4; Folis library specification, §1 and §2).

- Function: none. It holds no device; it carries the rails, the well and the
  well markers across one site, so that a row of placed cells has continuous
  VPWR/VGND rails and a continuous nwell (the block flow's filler_placement
  puts it in every empty site).
- Size: one unithd site, 0.46 um x 2.72 um (FIXED_BBOX 0 0 92 544 in the
  .mag's 5 nm units); LEF CLASS CORE SPACER, SITE unithd, SYMMETRY X Y R90.
- Pins, in §2's port order: VGND (met1 rail, y -0.24..0.24), VNB (pwell
  marker inside the cell above its lower edge, y 0..0.11, so that every pin
  shape lies inside the cell, §5.4), VPB (nwell, x -0.19..0.65, y 1.305..2.91),
  VPWR (met1 rail, y 2.48..2.96). li1 runs under each rail with one mcon to
  the met1 rail, as in the reference inverter.
- Netlist: folis__fill_1.cdl, an empty `.subckt folis__fill_1 VGND VNB VPB
  VPWR`. Netgen does not compare two empty circuits (it answers "Not
  checked"); folis::block::empty_cell_lvs reads that answer and checks that
  neither netlist holds an element and that both .subckt lines carry the
  same ports in §2's order.
- Kit twin: sky130_fd_sc_hd__fill_1 (same size, class and pins; the layout
  here is drawn for Folis, not copied).

Checks (tests/test_fill.tcl): DRC in the rows of §5.1 (folis::drc::run), LVS
of the extracted netlist against the CDL, LEF written by magic/lef.tcl with
SITE unithd and CLASS CORE SPACER; planted faults under tests/patches/fill_1_*.
