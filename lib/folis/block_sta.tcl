# block_sta.tcl -- the STA step of the block (Folis library specification,
# §10): OpenSTA at one library corner with that corner's SPEF (block/sta.tcl)
# and the reading of its log. A module of the folis package, loaded before block.tcl.

namespace eval folis::block {}

# A finite number (not NaN, not OpenSTA's INF).
proc folis::block::finite {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) < 1e30}
}

# OpenSTA's `report_parasitic_annotation -report_unannotated` between the
# lines "folis: annotation begin" and "folis: annotation end" of TEXT:
#   Found N unannotated drivers.            then N lines " DRIVER"
#   Found M partially unannotated drivers.  then per driver " DRIVER" and
#                                           its unannotated loads "  LOAD"
# Returns "" when every driver is fully annotated (§10: no unannotated
# net; no driver is let through, power ports included), else an error
# message; a report missing or not understood is an error too.
proc folis::block::annotation_problem {text log} {
    set b [regexp -all -line {^folis: annotation begin$} $text]
    set e [regexp -all -line {^folis: annotation end$} $text]
    if {$b != 1 || $e != 1 || ![regexp {(?:^|\n)folis: annotation begin\n(.*?)folis: annotation end(?:\n|$)} $text -> body]} {
        return "no parasitic annotation report (one 'folis: annotation begin' ... 'end') in $log"
    }
    set state start
    set un {}
    set part {}
    set nun ""
    set npart ""
    foreach l [split $body \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^Found (\d+) unannotated drivers\.$} $l -> n] && $state eq "start"} {
            set nun $n; set state un; continue
        }
        if {[regexp {^Found (\d+) partially unannotated drivers\.$} $l -> n] && $state eq "un"} {
            set npart $n; set state part; continue
        }
        if {$state eq "un" && [regexp {^ (\S+)$} $l -> p]} { lappend un $p; continue }
        if {$state eq "part" && [regexp {^ (\S+)$} $l -> p]} { lappend part $p; continue }
        if {$state eq "part" && [llength $part] && [regexp {^  \S+$} $l]} continue
        return "parasitic annotation report: line not understood: $l ($log)"
    }
    if {$state ne "part"} { return "parasitic annotation report: no 'Found N ... drivers.' lines ($log)" }
    if {[llength $un] != $nun || [llength $part] != $npart} {
        return "parasitic annotation report: counts $nun and $npart, [llength $un] and [llength $part] drivers listed ($log)"
    }
    set why {}
    if {[llength $un]} { lappend why "the SPEF annotates no net of [join $un {, }]" }
    if {[llength $part]} { lappend why "the SPEF annotates the nets of [join $part {, }] in part" }
    if {[llength $why]} { return "[join $why {; }]: OpenSTA timed them without their parasitics ($log)" }
    return ""
}

# OpenSTA's check_setup report between "folis: check_setup begin" and
# "folis: check_setup end CLEAN" of TEXT: blocks of
#   Warning: There is|are N WHAT.   then N lines "  NAME"
# Returns {problems error}: problems lists "N WHAT (NAMES)" for each block
# (§10: no unconstrained endpoint); error is "" or why the report could not
# be read (missing, a line not understood, a count that disagrees with its
# names, or CLEAN not agreeing with the blocks found).
proc folis::block::check_setup_report {text log} {
    set b [regexp -all -line {^folis: check_setup begin$} $text]
    set e [regexp -all -line {^folis: check_setup end \S+$} $text]
    if {$b != 1 || $e != 1 || ![regexp {(?:^|\n)folis: check_setup begin\n(.*?)folis: check_setup end (\S+)(?:\n|$)} $text -> body clean]} {
        return [list {} "no check_setup report (one 'folis: check_setup begin' ... 'end') in $log"]
    }
    if {$clean ni {0 1}} { return [list {} "check_setup answered '$clean', not 0 or 1 ($log)"] }
    set blocks {}
    set what ""
    foreach l [split $body \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^Warning: There (?:is|are) (\d+) (.+)\.$} $l -> n what]} {
            lappend blocks [list $n $what {}]
            continue
        }
        if {$what ne "" && [regexp {^  (\S+)$} $l -> name]} {
            lset blocks end 2 [concat [lindex $blocks end 2] [list $name]]
            continue
        }
        return [list {} "check_setup report: line not understood: $l ($log)"]
    }
    set problems {}
    foreach blk $blocks {
        lassign $blk n what names
        if {[llength $names] != $n} {
            return [list {} "check_setup report: $n $what, [llength $names] names listed ($log)"]
        }
        lappend problems "$n $what ([join $names {, }])"
    }
    if {$clean != ([llength $blocks] == 0)} {
        return [list {} "check_setup answered $clean with [llength $blocks] warnings listed ($log)"]
    }
    return [list $problems ""]
}

