# Made-up measures for tests/test_lab2_sweep.tcl (not a simulation): nand3_1 drawn at tt_025C_0v45,
# in the form of the Lab 2 contract's measures dict (fo4 with per-arc figures).
cell folis__nand3_1_drawn
corner tt_025C_0v45
vdd 0.45
units {time ns capacitance pF energy pJ power nW voltage V}
cell_leakage 0.0015
fo4 {load 0.0059 cinv 0.00148 leakage 0.0015 arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 190.0 delay_fall 210.0 delay 200.0 transition_rise 247.0 transition_fall 294.0 energy 0.00100 ecycle 0.00201 pdp 4.02e-05} {related B pin Y when {} sense negative_unate label B->Y delay_rise 196.0 delay_fall 219.0 delay 207.5 transition_rise 254.8 transition_fall 306.59999999999997 energy 0.00099 ecycle 0.00200 pdp 4.15e-05} {related C pin Y when {} sense negative_unate label C->Y delay_rise 200.0 delay_fall 225.0 delay 212.5 transition_rise 260.0 transition_fall 315.0 energy 0.00098 ecycle 0.00199 pdp 4.22875e-05}} worst {label C->Y edge fall delay 225.0} delay_rise 0 delay_fall 0 delay 206.667 transition_rise 0 transition_fall 0 energy 0.00099 ecycle 0.002 pdp 4.13333e-05}
