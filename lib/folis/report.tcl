# report.tcl -- `tclsh folis.tcl sim CELL -corner C [-vdd V]`, the measures
# as readable text, and the FO4 report (Folis library specification, §4, §6).
# The sessions themselves are spice.tcl's.

namespace eval folis::spice {}

# The session of a cell at a corner: extraction into the run folder, then
# characterise (-full 1 when the corner's use includes liberty) with the
# function of the cell's description (cells/CELL/cell.tcl). Returns the
# measures dict.
proc folis::spice::run_cell {cell corner} {
    set src [folis::cell_sources $cell]
    set name [dict get $src name]
    set fn [dict get [folis::cell_info $cell] function]
    set ext [folis::extract::run $name [dict get $src dir] [folis::mkrundir cells $cell ext]]
    set load [dict get $ext c]
    set inv [folis::cellname inv_1]
    if {$name ne $inv} {
        set isrc [folis::cell_sources inv_1]
        set load [dict get [folis::extract::run $inv [dict get $isrc dir] [folis::mkrundir cells inv_1 ext]] c]
    }
    set full [expr {"liberty" in [folis::spec corners $corner use]}]
    return [characterise $name [dict get $ext c] $corner [folis::rundir cells $cell sim $corner] \
        -full $full -load $load -function $fn]
}

# tclsh folis.tcl sim CELL -corner C [-vdd V]
proc folis::spice::main {args} {
    set use "sim takes CELL -corner C \[-vdd V\]"
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} { folis::usage_error $use }
    set cell [lindex $args 0]
    set opts [dict create -vdd 0.45]
    if {[llength $args] % 2 == 0} { folis::usage_error "sim: [lindex $args end] needs a value; $use" }
    foreach {k v} [lrange $args 1 end] {
        if {$k ni {-corner -vdd}} { folis::usage_error "sim: unknown option '$k'; $use" }
        if {$v eq ""} { folis::usage_error "sim: $k needs a value; $use" }
        dict set opts $k $v
    }
    if {![dict exists $opts -corner]} { folis::usage_error "sim: -corner is missing; $use; the corners are [join [folis::corners] {, }]" }
    set vdd [dict get $opts -vdd]
    if {![string is double -strict $vdd]} { folis::usage_error "sim: -vdd '$vdd' is not a number" }
    set built [lsort -unique [lmap c [folis::corners] {folis::spec corners $c vdd}]]
    foreach v [folis::spec phase2_vdd] {
        if {abs($vdd - $v) < 1e-9} {
            folis::usage_error "sim: VDD $vdd V is a phase 2 supply (Folis library specification, §4: phase 2 adds [join [folis::spec phase2_vdd] { V and }] V libraries), not built yet; the corners built are [join [folis::corners] {, }] (VDD [join $built {, }] V)"
        }
    }
    set corner [folis::corner_name [dict get $opts -corner] $vdd]
    set cv [folis::spec corners $corner vdd]
    if {abs($vdd - $cv) > 1e-9} {
        folis::usage_error "sim: corner $corner is at VDD $cv V, not the -vdd $vdd V given; leave -vdd out or give $cv"
    }
    folis::cell_sources $cell
    set info [folis::cell_info $cell]
    if {[llength [dict get $info outputs]] == 0} {
        set with {}
        foreach c [folis::cells] {
            if {![catch {folis::cell_info $c} ci] && [llength [dict get $ci outputs]]} { lappend with $c }
        }
        folis::usage_error "sim: $cell has no function to simulate (cells/$cell/cell.tcl names no output: a fill cell has no input or output); cells sim can run: [join $with {, }]"
    }
    set m [run_cell $cell $corner]
    puts [format_measures $m]
    puts "measures: [file join [folis::rundir cells $cell sim $corner] measures.tcl]"
    return 0
}

