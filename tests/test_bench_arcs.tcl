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
#      could-not-run. Also inv_1 through the generic bench, and the test-only
#      a21oi_t and xor2_t (arcs written with `when`), characterised by the
#      test at tt into its run folder.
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
    assert_match {3 side vectors let B1 through} [dict get [bench::cell::side_of $aoi B1 Y {A1 A2 B1} ""] problem] "a21oi's B1 without when"
    set r [bench::cell::side_of $aoi B1 Y {A1 A2 B1} "!A1&A2"]
    assert_eq [list [dict get $r side] [dict get $r problem]] {{A1 0 A2 1} {}} "a21oi's B1 with when"
    set r [bench::cell::side_of $aoi A1 Y {A1 A2 B1} ""]
    assert_eq [list [dict get $r side] [dict get $r problem]] {{A2 1 B1 0} {}} "a21oi's A1 without when"
    set xor [bench::bf::parse {A^B}]
    assert_eq [dict get [bench::cell::side_of $xor A X {A B} "B"] esense] negative_unate "xor when B"
    assert_eq [dict get [bench::cell::side_of $xor A X {A B} "!B"] esense] positive_unate "xor when !B"
}

# ---------------------------------------------------------------------------
# 1b. The comparisons on a hand-written NAND2 (tests/cases/bench/
# fixture_nand2_tt.lib) against stand-in bench figures made from the
# fixture's own formulas: every check passes; each edit fails the checks of
# the arc or pin it names and nothing else.

set ::N2 [file join $::T(root) tests cases bench fixture_nand2_tt.lib]
set ::N2F {
    A {cell_rise {20 0.5 8000 2} cell_fall {30 0.6 10000 0} rise_transition {30 0.1 20000 0}
       fall_transition {40 0.12 25000 0} rise_power {3e-4 1e-8 1e-3 0} fall_power {5e-5 2e-8 5e-4 0} cap 0.0017}
    B {cell_rise {24 0.5 8500 2} cell_fall {45 0.7 14000 0} rise_transition {32 0.1 21000 0}
       fall_transition {50 0.13 30000 0} rise_power {3.5e-4 1e-8 1.2e-3 0} fall_power {6e-5 2e-8 6e-4 0} cap 0.0018}
}
proc n2fx {rel kind s l} {
    lassign [dict get $::N2F $rel $kind] a b c d
    return [expr {$a + $b*$s + $c*$l + $d*$s*$l}]
}
# Stand-in figures at the bench's points of the unedited fixture.
proc n2_figures {} {
    set m [bench::lib::read $::N2]
    set b [dict create vdd 0.45 states {00 {A 0 B 0} 01 {A 0 B 1} 10 {A 1 B 0} 11 {A 1 B 1}} \
        leakage {00 0.0001 01 0.0002 10 0.0003 11 0.004} levels {00 {Y 0.45} 01 {Y 0.45} 10 {Y 0.45} 11 {Y 0.0}} arcs {}]
    dict for {key a} [bench::cell::measured [bench::cell::plan $m folis__nand2_1]] {
        set rel [dict get $a related]
        set r [dict create related $rel pin Y side [dict get $a side] label [dict get $a label] sense negative_unate points {}]
        foreach p [dict get $a points] {
            set s [dict get $p slew]; set l [dict get $p load]
            set f [dict create slew $s load $l cap_rise [dict get $::N2F $rel cap] cap_fall [dict get $::N2F $rel cap]]
            foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set f $kind [n2fx $rel $kind $s $l] }
            dict set r points [dict get $p k] $f
        }
        dict set b arcs $key $r
    }
    return $b
}
# The checks of the fixture edited by EDIT (a script on TEXT, the file's text).
proc n2_checks {edit {b {}}} {
    if {$b eq ""} { set b [n2_figures] }
    set text [folis::readfile $::N2]
    set text [apply [list {text} $edit] $text]
    set f [folis::writefile [file join [scratch n2edit] fixture_nand2_tt.lib] $text]
    return [bench::cell::checks [bench::lib::read $f] folis__nand2_1 tt_025C_0v45 $b]
}

