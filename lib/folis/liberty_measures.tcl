# liberty_measures.tcl -- the characteriser's measures as the Liberty
# writer reads them (Folis library specification, §6): read_measures FILE,
# unit factors, tables checked and sorted, the area from the layout, and
# cell_data, one cell's measures checked and normalised. Part of the
# Liberty view (liberty.tcl lists the parts).

namespace eval folis::liberty {}

# Reads a measures file (plain Tcl dict text; whole lines that start with
# '#' are comments, as the characteriser writes a first line of that kind).
# Errors name the file.
proc folis::liberty::read_measures {file} {
    if {![file readable $file]} {
        error "measures file missing: $file" {} {FOLIS CANNOTRUN}
    }
    set lines {}
    foreach l [split [folis::readfile $file] \n] {
        if {![string match "#*" [string trimleft $l]]} { lappend lines $l }
    }
    set text [join $lines \n]
    if {[catch {llength $text} n] || $n % 2 != 0 || $n == 0} {
        error "measures file $file is not a Tcl dict (an even list of keys and values)"
    }
    return $text
}

# The unit factor of KIND (time, capacitance, ...) for measures M of CELL.
proc folis::liberty::factor {m kind cell} {
    variable scale
    set u [dict get $m units]
    if {![dict exists $u $kind]} {
        error "measures of $cell: units has no '$kind' entry (units: $u)"
    }
    set name [dict get $u $kind]
    if {![dict exists $scale $kind $name]} {
        error "measures of $cell: unit '$name' for $kind is not one of [join [dict keys [dict get $scale $kind]] {, }]"
    }
    return [dict get $scale $kind $name]
}

proc folis::liberty::scaled {x f what} {
    if {![is_num $x]} { error "$what: '$x' is not a number" }
    return [expr {double($x) * $f}]
}

# An index list: numbers, scaled; returns the scaled list.
proc folis::liberty::index_list {l f what} {
    if {[catch {llength $l}]} { error "$what is not a list" }
    set out {}
    foreach x $l { lappend out [scaled $x $f "$what"] }
    return $out
}

# Checks and scales one table of NR rows by NC columns.
proc folis::liberty::table {t nr nc f what} {
    if {[catch {llength $t} n]} { error "$what is not a list of rows" }
    if {$n != $nr} {
        error "$what has $n rows; the arc has $nr input transitions (slews)"
    }
    set out {}
    set i 0
    foreach row $t {
        incr i
        if {[catch {llength $row} k] || $k != $nc} {
            error "$what row $i has [expr {[catch {llength $row} k2] ? {unreadable} : $k2}] values; the arc has $nc loads"
        }
        set r {}
        foreach x $row { lappend r [scaled $x $f "$what row $i"] }
        lappend out $r
    }
    return $out
}

# Sorts an arc's grid so that both indices increase, taking the tables' rows
# and columns with them; a repeated index value is an error.
proc folis::liberty::sort_grid {arc names what} {
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set ri [lsort -real -indices $slews]
    set ci [lsort -real -indices $loads]
    set s2 [lmap i $ri {lindex $slews $i}]
    set l2 [lmap i $ci {lindex $loads $i}]
    foreach {lst nm} [list $s2 slews $l2 loads] {
        for {set i 1} {$i < [llength $lst]} {incr i} {
            if {[lindex $lst $i] <= [lindex $lst $i-1]} {
                error "$what: index $nm holds the value [num [lindex $lst $i]] twice; a Liberty index must strictly increase"
            }
        }
    }
    dict set arc slews $s2
    dict set arc loads $l2
    foreach t $names {
        set old [dict get $arc $t]
        dict set arc $t [lmap i $ri {
            set row [lindex $old $i]
            lmap j $ci {lindex $row $j}
        }]
    }
    return $arc
}

# The cell's area in um2 from its .mag: FIXED_BBOX in Magic's units. The
# .mag must say `magscale 1 2` (one unit 5 nm, as Magic writes sky130A
# layouts and as the LEF gate reads them, lef_mag.tcl): without that line
# the units are not known, and a .mag in other units is not read here. Any
# of these is could-not-run, naming the file.
proc folis::liberty::mag_area {mag} {
    if {![file readable $mag]} {
        error "cannot find the area: layout $mag is missing" {} {FOLIS CANNOTRUN}
    }
    set text [folis::readfile $mag]
    set scales [regexp -all -inline -line {^magscale\s.*$} $text]
    if {[llength $scales] != 1 || ![regexp {^magscale\s+1\s+2\s*$} [lindex $scales 0]]} {
        error "cannot find the area: $mag has [expr {[llength $scales] ? "'[join $scales {', '}]'" : "no magscale line"}], not one 'magscale 1 2' line (5 nm units, as Magic writes $::env(PDK) layouts): save the cell from Magic again" \
            {} {FOLIS CANNOTRUN}
    }
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text -> x1 y1 x2 y2]} {
        error "cannot find the area: $mag has no 'string FIXED_BBOX x1 y1 x2 y2' property line" {} {FOLIS CANNOTRUN}
    }
    set u 0.005
    set w [expr {($x2 - $x1) * $u}]
    set h [expr {($y2 - $y1) * $u}]
    if {$w <= 0 || $h <= 0} {
        error "cannot find the area: FIXED_BBOX of $mag is $x1 $y1 $x2 $y2 (width or height not positive)" {} {FOLIS CANNOTRUN}
    }
    return [expr {$w * $h}]
}

