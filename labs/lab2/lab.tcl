# Lab 2's data (Folis library specification, §7), read by the one grader
# (lib/folis/grade.tcl) and by the build (folis::lab::write_reference).
# Keys and values; lines starting with # are comments; nothing here is
# executed. See lib/folis/lab.tcl for the keys.
#
# Two cells: each check's weight, the specification's grade_weights (DRC 25,
# LVS 25, swing 20, delay 20, LEF 10), is split evenly between them, so each
# cell scores DRC 12.5, LVS 12.5, swing 10, delay 10 and LEF 5. The delay
# check reads reference.tcl beside this file: every arc and edge of each
# cell, at tt and ss.
cells {nand3_1 nor3_1}
checks {DRC LVS swing delay LEF}
