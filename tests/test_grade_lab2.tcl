# test_grade_lab2.tcl -- the Lab 2 grader (Folis library specification, §7):
# two cells, each check's weight split evenly between them, one line per
# check and cell; delay judged per arc, edge and corner at 1.10 x the
# reference's, the slowest arc named. The judge's and the split's cases
# read made-up measures (written below, not measured: the numbers are chosen
# in the test) and run no tool; the last cases run the whole grader on a
# copy of the reference pair and on each planted patch.
source [file join [file dirname [info script]] lib.tcl]

set vdd 0.45
set fns {folis__nand3_1 {!(A&B&C)} folis__nor3_1 {!(A|B|C)}}
# Y of NAME for inputs A B C (0 or 1), written out here so that the made-up
# levels do not depend on the characteriser's function reader.
proc y_of {name a b c} {
    if {$name eq "folis__nand3_1"} { return [expr {!($a && $b && $c)}] }
    return [expr {!($a || $b || $c)}]
}

# Made-up measures of NAME at CORNER: every vector of A, B, C with Y at
# 0.001 V where the function is 0 and 0.449 V where it is 1, then LEVELS
# (vector name "A=1,B=0,C=0" -> volts) replace some. With DELAYS (label ->
# {rise fall} ns) the measures carry arcs and fo4 arcs, as a -full fo4
# session gives them (the measures contract, lib/folis/spice.tcl).
proc meas {name corner {levels {}} {delays {}}} {
    set fn [dict get $::fns $name]
    set rows {}
    foreach a {0 1} { foreach b {0 1} { foreach c {0 1} {
        set vec [list A $a B $b C $c]
        set v [expr {[y_of $name $a $b $c] ? 0.449 : 0.001}]
        set vn "A=$a,B=$b,C=$c"
        if {[dict exists $levels $vn]} { set v [dict get $levels $vn] }
        lappend rows [list inputs $vec outputs [list Y $v]]
    }}}
    set m [dict create cell $name corner $corner vdd $::vdd swing $rows \
        pins [list A {direction input} B {direction input} C {direction input} Y [list direction output function $fn]]]
    if {[dict size $delays]} {
        set arcs {}; set farcs {}
        dict for {label rf} $delays {
            regexp {^(\S+)->(\S+)} $label -> from to
            lappend arcs [list related $from pin $to sense negative_unate type combinational when {}]
            lappend farcs [list related $from pin $to when {} sense negative_unate label $label \
                delay_rise [lindex $rf 0] delay_fall [lindex $rf 1]]
        }
        dict set m arcs $arcs
        dict set m fo4 [dict create arcs $farcs delay_rise 1 delay_fall 1]
    }
    return $m
}
# The made-up reference delays of a three-input cell: label -> {rise fall}
# per library corner, every arc and edge different.
proc ref_arcs {corner} {
    set k [expr {$corner eq "ss_025C_0v45" ? 4.0 : 1.0}]
    return [list A->Y [list [expr {100 * $k}] [expr {80 * $k}]] B->Y [list [expr {110 * $k}] [expr {90 * $k}]] \
        C->Y [list [expr {120 * $k}] [expr {95 * $k}]]]
}
# The reference figures as the grader reads them: corner -> "LABEL EDGE" -> ns.
proc ref_figures {} {
    set out {}
    foreach c {tt_025C_0v45 ss_025C_0v45} {
        dict for {l rf} [ref_arcs $c] {
            dict set out $c "$l rise" [lindex $rf 0]
            dict set out $c "$l fall" [lindex $rf 1]
        }
    }
    return $out
}
# Session entries of NAME at every corner, ok, at the reference's delays;
# then OVERRIDES (corner -> entry) replace corners.
proc entries {name {overrides {}}} {
    set e {}
    foreach c [folis::corners swing] {
        set d [expr {$c in [folis::corners liberty] ? [ref_arcs $c] : {}}]
        dict set e $c [list ok [meas $name $c {} $d]]
    }
    return [dict merge $e $overrides]
}
# The reference's arcs at CORNER with arc LABEL's EDGE scaled by F.
proc slowed {corner label edge f} {
    set d [ref_arcs $corner]
    set i [expr {$edge eq "rise" ? 0 : 1}]
    dict set d $label [lreplace [dict get $d $label] $i $i [expr {[lindex [dict get $d $label] $i] * $f}]]
    return $d
}

