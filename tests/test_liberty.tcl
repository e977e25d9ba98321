# tests/test_liberty.tcl -- the Liberty writer, reader and check
# (Folis library specification, §6). The measures are the made-up cases
# under tests/cases/measures (see the README there); OpenSTA and Yosys are
# run on the written files.
source [file join [file dirname [info script]] lib.tcl]

source [file join $::T(root) tests liberty_cases.tcl]

set tt [fixture inv_1 tt_025C_0v45]
set ss [fixture inv_1 ss_025C_0v45]
set base [scratch written]
set ttlib [write_one $base $tt]
set sslib [write_one $base $ss ss_025C_0v45]

# ------------------------------------------------------------- the writer

test "file names follow the library name folis__<corner>" {
    assert_eq [file tail $ttlib] folis__tt_025C_0v45.lib
    set p [folis::liberty::parse $sslib]
    assert_eq [dict get $p library] folis__ss_025C_0v45 "library name"
}

test "header: units, §4 corner values, voltage map and thresholds" {
    set p [folis::liberty::parse $ttlib]
    set a [dict get $p attributes]
    assert_eq [dict get $a time_unit] 1ns time
    assert_eq [dict get $a voltage_unit] 1V voltage
    assert_eq [dict get $a leakage_power_unit] 1nW leakage
    assert_eq [dict get $a current_unit] 1uA current
    assert_eq [dict get $a pulling_resistance_unit] 1kohm resistance
    assert_eq [dict get $a capacitive_load_unit] {1 pf} capacitance
    assert_eq [dict get $a nom_voltage] 0.45 nom_voltage
    assert_eq [dict get $a nom_temperature] 25 nom_temperature
    assert_eq [dict get $a default_operating_conditions] tt_025C_0v45 default_operating_conditions
    assert_eq [dict get $p operating_conditions tt_025C_0v45 voltage] 0.45 "oc voltage"
    assert_eq [dict get $p operating_conditions tt_025C_0v45 temperature] 25 "oc temperature"
    assert_eq [dict get $p voltage_map] {VPWR 0.45 VGND 0 VPB 0.45 VNB 0} voltage_map
    foreach e {rise fall} {
        assert_eq [dict get $a input_threshold_pct_$e] 50 "input threshold $e"
        assert_eq [dict get $a output_threshold_pct_$e] 50 "output threshold $e"
        assert_eq [dict get $a slew_lower_threshold_pct_$e] 10 "slew lower $e"
        assert_eq [dict get $a slew_upper_threshold_pct_$e] 90 "slew upper $e"
    }
    assert_eq [dict get $a slew_derate_from_library] 1 slew_derate
    assert_match {internal energy per\s+\* output transition in pJ} [folis::readfile $ttlib] "header names pJ"
    set q [folis::liberty::parse $sslib]
    assert_eq [dict get $q operating_conditions ss_025C_0v45 voltage] 0.45 "ss voltage"
}

test "cell: area from the layout's FIXED_BBOX (1.38 um x 2.72 um), pg pins, related pins" {
    set c [dict get [folis::liberty::parse $ttlib] cells folis__inv_1]
    assert_near [dict get $c area] 3.7536 1e-9 area
    assert_eq [lsort [dict keys [dict get $c pg_pins]]] {VGND VNB VPB VPWR} "pg pins"
    assert_eq [dict get $c pg_pins VPWR pg_type] primary_power "VPWR type"
    assert_eq [dict get $c pg_pins VGND pg_type] primary_ground "VGND type"
    assert_eq [dict get $c pg_pins VPB pg_type] nwell "VPB type"
    assert_eq [dict get $c pg_pins VNB pg_type] pwell "VNB type"
    foreach p {A Y} {
        assert_eq [dict get $c pins $p related_power_pin] VPWR "$p power pin"
        assert_eq [dict get $c pins $p related_ground_pin] VGND "$p ground pin"
    }
    assert_eq [dict get $c pins A direction] input
    assert_eq [dict get $c pins Y direction] output
    assert_eq [dict get $c pins Y function] !A
}

