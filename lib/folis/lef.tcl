# lef.tcl -- the LEF view and its gate (Folis library specification, §5.4).
# The LEF is written by Magic (magic/lef.tcl) from the cell's properties and
# labelled ports, then read back here and judged:
#   SIZE (a whole number of unithd sites by the template's height), SITE
#   unithd, CLASS CORE, SYMMETRY X Y R90, ORIGIN 0 0; every pin of the cell
#   present with the direction and use of the cell's function; signal pins on
#   li1, VPWR and VGND on met1 with SHAPE ABUTMENT; every pin shape inside
#   the cell (see inside_limits for what "inside" means for the rails and
#   the wells, which §2 centres on the cell's edges);
# and from the cell's .mag (lef_mag.tcl): every port label on the layer §2
# gives its pin (mag_labels), SIZE equal to the .mag's FIXED_BBOX and every
# drawn shape inside it (drawn_extent).

namespace eval folis::lef {
    # LEF file (normalized path) -> the folder of the .mag it was written
    # from, for every LEF write has written in this process.
    variable written {}
}

proc folis::lef::write {name magdir outdir} {
    variable written
    set f [folis::magic_view lef $name $magdir lef $outdir]
    if {![file exists $f]} { error "LEF of $name: $f was not written" {} {FOLIS CANNOTRUN} }
    dict set written [file normalize $f] [file normalize $magdir]
    return $f
}

# Reads the MACRO NAME of a LEF file into a dict:
#   class, origin, size {w h}, symmetry, site,
#   pins {PIN {direction use shape layers {{layer {x0 y0 x1 y1}} ...}}}
# Lines it does not know inside the macro make it fail (could-not-run).
proc folis::lef::parse {file name} {
    set text [folis::readfile $file]
    set m [dict create pins {}]
    set in 0; set pin ""; set layer ""; set inobs 0; set found 0
    set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trim $raw]
        if {$l eq "" || [string match "#*" $l]} continue
        if {!$in} {
            if {$l eq "MACRO $name"} { set in 1; set found 1 }
            continue
        }
        if {$inobs} {
            if {$l eq "END"} { set inobs 0 }
            continue
        }
        switch -regexp -matchvar mv -- $l {
            {^CLASS (.+) ;$}        { if {$pin eq ""} { dict set m class [lindex $mv 1] } }
            {^FOREIGN (\S+)( .*)? ;$} { dict set m foreign [lindex $mv 1] }
            {^ORIGIN (\S+) (\S+) ;$} { dict set m origin [lrange $mv 1 2] }
            {^SIZE (\S+) BY (\S+) ;$} { dict set m size [list [lindex $mv 1] [lindex $mv 2]] }
            {^SYMMETRY (.+) ;$}     { dict set m symmetry [lindex $mv 1] }
            {^SITE (\S+) ;$}        { dict lappend m sites [lindex $mv 1] }
            {^PIN (\S+)$}           { set pin [lindex $mv 1]; dict set m pins $pin [dict create layers {}] }
            {^DIRECTION (\S+) ;$}   { dict set m pins $pin direction [lindex $mv 1] }
            {^USE (\S+) ;$}         { dict set m pins $pin use [lindex $mv 1] }
            {^SHAPE (\S+) ;$}       { dict set m pins $pin shape [lindex $mv 1] }
            {^ANTENNA\S+ \S+( LAYER \S+)? ;$} {}
            {^PORT$}                {}
            {^LAYER (\S+) ;$}       { set layer [lindex $mv 1] }
            {^RECT (\S+) (\S+) (\S+) (\S+) ;$} {
                if {$pin eq ""} { error "$file line $n: RECT outside a pin" {} {FOLIS CANNOTRUN} }
                set r [lrange $mv 1 4]
                foreach v $r { if {![string is double -strict $v]} { error "$file line $n: bad RECT" {} {FOLIS CANNOTRUN} } }
                set ls [dict get $m pins $pin layers]
                lappend ls [list $layer $r]
                dict set m pins $pin layers $ls
            }
            {^END$}                 {}
            {^END (\S+)$}           {
                if {[lindex $mv 1] eq $name} { set in 0; break }
                if {[lindex $mv 1] eq $pin} { set pin "" }
            }
            {^OBS$}                 { set inobs 1 }
            default { error "$file line $n: LEF line not understood: $l" {} {FOLIS CANNOTRUN} }
        }
    }
    if {!$found} { error "$file has no MACRO $name" {} {FOLIS CANNOTRUN} }
    if {$in} { error "$file: MACRO $name has no END" {} {FOLIS CANNOTRUN} }
    return $m
}

# What "inside the cell" means for each pin: signal pins inside the cell's
# box; VGND and VPWR inside the cell's width and their §2 rail bands; VPB
# inside §2's nwell box; VNB inside the cell's box.
proc folis::lef::inside_limits {pin w h} {
    set t [folis::spec template]
    set ox [dict get $t nwell_x_overhang]
    switch -- $pin {
        VGND { lassign [dict get $t vgnd_y] y0 y1; return [list 0 $y0 $w $y1] }
        VPWR { lassign [dict get $t vpwr_y] y0 y1; return [list 0 $y0 $w $y1] }
        VPB  { lassign [dict get $t nwell_y] y0 y1; return [list [expr {-$ox}] $y0 [expr {$w + $ox}] $y1] }
        default { return [list 0 0 $w $h] }
    }
}

