# The folis package: one module per thing it makes.
package ifneeded folis 0.1 [list apply {{dir} {
    foreach m {common drc extract lvs lef spice liberty liberty_measures liberty_slew liberty_func liberty_read liberty_contents liberty_check verilog grade block unmet build} {
        set f [file join $dir $m.tcl]
        if {[file exists $f]} { uplevel #0 [list source $f] }
    }
    package provide folis 0.1
}} $dir]