# --- Arc delays of multi-arc measures ----------------------------------------
test arc_delays_every_arc_and_edge {
    set d [folis::lab::arc_delays [meas folis__nand3_1 tt_025C_0v45 {} [ref_arcs tt_025C_0v45]]]
    assert_eq [dict size $d] 6 "three arcs, two edges"
    assert_eq [dict get $d {B->Y rise}] 110.0 "B->Y rise"
    assert_eq [dict get $d {C->Y fall}] 95.0 "C->Y fall"
    # A label with its `when` (an arc written with a side vector).
    set m [meas folis__nand3_1 tt_025C_0v45 {} {A->Y {1 2}}]
    dict set m fo4 arcs [list {related A pin Y when B&!C label {A->Y when B&!C} delay_rise 5 delay_fall 6}]
    assert_eq [folis::lab::arc_delays $m] {{A->Y when B&!C rise} 5 {A->Y when B&!C fall} 6} "when in the label"
    # Without a label key the label is made from related, pin and when.
    dict set m fo4 arcs [list {related A pin Y when B&!C delay_rise 5 delay_fall 6}]
    assert_eq [dict keys [folis::lab::arc_delays $m]] {{A->Y when B&!C rise} {A->Y when B&!C fall}} "label made"
}
test arc_delays_faults_could_not_run {
    set good [meas folis__nand3_1 tt_025C_0v45 {} [ref_arcs tt_025C_0v45]]
    # Several arcs and no per-arc FO4 figures.
    set m $good; dict set m fo4 {delay_rise 1 delay_fall 2}
    assert_match {3 arcs} [must_fail {folis::lab::arc_delays $m} {FOLIS CANNOTRUN}]
    # Fewer FO4 arcs than arcs.
    set m $good; dict set m fo4 arcs [lrange [dict get $good fo4 arcs] 0 1]
    assert_match {hold 2 arcs, the cell 3} [must_fail {folis::lab::arc_delays $m} {FOLIS CANNOTRUN}]
    # An arc without its fall delay.
    set m $good; set fa [dict get $good fo4 arcs]
    lset fa 1 [dict remove [lindex $fa 1] delay_fall]
    dict set m fo4 arcs $fa
    assert_match {B->Y has no delay_fall} [must_fail {folis::lab::arc_delays $m} {FOLIS CANNOTRUN}]
    # Two arcs of one label.
    set fa [dict get $good fo4 arcs]
    lset fa 2 [dict set [lindex $fa 2] label A->Y]
    dict set m fo4 arcs $fa
    assert_match {two FO4 arcs labelled A->Y} [must_fail {folis::lab::arc_delays $m} {FOLIS CANNOTRUN}]
}

# The build's writer of the reference figures for multi-arc cells: every
# arc and edge at the library corners into RUN/labs/lab2/reference.tcl, read
# back as written; the other cell's published figures are kept.
test write_reference_multi_arc_round_trip {
    set f [folis::rundir labs lab2 reference.tcl]
    file delete -force $f
    foreach name {folis__nand3_1 folis__nor3_1} k {1.0 1.5} {
        set by {}
        foreach c [folis::corners liberty] {
            set d {}
            dict for {l rf} [ref_arcs $c] { dict set d $l [lmap x $rf {expr {$x * $k}}] }
            dict set by $c [meas $name $c {} $d]
        }
        folis::lab::write_reference [string range $name 7 end] $name $by
    }
    set r [folis::lab::reference_file $f]
    assert_eq [dict keys $r] {folis__nand3_1 folis__nor3_1} "both cells kept"
    dict for {c d} [ref_figures] {
        assert_eq [dict keys [dict get $r folis__nand3_1 $c]] [dict keys $d] "nand3_1's arcs at $c"
        dict for {k v} $d { assert_eq [dict get $r folis__nand3_1 $c $k] $v "nand3_1 $k at $c" }
    }
    assert_eq [dict get $r folis__nor3_1 ss_025C_0v45 {C->Y fall}] 570.0 "nor3_1 C->Y fall at ss"
    assert_eq [dict size [dict get $r folis__nor3_1 tt_025C_0v45]] 6 "nor3_1: six delays at tt"
}

