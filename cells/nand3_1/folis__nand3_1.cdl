* folis__nand3_1 -- Folis library, Lab 2 reference NAND3 (Y = !(A&B&C)).
* Hand-written, not extracted: X-devices with the kit's full device names, ports in the
* ASCII order of Folis library specification, §2.
* Each series nfet_01v8_lvt is 1.26 um (3 x 0.42 um, §3) drawn as two fingers of 0.63 um.
* The fingers form two separate stacks whose internal nodes are not joined (no contacts on
* them in the layout), so each stack is written here as drawn: Y-A-B-C-VGND twice.
* pfet_01v8 0.84 um each, one finger, in parallel. L = 0.15 um.
.subckt folis__nand3_1 A B C VGND VNB VPB VPWR Y
X0 Y A sa1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X1 sa1 B sa2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X2 sa2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X3 Y A sb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X4 sb1 B sb2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X5 sb2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends folis__nand3_1
