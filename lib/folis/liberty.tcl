# liberty.tcl -- the Liberty view (Folis library specification, §6).
#
#   folis::liberty::read_measures FILE        a characteriser's measures dict
#   folis::liberty::write FILE CORNER MEASURES ?-area {CELL UM2 ...}? ?-celldir DIR?
#                                             writes folis__<corner>.lib
#   folis::liberty::check FILE ?OUTDIR?       the Liberty gate: OpenSTA and Yosys
#                                             read it, and its §6 contents
#   folis::liberty::parse FILE                a small Liberty reader (cells, pins,
#                                             tables, leakage) for tests and the
#                                             Verilog writer
#   folis::liberty::contents FILE             the §6 items missing or wrong in FILE
#   folis::liberty::function_ast TEXT         a Liberty function as a tree; with
#   folis::liberty::function_eval AST VALUES  and function_verilog AST
#
# The writer takes each cell's numbers from its measures dict (one dict per
# cell and corner, as the characteriser writes it) and refuses a dict that is
# incomplete or inconsistent (a table of the wrong size, an index with a
# repeated value, a timing_sense that the function contradicts, a swing
# vector that contradicts the function, a missing input state in the leakage
# list) with an error naming the cell and what is wrong.

namespace eval folis::liberty {
    # Factors from each unit a measures dict may state to the Liberty's units
    # (ns, pF, pJ, nW, V).
    variable scale {
        time        {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6}
        capacitance {F 1e12 nF 1e3 pF 1.0 fF 1e-3 aF 1e-6}
        energy      {J 1e12 nJ 1e3 pJ 1.0 fJ 1e-3 aJ 1e-6}
        power       {W 1e9 mW 1e6 uW 1e3 nW 1.0 pW 1e-3 fW 1e-6}
        voltage     {V 1.0 mV 1e-3}
    }
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
    # The body and supply pins of every cell (§2), as the kit's cells have them.
    variable pg_pins {
        VGND {pg_type primary_ground related_bias_pin VNB}
        VNB  {pg_type pwell physical_connection device_layer}
        VPB  {pg_type nwell physical_connection device_layer}
        VPWR {pg_type primary_power related_bias_pin VPB}
    }
}

# ---------------------------------------------------------------- numbers

proc folis::liberty::num {x} { return [format %.6g $x] }

proc folis::liberty::is_num {x} {
    if {![string is double -strict $x]} { return 0 }
    # NaN and Inf are not numbers a table may hold.
    if {$x != $x || abs($x) == Inf} { return 0 }
    return 1
}

# ---------------------------------------------------------------- measures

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

# The cell's area in um2 from its .mag: FIXED_BBOX in Magic's units
# (0.01 um per unit, divided by the magscale).
proc folis::liberty::mag_area {mag} {
    if {![file readable $mag]} {
        error "cannot find the area: layout $mag is missing" {} {FOLIS CANNOTRUN}
    }
    set text [folis::readfile $mag]
    set num 1; set den 1
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $text -> num den]} {}
    if {![regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text -> x1 y1 x2 y2]} {
        error "cannot find the area: $mag has no 'string FIXED_BBOX x1 y1 x2 y2' property line"
    }
    if {$den == 0 || $num == 0} { error "cannot find the area: $mag has a magscale of $num $den" }
    set u [expr {0.01 * $num / double($den)}]
    set w [expr {($x2 - $x1) * $u}]
    set h [expr {($y2 - $y1) * $u}]
    if {$w <= 0 || $h <= 0} {
        error "cannot find the area: FIXED_BBOX of $mag is $x1 $y1 $x2 $y2 (width or height not positive)"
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
        if {[catch {function_ast $f} ast]} { error "measures of $cell: function of $o '$f': $ast" }
        foreach v [function_vars $ast] {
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
                set want [function_eval [dict get $asts $o] $vin]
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
        set want [function_sense [dict get $asts $out] $rel $inputs]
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
            if {[function_sense [dict get $asts $o] $i $inputs] ne "none" && "$i $o" ni $seen} {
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
        if {[catch {function_ast $w} ast]} { error "measures of $cell: leakage when '$w': $ast" }
        foreach x [function_vars $ast] { if {$x ni $inputs} { error "measures of $cell: leakage when '$w' names '$x', not an input" } }
        set hits [vectors_where $ast $inputs]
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

# ---------------------------------------------------------------- functions

# Liberty function text -> tree: {var N} {const 0|1} {not X} {and X Y}
# {or X Y} {xor X Y}. Operators: ! and ' (not), ^ (xor), & * or a space
# (and), | + (or); precedence in that order, left to right.
proc folis::liberty::function_ast {text} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
    foreach t $toks {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])$} $t]} { error "character '$t' is not part of a Liberty function" }
    }
    if {[llength $toks] == 0} { error "empty function" }
    set pos 0
    set ast [F_or $toks pos]
    if {$pos < [llength $toks]} { error "unexpected '[lindex $toks $pos]' at token [expr {$pos+1}]" }
    return $ast
}
proc folis::liberty::F_or {toks pv} {
    upvar 1 $pv pos
    set a [F_and $toks pos]
    while {[lindex $toks $pos] in {| +}} { incr pos; set a [list or $a [F_and $toks pos]] }
    return $a
}
proc folis::liberty::F_and {toks pv} {
    upvar 1 $pv pos
    set a [F_xor $toks pos]
    while 1 {
        set t [lindex $toks $pos]
        if {$t in {& *}} { incr pos; set a [list and $a [F_xor $toks pos]]; continue }
        # Juxtaposition is an AND.
        if {$t eq "!" || $t eq "(" || [regexp {^[A-Za-z_0-9]} $t]} { set a [list and $a [F_xor $toks pos]]; continue }
        break
    }
    return $a
}
proc folis::liberty::F_xor {toks pv} {
    upvar 1 $pv pos
    set a [F_un $toks pos]
    while {[lindex $toks $pos] eq "^"} { incr pos; set a [list xor $a [F_un $toks pos]] }
    return $a
}
proc folis::liberty::F_un {toks pv} {
    upvar 1 $pv pos
    set t [lindex $toks $pos]
    if {$t eq "!"} { incr pos; return [list not [F_un $toks pos]] }
    if {$t eq "("} {
        incr pos
        set a [F_or $toks pos]
        if {[lindex $toks $pos] ne ")"} { error "a '(' is not closed" }
        incr pos
    } elseif {$t in {0 1}} {
        incr pos; set a [list const $t]
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr pos; set a [list var $t]
    } elseif {$t eq ""} {
        error "the function ends where an operand was expected"
    } else {
        error "unexpected '$t' where an operand was expected"
    }
    while {[lindex $toks $pos] eq "'"} { incr pos; set a [list not $a] }
    return $a
}

