# test_pn_sweep.tcl -- Lab 1's P/N sweep (labs/lab1/pn_sweep.tcl; Folis
# library specification, §7): the least-PDP picker, the swing judgment, the
# reader of the sweep's ngspice logs, the DUT copy's pfet scaling, the
# committed report against values.tcl, one full run of the sweep into a
# scratch report (about 30 s: four ngspice sessions, two at a time), and
# every row of the committed report (both corner tables, the least-PDP and
# input-transition lines, the swing table) against the separate bench of
# tests/bench (one ngspice session per ratio and corner, one at a time:
# 36 sessions, several minutes), with planted report errors that must fail.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) labs lab1 pn_sweep.tcl]

set ratios [folis::spec lab1_pn_ratios]
set report [file join $::T(root) reports lab1_pn_sweep.md]


proc pdps {args} {
    set d {}
    foreach {k p} $args { dict set d $k [dict create pdp $p] }
    return $d
}

# --- the least-PDP picker ----------------------------------------------------
test least_pdp_unequal_first_least {
    assert_eq [folis::pnsweep::least_pdp [pdps 1 30.0 2 31.0 3 45.0]] 1 "least first"
}
test least_pdp_unequal_last_least {
    assert_eq [folis::pnsweep::least_pdp [pdps 1 45.0 2 31.0 3 30.0]] 3 "least last"
}
test least_pdp_unequal_middle_and_reversed_dict_order {
    assert_eq [folis::pnsweep::least_pdp [pdps 1 40.0 2 30.3 6 37.2]] 2 "least in the middle"
    assert_eq [folis::pnsweep::least_pdp [pdps 6 37.2 2 30.3 1 40.0]] 2 "same rows, reversed order"
}
test least_pdp_tie_goes_to_the_smaller_ratio_in_either_order {
    assert_eq [folis::pnsweep::least_pdp [pdps 2 30.0 5 30.0 6 31.0]] 2 "tie, smaller first"
    assert_eq [folis::pnsweep::least_pdp [pdps 6 31.0 5 30.0 2 30.0]] 2 "tie, smaller last"
}
test least_pdp_garbled_or_empty_fails {
    must_fail { folis::pnsweep::least_pdp [pdps 1 30.0 2 abc] } {FOLIS CANNOTRUN}
    must_fail { folis::pnsweep::least_pdp {} } {FOLIS CANNOTRUN}
    must_fail { folis::pnsweep::least_pdp {1 {tpd 3}} } {FOLIS CANNOTRUN}
}

# --- the range written for input A's transitions -------------------------------
test range_of_unequal_both_orders {
    assert_eq [folis::pnsweep::range_of {71.1 143.1 90}] {71.1 143.1} "ascending-ish"
    assert_eq [folis::pnsweep::range_of {143.1 90 71.1}] {71.1 143.1} "descending"
    must_fail { folis::pnsweep::range_of {1 x 2} } {FOLIS CANNOTRUN}
    must_fail { folis::pnsweep::range_of {} } {FOLIS CANNOTRUN}
}

# --- the swing judgment (Folis library specification, §5.3: 10 % / 90 %) ------
test swing_vol_just_past_fails { assert {![folis::pnsweep::swing_ok 10.01 99.9]} "VOL 10.01 %" }
test swing_vol_just_inside_passes { assert {[folis::pnsweep::swing_ok 9.99 99.9]} "VOL 9.99 %" }
test swing_voh_just_past_fails { assert {![folis::pnsweep::swing_ok 0.01 89.99]} "VOH 89.99 %" }
test swing_voh_just_inside_passes { assert {[folis::pnsweep::swing_ok 0.01 90.01]} "VOH 90.01 %" }
test swing_garbled_fails {
    must_fail { folis::pnsweep::swing_ok {} 99 } {FOLIS CANNOTRUN}
    must_fail { folis::pnsweep::swing_ok 0.1 nan9 } {FOLIS CANNOTRUN}
}

