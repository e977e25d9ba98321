# gds.tcl -- Magic batch script: the GDS view of one cell, from its .mag.
# The GDS is generated, never committed. A .mag with GDS_FILE/GDS_START
# properties would make Magic copy bytes from another GDS: refused here.
# Environment: FOLIS_CELL, FOLIS_MAGDIR, FOLIS_OUTDIR.

set cell   $env(FOLIS_CELL)
set magdir $env(FOLIS_MAGDIR)
set outdir $env(FOLIS_OUTDIR)

drc off
units internal
path search [concat $magdir [path search]]
if {![file readable [file join $magdir $cell.mag]]} {
    puts "folis: no file [file join $magdir $cell.mag]"
    quit -noprompt
}
load $cell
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
