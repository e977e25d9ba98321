# The reference's FO4 delays (ns) of lab2, per cell, corner, arc and edge,
# read by its grader. Written by the build of each cell (`tclsh folis.tcl build nand3_1`, `tclsh folis.tcl build nor3_1`); copied here by
# `tclsh folis.tcl views`.
folis__nand3_1 {
    tt_025C_0v45 {
        {A->Y rise} 189.061 {A->Y fall} 234.91
        {B->Y rise} 207.057 {B->Y fall} 288.516
        {C->Y rise} 222.467 {C->Y fall} 325.773
    }
    ss_025C_0v45 {
        {A->Y rise} 791.085 {A->Y fall} 1094.43
        {B->Y rise} 840.724 {B->Y fall} 1332.45
        {C->Y rise} 896.491 {C->Y fall} 1469.42
    }
}
folis__nor3_1 {
    tt_025C_0v45 {
        {A->Y rise} 261.223 {A->Y fall} 313.282
        {B->Y rise} 237.465 {B->Y fall} 295.022
        {C->Y rise} 189.107 {C->Y fall} 263.247
    }
    ss_025C_0v45 {
        {A->Y rise} 970.063 {A->Y fall} 1839.88
        {B->Y rise} 919.711 {B->Y fall} 1638.86
        {C->Y rise} 742.427 {C->Y fall} 1414.77
    }
}
