# tests/bench/cell_checks.tcl -- bench::cell::checks M CELL CORNER B: every
# comparison of a cell's Liberty entries (model M, tests/bench/liberty.tcl)
# with the bench's figures B (cell_figures.tcl), as a list of
# {check NAME status pass|fail detail TEXT}. Check names of an arc start
# with its label ("A->Y", "A->Y when B&!C"); of a pin, end with the pin.
# Tolerances: bench::tol (bench.tcl); fall_power adds bench::fall_power_floor
# of the same point's rise_power. An arc whose side inputs are unsound (a
# wrong `when`, a missing one) fails; it is not measured.

proc bench::cell::checks {m cell corner b} {
    set plan [plan $m $cell]
    set c [dict get $m cells $cell]
    set res [bench::header_checks $m $corner]
    lappend res {*}[function_checks $plan $b]
    foreach arc [dict get $plan arcs] {
        lappend res {*}[arc_checks $m $arc $b [dict get $c pins [dict get $arc pin]]]
    }
    foreach p [dict get $plan inputs] { lappend res {*}[input_checks $m $plan $c $p $b] }
    foreach o [dict get $plan outputs] { lappend res {*}[output_limits $m $c $o] }
    lappend res {*}[leakage_checks $m $c $plan $b]
    lappend res [bench::default_max_check $m]
    return $res
}

# Each output's Liberty function against the bench's DC levels at every
# input vector (above VDD/2 is 1).
proc bench::cell::function_checks {plan b} {
    set res {}
    set vdd [dict get $b vdd]
    dict for {o t} [dict get $plan functions] {
        set bad {}
        dict for {s vec} [bench::cell::fig $b states] {
            set v [fig $b levels $s $o]
            set want [bench::bf::eval $t $vec]
            if {($v > $vdd / 2) != $want} { lappend bad "[bench::bf::vector_text $vec]: $o [bench::g $v] V, function $want" }
        }
        lappend res [bench::verdict "function $o" [expr {[llength $bad] == 0}] \
            [expr {[llength $bad] ? [join $bad {; }] : "every input vector's DC level agrees"}]]
    }
    return $res
}

proc bench::cell::fig {b args} { return [bench::fig $b {*}$args] }

# The checks of one arc: its side inputs, sense, tables at each point, and
# max_transition of its output at the greatest point.
proc bench::cell::arc_checks {m arc b pd} {
    variable ::bench::tol
    set l [dict get $arc label]
    if {[dict get $arc problem] ne ""} {
        return [list [bench::verdict "$l side inputs" 0 [dict get $arc problem]] \
                     [bench::verdict "$l tables" 0 "not measured: the side inputs above are unsound"]]
    }
    set res [list [bench::verdict "$l side inputs" 1 [bench::bf::vector_text [dict get $arc side]]]]
    set key [dict get $arc key]
    if {![dict exists $b arcs $key]} {
        return [lappend res [bench::verdict "$l measured" 0 "the bench measured no arc $key (its side vector comes from the Liberty's function or when)"]]
    }
    set ba [dict get $b arcs $key]
    set ls [dict get $arc lsense]
    lappend res [bench::verdict "$l timing_sense" [expr {$ls eq [dict get $ba sense] && $ls ne "none"}] \
        "Liberty '$ls', bench '[dict get $ba sense]'"]
    set pw [dict get $arc power]
    if {$pw eq ""} { lappend res [bench::verdict "$l internal_power" 0 "no internal_power group related to [dict get $arc related] for this arc"] }
    dict for {k p} [dict get $ba points] {
        set at "@$k ([bench::g [dict get $p slew]], [bench::g [dict get $p load]])"
        if {[dict exists $p missing]} {
            lappend res [bench::verdict "$l tables$at" 0 "not measured: [dict get $p missing]"]
            continue
        }
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            lappend res [table_check $l $kind $at [dict get $arc timing] $p [dict get $tol timing] 0]
        }
        if {$pw eq ""} continue
        set floor [expr {[bench::fall_power_floor] * abs([dict get $p rise_power])}]
        lappend res [table_check $l rise_power $at $pw $p [dict get $tol energy] 0]
        lappend res [table_check $l fall_power $at $pw $p [dict get $tol energy] $floor]
    }
    if {[dict exists $ba points m rise_transition] && [dict exists $pd max_transition]} {
        set p [dict get $ba points m]
        set worst [bench::lib::greatest [list [dict get $p rise_transition] [dict get $p fall_transition]]]
        set mt [dict get $pd max_transition]
        lappend res [bench::verdict "$l max_transition holds at the greatest load" [expr {$worst <= $mt}] \
            "bench's slower output transition [bench::g $worst] at input transition [bench::g [dict get $p slew]] and load [bench::g [dict get $p load]]; max_transition $mt"]
    }
    return $res
}

# One table of group G at point P against the bench.
proc bench::cell::table_check {l kind at g p tol floor} {
    if {![dict exists $g tables $kind]} { return [bench::verdict "$l $kind" 0 "the group (line [dict get $g line]) has no $kind table"] }
    # A point outside the table's indices (another arc's table written in
    # its place, say) fails that table.
    if {[catch {bench::lib::lookup [dict get $g tables $kind] [dict get $p slew] [dict get $p load]} v]} {
        return [bench::verdict "$l $kind$at" 0 $v]
    }
    return [bench::within "$l $kind$at" [dict get $p $kind] $v $tol $floor]
}

