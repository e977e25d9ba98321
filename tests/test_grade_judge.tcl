# test_grade_judge.tcl -- the grader's swing and delay checks from session
# entries, including a session whose transient measures failed while its DC
# levels were read (partial); no tool runs here: the entries are made in the
# test (Folis library specification, §5.3, §7).
source [file join [file dirname [info script]] lib.tcl]

set vdd 0.45
# Measures of inv_1 at CORNER with Y at Y0 for A=0 and Y1 for A=1 (volts);
# with FO4 delays RISE and FALL (ns) when given (an ok session).
proc meas {corner y0 y1 {rise ""} {fall ""}} {
    set m [dict create cell folis__inv_1 corner $corner vdd $::vdd \
        swing [list [list inputs {A 0} outputs [list Y $y0]] [list inputs {A 1} outputs [list Y $y1]]] \
        pins {A {direction input} Y {direction output function {!A}}} \
        leakage {{when !A value 0.01} {when A value 0.02}}]
    if {$rise ne ""} {
        dict set m arcs {{related A pin Y sense negative_unate}}
        dict set m fo4 [dict create delay_rise $rise delay_fall $fall]
    }
    return $m
}
proc ref {} { return {tt_025C_0v45 {{A->Y rise} 100.0 {A->Y fall} 80.0} ss_025C_0v45 {{A->Y rise} 400.0 {A->Y fall} 300.0}} }
# Every corner's session ok, at the reference's delays; then OVERRIDES
# (corner -> entry) replace corners.
proc entries {overrides} {
    set e [dict create \
        tt_025C_0v45 [list ok [meas tt_025C_0v45 0.449 0.001 100.0 80.0]] \
        ss_025C_0v45 [list ok [meas ss_025C_0v45 0.449 0.001 400.0 300.0]] \
        sf_025C_0v45 [list ok [meas sf_025C_0v45 0.449 0.001]] \
        fs_025C_0v45 [list ok [meas fs_025C_0v45 0.449 0.001]]]
    return [dict merge $e $overrides]
}
proc judge {overrides} { return [folis::judge::sessions [entries $overrides] [ref] 1.10] }
proc status_of {v check} { return [dict get $v $check status] }
proc partial {corner y0 y1} { return [list partial [meas $corner $y0 $y1] "FO4 .meas failed (singular matrix)"] }

