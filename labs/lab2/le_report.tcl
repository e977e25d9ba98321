# le_report.tcl -- the figures and the report of Lab 2's sizing sweep (Folis
# library specification, §7). Sourced by labs/lab2/le_sweep.tcl and
# tests/test_lab2_sweep.tcl.
#
#   folis::lesweep::figures M WHAT      one row's figures from a measures dict
#   folis::lesweep::least_pdp ROWS      the variant of least PDP
#   folis::lesweep::report RES META     the Markdown text; csv RES META the CSV
#   folis::lesweep::parse_report FILE   a report read back
#
# A row's figures, from the measures dict's fo4 (the multi-arc contract: one
# FO4 bench per arc; units ns, pJ, nW), in the report's units:
#   worst     the greatest single edge delay over every arc: {label edge ns}
#   mean      the mean over the arcs of (delay_rise + delay_fall) / 2, ns
#   energy    the mean over the arcs of the energy per transition, fJ
#   ecycle    the mean over the arcs of the energy of one 100 kHz period, fJ
#   leakage   the cell's leakage (mean over its input states), pW
#   pdp       (ecycle x f) x mean, aJ
# Each is computed here from the arcs and checked against the summary the
# characteriser gives (fo4 worst, delay, energy, ecycle, pdp) within
# 0.01 %: a disagreement is could-not-run, as is a missing, non-numeric,
# zero or negative figure.

namespace eval folis::lesweep {}

proc folis::lesweep::pos {v what} {
    if {![string is double -strict $v] || !($v > 0) || !($v < 1e30)} {
        error "$what is '$v', not a positive number" {} {FOLIS CANNOTRUN}
    }
    return $v
}
proc folis::lesweep::need {d key what} {
    if {![dict exists $d {*}$key]} { error "$what: no [join $key { }] in the measures" {} {FOLIS CANNOTRUN} }
    return [dict get $d {*}$key]
}

# The figures of one row from measures dict M (WHAT names it in errors).
proc folis::lesweep::figures {m what} {
    set fo4 [need $m fo4 $what]
    if {![dict exists $fo4 arcs] || [llength [dict get $fo4 arcs]] == 0} {
        error "$what: the measures' fo4 has no per-arc figures (the multi-arc characteriser of the Lab 2 contract)" {} {FOLIS CANNOTRUN}
    }
    set f [folis::spec pdp_frequency_hz]
    set worst {}; set wd 0
    set sd 0.0; set se 0.0; set sc 0.0; set n 0
    foreach a [dict get $fo4 arcs] {
        set lab [need $a label "$what arc"]
        foreach e {rise fall} {
            set d [pos [need $a delay_$e "$what arc $lab"] "$what arc $lab delay_$e"]
            if {$worst eq "" || $d > $wd} { set worst [list $lab $e]; set wd $d }
        }
        set sd [expr {$sd + ([dict get $a delay_rise] + [dict get $a delay_fall]) / 2.0}]
        set se [expr {$se + [pos [need $a energy "$what arc $lab"] "$what arc $lab energy"]}]
        set sc [expr {$sc + [pos [need $a ecycle "$what arc $lab"] "$what arc $lab ecycle"]}]
        incr n
    }
    set mean [expr {$sd / $n}]
    set ecyc [expr {$sc / $n}]
    set r [dict create worst_label [lindex $worst 0] worst_edge [lindex $worst 1] worst $wd \
        mean $mean energy [expr {1e3 * $se / $n}] ecycle [expr {1e3 * $ecyc}] \
        leakage [expr {1e3 * [pos [need $fo4 leakage $what] "$what leakage"]}] \
        pdp [expr {$ecyc * 1e-12 * $f * $mean * 1e-9 * 1e18}] arcs $n]
    # The characteriser's own summary must say the same.
    set w [need $fo4 worst $what]
    foreach {mine theirs scale} [list worst [need $w delay "$what worst"] 1 mean [need $fo4 delay $what] 1 \
            energy [need $fo4 energy $what] 1e3 ecycle [need $fo4 ecycle $what] 1e3 pdp [need $fo4 pdp $what] 1e6] {
        set t [expr {[pos $theirs "$what fo4 $mine"] * $scale}]
        if {abs([dict get $r $mine] - $t) > 1e-4 * $t} {
            error "$what: the arcs give $mine [fmt [dict get $r $mine]], the characteriser's fo4 summary [fmt $t]" {} {FOLIS CANNOTRUN}
        }
    }
    # Its worst names an arc and edge whose own delay is its worst delay.
    set wl [need $w label "$what worst"]; set we [need $w edge "$what worst"]
    set hit {}
    foreach a [dict get $fo4 arcs] { if {[dict get $a label] eq $wl} { set hit $a } }
    if {$hit eq "" || $we ni {rise fall} || abs([dict get $hit delay_$we] - [dict get $w delay]) > 1e-4 * [dict get $w delay]} {
        error "$what: the characteriser's worst edge '$wl $we' is not an arc's edge of delay [dict get $w delay] ns" {} {FOLIS CANNOTRUN}
    }
    return $r
}

