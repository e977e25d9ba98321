# tests/test_liberty_arcs.tcl -- the Liberty of cells with several arcs
# (Folis library specification, §6): made-up measures of nand3_1, nor3_1
# (three arcs, no `when`) and xor2_1 (two arcs per input, one per state of
# the other, each with its `when`), written by tests/cases/measures/
# made_up_multi_arc.tcl. Each is written to Liberty with inv_1 (its FO1
# load), read back with folis::liberty::parse and compared with the
# measures; the Liberty gate (OpenSTA, Yosys, contents) is run on the
# files; wrong measures are refused by the writer and wrong `when`s in a
# written file fail the contents.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) tests liberty_cases.tcl]

set inv(tt) [fixture inv_1 tt_025C_0v45]
set inv(ss) [fixture inv_1 ss_025C_0v45]
foreach c {nand3_1 nor3_1} {
    foreach k {tt ss} { set fx($c,$k) [fixture $c ${k}_025C_0v45] }
}
set fx(xor2_1,tt) [fixture xor2_1 tt_025C_0v45]

# Writes a library of inv_1 and the measures MS at corner K (tt or ss) in
# scratch folder NAME; returns the file.
proc write_lib {name k ms} {
    set d [scratch $name]
    return [folis::liberty::write [file join $d folis__${k}_025C_0v45.lib] ${k}_025C_0v45 [list $::inv($k) {*}$ms]]
}
# The arc of measures M with related pin REL and `when` W.
proc arc_of {m rel w} {
    foreach a [dict get $m arcs] {
        if {[dict get $a related] eq $rel && [dict get $a when] eq $w} { return $a }
    }
    error "no arc $rel when '$w'"
}
# M with the arc REL when W replaced by the dict merge of it and CHANGES
# (CHANGES "" removes the arc).
proc with_arc {m rel w changes} {
    set out {}
    foreach a [dict get $m arcs] {
        if {[dict get $a related] eq $rel && [dict get $a when] eq $w} {
            if {$changes eq ""} continue
            set a [dict merge $a $changes]
        }
        lappend out $a
    }
    dict set m arcs $out
    return $m
}

set lib3(tt) [write_lib three_tt tt [list $fx(nand3_1,tt) $fx(nor3_1,tt)]]
set lib3(ss) [write_lib three_ss ss [list $fx(nand3_1,ss) $fx(nor3_1,ss)]]
set libx [write_lib xor tt [list $fx(xor2_1,tt)]]

foreach c {nand3_1 nor3_1} {
    test "$c: three timing and three internal_power groups (A, B, C, no when), pin capacitances of A, B, C, 8 leakage states, read back equal to the measures" [list apply {{c} {
        foreach k {tt ss} {
            set cd [dict get [folis::liberty::parse $::lib3($k)] cells folis__$c]
            set y [dict get $cd pins Y]
            assert_eq [lmap g [dict get $y timing] {dict get $g related_pin}] {A B C} "$k timing groups"
            assert_eq [lmap g [dict get $y internal_power] {dict get $g related_pin}] {A B C} "$k internal_power groups"
            assert_eq [lsort -unique [lmap g [dict get $y timing] {dict get $g when}]] {{}} "$k: no when"
            assert_eq [lsort -unique [lmap g [dict get $y timing] {dict get $g timing_sense}]] negative_unate "$k senses"
            foreach p {A B C} {
                set want [dict get $::fx($c,$k) pins $p capacitance]
                assert_near [dict get $cd pins $p capacitance] $want 1e-9 "$k pin $p capacitance"
            }
            assert_eq [llength [dict get $cd leakage]] 8 "$k leakage states"
            assert_eq [lsort [lmap e [dict get $cd leakage] {dict get $e when}]] \
                [lsort {!A&!B&!C !A&!B&C !A&B&!C !A&B&C A&!B&!C A&!B&C A&B&!C A&B&C}] "$k leakage whens"
            assert_eq [compare_to_fixture [folis::liberty::parse $::lib3($k)] $::fx($c,$k)] {} "$k differences"
        }
    }} $c]
}

