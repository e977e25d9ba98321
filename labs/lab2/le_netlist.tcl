# le_netlist.tcl -- the schematic netlists of Lab 2's sizing sweep (Folis
# library specification, §3, §7): nand3_1 and nor3_1, each sized four ways.
# Sourced by labs/lab2/le_sweep.tcl and tests/test_lab2_sweep.tcl.
#
# Sizing (§3): reference nfet_01v8_lvt Wn = 0.42 um, pfet_01v8 Wp = k x Wn at
# P/N k/1 (k = 2 or 5), L = 0.15 um.
#   le  (logical effort): a device in a stack of n is n x its reference
#       width; parallel devices keep the reference width.
#   min (minimum stacks): every device at its reference width.
# nand3_1: three nfets in series (Y - A - B - C - VGND, A nearest the
# output, as the kit's sky130_fd_sc_hd__nand3_1 orders them), three pfets in
# parallel. nor3_1: three pfets in series (VPWR - A - B - C - Y, A nearest
# the supply, as the kit's nor3_1), three nfets in parallel.
# Each device is one finger: the widest, 3 x 5 x 0.42 = 6.3 um, is below the
# kit's 7 um bin edge, and every width is at least 0.42 um.
#
# Junctions, one rule for every device: each drain and each source is its own
# rectangle W x Ld, ad = as = W x Ld, pd = ps = 2 x (W + Ld), Ld being the
# extracted folis__inv_1's ad / w of the same device type (nfet 0.27 um,
# pfet 0.26 um when read from cells/inv_1). Internal stack nodes are not
# merged (a drawn stack shares them), so the schematic's junction
# capacitance there is an upper estimate.

namespace eval folis::lesweep {
    variable wn 0.42
    variable lch 0.15
    variable nfet sky130_fd_pr__nfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
    variable ports {A B C VGND VNB VPB VPWR Y}
    # variant -> {sizing ratio label}
    variable variants {
        le21  {sizing le  ratio 2 label {LE 2/1}}
        le51  {sizing le  ratio 5 label {LE 5/1}}
        min21 {sizing min ratio 2 label {min 2/1}}
        min51 {sizing min ratio 5 label {min 5/1}}
    }
}

proc folis::lesweep::variant_names {} { variable variants; return [dict keys $variants] }
proc folis::lesweep::variant {v {key ""}} {
    variable variants
    if {![dict exists $variants $v]} {
        folis::usage_error "unknown variant '$v' (variants: [join [dict keys $variants] {, }])"
    }
    if {$key eq ""} { return [dict get $variants $v] }
    return [dict get $variants $v $key]
}
proc folis::lesweep::cell_names {} { return {nand3_1 nor3_1} }

# The devices of CELL sized as VARIANT: a list of
# {name X.. type nfet|pfet d D g G s S b B w W}, widths in um.
proc folis::lesweep::devices {cell v} {
    variable wn
    set k [variant $v ratio]
    set le [expr {[variant $v sizing] eq "le"}]
    set wp0 [expr {$k * $wn}]
    switch -- $cell {
        nand3_1 {
            # series nfets (stack of 3), parallel pfets
            set ws [expr {$le ? 3 * $wn : $wn}]
            set wpar $wp0
            set series {nfet {Y n1 n2 VGND} VNB}
            set par {pfet VPWR VPB}
        }
        nor3_1 {
            set ws [expr {$le ? 3 * $wp0 : $wp0}]
            set wpar $wn
            set series {pfet {VPWR p1 p2 Y} VPB}
            set par {nfet VGND VNB}
        }
        default { folis::usage_error "unknown cell '$cell' (cells: [join [cell_names] {, }])" }
    }
    set out {}
    lassign $series st nodes sb
    foreach g {A B C} i {0 1 2} {
        # nand3: Y-A-n1, n1-B-n2, n2-C-VGND; nor3: VPWR-A-p1, p1-B-p2, p2-C-Y.
        # The drain is the end nearer the output.
        set top [lindex $nodes $i]; set bot [lindex $nodes [expr {$i + 1}]]
        set d [expr {$st eq "nfet" ? $top : $bot}]
        set s [expr {$st eq "nfet" ? $bot : $top}]
        lappend out [dict create name XS$g type $st d $d g $g s $s b $sb w [wround $ws]]
    }
    lassign $par pt rail pb
    foreach g {A B C} {
        lappend out [dict create name XP$g type $pt d Y g $g s $rail b $pb w [wround $wpar]]
    }
    return $out
}
proc folis::lesweep::wround {w} { return [format %.4g $w] }

# The subcircuit name of CELL's VARIANT: folis__nand3_1_le21, ...
proc folis::lesweep::subckt_name {cell v} { variant $v; return "[folis::cellname $cell]_$v" }

