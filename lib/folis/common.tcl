# common.tcl -- paths, the specification's values, the run folder, and
# running a tool whose exit status cannot be trusted (Magic, Netgen, ngspice).
#
# Every tool step writes a log and must print a closing sentinel line; a step
# whose sentinel is missing is "could not run", never a pass.

namespace eval folis {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable spec {}
}

# The project's root folder.
proc folis::root {} { variable root; return $root }

# The specification's values (the project's copy of values.tcl), as a dict.
proc folis::spec {args} {
    variable spec
    if {$spec eq ""} {
        set f [file join [root] spec values.tcl]
        if {![file readable $f]} {
            error "$f is missing: the specification's values cannot be read (make spec copies them)" {} {FOLIS CANNOTRUN}
        }
        set i [interp create -safe]
        set code [catch {
            $i invokehidden source $f
            $i eval {set folis_spec}
        } res]
        interp delete $i
        if {$code} { error "$f could not be read: $res" {} {FOLIS CANNOTRUN} }
        set spec $res
    }
    if {[llength $args] == 0} { return $spec }
    return [dict get $spec {*}$args]
}

# Cells of the specification (every lab), in lab order.
proc folis::spec_cells {} {
    set out {}
    dict for {lab cells} [spec labs] { lappend out {*}$cells }
    return $out
}

# Cells that the project has built sources for (a folder under cells/).
proc folis::cells {} {
    set out {}
    foreach c [spec_cells] {
        if {[file isdirectory [file join [root] cells $c]]} { lappend out $c }
    }
    return $out
}

proc folis::cellname {cell} { return "[spec cell_prefix]$cell" }

# Corner names of §4 and a corner's fields.
proc folis::corners {{use {}}} {
    set out {}
    dict for {name d} [spec corners] {
        if {$use eq "" || $use in [dict get $d use]} { lappend out $name }
    }
    return $out
}

# Accepts a corner's full name (tt_025C_0v45) or its process (tt) and a vdd.
proc folis::corner_name {c {vdd 0.45}} {
    if {[dict exists [spec corners] $c]} { return $c }
    dict for {name d} [spec corners] {
        if {[dict get $d process] eq $c && abs([dict get $d vdd] - $vdd) < 1e-9} {
            return $name
        }
    }
    error "unknown corner '$c' at vdd $vdd: the corners are [join [corners] {, }]" {} \
        {FOLIS USAGE}
}

# The run folder: $FOLIS_RUN, or run/ under the root. Git ignores run/.
# $FOLIS_RUN is resolved to its real path first (a link into the sources is
# the sources). It must lie outside the repository, or be a folder that the
# repository's .gitignore hides: run/ or run-NAME/ at its top (or below them).
proc folis::rundir {args} {
    global env
    if {[info exists env(FOLIS_RUN)] && $env(FOLIS_RUN) ne ""} {
        set r [realpath $env(FOLIS_RUN)]
        set root [realpath [root]]
        set rp [file split $r]
        set tp [file split $root]
        set rule "choose a folder outside the repository, or run/ or run-NAME/ at its top (git ignores those)"
        if {[lrange $tp 0 [llength $rp]-1] eq $rp} {
            error "FOLIS_RUN '$env(FOLIS_RUN)' (really $r) holds the repository $root: $rule" {} {FOLIS USAGE}
        }
        if {[lrange $rp 0 [llength $tp]-1] eq $tp} {
            set first [lindex $rp [llength $tp]]
            if {$first ne "run" && ![string match run-?* $first]} {
                error "FOLIS_RUN '$env(FOLIS_RUN)' (really $r) lies in the repository's sources: $rule" {} {FOLIS USAGE}
            }
        }
    } else {
        set r [file join [root] run]
    }
    return [file join $r {*}$args]
}

# The real path of F: every link resolved, also in its last part and in
# parts that do not exist yet (they are kept as written).
proc folis::realpath {f} {
    set f [file normalize $f]
    set parts [file split $f]
    set out [lindex $parts 0]
    set hops 0
    for {set i 1} {$i < [llength $parts]} {incr i} {
        set next [file join $out [lindex $parts $i]]
        if {![catch {file type $next} ty] && $ty eq "link"} {
            if {[incr hops] > 40} { error "too many links in $f" {} {FOLIS USAGE} }
            set to [file readlink $next]
            if {[file pathtype $to] ne "absolute"} { set to [file join $out $to] }
            set rest [lrange $parts [expr {$i + 1}] end]
            set parts [file split [file normalize [file join $to {*}$rest]]]
            set out [lindex $parts 0]
            set i 0
            continue
        }
        set out $next
    }
    return $out
}

proc folis::mkrundir {args} {
    set d [rundir {*}$args]
    file mkdir $d
    return $d
}

