# folis__nor3_1: the cell's description as data (read by the LEF gate, the
# characteriser and the Verilog writer). Prose: README.md beside this file.
cell nor3_1
function {Y {!(A|B|C)}}
inputs {A B C}
outputs {Y}
power {VPWR VGND}
body {VPB VNB}
kit_twin sky130_fd_sc_hd__nor3_1
