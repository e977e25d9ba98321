# test_grade.tcl -- the Lab 1 grader (Folis library specification, §7, §8):
# the reference scores 100; planted faults lower the grade through the
# named check; nothing from a submission is executed; a truncated ngspice
# log makes swing and delay could-not-run.
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1

# A submission folder holding copies of the reference's .mag and CDL.
proc submission {tag {patch ""}} {
    set d [file join [scratch $tag] sub]
    if {$patch ne ""} {
        apply_patch $patch.patch $::ref $d
    } else {
        file copy $::ref $d
    }
    foreach f [glob -directory $d *] {
        if {[file extension $f] ni {.mag .cdl}} { file delete -force $f }
    }
    return $d
}
# Runs the grader; returns {status output}.
proc grade {dir args} { return [folis_cmd grade lab1 $dir {*}$args] }
# The score and status of one check from the grader's output.
proc line_of {out gate} {
    if {![regexp -line "^$gate +(\\d+)/(\\d+) +(\\S+)" $out -> got max st]} {
        error "no line for $gate in: $out"
    }
    return [list $got $st]
}
proc total_of {out} {
    if {![regexp -line {^total +(\d+)/100} $out -> t]} { error "no total in: $out" }
    return $t
}

# --- Screening: nothing from a submission is executed -------------------
test screen_accepts_the_reference {
    assert_eq [folis::screen::mag [file join $ref $name.mag]] "" "mag"
    assert_eq [folis::screen::cdl [file join $ref $name.cdl]] "" "cdl"
}
test screen_refuses_cdl_control_shell_and_brackets {
    set d [scratch cdl]
    set good [folis::readfile [file join $ref $name.cdl]]
    foreach {tag extra} {
        control ".control\nshell touch /tmp/folis-pwned\n.endc"
        include ".include /etc/passwd"
        bang "!touch /tmp/folis-pwned"
        shell "shell touch /tmp/folis-pwned"
        bracket "* [exec touch /tmp/folis-pwned]"
        dollar "X9 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=\$w l=0.15"
        backtick "* `touch /tmp/folis-pwned`"
        lib ".lib /opt/pdk/x tt"
        otherdev "X9 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5"
    } {
        set f [file join $d $tag.cdl]
        folis::writefile $f [string map [list ".ends" "$extra\n.ends"] $good]
        set why [folis::screen::cdl $f]
        if {$why eq ""} { error "CDL with $tag was accepted" }
    }
}
test screen_refuses_mag_with_code_or_foreign_gds {
    set d [scratch mag]
    set good [folis::readfile [file join $ref $name.mag]]
    foreach {tag from to} {
        bracket "string LEFsite unithd" "string LEFsite \[exec touch /tmp/folis-pwned\]"
        gds "string LEFsite unithd" "string LEFsite unithd\nstring GDS_FILE /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
        use "<< end >>" "use sky130_fd_sc_hd__inv_1 x0\ntransform 1 0 0 0 1 0\nbox 0 0 276 544\n<< end >>"
        dollar "string LEFsite unithd" "string LEFsite \$env(HOME)"
        tech "tech sky130A" "tech nokit"
    } {
        set f [file join $d $tag.mag]
        folis::writefile $f [string map [list $from $to] $good]
        if {[folis::screen::mag $f] eq ""} { error "mag with $tag was accepted" }
    }
    set f [file join $d notmag.mag]
    folis::writefile $f "hello\n"
    assert {[folis::screen::mag $f] ne ""} "a non-layout was accepted"
    # The first line is read before anything else: a section header or a
    # blank line there is not a Magic layout either.
    foreach {tag first} {header "<< comment >>" blank ""} {
        set f [file join $d first_$tag.mag]
        folis::writefile $f "$first\n$good"
        assert_match {line 1: not a Magic layout} [folis::screen::mag $f] "first line $tag"
    }
}
test screen_refuses_log_with_control_lines {
    set d [scratch log]
    foreach {tag text} {
        control "Circuit: x\n.control\nshell rm -rf /\n.endc\n"
        bracket "Circuit: x\nfoo = \[exec id\]\n"
        shell "shell id\n"
    } {
        set f [file join $d $tag.log]
        folis::writefile $f $text
        if {[folis::screen::log $f] eq ""} { error "log with $tag was accepted" }
    }
}
test grader_refuses_cdl_with_control_lines_as_could_not_run {
    set d [submission cdlctl]
    set f [file join $d $name.cdl]
    set t [folis::readfile $f]
    set marker [file join [scratch cdlctl-marker] pwned]
    folis::writefile $f "$t\n.control\nshell touch $marker\n.endc\n"
    lassign [grade $d] st out
    assert_eq $st 2 "exit status"
    lassign [line_of $out LVS] s g
    assert_eq $g cannot-run "LVS"
    assert_match {could not run:} $out
    assert_match {LVS: CDL refused} $out
    assert {![file exists $marker]} "the submission's shell line ran"
}
test grader_refuses_a_submitted_log_with_brackets {
    set d [submission logbr]
    folis::writefile [file join $d tt.log] "Circuit: folis\nx = \[exec id\]\n"
    lassign [grade $d] st out
    assert_eq $st 2 "exit status"
    foreach g {swing delay} {
        lassign [line_of $out $g] s k
        assert_eq $k cannot-run $g
    }
}

