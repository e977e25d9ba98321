# Made-up measures for tests/test_lab2_sweep.tcl (not a simulation): nand3_1 le51 at tt_025C_0v45,
# in the form of the Lab 2 contract's measures dict (fo4 with per-arc figures).
cell folis__nand3_1_le51
corner tt_025C_0v45
vdd 0.45
units {time ns capacitance pF energy pJ power nW voltage V}
cell_leakage 0.0022
fo4 {load 0.0059 cinv 0.00148 leakage 0.0022 arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 150.0 delay_fall 230.0 delay 190.0 transition_rise 195.0 transition_fall 322.0 energy 0.00120 ecycle 0.00241 pdp 4.579e-05} {related B pin Y when {} sense negative_unate label B->Y delay_rise 155.0 delay_fall 236.0 delay 195.5 transition_rise 201.5 transition_fall 330.4 energy 0.00119 ecycle 0.00240 pdp 4.692e-05} {related C pin Y when {} sense negative_unate label C->Y delay_rise 160.0 delay_fall 241.0 delay 200.5 transition_rise 208.0 transition_fall 337.4 energy 0.00118 ecycle 0.00238 pdp 4.7719e-05}} worst {label C->Y edge fall delay 241.0} delay_rise 0 delay_fall 0 delay 195.333 transition_rise 0 transition_fall 0 energy 0.00119 ecycle 0.00239667 pdp 4.68149e-05}
