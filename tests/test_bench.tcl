# tests/test_bench.tcl -- the separate ngspice bench (Folis library
# specification, §6): every Liberty entry type of folis__inv_1 and every
# reported FO4 figure against the bench's own measurement, at tt and ss.
#
# Parts:
#   1. The bench's Liberty reader and interpolation, on the hand-written
#      test input tests/cases/bench/fixture_tt.lib.
#   2. The comparison logic on the fixture, with stand-in bench figures made
#      from the fixture's own formulas; its limits on each side; and the
#      planted Liberty bugs as patches (tests/patches/bench_*.patch).
#   3. The real Liberty (views/lib/folis__CORNER.lib, or $FOLIS_BENCH_LIBDIR)
#      against one ngspice session per corner on the C netlist extracted
#      from cells/inv_1; the same planted bugs as structural edits of a copy.
#      A missing Liberty fails as could-not-run.
#   4. FO4 figures of the reports against the bench's FO4 circuit.
# Run: tclsh tests/run.tcl tests/test_bench.tcl

source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) tests bench bench.tcl]
source [file join $::T(root) tests bench plant.tcl]

set ::FIX [file join $::T(root) tests cases bench]
set ::FIXLIB [file join $::FIX fixture_tt.lib]
set ::CELL folis__inv_1
set ::CORNERS {tt_025C_0v45 ss_025C_0v45}

# Expects BODY to raise an error whose message matches PATTERN; with CODE,
# the error code's first two words must be CODE.
proc assert_error {pattern body {code {}}} {
    set c [catch {uplevel 1 $body} res opt]
    if {$c != 1} { error "no error raised; expected /$pattern/" }
    if {![regexp -- $pattern $res]} { error "error '$res' does not match /$pattern/" }
    if {$code ne "" && [lrange [dict get $opt -errorcode] 0 1] ne $code} {
        error "error '$res' has code {[dict get $opt -errorcode]}, not {$code}"
    }
}

# The checks of RES whose name matches PATTERN and that failed.
proc failed_matching {res pattern} {
    set out {}
    foreach r $res {
        if {[dict get $r status] eq "fail" && [regexp -- $pattern [dict get $r check]]} { lappend out [dict get $r check] }
    }
    return $out
}
proc assert_fails {res pattern} {
    set f [failed_matching $res $pattern]
    if {[llength $f] == 0} {
        error "no check matching /$pattern/ failed; the results:\n[bench::report $res]"
    }
}

# ---------------------------------------------------------------------------
# 1. Reader and interpolation

# The fixture's formulas (library units), as the file's header states them.
proc fx {kind s l} {
    switch $kind {
        cell_rise       { expr {20 + 0.5*$s + 8000*$l + 2*$s*$l} }
        cell_fall       { expr {30 + 0.6*$s + 10000*$l} }
        rise_transition { expr {30 + 0.1*$s + 20000*$l} }
        fall_transition { expr {40 + 0.12*$s + 25000*$l} }
        rise_power      { expr {3e-4 + 1e-8*$s + 1e-3*$l} }
        fall_power      { expr {5e-5 + 2e-8*$s + 5e-4*$l} }
    }
}

test "reader: fixture units, thresholds and pins" {
    set m [bench::lib::read $::FIXLIB]
    assert_eq [dict get $m units] {time_ns 1.0 voltage_V 1.0 leakage_nW 1.0 cap_pF 1.0} units
    assert_eq [dict get $m thresholds input_rise] 0.5 input_rise
    assert_eq [dict get $m thresholds slew_upper_fall] 0.9 slew_upper_fall
    assert_eq [dict get $m nom_voltage] 0.45 nom_voltage
    set c [dict get $m cells $::CELL]
    assert_eq [dict get $c pins A capacitance] 0.0017 capacitance
    assert_eq [dict get $c pins Y max_transition] 5000.0 max_transition
    set t [lindex [dict get $c pins Y timing] 0]
    assert_eq [dict get $t timing_sense] negative_unate sense
    assert_eq [lsort [dict keys [dict get $t tables]]] {cell_fall cell_rise fall_transition rise_transition} tables
    assert_eq [llength [dict get $c leakage]] 2 "leakage states"
}

