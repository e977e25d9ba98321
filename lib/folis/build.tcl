# build.tcl -- `tclsh folis.tcl build CELL`: every view of a cell into the
# run folder, each gate read from its own report; the cell's views are
# published only when every gate passed (publish.tcl).
#
# Run folder (folis::rundir):
#   cells/CELL/drc  ext  lvs  lef  gds  sim/CORNER   one folder per step
#   cells/CELL/stage/...      the views this build wrote, before publishing
#   cells/CELL/build.results  this build's id and one line per gate
# Published (publish.tcl; the manifest views/manifest.tcl records each file):
#   views/lib/folis__CORNER.lib  views/verilog/folis.v  views/lef/NAME.lef
#   views/measures/NAME.CORNER.tcl                    the measures the Liberty reads
#   reports/CELL_fo4.md                               FO4 report
#   labs/LAB/reference.tcl                            the reference's delays
# Steps of a cell with outputs: DRC, extraction, LVS, LEF, GDS, one ngspice
# session per corner of §4 (two at once, one thread each), swing, Liberty of
# each library corner (with every published cell's measures and this
# cell's), Liberty read by OpenSTA and Yosys, Verilog, FO4 report. A fill
# cell stops after GDS. Each step prints when it starts and ends
# (folis::step, on stderr).

namespace eval folis::build {
    # ngspice sessions at once (one thread each).
    variable jobs 2
}

proc folis::build::main {args} {
    if {[llength $args] != 1} { folis::usage_error "build takes one cell name" }
    set cell [lindex $args 0]
    set src [folis::cell_sources $cell]
    set id [folis::publish::new_id $cell]
    folis::publish::begin
    set out [folis::mkrundir cells $cell]
    set stage [file join $out stage]
    file delete -force $stage [file join $out build.results]
    file mkdir $stage
    puts stderr "build $cell: build $id; work folder $out"
    set results [cell $src $stage]
    set worst [folis::print_results $results]
    set files {}
    if {$worst == 0} {
        set pr [folis::step "\[build $cell\] publish" {
            folis::gate publish {
                set files [folis::publish::publish $id $cell $stage]
                folis::result publish pass "[llength $files] views of build $id into [folis::rundir]"
            }
        }]
        lappend results $pr
        set worst [folis::print_results [list $pr]]
        foreach f $files { puts "  $f" }
    } else {
        puts "not published: a gate did not pass; the views of the last build that passed stay in [folis::rundir views]"
    }
    # The record is written last: a build stopped before here leaves none.
    record [file join $out build.results] $id $results
    puts "reports: DRC [file join $out drc], LVS [file join $out lvs], ngspice logs [file join $out sim], GDS [file join $out gds]"
    puts "results: [file join $out build.results]"
    return $worst
}

# The build's record, read by the unmet list: its id, date and the SHA-256
# of the cell's sources (folis::sources_hash), then one line per gate,
# "STATUS GATE: REASON" (reasons on one line). Written whole, then renamed
# into place.
proc folis::build::record {file id results} {
    set cell [file tail [file dirname $file]]
    set t "build $id [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] sources [folis::sources_hash $cell]\n"
    foreach r $results {
        set why [regsub -all {\s*\n\s*} [string trim [dict get $r reason]] { | }]
        append t "[dict get $r status] [dict get $r gate]: $why\n"
    }
    folis::writefile $file.tmp[pid] $t
    file rename -force $file.tmp[pid] $file
}