# --- Delay: the slowest arc, every failing arc ---------------------------------
# Unequal ratios in both orders of the arcs and corners: a pick of the least
# ratio (or of the first or last) in place of the greatest names another arc.
proc reorder {d how} {
    if {$how eq "forward"} { return $d }
    set out {}
    foreach c [lreverse [dict keys $d]] {
        foreach k [lreverse [dict keys [dict get $d $c]]] { dict set out $c $k [dict get $d $c $k] }
    }
    return $out
}
test delay_verdict_names_the_slowest_arc_both_orders {
    set ref [ref_figures]
    set sub $ref
    # Pass: B->Y fall at ss 1.07 x, A->Y rise at tt 1.03 x, C->Y rise at tt 0.9 x.
    dict set sub ss_025C_0v45 {B->Y fall} [expr {360.0 * 1.07}]
    dict set sub tt_025C_0v45 {A->Y rise} [expr {100.0 * 1.03}]
    dict set sub tt_025C_0v45 {C->Y rise} [expr {120.0 * 0.9}]
    foreach how {forward reversed} {
        set v [folis::judge::delay_verdict [reorder $sub $how] [reorder $ref $how] 1.10]
        assert_eq [dict get $v status] pass "$how: status"
        assert_match {^slowest: B->Y fall at ss_025C_0v45, 1\.070 x; 12 delays} [dict get $v reason] "$how: pass names the slowest"
        assert_eq [dict get $v slowest arc] B->Y "$how: slowest arc"
        assert_eq [dict get $v slowest edge] fall "$how: slowest edge"
    }
    # Fail: C->Y rise at tt 1.25 x and A->Y fall at ss 1.15 x, both past;
    # B->Y rise at ss 1.09 x inside. The slowest is named first, both listed.
    set sub $ref
    dict set sub tt_025C_0v45 {C->Y rise} [expr {120.0 * 1.25}]
    dict set sub ss_025C_0v45 {A->Y fall} [expr {320.0 * 1.15}]
    dict set sub ss_025C_0v45 {B->Y rise} [expr {440.0 * 1.09}]
    foreach how {forward reversed} {
        set v [folis::judge::delay_verdict [reorder $sub $how] [reorder $ref $how] 1.10]
        assert_eq [dict get $v status] fail "$how: status"
        set r [dict get $v reason]
        assert_match {^slowest: C->Y rise at tt_025C_0v45, 1\.250 x; 2 of 12 past 1\.10 x: } $r "$how: fail names the slowest"
        assert_match {C->Y rise at tt_025C_0v45: 150 ns is 1\.250 x} $r "$how: C->Y rise listed"
        assert_match {A->Y fall at ss_025C_0v45: 368 ns is 1\.150 x} $r "$how: A->Y fall listed"
        assert {![string match "*B->Y rise at*" $r]} "$how: B->Y rise (1.09 x) is not listed: $r"
    }
}
test delay_verdict_arc_sets_differ_could_not_run {
    set ref [ref_figures]
    set sub $ref
    dict unset sub tt_025C_0v45 {C->Y fall}
    set v [folis::judge::delay_verdict $sub $ref 1.10]
    assert_eq [dict get $v status] cannot-run "an arc missing"
    assert_match {no delay of arc C->Y fall at tt_025C_0v45} [dict get $v reason]
    set sub $ref
    dict set sub ss_025C_0v45 {A->Y when B&!C rise} 10.0
    set v [folis::judge::delay_verdict $sub $ref 1.10]
    assert_eq [dict get $v status] cannot-run "an arc the reference lacks"
    assert_match {arc A->Y when B&!C rise at ss_025C_0v45 has no reference figure} [dict get $v reason]
}
# Through the grader's judge: one arc's edge at one corner 1.2 x fails delay
# on that arc alone, for each arc, edge and library corner; 1.09 x passes.
test judge_one_arc_edge_slow_fails_that_arc_alone {
    foreach name {folis__nand3_1 folis__nor3_1} {
        foreach corner {tt_025C_0v45 ss_025C_0v45} {
            foreach label {A->Y B->Y C->Y} {
                foreach edge {rise fall} {
                    set e [entries $name [list $corner [list ok [meas $name $corner {} [slowed $corner $label $edge 1.2]]]]]
                    set v [folis::judge::sessions $e [ref_figures] 1.10]
                    assert_eq [dict get $v swing status] pass "$name $label $edge at $corner: swing"
                    assert_eq [dict get $v delay status] fail "$name $label $edge at $corner: delay"
                    set r [dict get $v delay reason]
                    assert_match "^slowest: $label $edge at $corner, 1\\.200 x; 1 of 12 past" $r "$name $label $edge at $corner"
                    set e [entries $name [list $corner [list ok [meas $name $corner {} [slowed $corner $label $edge 1.09]]]]]
                    set v [folis::judge::sessions $e [ref_figures] 1.10]
                    assert_eq [dict get $v delay status] pass "$name $label $edge at $corner, 1.09 x"
                    assert_match "^slowest: $label $edge at $corner, 1\\.090 x" [dict get $v delay reason]
                }
            }
        }
    }
}

