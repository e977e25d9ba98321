# The reference's FO4 delays (ns) of lab1, per cell, corner, arc and edge,
# read by its grader. Written by `tclsh folis.tcl build inv_1`; copied here by
# `tclsh folis.tcl views`.
folis__inv_1 {
    tt_025C_0v45 { {A->Y rise} 143.75 {A->Y fall} 174.165 }
    ss_025C_0v45 { {A->Y rise} 583.92 {A->Y fall} 990.192 }
}
