# lef.tcl -- Magic batch script: the LEF view of one cell (Folis library
# specification, §5.4). SIZE, SITE, CLASS and SYMMETRY come from the cell's
# properties FIXED_BBOX, LEFsite, LEFclass and LEFsymmetry; pins from its
# labelled ports. Environment: FOLIS_CELL, FOLIS_MAGDIR, FOLIS_OUTDIR.

source [file join [file dirname [info script]] load_cell.tcl]
foreach p {FIXED_BBOX LEFclass LEFsite LEFsymmetry} {
    if {[property $p] eq ""} {
        puts "folis: $cell has no $p property"
        quit -noprompt
    }
}
lef write [file join $outdir $cell.lef] -toplayer
puts "folis: wrote [file join $outdir $cell.lef]"
puts "FOLIS-END lef"
quit -noprompt
