# lvs.tcl -- the LVS gate (Folis library specification, §5.2).
# Netgen with the kit's sky130A setup, unchanged: the netlist Magic extracts
# against the cell's hand-written CDL. The verdict, as tool-facts says: the
# text after the last "Final result:" starts "Circuits match uniquely." and
# holds no "Property errors were found"; in the JSON, the top cell has no bad
# nets, elements or properties and equal pin lists. Netgen does not see two
# ports swapped on a .subckt line, so the port order of both netlists is
# checked against §2's (ASCII order of the names) here.

package require json
namespace eval folis::lvs {}

# The port names on the .subckt line of cell NAME in a netlist file.
proc folis::lvs::subckt_ports {file name} {
    set text [folis::readfile $file]
    # Join continuation lines.
    regsub -all {\n\+} $text { } text
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $name]\\s+(.*)\$" $l -> ports]} {
            set out {}
            foreach p $ports {
                if {[string first = $p] >= 0} break
                lappend out $p
            }
            return $out
        }
    }
    error "no .subckt $name line in $file" {} {FOLIS CANNOTRUN}
}

# §2: all ports in ASCII order of their names.
proc folis::lvs::port_order_ok {ports} {
    return [expr {$ports eq [lsort -ascii $ports]}]
}

# Runs LVS of LAYOUT against REFERENCE for cell NAME; report in OUTDIR.
proc folis::lvs::run {name layout reference outdir} {
    folis::gate LVS {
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
        lappend why "Netgen: property errors (W or L outside the setup's tolerance)"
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
        set ports [subckt_ports $f $name]
        if {![port_order_ok $ports]} {
            lappend why "$what .subckt ports {$ports} are not in §2's order {[lsort -ascii $ports]}"
        }
    }
    if {[llength $why]} {
        return [folis::result LVS fail [join $why {; }] report $report]
    }
    return [folis::result LVS pass "circuits match uniquely, no property errors, ports in §2 order" report $report]
}