# --- Delay judge ----------------------------------------------------------
proc ref_delays {} {
    return {tt_025C_0v45 {{A->Y rise} 100.0 {A->Y fall} 80.0} ss_025C_0v45 {{A->Y rise} 400.0 {A->Y fall} 300.0}}
}
# The reference's delays with one arc at one corner scaled by F.
proc scaled {corner arc f} {
    set d [ref_delays]
    dict set d $corner $arc [expr {[dict get $d $corner $arc] * $f}]
    return $d
}
test delay_judge_one_arc_just_past_fails_just_inside_passes {
    foreach corner {tt_025C_0v45 ss_025C_0v45} {
        foreach arc {{A->Y rise} {A->Y fall}} {
            set r [folis::judge::delay_verdict [scaled $corner $arc 1.11] [ref_delays] 1.10]
            if {[dict get $r status] ne "fail"} { error "1.11 x on $arc at $corner: [dict get $r status]" }
            assert_match [string map {> \\>} $arc] [dict get $r reason] "the failing arc is named"
            set r [folis::judge::delay_verdict [scaled $corner $arc 1.09] [ref_delays] 1.10]
            if {[dict get $r status] ne "pass"} { error "1.09 x on $arc at $corner: [dict get $r reason]" }
        }
    }
}
test delay_judge_faster_submission_passes {
    set r [folis::judge::delay_verdict [scaled ss_025C_0v45 {A->Y fall} 0.5] [ref_delays] 1.10]
    assert_eq [dict get $r status] pass
}
test delay_judge_missing_or_garbled_cannot_run {
    set sub [ref_delays]
    dict unset sub ss_025C_0v45
    assert_eq [dict get [folis::judge::delay_verdict $sub [ref_delays] 1.10] status] cannot-run
    set sub [ref_delays]
    dict unset sub tt_025C_0v45 {A->Y rise}
    assert_eq [dict get [folis::judge::delay_verdict $sub [ref_delays] 1.10] status] cannot-run
    set sub [ref_delays]
    dict set sub tt_025C_0v45 {A->Y rise} nan
    assert_eq [dict get [folis::judge::delay_verdict $sub [ref_delays] 1.10] status] cannot-run
    assert_eq [dict get [folis::judge::delay_verdict {} {} 1.10] status] cannot-run
}

# --- Whole grades (each runs Magic, Netgen and four ngspice sessions) -----
# The grader's own session logs of the reference, kept for the -logs cases
# (copied flat, LOGDIR/NAME.CORNER.log, from the work folder the grade names).
set reflogs [file join [folis::rundir] scratch reflogs]
proc work_of {out} {
    if {![regexp -line {^work folder: (.+)$} $out -> w]} { error "no work folder line in: $out" }
    return $w
}
proc keep_logs {out} {
    file delete -force $::reflogs
    file mkdir $::reflogs
    set ::refwork [work_of $out]
    foreach c [folis::corners swing] {
        set f [file join $::refwork inv_1 sim $c $::name.$c.log]
        if {![file exists $f]} { error "the grader left no log $f" }
        file copy $f [file join $::reflogs $::name.$c.log]
    }
}
proc assert_lines {out want} {
    dict for {g st} $want {
        lassign [line_of $out $g] s k
        assert_eq $k $st "$g"
    }
}