test "area: -area overrides the layout; a dict area is taken" {
    set d [scratch area]
    set c [dict get [folis::liberty::parse [write_one $d $tt tt_025C_0v45 -area {folis__inv_1 9.5}]] cells folis__inv_1]
    assert_near [dict get $c area] 9.5 1e-9 "-area"
    set m $tt; dict set m area 7.25
    set c [dict get [folis::liberty::parse [write_one $d $m]] cells folis__inv_1]
    assert_near [dict get $c area] 7.25 1e-9 "dict area"
}

test "area: a missing layout is could-not-run naming the file" {
    set d [scratch noarea]
    set code [catch {write_one $d $tt tt_025C_0v45 -celldir $d} res opt]
    assert {$code == 1} "write must fail"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} errorcode
    assert_match {inv_1/folis__inv_1\.mag is missing} $res message
}

test "area: a layout without FIXED_BBOX is an error naming the file" {
    set d [scratch badmag]
    file mkdir [file join $d inv_1]
    set t [folis::readfile [file join $::T(root) cells inv_1 folis__inv_1.mag]]
    regsub -line {^string FIXED_BBOX.*$} $t {} t
    folis::writefile [file join $d inv_1 folis__inv_1.mag] $t
    expect_error {folis__inv_1\.mag has no 'string FIXED_BBOX} { write_one $d $tt tt_025C_0v45 -celldir $d }
}

test "parse(write(measures)) gives back every number of the tt, ss and nand2 measures" {
    assert_eq [compare_to_fixture [folis::liberty::parse $ttlib] $tt] {} "tt differences"
    assert_eq [compare_to_fixture [folis::liberty::parse $sslib] $ss] {} "ss differences"
    # nand2_1 with inv_1: a library holds the inv_1 whose input is its FO1 load.
    set n [fixture nand2_1 tt_025C_0v45]
    set f [folis::liberty::write [file join [scratch nand2] folis__tt_025C_0v45.lib] tt_025C_0v45 [list $n $tt]]
    assert_eq [compare_to_fixture [folis::liberty::parse $f] $n] {} "nand2 differences"
}

test "timing_sense negative_unate and timing_type combinational for inv_1" {
    set y [dict get [folis::liberty::parse $ttlib] cells folis__inv_1 pins Y]
    set t [lindex [dict get $y timing] 0]
    assert_eq [dict get $t related_pin] A
    assert_eq [dict get $t timing_sense] negative_unate
    assert_eq [dict get $t timing_type] combinational
    assert_eq [llength [dict get $y timing]] 1 "one timing group"
    assert_eq [llength [dict get $y internal_power]] 1 "one internal_power group"
}

test "a Liberty with cell_rise and cell_fall swapped is noticed against the fixture" {
    # The fixture's rise and fall tables differ, so a swap shows.
    assert {[dict get [arc0 $tt] cell_rise] ne [dict get [arc0 $tt] cell_fall]} "fixture rise == fall"
    set t [folis::readfile $ttlib]
    set t [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $t]
    set f [folis::writefile [file join [scratch swapped] swapped.lib] $t]
    set d [compare_to_fixture [folis::liberty::parse $f] $tt]
    assert {"cell_rise values" in $d && "cell_fall values" in $d} "swap not noticed: $d"
}

test "a Liberty with rise_power and fall_power swapped is noticed against the fixture" {
    set t [string map {"rise_power (" "fall_power (" "fall_power (" "rise_power ("} [folis::readfile $ttlib]]
    set f [folis::writefile [file join [scratch pswapped] swapped.lib] $t]
    set d [compare_to_fixture [folis::liberty::parse $f] $tt]
    assert {"rise_power values" in $d && "fall_power values" in $d} "swap not noticed: $d"
}

test "a Liberty with timing_sense positive_unate is noticed against the fixture" {
    set t [string map {negative_unate positive_unate} [folis::readfile $ttlib]]
    set f [folis::writefile [file join [scratch sense] sense.lib] $t]
    assert {"timing_sense" in [compare_to_fixture [folis::liberty::parse $f] $tt]} "sense swap not noticed"
}

test "the writer refuses a sense that the function contradicts" {
    set a [arc0 $tt]; dict set a sense positive_unate
    expect_error {sense is positive_unate, but the function !A makes it negative_unate} {
        write_one [scratch badsense] [set_arc0 $tt $a]
    }
}

test "the writer refuses a swing vector that the function contradicts" {
    set m $tt; dict set m swing {{inputs {A 0} outputs {Y 1.3e-05}} {inputs {A 1} outputs {Y 0.4499}}}
    expect_error {swing vector \{A 0\} gives Y = 1.3e-05 V, but its function !A says 1} { write_one [scratch badswing] $m }
}

# max_transition / max_capacitance: the greatest index, whatever order the
# measures give. Reordering the slews (and the rows with them) or the loads
# (and the columns) must give the same Liberty text.
proc reorder {m si ci} {
    set a [arc0 $m]
    set s [dict get $a slews]; set l [dict get $a loads]
    dict set a slews [lmap i $si {lindex $s $i}]
    dict set a loads [lmap j $ci {lindex $l $j}]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set old [dict get $a $t]
        dict set a $t [lmap i $si { set r [lindex $old $i]; lmap j $ci {lindex $r $j} }]
    }
    return [set_arc0 $m $a]
}

