# test_ngspice.tcl -- the one ngspice session runner and log reader
# (lib/folis/ngspice.tcl: run, parse, require), ngspice missing from PATH
# (the runner, run_jobs and the build's sim step), and an interrupted `sim`
# (SIGTERM, SIGINT: its ngspice ended, exit 143 / 130). Small decks of a few
# resistors; the interrupt and build cases extract inv_1 with Magic.
source [file join [file dirname [info script]] lib.tcl]

# A deck with title TITLE that prints FOLIS-MEAS div (V/2) and, when LOOPS
# is not 0, first counts to LOOPS in ngspice's control language (-1: for
# ever). The sentinel is its last act.
proc deck {file title v {loops 0}} {
    set c [list "set num_threads=1" "op" "let m = v(b)"]
    if {$loops != 0} {
        lappend c "let i = 0"
        lappend c [expr {$loops < 0 ? "while i >= 0" : "while i < $loops"}]
        lappend c "let i = i + 1" "end"
    }
    lappend c {echo "FOLIS-MEAS div $&m"} {echo "FOLIS-END sim"}
    folis::writefile $file "* $title\nV1 a 0 $v\nR1 a b 1k\nR2 b 0 1k\n.control\n[join $c \n]\n.endc\n.end\n"
    return $file
}
proc job {d name v {loops 0} {timeout 600}} {
    return [dict create deck [deck $d/$name.sp "folis ngspice test $name" $v $loops] log $d/$name.log timeout $timeout]
}

# ---------------------------------------------------------------- the runner

# Counts, while the runner waits, the registered children that are alive.
proc watch_start {} {
    set ::most 0
    set ::watching 1
    after 0 watch_tick
}
proc watch_tick {} {
    if {!$::watching} return
    set n 0
    foreach p [folis::children list] { if {[file exists /proc/$p]} { incr n } }
    set ::most [expr {max($::most, $n)}]
    after 5 watch_tick
}
proc watch_stop {} { set ::watching 0; return $::most }

test runner_two_decks_at_once_results_in_order {
    set d [scratch order]
    # The first deck counts before it prints, so the later ones end first.
    set jl [list [job $d j0 2 20000] [job $d j1 4] [job $d j2 6]]
    watch_start
    set res [folis::ngspice::run $jl 2]
    set most [watch_stop]
    assert_eq $most 2 "two ngspice processes ran at once, never more"
    assert_eq [llength $res] 3
    foreach r $res v {1 2 3} name {j0 j1 j2} {
        assert_eq [lindex $r 0] ok "$name: [lindex $r 1]"
        set p [folis::ngspice::parse [lindex $r 1] $d/$name.log div "* folis ngspice test $name"]
        assert_near [dict get $p meas div] $v 1e-9 "$name's result in its place"
        assert_eq [folis::readfile $d/$name.log] [lindex $r 1] "$name's log written"
    }
}
test runner_one_at_a_time {
    set d [scratch one]
    watch_start
    set res [folis::ngspice::run [list [job $d k0 2] [job $d k1 4]] 1]
    assert_eq [watch_stop] 1 "one at a time"
    assert_eq [lmap r $res {lindex $r 0}] {ok ok}
}
test runner_time_out_is_cannot_run {
    set d [scratch timeout]
    # A deck that never ends, with -timeout 1, between two that end.
    set res [folis::ngspice::run [list [job $d a 2] [job $d forever 2 -1 1] [job $d b 4]] 2]
    assert_eq [lmap r $res {lindex $r 0}] {ok cannot-run ok} "states"
    assert_match {ngspice timed out after 1 s \(log .*forever\.log\)} [lindex $res 1 1]
    assert_match {FOLIS-MEAS div 2} [lindex $res 2 1] "the third job's own log"
}
test runner_missing_deck_is_read_as_not_finished {
    set d [scratch nodeck]
    set res [folis::ngspice::run [list [dict create deck $d/none.sp log $d/none.log]] 1]
    assert_eq [lindex $res 0 0] ok "ngspice ran"
    set code [catch {folis::ngspice::parse [lindex $res 0 1] $d/none.log div} e opt]
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    assert_match {no 'FOLIS-END sim' line} $e
}

# ---------------------------------------------------------------- the parser