# --- Swing: one vector failing at one corner ------------------------------------
# Eight vectors at four corners; one vector's level just past the limit at
# one corner fails swing naming that corner and vector alone; the same
# level just inside passes. For VOL and for VOH, for each cell and corner.
# (VOL 10 % of 0.45 V is 0.045 V; VOH 90 % is 0.405 V.)
set swing_cases {
    folis__nand3_1 VOL A=1,B=1,C=1 0.0451 0.0449
    folis__nand3_1 VOH A=0,B=1,C=1 0.4049 0.4051
    folis__nor3_1  VOL A=1,B=0,C=0 0.0451 0.0449
    folis__nor3_1  VOH A=0,B=0,C=0 0.4049 0.4051
}
test swing_one_vector_failing_at_one_corner {
    foreach {name kind vec past inside} $::swing_cases {
        foreach corner [folis::corners swing] {
            set d [expr {$corner in [folis::corners liberty] ? [ref_arcs $corner] : {}}]
            set e [entries $name [list $corner [list ok [meas $name $corner [list $vec $past] $d]]]]
            set v [dict get [folis::judge::sessions $e [ref_figures] 1.10] swing]
            assert_eq [dict get $v status] fail "$name $kind $vec at $corner, $past V"
            set want [expr {$kind eq "VOL" ? "above 10.0 %" : "below 90.0 %"}]
            assert_eq [dict get $v reason] "$corner $vec: $kind of Y is [format %.2f [expr {100 * $past / $::vdd}]] % of VDD, $want" \
                "$name $kind $vec at $corner: the one failure named"
            set e [entries $name [list $corner [list ok [meas $name $corner [list $vec $inside] $d]]]]
            set v [dict get [folis::judge::sessions $e [ref_figures] 1.10] swing]
            assert_eq [dict get $v status] pass "$name $kind $vec at $corner, just inside at $inside V"
        }
    }
}
# The same at a corner whose session is partial (DC levels read, transients
# failed): swing is still judged from its levels.
test swing_one_vector_failing_in_a_partial_session {
    foreach {name kind vec past inside} $::swing_cases {
        set e [entries $name [list ss_025C_0v45 [list partial [meas $name ss_025C_0v45 [list $vec $past]] "FO4 .meas failed"]]]
        set v [folis::judge::sessions $e [ref_figures] 1.10]
        assert_eq [dict get $v swing status] fail "$name $kind $vec: swing"
        assert_match "^ss_025C_0v45 $vec: $kind of Y" [dict get $v swing reason] "$name $kind $vec"
        assert_eq [dict get $v delay status] cannot-run "$name $kind $vec: delay (the output switches, its FO4 failed)"
    }
}

