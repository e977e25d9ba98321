# test_cli.tcl -- folis.tcl's usage and errors: no argument or a wrong one
# prints usage and exits 1; an unknown cell, lab or corner names what exists,
# exits 1 and writes nothing.
source [file join [file dirname [info script]] lib.tcl]

# Runs folis.tcl with a fresh, empty run folder; returns {status output files}.
proc fresh_cmd {args} {
    set d [scratch fresh[incr ::fresh]]
    set r [folis_cmd -env [list FOLIS_RUN [file join $d run]] {*}$args]
    set files [glob -nocomplain -directory $d *]
    return [list {*}$r $files]
}

test no_argument_prints_usage_exit_1 {
    lassign [fresh_cmd] st out files
    assert_eq $st 1 "exit"
    assert_match {usage: tclsh folis.tcl} $out
    assert_eq $files {} "files written"
}
test wrong_command_prints_usage_exit_1 {
    lassign [fresh_cmd frobnicate] st out files
    assert_eq $st 1 "exit"
    assert_match {usage:} $out
    assert_match {unknown command 'frobnicate'} $out
}
test unknown_cell_names_cells_exit_1 {
    foreach c {{build inv_99} {sim inv_99 -corner tt}} {
        lassign [fresh_cmd {*}$c] st out files
        assert_eq $st 1 "$c exit"
        assert_match {unknown cell 'inv_99'} $out
        assert_match {inv_1} $out
        assert_eq $files {} "$c wrote files"
    }
}
test spec_cell_not_built_exit_1 {
    lassign [fresh_cmd build xor3_1] st out files
    assert_eq $st 1 "exit"
    assert_match {not built yet} $out
    assert_eq $files {} "files written"
}
test unknown_corner_names_corners_exit_1 {
    foreach c {zz ff tt_025C_0v30} {
        lassign [fresh_cmd sim inv_1 -corner $c] st out files
        assert_eq $st 1 "exit for $c"
        assert_match {tt_025C_0v45} $out
        assert_match {fs_025C_0v45} $out
        assert_eq $files {} "files written for $c"
    }
    lassign [fresh_cmd sim inv_1 -corner tt -vdd 0.30] st out files
    assert_eq $st 1 "exit for -vdd 0.30"
    assert_eq $files {} "files written for -vdd 0.30"
}
test unknown_lab_names_labs_exit_1 {
    lassign [fresh_cmd grade lab9 [file join $::T(root) cells inv_1]] st out files
    assert_eq $st 1 "exit"
    assert_match {lab1} $out
    assert_eq $files {} "files written"
    lassign [fresh_cmd grade lab3 [file join $::T(root) cells inv_1]] st out files
    assert_eq $st 1 "exit for lab3"
    assert_match {not built yet} $out
    lassign [fresh_cmd grade lab1 /nonexistent/folder] st out files
    assert_eq $st 1 "exit for a missing folder"
    assert_match {/nonexistent/folder} $out
    assert_eq $files {} "files written"
}
test unmet_prints_rows {
    lassign [folis_cmd unmet] st out
    assert_eq $st 0 "exit"
    assert_match {Unmet list} $out
    assert_match {cell folis__xor3_1} $out
    assert_match {lab5} $out
    assert_match {checker8} $out
    lassign [folis_cmd unmet extra] st out
    assert_eq $st 1 "exit with an argument"
}
test values_copy_is_unchanged {
    # spec/values.tcl is a copy of the specification's values.tcl, unchanged.
    set shared [file normalize [file join $::T(root) .. shared spec values.tcl]]
    if {![file exists $shared]} { error "the specification's values.tcl is not beside the project ($shared)" }
    assert_eq [folis::readfile [file join $::T(root) spec values.tcl]] [folis::readfile $shared] "spec/values.tcl"
}
test missing_values_file_cannot_run {
    set d [scratch novalues]
    # A copy of the package with no spec/values.tcl beside it.
    file mkdir [file join $d lib]
    file copy [file join $::T(root) lib folis] [file join $d lib folis]
    file copy [file join $::T(root) folis.tcl] $d
    set r [catch {exec [info nameofexecutable] [file join $d folis.tcl] unmet 2>@1} out opt]
    assert {$r == 1} "exit 0 without values.tcl"
    assert_match {values.tcl} $out
}

