# test_spice_arcs.tcl -- every arc of a multi-input cell (Folis library
# specification, §6): the arcs a function gives (one per input to each
# output; several side vectors measured and the worst kept with its `when`;
# a sense that depends on a side input written once per state), the worst
# pick and the FO4 summary on unequal inputs in both orders, and real
# -full fo4 sessions of three schematic cells written for the tests
# (tests/cases/cells: nand3_1 of the §3 sizing, a test-only
# Y = !((A&B)|C) and a test-only static XOR2). Runs ngspice three times at
# tt (two at once), about half a minute.
source [file join [file dirname [info script]] lib.tcl]

proc info_of {name fn inputs} {
    return [dict create ports [concat $inputs {VGND VNB VPB VPWR Y}] inputs $inputs outputs {Y} function [list Y $fn]]
}
proc summary {arcs} {
    return [lmap a $arcs {
        list [dict get $a related] [dict get $a sense] [dict get $a when] [llength [dict get $a candidates]]
    }]
}

# ---------------------------------------------------------------- the arcs of a function

test arcs_nand3_nor3_one_side_vector_each_no_when {
    assert_eq [summary [folis::spice::arcs_of [info_of n {!(A&B&C)} {A B C}]]] \
        {{A negative_unate {} 1} {B negative_unate {} 1} {C negative_unate {} 1}} nand3
    set a [folis::spice::arcs_of [info_of n {!(A|B|C)} {A B C}]]
    assert_eq [summary $a] {{A negative_unate {} 1} {B negative_unate {} 1} {C negative_unate {} 1}} nor3
    assert_eq [dict get [lindex $a 1] candidates] {{A 0 C 0}} "nor3 B's side vector"
    assert_eq [dict get [lindex [folis::spice::arcs_of [info_of n {!(A&B&C)} {A B C}]] 2] candidates] {{A 1 B 1}} "nand3 C's side vector"
}

test arcs_several_side_vectors_are_candidates_of_one_arc {
    set a [folis::spice::arcs_of [info_of t {!((A&B)|C)} {A B C}]]
    assert_eq [summary $a] {{A negative_unate {} 1} {B negative_unate {} 1} {C negative_unate {} 3}}
    assert_eq [dict get [lindex $a 2] candidates] {{A 0 B 0} {A 0 B 1} {A 1 B 0}} "C's candidates"
    assert_eq [llength [folis::spice::benches_of $a]] 5 "one bench per arc and candidate"
}

test arcs_state_dependent_one_per_state_with_when {
    set a [folis::spice::arcs_of [info_of t {A^B} {A B}]]
    assert_eq [summary $a] {{A positive_unate !B 1} {A negative_unate B 1} {B positive_unate !A 1} {B negative_unate A 1}}
    assert_eq [lmap x $a {folis::spice::arc_label [dict merge $x {pin Y}]}] {{A->Y when !B} {A->Y when B} {B->Y when !A} {B->Y when A}}
}

test arcs_an_input_the_output_ignores_has_no_arc {
    # (and both of its values let A through: two candidates)
    assert_eq [summary [folis::spice::arcs_of [info_of t {!A} {A B}]]] {{A negative_unate {} 2}}
}

# ---------------------------------------------------------------- worst and mean, in both orders

test worst_index_is_the_greatest_in_both_orders {
    assert_eq [folis::spice::worst_index {1.0 3.0 2.0}] 1
    assert_eq [folis::spice::worst_index {2.0 3.0 1.0}] 1
    assert_eq [folis::spice::worst_index {3.0 1.0}] 0
    assert_eq [folis::spice::worst_index {1.0 3.0}] 1
    assert_eq [folis::spice::worst_index {5.0}] 0
}

proc farc {label rise fall {energy 1e-3}} {
    return [dict create related [string index $label 0] pin Y when {} sense negative_unate label $label \
        delay_rise $rise delay_fall $fall delay [expr {($rise + $fall) / 2.0}] transition_rise 10.0 transition_fall 20.0 \
        energy $energy ecycle [expr {2 * $energy}] pdp 0]
}

test fo4_summary_worst_edge_and_means_in_both_orders {
    set a [farc A->Y 100.0 150.0 1e-3]
    set b [farc B->Y 120.0 210.0 3e-3]
    foreach order [list [list $a $b] [list $b $a]] {
        set f [folis::spice::fo4_summary $order 1.5e-15 0.002]
        assert_eq [dict get $f worst] {label B->Y edge fall delay 210.0} "worst of $order"
        assert_near [dict get $f delay_rise] 110.0 1e-9 "mean rise"
        assert_near [dict get $f delay_fall] 180.0 1e-9 "mean fall"
        assert_near [dict get $f delay] 145.0 1e-9 "mean delay"
        assert_near [dict get $f energy] 2e-3 1e-9 "mean energy"
        # PDP: the mean E/cycle (4e-3 pJ) / 10 us x the mean delay (145 ns).
        assert_near [dict get $f pdp] [expr {4e-3 / 1e-5 * 145e-9}] 1e-6 "pdp"
        assert_eq [llength [dict get $f arcs]] 2
    }
    # The worst edge is the greatest single edge, not the greatest mean.
    set c [farc C->Y 200.0 10.0]
    set d [farc D->Y 150.0 140.0]
    foreach order [list [list $c $d] [list $d $c]] {
        assert_eq [dict get [folis::spice::fo4_summary $order 1.5e-15 0.002] worst] {label C->Y edge rise delay 200.0}
    }
}

