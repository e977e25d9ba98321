# test_publish.tcl -- a build's views are published only when every gate
# passed, recorded in a manifest that `views` (and the block) check: a file
# changed or added since, a Liberty made from other measures, or a build
# interrupted while running or publishing is refused. An interrupted build
# ends its ngspice sessions.
source [file join [file dirname [info script]] lib.tcl]

# A stage folder of made-up views (they are only files to publish here).
proc make_stage {dir cell {n 1}} {
    file delete -force $dir
    foreach {rel text} [list \
        views/lef/folis__$cell.lef "LEF $cell $n" \
        views/measures/folis__$cell.tt_025C_0v45.tcl "measures $cell tt $n" \
        views/lib/folis__tt_025C_0v45.lib "liberty tt $n" \
        views/verilog/folis.v "verilog $n" \
        reports/${cell}_fo4.md "report $n"] {
        folis::writefile [file join $dir $rel] $text
    }
    return $dir
}
proc with_run {name body} {
    set run [scratch $name]
    set old $::env(FOLIS_RUN)
    set ::env(FOLIS_RUN) [file join $run run]
    folis::publish::begin
    set code [catch {uplevel 1 $body} res opt]
    set ::env(FOLIS_RUN) $old
    return -options $opt $res
}
proc refused {what} {
    if {![catch {folis::publish::check} e opt]} { error "$what: the published set was accepted" }
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "$what: could not run ($e)"
    return $e
}

test publish_then_check_accepts_the_set {
    with_run p1 {
        set st [make_stage [file join [folis::rundir] .. stage] inv_1]
        set files [folis::publish::publish id1 inv_1 $st]
        assert_eq [llength $files] 5 "files published"
        set man [folis::publish::check]
        assert_eq [dict get $man views/lef/folis__inv_1.lef build] id1
        assert_eq [dict keys [dict get $man views/lib/folis__tt_025C_0v45.lib from]] {views/measures/folis__inv_1.tt_025C_0v45.tcl}
    }
}
test check_refuses_without_manifest {
    with_run p2 { assert_match {run `tclsh folis.tcl build CELL` first} [refused "no manifest"] }
}
test check_refuses_a_changed_file {
    with_run p3 {
        folis::publish::publish id1 inv_1 [make_stage [file join [folis::rundir] .. stage] inv_1]
        folis::writefile [folis::rundir views lef folis__inv_1.lef] "LEF of an interrupted build"
        assert_match {views/lef/folis__inv_1.lef is not the file build id1 published} [refused "changed LEF"]
    }
}
test check_refuses_a_file_not_in_the_manifest {
    with_run p4 {
        folis::publish::publish id1 inv_1 [make_stage [file join [folis::rundir] .. stage] inv_1]
        folis::writefile [folis::rundir views lef folis__inv_2.lef.tmp123] "half published"
        assert_match {not in the manifest} [refused "stray file"]
    }
}
test check_refuses_a_missing_file {
    with_run p5 {
        folis::publish::publish id1 inv_1 [make_stage [file join [folis::rundir] .. stage] inv_1]
        file delete [folis::rundir reports inv_1_fo4.md]
        assert_match {reports/inv_1_fo4.md is missing} [refused "missing report"]
    }
}
# Two builds of two cells: the second Liberty is made from both measures.
# A measures file of the first replaced afterwards (as an
# interrupted publish would leave it) is refused, and so is a Liberty that
# does not list a published measures file.
test check_refuses_a_liberty_of_other_measures {
    with_run p6 {
        set base [file join [folis::rundir] ..]
        folis::publish::publish a inv_1 [make_stage [file join $base s1] inv_1]
        # Build b reads the published measures for its Liberty, as a build does.
        folis::publish::begin
        folis::publish::measures_files tt_025C_0v45 folis__nand2_1 new
        folis::publish::publish b nand2_1 [make_stage [file join $base s2] nand2_1]
        folis::publish::begin
        set man [folis::publish::check]
        assert_eq [llength [dict keys [dict get $man views/lib/folis__tt_025C_0v45.lib from]]] 2 "the Liberty lists both measures"
        folis::writefile [folis::rundir views measures folis__inv_1.tt_025C_0v45.tcl] "measures of a newer, unpublished build"
        assert_match {views/measures/folis__inv_1.tt_025C_0v45.tcl is not the file build a published} [refused "measures changed"]
        # New measures of inv_1 published without a new Liberty.
        set st [file join $base s4]
        file delete -force $st
        folis::writefile [file join $st views measures folis__inv_1.tt_025C_0v45.tcl] "measures of build d"
        folis::publish::publish d inv_1 $st
        assert_match {was made from views/measures/folis__inv_1.tt_025C_0v45.tcl as it was before} [refused "Liberty of older measures"]
    }
    with_run p7 {
        set base [file join [folis::rundir] ..]
        folis::publish::publish a inv_1 [make_stage [file join $base s1] inv_1]
        # A measures file published without its Liberty (in the manifest,
        # but the Liberty was not made from it).
        set st [file join $base s3]
        file delete -force $st
        folis::writefile [file join $st views measures folis__nor2_1.tt_025C_0v45.tcl] "nor2 measures"
        folis::publish::publish c nor2_1 $st
        assert_match {was not made from views/measures/folis__nor2_1} [refused "Liberty without a measures file"]
    }
}
test views_command_refuses_an_inconsistent_set {
    with_run p8 {
        folis::publish::publish id1 inv_1 [make_stage [file join [folis::rundir] .. stage] inv_1]
        folis::writefile [folis::rundir views verilog folis.v] "changed"
        lassign [folis_cmd views] st out
        assert_eq $st 2 "exit status ($out)"
        assert_match {not one consistent set} $out
    }
}