# --- the ngspice log reader (the shared one: folis::ngspice::parse, require) ----------
# A log in the form the sweep's decks print: its title on the "Circuit:"
# line, every measure of every ratio as FOLIS-MEAS <name>.<ratio> VALUE, the
# sentinel last.
proc fake_log {corner ratios tran} {
    set L [list "Circuit: [folis::pnsweep::title $corner $ratios]" "No. of Data Rows : 1"]
    foreach k $ratios {
        foreach n [folis::pnsweep::names $tran] {
            switch -glob $n { vy_a0 { set v 0.4499 } vy_a1 { set v 1.2E-05 } idd* { set v -2.1E-13 } q { set v -3.6E-15 } default { set v [format %.4g [expr {1.5e-7 + $k * 1e-9}]] } }
            lappend L "FOLIS-MEAS $n.$k $v"
        }
    }
    lappend L [folis::sentinel sim] "ngspice-45 done"
    return [join $L \n]\n
}
proc tt_title {} { return [folis::pnsweep::title tt_025C_0v45 $::ratios] }
test log_complete_parses {
    set m [folis::pnsweep::parse_log [fake_log tt_025C_0v45 $ratios 1] [tt_title] $ratios 1 fake.log]
    assert_eq [dict keys $m] $ratios "ratios"
    assert_eq [dict get $m 3 q] -3.6e-15 "q of ratio 3"
    set m [folis::pnsweep::parse_log [fake_log fs_025C_0v45 $ratios 0] [folis::pnsweep::title fs_025C_0v45 $ratios] $ratios 0 fake.log]
    assert_eq [dict keys [dict get $m 6]] {vy_a0 idd_a0 vy_a1 idd_a1} "DC-only measures"
}
test log_truncated_fails {
    set t [fake_log tt_025C_0v45 $ratios 1]
    set t [string range $t 0 [expr {[string length $t] / 2}]]
    assert_match {did not finish} [must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_garbled_measure_fails {
    set t [string map {"FOLIS-MEAS tphl.4 1.54e-07" "FOLIS-MEAS tphl.4 1.5x4e-07"} [fake_log tt_025C_0v45 $ratios 1]]
    assert {$t ne [fake_log tt_025C_0v45 $ratios 1]} "the log was changed"
    assert_match {tphl\.4 is not a number} [must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_blank_measure_fails {
    # A measure that failed in ngspice echoes an empty value.
    set t [string map {"FOLIS-MEAS q.2 -3.6E-15" "FOLIS-MEAS q.2 "} [fake_log tt_025C_0v45 $ratios 1]]
    assert {$t ne [fake_log tt_025C_0v45 $ratios 1]} "the log was changed"
    assert_match {q\.2 has no value} [must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_missing_measure_fails {
    set t [string map {"FOLIS-MEAS tplh.6 1.56e-07\n" ""} [fake_log tt_025C_0v45 $ratios 1]]
    assert {$t ne [fake_log tt_025C_0v45 $ratios 1]} "the log was changed"
    assert_match {tplh\.6 missing} [must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_measure_of_an_unknown_ratio_fails {
    set t [string map {"FOLIS-MEAS tplh.6 " "FOLIS-MEAS tplh.7 "} [fake_log tt_025C_0v45 $ratios 1]]
    assert {$t ne [fake_log tt_025C_0v45 $ratios 1]} "the log was changed"
    assert_match {tplh\.7} [must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_old_four_field_line_fails {
    set t [string map {"FOLIS-MEAS tplh.6 " "FOLIS-MEAS tt tplh 6 "} [fake_log tt_025C_0v45 $ratios 1]]
    assert {$t ne [fake_log tt_025C_0v45 $ratios 1]} "the log was changed"
    must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}
}
test log_ngspice_error_line_fails {
    set t [string map {"No. of Data Rows : 1" "Error: &tplh1: no such variable."} [fake_log tt_025C_0v45 $ratios 1]]
    assert_match {ngspice reported} [must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_of_another_corner_fails {
    assert_match {log of another deck} [must_fail { folis::pnsweep::parse_log [fake_log ss_025C_0v45 $ratios 1] [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}]
}
test log_after_the_sentinel_fails {
    set t "[fake_log tt_025C_0v45 $ratios 1]FOLIS-MEAS q.2 -3.6E-15\n"
    must_fail { folis::pnsweep::parse_log $t [tt_title] $ratios 1 fake.log } {FOLIS CANNOTRUN}
}

# --- the DUT copy ------------------------------------------------------------------
set rcdir [scratch ext]
set rc [dict get [folis::extract::run folis__inv_1 [file join $::T(root) cells inv_1] $rcdir] c]
set rctext [folis::readfile $rc]
test dut_pfet_scaled_with_its_junctions {
    set d [folis::pnsweep::dut_subckt $rctext $rc 3]
    assert_match {^\.subckt folis__inv_1_pn3 A VGND VNB VPB VPWR Y} [lindex [regexp -inline -line {^\.subckt.*$} [dict get $d text]] 0] "renamed, port order kept"
    regexp -line {^X.*sky130_fd_pr__pfet_01v8 .*$} [dict get $d text] p
    foreach {k want} {w 1.26 ad 0.3276 as 0.3276 pd 3.04 ps 3.04} {
        assert {[regexp "\\s$k=(\\S+)" $p -> v]} "pfet $k present"
        assert_near $v $want 1e-6 "pfet $k"
    }
    regexp -line {^X.*sky130_fd_pr__nfet_01v8_lvt .*$} [dict get $d text] n
    assert_match {w=0\.42 } $n "nfet unchanged"
    assert {![regexp {\.subckt folis__inv_1 } [dict get $d text]]} "no second folis__inv_1"
}
test dut_netlist_without_pfet_fails {
    regsub -line {^X.*sky130_fd_pr__pfet_01v8 .*$} $rctext {} t
    must_fail { folis::pnsweep::dut_subckt $t bad.spice 2 } {FOLIS CANNOTRUN}
}
test dut_pfet_perimeter_not_a_rectangle_fails {
    regsub {pd=2\.2 } $rctext {pd=3.0 } t
    assert {$t ne $rctext} "the netlist was changed"
    assert_match {not 2 x} [must_fail { folis::pnsweep::dut_subckt $t bad.spice 2 } {FOLIS CANNOTRUN}]
}

# --- the deck ------------------------------------------------------------------------
test deck_has_threads_gmin_step_and_sentinel {
    set cd [folis::spec corners tt_025C_0v45]
    set t [folis::pnsweep::deck tt_025C_0v45 $cd $ratios rc.spice duts.spice 1]
    assert_match {(?n)^set num_threads=1$} $t "one thread"
    assert_match {(?n)^\.option gmin=1e-18} $t "gmin"
    assert_match {(?n)^\.lib \S+/libs\.tech/combined/sky130\.lib\.spice tt$} $t "tt section"
    # 1/4000 of the half period of 100 kHz.
    assert_match {(?n)^tran 1\.25e-09 \S+ 0 1\.25e-09$} $t "max step"
    assert_match {(?n)^echo FOLIS-END sim$} $t "sentinel"
    assert_eq [lindex [split $t \n] 0] [tt_title] "title, the deck's first line"
    assert_match {(?n)^echo FOLIS-MEAS tplh\.3 \$&tplh3$} $t "measure line of ratio 3"
    foreach k $ratios { assert_match "(?n)^VDUT$k vdut$k 0 0.45$" $t "own supply of ratio $k" }
    set t [folis::pnsweep::deck fs_025C_0v45 [folis::spec corners fs_025C_0v45] $ratios rc.spice duts.spice 0]
    assert {![regexp {(?n)^tran } $t]} "fs is DC only"
}

# --- reports ---------------------------------------------------------------------------
# The committed report: the specification's ratios, tt and ss, every corner's swing.
test committed_report_ratios_and_corners {
    set r [folis::pnsweep::check_report $::report]
    foreach c {tt_025C_0v45 ss_025C_0v45} {
        assert_eq [dict keys [dict get $r tables $c]] $::ratios "ratios of $c"
    }
    assert_eq [dict keys [dict get $r swing]] $::ratios "ratios of the swing table"
}
# Its figures agree with each other: P_avg = E x f, PDP = P_avg x tpd,
# tpd = (tpLH + tpHL) / 2, Wp = k x 0.42, within the rounding of 4 digits.
test committed_report_figures_consistent {
    set r [folis::pnsweep::check_report $::report]
    set f [folis::spec pdp_frequency_hz]
    dict for {c rows} [dict get $r tables] {
        dict for {k row} $rows {
            set g [lmap h {{Wp (um)} {tpLH (ns)} {tpHL (ns)} {tpd (ns)} {E/cycle (fJ)} {P_avg (nW)} {PDP (aJ)}} { dict get $row $h }]
            lassign $g wp lh hl tpd e p pdp
            assert_near $wp [expr {$k * 0.42}] 1e-3 "$c $k Wp"
            assert_near $tpd [expr {($lh + $hl) / 2.0}] 2e-3 "$c $k tpd"
            assert_near $p [expr {$e * 1e-15 * $f * 1e9}] 2e-3 "$c $k P_avg"
            assert_near $pdp [expr {$p * $tpd}] 2e-3 "$c $k PDP"
        }
    }
}
proc report_copy {name map} {
    set f [file join [scratch $name] lab1_pn_sweep.md]
    set t [folis::readfile $::report]
    set t2 [string map $map $t]
    if {$t2 eq $t} { error "report_copy $name: the map changed nothing" }
    folis::writefile $f $t2
    return $f
}
test report_without_ss_fails {
    set f [report_copy no_ss {"## Corner ss_025C_0v45" "## Corner xx_025C_0v45"}]
    assert_match {no table for corner ss_025C_0v45} [must_fail { folis::pnsweep::check_report $f }]
}
test report_with_a_ratio_missing_fails {
    set t [folis::readfile $::report]
    regsub -line {^\| 5/1 \| [^\n]*$} $t {} t
    set f [folis::writefile [file join [scratch no5] lab1_pn_sweep.md] $t]
    must_fail { folis::pnsweep::check_report $f }
}
test report_garbled_cell_fails {
    set t [folis::readfile $::report]
    regsub -line {^(\| 3/1 \| [^|]+\| )[^|]+} $t {\1 fast } t
    set f [folis::writefile [file join [scratch garbled] lab1_pn_sweep.md] $t]
    assert_match {not a number} [must_fail { folis::pnsweep::check_report $f }]
}
test report_least_line_disagreeing_with_table_fails {
    set r [folis::pnsweep::parse_report $::report]
    set k [dict get $r least tt_025C_0v45]
    set other [lindex [lsearch -all -inline -not -exact $::ratios $k] 0]
    set f [report_copy least [list "Least PDP at tt_025C_0v45: P/N $k/1 " "Least PDP at tt_025C_0v45: P/N $other/1 "]]
    assert_match {least PDP is at} [must_fail { folis::pnsweep::check_report $f }]
}
test report_missing_file_fails {
    must_fail { folis::pnsweep::check_report [file join [scratch none] nothing.md] } {FOLIS CANNOTRUN}
}

# --- one full run of the sweep, into a scratch report ------------------------------------
set sweep_dir [scratch sweep]
set sweep_err {}
if {[catch {folis::pnsweep::main -report [file join $sweep_dir lab1_pn_sweep.md]} sweep_err]} {
    set sweep_ok 0
} else { set sweep_ok 1 }
test sweep_runs_and_its_report_checks {
    if {!$::sweep_ok} { error "the sweep did not run: $::sweep_err" }
    folis::pnsweep::check_report [file join $::sweep_dir lab1_pn_sweep.md]
}
# A wider pfet pulls Y up faster and loads A more: tpLH of 6/1 below 1/1's,
# tpHL of 6/1 above 1/1's, at tt and ss. Fails if the two edges trade places.
test sweep_edges_move_the_right_way_with_wp {
    if {!$::sweep_ok} { error "the sweep did not run: $::sweep_err" }
    set r [folis::pnsweep::parse_report [file join $::sweep_dir lab1_pn_sweep.md]]
    set lo [lindex $::ratios 0]; set hi [lindex $::ratios end]
    foreach c {tt_025C_0v45 ss_025C_0v45} {
        set t [dict get $r tables $c]
        assert {[dict get $t $hi {tpLH (ns)}] < [dict get $t $lo {tpLH (ns)}]} "$c tpLH falls with Wp"
        assert {[dict get $t $hi {tpHL (ns)}] > [dict get $t $lo {tpHL (ns)}]} "$c tpHL rises with Wp"
    }
}
# The real tt log, cut before its end, is refused.
test sweep_real_log_truncated_fails {
    set log [folis::rundir lab1_pn_sweep tt_025C_0v45.ngspice.log]
    set t [folis::readfile $log]
    folis::pnsweep::parse_log $t [tt_title] $::ratios 1 $log
    set i [string first "FOLIS-MEAS q.3 " $t]
    assert {$i > 0} "the log has q of ratio 3"
    set cut [string range $t 0 [expr {$i - 1}]]
    must_fail { folis::pnsweep::parse_log $cut [tt_title] $::ratios 1 $log } {FOLIS CANNOTRUN}
}

# --- every row of the committed report against the separate bench ---------------------------
# tests/bench/pn.tcl: the bench's own copy of the extracted inv_1 per ratio
# (from the method the report states), its own FO4 deck at tt and ss (its
# input circuit as the report states it: an ideal ramp of the stated length
# into one inv_1 that drives the DUT) and its own DC deck at every corner of
# §4; nothing of pn_sweep.tcl is used.
source [file join $::T(root) tests bench bench.tcl]
source [file join $::T(root) tests bench pn.tcl]

# The bench's results, run once and kept (an error is kept and raised again
# by every test that needs them): {fo4 {CORNER {K FO4}} swing {K {CORNER SWING}} wn WN}.
proc pn_bench {} {
    memo pnb "the bench of the P/N sweep could not run" {
        set out [folis::mkrundir pn_bench]
        set res [dict create fo4 {} swing {} wn {}]
        set ramp [bench::pn::driver_ramp $::report]
        foreach k $::ratios {
            set d [bench::pn::dut $::rctext $::rc $k]
            dict set res wn [dict get $d wn]
            set f [folis::writefile [file join $out [dict get $d name].spice] "[dict get $d text]\n"]
            set dut [list [dict get $d name] $f]
            foreach corner [folis::corners liberty] {
                set raw [bench::simulate $::rc $corner [bench::spec_model] {} $out -fo4 1 -name fo4_[dict get $d name] -dut $dut -driver [list ramp $ramp]]
                dict set res fo4 $corner $k [bench::fo4 $raw]
            }
            foreach corner [folis::corners swing] {
                dict set res swing $k $corner [bench::swing $::rc $corner $out $dut]
            }
        }
        set res
    }
}
proc pn_assert_fails {res pattern} {
    foreach r $res {
        if {[dict get $r status] eq "fail" && [regexp -- $pattern [dict get $r check]]} { return }
    }
    error "no check matching /$pattern/ failed:\n[bench::report $res]"
}
# The bench's FO4 figures in the report's units, per corner and ratio.
proc pn_bench_figures {corner} {
    set out {}
    dict for {k f} [dict get [pn_bench] fo4 $corner] { dict set out $k [bench::fo4_figures $f [folis::spec pdp_frequency_hz]] }
    return $out
}
# Every check of REPORT against the bench.
proc pn_checks {report} {
    set b [pn_bench]
    set res {}
    foreach corner [folis::corners liberty] {
        foreach k $::ratios {
            lappend res {*}[bench::pn::fo4_row $report $corner $k [dict get $b fo4 $corner $k] [dict get $b wn]]
        }
        lappend res {*}[bench::pn::least_line $report $corner [pn_bench_figures $corner]]
        lappend res {*}[bench::pn::input_range_line $report $corner [dict get $b fo4 $corner]]
    }
    foreach k $::ratios {
        lappend res {*}[bench::pn::swing_row $report $k [dict get $b swing $k]]
    }
    return $res
}

test bench_dut_copy_has_the_pfet_the_report_states {
    # Wn = 0.42 um and Ld = 0.26 um (the report's words): ratio 3 gives
    # w = 1.26, ad = as = 0.3276, pd = ps = 3.04.
    set d [bench::pn::dut $::rctext $::rc 3]
    assert_near [dict get $d wn] 0.42 1e-9 "Wn"
    regexp -line {^X.*sky130_fd_pr__pfet_01v8 .*$} [dict get $d text] p
    foreach {k want} {w 1.26 ad 0.3276 as 0.3276 pd 3.04 ps 3.04} {
        assert {[regexp "\\s$k=(\\S+)" $p -> v]} "pfet $k present"
        assert_near $v $want 1e-6 "pfet $k"
    }
    assert_match {(?n)^\.subckt folis__inv_1_bpn3 A VGND VNB VPB VPWR Y} [dict get $d text] "renamed, ports kept"
}
test bench_every_row_of_the_committed_report {
    set res [pn_checks $::report]
    folis::writefile [folis::rundir pn_bench checks.txt] [bench::report $res]
    assert_all_pass $res
    # Every ratio at tt and ss (10 figures each), and every swing row (4
    # corners x 2 levels + its verdict).
    assert {[llength $res] >= 2 * [llength $::ratios] * 10 + [llength $::ratios] * 9} "only [llength $res] checks"
}
test bench_least_key_unequal_both_orders {
    assert_eq [bench::pn::least_key {1 {p 30} 2 {p 20} 3 {p 25}} p] 2 "least in the middle"
    assert_eq [bench::pn::least_key {3 {p 25} 2 {p 20} 1 {p 30}} p] 2 "reversed"
    assert_eq [bench::pn::least_key {1 {p 10} 2 {p 20}} p] 1 "least first"
    assert_eq [bench::pn::least_key {2 {p 20} 1 {p 10}} p] 1 "least last"
}
# A report text with one planted error (EDIT, see the cases below); an
# error when the edit changed nothing.
proc pn_plant {text edit} {
    set lines [split $text \n]
    set sec {}
    set hdr {}
    set out {}
    set done 0
    lassign $edit kind a b c d
    foreach l $lines {
        if {[regexp {^## Corner (\S+)} $l -> cn]} { set sec $cn; set hdr {} }
        if {[regexp {^## Swing} $l]} { set sec swing; set hdr {} }
        if {[string match "|*" $l]} {
            set cells [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
            if {[lindex $cells 0] eq "P/N"} { set hdr $cells; lappend out $l; continue }
            set hit 0
            switch -- $kind {
                row       { set hit [expr {$sec eq $a && [lindex $cells 0] eq $b}] }
                swap      { set hit [expr {$sec eq $a && [lindex $cells 0] eq $b}] }
                swing - swingswap - loses { set hit [expr {$sec eq "swing" && [lindex $cells 0] eq $a}] }
            }
            if {$hit} {
                switch -- $kind {
                    row {
                        set i [lsearch -exact $hdr $c]
                        lset cells $i [expr {[lindex $cells $i] * ($d eq "x2" ? 2.0 : 0.5)}]
                    }
                    swap {
                        set i [lsearch -exact $hdr $c]; set j [lsearch -exact $hdr $d]
                        set x [lindex $cells $i]; lset cells $i [lindex $cells $j]; lset cells $j $x
                    }
                    swing {
                        set i [lsearch -exact $hdr $b]
                        lset cells $i [expr {[lindex $cells $i] * 2.0}]
                    }
                    swingswap {
                        set i [lsearch -exact $hdr "$b VOL"]; set j [lsearch -exact $hdr "$b VOH"]
                        set x [lindex $cells $i]; lset cells $i [lindex $cells $j]; lset cells $j $x
                    }
                    loses { lset cells end tt_025C_0v45 }
                }
                set l "| [join $cells { | }] |"
                incr done
            }
        }
        if {$kind eq "least" && [regexp "^Least PDP at $a: " $l]} {
            # The ratio of the greatest PDP named in place of the least.
            set r [folis::pnsweep::parse_report $::report]
            set best {}
            dict for {k row} [dict get $r tables $a] {
                if {$best eq "" || [dict get $row {PDP (aJ)}] > $bp} { set best $k; set bp [dict get $row {PDP (aJ)}] }
            }
            set l "Least PDP at $a: P/N $best/1 ($bp aJ)."
            incr done
        }
        if {$kind eq "range" && $sec eq $a && [regexp {^(Input A's transitions .*: )(\S+) to (\S+) ns\.$} $l -> pre lo hi]} {
            set l "$pre$hi to $lo ns."
            incr done
        }
        lappend out $l
    }
    if {$done != 1} { error "pn_plant {$edit}: $done lines changed, not 1" }
    return [join $out \n]
}

# Planted report errors (copies of the committed report): each must fail.
foreach {name pattern edit} {
    tphl_x2_5      {ss_025C_0v45 5/1 tpHL}  {row ss_025C_0v45 5/1 {tpHL (ns)} x2}
    edges_swapped  {tt_025C_0v45 1/1 tp(LH|HL)} {swap tt_025C_0v45 1/1 {tpLH (ns)} {tpHL (ns)}}
    tr_tf_swapped  {ss_025C_0v45 6/1 (tr|tf) Y} {swap ss_025C_0v45 6/1 {tr Y (ns)} {tf Y (ns)}}
    pdp_x2_4       {tt_025C_0v45 4/1 PDP}   {row tt_025C_0v45 4/1 {PDP (aJ)} x2}
    energy_half_3  {ss_025C_0v45 3/1 E/cycle} {row ss_025C_0v45 3/1 {E/cycle (fJ)} half}
    leak_x2_6      {tt_025C_0v45 6/1 leakage} {row tt_025C_0v45 6/1 {leakage (pW)} x2}
    least_greatest {tt_025C_0v45 least PDP} {least tt_025C_0v45}
    range_swapped  {ss_025C_0v45 (least|greatest) input transition} {range ss_025C_0v45}
    vol_x2_1       {1/1 fs_025C_0v45 VOL}   {swing 1/1 {fs_025C_0v45 VOL} x2}
    voh_for_vol_2  {2/1 tt_025C_0v45 VOL}   {swingswap 2/1 tt_025C_0v45}
    loses_swing    {4/1 loses swing at}     {loses 4/1}
} {
    test "bench_planted_report_$name" [list apply {{name pattern edit} {
        set f [file join [scratch planted_$name] lab1_pn_sweep.md]
        folis::writefile $f [pn_plant [folis::readfile $::report] $edit]
        pn_assert_fails [pn_checks $f] $pattern
    }} $name $pattern $edit]
}

# --- figures refuse impossible signs --------------------------------------------------------
proc meas_row {args} {
    return [dict merge {vy_a0 0.4499 vy_a1 1e-5 idd_a0 -2e-13 idd_a1 -7e-12 tplh 1.6e-7 tphl 1.9e-7 tr 2e-7 tf 3e-7 tra 1e-7 tfa 1e-7 q -3.7e-15} $args]
}
test figures_of_a_plausible_row {
    set r [folis::pnsweep::figures [meas_row] 0.45 100e3 1 row]
    assert_near [dict get $r tpd] 175.0 1e-9 "tpd"
    assert_near [dict get $r energy] 1.665 1e-9 "energy fJ"
    assert_near [dict get $r pdp] [expr {1.665e-15 * 100e3 * 1e9 * 175.0}] 1e-9 "PDP"
    assert_near [dict get $r leak] [expr {0.45 * (2e-13 + 7e-12) / 2 * 1e12}] 1e-9 "leakage pW"
    # tpLH and tpHL in the other order give the same tpd, and each keeps its own.
    set s [folis::pnsweep::figures [meas_row tplh 1.9e-7 tphl 1.6e-7] 0.45 100e3 1 row]
    assert_near [dict get $s tpd] 175.0 1e-9 "tpd, edges swapped"
    assert_near [dict get $s tplh] 190.0 1e-9 "tpLH kept"
}
test figures_energy_drawn_into_the_supply_fails {
    must_fail { folis::pnsweep::figures [meas_row q 3.7e-15] 0.45 100e3 1 row } {FOLIS CANNOTRUN}
}
test figures_leakage_into_the_supply_fails {
    must_fail { folis::pnsweep::figures [meas_row idd_a0 2e-13 idd_a1 1e-13] 0.45 100e3 1 row } {FOLIS CANNOTRUN}
}
test figures_negative_delay_fails {
    must_fail { folis::pnsweep::figures [meas_row tphl -1e-9] 0.45 100e3 1 row } {FOLIS CANNOTRUN}
}

# --- the command itself ---------------------------------------------------------------------
proc sweep_cmd {envd args} {
    set saved [array get ::env]
    dict for {k v} $envd { set ::env($k) $v }
    set code [catch {exec [info nameofexecutable] [file join $::T(root) labs lab1 pn_sweep.tcl] {*}$args </dev/null 2>@1} out opt]
    array unset ::env; array set ::env $saved
    set st 0
    if {$code} { set ec [dict get $opt -errorcode]; set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] }
    return [list $st $out]
}
test command_with_a_wrong_kit_cannot_run {
    set rep [file join [scratch nokit] r.md]
    lassign [sweep_cmd [list PDK nokit FOLIS_RUN [scratch nokit_run]] -report $rep] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match {could not run: .*nokit} $out "reason"
    assert {![file exists $rep]} "no report written"
}
test command_with_an_unknown_option_is_a_usage_error {
    lassign [sweep_cmd {} -bogus 1] st out
    assert_eq $st 1 "exit status ($out)"
    assert_match {unknown option '-bogus'} $out "reason"
}
