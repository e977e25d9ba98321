# grade.tcl -- `tclsh folis.tcl grade LAB DIR [DIR ...] [-j N] [-logs LOGDIR]`:
# the one grader of every lab (Folis library specification, §7).
#
# The lab is data (labs/LAB/lab.tcl, read by folis::lab::load): its cells,
# its checks and their weights. Each DIR holds the lab's cells as .mag files
# and their CDLs (folis__inv_1.mag, folis__inv_1.cdl for lab1). DIR is only
# read: every file taken from it is screened (folis::screen) and copied into
# the grade's own work folder,
#     RUN/grade/LAB/TAIL-HASH-PID-N
# (TAIL the folder's last name made safe, HASH 8 hex digits of the SHA-256
# of its normalized path, PID this process, N a counter), so that two grades
# never share a file, at the same time or not. Each check scores its cell's
# share of its weight when it passes, zero when it fails or could not run.
#
# Several DIRs: graded N at once (-j N, default 1), each by a child process
# `tclsh folis.tcl grade LAB DIR` that writes its record to the file named by
# $FOLIS_GRADE_RESULT (set by the parent; a grade without it writes its own
# gradebook). The parent prints each grade's lines under a header naming its
# folder, relays the children's progress lines prefixed by the folder, and
# writes one gradebook (folis::gradebook::write).
#
# -logs LOGDIR: swing and delay read the ngspice logs in LOGDIR instead of
# running ngspice, each either LOGDIR/NAME.CORNER.log or, as the grader
# writes them in a work folder, LOGDIR/CELL/sim/CORNER/NAME.CORNER.log (so
# a work folder can be given); both present for one corner is could-not-run.
# With several DIRs, LOGDIR holds one subfolder per submission, named as the
# submission folder's last name (LOGDIR/hand_in for .../a/hand_in); two DIRs
# of the same last name, or a missing subfolder, is a usage error.
#
# The sessions (one pool per submission) and the swing and delay verdicts
# are grade_sessions.tcl's.
#
# Exit status: 2 when any check of any grade could not run, else 0; 1 for a
# usage error (nothing is graded then).

package require sha256

namespace eval folis::grade {
    # ngspice sessions at once in one grade (one thread each).
    variable sessions 2
    variable counter 0
}

proc folis::grade::usage {} { return "grade takes LAB DIR \[DIR ...\] \[-j N\] \[-logs LOGDIR\]" }

proc folis::grade::main {args} {
    set lab ""
    set dirs {}
    set jobs 1
    set logs ""
    set seen {}
    while {[llength $args]} {
        set args [lassign $args a]
        if {[string match -* $a]} {
            if {$a ni {-j -logs}} { folis::usage_error "grade: unknown option '$a'; [usage]" }
            if {$a in $seen} { folis::usage_error "grade: $a is given twice; [usage]" }
            lappend seen $a
            if {[llength $args] == 0 || [string match -* [lindex $args 0]] || [lindex $args 0] eq ""} {
                folis::usage_error "grade: $a needs [expr {$a eq "-j" ? "a number" : "a folder"}]; [usage]"
            }
            set args [lassign $args v]
            if {$a eq "-j"} {
                if {![regexp {^[0-9]+$} $v] || [scan $v %d] < 1} {
                    folis::usage_error "grade: -j '$v' is not a positive whole number; [usage]"
                }
                set jobs [scan $v %d]
            } else {
                set logs $v
            }
        } elseif {$lab eq ""} {
            set lab $a
        } else {
            lappend dirs $a
        }
    }
    if {$lab eq "" || [llength $dirs] == 0} { folis::usage_error [usage] }
    set labs [folis::spec labs]
    if {![dict exists $labs $lab]} {
        folis::usage_error "unknown lab '$lab': the labs are [join [dict keys $labs] {, }]; built: [join [folis::lab::built] {, }]"
    }
    if {$lab ni [folis::lab::built]} {
        folis::usage_error "lab '$lab' is in the specification but its grader is not built yet (no [folis::lab::file_of $lab]); built: [join [folis::lab::built] {, }]"
    }
    set area [folis::realpath [folis::rundir grade]]
    foreach dir $dirs {
        if {![file isdirectory $dir]} { folis::usage_error "grade: no submission folder '$dir'" }
        if {[overlap [folis::realpath $dir] $area]} {
            folis::usage_error "grade: the submission folder $dir and the grader's work folders ($area) overlap; copy the submission elsewhere"
        }
    }
    set logsof {}
    if {$logs ne ""} {
        if {![file isdirectory $logs]} { folis::usage_error "grade: no log folder '$logs'" }
        if {[llength $dirs] == 1} {
            set logsof [list $logs]
        } else {
            set tails {}
            foreach dir $dirs {
                set t [file tail [file normalize $dir]]
                if {$t in $tails} {
                    folis::usage_error "grade: two submission folders are named '$t': with several folders, -logs LOGDIR holds one subfolder per submission named as its folder's last name, so the names must differ"
                }
                lappend tails $t
                set l [file join $logs $t]
                if {![file isdirectory $l]} {
                    folis::usage_error "grade: no log folder '$l' for the submission $dir (with several folders, -logs LOGDIR holds one subfolder per submission, named as its folder's last name)"
                }
                lappend logsof $l
            }
        }
    }
    set labd [folis::lab::load $lab]
    if {[llength $dirs] == 1} {
        set rec [grade_one $labd [lindex $dirs 0] [lindex $logsof 0]]
        set st [folis::gradebook::print $labd $rec]
        if {[info exists ::env(FOLIS_GRADE_RESULT)] && $::env(FOLIS_GRADE_RESULT) ne ""} {
            folis::writefile $::env(FOLIS_GRADE_RESULT) "$rec\n"
        } else {
            lassign [folis::gradebook::write $labd [list $rec] [folis::gradebook::base $lab]] csv json
            puts "gradebook: $csv $json"
        }
        return $st
    }
    return [folis::batch::run $labd $dirs $logsof $jobs]
}

