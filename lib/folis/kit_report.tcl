# kit_report.tcl -- the kit comparison's report (reports/kit_comparison.md,
# Folis library specification, §6, Reporting): per cell and corner Folis
# beside its sky130_fd_sc_hd twin, the ratios, the guide's aim per arc and
# edge, and where Folis loses, from the figures kit.tcl measured.

namespace eval folis::kit {}


proc folis::kit::g {v} { return [format %.4g $v] }
# A / B as a double; B = 0 is could-not-run (a figure of 0 is no figure).
proc folis::kit::div {a b} {
    if {$b == 0} { error "a figure is 0, so a ratio to it cannot be formed ($a / $b)" {} {FOLIS CANNOTRUN} }
    return [expr {double($a) / $b}]
}
proc folis::kit::ratio {k f} { return [format %.4g [div $k $f]] }

# The compared figures of ROW, in report units: a list of dicts
# {key title folis kit fnote knote} (fnote, knote: the worst edge's label).
proc folis::kit::items {row} {
    set ff [figures [dict get $row folis measures]]
    set kf [figures [dict get $row kit measures]]
    set out {}
    foreach {key title scale} {
        worst "worst delay (ns)" 1 delay "mean delay (ns)" 1
        transition_rise "mean rise transition (ns)" 1 transition_fall "mean fall transition (ns)" 1
        energy "energy per transition (fJ)" 1e3 leakage "leakage (pW)" 1e3 pdp "PDP at 100 kHz (aJ)" 1e6
    } {
        set it [dict create key $key title $title fnote "" knote ""]
        foreach side {folis kit} f [list $ff $kf] {
            if {$key eq "worst"} {
                set w [dict get $f worst]
                dict set it $side [dict get $w delay]
                dict set it [string index $side 0]note "[dict get $w label] [dict get $w edge]"
            } else {
                dict set it $side [expr {[dict get $f $key] * $scale}]
            }
        }
        lappend out $it
    }
    lappend out [dict create key area title "area (um²)" fnote "" knote "" \
        folis [dict get $row folis area] kit [dict get $row kit area]]
    return [list $out $ff $kf]
}

# The per-arc delays of FF (Folis) and KF (kit), matched by label.
proc folis::kit::arc_lines {ff kf what} {
    set t {}
    lappend t "| arc | Folis rise (ns) | Folis fall (ns) | kit rise (ns) | kit fall (ns) | kit/Folis rise | kit/Folis fall |"
    lappend t "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"
    set karcs {}
    foreach a [dict get $kf arcs] { dict set karcs [dict get $a label] $a }
    foreach a [dict get $ff arcs] {
        set l [dict get $a label]
        if {![dict exists $karcs $l]} {
            error "$what: the kit cell has no arc '$l' (its arcs: [join [dict keys $karcs] {, }])" {} {FOLIS CANNOTRUN}
        }
        set k [dict get $karcs $l]
        lappend t "| $l | [g [dict get $a delay_rise]] | [g [dict get $a delay_fall]] | [g [dict get $k delay_rise]] | [g [dict get $k delay_fall]] | [ratio [dict get $k delay_rise] [dict get $a delay_rise]] | [ratio [dict get $k delay_fall] [dict get $a delay_fall]] |"
    }
    if {[llength [dict get $kf arcs]] != [llength [dict get $ff arcs]]} {
        error "$what: [llength [dict get $ff arcs]] Folis arcs against [llength [dict get $kf arcs]] kit arcs" {} {FOLIS CANNOTRUN}
    }
    return $t
}

# Leakage per input state of ROW: a list of dicts {when out folis kit}
# (pW; out: the output levels, e.g. "Y high").
proc folis::kit::states {row} {
    set fm [dict get $row folis measures]
    set km [dict get $row kit measures]
    set kl {}
    foreach l [dict get $km leakage] { dict set kl [dict get $l when] [dict get $l value] }
    set vdd [dict get $fm vdd]
    set out {}
    foreach l [dict get $fm leakage] s [dict get $fm swing] {
        set w [dict get $l when]
        if {![dict exists $kl $w]} { error "the kit's measures of [dict get $km cell] have no leakage state $w" {} {FOLIS CANNOTRUN} }
        set lv [lmap {o v} [dict get $s outputs] {string cat "$o " [expr {$v > $vdd / 2.0 ? "high" : "low"}]}]
        lappend out [dict create when $w out [join $lv ", "] folis [expr {[dict get $l value] * 1e3}] \
            kit [expr {[dict get $kl $w] * 1e3}]]
    }
    return $out
}