proc folis::liberty::function_vars {ast} {
    switch -- [lindex $ast 0] {
        var { return [list [lindex $ast 1]] }
        const { return {} }
        not { return [function_vars [lindex $ast 1]] }
        default { return [lsort -unique [concat [function_vars [lindex $ast 1]] [function_vars [lindex $ast 2]]]] }
    }
}

# Evaluates the tree with VALUES (dict name -> 0|1); returns 0 or 1.
proc folis::liberty::function_eval {ast values} {
    lassign $ast op a b
    switch -- $op {
        var {
            if {![dict exists $values $a]} { error "no value for $a" }
            return [expr {[dict get $values $a] ? 1 : 0}]
        }
        const { return $a }
        not { return [expr {1 - [function_eval $a $values]}] }
        and { return [expr {[function_eval $a $values] & [function_eval $b $values]}] }
        or  { return [expr {[function_eval $a $values] | [function_eval $b $values]}] }
        xor { return [expr {[function_eval $a $values] ^ [function_eval $b $values]}] }
    }
    error "bad function tree: $ast"
}


proc folis::liberty::vectors_where {ast inputs} {
    set out {}
    foreach v [folis::vectors $inputs] { if {[function_eval $ast $v]} { lappend out $v } }
    return $out
}

# The unateness of output function AST in input PIN: positive_unate,
# negative_unate, non_unate, or none (no dependence).
proc folis::liberty::function_sense {ast pin inputs} {
    set pos 0; set neg 0
    foreach v [folis::vectors [lsearch -all -inline -not -exact $inputs $pin]] {
        dict set v $pin 0; set f0 [function_eval $ast $v]
        dict set v $pin 1; set f1 [function_eval $ast $v]
        if {$f1 > $f0} { set pos 1 }
        if {$f1 < $f0} { set neg 1 }
    }
    if {$pos && $neg} { return non_unate }
    if {$pos} { return positive_unate }
    if {$neg} { return negative_unate }
    return none
}

# The tree as a Verilog expression.
proc folis::liberty::function_verilog {ast} {
    lassign $ast op a b
    switch -- $op {
        var { return $a }
        const { return "1'b$a" }
        not { return "~[function_verilog $a]" }
        and { return "([function_verilog $a] & [function_verilog $b])" }
        or  { return "([function_verilog $a] | [function_verilog $b])" }
        xor { return "([function_verilog $a] ^ [function_verilog $b])" }
    }
    error "bad function tree: $ast"
}

# ---------------------------------------------------------------- writer

proc folis::liberty::q {s} { return "\"$s\"" }
proc folis::liberty::numlist {l} { return [join [lmap x $l {num $x}] ", "] }