# True when folder A lies in B or B in A (real paths).
proc folis::grade::overlap {a b} {
    set x [file split $a]; set y [file split $b]
    return [expr {[lrange $x 0 [llength $y]-1] eq $y || [lrange $y 0 [llength $x]-1] eq $x}]
}

# A fresh work folder of its own for the grade of DIR (see the top).
proc folis::grade::workdir {lab dir} {
    variable counter
    regsub -all {[^A-Za-z0-9_.-]} [file tail [file normalize $dir]] _ tag
    if {$tag in {"" . ..}} { set tag submission }
    set h [string range [sha2::sha256 -hex [file normalize $dir]] 0 7]
    while 1 {
        set w [folis::rundir grade $lab $tag-$h-[pid]-[incr counter]]
        if {![file exists $w]} break
    }
    file mkdir $w
    return $w
}

# Grades the submission in DIR; returns its record (gradebook.tcl) and
# writes its report. The layout checks (DRC, LEF, extraction, LVS) run cell
# by cell; then the ngspice sessions of every cell run in one pool, the
# library corners' (the longer FO4 sessions) first, so that no slot waits
# for one cell's last session while another cell's could run; then swing
# and delay are judged per cell.
proc folis::grade::grade_one {labd dir logs} {
    set lab [dict get $labd lab]
    set dir [file normalize $dir]
    set work [workdir $lab $dir]
    set rec [dict create lab $lab dir $dir work $work report [file join $work report.txt] results {}]
    set ref ""
    set referr ""
    if {"delay" in [dict get $labd checks] && [catch {folis::lab::reference $lab} ref]} {
        set referr $ref
        set ref ""
    }
    set cells {}
    foreach cell [dict get $labd cells] {
        set name [folis::cellname $cell]
        set refd ""
        set why $referr
        if {$why eq "" && "delay" in [dict get $labd checks]} {
            if {[dict exists $ref $name]} {
                set refd [dict get $ref $name]
            } else {
                set why "[folis::lab::reference_path $lab] has no figures of $name: build it and run `tclsh folis.tcl views`"
            }
        }
        set c [grade_layout $labd $cell $name $dir [file join $work $cell]]
        dict set c refd $refd
        dict set c refwhy $why
        dict set cells $cell $c
    }
    set entries [sessions_of $cells [file join $work reference] $logs]
    dict for {cell c} $cells {
        set e [expr {[dict exists $entries $cell] ? [dict get $entries $cell] : {error {no ngspice session was run}}}]
        set r [judge_cell $c $e]
        # Without reference figures delay could not run, unless it failed on
        # its own (an output that does not switch).
        if {[dict get $c refwhy] ne "" && [dict exists $r delay] && [dict get $r delay status] ne "fail"} {
            dict set r delay [folis::result delay cannot-run [dict get $c refwhy]]
        }
        dict set rec results $cell $r
    }
    folis::gradebook::report $labd $rec
    return $rec
}

