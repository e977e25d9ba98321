# drc.tcl -- Magic batch script: DRC of the merged block GDS (Folis library
# specification, §10: Magic drc(full), zero errors).
# Environment: FOLIS_TOP (top cell), FOLIS_GDSFILE (the merged GDS),
#   FOLIS_STYLE (drc(full)), FOLIS_REPORT (report to write).
# The report lists every error with its rule text and its box in um:
#   units um_per_internal U
#   cell TOP width W height H
#   style STYLE                 the DRC style in force, read back from Magic
#   error | x0 y0 x1 y1 | rule text
#   count N total T
# and its last line is the sentinel FOLIS-END blockdrc, as is the log's.
# A style Magic does not take is one line "ERROR DRC style in force is ..."
# before the sentinel.

# The .mag files are only read: Magic's file locks (one per .mag it loads)
# made one of eight grades run at once print "...sky130_fd_sc_hd__inv_1.mag:
# Resource temporarily unavailable" after its sentinel line.
locking disable
set top    $env(FOLIS_TOP)
set gdsf   $env(FOLIS_GDSFILE)
set report $env(FOLIS_REPORT)
drc off
units internal
set out [open $report w]
puts $out "# DRC report: block $top from $gdsf, style $env(FOLIS_STYLE), kit $env(PDK)"
if {![file readable $gdsf]} {
    puts $out "ERROR no file $gdsf"
    close $out
    quit -noprompt
}
gds readonly true
gds read $gdsf
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts $out "ERROR $gdsf holds no cell $top"
    close $out
    quit -noprompt
}
load $top
select top cell
set bb [box values]
box 0 0 1000 1000
units microns
set um [expr {[lindex [box size] 0] / 1000.0}]
units internal
puts $out "units um_per_internal $um"
lassign $bb x0 y0 x1 y1
puts $out [format "cell %s width %.3f height %.3f" $top [expr {($x1-$x0)*$um}] [expr {($y1-$y0)*$um}]]
if {$x1 <= $x0 || $y1 <= $y0} {
    puts $out "ERROR top cell $top is empty"
    close $out
    quit -noprompt
}
drc style $env(FOLIS_STYLE)
# An unknown style name only prints a message and keeps the old style
# (magic/drc.tcl reads it back too): the style in force is read back, and
# any other is an ERROR line the verdict reads (could-not-run), closed with
# the sentinel so that the verdict, not a missing line, says why.
set instyle [drc list style]
if {$instyle ne $env(FOLIS_STYLE)} {
    puts $out "ERROR DRC style in force is '$instyle', not '$env(FOLIS_STYLE)': Magic did not take the style, and the DRC of $gdsf was not run"
    puts $out "FOLIS-END blockdrc"
    close $out
    puts "FOLIS-END blockdrc"
    quit -noprompt
}
puts $out "style $instyle"
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lassign $b a b2 c d
        puts $out [format "error | %.3f %.3f %.3f %.3f | %s" \
            [expr {$a*$um}] [expr {$b2*$um}] [expr {$c*$um}] [expr {$d*$um}] $why]
        incr n
    }
}
puts $out "count $n total [drc list count total]"
puts $out "FOLIS-END blockdrc"
close $out
puts "FOLIS-END blockdrc"
quit -noprompt
