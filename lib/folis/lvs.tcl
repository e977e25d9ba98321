# lvs.tcl -- the LVS gate (Folis library specification, §5.2).
# Netgen with the kit's sky130A setup, unchanged: the netlist Magic extracts
# against the cell's hand-written CDL. The verdict, as tool-facts says: the
# text after the last "Final result:" starts "Circuits match uniquely." and
# holds no "Property errors were found"; in the JSON, the top cell has no bad
# nets, elements or properties and equal pin lists. Netgen does not see two
# ports swapped on a .subckt line, so the port order of both netlists is
# checked against §2's (ASCII order of the names) here. Before Netgen runs,
# both netlists are read here line by line (read_netlist): a line Netgen
# would read in its own way (a cut-off cell, a W of "0.4x2", a directive) is
# could-not-run, not a verdict.
#
# The fill cell (no devices) has its own verdict: empty_cell.

package require json
namespace eval folis::lvs {}

# The port names on the .subckt line of cell NAME in a netlist file, as
# read_netlist reads them (the whole netlist is read; a line it does not
# read is could-not-run).
proc folis::lvs::subckt_ports {file name} {
    return [dict get [read_netlist $file $name] ports]
}

# §2: all ports in ASCII order of their names.
proc folis::lvs::port_order_ok {ports} {
    return [expr {$ports eq [lsort -ascii $ports]}]
}

# Reads the .subckt NAME of a SPICE netlist FILE (the CDL or Magic's LVS
# netlist) and returns a dict: ports {...}, elements N. Read: blank lines,
# "*" comments, "+" continuations, one ".subckt NAME ports", X lines (an
# instance name, its nodes, a model, then name=value parameters whose values
# are numbers, see folis::extract::number), ".ends" or ".ends NAME", and
# ".end" after it. Any other line (another element kind, a directive, a
# second .subckt, a value that is not a number) or a .subckt without .ends
# is could-not-run, naming the file and line.
proc folis::lvs::read_netlist {file name} {
    set text [folis::readfile $file]
    set lines {}
    set n 0
    foreach l [split $text \n] {
        incr n
        set t [string trim $l]
        if {[string index $t 0] eq "+"} {
            if {[llength $lines] == 0 || [lindex $lines end 1] eq ""} {
                error "$file line $n: a '+' line continues nothing" {} {FOLIS CANNOTRUN}
            }
            lset lines end 1 "[lindex $lines end 1] [string range $t 1 end]"
            continue
        }
        if {$t eq "" || [string index $t 0] eq "*"} { lappend lines [list $n ""]; continue }
        lappend lines [list $n $t]
    }
    set state before
    set ports {}
    set elements 0
    foreach nl $lines {
        lassign $nl n t
        if {$t eq ""} continue
        set where "$file line $n"
        set w [regexp -inline -all {\S+} $t]
        set key [string tolower [lindex $w 0]]
        switch -- $state {
            before {
                if {$key eq ".subckt" && [lindex $w 1] eq $name} {
                    set ports [lrange $w 2 end]
                    foreach p $ports {
                        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} {
                            error "$where: port '$p' of .subckt $name is not a plain name" {} {FOLIS CANNOTRUN}
                        }
                    }
                    set state in
                    continue
                }
                error "$where: expected '.subckt $name', read: $t" {} {FOLIS CANNOTRUN}
            }
            in {
                if {$key eq ".ends"} {
                    if {[llength $w] > 2 || ([llength $w] == 2 && [lindex $w 1] ne $name)} {
                        error "$where: '.ends' of another cell than $name: $t" {} {FOLIS CANNOTRUN}
                    }
                    set state after
                    continue
                }
                if {![string match {[xX]*} $key]} {
                    error "$where: only X-device lines are read inside .subckt $name (write each device as an X line with the kit's full model name): $t" \
                        {} {FOLIS CANNOTRUN}
                }
                set params {}
                set rest [lrange $w 1 end]
                while {[llength $rest] && [string first = [lindex $rest end]] >= 0} {
                    set params [linsert $params 0 [lindex $rest end]]
                    set rest [lrange $rest 0 end-1]
                }
                if {[llength $rest] < 2} {
                    error "$where: an X line needs nodes and a model: $t" {} {FOLIS CANNOTRUN}
                }
                foreach tok $rest {
                    if {![regexp {^[A-Za-z0-9_.:#<>\[\]/-]+$} $tok]} {
                        error "$where: '$tok' is not a node or model name: $t" {} {FOLIS CANNOTRUN}
                    }
                }
                foreach pv $params {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $pv -> - v] || [folis::extract::number $v] eq ""} {
                        error "$where: parameter '$pv' is not name=number: $t" {} {FOLIS CANNOTRUN}
                    }
                }
                incr elements
            }
            after {
                if {$key eq ".end" && [llength $w] == 1} { set state end; continue }
                error "$where: a line after '.ends' of $name: $t" {} {FOLIS CANNOTRUN}
            }
            end {
                error "$where: a line after '.end': $t" {} {FOLIS CANNOTRUN}
            }
        }
    }
    if {$state eq "before"} { error "$file has no '.subckt $name' line" {} {FOLIS CANNOTRUN} }
    if {$state eq "in"} { error "$file: .subckt $name has no '.ends' (the file is cut off?)" {} {FOLIS CANNOTRUN} }
    return [dict create ports $ports elements $elements]
}