# The §6 load of every session: the library's load cell (inv_1 of this
# repository, never the submission's), extracted into DIR. Returns its C
# netlist (the one characterisation runs on, extract.tcl).
proc folis::grade::reference_load {dir} {
    set lc [folis::spec load cell]
    set f [file join $dir ext [folis::cellname $lc].spice]
    if {[file exists $f]} { return $f }
    set src [folis::cell_sources $lc]
    return [dict get [folis::extract::run [dict get $src name] [dict get $src dir] [file join $dir ext]] c]
}

# The checks of the lab on one cell that read its layout and CDL (DRC, LEF,
# extraction, LVS). CW: the cell's part of the work folder. Returns a dict:
#   r      CHECK -> result for each of the lab's checks (swing and delay
#          could-not-run until judged)
#   sims   the lab's checks that read the sessions (swing, delay)
#   name cw   the cell's name and work folder
#   net    the extracted C netlist the sessions run on ("" when none)
#   why    "" when the sessions can run, else why swing and delay could not
proc folis::grade::grade_layout {labd cell name dir cw} {
    set checks [dict get $labd checks]
    set out [dict create name $name cw $cw net "" why "" sims {}]
    foreach g {swing delay} { if {$g in $checks} { dict lappend out sims $g } }
    set src [file join $cw src]
    file mkdir $src
    set mag [file join $dir $name.mag]
    set cdl [file join $dir $name.cdl]
    set magwhy [folis::screen::mag $mag]
    set cdlwhy [folis::screen::cdl $cdl]
    # Any other log handed in with the submission is screened too.
    set logwhy ""
    foreach f [lsort [glob -nocomplain -directory $dir *.log]] {
        set logwhy [folis::screen::log $f]
        if {$logwhy ne ""} break
    }
    if {$magwhy eq ""} { file copy -force $mag [file join $src $name.mag] }
    if {$cdlwhy eq ""} { file copy -force $cdl [file join $src $name.cdl] }
    set r {}
    foreach g $checks { dict set r $g [folis::result $g cannot-run "the grader did not reach this check"] }
    if {$magwhy ne ""} {
        foreach g $checks { dict set r $g [folis::result $g cannot-run "layout refused: $magwhy"] }
        return [dict merge $out [dict create r $r why "layout refused: $magwhy"]]
    }
    # DRC and LEF read the layout only.
    if {"DRC" in $checks} {
        dict set r DRC [folis::step "\[grade\] DRC of $name" { folis::gate DRC { folis::drc::run $name $src [file join $cw drc] } }]
    }
    if {"LEF" in $checks} {
        dict set r LEF [folis::step "\[grade\] LEF of $name" {
            folis::gate LEF {
                set f [folis::lef::write $name $src [file join $cw lef]]
                folis::lef::check $f $name $cell
            }
        }]
    }
    if {"LVS" ni $checks && [llength [dict get $out sims]] == 0} { return [dict merge $out [dict create r $r]] }
    set nets ""
    set exterr ""
    folis::step "\[grade\] extraction of $name" {
        if {[catch {folis::extract::run $name $src [file join $cw ext]} nets]} {
            set exterr $nets
            set nets ""
        }
    }
    if {"LVS" in $checks} {
        if {$cdlwhy ne ""} {
            dict set r LVS [folis::result LVS cannot-run "CDL refused: $cdlwhy"]
        } elseif {$nets eq ""} {
            dict set r LVS [folis::result LVS cannot-run "extraction: $exterr"]
        } else {
            dict set r LVS [folis::step "\[grade\] LVS of $name" {
                folis::gate LVS { folis::lvs::run $name [dict get $nets lvs] [file join $src $name.cdl] [file join $cw lvs] }
            }]
        }
    }
    set why ""
    if {$logwhy ne ""} {
        set why "log refused: $logwhy"
    } elseif {$nets eq ""} {
        set why "ngspice: extraction: $exterr"
    }
    return [dict merge $out [dict create r $r why $why net [expr {$nets eq "" ? "" : [dict get $nets c]}]]]
}