test "reader: interpolation exact at the indices and bilinear between them" {
    set m [bench::lib::read $::FIXLIB]
    set arc [bench::arc $m $::CELL Y A]
    set pw [bench::power_arc $m $::CELL Y A]
    foreach {s l} {10 0.001  5000 0.05  100 0.02  55 0.003  3000 0.035  550 0.0125  4999 0.0011} {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            assert_near [bench::lib::lookup [dict get $arc tables $kind] $s $l] [fx $kind $s $l] 1e-6 "$kind at $s $l"
        }
        # The power template names the load first: the reader must swap axes.
        foreach kind {rise_power fall_power} {
            assert_near [bench::lib::lookup [dict get $pw tables $kind] $s $l] [fx $kind $s $l] 1e-6 "$kind at $s $l"
        }
    }
}

test "reader: a point outside the indices is an error, on each side of each index" {
    set m [bench::lib::read $::FIXLIB]
    set t [dict get [bench::arc $m $::CELL Y A] tables cell_rise]
    assert_error {outside} { bench::lib::lookup $t 9.99 0.01 }
    assert_error {outside} { bench::lib::lookup $t 5000.1 0.01 }
    assert_error {outside} { bench::lib::lookup $t 100 0.00099 }
    assert_error {outside} { bench::lib::lookup $t 100 0.0501 }
}

test "reader: greatest and least of unequal values, in both orders" {
    assert_eq [bench::lib::greatest {3 7}] 7 greatest
    assert_eq [bench::lib::greatest {7 3}] 7 greatest
    assert_eq [bench::lib::least {3 7}] 3 least
    assert_eq [bench::lib::least {7 3}] 3 least
    assert_eq [bench::lib::greatest {-1 -5 2 0.5}] 2 greatest
    assert_eq [bench::lib::least {-1 -5 2 0.5}] -5 least
}

# Writes TEXT to a scratch Liberty file and reads it.
proc read_edited {name text} {
    set f [file join [scratch $name] edited.lib]
    folis::writefile $f $text
    return [bench::lib::read $f]
}

test "reader: an index that does not increase is an error naming file and line" {
    set text [folis::readfile $::FIXLIB]
    set text [string map {{index_1 ("10, 100, 1000, 5000");} {index_1 ("10, 1000, 100, 5000");}} $text]
    assert_error {edited.lib line [0-9]+: index_1 .* not strictly increasing} { read_edited idx $text }
}

test "reader: a missing Liberty file is could-not-run" {
    assert_error {Liberty file missing: .*nokit.lib} { bench::lib::read [file join [scratch missing] nokit.lib] } {FOLIS CANNOTRUN}
}

test "reader: a truncated Liberty file is an error naming the file" {
    set text [folis::readfile $::FIXLIB]
    set cut [string range $text 0 [expr {[string length $text] * 2 / 3}]]
    assert_error {edited.lib line [0-9]+: the file ends} { read_edited trunc $cut }
}

test "reader: garbled text is an error naming file and line" {
    set text [folis::readfile $::FIXLIB]
    # A value that is not a number.
    assert_error {edited.lib line [0-9]+: .*'0.0O17', not a number} {
        read_edited g1 [string map {{capacitance : 0.0017;} {capacitance : 0.0O17;}} $text]
    }
    # A row of values one short.
    assert_error {edited.lib line [0-9]+: .*row of 3 values for 4 points} {
        read_edited g2 [string map {{"530, 570, 720, 1020"} {"530, 570, 720"}} $text]
    }
    # A simple attribute without its ';'.
    assert_error {edited.lib line [0-9]+: the value of max_capacitance is not closed} {
        read_edited g3 [string map {{max_capacitance : 0.05;} {max_capacitance : 0.05}} $text]
    }
    # A template the table names but the library lacks.
    assert_error {edited.lib line [0-9]+: cell_rise \(delay_9x9\) names no template} {
        read_edited g4 [string map {{cell_rise (delay_4x4)} {cell_rise (delay_9x9)}} $text]
    }
    # An unknown time unit.
    assert_error {edited.lib: time_unit '1fortnight'} {
        read_edited g5 [string map {{time_unit : "1ns";} {time_unit : "1fortnight";}} $text]
    }
}

