# drc.tcl -- the DRC gate (Folis library specification, §5.1).
# Runs magic/drc.tcl on a cell and reads its report. The verdict is read from
# the report alone: every row of §5.1 must be present, finished, and hold zero
# errors; anything missing is could-not-run.

namespace eval folis::drc {}

# The rows the Magic script builds, in its order.
proc folis::drc::rows {} {
    set out {}
    foreach r {tap_cell_tap tap_kitinv_cell_kitinv_tap tap_cell_cell_tap} {
        foreach o {N FS FN} { lappend out row_${r}_$o }
    }
    return $out
}

# Runs DRC on the cell NAME whose .mag is in MAGDIR; writes into OUTDIR.
# Returns a gate result: status, reason, report, errors (row -> count).
proc folis::drc::run {name magdir outdir} {
    folis::gate DRC {
        file mkdir $outdir
        set report [file join $outdir $name.drc.rpt]
        set log [file join $outdir $name.drc.log]
        file delete -force $report
        set spec [folis::spec]
        folis::magic drc.tcl $log [dict create \
            FOLIS_CELL $name FOLIS_MAGDIR [file normalize $magdir] \
            FOLIS_REPORT $report FOLIS_STYLE [dict get $spec drc_style] \
            FOLIS_TAP [dict get $spec tap_cell] \
            FOLIS_KITINV sky130_fd_sc_hd__inv_1 FOLIS_ROWS {}]
        parse_report $report
    }
}

# Reads a DRC report. Returns a gate result.
proc folis::drc::parse {report} {
    folis::gate DRC { parse_report $report }
}
proc folis::drc::parse_report {report} {
    set text [folis::readfile $report]
    set lines [lmap l [split $text \n] {expr {[string trim $l] eq "" ? [continue] : $l}}]
    # The script's own ERROR lines first (it stops there, before its end).
    foreach l $lines {
        if {[regexp {^ERROR (.*)$} $l -> msg]} { return [folis::result DRC cannot-run $msg report $report] }
    }
    # The closing line is the report's last line, and only there.
    if {[lindex $lines end] ne [folis::sentinel drc]} {
        return [folis::result DRC cannot-run "report does not end with its closing line: $report" report $report]
    }
    set lines [lrange $lines 0 end-1]
    set counts {}
    set errors {}
    set open {}
    set seen {}
    set nopen 0
    set rowx {}
    set height ""
    foreach l $lines {
        if {[string match "#*" $l]} continue
        if {[regexp {^ERROR (.*)$} $l -> msg]} {
            return [folis::result DRC cannot-run $msg report $report]
        }
        if {[regexp {^begin (\S+)$} $l -> r]} {
            if {$open ne ""} { return [folis::result DRC cannot-run "report: row $r begins inside row $open" report $report] }
            if {$r in $seen} { return [folis::result DRC cannot-run "report: row $r appears twice" report $report] }
            lappend seen $r
            set open $r; set nopen 0; continue
        }
        if {[regexp {^error (\S+) \| ([-0-9. ]+) \| (.*)$} $l -> r box why]} {
            if {$r ne $open} { return [folis::result DRC cannot-run "report: an error of row $r outside its row" report $report] }
            lappend errors [list $r $box $why]; incr nopen; continue
        }
        if {[regexp {^count (\S+) (\d+) total (\d+)$} $l -> r n total]} {
            if {$r ne $open} { return [folis::result DRC cannot-run "report: the count of row $r outside its row" report $report] }
            if {$n != $nopen} {
                return [folis::result DRC cannot-run "row $r: count $n but $nopen error lines" report $report]
            }
            # Magic's total counts merged areas: only "0 means clean".
            if {($n == 0) != ($total == 0)} {
                return [folis::result DRC cannot-run "row $r: listed $n errors but Magic's total is $total" report $report]
            }
            dict set counts $r $n; continue
        }
        if {[regexp {^end (\S+)$} $l -> r]} {
            if {$r ne $open} { return [folis::result DRC cannot-run "report: 'end $r' without its begin" report $report] }
            if {![dict exists $counts $r]} { return [folis::result DRC cannot-run "report: row $r ended without its count" report $report] }
            set open {}; continue
        }
        if {[regexp {^place (\S+) (\S+) (\S+) (\S+) abut (\S+) (\S+) (\S+) (\S+)$} $l -> r c o x x0 y0 x1 y1]} {
            # Each cell's abutment box starts where the last one ended, on
            # the row's baseline, one cell height tall.
            if {$height eq ""} { return [folis::result DRC cannot-run "report: a placement line before the cell line" report $report] }
            if {![dict exists $rowx $r]} { dict set rowx $r 0.0 }
            if {abs($x0 - [dict get $rowx $r]) > 1e-6 || abs($y0) > 1e-6 || abs($y1 - $height) > 1e-6} {
                return [folis::result DRC cannot-run "row $r: $c placed at {$x0 $y0 $x1 $y1} um, not abutting at x = [dict get $rowx $r] um on a [format %.3f $height] um row" report $report]
            }
            dict set rowx $r $x1
            continue
        }
        if {[regexp {^cell \S+ width \S+ height (\S+)$} $l -> height]} continue
        if {[regexp {^(units|layers) } $l]} continue
        return [folis::result DRC cannot-run "report: line not understood: $l" report $report]
    }
    if {$open ne ""} { return [folis::result DRC cannot-run "report: row $open never ended" report $report] }
    foreach r [rows] {
        if {![dict exists $counts $r]} {
            return [folis::result DRC cannot-run "report has no row $r" report $report]
        }
        if {![dict exists $rowx $r]} {
            return [folis::result DRC cannot-run "report: row $r has no placement lines" report $report]
        }
    }
    set bad {}
    foreach r [rows] {
        if {[dict get $counts $r] > 0} { lappend bad "$r: [dict get $counts $r]" }
    }
    set rowerrs [lmap e $errors {expr {[lindex $e 0] eq "lone" ? [continue] : $e}}]
    if {[llength $bad]} {
        set first [lindex $rowerrs 0]
        return [folis::result DRC fail "errors in [join $bad {, }]; first: [lindex $first 2] at [lindex $first 1] um" \
            report $report counts $counts errors $rowerrs]
    }
    return [folis::result DRC pass "0 errors in [llength [rows]] rows" report $report counts $counts errors {}]
}
