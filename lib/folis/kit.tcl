# kit.tcl -- `tclsh folis.tcl kit [-corner C] [CELL ...]`: each Folis cell beside its
# sky130_fd_sc_hd twin, measured by the same FO4 bench at the same corners
# (Folis library specification, §6, Reporting), written to
# reports/kit_comparison.md.
#
# Netlists: Magic extracts both layouts with the same script and options
# (folis::extract::run, magic/extract.tcl; the C netlist is the one
# measured). The kit's layouts are read in place from
# $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/mag, never copied; the extraction
# writes into the run folder, and the kit's layout folder is listed (names,
# sizes, times) before and after each kit extraction: a change is an error.
# Bench: folis::spice -full fo4 (§6 FO4) at the library corners; each
# library's own inv_1 drives the cell and is its load (the kit cell:
# -inv sky130_fd_sc_hd__inv_1 with the kit inv_1's extracted netlist). All
# sessions go through one run_jobs call, 2 at a time.
# Areas: the FIXED_BBOX of each library's .mag (folis::liberty::mag_area).
# The report's figures are computed here from the per-arc FO4 figures of
# the measures dict (worst edge, means over the arcs, PDP); the measures'
# own worst edge and mean delay must agree with them.

namespace eval folis::kit {
    variable lib sky130_fd_sc_hd
    variable report reports/kit_comparison.md
}

# The kit cell of a short name: inv_1 -> sky130_fd_sc_hd__inv_1.
proc folis::kit::cellname {short} { variable lib; return ${lib}__$short }

# The kit's layout folder, read in place. Errors name the folder and what to do.
proc folis::kit::magdir {} {
    variable lib
    set todo "the kit comparison reads the kit's $lib layouts in place from \$PDK_ROOT/\$PDK/libs.ref/$lib/mag: set PDK_ROOT and PDK to the installed kit (the default is PDK_ROOT=/opt/pdk PDK=sky130A)"
    if {[catch {folis::pdk} p]} { error "$p; $todo" {} {FOLIS CANNOTRUN} }
    set d [file join $p libs.ref $lib mag]
    if {![file isdirectory $d]} { error "the kit's layout folder $d is missing; $todo" {} {FOLIS CANNOTRUN} }
    return $d
}

# The kit's .mag of TWIN; CELL names the Folis cell whose cell.tcl gives it.
proc folis::kit::mag {twin {cell ""}} {
    set f [file join [magdir] $twin.mag]
    if {![file readable $f]} {
        set from [expr {$cell eq "" ? "" : " (kit_twin of cells/$cell/cell.tcl)"}]
        error "the kit has no layout of $twin$from: $f is missing; kit_twin must name a cell of the kit's [file dirname $f] (or set PDK_ROOT and PDK to a kit that holds it)" \
            {} {FOLIS CANNOTRUN}
    }
    return $f
}

# Names, sizes and modification times of the files in DIR.
proc folis::kit::listing {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        file stat $f st
        lappend out [list [file tail $f] $st(size) $st(mtime)]
    }
    return $out
}

# Extracts the kit cell TWIN in place into OUTDIR; returns its C netlist.
proc folis::kit::extract {twin outdir {cell ""}} {
    global env
    set magf [mag $twin $cell]
    set kit [folis::realpath $env(PDK_ROOT)]
    set o [file split [folis::realpath $outdir]]
    if {[lrange $o 0 [llength [file split $kit]]-1] eq [file split $kit]} {
        error "the kit comparison's extraction folder $outdir lies under \$PDK_ROOT ($kit): nothing may be written into the kit; set FOLIS_RUN to a folder outside it" \
            {} {FOLIS CANNOTRUN}
    }
    set dir [file dirname $magf]
    set before [listing $dir]
    set nl [dict get [folis::extract::run $twin $dir $outdir] c]
    set after [listing $dir]
    if {$before ne $after} {
        set changed {}
        foreach x [concat $before $after] {
            if {!($x in $before && $x in $after)} { lappend changed [lindex $x 0] }
        }
        error "the extraction of $twin changed the kit's folder $dir ([join [lsort -unique $changed] {, }]): the kit must be read in place only; restore those files from the kit's release" \
            {} {FOLIS CANNOTRUN}
    }
    return $nl
}

# The cells compared: CELLS, or every built cell with outputs and a
# kit_twin. Each a dict: cell name twin function.
proc folis::kit::targets {cells} {
    if {[llength $cells] == 0} {
        foreach c [folis::cells] {
            set info [folis::cell_info $c]
            if {[llength [dict get $info outputs]] && [dict exists $info kit_twin]} { lappend cells $c }
        }
        if {[llength $cells] == 0} { folis::usage_error "kit: no built cell has outputs and a kit_twin" }
    }
    set out {}
    foreach c $cells {
        if {[string match -* $c]} { folis::usage_error "kit takes cell names only, not '$c'" }
        set src [folis::cell_sources $c]
        set info [folis::cell_info $c]
        if {[llength [dict get $info outputs]] == 0} {
            folis::usage_error "kit: $c has no output (cells/$c/cell.tcl), so no figure to compare"
        }
        if {![dict exists $info kit_twin] || [dict get $info kit_twin] eq ""} {
            folis::usage_error "kit: cells/$c/cell.tcl names no kit_twin"
        }
        if {$c in [lmap t $out {dict get $t cell}]} continue
        lappend out [dict create cell $c name [dict get $src name] twin [dict get $info kit_twin] \
            function [dict get $info function] mag [dict get $src mag]]
    }
    return $out
}

