# gradebook.tcl -- a grade's scores, its printed lines, its report, and the
# gradebook of one grade command (Folis library specification, §7).
#
# A grade's record is a dict:
#   lab      the lab
#   dir      the submission folder (as given)
#   work     its work folder ("" when the grade ended without one)
#   report   WORK/report.txt, every check's full reason
#   results  CELL -> CHECK -> result (folis::result: gate status reason)
# score turns it into the check lines: each cell's share of a check's weight
# (folis::lab::load) counts when that cell passes; the check's status is the
# worst of its cells' (cannot-run over fail over pass); a result that is
# missing is could-not-run, never a pass.

package require json::write

namespace eval folis::gradebook {
    # A check line's reason is cut to this many characters; the report holds
    # the whole reason.
    variable short_max 160
}

proc folis::gradebook::rank {status} {
    if {$status eq "pass"} { return 0 }
    if {$status eq "fail"} { return 1 }
    return 2
}

# A score as printed: 25, 12.5.
proc folis::gradebook::num {x} { return [format %g $x] }

# The scores of a record under the lab data LABD. Returns a dict:
#   checks  CHECK -> {score S max W status ST reason R
#                     cells {CELL {score S max W status ST reason R} ...}}
#           (the check's reason joins its cells' as "CELL: R; ..." in a lab
#           of several cells)
#   total   sum of the scores;  max  sum of the weights
#   cannot  {CHECK REASON ...} of the checks that could not run
#   exit    2 when a check could not run, else 0
proc folis::gradebook::score {labd rec} {
    set cells [dict get $labd cells]
    set res [expr {[dict exists $rec results] ? [dict get $rec results] : {}}]
    set out {}
    set total 0.0
    set max 0.0
    set cannot {}
    foreach check [dict get $labd checks] {
        set w [dict get $labd weights $check]
        set s 0.0
        set worst pass
        set whys {}
        set per {}
        foreach cell $cells {
            set c [cell_score $labd $res $cell $check]
            dict set per $cell $c
            set s [expr {$s + [dict get $c score]}]
            if {[rank [dict get $c status]] > [rank $worst]} { set worst [dict get $c status] }
            lappend whys [expr {[llength $cells] > 1 ? "$cell: [dict get $c reason]" : [dict get $c reason]}]
        }
        set why [join $whys "; "]
        dict set out checks $check [dict create score $s max $w status $worst reason $why cells $per]
        set total [expr {$total + $s}]
        set max [expr {$max + $w}]
        if {$worst eq "cannot-run"} { lappend cannot $check $why }
    }
    dict set out total $total
    dict set out max $max
    dict set out cannot $cannot
    dict set out exit [expr {[llength $cannot] ? 2 : 0}]
    return $out
}

# One cell's part of CHECK in the results RES: {score S max W status ST
# reason R}, W the cell's share of the check's weight (folis::lab::load), S
# W when it passed, else 0. A missing or garbled result could not run.
proc folis::gradebook::cell_score {labd res cell check} {
    if {[catch {dict get $res $cell $check} r] || [catch {dict get $r status} st] ||
        $st ni {pass fail cannot-run}} {
        set st cannot-run
        set r [folis::result $check cannot-run "the grade gave no result for $check of $cell"]
    }
    set w [dict get $labd share $cell $check]
    set why [expr {[dict exists $r reason] ? [dict get $r reason] : ""}]
    return [dict create score [expr {$st eq "pass" ? $w : 0.0}] max $w status $st reason $why]
}

# A reason on one line, cut to short_max characters; a cut one names FILE.
proc folis::gradebook::short {why file} {
    variable short_max
    set t [regsub -all {\s*\n\s*} [string trim $why] { | }]
    if {[string length $t] <= $short_max} { return $t }
    return "[string range $t 0 [expr {$short_max - 1}]] ... (whole reason in $file)"
}

# Prints one line per check, the total, what could not run, and where the
# work folder and report are, on CH; returns the exit status. In a lab of
# several cells, one line per check and cell ("DRC nand3_1 12.5/12.5 pass
# ..."), each with the cell's share of the weight, and the could-not-run
# list per check and cell.
proc folis::gradebook::print {labd rec {ch stdout}} {
    set sc [score $labd $rec]
    set rep [dict get $rec report]
    set multi [expr {[llength [dict get $labd cells]] > 1}]
    set cannot {}
    dict for {check c} [dict get $sc checks] {
        if {!$multi} {
            puts $ch [format "%-6s %3s/%-3s %-10s %s" $check [num [dict get $c score]] [num [dict get $c max]] \
                [dict get $c status] [short [dict get $c reason] $rep]]
            if {[dict get $c status] eq "cannot-run"} { lappend cannot $check [dict get $c reason] }
            continue
        }
        dict for {cell p} [dict get $c cells] {
            puts $ch [format "%-6s %-8s %4s/%-4s %-10s %s" $check $cell [num [dict get $p score]] [num [dict get $p max]] \
                [dict get $p status] [short [dict get $p reason] $rep]]
            if {[dict get $p status] eq "cannot-run"} { lappend cannot "$check $cell" [dict get $p reason] }
        }
    }
    puts $ch "total  [num [dict get $sc total]]/[num [dict get $sc max]]"
    if {[llength $cannot]} {
        puts $ch "could not run:"
        foreach {what why} $cannot { puts $ch "  $what: [short $why $rep]" }
    } else {
        puts $ch "could not run: none"
    }
    puts $ch "work folder: [dict get $rec work]"
    puts $ch "report: $rep"
    return [dict get $sc exit]
}