# ---------------------------------------------------------------------------
# 2. Comparison logic on the fixture

# Stand-in bench figures: the fixture's formulas at the bench's points.
proc fixture_figures {m} {
    set b [dict create sense negative_unate leakage {0 0.0001 1 0.003} capacitance 0.0017 points {}]
    foreach p [bench::points $m $::CELL] {
        set s [dict get $p slew]; set l [dict get $p load]
        set r [dict create slew $s load $l cap_rise 0.0017 cap_fall 0.0017]
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set r $kind [fx $kind $s $l]
        }
        dict set b points [dict get $p k] $r
    }
    return $b
}

test "compare: the points lie between the indices of both axes, and one at the greatest" {
    set m [bench::lib::read $::FIXLIB]
    set pts [bench::points $m $::CELL]
    set S {10 100 1000 5000}; set L {0.001 0.005 0.02 0.05}
    foreach p [lrange $pts 0 end-1] {
        set s [dict get $p slew]; set l [dict get $p load]
        assert {$s ni $S && $l ni $L} "point [dict get $p k] ($s, $l) sits on an index"
        assert {$s > 10 && $s < 5000 && $l > 0.001 && $l < 0.05} "point [dict get $p k] outside"
    }
    assert {[llength $pts] >= 4} "fewer than 3 inner points"
    assert_eq [list [dict get [lindex $pts end] slew] [dict get [lindex $pts end] load]] {5000.0 0.05} "greatest point"
}

test "compare: the fixture passes every check against its own formulas" {
    set m [bench::lib::read $::FIXLIB]
    set res [bench::checks $m $::CELL tt_025C_0v45 [fixture_figures $m]]
    assert_all_pass $res
    assert {[llength $res] >= 30} "only [llength $res] checks"
}

# The limit of each tolerance, just inside and just past, on each side.
test "compare: each tolerance just inside passes and just past fails, on each side" {
    dict for {kind tol} $bench::tol {
        foreach side {1 -1} {
            set in [bench::within x 100.0 [expr {100.0 * (1 + $side * ($tol - 0.001))}] $tol]
            assert_eq [dict get $in status] pass "$kind inside on side $side"
            set out [bench::within x 100.0 [expr {100.0 * (1 + $side * ($tol + 0.001))}] $tol]
            assert_eq [dict get $out status] fail "$kind past on side $side"
        }
    }
}

# Within a check the difference is (Liberty - bench) / bench; the stand-in
# bench figure is set so that the Liberty lies just inside or just past.
test "compare: the Liberty 10.1 % above or below the bench fails the timing check, 9.9 % passes" {
    set m [bench::lib::read $::FIXLIB]
    foreach {d want} {0.101 fail -0.101 fail 0.099 pass -0.099 pass} {
        set b [fixture_figures $m]
        dict set b points 2 cell_fall [expr {[dict get $b points 2 cell_fall] / (1 + $d)}]
        set res [bench::checks $m $::CELL tt_025C_0v45 $b]
        if {$want eq "pass"} { assert_all_pass $res } else { assert_fails $res {^cell_fall@2 } }
    }
}

test "compare: leakage, energy and capacitance 15.1 % off fail, 14.9 % off pass, on each side" {
    set m [bench::lib::read $::FIXLIB]
    foreach {path pat} {{leakage 0} {^leakage A=0} {points 3 rise_power} {^rise_power@3} {capacitance} {^capacitance A}} {
        foreach {d want} {0.151 fail -0.151 fail 0.149 pass -0.149 pass} {
            set b [fixture_figures $m]
            dict set b {*}$path [expr {[dict get $b {*}$path] / (1 + $d)}]
            set res [bench::checks $m $::CELL tt_025C_0v45 $b]
            if {$want eq "pass"} { assert_all_pass $res } else { assert_fails $res $pat }
        }
    }
}

