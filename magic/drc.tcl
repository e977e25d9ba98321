# drc.tcl -- Magic batch script: the DRC view of one cell.
# Folis library specification, §5.1: drc(full) with the kit's sky130A tech,
# zero errors on each abutment row, also with the cell flipped.
#
# Environment:
#   FOLIS_CELL    the cell's full name (folis__inv_1)
#   FOLIS_MAGDIR  folder of the cell's .mag
#   FOLIS_REPORT  report file to write
#   FOLIS_STYLE   DRC style (drc(full))
#   FOLIS_TAP     the kit's tap cell, FOLIS_KITINV the kit's inv_1
#   FOLIS_ROWS    row names to check (default: all), see below
# The report lists, for the lone cell and for each row, every error with its
# rule text and box in um, and the row's count; for each row, the net of each
# placed cell's VPWR and VGND (rails.tcl). Its last line is the sentinel.
# The rows' flat extractions go to the folder REPORT without its extension,
# plus .rows.

# The .mag files are only read: Magic's file locks (one per .mag it loads)
# made one of eight grades run at once print "...sky130_fd_sc_hd__inv_1.mag:
# Resource temporarily unavailable" after its sentinel line.
locking disable

set cell   $env(FOLIS_CELL)
set magdir $env(FOLIS_MAGDIR)
set report $env(FOLIS_REPORT)
set style  $env(FOLIS_STYLE)
set tap    $env(FOLIS_TAP)
set kitinv $env(FOLIS_KITINV)
set kitmag [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd mag]
set rowsdir [file rootname $report].rows
source [file join [file dirname [info script]] rails.tcl]

drc off
snap internal
units internal
path search [concat $magdir $kitmag [path search]]

set out [open $report w]
puts $out "# DRC report: $cell, style $style, kit $env(PDK)"

# The cell must exist as a .mag: Magic's load would create an empty cell.
if {![file readable [file join $magdir $cell.mag]]} {
    puts $out "ERROR top cell $cell: no file [file join $magdir $cell.mag]"
    close $out
    puts "folis: no top cell"
    quit -noprompt
}
load $cell
set bb [property FIXED_BBOX]
if {$bb eq ""} {
    puts $out "ERROR top cell $cell: no FIXED_BBOX property"
    close $out
    quit -noprompt
}
lassign $bb x0 y0 x1 y1
set cw [expr {$x1 - $x0}]
set ch [expr {$y1 - $y0}]

# Microns per internal unit, read from Magic itself.
box 0 0 1000 1000
units microns
set um [expr {[lindex [box size] 0] / 1000.0}]
units internal
puts $out "units um_per_internal $um"
puts $out "cell $cell width [format %.3f [expr {$cw*$um}]] height [format %.3f [expr {$ch*$um}]]"

# A cell whose layout holds no paint at all is an empty top cell.
box $x0 $y0 $x1 $y1
select area
set layers [lindex [what -list] 0]
puts $out "layers $layers"
if {[llength $layers] == 0} {
    puts $out "ERROR top cell $cell: the layout holds no paint"
    close $out
    quit -noprompt
}
select clear

drc style $style
# An unknown style name only prints a message and keeps the old style: the
# style in force is read back.
if {[drc list style] ne $style} {
    puts $out "ERROR DRC style is '[drc list style]', not '$style'"
    close $out
    quit -noprompt
}

# Checks the current top cell; writes its errors to the report and leaves
# its block open (the caller writes "end NAME").
proc check_top {name} {
    global out um
    select top cell
    drc check
    drc catchup
    set n 0
    set lines {}
    # In microns, both the boxes and the rule texts' distances ("Metal1
    # spacing < 0.14") read in um; in internal units the texts read "< 28".
    units microns
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            lassign $b a b2 c d
            lappend lines [format "error %s | %.3f %.3f %.3f %.3f | %s" $name $a $b2 $c $d $why]
            incr n
        }
    }
    units internal
    set total [drc list count total]
    puts $out "begin $name"
    foreach l $lines { puts $out $l }
    puts $out "count $name $n total $total"
    flush $out
}

# The lone cell: reported, not judged (a lone cell has no tap: nwell.4,
# LU.2 and LU.3 are expected there and vanish in the rows).
load $cell
check_top lone
puts $out "end lone"

# Rows of §5.1. Each item is a cell name; widths come from FIXED_BBOX.
proc width_of {c} {
    load $c
    set bb [property FIXED_BBOX]
    if {$bb eq ""} { select top cell; set bb [box values] }
    return [expr {[lindex $bb 2] - [lindex $bb 0]}]
}

# orient: N (as drawn), FS (upside down: the row of a flipped site),
#         FN (mirrored left-right in a normal row).
# Returns the placed cells as {instance-id cell}, left to right.
proc build_row {name items orient} {
    global ch cell out
    set widths {}
    set ids {}
    foreach c $items { dict set widths $c [width_of $c] }
    cellname create $name
    load $name
    set x 0
    foreach c $items {
        set w [dict get $widths $c]
        box $x 0 [expr {$x + $w}] $ch
        # getcell puts the cell's origin at the box's lower left; v turns
        # it upside down in place, h mirrors it left to right in place.
        set o N
        if {$orient eq "FS" || ($orient eq "FN" && $c eq $cell)} { set o $orient }
        switch $o { FS { getcell $c v } FN { getcell $c h } default { getcell $c } }
        # A name of our own for the new (selected) instance: the flat row's
        # labels read i<k>.VPWR, i<k>.VGND.
        set id i[llength $ids]
        identify $id
        lappend ids [list $id $c]
        # The placed abutment box, read back from Magic (tool-facts: a small
        # overlap gives no DRC error, so the pitch is checked on its own).
        set ab [instance list abutment]
        puts $out "place $name $c $o [format %.3f [expr {$x*$::um}]] abut [join [lmap v $ab {format %.3f [expr {$v*$::um}]}]]"
        set x [expr {$x + $w}]
    }
    return $ids
}

set rows [list \
    tap_cell_tap           [list $tap $cell $tap] \
    tap_kitinv_cell_kitinv_tap [list $tap $kitinv $cell $kitinv $tap] \
    tap_cell_cell_tap      [list $tap $cell $cell $tap] \
]
set want {}
if {[info exists env(FOLIS_ROWS)] && $env(FOLIS_ROWS) ne ""} { set want $env(FOLIS_ROWS) }
foreach {rname items} $rows {
    foreach orient {N FS FN} {
        set n "row_${rname}_$orient"
        if {$want ne "" && $n ni $want} continue
        set ids [build_row $n $items $orient]
        check_top $n
        rail_nets $n $ids
        puts $out "end $n"
        flush $out
    }
}
puts $out "FOLIS-END drc"
close $out
puts "FOLIS-END drc"
quit -noprompt
