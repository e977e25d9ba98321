# block_verdicts.tcl -- the readers of the block's step reports (Folis
# library specification, §10): the router's violations, the placed masters,
# the RC rules of each SPEF (pnr), Magic's DRC report (drc) and Netgen's
# report and JSON (lvs). A module of the folis package, loaded before block.tcl; each returns a gate result.

namespace eval folis::block {}

# The router's verdict from OpenROAD's log and the -output_drc report: the
# last "Number of violations = N" must read 0 and the report list none.
proc folis::block::route_verdict {log drcfile} {
    set t [folis::readfile $log]
    set ns [regexp -all -inline {Number of violations = (\d+)} $t]
    if {[llength $ns] == 0} {
        return [folis::result pnr cannot-run "no 'Number of violations' line in $log"]
    }
    set n [lindex $ns end]
    if {![file exists $drcfile]} {
        return [folis::result pnr cannot-run "the router's DRC report $drcfile is missing"]
    }
    set m [regexp -all {violation type:} [folis::readfile $drcfile]]
    if {$n > 0 || $m > 0} {
        return [folis::result pnr fail "detailed_route left $n violations ($m listed in $drcfile)"]
    }
    return [folis::result pnr pass "detailed_route: 0 violations"]
}

# The placed masters, from the OpenROAD script's "folis: master M N" lines:
# each design cell exactly as many times as the netlist holds it, and at
# least one of each of OTHERS (tap, fill); no other master.
proc folis::block::placed_verdict {text cells others} {
    set masters {}
    foreach {- m n} [regexp -all -inline -line {^folis: master (\S+) (\d+)$} $text] { dict set masters $m $n }
    if {[dict size $masters] == 0} { return [folis::result pnr cannot-run "OpenROAD's log lists no placed master"] }
    set why {}
    dict for {m n} $cells {
        set got [expr {[dict exists $masters $m] ? [dict get $masters $m] : 0}]
        if {$got != $n} { lappend why "placed $got $m, want $n" }
    }
    foreach m $others {
        if {![dict exists $masters $m]} { lappend why "no $m placed" }
    }
    dict for {m n} $masters {
        if {![dict exists $cells $m] && $m ni $others} { lappend why "placed $n $m, a master the block does not use" }
    }
    if {[llength $why]} { return [folis::result pnr fail [join $why {; }]] }
    return [folis::result pnr pass "placed [join [lmap {m n} $masters {set x "$n $m"}] {, }]"]
}

# The RC rules each SPEF was extracted with, as OpenROAD's own log says
# them: the OpenROAD script prints "folis: spef CORNER FILE" after each
# write_spef, and the rules of that SPEF are the one extraction model file
# OpenROAD read since the previous such line ("[INFO RCX-0435] Reading
# extraction model file RULES ..."). Returns a dict corner -> rules; a
# line not understood, a SPEF line for a corner named twice, or a SPEF
# with no or several model files read before it is a could-not-run error.
proc folis::block::spef_rules_used {text} {
    set got {}
    set read {}
    foreach l [split $text \n] {
        if {[string match {\[INFO RCX-0435\]*} $l]} {
            if {![regexp {^\[INFO RCX-0435\] Reading extraction model file (\S+) \.\.\.$} $l -> m]} {
                error "OpenROAD's log: extraction model line not understood: $l" {} {FOLIS CANNOTRUN}
            }
            lappend read $m
            continue
        }
        if {![string match "folis: spef*" $l]} continue
        if {![regexp {^folis: spef (\S+) (\S+\.spef)$} $l -> c f] || ![string match "*.$c.spef" $f]} {
            error "OpenROAD's log: SPEF line not understood: $l (want 'folis: spef CORNER FILE.CORNER.spef')" {} {FOLIS CANNOTRUN}
        }
        if {[dict exists $got $c]} { error "OpenROAD's log: two SPEF lines for $c" {} {FOLIS CANNOTRUN} }
        if {[llength $read] != 1} {
            error "OpenROAD's log: [llength $read] extraction model files read before the SPEF of $c ([join $read {, }]), want 1" \
                {} {FOLIS CANNOTRUN}
        }
        dict set got $c [lindex $read 0]
        set read {}
    }
    return $got
}

# The RC rules of each SPEF (spef_rules_used on the text of OpenROAD's log)
# against RC (corner_rc's dict): a SPEF for each corner of RC, extracted
# with that corner's rules file, and no SPEF of another corner.
proc folis::block::spef_rules_verdict {text rc} {
    if {[catch {spef_rules_used $text} got]} { return [folis::result pnr cannot-run $got] }
    set why {}
    set done {}
    dict for {c p} $rc {
        if {![dict exists $got $c]} {
            return [folis::result pnr cannot-run "OpenROAD's log shows no SPEF of $c (no 'folis: spef $c FILE' line)"]
        }
        set want [lindex $p 1]
        set r [dict get $got $c]
        if {[file normalize $r] ne [file normalize $want]} {
            lappend why "the SPEF of $c was extracted with $r (OpenROAD's log), corner_rc gives $want"
        } else {
            lappend done "$c [lindex $p 0]"
        }
    }
    dict for {c r} $got {
        if {![dict exists $rc $c]} { lappend why "a SPEF of $c, a corner corner_rc does not hold" }
    }
    if {[llength $why]} { return [folis::result pnr fail [join $why {; }]] }
    return [folis::result pnr pass "SPEF RC rules [join $done {, }] (as OpenROAD read them)"]
}

