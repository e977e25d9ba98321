# tests/test_bench_arcs.tcl -- the separate bench (Folis library
# specification, §6) on multi-input cells: every Liberty entry type on every
# arc and pin of folis__nand3_1 and folis__nor3_1 against the bench's own
# session (tests/bench/cell.tcl, cell.sp.in), and the bench's FO4 measure
# bench::fo4_cell (tests/bench/fo4.tcl).
#
# Parts:
#   1. The bench's function and `when` reading (no simulation).
#   2. The real Liberty (views/lib/folis__CORNER.lib, or $FOLIS_BENCH_LIBDIR)
#      against one bench session per cell and corner, on the netlists of
#      cellnet (the extracted C netlist of cells/CELL when the layout is
#      there, else the schematic in tests/cases/cells/; the extracted inv_1
#      as the window-sizing inverter). A missing Liberty or cell is
#      could-not-run.
#   3. Planted cases as structural edits of a copy of the real Liberty, each
#      failing its check on the arc or pin it names while the others pass.
#   4. bench::fo4_cell: on inv_1 against the inv_1 bench's FO4 circuit, and
#      its arcs, labels and figures on nand3_1.
# Run: tclsh tests/run.tcl tests/test_bench_arcs.tcl

source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) tests bench bench.tcl]
source [file join $::T(root) tests bench cell.tcl]
source [file join $::T(root) tests bench plant.tcl]

set ::CELLS {folis__nand3_1 folis__nor3_1}
set ::CORNERS {tt_025C_0v45 ss_025C_0v45}

proc assert_error {pattern body {code {}}} {
    set c [catch {uplevel 1 $body} res opt]
    if {$c != 1} { error "no error raised; expected /$pattern/" }
    if {![regexp -- $pattern $res]} { error "error '$res' does not match /$pattern/" }
    if {$code ne "" && [lrange [dict get $opt -errorcode] 0 1] ne $code} {
        error "error '$res' has code {[dict get $opt -errorcode]}, not {$code}"
    }
}
proc failed_names {res} {
    set out {}
    foreach r $res { if {[dict get $r status] ne "pass"} { lappend out [dict get $r check] } }
    return $out
}
proc assert_all_pass {res} {
    set f [bench::failures $res]
    if {$f ne ""} { error "failed checks:\n$f" }
    if {[llength $res] == 0} { error "no check ran" }
}
# Every failed check matches PATTERN, and at least one failed.
proc assert_only_fails {res pattern} {
    set f [failed_names $res]
    if {[llength $f] == 0} { error "no check failed; expected /$pattern/:\n[bench::report $res]" }
    foreach n $f {
        if {![regexp -- $pattern $n]} { error "check '$n' failed too; only /$pattern/ should:\n[bench::failures $res]" }
    }
}

# ---------------------------------------------------------------------------
# 1. Functions and when

test "function: parse and evaluate every operator, and the side vectors of NAND3, NOR3 and XOR" {
    set vals {A 1 B 0 C 1}
    foreach {e want} {{!(A&B&C)} 1 {!(A|B|C)} 0 {A B'} 1 {A*C} 1 {A^C} 0 {A+B} 1 {(A^B)'} 0 {!A | B & C} 0 {1} 1 {A&0} 0} {
        assert_eq [bench::bf::eval [bench::bf::parse $e] $vals] $want "$e at $vals"
    }
    set lt [bench::bf::let_through [bench::bf::parse {!(A&B&C)}] A {A B C}]
    assert_eq $lt {{side {B 1 C 1} sense negative_unate}} "nand3 A"
    set lt [bench::bf::let_through [bench::bf::parse {!(A|B|C)}] C {A B C}]
    assert_eq $lt {{side {A 0 B 0} sense negative_unate}} "nor3 C"
    set lt [bench::bf::let_through [bench::bf::parse {A^B}] A {A B}]
    assert_eq $lt {{side {B 0} sense positive_unate} {side {B 1} sense negative_unate}} "xor A"
    foreach bad {{A &} {(A|B} {A $ B} {} {A B)}} {
        assert_error {expression} { bench::bf::parse $bad }
    }
}

