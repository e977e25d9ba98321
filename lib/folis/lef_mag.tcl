# lef_mag.tcl -- the .mag as the LEF gate reads it (Folis library
# specification, §5.4: "The layer of each port label in the .mag is the layer
# §2 gives that pin"). A module of the folis package, loaded before lef.tcl.
#
# tool-facts: a port label moved from li1 to poly, or VPWR's from met1 to
# li1, leaves Magic's extraction and `lef write -toplayer` unchanged; only
# the .mag's label line shows it. So the gate reads the .mag itself: its
# label lines, its FIXED_BBOX and its paint (for the drawn extent).

namespace eval folis::lef {
    # Type name -> Magic's own name for it, per tech file read.
    variable types {}
}

# The layer names of the kit's Magic tech file (its "types" section): a dict
# of every name and alias to the type's own name (li1 -> locali, met1 ->
# metal1, nw -> nwell), plus Magic's built-in space.
proc folis::lef::tech_types {} {
    variable types
    set f [folis::pdkfile libs.tech magic $::env(PDK).tech]
    if {[dict exists $types $f]} { return [dict get $types $f] }
    set d [dict create space space]
    set in 0
    set n 0
    foreach l [split [folis::readfile $f] \n] {
        incr n
        set t [string trim $l]
        if {!$in} {
            if {$t eq "types"} { set in 1 }
            continue
        }
        if {$t eq "end"} { set in 2; break }
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set w [regexp -inline -all {\S+} $t]
        if {[llength $w] != 2} { error "$f line $n: a types line not read: $t" {} {FOLIS CANNOTRUN} }
        set names [split [lindex $w 1] ,]
        foreach a $names { dict set d $a [lindex $names 0] }
    }
    if {$in != 2 || [dict size $d] < 10} {
        error "$f: no complete types section (the kit's Magic tech file is needed to read layer names)" {} {FOLIS CANNOTRUN}
    }
    dict set types $f $d
    return $d
}

# Magic's own name for a layer name of §2 or of a .mag line; "" if the tech
# file does not know it.
proc folis::lef::magic_type {name} {
    set d [tech_types]
    return [expr {[dict exists $d $name] ? [dict get $d $name] : ""}]
}

