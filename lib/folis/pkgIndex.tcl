# The folis package: one module per thing it makes. A module of the list
# that is missing or does not load stops the package with its name.
package ifneeded folis 0.1 [list apply {{dir} {
    foreach m {common boolfn tools ngspice drc extract lvs lef_mag lef spice measures swing report kit kit_report liberty liberty_measures liberty_slew liberty_read liberty_contents liberty_check verilog screen lab judge gradebook batch grade grade_sessions block_verdicts block_sta block_flow block unmet_rows unmet_results unmet publish build} {
        set f [file join $dir $m.tcl]
        if {![file readable $f]} {
            error "the folis package is incomplete: module $m ($f) is missing; restore it from git" {} {FOLIS CANNOTRUN}
        }
        uplevel #0 [list source $f]
    }
    package provide folis 0.1
}} $dir]
