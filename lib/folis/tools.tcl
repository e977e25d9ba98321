# tools.tcl -- running the tools whose exit status cannot be trusted (Magic,
# Netgen, ngspice, OpenROAD, OpenSTA, Yosys): each runs through a pipe as a
# registered child (ended on SIGINT or SIGTERM), writes a log, and must
# print a closing sentinel line as its last act; and the progress lines of
# long steps. A step whose sentinel is missing is "could not run", never a
# pass.

# An executable on PATH, or a could-not-run error naming it.
proc folis::tool {name} {
    # auto_execok caches what it found; PATH may have changed since.
    unset -nocomplain ::auto_execs($name)
    set p [auto_execok $name]
    if {$p eq ""} {
        error "tool '$name' is not on PATH: install it or put its folder on PATH (`make setup` installs what Debian carries)" {} {FOLIS CANNOTRUN}
    }
    return [lindex $p 0]
}

# Runs a command line, output to LOG; returns the log's text. The exit status
# is recorded but never taken as a verdict: callers read the log.
# opts: -env {VAR value ...}  -stdin FILE  -timeout seconds (default 600)
# The child runs through a pipe while this process waits in the event loop,
# so an interrupt (folis::interrupted) ends it at once (folis::children).
proc folis::run {log cmdline args} {
    global env
    set opts [dict merge {-env {} -stdin /dev/null -timeout 600} $args]
    set to [dict get $opts -timeout]
    # Without `timeout` no time limit could be kept: could not run.
    set pre [list [tool timeout] -k 10 $to]
    file mkdir [file dirname $log]
    set saved {}
    dict for {k v} [dict get $opts -env] {
        if {[info exists env($k)]} { dict set saved $k [list 1 $env($k)] } else { dict set saved $k [list 0 {}] }
        set env($k) $v
    }
    set code [catch {open "|[list {*}$pre {*}$cmdline] < [list [dict get $opts -stdin]] 2>@1" r} ch]
    dict for {k sv} $saved {
        lassign $sv had v
        if {$had} { set env($k) $v } else { unset -nocomplain env($k) }
    }
    if {$code} {
        error "[lindex $cmdline 0] could not start: $ch" {} {FOLIS CANNOTRUN}
    }
    set status [wait_pipe $ch]
    set text [set ::folis::pipe_text($ch)]
    unset ::folis::pipe_text($ch)
    writefile $log $text
    if {$status == 124 || $status == 137} {
        error "[lindex $cmdline 0] timed out after $to s (log $log)" {} {FOLIS CANNOTRUN}
    }
    return $text
}

# Reads a command pipe to its end in the event loop; returns the exit
# status (its output is left in ::folis::pipe_text(CH)). Its processes are
# registered children while it runs.
proc folis::wait_pipe {ch} {
    set pids [pid $ch]
    children add {*}$pids
    set ::folis::pipe_text($ch) ""
    set ::folis::pipe_done($ch) ""
    fconfigure $ch -blocking 0 -translation auto
    fileevent $ch readable [list folis::pipe_read $ch]
    while {$::folis::pipe_done($ch) eq ""} { vwait ::folis::pipe_done($ch) }
    set st $::folis::pipe_done($ch)
    unset ::folis::pipe_done($ch)
    children done {*}$pids
    return $st
}
proc folis::pipe_read {ch} {
    append ::folis::pipe_text($ch) [read $ch]
    if {![eof $ch]} return
    set ::folis::pipe_done($ch) [close_status $ch]
}

# Closes a command pipe at its end; returns the exit status of its last
# process (1 when it ended on a signal or the status cannot be read).
proc folis::close_status {ch} {
    fconfigure $ch -blocking 1
    if {![catch {close $ch} err opt]} { return 0 }
    set ec [dict get $opt -errorcode]
    return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
}

# --- Children and interrupts -------------------------------------------------
# Every tool process this one starts is registered while it runs. Tools run
# under `timeout`, which puts them in a process group of their own, so an
# interrupt of this process does not reach them by itself: on SIGINT or
# SIGTERM, folis::interrupted ends each registered child (timeout passes the
# signal on to the tool) and exits; nothing is published after it.
namespace eval folis { variable children {} }
proc folis::children {op args} {
    variable children
    switch -- $op {
        add  { lappend children {*}$args }
        done { foreach p $args { set children [lsearch -all -inline -not -exact $children $p] } }
        list { return $children }
        default { error "folis::children add|done|list" }
    }
    return $children
}

# Installs the interrupt trap (Tclx's `signal`). Returns "" when installed,
# else the reason (Tclx missing).
proc folis::trap_interrupts {} {
    if {[catch {package require Tclx} err]} {
        return "Tclx is missing ($err): install Debian's tclx8.4 (make setup does)"
    }
    signal trap {SIGINT SIGTERM} {folis::interrupted %S}
    return ""
}
proc folis::interrupted {sig} {
    variable children
    set n 0
    foreach p $children {
        if {![catch {exec kill -TERM $p}]} { incr n }
    }
    puts stderr "folis: interrupted by $sig: ended $n child process(es); nothing was published by the step in progress"
    flush stderr
    exit [expr {$sig eq "SIGINT" ? 130 : 143}]
}