# Judges a LEF file for cell CELL (its description in DESCDIR/cell.tcl)
# and the .mag NAME.mag in MAGDIR it was written from. Without MAGDIR: the
# folder write wrote FILE from (in this process), else DESCDIR; with neither
# the gate does not know which layout the LEF came from and could not run
# (it never judges a LEF against the repository's own cells/CELL).
proc folis::lef::check {file name cell {descdir ""} {magdir ""}} {
    variable written
    folis::gate LEF {
        set m [parse $file $name]
        set info [folis::cell_info $cell $descdir]
        if {$magdir eq ""} {
            set k [file normalize $file]
            if {[dict exists $written $k]} {
                set magdir [dict get $written $k]
            } elseif {$descdir ne ""} {
                set magdir $descdir
            } else {
                error "$file was not written by the LEF step in this run and no .mag folder was given: the gate cannot tell which layout to judge it with. Give the .mag folder (folis::lef::check FILE NAME CELL DESCDIR ?MAGDIR?)" \
                    {} {FOLIS CANNOTRUN}
            }
        }
        set magfile [file join $magdir $name.mag]
        if {[catch {read_mag $magfile} mag]} {
            error "$mag. The LEF gate did not judge the layout: save the cell from Magic (its .mag as Magic writes it, flat, magscale 1 2) and run again" \
                {} {FOLIS CANNOTRUN}
        }
        set t [folis::spec template]
        set why {}
        set eps 1e-6
        # Macro fields.
        # §5.4: CLASS CORE; a fill cell is CORE SPACER, as the kit's fill
        # cells are (its cell.tcl says so with lefclass).
        set wantclass [expr {[dict exists $info lefclass] ? [dict get $info lefclass] : "CORE"}]
        if {[lindex $wantclass 0] ne "CORE"} { error "cell.tcl of $cell: lefclass '$wantclass' is not a CORE class" {} {FOLIS CANNOTRUN} }
        if {![dict exists $m class] || [dict get $m class] ne $wantclass} {
            lappend why "CLASS is '[expr {[dict exists $m class] ? [dict get $m class] : {}}]', not $wantclass"
        }
        if {![dict exists $m origin] || [lindex [dict get $m origin] 0] != 0 || [lindex [dict get $m origin] 1] != 0} {
            lappend why "ORIGIN is not 0 0"
        }
        if {![dict exists $m symmetry] || [dict get $m symmetry] ne [dict get $t symmetry]} {
            lappend why "SYMMETRY is not [dict get $t symmetry]"
        }
        set sites [expr {[dict exists $m sites] ? [dict get $m sites] : {}}]
        if {$sites ne [list [dict get $t site]]} {
            lappend why "SITE is '$sites', not [dict get $t site]"
        }
        if {![dict exists $m size]} {
            error "$file: MACRO $name has no SIZE" {} {FOLIS CANNOTRUN}
        }
        lassign [dict get $m size] w h
        set sw [dict get $t site_width]
        set ns [expr {$w / $sw}]
        if {abs($ns - round($ns)) > $eps || round($ns) < 1} {
            lappend why "SIZE width $w is not a whole number of $sw um sites"
        }
        if {abs($h - [dict get $t height]) > $eps} {
            lappend why "SIZE height $h is not [dict get $t height]"
        }
        lappend why {*}[drawn_extent $mag $magfile $w $h]
        # Pins.
        set want {}
        foreach p [dict get $info inputs]  { dict set want $p {INPUT SIGNAL} }
        foreach p [dict get $info outputs] { dict set want $p {OUTPUT SIGNAL} }
        dict set want VPWR {INOUT POWER}
        dict set want VGND {INOUT GROUND}
        dict set want VPB {INOUT POWER}
        dict set want VNB {INOUT GROUND}
        set pins [dict get $m pins]
        foreach p [dict keys $pins] {
            if {![dict exists $want $p]} { lappend why "pin $p is not a pin of $cell" }
        }
        dict for {p du} $want {
            if {![dict exists $pins $p]} { lappend why "pin $p missing"; continue }
            set pd [dict get $pins $p]
            lassign $du dir use
            foreach {k v} [list direction $dir use $use] {
                set got [expr {[dict exists $pd $k] ? [dict get $pd $k] : "none"}]
                if {$got ne $v} { lappend why "pin $p: [string toupper $k] $got, not $v" }
            }
            set shapes [dict get $pd layers]
            if {[llength $shapes] == 0} { lappend why "pin $p has no shape"; continue }
            set wantlayer [pin_layer $p]
            lassign [inside_limits $p $w $h] lx0 ly0 lx1 ly1
            foreach s $shapes {
                lassign $s layer r
                if {$layer ne $wantlayer} { lappend why "pin $p has a shape on $layer, not $wantlayer" }
                lassign $r x0 y0 x1 y1
                if {$x0 < $lx0 - $eps || $y0 < $ly0 - $eps || $x1 > $lx1 + $eps || $y1 > $ly1 + $eps} {
                    lappend why "pin $p shape {$r} is outside the cell (limits {$lx0 $ly0 $lx1 $ly1})"
                }
            }
            if {$p in {VPWR VGND}} {
                if {![dict exists $pd shape] || [dict get $pd shape] ne "ABUTMENT"} {
                    lappend why "pin $p has no SHAPE ABUTMENT"
                }
            }
        }
        lappend why {*}[mag_labels $mag $magfile $want]
        if {[llength $why]} {
            folis::result LEF fail [join $why {; }] file $file mag $magfile
        } else {
            folis::result LEF pass "SIZE $w x $h, SITE [dict get $t site], CLASS $wantclass, [dict size $pins] pins; port labels of [file tail $magfile] on §2's layers" \
                file $file mag $magfile
        }
    }
}