# Writes the Liberty of CORNER for the cells whose measures are in
# MEASURES_LIST (dicts, or names of measures files). Returns FILE.
proc folis::liberty::write {file corner measures_list args} {
    variable tables
    variable power_tables
    variable pg_pins
    set opts [dict merge [dict create -area {} -celldir [file join [folis::root] cells]] $args]
    foreach k [dict keys $opts] {
        if {$k ni {-area -celldir}} { folis::usage_error "folis::liberty::write: unknown option $k (-area, -celldir)" }
    }
    set corner [folis::corner_name $corner]
    set cd [folis::spec corners $corner]
    if {"liberty" ni [dict get $cd use]} {
        folis::usage_error "corner $corner is not a Liberty corner: those are [join [folis::corners liberty] {, }] (Folis library specification, §4)"
    }
    if {[llength $measures_list] == 0} { error "folis::liberty::write: no measures for $corner" }
    set cells {}
    foreach m $measures_list {
        if {[llength $m] == 1} { set m [read_measures $m] }
        if {[catch {dict size $m}]} { error "folis::liberty::write: a measures entry is not a dict: [string range $m 0 80]" }
        set c [cell_data $m $corner [dict get $opts -area] [dict get $opts -celldir]]
        set n [dict get $c name]
        if {[dict exists $cells $n]} { error "folis::liberty::write: measures of $n given twice" }
        dict set cells $n $c
    }
    set lib "[folis::spec library]__$corner"
    set vdd [dict get $cd vdd]
    set temp [dict get $cd temp]
    set dp [folis::spec delay_points]
    set tp [folis::spec transition_points]
    set pin_pct [expr {100.0 * [dict get $dp from]}]
    set out_pct [expr {100.0 * [dict get $dp to]}]
    set lo [expr {100.0 * [dict get $tp low]}]
    set hi [expr {100.0 * [dict get $tp high]}]

    # Templates: one per table size.
    set sizes {}
    dict for {n c} $cells {
        foreach a [dict get $c arcs] {
            set k "[llength [dict get $a slews]]x[llength [dict get $a loads]]"
            dict set sizes $k [list [llength [dict get $a slews]] [llength [dict get $a loads]]]
        }
    }

    set L {}
    lappend L "/*"
    lappend L " * Folis library, corner $corner: process [dict get $cd process], $temp C, VDD [num $vdd] V"
    lappend L " * (Folis library specification, §4 and §6)."
    lappend L " * Written by folis::liberty::write from one measures dict per cell (the"
    lappend L " * keys of the characteriser's measures.tcl)."
    lappend L " * Units: time 1 ns, capacitance 1 pF, voltage 1 V, leakage power 1 nW,"
    lappend L " * current 1 uA, pulling resistance 1 kohm."
    lappend L " * internal_power tables (rise_power, fall_power) hold the internal energy"
    lappend L " * per output transition in pJ (capacitance unit x voltage unit squared ="
    lappend L " * 1 pF x 1 V x 1 V): rise_power is the energy drawn from VPWR while the"
    lappend L " * output rises less C_load x VDD^2 (the energy drawn to charge the load);"
    lappend L " * fall_power is the energy drawn from VPWR while it falls, which can be"
    lappend L " * negative (the input's edge pushes charge back into VPWR)."
    lappend L " * NLDM tables: index_1 = input transition (ns), index_2 = output load (pF)."
    lappend L " * Delay from [num $pin_pct] % of the input to [num $out_pct] % of the output;"
    lappend L " * transition from [num $lo] % to [num $hi] %."
    lappend L " * max_transition and max_capacitance of an output: the greatest input"
    lappend L " * transition and the greatest load of its tables."
    lappend L " */"
    lappend L "library ([q $lib]) {"
    lappend L "    technology (cmos);"
    lappend L "    delay_model : table_lookup;"
    lappend L "    bus_naming_style : [q {%s[%d]}];"
    lappend L "    time_unit : [q 1ns];"
    lappend L "    voltage_unit : [q 1V];"
    lappend L "    current_unit : [q 1uA];"
    lappend L "    pulling_resistance_unit : [q 1kohm];"
    lappend L "    leakage_power_unit : [q 1nW];"
    lappend L "    capacitive_load_unit (1, pf);"
    lappend L "    revision : 1;"
    lappend L "    nom_process : 1;"
    lappend L "    nom_temperature : [num $temp];"
    lappend L "    nom_voltage : [num $vdd];"
    lappend L "    operating_conditions ([q $corner]) {"
    lappend L "        process : 1;"
    lappend L "        temperature : [num $temp];"
    lappend L "        voltage : [num $vdd];"
    lappend L "        tree_type : balanced_tree;"
    lappend L "    }"
    lappend L "    default_operating_conditions : [q $corner];"
    lappend L "    voltage_map (VPWR, [num $vdd]);"
    lappend L "    voltage_map (VGND, 0);"
    lappend L "    voltage_map (VPB, [num $vdd]);"
    lappend L "    voltage_map (VNB, 0);"
    lappend L "    default_cell_leakage_power : 0;"
    lappend L "    default_leakage_power_density : 0;"
    lappend L "    default_fanout_load : 1;"
    lappend L "    default_inout_pin_cap : 0;"
    lappend L "    default_input_pin_cap : 0;"
    lappend L "    default_output_pin_cap : 0;"
    foreach e {rise fall} {
        lappend L "    input_threshold_pct_$e : [num $pin_pct];"
        lappend L "    output_threshold_pct_$e : [num $out_pct];"
        lappend L "    slew_lower_threshold_pct_$e : [num $lo];"
        lappend L "    slew_upper_threshold_pct_$e : [num $hi];"
    }
    lappend L "    slew_derate_from_library : 1;"
    foreach k [lsort -dictionary [dict keys $sizes]] {
        lassign [dict get $sizes $k] nr nc
        set i1 [numlist [lmap i [lseq1 $nr] {expr {$i}}]]
        set i2 [numlist [lmap i [lseq1 $nc] {expr {$i}}]]
        lappend L "    lu_table_template (folis_delay_$k) {"
        lappend L "        variable_1 : input_net_transition;"
        lappend L "        variable_2 : total_output_net_capacitance;"
        lappend L "        index_1 ([q $i1]);"
        lappend L "        index_2 ([q $i2]);"
        lappend L "    }"
        lappend L "    power_lut_template (folis_power_$k) {"
        lappend L "        variable_1 : input_transition_time;"
        lappend L "        variable_2 : total_output_net_capacitance;"
        lappend L "        index_1 ([q $i1]);"
        lappend L "        index_2 ([q $i2]);"
        lappend L "    }"
    }
    foreach n [lsort [dict keys $cells]] {
        set c [dict get $cells $n]
        lappend L ""
        lappend L "    cell ([q $n]) {"
        lappend L "        area : [num [dict get $c area]];"
        lappend L "        cell_leakage_power : [num [dict get $c cell_leakage]];"
        foreach e [dict get $c leakage] {
            lassign $e w v
            lappend L "        leakage_power () {"
            lappend L "            related_pg_pin : [q VPWR];"
            lappend L "            when : [q $w];"
            lappend L "            value : [num $v];"
            lappend L "        }"
        }
        dict for {pg d} $pg_pins {
            lappend L "        pg_pin ([q $pg]) {"
            lappend L "            voltage_name : [q $pg];"
            dict for {k v} $d {
                lappend L "            $k : [expr {$k eq "pg_type" || $k eq "physical_connection" ? $v : [q $v]}];"
            }
            lappend L "        }"
        }
        foreach p [dict get $c inputs] {
            set d [dict get $c pins $p]
            lappend L "        pin ([q $p]) {"
            lappend L "            direction : input;"
            lappend L "            related_power_pin : [q VPWR];"
            lappend L "            related_ground_pin : [q VGND];"
            foreach k {capacitance rise_capacitance fall_capacitance} {
                lappend L "            $k : [num [dict get $d $k]];"
            }
            lappend L "        }"
        }
        foreach p [dict get $c outputs] {
            set d [dict get $c pins $p]
            lappend L "        pin ([q $p]) {"
            lappend L "            direction : output;"
            lappend L "            function : [q [dict get $d function]];"
            lappend L "            related_power_pin : [q VPWR];"
            lappend L "            related_ground_pin : [q VGND];"
            if {[dict exists $d max_transition]} {
                lappend L "            max_transition : [num [dict get $d max_transition]];"
                lappend L "            max_capacitance : [num [dict get $d max_capacitance]];"
            }
            foreach a [dict get $c arcs] {
                if {[dict get $a pin] ne $p} continue
                set k "[llength [dict get $a slews]]x[llength [dict get $a loads]]"
                lappend L "            timing () {"
                lappend L "                related_pin : [q [dict get $a related]];"
                lappend L "                timing_sense : [dict get $a sense];"
                lappend L "                timing_type : [dict get $a type];"
                foreach t $tables { lappend L {*}[table_lines $t folis_delay_$k $a] }
                lappend L "            }"
                lappend L "            internal_power () {"
                lappend L "                related_pin : [q [dict get $a related]];"
                lappend L "                related_pg_pin : [q VPWR];"
                foreach t $power_tables { lappend L {*}[table_lines $t folis_power_$k $a] }
                lappend L "            }"
            }
            lappend L "        }"
        }
        lappend L "    }"
    }
    lappend L "}"
    folis::writefile $file "[join $L \n]\n"
    return $file
}

