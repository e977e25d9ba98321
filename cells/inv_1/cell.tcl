# folis__inv_1: the cell's description as data (read by the LEF gate, the
# characteriser and the Verilog writer). Prose: README.md beside this file.
cell inv_1
function {Y {!A}}
inputs {A}
outputs {Y}
power {VPWR VGND}
body {VPB VNB}
kit_twin sky130_fd_sc_hd__inv_1