test all_sessions_ok_pass {
    set v [judge {}]
    assert_eq [status_of $v swing] pass swing
    assert_eq [status_of $v delay] pass delay
}
# tt partial, the output stuck at VDD for A=1: delay fails with the level.
test partial_not_switching_at_tt_fails_delay_with_the_level {
    set v [judge [list tt_025C_0v45 [partial tt_025C_0v45 0.449 0.45]]]
    assert_eq [status_of $v delay] fail delay
    assert_eq [dict get $v delay reason] "does not switch at tt_025C_0v45: VOL of Y 100 % of VDD for A=1"
    assert_eq [status_of $v swing] fail "swing, from the DC levels"
}
test partial_not_switching_high_at_ss_fails_delay {
    set v [judge [list ss_025C_0v45 [partial ss_025C_0v45 0.0 0.001]]]
    assert_eq [status_of $v delay] fail delay
    assert_match {does not switch at ss_025C_0v45: VOH of Y 0 % of VDD for A=0} [dict get $v delay reason]
}
# tt partial while the output switches: delay could not run, with the
# session's reason; swing still judged (pass) from the DC levels.
test partial_switching_leaves_delay_could_not_run {
    set v [judge [list tt_025C_0v45 [partial tt_025C_0v45 0.449 0.001]]]
    assert_eq [status_of $v delay] cannot-run delay
    assert_match {tt_025C_0v45: FO4 .meas failed \(singular matrix\)} [dict get $v delay reason]
    assert_eq [status_of $v swing] pass swing
}
# An output that never crosses the delay's 50 % point does not switch
# (delay fails); one that crosses it switches, so a failed FO4 measure is
# could-not-run, even where the level misses the swing limits (20 % of VDD:
# swing fails, delay could not run).
test partial_levels_just_past_and_just_inside_the_limits {
    foreach {y0 y1 want} {
        0.449   0.22505 fail
        0.449   0.225   fail
        0.449   0.22495 cannot-run
        0.449   0.09    cannot-run
        0.22495 0.001   fail
        0.225   0.001   fail
        0.22505 0.001   cannot-run
        0.36    0.001   cannot-run
    } {
        set v [judge [list ss_025C_0v45 [partial ss_025C_0v45 $y0 $y1]]]
        assert_eq [status_of $v delay] $want "Y=$y0 for A=0, $y1 for A=1"
    }
}
# A failure at one library corner fails delay although the other could not
# run (both named), in either order of the corners.
test fail_at_one_corner_wins_over_could_not_run_at_the_other {
    foreach {bad other} {tt_025C_0v45 ss_025C_0v45 ss_025C_0v45 tt_025C_0v45} {
        set v [judge [list $bad [partial $bad 0.449 0.45] $other {cannot-run {ngspice timed out}}]]
        assert_eq [status_of $v delay] fail "$bad stuck, $other not run"
        assert_match "does not switch at $bad" [dict get $v delay reason]
        assert_match "could not run: ngspice: $other: ngspice timed out" [dict get $v delay reason]
        assert_eq [status_of $v swing] cannot-run "swing with $other not run"
    }
}
# A swing-only corner partial and stuck: swing fails, delay is not touched.
test partial_at_a_swing_only_corner {
    set v [judge [list fs_025C_0v45 [partial fs_025C_0v45 0.449 0.45]]]
    assert_eq [status_of $v swing] fail swing
    assert_match {fs_025C_0v45 A=1: VOL of Y} [dict get $v swing reason]
    assert_eq [status_of $v delay] pass delay
    set v [judge [list sf_025C_0v45 {cannot-run {no log}}]]
    assert_eq [status_of $v swing] cannot-run swing
    assert_eq [status_of $v delay] pass delay
}
# An entry the grader does not know (another first word, a wrong length, a
# partial without readable levels) is could-not-run, never a pass.
test unknown_or_garbled_entries_could_not_run {
    foreach e [list {maybe {}} {ok} [list ok [meas tt_025C_0v45 0.449 0.001 100.0 80.0] extra] {} \
                   [list partial {corner tt_025C_0v45 vdd 0.45} "FO4 failed"]] {
        set v [judge [list tt_025C_0v45 $e]]
        assert_eq [status_of $v delay] cannot-run "delay with tt entry {$e}"
    }
    set v [judge [list tt_025C_0v45 {maybe {}}]]
    assert_eq [status_of $v swing] cannot-run "swing with an unknown entry"
    assert_match {does not read} [dict get $v swing reason]
}
# One arc at one corner just past the ratio fails while the rest pass; an
# ok session whose delays are missing could not run.
test ok_sessions_delay_ratio_one_arc_past {
    set v [judge [list ss_025C_0v45 [list ok [meas ss_025C_0v45 0.449 0.001 400.0 330.4]]]]
    assert_eq [status_of $v delay] fail "fall at ss 1.101 x"
    set v [judge [list ss_025C_0v45 [list ok [meas ss_025C_0v45 0.449 0.001 400.0 329.6]]]]
    assert_eq [status_of $v delay] pass "fall at ss 1.099 x"
    set v [judge [list tt_025C_0v45 [list ok [meas tt_025C_0v45 0.449 0.001]]]]
    assert_eq [status_of $v delay] cannot-run "ok without FO4 figures"
}
# Reference figures without a library corner: could not run.
test reference_without_a_corner_could_not_run {
    set r [ref]
    dict unset r ss_025C_0v45
    set v [folis::judge::sessions [entries {}] $r 1.10]
    assert_eq [status_of $v delay] cannot-run delay
    assert_match {no delays at ss_025C_0v45} [dict get $v delay reason]
}
# No reference figures: delay could not run, unless an output does not switch.
test no_reference_figures {
    set v [folis::judge::sessions [entries {}] {} 1.10]
    assert_eq [status_of $v delay] cannot-run "delay without figures"
    assert_eq [status_of $v swing] pass "swing without figures"
    set v [folis::judge::sessions [entries [list tt_025C_0v45 [partial tt_025C_0v45 0.449 0.45]]] {} 1.10]
    assert_eq [status_of $v delay] fail "delay without figures, tt stuck"
}
test garbled_reference_figures_could_not_run {
    foreach r {{tt_025C_0v45} {tt_025C_0v45 {{A->Y rise}} ss_025C_0v45 {}} "\{"} {
        set v [folis::judge::sessions [entries {}] $r 1.10]
        assert_eq [status_of $v delay] cannot-run "figures {$r}"
    }
}
