# lef.tcl -- the LEF view and its gate (Folis library specification, §5.4).
# The LEF is written by Magic (magic/lef.tcl) from the cell's properties and
# labelled ports, then read back here and judged:
#   SIZE (a whole number of unithd sites by the template's height), SITE
#   unithd, CLASS CORE, SYMMETRY X Y R90, ORIGIN 0 0; every pin of the cell
#   present with the direction and use of the cell's function; signal pins on
#   li1, VPWR and VGND on met1 with SHAPE ABUTMENT; every pin shape inside
#   the cell (see inside_limits for what "inside" means for the rails and
#   the wells, which §2 centres on the cell's edges).

namespace eval folis::lef {}

proc folis::lef::write {name magdir outdir} {
    set f [folis::magic_view lef $name $magdir lef $outdir]
    if {![file exists $f]} { error "LEF of $name: $f was not written" {} {FOLIS CANNOTRUN} }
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

# Judges a LEF file for cell CELL (its description in DESCDIR/cell.tcl).
proc folis::lef::check {file name cell {descdir ""}} {
    folis::gate LEF {
        set m [parse $file $name]
        set info [folis::cell_info $cell $descdir]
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
            set wantlayer [switch -- $p {
                VPWR - VGND { dict get $t rail_layer }
                VPB { string cat nwell }
                VNB { string cat pwell }
                default { dict get $t signal_pin_layer }
            }]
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
        if {[llength $why]} {
            folis::result LEF fail [join $why {; }] file $file
        } else {
            folis::result LEF pass "SIZE $w x $h, SITE [dict get $t site], CLASS $wantclass, [dict size $pins] pins" file $file
        }
    }
}
