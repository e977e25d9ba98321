# lef.tcl -- Magic batch script: the LEF view of one cell (Folis library
# specification, §5.4). SIZE, SITE, CLASS and SYMMETRY come from the cell's
# properties FIXED_BBOX, LEFsite, LEFclass and LEFsymmetry; pins from its
# labelled ports. Environment: FOLIS_CELL, FOLIS_MAGDIR, FOLIS_OUTDIR.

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
