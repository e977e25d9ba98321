# test_grade_batch.tcl -- several submissions in one grade command and
# grades run at the same time (Folis library specification, §7): each grade
# has a work folder of its own; `grade LAB DIR DIR ... -j N` prints each
# grade under its folder, writes a gradebook (CSV and JSON) and exits with
# the worst status; its options are checked before anything is graded.
source [file join [file dirname [info script]] lib.tcl]
package require json

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1

# A submission folder DIR holding the reference's .mag and CDL, or a copy
# patched by tests/patches/PATCH.patch.
proc submission_at {dir {patch ""}} {
    file delete -force $dir
    if {$patch ne ""} {
        apply_patch $patch.patch $::ref $dir
    } else {
        file mkdir [file dirname $dir]
        file copy $::ref $dir
    }
    foreach f [glob -directory $dir *] {
        if {[file extension $f] ni {.mag .cdl}} { file delete -force $f }
    }
    return $dir
}
# Runs folis.tcl with a fresh, empty run folder; returns {status output files}.
proc fresh_cmd {args} {
    set d [scratch fresh[incr ::fresh]]
    set r [folis_cmd -env [list FOLIS_RUN [file join $d run]] {*}$args]
    return [list {*}$r [glob -nocomplain -directory $d *]]
}
# {score status} of CHECK in the lines OUT.
proc line_of {out gate} {
    if {![regexp -line "^$gate +(\\S+)/(\\d+) +(\\S+)" $out -> got max st]} { error "no line for $gate in: $out" }
    return [list $got $st]
}
proc total_of {out} {
    if {![regexp -line {^total +(\S+)/100} $out -> t]} { error "no total in: $out" }
    return $t
}
proc work_of {out} {
    if {![regexp -line {^work folder: (.+)$} $out -> w]} { error "no work folder line in: $out" }
    return $w
}
proc checks_of {out} {
    return [lmap g {DRC LVS swing delay LEF} { line_of $out $g }]
}

# --- Options: each fault is a usage error that writes nothing ---------------
test options_faults_usage_error_nothing_written {
    set d $::ref
    foreach a [list \
        [list $d -j 0] [list $d -j -1] [list $d -j 1.5] [list $d -j x] [list $d -j] [list $d -j ""] \
        [list $d -logs] [list $d -logs -j 2] [list $d -logs ""] [list $d -frob 1] [list $d -j 2 -j 3] \
        [list] [list -j 2] [list $d [file join $d nothere]] [list $d -logs [file join $d nothere]]] {
        lassign [fresh_cmd grade lab1 {*}$a] st out files
        assert_eq $st 1 "exit for grade lab1 $a ($out)"
        assert_eq $files {} "files written for grade lab1 $a"
        assert_match {grade} $out "the message for $a"
    }
}
# With several folders, -logs LOGDIR holds one subfolder per submission named
# as its folder's last name: two folders of one name, or a missing
# subfolder, is a usage error.
test logs_with_several_folders_rule {
    set s [scratch logrule]
    set a [submission_at [file join $s a hand_in]]
    set b [submission_at [file join $s b hand_in]]
    set c [submission_at [file join $s c other]]
    file mkdir [file join $s logs hand_in]
    lassign [fresh_cmd grade lab1 $a $b -logs [file join $s logs]] st out files
    assert_eq $st 1 "same last name ($out)"
    assert_match {two submission folders are named 'hand_in'} $out
    assert_eq $files {} "files written"
    lassign [fresh_cmd grade lab1 $a $c -logs [file join $s logs]] st out files
    assert_eq $st 1 "missing subfolder ($out)"
    assert_match "no log folder '[string map {. \\.} [file join $s logs other]]'" $out
    assert_eq $files {} "files written"
}

