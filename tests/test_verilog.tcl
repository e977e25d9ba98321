# tests/test_verilog.tcl -- the Verilog writer (Folis library specification,
# §6): Liberty files written from the made-up measures under
# tests/cases/measures, the Verilog written from them, and
# tests/verilog/tb_inv_1.v run with iverilog -gspecify on it. The expected
# delays are read from the Liberty files with folis::liberty::parse here,
# not taken from the writer.
source [file join [file dirname [info script]] lib.tcl]

set FX [file join $::T(root) tests cases measures]
set TB [file join $::T(root) tests verilog tb_inv_1.v]
proc fixture {cell corner} {
    return [folis::liberty::read_measures [file join $::FX folis__$cell.$corner.tcl]]
}
proc expect_error {pattern body} {
    set code [catch {uplevel 1 $body} res]
    if {$code != 1} { error "no error; wanted one matching /$pattern/" }
    assert_match $pattern $res "error text"
    return $res
}

set base [scratch libs]
foreach c {tt ss} {
    set lib($c) [folis::liberty::write [file join $base folis__${c}_025C_0v45.lib] ${c}_025C_0v45 \
        [list [fixture inv_1 ${c}_025C_0v45]]]
}

# cell_rise and cell_fall of inv_1 at the middle of each index, taken from
# the fixture measures the Liberty LIBFILE was written from (not from the
# Liberty parser the Verilog writer uses): {rise fall}, in ns.
proc mid_delays {libfile} {
    regexp {folis__(\w+_025C_0v45)\.lib$} $libfile -> corner
    set m [fixture inv_1 $corner]
    assert_eq [dict get $m units time] ns "fixture time unit"
    set a [lindex [dict get $m arcs] 0]
    set out {}
    foreach k {cell_rise cell_fall} {
        set rows [dict get $a $k]
        set i [expr {([llength [dict get $a slews]] - 1) / 2}]
        set j [expr {([llength [dict get $a loads]] - 1) / 2}]
        lappend out [lindex $rows $i $j]
    }
    return $out
}

# Compiles tb_inv_1.v with VFILE and runs it; returns the simulator's output.
# opts: list of extra iverilog options (-DUSE_POWER_PINS, -Tmax, ...).
proc run_tb {dir vfile rise fall {opts {}}} {
    set iv [folis::tool iverilog]
    set vvp [folis::tool vvp]
    file mkdir $dir
    set exe [file join $dir tb.vvp]
    file delete -force $exe
    set settle [expr {int(10 * max($rise, $fall)) + 100}]
    if {[catch {exec $iv -gspecify {*}$opts -DRISE=$rise -DFALL=$fall -DSETTLE=$settle \
            -I [file dirname $::TB] -o $exe $::TB $vfile 2>@1} out]} {
        error "iverilog failed on $vfile: $out"
    }
    if {[catch {exec $vvp -n $exe 2>@1} out]} { error "vvp failed: $out" }
    if {![regexp -line {^FOLIS-END tb_inv_1$} $out]} { error "the testbench did not finish: $out" }
    return $out
}
proc tb_passes {out} {
    if {![regexp -line {^FOLIS-TB PASS \d+ checks$} $out] || [regexp {FOLIS-TB FAIL} $out]} {
        error "testbench failed: [string map {\n { | }} $out]"
    }
}
proc tb_fails {out} {
    if {![regexp {FOLIS-TB FAIL} $out]} { error "testbench passed: [string map {\n { | }} $out]" }
}

set vdir [scratch written]
set vtt [folis::verilog::write [file join $vdir folis.v] [list $lib(tt)]]

