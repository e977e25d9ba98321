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
# own worst edge and mean delay must agree with them. The report itself is
# written by kit_report.tcl.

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
