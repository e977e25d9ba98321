# gds.tcl -- Magic batch script: the GDS view of one cell, from its .mag.
# The GDS is generated, never committed. A .mag with GDS_FILE/GDS_START
# properties would make Magic copy bytes from another GDS: refused here.
# Environment: FOLIS_CELL, FOLIS_MAGDIR, FOLIS_OUTDIR.

source [file join [file dirname [info script]] load_cell.tcl]
foreach p {GDS_FILE GDS_START GDS_END} {
    if {[property $p] ne ""} {
        puts "folis: $cell carries $p: its GDS would be copied, not drawn"
        quit -noprompt
    }
}
gds write [file join $outdir $cell.gds]
puts "folis: wrote [file join $outdir $cell.gds]"
puts "FOLIS-END gds"
quit -noprompt