# Reads a flat .mag FILE. Returns a dict:
#   unit    .mag units per um (magscale 1 2: 200, one unit 5 nm)
#   bbox    FIXED_BBOX {x0 y0 x1 y1} in um ({} when the property is absent)
#   paint   {{type {x0 y0 x1 y1} line} ...} in um, type as Magic names it
#   ports   {{text type line} ...}: every label followed by a port line
# Any line it does not read is could-not-run, naming the file and the line:
# the gate judges only what it has read.
proc folis::lef::read_mag {file} {
    folis::pdk
    set text [folis::readfile $file]
    set m [dict create unit "" bbox {} paint {} ports {}]
    set section ""
    set last ""
    set n 0
    set ended 0
    foreach l [split $text \n] {
        incr n
        set t [string trim $l]
        set where "$file line $n"
        if {$ended} {
            if {$t ne ""} { error "$where: a line after '<< end >>': $t" {} {FOLIS CANNOTRUN} }
            continue
        }
        if {$n == 1} {
            if {$t ne "magic"} { error "$where: not a Magic layout (first line '$t', not 'magic')" {} {FOLIS CANNOTRUN} }
            continue
        }
        if {$t eq ""} continue
        set w [regexp -inline -all {\S+} $t]
        set key [lindex $w 0]
        set isport [expr {$key eq "port"}]
        if {[regexp {^<< (\S+) >>$} $t -> sec]} {
            set section $sec
            if {$sec eq "end"} { set ended 1; continue }
            if {$sec in {labels properties checkpaint}} continue
            if {[magic_type $sec] eq ""} {
                error "$where: the kit's tech file has no layer '$sec'" {} {FOLIS CANNOTRUN}
            }
            set section [magic_type $sec]
        } elseif {$section eq ""} {
            switch -- $key {
                tech {
                    if {[llength $w] != 2 || [lindex $w 1] ne $::env(PDK)} {
                        error "$where: drawn for '[lrange $w 1 end]', not the kit $::env(PDK)" {} {FOLIS CANNOTRUN}
                    }
                }
                magscale {
                    if {[lrange $w 1 end] ne {1 2}} {
                        error "$where: 'magscale [lrange $w 1 end]': the LEF gate reads .mag files in 5 nm units (magscale 1 2, as Magic writes them for $::env(PDK))" {} {FOLIS CANNOTRUN}
                    }
                    dict set m unit 200.0
                }
                timestamp {
                    if {[llength $w] != 2 || ![string is integer -strict [lindex $w 1]]} {
                        error "$where: a timestamp line not read: $t" {} {FOLIS CANNOTRUN}
                    }
                }
                default { error "$where: a header line not read: $t" {} {FOLIS CANNOTRUN} }
            }
        } elseif {$section eq "labels"} {
            if {$isport} {
                if {$last eq "" || [llength $w] < 3 || ![string is integer -strict [lindex $w 1]]} {
                    error "$where: a port line that does not follow a label line: $t" {} {FOLIS CANNOTRUN}
                }
                set p [dict get $m ports]
                lappend p $last
                dict set m ports $p
                set last ""
            } else {
                set last [read_label $w $n $where $t]
            }
        } elseif {$section eq "properties"} {
            if {$key ne "string" || [llength $w] < 3} {
                error "$where: a property line not read: $t" {} {FOLIS CANNOTRUN}
            }
            if {[lindex $w 1] eq "FIXED_BBOX"} {
                set b [lrange $w 2 end]
                if {[llength $b] != 4 || ![ints $b]} {
                    error "$where: FIXED_BBOX is not four whole numbers: $t" {} {FOLIS CANNOTRUN}
                }
                dict set m bbox $b
            }
        } else {
            if {$key ne "rect" || [llength $w] != 5 || ![ints [lrange $w 1 4]]} {
                error "$where: not a 'rect x0 y0 x1 y1' line of a flat layout: $t" {} {FOLIS CANNOTRUN}
            }
            if {$section ne "checkpaint"} {
                set p [dict get $m paint]
                lappend p [list $section [lrange $w 1 4] $n]
                dict set m paint $p
            }
        }
        if {$section ne "labels"} { set last "" }
    }
    if {!$ended} { error "$file has no '<< end >>' line (cut off?)" {} {FOLIS CANNOTRUN} }
    set u [dict get $m unit]
    if {$u eq ""} { error "$file has no 'magscale 1 2' line" {} {FOLIS CANNOTRUN} }
    # Coordinates to um.
    set p {}
    foreach r [dict get $m paint] {
        lassign $r ty c ln
        set um {}
        foreach v $c { lappend um [expr {$v / $u}] }
        lappend p [list $ty $um $ln]
    }
    dict set m paint $p
    if {[llength [dict get $m bbox]] == 4} {
        set um {}
        foreach v [dict get $m bbox] { lappend um [expr {$v / $u}] }
        dict set m bbox $um
    }
    return $m
}

proc folis::lef::ints {l} {
    foreach v $l { if {![string is integer -strict $v]} { return 0 } }
    return 1
}

# One label line of a .mag, split into words W: returns {text type line}.
#   rlabel TYPE [s] x0 y0 x1 y1 POS TEXT
#   flabel TYPE [s] x0 y0 x1 y1 POS FONT SIZE ROTATE OFFX OFFY TEXT
proc folis::lef::read_label {w n where t} {
    set key [lindex $w 0]
    set rest [lrange $w 1 end]
    set ty [lindex $rest 0]
    set rest [lrange $rest 1 end]
    if {[lindex $rest 0] eq "s"} { set rest [lrange $rest 1 end] }
    if {$key ni {rlabel flabel}} {
        error "$where: not a label line (rlabel or flabel): $t" {} {FOLIS CANNOTRUN}
    }
    set want [expr {$key eq "rlabel" ? 6 : 11}]
    if {[llength $rest] != $want || ![ints [lrange $rest 0 4]]} {
        error "$where: a $key line not read (expected $key TYPE \[s\] x0 y0 x1 y1 POS[expr {$key eq "flabel" ? " FONT SIZE ROTATE OFFX OFFY" : ""}] TEXT): $t" \
            {} {FOLIS CANNOTRUN}
    }
    if {$key eq "flabel" && ![ints [lrange $rest 6 9]]} {
        error "$where: an flabel line whose size, rotation or offsets are not whole numbers: $t" {} {FOLIS CANNOTRUN}
    }
    set mt [magic_type $ty]
    if {$mt eq ""} { error "$where: label on '$ty', a layer the kit's tech file does not have: $t" {} {FOLIS CANNOTRUN} }
    return [list [lindex $rest end] $mt $n]
}
