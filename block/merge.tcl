# merge.tcl -- Magic batch script: the block's GDS, merged from the placed
# and routed DEF and the cells' GDS (Folis library specification, §10).
# Order as tool-facts gives it: the cells' GDS first, then the tech LEF (for
# the vias), then the DEF, then `gds write`.
# Environment:
#   FOLIS_TOP    top cell;  FOLIS_DEF  the block's DEF
#   FOLIS_GDS    the Folis cells' GDS files (a Tcl list)
#   FOLIS_TLEF   the kit's tech LEF
#   FOLIS_OUT    GDS file to write
# The kit's tap is found on the kit's .mag search path of the rc file (it is
# placed, not copied). Last act: the sentinel line FOLIS-END merge.

# The .mag files are only read: Magic's file locks (one per .mag it loads)
# made one of eight grades run at once print "...sky130_fd_sc_hd__inv_1.mag:
# Resource temporarily unavailable" after its sentinel line.
locking disable
set top $env(FOLIS_TOP)
set out $env(FOLIS_OUT)
drc off
units internal
foreach f [concat $env(FOLIS_GDS) [list $env(FOLIS_TLEF) $env(FOLIS_DEF)]] {
    if {![file readable $f]} {
        puts "folis: cannot read $f"
        quit -noprompt
    }
}
gds readonly true
foreach g $env(FOLIS_GDS) {
    gds read $g
    puts "folis: read $g"
}
lef read $env(FOLIS_TLEF)
def read $env(FOLIS_DEF)
load $top
select top cell
# Every placed master must be a cell with a layout (tool-facts: a cell with
# only an abstract view writes a 66-byte GDS).
set children [cellname list children $top]
if {[llength $children] == 0} {
    puts "folis: $top holds no placed cell after def read"
    quit -noprompt
}
foreach c $children {
    load $c
    select top cell
    select area
    set l [lindex [what -list] 0]
    select clear
    puts "folis: child $c layers [llength $l]"
    if {[llength $l] == 0} {
        puts "folis: child $c has no paint"
        quit -noprompt
    }
}
load $top
gds write $out
puts "folis: wrote $out"
puts "FOLIS-END merge"
quit -noprompt