test "compare: the output transition at the greatest load just past max_transition fails, just inside passes" {
    # A copy of the fixture whose fall_transition at the greatest transition
    # and load is 4995 or 5005 (max_transition is 5000); the stand-in bench
    # figures are the copy's own interpolated values, so only this check
    # can decide.
    foreach {v want} {5005 fail 4995 pass} {
        set text [string map [list {"665, 765, 1140, 1890"} "\"665, 765, 1140, $v\""] [folis::readfile $::FIXLIB]]
        set m2 [read_edited mt$v $text]
        set b [fixture_figures $m2]
        set arc [bench::arc $m2 $::CELL Y A]
        dict for {k p} [dict get $b points] {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set b points $k $kind [bench::lib::lookup [dict get $arc tables $kind] [dict get $p slew] [dict get $p load]]
            }
        }
        assert_eq [dict get $b points m fall_transition] [expr {double($v)}] "bench figure at the greatest point"
        set res [bench::checks $m2 $::CELL tt_025C_0v45 $b]
        if {$want eq "fail"} {
            assert_eq [failed_matching $res .] {{max_transition holds at the greatest load}} "failed checks at $v"
        } else {
            assert_all_pass $res
        }
    }
}

test "compare: fall_power past its limit (15 % of the bench + 1 % of rise_power) fails, inside passes, on each side" {
    set m [bench::lib::read $::FIXLIB]
    set b0 [fixture_figures $m]
    # Point 1: the Liberty's fall_power is fixed; the stand-in bench figure is
    # moved so that the Liberty lies just inside or just past the limit.
    set lib [dict get $b0 points 1 fall_power]
    set floor [expr {[bench::fall_power_floor] * [dict get $b0 points 1 rise_power]}]
    foreach {side eps want} {1 -0.001 pass 1 0.001 fail -1 -0.001 pass -1 0.001 fail} {
        # Find bench with |lib - bench| = 0.15 |bench| + floor, scaled by (1 + eps).
        if {$side > 0} { set bench [expr {($lib - $floor) / 1.15}] } else { set bench [expr {($lib + $floor) / 0.85}] }
        set bench [expr {$lib + ($bench - $lib) * (1 + $eps)}]
        set b $b0
        dict set b points 1 fall_power $bench
        set res [bench::checks $m $::CELL tt_025C_0v45 $b]
        if {$want eq "pass"} { assert_all_pass $res } else { assert_fails $res {^fall_power@1 } }
    }
}

test "compare: a missing or garbled bench figure is could-not-run" {
    set m [bench::lib::read $::FIXLIB]
    set b [fixture_figures $m]
    dict set b points 1 cell_rise "nan?"
    assert_error {not a number} { bench::checks $m $::CELL tt_025C_0v45 $b } {FOLIS CANNOTRUN}
    set b [fixture_figures $m]
    dict unset b points 1 cell_rise
    assert_error {bench figure points 1 cell_rise missing} { bench::checks $m $::CELL tt_025C_0v45 $b } {FOLIS CANNOTRUN}
    assert_error {measure cr_1 missing from x.log: ngspice said: Error: boom} {
        bench::need [dict create log x.log errors {{Error: boom}}] cr_1
    } {FOLIS CANNOTRUN}
}

test "compare: Liberty thresholds other than 50 % and 10/90 % fail" {
    set text [string map {{slew_lower_threshold_pct_rise : 10;} {slew_lower_threshold_pct_rise : 20;}} [folis::readfile $::FIXLIB]]
    set m [read_edited th $text]
    assert_fails [bench::checks $m $::CELL tt_025C_0v45 [fixture_figures [bench::lib::read $::FIXLIB]]] {^thresholds$}
}

