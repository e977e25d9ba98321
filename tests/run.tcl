# tests/run.tcl -- runs every tests/test_*.tcl (or the files named) and ends
# with the line "N passed, N failed". Each file runs in its own tclsh with its
# own run folder (run/tests/FILE); up to FOLIS_JOBS files at once (default:
# half the cores, 2 to 4).
# Results go to run/tests/results.txt, which the unmet list reads.

set root [file normalize [file join [file dirname [info script]] ..]]
set files $argv
if {[llength $files] == 0} { set files [lsort [glob -directory [file join $root tests] test_*.tcl]] }
# Files at once: FOLIS_JOBS, else half the cores, at least 2 and at most 4
# (a file runs up to two ngspice processes of one thread each).
set cores 2
catch { set cores [exec nproc] }
if {![string is integer -strict $cores] || $cores < 1} { set cores 2 }
set jobs [expr {max(2, min(4, $cores / 2))}]
if {[info exists env(FOLIS_JOBS)]} { set jobs $env(FOLIS_JOBS) }
set base [file join $root run tests]
if {[info exists env(FOLIS_RUN)] && $env(FOLIS_RUN) ne ""} { set base [file join $env(FOLIS_RUN) tests] }
file mkdir $base

set queue {}
foreach f $files { lappend queue [file normalize $f] }
set running 0
set pass 0; set fail 0; set miss 0
set results {}
proc start {f} {
    global running base
    set name [file rootname [file tail $f]]
    set ::env(FOLIS_RUN) [file join $base $name]
    file mkdir $::env(FOLIS_RUN)
    set ch [open "|[list [info nameofexecutable] $f] 2>@1" r]
    fconfigure $ch -blocking 0 -buffering line
    fileevent $ch readable [list collect $ch $name]
    incr running
    set ::T($ch) [clock seconds]
}
proc collect {ch name} {
    global running pass fail miss results
    if {[gets $ch line] >= 0} {
        if {[regexp {^(PASS|FAIL|MISS) (.*)$} $line -> k rest]} {
            puts "$k $name/$rest"
            lappend results "$k $name/$rest"
            switch $k { PASS { incr pass } FAIL { incr fail } MISS { incr miss } }
        } else {
            puts "   $name: $line"
        }
        return
    }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        if {[catch {close $ch} err]} {
            puts "FAIL $name: the test file ended with an error: [string range $err 0 300]"
            lappend results "FAIL $name: the test file ended with an error"
            incr fail
        }
        puts "   $name done in [expr {[clock seconds] - $::T($ch)}] s"
        incr running -1
        set ::wake 1
    }
}
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait ::wake
}
set fh [open [file join $base results.txt] w]
puts $fh [join $results \n]
close $fh
if {$miss} {
    puts "$miss known misses (failing cases kept in, rows of the unmet list):"
    foreach r $results { if {[string match MISS* $r]} { puts "  $r" } }
}
if {$pass + $fail == 0} { puts "no test ran"; set fail 1 }
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