# --- Per-cell lines and split -------------------------------------------------
set lab2 [folis::lab::load lab2]
# A record of lab2: every check passes on both cells, then SET (cell check
# status ...) changes some.
proc rec2 {set} {
    set res {}
    foreach cell {nand3_1 nor3_1} {
        foreach c {DRC LVS swing delay LEF} { dict set res $cell $c [folis::result $c pass "$cell $c ok"] }
    }
    foreach {cell c st} $set { dict set res $cell $c [folis::result $c $st "$cell $c $st"] }
    return [dict create lab lab2 dir /x/sub work /x/w report /x/w/report.txt results $res]
}
proc printed {rec} {
    set fh [file tempfile]
    set st [folis::gradebook::print $::lab2 $rec $fh]
    seek $fh 0
    set text [read $fh]
    close $fh
    return [list $st $text]
}
# {score max status} of CHECK CELL in the printed lines.
proc cell_line {out check cell} {
    if {![regexp -line "^$check +$cell +(\\S+)/(\\S+) +(\\S+)" $out -> s m st]} { error "no line for $check $cell in: $out" }
    return [list $s $m $st]
}
test one_line_per_check_and_cell_and_the_total {
    lassign [printed [rec2 {}]] st out
    assert_eq $st 0 exit
    foreach c {DRC LVS swing delay LEF} w {12.5 12.5 10 10 5} {
        foreach cell {nand3_1 nor3_1} {
            assert_eq [cell_line $out $c $cell] [list $w $w pass] "$c $cell"
        }
    }
    assert_eq [regexp -all -line {^(?:DRC|LVS|swing|delay|LEF) } $out] 10 "ten check lines"
    assert_match {(?n)^total  100/100$} $out total
    assert_match {could not run: none} $out
}
# Unequal results in both orders of the cells: nand3_1 fails LVS and delay
# could not run, nor3_1 fails DRC and swing; then the other way round. Each
# line carries its own cell's share and status; each check's status is the
# worst of its cells'.
test per_cell_split_unequal_both_orders {
    foreach {a b} {nand3_1 nor3_1 nor3_1 nand3_1} {
        set rec [rec2 [list $a LVS fail $a delay cannot-run $b DRC fail $b swing fail]]
        lassign [printed $rec] st out
        assert_eq $st 2 "exit ($a first)"
        assert_eq [cell_line $out LVS $a] {0 12.5 fail} "LVS $a"
        assert_eq [cell_line $out LVS $b] {12.5 12.5 pass} "LVS $b"
        assert_eq [cell_line $out DRC $a] {12.5 12.5 pass} "DRC $a"
        assert_eq [cell_line $out DRC $b] {0 12.5 fail} "DRC $b"
        assert_eq [cell_line $out swing $b] {0 10 fail} "swing $b"
        assert_eq [cell_line $out delay $a] {0 10 cannot-run} "delay $a"
        assert_eq [cell_line $out delay $b] {10 10 pass} "delay $b"
        assert_match {(?n)^total  55/100$} $out "total ($a first): 100 - 12.5 - 12.5 - 10 - 10"
        assert_match "(?n)^  delay $a: $a delay cannot-run\$" $out "the could-not-run list names the cell"
        set sc [folis::gradebook::score $::lab2 $rec]
        foreach {c want} {DRC fail LVS fail swing fail delay cannot-run LEF pass} {
            assert_eq [dict get $sc checks $c status] $want "$c status ($a first)"
        }
        assert_eq [dict get $sc checks delay score] 10.0 "delay score ($a first)"
    }
}

# --- Whole grades of the reference pair (Magic, Netgen, ngspice) ------------------
# The reference submission: cells/nand3_1 and cells/nor3_1's .mag and CDL in
# one folder; a planted case is a copy of it patched by
# tests/patches/PATCH.patch.
set cellsrc [file join [folis::rundir] scratch pair_src]
proc pair_source {} {
    file delete -force $::cellsrc
    file mkdir $::cellsrc
    foreach c {nand3_1 nor3_1} {
        foreach ext {mag cdl} {
            set f [file join $::T(root) cells $c folis__$c.$ext]
            if {![file exists $f]} { error "the reference cell file $f is missing" }
            file copy $f $::cellsrc
        }
    }
    return $::cellsrc
}
proc pair {tag {patch ""}} {
    set d [file join [scratch $tag] sub]
    if {$patch eq ""} {
        file copy [pair_source] $d
    } else {
        apply_patch $patch.patch [pair_source] $d
    }
    return $d
}
proc grade2 {dir args} { return [folis_cmd grade lab2 $dir {*}$args] }
proc total2 {out} {
    if {![regexp -line {^total +(\S+)/100$} $out -> t]} { error "no total in: $out" }
    return $t
}
# Asserts the status of every check and cell: WANT is {CHECK CELL STATUS ...};
# the lines not named must pass.
proc assert_cells {out want} {
    foreach c {DRC LVS swing delay LEF} {
        foreach cell {nand3_1 nor3_1} {
            set st pass
            foreach {wc wcell wst} $want { if {$wc eq $c && $wcell eq $cell} { set st $wst } }
            lassign [cell_line $out $c $cell] s m got
            assert_eq $got $st "$c $cell ([lindex [regexp -inline -line "^$c +$cell .*\$" $out] 0])"
        }
    }
}
# The delay line of CELL.
proc delay_line {out cell} { return [lindex [regexp -inline -line "^delay +$cell .*\$" $out] 0] }
# The whole delay reason of CELL from the grade's report.
proc delay_reason {out cell} {
    if {![regexp -line {^report: (.+)$} $out -> rep]} { error "no report line in: $out" }
    set t [folis::readfile $rep]
    set t [string range $t [string first "\n== delay:" $t] end]
    if {![regexp "\n-- $cell: \[^\n\]*\n(\[^\n\]*)" $t -> why]} { error "no delay reason of $cell in $rep" }
    return $why
}