test "max_transition and max_capacitance are the greatest slew and load (increasing order)" {
    set y [dict get [folis::liberty::parse $ttlib] cells folis__inv_1 pins Y]
    assert_near [dict get $y max_transition] 2560 1e-9 max_transition
    assert_near [dict get $y max_capacitance] 0.02 1e-9 max_capacitance
}

test "max_transition and max_capacitance are the greatest slew and load (decreasing order)" {
    set m [reorder $tt {4 3 2 1 0} {4 3 2 1 0}]
    assert_eq [lindex [dict get [arc0 $m] slews] end] 10 "reordered fixture ends with the least slew"
    set f [write_one [scratch reversed] $m]
    set y [dict get [folis::liberty::parse $f] cells folis__inv_1 pins Y]
    assert_near [dict get $y max_transition] 2560 1e-9 max_transition
    assert_near [dict get $y max_capacitance] 0.02 1e-9 max_capacitance
    assert_eq [folis::readfile $f] [folis::readfile $ttlib] "reversed measures give the same Liberty"
}

test "an unsorted grid is sorted with its rows and columns (same Liberty text)" {
    set f [write_one [scratch shuffled] [reorder $tt {2 0 4 1 3} {3 1 4 0 2}]]
    assert_eq [folis::readfile $f] [folis::readfile $ttlib] "shuffled measures give the same Liberty"
}

test "a repeated index value is refused with a clear error" {
    set a [arc0 $tt]; dict set a slews {10 40 160 160 2560}
    expect_error {index slews holds the value 160 twice} { write_one [scratch dup] [set_arc0 $tt $a] }
    set a [arc0 $tt]; dict set a loads {0.0005 0.0015 0.0015 0.01 0.02}
    expect_error {index loads holds the value 0.0015 twice} { write_one [scratch dup2] [set_arc0 $tt $a] }
}

# Table size limit (at least 5 x 5): 5 x 5 passes, 4 x 5 and 5 x 4 fail.
proc shrink {m nr nc} {
    set a [arc0 $m]
    dict set a slews [lrange [dict get $a slews] 0 $nr-1]
    dict set a loads [lrange [dict get $a loads] 0 $nc-1]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set a $t [lmap r [lrange [dict get $a $t] 0 $nr-1] {lrange $r 0 $nc-1}]
    }
    return [set_arc0 $m $a]
}
test "a 5 x 5 table is written" {
    write_one [scratch t55] [shrink $tt 5 5]
}
test "a 4 x 5 table is refused (fewer than 5 input transitions)" {
    expect_error {table is 4 x 5; .* at least 5 x 5} { write_one [scratch t45] [shrink $tt 4 5] }
}
test "a 5 x 4 table is refused (fewer than 5 loads)" {
    expect_error {table is 5 x 4; .* at least 5 x 5} { write_one [scratch t54] [shrink $tt 5 4] }
}

