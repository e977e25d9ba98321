* A test-only cell (not a library cell): Y = !((A&B)|C) as a schematic
* (devices only), written for the characteriser's tests: the arc from C is
* let through by three side vectors (A B = 00, 01, 10), so the session
* measures each and keeps the worst, written with its `when`. Devices of the
* Folis library specification, §3 reference widths (nfet_01v8_lvt 0.42 um,
* pfet_01v8 0.84 um); the stack devices by logical effort (x2).
.subckt folis__a21oi_t A B C VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X5 Y C p1 VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
