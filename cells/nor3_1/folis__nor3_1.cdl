* folis__nor3_1 -- Folis library, Lab 2 (Y = !(A|B|C)).
* Hand-written, not extracted: X-devices with the kit's full device names, ports in the
* ASCII order of Folis library specification, §2.
* pfet_01v8 stack VPWR-A-n1-B-n2-C-Y, each 2.52 um (3 x inv_1's 0.84 um, §3); three
* nfet_01v8_lvt 0.42 um in parallel; L = 0.15 um. The layout draws each pfet as three
* 0.84 um fingers whose internal nodes n1 and n2 are joined in li1, so Netgen's parallel
* merge reads each as one device of 2.52 um.
.subckt folis__nor3_1 A B C VGND VNB VPB VPWR Y
XPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPB n2 B n1 VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPC Y C n2 VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends folis__nor3_1