proc folis::liberty::lseq1 {n} { set l {}; for {set i 1} {$i <= $n} {incr i} { lappend l $i }; return $l }

proc folis::liberty::table_lines {t template a} {
    set ind "                "
    set L [list "$ind$t ($template) \{"]
    lappend L "$ind    index_1 ([q [numlist [dict get $a slews]]]);"
    lappend L "$ind    index_2 ([q [numlist [dict get $a loads]]]);"
    set rows [lmap r [dict get $a $t] {q [numlist $r]}]
    lappend L "$ind    values ([join $rows ", \\\n$ind        "]);"
    lappend L "$ind\}"
    return $L
}

# ---------------------------------------------------------------- check

# The Liberty gate. Reads FILE with OpenSTA (read_liberty) and with Yosys
# (the three parts below), then reads it with this module's reader for the
# contents of the Folis library specification, §6 (contents). Any line of
# either tool's log with "warning" or "error" in it (the file's and OUTDIR's
# paths masked) fails the gate, as does a cell count of OpenSTA other than
# the file's, a file this module cannot read, or a missing §6 item; a
# missing tool, a missing file or a log without its closing line is
# could-not-run. Returns folis::result liberty pass|fail|cannot-run with
# sta_log, yosys_log and mapped (1 when abc mapping ran). Logs go to
# OUTDIR (default: the run folder's liberty-check/NAME).
proc folis::liberty::check {file {outdir ""}} {
    folis::gate liberty {
        if {![file readable $file]} {
            error "Liberty file missing: $file" {} {FOLIS CANNOTRUN}
        }
        set file [file normalize $file]
        if {$outdir eq ""} {
            set outdir [folis::rundir liberty-check [file rootname [file tail $file]]]
        }
        file mkdir $outdir
        set outdir [file normalize $outdir]
        set sta [folis::tool sta]
        set yosys [folis::tool yosys]

        # OpenSTA: the read's error is printed, then the cell count and the
        # closing line.
        set script [file join $outdir sta_read.tcl]
        set stalog [file join $outdir sta_read.log]
        folis::writefile $script [string map [list @FILE@ [list $file] @END@ [folis::sentinel liberty-sta]] {
if {[catch {read_liberty @FILE@} err]} {
    puts "Error: read_liberty: $err"
} else {
    puts "FOLIS-CELLS [llength [get_lib_cells -quiet */*]]"
}
puts "@END@"
}]
        file delete -force $stalog
        set t1 [folis::run $stalog [list $sta -no_init -no_splash -exit $script] -timeout 300]
        folis::require_sentinel $t1 liberty-sta $stalog

        # Yosys, in three parts. 1: read the library as black boxes and
        # instantiate every cell by its pin names (hierarchy -check stops on
        # an unknown pin). 2: map y = ~a with abc onto the library and require
        # that only library cells remain. ABC refused libraries of one and two
        # cell classes ("Library with only 2 cell classes cannot be used"),
        # and with three classes but no buffer its &nf mapper stopped with
        # status B and its map mapper warned "cannot detect the buffer gate";
        # so part 2 runs when the file holds three or more distinct functions,
        # one of them a buffer, and the result says whether it ran (key
        # mapped). The abc script is Yosys's default without its sequential
        # steps (scorr warns "The network is combinational"). 3: read the
        # library again with its functions as logic and prove with sat that
        # each cell equals its function as this module reads it (parse,
        # function_verilog).
        set perr ""
        if {[catch {parse $file} lib]} { set perr $lib; set lib {} }
        set v [file join $outdir folis_cells.v]
        set mapv [file join $outdir folis_check.v]
        set refv [file join $outdir folis_ref.v]
        set ys [file join $outdir yosys_read.ys]
        set ylog [file join $outdir yosys_read.log]
        set ytext "read_liberty -lib [list $file]\n"
        set map 0
        set classes {}
        if {$perr eq ""} {
            set vt "module folis_cells ();\n"
            set rt ""
            set k 0
            set proofs {}
            dict for {c cd} [dict get $lib cells] {
                set ins {}; set outs {}
                dict for {p pd} [dict get $cd pins] {
                    if {[dict exists $pd direction] && [dict get $pd direction] eq "output"} { lappend outs $p } else { lappend ins $p }
                }
                set pins [lsort [concat $ins $outs]]
                foreach p $pins { append vt "  wire n${k}_$p;\n" }
                append vt "  $c u$k ([join [lmap p $pins {format ".%s(n%d_%s)" $p $k $p}] {, }]);\n"
                set ports [concat [lmap p $ins {set x "input $p"}] [lmap p $outs {set x "output $p"}]]
                append rt "module folis_ref_$c ([join $ports {, }]);\n"
                set tt {}
                foreach o $outs {
                    if {![dict exists $cd pins $o function]} continue
                    set ast [function_ast [dict get $cd pins $o function]]
                    append rt "  assign $o = [function_verilog $ast];\n"
                    lappend tt [lmap vv [folis::vectors $ins] {function_eval $ast $vv}]
                }
                append rt "endmodule\n"
                lappend classes [list [llength $ins] $tt]
                lappend proofs $c
                incr k
            }
            append vt "endmodule\n"
            folis::writefile $v $vt
            folis::writefile $mapv "module folis_check (input a, output y);\n  assign y = ~a;\nendmodule\n"
            folis::writefile $refv $rt
            set classes [lsort -unique $classes]
            set map [expr {[llength $classes] >= 3 && [list 1 [list {0 1}]] in $classes}]
            append ytext "read_verilog [list $v]\nhierarchy -check -top folis_cells\n"
            if {$map} {
                append ytext "design -reset\nread_liberty -lib [list $file]\nread_verilog [list $mapv]\n"
                append ytext "hierarchy -check -top folis_check\nproc\nopt\ntechmap\nopt\n"
                append ytext "abc -liberty [list $file] -script +strash;&get,-n;&dch,-f;&nf;&put\nopt_clean\n"
                append ytext "select -assert-none folis_check/t:\$*\nselect -assert-min 1 folis_check/t:*\n"
                append ytext "stat\n"
            }
            append ytext "design -reset\nread_liberty [list $file]\nread_verilog [list $refv]\n"
            foreach c $proofs {
                append ytext "miter -equiv -flatten -make_assert $c folis_ref_$c folis_miter_$c\n"
                append ytext "sat -verify -prove-asserts folis_miter_$c\n"
                append ytext "log FOLIS-PROVED $c\n"
            }
        }
        append ytext "log [folis::sentinel liberty-yosys]\n"
        folis::writefile $ys $ytext
        file delete -force $ylog
        # Yosys's own temporary files (ABC, its Liberty cache) in OUTDIR.
        file delete -force [file join $outdir tmp]
        file mkdir [file join $outdir tmp]
        set t2 [folis::run $ylog [list $yosys -s $ys] -timeout 300 -env [list TMPDIR [file join $outdir tmp]]]
        set bad {}
        foreach {tool t log} [list OpenSTA $t1 $stalog Yosys $t2 $ylog] {
            foreach l [split [string map [list $file FILE $outdir OUTDIR] $t] \n] {
                if {[regexp -nocase {warning|error} $l]} { lappend bad "$tool: [string trim $l] (log $log)" }
            }
        }
        if {[llength $bad]} {
            return [folis::result liberty fail [lindex $bad 0] problems $bad sta_log $stalog yosys_log $ylog]
        }
        folis::require_sentinel $t2 liberty-yosys $ylog
        if {![regexp -line {^FOLIS-CELLS (\d+)$} $t1 -> nsta]} {
            error "OpenSTA log $stalog has no cell count line" {} {FOLIS CANNOTRUN}
        }
        if {$perr ne ""} {
            return [folis::result liberty fail "the Folis reader: $perr" sta_log $stalog yosys_log $ylog]
        }
        if {[catch {contents $file} cprobs]} {
            return [folis::result liberty fail "the Folis reader: $cprobs" sta_log $stalog yosys_log $ylog]
        }
        if {[llength $cprobs]} {
            return [folis::result liberty fail "Folis library specification, §6 contents: [lindex $cprobs 0]" \
                problems $cprobs sta_log $stalog yosys_log $ylog]
        }
        set ncells [dict size [dict get $lib cells]]
        if {$nsta != $ncells || $ncells == 0} {
            return [folis::result liberty fail "OpenSTA read $nsta cells; $file has $ncells cells" \
                sta_log $stalog yosys_log $ylog]
        }
        if {$map && (![regexp -line {^\s+(\d+)\s+cells\s*$} $t2 -> ny] || $ny < 1)} {
            error "Yosys log $ylog has no cell count in its stat" {} {FOLIS CANNOTRUN}
        }
        set proved [lmap {- c} [regexp -all -inline -line {^FOLIS-PROVED (\S+)$} $t2] {set c}]
        if {[lsort $proved] ne [lsort [dict keys [dict get $lib cells]]]} {
            error "Yosys log $ylog proves [llength $proved] of $ncells cells" {} {FOLIS CANNOTRUN}
        }
        set how [expr {$map ? "abc mapped ~a onto the library" :
            "abc mapping not run: the library has [llength $classes] cell classes[expr {[list 1 [list {0 1}]] in $classes ? {} : { and no buffer}}], ABC needs three and a buffer"}]
        folis::result liberty pass "read by OpenSTA ($nsta cells) and Yosys ($ncells cells by pin name, each equal to its function; $how) without a warning" \
            sta_log $stalog yosys_log $ylog mapped $map
    }
}