# Reads the block DRC report. Returns a gate result with errors (a list of
# {box rule}).
proc folis::block::drc_parse {report} {
    if {[catch {folis::readfile $report} text]} {
        return [folis::result drc cannot-run $text report $report]
    }
    set errors {}
    set count {}
    set ended 0
    set cell 0
    foreach l [split $text \n] {
        if {$l eq "" || [string match "#*" $l]} continue
        if {$ended} { return [folis::result drc cannot-run "report: a line after the closing line: $l" report $report] }
        if {[regexp {^ERROR (.*)$} $l -> msg]} { return [folis::result drc cannot-run $msg report $report] }
        if {[regexp {^error \| ([-0-9. ]+) \| (.+)$} $l -> box why]} { lappend errors [list $box $why]; continue }
        if {[regexp {^count (\d+) total (\d+)$} $l -> n total]} {
            if {$count ne ""} { return [folis::result drc cannot-run "report: two count lines" report $report] }
            if {($n == 0) != ($total == 0)} {
                return [folis::result drc cannot-run "listed $n errors but Magic's total is $total" report $report]
            }
            set count $n; continue
        }
        if {$l eq [folis::sentinel blockdrc]} { set ended 1; continue }
        if {[regexp {^cell \S+ width [0-9.]+ height [0-9.]+$} $l]} { set cell 1; continue }
        if {[regexp {^units } $l]} continue
        if {[regexp {^style (\S+)$} $l -> style]} continue
        return [folis::result drc cannot-run "report: line not understood: $l" report $report]
    }
    # The style in force, read back by block/drc.tcl, must be the
    # specification's.
    set want [folis::spec drc_style]
    if {![info exists style]} { return [folis::result drc cannot-run "report names no DRC style in force: $report" report $report] }
    if {$style ne $want} { return [folis::result drc cannot-run "the DRC ran in style '$style', not $want: $report" report $report] }
    if {!$ended} { return [folis::result drc cannot-run "report has no closing line: $report" report $report] }
    if {!$cell} { return [folis::result drc cannot-run "report names no top cell: $report" report $report] }
    if {$count eq ""} { return [folis::result drc cannot-run "report has no count line: $report" report $report] }
    if {$count != [llength $errors]} {
        return [folis::result drc cannot-run "count $count but [llength $errors] error lines" report $report]
    }
    if {$count > 0} {
        lassign [lindex $errors 0] box why
        return [folis::result drc fail "$count errors; first: $why at $box um (all in $report)" report $report errors $errors]
    }
    return [folis::result drc pass "0 errors ($style)" report $report errors {}]
}

# Netgen's verdict for the block TOP: the text after the last "Final
# result:" starts "Circuits match uniquely." with no property errors; in
# the JSON the top cell compared is TOP on both sides (as folis::lvs does
# for a cell) and has no bad nets, elements or properties and equal pin
# sets. The top's port order is the netlist's own (§2's order applies to
# cells). A report or JSON missing or not understood: could not run.
proc folis::block::lvs_verdict {top report json} {
    foreach f [list $report $json] {
        if {![file readable $f]} {
            return [folis::result lvs cannot-run "Netgen's result $f is missing (rerun the block; lvs.log beside it says why)" report $report]
        }
    }
    set text [folis::readfile $report]
    set i [string last "Final result:" $text]
    if {$i < 0} { return [folis::result lvs cannot-run "no 'Final result:' in $report" report $report] }
    set final [string trim [string range $text [expr {$i + 13}] end]]
    set why {}
    if {![string match "Circuits match uniquely.*" $final]} {
        lappend why "Netgen: [lindex [split $final \n] 0]"
    }
    if {[string first "Property errors were found" $final] >= 0} {
        lappend why "Netgen: property errors"
    }
    if {[catch {::json::json2dict [folis::readfile $json]} j]} {
        return [folis::result lvs cannot-run "$json is not JSON: $j" report $report]
    }
    set topd [lindex $j end]
    if {[catch {dict get $topd name} names] || ![dict exists $topd pins]} {
        return [folis::result lvs cannot-run "$json: the top cell has no name or pins" report $report]
    }
    if {$names ne [list $top $top]} {
        return [folis::result lvs cannot-run "$json: the top cell compared is {$names}, not $top on both sides" report $report]
    }
    foreach k {badnets badelements properties} {
        if {[dict exists $topd $k] && [llength [dict get $topd $k]] > 0} { lappend why "Netgen JSON: $k not empty" }
    }
    lassign [dict get $topd pins] p1 p2
    if {[lsort $p1] ne [lsort $p2]} { lappend why "pin sets differ: layout {$p1}, reference {$p2}" }
    if {[llength $why]} { return [folis::result lvs fail [join $why {; }] report $report] }
    return [folis::result lvs pass "$top: circuits match uniquely, no property errors ([llength $p1] pins)" report $report]
}