# The limits the bench reads from the tables (max_transition of A,
# default_max_transition: 5000 in the fixture) are equal to 1e-6 of the
# value: 2e-6 off on either side fails that check alone, 0.5e-6 off passes.
test "compare: max_transition of A and default_max_transition just past fail, just inside pass, on each side" {
    set text [folis::readfile $::FIXLIB]
    foreach {what from check} {
        A       "      max_transition : 5000;\n    \}\n    pin (Y)" {max_transition A}
        default "  default_max_transition : 5000;" default_max_transition
    } {
        set from [subst -nocommands -novariables $from]
        assert_eq [regexp -all -- [string map {( \\( ) \\) \} \\\}} $from] $text] 1 "one $what limit in the fixture"
        foreach {f want} {1.000002 fail 0.999998 fail 1.0000005 pass 0.9999995 pass} {
            set v [format %.10g [expr {5000 * $f}]]
            set m [read_edited lim_${what}_$f [string map [list $from [string map [list 5000 $v] $from]] $text]]
            set res [bench::checks $m $::CELL tt_025C_0v45 [fixture_figures [bench::lib::read $::FIXLIB]]]
            if {$want eq "pass"} {
                assert_all_pass $res
            } else {
                assert_eq [failed_matching $res .] [list $check] "failed checks with $what at $v"
            }
        }
    }
}

# The planted bugs on a copy of the fixture: each must fail its check.
foreach {patch pattern} {
    bench_table_x2          {^cell_rise@}
    bench_swap_cell         {^cell_(rise|fall)@}
    bench_swap_transition   {^(rise|fall)_transition@}
    bench_sense_positive    {^timing_sense$}
    bench_maxtrans_min      {^max_transition}
    bench_leak_swap         {^leakage A=}
    bench_maxtrans_below    {^max_transition$}
    bench_in_maxtrans_x2    {^max_transition A$}
    bench_in_maxtrans_min   {^max_transition A$}
    bench_default_maxtrans_x2  {^default_max_transition$}
    bench_default_maxtrans_min {^default_max_transition$}
    bench_no_rise_cap       {^rise_capacitance A$}
    bench_no_fall_cap       {^fall_capacitance A$}
} {
    test "planted on the fixture: $patch fails" [list apply {{patch pattern} {
        set d [apply_patch $patch.patch $::FIX [file join [scratch $patch] fixture]]
        set m [bench::lib::read [file join $d fixture_tt.lib]]
        # The stand-in figures come from the unpatched fixture's formulas.
        assert_fails [bench::checks $m $::CELL tt_025C_0v45 [fixture_figures [bench::lib::read $::FIXLIB]]] $pattern
    }} $patch $pattern]
}

# ---------------------------------------------------------------------------
# 3. The real Liberty against the bench

proc libdir {} {
    if {[info exists ::env(FOLIS_BENCH_LIBDIR)] && $::env(FOLIS_BENCH_LIBDIR) ne ""} { return $::env(FOLIS_BENCH_LIBDIR) }
    return [file join $::T(root) views lib]
}
proc libfile {corner} { return [file join [libdir] folis__$corner.lib] }

# The extracted C netlist of inv_1 (the one characterisation runs on), extracted once.
proc netlist {} {
    if {![info exists ::NETLIST]} {
        set d [folis::mkrundir bench ext]
        set ::NETLIST [dict get [folis::extract::run $::CELL [file join $::T(root) cells inv_1] $d] c]
    }
    return $::NETLIST
}

# The bench's figures at CORNER on the points of the real Liberty: one ngspice
# session per corner, kept for every test below. An error (missing Liberty,
# failed run) is kept too and raised again by every test that needs it.
proc real {corner} {
    memo real,$corner "bench at $corner could not run" {
        set m [bench::lib::read [libfile $corner]]
        set pts [bench::points $m $::CELL]
        set raw [bench::simulate [netlist] $corner $m $pts [folis::mkrundir bench $corner]]
        list $m $pts [bench::figures $raw $m $pts]
    }
}

foreach corner $::CORNERS {
    test "real $corner: every Liberty entry type of inv_1 against the bench" [list apply {{corner} {
        lassign [real $corner] m pts b
        set res [bench::checks $m $::CELL $corner $b]
        folis::writefile [folis::rundir bench $corner checks.txt] [bench::report $res]
        assert_all_pass $res
    }} $corner]
}

