# test_swing.tcl -- the swing gate (lib/folis/swing.tcl; Folis library
# specification, §5.3) on planted measures dicts: no ngspice is run here.
# The gate on real sessions: test_spice.tcl (reference inv_1, widened PMOS)
# and test_spice_partial.tcl (removed contacts).
source [file join [file dirname [info script]] lib.tcl]

set corners [folis::corners swing]

# A planted measures dict for corner C: Y at A=0 is VOH, at A=1 VOL (volts).
proc planted {c voh vol} {
    return [dict create cell folis__inv_1 corner $c vdd 0.45 \
        swing [list [dict create inputs {A 0} outputs [list Y $voh]] \
                    [dict create inputs {A 1} outputs [list Y $vol]]] \
        pins {A {direction input} Y {direction output function {!A}}}]
}
# Four corners passing (VOH 99 %, VOL 1 %), one corner replaced.
proc planted_all {{bad {}} {voh 0.4455} {vol 0.0045}} {
    set out {}
    foreach c [folis::corners swing] {
        if {$c eq $bad} { lappend out [planted $c $voh $vol] } else { lappend out [planted $c 0.4455 0.0045] }
    }
    return $out
}

# ---------------------------------------------------------------- the swing judge

test swing_planted_all_pass {
    set r [folis::spice::swing_verdict [planted_all]]
    assert_eq [dict get $r status] pass "four passing corners"
}

foreach c $corners {
    test swing_vol_just_past_10pct_fails_at_$c [list apply {{c} {
        # 0.04505 V = 10.01 % of 0.45 V
        set r [folis::spice::swing_verdict [planted_all $c 0.4455 0.04505]]
        assert_eq [dict get $r status] fail "VOL 10.01 % at $c"
        assert_match "^$c A=1: VOL of Y is 10.01 %" [dict get $r reason] "reason names the corner"
        foreach o [folis::corners swing] {
            if {$o ne $c} { assert {[string first $o [dict get $r reason]] < 0} "$o passed, so it is not named" }
        }
    }} $c]
    test swing_voh_just_past_90pct_fails_at_$c [list apply {{c} {
        # 0.40495 V = 89.99 % of 0.45 V
        set r [folis::spice::swing_verdict [planted_all $c 0.40495 0.0045]]
        assert_eq [dict get $r status] fail "VOH 89.99 % at $c"
        assert_match "^$c A=0: VOH of Y is 89.99 %" [dict get $r reason] "reason names the corner"
    }} $c]
}

test swing_vol_just_inside_10pct_passes {
    set r [folis::spice::swing_verdict [planted_all fs_025C_0v45 0.4455 0.04495]]
    assert_eq [dict get $r status] pass "VOL 9.99 %"
}
test swing_voh_just_inside_90pct_passes {
    set r [folis::spice::swing_verdict [planted_all sf_025C_0v45 0.40505 0.0045]]
    assert_eq [dict get $r status] pass "VOH 90.01 %"
}
test swing_missing_corner_cannot_run {
    set l [lrange [planted_all] 0 2]
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r status] cannot-run
    assert_match [lindex $corners 3] [dict get $r reason] "names the missing corner"
}
test swing_empty_list_cannot_run {
    assert_eq [dict get [folis::spice::swing_verdict {}] status] cannot-run
}
test swing_garbled_value_cannot_run {
    set l [planted_all]
    lset l 1 [planted [lindex $corners 1] 0.4455 0.0x45]
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r status] cannot-run
    assert_match "not a number" [dict get $r reason]
}
test swing_no_swing_rows_cannot_run {
    set l [planted_all]
    lset l 2 [dict remove [lindex $l 2] swing]
    assert_eq [dict get [folis::spice::swing_verdict $l] status] cannot-run
}
test swing_no_function_cannot_run {
    set l [planted_all]
    set x [lindex $l 0]
    dict set x pins {A {direction input} Y {direction output}}
    lset l 0 $x
    assert_eq [dict get [folis::spice::swing_verdict $l] status] cannot-run
}