# Two builds in one run folder: build B reads inv_1's published measures for
# its Liberty; build A publishes inv_1 anew before B publishes. B's publish
# is refused (its Liberty would hold A's old measures), nothing of B is
# published, and the set stays consistent.
test publish_refused_when_what_the_build_read_was_published_anew {
    with_run race {
        set base [file join [folis::rundir] ..]
        folis::publish::publish a1 inv_1 [make_stage [file join $base r1] inv_1 1]
        folis::publish::begin
        folis::publish::measures_files tt_025C_0v45 folis__nand2_1 new
        set reads_b $folis::publish::reads
        folis::publish::begin
        folis::publish::publish a2 inv_1 [make_stage [file join $base r2] inv_1 2]
        set folis::publish::reads $reads_b
        set e [must_fail {folis::publish::publish b nand2_1 [make_stage [file join $base r3] nand2_1]} {FOLIS CANNOTRUN}]
        assert_match {views/measures/folis__inv_1.tt_025C_0v45.tcl changed while this build ran} $e
        folis::publish::begin
        set man [folis::publish::check]
        assert {![dict exists $man views/lef/folis__nand2_1.lef]} "nothing of build b published"
        assert_eq [dict get $man views/lib/folis__tt_025C_0v45.lib build] a2 "the Liberty is build a2's"
    }
}
# Publishing holds a lock: one held by a live process makes a publish wait
# and then could not run (a small count of tries here); one left by a
# process that is gone is taken over.
test publish_lock_held_or_left {
    with_run lock {
        set base [file join [folis::rundir] ..]
        set lf [folis::rundir publish.lock]
        folis::writefile $lf "[pid]\n"
        set saved $folis::publish::lock_tries
        set folis::publish::lock_tries 3
        set c [catch {folis::publish::publish l1 inv_1 [make_stage [file join $base l1] inv_1]} e]
        set folis::publish::lock_tries $saved
        assert {$c == 1} "published past a held lock"
        assert_match {another build is publishing} $e
        assert {![file exists [folis::rundir views manifest.tcl]]} "nothing published"
        # A lock whose process has ended.
        set dead [exec [info nameofexecutable] << {puts [pid]}]
        folis::writefile $lf "$dead\n"
        folis::publish::publish l2 inv_1 [make_stage [file join $base l2] inv_1]
        assert {![file exists $lf]} "the lock is let go"
        folis::publish::check
    }
}
# A manifest whose entries are garbled is refused, naming it.
test check_refuses_a_garbled_manifest {
    with_run garbled {
        folis::publish::publish id1 inv_1 [make_stage [file join [folis::rundir] .. stage] inv_1]
        set mf [folis::rundir views manifest.tcl]
        set good [folis::readfile $mf]
        foreach {tag text} {
            nosha   {views/lef/folis__inv_1.lef {build id1 cell inv_1 from {}}}
            oddfrom {views/lef/folis__inv_1.lef {sha256 0000000000000000000000000000000000000000000000000000000000000000 build id1 cell inv_1 from {a}}}
            notdict {views/lef/folis__inv_1.lef}
            shortsha {views/lef/folis__inv_1.lef {sha256 00 build id1 cell inv_1 from {}}}
        } {
            folis::writefile $mf "$text\n"
            set e [refused "manifest $tag"]
            assert_match {manifest.tcl is not a manifest} $e
            assert_match {rebuild the cells} $e
        }
        folis::writefile $mf $good
        folis::publish::check
    }
}

