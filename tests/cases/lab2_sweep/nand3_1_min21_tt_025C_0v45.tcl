# Made-up measures for tests/test_lab2_sweep.tcl (not a simulation): nand3_1 min21 at tt_025C_0v45,
# in the form of the Lab 2 contract's measures dict (fo4 with per-arc figures).
cell folis__nand3_1_min21
corner tt_025C_0v45
vdd 0.45
units {time ns capacitance pF energy pJ power nW voltage V}
cell_leakage 0.0009
fo4 {load 0.0059 cinv 0.00148 leakage 0.0009 arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 160.0 delay_fall 260.0 delay 210.0 transition_rise 208.0 transition_fall 364.0 energy 0.00060 ecycle 0.00121 pdp 2.541e-05} {related B pin Y when {} sense negative_unate label B->Y delay_rise 165.0 delay_fall 270.0 delay 217.5 transition_rise 214.5 transition_fall 378.0 energy 0.00059 ecycle 0.00120 pdp 2.61e-05} {related C pin Y when {} sense negative_unate label C->Y delay_rise 158.0 delay_fall 275.0 delay 216.5 transition_rise 205.4 transition_fall 385.0 energy 0.00058 ecycle 0.00119 pdp 2.57635e-05}} worst {label C->Y edge fall delay 275.0} delay_rise 0 delay_fall 0 delay 214.667 transition_rise 0 transition_fall 0 energy 0.00059 ecycle 0.0012 pdp 2.576e-05}