# Runs LVS of LAYOUT against REFERENCE for cell NAME; report in OUTDIR.
proc folis::lvs::run {name layout reference outdir} {
    folis::gate LVS {
        foreach f [list $layout $reference] {
            if {[catch {read_netlist $f $name} e]} {
                error "$e. LVS did not run: correct that netlist (the CDL is hand-written X-device lines; the layout's netlist is Magic's, written again by extraction)" \
                    {} {FOLIS CANNOTRUN}
            }
        }
        file mkdir $outdir
        set report [file join $outdir $name.lvs.rpt]
        set json [file join $outdir $name.lvs.json]
        set log [file join $outdir $name.lvs.log]
        file delete -force $report $json
        set setup [folis::pdkfile libs.tech netgen $::env(PDK)_setup.tcl]
        set netgen [folis::tool netgen]
        set text [folis::run $log [list $netgen -batch source [file join [folis::root] netgen lvs.tcl]] \
            -env [dict create FOLIS_LAYOUT $layout FOLIS_REFERENCE $reference FOLIS_CELL $name \
                      FOLIS_SETUP $setup FOLIS_REPORT $report]]
        folis::require_sentinel $text lvs $log
        verdict_of $name $report $json $layout $reference
    }
}

# The devices and values Netgen's report TEXT names under its property
# errors, as ": DEVICE P A against B (delta D, cutoff C); ..." ("" when it
# names none: the verdict does not depend on this, it only says where).
#   sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:0:
#    w circuit1: 0.42   circuit2: 0.4158   (delta=1.01%, cutoff=1%)
proc folis::lvs::property_errors {text} {
    set out {}
    set dev ""
    foreach l [split $text \n] {
        if {[regexp {^(\S+) vs\. \S+:$} $l -> d]} { set dev $d; continue }
        if {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+), cutoff=([^)]+)\)} \
                $l -> p a b dl c]} {
            lappend out "$dev $p $a against $b (delta $dl, cutoff $c)"
        }
    }
    return [expr {[llength $out] ? ": [join [lsort -unique $out] {; }]" : ""}]
}