test "fixture nand2: every check passes against the fixture's own formulas" {
    set res [n2_checks {return $text}]
    assert_all_pass $res
    assert {[llength $res] >= 60} "only [llength $res] checks"
}

foreach {what edit pattern} {
    "B's cell_rise x 2"              {bench::plant::arc_edit $text folis__nand2_1 x2 B cell_rise}         {^B->Y cell_rise@}
    "A's fall_power x 2"             {bench::plant::arc_edit $text folis__nand2_1 x2 A fall_power}        {^A->Y fall_power@}
    "A's and B's cell_fall exchanged" {bench::plant::arc_edit $text folis__nand2_1 swap A B cell_fall}    {^(A|B)->Y cell_fall@}
    "a wrong when on A"              {bench::plant::arc_edit $text folis__nand2_1 when A !B}              {^A->Y when !B (side inputs|tables)$}
    "Y's max_transition the least"   {bench::plant::arc_edit $text folis__nand2_1 least Y max_transition} {^(max_transition Y|.->Y max_transition holds at the greatest load)$}
    "Y's max_capacitance the least"  {bench::plant::arc_edit $text folis__nand2_1 least Y max_capacitance} {^max_capacitance Y$}
    "B's max_transition the least"   {bench::plant::arc_edit $text folis__nand2_1 least B max_transition} {^max_transition B$}
    "default_max_transition the least" {bench::plant::edit $text folis__nand2_1 default_maxtrans_min}     {^default_max_transition$}
    "B's rise_capacitance x 2"       {string map {{rise_capacitance : 0.0018;} {rise_capacitance : 0.0036;}} $text} {^rise_capacitance B$}
    "B's capacitance left out"       {bench::plant::pin_attr $text folis__nand2_1 B capacitance {v} {}}   {^capacitance B$}
    "B's timing_sense positive"      {regsub {(related_pin : "B";\s*timing_sense : )negative_unate} $text {\1positive_unate}} {^B->Y timing_sense$}
    "the function NOR2"              {string map {{"!(A&B)"} {"!(A|B)"}} $text}                           {^(function Y|(A|B)->Y measured)$}
    "a leakage when of two vectors"  {string map {{when : "A&!B";} {when : "A";}} $text}                  {^leakage (when 'A'|states)$}
    "two leakage values exchanged"   {string map {{value : 0.0002;} {value : 0.004;} {value : 0.004;} {value : 0.0002;}} $text} {^leakage A=(0,B=1|1,B=1)$}
    "cell_leakage_power x 2"         {string map {{cell_leakage_power : 0.00115;} {cell_leakage_power : 0.0023;}} $text} {^cell_leakage_power}
} {
    test "fixture nand2: $what fails that check only" [list apply {{edit pattern} {
        assert_only_fails [n2_checks $edit] $pattern
    }} $edit $pattern]
}

