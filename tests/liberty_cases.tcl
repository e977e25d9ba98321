# tests/liberty_cases.tcl -- helpers shared by tests/test_liberty.tcl and
# tests/test_liberty_limits.tcl: the made-up measures of tests/cases/measures
# (see the README there), writing them, and edits of a written Liberty.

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
