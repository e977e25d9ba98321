# tests/test_liberty_limits.tcl -- the limits a Folis Liberty derives from
# its slew indices (Folis library specification, §6): max_transition of
# outputs and inputs, default_max_transition, the slew index's first point
# against the library's fastest FO1 output transition, and the header's
# internal-power convention. Written from the made-up measures of
# tests/cases/measures; the gate (OpenSTA, Yosys, contents) is run on the
# written and edited files.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) tests liberty_cases.tcl]

set tt [fixture inv_1 tt_025C_0v45]
set ttlib [write_one [scratch written] $tt]
set tttext [folis::readfile $ttlib]

# The arcs of M with every slew times F (rows unchanged).
proc scale_slews {m f} {
    dict set m arcs [lmap a [dict get $m arcs] {
        dict set a slews [lmap x [dict get $a slews] {expr {$x * $f}}]
    }]
    return $m
}
# The arcs of M with every rise/fall_transition value times F.
proc scale_transitions {m f} {
    dict set m arcs [lmap a [dict get $m arcs] {
        foreach t {rise_transition fall_transition} {
            dict set a $t [lmap r [dict get $a $t] {lmap x $r {expr {$x * $f}}}]
        }
        set a
    }]
    return $m
}
proc lib_of {name ms} {
    return [folis::liberty::write [file join [scratch $name] folis__tt_025C_0v45.lib] tt_025C_0v45 $ms]
}

# ------------------------------------------------------------- max_transition

test "written: max_transition of input A and of output Y, and default_max_transition, are the last slew index" {
    set p [folis::liberty::parse $ttlib]
    assert_near [dict get $p cells folis__inv_1 pins A max_transition] 2560 1e-9 "input A"
    assert_near [dict get $p cells folis__inv_1 pins Y max_transition] 2560 1e-9 "output Y"
    assert_near [dict get $p attributes default_max_transition] 2560 1e-9 default_max_transition
    assert_eq [folis::liberty::contents $ttlib] {} "contents problems"
}

test "input max_transition: the least last slew over its arcs, unequal arcs in both orders" {
    set a1 {related A slews {10 40 2560}}
    set a2 {related A slews {5 20 1280}}
    set b1 {related B slews {10 40 640}}
    assert_eq [folis::liberty::input_max_transitions [list $a1 $a2 $b1]] {A 1280 B 640} "A's 1280 arc last"
    assert_eq [folis::liberty::input_max_transitions [list $b1 $a2 $a1]] {B 640 A 1280} "A's 1280 arc first"
    # The greatest of each arc's slews, whatever their order.
    assert_eq [folis::liberty::input_max_transitions [list {related A slews {2560 10 40}}]] {A 2560} "unsorted slews"
}

test "default_max_transition: the least greatest slew of the library's cells, unequal cells in both orders" {
    set n [scale_slews [fixture nand2_1 tt_025C_0v45] 0.5]
    foreach {name ms} [list inv_first [list $tt $n] nand_first [list $n $tt]] {
        set p [folis::liberty::parse [lib_of dmt_$name $ms]]
        assert_near [dict get $p attributes default_max_transition] 1280 1e-9 "default ($name)"
        assert_near [dict get $p cells folis__inv_1 pins A max_transition] 2560 1e-9 "inv_1 A ($name)"
        assert_near [dict get $p cells folis__nand2_1 pins B max_transition] 1280 1e-9 "nand2_1 B ($name)"
    }
    assert_eq [folis::liberty::default_max_transition {2560 1280 5120}] 1280 "unsorted list"
}

