#!/usr/bin/env tclsh
# le_sweep.tcl -- Lab 2's sizing sweep (Folis library specification, §7 and
# §3): nand3_1 and nor3_1, logical-effort stacks against minimum stacks, each
# at P/N 2/1 and 5/1, with the FO4 load of §6 at 100 kHz, tt and ss; and the
# drawn cell (the LE 2/1 layout, extracted) beside its schematic.
#
#   tclsh labs/lab2/le_sweep.tcl            writes reports/lab2_le_sweep.md and .csv
#   tclsh labs/lab2/le_sweep.tcl -report FILE.md   the same, to FILE.md and FILE.csv
#   options: -cells {nand3_1 nor3_1} -variants {le21 le51 min21 min51 drawn drawn_dev}
#            -corners {tt_025C_0v45 ss_025C_0v45}
# Exit status: 0 written, 1 usage error, 2 could not run (every reason
# printed; no report is written when any session could not run).
#
# What is run:
#  - Magic extracts folis__inv_1 (cells/inv_1), the FO4 driver and load, and
#    each drawn cell (cells/CELL/folis__CELL.mag) into the run folder
#    ($FOLIS_RUN/lab2_le_sweep); the drawn cell runs as extracted and, to
#    tell the wiring capacitance from the devices as drawn, once more with
#    its capacitors taken out.
#  - The schematic netlists of labs/lab2/le_netlist.tcl are written there.
#  - Each netlist at each corner is one session of the characteriser:
#    folis::spice::prepare with -full fo4 -load <extracted inv_1>, all
#    sessions through folis::spice::run_jobs (the one session runner, two at
#    a time, one thread each; logs read by the shared log reader).
#  - labs/lab2/le_report.tcl turns the measures into the report's figures.

namespace eval folis::lesweep {
    variable here [file dirname [file normalize [info script]]]
}
source [file join [file dirname [file normalize [info script]]] le_netlist.tcl]
source [file join [file dirname [file normalize [info script]]] le_report.tcl]

proc folis::lesweep::root {} {
    variable here
    return [file normalize [file join $here .. ..]]
}

# The drawn variants: drawn, the C netlist Magic extracts from
# cells/CELL/folis__CELL.mag; drawn_dev, the same netlist without its
# capacitors (the drawn devices, fingers and junctions, with no wiring
# capacitance). Extracted once per cell.
proc folis::lesweep::drawn_variants {} { return {drawn drawn_dev} }
proc folis::lesweep::drawn_netlist {cell v out} {
    set name [folis::cellname $cell]
    set magdir [file join [root] cells $cell]
    set mag [file join $magdir $name.mag]
    if {![file readable $mag]} {
        error "the drawn $name is missing: no $mag" {} {FOLIS CANNOTRUN}
    }
    set f [file join $out ext $name.spice]
    if {![file exists $f]} { set f [dict get [folis::extract::run $name $magdir [file join $out ext]] c] }
    set shown "extracted from cells/$cell/$name.mag (Magic, C netlist)"
    if {$v eq "drawn_dev"} {
        set lines [split [folis::readfile $f] \n]
        set keep [lsearch -all -inline -not -regexp $lines {^[Cc]}]
        if {[llength $keep] == [llength $lines]} { error "$f: no capacitor line to take out" {} {FOLIS CANNOTRUN} }
        set f [folis::writefile [file join $out ext $name.devices.spice] "[join $keep \n]\n"]
        set shown "$shown, its [expr {[llength $lines] - [llength $keep]}] capacitors taken out"
    }
    set text [folis::readfile $f]
    return [dict create file $f name $name kind [expr {$v eq "drawn" ? "extracted" : "extracted, no C"}] \
        shown $shown gate [gate_area $text $f] cell_area [folis::liberty::mag_area $mag] devices [device_summary $text $f]]
}

# The netlists of CELL's variants VARIANTS in OUT: dict variant -> {file F
# shown S gate A cell_area C name N kind K devices D}. LD: Ld of each device type.
proc folis::lesweep::netlists {cell variants out ld} {
    set d {}
    file mkdir $out
    foreach v $variants {
        if {$v in [drawn_variants]} {
            dict set d $v [drawn_netlist $cell $v $out]
            continue
        }
        set name [subckt_name $cell $v]
        set text [netlist $cell $v $ld]
        set f [folis::writefile [file join $out $name.spice] $text]
        dict set d $v [dict create file $f name $name kind schematic devices [device_summary $text $f] \
            shown "schematic, run folder lab2_le_sweep/$cell/$name.spice" gate [gate_area $text $f] cell_area ""]
    }
    return $d
}

# The function option of a cell (the schematic subckts carry other names).
proc folis::lesweep::function_of {cell} {
    return [dict get {nand3_1 {Y {!(A&B&C)}} nor3_1 {Y {!(A|B|C)}}} $cell]
}

