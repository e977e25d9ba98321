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
# arcs {{related pin when sense type slews loads TABLE ...}} leakage cell_leakage.
# The steps: the header keys and unit factors (cd_head), the pins (cd_pins),
# the functions (cd_functions), the swing vectors (cd_swing), each arc
# (cd_arc), every input's arcs against the function (cd_arcs_cover), the
# outputs' limits (cd_limits), the leakage states (cd_leakage), the area
# (cd_area). X, the dict the steps share: cell f (unit factors by kind) vdd
# inputs outputs pd (pins) asts (output -> parsed function).
proc folis::liberty::cell_data {m corner areas celldir} {
    set x [cd_head $m $corner]
    set x [cd_pins $m $x]
    set x [cd_functions $x]
    cd_swing $m $x
    set arcs [lmap a [dict get $m arcs] {cd_arc $x $a}]
    cd_arcs_cover $x $arcs
    set pd [cd_limits $x $arcs]
    set leak [cd_leakage $m $x]
    set cell [dict get $x cell]
    set cl [scaled [dict get $m cell_leakage] [dict get $x f power] "measures of $cell: cell_leakage"]
    return [dict create name $cell area [cd_area $m $x $areas $celldir] pins $pd \
        inputs [dict get $x inputs] outputs [dict get $x outputs] \
        arcs $arcs leakage $leak cell_leakage $cl]
}

# The header: every key there, the cell's name, the corner's process,
# temperature and VDD, the unit factors. Returns X {cell f vdd}.
proc folis::liberty::cd_head {m corner} {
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
    set f {}
    foreach kind {time capacitance energy power voltage} { dict set f $kind [factor $m $kind $cell] }
    return [dict create cell $cell f $f vdd [dict get $cd vdd]]
}

# The pins: each input with its three capacitances, each output with its
# function. Adds inputs, outputs and pd to X.
proc folis::liberty::cd_pins {m x} {
    set cell [dict get $x cell]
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
                    dict set q $k [scaled [dict get $p $k] [dict get $x f capacitance] "measures of $cell: pin $pin $k"]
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
    return [dict merge $x [dict create inputs $inputs outputs $outputs pd $pd]]
}

# The functions: parsed, and every name an input of the cell. Adds asts to X.
proc folis::liberty::cd_functions {x} {
    set cell [dict get $x cell]
    set inputs [dict get $x inputs]
    set asts {}
    foreach o [dict get $x outputs] {
        set f [dict get $x pd $o function]
        if {[catch {folis::bool::parse $f} ast]} { error "measures of $cell: function of $o '$f': $ast" }
        foreach v [folis::bool::vars $ast] {
            if {$v ni $inputs} { error "measures of $cell: function of $o '$f' names '$v', which is not an input ([join $inputs {, }])" }
        }
        dict set asts $o $ast
    }
    dict set x asts $asts
    return $x
}

# Swing vectors, when given, must agree with the function.
proc folis::liberty::cd_swing {m x} {
    if {![dict exists $m swing]} return
    set cell [dict get $x cell]
    foreach sv [dict get $m swing] {
        set vin [dict get $sv inputs]
        dict for {o v} [dict get $sv outputs] {
            if {![dict exists $x asts $o]} { error "measures of $cell: swing names output $o, which is not an output" }
            foreach i [dict get $x inputs] { if {![dict exists $vin $i]} { error "measures of $cell: swing vector {$vin} lacks input $i" } }
            set want [folis::bool::eval [dict get $x asts $o] $vin]
            set lvl [scaled $v [dict get $x f voltage] "measures of $cell: swing $o"]
            if {($lvl > [dict get $x vdd] / 2.0) != $want} {
                error "measures of $cell: swing vector {$vin} gives $o = [num $lvl] V, but its function [dict get $x pd $o function] says $want"
            }
        }
    }
}

# One arc, checked and scaled: its pins, its `when` ("" when the key is
# absent), its side vector when given (the function follows the related
# input under it, with the arc's sense; under the arc's `when`), its type,
# its indices and six tables (sorted so that both indices increase).
# The arc's sense against the function is cd_arcs_cover's (arc_rule).
proc folis::liberty::cd_arc {x a} {
    variable tables
    variable power_tables
    variable senses
    set cell [dict get $x cell]
    foreach k [list related pin sense type slews loads {*}$tables {*}$power_tables] {
        if {![dict exists $a $k]} { error "measures of $cell: an arc lacks '$k' (arc keys: [dict keys $a])" }
    }
    set rel [dict get $a related]; set out [dict get $a pin]
    set when [expr {[dict exists $a when] ? [string trim [dict get $a when]] : ""}]
    set what "measures of $cell: arc [arc_name $rel $out $when]"
    if {$rel ni [dict get $x inputs]} { error "$what: $rel is not an input" }
    if {$out ni [dict get $x outputs]} { error "$what: $out is not an output" }
    set sense [dict get $a sense]
    if {$sense ni $senses} { error "$what: sense '$sense' is not one of [join $senses {, }]" }
    if {[dict exists $a side] && [dict size [dict get $a side]]} {
        cd_side $x $rel $out $when $sense [dict get $a side] $what
    }
    set type [dict get $a type]
    if {$type ne "combinational"} { error "$what: timing type '$type' (only combinational arcs are written)" }
    set slews [index_list [dict get $a slews] [dict get $x f time] "$what: slews"]
    set loads [index_list [dict get $a loads] [dict get $x f capacitance] "$what: loads"]
    lassign [folis::spec liberty_min_table] minr minc
    if {[llength $slews] < $minr || [llength $loads] < $minc} {
        error "$what: table is [llength $slews] x [llength $loads]; the Folis library specification, §6 asks for at least $minr x $minc"
    }
    foreach v $slews { if {$v <= 0} { error "$what: slew [num $v] is not positive" } }
    foreach v $loads { if {$v < 0} { error "$what: load [num $v] is negative" } }
    set b [dict create related $rel pin $out when $when sense $sense type $type slews $slews loads $loads]
    foreach t [list {*}$tables {*}$power_tables] {
        set fk [expr {$t in $tables ? [dict get $x f time] : [dict get $x f energy]}]
        dict set b $t [table [dict get $a $t] [llength $slews] [llength $loads] $fk "$what: $t"]
    }
    foreach t {rise_transition fall_transition} {
        foreach row [dict get $b $t] { foreach v $row {
            if {$v <= 0} { error "$what: $t holds [num $v], not a positive transition" }
        } }
    }
    return [sort_grid $b [list {*}$tables {*}$power_tables] $what]
}