test fo4_summary_of_no_arc_could_not_run {
    set code [catch {folis::spice::fo4_summary {} 1.5e-15 0.002} e opt]
    assert_eq $code 1
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
}

# ---------------------------------------------------------------- real sessions

set inv [folis::cellname inv_1]
set ext [folis::extract::run $inv [file join $::T(root) cells inv_1] [folis::mkrundir cells inv_1 ext]]
set load [dict get $ext c]
set cases [file join $::T(root) tests cases cells]
set jobs {}
foreach {name fn} {folis__nand3_1 {!(A&B&C)} folis__a21oi_t {!((A&B)|C)} folis__xor2_t {A^B}} {
    lappend jobs [folis::spice::prepare $name [file join $cases $name.sch.spice] tt \
        [folis::mkrundir arcs $name] -full fo4 -load $load -function [list Y $fn]]
}
set ::RES {}
foreach name {folis__nand3_1 folis__a21oi_t folis__xor2_t} r [folis::spice::run_jobs $jobs 2] {
    dict set ::RES $name $r
}
proc session {name} {
    lassign [dict get $::RES $name] st m
    if {$st ne "ok"} { error "the $name session: [dict get $::RES $name]" }
    return $m
}
# The raw FO4 delays of bench B of a session's log.
proc raw_delay {name b} {
    set log [glob [file join [folis::rundir arcs $name] *.log]]
    set out {}
    foreach e {rise fall} {
        regexp -line "^FOLIS-MEAS fo4\\.$b\\.delay_$e (\\S+)" [folis::readfile $log] -> v
        lappend out [expr {$v * 1e9}]
    }
    return [expr {([lindex $out 0] + [lindex $out 1]) / 2}]
}

test nand3_every_arc_has_fo4_figures_mean_and_worst {
    set m [session folis__nand3_1]
    set f [dict get $m fo4]
    assert_eq [lmap a [dict get $f arcs] {dict get $a label}] {A->Y B->Y C->Y}
    assert_eq [lmap a [dict get $m arcs] {list [dict get $a related] [dict get $a sense] [dict get $a when]}] \
        {{A negative_unate {}} {B negative_unate {}} {C negative_unate {}}}
    set sum 0.0; set edges {}
    foreach a [dict get $f arcs] {
        set sum [expr {$sum + [dict get $a delay]}]
        lappend edges [dict get $a delay_rise] [dict get $a delay_fall]
        assert {[dict get $a delay_rise] > 0 && [dict get $a delay_fall] > 0} "[dict get $a label] delays positive"
    }
    assert_near [dict get $f delay] [expr {$sum / 3}] 1e-5 "the mean delay is the arcs' mean"
    assert_near [dict get $f worst delay] [tcl::mathfunc::max {*}$edges] 1e-9 "the worst is the greatest edge"
    # The three arcs differ (the stack position): the worst is not the mean.
    assert {[dict get $f worst delay] > 1.05 * [dict get $f delay]} "worst [dict get $f worst delay] against mean [dict get $f delay]"
    assert_eq [llength [dict get $m leakage]] 8 "leakage of every state"
}

test a21oi_several_side_vectors_the_worst_kept_with_its_when {
    set m [session folis__a21oi_t]
    set arcs [dict get $m arcs]
    assert_eq [lmap a $arcs {dict get $a when}] [list {} {} [dict get [lindex $arcs 2] when]]
    set c [lindex $arcs 2]
    assert {[dict get $c when] in {!A&!B !A&B A&!B}} "C's when '[dict get $c when]'"
    # Benches 2, 3, 4 are C's three side vectors (A B = 00, 01, 10); the
    # one kept has the greatest FO4 delay of the three.
    set d [lmap b {2 3 4} {raw_delay folis__a21oi_t $b}]
    set k [lsearch -exact {!A&!B !A&B A&!B} [dict get $c when]]
    foreach x $d { assert {[lindex $d $k] >= $x} "kept [lindex $d $k] ns is not the worst of $d" }
    # They differ, so the pick is seen.
    assert {[tcl::mathfunc::max {*}$d] > 1.02 * [tcl::mathfunc::min {*}$d]} "C's candidates $d"
    assert_eq [dict get [lindex [dict get $m fo4 arcs] 2] label] "C->Y when [dict get $c when]"
}

test xor_state_dependent_arcs_each_with_when_and_sense {
    set m [session folis__xor2_t]
    assert_eq [lmap a [dict get $m arcs] {list [dict get $a related] [dict get $a sense] [dict get $a when]}] \
        {{A positive_unate !B} {A negative_unate B} {B positive_unate !A} {B negative_unate A}}
    assert_eq [llength [dict get $m fo4 arcs]] 4
    foreach a [dict get $m fo4 arcs] {
        assert {[dict get $a delay_rise] > 0 && [dict get $a delay_fall] > 0} "[dict get $a label]"
    }
}
