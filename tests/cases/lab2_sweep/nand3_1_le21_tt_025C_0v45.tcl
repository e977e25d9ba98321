# Made-up measures for tests/test_lab2_sweep.tcl (not a simulation): nand3_1 le21 at tt_025C_0v45,
# in the form of the Lab 2 contract's measures dict (fo4 with per-arc figures).
cell folis__nand3_1_le21
corner tt_025C_0v45
vdd 0.45
units {time ns capacitance pF energy pJ power nW voltage V}
cell_leakage 0.0014
fo4 {load 0.0059 cinv 0.00148 leakage 0.0014 arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 170.0 delay_fall 190.0 delay 180.0 transition_rise 221.0 transition_fall 266.0 energy 0.00090 ecycle 0.00181 pdp 3.258e-05} {related B pin Y when {} sense negative_unate label B->Y delay_rise 176.0 delay_fall 199.0 delay 187.5 transition_rise 228.8 transition_fall 278.59999999999997 energy 0.00089 ecycle 0.00180 pdp 3.375e-05} {related C pin Y when {} sense negative_unate label C->Y delay_rise 180.0 delay_fall 205.0 delay 192.5 transition_rise 234.0 transition_fall 287.0 energy 0.00088 ecycle 0.00179 pdp 3.44575e-05}} worst {label C->Y edge fall delay 205.0} delay_rise 0 delay_fall 0 delay 186.667 transition_rise 0 transition_fall 0 energy 0.00089 ecycle 0.0018 pdp 3.36e-05}