test "a table with a missing row or a short row is refused naming cell, arc and table" {
    set a [arc0 $tt]; dict set a cell_fall [lrange [dict get $a cell_fall] 0 3]
    expect_error {folis__inv_1: arc A -> Y: cell_fall has 4 rows} { write_one [scratch rows] [set_arc0 $tt $a] }
    set a [arc0 $tt]; dict set a rise_power [lreplace [dict get $a rise_power] 2 2 {1e-5 2e-5}]
    expect_error {folis__inv_1: arc A -> Y: rise_power row 3 has 2 values} { write_one [scratch cols] [set_arc0 $tt $a] }
    set a [arc0 $tt]; dict set a cell_rise [lreplace [dict get $a cell_rise] 0 0 {1 2 x 4 5}]
    expect_error {cell_rise row 1: 'x' is not a number} { write_one [scratch nan] [set_arc0 $tt $a] }
}

test "units of the measures are converted (us, fF, fJ, pW, mV give the same Liberty)" {
    set m $tt
    dict set m units {time us capacitance fF energy fJ power pW voltage mV}
    set a [arc0 $m]
    dict set a slews [lmap x [dict get $a slews] {expr {$x / 1000.0}}]
    dict set a loads [lmap x [dict get $a loads] {expr {$x * 1000.0}}]
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        dict set a $t [lmap r [dict get $a $t] {lmap x $r {expr {$x / 1000.0}}}]
    }
    foreach t {rise_power fall_power} {
        dict set a $t [lmap r [dict get $a $t] {lmap x $r {expr {$x * 1000.0}}}]
    }
    set m [set_arc0 $m $a]
    set p {}
    dict for {pin d} [dict get $m pins] {
        foreach k {capacitance rise_capacitance fall_capacitance} {
            if {[dict exists $d $k]} { dict set d $k [expr {[dict get $d $k] * 1000.0}] }
        }
        dict set p $pin $d
    }
    dict set m pins $p
    dict set m leakage [lmap e [dict get $m leakage] {dict set e value [expr {[dict get $e value] * 1000.0}]}]
    dict set m cell_leakage [expr {[dict get $m cell_leakage] * 1000.0}]
    dict set m swing {{inputs {A 0} outputs {Y 449.9}} {inputs {A 1} outputs {Y 0.013}}}
    set f [write_one [scratch units] $m]
    assert_eq [folis::readfile $f] [folis::readfile $ttlib] "converted measures give the same Liberty"
}

test "an unknown unit is refused" {
    set m $tt; dict set m units {time ns capacitance pf energy pJ power nW voltage V}
    expect_error {unit 'pf' for capacitance is not one of} { write_one [scratch unit] $m }
}

test "a measures file that is not a dict, or lacks a key, is refused naming it" {
    set d [scratch badfile]
    set f [folis::writefile [file join $d m.tcl] "cell folis__inv_1 corner"]
    expect_error "measures file .*m.tcl is not a Tcl dict" { folis::liberty::read_measures $f }
    set m [dict remove $tt cell_leakage]
    expect_error {measures of folis__inv_1: key 'cell_leakage' is missing} { write_one $d $m }
    expect_error {measures file missing: .*nothere.tcl} { folis::liberty::read_measures [file join $d nothere.tcl] }
}

