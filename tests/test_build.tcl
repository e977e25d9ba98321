# test_build.tcl -- `tclsh folis.tcl build` end to end (fill_1, inv_1,
# nand3_1 and nor3_1: every gate, every view), and the committed small views
# (views/, the FO4 reports, the labs' reference delays) equal to what these
# builds write. Four builds, one after the other: about four minutes.
source [file join [file dirname [info script]] lib.tcl]

set gates {DRC extract LVS LEF GDS sim swing liberty Verilog report}

test build_fill_1_every_gate_passes {
    lassign [folis_cmd build fill_1] st out
    assert_eq $st 0 "exit status ($out)"
    foreach g {DRC extract LVS LEF GDS} {
        assert {[regexp -line "^$g +pass " $out]} "$g passes: $out"
    }
}
test build_inv_1_every_gate_passes {
    lassign [folis_cmd build inv_1] st out
    assert_eq $st 0 "exit status ($out)"
    foreach g $::gates {
        assert {[regexp -line "^$g +pass " $out]} "$g passes: $out"
    }
    assert_eq [llength [regexp -all -line -inline {^liberty +pass } $out]] 2 "one Liberty per library corner"
}
foreach cell {nand3_1 nor3_1} {
    test build_${cell}_every_gate_passes [list apply {{cell} {
        lassign [folis_cmd build $cell] st out
        assert_eq $st 0 "exit status ($out)"
        foreach g $::gates {
            assert {[regexp -line "^$g +pass " $out]} "$g passes: $out"
        }
        assert_eq [llength [regexp -all -line -inline {^liberty +pass } $out]] 2 "one Liberty per library corner"
        # Every arc of the cell is in the Liberty: one timing group per input.
        foreach c [folis::corners liberty] {
            set lib [folis::liberty::parse [folis::rundir views lib folis__$c.lib]]
            set pins [dict get $lib cells [folis::cellname $cell] pins]
            assert_eq [lsort [lmap t [dict get $pins Y timing] {dict get $t related_pin}]] {A B C} "$c: the arcs of Y"
        }
    }} $cell]
}


# The committed views are the build's output (numbers to 1e-5, see
# same_text): a change to a cell or to a writer that is not followed by
# `make views` fails here.
test committed_views_equal_the_build {
    set root $::T(root)
    set pairs {}
    foreach c [folis::corners liberty] { lappend pairs views/lib/folis__$c.lib [folis::rundir views lib folis__$c.lib] }
    lappend pairs views/verilog/folis.v [folis::rundir views verilog folis.v]
    foreach n {folis__inv_1 folis__fill_1 folis__nand3_1 folis__nor3_1} { lappend pairs views/lef/$n.lef [folis::rundir views lef $n.lef] }
    foreach c {inv_1 nand3_1 nor3_1} { lappend pairs reports/${c}_fo4.md [folis::rundir reports ${c}_fo4.md] }
    foreach lab {lab1 lab2} { lappend pairs labs/$lab/reference.tcl [folis::rundir labs $lab reference.tcl] }
    set diff {}
    foreach {tree built} $pairs {
        if {![file exists [file join $root $tree]]} { lappend diff "$tree is not committed"; continue }
        if {![file exists $built]} { lappend diff "the build wrote no $built"; continue }
        set why [same_text [folis::readfile [file join $root $tree]] [folis::readfile $built]]
        if {$why ne ""} { lappend diff "$tree differs from $built: $why (run `make views`)" }
    }
    if {[llength $diff]} { error [join $diff "; "] }
}

test same_text_numbers_to_1e-5_and_nothing_else {
    assert_eq [same_text "a 1.00000 b" "a 1.00000 b"] "" "equal"
    assert_eq [same_text "a 1.000001 b" "a 1.000002 b"] "" "sixth digit"
    assert {[same_text "a 1.0001 b" "a 1.0 b"] ne ""} "1e-4 apart"
    assert {[same_text "a 2.0 b" "a 1.0 b"] ne ""} "a factor of 2"
    assert {[same_text "a 1.0 b" "a 1.0 c"] ne ""} "a word"
    assert {[same_text "rise 1.0" "fall 1.0"] ne ""} "rise against fall"
    assert {[same_text "a 1.0 b" "a 1.0 b 2"] ne ""} "one more token"
}
test build_unknown_cell_is_usage_and_touches_nothing {
    set fresh [file join [folis::rundir] fresh_nocell]
    file delete -force $fresh
    lassign [folis_cmd -env [list FOLIS_RUN $fresh] build nocell] st out
    assert_eq $st 1 "exit status"
    assert_match {inv_1} $out "names the cells that exist"
    assert {![file exists $fresh]} "no file touched"
}
test views_before_a_build_cannot_run {
    set fresh [file join [folis::rundir] fresh_views]
    file delete -force $fresh
    lassign [folis_cmd -env [list FOLIS_RUN $fresh] views] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match {run `tclsh folis.tcl build CELL` first} $out
}

# The Liberty's area of each cell is the LEF's SIZE (written by Magic from the
# cell's FIXED_BBOX), at both library corners: the writer's own area reading
# is not what is compared.
test liberty_area_equals_the_lef_size {
    foreach cell {inv_1 nand3_1 nor3_1} {
        set lef [folis::readfile [folis::rundir views lef folis__$cell.lef]]
        assert {[regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> w h]} "SIZE in the LEF of $cell"
        foreach c [folis::corners liberty] {
            set t [folis::readfile [folis::rundir views lib folis__$c.lib]]
            set re [string map [list @C@ folis__$cell] {cell \("@C@"\) \{\s*area : ([0-9.eE+-]+);}]
            assert {[regexp $re $t -> a]} "area of $cell in the $c Liberty"
            assert_near $a [expr {$w * $h}] 1e-6 "$cell $c area against the LEF's $w x $h"
        }
    }
}