# The build interrupted while its ngspice sessions run: SIGTERM (143) and
# SIGINT (130) to the build's own process only. Its ngspice processes end,
# nothing is published (the run folder's published set is still the one
# before), and its record is not written. Polls are counted, not timed.
# A process that runs (a zombie, ended but not yet reaped, does not).
proc alive {p} {
    if {[catch {open /proc/$p/stat} fh]} { return 0 }
    set t [read $fh]; close $fh
    return [expr {![regexp {\) Z } $t]}]
}
proc ngspice_of {deckdir} {
    set out {}
    foreach l [split [exec ps -eo pid=,args=] \n] {
        if {[regexp {^\s*(\d+)\s+(.*)$} $l -> p a] && [string match "*ngspice -b $deckdir*" $a]} { lappend out $p }
    }
    return $out
}
foreach {sig code} {TERM 143 INT 130} {
    test build_interrupted_by_SIG${sig}_ends_ngspice_and_publishes_nothing [string map [list @S $sig @C $code] {
        set run [scratch int_@S]
        # The set published before: one made-up file, recorded.
        set old $::env(FOLIS_RUN); set ::env(FOLIS_RUN) $run
        folis::publish::begin
        folis::writefile [file join $run stage0 views lef folis__fill_1.lef] "LEF of an earlier build"
        folis::publish::publish earlier fill_1 [file join $run stage0]
        set ::env(FOLIS_RUN) $old
        set ch [open "|[list env FOLIS_RUN=$run [info nameofexecutable] [file join $::T(root) folis.tcl] build inv_1] </dev/null 2>@1" r]
        set tpid [lindex [pid $ch] end]
        set sim [file join $run cells inv_1 sim]
        set seen {}
        for {set i 0} {$i < 600 && [llength $seen] == 0} {incr i} { after 100; set seen [ngspice_of $sim] }
        assert {[llength $seen] > 0} "an ngspice session of the build started"
        exec kill -@S $tpid
        set text [read $ch]
        set st 0
        if {[catch {close $ch} e opt]} {
            set ec [dict get $opt -errorcode]
            set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        }
        assert_eq $st @C "exit status ($text)"
        assert_match {interrupted by SIG@S: ended [1-9][0-9]* child process} $text
        # The sessions seen are gone within 2 s of the build's end (an
        # ngspice left running would go on for seconds more).
        set left $seen
        for {set i 0} {$i < 20 && [llength $left]} {incr i} {
            after 100
            set left [lmap p $left {expr {[alive $p] ? $p : [continue]}}]
        }
        assert_eq $left {} "ngspice sessions left running"
        set ::env(FOLIS_RUN) $run
        set c [catch {folis::publish::check} man]
        set ::env(FOLIS_RUN) $old
        assert_eq $c 0 "the set published before is whole ($man)"
        assert_eq [dict keys $man] {views/lef/folis__fill_1.lef} "nothing of inv_1 published"
        assert {![file exists [file join $run cells inv_1 build.results]]} "no record of an unfinished build"
    }]
}

