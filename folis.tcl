#!/usr/bin/env tclsh
# folis.tcl -- the Folis command: subthreshold SKY130 standard cells and
# graded layout labs. See README.md.
#
#   tclsh folis.tcl build CELL             every view of CELL into the run folder
#   tclsh folis.tcl sim CELL -corner C [-vdd V]
#                                          the cell's ngspice session at a corner
#   tclsh folis.tcl grade LAB DIR          grade the submission in DIR
#   tclsh folis.tcl block                  the tiny block, through every check
#   tclsh folis.tcl unmet                  the unmet list
#   tclsh folis.tcl views                  the last build's small views into views/
#
# Exit status: 0 done, 1 usage error or a failed gate, 2 could not run.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here lib]

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "folis: $msg" }
    puts stderr {usage: tclsh folis.tcl COMMAND ...
  build CELL                    make every view of CELL (run folder: $FOLIS_RUN or run/)
  sim CELL -corner C [-vdd V]   run the cell's ngspice session at corner C and print its measures
  grade LAB DIR                 grade the submission in DIR (lab1 ...)
  block                         the tiny block: synthesis, place and route, DRC, LVS, STA
  unmet                         print the unmet list
  views                         copy the last build's small views into views/ (to commit)}
    exit 1
}

if {[llength $argv] == 0} { usage }
set cmd [lindex $argv 0]
set args [lrange $argv 1 end]
if {$cmd ni {build sim grade block unmet views}} { usage "unknown command '$cmd'" }

if {[catch {package require folis} err]} {
    puts stderr "folis: the folis package could not be loaded: $err"
    exit 2
}

set code [catch {
    switch -- $cmd {
        build { folis::build::main {*}$args }
        sim   { folis::spice::main {*}$args }
        grade { folis::grade::main {*}$args }
        block { folis::block::main {*}$args }
        unmet { folis::unmet::main {*}$args }
        views { folis::build::views {*}$args }
    }
} res opt]
if {$code == 1} {
    set ec [dict get $opt -errorcode]
    if {[lrange $ec 0 1] eq {FOLIS USAGE}} {
        puts stderr "folis: $res"
        puts stderr "(tclsh folis.tcl with no argument prints the usage)"
        exit 1
    }
    if {[lrange $ec 0 1] eq {FOLIS CANNOTRUN}} {
        puts stderr "folis: could not run: $res"
        exit 2
    }
    if {[lrange $ec 0 1] eq {FOLIS FAIL}} {
        puts stderr "folis: $res"
        exit 1
    }
    puts stderr "folis: internal error: $res\n[dict get $opt -errorinfo]"
    exit 2
}
if {[string is integer -strict $res]} { exit $res }
exit 0