# The variant of least PDP among ROWS (dict variant -> figures), a tie to
# the first in ROWS' order. Errors on an empty or non-numeric input.
proc folis::lesweep::least_pdp {rows} {
    if {[dict size $rows] == 0} { error "least PDP of no variant" {} {FOLIS CANNOTRUN} }
    set best {}
    dict for {v r} $rows {
        if {![dict exists $r pdp]} { error "variant $v has no PDP" {} {FOLIS CANNOTRUN} }
        set p [pos [dict get $r pdp] "PDP of $v"]
        if {$best eq "" || $p < $bp} { set best $v; set bp $p }
    }
    return $best
}

proc folis::lesweep::fmt {v} {
    if {abs($v) >= 100} { return [format %.1f $v] }
    if {abs($v) >= 10} { return [format %.2f $v] }
    return [format %.4g $v]
}

# The row's label in the report: LE 2/1, ..., "LE 2/1 drawn" for the drawn
# cell, "LE 2/1 drawn, no wiring C" for its devices alone.
proc folis::lesweep::row_label {v} {
    if {$v eq "drawn"} { return "LE 2/1 drawn" }
    if {$v eq "drawn_dev"} { return "LE 2/1 drawn, no wiring C" }
    return [variant $v label]
}
proc folis::lesweep::label_variant {label} {
    if {$label eq "LE 2/1 drawn"} { return drawn }
    if {$label eq "LE 2/1 drawn, no wiring C"} { return drawn_dev }
    foreach v [variant_names] { if {[variant $v label] eq $label} { return $v } }
    return ""
}

# The columns of a corner table, in order: header -> figure key.
proc folis::lesweep::columns {} {
    return {
        {worst delay (ns)} worst {worst arc} worst_label {worst edge} worst_edge {mean delay (ns)} mean
        {E/transition (fJ)} energy {E/cycle (fJ)} ecycle {leakage (pW)} leakage {PDP (aJ)} pdp
        {gate area (um2)} gate_area {cell area (um2)} cell_area {netlist} netlist
    }
}

# One table cell's text.
proc folis::lesweep::cell_text {r key} {
    set v [dict get $r $key]
    if {$key in {worst_label worst_edge netlist}} { return $v }
    if {$v eq ""} { return - }
    return [fmt $v]
}

# The report's text. RES: cell -> corner -> variant -> figures (with
# gate_area, cell_area ("" for a schematic), netlist); META: dict command date
# ngspice models ld, files (cell -> variant -> netlist as shown), gate (cell
# -> variant -> gate area, um2).
proc folis::lesweep::report {res meta} {
    set f [folis::spec pdp_frequency_hz]
    set L {}
    lappend L "# Lab 2: logical-effort stacks against minimum stacks" ""
    lappend L "Folis library specification, §7 (Lab 2) and §3 (sizing): nand3_1 and nor3_1 sized by"
    lappend L "logical effort and with minimum stacks, each at P/N 2/1 and 5/1, with the FO4 load of §6, PDP at"
    lappend L "[format %g [expr {$f / 1e3}]] kHz, at tt and ss. Every number below was written by the run." ""
    lappend L "- Command: `[dict get $meta command]`"
    lappend L "- Date: [dict get $meta date]; [dict get $meta ngspice]; models"
    lappend L "  `[dict get $meta models]`"
    lappend L {*}[method_lines $meta]
    dict for {cell corners} $res {
        lappend L "" "## [folis::cellname $cell]" ""
        lappend L {*}[device_table $cell $meta]
        dict for {corner rows} $corners {
            lappend L {*}[corner_table $cell $corner $rows]
        }
    }
    return [join $L \n]\n
}