# The layer §2 gives pin P (as the LEF names it): signal pins li1, VPWR and
# VGND met1, VPB nwell, VNB pwell (as the kit's cells label them).
proc folis::lef::pin_layer {p} {
    set t [folis::spec template]
    switch -- $p {
        VPWR - VGND { return [dict get $t rail_layer] }
        VPB { return nwell }
        VNB { return pwell }
        default { return [dict get $t signal_pin_layer] }
    }
}

# §2's layer for pin P and Magic's own name for it: {li1 locali}.
proc folis::lef::label_layer {p} {
    set l [pin_layer $p]
    set mt [magic_type $l]
    if {$mt eq ""} { error "the kit's Magic tech file has no layer '$l' (§2's layer for $p)" {} {FOLIS CANNOTRUN} }
    return [list $l $mt]
}

# §5.4: every port label of the .mag (read by read_mag) on the layer §2 gives
# its pin. WANT: the cell's pins (dict pin -> direction and use). Returns what
# is wrong, a pin of the cell without a port label among it (Magic's LEF has
# no PIN for it then); a .mag that cannot be read is could-not-run (read_mag).
proc folis::lef::mag_labels {mag magfile want} {
    set why {}
    set seen {}
    foreach pl [dict get $mag ports] {
        lassign $pl p layer line
        if {![dict exists $want $p]} {
            lappend why "[file tail $magfile] line $line: port label $p is not a pin of the cell"
            continue
        }
        dict set seen $p 1
        lassign [label_layer $p] l mt
        if {$layer ne $mt} {
            lappend why "pin $p: its port label in [file tail $magfile] line $line is on $layer, not $l ($mt; §2)"
        }
    }
    foreach p [dict keys $want] {
        if {![dict exists $seen $p]} {
            lappend why "pin $p has no port label in [file tail $magfile] (a label followed by a 'port' line): label the pin on §2's layer and make the label a port (Magic: port make)"
        }
    }
    return $why
}

# The .mag's FIXED_BBOX against the LEF's SIZE {W H}, and every drawn shape
# of the .mag inside the cell: nwell inside §2's nwell box (it overhangs the
# cell's sides), any other layer inside the cell's width and between the
# bottom of VGND's rail band and the top of VPWR's (§2 centres the rails on
# the edges). Returns what is wrong; no FIXED_BBOX is could-not-run.
proc folis::lef::drawn_extent {mag magfile w h} {
    set eps 1e-6
    set why {}
    set b [dict get $mag bbox]
    if {[llength $b] != 4} {
        error "$magfile has no FIXED_BBOX property (§2: the boundary is the cell's FIXED_BBOX): set it (Magic: property FIXED_BBOX {0 0 W H})" {} {FOLIS CANNOTRUN}
    }
    lassign $b bx0 by0 bx1 by1
    if {abs($bx0) > $eps || abs($by0) > $eps || abs($bx1 - $w) > $eps || abs($by1 - $h) > $eps} {
        lappend why "SIZE $w BY $h is not the .mag's FIXED_BBOX {$b} ([file tail $magfile])"
    }
    set t [folis::spec template]
    set nwell [inside_limits VPB $w $h]
    set other [list 0 [lindex [dict get $t vgnd_y] 0] $w [lindex [dict get $t vpwr_y] 1]]
    set out {}
    foreach r [dict get $mag paint] {
        lassign $r ty c line
        lassign [expr {$ty eq "nwell" ? $nwell : $other}] lx0 ly0 lx1 ly1
        lassign $c x0 y0 x1 y1
        if {$x0 < $lx0 - $eps || $y0 < $ly0 - $eps || $x1 > $lx1 + $eps || $y1 > $ly1 + $eps} {
            lappend out "$ty {$c} (line $line)"
        }
    }
    if {[llength $out]} {
        lappend why "the .mag draws beyond SIZE $w BY $h: [join [lrange $out 0 4] {, }][expr {[llength $out] > 5 ? " and [expr {[llength $out] - 5}] more" : ""}]"
    }
    return $why
}
