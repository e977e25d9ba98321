# test_spice_fo4.tcl -- the FO4-only session (-full fo4 of
# folis::spice::characterise; Folis library specification, §5.3, §6, §7):
# its deck is the -full 1 deck cut after the FO4 run, its measures hold the
# DC levels, the arcs without tables and the FO4 figures, and these are the
# -full 1 session's numbers; its log is read as strictly; a session whose
# FO4 transient fails is partial; the grader runs it at the library corners
# and the reference still scores 100 with the reference figures' delays.
# Runs ngspice on inv_1 at tt three times (two at once) and one Lab 1 grade:
# about two to three minutes.
source [file join [file dirname [info script]] lib.tcl]

set inv [folis::cellname inv_1]
set nl [file join $::T(root) cells inv_1 $inv.cdl]
set dckeys {cell corner process temp vdd netlist units swing pins leakage cell_leakage}
set fo4keys {load cinv leakage arcs delay_rise delay_fall delay transition_rise transition_fall energy ecycle pdp worst}

# ---------------------------------------------------------------- the plan

test plan_full_values {
    set p [folis::spice::plan $inv $nl tt -full fo4]
    assert_eq [list [dict get $p full] [dict get $p fo4]] {0 1} "-full fo4"
    assert_eq [lmap a [dict get $p arcs] {dict get $a related}] {A} "-full fo4 has the arc"
    set p [folis::spice::plan $inv $nl tt -full 1]
    assert_eq [list [dict get $p full] [dict get $p fo4]] {1 1} "-full 1"
    set p [folis::spice::plan $inv $nl tt -full 0]
    assert_eq [list [dict get $p full] [dict get $p fo4] [dict get $p arcs]] {0 0 {}} "-full 0"
    foreach bad {2 fo5 FO4 {}} {
        set code [catch {folis::spice::plan $inv $nl tt -full $bad} e opt]
        assert_eq $code 1 "-full '$bad' must be refused"
        assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS USAGE} "-full '$bad'"
        assert_match "-full '$bad' is not 0, 1 or fo4" $e
    }
}

# The netlist part of a deck (before .control, without the title) and its
# control lines.
proc deck_parts {file} {
    set t [folis::readfile $file]
    set i [string first "\n.control\n" $t]
    assert {$i > 0} "$file has a .control section"
    set net [lrange [split [string range $t 0 $i-1] \n] 1 end]
    set ctl [split [string range $t $i+10 end] \n]
    return [list $net $ctl]
}

# The -full fo4 deck is the -full 1 deck up to the end of its FO4 run, and
# its keys are the first keys of the -full 1 deck's.
test fo4_deck_is_the_full_deck_cut_after_the_fo4_run {
    set d [scratch decks]
    set jf [folis::spice::prepare $::inv $::nl tt [file join $d full] -full 1]
    set j4 [folis::spice::prepare $::inv $::nl tt [file join $d fo4] -full fo4]
    lassign [deck_parts [dict get $jf deck]] nf cf
    lassign [deck_parts [dict get $j4 deck]] n4 c4
    assert_eq $n4 $nf "the netlists (the idle NLDM bench included)"
    set end [lsearch -exact $c4 {echo "FOLIS-END sim"}]
    assert {$end > 0} "the FO4-only deck's sentinel"
    assert_eq [lrange $c4 $end end] [list {echo "FOLIS-END sim"} .endc .end {}] "nothing after the sentinel"
    assert_eq [lrange $c4 0 $end-1] [lrange $cf 0 $end-1] "the FO4-only control lines begin the full deck's"
    assert_eq [llength [lsearch -all -regexp $c4 {^tran }]] 4 "four transients: the scale run, the coarse FO4 run and the two FO4 runs (one per input edge)"
    assert {[llength [lsearch -all -regexp $cf {^tran }]] > 2} "the full deck runs more"
    set kf [dict get $jf keys]
    set k4 [dict get $j4 keys]
    assert_eq $k4 [lrange $kf 0 [llength $k4]-1] "the FO4-only keys are the full deck's first keys"
    assert {[llength $kf] > [llength $k4]} "the full deck prints more"
    foreach k $k4 {
        assert {$k in $kf} "$k is a key of the full deck"
        assert {[regexp {^(swing|leak|cinv|fo4\.|settle\.fo4_)} $k]} "$k is a DC or FO4 key"
    }
    foreach k {fo4.0.delay_rise fo4.0.delay_fall fo4.0.transition_rise fo4.0.transition_fall fo4.0.energy_rise fo4.0.energy_fall cinv} {
        assert {$k in $k4} "$k printed"
    }
    # The decks differ, so their titles (and a log's Circuit line) do too.
    assert {[dict get $j4 p title] ne [dict get $jf p title]} "the titles differ"
}