# The report's method lines (what was simulated and how figures are made).
proc folis::lesweep::method_lines {meta} {
    set ld [dict get $meta ld]
    return [list \
        "- Schematic variants: netlists written by labs/lab2/le_netlist.tcl into the run folder, one" \
        "  X-device per transistor with the kit's full names (nfet_01v8_lvt, pfet_01v8), L = 0.15 um, each" \
        "  one finger. LE: a device in a stack of 3 is 3 x its reference width (Wn = 0.42 um, Wp = k x Wn at" \
        "  P/N k/1), parallel devices keep it; min: every device at the reference widths. Series order: nand3_1" \
        "  Y-A-B-C-VGND, nor3_1 VPWR-A-B-C-Y. Junctions: each drain and source its own W x Ld rectangle," \
        "  ad = as = W x Ld, pd = ps = 2 x (W + Ld), Ld = the extracted inv_1's ad/w (nfet [dict get $ld nfet] um," \
        "  pfet [dict get $ld pfet] um); internal stack nodes are not shared as in a layout. No wiring capacitance." \
        "- Drawn: the C netlist (devices and parasitic capacitance) Magic extracts from the cell's .mag" \
        "  (the LE 2/1 layout), the netlist the characteriser reads for the library; and the same netlist" \
        "  with its capacitors taken out (\"no wiring C\": the devices as drawn, their fingers and junctions)," \
        "  which tells the wiring capacitance's share from the devices' (a finger's width sets its model bin)." \
        "- Bench: the characteriser's (folis::spice::prepare and run_jobs, -full fo4; one ngspice session per" \
        "  netlist and corner, one thread, sessions read by folis::ngspice::parse): per arc, an ideal ramp ->" \
        "  inv_1 -> driver inv_1 -> the cell's input, side inputs at the values that let it through, Y driving" \
        "  4 inv_1 inputs; drivers and loads the extracted folis__inv_1." \
        "- Worst delay: the greatest single edge delay (50 % to 50 %) over the three arcs, with its arc and" \
        "  output edge. Mean delay: the mean over the arcs of (rise + fall) / 2." \
        "- E/transition: the mean over the arcs of the energy per output transition drawn from the cell's" \
        "  VPWR, leakage taken out. E/cycle: the mean over the arcs of one rise, one fall and the leakage of" \
        "  one period. PDP = E/cycle x f x mean delay (aJ). Leakage: the cell's DC leakage, mean over its" \
        "  8 input states, FO4 load on Y." \
        "- Area: gate area is the sum of W x L over the netlist's devices (not a cell area: a schematic has" \
        "  no layout); cell area is the drawn cell's boundary (FIXED_BBOX of its .mag)." \
        "- Least PDP is judged among the four schematic variants (same netlist kind); the drawn rows show" \
        "  what the layout changes against its schematic, LE 2/1."]
}

# The table of the devices of each variant of CELL.
proc folis::lesweep::device_table {cell meta} {
    set L {}
    lappend L "| variant | devices (count x model W um) | gate area (um2) | netlist |"
    lappend L "| --- | --- | --- | --- |"
    dict for {v file} [dict get $meta files $cell] {
        lappend L "| [row_label $v] | [dict get $meta devices $cell $v] | [fmt [dict get $meta gate $cell $v]] | $file |"
    }
    return $L
}

