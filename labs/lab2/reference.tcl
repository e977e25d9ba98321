# The reference's FO4 delays (ns) of lab2, per cell, corner, arc and edge,
# read by its grader. Written by the build of each cell (`tclsh folis.tcl build nand3_1`, `tclsh folis.tcl build nor3_1`); copied here by
# `tclsh folis.tcl views`.
folis__nand3_1 {
    tt_025C_0v45 {
        {A->Y rise} 189.067 {A->Y fall} 234.905
        {B->Y rise} 207.056 {B->Y fall} 288.527
        {C->Y rise} 222.474 {C->Y fall} 325.768
    }
    ss_025C_0v45 {
        {A->Y rise} 791.106 {A->Y fall} 1094.41
        {B->Y rise} 840.709 {B->Y fall} 1332.45
        {C->Y rise} 896.514 {C->Y fall} 1469.43
    }
}
folis__nor3_1 {
    tt_025C_0v45 {
        {A->Y rise} 261.232 {A->Y fall} 313.289
        {B->Y rise} 237.463 {B->Y fall} 295.021
        {C->Y rise} 189.109 {C->Y fall} 263.224
    }
    ss_025C_0v45 {
        {A->Y rise} 970.098 {A->Y fall} 1840.05
        {B->Y rise} 919.686 {B->Y fall} 1638.84
        {C->Y rise} 742.442 {C->Y fall} 1414.79
    }
}