# The measures as readable text, one unit per quantity: time ns,
# capacitance fF, energy fJ, leakage (power) pW, voltage V. The measures
# dict holds Liberty's units (time ns, capacitance pF, energy pJ, power nW).
proc folis::spice::format_measures {m} {
    set u [dict get $m units]
    set want {time ns capacitance pF energy pJ power nW voltage V}
    if {$u ne $want} {
        error "the measures of [dict get $m cell] at [dict get $m corner] are in units {$u}, not {$want}: cannot print them; run the session again" {} {FOLIS CANNOTRUN}
    }
    set vdd [dict get $m vdd]
    set t {}
    lappend t "[dict get $m cell] at [dict get $m corner] (process [dict get $m process], [dict get $m temp] C, VDD $vdd V)"
    lappend t "netlist [dict get $m netlist]"
    lappend t "units: time ns, capacitance fF, energy fJ, leakage pW, voltage V"
    foreach row [dict get $m swing] {
        set ins [join [lmap {k v} [dict get $row inputs] {string cat $k=$v}] " "]
        set outs [join [lmap {k v} [dict get $row outputs] {format "%s=%.4g V (%.2f %% of VDD)" $k $v [expr {100.0*$v/$vdd}]}] " "]
        lappend t "swing   $ins -> $outs"
    }
    foreach l [dict get $m leakage] { lappend t [format "leakage %-8s %.4g pW" [dict get $l when] [expr {[dict get $l value] * 1e3}]] }
    lappend t [format "cell_leakage %.4g pW (mean of the input states)" [expr {[dict get $m cell_leakage] * 1e3}]]
    dict for {p d} [dict get $m pins] {
        set l "pin $p [dict get $d direction]"
        if {[dict exists $d function]} { append l ", function [dict get $d function]" }
        if {[dict exists $d capacitance]} {
            append l [format ", capacitance %.4g fF (rise %.4g fF, fall %.4g fF)" [expr {[dict get $d capacitance] * 1e3}] \
                [expr {[dict get $d rise_capacitance] * 1e3}] [expr {[dict get $d fall_capacitance] * 1e3}]]
        }
        lappend t $l
    }
    if {[dict exists $m arcs]} {
        foreach a [dict get $m arcs] {
            lappend t "arc [arc_label $a] [dict get $a sense]"
            if {![dict exists $a slews]} continue
            lappend t "  input slews (ns)      [join [lmap v [dict get $a slews] {format %.4g $v}]]"
            lappend t "  output loads (fF)     [join [lmap v [dict get $a loads] {format %.4g [expr {$v * 1e3}]}]]"
            foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                set power [string match *power $k]
                lappend t "  $k ([expr {$power ? {fJ, internal energy} : {ns}}]), one row per slew"
                foreach r [dict get $a $k] {
                    lappend t "    [join [lmap v $r {format %.4g [expr {$power ? $v * 1e3 : $v}]}]]"
                }
            }
        }
    }
    if {[dict exists $m fo4]} {
        set f [dict get $m fo4]
        foreach a [dict get $f arcs] {
            lappend t [format "FO4 arc %s: delay rise %.4g ns, fall %.4g ns, mean %.4g ns; transition rise %.4g ns, fall %.4g ns; energy per transition %.4g fJ" \
                [dict get $a label] [dict get $a delay_rise] [dict get $a delay_fall] [dict get $a delay] \
                [dict get $a transition_rise] [dict get $a transition_fall] [expr {[dict get $a energy] * 1e3}]]
        }
        set w [dict get $f worst]
        lappend t [format "FO4 (load %.4g fF), mean of %d arc(s): delay rise %.4g ns, fall %.4g ns, mean %.4g ns; transition rise %.4g ns, fall %.4g ns; worst: %s %s %.4g ns" \
            [expr {[dict get $f load] * 1e3}] [llength [dict get $f arcs]] [dict get $f delay_rise] [dict get $f delay_fall] [dict get $f delay] \
            [dict get $f transition_rise] [dict get $f transition_fall] [dict get $w label] [dict get $w edge] [dict get $w delay]]
        lappend t [format "FO4 energy per transition %.4g fJ, per 10 us cycle %.4g fJ; leakage %.4g pW; PDP at 100 kHz (P_avg x tpd) %.4g aJ" \
            [expr {[dict get $f energy]*1e3}] [expr {[dict get $f ecycle]*1e3}] [expr {[dict get $f leakage]*1e3}] [expr {[dict get $f pdp]*1e6}]]
    }
    return [join $t \n]
}