# ---------------------------------------------------------------- reader

# Tokens of a Liberty text: {text line}. Comments and line continuations
# are dropped.
proc folis::liberty::tokens {text file} {
    set re {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\\r?\n|[(){}:;,]|[^\s(){}:;,"\\]+|\S}
    set out {}
    set line 1
    set last 0
    foreach r [regexp -all -inline -indices $re $text] {
        lassign $r a b
        incr line [regexp -all {\n} [string range $text $last [expr {$a - 1}]]]
        set last $a
        set t [string range $text $a $b]
        if {[string match "/\\**" $t] || [regexp {^\\\r?\n$} $t]} continue
        if {$t eq "\"" || $t eq "\\"} { error "$file line $line: stray '$t' (an unclosed string?)" }
        lappend out [list $t $line]
    }
    return $out
}

# Parses tokens into statements: {kind name args value children line};
# kind is simple (name : value;), complex (name (args);) or group.
proc folis::liberty::P_stmts {toks pv file {top 0}} {
    upvar 1 $pv pos
    set out {}
    set n [llength $toks]
    while {$pos < $n} {
        lassign [lindex $toks $pos] t line
        if {$t eq "\}"} {
            if {$top} { error "$file line $line: '\}' without its '\{'" }
            return $out
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $t]} { error "$file line $line: '$t' where a name was expected" }
        incr pos
        lassign [lindex $toks $pos] t2 l2
        if {$t2 eq ":"} {
            incr pos
            lassign [lindex $toks $pos] v lv
            if {$v eq "" || $v in {; \{ \} ( ) : ,}} { error "$file line $line: attribute $t has no value" }
            incr pos
            if {[lindex $toks $pos 0] ne ";"} { error "$file line $lv: attribute $t: ';' expected after '$v', found '[lindex $toks $pos 0]'" }
            incr pos
            lappend out [list simple $t {} [unq $v] {} $line]
        } elseif {$t2 eq "("} {
            incr pos
            set args {}
            set cur {}
            while 1 {
                if {$pos >= $n} { error "$file line $line: '(' of $t never closed" }
                set a [lindex $toks $pos 0]
                incr pos
                if {$a eq ")"} { if {$cur ne "" || [llength $args]} { lappend args $cur }; break }
                if {$a eq ","} { lappend args $cur; set cur {}; continue }
                if {$a in {\{ \} ; :}} { error "$file line [lindex $toks $pos-1 1]: '$a' inside the ( ) of $t" }
                if {$cur ne ""} { error "$file line [lindex $toks $pos-1 1]: ',' missing before '$a' in $t ( )" }
                set cur [unq $a]
            }
            set nx [lindex $toks $pos 0]
            if {$nx eq "\{"} {
                incr pos
                set body [P_stmts $toks pos $file]
                if {$pos >= $n} { error "$file line $line: group $t ([join $args {, }]) is not closed: '\}' missing" }
                incr pos
                lappend out [list group $t $args {} $body $line]
            } elseif {$nx eq ";"} {
                incr pos
                lappend out [list complex $t $args {} {} $line]
            } else {
                error "$file line $line: $t (...) is followed by '$nx', not '\{' or ';'"
            }
        } else {
            error "$file line $line: name $t followed by '$t2', not ':' or '('"
        }
    }
    if {!$top} { error "$file: end of file inside a group: '\}' missing" }
    return $out
}

proc folis::liberty::unq {s} {
    if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} {
        return [string map {\\\" \"} [string range $s 1 end-1]]
    }
    return $s
}

proc folis::liberty::nums {s what} {
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {![is_num $x]} { error "$what: '$x' is not a number" }
        lappend out [expr {double($x)}]
    }
    return $out
}

# A table group -> {template T index_1 {..} index_2 {..} values {{row}..}}.
proc folis::liberty::P_table {st templates file} {
    lassign $st kind name args value body line
    set tpl [lindex $args 0]
    set d [dict create template $tpl]
    if {[dict exists $templates $tpl]} {
        foreach k {index_1 index_2} {
            if {[dict exists $templates $tpl $k]} { dict set d $k [dict get $templates $tpl $k] }
        }
    }
    set rows {}
    foreach s $body {
        lassign $s k n a
        switch -- $n {
            index_1 - index_2 { dict set d $n [nums [lindex $a 0] "$file line [lindex $s 5]: $name $n"] }
            values {
                foreach r $a { lappend rows [nums $r "$file line [lindex $s 5]: $name values"] }
            }
        }
    }
    if {![dict exists $d index_1] || ![dict exists $d index_2]} {
        error "$file line $line: table $name has no index_1/index_2 (nor its template $tpl)"
    }
    set nr [llength [dict get $d index_1]]; set nc [llength [dict get $d index_2]]
    if {[llength $rows] != $nr} { error "$file line $line: table $name has [llength $rows] rows of values, index_1 has $nr" }
    set i 0
    foreach r $rows {
        incr i
        if {[llength $r] != $nc} { error "$file line $line: table $name row $i has [llength $r] values, index_2 has $nc" }
    }
    dict set d values $rows
    return $d
}

# The statement tree of a Liberty file: its library group
# {group library {NAME} {} BODY LINE}.
proc folis::liberty::tree {file} {
    if {![file readable $file]} { error "Liberty file missing: $file" {} {FOLIS CANNOTRUN} }
    set toks [tokens [folis::readfile $file] $file]
    set pos 0
    set top [P_stmts $toks pos $file 1]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        error "$file: not one library ( ) { } group"
    }
    return [lindex $top 0]
}