test "xor2_1: two timing groups per input with their when and sense, read back equal to the measures" {
    set y [dict get [folis::liberty::parse $libx] cells folis__xor2_1 pins Y]
    set got [lmap g [dict get $y timing] {list [dict get $g related_pin] [dict get $g when] [dict get $g timing_sense]}]
    assert_eq $got {{A !B positive_unate} {A B negative_unate} {B !A positive_unate} {B A negative_unate}} "timing groups"
    set got [lmap g [dict get $y internal_power] {list [dict get $g related_pin] [dict get $g when]}]
    assert_eq $got {{A !B} {A B} {B !A} {B A}} "internal_power groups"
    assert_eq [compare_to_fixture [folis::liberty::parse $libx] $fx(xor2_1,tt)] {} "differences"
    assert_match {timing \(\) \{\n\s+related_pin : "A";\n\s+when : "B";\n\s+timing_sense : negative_unate;} \
        [folis::readfile $libx] "when written in the timing group"
}

test "compare_to_fixture tells the two arcs of one pin apart (their when swapped in the file)" {
    set t [folis::readfile $libx]
    set t [string map {{when : "!B";} {when : "@";} {when : "B";} {when : "!B";}} $t]
    set t [string map {{when : "@";} {when : "B";}} $t]
    set f [folis::writefile [file join [scratch xswap] folis__tt_025C_0v45.lib] $t]
    set d [compare_to_fixture [folis::liberty::parse $f] $fx(xor2_1,tt)]
    assert {"timing_sense" in $d && "cell_rise values" in $d} "swap not noticed: $d"
}

foreach {name lib} [list "nand3_1 and nor3_1, tt" $lib3(tt) "nand3_1 and nor3_1, ss" $lib3(ss) "xor2_1 (when on timing and internal_power)" $libx] {
    test "check: $name read by OpenSTA and Yosys without a warning, §6 contents complete" [list apply {{lib} {
        set r [folis::liberty::check $lib [file join [file dirname $lib] chk]]
        assert_eq [status_of $r] pass "status ([dict get $r reason])"
        assert_eq [folis::liberty::contents $lib] {} "contents"
    }} $lib]
}

# ------------------------------------------------------------- the writer refuses

test "writer: a when under which the output does not follow the input is refused" {
    set m [with_arc $fx(nand3_1,tt) A {} {when !B&C side {}}]
    expect_error {arc A -> Y: under when '!B&C' \(state !B&C\) the output does not follow A} { write_lib w1 tt [list $m] }
}

test "writer: a when whose states hold the other sense is refused" {
    set m [with_arc $fx(xor2_1,tt) A B {sense positive_unate side {}}]
    expect_error {when 'B': sense is positive_unate, but in state B the function A\^B makes it negative_unate} { write_lib w2 tt [list $m] }
}

test "writer: a state-dependent input with a state missing, or without when, is refused" {
    set m [with_arc $fx(xor2_1,tt) A B {}]
    expect_error {arc A -> Y: no arc for the state B \(the sense in A depends on the other inputs} { write_lib w3 tt [list $m] }
    set m [with_arc $fx(xor2_1,tt) A B {}]
    set m [with_arc $m A !B {when {} side {}}]
    expect_error {arc A -> Y: an arc without when, though the sense in A depends on the other inputs} { write_lib w4 tt [list $m] }
}

test "writer: two arcs of one pin need different states (a repeated when, or one without when)" {
    set m $fx(nand3_1,tt)
    dict lappend m arcs [arc_of $m A {}]
    expect_error {arc A -> Y: an arc without when beside 1 other arcs of A} { write_lib w5 tt [list $m] }
    set m [with_arc $fx(xor2_1,tt) A B {when {B&1}}]
    dict lappend m arcs [dict merge [arc_of $fx(xor2_1,tt) A B] {when B}]
    expect_error {when 'B' names the state B, which another arc's when of A also names} { write_lib w6 tt [list $m] }
}

test "writer: a when naming the related pin, or a missing arc, is refused" {
    set m [with_arc $fx(nand3_1,tt) A {} {when A&B&C side {}}]
    expect_error {when 'A&B&C' names A, not another input than A} { write_lib w7 tt [list $m] }
    set m [with_arc $fx(nand3_1,tt) C {} {}]
    expect_error {arc C -> Y: no arc, though the function !\(A&B&C\) depends on C} { write_lib w8 tt [list $m] }
}

test "writer: a when that names a state which lets the input through is written" {
    set m [with_arc $fx(nand3_1,tt) A {} {when B&C}]
    set f [write_lib w9 tt [list $m]]
    set y [dict get [folis::liberty::parse $f] cells folis__nand3_1 pins Y]
    assert_eq [lmap g [dict get $y timing] {dict get $g when}] {B&C {} {}} "whens"
    assert_eq [status_of [folis::liberty::check $f [file join [file dirname $f] chk]]] pass "check"
}

test "writer: a side vector that does not let the input through, or is not a state of the when, is refused" {
    set m [with_arc $fx(nand3_1,tt) A {} {side {B 0 C 1}}]
    expect_error {arc A -> Y: with its side \{B 0 C 1\} the output does not follow A} { write_lib w10 tt [list $m] }
    set m [with_arc $fx(xor2_1,tt) A B {side {B 0}}]
    expect_error {arc A -> Y when B: its side \{B 0\} is not a state of its when 'B'} { write_lib w11 tt [list $m] }
    set m [with_arc $fx(nand3_1,tt) A {} {side {B 1}}]
    expect_error {side \{B 1\} does not give the other inputs \(B, C\) one value each} { write_lib w12 tt [list $m] }
}

test "writer: leakage of 7 of the 8 states is refused" {
    set m $fx(nand3_1,tt)
    dict set m leakage [lrange [dict get $m leakage] 1 end]
    expect_error {leakage has 7 input states of 8} { write_lib w13 tt [list $m] }
}

# ------------------------------------------------------------- contents of a written file

# The gate on LIB's text edited by MAP inside pin Y of CELL.
proc check_y_edit {name lib cell map} {
    return [check_text $name [pin_edit [folis::readfile $lib] $cell Y $map]]
}

test "contents: a wrong when on the timing group of A fails the check" {
    set r [check_y_edit wrongwhen $lib3(tt) folis__nand3_1 [list \
        "related_pin : \"A\";\n                timing_sense" "related_pin : \"A\";\n                when : \"!B&C\";\n                timing_sense"]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {folis__nand3_1 arc A -> Y: under when '!B&C' \(state !B&C\) the output does not follow A} [dict get $r reason] reason
    # Its internal_power group keeps no when: the two no longer pair.
    assert {[lsearch -glob [dict get $r problems] "*arc A -> Y when !B&C: 0 internal_power groups with its related_pin and when*"] >= 0} \
        "unpaired internal_power: [dict get $r problems]"
}

test "contents: the when of one xor2_1 timing group turned to the other state fails" {
    set r [check_y_edit xorwhen $libx folis__xor2_1 [list \
        "related_pin : \"A\";\n                when : \"B\";\n                timing_sense" "related_pin : \"A\";\n                when : \"!B\";\n                timing_sense"]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    set p [dict get $r problems]
    assert {[lsearch -glob $p "*when '!B': sense is negative_unate, but in state !B the function A^B makes it positive_unate*"] >= 0} "sense: $p"
}

test "contents: a timing group of xor2_1 removed leaves its state without an arc" {
    set t [folis::readfile $libx]
    set a [string first "timing () \{\n                related_pin : \"B\";\n                when : \"A\";" $t]
    assert {$a > 0} "group found"
    set b [string first "internal_power () \{" $t $a]
    set t [string replace $t $a [expr {$b - 1}] ""]
    set r [check_text xorgone $t]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {folis__xor2_1 arc B -> Y: no arc for the state A} [dict get $r reason] reason
}

test "contents: a timing_sense that contradicts the function on nor3_1's C fails" {
    set t [folis::readfile $lib3(tt)]
    set r [check_y_edit nor3sense $lib3(tt) folis__nor3_1 [list \
        "related_pin : \"C\";\n                timing_sense : negative_unate;" "related_pin : \"C\";\n                timing_sense : positive_unate;"]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {folis__nor3_1 arc C -> Y: sense is positive_unate, but the function !\(A\|B\|C\) makes it negative_unate} [dict get $r reason] reason
}

# The characteriser sets each arc's slew index from that arc's own
# transitions, so the arcs of one output may have different grids.
test "writer: arcs of one output on different slew indices; the output's limits are the greatest over its arcs" {
    set m [with_arc $fx(nand3_1,tt) B {} {slews {12 40 160 640 2560}}]
    set m [with_arc $m C {} {slews {10 40 160 640 2000}}]
    set f [write_lib grids tt [list $m]]
    set cd [dict get [folis::liberty::parse $f] cells folis__nand3_1]
    assert_eq [lmap g [dict get $cd pins Y timing] {lindex [dict get $g cell_rise index_1] 0}] {10.0 12.0 10.0} "first slews"
    assert_near [dict get $cd pins Y max_transition] 2560 1e-9 "output max_transition: the greatest over the arcs"
    assert_near [dict get $cd pins C max_transition] 2000 1e-9 "input C max_transition: its own arc's"
    assert_eq [compare_to_fixture [folis::liberty::parse $f] $m] {} "differences"
    set r [folis::liberty::check $f [file join [file dirname $f] chk]]
    assert_eq [status_of $r] pass "status ([dict get $r reason])"
}