test "when: a sound when gives its side vector; a wrong one, one naming the related pin, or none where several vectors let the input through, each fail" {
    set nand [bench::bf::parse {!(A&B&C)}]
    set r [bench::cell::side_of $nand A Y {A B C} ""]
    assert_eq [list [dict get $r side] [dict get $r esense] [dict get $r problem]] {{B 1 C 1} negative_unate {}} "no when"
    set r [bench::cell::side_of $nand A Y {A B C} "B&C"]
    assert_eq [list [dict get $r side] [dict get $r problem]] {{B 1 C 1} {}} "when B&C"
    foreach {w pat} {{!B&C} {does not follow A} {B} {does not follow A} {A&B&C} {names A} {B&!B} {no side vector} {B&} {when 'B&'}} {
        assert_match $pat [dict get [bench::cell::side_of $nand A Y {A B C} $w] problem] "when $w"
    }
    set aoi [bench::bf::parse {!((A1&A2)|B1)}]
    assert_match {3 side vectors let A1 through} [dict get [bench::cell::side_of $aoi A1 Y {A1 A2 B1} ""] problem] "a21oi without when"
    set r [bench::cell::side_of $aoi A1 Y {A1 A2 B1} "A2&!B1"]
    assert_eq [list [dict get $r side] [dict get $r problem]] {{A2 1 B1 0} {}} "a21oi with when"
    set xor [bench::bf::parse {A^B}]
    assert_eq [dict get [bench::cell::side_of $xor A X {A B} "B"] esense] negative_unate "xor when B"
    assert_eq [dict get [bench::cell::side_of $xor A X {A B} "!B"] esense] positive_unate "xor when !B"
}

# ---------------------------------------------------------------------------
# 2. The real Liberty against the bench

proc libdir {} {
    if {[info exists ::env(FOLIS_BENCH_LIBDIR)] && $::env(FOLIS_BENCH_LIBDIR) ne ""} { return $::env(FOLIS_BENCH_LIBDIR) }
    return [file join $::T(root) views lib]
}
proc libfile {corner} { return [file join [libdir] folis__$corner.lib] }

# The extracted C netlist of cells/SHORT, extracted once.
proc extracted {short} {
    if {![info exists ::EXT($short)]} {
        set name [folis::cellname $short]
        set ::EXT($short) [dict get [folis::extract::run $name [file join $::T(root) cells $short] [folis::mkrundir bench ext $short]] c]
    }
    return $::EXT($short)
}
# The netlist the bench runs CELL on: its extraction when cells/ holds its
# layout, else its schematic in tests/cases/cells/.
proc cellnet {cell} {
    set short [string range $cell [string length [folis::spec cell_prefix]] end]
    if {[file exists [file join $::T(root) cells $short $cell.mag]]} { return [extracted $short] }
    return [file join $::T(root) tests cases cells $cell.sch.spice]
}

# The bench's figures of CELL at CORNER on the real Liberty's arcs and
# points: one session, kept for every test below (an error is kept too).
proc real {cell corner} {
    set k $cell,$corner
    if {![info exists ::REAL($k)]} {
        set c [catch {
            set m [bench::lib::read [libfile $corner]]
            set plan [bench::cell::plan $m $cell]
            set raw [bench::cell::simulate [cellnet $cell] $corner $m $plan [folis::mkrundir bench $cell $corner] -load [extracted inv_1]]
            list $m [bench::cell::figures $raw]
        } res opt]
        set ::REAL($k) [list $c $res [expr {$c ? [dict get $opt -errorcode] : {}}]]
    }
    lassign $::REAL($k) c res ec
    if {$c} { error "bench of $cell at $corner could not run: $res" {} $ec }
    return $res
}

foreach cell $::CELLS {
    foreach corner $::CORNERS {
        test "real $corner: every Liberty entry type of $cell against the bench" [list apply {{cell corner} {
            lassign [real $cell $corner] m b
            set res [bench::cell::checks $m $cell $corner $b]
            folis::writefile [folis::rundir bench $cell $corner checks.txt] [bench::report $res]
            # Every arc measured, every input's pin checks, every leakage state.
            foreach want {{^A->Y cell_rise@} {^B->Y fall_power@} {^C->Y rise_transition@} {^rise_capacitance C$}
                          {^max_transition B$} {^max_capacitance Y$} {^leakage A=1,B=0,C=1$} {^function Y$}} {
                assert {[lsearch -regexp [lmap r $res {dict get $r check}] $want] >= 0} "no check /$want/"
            }
            assert_all_pass $res
        }} $cell $corner]
    }
}