# The planted bugs as structural edits of a copy of the real Liberty (its
# numbers change with each build, so no patch can hold them).
foreach corner $::CORNERS {
    foreach {kind pattern} {
        table_x2        {^cell_rise@}
        swap_cell       {^cell_(rise|fall)@}
        swap_transition {^(rise|fall)_transition@}
        sense_positive  {^timing_sense$}
        maxtrans_min    {^max_transition}
        leak_swap       {^leakage A=}
        rise_power_x2   {^rise_power@}
        fall_power_x2   {^fall_power@}
        power_swap      {^(rise|fall)_power@}
        cap_x2          {^capacitance A}
        maxcap_min      {^max_capacitance}
        maxtrans_below  {^max_transition$}
        in_maxtrans_x2  {^max_transition A$}
        in_maxtrans_min {^max_transition A$}
        default_maxtrans_x2  {^default_max_transition$}
        default_maxtrans_min {^default_max_transition$}
        no_rise_cap     {^rise_capacitance A$}
        no_fall_cap     {^fall_capacitance A$}
    } {
        test "planted on the real $corner Liberty: $kind fails" [list apply {{corner kind pattern} {
            lassign [real $corner] m pts b
            # A planted case shows something only when the unedited Liberty
            # passes every check.
            set clean [bench::failures [bench::checks $m $::CELL $corner $b]]
            if {$clean ne ""} { error "the unedited $corner Liberty fails already, so this planted case shows nothing:\n$clean" }
            set text [bench::plant::edit [folis::readfile [libfile $corner]] $::CELL $kind]
            set f [folis::writefile [file join [scratch plant_${corner}_$kind] folis__$corner.lib] $text]
            assert_fails [bench::checks [bench::lib::read $f] $::CELL $corner $b] $pattern
        }} $corner $kind $pattern]
    }
}

test "bench: a garbled netlist (a device's model name changed) is could-not-run" {
    set d [scratch garbled]
    set text [folis::readfile [netlist]]
    set n [regsub {sky130_fd_pr__pfet_01v8 } $text {sky130_fd_pr__pfet_nokit } text]
    assert_eq $n 1 "model names changed"
    set f [folis::writefile [file join $d folis__inv_1.rc.spice] $text]
    assert_error {ngspice reported errors|measure .* missing|did not finish} {
        bench::simulate $f tt_025C_0v45 [bench::spec_model] {} $d
    } {FOLIS CANNOTRUN}
}

test "bench: a missing netlist is could-not-run" {
    set d [scratch nonetlist]
    assert_error {ngspice reported errors|measure .* missing|did not finish} {
        bench::simulate [file join $d nokit.spice] tt_025C_0v45 [bench::spec_model] {} $d
    } {FOLIS CANNOTRUN}
}

test "bench: its time step (1/200 of the estimated transition) agrees with 1/800 within 1 %" {
    lassign [real tt_025C_0v45] m pts b
    set two [list [lindex $pts 0] [lindex $pts end]]
    set raw [bench::simulate [netlist] tt_025C_0v45 $m $two [folis::mkrundir bench step800] -stepdiv 800 -name step800]
    set fine [bench::figures $raw $m $two]
    foreach p $two {
        set k [dict get $p k]
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            assert_near [dict get $b points $k $kind] [dict get $fine points $k $kind] 0.01 "$kind@$k"
        }
    }
}

