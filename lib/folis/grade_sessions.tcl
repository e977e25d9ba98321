# grade_sessions.tcl -- the grader's ngspice sessions (Folis library
# specification, §5.3, §7): every cell's sessions of a submission in one
# pool (or read from submitted logs), and each cell's swing and delay
# judged from them (judge.tcl). Part of the one grader (grade.tcl).

namespace eval folis::grade {}

# Swing and delay of one cell (C: grade_layout's dict with refd, the
# reference's delays) from its session entries E (corner -> entry, or
# {error REASON}); returns the cell's results, every check of the lab.
proc folis::grade::judge_cell {c e} {
    set r [dict get $c r]
    set sims [dict get $c sims]
    if {[llength $sims] == 0} { return $r }
    set why [dict get $c why]
    if {$why eq "" && [lindex $e 0] eq "error"} { set why [lindex $e 1] }
    if {$why ne ""} {
        foreach g $sims { dict set r $g [folis::result $g cannot-run $why] }
        return $r
    }
    set v [folis::judge::sessions $e [dict get $c refd] [folis::spec grade_delay_ratio_max]]
    foreach g $sims { dict set r $g [dict get $v $g] }
    return $r
}

# The sessions of every cell of CELLS (CELL -> grade_layout's dict) whose
# swing and delay can run: one per corner of §4, loaded by the reference
# load cell (§6, extracted into LOADDIR), run in one pool of `sessions` at
# once, the library corners' first; or, with LOGS, read from the logs there.
# At the library corners a session is -full fo4 (folis::spice::
# characterise): the DC benches and the FO4 bench of every arc, which give
# every figure the checks read (swing: DC levels; delay: folis::lab::
# arc_delays, the FO4 delays of each arc), with the numbers a -full 1
# session gives (the build's, which wrote the reference figures); the NLDM
# tables are not run. Elsewhere DC only. Returns CELL -> entries (corner ->
# entry, judge.tcl) or {error REASON} when no session could be prepared.
proc folis::grade::sessions_of {cells loaddir logs} {
    set out {}
    set todo {}
    dict for {cell c} $cells {
        if {[llength [dict get $c sims]] && [dict get $c why] eq ""} { lappend todo $cell }
    }
    if {[llength $todo] == 0} { return $out }
    if {[catch {reference_load $loaddir} load]} {
        foreach cell $todo { dict set out $cell [list error "ngspice: the reference [folis::spec load cell] could not be extracted for the load: $load"] }
        return $out
    }
    set jobs {}
    foreach cell $todo {
        set c [dict get $cells $cell]
        if {[catch {prepare_cell [dict get $c name] [dict get $c net] [dict get $c cw] $load} j]} {
            dict set out $cell [list error $j]
        } else {
            dict set jobs $cell $j
        }
    }
    if {[dict size $jobs] == 0} { return $out }
    set names [join [lmap cell [dict keys $jobs] {dict get $cells $cell name}] {, }]
    set n [expr {[dict size $jobs] * [llength [folis::corners swing]]}]
    folis::step "\[grade\] swing and delay of $names: $n ngspice sessions[expr {$logs ne "" ? " read from $logs" : ""}]" {
        if {$logs eq ""} {
            set out [dict merge $out [run_pool $jobs]]
        } else {
            dict for {cell j} $jobs { dict set out $cell [read_logs [dict get $cells $cell name] [dict get $cells $cell cw] $logs $j] }
        }
    }
    return $out
}

# The jobs of NAME (C netlist NET), one per corner of §4 in that order, in
# CW/sim/CORNER; errors with the reason when one cannot be prepared.
proc folis::grade::prepare_cell {name net cw load} {
    set joblist {}
    foreach corner [folis::corners swing] {
        set full [expr {"liberty" in [folis::spec corners $corner use] ? "fo4" : 0}]
        if {[catch {folis::spice::prepare $name $net $corner [file join $cw sim $corner] -full $full -load $load} job]} {
            error "ngspice: $corner: $job"
        }
        lappend joblist $job
    }
    return $joblist
}

# Runs JOBS (CELL -> its jobs, one per corner of §4) in one pool, the
# library corners' first; returns CELL -> corner -> entry.
proc folis::grade::run_pool {jobs} {
    variable sessions
    set order {}
    foreach first {1 0} {
        dict for {cell jl} $jobs {
            foreach corner [folis::corners swing] job $jl {
                if {("liberty" in [folis::spec corners $corner use]) == $first} { lappend order [list $cell $corner $job] }
            }
        }
    }
    set out {}
    foreach o $order e [folis::spice::run_jobs [lmap o $order {lindex $o 2}] $sessions] {
        dict set out [lindex $o 0] [lindex $o 1] $e
    }
    return $out
}

# The entries of NAME's jobs JOBLIST read from the logs in LOGS (CW: the
# cell's work folder, whose last name is the cell): corner -> entry.
proc folis::grade::read_logs {name cw logs joblist} {
    set out {}
    set cell [file tail $cw]
    foreach corner [folis::corners swing] job $joblist {
        set flat [file join $logs $name.$corner.log]
        set tree [file join $logs $cell sim $corner $name.$corner.log]
        set have {}
        foreach f [list $flat $tree] { if {![catch {file lstat $f st}]} { lappend have $f } }
        if {[llength $have] == 0} {
            dict set out $corner [list cannot-run "no log of $corner in $logs (looked for $flat and $tree)"]
            continue
        }
        if {[llength $have] == 2} {
            dict set out $corner [list cannot-run "two logs of $corner in $logs ($flat and $tree): keep one"]
            continue
        }
        set log [lindex $have 0]
        set why [folis::screen::log $log]
        if {$why ne ""} { dict set out $corner [list cannot-run $why]; continue }
        dict set job log $log
        # The same reading as a session run here: ok, partial (DC levels
        # read, transients failed) or could not run.
        if {[catch {folis::spice::outcome $job [folis::readfile $log]} e]} {
            dict set out $corner [list cannot-run $e]
        } else {
            dict set out $corner $e
        }
    }
    return $out
}
