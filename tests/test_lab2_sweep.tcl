# test_lab2_sweep.tcl -- Lab 2's sizing sweep (labs/lab2/le_sweep.tcl; Folis
# library specification, §3, §7): the netlist writer's widths for every
# variant of both cells; the figures, the least-PDP picker and the report
# writer on made-up measures (tests/cases/lab2_sweep/); sessions that could
# not run (a truncated or garbled log, DC levels alone, measures without the
# per-arc FO4 figures) give no row; the command's usage and wrong-kit
# errors; the committed report's rows, least-PDP and ratio lines; one
# variant per cell run afresh at tt against the committed report (within
# 1 %); and every row of the committed report (both cells, tt and ss, the
# four schematic variants, the drawn cell and its devices without wiring
# capacitance) against the separate bench of tests/bench (bench::fo4_cell:
# its own FO4 deck, arcs and log reader): 24 bench sessions, one at a time,
# a few minutes.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) labs lab2 le_sweep.tcl]

set cases [file join $::T(root) tests cases lab2_sweep]
set report [file join $::T(root) reports lab2_le_sweep.md]
set LD {nfet 0.27 pfet 0.26}

# The X lines of a netlist: dict name -> {d g s b model w l ad as pd ps}.
proc xdevs {text} {
    set out {}
    foreach l [split $text \n] {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> n d g s b model rest]} continue
        set dv [dict create d $d g $g s $s b $b model $model]
        foreach p {w l ad as pd ps} {
            if {![regexp "(?:^|\\s)$p=(\\S+)" $rest -> v]} { error "device $n has no $p=" }
            dict set dv $p $v
        }
        dict set out $n $dv
    }
    return $out
}

