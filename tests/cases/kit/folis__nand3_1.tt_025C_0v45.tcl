# Made-up measures (tests/cases/kit/README.md): not a measurement.
cell folis__nand3_1 corner tt_025C_0v45 process tt temp 25 vdd 0.45 netlist {none: made-up measures}
units {time ns capacitance pF energy pJ power nW voltage V}
swing {{inputs {A 0 B 0 C 0} outputs {Y 0.4499}} {inputs {A 0 B 0 C 1} outputs {Y 0.4499}} {inputs {A 0 B 1 C 0} outputs {Y 0.4499}} {inputs {A 0 B 1 C 1} outputs {Y 0.4499}} {inputs {A 1 B 0 C 0} outputs {Y 0.4499}} {inputs {A 1 B 0 C 1} outputs {Y 0.4499}} {inputs {A 1 B 1 C 0} outputs {Y 0.4499}} {inputs {A 1 B 1 C 1} outputs {Y 2e-05}}}
pins {A {direction input} B {direction input} C {direction input} Y {direction output function {!(A&B&C)}}}
arcs {{related A pin Y sense negative_unate side {B 1 C 1}} {related B pin Y sense negative_unate side {A 1 C 1}} {related C pin Y sense negative_unate side {A 1 B 1}}}
leakage {{when !A&!B&!C value 0.001} {when !A&!B&C value 0.002} {when !A&B&!C value 0.002} {when !A&B&C value 0.003} {when A&!B&!C value 0.002} {when A&!B&C value 0.003} {when A&B&!C value 0.003} {when A&B&C value 0.016}}
cell_leakage 0.004
fo4 {load 0.006 cinv 0.0015 leakage 0.004
    arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 100 delay_fall 300 delay 200 transition_rise 200 transition_fall 400 energy 0.0007 ecycle 0.0015 pdp 3e-05} {related B pin Y when {} sense negative_unate label B->Y delay_rise 250 delay_fall 120 delay 185 transition_rise 260 transition_fall 150 energy 0.0008 ecycle 0.0017 pdp 3.145e-05} {related C pin Y when {} sense negative_unate label C->Y delay_rise 180 delay_fall 200 delay 190 transition_rise 230 transition_fall 260 energy 0.0009 ecycle 0.0019 pdp 3.61e-05}}
    worst {label A->Y edge fall delay 300}
    delay_rise 176.667 delay_fall 206.667 delay 191.667
    transition_rise 230 transition_fall 270
    energy 0.0008 ecycle 0.0017 pdp 3.25833e-05}