# Runs every step for one cell, writing its views into STAGE; returns a list
# of gate results.
proc folis::build::cell {src stage} {
    variable jobs
    set cell [dict get $src cell]
    set name [dict get $src name]
    set dir [dict get $src dir]
    set out [folis::mkrundir cells $cell]
    set info [folis::cell_info $cell]
    set res {}
    set tag "\[build $cell\]"
    lappend res [folis::step "$tag DRC" { folis::drc::run $name $dir [file join $out drc] }]
    if {[catch {folis::step "$tag extraction" { folis::extract::run $name $dir [file join $out ext] }} nets]} {
        lappend res [folis::result extract cannot-run $nets]
        return $res
    }
    lappend res [folis::extract::compare [dict get $nets c] [dict get $nets rc]]
    lappend res [folis::step "$tag LVS" {
        if {[llength [dict get $info outputs]] == 0} {
            folis::lvs::empty_cell $name [dict get $nets lvs] [dict get $src cdl] [file join $out lvs]
        } else {
            folis::lvs::run $name [dict get $nets lvs] [dict get $src cdl] [file join $out lvs]
        }
    }]
    lappend res [folis::step "$tag LEF" {
        folis::gate LEF {
            set f [folis::lef::write $name $dir [file join $out lef]]
            set r [folis::lef::check $f $name $cell]
            file mkdir [file join $stage views lef]
            file copy -force $f [file join $stage views lef $name.lef]
            set r
        }
    }]
    lappend res [folis::step "$tag GDS" {
        folis::gate GDS {
            set g [folis::extract::gds $name $dir [file join $out gds]]
            folis::result GDS pass "[file size $g] bytes, written from the .mag: $g"
        }
    }]
    if {[llength [dict get $info outputs]] == 0} { return $res }

    # One ngspice session per corner of §4, two at once.
    # The §6 load: the library's inv_1, extracted into this build's own
    # folder (never another build's).
    set inv [folis::cellname inv_1]
    set load [dict get $nets c]
    if {$name ne $inv} {
        set lr [folis::gate load {
            set isrc [folis::cell_sources inv_1]
            set load [dict get [folis::extract::run $inv [dict get $isrc dir] [file join $out load_inv_1]] c]
            folis::result load pass "the load $inv extracted into [file join $out load_inv_1]"
        }]
        if {[dict get $lr status] ne "pass"} {
            lappend res $lr
            return $res
        }
    }
    set joblist {}
    foreach corner [folis::corners swing] {
        set full [expr {"liberty" in [folis::spec corners $corner use]}]
        lappend joblist [folis::spice::prepare $name [dict get $nets c] $corner [file join $out sim $corner] -full $full -load $load]
    }
    set measures {}
    set partial {}
    set simres [folis::step "$tag ngspice sessions ([llength $joblist] corners, $jobs at once; logs in [file join $out sim])" {
        folis::gate sim {
            set why {}
            set cannot 0
            foreach corner [folis::corners swing] r [folis::spice::run_jobs $joblist $jobs] {
                switch -- [lindex $r 0] {
                    ok      { lappend measures [lindex $r 1] }
                    partial { lappend partial [lindex $r 1]; lappend why "$corner: [lindex $r 2]" }
                    default { set cannot 1; lappend why "$corner: [lindex $r end]" }
                }
            }
            if {$cannot} { error [join $why "; "] {} {FOLIS CANNOTRUN} }
            if {[llength $partial]} {
                # Every DC level was read: an output that never crosses the
                # delay's 50 % point does not switch (a fail, with its level,
                # as the grader judges it); otherwise the failed transients
                # could not run.
                set stuck {}
                foreach m $partial {
                    set ns [folis::judge::not_switching $m]
                    if {$ns ne ""} { lappend stuck "[dict get $m corner]: $ns" }
                }
                if {[llength $stuck]} {
                    folis::result sim fail "the output does not switch: [join $stuck {; }]; the transients failed: [join $why {; }]"
                } else {
                    error "the output crosses 50 % of VDD, but: [join $why {; }]" {} {FOLIS CANNOTRUN}
                }
            } else {
                folis::result sim pass "[llength $measures] ngspice sessions, $jobs at once: [join [lmap m $measures {dict get $m corner}] {, }]"
            }
        }
    }]
    lappend res $simres
    if {[llength $partial]} {
        lappend res [folis::spice::swing_verdict [concat $measures $partial]]
        return $res
    }
    if {[dict get $simres status] ne "pass"} {
        lappend res [folis::result swing cannot-run "no ngspice measures: [dict get $simres reason]"]
        return $res
    }
    lappend res [folis::spice::swing_verdict $measures]
    foreach m $measures {
        set c [dict get $m corner]
        if {"liberty" in [folis::spec corners $c use]} {
            file mkdir [file join $stage views measures]
            folis::spice::write_measures [file join $stage views measures $name.$c.tcl] $m
        }
    }

    # Liberty of each library corner: every published cell's measures, this
    # cell's new ones in place of its published ones.
    set libs {}
    foreach corner [folis::corners liberty] {
        set lib [file join $stage views lib folis__$corner.lib]
        lappend libs $lib
        lappend res [folis::step "$tag Liberty $corner (and OpenSTA, Yosys reading it)" {
            folis::gate liberty {
                set ms {}
                foreach f [folis::publish::measures_files $corner $name [file join $stage views measures $name.$corner.tcl]] {
                    lappend ms [folis::liberty::read_measures $f]
                }
                file mkdir [file dirname $lib]
                folis::liberty::write $lib $corner $ms
                set r [folis::liberty::check $lib [file join $out check $corner]]
                dict set r gate liberty
                dict set r reason "$corner: [dict get $r reason]"
                set r
            }
        }]
    }
    lappend res [folis::gate Verilog {
        set v [file join $stage views verilog folis.v]
        file mkdir [file dirname $v]
        folis::verilog::write $v $libs
        folis::result Verilog pass "[file tail $v] from [join [lmap l $libs {file tail $l}] {, }]"
    }]
    # The FO4 report and, for a lab's reference cell, the lab's reference delays.
    lappend res [folis::gate report {
        set by {}
        foreach m $measures { dict set by [dict get $m corner] $m }
        set rep [file join $stage reports ${cell}_fo4.md]
        file mkdir [file dirname $rep]
        lassign [folis::corners liberty] c1 c2
        folis::spice::fo4_report $rep [dict get $by $c1] [dict get $by $c2] "`tclsh folis.tcl build $cell`"
        folis::lab::write_reference $cell $name $by $stage
        folis::result report pass "[file tail $rep]"
    }]
    return $res
}

# `tclsh folis.tcl views`: copies the published small views (Liberty,
# Verilog, LEF), the reports and the lab references into the tree, to be
# committed. Refuses (could not run) when the published set does not agree
# with its manifest: a file missing, changed since its build published it,
# or a Liberty or Verilog made from other measures than those published
# (views of different builds, or a build interrupted while publishing).
proc folis::build::views {args} {
    if {[llength $args]} { folis::usage_error "views takes no argument" }
    set root [folis::root]
    set man [folis::publish::check]
    set pairs {}
    foreach rel [lsort [dict keys $man]] {
        if {[string match views/measures/* $rel]} continue
        switch -glob -- $rel {
            views/* - reports/* - labs/* { lappend pairs [folis::rundir $rel] [file join $root $rel] }
        }
    }
    foreach {from to} $pairs {
        file mkdir [file dirname $to]
        file copy -force $from $to
        puts "views: [string range $to [string length $root/] end]"
    }
    return 0
}
