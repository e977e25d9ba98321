# inw_cost_report.tcl -- the report of inw_cost.tcl (reports/inw_cost.md)
# and its reader. Sourced by inw_cost.tcl.

proc folis::inwcost::wlabel {wn} {
    lassign [pfet $wn] wpf mp
    if {$mp == 1} { return $wpf }
    return "$mp x $wpf"
}

# res: corner -> Wn -> figures; meta: command date ngspice kit.
proc folis::inwcost::report {res meta} {
    variable wns; variable ld; variable pfet_max; variable l
    set sw [folis::spec swing]
    set L [list "# Lab 1: the cost of a wider nfet base width (estimate)" ""]
    lappend L "Folis library specification, §3 and §9: the inverse-narrow-width sweep"
    lappend L "(reports/inw_sweep.md) gives the threshold of each width; this estimate gives what a wider"
    lappend L "Wn costs inv_1 in delay, energy and swing. Every number below was written by the run."
    lappend L ""
    lappend L "- Command: `[dict get $meta command]`"
    lappend L "- Date: [dict get $meta date]; [dict get $meta ngspice]; models"
    lappend L "  `\$PDK_ROOT/\$PDK/libs.tech/combined/sky130.lib.spice` ([dict get $meta kit]), one section per corner of §4."
    lappend L "- Inverters: schematic, nfet_01v8_lvt Wn and pfet_01v8 Wp = 2 x Wn, L = $l um; a pfet wider"
    lappend L "  than $pfet_max um as two fingers of Wp / 2. Junctions ad/as = W x $ld um, pd/ps = 2 x (W + $ld um)"
    lappend L "  ($ld um: the diffusion length of inv_1's extracted pfet); no wiring capacitance, so every"
    lappend L "  figure is below the extracted cell's: read the widths against each other."
    lappend L "- Wn: [join $wns {, }] um (the least legal width; the widest whose pfet is one finger of"
    lappend L "  $pfet_max um; the widest nfet finger of the kit's sky130_fd_sc_hd cells)."
    lappend L "- Bench at tt and ss: ideal pulse (ramps 100 ns, period 10 us) -> same-size inverter -> DUT ->"
    lappend L "  4 x same-size inverter (FO4), each on a supply of its own; delay 50 % to 50 % from the DUT's"
    lappend L "  input, tpd = (tpLH + tpHL) / 2; E/cycle from the DUT's supply over one period; PDP ="
    lappend L "  E/cycle x 100 kHz x tpd. `.option gmin=1e-18`, maximum step 1/4000 of the half period,"
    lappend L "  one thread."
    lappend L "- Swing and leakage at every corner: the DUT with an ideal input at 0 and at VDD, the same"
    lappend L "  four loads; leakage the mean of the two states."
    foreach c [folis::corners liberty] {
        set cd [folis::spec corners $c]
        lappend L "" "## Corner $c ([dict get $cd process], [dict get $cd temp] C, VDD [dict get $cd vdd] V)" ""
        lappend L "| Wn (um) | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | E/cycle (fJ) | PDP (aJ) | leakage (pW) |"
        lappend L "| --- | --- | --- | --- | --- | --- | --- | --- |"
        set rows [dict get $res $c]
        foreach wn $wns {
            set r [dict get $rows $wn]
            lappend L "| $wn | [wlabel $wn] | [format %.1f [dict get $r tplh]] | [format %.1f [dict get $r tphl]] | [format %.1f [dict get $r tpd]] | [format %.4g [dict get $r energy]] | [format %.4g [dict get $r pdp]] | [format %.4g [dict get $r leak]] |"
        }
        set k [least_pdp $rows]
        lappend L "" "Least PDP at $c: Wn $k um ([format %.4g [dict get $rows $k pdp]] aJ)."
    }
    lappend L "" "## Swing (DC, % of VDD)" ""
    lappend L "§5.3's limits: VOL <= [expr {100 * [dict get $sw vol_max_frac]}] %, VOH >= [expr {100 * [dict get $sw voh_min_frac]}] %." ""
    set h "| Wn (um) |"; set s "| --- |"
    foreach c [folis::corners swing] { append h " $c VOL | $c VOH |"; append s " --- | --- |" }
    lappend L $h $s
    foreach wn $wns {
        set row [list $wn]
        foreach c [folis::corners swing] {
            lappend row [format %.3g [dict get $res $c $wn vol]] [format %.5g [dict get $res $c $wn voh]]
        }
        lappend L "| [join $row { | }] |"
    }
    return [join $L \n]\n
}

# Reads a report's corner tables: corner -> Wn -> {header -> cell}, and
# least: corner -> Wn named on its "Least PDP" line.
proc folis::inwcost::parse_report {file} {
    set out [dict create tables {} least {}]
    set c ""; set hdr {}; set n 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        if {[regexp {^## Corner (\S+)} $l -> c]} { set hdr {}; continue }
        if {[regexp {^## } $l]} { set c ""; set hdr {}; continue }
        if {[regexp {^Least PDP at (\S+): Wn (\S+) um } $l -> lc wn]} { dict set out least $lc $wn; continue }
        if {$c eq "" || ![string match "|*" $l]} continue
        set cells [lmap x [split [string trim [string trim $l] |] |] { string trim $x }]
        if {[lindex $cells 0] eq "Wn (um)"} { set hdr $cells; continue }
        if {[string match ---* [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $hdr]} { error "$file line $n: [llength $cells] cells under [llength $hdr] headers" {} {FOLIS CANNOTRUN} }
        foreach h [lrange $hdr 2 end] x [lrange $cells 2 end] {
            if {![string is double -strict $x]} { error "$file line $n: '$x' under '$h' is not a number" {} {FOLIS CANNOTRUN} }
            dict set out tables $c [lindex $cells 0] $h $x
        }
    }
    return $out
}

# Checks a report: a table for each library corner with every Wn, and its
# "Least PDP" line naming the least of its PDP column.
proc folis::inwcost::check_report {file} {
    variable wns
    set r [parse_report $file]
    foreach c [folis::corners liberty] {
        if {![dict exists $r tables $c]} { error "$file: no table for corner $c" {} {FOLIS CANNOTRUN} }
        if {[dict keys [dict get $r tables $c]] ne $wns} { error "$file: corner $c has Wn {[dict keys [dict get $r tables $c]]}, want {$wns}" {} {FOLIS CANNOTRUN} }
        set rows {}
        dict for {wn row} [dict get $r tables $c] { dict set rows $wn pdp [dict get $row {PDP (aJ)}] }
        if {![dict exists $r least $c]} { error "$file: no 'Least PDP at $c' line" {} {FOLIS CANNOTRUN} }
        if {[dict get $r least $c] ne [least_pdp $rows]} {
            error "$file: 'Least PDP at $c' names Wn [dict get $r least $c] um, the table's least PDP is at [least_pdp $rows] um" {} {FOLIS CANNOTRUN}
        }
    }
    return $r
}