# --- the netlist writer ----------------------------------------------------------------
# Expected widths (um), from the brief's sizing (§3): series stack, parallel.
set widths {
    nand3_1 {le21 {1.26 0.84} le51 {1.26 2.10} min21 {0.42 0.84} min51 {0.42 2.10}}
    nor3_1  {le21 {2.52 0.42} le51 {6.30 0.42} min21 {0.84 0.42} min51 {2.10 0.42}}
}
foreach cell {nand3_1 nor3_1} {
    foreach v {le21 le51 min21 min51} {
        test "netlist_widths_${cell}_$v" [list apply {{cell v} {
            lassign [dict get $::widths $cell $v] ws wp
            set t [folis::lesweep::netlist $cell $v $::LD]
            set name folis__${cell}_$v
            assert_match "(?n)^\\.subckt $name A B C VGND VNB VPB VPWR Y\$" $t "ports in §2's order"
            assert_match "(?n)^\\.ends $name\$" $t ".ends"
            set devs [xdevs $t]
            assert_eq [dict size $devs] 6 "six devices"
            set st [expr {$cell eq "nand3_1" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8"}]
            set pt [expr {$cell eq "nand3_1" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8_lvt"}]
            set rail [expr {$cell eq "nand3_1" ? "VGND" : "VPWR"}]
            set prail [expr {$cell eq "nand3_1" ? "VPWR" : "VGND"}]
            set nser 0; set npar 0; set ends {}
            dict for {n d} $devs {
                assert_eq [dict get $d l] 0.15 "$n l"
                set w [dict get $d w]
                assert {$w >= 0.42 && $w <= 7.0} "$n w=$w inside the kit's one-finger range"
                set ld [expr {[string match *nfet* [dict get $d model]] ? 0.27 : 0.26}]
                foreach a {ad as} { assert_near [dict get $d $a] [expr {$w * $ld}] 1e-6 "$n $a" }
                foreach a {pd ps} { assert_near [dict get $d $a] [expr {2 * ($w + $ld)}] 1e-6 "$n $a" }
                assert {[dict get $d g] in {A B C}} "$n gate is an input"
                set nets [list [dict get $d d] [dict get $d s]]
                if {[dict get $d model] eq $st} {
                    # a series device
                    incr nser
                    assert_near $w $ws 1e-9 "$n (series) w"
                    lappend ends {*}$nets
                } else {
                    incr npar
                    assert_eq [dict get $d model] $pt "$n (parallel) model"
                    assert_eq [lsort $nets] [lsort [list Y $prail]] "$n (parallel) between Y and $prail"
                    assert_near $w $wp 1e-9 "$n (parallel) w"
                }
            }
            assert_eq $nser 3 "three series devices"
            assert_eq $npar 3 "three parallel devices"
            # The series chain: Y and the rail once each, two inner nets twice each.
            set counts {}
            foreach e $ends { dict incr counts $e }
            assert_eq [dict get $counts Y] 1 "Y ends the stack"
            assert_eq [dict get $counts $rail] 1 "$rail ends the stack"
            assert_eq [lsort [dict values $counts]] {1 1 2 2} "a chain of three: $counts"
        }} $cell $v]
    }
}
test netlist_le_against_min_differ_only_in_the_stack {
    foreach cell {nand3_1 nor3_1} k {21 51} {
        set a [xdevs [folis::lesweep::netlist $cell le$k $::LD]]
        set b [xdevs [folis::lesweep::netlist $cell min$k $::LD]]
        foreach n {XPA XPB XPC} { assert_eq [dict get $a $n w] [dict get $b $n w] "$cell $k $n" }
        foreach n {XSA XSB XSC} { assert_near [dict get $a $n w] [expr {3 * [dict get $b $n w]}] 1e-9 "$cell $k $n: 3 x" }
    }
}
test netlist_unknown_variant_or_cell_is_a_usage_error {
    must_fail { folis::lesweep::netlist nand3_1 le31 $::LD } {FOLIS USAGE}
    must_fail { folis::lesweep::netlist xor2_1 le21 $::LD } {FOLIS USAGE}
}
test gate_area_sums_w_times_l {
    # nand3_1 LE 2/1: 3 x 1.26 x 0.15 + 3 x 0.84 x 0.15 = 0.945 um2.
    assert_near [folis::lesweep::gate_area [folis::lesweep::netlist nand3_1 le21 $::LD] x] 0.945 1e-9 "nand3 LE 2/1"
    # nor3_1 LE 5/1: 3 x 6.3 x 0.15 + 3 x 0.42 x 0.15 = 3.024 um2.
    assert_near [folis::lesweep::gate_area [folis::lesweep::netlist nor3_1 le51 $::LD] x] 3.024 1e-9 "nor3 LE 5/1"
    must_fail { folis::lesweep::gate_area "* nothing\n" x } {FOLIS CANNOTRUN}
    must_fail { folis::lesweep::gate_area "X1 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n" x } {FOLIS CANNOTRUN}
}

# --- Ld from the extracted inv_1 ---------------------------------------------------------
set invdir [scratch ext]
set inv [dict get [folis::extract::run folis__inv_1 [file join $::T(root) cells inv_1] $invdir] c]
set invtext [folis::readfile $inv]
test ld_of_the_extracted_inv_1 {
    set ld [folis::lesweep::inv_ld $::invtext $::inv]
    assert_near [dict get $ld nfet] 0.27 1e-6 "nfet Ld"
    assert_near [dict get $ld pfet] 0.26 1e-6 "pfet Ld"
}
test ld_of_another_wn_or_a_non_rectangle_fails {
    regsub {(nfet_01v8_lvt .*)w=0\.42 } $::invtext {\1w=0.5 } t
    assert {$t ne $::invtext} "changed"
    must_fail { folis::lesweep::inv_ld $t x } {FOLIS CANNOTRUN}
    regsub {pd=2\.2 } $::invtext {pd=3.0 } t
    assert {$t ne $::invtext} "changed"
    must_fail { folis::lesweep::inv_ld $t x } {FOLIS CANNOTRUN}
}

# --- figures on made-up measures ---------------------------------------------------------------
proc case {cell v {corner tt_025C_0v45}} {
    return [folis::liberty::read_measures [file join $::cases ${cell}_${v}_$corner.tcl]]
}
# The same measures with the arcs in reverse order.
proc reversed {m} {
    dict set m fo4 arcs [lreverse [dict get $m fo4 arcs]]
    return $m
}
test figures_worst_and_mean_unequal_arcs_both_orders {
    # min 5/1: arcs A (140 rise, 300 fall), B (361, 310), C (139, 315): the
    # worst is B's rise; the mean of (r+f)/2 is 260.833 ns.
    foreach m [list [case nand3_1 min51] [reversed [case nand3_1 min51]]] {
        set r [folis::lesweep::figures $m t]
        assert_eq [dict get $r worst_label] B->Y "worst arc"
        assert_eq [dict get $r worst_edge] rise "worst edge"
        assert_near [dict get $r worst] 361.0 1e-9 "worst delay"
        assert_near [dict get $r mean] [expr {(220.0 + 335.5 + 227.0) / 3}] 1e-9 "mean delay"
        assert_near [dict get $r energy] 0.84 1e-9 "E/transition fJ"
        assert_near [dict get $r leakage] 1.6 1e-9 "leakage pW"
        # PDP = mean ecycle (pJ) x f x mean delay: 0.00169667 pJ x 1e5 x 260.833 ns, in aJ.
        assert_near [dict get $r pdp] [expr {(0.00171 + 0.00170 + 0.00168) / 3 * 1e-12 * 1e5 * 260.8333333 * 1e-9 * 1e18}] 1e-6 "PDP aJ"
    }
    # LE 2/1: the worst is the last arc's fall, in either order.
    foreach m [list [case nand3_1 le21] [reversed [case nand3_1 le21]]] {
        set r [folis::lesweep::figures $m t]
        assert_eq [list [dict get $r worst_label] [dict get $r worst_edge]] {C->Y fall} "worst"
        assert_near [dict get $r worst] 205.0 1e-9 "worst delay"
    }
}
test figures_summary_disagreeing_with_the_arcs_fails {
    set m [case nand3_1 min51]
    dict set m fo4 worst delay 315.0
    assert_match {worst} [must_fail { folis::lesweep::figures $m t } {FOLIS CANNOTRUN}]
    set m [case nand3_1 min51]
    dict set m fo4 delay [expr {[dict get $m fo4 delay] / 2}]
    assert_match {mean} [must_fail { folis::lesweep::figures $m t } {FOLIS CANNOTRUN}]
    set m [case nand3_1 min51]
    dict set m fo4 worst edge fall
    assert_match {worst edge} [must_fail { folis::lesweep::figures $m t } {FOLIS CANNOTRUN}]
}
test figures_zero_missing_or_garbled_fail {
    set m [case nand3_1 le21]
    set a [lindex [dict get $m fo4 arcs] 1]
    dict set a delay_rise 0
    dict set m fo4 arcs [lreplace [dict get $m fo4 arcs] 1 1 $a]
    must_fail { folis::lesweep::figures $m t } {FOLIS CANNOTRUN}
    set m [case nand3_1 le21]
    dict set m fo4 leakage abc
    must_fail { folis::lesweep::figures $m t } {FOLIS CANNOTRUN}
    set m [case nand3_1 le21]
    dict unset m fo4 arcs
    assert_match {no per-arc} [must_fail { folis::lesweep::figures $m t } {FOLIS CANNOTRUN}]
    must_fail { folis::lesweep::figures {cell x} t } {FOLIS CANNOTRUN}
}

# --- the least-PDP picker ------------------------------------------------------------------
proc pdps {args} { set d {}; foreach {k p} $args { dict set d $k [dict create pdp $p] }; return $d }
test least_pdp_unequal_both_orders {
    assert_eq [folis::lesweep::least_pdp [pdps le21 33.6 le51 46.8 min21 25.8 min51 44.3]] min21 "least, third"
    assert_eq [folis::lesweep::least_pdp [pdps min51 44.3 min21 25.8 le51 46.8 le21 33.6]] min21 "reversed"
    assert_eq [folis::lesweep::least_pdp [pdps le21 20.0 le51 46.8]] le21 "least first"
    assert_eq [folis::lesweep::least_pdp [pdps le51 46.8 le21 20.0]] le21 "least last"
    assert_eq [folis::lesweep::least_pdp [pdps le21 30.0 min21 30.0]] le21 "tie: the first"
    must_fail { folis::lesweep::least_pdp {} } {FOLIS CANNOTRUN}
    must_fail { folis::lesweep::least_pdp [pdps le21 x] } {FOLIS CANNOTRUN}
}

# --- the report writer on made-up measures -------------------------------------------------------
proc made_up_res {} {
    set res {}
    foreach v {le21 le51 min21 min51 drawn} {
        set fig [folis::lesweep::figures [case nand3_1 $v] $v]
        dict set res nand3_1 tt_025C_0v45 $v [dict merge $fig [dict create gate_area 0.945 \
            cell_area [expr {$v eq "drawn" ? 6.2560 : ""}] netlist [expr {$v eq "drawn" ? "extracted" : "schematic"}]]]
    }
    return $res
}
proc made_up_meta {} {
    set meta [dict create command test date 2026-01-01 ngspice ngspice-45 models m ld $::LD]
    foreach v {le21 le51 min21 min51 drawn} {
        dict set meta files nand3_1 $v "file of $v"
        dict set meta gate nand3_1 $v 0.945
        dict set meta devices nand3_1 $v "3 x nfet_01v8_lvt 1.26, 3 x pfet_01v8 0.84"
    }
    return $meta
}
test report_of_made_up_measures {
    set f [folis::writefile [file join [scratch rep] r.md] [folis::lesweep::report [made_up_res] [made_up_meta]]]
    set r [folis::lesweep::parse_report $f]
    set t [dict get $r tables folis__nand3_1 tt_025C_0v45]
    assert_eq [dict keys $t] {le21 le51 min21 min51 drawn} "rows"
    # min 2/1 has the least PDP (25.76 aJ), LE 5/1 the greatest (46.81 aJ).
    assert_eq [dict get $r least folis__nand3_1 tt_025C_0v45] min21 "least PDP named"
    assert_eq [dict get $t min51 {worst arc}] B->Y "worst arc of min 5/1"
    assert_eq [dict get $t min51 {worst edge}] rise "worst edge of min 5/1"
    assert_near [dict get $t min51 {worst delay (ns)}] 361.0 1e-9 "worst delay"
    assert_near [dict get $t le21 {mean delay (ns)}] 186.7 1e-9 "mean delay, 4 digits"
    assert_near [dict get $t le51 {PDP (aJ)}] 46.81 1e-9 "PDP"
    assert_eq [dict get $t le21 {cell area (um2)}] - "no cell area for a schematic"
    assert_eq [dict get $t drawn {netlist}] extracted "drawn row's netlist"
    set text [folis::readfile $f]
    assert_match {(?n)^Drawn LE 2/1 \(extracted\) against its schematic: worst delay \+9\.8 %, mean delay \+10\.7 %} $text "drawn against schematic"
    assert_match {gate area is the sum of W x L} $text "area kind stated"
    set csv [split [string trim [folis::lesweep::csv [made_up_res]]] \n]
    assert_eq [llength $csv] 6 "CSV lines"
    assert_match {^folis__nand3_1,tt_025C_0v45,"min 5/1","schematic",361,"B->Y",rise,260\.833,} [lindex $csv 4] "CSV row"
}
test report_least_line_needs_all_four_schematic_variants {
    set res [made_up_res]
    dict unset res nand3_1 tt_025C_0v45 min21
    set text [folis::lesweep::report $res [made_up_meta]]
    assert_match {(?n)^Least PDP at tt_025C_0v45: not judged} $text "not judged"
}

# --- sessions that could not run give no row ---------------------------------------------------
set nets {nand3_1 {le21 {gate 0.945 cell_area {} kind schematic}}}
set key {{nand3_1 le21 tt_025C_0v45}}
test collect_cannot_run_partial_and_no_arcs_are_errors {
    foreach r [list {cannot-run {x.log: FOLIS-END sim missing}} [list partial [case nand3_1 le21] {fo4.delay_rise has no value}] \
            [list ok [dict remove [case nand3_1 le21] fo4]]] {
        lassign [folis::lesweep::collect $::key [list $r] $::nets] res errors
        assert_eq $res {} "no row for [lindex $r 0]"
        assert_eq [llength $errors] 1 "one reason"
    }
    lassign [folis::lesweep::collect $::key [list [list ok [case nand3_1 le21]]] $::nets] res errors
    assert_eq $errors {} "a whole session"
    assert_near [dict get $res nand3_1 tt_025C_0v45 le21 worst] 205.0 1e-9 "its row"
}
# A real session of the characteriser (nand3_1 LE 2/1 at tt), its log cut
# short and garbled: the characteriser's outcome is could-not-run, and no row.
set real_dir [scratch real]
set real_net [folis::writefile [file join $real_dir folis__nand3_1_le21.spice] [folis::lesweep::netlist nand3_1 le21 $LD]]
set real_job [folis::spice::prepare folis__nand3_1_le21 $real_net tt $real_dir -full fo4 -load $inv -function {Y {!(A&B&C)}}]
set real_res [lindex [folis::spice::run_jobs [list $real_job] 1] 0]
test real_log_truncated_or_garbled_is_could_not_run {
    assert {[lindex $::real_res 0] in {ok partial}} "the session ran: [lindex $::real_res 0] [string range [lindex $::real_res end] 0 300]"
    set t [folis::readfile [dict get $::real_job log]]
    set cut [string range $t 0 [expr {[string first "FOLIS-MEAS fo4" $t] - 1}]]
    assert {[string length $cut] > 100} "the log has FO4 lines"
    set bad [regsub -line {^(FOLIS-MEAS fo4\S*) (\S+)$} $t {\1 1.2.3} ]
    assert {$bad ne $t} "garbled"
    foreach x [list $cut $bad] {
        set o [folis::spice::outcome $::real_job $x]
        lassign [folis::lesweep::collect $::key [list $o] $::nets] res errors
        assert_eq $res {} "no row ([lindex $o 0])"
        assert_eq [llength $errors] 1 "one reason"
    }
}

# --- the command itself ------------------------------------------------------------------
# Runs the command in a child with ENVD's variables set; each is restored
# alone afterwards (unsetting the whole env array cuts Tcl's link to the
# process environment, and later children lose their variables).
proc sweep_cmd {envd args} {
    set saved {}
    dict for {k v} $envd {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        set ::env($k) $v
    }
    set code [catch {exec [info nameofexecutable] [file join $::T(root) labs lab2 le_sweep.tcl] {*}$args </dev/null 2>@1} out opt]
    dict for {k sv} $saved {
        lassign $sv had v
        if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
    }
    set st 0
    if {$code} { set ec [dict get $opt -errorcode]; set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] }
    return [list $st $out]
}
test command_with_a_wrong_kit_cannot_run {
    set rep [file join [scratch nokit] r.md]
    lassign [sweep_cmd [list PDK nokit FOLIS_RUN [scratch nokit_run]] -report $rep -cells nand3_1 -corners tt -variants le21] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match {could not run: .*nokit} $out "reason"
    assert {![file exists $rep] && ![file exists [file rootname $rep].csv]} "no report written"
}
test command_usage_errors {
    foreach {args pat} {{-bogus 1} {unknown option '-bogus'} {-variants le31} {unknown variant 'le31'}
                        {-cells xor2_1} {unknown cell 'xor2_1'} {-report r.txt} {must end in \.md}} {
        lassign [sweep_cmd {} {*}$args] st out
        assert_eq $st 1 "$args: exit status ($out)"
        assert_match $pat $out "$args: reason"
    }
}

# --- the committed report ---------------------------------------------------------------------
# Half a unit of the last digit written in the number S: 1.058 -> 0.0005.
proc halfunit {s} {
    set d [expr {[string first . $s] < 0 ? 0 : [string length $s] - [string first . $s] - 1}]
    return [expr {0.5 * 10.0 ** (-$d)}]
}
proc committed {} {
    if {![file exists $::report]} { error "no committed report $::report (made by make lab2-sweep once main has the cells)" }
    return [folis::lesweep::parse_report $::report]
}
test committed_report_has_every_row {
    set r [committed]
    foreach cell {folis__nand3_1 folis__nor3_1} {
        foreach c {tt_025C_0v45 ss_025C_0v45} {
            assert_eq [dict keys [dict get $r tables $cell $c]] {le21 le51 min21 min51 drawn drawn_dev} "$cell $c rows"
            set rows {}
            dict for {v row} [dict get $r tables $cell $c] {
                if {$v ni {drawn drawn_dev}} { dict set rows $v [dict create pdp [dict get $row {PDP (aJ)}]] }
            }
            assert_eq [dict get $r least $cell $c] [folis::lesweep::least_pdp $rows] "$cell $c least PDP line"
            # The ratio lines, from the table's own (rounded) figures.
            set t [dict get $r tables $cell $c]
            foreach k {21 51} lab {2/1 5/1} {
                assert {[regexp "at $lab LE/min PDP (\\S+), worst delay (\\S+)(;|\$)" [dict get $r lines $cell $c le_min] -> p w]} "$cell $c LE/min at $lab"
                assert_near $p [expr {[dict get $t le$k {PDP (aJ)}] / [dict get $t min$k {PDP (aJ)}]}] 0.005 "$cell $c LE/min PDP at $lab"
                assert_near $w [expr {[dict get $t le$k {worst delay (ns)}] / [dict get $t min$k {worst delay (ns)}]}] 0.005 "$cell $c LE/min worst at $lab"
            }
            foreach {line a b} {drawn drawn le21 drawn_dev drawn_dev le21 wiring drawn drawn_dev} {
                foreach {what h} {{worst delay} {worst delay (ns)} {mean delay} {mean delay (ns)} E/transition {E/transition (fJ)} leakage {leakage (pW)} PDP {PDP (aJ)}} {
                    assert {[regexp "(?:^|, )$what (\\S+) %" [dict get $r lines $cell $c $line] -> pc]} "$cell $c $line line has $what"
                    set x [dict get $t $a $h]; set y [dict get $t $b $h]
                    set want [expr {100.0 * ($x / $y - 1)}]
                    # The table's rounding (half its last digit on each figure) and the line's (0.05 %).
                    set tol [expr {0.05 + 100.0 * $x / $y * ([halfunit $x] / $x + [halfunit $y] / $y) + 1e-9}]
                    assert {abs($pc - $want) <= $tol} "$cell $c $line line, $what: $pc %, the table gives $want % (within $tol)"
                }
            }
        }
    }
}
# One variant per cell, run afresh at tt, against the committed report (1 %).
test fresh_run_at_tt_agrees_with_the_committed_report {
    set r [committed]
    set out [scratch fresh]
    set n 0
    foreach {cell v} {nand3_1 le21 nor3_1 min21} {
        lassign [folis::lesweep::run_all [list $cell] [list $v] tt_025C_0v45 $out] res errors
        assert_eq $errors {} "$cell $v ran"
        set got [dict get $res $cell tt_025C_0v45 $v]
        set row [dict get $r tables folis__$cell tt_025C_0v45 $v]
        foreach {h k} {{worst delay (ns)} worst {mean delay (ns)} mean {E/transition (fJ)} energy {E/cycle (fJ)} ecycle
                       {leakage (pW)} leakage {PDP (aJ)} pdp {gate area (um2)} gate_area} {
            assert_near [dict get $row $h] [dict get $got $k] 0.01 "$cell $v $h"
            incr n
        }
        assert_eq [dict get $row {worst arc}] [dict get $got worst_label] "$cell $v worst arc"
        assert_eq [dict get $row {worst edge}] [dict get $got worst_edge] "$cell $v worst edge"
    }
    assert {$n == 14} "figures compared: $n"
}

# --- the committed report against the separate bench (tests/bench) ----------------------------
# bench::fo4_cell (tests/bench/fo4.tcl): the bench's own FO4 deck
# (tests/bench/cell.sp.in: ideal ramp -> inv_1 -> inv_1 -> the cell's input,
# side inputs held, 4 x inv_1 on Y), its own arcs from the function, its own
# log reader; per arc the delays, energies, leakage of every input vector.
# Nothing of le_report.tcl or of the characteriser is used; the netlists
# are the report's (the schematic written by le_netlist.tcl, tested above
# for its widths; the drawn cell extracted by Magic, and that netlist with
# its capacitor lines taken out here).
# Compared per row (tt and ss): worst delay and mean delay (10 %), the
# report's worst arc and edge (the bench's delay of that edge within 10 % of
# its worst: a swapped edge or a minimum fails), E/transition, E/cycle, PDP
# and leakage (15 %), the gate area (W x L from the sizing or the extracted
# devices) and the drawn cell's boundary.
source [file join $::T(root) tests bench bench.tcl]
source [file join $::T(root) tests bench cell.tcl]

# Every row's bench figures, run once and kept (an error is kept and raised
# again): cell -> corner -> variant -> {fo4 FO4_CELL gate G cell_area A}.
proc lab2_bench {} {
    memo lb "the bench of the Lab 2 sweep could not run" {
        set out [folis::mkrundir lab2_bench]
        set res {}
        set reqs {}
        set keys {}
        foreach cell {nand3_1 nor3_1} {
            set name folis__$cell
            set fn [dict get {nand3_1 {Y {!(A&B&C)}} nor3_1 {Y {!(A|B|C)}}} $cell]
            set mag [file join $::T(root) cells $cell $name.mag]
            set drawn [dict get [folis::extract::run $name [file dirname $mag] [file join $out ext_$cell]] c]
            # The drawn cell's devices alone: its capacitor lines taken out here.
            set dev [folis::writefile [file join $out ext_$cell $name.nocap.spice] \
                [join [lsearch -all -inline -not -regexp [split [folis::readfile $drawn] \n] {^[Cc]}] \n]]
            foreach v {le21 le51 min21 min51 drawn drawn_dev} {
                if {$v in {drawn drawn_dev}} {
                    set f [expr {$v eq "drawn" ? $drawn : $dev}]; set sub $name
                    set gate 0.0
                    dict for {n d} [xdevs [folis::readfile $f]] { set gate [expr {$gate + [dict get $d w] * [dict get $d l]}] }
                    regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} [folis::readfile $mag] -> x1 y1 x2 y2
                    set ca [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]
                } else {
                    set sub ${name}_$v
                    set f [folis::writefile [file join $out $sub.spice] [folis::lesweep::netlist $cell $v [folis::lesweep::inv_ld $::invtext $::inv]]]
                    lassign [dict get $::widths $cell $v] ws wp
                    set gate [expr {3 * ($ws + $wp) * 0.15}]
                    set ca ""
                }
                foreach corner {tt_025C_0v45 ss_025C_0v45} {
                    lappend reqs [list $f $sub $corner -load $::inv -function $fn -outdir [file join $out $cell $v $corner]]
                    lappend keys [list $cell $corner $v [dict create gate $gate cell_area $ca]]
                }
            }
        }
        # The bench's sessions, two at once (bench::fo4_cells).
        foreach k $keys r [bench::fo4_cells $reqs 2] {
            lassign $k cell corner v d
            if {[lindex $r 0] ne "ok"} { error "$cell $v $corner: [lindex $r 1]" {} {FOLIS CANNOTRUN} }
            dict set res $cell $corner $v [dict merge $d [dict create fo4 [lindex $r 1]]]
        }
        set res
    }
}
# The bench's row figures (report units) from its per-arc FO4 figures:
# worst, mean, energy, ecycle, pdp, leakage, and delay of each arc edge.
proc bench_row {b} {
    set f [folis::spec pdp_frequency_hz]
    set worst 0; set sd 0; set se 0; set sc 0; set sl 0; set n 0; set edges {}
    foreach a [dict get $b fo4 arcs] {
        foreach e {rise fall} {
            set worst [expr {max($worst, [dict get $a delay_$e])}]
            dict set edges "[dict get $a label] $e" [dict get $a delay_$e]
        }
        set sd [expr {$sd + ([dict get $a delay_rise] + [dict get $a delay_fall]) / 2}]
        set se [expr {$se + [dict get $a energy]}]
        set sc [expr {$sc + [dict get $a ecycle]}]
        set sl [expr {$sl + [dict get $a leakage]}]
        incr n
    }
    if {$n != 3} { error "the bench found $n arcs, not 3" {} {FOLIS CANNOTRUN} }
    set mean [expr {$sd / $n}]
    return [dict create worst $worst mean $mean energy [expr {$se / $n * 1e3}] ecycle [expr {$sc / $n * 1e3}] \
        pdp [expr {$sc / $n * 1e-12 * $f * $mean * 1e-9 * 1e18}] leakage [expr {$sl / $n * 1e3}] edges $edges]
}
# The checks of one report row ROW (header -> text) against bench figures B.
proc row_checks {what row b} {
    set x [bench_row $b]
    set res {}
    foreach {h k tol} {{worst delay (ns)} worst 0.10 {mean delay (ns)} mean 0.10 {E/transition (fJ)} energy 0.15
                       {E/cycle (fJ)} ecycle 0.15 {PDP (aJ)} pdp 0.15 {leakage (pW)} leakage 0.15} {
        lappend res [bench::within "$what [string trim [lindex [split $h (] 0]]" [dict get $x $k] [dict get $row $h] $tol 0 report]
    }
    set e "[dict get $row {worst arc}] [dict get $row {worst edge}]"
    if {![dict exists $x edges $e]} {
        lappend res [bench::verdict "$what worst arc and edge" 0 "the report names '$e', not an arc edge of the bench"]
    } else {
        lappend res [bench::within "$what worst arc and edge ($e): its bench delay against the bench's worst" \
            [dict get $x worst] [dict get $x edges $e] 0.10 0 report]
    }
    lappend res [bench::within "$what gate area" [dict get $b gate] [dict get $row {gate area (um2)}] 0.002 0 report]
    if {[dict get $b cell_area] ne ""} {
        lappend res [bench::within "$what cell area" [dict get $b cell_area] [dict get $row {cell area (um2)}] 0.002 0 report]
    } else {
        lappend res [bench::verdict "$what cell area" [expr {[dict get $row {cell area (um2)}] eq "-"}] "a schematic has no cell area: '[dict get $row {cell area (um2)}]'"]
    }
    return $res
}
# Every check of REPORT's rows, and of its least-PDP lines, against the bench.
proc lab2_checks {report} {
    set b [lab2_bench]
    set r [folis::lesweep::parse_report $report]
    set res {}
    foreach cell {nand3_1 nor3_1} {
        foreach c {tt_025C_0v45 ss_025C_0v45} {
            set pdps {}
            foreach v {le21 le51 min21 min51 drawn drawn_dev} {
                set row [dict get $r tables folis__$cell $c $v]
                lappend res {*}[row_checks "$cell $c [folis::lesweep::row_label $v]" $row [dict get $b $cell $c $v]]
                if {$v ni {drawn drawn_dev}} { dict set pdps $v [dict get [bench_row [dict get $b $cell $c $v]] pdp] }
            }
            # The bench's least PDP.
            set best {}
            dict for {v p} $pdps { if {$best eq "" || $p < $bp} { set best $v; set bp $p } }
            set named [dict get $r least folis__$cell $c]
            set ok [expr {$named eq $best || [dict get $pdps $named] <= 1.15 * $bp}]
            lappend res [bench::verdict "$cell $c least PDP" $ok "the report names $named, the bench's least is $best"]
        }
    }
    return $res
}
test bench_every_row_of_the_committed_report {
    committed
    set res [lab2_checks $::report]
    folis::writefile [folis::rundir lab2_bench checks.txt] [bench::report $res]
    set f [bench::failures $res]
    if {$f ne ""} { error "failed checks:\n$f" }
    # 2 cells x 2 corners x 6 rows x 9 checks, and 4 least-PDP lines.
    assert {[llength $res] == 2 * 2 * 6 * 9 + 4} "[llength $res] checks"
}
# Planted report errors (copies of the committed report), each must fail.
proc plant {edit} {
    lassign $edit cell corner label header how
    set out {}; set sec {}; set cor {}; set hdr {}; set done 0
    foreach l [split [folis::readfile $::report] \n] {
        if {[regexp {^## (\S+)$} $l -> sec]} { set cor {} }
        if {[regexp {^### (\S+) } $l -> cor]} { set hdr {} }
        if {$sec eq "folis__$cell" && $cor eq $corner && [string match "|*" $l]} {
            set cells [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
            if {[lindex $cells 0] eq "variant"} { set hdr $cells }
            if {[lindex $cells 0] eq $label} {
                set i [lsearch -exact $hdr $header]
                switch -- $how {
                    x2 { lset cells $i [expr {2.0 * [lindex $cells $i]}] }
                    half { lset cells $i [expr {0.5 * [lindex $cells $i]}] }
                    edge { lset cells $i [expr {[lindex $cells $i] eq "rise" ? "fall" : "rise"}] }
                }
                set l "| [join $cells { | }] |"
                incr done
            }
        }
        if {$how eq "greatest" && $sec eq "folis__$cell" && [regexp "^Least PDP at $corner: " $l]} {
            set t [dict get [folis::lesweep::parse_report $::report] tables folis__$cell $corner]
            set g {}
            dict for {v row} $t { if {$v ni {drawn drawn_dev} && ($g eq "" || [dict get $row {PDP (aJ)}] > $gp)} { set g $v; set gp [dict get $row {PDP (aJ)}] } }
            set l "Least PDP at $corner: [folis::lesweep::row_label $g] ($gp aJ)."
            incr done
        }
        lappend out $l
    }
    if {$done != 1} { error "plant {$edit}: $done lines changed" }
    return [join $out \n]
}
foreach {name pattern edit} {
    worst_x2     {nand3_1 ss_025C_0v45 min 5/1 worst delay}     {nand3_1 ss_025C_0v45 {min 5/1} {worst delay (ns)} x2}
    mean_half    {nor3_1 tt_025C_0v45 LE 2/1 mean delay}         {nor3_1 tt_025C_0v45 {LE 2/1} {mean delay (ns)} half}
    edge_swapped {nor3_1 ss_025C_0v45 LE 5/1 worst arc and edge} {nor3_1 ss_025C_0v45 {LE 5/1} {worst edge} edge}
    energy_x2    {nand3_1 tt_025C_0v45 LE 2/1 drawn E/transition} {nand3_1 tt_025C_0v45 {LE 2/1 drawn} {E/transition (fJ)} x2}
    pdp_half     {nor3_1 ss_025C_0v45 min 2/1 PDP}               {nor3_1 ss_025C_0v45 {min 2/1} {PDP (aJ)} half}
    leak_x2      {nand3_1 ss_025C_0v45 LE 5/1 leakage}           {nand3_1 ss_025C_0v45 {LE 5/1} {leakage (pW)} x2}
    nowire_x2    {nor3_1 tt_025C_0v45 LE 2/1 drawn, no wiring C mean delay} {nor3_1 tt_025C_0v45 {LE 2/1 drawn, no wiring C} {mean delay (ns)} x2}
    least_greatest {nand3_1 tt_025C_0v45 least PDP}              {nand3_1 tt_025C_0v45 {} {} greatest}
} {
    test "bench_planted_report_$name" [list apply {{name pattern edit} {
        committed
        set f [folis::writefile [file join [scratch planted_$name] lab2_le_sweep.md] [plant $edit]]
        set res [lab2_checks $f]
        foreach r $res {
            if {[dict get $r status] eq "fail" && [string first $pattern [dict get $r check]] == 0} { return }
        }
        error "no check '$pattern' failed:\n[bench::report $res]"
    }} $name $pattern $edit]
}