test "corners: measures of another corner, a swing-only corner and an unknown corner are refused" {
    set d [scratch corners]
    expect_error {measures of folis__inv_1 are for corner tt_025C_0v45, not ss_025C_0v45} {
        folis::liberty::write [file join $d x.lib] ss_025C_0v45 [list $tt]
    }
    expect_error {corner sf_025C_0v45 is not a Liberty corner} {
        folis::liberty::write [file join $d x.lib] sf_025C_0v45 [list $tt]
    }
    expect_error {unknown corner 'nokit'} { folis::liberty::write [file join $d x.lib] nokit [list $tt] }
    set m $tt; dict set m vdd 0.5
    expect_error {vdd is 0.5; corner tt_025C_0v45 has vdd 0.45} { write_one $d $m }
}

test "leakage: every input state once; a missing or doubled state is refused" {
    set m $tt; dict set m leakage {{when A value 0.0123}}
    expect_error {leakage has 1 input states of 2} { write_one [scratch leak1] $m }
    set m $tt; dict set m leakage {{when A value 0.0123} {when A value 0.0874}}
    expect_error {leakage names the state of 'A' twice} { write_one [scratch leak2] $m }
    set m $tt; dict set m leakage {{when A|!A value 0.0123} {when !A value 0.0874}}
    expect_error {when 'A\|!A' holds for 2 input states} { write_one [scratch leak3] $m }
    set n [fixture nand2_1 tt_025C_0v45]
    dict set n leakage [lrange [dict get $n leakage] 0 2]
    expect_error {leakage has 3 input states of 4} { write_one [scratch leak4] $n }
}

test "functions: operators and precedence of Liberty functions" {
    set cases {
        {!A} {{A 0} 1 {A 1} 0}
        {A'} {{A 0} 1 {A 1} 0}
        {!(A&B)} {{A 1 B 1} 0 {A 1 B 0} 1}
        {A B} {{A 1 B 1} 1 {A 1 B 0} 0}
        {A*B+C} {{A 0 B 1 C 1} 1 {A 1 B 0 C 0} 0}
        {A|B&C} {{A 1 B 0 C 0} 1 {A 0 B 1 C 0} 0}
        {A^B&C} {{A 1 B 1 C 1} 0 {A 1 B 1 C 0} 0 {A 0 B 1 C 1} 1}
        {1} {{} 1}
    }
    foreach {f vs} $cases {
        set ast [folis::bool::parse $f]
        foreach {v want} $vs { assert_eq [folis::bool::eval $ast $v] $want "$f at $v" }
    }
    assert_eq [folis::bool::verilog [folis::bool::parse {!(A&B)}]] {~(A & B)} verilog
    foreach bad {{!(A} {A&} {A#B} {}} {
        assert {[catch {folis::bool::parse $bad}]} "'$bad' accepted"
    }
}

test "parse: a garbled file is an error naming the file and line" {
    set d [scratch parse]
    set t [folis::readfile $ttlib]
    set f [folis::writefile [file join $d g1.lib] [string range $t 0 [string last "\}" $t]-1]]
    expect_error {g1.lib: end of file inside a group} { folis::liberty::parse $f }
    regsub {values \("([^,]*), } $t {values ("} t2
    set f [folis::writefile [file join $d g2.lib] $t2]
    expect_error {g2.lib line \d+: table cell_rise row 1 has 4 values, index_2 has 5} { folis::liberty::parse $f }
    expect_error {Liberty file missing} { folis::liberty::parse [file join $d none.lib] }
}

# ------------------------------------------------------------- the check

test "check: the tt Liberty is read by OpenSTA and Yosys without a warning" {
    set r [folis::liberty::check $ttlib [scratch check_tt]]
    assert_eq [status_of $r] pass "status ([dict get $r reason])"
    assert_match {OpenSTA \(1 cells\)} [dict get $r reason] reason
}

test "check: the ss Liberty passes" {
    set r [folis::liberty::check $sslib [scratch check_ss]]
    assert_eq [status_of $r] pass "status ([dict get $r reason])"
}

test "check: a four-cell library (with a buffer) passes, abc maps ~a onto folis__inv_1" {
    set d [scratch check_four]
    set ms [lmap c {inv_1 nand2_1 nor2_1 buf_2} {fixture $c tt_025C_0v45}]
    set f [folis::liberty::write [file join $d folis__tt_025C_0v45.lib] tt_025C_0v45 $ms]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] pass "status ([dict get $r reason])"
    assert_eq [dict get $r mapped] 1 mapped
    assert_match {folis__inv_1 cells:\s+1} [folis::readfile [dict get $r yosys_log]] "abc result"
}

test "check: the one-cell library says that abc mapping did not run" {
    set r [folis::liberty::check $ttlib [scratch check_tt1]]
    assert_eq [dict get $r mapped] 0 mapped
    assert_match {abc mapping not run} [dict get $r reason] reason
}

test "check fails: a closing brace removed" {
    set d [scratch check_brace]
    set t [folis::readfile $ttlib]
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] [string range $t 0 [string last "\}" $t]-1]]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {(?i)error} [dict get $r reason] reason
}

test "check fails: a table row with one value too few" {
    set d [scratch check_row]
    regsub {values \("([^,]*), } [folis::readfile $ttlib] {values ("} t
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] $t]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {OpenSTA: Warning.*row has 4 columns but axis has 5} [dict get $r reason] reason
}

