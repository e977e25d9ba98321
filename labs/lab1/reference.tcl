# The reference's FO4 delays (ns) of lab1, per cell, corner, arc and edge,
# read by its grader. Written by `tclsh folis.tcl build inv_1`; copied here by
# `tclsh folis.tcl views`.
folis__inv_1 {
    tt_025C_0v45 { {A->Y rise} 143.752 {A->Y fall} 174.153 }
    ss_025C_0v45 { {A->Y rise} 583.882 {A->Y fall} 990.211 }
}