# The netlist text of CELL's VARIANT. LD: dict nfet LDN pfet LDP (um).
proc folis::lesweep::netlist {cell v ld} {
    variable nfet; variable pfet; variable lch; variable ports
    set name [subckt_name $cell $v]
    set L {}
    lappend L "* $name -- Lab 2 schematic variant [variant $v label] of [folis::cellname $cell]"
    lappend L "* (written by labs/lab2/le_sweep.tcl; sizing and junction rule in labs/lab2/le_netlist.tcl)."
    lappend L "* Junctions: ad = as = W x Ld, pd = ps = 2 x (W + Ld); Ld nfet [dict get $ld nfet] um, pfet [dict get $ld pfet] um."
    lappend L ".subckt $name [join $ports]"
    foreach dv [devices $cell $v] {
        set t [dict get $dv type]
        set w [dict get $dv w]
        set l [dict get $ld $t]
        set a [format %.6g [expr {$w * $l}]]
        set p [format %.6g [expr {2.0 * ($w + $l)}]]
        lappend L "[dict get $dv name] [dict get $dv d] [dict get $dv g] [dict get $dv s] [dict get $dv b] [set $t] w=$w l=$lch ad=$a as=$a pd=$p ps=$p"
    }
    lappend L ".ends $name"
    return [join $L \n]\n
}

# Gate area of a netlist's devices: the sum of W x L over its X lines that
# name a sky130_fd_pr__ device, in um2 (w= and l= in um, as Magic and this
# writer put them). Errors when no device or a w/l is missing.
proc folis::lesweep::gate_area {text file} {
    set sum 0.0; set n 0
    foreach l [split $text \n] {
        if {![regexp {^X\S*\s.*\ssky130_fd_pr__\S+\s} $l]} continue
        if {![regexp {\sw=([-+0-9.eE]+)(\s|$)} $l -> w] || ![regexp {\sl=([-+0-9.eE]+)(\s|$)} $l -> len]} {
            error "$file: a device line without w= or l=: $l" {} {FOLIS CANNOTRUN}
        }
        set sum [expr {$sum + $w * $len}]
        incr n
    }
    if {$n == 0} { error "$file: no device line" {} {FOLIS CANNOTRUN} }
    return $sum
}

# Ld of each device type from the extracted folis__inv_1 (TEXT, from FILE):
# dict nfet LD pfet LD, each ad / w of its one device, checked against the
# rectangle rule (pd = 2 x (w + Ld)) and Wn against the reference.
proc folis::lesweep::inv_ld {text file} {
    variable wn; variable nfet; variable pfet
    set out {}
    foreach t {nfet pfet} {
        set lines [regexp -all -inline -line "^X\\S*\\s.*\\s[set $t]\\s.*\$" $text]
        if {[llength $lines] != 1} {
            error "$file: [llength $lines] [set $t] lines, want one" {} {FOLIS CANNOTRUN}
        }
        set l [lindex $lines 0]
        foreach p {w ad pd} {
            if {![regexp "\\s$p=(\[-+0-9.eE\]+)(\\s|\$)" $l -> v_$p]} {
                error "$file: the $t line has no $p=: $l" {} {FOLIS CANNOTRUN}
            }
        }
        set ld [expr {$v_ad / $v_w}]
        if {abs($v_pd - 2.0 * ($v_w + $ld)) > 0.005 * $v_pd} {
            error "$file: $t pd=$v_pd is not 2 x (w + ad/w): its junction is not a plain rectangle" {} {FOLIS CANNOTRUN}
        }
        if {$t eq "nfet" && abs($v_w - $wn) > 1e-6} {
            error "$file: the inv_1 nfet is $v_w um wide, the Lab 2 sizing's reference Wn is $wn um" {} {FOLIS CANNOTRUN}
        }
        dict set out $t [format %.4g $ld]
    }
    return $out
}

# The devices of a netlist as text: "COUNT x MODEL W" groups (model without
# its sky130_fd_pr__ prefix, W in um), in the order first seen.
proc folis::lesweep::device_summary {text file} {
    set groups {}
    foreach l [split $text \n] {
        if {![regexp {^X\S*\s.*\ssky130_fd_pr__(\S+)\s} $l -> model]} continue
        if {![regexp {\sw=([-+0-9.eE]+)(\s|$)} $l -> w]} { error "$file: a device line without w=: $l" {} {FOLIS CANNOTRUN} }
        dict incr groups "$model [format %g $w]"
    }
    if {[dict size $groups] == 0} { error "$file: no device line" {} {FOLIS CANNOTRUN} }
    return [join [lmap {g n} $groups {string cat "$n x " $g}] ", "]
}