# The tables of CELL related to input P (timing and internal_power groups of
# every output), or of output O's groups: a list of tables.
proc bench::cell::tables_of {c {rel {}} {out {}}} {
    set out_t {}
    dict for {pn pd} [dict get $c pins] {
        if {$out ne "" && $pn ne $out} continue
        foreach g [concat [dict get $pd timing] [dict get $pd internal_power]] {
            if {$rel ne "" && [dict get $g related_pin] ne $rel} continue
            dict for {k t} [dict get $g tables] { lappend out_t $t }
        }
    }
    return $out_t
}

# Input P: capacitance (the mean of its rise and fall over its measured
# arcs' points), rise_ and fall_capacitance, and max_transition (the least
# greatest slew index of the tables related to P).
proc bench::cell::input_checks {m plan c p b} {
    variable ::bench::tol
    set f [dict get $m file]
    set pd [dict get $c pins $p]
    set cr {}; set cf {}
    dict for {key ba} [dict get $b arcs] {
        if {[dict get $ba related] ne $p} continue
        dict for {k pt} [dict get $ba points] {
            if {[dict exists $pt cap_rise]} { lappend cr [dict get $pt cap_rise]; lappend cf [dict get $pt cap_fall] }
        }
    }
    set res {}
    if {[llength $cr] == 0} {
        foreach k {capacitance rise_capacitance fall_capacitance} { lappend res [bench::verdict "$k $p" 0 "no arc from $p was measured"] }
    } else {
        set mr [expr {[tcl::mathop::+ {*}$cr] / [llength $cr]}]
        set mf [expr {[tcl::mathop::+ {*}$cf] / [llength $cf]}]
        foreach {k v} [list capacitance [expr {($mr + $mf) / 2}] rise_capacitance $mr fall_capacitance $mf] {
            if {![dict exists $pd $k]} {
                lappend res [bench::verdict "$k $p" 0 "$f: pin $p has no $k"]
            } else {
                lappend res [bench::within "$k $p" $v [dict get $pd $k] [dict get $tol capacitance]]
            }
        }
    }
    set tabs [tables_of $c $p]
    if {[llength $tabs] == 0} { return [lappend res [bench::verdict "max_transition $p" 0 "no table is related to $p"]] }
    set want [bench::lib::least [lmap t $tabs {bench::lib::greatest [bench::lib::slew_index $t]}]]
    lappend res [limit_check "max_transition $p" $pd max_transition $want "the least greatest slew index of the tables related to $p"]
    return $res
}

# LIMIT of pin dict PD equal to WANT within 1e-6 (absent: fail).
proc bench::cell::limit_check {name pd limit want what} {
    if {![dict exists $pd $limit]} { return [bench::verdict $name 0 "the pin has no $limit"] }
    set v [dict get $pd $limit]
    return [bench::verdict $name [expr {abs($v - $want) <= 1e-6 * abs($want)}] "Liberty $v; $what $want"]
}

# Output O: max_transition and max_capacitance, the greatest slew and the
# greatest load of its tables.
proc bench::cell::output_limits {m c o} {
    set tabs [tables_of $c {} $o]
    if {[llength $tabs] == 0} { return [list [bench::verdict "max_transition $o" 0 "output $o has no tables"]] }
    set gs [bench::lib::greatest [lmap t $tabs {bench::lib::greatest [bench::lib::slew_index $t]}]]
    set gl [bench::lib::greatest [lmap t $tabs {bench::lib::greatest [bench::lib::load_index $t]}]]
    set pd [dict get $c pins $o]
    return [list [limit_check "max_transition $o" $pd max_transition $gs "the greatest slew index of $o's tables"] \
                 [limit_check "max_capacitance $o" $pd max_capacitance $gl "the greatest load index of $o's tables"]]
}

# Every leakage_power group (its `when` one input vector) against the
# bench; every vector given once; cell_leakage_power the mean of the states.
proc bench::cell::leakage_checks {m c plan b} {
    variable ::bench::tol
    set f [dict get $m file]
    set inputs [dict get $plan inputs]
    set res {}
    set seen {}
    foreach e [dict get $c leakage] {
        set w [string trim [dict get $e when]]
        if {[catch {bench::bf::parse $w} t]} {
            lappend res [bench::verdict "leakage when '$w'" 0 "$f line [dict get $e line]: $t"]
            continue
        }
        set vecs [lmap v [bench::bf::vectors $inputs] {expr {[bench::bf::eval $t $v] ? $v : [continue]}}]
        if {[llength $vecs] != 1} {
            lappend res [bench::verdict "leakage when '$w'" 0 "$f line [dict get $e line]: [llength $vecs] input vectors satisfy it, not 1"]
            continue
        }
        set vec [lindex $vecs 0]
        set s [join [dict values $vec] ""]
        set name "leakage [bench::bf::vector_text $vec]"
        if {$s in $seen} { lappend res [bench::verdict $name 0 "given twice"]; continue }
        lappend seen $s
        lappend res [bench::within $name [fig $b leakage $s] [dict get $e value] [dict get $tol leakage]]
    }
    set all [dict keys [dict get $b leakage]]
    set miss [lmap s $all {expr {$s in $seen ? [continue] : $s}}]
    lappend res [bench::verdict "leakage states" [expr {[llength $miss] == 0}] \
        "[llength $seen] of [llength $all] input vectors given[expr {[llength $miss] ? "; missing (inputs [join $inputs {}]): [join $miss {, }]" : ""}]"]
    if {![dict exists $c cell_leakage_power]} {
        lappend res [bench::verdict cell_leakage_power 0 "$f: no cell_leakage_power"]
    } else {
        set mean [expr {[tcl::mathop::+ {*}[dict values [dict get $b leakage]]] / [llength $all]}]
        lappend res [bench::within "cell_leakage_power (mean of states)" $mean [dict get $c cell_leakage_power] [dict get $tol leakage]]
    }
    return $res
}
