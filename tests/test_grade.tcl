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
    assert_eq [folis::grade::screen_mag [file join $ref $name.mag]] "" "mag"
    assert_eq [folis::grade::screen_cdl [file join $ref $name.cdl]] "" "cdl"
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
        set why [folis::grade::screen_cdl $f]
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
        if {[folis::grade::screen_mag $f] eq ""} { error "mag with $tag was accepted" }
    }
    set f [file join $d notmag.mag]
    folis::writefile $f "hello\n"
    assert {[folis::grade::screen_mag $f] ne ""} "a non-layout was accepted"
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
        if {[folis::grade::screen_log $f] eq ""} { error "log with $tag was accepted" }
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
            set r [folis::grade::delay_verdict [scaled $corner $arc 1.11] [ref_delays] 1.10]
            if {[dict get $r status] ne "fail"} { error "1.11 x on $arc at $corner: [dict get $r status]" }
            assert_match [string map {> \\>} $arc] [dict get $r reason] "the failing arc is named"
            set r [folis::grade::delay_verdict [scaled $corner $arc 1.09] [ref_delays] 1.10]
            if {[dict get $r status] ne "pass"} { error "1.09 x on $arc at $corner: [dict get $r reason]" }
        }
    }
}
test delay_judge_faster_submission_passes {
    set r [folis::grade::delay_verdict [scaled ss_025C_0v45 {A->Y fall} 0.5] [ref_delays] 1.10]
    assert_eq [dict get $r status] pass
}
test delay_judge_missing_or_garbled_cannot_run {
    set sub [ref_delays]
    dict unset sub ss_025C_0v45
    assert_eq [dict get [folis::grade::delay_verdict $sub [ref_delays] 1.10] status] cannot-run
    set sub [ref_delays]
    dict unset sub tt_025C_0v45 {A->Y rise}
    assert_eq [dict get [folis::grade::delay_verdict $sub [ref_delays] 1.10] status] cannot-run
    set sub [ref_delays]
    dict set sub tt_025C_0v45 {A->Y rise} nan
    assert_eq [dict get [folis::grade::delay_verdict $sub [ref_delays] 1.10] status] cannot-run
    assert_eq [dict get [folis::grade::delay_verdict {} {} 1.10] status] cannot-run
}