# Worst VOL is the greatest, worst VOH the least, whatever the order.
test swing_worst_values_both_orders {
    set a [planted tt_025C_0v45 0.4410 0.0135]   ;# VOH 98 %, VOL 3 %
    set b [planted ss_025C_0v45 0.4320 0.0225]   ;# VOH 96 %, VOL 5 %
    set rest [lrange [planted_all] 2 3]
    foreach order [list [list $a $b] [list $b $a]] {
        set r [folis::spice::swing_verdict [concat $order $rest]]
        assert_eq [dict get $r status] pass
        assert_eq [dict get $r worst_vol corner] ss_025C_0v45 "worst VOL corner"
        assert_near [dict get $r worst_vol frac] 0.05 1e-9 "worst VOL"
        assert_eq [dict get $r worst_voh corner] ss_025C_0v45 "worst VOH corner"
        assert_near [dict get $r worst_voh frac] 0.96 1e-9 "worst VOH"
    }
}
# Within one corner, between vectors (the expected level comes from the
# function in the measures): a NOR2's three VOL vectors and a NAND2's three
# VOH vectors, unequal, rows in both orders.
test swing_worst_between_vectors_both_orders {
    set nor {{inputs {A 0 B 0} outputs {Y 0.44}} {inputs {A 0 B 1} outputs {Y 0.009}}
             {inputs {A 1 B 0} outputs {Y 0.018}} {inputs {A 1 B 1} outputs {Y 0.0045}}}
    set nand {{inputs {A 0 B 0} outputs {Y 0.44}} {inputs {A 0 B 1} outputs {Y 0.43}}
              {inputs {A 1 B 0} outputs {Y 0.435}} {inputs {A 1 B 1} outputs {Y 0.0045}}}
    foreach {rows fn} [list $nor {!(A|B)} $nand {!(A&B)}] {
        foreach order [list $rows [lreverse $rows]] {
            set l {}
            foreach c $::corners {
                lappend l [dict create corner $c vdd 0.45 swing $order \
                    pins [list A {direction input} B {direction input} Y [list direction output function $fn]]]
            }
            set r [folis::spice::swing_verdict $l]
            assert_eq [dict get $r status] pass
            if {$fn eq "!(A|B)"} {
                assert_near [dict get $r worst_vol frac] [expr {0.018 / 0.45}] 1e-9 "NOR worst VOL is the greatest"
                assert_eq [dict get $r worst_vol vector] A=1,B=0
            } else {
                assert_near [dict get $r worst_voh frac] [expr {0.43 / 0.45}] 1e-9 "NAND worst VOH is the least"
                assert_eq [dict get $r worst_voh vector] A=0,B=1
            }
        }
    }
}

# Sets KEY... to VALUE in the dict at index I of the list in variable LV.
proc dset {lv i args} {
    upvar 1 $lv l
    set m [lindex $l $i]
    dict set m {*}$args
    lset l $i $m
}
# Sets the outputs of row R of the swing of the dict at index I.
proc rset {lv i r outs} {
    upvar 1 $lv l
    set rows [dict get [lindex $l $i] swing]
    lset rows $r [dict replace [lindex $rows $r] outputs $outs]
    dset l $i swing $rows
}
proc rowset {lv i r row} {
    upvar 1 $lv l
    set rows [dict get [lindex $l $i] swing]
    lset rows $r $row
    dset l $i swing $rows
}

# ---------------------------------------------------------------- every vector, output, corner

# A two-input NAND at every corner: rows of all four vectors, levels passing
# (VOH 99 %, VOL 1 %); BAD {corner C vector {A a B b} level V} replaces one.
proc nand_rows {{bad {}}} {
    set out {}
    foreach c [folis::corners swing] {
        set rows {}
        foreach vec [folis::bool::vectors {A B}] {
            set y [expr {([dict get $vec A] && [dict get $vec B]) ? 0.0045 : 0.4455}]
            if {$bad ne "" && [dict get $bad corner] eq $c && [dict get $bad vector] eq $vec} { set y [dict get $bad level] }
            lappend rows [dict create inputs $vec outputs [list Y $y]]
        }
        lappend out [dict create cell folis__nand2_1 corner $c vdd 0.45 swing $rows \
            pins {A {direction input} B {direction input} Y {direction output function {!(A&B)}}}]
    }
    return $out
}
proc status_of {l} { return [dict get [folis::spice::swing_verdict $l] status] }
proc refused {l pattern {what ""}} {
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r status] cannot-run "$what ([dict get $r reason])"
    assert_match $pattern [dict get $r reason] "$what: reason"
}

test swing_nand_all_pass { assert_eq [status_of [nand_rows]] pass }