# The devices of a netlist, from its X lines (X D G S B MODEL ...): nfet and
# pfet, the model names of each kind, sorted; gates, the gate nodes; inputs,
# the .subckt ports of NAME but the power and body pins and OUTPUTS.
proc folis::kit::devices {netlist name outputs} {
    set ins {}
    foreach p [folis::spice::ports_of $netlist $name] {
        if {$p ni {VGND VNB VPB VPWR} && $p ni $outputs} { lappend ins $p }
    }
    set d [dict create nfet {} pfet {} gates {} inputs $ins]
    foreach l [split [folis::readfile $netlist] \n] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> dn g sn b model]} continue
        dict lappend d gates $g
        foreach k {nfet pfet} {
            if {[string match *${k}* $model]} { dict lappend d $k $model }
        }
    }
    foreach k {nfet pfet gates} { dict set d $k [lsort -unique [dict get $d $k]] }
    return $d
}

# Extracts every netlist the sessions need and returns the sessions, one
# dict per cell, corner and library (side folis or kit): cell corner side
# name netlist load inv function outdir area devices.
proc folis::kit::plan_sessions {targets corners} {
    set ext [folis::mkrundir kit ext]
    set kinv [cellname inv_1]
    set finv [folis::cellname inv_1]
    set nets [dict create $kinv [extract $kinv $ext inv_1] \
        $finv [dict get [folis::extract::run $finv [file join [folis::root] cells inv_1] $ext] c]]
    set out {}
    foreach t $targets {
        set c [dict get $t cell]
        set twin [dict get $t twin]
        if {![dict exists $nets $twin]} { dict set nets $twin [extract $twin $ext $c] }
        set fname [dict get $t name]
        if {![dict exists $nets $fname]} {
            dict set nets $fname [dict get [folis::extract::run $fname [file dirname [dict get $t mag]] $ext] c]
        }
        foreach side {folis kit} name [list $fname $twin] inv [list $finv $kinv] \
                magf [list [dict get $t mag] [mag $twin $c]] {
            set nl [dict get $nets $name]
            set area [folis::liberty::mag_area $magf]
            foreach corner $corners {
                lappend out [dict create cell $c corner $corner side $side name $name netlist $nl \
                    load [dict get $nets $inv] inv $inv function [dict get $t function] \
                    outdir [folis::rundir kit $c $corner $side] area $area \
                    devices [devices $nl $name [dict keys [dict get $t function]]]]
            }
        }
    }
    return $out
}

# Runs SESSIONS (plan_sessions) through one run_jobs call, 2 at a time.
# Returns the rows, one per cell and corner: cell corner folis SIDE kit SIDE,
# SIDE being the session's dict with its measures. A session that did not
# give every measure stops the comparison (could-not-run, naming each).
proc folis::kit::run_sessions {sessions} {
    set jobs {}
    foreach s $sessions {
        lappend jobs [folis::spice::prepare [dict get $s name] [dict get $s netlist] [dict get $s corner] \
            [dict get $s outdir] -full fo4 -inv [dict get $s inv] -load [dict get $s load] -function [dict get $s function]]
    }
    set bad {}
    set rows {}
    foreach s $sessions j $jobs r [folis::spice::run_jobs $jobs 2] {
        lassign $r st m why
        set what "[dict get $s name] at [dict get $s corner] ([dict get $j log])"
        switch -- $st {
            ok      { dict set s measures $m }
            partial { lappend bad "$what: $why"; continue }
            default { lappend bad "$what: $m"; continue }
        }
        dict set rows "[dict get $s cell] [dict get $s corner]" [dict get $s side] $s
    }
    if {[llength $bad]} {
        error "the kit comparison could not run, so no report was written: [join $bad {; }]" {} {FOLIS CANNOTRUN}
    }
    set out {}
    dict for {k r} $rows {
        lassign $k c corner
        lappend out [dict create cell $c corner $corner folis [dict get $r folis] kit [dict get $r kit]]
    }
    return $out
}