# Checks one cell's measures against CORNER and returns a normalised dict:
# name area pins {PIN {direction .. capacitance ..}} inputs outputs
# arcs {{related pin sense type slews loads TABLE ...}} leakage cell_leakage.
proc folis::liberty::cell_data {m corner areas celldir} {
    variable tables
    variable power_tables
    variable senses
    foreach k {cell corner process temp vdd units pins arcs leakage cell_leakage} {
        if {![dict exists $m $k]} {
            set who [expr {[dict exists $m cell] ? [dict get $m cell] : "a cell"}]
            error "measures of $who: key '$k' is missing (keys: [dict keys $m])"
        }
    }
    set cell [dict get $m cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { error "measures: cell name '$cell' is not a Liberty name" }
    if {[dict get $m corner] ne $corner} {
        error "measures of $cell are for corner [dict get $m corner], not $corner"
    }
    set cd [folis::spec corners $corner]
    foreach {k sk} {process process temp temp vdd vdd} {
        set got [dict get $m $k]
        set want [dict get $cd $sk]
        if {$k eq "process" ? $got ne $want : (![is_num $got] || abs($got - $want) > 1e-9)} {
            error "measures of $cell: $k is $got; corner $corner has $k $want (Folis library specification, §4)"
        }
    }
    set ft [factor $m time $cell]
    set fc [factor $m capacitance $cell]
    set fe [factor $m energy $cell]
    set fp [factor $m power $cell]
    set fv [factor $m voltage $cell]
    set vdd [dict get $cd vdd]

    # Pins.
    set pins [dict get $m pins]
    if {[catch {dict size $pins}]} { error "measures of $cell: pins is not a dict" }
    set inputs {}; set outputs {}; set pd {}
    foreach pin [lsort [dict keys $pins]] {
        set p [dict get $pins $pin]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} { error "measures of $cell: pin name '$pin' is not a Liberty name" }
        if {![dict exists $p direction]} { error "measures of $cell: pin $pin has no direction" }
        set dir [dict get $p direction]
        switch -- $dir {
            input {
                lappend inputs $pin
                set q [dict create direction input]
                foreach k {capacitance rise_capacitance fall_capacitance} {
                    if {![dict exists $p $k]} { error "measures of $cell: input $pin has no $k" }
                    dict set q $k [scaled [dict get $p $k] $fc "measures of $cell: pin $pin $k"]
                }
                dict set pd $pin $q
            }
            output {
                lappend outputs $pin
                if {![dict exists $p function]} { error "measures of $cell: output $pin has no function" }
                dict set pd $pin [dict create direction output function [string trim [dict get $p function]]]
            }
            default { error "measures of $cell: pin $pin has direction '$dir' (input or output)" }
        }
    }
    if {[llength $outputs] == 0} { error "measures of $cell: no output pin" }

    # Functions: parsed, and every name an input of the cell.
    set asts {}
    foreach o $outputs {
        set f [dict get $pd $o function]
        if {[catch {folis::bool::parse $f} ast]} { error "measures of $cell: function of $o '$f': $ast" }
        foreach v [folis::bool::vars $ast] {
            if {$v ni $inputs} { error "measures of $cell: function of $o '$f' names '$v', which is not an input ([join $inputs {, }])" }
        }
        dict set asts $o $ast
    }

    # Swing vectors, when given, must agree with the function.
    if {[dict exists $m swing]} {
        foreach sv [dict get $m swing] {
            set vin [dict get $sv inputs]
            dict for {o v} [dict get $sv outputs] {
                if {![dict exists $asts $o]} { error "measures of $cell: swing names output $o, which is not an output" }
                foreach i $inputs { if {![dict exists $vin $i]} { error "measures of $cell: swing vector {$vin} lacks input $i" } }
                set want [folis::bool::eval [dict get $asts $o] $vin]
                set lvl [scaled $v $fv "measures of $cell: swing $o"]
                set high [expr {$lvl > $vdd / 2.0}]
                if {$high != $want} {
                    error "measures of $cell: swing vector {$vin} gives $o = [num $lvl] V, but its function [dict get $pd $o function] says $want"
                }
            }
        }
    }

    # Arcs.
    set arcs {}
    set grid {}
    set seen {}
    foreach a [dict get $m arcs] {
        foreach k [list related pin sense type slews loads {*}$tables {*}$power_tables] {
            if {![dict exists $a $k]} { error "measures of $cell: an arc lacks '$k' (arc keys: [dict keys $a])" }
        }
        set rel [dict get $a related]; set out [dict get $a pin]
        set what "measures of $cell: arc $rel -> $out"
        if {$rel ni $inputs} { error "$what: $rel is not an input" }
        if {$out ni $outputs} { error "$what: $out is not an output" }
        if {"$rel $out" in $seen} { error "$what appears twice" }
        lappend seen "$rel $out"
        set sense [dict get $a sense]
        if {$sense ni $senses} { error "$what: sense '$sense' is not one of [join $senses {, }]" }
        set want [folis::bool::sense [dict get $asts $out] $rel $inputs]
        if {$want eq "none"} { error "$what: the function [dict get $pd $out function] does not depend on $rel" }
        if {$sense ne $want} {
            error "$what: sense is $sense, but the function [dict get $pd $out function] makes it $want"
        }
        set type [dict get $a type]
        if {$type ne "combinational"} { error "$what: timing type '$type' (only combinational arcs are written)" }
        set slews [index_list [dict get $a slews] $ft "$what: slews"]
        set loads [index_list [dict get $a loads] $fc "$what: loads"]
        lassign [folis::spec liberty_min_table] minr minc
        if {[llength $slews] < $minr || [llength $loads] < $minc} {
            error "$what: table is [llength $slews] x [llength $loads]; the Folis library specification, §6 asks for at least $minr x $minc"
        }
        foreach x $slews { if {$x <= 0} { error "$what: slew [num $x] is not positive" } }
        foreach x $loads { if {$x < 0} { error "$what: load [num $x] is negative" } }
        set b [dict create related $rel pin $out sense $sense type $type slews $slews loads $loads]
        foreach t $tables {
            dict set b $t [table [dict get $a $t] [llength $slews] [llength $loads] $ft "$what: $t"]
        }
        foreach t $power_tables {
            dict set b $t [table [dict get $a $t] [llength $slews] [llength $loads] $fe "$what: $t"]
        }
        foreach t {rise_transition fall_transition} {
            foreach row [dict get $b $t] { foreach x $row {
                if {$x <= 0} { error "$what: $t holds [num $x], not a positive transition" }
            } }
        }
        set b [sort_grid $b [list {*}$tables {*}$power_tables] $what]
        # One grid per output: its limits are that grid's greatest indices.
        if {[dict exists $grid $out]} {
            lassign [dict get $grid $out] s0 l0 r0
            if {$s0 ne [dict get $b slews] || $l0 ne [dict get $b loads]} {
                error "$what: its slews/loads differ from arc $r0 -> $out; every arc to one output must share one grid"
            }
        } else {
            dict set grid $out [list [dict get $b slews] [dict get $b loads] $rel]
        }
        lappend arcs $b
    }
    # Every input that the function of an output depends on has its arc.
    foreach o $outputs {
        foreach i $inputs {
            if {[folis::bool::sense [dict get $asts $o] $i $inputs] ne "none" && "$i $o" ni $seen} {
                error "measures of $cell: no arc $i -> $o, though the function of $o depends on $i"
            }
        }
    }
    foreach o $outputs {
        if {[dict exists $grid $o]} {
            lassign [dict get $grid $o] s l
            dict set pd $o max_transition [tcl::mathfunc::max {*}$s]
            dict set pd $o max_capacitance [tcl::mathfunc::max {*}$l]
        }
    }

    # Leakage: one value per input state; the whens together name every state once.
    set leak {}
    set states {}
    foreach e [dict get $m leakage] {
        if {![dict exists $e when] || ![dict exists $e value]} { error "measures of $cell: leakage entry {$e} needs when and value" }
        set w [string trim [dict get $e when]]
        set v [scaled [dict get $e value] $fp "measures of $cell: leakage when $w"]
        if {[catch {folis::bool::parse $w} ast]} { error "measures of $cell: leakage when '$w': $ast" }
        foreach x [folis::bool::vars $ast] { if {$x ni $inputs} { error "measures of $cell: leakage when '$w' names '$x', not an input" } }
        set hits [folis::bool::vectors_where $ast $inputs]
        if {[llength $hits] != 1} {
            error "measures of $cell: leakage when '$w' holds for [llength $hits] input states; each must name exactly one"
        }
        if {[lindex $hits 0] in $states} { error "measures of $cell: leakage names the state of '$w' twice" }
        lappend states [lindex $hits 0]
        lappend leak [list $w $v]
    }
    set nstates [expr {1 << [llength $inputs]}]
    if {[llength $inputs] > 0 && [llength $states] != $nstates} {
        error "measures of $cell: leakage has [llength $states] input states of $nstates"
    }
    set cl [scaled [dict get $m cell_leakage] $fp "measures of $cell: cell_leakage"]

    # Area: given, in the dict, or from the layout's FIXED_BBOX.
    if {[dict exists $areas $cell]} {
        set area [scaled [dict get $areas $cell] 1.0 "area of $cell"]
    } elseif {[dict exists $m area]} {
        set area [scaled [dict get $m area] 1.0 "measures of $cell: area"]
    } else {
        set pre [folis::spec cell_prefix]
        set short [expr {[string match $pre* $cell] ? [string range $cell [string length $pre] end] : $cell}]
        set area [mag_area [file join $celldir $short $cell.mag]]
    }
    if {$area <= 0} { error "area of $cell is [num $area]" }
    return [dict create name $cell area $area pins $pd inputs $inputs outputs $outputs \
        arcs $arcs leakage $leak cell_leakage $cl]
}

