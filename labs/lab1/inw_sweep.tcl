#!/usr/bin/env tclsh
# inw_sweep.tcl -- Lab 1's inverse-narrow-width sweep (Folis library
# specification, §9): the threshold voltage of sky130_fd_pr__nfet_01v8,
# nfet_01v8_lvt and pfet_01v8 against the per-finger width, at every legal
# width on a 0.01 um grid from 0.42 to 7.00 um, L = 0.15 um, |VDS| = 0.45 V
# and 0.05 V, tt, 25 C, by the constant-current method (Vth = |VGS| where
# |ID| = 100 nA x W/L).
#
#   tclsh labs/lab1/inw_sweep.tcl    runs the sweep, writes reports/inw_sweep.md
#                                    and every point to reports/inw_sweep.csv
#   options: -report FILE (the .md; the .csv beside it, same name)
#            -devices LIST (a subset of the three, kit names)
#            -widths LIST  (a subset of the grid, um, ascending)
# Exit status: 0 written, 1 usage error, 2 could not run (the reason printed).
# Kit: $PDK_ROOT/$PDK, default /opt/pdk/sky130A (as the Makefile and folis.tcl).
#
# What is run: one ngspice session per device (spice/inw.sp.tcl), two at a
# time, through folis::ngspice::run; logs and decks in $FOLIS_RUN/inw_sweep.
# Which widths are legal is asked of ngspice: each device's first deck also
# holds one instance one grid step below the grid's least width. ngspice
# stops at the first instance for which it finds no model bin ("could not
# find a valid modelname"); that width is listed as not legal, dropped, and
# the deck run again, at most max_refusals times per device. The width below
# the grid must be refused (else the grid would not start at the least legal
# width and the command stops).

namespace eval folis::inw {
    variable here [file dirname [file normalize [info script]]]
    variable corner tt_025C_0v45
    variable l 0.15
    variable vds {0.45 0.05}
    # The grid, in units of 0.01 um.
    variable grid_lo 42
    variable grid_hi 700
    variable gmin 1e-15
    # |VGS| from 0 to 1.0 V in 5 mV steps: a 1 mV step moved no threshold of
    # a trial run (nfet_01v8, ten widths) by more than 0.03 mV.
    variable vmax 1.0
    variable vstep 0.005
    variable max_refusals 10
    variable pol {sky130_fd_pr__nfet_01v8 n sky130_fd_pr__nfet_01v8_lvt n sky130_fd_pr__pfet_01v8 p}
}

proc folis::inw::root {} {
    variable here
    return [file normalize [file join $here .. ..]]
}

# The grid's widths (um, two decimals), ascending.
proc folis::inw::grid {} {
    variable grid_lo; variable grid_hi
    set out {}
    for {set i $grid_lo} {$i <= $grid_hi} {incr i} { lappend out [format %.2f [expr {$i / 100.0}]] }
    return $out
}

# The deck of one device: {TEXT KEYS} from spice/inw.sp.tcl.
proc folis::inw::make_deck {device widths title} {
    variable pol; variable l; variable vds; variable gmin; variable vmax; variable vstep; variable corner
    set cd [folis::spec corners $corner]
    set p [dict create device $device pol [dict get $pol $device] widths $widths l $l vds $vds \
        models [folis::pdkfile libs.tech combined sky130.lib.spice] process [dict get $cd process] \
        temp [dict get $cd temp] gmin $gmin vmax $vmax vstep $vstep title $title]
    set tpl [file join [root] spice inw.sp.tcl]
    if {![file readable $tpl]} { error "deck template missing: $tpl" {} {FOLIS CANNOTRUN} }
    namespace eval ::folis::inw::deck {}
    return [apply [list {p} "source [list $tpl]" ::folis::inw::deck] $p]
}

