# The reference's FO4 delays (ns) of lab2, per cell, corner, arc and edge,
# read by its grader. Written by the build of each cell (`tclsh folis.tcl build nand3_1`, `tclsh folis.tcl build nor3_1`); copied here by
# `tclsh folis.tcl views`.
folis__nor3_1 {
    tt_025C_0v45 {
        {A->Y rise} 256.398 {A->Y fall} 309.825
        {B->Y rise} 229.993 {B->Y fall} 286.31
        {C->Y rise} 180.031 {C->Y fall} 251.524
    }
    ss_025C_0v45 {
        {A->Y rise} 938.901 {A->Y fall} 1880.27
        {B->Y rise} 857.042 {B->Y fall} 1658.24
        {C->Y rise} 696.715 {C->Y fall} 1374.9
    }
}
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
