* folis__nor3_1 as a schematic (devices only, no parasitics), written for the
* tests from the sizing of Folis library specification, §3 (P/N 2/1): three
* pfet_01v8 in series of 3 x 0.84 um, three nfet_01v8_lvt in parallel of 0.42 um.
.subckt folis__nor3_1 A B C VGND VNB VPB VPWR Y
X0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
X1 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
X2 Y C p2 VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