# Today's hole, closed: a missing A=1 row at all four corners passed.
test swing_missing_vector_at_every_corner_cannot_run {
    set l {}
    foreach m [planted_all] {
        dict set m swing [lrange [dict get $m swing] 0 0]
        lappend l $m
    }
    refused $l {tt_025C_0v45: no level for vector\(s\) A=1 } "A=1 removed everywhere"
}
test swing_missing_vector_at_one_corner_cannot_run {
    set l [nand_rows]
    set m [lindex $l 2]
    dict set m swing [lreplace [dict get $m swing] 1 1]
    lset l 2 $m
    refused $l {sf_025C_0v45: no level for vector\(s\) A=0,B=1 } "one NAND vector removed at sf"
}
test swing_empty_outputs_cannot_run {
    set l {}
    foreach m [planted_all] {
        set rows {}
        foreach row [dict get $m swing] { dict set row outputs {}; lappend rows $row }
        dict set m swing $rows
        lappend l $m
    }
    refused $l {A=0: no level of output Y} "empty outputs dicts"
}
test swing_one_output_missing_in_one_row_cannot_run {
    # A cell with two outputs (Y = !A, X = A): X missing from one row at ss.
    set l {}
    foreach c $corners {
        set rows [list {inputs {A 0} outputs {Y 0.4455 X 0.0045}} {inputs {A 1} outputs {Y 0.0045 X 0.4455}}]
        if {$c eq "ss_025C_0v45"} { lset rows 1 {inputs {A 1} outputs {Y 0.0045}} }
        lappend l [dict create corner $c vdd 0.45 swing $rows \
            pins {A {direction input} X {direction output function A} Y {direction output function {!A}}}]
    }
    refused $l {ss_025C_0v45 A=1: no level of output X} "X missing at ss A=1"
    rowset l 1 1 {inputs {A 1} outputs {Y 0.0045 X 0.4455}}
    assert_eq [status_of $l] pass "the same with X back"
}
test swing_no_output_pin_cannot_run {
    set l {}
    foreach m [planted_all] { dict set m pins {A {direction input}}; lappend l $m }
    refused $l {name no output} "pins without an output"
}
test swing_duplicate_vector_cannot_run {
    set l [nand_rows]
    set m [lindex $l 0]
    dict set m swing [concat [dict get $m swing] [lrange [dict get $m swing] 3 3]]
    lset l 0 $m
    refused $l {tt_025C_0v45: vector A=1,B=1 is measured twice} "A=1,B=1 twice"
    # The same vector written with its inputs in the other order is the same vector.
    set l [nand_rows]
    set m [lindex $l 0]
    dict set m swing [concat [dict get $m swing] [list {inputs {B 1 A 1} outputs {Y 0.0045}}]]
    lset l 0 $m
    refused $l {vector A=1,B=1 is measured twice} "B=1,A=1 after A=1,B=1"
}
test swing_extra_output_cannot_run {
    set l [planted_all]
    rowset l 3 1 {inputs {A 1} outputs {Y 0.0045 Z 0.3}}
    refused $l {fs_025C_0v45 A=1: a level of Z, which is not an output pin} "row with Z"
}
test swing_levels_not_finite_numbers_cannot_run {
    foreach v {{} abc 0x10 Inf -Inf NaN 1e400 {0.1 0.2} 0.0x45} {
        set l [planted_all]
        rowset l 1 1 [list inputs {A 1} outputs [list Y $v]]
        refused $l {ss_025C_0v45 A=1: Y is not a number} "level '$v'"
    }
}
test swing_rows_disagreeing_with_pins_cannot_run {
    # An input the pins do not have, an input missing, a value other than 0/1.
    set l [planted_all]
    rowset l 0 0 {inputs {A 0 B 1} outputs {Y 0.4455}}
    refused $l {sets the inputs \{A B\}, but the measures' input pins are A} "row with B"
    set l [nand_rows]
    rowset l 0 0 {inputs {A 0} outputs {Y 0.4455}}
    refused $l {sets the inputs A, but the measures' input pins are \{A B\}} "row without B"
    set l [planted_all]
    rowset l 0 0 {inputs {A 2} outputs {Y 0.4455}}
    refused $l {sets input A to '2'} "A=2"
    set l [planted_all]
    rowset l 0 0 {inputs {A 0} outputs}
    refused $l {is not \{inputs} "a row without its outputs' list"
}
test swing_pins_differ_between_corners_cannot_run {
    set l [planted_all]
    set m [lindex $l 2]
    dict set m pins {A {direction input} Y {direction output function {A}}}
    lset l 2 $m
    refused $l {sf_025C_0v45: the measures' pins .* differ from those of tt_025C_0v45} "Y = A at sf"
}
test swing_function_naming_a_non_input_cannot_run {
    set l {}
    foreach m [planted_all] { dict set m pins {A {direction input} Y {direction output function {!(A&B)}}}; lappend l $m }
    refused $l {names B, which is not an input pin} "function names B"
}
test swing_pin_direction_unknown_cannot_run {
    set l {}
    foreach m [planted_all] { dict set m pins {A {direction inout} Y {direction output function {!A}}}; lappend l $m }
    refused $l {pin A has direction 'inout'} "inout"
}
test swing_corner_twice_or_unknown_cannot_run {
    set l [planted_all]
    refused [concat $l [lrange $l 1 1]] {two measures dicts for corner ss_025C_0v45} "ss twice"
    refused [concat $l [list [planted tt_025C_0v30 0.4455 0.0045]]] {corner 'tt_025C_0v30', which is not a corner of §4} "a corner outside §4"
}
test swing_vdd_other_than_the_corners_cannot_run {
    set l [planted_all]
    dset l 1 vdd 0.30
    refused $l {ss_025C_0v45: the measures' vdd is 0.30 V, §4's ss_025C_0v45 is at 0.45 V} "vdd 0.30 at ss"
}

# One vector failing at one corner while every other vector and corner
# passes: VOL (A=1,B=1) and VOH (A=0,B=1), each corner in turn.
foreach c $corners {
    test swing_nand_one_vector_vol_fails_at_$c [list apply {{c} {
        set r [folis::spice::swing_verdict [nand_rows [list corner $c vector {A 1 B 1} level 0.04505]]]
        assert_eq [dict get $r status] fail "A=1,B=1 VOL 10.01 % at $c"
        assert_eq [dict get $r reason] "$c A=1,B=1: VOL of Y is 10.01 % of VDD, above 10.0 %" "only that vector and corner named"
        assert_eq [dict get $r worst_vol corner] $c
        assert_eq [dict get $r worst_vol vector] A=1,B=1
    }} $c]
    test swing_nand_one_vector_voh_fails_at_$c [list apply {{c} {
        set r [folis::spice::swing_verdict [nand_rows [list corner $c vector {A 0 B 1} level 0.40495]]]
        assert_eq [dict get $r status] fail "A=0,B=1 VOH 89.99 % at $c"
        assert_eq [dict get $r reason] "$c A=0,B=1: VOH of Y is 89.99 % of VDD, below 90.0 %" "only that vector and corner named"
        assert_eq [dict get $r worst_voh corner] $c
        assert_eq [dict get $r worst_voh vector] A=0,B=1
    }} $c]
}
test swing_nand_one_vector_just_inside_passes {
    assert_eq [status_of [nand_rows {corner fs_025C_0v45 vector {A 1 B 1} level 0.04495}]] pass "VOL 9.99 %"
    assert_eq [status_of [nand_rows {corner sf_025C_0v45 vector {A 1 B 0} level 0.40505}]] pass "VOH 90.01 %"
}

# Worst values between corners on a NAND, corners in both orders and rows
# in both orders: the greatest VOL and the least VOH are picked.
test swing_worst_nand_between_corners_both_orders {
    set base [nand_rows]
    rset base 0 3 {Y 0.0135}     ;# tt A=1,B=1 VOL 3 %
    rset base 3 3 {Y 0.0225}     ;# fs A=1,B=1 VOL 5 %
    rset base 0 0 {Y 0.4320}     ;# tt A=0,B=0 VOH 96 %
    rset base 3 1 {Y 0.4410}     ;# fs A=0,B=1 VOH 98 %
    set a [lindex $base 0]; set b [lindex $base 3]
    set mid [lrange $base 1 2]
    foreach l [list [concat [list $a] $mid [list $b]] [concat [list $b] $mid [list $a]]] {
        foreach rev {0 1} {
            if {$rev} { set l [lmap m $l {dict set m swing [lreverse [dict get $m swing]]; set m}] }
            set r [folis::spice::swing_verdict $l]
            assert_eq [dict get $r status] pass
            assert_eq [lrange [dict get $r worst_vol] 0 5] {corner fs_025C_0v45 vector A=1,B=1 output Y} "worst VOL"
            assert_near [dict get $r worst_vol frac] 0.05 1e-9 "worst VOL"
            assert_eq [lrange [dict get $r worst_voh] 0 5] {corner tt_025C_0v45 vector A=0,B=0 output Y} "worst VOH"
            assert_near [dict get $r worst_voh frac] 0.96 1e-9 "worst VOH"
        }
    }
}

# A cell without inputs (a tie cell: HI = 1, LO = 0) has one vector.
test swing_tie_cell_one_vector {
    set l {}
    foreach c $corners {
        lappend l [dict create corner $c vdd 0.45 swing {{inputs {} outputs {HI 0.45 LO 0.0}}} \
            pins {HI {direction output function 1} LO {direction output function 0}}]
    }
    assert_eq [status_of $l] pass "HI at VDD, LO at 0"
    rset l 2 0 {HI 0.40 LO 0.0}
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r reason] "sf_025C_0v45 -: VOH of HI is 88.89 % of VDD, below 90.0 %"
}

# What run_jobs returns for a partial session (cell corner process temp vdd
# netlist units swing pins leakage cell_leakage) is judged like a full one.
test swing_partial_measures_judged {
    set l {}
    foreach m [planted_all fs_025C_0v45 0.45 0.45] {
        lappend l [dict merge $m {process x temp 25 netlist n units {} leakage {} cell_leakage 0}]
    }
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r status] fail
    assert_match {^fs_025C_0v45 A=1: VOL of Y is 100.00 % of VDD, above 10.0 %$} [dict get $r reason]
}
