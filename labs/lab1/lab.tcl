# Lab 1's data (Folis library specification, §7), read by the one grader
# (lib/folis/grade.tcl) and by the build (folis::lab::write_reference).
# Keys and values; lines starting with # are comments; nothing here is
# executed. See lib/folis/lab.tcl for the keys.
#
# The weights are the specification's (grade_weights): DRC 25, LVS 25,
# swing 20, delay 20, LEF 10. The delay check reads reference.tcl beside
# this file.
cells {inv_1}
checks {DRC LVS swing delay LEF}
