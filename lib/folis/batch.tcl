# batch.tcl -- several submissions in one grade command (Folis library
# specification, §7): `tclsh folis.tcl grade LAB DIR DIR ... -j N`.
#
# Each DIR is graded by a child process `tclsh folis.tcl grade LAB DIR
# [-logs LOGDIR/TAIL]`, at most N at once; the child writes its record to
# the file that $FOLIS_GRADE_RESULT names (RUN/grade/LAB/batch-TIME-PID/K.result,
# one per child). While a child runs, its progress lines (stderr) are relayed
# to stderr prefixed by "[K/NUMBER TAIL]"; its lines (stdout) are printed
# under "== K/NUMBER DIR ==" once it and the grades before it have ended
# (in the order the folders were given). A child that ends without a readable
# record is could-not-run on every check, with its exit status and last
# lines. Then the gradebook of every grade is written and its paths printed.
# Returns the worst exit status: 2 when any check of any grade could not run.

namespace eval folis::batch {
    variable st
}

proc folis::batch::run {labd dirs logsof jobs} {
    variable st
    set lab [dict get $labd lab]
    set t [clock format [clock seconds] -format %Y%m%dT%H%M%S -gmt 1]
    set bdir [folis::rundir grade $lab batch-$t-[pid]]
    file mkdir $bdir
    set n [llength $dirs]
    puts stderr "grade $lab: $n submission folders, $jobs at once (work in [folis::rundir grade $lab])"
    array unset st
    set next 0
    set running 0
    set records [lrepeat $n {}]
    set worst 0
    set printed 0
    array set done {}
    while {$next < $n || $running > 0} {
        while {$running < $jobs && $next < $n} {
            start $labd $next $n [lindex $dirs $next] [lindex $logsof $next] [file join $bdir $next.result]
            incr next
            incr running
        }
        # (A child that could not start is ended already: no wait for it.)
        set ended 0
        foreach k [array names st {[0-9]*}] { if {[dict get $st($k) open] == 0} { set ended 1 } }
        if {!$ended} { vwait folis::batch::st(event) }
        foreach k [array names st {[0-9]*}] {
            set s $st($k)
            if {[dict get $s open] > 0} continue
            unset st($k)
            incr running -1
            lassign [record $labd $k [lindex $dirs $k] $s] rec why
            lset records $k $rec
            set done($k) [list [dict get $s out] $why]
        }
        # Each grade's lines, in the order the folders were given.
        while {[info exists done($printed)]} {
            lassign $done($printed) text why
            puts "== [expr {$printed + 1}]/$n [lindex $dirs $printed] =="
            puts -nonewline $text
            if {$text ne "" && ![string match *\n $text]} { puts "" }
            if {$why ne ""} {
                puts "(this grade ended without a readable result: $why; every check counts as could not run)"
            }
            flush stdout
            unset done($printed)
            incr printed
        }
    }
    puts "== summary: $lab, $n submission folders =="
    foreach rec $records {
        set sc [folis::gradebook::score $labd $rec]
        set cn [dict keys [dict get $sc cannot]]
        puts [format "%6s/%-3s %s%s" [folis::gradebook::num [dict get $sc total]] [folis::gradebook::num [dict get $sc max]] \
            [dict get $rec dir] [expr {[llength $cn] ? "  (could not run: [join $cn {, }])" : ""}]]
        if {[dict get $sc exit] > $worst} { set worst [dict get $sc exit] }
    }
    lassign [folis::gradebook::write $labd $records [folis::gradebook::base $lab]] csv json
    puts "gradebook: $csv $json"
    return $worst
}

# Starts the child grading DIR (the K-th of N); its record goes to RESULT.
proc folis::batch::start {labd k n dir logs result} {
    variable st
    set cmd [list [info nameofexecutable] [file join [folis::root] folis.tcl] grade [dict get $labd lab] $dir]
    if {$logs ne ""} { lappend cmd -logs $logs }
    file delete -force $result
    lassign [chan pipe] er ew
    set had [info exists ::env(FOLIS_GRADE_RESULT)]
    if {$had} { set saved $::env(FOLIS_GRADE_RESULT) }
    set ::env(FOLIS_GRADE_RESULT) $result
    set code [catch {open "|[list {*}$cmd] </dev/null 2>@$ew" r} ch]
    if {$had} { set ::env(FOLIS_GRADE_RESULT) $saved } else { unset ::env(FOLIS_GRADE_RESULT) }
    close $ew
    set tag "\[[expr {$k + 1}]/$n [file tail [file normalize $dir]]\]"
    if {$code} {
        close $er
        set st($k) [dict create open 0 out "" err {} code "the child could not start: $ch" result $result pids {}]
        set st(event) 1
        return
    }
    folis::children add {*}[pid $ch]
    set st($k) [dict create open 2 out "" err {} code "" result $result pids [pid $ch] status 0]
    fconfigure $ch -blocking 0 -translation auto
    fconfigure $er -blocking 0 -translation auto
    fileevent $ch readable [list folis::batch::out $k $ch]
    fileevent $er readable [list folis::batch::err $k $er $tag]
}

proc folis::batch::out {k ch} {
    variable st
    dict append st($k) out [read $ch]
    if {![eof $ch]} return
    set status [folis::close_status $ch]
    folis::children done {*}[dict get $st($k) pids]
    dict set st($k) status $status
    closed $k
}

proc folis::batch::err {k ch tag} {
    variable st
    while {[gets $ch line] >= 0} {
        puts stderr "$tag $line"
        dict set st($k) err [lrange [list {*}[dict get $st($k) err] $line] end-4 end]
    }
    flush stderr
    if {![eof $ch]} return
    close $ch
    closed $k
}

proc folis::batch::closed {k} {
    variable st
    dict incr st($k) open -1
    if {[dict get $st($k) open] == 0 && [dict get $st($k) code] eq ""} {
        # The record is read once both streams are closed.
        set f [dict get $st($k) result]
        if {![file exists $f]} {
            dict set st($k) code "exit status [dict get $st($k) status], no record file $f"
        }
    }
    set st(event) 1
}

# The record of the K-th grade from its child's state S, and "" or why it
# was not read: a missing or unreadable record file makes every check
# could-not-run.
proc folis::batch::record {labd k dir s} {
    set why [dict get $s code]
    if {$why eq ""} {
        set f [dict get $s result]
        if {[catch {folis::readfile $f} text] || [catch {dict size $text}] ||
            ![dict exists $text results] || ![dict exists $text work] || ![dict exists $text report]} {
            set why "exit status [dict get $s status], its record file $f is not a record"
        } else {
            dict set text dir [file normalize $dir]
            return [list $text ""]
        }
    }
    set last [lrange [split [string trim [dict get $s out]] \n] end-3 end]
    if {[dict exists $s err]} { lappend last {*}[dict get $s err] }
    set last [join $last " | "]
    set rec [dict create lab [dict get $labd lab] dir [file normalize $dir] work "" report "" results {}]
    foreach cell [dict get $labd cells] {
        foreach c [dict get $labd checks] {
            dict set rec results $cell $c [folis::result $c cannot-run "the grade of $dir ended without a result ($why); its last lines: $last"]
        }
    }
    return [list $rec $why]
}