# The width ngspice refused in log TEXT, or "" when it refused none. A
# refusal is the line "could not find a valid modelname" after the
# instance's line (m.x<i>.<device> ... w= <um> ...); instance i must hold
# width w of WIDTHS, else the log is not understood (could not run).
proc folis::inw::refused {text log widths} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines {could not find a valid modelname}]
    if {$at < 0} { return "" }
    set inst [string trim [lindex $lines [expr {$at - 1}]]]
    if {![regexp {^m\.x(\d+)\.\S+\s.*\sw=\s*(\S+)} $inst -> i w] || ![string is double -strict $w]} {
        error "$log: ngspice found no model for an instance but its line cannot be read: '$inst'" {} {FOLIS CANNOTRUN}
    }
    set want [lindex $widths [expr {$i - 1}]]
    if {$want eq "" || abs($want - $w) > 1e-9} {
        error "$log: ngspice refused instance x$i at w=$w, which is not that instance's width ($want)" {} {FOLIS CANNOTRUN}
    }
    return $want
}

# The sweep. DEVICES: kit names; WIDTHS: ascending, on the grid. Runs in
# OUT. Returns a dict device -> {vth {vds -> {w -> V}} refused {w ...}}.
proc folis::inw::sweep {devices widths out} {
    variable max_refusals
    set below [format %.2f [expr {[lindex $widths 0] - 0.01}]]
    set todo {}
    foreach d $devices { dict set todo $d [list $below {*}$widths] }
    set res {}
    set try 0
    while {[dict size $todo]} {
        incr try
        set jobs {}
        set meta {}
        dict for {d ws} $todo {
            set name [string map {sky130_fd_pr__ {}} $d]
            set title "* Folis inverse-narrow-width sweep $name tt try $try"
            lassign [make_deck $d $ws $title] text keys
            set deck [folis::writefile [file join $out $name.try$try.sp] $text]
            set log [file join $out $name.try$try.log]
            lappend jobs [dict create deck $deck log $log timeout 1200]
            lappend meta [list $d $ws $keys $log $title]
        }
        puts "inw_sweep: round $try: ngspice on [join [dict keys $todo] {, }] (two at a time, [llength [lindex $meta 0 1]] widths in the first), logs in $out"
        set todo {}
        foreach r [folis::ngspice::run $jobs 2] m $meta {
            lassign $m d ws keys log title
            lassign $r st text
            if {$st ne "ok"} { error "$d: $text" {} {FOLIS CANNOTRUN} }
            set w [refused $text $log $ws]
            if {$w ne ""} {
                set r [expr {[dict exists $res $d refused] ? [dict get $res $d refused] : {}}]
                if {[llength $r] >= $max_refusals} {
                    error "$log: ngspice refused more than $max_refusals widths of $d; the grid does not fit the kit's model bins" {} {FOLIS CANNOTRUN}
                }
                dict set res $d refused [linsert $r end $w]
                puts "inw_sweep: $d: ngspice refused W = $w um (could not find a valid modelname): not legal"
                set left [lsearch -all -inline -not -exact $ws $w]
                if {![llength $left] || $left eq [list $below]} {
                    error "$log: ngspice refused every width of $d on the grid" {} {FOLIS CANNOTRUN}
                }
                dict set todo $d $left
                continue
            }
            if {[lindex $ws 0] eq $below} {
                error "$log: ngspice accepted $d at W = $below um, one grid step below the grid's least width [lindex $widths 0] um: the grid does not start at the least legal width (start it lower)" {} {FOLIS CANNOTRUN}
            }
            dict set res $d vth [read_log $text $log $d $ws $keys $title]
        }
    }
    return $res
}

# The thresholds in the log TEXT of a deck of device D over widths WS
# (KEYS, TITLE: the deck's): {vds -> {w -> V}}. Could not run when the log
# is not the deck's, ends early, lacks or garbles a measure, or holds an
# ngspice error line; or when a threshold is outside the swept 0 to vmax.
proc folis::inw::read_log {text log d ws keys title} {
    variable vds; variable vmax
    set meas [folis::ngspice::require [folis::ngspice::parse $text $log $keys $title] $log]
    set out {}
    foreach v $vds {
        foreach w $ws {
            set x [dict get $meas vth/$v/$w]
            if {$x <= 0 || $x >= $vmax} {
                error "$log: threshold of $d at W = $w um, |VDS| = $v V is $x V, outside the sweep's 0 to $vmax V" {} {FOLIS CANNOTRUN}
            }
            dict set out $v $w $x
        }
    }
    return $out
}