test reference_copy_scores_100 {
    lassign [grade [submission refcopy]] st out
    assert_eq $st 0 "exit status ($out)"
    assert_eq [total_of $out] 100 "total"
    assert_lines $out {DRC pass LVS pass swing pass delay pass LEF pass}
    assert_match {could not run: none} $out
    keep_logs $out
}

# §8.4: the sessions' logs handed to the grader with -logs instead of running
# ngspice: intact, they give the same grade; one truncated, cut of its
# closing line, or missing makes the checks that read it could-not-run (swing
# reads every corner, delay tt and ss) and the exit status 2.
test reference_logs_intact_score_100 {
    lassign [grade [submission logsok] -logs $::reflogs] st out
    assert_eq $st 0 "exit status ($out)"
    assert_eq [total_of $out] 100 "total"
}
# -logs also takes the log tree the grader writes: a work folder, whose logs
# are WORK/CELL/sim/CORNER/NAME.CORNER.log. A folder holding both layouts for
# a corner is could-not-run (which log would be read is not decided).
test reference_logs_as_the_grader_writes_them_score_100 {
    lassign [grade [submission logstree] -logs $::refwork] st out
    assert_eq $st 0 "exit status ($out)"
    assert_eq [total_of $out] 100 "total"
    set both [file join [scratch logsboth_logs] w]
    file copy $::refwork $both
    file copy [file join $::reflogs $::name.tt_025C_0v45.log] $both
    lassign [grade [submission logsboth] -logs $both] st out
    assert_eq $st 2 "exit status with two logs of tt ($out)"
    assert_lines $out {swing cannot-run delay cannot-run}
    assert_match {two logs of tt_025C_0v45} $out
}
foreach {tag how} {
    truncated_tt   {tt_025C_0v45 half}
    truncated_fs   {fs_025C_0v45 half}
    sentinel_lost  {ss_025C_0v45 nosentinel}
    missing_sf     {sf_025C_0v45 missing}
} {
    test "truncated_log_$tag\_checks_that_read_it_could_not_run" [list apply {{tag how} {
        lassign $how corner kind
        set logs [file join [scratch logs_$tag] logs]
        file copy $::reflogs $logs
        set f [file join $logs $::name.$corner.log]
        set t [folis::readfile $f]
        switch $kind {
            half       { folis::writefile $f [string range $t 0 [expr {[string length $t] / 2}]] }
            nosentinel { folis::writefile $f [string map {"FOLIS-END sim" ""} $t] }
            missing    { file delete $f }
        }
        lassign [grade [submission sub_$tag] -logs $logs] st out
        assert_eq $st 2 "exit status ($out)"
        if {$corner in [folis::corners liberty]} {
            assert_lines $out {DRC pass LVS pass swing cannot-run delay cannot-run LEF pass}
            assert_eq [total_of $out] 60 "total: DRC, LVS and LEF only"
            assert_match "delay: ngspice: $corner" $out "delay names the corner"
        } else {
            assert_lines $out {DRC pass LVS pass swing cannot-run delay pass LEF pass}
            assert_eq [total_of $out] 80 "total: all but swing"
        }
        assert_match "swing: ngspice: $corner" $out "the corner is named in the could-not-run list"
        # One line per check.
        assert_eq [llength [regexp -all -line -inline {^(?:DRC|LVS|swing|delay|LEF) } $out]] 5 "five check lines"
    }} $tag $how]
}

# §8.5: one device's W just past the tolerance, two ports swapped on the
# CDL's .subckt line: LVS alone fails. The layout is the reference's, byte
# for byte, so its sessions are the reference's: the grade reads the
# reference's logs (-logs) rather than running them again.
foreach {patch want total} {
    lvs_cdl_w_past        fail 75
    lvs_cdl_w_inside      pass 100
    lvs_cdl_ports_swapped fail 75
} {
    test "grader_$patch\_lvs_$want" [list apply {{patch want total} {
        set d [submission $patch $patch]
        lassign [grade $d -logs $::reflogs] st out
        assert_eq $st 0 "exit status ($out)"
        assert_lines $out [list DRC pass LVS $want swing pass delay pass LEF pass]
        assert_eq [total_of $out] $total "total"
    }} $patch $want $total]
}

