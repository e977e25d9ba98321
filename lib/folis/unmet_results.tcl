# unmet_results.tcl -- the unmet list's readers of recorded results: the
# last test run's (tests/run.tcl writes FOLIS_RUN/tests/results.txt) and a
# cell's last build's (FOLIS_RUN/cells/CELL/build.results). A module of
# the folis package, loaded before unmet.tcl.
#
# results.txt: one line per case, `PASS file/name`, `FAIL file/name: why` or
# `MISS file/name: why`, and `FAIL file: why` when a test file ended with an
# error. Any other line (a blank one between them included) makes the whole
# file unread: every row it would prove stays.
#
# build.results: first line `build ID DATE sources SHA256` (the SHA-256 of
# the cell's sources, folis::sources_hash), then one line per gate
# `STATUS GATE: REASON`, STATUS one of pass, fail, cannot-run. A record of
# other sources than the cell's today is not read.

namespace eval folis::unmet {}

# The last test run's results as a dict: state (ok, missing or unread),
# reason (why not ok), files (file -> list of {STATUS rest}, rest being
# "name" or "name: why") and crashed (file -> why).
proc folis::unmet::read_results {f} {
    set ctx [dict create state ok reason "" files {} crashed {}]
    if {![file exists $f]} {
        return [dict replace $ctx state missing reason \
            "not run: there is no results file $f (run `make test` first)"]
    }
    if {[catch {folis::readfile $f} text]} {
        return [dict replace $ctx state unread reason "not read: $text"]
    }
    set text [string trimright $text \n]
    if {$text eq ""} { return $ctx }
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[regexp {^(PASS|FAIL|MISS) (test_[A-Za-z0-9_]+)/(.+)$} $l -> st file rest]} {
            set cur [expr {[dict exists $ctx files $file] ? [dict get $ctx files $file] : {}}]
            dict set ctx files $file [lappend cur [list $st $rest]]
        } elseif {[regexp {^FAIL (test_[A-Za-z0-9_]+): (.*)$} $l -> file why]} {
            dict set ctx crashed $file $why
        } else {
            return [dict replace $ctx state unread files {} crashed {} reason \
                "not read: line $n of the results file $f cannot be read ('[string range $l 0 80]'); run `make test` again"]
        }
    }
    return $ctx
}

# The results of case NAME of FILE (every line, in the file's order), or of
# every case of FILE when NAME is "*". A PASS line names the case alone; a
# FAIL or MISS line is the name, ": " and why.
proc folis::unmet::case_entries {ctx file name} {
    if {![dict exists $ctx files $file]} { return {} }
    set all [dict get $ctx files $file]
    if {$name eq "*"} { return $all }
    set out {}
    set pre "$name: "
    foreach e $all {
        lassign $e st rest
        if {$rest eq $name || ($st ne "PASS" && [string equal -length [string length $pre] $pre $rest])} {
            lappend out $e
        }
    }
    return $out
}

# "" when CELL's last build (RUN/cells/CELL/build.results) passed every gate
# line it holds and holds every gate of build_gates; else why not.
proc folis::unmet::build_verdict {cell root run} {
    variable build_gates
    set f [file join $run cells $cell build.results]
    if {![file exists $f]} { return "no build results $f (run `tclsh folis.tcl build $cell`)" }
    if {[catch {folis::readfile $f} text]} { return "build results not read: $text" }
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^build (\S+) (\S+) sources ([0-9a-f]{64})$} [lindex $lines 0] -> id date sha]} {
        return "build results $f: line 1 is not 'build ID DATE sources SHA256' ('[string range [lindex $lines 0] 0 80]'): rebuild the cell"
    }
    if {$sha ne [folis::sources_hash $cell $root]} {
        return "build $id of $date ($f) was made from other sources than cells/$cell holds now: rebuild the cell"
    }
    set seen {}
    set bad {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        if {![regexp {^(pass|fail|cannot-run) ([^\s:]+):(?: (.*))?$} $l -> st gate why]} {
            return "build results $f: line $n cannot be read ('[string range $l 0 80]')"
        }
        lappend seen $gate
        if {$st ne "pass"} { lappend bad "$gate $st: [string range $why 0 120]" }
    }
    if {[catch {folis::cell_info $cell [file join $root cells $cell]} info]} {
        return "the build's gates are not known: $info"
    }
    set want [dict get $build_gates [expr {[llength [dict get $info outputs]] ? "outputs" : "none"}]]
    set missing {}
    foreach g $want { if {$g ni $seen} { lappend missing $g } }
    set why {}
    if {[llength $bad]} { lappend why "gates that did not pass: [join $bad {, }]" }
    if {[llength $missing]} { lappend why "no line for [join $missing {, }]" }
    if {[llength $why]} { return "build $id of $date ($f): [join $why {; }]" }
    return ""
}
