# folis__fill_1: the cell's description as data. Prose: README.md beside this file.
cell fill_1
function {}
inputs {}
outputs {}
power {VPWR VGND}
body {VPB VNB}
lefclass {CORE SPACER}
kit_twin sky130_fd_sc_hd__fill_1