# A build whose sessions cannot run (ngspice missing from PATH: a folder of
# links to every tool but ngspice takes /usr/local/bin's place) publishes
# nothing, keeps the set published before whole, and records the gate.
test build_with_a_gate_not_passing_publishes_nothing {
    set run [scratch nopub]
    set bin [file join $run bin]
    file mkdir $bin
    foreach d [split $::env(PATH) :] {
        foreach f [glob -nocomplain -directory $d *] {
            set t [file tail $f]
            if {$t eq "ngspice" || [file exists [file join $bin $t]] || ![file executable $f] || [file isdirectory $f]} continue
            file link -symbolic [file join $bin $t] $f
        }
    }
    assert {[auto_execok ngspice] ne ""} "ngspice is on the test's own PATH"
    # The set published before: one made-up file, recorded.
    set st [file join $run stage]
    folis::writefile [file join $st views lef folis__fill_1.lef] "LEF of an earlier build"
    set old $::env(FOLIS_RUN); set ::env(FOLIS_RUN) [file join $run r]
    folis::publish::publish earlier fill_1 $st
    set ::env(FOLIS_RUN) $old
    lassign [folis_cmd -env [list FOLIS_RUN [file join $run r] PATH $bin] build inv_1] code out
    assert_eq $code 2 "exit status ($out)"
    assert_match {not published} $out
    assert_match {tool 'ngspice' is not on PATH} $out
    set ::env(FOLIS_RUN) [file join $run r]
    set c [catch {folis::publish::check} man]
    set ::env(FOLIS_RUN) $old
    assert_eq $c 0 "the earlier set is still whole ($man)"
    assert_eq [dict keys $man] {views/lef/folis__fill_1.lef} "nothing of inv_1 published"
    set rec [folis::readfile [file join $run r cells inv_1 build.results]]
    assert_match {^build inv_1-} $rec
    assert_match {(?n)^cannot-run sim: } $rec
    assert_match {(?n)^pass DRC: } $rec
}

# Without `timeout` on PATH no tool is run (no time limit could be kept):
# folis::run is could-not-run naming it, and the environment is as before.
test run_without_timeout_cannot_run {
    set d [scratch notimeout]
    set saved $::env(PATH)
    set ::env(PATH) $d
    set c [catch {folis::run [file join $d x.log] [list true] -env {FOLIS_X 1}} e opt]
    set ::env(PATH) $saved
    assert {$c == 1} "ran without timeout"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "error code ($e)"
    assert_match {tool 'timeout' is not on PATH} $e
    assert {![info exists ::env(FOLIS_X)]} "the environment is put back"
}

# A cell that simulates but does not switch (the nfet's only source contact
# removed, tests/patches/spice_inv_1_nfet_source_contact.patch, in a copy of
# the tree): the build's sim gate fails with the level, swing fails, nothing
# is published and the record says so.
test build_of_a_cell_that_does_not_switch_fails_sim_with_its_level {
    set d [scratch nosw]
    set base [file join $d tree]
    file mkdir [file join $base cells]
    foreach x {folis.tcl lib spec magic netgen spice labs} { file copy [file join $::T(root) $x] [file join $base $x] }
    file copy [file join $::T(root) cells fill_1] [file join $base cells fill_1]
    apply_patch spice_inv_1_nfet_source_contact.patch [file join $::T(root) cells inv_1] [file join $base cells inv_1]
    set run [file join $d run]
    set code [catch {exec env FOLIS_RUN=$run [info nameofexecutable] [file join $base folis.tcl] build inv_1 </dev/null 2>@1} out opt]
    set st [expr {$code ? [lindex [dict get $opt -errorcode] 2] : 0}]
    assert_eq $st 1 "exit status: a gate failed ($out)"
    assert_match {(?n)^sim +fail +the output does not switch: tt_025C_0v45: VOL of Y [0-9.]+ % of VDD for A=1} $out
    assert_match {(?n)^swing +fail +.*VOL of Y is [0-9.]+ % of VDD} $out
    assert_match {not published} $out
    assert {![file exists [file join $run views manifest.tcl]]} "nothing published"
    set rec [folis::readfile [file join $run cells inv_1 build.results]]
    assert_match {(?n)^fail sim: the output does not switch} $rec
}