# Writes the record's report (every check's whole reason, per cell).
proc folis::gradebook::report {labd rec} {
    set sc [score $labd $rec]
    set t {}
    lappend t "Folis grade report: [dict get $rec lab] (Folis library specification, §7)"
    lappend t "submission: [dict get $rec dir]"
    lappend t "work folder: [dict get $rec work]"
    lappend t "total: [num [dict get $sc total]]/[num [dict get $sc max]]"
    foreach check [dict get $labd checks] {
        set c [dict get $sc checks $check]
        lappend t "" "== $check: [num [dict get $c score]]/[num [dict get $c max]] [dict get $c status]"
        foreach cell [dict get $labd cells] {
            set p [dict get $c cells $cell]
            lappend t "-- $cell: [num [dict get $p score]]/[num [dict get $p max]] [dict get $p status]" [dict get $p reason]
        }
    }
    folis::writefile [dict get $rec report] "[join $t \n]\n"
}

# --- The gradebook -----------------------------------------------------------

# A CSV field: quoted when it holds a comma, a quote or a line break; a
# leading = + - @ is written after a ' so that a spreadsheet does not take
# the text for a formula.
proc folis::gradebook::csv_field {s} {
    set s [regsub -all {\s*\n\s*} $s { | }]
    if {[regexp {^[-=+@]} $s]} { set s "'$s" }
    if {[regexp {[",]} $s]} { set s "\"[string map {\" \"\"} $s]\"" }
    return $s
}

# Writes BASE.csv and BASE.json from RECORDS (in the order given); returns
# the two paths. Columns per check: CHECK_score, CHECK_status, and in a lab
# of several cells CHECK_CELL_score, CHECK_CELL_status for each cell; the
# JSON gives each check its cells' score, max, status and reason.
proc folis::gradebook::write {labd records base} {
    set checks [dict get $labd checks]
    set cells [expr {[llength [dict get $labd cells]] > 1 ? [dict get $labd cells] : {}}]
    set head {folder total max exit}
    foreach c $checks {
        lappend head ${c}_score ${c}_status
        foreach cell $cells { lappend head ${c}_${cell}_score ${c}_${cell}_status }
    }
    lappend head could_not_run work report
    set rows [list [join $head ,]]
    set jsubs {}
    foreach rec $records {
        set sc [score $labd $rec]
        set row [list [csv_field [dict get $rec dir]] [num [dict get $sc total]] [num [dict get $sc max]] [dict get $sc exit]]
        set jchecks {}
        foreach c $checks {
            set d [dict get $sc checks $c]
            lappend row [num [dict get $d score]] [dict get $d status]
            foreach cell $cells {
                lappend row [num [dict get $d cells $cell score]] [dict get $d cells $cell status]
            }
            set jcells {}
            dict for {cell p} [dict get $d cells] { dict set jcells $cell [json_part $p] }
            dict set jchecks $c [json::write object {*}[json_part $d 1] cells [json::write object {*}$jcells]]
        }
        set cn [lmap {c w} [dict get $sc cannot] {string cat "$c: " $w}]
        lappend row [csv_field [join $cn "; "]] [csv_field [dict get $rec work]] [csv_field [dict get $rec report]]
        lappend rows [join $row ,]
        lappend jsubs [json::write object folder [json::write string [dict get $rec dir]] \
            total [num [dict get $sc total]] max [num [dict get $sc max]] exit [dict get $sc exit] \
            checks [json::write object {*}$jchecks] \
            could_not_run [json::write array {*}[lmap x $cn {json::write string $x}]] \
            work [json::write string [dict get $rec work]] report [json::write string [dict get $rec report]]]
    }
    set csv [folis::writefile $base.csv "[join $rows \n]\n"]
    json::write indented 1
    set weights [json::write object {*}[concat {*}[lmap c $checks {list $c [num [dict get $labd weights $c]]}]]]
    set j [json::write object lab [json::write string [dict get $labd lab]] \
        cells [json::write array {*}[lmap c [dict get $labd cells] {json::write string $c}]] \
        weights $weights submissions [json::write array {*}$jsubs]]
    set json [folis::writefile $base.json "$j\n"]
    return [list $csv $json]
}

# A score part {score max status reason} as JSON members (a list of key and
# JSON value); the JSON object itself unless PAIRS is 1.
proc folis::gradebook::json_part {p {pairs 0}} {
    set l [list score [num [dict get $p score]] max [num [dict get $p max]] \
        status [json::write string [dict get $p status]] reason [json::write string [dict get $p reason]]]
    return [expr {$pairs ? $l : [json::write object {*}$l]}]
}

# The gradebook's path without extension: RUN/grade/LAB/gradebook-TIME-PID
# (one per grade command; never shared).
proc folis::gradebook::base {lab} {
    set t [clock format [clock seconds] -format %Y%m%dT%H%M%S -gmt 1]
    set b [folis::rundir grade $lab gradebook-$t-[pid]]
    set n 0
    while {[file exists $b.csv]} { set b [folis::rundir grade $lab gradebook-$t-[pid]-[incr n]] }
    return $b
}
