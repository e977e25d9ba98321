# A lab of two cells for the grader's tests (the specification's lab2
# cells), with the specification's weights: each check's weight is split
# evenly between the two cells (Folis library specification, §7).
cells {nand3_1 nor3_1}
checks {DRC LVS swing delay LEF}