# ---------------------------------------------------------------- real sessions

set ext [folis::extract::run $inv [file join $::T(root) cells inv_1] [folis::mkrundir cells inv_1 ext]]
set rc [dict get $ext c]
set simdir [folis::rundir sim]
# The nfet source contact removed (the patch of test_spice_partial): its FO4
# transient fails while its DC levels are read.
set pd [apply_patch spice_inv_1_nfet_source_contact.patch [file join $::T(root) cells inv_1] [file join [scratch nosource] inv_1]]
set pext [folis::extract::run $inv $pd [file join [file dirname $pd] ext]]
set jobs [list \
    [folis::spice::prepare $inv $rc tt [file join $simdir full] -full 1] \
    [folis::spice::prepare $inv $rc tt [file join $simdir fo4] -full fo4] \
    [folis::spice::prepare $inv [dict get $pext c] tt [file join $simdir nosource] -full fo4]]
set res [folis::spice::run_jobs $jobs 2]
lassign $res rfull rfo4 rsrc
set full [lindex $rfull 1]
set fo4 [lindex $rfo4 1]
set job4 [lindex $jobs 1]
set jobf [lindex $jobs 0]

test tt_sessions_ok {
    assert_eq [lindex $::rfull 0] ok "-full 1: [string range [lindex $::rfull end] 0 300]"
    assert_eq [lindex $::rfo4 0] ok "-full fo4: [string range [lindex $::rfo4 end] 0 300]"
}

test fo4_only_keys_hold_no_table {
    assert_eq [dict keys $::fo4] {cell corner process temp vdd netlist units swing leakage cell_leakage pins arcs fo4} "keys"
    assert_eq [dict get $::fo4 arcs] {{related A pin Y sense negative_unate type combinational when {} side {}}} "arcs: no table"
    assert_eq [dict get $::fo4 pins] {A {direction input} Y {direction output function !A}} "pins without capacitance"
    assert_eq [dict keys [dict get $::fo4 fo4]] $::fo4keys "fo4 keys"
    dict for {k v} [dict remove [dict get $::fo4 fo4] arcs worst] {
        assert {[string is double -strict $v]} "fo4 $k '$v' is one number"
    }
    assert_eq [lmap a [dict get $::fo4 fo4 arcs] {dict get $a label}] {A->Y} "the FO4 arcs"
    assert_eq [dict get $::fo4 fo4 worst label] A->Y "the worst arc"
    # The measures file holds the same dict.
    set m [folis::liberty::read_measures [dict get $::job4 mfile]]
    assert_eq [dict keys $m] [dict keys $::fo4] "measures.tcl keys"
    dict for {k v} $::fo4 { assert_eq [dict get $m $k] $v "measures.tcl key $k" }
}

