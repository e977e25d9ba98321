# drc.tcl -- the DRC gate (Folis library specification, §5.1).
# Runs magic/drc.tcl on a cell and reads its report. The verdict is read from
# the report alone: every row of §5.1 must be present, finished, and hold zero
# errors, and in each row the VPWR and VGND of every placed cell must be one
# net each (rails.tcl writes the nets); anything missing is could-not-run.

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
# Returns a gate result: status, reason, report, counts (row -> count),
# errors ({row box rule} each), cuts ({row pin text} where a rail is not one
# net), shorts ({row text} where VPWR and VGND share a net).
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
# A reason that is not a pass ends with the report's path unless it names
# it already: every "report: ..." reason says which report.
proc folis::drc::parse_report {report} {
    set r [read_report $report]
    if {[dict get $r status] ne "pass" && [string first $report [dict get $r reason]] < 0} {
        dict set r reason "[dict get $r reason] (DRC report $report)"
    }
    return $r
}
proc folis::drc::read_report {report} {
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
    set placed {}
    set rails {}
    set nets {}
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
            dict lappend placed $r [list $c $x0 $x1]
            continue
        }
        if {[regexp {^rail (\S+) (\d+) (\S+) (VPWR|VGND)((?: n\d+)+| none)$} $l -> r i c pin on]} {
            if {$r ne $open} { return [folis::result DRC cannot-run "report: a rail line of row $r outside its row" report $report] }
            if {[dict exists $rails $r $i $pin]} { return [folis::result DRC cannot-run "report: row $r names the $pin of cell $i twice" report $report] }
            dict set rails $r $i $pin [list $c [string trim $on]]
            continue
        }
        if {[regexp {^net (\S+) (n\d+) (?:(-?\d+\.\d+) (-?\d+\.\d+)|- -)$} $l -> r n a b]} {
            if {$r ne $open} { return [folis::result DRC cannot-run "report: a net line of row $r outside its row" report $report] }
            if {[dict exists $nets $r $n]} { return [folis::result DRC cannot-run "report: row $r lists net $n twice" report $report] }
            dict set nets $r $n [list $a $b]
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
        set why [rail_lines_missing $r [dict get $placed $r] \
            [expr {[dict exists $rails $r] ? [dict get $rails $r] : {}}] \
            [expr {[dict exists $nets $r] ? [dict get $nets $r] : {}}]]
        if {$why ne ""} { return [folis::result DRC cannot-run "report: $why" report $report] }
    }
    # Rail nets (§5.1): one VPWR net and one VGND net per row, two nets.
    set cuts {}
    set shorts {}
    foreach r [rows] {
        foreach pin {VPWR VGND} {
            lappend cuts {*}[rail_cuts $r $pin [dict get $placed $r] [dict get $rails $r] [dict get $nets $r]]
            set railnets($pin) [lsort -unique [concat {*}[lmap {k d} [dict get $rails $r] {lindex [dict get $d $pin] 1}]]]
        }
        set both [lmap n $railnets(VPWR) {expr {$n in $railnets(VGND) ? $n : [continue]}}]
        if {[llength $both]} {
            lappend shorts [list $r "VPWR and VGND both on [net_text [dict get $nets $r] $both]"]
        }
    }
    set bad {}
    foreach r [rows] {
        if {[dict get $counts $r] > 0} { lappend bad "$r: [dict get $counts $r]" }
    }
    set rowerrs [lmap e $errors {expr {[lindex $e 0] eq "lone" ? [continue] : $e}}]
    set why {}
    if {[llength $bad]} {
        # Each rule broken, in the report's order, with its first place.
        set rules {}
        set first {}
        foreach e $rowerrs {
            lassign $e r box rule
            if {[dict exists $rules $rule]} { dict incr rules $rule; continue }
            dict set rules $rule 1
            dict set first $rule "$r at $box um"
        }
        set rtext [lmap {rule n} $rules {format "%s (%d; first in %s)" $rule $n [dict get $first $rule]}]
        lappend why "errors in [join $bad {, }]; rules: [join $rtext {; }]"
    }
    if {[llength $cuts]} {
        set cutrows [lmap r [rows] {expr {[lsearch -exact -index 0 $cuts $r] < 0 ? [continue] : $r}}]
        lappend why "rails not one net in [join $cutrows {, }]; first: [lindex $cuts 0 0]: [lindex $cuts 0 2]"
    }
    if {[llength $shorts]} {
        lappend why "rails joined to each other in [join [lmap s $shorts {lindex $s 0}] {, }]; first: [lindex $shorts 0 0]: [lindex $shorts 0 1]"
    }
    if {[llength $why]} {
        return [folis::result DRC fail [join $why "; "] \
            report $report counts $counts errors $rowerrs cuts $cuts shorts $shorts]
    }
    return [folis::result DRC pass "0 errors and one VPWR and one VGND net in each of [llength [rows]] rows" \
        report $report counts $counts errors {} cuts {} shorts {}]
}

