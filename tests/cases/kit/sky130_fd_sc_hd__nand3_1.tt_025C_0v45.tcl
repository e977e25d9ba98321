# Made-up measures (tests/cases/kit/README.md): not a measurement.
cell sky130_fd_sc_hd__nand3_1 corner tt_025C_0v45 process tt temp 25 vdd 0.45 netlist {none: made-up measures}
units {time ns capacitance pF energy pJ power nW voltage V}
swing {{inputs {A 0 B 0 C 0} outputs {Y 0.4499}} {inputs {A 0 B 0 C 1} outputs {Y 0.4499}} {inputs {A 0 B 1 C 0} outputs {Y 0.4499}} {inputs {A 0 B 1 C 1} outputs {Y 0.4499}} {inputs {A 1 B 0 C 0} outputs {Y 0.4499}} {inputs {A 1 B 0 C 1} outputs {Y 0.4499}} {inputs {A 1 B 1 C 0} outputs {Y 0.4499}} {inputs {A 1 B 1 C 1} outputs {Y 2e-05}}}
pins {A {direction input} B {direction input} C {direction input} Y {direction output function {!(A&B&C)}}}
arcs {{related A pin Y sense negative_unate side {B 1 C 1}} {related B pin Y sense negative_unate side {A 1 C 1}} {related C pin Y sense negative_unate side {A 1 B 1}}}
leakage {{when !A&!B&!C value 4e-05} {when !A&!B&C value 2e-05} {when !A&B&!C value 2e-05} {when !A&B&C value 1e-05} {when A&!B&!C value 2e-05} {when A&!B&C value 1e-05} {when A&B&!C value 1e-05} {when A&B&C value 6e-05}}
cell_leakage 2.375e-05
fo4 {load 0.006 cinv 0.0015 leakage 2.375e-05
    arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 4000 delay_fall 2000 delay 3000 transition_rise 9000 transition_fall 1500 energy 0.001 ecycle 0.002 pdp 0.0006} {related B pin Y when {} sense negative_unate label B->Y delay_rise 5000 delay_fall 2600 delay 3800 transition_rise 11000 transition_fall 2100 energy 0.0012 ecycle 0.0024 pdp 0.000912} {related C pin Y when {} sense negative_unate label C->Y delay_rise 4500 delay_fall 3000 delay 3750 transition_rise 10000 transition_fall 2400 energy 0.0011 ecycle 0.0022 pdp 0.000825}}
    worst {label B->Y edge rise delay 5000}
    delay_rise 4500 delay_fall 2533.33 delay 3516.67
    transition_rise 10000 transition_fall 2000
    energy 0.0011 ecycle 0.0022 pdp 0.000773667}