test "check fails: a table with one row too many" {
    set d [scratch check_extra]
    regsub {(values \("[^"]*"), } [folis::readfile $ttlib] {\1, \1, } t
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] $t]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
}

test "check fails: a misspelled attribute" {
    set d [scratch check_attr]
    set t [string map {"rise_capacitance :" "rise_capacitence :"} [folis::readfile $ttlib]]
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] $t]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
}

test "check cannot run: the Liberty file is missing" {
    set d [scratch check_missing]
    set r [folis::liberty::check [file join $d none.lib] [file join $d chk]]
    assert_eq [status_of $r] cannot-run status
    assert_match {Liberty file missing: .*none.lib} [dict get $r reason] reason
}

# Runs check in a child tclsh whose PATH is DIR alone; returns the result.
proc check_in_child {lib path outdir} {
    set s [file join $outdir child.tcl]
    folis::writefile $s [string map [list @LIB@ [list [file join $::T(root) lib]] @F@ [list $lib] @O@ [list $outdir]] {
lappend auto_path @LIB@
package require folis
puts [folis::liberty::check @F@ [file join @O@ chk]]
}]
    set saved $::env(PATH)
    set ::env(PATH) $path
    set code [catch {exec [info nameofexecutable] $s 2>@1} out]
    set ::env(PATH) $saved
    if {$code} { error "child failed: $out" }
    return $out
}

test "check cannot run: neither sta nor yosys on PATH" {
    set d [scratch check_nopath]
    file mkdir [file join $d empty]
    set r [check_in_child $ttlib [file join $d empty] $d]
    assert_eq [status_of $r] cannot-run "status ([dict get $r reason])"
    assert_match {tool 'sta' is not on PATH} [dict get $r reason] reason
}

test "check cannot run: yosys missing (sta present)" {
    set d [scratch check_noyosys]
    file mkdir [file join $d bin]
    file link -symbolic [file join $d bin sta] [auto_execok sta]
    set r [check_in_child $ttlib [file join $d bin] $d]
    assert_eq [status_of $r] cannot-run "status ([dict get $r reason])"
    assert_match {tool 'yosys' is not on PATH} [dict get $r reason] reason
}

test "check cannot run: an sta that prints no closing line" {
    set d [scratch check_fakesta]
    file mkdir [file join $d bin]
    set fake [folis::writefile [file join $d bin sta] "#!/bin/sh\necho OpenSTA\nexit 0\n"]
    file attributes $fake -permissions 0755
    file link -symbolic [file join $d bin yosys] [auto_execok yosys]
    file link -symbolic [file join $d bin timeout] [auto_execok timeout]
    set r [check_in_child $ttlib [file join $d bin] $d]
    assert_eq [status_of $r] cannot-run "status ([dict get $r reason])"
    assert_match {liberty-sta did not finish} [dict get $r reason] reason
}