# The gate on edited copies: each limit just past on each side, removed, and
# the greatest in place of the least (or the least in place of the greatest).
foreach {name pin from to pattern} {
    y_just_below   Y "max_transition : 2560;" "max_transition : 2559.99;" {folis__inv_1 pin Y: max_transition is 2559.99, the greatest index}
    y_least        Y "max_transition : 2560;" "max_transition : 10;"      {folis__inv_1 pin Y: max_transition is 10}
    a_just_below   A "max_transition : 2560;" "max_transition : 2559.99;" {folis__inv_1 pin A: max_transition is 2559.99}
    a_just_above   A "max_transition : 2560;" "max_transition : 2560.01;" {folis__inv_1 pin A: max_transition is 2560.01}
    a_least        A "max_transition : 2560;" "max_transition : 10;"      {folis__inv_1 pin A: max_transition is 10}
    a_removed      A "max_transition : 2560;" ""                          {folis__inv_1 pin A: no max_transition}
} {
    test "check fails: max_transition of pin $pin edited ($name)" [list apply {{name pin from to pattern} {
        set r [check_text $name [pin_edit $::tttext folis__inv_1 $pin [list $from $to]]]
        assert_eq [status_of $r] fail "status ([dict get $r reason])"
        assert_match $pattern [dict get $r reason] reason
    }} $name $pin $from $to $pattern]
}
foreach {name to pattern} {
    just_below "default_max_transition : 2559.99;" {default_max_transition is 2559.99}
    just_above "default_max_transition : 2560.01;" {default_max_transition is 2560.01}
    removed    ""                                  {library: no default_max_transition}
} {
    test "check fails: default_max_transition edited ($name)" [list apply {{name to pattern} {
        set t [string map [list "default_max_transition : 2560;" $to] $::tttext]
        assert {$t ne $::tttext} "the edit changed nothing"
        set r [check_text dmt_$name $t]
        assert_eq [status_of $r] fail "status ([dict get $r reason])"
        assert_match $pattern [dict get $r reason] reason
    }} $name $to $pattern]
}
test "check fails: default_max_transition the greatest of two cells' last slews in place of the least" {
    set f [lib_of dmt_two [list $tt [scale_slews [fixture nand2_1 tt_025C_0v45] 0.5]]]
    set t [folis::readfile $f]
    assert_eq [folis::liberty::contents $f] {} "the written two-cell library"
    set t2 [string map {"default_max_transition : 1280;" "default_max_transition : 2560;"} $t]
    assert {$t2 ne $t} "the edit changed nothing"
    set r [check_text dmt_greatest $t2]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {default_max_transition is 2560, the least greatest slew index of the library's tables is 1280} [dict get $r reason] reason
}
test "check fails: input max_transition the greatest of its arcs' last slews in place of the least" {
    # nand2_1's two arcs to Y share one grid, so a library where pin A of
    # nand2_1 reads 2 x its own last slew stands for "the other arc's".
    set f [lib_of inmt_two [list $tt [scale_slews [fixture nand2_1 tt_025C_0v45] 0.5]]]
    set r [check_text inmt_greatest [pin_edit [folis::readfile $f] folis__nand2_1 A {"max_transition : 1280;" "max_transition : 2560;"}]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {folis__nand2_1 pin A: max_transition is 2560} [dict get $r reason] reason
}

# ------------------------------------------------------------- slew index

# inv_1's fastest FO1 transition in the made-up measures: fall_transition
# row 1 read at its pin A capacitance 0.00089 pF between loads 0.0005 and
# 0.0015: 29.9687 + (53.0312 - 29.9687) x 0.39 = 38.9631 ns.
set fast 38.9631
test "slew index: the writer states the fastest FO1 transition it checked against" {
    assert_match "read from the transition tables at that load: $::fast ns\\s+\\* \\(folis__inv_1 arc A -> Y, fall_transition\\)" $::tttext header
}
proc first_slew {m s} {
    set a [arc0 $m]
    dict set a slews [lreplace [dict get $a slews] 0 0 $s]
    return [set_arc0 $m $a]
}
test "slew index: a first point just below the fastest FO1 transition is written" {
    write_one [scratch first_in] [first_slew $tt 38.96]
}
test "slew index: a first point just above the fastest FO1 transition is refused, naming cell, arc and corner" {
    set code [catch {write_one [scratch first_out] [first_slew $tt 38.97]} res opt]
    assert_eq $code 1 "write must fail"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} errorcode
    assert_match {folis__inv_1 arc A -> Y at tt_025C_0v45: the first slew index 38.97 ns lies above the fastest 10-90 % output transition at FO1 \(0.00089 pF\) of the library, 38.9631 ns} $res message
}
test "slew index: one cell past the rule while the other passes is named" {
    # nand2_1's arcs (one grid for its output) start at 39 ns; inv_1's at 10 ns.
    set n [fixture nand2_1 tt_025C_0v45]
    dict set n arcs [lmap a [dict get $n arcs] {
        dict set a slews [lreplace [dict get $a slews] 0 0 39]
    }]
    foreach {name ms} [list inv_first [list $::tt $n] nand_first [list $n $::tt]] {
        set code [catch {lib_of one_cell_$name $ms} res]
        assert_eq $code 1 "write must fail ($name)"
        assert_match {folis__nand2_1 arc [AB] -> Y at tt_025C_0v45: the first slew index 39 ns} $res "message ($name)"
    }
}
test "slew index: another cell faster at FO1 makes inv_1's first point too high (across the library)" {
    # buf_2's transitions at a fifth: its FO1 transition is the library's fastest.
    set b [scale_transitions [fixture buf_2 tt_025C_0v45] 0.2]
    foreach {name ms} [list inv_first [list $tt $b] buf_first [list $b $tt]] {
        set code [catch {lib_of faster_$name $ms} res]
        assert_eq $code 1 "write must fail ($name)"
        assert_match {folis__(inv_1|buf_2) arc A -> Y at tt_025C_0v45: the first slew index 10 ns lies above .* ns \(folis__buf_2 arc A -> Y, } $res "message ($name)"
    }
}
test "slew index: the fastest FO1 transition is the least of unequal tables, in both orders" {
    set t1 {cell c1 arc {A -> Y} kind rise_transition slews {5 50} loads {1 2} values {{20 30} {40 50}}}
    set t2 {cell c2 arc {A -> Y} kind fall_transition slews {5 50} loads {1 2} values {{10 12} {15 16}}}
    foreach order [list [list $t1 $t2] [list $t2 $t1]] {
        set r [folis::liberty::slew_floor_check $order 1.5 tt]
        assert_near [dict get $r fastest value] 11 1e-9 "fastest"
        assert_eq [dict get $r fastest cell] c2 "fastest cell"
        assert_eq [dict get $r problems] {} problems
    }
    # The fastest is taken over every row: a table whose second row is the faster.
    set t3 {cell c3 arc {A -> Y} kind rise_transition slews {5 50} loads {1 2} values {{20 30} {8 9}}}
    set r [folis::liberty::slew_floor_check [list $t1 $t3] 1.5 tt]
    assert_near [dict get $r fastest value] 8.5 1e-9 "fastest from row 2"
    assert_eq [llength [dict get $r problems]] 0 "first slew 5 <= 8.5"
    set t4 [dict replace $t1 slews {9 50}]
    set r [folis::liberty::slew_floor_check [list $t4 $t3] 1.5 tt]
    assert_match {c1 arc A -> Y at tt: the first slew index 9 ns} [lindex [dict get $r problems] 0] "problem"
}
test "slew index could not run: no folis__inv_1 in the library" {
    set code [catch {lib_of noinv [list [fixture nand2_1 tt_025C_0v45]]} res opt]
    assert_eq $code 1 "write must fail"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} errorcode
    assert_match {the library has no folis__inv_1} $res message
}
test "slew index: an FO1 load 5 % below the least load is read by extrapolation, 11 % below cannot be read" {
    set m $tt
    dict set m pins A capacitance 0.000475
    write_one [scratch fo1_in] $m
    dict set m pins A capacitance 0.000445
    set code [catch {write_one [scratch fo1_out] $m} res opt]
    assert_eq $code 1 "write must fail"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} errorcode
    assert_match {FO1 load 0.000445 pF lies more than 10 % below its least load 0.0005 pF} $res message
}
test "slew index errors name the Liberty file when given one, and say a library being written has none" {
    set f [file join lib folis__tt_025C_0v45.lib]
    set t {cell c1 arc {A -> Y} kind rise_transition slews {5 50} loads {1 2} values {{20 30} {40 50}}}
    foreach {tag body want} [list \
        noinv  {folis::liberty::fo1_load {c1 {pins {}}} tt $f} {^Liberty lib/folis__tt_025C_0v45\.lib at tt: the library has no folis__inv_1} \
        nocap  {folis::liberty::fo1_load {folis__inv_1 {pins {A {}}}} tt $f} {^Liberty lib/folis__tt_025C_0v45\.lib at tt: pin A of folis__inv_1 has no capacitance} \
        below  {folis::liberty::slew_floor_check [list $t] 0.5 tt $f} {^c1 arc A -> Y rise_transition in Liberty lib/folis__tt_025C_0v45\.lib at tt: the FO1 load 0\.5 pF lies more than 10 % below} \
        above  {folis::liberty::slew_floor_check [list $t] 3 tt $f} {^c1 arc A -> Y rise_transition in Liberty lib/folis__tt_025C_0v45\.lib at tt: the FO1 load 3 pF lies above} \
        notabl {folis::liberty::slew_floor_check [list [dict replace $t kind cell_rise]] 1.5 tt $f} {^Liberty lib/folis__tt_025C_0v45\.lib at tt: no rise_transition or fall_transition table} \
        writer {folis::liberty::fo1_load {c1 {pins {}}} tt} {^the Liberty being written for tt: the library has no folis__inv_1} \
    ] {
        assert_match $want [must_fail $body {FOLIS CANNOTRUN}] $tag
    }
}
test "check fails: the first slew index raised above the fastest FO1 transition" {
    set t [string map {{index_1 ("10, } {index_1 ("39, }} $::tttext]
    assert {$t ne $::tttext} "the edit changed nothing"
    set r [check_text first39 $t]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {folis__inv_1 arc A -> Y at tt_025C_0v45: the first slew index 39 ns lies above} [dict get $r reason] reason
}
test "check cannot run: a library whose inv_1 is renamed has no FO1 load" {
    set t [string map {folis__inv_1 folis__inv_9} $::tttext]
    set r [check_text noinv $t]
    assert_eq [status_of $r] cannot-run "status ([dict get $r reason])"
    assert_match {has no folis__inv_1} [dict get $r reason] reason
}

# ------------------------------------------------------------- internal power

test "header: the internal-power convention in full, and the deck's text (spice/edges.sp.tcl, spice/nldm.sp.tcl) holds the lines that compute it" {
    foreach phrase {
        {VPWR and VPB on one ideal source}
        {starts from the DC state with the input at its old}
        {1.5 x the index_1 value plus 2 x the sum of}
        {within 1 % of VDD of its DC}
        {I_leak is\s+\*\s+the DC current the VPWR source delivers with the input}
        {at the new\s+\*\s+state's level over the whole window}
        {the old state's leakage is not used}
        {less\s+\*\s+C_load x VDD\^2}
        {fall_power = E of the edge in which the output falls}
    } {
        assert_match $phrase $::tttext "header phrase /$phrase/"
    }
    # The deck's text only (spice/edges.sp.tcl, which every measured edge
    # goes through, and the NLDM runs, spice/nldm.sp.tcl): the lines that
    # take the energy over the window less the leakage of the vector the
    # edge ends in times the window, the window from the ramp's start, rise
    # less C_load x VDD^2, the window's length per point, the NLDM bench's
    # cell on its own supply source. This reads the templates' text; it runs
    # no simulation and measures no energy.
    set deck [folis::readfile [file join $::T(root) spice deck.sp.tcl]]
    set edges [folis::readfile [file join $::T(root) spice edges.sp.tcl]]
    set nldm [folis::readfile [file join $::T(root) spice nldm.sp.tcl]]
    foreach {line text} [list \
        {lappend c "let ${m}_e$half = -$vdd * (${m}_q$half + \$s_lk_$k * \$s_${p}_w)"} $edges \
        {lappend c "meas tran ${m}_q$half INTEG i($supply) FROM=\$s_${p}_t1 TO=\$s_${p}_te"} $edges \
        {lappend c "let k_te = k_ts - k_h / 1000" "let k_w = k_te - k_t1"} $edges \
        {set map [dict create VGND 0 VNB 0 VPB vns VPWR vns]} $deck \
        {"1.5 * \$s_n${b}_slew$i + 2 * \$s_n${b}_e$j"} $nldm \
        {[list ::folis::spice::deck::set_inputs vn $bench] nin_$rel $out [expr {!$neg}] vns $k1 $k2} $nldm \
        {lappend c "let m_${pre}_pr = m_${pre}_e$hr - \$s_cl$j * $vdd * $vdd"} $nldm \
        {lappend c "let m_${pre}_pf = m_${pre}_e$hf"} $nldm \
    ] {
        assert {[string first $line $text] >= 0} "the deck no longer has: $line"
    }
}
