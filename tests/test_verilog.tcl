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
            -o $exe $::TB $vfile 2>@1} out]} {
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