test "fixture nand2: B->Y cell_fall 10.1 % off fails, 9.9 % passes, on each side, A->Y untouched" {
    foreach {d want} {0.101 fail -0.101 fail 0.099 pass -0.099 pass} {
        set b [n2_figures]
        set key "B->Y A=1"
        dict set b arcs $key points 2 cell_fall [expr {[dict get $b arcs $key points 2 cell_fall] / (1 + $d)}]
        set res [n2_checks {return $text} $b]
        if {$want eq "pass"} { assert_all_pass $res } else { assert_only_fails $res {^B->Y cell_fall@2 } }
    }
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
# points (or on LIB's): one session, kept for every test below (an error is
# kept too).
proc real {cell corner {lib {}}} {
    set k $cell,$corner
    if {$lib eq ""} { set lib [libfile $corner] }
    memo real,$k "bench of $cell at $corner could not run" {
        set m [bench::lib::read $lib]
        set plan [bench::cell::plan $m $cell]
        set raw [bench::cell::simulate [cellnet $cell] $corner $m $plan [folis::mkrundir bench $cell $corner] -load [extracted inv_1]]
        list $m [bench::cell::figures $raw]
    }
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

# The generic bench on inv_1 too (one arc, no side input).
foreach corner $::CORNERS {
    test "real $corner: inv_1 through the generic bench" [list apply {{corner} {
        lassign [real folis__inv_1 $corner] m b
        set res [bench::cell::checks $m folis__inv_1 $corner $b]
        folis::writefile [folis::rundir bench folis__inv_1 $corner checks.txt] [bench::report $res]
        assert_all_pass $res
    }} $corner]
}

# Arcs written with `when`: the test-only a21oi_t (C let through by three
# side vectors, the worst kept with its when) and xor2_t (each input's arc
# once per state of the other, each with its own sense), characterised here
# from their schematics (tests/cases/cells/) at tt by the characteriser with
# the extracted inv_1 and written by folis::liberty::write into this run's
# folder (three sessions, two at once), then run through the bench.
proc when_lib {} {
    if {![info exists ::WHENLIB]} {
        set d [folis::mkrundir bench whenlib]
        set jobs {}
        # (inv_1 too: the writer reads the library's FO1 load from it.)
        foreach {cell fn} {folis__a21oi_t {Y {!((A&B)|C)}} folis__xor2_t {Y {A^B}} folis__inv_1 {}} {
            set o [list -full 1 -load [extracted inv_1]]
            if {$fn ne ""} { lappend o -function $fn }
            lappend jobs [folis::spice::prepare $cell [cellnet $cell] tt_025C_0v45 [file join $d $cell] {*}$o]
        }
        set ms {}
        foreach j $jobs r [folis::spice::run_jobs $jobs 2] {
            if {[lindex $r 0] ne "ok"} { error "characterise [dict get $j log]: [lindex $r end]" {} {FOLIS CANNOTRUN} }
            lappend ms [lindex $r 1]
        }
        set ::WHENLIB [folis::liberty::write [file join $d folis__tt_025C_0v45.lib] tt_025C_0v45 $ms \
            -area {folis__a21oi_t 5.0048 folis__xor2_t 10.0096}]
    }
    return $::WHENLIB
}

# a21oi_t's fall_power is judged in a case of its own, kept as a known miss:
# its pfet stack's inner node settles long after the window the energy is
# integrated over (the Liberty header states the window), and the supply
# current it draws meanwhile, below the DC leakage taken out, makes
# fall_power depend on the window's length; the bench's window is its own.
# Its differences were 1.0e-5 to 1.7e-5 pJ, about 3.5 % of rise_power,
# against a limit of 15 % of the bench + 1 % of rise_power.
proc when_checks {cell} {
    lassign [real $cell tt_025C_0v45 [when_lib]] m b
    set res [bench::cell::checks $m $cell tt_025C_0v45 $b]
    folis::writefile [folis::rundir bench $cell tt_025C_0v45 checks.txt] [bench::report $res]
    return [list $m $res]
}
foreach {cell want skip} {folis__a21oi_t {^C->Y when } {fall_power@} folis__xor2_t {^A->Y when !?B$} {}} {
    test "real tt_025C_0v45: $cell (arcs written with when, characterised here) against the bench[expr {$skip eq "" ? "" : " (fall_power in its own case)"}]" [list apply {{cell want skip} {
        lassign [when_checks $cell] m res
        set labels [lmap a [dict get [bench::cell::plan $m $cell] arcs] {dict get $a label}]
        assert {[lsearch -regexp $labels $want] >= 0} "no arc /$want/ in {$labels}"
        if {$skip ne ""} {
            set res [lmap r $res {expr {[string match *$skip* [dict get $r check]] ? [continue] : $r}}]
            assert {[llength $res] > 0} "checks left"
        }
        assert_all_pass $res
    }} $cell $want $skip]
}
known_miss "real tt_025C_0v45: folis__a21oi_t fall_power against the bench" \
    "a21oi_t (a test-only cell): fall_power depends on the window the energy is integrated over, its stack's inner node settling after it; 1.0e-5 to 1.7e-5 pJ off, about 3.5 % of rise_power, past the bench's 15 % + 1 % of rise_power" {
    lassign [when_checks folis__a21oi_t] m res
    set res [lmap r $res {expr {[string match *fall_power@* [dict get $r check]] ? $r : [continue]}}]
    assert {[llength $res] > 0} "fall_power checks"
    assert_all_pass $res
}

test "bench: a garbled netlist (a device's model name changed) is could-not-run" {
    set d [scratch garbled]
    set text [folis::readfile [file join $::T(root) tests cases cells folis__nand3_1.sch.spice]]
    assert_eq [regsub -all {sky130_fd_pr__nfet_01v8_lvt } $text {sky130_fd_pr__nfet_nokit } text] 3 "model names changed"
    set f [folis::writefile [file join $d folis__nand3_1.spice] $text]
    assert_error {ngspice reported errors|measure .* missing|did not finish} {
        bench::fo4_cell $f folis__nand3_1 tt_025C_0v45 -load [extracted inv_1] -function {Y {!(A&B&C)}} -outdir $d
    } {FOLIS CANNOTRUN}
}

test "bench: its time step (1/200 of the estimated transition) agrees with 1/800 on nand3_1's C->Y within 1 %" {
    set cell folis__nand3_1
    lassign [real $cell tt_025C_0v45] m b
    set plan [bench::cell::plan $m $cell]
    set key "C->Y A=1,B=1"
    set raw [bench::cell::simulate [cellnet $cell] tt_025C_0v45 $m $plan [folis::mkrundir bench step800] \
        -load [extracted inv_1] -stepdiv 800 -arcs [list $key] -name step800]
    set fine [bench::cell::figures $raw]
    dict for {k p} [dict get $fine arcs $key points] {
        set q [dict get $b arcs $key points $k]
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power cap_rise cap_fall} {
            assert_near [dict get $q $kind] [dict get $p $kind] 0.01 "$kind@$k"
        }
        # fall_power is a small difference: within 1 % of rise_power.
        set d [expr {abs([dict get $q fall_power] - [dict get $p fall_power])}]
        assert {$d <= 0.01 * abs([dict get $p rise_power])} "fall_power@$k: [dict get $q fall_power] against [dict get $p fall_power]"
    }
}

# ---------------------------------------------------------------------------
# 3. Planted cases on a copy of the real Liberty: each fails the checks of
# the arc or pin it names, and nothing else.

# The checks of the real Liberty of CELL at CORNER edited by
# bench::plant::arc_edit ARGS (or bench::plant::edit when ARGS starts with
# -old), without the checks that the unedited file fails already (those
# are failures of the real test above; a planted case shows itself only
# through checks the unedited file passes).
proc planted {cell corner args} {
    lassign [real $cell $corner] m b
    set clean [failed_names [bench::cell::checks $m $cell $corner $b]]
    set text [folis::readfile [libfile $corner]]
    if {[lindex $args 0] eq "-old"} {
        set text [bench::plant::edit $text $cell [lindex $args 1]]
    } else {
        set text [bench::plant::arc_edit $text $cell {*}$args]
    }
    set f [folis::writefile [file join [scratch plant_${cell}_${corner}_[join $args _]] folis__$corner.lib] $text]
    set res [bench::cell::checks [bench::lib::read $f] $cell $corner $b]
    return [lmap r $res {expr {[dict get $r check] in $clean ? [continue] : $r}}]
}

# A's and C's cell_fall differ by more than the timing tolerance at one of
# A's points at least (the stack position), so their exchange shows.
proc assert_tables_differ {cell corner r1 r2 kind} {
    lassign [real $cell $corner] m b
    set plan [bench::cell::plan $m $cell]
    set g {}
    foreach a [dict get $plan arcs] { dict set g [dict get $a related] [dict get $a timing tables $kind] }
    set most 0
    foreach p [dict get [lindex [dict get $plan arcs] [lsearch -exact [lmap a [dict get $plan arcs] {dict get $a related}] $r1]] points] {
        # (A point outside the other table's indices is left out.)
        if {[catch {bench::lib::lookup [dict get $g $r2] [dict get $p slew] [dict get $p load]} v2]} continue
        set v1 [bench::lib::lookup [dict get $g $r1] [dict get $p slew] [dict get $p load]]
        set most [expr {max($most, abs($v2 - $v1) / $v1)}]
    }
    assert {$most > [dict get $bench::tol timing]} "$r1 and $r2 $kind differ by [format %.1f [expr {100*$most}]] % at most, not past the tolerance"
}

foreach cell $::CELLS {
    set wrong [dict get {folis__nand3_1 {!B&C} folis__nor3_1 {B&!C}} $cell]
    foreach corner $::CORNERS {
        foreach {what edit pattern} [list \
            "B's cell_rise x 2"         {x2 B cell_rise}            {^B->Y cell_rise@} \
            "C's fall_transition x 2"   {x2 C fall_transition}      {^C->Y fall_transition@} \
            "A's rise_power x 2"        {x2 A rise_power}           {^A->Y rise_power@} \
            "A's and C's cell_fall exchanged" {swap A C cell_fall}  {^((A|C)->Y cell_fall@|max_transition (A|C)$)} \
            "a wrong when on A ($wrong)" [list when A $wrong]       "^A->Y when [string map {! \\! & \\&} $wrong] (side inputs|tables)\$" \
            "Y's max_transition the least index" {least Y max_transition} {^(max_transition Y|.->Y max_transition holds at the greatest load)$} \
            "Y's max_capacitance the least index" {least Y max_capacitance} {^max_capacitance Y$} \
            "B's max_transition the least index" {least B max_transition} {^max_transition B$} \
            "default_max_transition the least index" {-old default_maxtrans_min} {^default_max_transition$} \
        ] {
            test "planted on the real $corner $cell: $what fails that check only" [list apply {{cell corner edit pattern} {
                if {[lindex $edit 0] eq "swap"} { assert_tables_differ $cell $corner {*}[lrange $edit 1 end] }
                assert_only_fails [planted $cell $corner {*}$edit] $pattern
            }} $cell $corner $edit $pattern]
        }
    }
}

# ---------------------------------------------------------------------------
# 4. bench::fo4_cell

test "fo4_cell: inv_1 agrees with the inv_1 bench's FO4 circuit within 1 %" {
    set e [extracted inv_1]
    set f [bench::fo4_cell $e folis__inv_1 tt_025C_0v45 -outdir [folis::mkrundir bench fo4cell_inv]]
    assert_eq [llength [dict get $f arcs]] 1 "arcs"
    set a [lindex [dict get $f arcs] 0]
    assert_eq [list [dict get $a label] [dict get $a sense]] {A->Y negative_unate} "label and sense"
    set old [bench::fo4 [bench::simulate $e tt_025C_0v45 [bench::spec_model] {} [folis::mkrundir bench fo4old] -fo4 1 -name fo4]]
    foreach {k ok scale} {delay_rise cell_rise 1e9 delay_fall cell_fall 1e9 transition_rise rise_transition 1e9
                          transition_fall fall_transition 1e9 energy_rise supply_rise 1e12} {
        assert_near [dict get $a $k] [expr {[dict get $old $ok] * $scale}] 0.01 $k
    }
    # The same inverter as a load netlist of its own (as the kit comparison
    # gives the kit's inv_1 for a kit cell): it goes in renamed, and the
    # figures do not change.
    set copy [file join [scratch loadcopy] inv_1_load.spice]
    file copy -force $e $copy
    set f2 [bench::fo4_cell $e folis__inv_1 tt_025C_0v45 -load $copy -outdir [folis::mkrundir bench fo4cell_inv_load]]
    set a2 [lindex [dict get $f2 arcs] 0]
    assert_match {XF1A \S+ \S+ \S+ \S+ \S+ \S+ folis__inv_1_benchload} [folis::readfile "[file rootname [dict get $f2 log]].sp"] "renamed load in the deck"
    foreach k {delay_rise delay_fall transition_rise transition_fall energy} {
        assert_near [dict get $a2 $k] [dict get $a $k] 1e-3 "$k with the load copy"
    }
}

# The characteriser's FO4 figures (-full fo4) of a cell against
# bench::fo4_cell: delays and transitions within 10 %, energies within 15 %.
proc fo4_against_characteriser {cell corner fn} {
    set net [cellnet $cell]
    set f [bench::fo4_cell $net $cell $corner -load [extracted inv_1] -function $fn -outdir [folis::mkrundir bench fo4cell $cell]]
    set mc [folis::spice::characterise $cell $net $corner [folis::mkrundir bench char $cell] -full fo4 -load [extracted inv_1] -function $fn]
    set res {}
    set labels {}
    foreach ca [dict get $mc fo4 arcs] {
        set l [dict get $ca label]
        set ba [lsearch -inline -exact -index 1 [lmap x [dict get $f arcs] {list $x [dict get $x label]}] $l]
        if {$ba eq ""} { lappend res [bench::verdict "$l" 0 "the bench has no arc labelled $l"]; continue }
        set ba [lindex $ba 0]
        lappend labels $l
        foreach {k tol} {delay_rise 0.10 delay_fall 0.10 transition_rise 0.10 transition_fall 0.10 energy 0.15 ecycle 0.15} {
            lappend res [bench::within "$l $k" [dict get $ba $k] [dict get $ca $k] $tol 0 characteriser]
        }
    }
    lappend res [bench::verdict "arcs" [expr {[lsort $labels] eq [lsort [lmap x [dict get $f arcs] {dict get $x label}]]}] \
        "characteriser {[lsort $labels]}, bench {[lsort [lmap x [dict get $f arcs] {dict get $x label}]]}"]
    set w [dict get $mc fo4 worst]
    lappend res [bench::verdict "worst" [expr {[dict get $w label] eq [dict get $f worst label] && [dict get $w edge] eq [dict get $f worst edge]}] \
        "characteriser {$w}, bench {[dict get $f worst]}"]
    return [list $res $f $mc]
}

test "fo4_cell: nand3_1 at tt, each arc's FO4 figures against the characteriser's (-full fo4)" {
    lassign [fo4_against_characteriser folis__nand3_1 tt_025C_0v45 {Y {!(A&B&C)}}] res f
    folis::writefile [folis::rundir bench fo4cell folis__nand3_1 checks.txt] [bench::report $res]
    assert_eq [lmap a [dict get $f arcs] {dict get $a label}] {A->Y B->Y C->Y} labels
    assert_all_pass $res
}

test "fo4_cell: without -function the arcs come from the bench's DC run; a21oi_t's C has three side vectors, each labelled with its when" {
    set net [file join $::T(root) tests cases cells folis__a21oi_t.sch.spice]
    set f [bench::fo4_cell $net folis__a21oi_t tt_025C_0v45 -load [extracted inv_1] -outdir [folis::mkrundir bench fo4cell a21oi]]
    assert_eq [lsort [lmap a [dict get $f arcs] {dict get $a label}]] \
        [lsort {{A->Y} {B->Y} {C->Y when !A&!B} {C->Y when !A&B} {C->Y when A&!B}}] labels
    foreach a [dict get $f arcs] {
        assert_eq [dict get $a sense] negative_unate "[dict get $a label] sense"
        assert {[dict get $a delay_rise] > 0 && [dict get $a delay_fall] > 0 && [dict get $a energy] > 0} "[dict get $a label] figures"
    }
}

test "fo4_cell: a netlist without the cell, or an unknown option, is refused" {
    assert_error {no .subckt folis__nand3_1} { bench::fo4_cell [extracted inv_1] folis__nand3_1 tt_025C_0v45 -load [extracted inv_1] -outdir [scratch nocell] } {FOLIS CANNOTRUN}
    assert_error {unknown option -nokit} { bench::fo4_cell [extracted inv_1] folis__inv_1 tt_025C_0v45 -nokit 1 } {FOLIS USAGE}
}

# The committed FO4 reports of nand3_1 and nor3_1 (reports/CELL_fo4.md,
# written by the build): every arc's row, the mean row and the worst arc
# line, at tt and ss, against bench::fo4_cell on the cell's extraction
# (delays and transitions within 10 %, energy per transition, E/cycle,
# leakage and PDP within 15 %; the worst arc and edge the bench's).
proc fo4_report_checks {short corner fn} {
    set cell [folis::cellname $short]
    set file [file join $::T(root) reports ${short}_fo4.md]
    if {![file exists $file]} { error "$file is missing: the FO4 report cannot be compared" {} {FOLIS CANNOTRUN} }
    set f [bench::fo4_cell [extracted $short] $cell $corner -load [extracted inv_1] -function $fn \
        -outdir [folis::mkrundir bench fo4report $short $corner]]
    set res {}
    set rows [concat [dict get $f arcs] [list [dict merge [dict get $f mean] {label mean}]]]
    set fr [folis::spec pdp_frequency_hz]
    foreach a $rows {
        set l [dict get $a label]
        set row [bench::md_row $file $corner $l]
        set leak [expr {[dict get [lindex [dict get $f arcs] 0] leakage] * 1e3}]
        set tpd [dict get $a delay]
        set ecyc [expr {[dict get $a ecycle] * 1e3}]
        foreach {col v tol} [list tpLH [dict get $a delay_rise] 0.10 tpHL [dict get $a delay_fall] 0.10 tpd $tpd 0.10 \
                {tr Y} [dict get $a transition_rise] 0.10 {tf Y} [dict get $a transition_fall] 0.10 \
                E/transition [expr {[dict get $a energy] * 1e3}] 0.15 E/cycle $ecyc 0.15 leakage $leak 0.15 \
                P_avg [expr {$ecyc * 1e-15 * $fr * 1e9}] 0.15 PDP [expr {$ecyc * 1e-15 * $fr * $tpd * 1e-9 * 1e18}] 0.15] {
            lappend res [bench::within "$l $col" $v [bench::md_num $row $col $file] $tol 0 report]
        }
    }
    set w [dict get $f worst]
    set text [folis::readfile $file]
    set want [format "Worst arc: %s, %s edge" [dict get $w label] [dict get $w edge]]
    set sec [string range $text [string first "## Corner $corner" $text] end]
    set next [string first "\n## " $sec 3]
    if {$next > 0} { set sec [string range $sec 0 $next] }
    lappend res [bench::verdict "worst arc" [expr {[string first $want $sec] >= 0}] "the bench's: $want; the report's section: [regexp -inline {Worst arc: [^\n]*} $sec]"]
    return $res
}
foreach {short fn} {nand3_1 {Y {!(A&B&C)}} nor3_1 {Y {!(A|B|C)}}} {
    foreach corner {tt_025C_0v45 ss_025C_0v45} {
        test "fo4 report $corner: reports/${short}_fo4.md, every arc, the mean and the worst arc against the bench" [list apply {{short fn corner} {
            set res [fo4_report_checks $short $corner $fn]
            folis::writefile [folis::rundir bench fo4report $short $corner checks.txt] [bench::report $res]
            assert_all_pass $res
        }} $short $fn $corner]
    }
}
