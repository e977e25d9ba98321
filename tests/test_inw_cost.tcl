# test_inw_cost.tcl -- the cost estimate of a wider nfet base width
# (labs/lab1/inw_cost.tcl; Folis library specification, §3, §9): the pfet
# fingering, the least-PDP picker, the figures' signs, the deck, the log
# reader on real and damaged logs, the committed report, one run of the
# command (four ngspice sessions, two at a time, about 30 s) compared with
# the committed report, and ngspice missing.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) labs lab1 inw_cost.tcl]

set report [file join $::T(root) reports inw_cost.md]


test pfet_one_finger_up_to_1um_then_two {
    assert_eq [folis::inwcost::pfet 0.42] {0.84 1} "0.84 um"
    assert_eq [folis::inwcost::pfet 0.50] {1.00 1} "1.00 um, one finger"
    assert_eq [folis::inwcost::pfet 0.51] {0.51 2} "1.02 um, two fingers"
    assert_eq [folis::inwcost::pfet 0.65] {0.65 2} "1.30 um, two fingers"
}
proc pdps {args} { set d {}; foreach {w p} $args { dict set d $w [dict create pdp $p] }; return $d }
test least_pdp_unequal_both_orders {
    assert_eq [folis::inwcost::least_pdp [pdps 0.42 12.6 0.50 15.7 0.65 17.6]] 0.42 "least first"
    assert_eq [folis::inwcost::least_pdp [pdps 0.42 17.6 0.50 15.7 0.65 12.6]] 0.65 "least last"
    assert_eq [folis::inwcost::least_pdp [pdps 0.65 17.6 0.50 12.6 0.42 15.7]] 0.50 "least in the middle, reversed order"
}
test least_pdp_tie_goes_to_the_narrower_either_order {
    assert_eq [folis::inwcost::least_pdp [pdps 0.50 12.0 0.42 12.0]] 0.42 "narrower last"
    assert_eq [folis::inwcost::least_pdp [pdps 0.42 12.0 0.50 12.0]] 0.42 "narrower first"
}
test least_pdp_garbled_or_empty_fails {
    must_fail { folis::inwcost::least_pdp {} } {FOLIS CANNOTRUN}
    must_fail { folis::inwcost::least_pdp [pdps 0.42 x] } {FOLIS CANNOTRUN}
    must_fail { folis::inwcost::least_pdp {0.42 {tpd 3}} } {FOLIS CANNOTRUN}
}
proc meas_row {args} {
    return [dict merge {vy_a0 0.44999 vy_a1 3e-5 idd_a0 -2e-13 idd_a1 -7e-12 tplh 1.0e-7 tphl 1.2e-7 q -2.4e-15} $args]
}
test figures_of_a_plausible_row_and_edges_kept_apart {
    set r [folis::inwcost::figures [meas_row] 0.45 100e3 1 row]
    assert_near [dict get $r tpd] 110.0 1e-9 "tpd"
    assert_near [dict get $r energy] 1.08 1e-9 "E fJ"
    assert_near [dict get $r pdp] [expr {1.08e-15 * 100e3 * 110e-9 * 1e18}] 1e-9 "PDP aJ"
    assert_near [dict get $r vol] [expr {100 * 3e-5 / 0.45}] 1e-9 "VOL from A = VDD"
    assert_near [dict get $r voh] [expr {100 * 0.44999 / 0.45}] 1e-9 "VOH from A = 0"
    set s [folis::inwcost::figures [meas_row tplh 1.2e-7 tphl 1.0e-7] 0.45 100e3 1 row]
    assert_near [dict get $s tplh] 120.0 1e-9 "tpLH kept"
    assert_near [dict get $s tphl] 100.0 1e-9 "tpHL kept"
}
test figures_impossible_signs_fail {
    must_fail { folis::inwcost::figures [meas_row q 2.4e-15] 0.45 100e3 1 row } {FOLIS CANNOTRUN}
    must_fail { folis::inwcost::figures [meas_row idd_a1 7e-12] 0.45 100e3 1 row } {FOLIS CANNOTRUN}
    must_fail { folis::inwcost::figures [meas_row tplh -1e-9] 0.45 100e3 1 row } {FOLIS CANNOTRUN}
}
test deck_threads_gmin_step_fingers_and_sentinel {
    lassign [folis::inwcost::deck tt_025C_0v45] t keys title
    assert_match {(?n)^set num_threads=1$} $t "one thread"
    assert_match {(?n)^\.option gmin=1e-18$} $t "gmin"
    assert_match {(?n)^\.lib \S+/libs\.tech/combined/sky130\.lib\.spice tt$} $t "tt section"
    assert_match {(?n)^tran 1\.25e-09 \S+ 0 1\.25e-09$} $t "maximum step 1/4000 of the half period"
    assert_match {(?n)^XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0\.65 l=0\.15 \S+ \S+ \S+ \S+ m=2$} $t "1.30 um pfet as two fingers"
    assert_match {(?n)^XN y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0\.42 l=0\.15 ad=0\.1092 as=0\.1092 pd=1\.36 ps=1\.36 m=1$} $t "nfet junctions"
    assert_match {(?n)^echo FOLIS-END sim\n\.endc} $t "sentinel last"
    assert_eq [llength $keys] 21 "three widths x seven measures"
    lassign [folis::inwcost::deck fs_025C_0v45] t keys
    assert {![regexp {(?n)^tran } $t]} "fs is DC only"
    assert_eq [llength $keys] 12 "three widths x four DC measures"
}