# The process kit: $PDK_ROOT/$PDK. Errors name what is missing.
proc folis::pdk {} {
    global env
    foreach v {PDK_ROOT PDK} {
        if {![info exists env($v)] || $env($v) eq ""} {
            error "the kit is not set: \$$v is empty (the kit lives in \$PDK_ROOT/\$PDK)" {} \
                {FOLIS CANNOTRUN}
        }
    }
    set p [file join $env(PDK_ROOT) $env(PDK)]
    if {![file isdirectory $p]} {
        error "the kit $env(PDK) is not under $env(PDK_ROOT) ($p is missing)" {} \
            {FOLIS CANNOTRUN}
    }
    return $p
}

proc folis::pdkfile {args} {
    set f [file join [pdk] {*}$args]
    if {![file exists $f]} {
        error "kit file missing: $f" {} {FOLIS CANNOTRUN}
    }
    return $f
}

# An executable on PATH, or a could-not-run error naming it.
proc folis::tool {name} {
    # auto_execok caches what it found; PATH may have changed since.
    unset -nocomplain ::auto_execs($name)
    set p [auto_execok $name]
    if {$p eq ""} {
        error "tool '$name' is not on PATH" {} {FOLIS CANNOTRUN}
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
    set saved {}
    dict for {k v} [dict get $opts -env] {
        if {[info exists env($k)]} { dict set saved $k [list 1 $env($k)] } else { dict set saved $k [list 0 {}] }
        set env($k) $v
    }
    file mkdir [file dirname $log]
    set to [dict get $opts -timeout]
    set timeout [auto_execok timeout]
    set pre {}
    if {$timeout ne ""} { set pre [list {*}$timeout -k 10 $to] }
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
    fconfigure $ch -blocking 1
    set st 0
    if {[catch {close $ch} err opt]} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set ::folis::pipe_done($ch) $st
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

proc folis::readfile {f} {
    if {![file readable $f]} {
        error "file missing: $f" {} {FOLIS CANNOTRUN}
    }
    set fh [open $f r]
    set t [read $fh]
    close $fh
    return $t
}

proc folis::writefile {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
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

# Raises a usage error (exit 1 in folis.tcl).
proc folis::usage_error {msg} { error $msg {} {FOLIS USAGE} }

# Looks up a cell of the specification and its sources; errors name what exists.
proc folis::cell_sources {cell} {
    if {$cell ni [spec_cells]} {
        usage_error "unknown cell '$cell': the specification's cells are [join [spec_cells] {, }]; built so far: [join [cells] {, }]"
    }
    set dir [file join [root] cells $cell]
    if {![file isdirectory $dir]} {
        usage_error "cell '$cell' is in the specification but not built yet (no folder $dir); built so far: [join [cells] {, }]"
    }
    set name [cellname $cell]
    set mag [file join $dir $name.mag]
    set cdl [file join $dir $name.cdl]
    foreach f [list $mag $cdl] {
        if {![file readable $f]} { error "cell '$cell': source missing: $f" {} {FOLIS CANNOTRUN} }
    }
    return [dict create cell $cell name $name dir $dir mag $mag cdl $cdl]
}

# A gate's result: status is pass, fail or cannot-run.
proc folis::result {gate status reason args} {
    return [dict create gate $gate status $status reason $reason {*}$args]
}

# Runs BODY; a FOLIS CANNOTRUN error (or any other error) becomes a
# cannot-run result of GATE.
proc folis::gate {gate body} {
    set code [catch {uplevel 1 $body} res opt]
    if {$code == 1} {
        return [result $gate cannot-run $res]
    }
    return $res
}

# The cell's description as data (cells/CELL/cell.tcl): function, inputs,
# outputs, power, body, kit_twin. Lines starting with # are comments.
proc folis::cell_info {cell {dir ""}} {
    if {$dir eq ""} { set dir [file join [root] cells $cell] }
    set f [file join $dir cell.tcl]
    set lines {}
    foreach l [split [readfile $f] \n] {
        if {[string match "#*" [string trimleft $l]]} continue
        lappend lines $l
    }
    set d [join $lines \n]
    if {[catch {dict size $d}]} { error "$f is not a list of keys and values" {} {FOLIS CANNOTRUN} }
    foreach k {cell function inputs outputs power body} {
        if {![dict exists $d $k]} { error "$f has no '$k'" {} {FOLIS CANNOTRUN} }
    }
    return $d
}

# Every input vector of INPUTS (a list of pin names): dicts pin -> 0/1 in
# binary order, the first input as the most significant bit.
proc folis::vectors {inputs} {
    set n [llength $inputs]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v {}
        set i 0
        foreach p $inputs { dict set v $p [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        lappend out $v
    }
    return $out
}

# Prints one line per gate result (gate, status, reason; the gate column
# WIDTH wide) and returns the exit status: 0 when all passed, 1 when one
# failed, 2 when one could not run.
proc folis::print_results {results {width 8}} {
    set worst 0
    foreach r $results {
        puts [format "%-${width}s %-10s %s" [dict get $r gate] [dict get $r status] [dict get $r reason]]
        switch [dict get $r status] {
            fail { set worst [expr {max($worst, 1)}] }
            cannot-run { set worst 2 }
        }
    }
    return $worst
}