# Reads a Liberty file. Returns a dict:
#   library NAME  attributes {simple library attributes}
#   voltage_map {NAME V ...}  operating_conditions {NAME {attr value ...}}
#   cells {CELL {area A cell_leakage_power P leakage {{when W value V} ...}
#          pg_pins {PIN {attr value}} pins {PIN {direction .. capacitance ..
#          function .. max_transition .. max_capacitance ..
#          timing {{related_pin R timing_sense S timing_type T
#                   cell_rise {index_1 .. index_2 .. values ..} ...} ...}
#          internal_power {{related_pin R rise_power {..} fall_power {..}} ...}}}}}
proc folis::liberty::parse {file} {
    lassign [tree $file] - - largs - lbody
    set lib [dict create library [lindex $largs 0] attributes {} voltage_map {} \
        operating_conditions {} templates {} cells {}]
    set templates {}
    foreach s $lbody {
        lassign $s kind name args value body line
        if {$kind eq "group" && $name in {lu_table_template power_lut_template}} {
            set t {}
            foreach b $body {
                if {[lindex $b 1] in {index_1 index_2}} {
                    dict set t [lindex $b 1] [nums [lindex $b 2 0] "$file line [lindex $b 5]: template [lindex $args 0]"]
                } elseif {[lindex $b 0] eq "simple"} { dict set t [lindex $b 1] [lindex $b 3] }
            }
            dict set templates [lindex $args 0] $t
        }
    }
    dict set lib templates $templates
    foreach s $lbody {
        lassign $s kind name args value body line
        switch -- $kind {
            simple { dict set lib attributes $name $value }
            complex {
                if {$name eq "voltage_map"} {
                    dict set lib voltage_map [lindex $args 0] [lindex $args 1]
                } else {
                    dict set lib attributes $name $args
                }
            }
            group {
                switch -- $name {
                    operating_conditions {
                        set oc {}
                        foreach b $body { if {[lindex $b 0] eq "simple"} { dict set oc [lindex $b 1] [lindex $b 3] } }
                        dict set lib operating_conditions [lindex $args 0] $oc
                    }
                    cell {
                        set cn [lindex $args 0]
                        if {[dict exists $lib cells $cn]} { error "$file line $line: cell $cn defined twice" }
                        dict set lib cells $cn [P_cell $body $templates $file]
                    }
                }
            }
        }
    }
    return $lib
}

