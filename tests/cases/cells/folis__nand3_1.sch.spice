* folis__nand3_1 as a schematic (devices only, no parasitics), written for the
* tests from the sizing of Folis library specification, §3 (P/N 2/1): three
* nfet_01v8_lvt in series of 3 x 0.42 um, three pfet_01v8 in parallel of 0.84 um.
.subckt folis__nand3_1 A B C VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
X2 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
