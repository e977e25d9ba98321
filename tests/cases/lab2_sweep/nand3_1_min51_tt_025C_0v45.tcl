# Made-up measures for tests/test_lab2_sweep.tcl (not a simulation): nand3_1 min51 at tt_025C_0v45,
# in the form of the Lab 2 contract's measures dict (fo4 with per-arc figures).
cell folis__nand3_1_min51
corner tt_025C_0v45
vdd 0.45
units {time ns capacitance pF energy pJ power nW voltage V}
cell_leakage 0.0016
fo4 {load 0.0059 cinv 0.00148 leakage 0.0016 arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 140.0 delay_fall 300.0 delay 220.0 transition_rise 182.0 transition_fall 420.0 energy 0.00085 ecycle 0.00171 pdp 3.762e-05} {related B pin Y when {} sense negative_unate label B->Y delay_rise 361.0 delay_fall 310.0 delay 335.5 transition_rise 469.3 transition_fall 434.0 energy 0.00084 ecycle 0.00170 pdp 5.7035e-05} {related C pin Y when {} sense negative_unate label C->Y delay_rise 139.0 delay_fall 315.0 delay 227.0 transition_rise 180.70000000000002 transition_fall 441.0 energy 0.00083 ecycle 0.00168 pdp 3.8136e-05}} worst {label B->Y edge rise delay 361.0} delay_rise 0 delay_fall 0 delay 260.833 transition_rise 0 transition_fall 0 energy 0.00084 ecycle 0.00169667 pdp 4.42547e-05}