test "module folis__inv_1: ports in ASCII order, power ports only under USE_POWER_PINS" {
    set t [folis::readfile $vtt]
    assert_match {module folis__inv_1 \(\n`ifdef USE_POWER_PINS\n    A, VGND, VNB, VPB, VPWR, Y\n`else\n    A, Y\n`endif\n\);} $t "port list"
    assert_match {`timescale 1ns/1ps} $t timescale
    assert_match {assign Y = ~A;} $t function
    assert_match {\(A -=> Y\) = \(} $t "negative-unate path"
    assert_match {cell_rise, fall = cell_fall at 160 ns, 0.004 pF} $t "comment names the table point"
}

test "iverilog: the model without power pins gives Y = !A with the Liberty's delays" {
    lassign [mid_delays $lib(tt)] r f
    set out [run_tb [scratch tb_plain] $vtt $r $f]
    tb_passes $out
    assert_match "after [format %.3f $f] ns" $out "fall delay printed"
    assert_match "after [format %.3f $r] ns" $out "rise delay printed"
}

test "iverilog: the model with USE_POWER_PINS gives Y = !A, and x without VPWR" {
    lassign [mid_delays $lib(tt)] r f
    set out [run_tb [scratch tb_pp] $vtt $r $f -DUSE_POWER_PINS]
    tb_passes $out
    assert_match {FOLIS-TB ok VPWR=0: Y=x} $out "power off"
}

test "iverilog: delays off by 2 ps make the testbench fail (its 1 ps check bites)" {
    lassign [mid_delays $lib(tt)] r f
    tb_fails [run_tb [scratch tb_off] $vtt [expr {$r + 0.002}] $f]
    tb_fails [run_tb [scratch tb_off2] $vtt $r [expr {$f - 0.002}]]
}

test "iverilog: the model with its function inverted fails the testbench (patch)" {
    set d [scratch inverted]
    file copy $vdir [file join $d src]
    set dest [apply_patch verilog_inv_1_function_inverted.patch [file join $d src] [file join $d bad]]
    set bad [file join $dest folis.v]
    assert_match {assign Y = A;} [folis::readfile $bad] "patch applied"
    lassign [mid_delays $lib(tt)] r f
    tb_fails [run_tb [file join $d run1] $bad $r $f]
    tb_fails [run_tb [file join $d run2] $bad $r $f -DUSE_POWER_PINS]
}

# min:typ:max over tt and ss: the least, the tt value, the greatest.
test "min:typ:max from tt and ss, files in either order, give the same text" {
    set d [scratch mtm]
    set a [folis::verilog::write [file join $d a.v] [list $lib(tt) $lib(ss)]]
    set b [folis::verilog::write [file join $d b.v] [list $lib(ss) $lib(tt)]]
    set ta [string map {folis__tt_025C_0v45.lib X folis__ss_025C_0v45.lib X} [folis::readfile $a]]
    set tb [string map {folis__tt_025C_0v45.lib X folis__ss_025C_0v45.lib X} [folis::readfile $b]]
    # The header lists the files in their given order; the rest is equal.
    regsub -all -line {^//   X \(corner \S+\)$} $ta {} ta
    regsub -all -line {^//   X \(corner \S+\)$} $tb {} tb
    assert_eq $ta $tb "the two orders"
}

foreach {order files} [list "tt, ss" [list $lib(tt) $lib(ss)] "ss, tt" [list $lib(ss) $lib(tt)]] {
    test "min:typ:max ($order): -Tmin, -Ttyp, -Tmax give the least, tt's and the greatest delays" [list apply {{order files} {
        set d [scratch "mtm_[string map {{, } _} $order]"]
        set v [folis::verilog::write [file join $d folis.v] $files]
        lassign [mid_delays $::lib(tt)] rt ft
        lassign [mid_delays $::lib(ss)] rs fs
        assert {$rt != $rs && $ft != $fs} "the fixtures' tt and ss delays are equal"
        tb_passes [run_tb [file join $d min] $v [expr {min($rt,$rs)}] [expr {min($ft,$fs)}] -Tmin]
        tb_passes [run_tb [file join $d typ] $v $rt $ft -Ttyp]
        tb_passes [run_tb [file join $d max] $v [expr {max($rt,$rs)}] [expr {max($ft,$fs)}] -Tmax]
        # min and max in each other's place must fail.
        tb_fails [run_tb [file join $d swap] $v [expr {min($rt,$rs)}] [expr {min($ft,$fs)}] -Tmax]
    }} $order $files]
}

test "-typ ss_025C_0v45 makes ss the typical value" {
    set d [scratch typ_ss]
    set v [folis::verilog::write [file join $d folis.v] [list $lib(tt) $lib(ss)] -typ ss_025C_0v45]
    lassign [mid_delays $lib(ss)] rs fs
    tb_passes [run_tb $d $v $rs $fs -Ttyp]
    expect_error {-typ nokit is none of the files' corners} {
        folis::verilog::write [file join $d x.v] [list $lib(tt)] -typ nokit
    }
}

test "a four-cell library gives four modules that iverilog compiles" {
    set d [scratch four]
    set ms [lmap c {inv_1 nand2_1 nor2_1 buf_2} {fixture $c tt_025C_0v45}]
    set f [folis::liberty::write [file join $d folis__tt_025C_0v45.lib] tt_025C_0v45 $ms]
    set v [folis::verilog::write [file join $d folis.v] [list $f]]
    set t [folis::readfile $v]
    assert_match {assign Y = ~\(A & B\);} $t nand2
    assert_match {assign Y = ~\(A \| B\);} $t nor2
    assert_match {\(A \+=> Y\)} $t "buffer positive unate"
    assert_match {module folis__nand2_1 \(\n`ifdef USE_POWER_PINS\n    A, B, VGND, VNB, VPB, VPWR, Y\n} $t "nand2 ports"
    foreach o {{} -DUSE_POWER_PINS} {
        if {[catch {exec [folis::tool iverilog] -gspecify {*}$o -o [file join $d a.vvp] $v 2>@1} out]} {
            error "iverilog $o: $out"
        }
    }
}

# fill_1 (no signal pin): a module of its power and body pins only, as the
# kit's sky130_fd_sc_hd__fill_1: the four ports in ASCII order under
# USE_POWER_PINS, else none and supply nets; no logic. iverilog compiles a
# testbench that places it both ways.
test "fill_1: a module of its power and body pins only, compiled by iverilog with and without power pins" {
    set d [scratch fill]
    set v [folis::verilog::write [file join $d folis.v] [list $lib(tt)] -spacers fill_1]
    set t [folis::readfile $v]
    assert_match {module folis__fill_1 \(\n`ifdef USE_POWER_PINS\n    VGND, VNB, VPB, VPWR\n`endif\n\);} $t "port list"
    assert_match {`ifdef USE_POWER_PINS\n    input VGND;\n    input VNB;\n    input VPB;\n    input VPWR;\n`else\n    supply0 VGND;\n    supply0 VNB;\n    supply1 VPB;\n    supply1 VPWR;\n`endif\nendmodule} $t "ports and supplies"
    regexp {module folis__fill_1 .*?endmodule} $t body
    assert {![regexp {assign|specify|output} $body]} "no logic, no output, no timing in fill_1: $body"
    assert_match {Verilog models of 2 cells} $t "header count"
    set tb [folis::writefile [file join $d tb_fill.v] [join {
        "module tb_fill;"
        "`ifdef USE_POWER_PINS"
        "  reg VGND = 0, VNB = 0, VPB = 1, VPWR = 1;"
        "  folis__fill_1 f (.VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR));"
        "`else"
        "  folis__fill_1 f ();"
        "`endif"
        "  initial begin $display(\"FOLIS-TB fill ok\"); $finish; end"
        "endmodule" ""} \n]]
    foreach o {{} -DUSE_POWER_PINS} {
        set exe [file join $d tb[string map {- _} $o].vvp]
        if {[catch {exec [folis::tool iverilog] {*}$o -o $exe $tb $v 2>@1} out]} { error "iverilog $o: $out" }
        if {[catch {exec [folis::tool vvp] -n $exe 2>@1} out] || ![regexp {FOLIS-TB fill ok} $out]} { error "vvp $o: $out" }
    }
}

test "fill_1 by default: the project's cells without signal pins (cells/*/cell.tcl)" {
    assert_eq [folis::verilog::spacers] fill_1 "cells without signal pins"
    assert_match {module folis__fill_1 \(} [folis::readfile $vtt] "default writer output"
    set d [scratch nofill]
    set v [folis::verilog::write [file join $d folis.v] [list $lib(tt)] -spacers {}]
    assert {![regexp {folis__fill_1} [folis::readfile $v]]} "-spacers {} writes no fill_1"
    expect_error {cell folis__inv_1 is in the Liberty} {
        folis::verilog::write [file join $d x.v] [list $lib(tt)] -spacers inv_1
    }
}

test "bad input: a missing Liberty file is could-not-run naming it" {
    set d [scratch missing]
    set code [catch {folis::verilog::write [file join $d x.v] [list [file join $d none.lib]]} res opt]
    assert {$code == 1} "no error"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} errorcode
    assert_match {Liberty file missing: .*none.lib} $res message
}

test "bad input: a garbled Liberty file is an error naming it" {
    set d [scratch garbled]
    set t [folis::readfile $lib(tt)]
    set f [folis::writefile [file join $d folis__tt_025C_0v45.lib] [string range $t 0 [string last "\}" $t]-1]]
    expect_error {Liberty file .*folis__tt_025C_0v45.lib cannot be read: .*'\}' missing} {
        folis::verilog::write [file join $d x.v] [list $f]
    }
}

test "bad input: Liberty files with different cells are refused" {
    set d [scratch differ]
    set f [folis::liberty::write [file join $d folis__ss_025C_0v45.lib] ss_025C_0v45 \
        [list [fixture inv_1 ss_025C_0v45] [dict replace [fixture nand2_1 tt_025C_0v45] corner ss_025C_0v45 process ss]]]
    expect_error {Liberty files disagree on their cells} {
        folis::verilog::write [file join $d x.v] [list $lib(tt) $f]
    }
}

# ------------------------------------------------------------- cells of several arcs
# The made-up measures of nand3_1, nor3_1 (three arcs, no `when`) and
# xor2_1 (two arcs per input, each with its `when`), written by
# tests/cases/measures/made_up_multi_arc.tcl: Liberty files of them with
# inv_1, the Verilog written from those, and tests/verilog/tb_cell.v run on
# it with a sequence of steps written here. The expected levels come from
# each cell's function written below as a Tcl expression (from the cell's
# name, Folis library specification, §1), and the expected delays from the
# measures (the middle entry of each arc's cell_rise and cell_fall), not
# from the Liberty parser or the writer.
set TBC [file join $::T(root) tests verilog tb_cell.v]
set cellfn {
    nand3_1 {{A B C} {!($A && $B && $C)}}
    nor3_1  {{A B C} {!($A || $B || $C)}}
    xor2_1  {{A B} {$A ^ $B}}
}
set three [scratch three]
foreach k {tt ss} {
    set lib3($k) [folis::liberty::write [file join $three folis__${k}_025C_0v45.lib] ${k}_025C_0v45 \
        [lmap c {inv_1 nand3_1 nor3_1} {fixture $c ${k}_025C_0v45}]]
}
set v3 [folis::verilog::write [file join $three folis.v] [list $lib3(tt)] -spacers {}]
set xdir [scratch xor]
set libx [folis::liberty::write [file join $xdir folis__tt_025C_0v45.lib] tt_025C_0v45 \
    [lmap c {inv_1 xor2_1} {fixture $c tt_025C_0v45}]]
set vx [folis::verilog::write [file join $xdir folis.v] [list $libx] -spacers {}]

# The value of CELL's output for VEC (dict pin -> 0|1).
proc fn_value {cell vec} {
    lassign [dict get $::cellfn $cell] inputs e
    dict for {p v} $vec { set $p $v }
    return [expr $e]
}
# Whether `when` text W (a conjunction of pins, each with or without '!',
# as the made-up measures write them) holds for VEC; "" holds always.
proc when_holds {w vec} {
    if {$w eq ""} { return 1 }
    foreach t [split $w &] {
        set neg [string match !* $t]
        set v [dict get $vec [string trimleft $t !]]
        if {$v == $neg} { return 0 }
    }
    return 1
}
# The middle entry of table T of arc A of the measures.
proc mid_of {a t} {
    set i [expr {([llength [dict get $a slews]] - 1) / 2}]
    set j [expr {([llength [dict get $a loads]] - 1) / 2}]
    return [lindex [dict get $a $t] $i $j]
}
# The delay (ns) the model must give when input REL changes with the other
# inputs at VEC and the output goes to Y: the middle cell_rise (Y = 1) or
# cell_fall (Y = 0) of the arc of measures M whose `when` holds for VEC.
proc want_delay {m rel vec y} {
    set hits [lmap a [dict get $m arcs] {
        expr {[dict get $a related] eq $rel && [when_holds [dict get $a when] $vec] ? $a : [continue]}
    }]
    assert_eq [llength $hits] 1 "arcs of $rel for {$vec}"
    return [mid_of [lindex $hits 0] [expr {$y ? "cell_rise" : "cell_fall"}]]
}
# The steps for tb_cell.v: every input vector once in Gray-code order (one
# input changing at a time; a delay checked where the output changes), then
# for each arc of M its side vector with the related input at 0, 1 and 0
# again (the delay of both edges checked). Returns {{VEC Y D} ...}, VEC a
# dict, D < 0 for a level-only check.
proc steps_for {cell m} {
    set inputs [lindex [dict get $::cellfn $cell] 0]
    set n [llength $inputs]
    set out {}
    set prev {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set g [expr {$k ^ ($k >> 1)}]
        set vec {}
        set i 0
        foreach p $inputs { dict set vec $p [expr {($g >> ($n - 1 - $i)) & 1}]; incr i }
        set y [fn_value $cell $vec]
        set d -1
        if {$prev ne "" && $y != [fn_value $cell $prev]} {
            set rel [lindex [lmap p $inputs {expr {[dict get $vec $p] != [dict get $prev $p] ? $p : [continue]}}] 0]
            set d [want_delay $m $rel $vec $y]
        }
        lappend out [list $vec $y $d]
        set prev $vec
    }
    foreach a [dict get $m arcs] {
        set rel [dict get $a related]
        set first 1
        foreach r {0 1 0} {
            set vec [dict merge [dict get $a side] [list $rel $r]]
            set vec [dict create {*}[concat {*}[lmap p $inputs {list $p [dict get $vec $p]}]]]
            set y [fn_value $cell $vec]
            lappend out [list $vec $y [expr {$first ? -1 : [want_delay $m $rel $vec $y]}]]
            set first 0
        }
    }
    return $out
}
# Writes STEPS as DIR/steps.vh.
proc write_steps {dir steps} {
    set L {}
    foreach s $steps {
        lassign $s vec y d
        set bits [join [dict values $vec] ""]
        if {[string length $bits] == 2} { set bits 0$bits }
        lappend L "        step(3'b$bits, 1'b$y, [format %.3f $d]);"
    }
    file mkdir $dir
    folis::writefile [file join $dir steps.vh] "[join $L \n]\n"
}
# Runs tb_cell.v on VFILE for CELL with STEPS in DIR; OPTS: more iverilog
# options. Returns the simulator's output.
proc run_cell_tb {dir vfile cell steps {opts {}}} {
    write_steps $dir $steps
    set dmax [tcl::mathfunc::max 1 {*}[lmap s $steps {lindex $s 2}]]
    set settle [expr {int(10 * $dmax) + 100}]
    set three [expr {[llength [lindex [dict get $::cellfn $cell] 0]] == 3 ? "-DTHREE" : ""}]
    set exe [file join $dir tb.vvp]
    file delete -force $exe
    if {[catch {exec [folis::tool iverilog] -gspecify {*}$opts {*}$three -DCELL=folis__$cell -DSETTLE=$settle \
            -I $dir -I [file dirname $::TBC] -o $exe $::TBC $vfile 2>@1} out]} {
        error "iverilog failed on $vfile: $out"
    }
    if {[catch {exec [folis::tool vvp] -n $exe 2>@1} out]} { error "vvp failed: $out" }
    if {![regexp -line {^FOLIS-END tb_cell$} $out]} { error "the testbench did not finish: $out" }
    return $out
}

# The specify paths of module CELL in Verilog text T: dict "REL COND" ->
# {POLARITY RISE FALL} (COND "" for a path without if).
proc paths_of {t cell} {
    if {![regexp "module folis__$cell \\(.*?endmodule" $t body]} { error "no module folis__$cell" }
    set out {}
    foreach {- cond rel pol r f} [regexp -all -inline -line {^\s+(?:if \((.*)\) )?\((\w+) ([-+]?=>) Y\) = \(([0-9.:]+), ([0-9.:]+)\);$} $body] {
        if {[dict exists $out "$rel $cond"]} { error "two paths $rel if ($cond)" }
        dict set out "$rel $cond" [list $pol $r $f]
    }
    return $out
}
# Checks the specify paths of CELL in Verilog text T against measures M:
# one path per arc, its condition the arc's `when` in Verilog (the made-up
# whens are single pins, with '!' -> '~'), its polarity the arc's sense,
# (rise, fall) the middle cell_rise and cell_fall. Errors on the first
# difference.
proc check_paths {t cell m} {
    set paths [paths_of $t $cell]
    assert_eq [dict size $paths] [llength [dict get $m arcs]] "$cell: paths, one per arc"
    foreach a [dict get $m arcs] {
        set key "[dict get $a related] [string map {! ~} [dict get $a when]]"
        if {![dict exists $paths $key]} { error "$cell: no path '$key' among [dict keys $paths]" }
        lassign [dict get $paths $key] pol r f
        assert_eq $pol [expr {[dict get $a sense] eq "negative_unate" ? "-=>" : "+=>"}] "$cell path '$key' polarity"
        assert_eq $r [format %.3f [mid_of $a cell_rise]] "$cell path '$key' rise"
        assert_eq $f [format %.3f [mid_of $a cell_fall]] "$cell path '$key' fall"
    }
}

foreach c {nand3_1 nor3_1} {
    test "$c: a specify path per arc, (rise, fall) = the middle cell_rise and cell_fall of each arc" [list apply {{c} {
        check_paths [folis::readfile $::v3] $c [fixture $c tt_025C_0v45]
    }} $c]
    test "$c: iverilog, every vector (8) and both edges of every arc, without and with USE_POWER_PINS" [list apply {{c} {
        set steps [steps_for $c [fixture $c tt_025C_0v45]]
        assert_eq [llength [lsort -unique [lmap s [lrange $steps 0 7] {lindex $s 0}]]] 8 "8 vectors"
        set out [run_cell_tb [scratch tb_$c] $::v3 $c $steps]
        tb_passes $out
        set nd [llength [lmap s $steps {expr {[lindex $s 2] >= 0 ? 1 : [continue]}}]]
        assert {$nd >= 7} "delays to check: $nd (those of the vector walk, 2 per arc)"
        assert_eq [regexp -all -line {^FOLIS-TB ok in=\d+: Y=[01] after } $out] $nd "delays checked"
        tb_passes [run_cell_tb [scratch tb_${c}_pp] $::v3 $c $steps -DUSE_POWER_PINS]
    }} $c]
}

test "nand3_1: rise and fall swapped on the B path fails the path check and the testbench" {
    set m [fixture nand3_1 tt_025C_0v45]
    set a [lindex [dict get $m arcs] 1]
    set r [format %.3f [mid_of $a cell_rise]]
    set f [format %.3f [mid_of $a cell_fall]]
    set t [folis::readfile $v3]
    set bad [string map [list "(B -=> Y) = ($r, $f);" "(B -=> Y) = ($f, $r);"] $t]
    assert {$bad ne $t} "the B path found"
    expect_error {nand3_1 path 'B ' rise: got} { check_paths $bad nand3_1 $m }
    set d [scratch swapped]
    set vf [folis::writefile [file join $d folis.v] $bad]
    set out [run_cell_tb $d $vf nand3_1 [steps_for nand3_1 $m]]
    tb_fails $out
    assert_match "FOLIS-TB FAIL in=\\d+: Y=\[01\] after $f ns, want $r ns" $out "the B rise edge fails"
}

test "nor3_1: the model with its function changed to NAND3 fails the testbench" {
    set t [string map {{(A | B) | C} {(A & B) & C}} [folis::readfile $v3]]
    set d [scratch nor3_as_nand]
    set vf [folis::writefile [file join $d folis.v] $t]
    assert_match {assign Y = ~\(\(A & B\) & C\);} $t "edit made"
    tb_fails [run_cell_tb $d $vf nor3_1 [steps_for nor3_1 [fixture nor3_1 tt_025C_0v45]]]
}

test "nand3_1: min:typ:max from tt and ss: -Tmax gives ss's delays, -Tmin tt's" {
    set d [scratch three_mtm]
    set v [folis::verilog::write [file join $d folis.v] [list $lib3(tt) $lib3(ss)] -spacers {}]
    tb_passes [run_cell_tb [file join $d max] $v nand3_1 [steps_for nand3_1 [fixture nand3_1 ss_025C_0v45]] -Tmax]
    tb_passes [run_cell_tb [file join $d min] $v nand3_1 [steps_for nand3_1 [fixture nand3_1 tt_025C_0v45]] -Tmin]
    tb_fails [run_cell_tb [file join $d wrong] $v nand3_1 [steps_for nand3_1 [fixture nand3_1 tt_025C_0v45]] -Tmax]
}

test "xor2_1: state-dependent paths, if (COND) per timing group with its when, checked by path and by iverilog" {
    set m [fixture xor2_1 tt_025C_0v45]
    set t [folis::readfile $vx]
    assert_match {if \(~B\) \(A \+=> Y\) = \(} $t "path A when !B"
    assert_match {if \(A\) \(B -=> Y\) = \(} $t "path B when A"
    check_paths $t xor2_1 $m
    set steps [steps_for xor2_1 $m]
    tb_passes [run_cell_tb [scratch tb_xor] $vx xor2_1 $steps]
    tb_passes [run_cell_tb [scratch tb_xor_pp] $vx xor2_1 $steps -DUSE_POWER_PINS]
    # The two A paths' conditions swapped: each state now gets the other's delays.
    set bad [string map {"if (~B) (A +=> Y)" "if (@) (A +=> Y)" "if (B) (A -=> Y)" "if (~B) (A -=> Y)"} $t]
    set bad [string map {"if (@) (A +=> Y)" "if (B) (A +=> Y)"} $bad]
    set d [scratch tb_xor_swapped]
    tb_fails [run_cell_tb $d [folis::writefile [file join $d folis.v] $bad] xor2_1 $steps]
}

test "nand3_1 with the arc A written with when B&C: if ((B & C)) (A -=> Y), and the testbench passes" {
    set d [scratch nand3_when]
    set m [fixture nand3_1 tt_025C_0v45]
    dict set m arcs [lmap a [dict get $m arcs] {
        if {[dict get $a related] eq "A"} { dict set a when B&C }
        set a
    }]
    set f [folis::liberty::write [file join $d folis__tt_025C_0v45.lib] tt_025C_0v45 [list [fixture inv_1 tt_025C_0v45] $m]]
    set v [folis::verilog::write [file join $d folis.v] [list $f] -spacers {}]
    set t [folis::readfile $v]
    assert_match {\n        if \(\(B & C\)\) \(A -=> Y\) = \(} $t "state-dependent path of A"
    assert_match {\n        \(B -=> Y\) = \(} $t "plain path of B"
    tb_passes [run_cell_tb [file join $d tb] $v nand3_1 [steps_for nand3_1 $m]]
}
