#!/usr/bin/env tclsh
# folis.tcl -- the Folis command: subthreshold SKY130 standard cells and
# graded layout labs. See README.md.
#
#   tclsh folis.tcl build CELL             every view of CELL into the run folder
#   tclsh folis.tcl sim CELL -corner C [-vdd V]
#                                          the cell's ngspice session at a corner
#   tclsh folis.tcl grade LAB DIR [DIR ...] [-j N] [-logs LOGDIR]
#                                          grade submissions; gradebook in the run folder
#   tclsh folis.tcl block                  the tiny block, through every check
#   tclsh folis.tcl unmet                  the unmet list
#   tclsh folis.tcl kit [-corner C] [CELL ...]
#                                          Folis beside the kit: reports/kit_comparison.md
#   tclsh folis.tcl views                  the last build's small views into views/
#
# Exit status: 0 done, 1 usage error or a failed gate, 2 could not run.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here lib]

proc usage_text {} {
    return {usage: tclsh folis.tcl COMMAND ...
  build CELL                    make every view of CELL; publish its views when every gate passed
  sim CELL -corner C [-vdd V]   run the cell's ngspice session at corner C and print its measures
  grade LAB DIR [DIR ...] [-j N] [-logs LOGDIR]
                                grade each submission folder DIR (N at once, default 1) and write
                                a gradebook (CSV, JSON) under the run folder's grade/LAB/;
                                -logs reads the ngspice logs in LOGDIR instead of running ngspice
                                (with several DIRs: LOGDIR/NAME, NAME each DIR's last name)
  block                         the tiny block: synthesis, place and route, DRC, LVS, STA
  unmet                         print the unmet list
  kit [-corner C] [CELL ...]    each cell beside its sky130_fd_sc_hd twin, extracted against extracted, by
                                the same FO4 bench at the library corners (or corner C): written to
                                reports/kit_comparison.md (default: every built cell with outputs and a kit_twin)
  views                         copy the last build's published views into views/ (to commit)
  help                          this text (also -h, --help)
Run folder: $FOLIS_RUN, or run/ here. $FOLIS_RUN must lie outside the repository,
or be run/ or run-NAME/ at its top (git ignores those).
Kit: $PDK_ROOT/$PDK (default /opt/pdk/sky130A, as the Makefile).}
}
proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "folis: $msg" }
    puts stderr [usage_text]
    exit 1
}

if {[llength $argv] == 0} { usage }
set cmd [lindex $argv 0]
set args [lrange $argv 1 end]
if {$cmd in {help -h --help}} {
    puts [usage_text]
    exit 0
}
if {$cmd ni {build sim grade block unmet views kit}} { usage "unknown command '$cmd'" }

# The kit's default, the same as the Makefile's.
foreach {v d} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists env($v)] || $env($v) eq ""} { set env($v) $d }
}

if {[catch {package require folis} err]} {
    puts stderr "folis: the folis package could not be loaded: $err"
    exit 2
}

# Long commands end their tool processes when interrupted (SIGINT, SIGTERM).
if {$cmd in {build sim grade block kit}} {
    set why [folis::trap_interrupts]
    if {$why ne ""} {
        puts stderr "folis: could not run: $why; without it an interrupt would leave ngspice, Magic or Netgen running"
        exit 2
    }
}

set code [catch {
    switch -- $cmd {
        build { folis::build::main {*}$args }
        sim   { folis::spice::main {*}$args }
        grade { folis::grade::main {*}$args }
        block { folis::block::main {*}$args }
        unmet { folis::unmet::main {*}$args }
        views { folis::build::views {*}$args }
        kit   { folis::kit::main {*}$args }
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