# --- Two grades at once, folders of the same last name ----------------------
# a/hand_in holds the reference, b/hand_in the widened PMOS
# (tests/patches/inv_1_pmos_wide.patch). b is graded alone first; then both
# are started together as two child processes: a scores 100 and b the lines
# it got alone, each in a work folder of its own.
proc start_grade {dir args} {
    set tool [expr {[info exists ::folis_tcl] ? $::folis_tcl : [file join $::T(root) folis.tcl]}]
    return [open "|[list [info nameofexecutable] $tool grade lab1 $dir {*}$args] 2>@1" r]
}
proc finish_grade {ch} {
    set out [read $ch]
    set st 0
    if {[catch {close $ch} err opt]} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $st $out]
}
set together [scratch together]
set suba [submission_at [file join $together a hand_in]]
set subb [submission_at [file join $together b hand_in] inv_1_pmos_wide]
test two_at_once_same_last_name_each_scores_as_alone {
    lassign [folis_cmd grade lab1 $::subb] stb0 outb0
    set cha [start_grade $::suba]
    set chb [start_grade $::subb]
    lassign [finish_grade $cha] sta outa
    lassign [finish_grade $chb] stb outb
    assert_eq $sta 0 "a's exit ($outa)"
    assert_eq [total_of $outa] 100 "a's total"
    assert_eq $stb $stb0 "b's exit, together and alone"
    assert_eq [checks_of $outb] [checks_of $outb0] "b's check lines, together and alone"
    assert_eq [total_of $outb] [total_of $outb0] "b's total"
    assert_eq [lindex [line_of $outb swing] 1] fail "b's swing (the widened PMOS)"
    set wa [work_of $outa]; set wb [work_of $outb]
    assert {$wa ne $wb} "one work folder for both: $wa"
    assert {$wb ne [work_of $outb0]} "b's work folder reused"
    foreach w [list $wa $wb] {
        assert_match {^hand_in-[0-9a-f]{8}-[0-9]+-[0-9]+$} [file tail $w] "work folder name"
    }
    set ::alogs $wa
}
# Both at once from the reference's logs: two copies of the reference in
# a/hand_in and b/hand_in score 100 each, in two work folders. With the
# deliberate bug tests/patches/grade_shared_work_folder.patch (work folder
# named after the last name only), run on a copy of the package, the two
# grades name one work folder and the check fails.
proc both_from_logs {s} {
    set a [submission_at [file join $s a hand_in]]
    set b [submission_at [file join $s b hand_in]]
    set cha [start_grade $a -logs $::alogs]
    set chb [start_grade $b -logs $::alogs]
    lassign [finish_grade $cha] sta outa
    lassign [finish_grade $chb] stb outb
    foreach st [list $sta $stb] out [list $outa $outb] {
        assert_eq $st 0 "exit ($out)"
        assert_eq [total_of $out] 100 "total"
    }
    assert {[work_of $outa] ne [work_of $outb]} "one work folder for both: [work_of $outa]"
}
test two_at_once_from_logs_two_work_folders {
    both_from_logs [scratch bothlogs]
}
# A copy of the package's files in S/base (the folders a grade reads).
proc package_copy {s} {
    set base [file join $s base]
    file mkdir $base
    foreach f {folis.tcl lib spec cells labs magic netgen spice} { file copy [file join $::T(root) $f] $base }
    return $base
}
# Runs SCRIPT with start_grade and folis_copy on the package copy COPY and
# its own run folder S/run (outside the copy, as folis::rundir requires).
proc with_copy {copy s script} {
    set ::folis_tcl [file join $copy folis.tcl]
    set saved $::env(FOLIS_RUN)
    set ::env(FOLIS_RUN) [file join $s run]
    set code [catch {uplevel 1 $script} res opt]
    set ::env(FOLIS_RUN) $saved
    unset ::folis_tcl
    return -options $opt $res
}
proc folis_copy {args} {
    return [finish_grade [open "|[list [info nameofexecutable] $::folis_tcl {*}$args] 2>@1" r]]
}
test shared_work_folder_bug_is_caught {
    # The unpatched copy of the package, run the same way, passes: the copy
    # is whole, so what fails below is the planted bug.
    set s0 [scratch sharedbug_control]
    set plain [package_copy $s0]
    with_copy $plain $s0 { both_from_logs [file join $s0 subs] }
    set s [scratch sharedbug]
    set copy [apply_patch grade_shared_work_folder.patch [package_copy $s] [file join $s pkg]]
    set code [catch {with_copy $copy $s { both_from_logs [file join $s subs] }} err]
    assert {$code == 1} "the shared work folder went unnoticed"
    # Caught as one work folder named for both, or as one grade losing its
    # files to the other in that shared folder (grade/lab1/hand_in).
    assert_match {one work folder for both|/grade/lab1/hand_in/} $err "what caught it"
}