proc folis::liberty::P_cell {body templates file} {
    set c [dict create leakage {} pg_pins {} pins {}]
    foreach s $body {
        lassign $s kind name args value sb line
        if {$kind eq "simple"} { dict set c $name $value; continue }
        if {$kind ne "group"} continue
        switch -- $name {
            leakage_power {
                set e {}
                foreach b $sb { if {[lindex $b 0] eq "simple"} { dict set e [lindex $b 1] [lindex $b 3] } }
                if {![dict exists $e value]} { error "$file line $line: leakage_power without a value" }
                if {![dict exists $e when]} { dict set e when "" }
                dict lappend c leakage [dict create when [dict get $e when] value [dict get $e value]]
            }
            pg_pin {
                set e {}
                foreach b $sb { if {[lindex $b 0] eq "simple"} { dict set e [lindex $b 1] [lindex $b 3] } }
                dict set c pg_pins [lindex $args 0] $e
            }
            pin {
                set p [dict create timing {} internal_power {}]
                foreach b $sb {
                    lassign $b bk bn ba bv bb bl
                    if {$bk eq "simple"} { dict set p $bn $bv; continue }
                    if {$bk ne "group"} continue
                    if {$bn in {timing internal_power}} {
                        set g {}
                        foreach x $bb {
                            if {[lindex $x 0] eq "simple"} {
                                dict set g [lindex $x 1] [lindex $x 3]
                            } elseif {[lindex $x 0] eq "group"} {
                                dict set g [lindex $x 1] [P_table $x $templates $file]
                            }
                        }
                        dict lappend p $bn $g
                    }
                }
                foreach pn $args { dict set c pins $pn $p }
            }
        }
    }
    return $c
}

# ---------------------------------------------------------------- contents

namespace eval folis::liberty {
    # The statements each group of a Folis Liberty may hold
    # (kind name ...); anything else is reported.
    variable schema {
        library {
            simple {delay_model bus_naming_style time_unit voltage_unit current_unit
                pulling_resistance_unit leakage_power_unit revision nom_process
                nom_temperature nom_voltage default_operating_conditions
                default_cell_leakage_power default_leakage_power_density
                default_fanout_load default_inout_pin_cap default_input_pin_cap
                default_output_pin_cap input_threshold_pct_rise input_threshold_pct_fall
                output_threshold_pct_rise output_threshold_pct_fall
                slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                slew_derate_from_library}
            complex {technology capacitive_load_unit voltage_map}
            group {operating_conditions lu_table_template power_lut_template cell}
        }
        operating_conditions { simple {process temperature voltage tree_type} complex {} group {} }
        lu_table_template { simple {variable_1 variable_2} complex {index_1 index_2} group {} }
        power_lut_template { simple {variable_1 variable_2} complex {index_1 index_2} group {} }
        cell { simple {area cell_leakage_power} complex {} group {leakage_power pg_pin pin} }
        leakage_power { simple {related_pg_pin when value} complex {} group {} }
        pg_pin { simple {voltage_name pg_type related_bias_pin physical_connection} complex {} group {} }
        pin {
            simple {direction capacitance rise_capacitance fall_capacitance function
                related_power_pin related_ground_pin max_transition max_capacitance}
            complex {} group {timing internal_power}
        }
        timing { simple {related_pin timing_sense timing_type} complex {}
            group {cell_rise cell_fall rise_transition fall_transition} }
        internal_power { simple {related_pin related_pg_pin} complex {} group {rise_power fall_power} }
        table { simple {} complex {index_1 index_2 values} group {} }
    }
}

proc folis::liberty::schema_walk {st probs file} {
    variable schema
    upvar 1 $probs out
    lassign $st kind name args value body line
    set key [expr {$name in {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} ? "table" : $name}]
    set allowed [dict get $schema $key]
    foreach b $body {
        lassign $b bk bn - - - bl
        if {$bn ni [dict get $allowed $bk]} {
            lappend out "$file line $bl: $bk attribute '$bn' is not one a Folis Liberty has in $name"
            continue
        }
        if {$bk eq "group"} { schema_walk $b out $file }
    }
}

