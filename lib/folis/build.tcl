# build.tcl -- `tclsh folis.tcl build CELL`: every view of a cell into the
# run folder, each gate read from its own report, and `tclsh folis.tcl views`:
# the small views of the last build copied into the committed folders.
#
# Run folder (folis::rundir):
#   cells/CELL/drc  ext  lvs  lef  gds  sim/CORNER   one folder per step
#   views/lib/folis__CORNER.lib  views/verilog/folis.v  views/lef/NAME.lef
#   reports/                                          FO4 report
#   labs/lab1/reference.tcl                           the reference's delays
# Steps of a cell with outputs: DRC, extraction, LVS, LEF, GDS, one ngspice
# session per corner of §4 (two at once, one thread each: folis::spice::run_jobs), swing, Liberty of
# each library corner (with every built cell's measures), Liberty read by
# OpenSTA and Yosys, Verilog, FO4 report. A fill cell stops after GDS.

namespace eval folis::build {
    # ngspice sessions at once (one thread each).
    variable jobs 2
}

proc folis::build::main {args} {
    if {[llength $args] != 1} { folis::usage_error "build takes one cell name" }
    set cell [lindex $args 0]
    set src [folis::cell_sources $cell]
    set results [cell $src]
    set worst [folis::print_results $results]
    puts "views in [folis::rundir views]"
    return $worst
}

# Runs every step for one cell; returns a list of gate results.
proc folis::build::cell {src} {
    variable jobs
    set cell [dict get $src cell]
    set name [dict get $src name]
    set dir [dict get $src dir]
    set out [folis::mkrundir cells $cell]
    set info [folis::cell_info $cell]
    set res {}
    lappend res [folis::drc::run $name $dir [file join $out drc]]
    set nets ""
    if {[catch {folis::extract::run $name $dir [file join $out ext]} nets opt]} {
        lappend res [folis::result extract cannot-run $nets]
        return $res
    }
    lappend res [folis::extract::compare [dict get $nets c] [dict get $nets rc]]
    if {$nets eq ""} { return $res }
    if {[llength [dict get $info outputs]] == 0} {
        lappend res [folis::block::empty_cell_lvs $name [dict get $nets lvs] [dict get $src cdl] [file join $out lvs]]
    } else {
        lappend res [folis::lvs::run $name [dict get $nets lvs] [dict get $src cdl] [file join $out lvs]]
    }
    lappend res [folis::gate LEF {
        set f [folis::lef::write $name $dir [file join $out lef]]
        set r [folis::lef::check $f $name $cell]
        file mkdir [folis::rundir views lef]
        file copy -force $f [folis::rundir views lef $name.lef]
        set r
    }]
    lappend res [folis::gate GDS {
        set g [folis::extract::gds $name $dir [file join $out gds]]
        folis::result GDS pass "[file size $g] bytes, written from the .mag"
    }]
    if {[llength [dict get $info outputs]] == 0} { return $res }

    # One ngspice session per corner of §4, two at once.
    set inv [folis::cellname inv_1]
    set load [dict get $nets c]
    if {$name ne $inv} {
        set isrc [folis::cell_sources inv_1]
        set load [dict get [folis::extract::run $inv [dict get $isrc dir] [folis::mkrundir cells inv_1 ext]] c]
    }
    set joblist {}
    foreach corner [folis::corners swing] {
        set full [expr {"liberty" in [folis::spec corners $corner use]}]
        lappend joblist [folis::spice::prepare $name [dict get $nets c] $corner [file join $out sim $corner] -full $full -load $load]
    }
    set measures {}
    set simres [folis::gate sim {
        set why {}
        foreach corner [folis::corners swing] r [folis::spice::run_jobs $joblist $jobs] {
            if {[lindex $r 0] eq "ok"} { lappend measures [lindex $r 1] } else { lappend why "$corner: [lindex $r 1]" }
        }
        if {[llength $why]} { error [join $why "; "] {} {FOLIS CANNOTRUN} }
        folis::result sim pass "[llength $measures] ngspice sessions, $jobs at once: [join [lmap m $measures {dict get $m corner}] {, }]"
    }]
    lappend res $simres
    if {[dict get $simres status] ne "pass"} { return $res }
    lappend res [folis::spice::swing_verdict $measures]

    # Liberty of each library corner, with every built cell's measures.
    set libs {}
    foreach corner [folis::corners liberty] {
        set lib [folis::rundir views lib folis__$corner.lib]
        lappend libs $lib
        lappend res [folis::gate liberty {
            set ms {}
            foreach c [folis::cells] {
                set f [folis::rundir cells $c sim $corner measures.tcl]
                if {[file exists $f]} { lappend ms [folis::liberty::read_measures $f] }
            }
            file mkdir [file dirname $lib]
            folis::liberty::write $lib $corner $ms
            set r [folis::liberty::check $lib [folis::rundir views check $corner]]
            dict set r gate liberty
            dict set r reason "$corner: [dict get $r reason]"
            set r
        }]
    }
    lappend res [folis::gate Verilog {
        set v [folis::rundir views verilog folis.v]
        file mkdir [file dirname $v]
        folis::verilog::write $v $libs
        folis::result Verilog pass "[file tail $v] from [join [lmap l $libs {file tail $l}] {, }]"
    }]
    # The FO4 report and, for a lab's reference cell, the lab's reference delays.
    lappend res [folis::gate report {
        set by {}
        foreach m $measures { dict set by [dict get $m corner] $m }
        set rep [folis::rundir reports ${cell}_fo4.md]
        file mkdir [file dirname $rep]
        lassign [folis::corners liberty] c1 c2
        folis::spice::fo4_report $rep [dict get $by $c1] [dict get $by $c2] "`tclsh folis.tcl build $cell`"
        folis::lab::write_reference $cell $name $by
        folis::result report pass "[file tail $rep]"
    }]
    return $res
}

# `tclsh folis.tcl views`: copies the last build's small views (Liberty,
# Verilog, LEF), its reports and the lab references into the tree, to be
# committed. Refuses when a build's file is missing.
proc folis::build::views {args} {
    if {[llength $args]} { folis::usage_error "views takes no argument" }
    set root [folis::root]
    set pairs {}
    foreach corner [folis::corners liberty] {
        lappend pairs [folis::rundir views lib folis__$corner.lib] [file join $root views lib folis__$corner.lib]
    }
    lappend pairs [folis::rundir views verilog folis.v] [file join $root views verilog folis.v]
    foreach c [folis::cells] {
        set n [folis::cellname $c]
        lappend pairs [folis::rundir views lef $n.lef] [file join $root views lef $n.lef]
    }
    foreach f [glob -nocomplain -directory [folis::rundir reports] *.md] {
        lappend pairs $f [file join $root reports [file tail $f]]
    }
    foreach f [glob -nocomplain -directory [folis::rundir labs] */reference.tcl] {
        lappend pairs $f [file join $root labs [file tail [file dirname $f]] reference.tcl]
    }
    foreach {from to} $pairs {
        if {![file exists $from]} { error "views: $from is missing: run `tclsh folis.tcl build` first" {} {FOLIS CANNOTRUN} }
    }
    foreach {from to} $pairs {
        file mkdir [file dirname $to]
        file copy -force $from $to
        puts "views: [string range $to [string length $root/] end]"
    }
    return 0
}
