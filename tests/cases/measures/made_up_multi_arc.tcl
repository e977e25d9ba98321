# made_up_multi_arc.tcl -- writes the made-up measures of the multi-arc
# cells beside it (test inputs the project writes itself; see README.md for
# the made-up measures in general):
#   folis__nand3_1.{tt,ss}_025C_0v45.tcl  Y = !(A&B&C): one arc per input,
#       each without `when` (one side vector lets it through: the other two
#       inputs at 1), as the characteriser writes NAND3 (side {B 1 C 1} ...)
#   folis__nor3_1.{tt,ss}_025C_0v45.tcl   Y = !(A|B|C): likewise, side at 0
#   folis__xor2_1.tt_025C_0v45.tcl        Y = A^B: the sense of each input
#       depends on the other, so two arcs per input, one per state, each
#       with its `when` and its own unate sense (A->Y when !B positive_unate,
#       A->Y when B negative_unate, and the same for B)
# They are NOT measurements: no netlist was simulated. The numbers come from
# the formulas below (plane tables in the input transition s and the load l,
# like the other made-up measures), each arc with its own factor so that
# every arc, and rise and fall, differ; the ss files are the tt delays,
# transitions and energies times 3.1, as for inv_1. The slews and loads are
# those of the inv_1 files, so a library of these and inv_1 holds the slew
# index rule (Folis library specification, §6).
#
# Run: tclsh tests/cases/measures/made_up_multi_arc.tcl   (rewrites the files)

set here [file dirname [file normalize [info script]]]
set slews {10 40 160 640 2560}
set loads {0.0005 0.0015 0.004 0.01 0.02}

proc fmt {x} { return [format %.6g $x] }

# A plane table: a + b*s + c*l over the grid, times k.
proc plane {a b c k} {
    lmap s $::slews { lmap l $::loads { fmt [expr {$k * ($a + $b * $s + $c * $l)}] } }
}

proc table_text {name rows} {
    set t "    $name \{\n"
    foreach r $rows { append t "        \{$r\}\n" }
    return "$t    \}\n"
}

# One arc's text: factor F (the arc's), K (the corner's), the rise/fall
# delay bases DR DF.
proc arc_text {rel when side sense f k} {
    set t "  \{related $rel pin Y sense $sense type combinational when [list $when] side [list $side]\n"
    append t "    slews \{$::slews\}\n    loads \{$::loads\}\n"
    append t [table_text cell_rise [plane [expr {30.0 * $f}] 0.17 [expr {14500.0 * $f}] $k]]
    append t [table_text cell_fall [plane [expr {28.0 * $f}] 0.23 [expr {12800.0 * $f}] $k]]
    append t [table_text rise_transition [plane [expr {52.0 * $f}] 0.05 [expr {29800.0 * $f}] $k]]
    append t [table_text fall_transition [plane [expr {47.0 * $f}] 0.07 [expr {26300.0 * $f}] $k]]
    append t [table_text rise_power [plane [expr {3.2e-5 * $f}] 3.5e-8 0.0021 $k]]
    append t [table_text fall_power [plane [expr {2.5e-5 * $f}] 2.9e-8 0.0016 $k]]
    return "$t  \}\n"
}

# Writes one cell's file. ARCS: {rel when side sense factor} each. FN: the
# function as a Tcl expression of the inputs (for the swing levels).
proc write_cell {cell corner inputs fn fntext arcs caps leaks area} {
    set k [expr {[string match ss* $corner] ? 3.1 : 1.0}]
    set proc [string range $corner 0 1]
    set t "# Made-up measures for tests ($cell $corner): a formula, not a measurement (made_up_multi_arc.tcl writes this file).\n"
    append t "cell folis__$cell corner $corner process $proc temp 25 vdd 0.45 netlist {none: made-up measures}\n"
    append t "area $area\n"
    append t "units {time ns capacitance pF energy pJ power nW voltage V}\n"
    set sw {}
    set lk {}
    set n [llength $inputs]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set vec {}
        set when {}
        set i 0
        foreach p $inputs {
            set b [expr {($v >> ($n - 1 - $i)) & 1}]
            dict set vec $p $b
            set $p $b
            lappend when [expr {$b ? $p : "!$p"}]
            incr i
        }
        set y [expr $fn]
        lappend sw [list inputs $vec outputs [list Y [fmt [expr {$y ? 0.4499 - 0.0001 * $v : 2.1e-05 + 1e-6 * $v}]]]]
        lappend lk [list when [join $when &] value [fmt [lindex $leaks $v]]]
    }
    append t "swing [list $sw]\n"
    set pins {}
    foreach p $inputs c $caps {
        dict set pins $p [list direction input capacitance $c rise_capacitance [fmt [expr {$c * 1.03}]] fall_capacitance [fmt [expr {$c * 0.97}]]]
    }
    dict set pins Y [list direction output function $fntext]
    append t "pins [list $pins]\n"
    append t "arcs \{\n"
    foreach a $arcs {
        lassign $a rel when side sense f
        append t [arc_text $rel $when $side $sense $f $k]
    }
    append t "\}\n"
    append t "leakage [list $lk]\n"
    set sum 0.0
    foreach x $leaks { set sum [expr {$sum + $x}] }
    append t "cell_leakage [fmt [expr {$sum / [llength $leaks]}]]\n"
    set fh [open [file join $::here folis__$cell.$corner.tcl] w]
    puts -nonewline $fh $t
    close $fh
}

foreach corner {tt_025C_0v45 ss_025C_0v45} {
    set lf [expr {[string match ss* $corner] ? 0.45 : 1.0}]
    write_cell nand3_1 $corner {A B C} {!($A && $B && $C)} {!(A&B&C)} {
        {A {} {B 1 C 1} negative_unate 1.00}
        {B {} {A 1 C 1} negative_unate 1.12}
        {C {} {A 1 B 1} negative_unate 1.25}
    } {0.00141 0.00146 0.00150} [lmap x {0.0052 0.0071 0.0069 0.0113 0.0074 0.0121 0.0118 0.2214} {expr {$x * $lf}}] 5.52
    write_cell nor3_1 $corner {A B C} {!($A || $B || $C)} {!(A|B|C)} {
        {A {} {B 0 C 0} negative_unate 1.31}
        {B {} {A 0 C 0} negative_unate 1.18}
        {C {} {A 0 B 0} negative_unate 1.05}
    } {0.00163 0.00158 0.00152} [lmap x {0.0893 0.0098 0.0102 0.0061 0.0095 0.0059 0.0063 0.0048} {expr {$x * $lf}}] 5.52
}
write_cell xor2_1 tt_025C_0v45 {A B} {$A ^ $B} {A^B} {
    {A !B {B 0} positive_unate 1.40}
    {A B {B 1} negative_unate 1.52}
    {B !A {A 0} positive_unate 1.46}
    {B A {A 1} negative_unate 1.61}
} {0.00232 0.00241} {0.0211 0.0345 0.0332 0.0297} 8.76
