# inw_report.tcl -- the report of the inverse-narrow-width sweep (Folis
# library specification, §9): the CSV of every point, the Markdown summary,
# and their readers. Sourced by inw_sweep.tcl.

namespace eval folis::inw {
    # Widths of the summary table, um (the grid's ends, each bin edge at
    # L = 0.15 um and the width below it, and a few between).
    variable selected {0.42 0.45 0.50 0.54 0.55 0.60 0.65 0.70 0.80 0.90 0.99 1.00 1.50 2.00 2.99 3.00 4.00 4.99 5.00 6.00 6.99 7.00}
    # inv_1's nfet (cells/inv_1/README.md).
    variable base_device sky130_fd_pr__nfet_01v8_lvt
    variable finger_max 0.65
}

proc folis::inw::short {d} { return [string map {sky130_fd_pr__ {}} $d] }

# The threshold of device D at |VDS| V and width W in format FMT, "not
# legal" for a width ngspice refused; could not run for any other gap.
proc folis::inw::vth_text {res d v w fmt} {
    if {[dict exists $res $d vth $v $w]} { return [format $fmt [dict get $res $d vth $v $w]] }
    if {[dict exists $res $d refused] && $w in [dict get $res $d refused]} { return "not legal" }
    error "no threshold of $d at W = $w um, |VDS| = $v V" {} {FOLIS CANNOTRUN}
}

# One row per width: w_um, then one column per device and |VDS|
# (<short name>/<vds>, V). A width ngspice refused for a device: "not legal".
proc folis::inw::csv_text {res devices widths} {
    variable vds
    set h [list w_um]
    foreach d $devices { foreach v $vds { lappend h "[short $d]/$v" } }
    set L [list [join $h ,]]
    foreach w $widths {
        set row [list $w]
        foreach d $devices {
            foreach v $vds {
                lappend row [vth_text $res $d $v $w %.6f]
            }
        }
        lappend L [join $row ,]
    }
    return [join $L \n]\n
}

# Reads a CSV written by csv_text. Returns a dict: devices, widths, and vth
# (device -> vds -> w -> V; "not legal" cells left out). Errors name the file
# and line.
proc folis::inw::read_csv {file} {
    set lines [split [string trimright [folis::readfile $file] \n] \n]
    set h [split [lindex $lines 0] ,]
    if {[lindex $h 0] ne "w_um" || [llength $h] < 2} { error "$file line 1: not the header of an inw_sweep CSV: [lindex $lines 0]" {} {FOLIS CANNOTRUN} }
    set cols {}
    set devices {}
    foreach c [lrange $h 1 end] {
        if {![regexp {^(\S+)/(\S+)$} $c -> d v]} { error "$file line 1: column '$c' is not DEVICE/VDS" {} {FOLIS CANNOTRUN} }
        lappend cols [list sky130_fd_pr__$d $v]
        if {"sky130_fd_pr__$d" ni $devices} { lappend devices sky130_fd_pr__$d }
    }
    set out [dict create devices $devices widths {} vth {}]
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set cells [split $l ,]
        if {[llength $cells] != [llength $h]} { error "$file line $n: [llength $cells] cells under [llength $h] headers" {} {FOLIS CANNOTRUN} }
        set w [lindex $cells 0]
        if {![string is double -strict $w]} { error "$file line $n: width '$w' is not a number" {} {FOLIS CANNOTRUN} }
        if {$w in [dict get $out widths]} { error "$file line $n: width $w twice" {} {FOLIS CANNOTRUN} }
        dict lappend out widths $w
        foreach c $cols x [lrange $cells 1 end] {
            lassign $c d v
            if {$x eq "not legal"} continue
            if {![string is double -strict $x]} { error "$file line $n: '$x' ($d, |VDS| $v V) is not a number" {} {FOLIS CANNOTRUN} }
            dict set out vth $d $v $w $x
        }
    }
    if {![llength [dict get $out widths]]} { error "$file: no rows" {} {FOLIS CANNOTRUN} }
    return $out
}

proc folis::inw::mv {a b} { return [format %.1f [expr {1000.0 * ($a - $b)}]] }