# Row R's rail lines against its placed cells PLACED ({cell x0 x1}, left to
# right): every placed cell's VPWR and VGND named once, with its own cell
# name, on nets the row lists. Returns what is wrong, or "".
proc folis::drc::rail_lines_missing {r placed rails nets} {
    set n [llength $placed]
    dict for {i d} $rails {
        if {$i >= $n} { return "row $r: a rail line names cell $i, but the row places $n cells" }
    }
    set k 0
    foreach p $placed {
        set c [lindex $p 0]
        foreach pin {VPWR VGND} {
            if {![dict exists $rails $k $pin]} { return "row $r has no $pin net line for cell $k ($c)" }
            lassign [dict get $rails $k $pin] rc on
            if {$rc ne $c} { return "row $r: the $pin net line of cell $k names $rc, but $c is placed there" }
            if {$on eq "none"} {
                return "row $r: the $pin label of cell $k ($c) is on no li1 or metal node of the row's extraction"
            }
            foreach net $on {
                if {![dict exists $nets $net]} { return "row $r: net $net of cell $k ($c) $pin has no net line" }
            }
        }
        incr k
    }
    return ""
}

# Where PIN's rail of row R is not one net: a list of {R PIN text}, one for
# each cell whose label is on several nets and each neighbour pair on
# different nets, empty when the row's PIN is one net.
proc folis::drc::rail_cuts {r pin placed rails nets} {
    set out {}
    set n [llength $placed]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $placed $k] c x0 x1
        set on [lsort [lindex [dict get $rails $k $pin] 1]]
        if {[llength $on] > 1} {
            lappend out [list $r $pin "$pin of $c (cell $k, x = $x0 to $x1 um) is on [llength $on] nets: [net_text $nets $on]"]
        }
        if {$k + 1 < $n} {
            lassign [lindex $placed $k+1] c2
            set on2 [lsort [lindex [dict get $rails [expr {$k + 1}] $pin] 1]]
            if {$on ne $on2} {
                set where "at x = $x1 um"
                if {[llength $on] == 1 && [llength $on2] == 1} {
                    lassign [dict get $nets $on] a0 a1
                    lassign [dict get $nets $on2] b0 b1
                    if {$a1 ne "" && $b0 ne "" && $a1 < $b0} {
                        set where "open from x = $a1 to $b0 um"
                    }
                }
                lappend out [list $r $pin "$pin cut between $c (cell $k) and $c2 (cell [expr {$k + 1}], placed at x = $x1 um): $where; nets [net_text $nets $on] and [net_text $nets $on2]"]
            }
        }
    }
    return $out
}
# The nets NS with their x extents, for a reason.
proc folis::drc::net_text {nets ns} {
    set out {}
    foreach n $ns {
        lassign [dict get $nets $n] a b
        lappend out [expr {$a eq "" ? "$n (extent not read)" : "$n (x = $a to $b um)"}]
    }
    return [join $out {, }]
}