# The report's figures of one measures dict: arcs (each label delay_rise
# delay_fall transition_rise transition_fall energy ecycle), worst {label
# edge delay}, and the means over the arcs: delay ((rise + fall) / 2),
# transition_rise, transition_fall, energy, ecycle; leakage (nW); pdp (pJ:
# mean ecycle / period x mean delay). Units of the measures dict.
proc folis::kit::figures {m} {
    set what "the measures of [dict get $m cell] at [dict get $m corner]"
    if {![dict exists $m fo4]} { error "$what have no FO4 figures" {} {FOLIS CANNOTRUN} }
    set fo [dict get $m fo4]
    set arcs [fo4_arcs $m $what]
    set keys {delay_rise delay_fall transition_rise transition_fall energy ecycle}
    set worst {}
    set sum [dict create delay 0.0]
    foreach k $keys { dict set sum $k 0.0 }
    foreach a $arcs {
        foreach k $keys {
            if {![dict exists $a $k] || ![string is double -strict [dict get $a $k]]} {
                error "$what: FO4 arc '[dict get $a label]' has no number $k" {} {FOLIS CANNOTRUN}
            }
            dict set sum $k [expr {[dict get $sum $k] + [dict get $a $k]}]
        }
        dict set sum delay [expr {[dict get $sum delay] + ([dict get $a delay_rise] + [dict get $a delay_fall]) / 2.0}]
        foreach e {rise fall} {
            set d [dict get $a delay_$e]
            if {$worst eq "" || $d > [dict get $worst delay]} {
                set worst [dict create label [dict get $a label] edge $e delay $d]
            }
        }
    }
    set n [llength $arcs]
    set f [dict create arcs $arcs worst $worst leakage [dict get $fo leakage]]
    dict for {k v} $sum { dict set f $k [expr {$v / $n}] }
    set period [expr {1.0 / [folis::spec pdp_frequency_hz]}]
    dict set f pdp [expr {[dict get $f ecycle] / $period * [dict get $f delay] * 1e-9}]
    agree $f $fo $what
    return $f
}

# The FO4 arcs of M (fo4's arcs list, the measures contract's), each with
# its label.
proc folis::kit::fo4_arcs {m what} {
    set fo [dict get $m fo4]
    if {![dict exists $fo arcs] || [llength [dict get $fo arcs]] == 0} {
        error "$what: fo4 holds no arcs list: run the sessions again with the characteriser that writes one (folis::spice, -full fo4)" \
            {} {FOLIS CANNOTRUN}
    }
    set out {}
    foreach a [dict get $fo arcs] {
        if {![dict exists $a label]} { error "$what: an FO4 arc without a label: $a" {} {FOLIS CANNOTRUN} }
        lappend out $a
    }
    return $out
}

# fo4's own worst edge and mean delay must be the ones computed here
# (within 1e-4): a characteriser that kept the least edge, say, is refused.
proc folis::kit::agree {f fo what} {
    foreach k {worst delay} {
        if {![dict exists $fo $k]} { error "$what: fo4 has no $k" {} {FOLIS CANNOTRUN} }
    }
    set w [dict get $fo worst]
    set mine [dict get $f worst]
    if {[dict get $w label] ne [dict get $mine label] || [dict get $w edge] ne [dict get $mine edge] ||
        abs([dict get $w delay] - [dict get $mine delay]) > 1e-4 * abs([dict get $mine delay])} {
        error "$what: fo4's worst edge {$w} is not the greatest edge delay of its arcs {$mine}" {} {FOLIS CANNOTRUN}
    }
    if {abs([dict get $fo delay] - [dict get $f delay]) > 1e-4 * abs([dict get $f delay])} {
        error "$what: fo4's delay [dict get $fo delay] ns is not the mean over its arcs, [dict get $f delay] ns" {} {FOLIS CANNOTRUN}
    }
}

# The rows' sessions run, and the report written: the one entry of the
# command and of the tests. Nothing is written unless every session ran.
proc folis::kit::make {file targets corners made_by} {
    return [write_from $file [plan_sessions $targets $corners] $made_by]
}
proc folis::kit::write_from {file sessions made_by} {
    set rows [run_sessions $sessions]
    return [write_report $file $rows $made_by]
}

# tclsh folis.tcl kit [-corner C] [CELL ...]: C a library corner (full
# name or process; -corner again for another); default every library corner.
proc folis::kit::main {args} {
    variable report
    set corners {}
    set cells {}
    set words $args
    while {[llength $words]} {
        set words [lassign $words w]
        if {$w eq "-corner"} {
            if {[llength $words] == 0} { folis::usage_error "kit: -corner needs a corner ([join [folis::corners liberty] {, }])" }
            set words [lassign $words c]
            set c [folis::corner_name $c]
            if {$c ni [folis::corners liberty]} {
                folis::usage_error "kit: $c is not a library corner; the library corners are [join [folis::corners liberty] {, }]"
            }
            if {$c ni $corners} { lappend corners $c }
        } else {
            lappend cells $w
        }
    }
    if {[llength $corners] == 0} { set corners [folis::corners liberty] }
    set targets [targets $cells]
    set names [lmap t $targets {dict get $t cell}]
    set made "`tclsh folis.tcl kit[expr {[llength $args] ? " [join $args]" : ""}]`"
    if {[llength $cells] == 0} { append made " (every built cell with outputs and a kit_twin: [join $names {, }])" }
    append made " at [join $corners { and }]"
    set f [make [file join [folis::root] $report] $targets $corners $made]
    puts "kit comparison of [join $names {, }] at [join $corners {, }]: $f"
    return 0
}

# ---------------------------------------------------------------- the report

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