# The Markdown report. res: as sweep returns; meta: command date ngspice kit csv.
proc folis::inw::report {res meta devices widths} {
    variable vds; variable l; variable selected; variable base_device; variable gmin; variable vmax; variable vstep
    set w0 [lindex $widths 0]; set w1 [lindex $widths end]
    set L {}
    lappend L "# Lab 1: inverse-narrow-width sweep" ""
    lappend L "Folis library specification, §9: the threshold voltage of each device against its"
    lappend L "per-finger width, tt, 25 C, by the constant-current method. It is a figure, not a pass"
    lappend L "mark; §3 takes inv_1's nfet base width from it. Every number below was written by the run."
    lappend L ""
    lappend L "- Command: `[dict get $meta command]`"
    lappend L "- Date: [dict get $meta date]; [dict get $meta ngspice]; models"
    lappend L "  `\$PDK_ROOT/\$PDK/libs.tech/combined/sky130.lib.spice`, section tt ([dict get $meta kit]), 25 C."
    lappend L "- Method: Vth = |VGS| at which |ID| = 100 nA x W/L, L = $l um, source and body"
    lappend L "  at 0 V, |VDS| = [join $vds { V and }] V. |VGS| swept from 0 to $vmax V in [expr {1000 * $vstep}] mV steps"
    lappend L "  (`.dc`), read where log10|ID| crosses log10(100 nA x W/L), linear between points."
    lappend L "  One instance per width, one ngspice session per device, one thread, `.option gmin=$gmin`."
    lappend L "- Widths: W per finger from $w0 to $w1 um, [llength $widths] widths[expr {[llength $widths] == [llength [grid]] ? { (every 0.01 um)} : { (a subset of the 0.01 um grid)}}]."
    foreach d $devices {
        set r [expr {[dict exists $res $d refused] ? [dict get $res $d refused] : {}}]
        set ok [llength [dict keys [dict get $res $d vth [lindex $vds 0]]]]
        lappend L "  - [short $d]: ngspice refused W = [join $r { um, }] um (\"could not find a valid modelname\"): not legal; it accepted $ok of the [llength $widths] widths."
    }
    lappend L "- Every point: `[dict get $meta csv]` beside this report (one row per width, the threshold in V"
    lappend L "  of each device and |VDS|)."
    lappend L ""
    lappend L "## Least threshold" ""
    lappend L "VDS below is the magnitude of VDS (the pfet's drain and gate are negative)." ""
    lappend L "| device | VDS (V) | least Vth (V) | at W (um) | Vth at W = $w0 um (V) | $w0 um above the least (mV) | greatest Vth (V) | at W (um) |"
    lappend L "| --- | --- | --- | --- | --- | --- | --- | --- |"
    set lines {}
    foreach d $devices {
        foreach v $vds {
            set rows [dict get $res $d vth $v]
            lassign [least $rows] lw lv
            lassign [greatest $rows] gw gv
            set first [lindex [dict keys $rows] 0]
            set fv [dict get $rows $first]
            lappend L "| [short $d] | $v | [format %.4f $lv] | $lw | [format %.4f $fv] | [mv $fv $lv] | [format %.4f $gv] | $gw |"
            lappend lines "Least threshold of [short $d] at |VDS| = $v V: W = $lw um ([format %.6f $lv] V)."
        }
    }
    lappend L "" {*}$lines ""
    set sel {}
    foreach w $selected { if {$w in $widths} { lappend sel $w } }
    if {[llength $sel]} {
        lappend L "## Threshold at selected widths (V)" ""
        lappend L "The grid's ends, each bin edge of the models at L = $l um (0.55 um not in nfet_01v8_lvt, 1, 3, 5, 7 um)"
        lappend L "with the width just below it, and widths between. Every width is in the CSV." ""
        set h "| W (um) |"; set s "| --- |"
        foreach d $devices { foreach v $vds { append h " [short $d] $v V |"; append s " --- |" } }
        lappend L $h $s
        foreach w $sel {
            set row [list $w]
            foreach d $devices {
                foreach v $vds {
                    lappend row [vth_text $res $d $v $w %.4f]
                }
            }
            lappend L "| [join $row { | }] |"
        }
        lappend L ""
    }
    lappend L {*}[base_width_text $res $widths]
    return [join $L \n]\n
}