# The §6 contents that neither tool checks: read by this module's reader.
proc check_edit {name map} {
    set d [scratch check_$name]
    set t [string map $map [folis::readfile $::ttlib]]
    assert {$t ne [folis::readfile $::ttlib]} "the edit '$map' changed nothing"
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] $t]
    return [folis::liberty::check $f [file join $d chk]]
}

test "check fails: max_transition is the least slew in place of the greatest" {
    set r [check_text maxtr [pin_edit [folis::readfile $::ttlib] folis__inv_1 Y {"max_transition : 2560;" "max_transition : 10;"}]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {max_transition is 10, the greatest index of its tables is 2560} [dict get $r reason] reason
}

test "check fails: max_capacitance is the least load in place of the greatest" {
    set r [check_edit maxcap {"max_capacitance : 0.02;" "max_capacitance : 0.0005;"}]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {max_capacitance is 0.0005, the greatest index of its tables is 0.02} [dict get $r reason] reason
}

test "check fails: max_transition removed" {
    set r [check_text nomaxtr [pin_edit [folis::readfile $::ttlib] folis__inv_1 Y {"max_transition : 2560;" ""}]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {folis__inv_1 pin Y: no max_transition} [dict get $r reason] reason
}

test "check fails: timing_sense positive_unate on the inverter" {
    set r [check_edit sense {negative_unate positive_unate}]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {A -> Y: sense is positive_unate, but the function !A makes it negative_unate} [dict get $r reason] reason
}

test "check fails: the leakage_power group of one input state removed" {
    set d [scratch check_leak]
    set t [folis::readfile $::ttlib]
    set n [regsub {\n\s*leakage_power \(\) \{[^{}]*when : "!A";[^{}]*\}} $t "" t]
    assert_eq $n 1 "one leakage_power group removed"
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] $t]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {leakage_power for 1 of 2 input states} [dict get $r reason] reason
}

test "check fails: a cell_rise table of 4 x 5 (one index_1 value and its row removed)" {
    set d [scratch check_t45]
    set lines [split [folis::readfile $::ttlib] \n]
    set i [lsearch -glob $lines "*cell_rise (*"]
    lset lines $i+1 [string map {", 2560\"" "\""} [lindex $lines $i+1]]
    set last [expr {$i + 7}]
    assert_match {"\);$} [lindex $lines $last] "layout of the table"
    lset lines $last-1 [regsub {", \\$} [lindex $lines $last-1] {");}]
    set lines [lreplace $lines $last $last]
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] [join $lines \n]]
    set r [folis::liberty::check $f [file join $d chk]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {cell_rise is 4 x 5, less than 5 x 5} [dict get $r reason] reason
}

test "check fails: max_transition just above the greatest slew" {
    set r [check_text maxtr_hi [pin_edit [folis::readfile $::ttlib] folis__inv_1 Y {"max_transition : 2560;" "max_transition : 2560.01;"}]]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {max_transition is 2560.01} [dict get $r reason] reason
}

test "check fails: max_capacitance just above the greatest load" {
    set r [check_edit maxcap_hi {"max_capacitance : 0.02;" "max_capacitance : 0.0201;"}]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
}

test "check fails: nom_voltage and operating voltage 0.5 V in a 0.45 V corner" {
    set r [check_edit volt {"nom_voltage : 0.45;" "nom_voltage : 0.5;" "voltage : 0.45;" "voltage : 0.5;"}]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {nom_voltage is 0.5; corner tt_025C_0v45 has 0.45} [dict get $r reason] reason
}

test "check fails: voltage_map of VPWR 0 V" {
    set r [check_edit vmap {"voltage_map (VPWR, 0.45);" "voltage_map (VPWR, 0);"}]
    assert_eq [status_of $r] fail "status ([dict get $r reason])"
    assert_match {voltage_map of VPWR is 0, not 0.45} [dict get $r reason] reason
}