# Every delay ratio of CELL to the reference, read from the measures the
# grade's sessions wrote (WORK/CELL/sim/CORNER/measures.tcl): a dict
# "LABEL EDGE at CORNER" -> ratio.
proc ratios {out cell} {
    if {![regexp -line {^work folder: (.+)$} $out -> w]} { error "no work folder line in: $out" }
    set ref [dict get [folis::lab::reference lab2] [folis::cellname $cell]]
    set r {}
    foreach c [folis::corners liberty] {
        set m [folis::lab::read_dict [file join $w $cell sim $c measures.tcl]]
        dict for {k v} [folis::lab::arc_delays $m] { dict set r "$k at $c" [expr {$v / [dict get $ref $c $k]}] }
    }
    return $r
}

test reference_pair_scores_100 {
    lassign [grade2 [pair refpair]] st out
    assert_eq $st 0 "exit status ($out)"
    assert_cells $out {}
    assert_eq [total2 $out] 100 total
    assert_match {could not run: none} $out
    foreach cell {nand3_1 nor3_1} {
        assert_match "slowest: \[ABC\]->Y (rise|fall) at (tt|ss)_025C_0v45, 1\\.000 x; 12 delays" [delay_line $out $cell] "$cell's delay line"
    }
}

# A series nfet of nand3_1 narrowed in the .mag only (the CDL keeps its
# width): LVS fails on nand3_1 alone; every other check of both cells passes.
test planted_lab2_nand3_series_nfet_narrow_mag_lvs_fails_on_nand3_1_alone {
    lassign [grade2 [pair lvsnarrow lab2_nand3_series_nfet_narrow_mag]] st out
    assert_eq $st 0 "exit status ($out)"
    assert_cells $out {LVS nand3_1 fail}
    assert_eq [total2 $out] 87.5 "total: 100 - nand3_1's LVS share"
}

# One input's devices made slower in the layout, its CDL matched (LVS
# passes): delay fails on that arc's edge alone, at the library corners,
# and every other arc, edge and check passes. Rise: nand3_1's A pfet, one of
# the parallel pull-ups, narrowed. Fall: nor3_1's B pull-down given a
# series pair of B nfets (its nfets are at the least width already; the
# patch's header says why this and not another change).
proc planted_delay {patch cell arc edge} {
    lassign [grade2 [pair $patch $patch]] st out
    assert_eq $st 0 "exit status ($out)"
    assert_cells $out [list delay $cell fail]
    assert_eq [total2 $out] 90 "total: 100 - $cell's delay share"
    set why [delay_reason $out $cell]
    assert_match "^slowest: [string map {> \\>} $arc] $edge at " $why "the slowest is the slowed arc's edge"
    # Every failure listed is that arc's edge.
    set listed [regexp -all -inline {[ABC]->Y (?:rise|fall) at [a-z]+_025C_0v45: } $why]
    assert {[llength $listed] >= 1} "failures listed: $why"
    foreach l $listed {
        assert_match "^[string map {> \\>} $arc] $edge at " $l "only $arc $edge fails: $why"
    }
    # By a clear margin: the slowed edge at least 1.20 x at each library
    # corner, every other arc and edge at most 1.06 x.
    dict for {k r} [ratios $out $cell] {
        if {[string match "$arc $edge at *" $k]} {
            assert {$r >= 1.20} "$k: [format %.3f $r] x, not past 1.10 x by a clear margin"
        } else {
            assert {$r <= 1.06} "$k: [format %.3f $r] x, not inside 1.10 x by a clear margin"
        }
    }
}
test "planted_lab2_nand3_pfet_a_narrow_delay_fails_on_A->Y_rise_alone" {
    planted_delay lab2_nand3_pfet_a_narrow nand3_1 A->Y rise
}
test "planted_lab2_nor3_nfet_b_slow_delay_fails_on_B->Y_fall_alone" {
    planted_delay lab2_nor3_nfet_b_slow nor3_1 B->Y fall
}