# The FO4-only session's figures are the full session's: the same circuit,
# the same control lines up to the end of the FO4 run.
test fo4_only_figures_equal_the_full_sessions {
    assert_eq [dict keys [dict get $::full fo4]] [dict keys [dict get $::fo4 fo4]] "fo4 keys"
    foreach k $::fo4keys {
        if {$k in {arcs worst}} continue
        assert_near [dict get $::fo4 fo4 $k] [dict get $::full fo4 $k] 1e-6 "fo4 $k"
    }
    foreach k {swing leakage cell_leakage units vdd temp process corner cell} {
        assert_eq [dict get $::fo4 $k] [dict get $::full $k] $k
    }
    set a [lindex [dict get $::full arcs] 0]
    assert_eq [dict get $::fo4 arcs] [list [dict filter $a key related pin sense type when side]] "the arcs of the full session, without tables"
    assert_eq [dict get $::fo4 fo4 arcs] [dict get $::full fo4 arcs] "the FO4 figures of each arc"
    assert_eq [dict get $::fo4 fo4 worst] [dict get $::full fo4 worst] "the worst arc"
    dict for {pin d} [dict get $::full pins] {
        assert_eq [dict get $::fo4 pins $pin] [dict remove $d capacitance rise_capacitance fall_capacitance] "pin $pin"
    }
    assert_eq [folis::lab::arc_delays $::fo4] [folis::lab::arc_delays $::full] "the delays the grader reads"
    # The raw lines the FO4-only log prints are the full log's, word for word.
    set l4 [regexp -all -inline -line {^FOLIS-MEAS .*$} [folis::readfile [dict get $::job4 log]]]
    set lf [regexp -all -inline -line {^FOLIS-MEAS .*$} [folis::readfile [dict get $::jobf log]]]
    assert_eq $l4 [lrange $lf 0 [llength $l4]-1] "the measure lines"
}

# ---- the FO4-only log read strictly
set log4 ""
catch { set log4 [folis::readfile [dict get $job4 log]] }
proc read4 {text} { return [folis::spice::read_log [dict get $::job4 p] $text LOG [dict get $::job4 keys]] }
proc cannot_read {text what pattern} {
    set code [catch {read4 $text} e opt]
    assert_eq $code 1 "$what: read_log must fail"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "$what: error code"
    assert_match $pattern $e "$what: reason"
}
proc outcome4 {text} { return [folis::spice::outcome $::job4 $text] }
# A partial outcome: the DC keys only.
proc assert_partial4 {o what} {
    assert_eq [lindex $o 0] partial "$what: [string range [lindex $o end] 0 300]"
    assert_eq [lsort [dict keys [lindex $o 1]]] [lsort $::dckeys] "$what: the DC keys only"
}

test fo4_log_intact_reads_the_session {
    assert_eq [dict remove [read4 $::log4] netlist] [dict remove $::fo4 netlist]
    assert_eq [lindex [outcome4 $::log4] 0] ok
}
test fo4_log_truncated_cannot_run {
    set i [string first "FOLIS-END sim" $::log4]
    assert {$i > 0}
    cannot_read [string range $::log4 0 $i-1] "cut before its sentinel" {FOLIS-END sim}
    assert_eq [lindex [outcome4 [string range $::log4 0 $i-1]] 0] cannot-run "outcome, cut before its sentinel"
    # Cut before the FO4 delays, the sentinel put back: the DC part alone.
    set j [string first "FOLIS-MEAS fo4.0.delay_fall" $::log4]
    assert {$j > 0}
    set cut "[string range $::log4 0 $j-1]\nFOLIS-END sim\n"
    cannot_read $cut "cut before fo4.0.delay_fall" {fo4.0.delay_fall missing}
    assert_partial4 [outcome4 $cut] "cut before fo4.0.delay_fall"
}
test fo4_log_garbled_cannot_run {
    regsub -line {^(FOLIS-MEAS fo4\.0\.delay_rise) \S+$} $::log4 {\1 1.2.3e-07} bad
    assert {$bad ne $::log4}
    cannot_read $bad "garbled value" {fo4.0.delay_rise is not a number}
    assert_partial4 [outcome4 $bad] "garbled value"
    regsub -line {^(FOLIS-MEAS fo4\.0\.delay_rise) \S+$} $::log4 "\\1 \nError: &m_f0_d2: no such variable." none
    cannot_read $none "failed .meas" {fo4.0.delay_rise has no value}
    regsub -line {^FOLIS-MEAS (fo4\.0\.delay_rise) (\S+)$} $::log4 {FOLIS-MEAS \1 \2 junk} line
    assert {$line ne $::log4}
    cannot_read $line "garbled line" {cannot read the measure line}
    assert_eq [lindex [outcome4 $line] 0] cannot-run "outcome of a garbled line"
    regsub -line {^(FOLIS-MEAS settle\.fo4_0_1\.1\.y) \S+$} $::log4 {\1 0.2} unsettled
    assert {$unsettled ne $::log4}
    cannot_read $unsettled "output not settled" {half period was too short}
}
# In the grader: a partial tt session of a switching cell leaves delay
# could-not-run; with the intact session it passes against its own delays.
test fo4_log_garbled_makes_delay_could_not_run {
    regsub -line {^(FOLIS-MEAS fo4\.0\.delay_rise) \S+$} $::log4 {\1 1.2.3e-07} bad
    set ref [dict create tt_025C_0v45 [folis::lab::arc_delays $::fo4] ss_025C_0v45 [folis::lab::arc_delays $::fo4]]
    set ok [list ok $::fo4]
    set r [folis::judge::delay [dict create tt_025C_0v45 [outcome4 $bad] ss_025C_0v45 $ok] $ref 1.10]
    assert_eq [dict get $r status] cannot-run "delay: [dict get $r reason]"
    assert_match {fo4.0.delay_rise is not a number} [dict get $r reason]
    set r [folis::judge::delay [dict create tt_025C_0v45 $ok ss_025C_0v45 $ok] $ref 1.10]
    assert_eq [dict get $r status] pass "delay of the intact session: [dict get $r reason]"
}
# A log of the other deck (the full session's, the build's) is not this
# deck's, and the other way round.
test fo4_and_full_logs_not_taken_for_each_other {
    set lf [folis::readfile [dict get $::jobf log]]
    cannot_read $lf "the full deck's log" {log of another deck or netlist}
    assert_eq [lindex [folis::spice::outcome $::jobf $::log4] 0] cannot-run "the FO4-only log read as the full deck's"
}