# 5. DC swing: the levels the characteriser reports (each vector at each
# corner of §4, and the swing gate's worst VOL and worst VOH) against the
# bench's own DC deck (tests/bench/swing.sp.in), within 2 % of the bench's
# value + 1 uV: a factor of 2, VOL and VOH swapped, or a best value reported
# as the worst each fail.
set swing_cmp {}
test "swing: every vector at every corner against the bench, and the gate's worst values" {
    set jl {}
    foreach c [folis::corners swing] {
        lappend jl [folis::spice::prepare $::CELL [netlist] $c [folis::mkrundir swing char $c]]
    }
    set ms {}
    foreach c [folis::corners swing] r [folis::spice::run_jobs $jl 2] {
        if {[lindex $r 0] ne "ok"} { error "characteriser at $c: [lindex $r 1]" }
        lappend ms [lindex $r 1]
    }
    set res {}
    set bvol {}; set bvoh {}
    foreach m $ms {
        set c [dict get $m corner]
        set b [bench::swing [netlist] $c [folis::mkrundir swing bench]]
        set vdd [dict get $b vdd]
        foreach row [dict get $m swing] {
            set a [dict get $row inputs A]
            set v [dict get $row outputs Y]
            lappend res [bench::within "$c A=$a Y" [dict get $b a$a] $v 0.02 1e-6 characteriser]
        }
        lappend bvol [list [expr {[dict get $b a1] / $vdd}] $c]
        lappend bvoh [list [expr {[dict get $b a0] / $vdd}] $c]
    }
    set verdict [folis::spice::swing_verdict $ms]
    lassign [lindex [lsort -real -decreasing -index 0 $bvol] 0] wvol wvolc
    lassign [lindex [lsort -real -increasing -index 0 $bvoh] 0] wvoh wvohc
    lappend res [bench::within "worst VOL (fraction of VDD)" $wvol [dict get $verdict worst_vol frac] 0.02 1e-6 "swing gate"]
    lappend res [bench::within "worst VOH (fraction of VDD)" $wvoh [dict get $verdict worst_voh frac] 0.02 1e-6 "swing gate"]
    assert_eq [dict get $verdict worst_vol corner] $wvolc "corner of the worst VOL"
    assert_eq [dict get $verdict worst_voh corner] $wvohc "corner of the worst VOH"
    set ::swing_cmp [list $ms $res]
    assert_all_pass $res
}
test "swing: the comparison fails on a factor of 2, on VOL and VOH swapped, and on the best value in place of the worst" {
    if {$::swing_cmp eq ""} { error "the swing comparison above did not run" {} {FOLIS CANNOTRUN} }
    lassign $::swing_cmp ms
    set m [lindex $ms end]
    set c [dict get $m corner]
    set b [bench::swing [netlist] $c [folis::mkrundir swing bench]]
    set vol [dict get $b a1]; set voh [dict get $b a0]
    assert_eq [dict get [bench::within VOL $vol [expr {2 * $vol}] 0.02 1e-6] status] fail "VOL x 2"
    assert_eq [dict get [bench::within VOL $vol [expr {$vol / 2}] 0.02 1e-6] status] fail "VOL / 2"
    assert_eq [dict get [bench::within VOH $voh $vol 0.02 1e-6] status] fail "VOL reported as VOH"
    assert_eq [dict get [bench::within VOL $vol $voh 0.02 1e-6] status] fail "VOH reported as VOL"
    # The least VOL over the corners in place of the greatest.
    set vols [lmap x $ms {expr {[dict get [lindex [dict get $x swing] 1] outputs Y] / [dict get $x vdd]}}]
    set hi [tcl::mathfunc::max {*}$vols]; set lo [tcl::mathfunc::min {*}$vols]
    assert {$hi > 1.1 * $lo} "the corners' VOL differ ([join $vols {, }])"
    assert_eq [dict get [bench::within "worst VOL" $hi $lo 0.02 1e-6] status] fail "least VOL as the worst"
}

# ---------------------------------------------------------------------------
# 4. FO4 figures of the reports

# Lab 1's P/N sweep: its 2/1 row is inv_1 as drawn (Wp = 2 x Wn). The same
# definitions as the report states (E/cycle over one period at 100 kHz with
# the leakage between the edges, PDP = P_avg x tpd).
# The bench's FO4 figures at CORNER (one ngspice session, the
# specification's thresholds), kept for every test below.
proc fo4 {corner} {
    if {![info exists ::FO4($corner)]} {
        set c [catch {
            set raw [bench::simulate [netlist] $corner [bench::spec_model] {} [folis::mkrundir bench fo4] -fo4 1 -name fo4]
            bench::fo4 $raw
        } res opt]
        set ::FO4($corner) [list $c $res [expr {$c ? [dict get $opt -errorcode] : {}}]]
    }
    lassign $::FO4($corner) c res ec
    if {$c} { error "bench FO4 at $corner could not run: $res" {} $ec }
    return $res
}

