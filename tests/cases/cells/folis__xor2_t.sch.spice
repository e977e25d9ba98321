* A test-only cell (not a library cell): Y = A^B as a static CMOS schematic
* (devices only) with its input complements from inverters inside, written
* for the characteriser's tests: the arc from A is positive unate when B=0
* and negative unate when B=1, so it is characterised once per state of B,
* each with its `when`. Reference widths of the Folis library
* specification, §3 (nfet_01v8_lvt 0.42 um, pfet_01v8 0.84 um); stacks x2.
.subckt folis__xor2_t A B VGND VNB VPB VPWR Y
* complements
X0 an A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 an A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 bn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 bn B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* Y = !(A&B | an&bn): pull-down A-B and an-bn stacks
X4 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X5 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X6 Y an n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X7 n2 bn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
* pull-up (A|B)&(an|bn)
X8 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X9 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X10 Y an p1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X11 Y bn p1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
