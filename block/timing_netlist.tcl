# timing_netlist.tcl -- OpenROAD script (openroad -exit): the timing
# netlist of a placed and routed Folis block, read back from its DEF
# (Folis library specification, §10: STA reports no unconstrained endpoint
# and no unannotated net).
# pdngen makes VPWR and VGND ports of the block (met4 pins, needed by the
# merged GDS and LVS). OpenSTA takes such an inout port for an endpoint
# (unconstrained: no path ends there) and for a driver (unannotated: the
# SPEF holds signal nets only). The timing netlist therefore holds the
# signal ports only: the power and ground ports are removed from this
# session's copy of the block (read from the DEF) before it is written.
# Removing them in block/openroad.tcl's own session was tried and did not
# change what write_verilog wrote there (OpenROAD 26Q2).
# Environment:
#   FOLIS_TOP, FOLIS_TLEF, FOLIS_TAPLEF, FOLIS_LEFS (a Tcl list), FOLIS_LIB
#   FOLIS_DEF   the block's DEF;  FOLIS_TAP, FOLIS_FILL  cells left out
#   FOLIS_OUT   the netlist to write (TOP.sta.v)
# Prints "folis: port removed NAME" for each, "folis: signal ports N", then
# FOLIS-END timingnet.
read_lef $::env(FOLIS_TLEF)
read_lef $::env(FOLIS_TAPLEF)
foreach l $::env(FOLIS_LEFS) { read_lef $l }
read_liberty $::env(FOLIS_LIB)
read_def $::env(FOLIS_DEF)
set block [ord::get_db_block]
if {[$block getName] ne $::env(FOLIS_TOP)} {
    puts "folis: the DEF holds [$block getName], not $::env(FOLIS_TOP)"
    exit
}
set n 0
foreach bt [$block getBTerms] {
    if {[$bt getSigType] in {POWER GROUND}} {
        puts "folis: port removed [$bt getName]"
        odb::dbBTerm_destroy $bt
    } else {
        incr n
    }
}
puts "folis: signal ports $n"
write_verilog -remove_cells [list $::env(FOLIS_TAP) $::env(FOLIS_FILL)] $::env(FOLIS_OUT)
puts "FOLIS-END timingnet"