# The section of one row: the figures, the arcs, leakage by state, devices.
proc folis::kit::section {row} {
    lassign [items $row] its ff kf
    set fm [dict get $row folis measures]
    set c [dict get $row cell]
    set what "$c at [dict get $row corner]"
    set t [list "" "## $c at [dict get $fm corner] ([dict get $fm process], [dict get $fm temp] C, VDD [dict get $fm vdd] V)" ""]
    lappend t "| figure | Folis [dict get $row folis name] | kit [dict get $row kit name] | kit/Folis |"
    lappend t "| --- | ---: | ---: | ---: |"
    foreach it $its {
        set fv [g [dict get $it folis]]; set kv [g [dict get $it kit]]
        if {[dict get $it fnote] ne ""} { append fv " ([dict get $it fnote])"; append kv " ([dict get $it knote])" }
        lappend t "| [dict get $it title] | $fv | $kv | [ratio [dict get $it kit] [dict get $it folis]] |"
    }
    lappend t "" "Delays per arc, 50 % to 50 %:" ""
    lappend t {*}[arc_lines $ff $kf $what]
    lappend t "" "Leakage per input state (pW, DC power from VPWR, FO4 load on the output):" ""
    lappend t "| input state | output | Folis | kit | kit/Folis |" "| --- | --- | ---: | ---: | ---: |"
    foreach s [states $row] {
        lappend t "| [dict get $s when] | [dict get $s out] | [g [dict get $s folis]] | [g [dict get $s kit]] | [ratio [dict get $s kit] [dict get $s folis]] |"
    }
    lappend t ""
    foreach side {folis kit} w {Folis kit} {
        set d [dict get $row $side devices]
        lappend t "Devices of $w's extracted netlist: nfet [join [dict get $d nfet] {, }]; pfet [join [dict get $d pfet] {, }]."
    }
    return $t
}

# The aim of the comparison, judged for each row: the worst edge 20 times
# the kit's or more, in no more area than the kit's.
proc folis::kit::aim_line {row} {
    lassign [items $row] its ff kf
    foreach it $its { set I([dict get $it key]) $it }
    set w $I(worst)
    set r [div [dict get $w kit] [dict get $w folis]]
    set l "- [dict get $row cell] at [dict get $row corner]: worst delay kit/Folis [g $r] (kit [dict get $w knote] [g [dict get $w kit]] ns, Folis [dict get $w fnote] [g [dict get $w folis]] ns)"
    append l [expr {$r >= 20 ? ": the lead of 20x or more is kept" : ": misses the aim on speed (under 20x)"}]
    # Edge by edge on Folis's worst arc.
    set label [dict get $ff worst label]
    foreach a [dict get $ff arcs] { if {[dict get $a label] eq $label} { set fa $a } }
    foreach a [dict get $kf arcs] { if {[dict get $a label] eq $label} { set ka $a } }
    set parts {}
    set under {}
    foreach e {rise fall} {
        set x [div [dict get $ka delay_$e] [dict get $fa delay_$e]]
        lappend parts "$e [g $x]"
        if {$x < 20} { lappend under $e }
    }
    append l "; on Folis's worst arc $label edge by edge, kit/Folis [join $parts {, }]"
    if {[llength $under]} { append l " (the [join $under { and }] under 20x)" }
    set a $I(area)
    append l "; area Folis [g [dict get $a folis]] um², kit [g [dict get $a kit]] um²"
    append l [expr {[dict get $a folis] <= [dict get $a kit] * (1 + 1e-9) ? ": no more than the kit's." : ": misses the aim on area (more than the kit's)."}]
    set lk $I(leakage)
    if {[dict get $lk folis] > [dict get $lk kit]} {
        append l " Leakage [g [dict get $lk folis]] pW against the kit's [g [dict get $lk kit]] pW: [g [div [dict get $lk folis] [dict get $lk kit]]] times the kit's."
    }
    return $l
}

# What the figures show where Folis is the greater (kit/Folis under 1).
proc folis::kit::loss_lines {row} {
    lassign [items $row] its
    set what "[dict get $row cell] at [dict get $row corner]"
    set out {}
    foreach it $its {
        set f [dict get $it folis]; set k [dict get $it kit]
        if {$k >= $f} continue
        set t [string map {" (" ", " ")" ""} [dict get $it title]]
        set l "- $what, $t: Folis [g $f], kit [g $k]; kit/Folis [ratio $k $f], Folis [g [div $f $k]] times the kit's"
        if {[dict get $it key] eq "leakage"} { append l [leak_detail $row] }
        lappend out "$l."
    }
    if {[llength $out] == 0} { lappend out "- $what: in no figure is the kit's lower." }
    return $out
}

