# lvs.tcl -- Netgen script: LVS of one cell, the layout's extracted netlist
# against the hand-written CDL, with the kit's sky130A setup unchanged
# (Folis library specification, §5.2).
# Environment: FOLIS_LAYOUT, FOLIS_REFERENCE (netlist files), FOLIS_CELL,
#   FOLIS_SETUP (the kit's netgen setup), FOLIS_REPORT (text report; the JSON
#   goes beside it with .json).
set lay $env(FOLIS_LAYOUT)
set ref $env(FOLIS_REFERENCE)
set cell $env(FOLIS_CELL)
foreach f [list $lay $ref $env(FOLIS_SETUP)] {
    if {![file readable $f]} {
        puts "folis: cannot read $f"
        exit 0
    }
}
lvs [list $lay $cell] [list $ref $cell] $env(FOLIS_SETUP) $env(FOLIS_REPORT) -json
puts "FOLIS-END lvs"
exit 0
