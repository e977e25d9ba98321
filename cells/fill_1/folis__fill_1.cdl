* folis__fill_1 -- Folis library, Lab 4 filler: one unithd site, no devices.
* Hand-written, not extracted: an empty subcircuit, ports in the ASCII order of Folis
* library specification, §2.
.subckt folis__fill_1 VGND VNB VPB VPWR
.ends folis__fill_1