# The run folder is never the tree's own: FOLIS_RUN at the repository, above
# it, or in its sources is a usage error that writes nothing; under a run*
# folder of it, it is taken.
test run_folder_in_the_sources_refused {
    foreach bad [list $::T(root) [file dirname $::T(root)] [file join $::T(root) cells]] {
        lassign [folis_cmd -env [list FOLIS_RUN $bad] unmet] st out
        assert_eq $st 1 "FOLIS_RUN=$bad: exit status ($out)"
        assert_match {FOLIS_RUN} $out "the variable is named"
    }
    assert {![file exists [file join $::T(root) cells grade]]} "nothing written in cells/"
    lassign [folis_cmd -env [list FOLIS_RUN [file join $::T(root) run tests cli_ok]] unmet] st out
    assert_eq $st 0 "a folder under run/ ($out)"
}
# A submission folder inside the grader's work folder (or holding it) is a
# usage error, and the submission is left as it was.
test grade_submission_overlapping_the_work_folder_refused {
    set sub [file join [folis::rundir] grade lab1 sub]
    file mkdir $sub
    set mag [folis::writefile [file join $sub folis__inv_1.mag] [folis::readfile [file join $::T(root) cells inv_1 folis__inv_1.mag]]]
    lassign [folis_cmd grade lab1 $sub] st out
    assert_eq $st 1 "exit status ($out)"
    assert_match {overlap} $out
    assert {[file exists $mag]} "the submission's .mag is still there"
}

# help, -h and --help print the usage on stdout and exit 0; it names every
# command and the grader's options.
test help_prints_usage_and_exits_0 {
    foreach h {help -h --help} {
        lassign [folis_cmd $h] st out
        assert_eq $st 0 "$h: exit status ($out)"
        foreach w {build sim grade block unmet views -logs -j FOLIS_RUN} {
            assert {[string first $w $out] >= 0} "$h: the usage names $w"
        }
    }
}
test make_help_lists_the_targets {
    set out [exec make --no-print-directory -C $::T(root) help]
    assert_match {(?n)^make {2,}\S} $out "make help lists the bare make"
    foreach t {help test build block unmet views lab1-sweep lab2-sweep inw-sweep kit-report benchmark spec setup clean} {
        assert_match "(?n)^make [string map {- \\-} $t] " $out "make help lists $t"
    }
}
# A FOLIS_RUN that is a link into the sources is the sources: refused, and
# nothing is written through it. A folder under the tree other than run/
# or run-NAME/ (which .gitignore hides) is refused too.
test run_folder_link_into_the_sources_refused {
    set d [scratch links]
    set l [file join $d to_block]
    file link -symbolic $l [file join $::T(root) block]
    set before [lsort [glob -directory [file join $::T(root) block] *]]
    lassign [folis_cmd -env [list FOLIS_RUN $l] unmet] st out
    assert_eq $st 1 "exit status ($out)"
    assert_match {really .*/block\)? lies in the repository's sources} $out
    assert_eq [lsort [glob -directory [file join $::T(root) block] *]] $before "block/ unchanged"
    foreach bad {runfoo run_x notrun} {
        lassign [folis_cmd -env [list FOLIS_RUN [file join $::T(root) $bad]] unmet] st out
        assert_eq $st 1 "FOLIS_RUN=$bad: exit status ($out)"
        assert {![file exists [file join $::T(root) $bad]]} "$bad not made"
    }
    # Every folder the check accepts is one that git ignores.
    foreach ok {run run-x} {
        set p [file join $::T(root) $ok sub]
        lassign [folis_cmd -env [list FOLIS_RUN $p] unmet] st out
        assert_eq $st 0 "FOLIS_RUN=$ok/sub ($out)"
        set ig [catch {exec git -C $::T(root) check-ignore -q [file join $ok sub x]}]
        assert_eq $ig 0 "git ignores $ok/"
    }
}
# A module of the package that is missing stops it, naming the module.
test missing_module_stops_the_package {
    set d [scratch nomodule]
    file mkdir [file join $d lib]
    file copy [file join $::T(root) lib folis] [file join $d lib folis]
    file copy [file join $::T(root) folis.tcl] $d
    file mkdir [file join $d spec]
    file copy [file join $::T(root) spec values.tcl] [file join $d spec]
    file delete [file join $d lib folis unmet.tcl]
    set r [catch {exec [info nameofexecutable] [file join $d folis.tcl] unmet 2>@1} out opt]
    assert {$r == 1} "exit 0 with a module missing ($out)"
    assert_match {module unmet .* is missing} $out
}