# The least value of ROWS (a dict width -> V): {width V}. A tie goes to the
# narrower width, whatever the dict's order. Errors on an empty dict or a
# value that is not a number.
proc folis::inw::least {rows} {
    if {[dict size $rows] == 0} { error "no thresholds to take the least of" {} {FOLIS CANNOTRUN} }
    set best {}
    dict for {w v} $rows {
        if {![string is double -strict $w] || ![string is double -strict $v]} {
            error "threshold '$v' at width '$w' is not a number" {} {FOLIS CANNOTRUN}
        }
        if {$best eq "" || $v < [lindex $best 1] || ($v == [lindex $best 1] && $w < [lindex $best 0])} {
            set best [list $w $v]
        }
    }
    return $best
}
# The greatest, the same way (a tie to the narrower width).
proc folis::inw::greatest {rows} {
    set neg {}
    dict for {w v} $rows {
        if {![string is double -strict $v]} { error "threshold '$v' at width '$w' is not a number" {} {FOLIS CANNOTRUN} }
        dict set neg $w [expr {-$v}]
    }
    lassign [least $neg] w v
    return [list $w [expr {-$v}]]
}

source [file join [file dirname [file normalize [info script]]] inw_report.tcl]

# Options: -report FILE, -devices LIST, -widths LIST.
proc folis::inw::main {args} {
    variable vds
    set rep [file join [root] reports inw_sweep.md]
    set devices [folis::spec devices]
    set widths [grid]
    if {[llength $args] % 2} { folis::usage_error "option [lindex $args end] has no value" }
    foreach {o v} $args {
        switch -- $o {
            -report { set rep [file normalize $v] }
            -devices {
                foreach d $v { if {$d ni [folis::spec devices]} { folis::usage_error "-devices: '$d' is not a device of the specification ([join [folis::spec devices] {, }])" } }
                set devices $v
            }
            -widths {
                set g [grid]
                foreach w $v {
                    if {![string is double -strict $w] || [set i [lsearch -exact $g [format %.2f $w]]] < 0} {
                        folis::usage_error "-widths: '$w' is not on the grid ([lindex $g 0] to [lindex $g end] um in 0.01 um steps)"
                    }
                }
                set widths [lmap w $v { format %.2f $w }]
                if {$widths ne [lsort -real -unique $widths]} { folis::usage_error "-widths: give the widths ascending, each once" }
            }
            default { folis::usage_error "unknown option '$o' (options: -report FILE, -devices LIST, -widths LIST)" }
        }
    }
    if {![llength $devices] || ![llength $widths]} { folis::usage_error "-devices and -widths must not be empty" }
    set csv "[file rootname $rep].csv"
    set out [folis::mkrundir inw_sweep]
    set res [sweep $devices $widths $out]
    set ngv [lindex [regexp -inline {ngspice-\d+\S*} [exec [folis::tool ngspice] -v]] 0]
    set meta [dict create command [string trim "tclsh labs/lab1/inw_sweep.tcl $args"] \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] ngspice $ngv \
        kit $::env(PDK) csv [file tail $csv]]
    set ctext [csv_text $res $devices $widths]
    set text [report $res $meta $devices $widths]
    folis::writefile $csv $ctext
    folis::writefile $rep $text
    foreach l [split $text \n] { if {[string match "Least threshold of *" $l]} { puts "inw_sweep: $l" } }
    puts "inw_sweep: wrote $rep and $csv"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [folis::inw::root] lib]
    package require folis
    folis::script_main inw_sweep {folis::inw::main {*}$::argv} \
        "no report written; fix the cause above (the logs are under \$FOLIS_RUN/inw_sweep, default run/inw_sweep) and run it again"
}