# --- Progress ------------------------------------------------------------------
# folis::step WHAT BODY: prints to stderr when a long step starts and when it
# ends, with its time (and the status of a gate result), and returns BODY's
# result (errors pass through). WHAT starts with its command's tag, as
# "[build inv_1] DRC" or "[block] synth".
proc folis::step {what body} {
    set t0 [clock milliseconds]
    puts stderr "$what ..."
    flush stderr
    set code [catch {uplevel 1 $body} res opt]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$code == 1} {
        puts stderr "$what stopped after $dt s: [lindex [split $res \n] 0]"
    } else {
        set st ""
        if {![catch {dict get $res status} x]} { set st " ($x)" }
        puts stderr "$what done in $dt s$st"
    }
    flush stderr
    return -options $opt $res
}

# The sentinel a Magic, Netgen or ngspice step prints as its last act.
proc folis::sentinel {step} { return "FOLIS-END $step" }

# The sentinel must stand on a line of its own, and after it only blank lines
# or the lines a tool prints on its own when it exits (trailers).
proc folis::require_sentinel {text step log} {
    set lines [split $text \n]
    set i [lsearch -exact -all $lines [sentinel $step]]
    if {[llength $i] == 0} {
        set tail [join [lrange [split [string trim $text] \n] end-5 end] "\n    "]
        error "$step did not finish: no '[sentinel $step]' line in $log; its last lines:\n    $tail" \
            {} {FOLIS CANNOTRUN}
    }
    foreach l [lrange $lines [expr {[lindex $i end] + 1}] end] {
        if {[string trim $l] eq ""} continue
        set known 0
        foreach re [trailers] { if {[regexp $re $l]} { set known 1; break } }
        if {!$known} {
            error "$step: '$l' follows '[sentinel $step]' in $log (the step printed on after its closing line)" \
                {} {FOLIS CANNOTRUN}
        }
    }
}
# What tools print after a script's last line: ngspice's note on a .control
# run, Yosys's closing statistics.
proc folis::trailers {} {
    return {
        {^Note: Simulation executed from \.control section\s*$}
        {^End of script\. Logfile hash: }
        {^Yosys \d+\.\d+}
        {^Time spent: }
        {^ngspice-\d+ done\s*$}
    }
}

# Runs a Magic batch script from magic/ with the kit's rc file.
# vars: environment for the script (FOLIS_* variables).
proc folis::magic {script log vars} {
    set p [pdk]
    set rc [pdkfile libs.tech magic $::env(PDK).magicrc]
    set m [tool magic]
    set s [file join [root] magic $script]
    if {![file readable $s]} { error "Magic script missing: $s" {} {FOLIS CANNOTRUN} }
    set text [run $log [list $m -dnull -noconsole -rcfile $rc $s] -env $vars]
    require_sentinel $text [file rootname $script] $log
    return $text
}

# Runs a Magic view script (magic/SCRIPT.tcl) that writes OUTDIR/NAME.EXT
# from the .mag in MAGDIR; returns that file's path (its log beside it).
proc folis::magic_view {script name magdir ext outdir} {
    file mkdir $outdir
    set f [file join $outdir $name.$ext]
    file delete -force $f
    magic $script.tcl [file join $outdir $name.$ext.log] [dict create \
        FOLIS_CELL $name FOLIS_MAGDIR [file normalize $magdir] FOLIS_OUTDIR [file normalize $outdir]]
    return $f
}

# The top of a lab command script (labs/LAB/*.tcl run by tclsh): the kit's
# default (as folis.tcl's and the Makefile's), the interrupt trap, then
# BODY; a usage error exits 1, could-not-run 2 (with HINT, what to do next),
# any other error 1. NAME prefixes its messages. Exits.
proc folis::script_main {name body {hint ""}} {
    foreach {v d} {PDK_ROOT /opt/pdk PDK sky130A} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { set ::env($v) $d }
    }
    set why [trap_interrupts]
    if {$why ne ""} {
        puts stderr "$name: could not run: $why; without it an interrupt would leave ngspice running"
        exit 2
    }
    if {[catch {uplevel #0 $body} res opt]} {
        set ec [lrange [dict get $opt -errorcode] 0 1]
        if {$ec eq {FOLIS USAGE}} { puts stderr "$name: $res"; exit 1 }
        if {$ec eq {FOLIS CANNOTRUN}} {
            puts stderr "$name: could not run: $res"
            if {$hint ne ""} { puts stderr "$name: $hint" }
            exit 2
        }
        puts stderr "$name: $res"
        exit 1
    }
    exit 0
}