# Extracts inv_1, writes the netlists and prepares every session. Returns
# a dict: jobs (folis::spice::prepare's), keys ({cell variant corner} per
# job), nets (cell -> variant -> netlists' entry), ld.
proc folis::lesweep::prepare_all {cells variants corners out} {
    set invnets [folis::extract::run folis__inv_1 [file join [root] cells inv_1] [file join $out ext_inv_1]]
    set inv [dict get $invnets c]
    set ld [inv_ld [folis::readfile $inv] $inv]
    set jobs {}; set keys {}; set nets {}
    foreach cell $cells {
        dict set nets $cell [netlists $cell $variants [file join $out $cell] $ld]
        foreach v $variants {
            set n [dict get $nets $cell $v]
            foreach corner $corners {
                lappend jobs [folis::spice::prepare [dict get $n name] [dict get $n file] $corner \
                    [file join $out $cell $v $corner] -full fo4 -load $inv -function [function_of $cell]]
                lappend keys [list $cell $v $corner]
            }
        }
    }
    return [dict create jobs $jobs keys $keys nets $nets ld $ld]
}

# The rows of run_jobs' RESULTS (one per entry of KEYS, {cell variant
# corner}). Returns {res errors}: res cell -> corner -> variant -> figures
# (with gate_area cell_area netlist from NETS); errors one reason per
# session that gave no figures: {cannot-run ..}, {partial ..} (the DC levels
# alone) and measures without the per-arc FO4 figures are errors, never a row.
proc folis::lesweep::collect {keys results nets} {
    set res {}; set errors {}
    foreach k $keys r $results {
        lassign $k cell v corner
        set what "[folis::cellname $cell] [row_label $v] at $corner"
        lassign $r st m why
        if {$st ne "ok"} {
            lappend errors "$what: [expr {$st eq "partial" ? "only the DC levels were read: $why" : $m}]"
            continue
        }
        if {[catch {figures $m $what} fig opt]} {
            if {[lrange [dict get $opt -errorcode] 0 1] ne {FOLIS CANNOTRUN}} { return -options $opt $fig }
            lappend errors $fig
            continue
        }
        set n [dict get $nets $cell $v]
        dict set res $cell $corner $v [dict merge $fig [dict create gate_area [dict get $n gate] \
            cell_area [dict get $n cell_area] netlist [dict get $n kind]]]
    }
    return [list $res $errors]
}

# Prepares, runs (two at a time) and collects every session: {res errors nets ld}.
proc folis::lesweep::run_all {cells variants corners out} {
    set p [prepare_all $cells $variants $corners $out]
    puts "le_sweep: [llength [dict get $p jobs]] ngspice sessions (two at a time), decks and logs in $out"
    set results [folis::spice::run_jobs [dict get $p jobs] 2]
    lassign [collect [dict get $p keys] $results [dict get $p nets]] res errors
    return [list $res $errors [dict get $p nets] [dict get $p ld]]
}

# Options: -report FILE.md (the CSV beside it), -cells, -variants, -corners.
proc folis::lesweep::main {args} {
    set rep [file join [root] reports lab2_le_sweep.md]
    set cells [cell_names]
    set variants [concat [variant_names] [drawn_variants]]
    set corners [folis::corners liberty]
    if {[llength $args] % 2} { folis::usage_error "option [lindex $args end] has no value" }
    foreach {o v} $args {
        switch -- $o {
            -report { set rep [file normalize $v] }
            -cells { foreach c $v { if {$c ni [cell_names]} { folis::usage_error "unknown cell '$c' (cells: [cell_names])" } }; set cells $v }
            -variants { foreach x $v { if {$x ni [drawn_variants]} { variant $x } }; set variants $v }
            -corners { set corners [lmap c $v {folis::corner_name $c}] }
            default { folis::usage_error "unknown option '$o' (options: -report FILE.md -cells L -variants L -corners L)" }
        }
    }
    if {[file extension $rep] ne ".md"} { folis::usage_error "-report $rep: the report's name must end in .md (the CSV is written beside it)" }
    set out [folis::mkrundir lab2_le_sweep]
    lassign [run_all $cells $variants $corners $out] res errors nets ld
    if {[llength $errors]} {
        error "[llength $errors] session(s) could not run, no report written:\n  [join $errors "\n  "]" {} {FOLIS CANNOTRUN}
    }
    set ngv [lindex [regexp -inline {ngspice-\d+\S*} [exec [folis::tool ngspice] -v]] 0]
    set meta [dict create command [string trim "tclsh labs/lab2/le_sweep.tcl $args"] \
        date [clock format [clock seconds] -format %Y-%m-%d] ngspice $ngv ld $ld \
        models "\$PDK_ROOT/\$PDK/libs.tech/combined/sky130.lib.spice ($::env(PDK))"]
    dict for {cell d} $nets {
        dict for {v n} $d {
            dict set meta files $cell $v [dict get $n shown]
            dict set meta gate $cell $v [dict get $n gate]
            dict set meta devices $cell $v [dict get $n devices]
        }
    }
    set text [report $res $meta]
    folis::writefile $rep $text
    set csvf "[file rootname $rep].csv"
    folis::writefile $csvf [csv $res]
    foreach l [split $text \n] { if {[string match "Least PDP*" $l] || [string match "Logical effort*" $l] || [string match "Drawn LE*" $l] || [string match "## *" $l] || [string match "### *" $l]} { puts "le_sweep: $l" } }
    puts "le_sweep: wrote $rep and $csvf"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [folis::lesweep::root] lib]
    package require folis
    folis::script_main le_sweep {folis::lesweep::main {*}$::argv}
}
