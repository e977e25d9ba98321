# A test file written by test_unmet.tcl into a copy of the tree (as
# tests/test_planted.tcl): it holds one known miss and one plain case, so
# that the unmet list's reading of known misses can be tried. It is never
# run by tests/run.tcl from here.
source [file join [file dirname [info script]] lib.tcl]

known_miss planted_miss {a planted known miss of test_unmet} {
    error "planted"
}
test planted_plain {
}