# Reads an OpenSTA log of block/sta.tcl. The verdict: the SPEF annotates
# every driver (else could-not-run), OpenSTA's check_setup lists nothing
# (no unconstrained endpoint, no port without its I/O delay, no loop),
# every output has a constrained path, the worst slack (the least of the
# per-output slacks, which must agree with OpenSTA's own worst slack) is
# >= 0, and no limit is violated: each violator count 0 and each limit
# check's worst slack >= 0.
proc folis::block::sta_parse {log step noutputs} {
    if {[catch {folis::readfile $log} t]} {
        return [folis::result $step cannot-run $t]
    }
    if {![regexp -line "^[folis::sentinel sta]\$" $t]} {
        return [folis::result $step cannot-run "no '[folis::sentinel sta]' line in $log"]
    }
    set why [annotation_problem $t $log]
    if {$why ne ""} { return [folis::result $step cannot-run $why] }
    lassign [check_setup_report $t $log] setup err
    if {$err ne ""} { return [folis::result $step cannot-run $err] }
    set slacks {}
    foreach {- p s} [regexp -all -inline -line {^folis: slack (\S+) (\S+)$} $t] {
        if {![finite $s]} {
            return [folis::result $step cannot-run "slack of $p is not a finite number: $s ($log)"]
        }
        dict set slacks $p $s
    }
    if {![regexp -line {^folis: endpoints (\d+) unconstrained (\d+)$} $t -> nend nunc]} {
        return [folis::result $step cannot-run "no endpoints line in $log"]
    }
    if {![regexp -line {^folis: worst_slack max (\S+)$} $t -> wsta] || ![finite $wsta]} {
        return [folis::result $step cannot-run "no finite worst slack in $log"]
    }
    if {![regexp -line {^folis: violators max_slew (\d+) max_capacitance (\d+) max_fanout (\d+)$} $t -> vs vc vf]} {
        return [folis::result $step cannot-run "no violators line in $log"]
    }
    set lims {}
    foreach k {max_slew max_capacitance max_fanout} {
        set ls [regexp -all -inline -line "^folis: limit $k slack (\\S+) limit (\\S+)\$" $t]
        if {[llength $ls] != 3 || ![finite [lindex $ls 1]] || ![finite [lindex $ls 2]]} {
            return [folis::result $step cannot-run "want one 'folis: limit $k slack S limit L' line with finite numbers in $log (no $k limit checked?)"]
        }
        dict set lims $k [lrange $ls 1 2]
    }
    if {$nend != $noutputs} {
        return [folis::result $step cannot-run "$nend outputs timed, the design has $noutputs ($log)"]
    }
    set why {}
    if {[llength $setup]} { lappend why "OpenSTA's check_setup: [join $setup {; }]" }
    if {$nunc > 0} { lappend why "$nunc outputs without a constrained path" }
    if {[dict size $slacks] + $nunc != $nend} {
        return [folis::result $step cannot-run "[dict size $slacks] slack lines for $nend outputs ($log)"]
    }
    set worst {}
    set wport {}
    dict for {p s} $slacks {
        if {$worst eq "" || $s < $worst} { set worst $s; set wport $p }
    }
    if {$worst ne "" && abs($worst - $wsta) > 0.01 + 1e-6 * abs($wsta)} {
        return [folis::result $step cannot-run "worst slack $wsta from OpenSTA, $worst from the outputs ($log)"]
    }
    if {$worst eq ""} { set worst $wsta }
    if {$worst < 0} { lappend why "setup not met: worst slack $worst ns at $wport" }
    foreach {k v} [list max_slew $vs max_capacitance $vc max_fanout $vf] {
        if {$v > 0} {
            lappend why "$v $k violations"
        } elseif {[lindex [dict get $lims $k] 0] < 0} {
            lassign [dict get $lims $k] ls ll
            lappend why "$k violations: worst slack $ls against limit $ll (OpenSTA's violator count reads 0)"
        }
    }
    if {[llength $why]} { return [folis::result $step fail [join $why {; }] worst_slack $worst] }
    return [folis::result $step pass "worst slack $worst ns at $wport, no limit violated" worst_slack $worst]
}

proc folis::block::sta {d corner lib netlist spef out} {
    set step sta-$corner
    folis::gate $step {
        set log [file join $out sta.$corner.log]
        foreach f [concat [list $lib $netlist $spef] [dict get $d sdc]] {
            if {![file readable $f]} { error "$step: input missing: $f" {} {FOLIS CANNOTRUN} }
        }
        folis::run $log [list [folis::tool sta] -no_init -exit [file join [folis::root] block sta.tcl]] \
            -env [dict create FOLIS_LIB $lib FOLIS_NETLIST $netlist FOLIS_TOP [dict get $d top] \
                FOLIS_SPEF $spef FOLIS_SDC [dict get $d sdc] FOLIS_CORNER $corner]
        dict merge [sta_parse $log $step [dict get $d outputs]] [dict create report $log]
    }
}
