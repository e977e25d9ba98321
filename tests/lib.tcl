# tests/lib.tcl -- the test harness every tests/test_*.tcl sources.
#   test NAME BODY            passes when BODY returns, fails when it errors
#   known_miss NAME REASON BODY
#                             a case that is kept although it fails today: a
#                             failure prints MISS and is a row of the unmet
#                             list (it does not fail CI); a pass prints PASS
# Each case prints one line: PASS name | FAIL name: why | MISS name: why.
# Helpers: assert, assert_eq, assert_near, assert_match, must_fail,
# same_text, scratch, folis_cmd, apply_patch, assert_all_pass (the bench's
# results), memo (one costly run kept for every case of a file).

set ::T(root) [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::T(root) lib]
package require folis
set ::T(file) [file rootname [file tail $::argv0]]

proc test {name body} {
    set code [catch {uplevel #0 $body} res opt]
    if {$code == 1} {
        puts "FAIL $name: [string map {\n { | }} $res]"
        if {[info exists ::env(FOLIS_TEST_VERBOSE)]} { puts [dict get $opt -errorinfo] }
    } elseif {$code ni {0 2}} {
        puts "FAIL $name: the body ended by break or continue (code $code), not by finishing"
    } else {
        puts "PASS $name"
    }
    flush stdout
}

proc known_miss {name reason body} {
    set code [catch {uplevel #0 $body} res]
    if {$code ni {0 2}} {
        puts "MISS $name: $reason ([string map {\n { | }} $res])"
    } else {
        puts "PASS $name"
    }
    flush stdout
}

proc assert {cond {msg "assertion failed"}} {
    if {![uplevel 1 [list expr $cond]]} { error "$msg ($cond)" }
}
proc assert_eq {got want {msg ""}} {
    if {$got ne $want} { error "$msg: got {$got}, want {$want}" }
}
proc assert_near {got want rel {msg ""}} {
    if {![string is double -strict $got] || ![string is double -strict $want]} {
        error "$msg: not numbers: got {$got}, want {$want}"
    }
    set d [expr {abs($got - $want)}]
    if {$d > $rel * abs($want)} {
        error "$msg: got $got, want $want within [expr {$rel*100}] %"
    }
}
proc assert_match {pattern text {msg ""}} {
    if {![regexp -- $pattern $text]} { error "$msg: /$pattern/ not in: [string range $text 0 400]" }
}

# A fresh folder for this test file's work, under its own run folder.
proc scratch {name} {
    set d [folis::rundir scratch $::T(file) $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Runs tclsh folis.tcl ARGS in a child; returns {status stdout+stderr}.
# -env {VAR value}: extra environment (value "" unsets).
proc folis_cmd {args} {
    set envd {}
    if {[lindex $args 0] eq "-env"} { set envd [lindex $args 1]; set args [lrange $args 2 end] }
    set saved {}
    dict for {k v} $envd {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set code [catch {exec [info nameofexecutable] [file join $::T(root) folis.tcl] {*}$args </dev/null 2>@1} out opt]
    # Restored one variable at a time: unsetting the whole array would cut
    # Tcl's link to the process environment.
    dict for {k sv} $saved {
        lassign $sv had v
        if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
    }
    set st 0
    if {$code} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $st $out]
}

# Copies the source folder SRC to DEST and applies PATCH there (patch -p1).
# A patch's first lines say it is a deliberate test bug.
proc apply_patch {patch src dest} {
    set pf [file join $::T(root) tests patches $patch]
    set fh [open $pf]; set head [read $fh 400]; close $fh
    if {![string match -nocase "*deliberate test bug*" $head]} {
        error "$pf does not say in its first lines that it is a deliberate test bug"
    }
    file delete -force $dest
    file mkdir [file dirname $dest]
    file copy $src $dest
    exec patch -s -p1 -d $dest -i $pf
    return $dest
}

# Runs BODY, which must fail; returns the message. CODE: the error code's
# first two words it must carry ("" for any).
proc must_fail {body {code {}}} {
    set c [catch {uplevel 1 $body} res opt]
    if {$c != 1} { error "did not fail (returned {[string range $res 0 200]})" }
    if {$code ne "" && [lrange [dict get $opt -errorcode] 0 1] ne $code} {
        error "failed with error code {[dict get $opt -errorcode]}, want {$code}: $res"
    }
    return $res
}

# "" when texts A and B are the same but for numbers that differ by at most
# 1e-5 of their size (Magic writes a netlist's parasitics in a different
# order from run to run, which can move the sixth digit of a sum); else the
# first difference.
proc same_text {a b} {
    set re {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set ta [regexp -all -inline "$re|\[^-+0-9.\]+|." $a]
    set tb [regexp -all -inline "$re|\[^-+0-9.\]+|." $b]
    if {[llength $ta] != [llength $tb]} { return "[llength $ta] against [llength $tb] tokens" }
    foreach x $ta y $tb {
        if {$x eq $y} continue
        if {[string is double -strict $x] && [string is double -strict $y] &&
            abs($x - $y) <= 1e-5 * max(abs($x), abs($y))} continue
        return "'$x' against '$y'"
    }
    return ""
}

# Every result of the separate bench's checks RES ({check NAME status
# pass|fail detail TEXT} each; tests/bench) passed, and at least one ran.
proc assert_all_pass {res} {
    set f [bench::failures $res]
    if {$f ne ""} { error "failed checks:\n$f" }
    if {[llength $res] == 0} { error "no check ran" }
}

# The value of BODY (run in the caller's scope) the first time KEY is asked
# for, kept for every later call; an error is kept too and raised again,
# with WHAT (e.g. "the bench at tt could not run") before its message and
# its error code. For a session several test cases read.
proc memo {key what body} {
    if {![info exists ::MEMO($key)]} {
        set c [catch {uplevel 1 $body} r opt]
        set ::MEMO($key) [list $c $r [expr {$c ? [dict get $opt -errorcode] : {}}]]
    }
    lassign $::MEMO($key) c r ec
    if {$c} { error "$what: $r" {} $ec }
    return $r
}
