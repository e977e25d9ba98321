# load_cell.tcl -- sourced first by the view scripts extract.tcl, lef.tcl and
# gds.tcl: reads FOLIS_CELL, FOLIS_MAGDIR and FOLIS_OUTDIR and loads the
# cell. tool-facts: `load` of a missing cell silently makes an empty one, so
# a missing .mag quits here, before the caller's sentinel line is printed.

# The .mag files are only read: Magic's file locks (one per .mag it loads)
# made one of eight grades run at once print "...sky130_fd_sc_hd__inv_1.mag:
# Resource temporarily unavailable" after its sentinel line.
locking disable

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