# The contents of Folis library specification, §6 in a Liberty file, read
# with this module's reader: returns a list of problems (empty when every
# item is there). Each cell: area, cell_leakage_power, leakage_power for
# every input state, the four pg pins; each input: capacitance,
# rise_capacitance, fall_capacitance; each output: function, and for every
# input the function depends on a timing group (timing_sense as the
# function makes it, combinational, the four NLDM tables of at least the
# specification's size) and an internal_power group (rise_power,
# fall_power), max_transition and max_capacitance equal to the greatest
# index_1 and index_2 of its tables. Also: the library's units, nominal
# values, operating conditions and voltage map, and no statement outside
# the schema above.
proc folis::liberty::contents {file} {
    set probs {}
    set tr [tree $file]
    schema_walk $tr probs $file
    set lib [parse $file]
    set a [dict get $lib attributes]
    foreach {k want} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW capacitive_load_unit {1 pf}} {
        if {![dict exists $a $k] || [dict get $a $k] ne $want} { lappend probs "library: $k is not $want" }
    }
    foreach k {nom_process nom_temperature nom_voltage default_operating_conditions
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {![dict exists $a $k]} { lappend probs "library: no $k" }
    }
    if {[dict exists $a default_operating_conditions]} {
        set oc [dict get $a default_operating_conditions]
        if {![dict exists $lib operating_conditions $oc voltage]} {
            lappend probs "library: no operating_conditions ($oc) with a voltage"
        } elseif {[dict exists $a nom_voltage] && [dict get $lib operating_conditions $oc voltage] != [dict get $a nom_voltage]} {
            lappend probs "library: operating_conditions voltage differs from nom_voltage"
        }
    }
    foreach p {VPWR VGND VPB VNB} {
        if {![dict exists $lib voltage_map $p]} { lappend probs "library: no voltage_map of $p" }
    }
    # A corner of §4: the library's name, voltage and temperature are its.
    if {[dict exists $a default_operating_conditions]} {
        set oc [dict get $a default_operating_conditions]
        if {![dict exists [folis::spec corners] $oc]} {
            lappend probs "library: operating conditions '$oc' are not a corner of the Folis library specification, §4"
        } else {
            set cd [folis::spec corners $oc]
            if {[dict get $lib library] ne "[folis::spec library]__$oc"} {
                lappend probs "library: name [dict get $lib library], not [folis::spec library]__$oc"
            }
            foreach {k sk} {nom_voltage vdd nom_temperature temp} {
                if {[dict exists $a $k] && (![is_num [dict get $a $k]] || abs([dict get $a $k] - [dict get $cd $sk]) > 1e-9)} {
                    lappend probs "library: $k is [dict get $a $k]; corner $oc has [dict get $cd $sk]"
                }
            }
            foreach {p v} [list VPWR [dict get $cd vdd] VPB [dict get $cd vdd] VGND 0 VNB 0] {
                if {[dict exists $lib voltage_map $p] && (![is_num [dict get $lib voltage_map $p]] || abs([dict get $lib voltage_map $p] - $v) > 1e-9)} {
                    lappend probs "library: voltage_map of $p is [dict get $lib voltage_map $p], not $v"
                }
            }
        }
    }
    lassign [folis::spec liberty_min_table] minr minc
    dict for {cn c} [dict get $lib cells] {
        foreach k {area cell_leakage_power} {
            if {![dict exists $c $k] || ![is_num [dict get $c $k]]} { lappend probs "$cn: no $k" }
        }
        foreach p {VPWR VGND VPB VNB} {
            if {![dict exists $c pg_pins $p pg_type]} { lappend probs "$cn: no pg_pin $p with its pg_type" }
        }
        set ins {}; set outs {}
        dict for {p pd} [dict get $c pins] {
            set dir [expr {[dict exists $pd direction] ? [dict get $pd direction] : ""}]
            switch -- $dir {
                input { lappend ins $p }
                output { lappend outs $p }
                default { lappend probs "$cn pin $p: direction '$dir'" }
            }
            foreach k {related_power_pin related_ground_pin} {
                if {![dict exists $pd $k]} { lappend probs "$cn pin $p: no $k" }
            }
        }
        foreach p $ins {
            foreach k {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $c pins $p $k] || ![is_num [dict get $c pins $p $k]]} { lappend probs "$cn pin $p: no $k" }
            }
        }
        # Leakage: the whens name every input state once.
        set states {}
        foreach e [dict get $c leakage] {
            if {[catch {function_ast [dict get $e when]} ast]} { lappend probs "$cn: leakage when '[dict get $e when]': $ast"; continue }
            if {[catch {vectors_where $ast $ins} hits]} { lappend probs "$cn: leakage when '[dict get $e when]' names a pin that is not an input"; continue }
            if {[llength $hits] != 1 || [lindex $hits 0] in $states} {
                lappend probs "$cn: leakage when '[dict get $e when]' does not name one new input state"
            } else { lappend states [lindex $hits 0] }
        }
        if {[llength $ins] && [llength $states] != (1 << [llength $ins])} {
            lappend probs "$cn: leakage_power for [llength $states] of [expr {1 << [llength $ins]}] input states"
        }
        foreach o $outs {
            set pd [dict get $c pins $o]
            if {![dict exists $pd function]} { lappend probs "$cn pin $o: no function"; continue }
            if {[catch {function_ast [dict get $pd function]} ast]} { lappend probs "$cn pin $o: function: $ast"; continue }
            set deps {}
            foreach i $ins {
                if {[catch {function_sense $ast $i $ins} sense]} { lappend probs "$cn pin $o: function names a pin that is not an input"; break }
                if {$sense ne "none"} { dict set deps $i $sense }
            }
            set i1max {}; set i2max {}
            dict for {i sense} $deps {
                set tg [lsearch -all -inline -index 1 [lmap g [dict get $pd timing] {list x [expr {[dict exists $g related_pin] ? [dict get $g related_pin] : ""}] $g}] $i]
                if {[llength $tg] != 1} { lappend probs "$cn arc $i -> $o: [llength $tg] timing groups"; continue }
                set g [lindex $tg 0 2]
                if {![dict exists $g timing_sense] || [dict get $g timing_sense] ne $sense} {
                    lappend probs "$cn arc $i -> $o: timing_sense is not $sense (the function's)"
                }
                if {![dict exists $g timing_type] || [dict get $g timing_type] ne "combinational"} {
                    lappend probs "$cn arc $i -> $o: timing_type is not combinational"
                }
                set ip [lsearch -all -inline -index 1 [lmap x [dict get $pd internal_power] {list x [expr {[dict exists $x related_pin] ? [dict get $x related_pin] : ""}] $x}] $i]
                if {[llength $ip] != 1} { lappend probs "$cn arc $i -> $o: [llength $ip] internal_power groups"; set ip {{x x {}}} }
                set ipg [lindex $ip 0 2]
                foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    set src [expr {$t in {rise_power fall_power} ? $ipg : $g}]
                    if {![dict exists $src $t]} { lappend probs "$cn arc $i -> $o: no $t table"; continue }
                    set tb [dict get $src $t]
                    if {[llength [dict get $tb index_1]] < $minr || [llength [dict get $tb index_2]] < $minc} {
                        lappend probs "$cn arc $i -> $o: $t is [llength [dict get $tb index_1]] x [llength [dict get $tb index_2]], less than $minr x $minc"
                    }
                    foreach k {index_1 index_2} {
                        set l [dict get $tb $k]
                        for {set n 1} {$n < [llength $l]} {incr n} {
                            if {[lindex $l $n] <= [lindex $l $n-1]} { lappend probs "$cn arc $i -> $o: $t $k does not increase"; break }
                        }
                    }
                    lappend i1max [tcl::mathfunc::max {*}[dict get $tb index_1]]
                    lappend i2max [tcl::mathfunc::max {*}[dict get $tb index_2]]
                }
            }
            if {[dict size $deps] == 0} continue
            foreach {k l} [list max_transition $i1max max_capacitance $i2max] {
                if {![dict exists $pd $k] || ![is_num [dict get $pd $k]]} { lappend probs "$cn pin $o: no $k"; continue }
                if {[llength $l] == 0} continue
                set want [tcl::mathfunc::max {*}$l]
                if {abs([dict get $pd $k] - $want) > 1e-9 * abs($want)} {
                    lappend probs "$cn pin $o: $k is [dict get $pd $k], the greatest index of its tables is [num $want]"
                }
            }
        }
    }
    return $probs
}
