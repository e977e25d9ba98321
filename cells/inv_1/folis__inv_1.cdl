* folis__inv_1 -- Folis library, Lab 1 reference inverter (Y = !A).
* Hand-written, not extracted: X-devices with the kit's full device names, ports in the
* ASCII order of Folis library specification, §2.
* nfet_01v8_lvt 0.42 um and pfet_01v8 0.84 um (P/N = 2/1), L = 0.15 um.
.subckt folis__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends folis__inv_1