# The leakage by output level (the states of the table above, grouped) and
# the devices that are off at that level: in a cell whose every device gate
# is an input (one stage), a low output has its pfet network (pull-up) off
# and a high output its nfet network (pull-down).
proc folis::kit::leak_detail {row} {
    set one 1
    foreach side {folis kit} {
        set d [dict get $row $side devices]
        foreach gnode [dict get $d gates] { if {$gnode ni [dict get $d inputs]} { set one 0 } }
    }
    set groups {}
    foreach s [states $row] { dict lappend groups [dict get $s out] $s }
    set parts {}
    dict for {out ss} $groups {
        set p "$out"
        if {$one && [regexp {^\S+ (low|high)$} $out -> lv]} {
            set kind [expr {$lv eq "low" ? "pfet" : "nfet"}]
            append p " (the $kind network off: Folis [join [dict get $row folis devices $kind] {, }], kit [join [dict get $row kit devices $kind] {, }])"
        }
        set n [llength $ss]
        append p " in $n state[expr {$n > 1 ? "s" : " ([dict get [lindex $ss 0] when])"}]:"
        foreach {w key} {Folis folis kit kit} {
            append p " $w [span [lmap x $ss {dict get $x $key}]] pW,"
        }
        append p " Folis [span [lmap x $ss {div [dict get $x folis] [dict get $x kit]}]] times the kit's"
        lappend parts $p
    }
    return "; by output level: [join $parts {; }]"
}
# "A" for one value or equal ones, else "A to B" (least to greatest).
proc folis::kit::span {vals} {
    set lo [tcl::mathfunc::min {*}$vals]
    set hi [tcl::mathfunc::max {*}$vals]
    return [expr {[g $lo] eq [g $hi] ? [g $lo] : "[g $lo] to [g $hi]"}]
}

# Writes the report of ROWS (run_sessions) to FILE. MADE_BY: the command.
proc folis::kit::write_report {file rows made_by} {
    variable lib
    if {[llength $rows] == 0} { error "kit report: no row to write" {} {FOLIS CANNOTRUN} }
    set khz [format %g [expr {[folis::spec pdp_frequency_hz] / 1e3}]]
    set t [list "# Folis against the kit ($lib): FO4 figures, extracted against extracted" ""]
    lappend t "Made by $made_by; written by folis::kit::write_report (Folis library specification, §6, Reporting)." ""
    lappend t "- Netlists: Magic extracts each library's own layout with the same script and options"
    lappend t "  (magic/extract.tcl through folis::extract::run); the C netlist (devices and every parasitic"
    lappend t "  capacitance) is measured. Folis: cells/CELL/folis__CELL.mag. Kit: its own"
    lappend t "  \$PDK_ROOT/\$PDK/libs.ref/$lib/mag/${lib}__CELL.mag, read in place (PDK=sky130A)."
    lappend t "- Bench (§6): an ideal ramp drives an inv_1, which drives the driver inv_1, whose only load is"
    lappend t "  the cell's input; side inputs tied to let it through; the output drives four inv_1 inputs."
    lappend t "  Each library's own extracted inv_1 drives and loads its cell (folis__inv_1 for Folis,"
    lappend t "  ${lib}__inv_1 for the kit). One ngspice session per cell, library and corner"
    lappend t "  (folis::spice -full fo4)."
    lappend t "- Delay 50 % to 50 %, transition 10 % to 90 %. Worst delay: the greatest single edge delay"
    lappend t "  over the arcs (its arc and output edge). Mean delay: the mean over the arcs of (rise + fall) / 2."
    lappend t "  Transitions and energy: means over the arcs. Energy per transition: drawn from the cell's"
    lappend t "  own VPWR over one output edge, leakage taken out, mean of the two edges. Leakage: DC power"
    lappend t "  from VPWR, mean of the input states. PDP at $khz kHz: (mean energy of one cycle, both edges and"
    lappend t "  the leakage over the period) / period x mean delay."
    lappend t "- Area: the FIXED_BBOX of each library's .mag (the kit's from its .mag, not its LEF)."
    lappend t "- kit/Folis: the kit's figure over Folis's; above 1, Folis's figure is the lower."
    foreach row $rows { lappend t {*}[section $row] }
    lappend t "" "## Against the aim" ""
    lappend t "The aim: every cell a lead of 20x or more on its worst arc (kit worst delay over Folis worst"
    lappend t "delay) in no more area than its kit twin." ""
    foreach row $rows { lappend t [aim_line $row] }
    lappend t "" "## Where Folis loses" ""
    lappend t "Every figure where Folis's is the greater (kit/Folis under 1), from the tables above:" ""
    foreach row $rows { lappend t {*}[loss_lines $row] }
    lappend t ""
    return [folis::writefile $file [join $t \n]]
}