set good "Circuit: * folis deck t\nFOLIS-MEAS a 1.5\nFOLIS-MEAS b -2e-3\nFOLIS-END sim\nngspice-45 done\n"
proc parse_refused {text pattern what {keys {a b}} {title "* folis deck t"}} {
    set code [catch {folis::ngspice::parse $text LOG $keys $title} e opt]
    assert_eq $code 1 "$what: parse must refuse"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "$what: code"
    assert_match $pattern $e "$what: reason"
}
test parse_good_log {
    set r [folis::ngspice::parse $::good LOG {a b} "* FOLIS deck T"]
    assert_eq [dict get $r meas] {a 1.5 b -0.002} "values (title compared without case: ngspice lower-cases it)"
    assert_eq [dict get $r failed] {}
    assert_eq [dict get $r errors] {}
    assert_eq [folis::ngspice::require $r LOG] {a 1.5 b -0.002}
}
test parse_missing_or_early_sentinel {
    parse_refused [string map {"FOLIS-END sim\n" ""} $::good] {no 'FOLIS-END sim' line in LOG} "no sentinel"
    parse_refused "$::good\nFOLIS-MEAS a 1.5\n" {follows 'FOLIS-END sim'} "a line after the sentinel"
}
test parse_wrong_or_missing_title {
    parse_refused $::good {title is '\* folis deck t', this deck's '\* folis deck u'} "another title" {a b} "* folis deck u"
    parse_refused [string map {"Circuit: * folis deck t\n" ""} $::good] {no 'Circuit:' line} "no Circuit line"
}
test parse_garbled_lines {
    parse_refused [string map {"FOLIS-MEAS a 1.5" "FOLIS-MEAS a 1.5 junk"} $::good] {cannot read the measure line 'FOLIS-MEAS a 1.5 junk'} "three words"
    parse_refused [string map {"FOLIS-MEAS a 1.5" "FOLIS-MEAS"} $::good] {cannot read the measure line} "no key"
    parse_refused [string map {"FOLIS-MEAS a 1.5" "FOLIS-MEAS z 1.5"} $::good] {measure 'z' is not one the deck asks for} "unknown key"
}
test parse_key_twice {
    set same [string map {"FOLIS-MEAS b" "FOLIS-MEAS a 1.5\nFOLIS-MEAS b"} $::good]
    assert_eq [dict get [folis::ngspice::parse $same LOG {a b} "* folis deck t"] meas a] 1.5 "twice with one value is read"
    foreach {what text} [list \
            "two values" [string map {"FOLIS-MEAS b" "FOLIS-MEAS a 1.6\nFOLIS-MEAS b"} $::good] \
            "a value, then none" [string map {"FOLIS-MEAS b" "FOLIS-MEAS a\nFOLIS-MEAS b"} $::good] \
            "none, then a value" [string map {"FOLIS-MEAS a 1.5" "FOLIS-MEAS a\nFOLIS-MEAS a 1.5"} $::good]] {
        parse_refused $text {measure a printed twice with different values} $what
    }
}
test parse_failed_keys_and_error_lines_reported {
    set t "Circuit: * folis deck t\nFOLIS-MEAS a\nWarning: singular matrix:  check node x.n1\nFOLIS-MEAS b abc\nError: &m_c: no such variable.\nFOLIS-END sim\n"
    set r [folis::ngspice::parse $t LOG {a b c} "* folis deck t"]
    assert_eq [dict get $r meas] {} "no value read"
    assert_eq [dict keys [dict get $r failed]] {a b c} "every key failed"
    assert_match {has no value} [dict get $r failed a]
    assert_match {is not a number \('abc'\)} [dict get $r failed b]
    assert_match {missing} [dict get $r failed c]
    assert_eq [dict get $r errors] {{Warning: singular matrix:  check node x.n1} {Error: &m_c: no such variable.}}
    set code [catch {folis::ngspice::require $r LOG} e opt]
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    assert_match {^LOG: measure a has no value \(its .meas failed\) \(and 2 other measure\(s\): b, c\); ngspice: Warning: singular matrix} $e
    # Error lines alone (every key read) are could-not-run too.
    set t2 [string map {"FOLIS-END sim" "Warning: singular matrix:  check node y\nFOLIS-END sim"} $::good]
    set r2 [folis::ngspice::parse $t2 LOG {a b} "* folis deck t"]
    assert_eq [dict get $r2 meas] {a 1.5 b -0.002}
    set code [catch {folis::ngspice::require $r2 LOG} e opt]
    assert_eq $code 1
    assert_match {^LOG: ngspice reported: Warning: singular matrix:  check node y$} $e
}

# ---------------------------------------------------------------- ngspice missing

# A PATH with every folder of today's PATH, except that a folder holding
# TOOL is replaced by a scratch folder of links to its other entries.
proc path_without {tool} {
    set out {}
    set k 0
    foreach dir [split $::env(PATH) :] {
        if {$dir eq "" || ![file exists [file join $dir $tool]]} { lappend out $dir; continue }
        set b [scratch no${tool}_bin[incr k]]
        foreach f [glob -nocomplain -directory $dir *] {
            if {[file tail $f] ne $tool} { file link -symbolic [file join $b [file tail $f]] $f }
        }
        lappend out $b
    }
    set p [join $out :]
    set saved $::env(PATH)
    set ::env(PATH) $p
    unset -nocomplain ::auto_execs($tool)
    set found [auto_execok $tool]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs($tool)
    if {$found ne ""} { error "$tool still found on the PATH made without it: $found" }
    return $p
}
set nopath [path_without ngspice]
proc with_path {p body} {
    set saved $::env(PATH)
    set ::env(PATH) $p
    set code [catch {uplevel 1 $body} res opt]
    set ::env(PATH) $saved
    return -options $opt $res
}

test ngspice_missing_runner_cannot_run_each_job {
    set d [scratch missing]
    set res [with_path $::nopath { folis::ngspice::run [list [job $d m0 2] [job $d m1 4]] 2 }]
    assert_eq [llength $res] 2
    foreach r $res {
        assert_eq [lindex $r 0] cannot-run
        assert_match {^ngspice is missing: tool 'ngspice' is not on PATH: install it or put its folder on PATH} [lindex $r 1]
    }
}
# Without `timeout` no time limit could be kept: the runner refuses to run.
test timeout_missing_cannot_run {
    set d [scratch notimeout]
    set p [path_without timeout]
    set res [with_path $p { folis::ngspice::run [list [job $d t0 2]] 1 }]
    assert_eq [lindex $res 0 0] cannot-run
    assert_match {^the command 'timeout' is missing} [lindex $res 0 1]
    assert {![file exists $d/t0.log]} "ngspice did not run"
}
set inv [folis::cellname inv_1]
test ngspice_missing_run_jobs_cannot_run {
    set d [scratch missing_jobs]
    set nl [file join $::T(root) cells inv_1 $::inv.cdl]
    set jl [list [folis::spice::prepare $::inv $nl tt $d/tt] [folis::spice::prepare $::inv $nl fs $d/fs]]
    set res [with_path $::nopath { folis::spice::run_jobs $jl 2 }]
    assert_eq [lmap r $res {lindex $r 0}] {cannot-run cannot-run}
    foreach r $res { assert_match {ngspice is missing: tool 'ngspice' is not on PATH} [lindex $r 1] }
    # And swing, given nothing to judge, could not run.
    assert_eq [dict get [folis::spice::swing_verdict {}] status] cannot-run
}
test ngspice_missing_build_sim_step_cannot_run {
    set run [scratch missing_build]
    lassign [folis_cmd -env [list PATH $::nopath FOLIS_RUN $run] build inv_1] st out
    assert_eq $st 2 "exit status: could not run ($out)"
    assert {[regexp -line {^sim +cannot-run +tt_025C_0v45: ngspice is missing: tool 'ngspice' is not on PATH} $out]} "the sim step names ngspice: $out"
    assert {![regexp -line {^swing +pass} $out]} "no swing pass"
    assert {![file exists [file join $run views lib]]} "no Liberty published"
}

# ---------------------------------------------------------------- interrupted sim

# The pids of the processes whose command line matches RE (pgrep -f): ""
# when none (pgrep's exit status 1); any other failure of pgrep is an error.
proc procs_of {re} {
    if {[catch {exec pgrep -f $re} out opt]} {
        set ec [dict get $opt -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] == 1} { return "" }
        error "pgrep -f could not run: $out"
    }
    return $out
}