# The partial rule: the nfet source contact removed, its FO4 measures fail
# while its DC levels are read (Y stays high for A=1).
test fo4_only_session_partial_when_fo4_fails {
    assert_partial4 $::rsrc "tt -full fo4 without the nfet source contact"
    assert_match {measure fo4\.\S+ has no value} [lindex $::rsrc 2] "the reason names a failed FO4 measure"
    assert {![file exists [dict get [lindex $::jobs 2] mfile]]} "no measures.tcl for a partial session"
    foreach row [dict get [lindex $::rsrc 1] swing] {
        if {[dict get $row inputs A] == 1} { set y [dict get $row outputs Y] }
    }
    assert {$y > 0.1 * 0.45} "Y at A=1 is $y V, above 10 % of VDD"
}

# ---------------------------------------------------------------- the grader

# The reference graded (FO4-only sessions at tt and ss) scores 100, and the
# delays its sessions give are the reference figures (labs/lab1/reference.tcl,
# written by the build from -full 1 sessions).
test grade_reference_fo4_only_scores_100_with_the_reference_delays {
    set sub [file join [scratch grade] sub]
    file mkdir $sub
    foreach f {folis__inv_1.mag folis__inv_1.cdl} { file copy [file join $::T(root) cells inv_1 $f] $sub }
    lassign [folis_cmd grade lab1 $sub] st out
    assert_eq $st 0 "exit status ($out)"
    assert {[regexp -line {^total +(\d+)/100} $out -> total]} "a total line in: $out"
    assert_eq $total 100 "total"
    assert {[regexp -line {^work folder: (.+)$} $out -> w]} "a work folder line"
    set ref [dict get [folis::lab::reference lab1] $::inv]
    foreach c [folis::corners swing] {
        set deck [folis::readfile [file join $w inv_1 sim $c $::inv.$c.sp]]
        if {"liberty" in [folis::spec corners $c use]} {
            assert_match {(?n)^\* bench 0: FO4 run$} $deck "$c: the FO4 run"
            assert {![regexp -line {^\* bench 0: slew range} $deck]} "$c: no slew-range or NLDM run"
            set m [folis::liberty::read_measures [file join $w inv_1 sim $c measures.tcl]]
            assert {![dict exists [lindex [dict get $m arcs] 0] cell_rise]} "$c: no table"
            set d [folis::lab::arc_delays $m]
            assert_eq [lsort [dict keys $d]] [lsort [dict keys [dict get $ref $c]]] "$c: arcs and edges"
            dict for {k v} [dict get $ref $c] {
                assert_near [dict get $d $k] $v 1e-6 "$c $k against labs/lab1/reference.tcl"
            }
        } else {
            assert {![regexp -line {^\* bench 0: FO4 run$} $deck]} "$c: DC only"
        }
    }
}
