# openroad.tcl -- OpenROAD script (openroad -exit): place and route a Folis
# block in rows of the kit's unithd site (Folis library specification, §10).
# Environment:
#   FOLIS_TOP       top module;  FOLIS_NETLIST  synthesised netlist
#   FOLIS_TLEF      the kit's tech LEF;  FOLIS_TAPLEF  LEF holding the kit's tap
#   FOLIS_LEFS      the Folis cells' LEFs (a Tcl list)
#   FOLIS_LIB       the Folis Liberty (tt corner) for placement timing
#   FOLIS_SDC       the block's SDC
#   FOLIS_TAP       tap cell;  FOLIS_FILL  fill cell
#   FOLIS_DIE       die area {x0 y0 x1 y1} um;  FOLIS_CORE  core area
#   FOLIS_TRACKS    "layer xoff xpitch yoff ypitch ..." (the kit's tracks)
#   FOLIS_RCX       "corner rules-file ..." : one SPEF per corner
#   FOLIS_OUT       output folder: TOP.def, TOP.pg.v (with power pins, fill
#                   and tap removed), TOP.full.v, TOP.CORNER.spef,
#                   TOP.route.drc (the timing netlist TOP.sta.v is written
#                   from TOP.def by block/timing_netlist.tcl)
# Prints "folis: NAME VALUE" lines the caller reads (placed masters, each
# SPEF written), then FOLIS-END openroad.
set top  $::env(FOLIS_TOP)
set out  $::env(FOLIS_OUT)
set tap  $::env(FOLIS_TAP)
set fill $::env(FOLIS_FILL)

read_lef $::env(FOLIS_TLEF)
read_lef $::env(FOLIS_TAPLEF)
foreach l $::env(FOLIS_LEFS) { read_lef $l }
read_liberty $::env(FOLIS_LIB)
read_verilog $::env(FOLIS_NETLIST)
link_design $top
read_sdc $::env(FOLIS_SDC)

initialize_floorplan -site unithd -die_area $::env(FOLIS_DIE) -core_area $::env(FOLIS_CORE)
foreach {layer xoff xpitch yoff ypitch} $::env(FOLIS_TRACKS) {
    make_tracks $layer -x_offset $xoff -x_pitch $xpitch -y_offset $yoff -y_pitch $ypitch
}

# Taps at the kit's distance; no endcaps (no kit cell but the tap is placed).
tapcell -distance 14 -tapcell_master $tap

# Power: VPWR/VPB and VGND/VNB; met1 rails on the rows, met4 straps.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 9.2 -offset 2.3 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density 0.6
detailed_placement
check_placement -verbose
# The repair steps (repair_design, repair_timing) need a buffer: they are
# run from block/repair.tcl, which does not exist until buf_2 does (the
# unmet list's block_repair row stays until that file exists).
set repair [file join [file dirname [info script]] repair.tcl]
if {[file exists $repair]} {
    source $repair
} else {
    puts "folis: repair_design/repair_timing wait for buf_2"
}

set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc [file join $out $top.route.drc] -verbose 1
filler_placement $fill
check_placement -verbose

write_def [file join $out $top.def]
write_verilog -include_pwr_gnd [file join $out $top.full.v]
write_verilog -include_pwr_gnd -remove_cells [list $tap $fill] [file join $out $top.pg.v]

# Parasitics: one SPEF per corner, each with its own RC rules. After each
# write_spef, the line "folis: spef CORNER FILE" names the SPEF; the caller
# takes its rules from OpenROAD's own "Reading extraction model file" line
# before it (one extraction per SPEF), never from this script's word.
define_process_corner -ext_model_index 0 X
foreach {corner rules} $::env(FOLIS_RCX) {
    extract_parasitics -ext_model_file $rules
    set spef [file join $out $top.$corner.spef]
    write_spef $spef
    puts "folis: spef $corner $spef"
}

set block [ord::get_db_block]
set ninst 0
foreach inst [$block getInsts] {
    incr ninst
    dict incr masters [[$inst getMaster] getName]
}
dict for {m n} $masters { puts "folis: master $m $n" }
puts "folis: instances $ninst"
puts "FOLIS-END openroad"
