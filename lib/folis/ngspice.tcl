# ngspice.tcl -- the one ngspice session runner and the one log reader. The
# characteriser (spice.tcl, which the grader, the kit comparison and Lab 2's
# sizing sweep use), the inverse-narrow-width sweep and Lab 1's P/N sweep
# (labs/lab1/pn_sweep.tcl) run their decks through `run` and read their logs
# with `parse` (and `require`).
#
# A deck prints each measure on a line of its own,
#     FOLIS-MEAS <key> <value in SI units>
# and "FOLIS-END sim" as its last act (folis::sentinel). Decks set
# num_threads=1: one thread per ngspice run.

namespace eval folis::ngspice {
    variable pj
}

# Runs the decks of JOBLIST, at most JOBS ngspice processes at once. Each job
# is a dict with deck (the .sp file), log (where its output is written) and
# optionally timeout (s, default 600). Returns one entry per job, in order:
# {ok TEXT} (TEXT: the log's text; the exit status is not a verdict, the
# caller reads the log) or {cannot-run REASON} (ngspice or `timeout`
# missing, ngspice could not start, or timed out). Every process is a registered child while it runs
# (folis::children), so an interrupt ends it.
proc folis::ngspice::run {joblist {jobs 2}} {
    variable pj
    set n [llength $joblist]
    if {[catch {folis::tool ngspice} ng]} {
        return [lrepeat $n [list cannot-run "ngspice is missing: $ng"]]
    }
    unset -nocomplain ::auto_execs(timeout)
    set timeout [auto_execok timeout]
    if {$timeout eq ""} {
        return [lrepeat $n [list cannot-run "the command 'timeout' is missing (coreutils): no time limit could be kept on ngspice; install coreutils (make setup) or put timeout on PATH"]]
    }
    array unset pj
    set next 0
    set running 0
    set results [lrepeat $n {}]
    while {$next < $n || $running > 0} {
        while {$running < $jobs && $next < $n} {
            set job [lindex $joblist $next]
            set to [expr {[dict exists $job timeout] ? [dict get $job timeout] : 600}]
            set cmd [list {*}$timeout -k 10 $to $ng -b [dict get $job deck]]
            if {[catch {open "|$cmd </dev/null 2>@1" r} ch]} {
                lset results $next [list cannot-run "ngspice could not start: $ch"]
                incr next
                continue
            }
            folis::children add {*}[pid $ch]
            fconfigure $ch -blocking 0 -translation auto
            set pj($ch) [list $next "" "" [pid $ch] $to]
            fileevent $ch readable [list folis::ngspice::collect $ch]
            incr next
            incr running
        }
        if {$running == 0} break
        vwait folis::ngspice::pj(done)
        foreach ch [array names pj file*] {
            lassign $pj($ch) idx text ended pids to
            if {$ended eq ""} continue
            folis::children done {*}$pids
            set job [lindex $joblist $idx]
            folis::writefile [dict get $job log] $text
            if {$ended in {124 137}} {
                lset results $idx [list cannot-run "ngspice timed out after $to s (log [dict get $job log])"]
            } else {
                lset results $idx [list ok $text]
            }
            unset pj($ch)
            incr running -1
        }
    }
    return $results
}
proc folis::ngspice::collect {ch} {
    variable pj
    lassign $pj($ch) idx text ended pids to
    append text [read $ch]
    if {[eof $ch]} {
        set st [folis::close_status $ch]
        set pj($ch) [list $idx $text $st $pids $to]
        set pj(done) 1
        return
    }
    set pj($ch) [list $idx $text "" $pids $to]
}

# Parses an ngspice log TEXT (from file LOG) of a deck that prints KEYS.
# Could-not-run (error FOLIS CANNOTRUN) when: the sentinel is missing or not
# last; TITLE is given and the log's "Circuit:" line is not it; a measure
# line cannot be read, names a key the deck does not print, or is printed
# twice with two values. Otherwise returns a dict:
#   meas   {KEY value ...}  every measure with a numeric value (SI units)
#   failed {KEY WHY ...}    keys with no value (their .meas failed), a
#                           non-numeric value, or no line at all, each
#                           with why
#   errors {LINE ...}       ngspice's own error lines (singular matrix, ...)
# The caller decides what a failed key or an error line means (require).
proc folis::ngspice::parse {text log keys {title ""}} {
    folis::require_sentinel $text sim $log
    if {$title ne ""} {
        if {![regexp -line {^Circuit: (.*?)\s*$} $text -> circ]} {
            error "$log: no 'Circuit:' line (not an ngspice log of a Folis deck)" {} {FOLIS CANNOTRUN}
        }
        if {[string tolower $circ] ne [string tolower $title]} {
            error "$log is the log of another deck or netlist: its title is '$circ', this deck's '$title'" {} {FOLIS CANNOTRUN}
        }
    }
    set errors {}
    set meas {}
    set failed {}
    foreach l [split $text \n] {
        if {[string match FOLIS-MEAS* $l]} {
            if {![regexp {^FOLIS-MEAS (\S+)(?: +(\S*))?\s*$} $l -> k v]} {
                error "$log: cannot read the measure line '$l'" {} {FOLIS CANNOTRUN}
            }
            if {$k ni $keys} {
                error "$log: measure '$k' is not one the deck asks for" {} {FOLIS CANNOTRUN}
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || !(abs($v) < 1e30)} {
                if {[dict exists $meas $k]} {
                    error "$log: measure $k printed twice with different values" {} {FOLIS CANNOTRUN}
                }
                if {![dict exists $failed $k]} {
                    dict set failed $k [expr {$v eq "" ? "has no value (its .meas failed)" : "is not a number ('$v')"}]
                }
                continue
            }
            if {[dict exists $failed $k] || ([dict exists $meas $k] && [dict get $meas $k] != $v)} {
                error "$log: measure $k printed twice with different values" {} {FOLIS CANNOTRUN}
            }
            dict set meas $k [expr {double($v)}]
            continue
        }
        if {[regexp -nocase {^\s*error\b|\mfailed!|timestep too small|singular matrix|no such variable|could not find a valid modelname|redefinition of|\mnan\M|\minf\M} $l]} {
            lappend errors [string trim $l]
        }
    }
    foreach k $keys {
        if {![dict exists $meas $k] && ![dict exists $failed $k]} {
            dict set failed $k "missing (the log ends before it or its line was lost)"
        }
    }
    return [dict create meas $meas failed $failed errors $errors]
}

# The measures of a parsed log, or could-not-run when any key failed or
# ngspice printed an error line; the reason names the first failed keys and
# error lines.
proc folis::ngspice::require {r log} {
    set failed [dict get $r failed]
    set errors [dict get $r errors]
    if {[dict size $failed]} {
        set k [lindex [dict keys $failed] 0]
        set n [dict size $failed]
        set others [expr {$n > 1 ? " (and [expr {$n - 1}] other measure(s): [join [lrange [dict keys $failed] 1 4] {, }][expr {$n > 5 ? ", ..." : ""}])" : ""}]
        set more [expr {[llength $errors] ? "; ngspice: [join [lrange $errors 0 3] { | }]" : ""}]
        error "$log: measure $k [dict get $failed $k]$others$more" {} {FOLIS CANNOTRUN}
    }
    if {[llength $errors]} {
        error "$log: ngspice reported: [join [lrange $errors 0 5] { | }]" {} {FOLIS CANNOTRUN}
    }
    return [dict get $r meas]
}
