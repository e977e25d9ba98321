# tests/liberty_cases.tcl -- helpers shared by tests/test_liberty.tcl,
# tests/test_liberty_limits.tcl and tests/test_liberty_arcs.tcl: the made-up
# measures of tests/cases/measures
# (see the README there), writing them, comparing a written Liberty with
# them, and edits of a written Liberty.

set FX [file join $::T(root) tests cases measures]
proc fixture {cell corner} {
    return [folis::liberty::read_measures [file join $::FX folis__$cell.$corner.tcl]]
}
proc arc0 {m} { return [lindex [dict get $m arcs] 0] }
proc set_arc0 {m arc} { dict set m arcs [lreplace [dict get $m arcs] 0 0 $arc]; return $m }
proc write_one {dir m {corner tt_025C_0v45} args} {
    return [folis::liberty::write [file join $dir folis__$corner.lib] $corner [list $m] {*}$args]
}
proc expect_error {pattern body} {
    set code [catch {uplevel 1 $body} res]
    if {$code != 1} { error "no error; wanted one matching /$pattern/" }
    assert_match $pattern $res "error text"
    return $res
}
proc status_of {r} { return [dict get $r status] }

# TEXT with the string map MAP applied inside the group `pin ("PIN") {..}`
# of cell CELL only; an error when the map changed nothing there.
proc pin_edit {text cell pin map} {
    set cs [string first "cell (\"$cell\") \{" $text]
    if {$cs < 0} { error "pin_edit: no cell $cell" }
    set ps [string first "pin (\"$pin\") \{" $text $cs]
    if {$ps < 0} { error "pin_edit: no pin $pin in $cell" }
    set depth 0
    for {set i [string first "\{" $text $ps]} {$i < [string length $text]} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    set grp [string range $text $ps $i]
    set new [string map $map $grp]
    if {$new eq $grp} { error "pin_edit: the edit '$map' changed nothing in $cell pin $pin" }
    return [string replace $text $ps $i $new]
}

# Writes TEXT as a Liberty of CORNER in a scratch folder NAME and runs the
# Liberty gate on it.
proc check_text {name text {corner tt_025C_0v45}} {
    set d [scratch check_$name]
    set f [folis::writefile [file join $d folis__$corner.lib] $text]
    return [folis::liberty::check $f [file join $d chk]]
}

# Compares a parsed Liberty cell with a fixture's numbers (relative 1e-6);
# returns the list of differences (empty when equal). Each arc of the
# fixture is matched to the timing and internal_power groups of its related
# pin and `when` ("" when the arc has none).
proc compare_to_fixture {lib m} {
    set diffs {}
    set c [dict get $lib cells [dict get $m cell]]
    proc near {a b} { expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b)) + 1e-15} }
    dict for {p pd} [dict get $m pins] {
        if {[dict get $pd direction] eq "input"} {
            foreach k {capacitance rise_capacitance fall_capacitance} {
                if {![near [dict get $c pins $p $k] [dict get $pd $k]]} { lappend diffs "$p $k" }
            }
        } elseif {[dict get $c pins $p function] ne [dict get $pd function]} { lappend diffs "$p function" }
    }
    foreach a [dict get $m arcs] {
        set w [expr {[dict exists $a when] ? [dict get $a when] : ""}]
        set tg {}
        foreach t [dict get $c pins [dict get $a pin] timing] {
            if {[dict get $t related_pin] eq [dict get $a related] && [dict get $t when] eq $w} { set tg $t }
        }
        set ip {}
        foreach t [dict get $c pins [dict get $a pin] internal_power] {
            if {[dict get $t related_pin] eq [dict get $a related] && [dict get $t when] eq $w} { set ip $t }
        }
        if {$tg eq "" || $ip eq ""} { lappend diffs "arc [dict get $a related] when '$w' missing"; continue }
        if {[dict get $tg timing_sense] ne [dict get $a sense]} { lappend diffs "timing_sense" }
        if {[dict get $tg timing_type] ne [dict get $a type]} { lappend diffs "timing_type" }
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set tb [expr {[dict exists $tg $t] ? [dict get $tg $t] : [dict get $ip $t]}]
            foreach {k want} [list index_1 [dict get $a slews] index_2 [dict get $a loads]] {
                foreach x [dict get $tb $k] y $want { if {![near $x $y]} { lappend diffs "$t $k"; break } }
            }
            foreach row [dict get $tb values] wrow [dict get $a $t] {
                foreach x $row y $wrow { if {![near $x $y]} { lappend diffs "$t values"; break } }
            }
        }
    }
    set lk {}
    foreach e [dict get $c leakage] { dict set lk [dict get $e when] [dict get $e value] }
    foreach e [dict get $m leakage] {
        if {![dict exists $lk [dict get $e when]] || ![near [dict get $lk [dict get $e when]] [dict get $e value]]} {
            lappend diffs "leakage [dict get $e when]"
        }
    }
    if {![near [dict get $c cell_leakage_power] [dict get $m cell_leakage]]} { lappend diffs cell_leakage_power }
    return [lsort -unique $diffs]
}
