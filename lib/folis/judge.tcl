# judge.tcl -- the grader's swing and delay checks from the ngspice sessions
# of one cell (Folis library specification, §5.3, §7).
#
# Each session's entry is what folis::spice::run_jobs returns for it:
#   {ok MEASURES}                every measure read
#   {partial MEASURES REASON}    the DC levels (swing, leakage) were read, the
#                                transient measures failed (REASON); MEASURES
#                                has no arcs or fo4
#   {cannot-run REASON}          nothing read
# Anything else is could-not-run, with what was returned.
# Swing is judged from the DC levels of every corner of §4 (ok or partial).
# Delay reads the library corners: at a corner whose session is partial, an
# output that does not switch there (its DC levels fail the swing limits)
# fails delay with the measured level; an output that switches leaves delay
# could-not-run with the session's reason. A failure seen at one corner
# fails the check even when another corner could not run (both are named).

namespace eval folis::judge {}

# The kind of an entry (ok, partial, cannot-run, or unknown) and its parts.
proc folis::judge::kind {e} {
    if {[catch {llength $e} n] || $n == 0} { return unknown }
    set k [lindex $e 0]
    if {($k eq "ok" && $n == 2) || ($k eq "partial" && $n == 3) || ($k eq "cannot-run" && $n == 2)} { return $k }
    return unknown
}
proc folis::judge::unknown_why {e} {
    set t [string range [string map {\n { }} $e] 0 80]
    return "the session runner returned '$t', which the grader does not read"
}

# The session entry of corner C (could not run when no session was run).
proc folis::judge::entry_of {entries c} {
    if {[dict exists $entries $c]} { return [dict get $entries $c] }
    return {cannot-run {no session was run}}
}

# ENTRIES: dict corner -> entry. REF: the reference's delays of the cell
# (corner -> arc -> ns; "" when there are none: delay could not run unless
# it fails). Returns a dict swing RESULT delay RESULT.
proc folis::judge::sessions {entries ref ratio} {
    set out {}
    # Swing: every corner's DC levels.
    set levels {}
    set cannot {}
    foreach c [folis::corners swing] {
        set e [entry_of $entries $c]
        switch -- [kind $e] {
            ok - partial { lappend levels [lindex $e 1] }
            cannot-run   { lappend cannot "ngspice: $c: [lindex $e 1]" }
            default      { lappend cannot "ngspice: $c: [unknown_why $e]" }
        }
    }
    if {[llength $cannot]} {
        dict set out swing [folis::result swing cannot-run [join $cannot "; "]]
    } else {
        dict set out swing [folis::spice::swing_verdict $levels]
    }
    dict set out delay [delay $entries $ref $ratio]
    return $out
}

# The delay check of one cell from its session entries (see sessions).
proc folis::judge::delay {entries ref ratio} {
    if {[catch {dict size $ref}] || [catch {dict for {c a} $ref { dict size $a }}]} {
        return [folis::result delay cannot-run "the reference figures of the cell are not corner -> arc -> delay: [string range $ref 0 80]"]
    }
    set sub {}
    set fails {}
    set cannot {}
    foreach c [folis::corners liberty] {
        set e [entry_of $entries $c]
        switch -- [kind $e] {
            ok {
                if {![dict exists $ref $c]} {
                    lappend cannot "the reference figures have no delays at $c"
                } elseif {[catch {folis::lab::arc_delays [lindex $e 1]} d]} {
                    lappend cannot "$c: $d"
                } else {
                    dict set sub $c $d
                }
            }
            partial {
                if {[catch {not_switching [lindex $e 1]} ns]} {
                    lappend cannot "ngspice: $c: [lindex $e 2]; its DC levels could not be read either: $ns"
                } elseif {$ns ne ""} {
                    lappend fails "does not switch at $c: $ns"
                } else {
                    lappend cannot "ngspice: $c: [lindex $e 2]"
                }
            }
            cannot-run { lappend cannot "ngspice: $c: [lindex $e 1]" }
            default    { lappend cannot "ngspice: $c: [unknown_why $e]" }
        }
    }
    set pass ""
    if {[dict size $sub]} {
        set v [delay_verdict $sub [dict filter $ref script {c -} {dict exists $sub $c}] $ratio]
        switch -- [dict get $v status] {
            fail       { lappend fails [dict get $v reason] }
            cannot-run { lappend cannot [dict get $v reason] }
            default    { set pass [dict get $v reason] }
        }
    }
    if {[llength $fails]} {
        set why [join $fails "; "]
        if {[llength $cannot]} { append why "; could not run: [join $cannot {; }]" }
        return [folis::result delay fail $why]
    }
    if {[llength $cannot]} { return [folis::result delay cannot-run [join $cannot "; "]] }
    return [folis::result delay pass $pass]
}