# --- Several folders, -j 2 ---------------------------------------------------
# The reference, one W just past the LVS tolerance (LVS fails) and a CDL
# with a control line (LVS could not run), graded from the reference's logs
# (LOGDIR/TAIL, the work folder of the reference's grade above).
proc batch_dirs {s tags} {
    set dirs {}
    foreach t $tags {
        set d [file join $s subs $t]
        switch $t {
            good   { submission_at $d }
            wpast  { submission_at $d lvs_cdl_w_past }
            cdlbad {
                submission_at $d
                set f [file join $d $::name.cdl]
                folis::writefile $f "[folis::readfile $f]\n.control\nshell true\n.endc\n"
            }
        }
        file delete -force [file join $s logs $t]
        file mkdir [file join $s logs]
        file copy $::alogs [file join $s logs $t]
        lappend dirs $d
    }
    return $dirs
}
proc section_of {out k n dir} {
    set h "== $k/$n $dir =="
    set i [string first $h $out]
    if {$i < 0} { error "no header '$h' in: $out" }
    set rest [string range $out [expr {$i + [string length $h]}] end]
    set j [string first "\n== " $rest]
    return [expr {$j < 0 ? $rest : [string range $rest 0 $j]}]
}
test batch_of_three_j2_lines_gradebook_and_worst_exit {
    set s [scratch batch3]
    set dirs [batch_dirs $s {good wpast cdlbad}]
    lassign [folis_cmd grade lab1 {*}$dirs -j 2 -logs [file join $s logs]] st out
    assert_eq $st 2 "exit: one could not run ($out)"
    set want {good {100 {DRC pass LVS pass swing pass delay pass LEF pass}}
              wpast {75 {DRC pass LVS fail swing pass delay pass LEF pass}}
              cdlbad {75 {DRC pass LVS cannot-run swing pass delay pass LEF pass}}}
    set k 0
    foreach d $dirs {
        incr k
        set sec [section_of $out $k 3 $d]
        lassign [dict get $want [file tail $d]] total lines
        assert_eq [total_of $sec] $total "total of [file tail $d]"
        dict for {g stt} $lines { assert_eq [lindex [line_of $sec $g] 1] $stt "$g of [file tail $d]" }
    }
    if {![regexp -line {^gradebook: (\S+\.csv) (\S+\.json)$} $out -> csv json]} { error "no gradebook line in: $out" }
    set rows [lrange [split [string trim [folis::readfile $csv]] \n] 1 end]
    assert_eq [llength $rows] 3 "CSV rows"
    foreach row $rows d $dirs {
        lassign [dict get $want [file tail $d]] total
        assert_match "^[string map {. \\.} $d],$total,100,[expr {[file tail $d] eq "cdlbad" ? 2 : 0}]," $row "CSV row of [file tail $d]"
    }
    set j [json::json2dict [folis::readfile $json]]
    foreach sub [dict get $j submissions] d $dirs {
        assert_eq [dict get $sub folder] $d "JSON folder"
        assert_eq [dict get $sub total] [lindex [dict get $want [file tail $d]] 0] "JSON total of [file tail $d]"
    }
    assert_match {LVS: CDL refused} [lindex [dict get [lindex [dict get $j submissions] 2] could_not_run] 0] "JSON could-not-run reason"
}
# The exit status is the worst of the grades, in either order; 0 when
# every check of every grade ran (a failing check is not a could-not-run).
test batch_exit_status_is_the_worst_either_order {
    set s [scratch batchorder]
    lassign [batch_dirs $s {cdlbad good}] bad good
    lassign [folis_cmd grade lab1 $bad $good -j 2 -logs [file join $s logs]] st out
    assert_eq $st 2 "could-not-run first ($out)"
    set s [scratch batchok]
    lassign [batch_dirs $s {good wpast}] good wpast
    lassign [folis_cmd grade lab1 $good $wpast -logs [file join $s logs]] st out
    assert_eq $st 0 "every check ran, one failed ($out)"
    assert_eq [total_of [section_of $out 2 2 $wpast]] 75 "wpast's total"
}

# The grader's own inputs removed or garbled, on a copy of the package: no
# reference figures make delay could-not-run (exit 2); a garbled lab file
# stops the grade as could-not-run, naming the file.
test reference_figures_removed_delay_could_not_run {
    set s [scratch noref]
    set copy [package_copy $s]
    file delete [file join $copy labs lab1 reference.tcl]
    set sub [submission_at [file join $s sub]]
    lassign [with_copy $copy $s { folis_copy grade lab1 $sub -logs $::alogs }] st out
    assert_eq $st 2 "exit ($out)"
    assert_eq [lindex [line_of $out delay] 1] cannot-run "delay"
    assert_match {delay: the reference figures \S+reference.tcl are missing} $out
    assert_eq [total_of $out] 80 "total"
}
test lab_file_garbled_could_not_run {
    set s [scratch badlab]
    set copy [package_copy $s]
    folis::writefile [file join $copy labs lab1 lab.tcl] "cells \{inv_1\nchecks {DRC}\n"
    set sub [submission_at [file join $s sub]]
    lassign [with_copy $copy $s { folis_copy grade lab1 $sub }] st out
    assert_eq $st 2 "exit ($out)"
    assert_match {could not run: \S+lab.tcl is not a list of keys and values} $out
    assert {![regexp -line {^total } $out]} "a total was printed"
}