# §8.3: the PMOS widened (tests/patches/inv_1_pmos_wide.patch): swing fails
# at fs only; DRC, LVS and LEF still pass. The grader runs its own sessions.
test grader_pmos_wide_fails_swing_at_fs_only {
    lassign [grade [submission pmoswide inv_1_pmos_wide]] st out
    assert_eq $st 0 "exit status ($out)"
    assert_lines $out {DRC pass LVS pass swing fail LEF pass}
    # The one failure listed is fs's VOL: tt, ss and sf pass.
    assert {[regexp -line {^swing +0/20 +fail +fs_025C_0v45 A=1: VOL of Y is [0-9.]+ % of VDD, above 10.0 %$} $out]} \
        "the swing line names fs alone: [lindex [regexp -inline -line {^swing .*$} $out] 0]"
    assert {[total_of $out] <= 80} "total lowered by the swing check's 20"
}

# Logs of another layout (the reference's, for the widened PMOS) are not this
# submission's: swing and delay could not run, never a pass.
test logs_of_another_layout_could_not_run {
    lassign [grade [submission logsother inv_1_pmos_wide] -logs $::reflogs] st out
    assert_eq $st 2 "exit status ($out)"
    assert_lines $out {swing cannot-run delay cannot-run}
    assert_match {another deck or netlist} $out
}

# A CDL that is a link (here to a file outside the submission) is refused
# unread: LVS could not run, and the target's text is not printed.
test cdl_as_a_link_refused_unread {
    set d [submission cdllink]
    set target [folis::writefile [file join [scratch cdllink_target] secret.txt] "SECRET-LINE-7\n"]
    file delete [file join $d $::name.cdl]
    file link -symbolic [file join $d $::name.cdl] $target
    lassign [grade $d -logs $::reflogs] st out
    assert_eq $st 2 "exit status ($out)"
    assert_lines $out {LVS cannot-run}
    assert_match {is a link, not a plain file} $out
    assert {![string match *SECRET-LINE-7* $out]} "the link's target was printed"
}

# A submission folder whose name holds a space grades as its copy does.
test submission_folder_with_a_space_scores_100 {
    set d [file join [scratch spaced] "my inv"]
    file copy [submission spacedsrc] $d
    lassign [grade $d -logs $::reflogs] st out
    assert_eq $st 0 "exit status ($out)"
    assert_eq [total_of $out] 100 "total"
}

# A comment that holds '&' or the word 'system' is harmless and accepted; a
# comment with a Tcl bracket is refused.
test cdl_comments_screened_for_substitution_only {
    set d [scratch cdlcomment]
    set good [folis::readfile [file join $ref $name.cdl]]
    set f [folis::writefile [file join $d ok.cdl] "* P & N, system of two devices\n$good"]
    assert_eq [folis::screen::cdl $f] "" "comment with & and a word"
    set f [folis::writefile [file join $d bad.cdl] "* \[exec id\]\n$good"]
    assert {[folis::screen::cdl $f] ne ""} "comment with brackets refused"
}

# A removed contact (tests/patches/spice_inv_1_*_contact.patch): the cell
# simulates but does not switch. Swing fails with its measured level, delay
# fails as "does not switch" (never could-not-run: every check ran, exit 0),
# LVS fails on the open node, and each line stays one line.
foreach {tag patch} {
    nfet_source spice_inv_1_nfet_source_contact
    poly        spice_inv_1_poly_contact
} {
    test "grader_removed_${tag}_contact_does_not_switch" [list apply {{tag patch} {
        lassign [grade [submission nosw_$tag $patch]] st out
        assert_eq $st 0 "exit status: every check ran ($out)"
        assert_lines $out {DRC pass LVS fail swing fail delay fail LEF pass}
        assert_match {(?n)^swing +0/20 +fail +.*V[OH]L of Y is [0-9.]+ % of VDD} $out "swing names the level"
        assert_match {(?n)^delay +0/20 +fail +.*does not switch} $out "delay says the cell does not switch"
        assert {![regexp {could not run: (?!none)} $out]} "nothing could not run ($out)"
        assert_eq [total_of $out] 35 "total: DRC and LEF only"
    }} $tag $patch]
}