# --- one run of the command ---------------------------------------------------------
set run_dir [scratch run]
set run_err {}
set run_ok [expr {![catch {folis::inwcost::main -report [file join $run_dir inw_cost.md]} run_err]}]
proc need_run {} { if {!$::run_ok} { error "the command did not run: $::run_err" } }
test run_equals_the_committed_report {
    need_run
    set strip {t { regsub -all -line {^- (Command|Date): .*$} $t {} }}
    set why [same_text [apply $strip [folis::readfile $::report]] [apply $strip [folis::readfile [file join $::run_dir inw_cost.md]]]]
    if {$why ne ""} { error "reports/inw_cost.md differs from this run: $why (run `make inw-sweep`)" }
}
test run_report_checks {
    need_run
    folis::inwcost::check_report [file join $::run_dir inw_cost.md]
}
proc real_log {} {
    set log [folis::rundir inw_cost tt_025C_0v45.log]
    lassign [folis::inwcost::deck tt_025C_0v45] - keys title
    return [list [folis::readfile $log] $log $keys $title]
}
test real_log_truncated_or_garbled_cannot_run {
    need_run
    lassign [real_log] text log keys title
    folis::inwcost::read_log $text $log tt_025C_0v45 $keys $title
    set cut [string range $text 0 [expr {[string first "FOLIS-MEAS 0.65/tphl" $text] - 1}]]
    assert {$cut ne "" && $cut ne $text} "the log was cut"
    must_fail { folis::inwcost::read_log $cut $log tt_025C_0v45 $keys $title } {FOLIS CANNOTRUN}
    set bad [regsub -line {^FOLIS-MEAS 0\.50/q .*$} $text {FOLIS-MEAS 0.50/q -3.x}]
    assert {$bad ne $text} "the log was changed"
    must_fail { folis::inwcost::read_log $bad $log tt_025C_0v45 $keys $title } {FOLIS CANNOTRUN}
    must_fail { folis::inwcost::read_log $text $log tt_025C_0v45 $keys "* Folis inv_1 base-width cost, corner ss_025C_0v45" } {FOLIS CANNOTRUN}
}

# --- the committed report ------------------------------------------------------------
test committed_report_checks { folis::inwcost::check_report $::report }
test committed_report_least_line_disagreeing_fails {
    set t [folis::readfile $::report]
    set t2 [regsub -line {^Least PDP at ss_025C_0v45: Wn \S+ um} $t {Least PDP at ss_025C_0v45: Wn 0.65 um}]
    if {[regexp -line {^Least PDP at ss_025C_0v45: Wn 0\.65 um} $t]} {
        set t2 [regsub -line {^Least PDP at ss_025C_0v45: Wn \S+ um} $t {Least PDP at ss_025C_0v45: Wn 0.42 um}]
    }
    set f [folis::writefile [file join [scratch least] inw_cost.md] $t2]
    assert_match {least PDP is at} [must_fail { folis::inwcost::check_report $f } {FOLIS CANNOTRUN}]
}
test committed_report_garbled_cell_or_missing_corner_fails {
    set t [folis::readfile $::report]
    set f [folis::writefile [file join [scratch garbled] inw_cost.md] [regsub -line {^(\| 0\.50 \| [^|]+\| )[^|]+} $t {\1 fast }]]
    assert_match {not a number} [must_fail { folis::inwcost::check_report $f } {FOLIS CANNOTRUN}]
    set f [folis::writefile [file join [scratch noss] inw_cost.md] [string map {"## Corner ss_025C_0v45" "## Corner xx"} $t]]
    assert_match {no table for corner ss_025C_0v45} [must_fail { folis::inwcost::check_report $f } {FOLIS CANNOTRUN}]
}

test command_without_ngspice_cannot_run {
    set d [scratch nongspice]
    file mkdir [file join $d bin]
    set to [auto_execok timeout]
    if {$to ne ""} { file link -symbolic [file join $d bin timeout] [lindex $to 0] }
    set saved [list $::env(PATH) [expr {[info exists ::env(FOLIS_RUN)] ? $::env(FOLIS_RUN) : ""}]]
    set ::env(PATH) [file join $d bin]; set ::env(FOLIS_RUN) [file join $d run]
    set code [catch {exec [info nameofexecutable] [file join $::T(root) labs lab1 inw_cost.tcl] -report [file join $d r.md] </dev/null 2>@1} out opt]
    set ::env(PATH) [lindex $saved 0]; set ::env(FOLIS_RUN) [lindex $saved 1]
    assert {$code == 1 && [lindex [dict get $opt -errorcode] 2] == 2} "exit status 2 ($out)"
    assert_match {could not run: .*ngspice} $out "reason"
    assert {![file exists [file join $d r.md]]} "no report written"
}