# Reads Netgen's report and JSON and checks the port order. Returns a gate result.
proc folis::lvs::verdict {name report json layout reference} {
    folis::gate LVS { verdict_of $name $report $json $layout $reference }
}
proc folis::lvs::verdict_of {name report json layout reference} {
    set text [folis::readfile $report]
    set i [string last "Final result:" $text]
    if {$i < 0} {
        return [folis::result LVS cannot-run "no 'Final result:' in $report" report $report]
    }
    set final [string trim [string range $text [expr {$i + 13}] end]]
    set why {}
    if {![string match "Circuits match uniquely.*" $final]} {
        lappend why "Netgen: [lindex [split $final \n] 0]"
    }
    if {[string first "Property errors were found" $final] >= 0} {
        lappend why "Netgen: property errors (W or L outside the setup's tolerance)[property_errors $text]"
    }
    # The JSON's last element is the top cell.
    set jt [folis::readfile $json]
    if {[catch {::json::json2dict $jt} j]} {
        return [folis::result LVS cannot-run "$json is not JSON: $j" report $report]
    }
    set top [lindex $j end]
    if {![dict exists $top name] || ![dict exists $top pins]} {
        return [folis::result LVS cannot-run "$json: the top cell has no name or pins" report $report]
    }
    # The top cell compared must be this cell on both sides.
    if {[dict get $top name] ne [list $name $name]} {
        return [folis::result LVS cannot-run "$json: the top cell compared is {[dict get $top name]}, not $name on both sides" report $report]
    }
    foreach k {badnets badelements properties} {
        if {[dict exists $top $k] && [llength [dict get $top $k]] > 0} {
            lappend why "Netgen JSON: $k not empty"
        }
    }
    lassign [dict get $top pins] p1 p2
    if {[lsort $p1] ne [lsort $p2]} {
        lappend why "pin lists differ: layout {$p1}, reference {$p2}"
    }
    # §2 port order on both .subckt lines.
    foreach {what f} [list layout $layout reference $reference] {
        set ports [dict get [read_netlist $f $name] ports]
        if {![port_order_ok $ports]} {
            lappend why "$what .subckt ports {$ports} are not in §2's order {[lsort -ascii $ports]}"
        }
    }
    if {[llength $why]} {
        return [folis::result LVS fail [join $why {; }] report $report]
    }
    return [folis::result LVS pass "circuits match uniquely, no property errors, ports in §2 order" report $report]
}

# ---- the fill cell's LVS (moved here from block.tcl) ---------------------

# LVS of a cell without devices (folis__fill_1). Netgen does not compare two
# empty circuits: its final result reads "... has no elements and/or nodes.
# Not checked." and its JSON names no top cell, which run reads
# as could-not-run. For that answer only, the verdict is read here: Netgen's
# "Cell pin lists are equivalent.", no element line in either netlist's
# .subckt, the same ports on both .subckt lines, in §2's order. Any other
# answer is run's own.
proc folis::lvs::empty_cell {name layout reference outdir} {
    set r [run $name $layout $reference $outdir]
    if {[dict get $r status] eq "pass" || ![dict exists $r report] || ![file readable [dict get $r report]]} {
        return $r
    }
    folis::gate LVS {
        set report [dict get $r report]
        set text [folis::readfile $report]
        set i [string last "Final result:" $text]
        if {$i < 0 || ![regexp {^\s*Verify:\s+cell \S+ has no elements and/or nodes\.\s+Not checked\.\s*$} \
                [string range $text [expr {$i + 13}] end]]} {
            return $r
        }
        set why {}
        if {[string first "Cell pin lists are equivalent." $text] < 0} {
            lappend why "Netgen: the pin lists are not equivalent"
        }
        set ports {}
        foreach {what f} [list layout $layout reference $reference] {
            set nl [read_netlist $f $name]
            set p [dict get $nl ports]
            dict set ports $what $p
            if {![port_order_ok $p]} {
                lappend why "$what .subckt ports {$p} are not in §2's order {[lsort -ascii $p]}"
            }
            set n [dict get $nl elements]
            if {$n > 0} { lappend why "$what netlist holds $n elements" }
        }
        if {[dict get $ports layout] ne [dict get $ports reference]} {
            lappend why "ports differ: layout {[dict get $ports layout]}, reference {[dict get $ports reference]}"
        }
        if {[llength $why]} {
            return [folis::result LVS fail [join $why {; }] report $report]
        }
        folis::result LVS pass "no devices in either netlist, ports equal and in §2's order (Netgen: empty cells, not compared)" report $report
    }
}