# One corner's table of CELL and its least-PDP and drawn-vs-schematic lines.
proc folis::lesweep::corner_table {cell corner rows} {
    set cd [folis::spec corners $corner]
    set L [list "" "### $corner ([dict get $cd process], [dict get $cd temp] C, VDD [dict get $cd vdd] V)" ""]
    set cols [columns]
    lappend L "| variant | [join [dict keys $cols] { | }] |"
    lappend L "|[string repeat " --- |" [expr {[dict size $cols] + 1}]]"
    dict for {v r} $rows {
        set cells [list [row_label $v]]
        dict for {h k} $cols { lappend cells [cell_text $r $k] }
        lappend L "| [join $cells { | }] |"
    }
    set sch [dict filter $rows key {*}[variant_names]]
    lappend L ""
    if {[dict size $sch] == [llength [variant_names]]} {
        set b [least_pdp $sch]
        lappend L "Least PDP at $corner: [row_label $b] ([fmt [dict get $sch $b pdp]] aJ)."
    } else {
        lappend L "Least PDP at $corner: not judged, only [join [lmap v [dict keys $sch] {row_label $v}] {, }] ran."
    }
    set parts {}
    foreach k {21 51} lab {2/1 5/1} {
        if {[dict exists $sch le$k] && [dict exists $sch min$k]} {
            lappend parts "at $lab LE/min PDP [format %.3g [expr {[dict get $sch le$k pdp] / [dict get $sch min$k pdp]}]], worst delay [format %.3g [expr {[dict get $sch le$k worst] / [dict get $sch min$k worst]}]]"
        }
    }
    if {[llength $parts]} { lappend L "Logical effort against minimum stacks: [join $parts {; }]." }
    foreach {a b what} {drawn le21 {Drawn LE 2/1 (extracted) against its schematic}
                        drawn_dev le21 {Drawn LE 2/1 devices, no wiring C, against the schematic}
                        drawn drawn_dev {Drawn LE 2/1, the wiring capacitance's share (extracted against no wiring C)}} {
        if {![dict exists $rows $a] || ![dict exists $rows $b]} continue
        set d [dict get $rows $a]; set s [dict get $rows $b]
        set parts {}
        foreach {k w} {worst {worst delay} mean {mean delay} energy E/transition leakage leakage pdp PDP} {
            lappend parts "$w [format %+.1f [expr {100.0 * ([dict get $d $k] / [dict get $s $k] - 1)}]] %"
        }
        lappend L "$what: [join $parts {, }]."
    }
    return $L
}

# The CSV text: one line per cell, corner and variant.
proc folis::lesweep::csv {res} {
    set L [list "cell,corner,variant,netlist,worst_delay_ns,worst_arc,worst_edge,mean_delay_ns,energy_fJ,ecycle_fJ,leakage_pW,pdp_aJ,gate_area_um2,cell_area_um2"]
    dict for {cell corners} $res {
        dict for {corner rows} $corners {
            dict for {v r} $rows {
                set l [list [folis::cellname $cell] $corner "\"[row_label $v]\"" "\"[dict get $r netlist]\""]
                foreach k {worst} { lappend l [format %.6g [dict get $r $k]] }
                lappend l "\"[dict get $r worst_label]\"" [dict get $r worst_edge]
                foreach k {mean energy ecycle leakage pdp gate_area} { lappend l [format %.6g [dict get $r $k]] }
                lappend l [expr {[dict get $r cell_area] eq "" ? "" : [format %.6g [dict get $r cell_area]]}]
                lappend L [join $l ,]
            }
        }
    }
    return [join $L \n]\n
}

# Reads a report back: dict tables (cell -> corner -> variant -> header ->
# cell text, in file order), least (cell -> corner -> variant named on its
# "Least PDP" line) and lines (cell -> corner -> le_min|drawn|drawn_dev|wiring
# -> the text after the colon of those lines). Errors name the file and line.
proc folis::lesweep::parse_report {file} {
    set out [dict create tables {} least {} lines {}]
    set cell {}; set corner {}; set hdr {}; set n 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        if {[regexp {^## (\S+)$} $l -> c]} { set cell $c; set corner {}; set hdr {}; continue }
        if {[regexp {^### (\S+) } $l -> c]} { set corner $c; set hdr {}; continue }
        if {[regexp {^Least PDP at (\S+): (.*) \(\S+ aJ\)\.$} $l -> c lab]} {
            dict set out least $cell $c [label_variant $lab]
            continue
        }
        if {[regexp {^(Logical effort against minimum stacks|Drawn LE 2/1[ ,].*?): (.*)\.$} $l -> what rest]} {
            set k [dict get {{Logical effort against minimum stacks} le_min
                {Drawn LE 2/1 (extracted) against its schematic} drawn
                {Drawn LE 2/1 devices, no wiring C, against the schematic} drawn_dev
                {Drawn LE 2/1, the wiring capacitance's share (extracted against no wiring C)} wiring} $what]
            dict set out lines $cell $corner $k $rest
            continue
        }
        if {![string match "|*" $l] || $corner eq ""} continue
        set cells [lmap x [split [string trim [string trim $l] |] |] {string trim $x}]
        if {[lindex $cells 0] eq "variant"} { set hdr $cells; continue }
        if {[string match ---* [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $hdr]} { error "$file line $n: [llength $cells] cells under [llength $hdr] headers" }
        set v [label_variant [lindex $cells 0]]
        if {$v eq ""} { error "$file line $n: '[lindex $cells 0]' is not a variant" }
        set row {}
        foreach h [lrange $hdr 1 end] x [lrange $cells 1 end] { dict set row $h $x }
        dict set out tables $cell $corner $v $row
    }
    return $out
}
