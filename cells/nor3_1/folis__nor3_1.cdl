* folis__nor3_1 -- Folis library, Lab 2 (Y = !(A|B|C)).
* Hand-written, not extracted: X-devices with the kit's full device names, ports in the
* ASCII order of Folis library specification, §2.
* Each series pfet_01v8 is 2.52 um (3 x inv_1's 0.84 um, §3) drawn as three fingers of 0.84 um.
* The fingers form three separate stacks whose internal nodes carry no contact and are not
* joined, so each stack is written here as drawn (the layout's order along the pfet row):
* VPWR-A-B-C-Y, Y-C-B-A-VPWR, VPWR-A-B-C-Y; internal nodes s1a s1b, s2b s2a, s3a s3b.
* Three nfet_01v8_lvt 0.42 um in parallel. L = 0.15 um.
.subckt folis__nor3_1 A B C VGND VNB VPB VPWR Y
XP1 s1a A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 s1b B s1a VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 Y C s1b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 s2b C Y VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 s2a B s2b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP6 VPWR A s2a VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 s3a A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP8 s3b B s3a VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP9 Y C s3b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends folis__nor3_1