# The DC levels of one corner's measures M at which the output never
# crosses the delay's measuring point (§6: 50 % of VDD), as "VOL of Y 100 %
# of VDD for A=1" joined by "; ", or "" when the output does cross it (then
# a failed FO4 measure is could-not-run, not a delay verdict; the swing
# limits of §5.3 are the swing check's). Errors when the levels cannot be
# read.
proc folis::judge::not_switching {m} {
    set volmax [dict get [folis::spec delay_points] to]
    set vohmin $volmax
    foreach k {vdd swing pins} {
        if {![dict exists $m $k]} { error "the measures have no $k" }
    }
    set vdd [dict get $m vdd]
    if {![string is double -strict $vdd] || !($vdd > 0)} { error "vdd '$vdd' is not a positive number" }
    if {[llength [dict get $m swing]] == 0} { error "no input vector was measured" }
    set out {}
    foreach row [dict get $m swing] {
        if {[catch {dict get $row inputs} vec] || [catch {dict get $row outputs} outs]} { error "a swing row is not {inputs .. outputs ..}: $row" }
        set vname [join [lmap {k v} $vec {string cat $k=$v}] ,]
        dict for {o v} $outs {
            if {![string is double -strict $v]} { error "$vname: $o is not a number ('$v')" }
            if {![dict exists $m pins $o function]} { error "output $o has no function in the measures" }
            set pct [format %.4g [expr {100.0 * $v / $vdd}]]
            if {[folis::bool::value [dict get $m pins $o function] $vec] == 0} {
                if {!($v < $volmax * $vdd)} { lappend out "VOL of $o $pct % of VDD for $vname" }
            } else {
                if {!($v > $vohmin * $vdd)} { lappend out "VOH of $o $pct % of VDD for $vname" }
            }
        }
    }
    return [join $out "; "]
}

# Delay (§7): each arc and edge of the submission at each corner of REF is
# at most RATIO x the reference's. SUB and REF: dicts corner -> {"LABEL EDGE"
# ns}. The verdict names the slowest arc, edge and corner (the greatest ratio
# to the reference's; the first of equal ratios in REF's order) in pass and
# fail alike, and a fail lists every arc, edge and corner past RATIO. An
# arc, edge or corner of REF that SUB lacks, or one of SUB that REF lacks, or
# a value that is not a positive number, could not run. The result carries
# slowest {arc LABEL edge EDGE corner C ratio R}.
proc folis::judge::delay_verdict {sub ref ratio} {
    set why {}
    set n 0
    set slow {}
    dict for {corner arcs} $ref {
        if {![dict exists $sub $corner]} {
            return [folis::result delay cannot-run "no delay of the submission at $corner"]
        }
        foreach key [dict keys [dict get $sub $corner]] {
            if {![dict exists $arcs $key]} {
                return [folis::result delay cannot-run "the submission's arc $key at $corner has no reference figure"]
            }
        }
        dict for {key rv} $arcs {
            if {![dict exists $sub $corner $key]} {
                return [folis::result delay cannot-run "no delay of arc $key at $corner"]
            }
            set sv [dict get $sub $corner $key]
            if {![positive $sv] || ![positive $rv]} {
                return [folis::result delay cannot-run "arc $key at $corner: delay '$sv' against '$rv' is not a positive number"]
            }
            incr n
            set r [expr {$sv / $rv}]
            if {$slow eq "" || $r > [dict get $slow ratio]} {
                set slow [dict create arc [string range $key 0 [string last " " $key]-1] \
                    edge [lindex [split $key] end] corner $corner ratio $r]
            }
            if {$r > $ratio} {
                lappend why [format "%s at %s: %.4g ns is %.3f x the reference's %.4g ns (limit %.2f)" $key $corner $sv $r $rv $ratio]
            }
        }
    }
    if {$n == 0} { return [folis::result delay cannot-run "the reference has no arc"] }
    set named [format "slowest: %s %s at %s, %.3f x" [dict get $slow arc] [dict get $slow edge] \
        [dict get $slow corner] [dict get $slow ratio]]
    if {[llength $why]} {
        return [folis::result delay fail "$named; [llength $why] of $n past [format %.2f $ratio] x: [join $why {; }]" slowest $slow]
    }
    return [folis::result delay pass "$named; $n delays (arc, edge and corner) within [format %.2f $ratio] x the reference's" slowest $slow]
}

proc folis::judge::positive {x} {
    return [expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x] && $x > 0}]
}