# An arc's side vector (the other inputs' values the characteriser held):
# every other input named once with 0 or 1, the `when` true under it, and
# the output following the related input under it with the arc's sense.
proc folis::liberty::cd_side {x rel out when sense side what} {
    set others [lsearch -all -inline -not -exact [dict get $x inputs] $rel]
    if {[catch {dict size $side}] || [lsort [dict keys $side]] ne [lsort $others]} {
        error "$what: side {$side} does not give the other inputs ([join $others {, }]) one value each"
    }
    dict for {p v} $side { if {$v ni {0 1}} { error "$what: side {$side} gives $p the value '$v', not 0 or 1" } }
    if {$when ne "" && ![catch {folis::bool::parse $when} wast] && ![catch {folis::bool::eval $wast $side} held] && !$held} {
        error "$what: its side {$side} is not a state of its when '$when'"
    }
    set ast [dict get $x asts $out]
    set f0 [folis::bool::eval $ast [dict merge $side [list $rel 0]]]
    set f1 [folis::bool::eval $ast [dict merge $side [list $rel 1]]]
    set got [expr {$f1 > $f0 ? "positive_unate" : ($f1 < $f0 ? "negative_unate" : "none")}]
    if {$got eq "none"} { error "$what: with its side {$side} the output does not follow $rel" }
    if {$got ne $sense} { error "$what: sense is $sense, but with its side {$side} the function makes it $got" }
}

# Every input that an output's function depends on has its arcs, each
# with the sense the function has under its `when` (arc_rule); several
# arcs of one input and output only with `when`s naming different states.
# The arcs of one output may have different grids: the characteriser sets
# each arc's slew index from that arc's own FO1 and FO16 transitions.
proc folis::liberty::cd_arcs_cover {x arcs} {
    set cell [dict get $x cell]
    set inputs [dict get $x inputs]
    foreach o [dict get $x outputs] {
        foreach i $inputs {
            set ws [lmap a $arcs {
                expr {[dict get $a related] eq $i && [dict get $a pin] eq $o ? [dict filter $a key when sense] : [continue]}
            }]
            set probs [arc_rule [dict get $x pd $o function] $inputs $i $ws]
            if {[llength $probs]} { error "measures of $cell: arc $i -> $o: [lindex $probs 0]" }
        }
    }
}

# Each output's max_transition and max_capacitance: the greatest slew and
# load over the tables of its arcs. Returns the pins dict.
proc folis::liberty::cd_limits {x arcs} {
    set pd [dict get $x pd]
    foreach o [dict get $x outputs] {
        set mine [lmap a $arcs {expr {[dict get $a pin] eq $o ? $a : [continue]}}]
        if {[llength $mine] == 0} continue
        dict set pd $o max_transition [tcl::mathfunc::max {*}[concat {*}[lmap a $mine {dict get $a slews}]]]
        dict set pd $o max_capacitance [tcl::mathfunc::max {*}[concat {*}[lmap a $mine {dict get $a loads}]]]
    }
    return $pd
}

# Leakage: one value per input state; the whens together name every state
# once. Returns {{WHEN nW} ...}.
proc folis::liberty::cd_leakage {m x} {
    set cell [dict get $x cell]
    set inputs [dict get $x inputs]
    set leak {}
    set states {}
    foreach e [dict get $m leakage] {
        if {![dict exists $e when] || ![dict exists $e value]} { error "measures of $cell: leakage entry {$e} needs when and value" }
        set w [string trim [dict get $e when]]
        set v [scaled [dict get $e value] [dict get $x f power] "measures of $cell: leakage when $w"]
        if {[catch {folis::bool::parse $w} ast]} { error "measures of $cell: leakage when '$w': $ast" }
        foreach n [folis::bool::vars $ast] { if {$n ni $inputs} { error "measures of $cell: leakage when '$w' names '$n', not an input" } }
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
    return $leak
}

# Area: given, in the dict, or from the layout's FIXED_BBOX.
proc folis::liberty::cd_area {m x areas celldir} {
    set cell [dict get $x cell]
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
    return $area
}
