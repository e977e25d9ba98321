# lvs.tcl -- Netgen script: LVS of a block (Folis library specification,
# §10), with the kit's sky130A setup unchanged. The layout is the netlist
# Magic extracts from the merged GDS; the reference is the OpenROAD netlist
# written with power pins (fill and tap removed) over the cells' hand-written
# CDLs (X-devices with the kit's full device names).
# Environment: FOLIS_LAYOUT (SPICE), FOLIS_VERILOG (reference netlist),
#   FOLIS_CDLS (the cells' CDL files, a Tcl list), FOLIS_TOP, FOLIS_SETUP,
#   FOLIS_REPORT (text report; the JSON goes beside it as .json).
set top $env(FOLIS_TOP)
foreach f [concat [list $env(FOLIS_LAYOUT) $env(FOLIS_VERILOG) $env(FOLIS_SETUP)] $env(FOLIS_CDLS)] {
    if {![file readable $f]} {
        puts "folis: cannot read $f"
        exit 0
    }
}
set c1 [readnet spice $env(FOLIS_LAYOUT)]
set c2 {}
foreach f $env(FOLIS_CDLS) {
    if {$c2 eq ""} { set c2 [readnet spice $f] } else { readnet spice $f $c2 }
}
readnet verilog $env(FOLIS_VERILOG) $c2
lvs [list $c1 $top] [list $c2 $top] $env(FOLIS_SETUP) $env(FOLIS_REPORT) -json
puts "FOLIS-END blocklvs"
exit 0