# The section on §3's nfet base width, from the base device's thresholds.
# finger_max: the widest nfet finger of the kit's sky130_fd_sc_hd cells
# (0.65 um, read from the kit's sky130_fd_sc_hd.spice: 0.65 um is its widest
# nfet w, e.g. sky130_fd_sc_hd__inv_1), which share the §2 template's 2.72 um
# height. Widths past it are drawn as several fingers, each of which takes
# the threshold of its own width.
proc folis::inw::base_width_text {res widths} {
    variable vds; variable base_device; variable finger_max
    set L [list "## The nfet base width of §3" ""]
    if {![dict exists $res $base_device]} {
        lappend L "inv_1's nfet, [short $base_device], was not in this run: no base width is read from it."
        return $L
    }
    set w0 [lindex $widths 0]
    set parts {}
    set far 0; set at_w0 0; set lws {}
    foreach v $vds {
        set rows [dict get $res $base_device vth $v]
        set v0 [dict get $rows [lindex [dict keys $rows] 0]]
        lassign [least $rows] lw lv
        set p "At |VDS| = $v V the least is at $lw um, [mv $v0 $lv] mV below the threshold at $w0 um"
        set inside {}
        dict for {w x} $rows { if {$w <= $finger_max + 1e-9} { dict set inside $w $x } }
        lassign [least $inside] iw iv
        append p "; up to $finger_max um the least is at $iw um, [mv $v0 $iv] mV below"
        lappend parts $p
        lappend lws $lw
        if {$lw > $finger_max + 1e-9} { incr far }
        if {abs($lw - $w0) < 1e-9} { incr at_w0 }
    }
    lappend L "inv_1's nfet is [short $base_device] (cells/inv_1/README.md). [join $parts {. }]."
    lappend L ""
    if {$at_w0 == [llength $vds]} {
        lappend L "The least threshold lies at $w0 um, the least legal width, at every |VDS|."
        lappend L "Wn: $w0 um stays: it is the width of the least threshold."
    } elseif {$far == [llength $vds]} {
        lappend L "The least threshold lies past $finger_max um at every |VDS|. No nfet finger of the kit's"
        lappend L "sky130_fd_sc_hd cells, drawn in the same 2.72 um height as the §2 template, is wider than"
        lappend L "$finger_max um: a wider nfet in this template is drawn as several fingers, and each finger takes the"
        lappend L "threshold of its own width. Up to $finger_max um a wider finger gains only the few mV above."
        lappend L "Wn: $w0 um stays (the recommendation; the cost of a wider finger, estimated:"
        lappend L "reports/inw_cost.md; the decision: cells/inv_1/README.md)."
    } else {
        lappend L "The least threshold lies at [join $lws { um and }] um (|VDS| = [join $vds { and }] V), inside the widths"
        lappend L "one finger of the template can take at some |VDS|."
        lappend L "The sweep points to a wider Wn; redrawing inv_1 is a row of the unmet list until the decision in"
        lappend L "cells/inv_1/README.md is made."
    }
    return $L
}

# Reads a report's "Least threshold of" lines: {device -> vds -> {w V}}.
proc folis::inw::read_least {file} {
    set out {}
    set n 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        if {![string match "Least threshold of *" $l]} continue
        if {![regexp {^Least threshold of (\S+) at \|VDS\| = (\S+) V: W = (\S+) um \((\S+) V\)\.$} $l -> d v w x] ||
            ![string is double -strict $w] || ![string is double -strict $x]} {
            error "$file line $n: cannot read '$l'" {} {FOLIS CANNOTRUN}
        }
        if {[dict exists $out sky130_fd_pr__$d $v]} { error "$file line $n: $d at $v V named twice" {} {FOLIS CANNOTRUN} }
        dict set out sky130_fd_pr__$d $v [list $w $x]
    }
    if {![dict size $out]} { error "$file: no 'Least threshold of' line" {} {FOLIS CANNOTRUN} }
    return $out
}

# Checks that a report's least widths are the least of its CSV's columns,
# for every device and |VDS| of the CSV. Returns the CSV's data.
proc folis::inw::check_report {md csv} {
    variable vds
    set data [read_csv $csv]
    set named [read_least $md]
    foreach d [dict get $data devices] {
        foreach v $vds {
            if {![dict exists $named $d $v]} { error "$md: no least threshold of [short $d] at |VDS| = $v V" {} {FOLIS CANNOTRUN} }
            if {![dict exists $data vth $d $v]} { error "$csv: no column [short $d]/$v" {} {FOLIS CANNOTRUN} }
            lassign [least [dict get $data vth $d $v]] lw lv
            lassign [dict get $named $d $v] nw nv
            if {abs($nw - $lw) > 1e-9 || abs($nv - $lv) > 1e-6} {
                error "$md names W = $nw um ($nv V) as the least threshold of [short $d] at |VDS| = $v V; $csv's least is at $lw um ($lv V)" {} {FOLIS CANNOTRUN}
            }
        }
    }
    return $data
}