# Starts `tclsh folis.tcl sim inv_1 -corner tt` with its own run folder,
# waits (by count) for its ngspice process, sends SIG to the tclsh alone,
# and checks that no process of that deck remains and the exit status.
proc interrupt_sim {tag sig want} {
    set run [scratch $tag]
    set deck [file join [folis::realpath $run] cells inv_1 sim tt_025C_0v45 $::inv.tt_025C_0v45.sp]
    set re [regsub -all {[\[\].*^$+?(){}|\\]} $deck {\\&}]
    set saved [expr {[info exists ::env(FOLIS_RUN)] ? $::env(FOLIS_RUN) : ""}]
    set ::env(FOLIS_RUN) $run
    set ch [open "|[list [info nameofexecutable] [file join $::T(root) folis.tcl] sim inv_1 -corner tt] 2>@1" r]
    set ::env(FOLIS_RUN) $saved
    set tpid [pid $ch]
    fconfigure $ch -blocking 0
    set out ""
    set ng ""
    for {set i 0} {$i < 900 && $ng eq ""} {incr i} {
        append out [read $ch]
        if {[eof $ch]} break
        set ng [procs_of "^\[^ \]*ngspice -b $re"]
        after 100
    }
    if {$ng eq ""} {
        catch {exec kill -KILL $tpid}
        catch {close $ch}
        error "no ngspice process of $deck appeared within 900 polls: $out"
    }
    exec kill -$sig $tpid
    set left ""
    for {set i 0} {$i < 300} {incr i} {
        append out [read $ch]
        set left [procs_of $re]
        if {$left eq ""} break
        after 100
    }
    for {set i 0} {$i < 300 && ![eof $ch]} {incr i} {
        append out [read $ch]
        if {![eof $ch]} { after 100 }
    }
    if {![eof $ch]} {
        catch {exec kill -KILL $tpid}
        catch {close $ch}
        error "folis.tcl sim did not exit within 300 polls after SIG$sig: $out"
    }
    fconfigure $ch -blocking 1
    set st 0
    if {[catch {close $ch} err opt]} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "$ec"}]
    }
    assert_eq $left "" "no process of the deck remains after SIG$sig (pids $left)"
    assert_eq $st $want "exit status after SIG$sig ($out)"
    assert_match "interrupted by SIG$sig: ended 1 child process" $out "the interrupt message"
    assert {![file exists [file join [file dirname $deck] measures.tcl]]} "no measures written"
}
test interrupt_sim_sigterm_ends_ngspice { interrupt_sim int_term TERM 143 }
test interrupt_sim_sigint_ends_ngspice { interrupt_sim int_int INT 130 }