proc fo4_against {file key corner {extra {}}} {
    set row [bench::md_row $file $corner $key]
    set f [folis::spec pdp_frequency_hz]
    set bf [bench::fo4_figures [fo4 $corner] $f]
    set res {}
    foreach {col k tol} [concat {tpLH tpLH 0.10 tpHL tpHL 0.10 tpd tpd 0.10 {tr Y} tr 0.10 {tf Y} tf 0.10
                         E/cycle ecycle_fJ 0.15 leakage leakage_pW 0.15 P_avg pavg_nW 0.15 PDP pdp_aJ 0.15} $extra] {
        lappend res [bench::within "$col" [dict get $bf $k] [bench::md_num $row $col $file] $tol 0 report]
    }
    return $res
}

foreach corner $::CORNERS {
    test "fo4 $corner: Lab 1 report's P/N 2/1 row against the bench" [list apply {{corner} {
        assert_all_pass [fo4_against [file join $::T(root) reports lab1_pn_sweep.md] 2/1 $corner]
    }} $corner]
}

test "fo4: the bench's FO4 arithmetic, and report figures past the limits fail in both directions" {
    set fo4 [dict create cell_rise 100e-9 cell_fall 200e-9 rise_transition 150e-9 fall_transition 250e-9 \
        leakage_0 1e-13 leakage_1 3e-12 energy_cycle 1.6e-15]
    set bf [bench::fo4_figures $fo4 1e5]
    # tpd = 150 ns; E/cycle = 1.6 fJ + 1.55 pW x 10 us = 1.6155 fJ; P_avg = 0.16155 nW.
    assert_near [dict get $bf tpd] 150.0 1e-9 tpd
    assert_near [dict get $bf ecycle_fJ] 1.6155 1e-9 E/cycle
    assert_near [dict get $bf pdp_aJ] [expr {0.16155 * 150}] 1e-9 PDP
    foreach {f want} {1.101 fail 0.899 fail 1.099 pass 0.901 pass} {
        assert_eq [dict get [bench::within tpd 150.0 [expr {150.0*$f}] 0.10] status] $want "tpd x $f"
    }
    foreach {f want} {1.151 fail 0.849 fail 1.149 pass 0.851 pass} {
        assert_eq [dict get [bench::within PDP 24.0 [expr {24.0*$f}] 0.15] status] $want "PDP x $f"
    }
}

test "fo4: a report without the row or with a garbled number is could-not-run" {
    set d [scratch report]
    set text [folis::readfile [file join $::T(root) reports lab1_pn_sweep.md]]
    set f [folis::writefile [file join $d norow.md] [regsub -all {\| 2/1 \|} $text {| 2/x |}]]
    assert_error {0 table rows '2/1'} { bench::md_row $f tt_025C_0v45 2/1 } {FOLIS CANNOTRUN}
    set f [folis::writefile [file join $d garbled.md] [regsub {(\| 2/1 \| [^|]+\| )[0-9.]+} $text {\1n/a}]]
    assert_error {holds 'n/a', not a number} {
        bench::md_num [bench::md_row $f tt_025C_0v45 2/1] tpLH $f
    } {FOLIS CANNOTRUN}
    assert_error {file missing} { bench::md_row [file join $d nokit.md] tt_025C_0v45 2/1 } {FOLIS CANNOTRUN}
}

# The FO4 report of inv_1 (reports/inv_1_fo4.md): its figures at each corner.
foreach corner $::CORNERS {
    test "fo4 $corner: reports/inv_1_fo4.md against the bench" [list apply {{corner} {
        set f [file join $::T(root) reports inv_1_fo4.md]
        if {![file exists $f]} { error "$f is missing: the FO4 report cannot be compared" {} {FOLIS CANNOTRUN} }
        # inv_1's one arc, A->Y (the report's rows are its arcs, then their mean).
        set res [fo4_against $f A->Y $corner {E/transition etrans_fJ 0.15}]
        # The FO4 load: four times the input capacitance the bench measures.
        lassign [real $corner] m pts b
        lappend res [bench::within "FO4 load" [expr {4 * [dict get $b capacitance] * 1e3}] \
            [bench::md_num [bench::md_row $f $corner A->Y] "FO4 load" $f] 0.15 0 report]
        assert_all_pass $res
    }} $corner]
}