# Writes the FO4 report (markdown) from the tt and ss measures dicts, in
# the units and columns of Lab 1's P/N sweep report (ns, fJ, pW, nW, aJ), one
# section per corner with one table row named after the cell's short name.
# MADE_BY: the command that ran the two sessions, as the report names it.
proc folis::spice::fo4_report {file tt ss {made_by {}}} {
    foreach m [list $tt $ss] {
        if {![dict exists $m fo4]} { error "fo4_report: the measures of [dict get $m corner] have no FO4 figures (run with -full 1)" {} {FOLIS CANNOTRUN} }
    }
    set cell [dict get $tt cell]
    set short [string range $cell [string length [folis::spec cell_prefix]] end]
    set f [folis::spec pdp_frequency_hz]
    set khz [format %g [expr {$f / 1e3}]]
    if {$made_by eq ""} {
        set made_by "`tclsh folis.tcl sim $short -corner [dict get $tt process]` and `tclsh folis.tcl sim $short -corner [dict get $ss process]` (the same sessions run inside `tclsh folis.tcl build $short`)"
    }
    set t {}
    lappend t "# $cell: FO4 figures at [dict get $tt corner] and [dict get $ss corner]" ""
    lappend t "Made by $made_by:"
    lappend t "one ngspice session per corner on the netlist with parasitic capacitance that Magic extracts from"
    lappend t "cells/$short/$cell.mag; written by folis::spice::fo4_report."
    lappend t ""
    lappend t "- Bench (Folis library specification, §6): an ideal ramp drives an inv_1, which"
    lappend t "  drives the driver inv_1, whose only load is the cell under test; the cell's"
    lappend t "  output drives four inv_1 inputs (FO4). Every inv_1 is the extracted folis__inv_1."
    lappend t "- Delay 50 % to 50 % from the cell's input to its output; transition 10 % to 90 %."
    lappend t "  tpd = (tpLH + tpHL) / 2."
    lappend t "- E/transition: energy drawn from the cell's own VPWR source over one output edge"
    lappend t "  (leakage taken out), mean of the rising and the falling edge; the load's"
    lappend t "  charging energy is included, the driver's and loads' own energy is not."
    lappend t "- E/cycle: one rising and one falling edge plus the leakage over one period at"
    lappend t "  $khz kHz. P_avg = E/cycle x $khz kHz. PDP = P_avg x tpd (nW x ns = aJ)."
    lappend t "- Leakage: DC power from the cell's VPWR, mean of the input states, FO4 load on the output."
    lappend t "- One FO4 bench per arc (every input of the cell driven through its own inv_1 pair, the"
    lappend t "  side inputs held at the values that let the arc's input through), all in one session."
    foreach m [list $tt $ss] {
        set fo [dict get $m fo4]
        lappend t "" "## Corner [dict get $m corner] ([dict get $m process], [dict get $m temp] C, VDD [dict get $m vdd] V)" ""
        lappend t "One row per arc, then the mean over the arcs (its PDP: P_avg of the mean E/cycle x the mean tpd)."
        lappend t ""
        lappend t "| arc | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/transition (fJ) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) | FO4 load (fF) |"
        lappend t "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
        foreach a [concat [dict get $fo arcs] [list [dict merge $fo {label mean}]]] {
            set ecyc [expr {[dict get $a ecycle] * 1e3}]
            set row [list [dict get $a label]]
            foreach v [list [dict get $a delay_rise] [dict get $a delay_fall] [dict get $a delay] \
                          [dict get $a transition_rise] [dict get $a transition_fall] \
                          [expr {[dict get $a energy] * 1e3}] $ecyc [expr {[dict get $fo leakage] * 1e3}] \
                          [expr {$ecyc * 1e-15 * $f * 1e9}] [expr {[dict get $a pdp] * 1e6}] [expr {[dict get $fo load] * 1e3}]] {
                lappend row [format %.4g $v]
            }
            lappend t "| [join $row { | }] |"
        }
        set w [dict get $fo worst]
        lappend t "" [format "Worst arc: %s, %s edge, %.4g ns." [dict get $w label] [dict get $w edge] [dict get $w delay]]
    }
    lappend t ""
    lappend t "The comparison with the cell's kit twin, both extracted and measured by the same bench"
    lappend t "(§6 Reporting), is the kit comparison report, made by `tclsh folis.tcl kit`."
    lappend t ""
    folis::writefile $file [join $t \n]
    return $file
}
