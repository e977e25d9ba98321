# tests/bench/plant.tcl -- structural edits of a Liberty text, for the planted
# cases of tests/test_bench.tcl on a COPY of the real Liberty. The real
# Liberty's numbers change with each build, so these edits find groups and
# attributes by name instead of applying a patch; each edit checks that it
# changed exactly what it names, and errors otherwise. (The same cases as
# patches, on the fixed fixture: tests/patches/bench_*.patch.)
#
#   bench::plant::edit TEXT CELL KIND  -> the edited text
#   KIND: table_x2 (cell_rise) rise_power_x2 fall_power_x2 power_swap
#         swap_cell swap_transition sense_positive maxtrans_min maxcap_min
#         leak_swap cap_x2 maxtrans_below (Y's max_transition 1e-4 below
#         the greatest slew) in_maxtrans_x2 in_maxtrans_min (pin A's)
#         default_maxtrans_x2 default_maxtrans_min no_rise_cap no_fall_cap

namespace eval bench::plant {}

# The index just past the brace that closes the one opened at OPEN.
proc bench::plant::close_brace {text open} {
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { incr depth -1; if {$depth == 0} { return [expr {$i + 1}] } }
        }
    }
    error "plant: unbalanced braces after offset $open"
}

# {start end} of the body of group `cell (CELL) {...}`.
proc bench::plant::cell_span {text cell} {
    if {![regexp -indices "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{" $text m]} {
        error "plant: no cell ($cell) group in the Liberty text"
    }
    set open [lindex $m 1]
    return [list $open [close_brace $text $open]]
}

proc bench::plant::edit {text cell kind} {
    lassign [cell_span $text $cell] s e
    set head [string range $text 0 [expr {$s-1}]]
    set body [string range $text $s [expr {$e-1}]]
    set tail [string range $text $e end]
    switch -- $kind {
        table_x2      { set body [x2 $body cell_rise $cell] }
        rise_power_x2 { set body [x2 $body rise_power $cell] }
        fall_power_x2 { set body [x2 $body fall_power $cell] }
        power_swap    { set body [swap $body rise_power fall_power $cell] }
        cap_x2 {
            # Pin A's capacitance attribute times 2.
            if {![regexp -indices {pin\s*\(\s*"?A"?\s*\)\s*\{} $body m]} { error "plant: no pin (A) in $cell" }
            set gs [lindex $m 1]
            set ge [close_brace $body $gs]
            set grp [string range $body $gs [expr {$ge-1}]]
            if {![regexp {(\m|[^_])capacitance\s*:\s*([-+0-9.eE]+)\s*;} $grp all pre v]} { error "plant: pin A of $cell has no capacitance" }
            set n [regsub {(\m|[^_])capacitance\s*:\s*[-+0-9.eE]+\s*;} $grp "\\1capacitance : [expr {2.0 * $v}];" grp]
            if {$n != 1} { error "plant: pin A of $cell: $n capacitance attributes changed" }
            set body [string replace $body $gs [expr {$ge-1}] $grp]
        }
        maxcap_min { set body [least_limit $text $body $cell Y max_capacitance load_index] }
        maxtrans_below {
            set body [pin_attr $body $cell Y max_transition {v} {expr {$v * (1 - 1e-4)}}]
        }
        in_maxtrans_x2 { set body [pin_attr $body $cell A max_transition {v} {expr {2.0 * $v}}] }
        in_maxtrans_min { set body [least_limit $text $body $cell A max_transition slew_index] }
        no_rise_cap { set body [pin_attr $body $cell A rise_capacitance {v} {}] }
        no_fall_cap { set body [pin_attr $body $cell A fall_capacitance {v} {}] }
        default_maxtrans_x2 - default_maxtrans_min {
            # The library's default_max_transition, outside the cell.
            set re {default_max_transition\s*:\s*([-+0-9.eE]+)\s*;}
            if {![regexp $re $head -> v]} { error "plant: no default_max_transition before cell $cell" }
            if {$kind eq "default_maxtrans_x2"} {
                set nv [expr {2.0 * $v}]
            } else {
                set m [bench::lib::read_text $text plant]
                set t [dict get [lindex [dict get $m cells $cell pins Y timing] 0] tables cell_rise]
                set nv [bench::lib::least [bench::lib::slew_index $t]]
            }
            set n [regsub $re $head "default_max_transition : $nv;" head]
            if {$n != 1} { error "plant: $n default_max_transition changed, not 1" }
        }
        swap_cell       { set body [swap $body cell_rise cell_fall $cell] }
        swap_transition { set body [swap $body rise_transition fall_transition $cell] }
        sense_positive {
            set n [regsub -all {timing_sense\s*:\s*"?negative_unate"?} $body {timing_sense : positive_unate} body]
            if {$n != 1} { error "plant: $n negative_unate timing_sense in $cell, not 1" }
        }
        maxtrans_min { set body [least_limit $text $body $cell Y max_transition slew_index] }
        leak_swap {
            # The values of the two leakage_power groups exchanged.
            set spans {}
            set i 0
            while {[regexp -indices -start $i {leakage_power\s*\(\s*\)\s*\{} $body m]} {
                set gs [lindex $m 1]
                set ge [close_brace $body $gs]
                lappend spans [list $gs $ge]
                set i $ge
            }
            if {[llength $spans] != 2} { error "plant: [llength $spans] leakage_power groups in $cell, not 2" }
            set vals {}
            foreach sp $spans {
                set g [string range $body [lindex $sp 0] [expr {[lindex $sp 1]-1}]]
                if {![regexp {value\s*:\s*([^;]+);} $g -> v]} { error "plant: a leakage_power of $cell has no value" }
                lappend vals [string trim $v]
            }
            if {[lindex $vals 0] == [lindex $vals 1]} { error "plant: both leakage values of $cell are equal" }
            # Replace from the last group back, so offsets stay valid.
            set out $body
            foreach k {1 0} other {0 1} {
                lassign [lindex $spans $k] gs ge
                set g [string range $out $gs [expr {$ge-1}]]
                regsub {value\s*:\s*[^;]+;} $g "value : [lindex $vals $other];" g
                set out [string replace $out $gs [expr {$ge-1}] $g]
            }
            set body $out
        }
        default { error "plant: unknown kind '$kind'" }
    }
    return "$head$body$tail"
}

# Every value of the table group TABLE (the first of that name) times 2,
# indices unchanged.
proc bench::plant::x2 {body table cell} {
    if {![regexp -indices "\\m$table\\s*\\(\[^)\]*\\)\\s*\\\{" $body m]} { error "plant: no $table table in $cell" }
    set gs [lindex $m 1]
    set ge [close_brace $body $gs]
    set grp [string range $body $gs [expr {$ge-1}]]
    if {![regexp -indices {values\s*\(([^)]*)\)} $grp -> vi]} { error "plant: $table of $cell has no values" }
    set vals [string range $grp {*}$vi]
    set n 0
    set new {}
    foreach tok [regexp -all -inline {[-+0-9.eE]+|[^-+0-9.eE]+} $vals] {
        if {[string is double -strict $tok]} { append new [expr {2.0 * $tok}]; incr n } else { append new $tok }
    }
    if {$n < 4} { error "plant: $table of $cell: only $n values doubled" }
    set grp [string replace $grp {*}$vi $new]
    return [string replace $body $gs [expr {$ge-1}] $grp]
}

# ATTR (max_transition or max_capacitance) of pin PIN written as the least
# value of the cell_rise table's index (INDEX: slew_index or load_index)
# instead of the greatest.
proc bench::plant::least_limit {text body cell pin attr index} {
    set m [bench::lib::read_text $text plant]
    set t [dict get [lindex [dict get $m cells $cell pins Y timing] 0] tables cell_rise]
    set least [bench::lib::least [bench::lib::$index $t]]
    return [pin_attr $body $cell $pin $attr {v} [list return $least]]
}

# The one attribute ATTR of pin PIN's group in BODY, its value V given to
# the lambda {PARAMS EXPR}: replaced by the lambda's result, or removed (the
# whole statement) when EXPR is empty.
proc bench::plant::pin_attr {body cell pin attr params expr} {
    if {![regexp -indices "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)\\s*\\\{" $body m]} { error "plant: no pin ($pin) in $cell" }
    set gs [lindex $m 1]
    set ge [close_brace $body $gs]
    set grp [string range $body $gs [expr {$ge-1}]]
    set re "(^|\[^_A-Za-z\])$attr\\s*:\\s*(\[^;\]+);"
    set hits [regexp -all $re $grp]
    if {$hits != 1} { error "plant: $hits $attr in pin $pin of $cell, not 1" }
    regexp $re $grp -> pre v
    if {$expr eq ""} {
        regsub "(^|\[^_A-Za-z\])$attr\\s*:\\s*\[^;\]+;\[ \t\]*\n?" $grp {\1} grp
    } else {
        set nv [apply [list $params $expr] [string trim $v]]
        regsub $re $grp "\\1$attr : $nv;" grp
    }
    return [string replace $body $gs [expr {$ge-1}] $grp]
}

# The group names A and B exchanged (A ( -> B (, B ( -> A ().
proc bench::plant::swap {body a b cell} {
    set na [regsub -all "\\m$a\\s*\\(" $body "@@PLANT@@ (" body]
    set nb [regsub -all "\\m$b\\s*\\(" $body "$a (" body]
    set body [string map [list "@@PLANT@@ (" "$b ("] $body]
    if {$na != 1 || $nb != 1} { error "plant: $cell has $na $a and $nb $b tables, not one each" }
    return $body
}

# ---------------------------------------------------------------------------
# Edits of one arc or one pin of a multi-input cell (tests/test_bench_arcs.tcl).
#
#   bench::plant::arc_edit TEXT CELL KIND ARGS  -> the edited text
#   KIND and ARGS:
#     x2 REL TABLE         every value of TABLE in the group related to REL
#                          (timing, or internal_power for rise/fall_power) x 2
#     swap REL1 REL2 TABLE the TABLE groups (indices and values) of the
#                          groups related to REL1 and REL2 exchanged
#     when REL WHEN        `when : "WHEN";` added to the timing group of REL
#     least PIN ATTR       ATTR (max_transition, max_capacitance) of PIN
#                          written as the least slew (load) index of the
#                          tables of PIN (output) or related to PIN (input)

# {start end} of the one group `TYPE () {..}` in BODY whose related_pin is REL.
proc bench::plant::group_span {body type rel cell} {
    set hits {}
    set i 0
    while {[regexp -indices -start $i "\\m$type\\s*\\(\\s*\\)\\s*\\\{" $body m]} {
        set gs [lindex $m 1]
        set ge [close_brace $body $gs]
        set g [string range $body $gs [expr {$ge-1}]]
        if {[regexp "related_pin\\s*:\\s*\"?$rel\"?\\s*;" $g]} { lappend hits [list $gs $ge] }
        set i $ge
    }
    if {[llength $hits] != 1} { error "plant: $cell has [llength $hits] $type groups related to $rel, not 1" }
    return [lindex $hits 0]
}

# The group type that holds TABLE.
proc bench::plant::holder {table} { return [expr {[string match *power $table] ? "internal_power" : "timing"}] }

# {start end} of table group TABLE inside group span SP of BODY.
proc bench::plant::table_span {body sp table cell} {
    lassign $sp gs ge
    if {![regexp -indices -start $gs "\\m$table\\s*\\(\[^)\]*\\)\\s*\\\{" $body m] || [lindex $m 0] >= $ge} {
        error "plant: no $table table in that group of $cell"
    }
    return [list [lindex $m 0] [close_brace $body [lindex $m 1]]]
}

proc bench::plant::arc_edit {text cell kind args} {
    lassign [cell_span $text $cell] s e
    set head [string range $text 0 [expr {$s-1}]]
    set body [string range $text $s [expr {$e-1}]]
    set tail [string range $text $e end]
    switch -- $kind {
        x2 {
            lassign $args rel table
            lassign [group_span $body [holder $table] $rel $cell] gs ge
            set grp [x2 [string range $body $gs [expr {$ge-1}]] $table $cell]
            set body [string replace $body $gs [expr {$ge-1}] $grp]
        }
        swap {
            lassign $args r1 r2 table
            set t1 [table_span $body [group_span $body [holder $table] $r1 $cell] $table $cell]
            set t2 [table_span $body [group_span $body [holder $table] $r2 $cell] $table $cell]
            if {[lindex $t1 0] > [lindex $t2 0]} { lassign [list $t1 $t2] t2 t1 }
            set a [string range $body [lindex $t1 0] [expr {[lindex $t1 1]-1}]]
            set b [string range $body [lindex $t2 0] [expr {[lindex $t2 1]-1}]]
            if {$a eq $b} { error "plant: the $table tables of $r1 and $r2 in $cell are the same text" }
            set body [string replace $body [lindex $t2 0] [expr {[lindex $t2 1]-1}] $a]
            set body [string replace $body [lindex $t1 0] [expr {[lindex $t1 1]-1}] $b]
        }
        when {
            lassign $args rel when
            lassign [group_span $body timing $rel $cell] gs ge
            set grp [string range $body $gs [expr {$ge-1}]]
            if {[regexp {\mwhen\s*:} $grp]} { error "plant: the timing group of $rel in $cell has a when already" }
            set n [regsub {(related_pin\s*:\s*[^;]+;)} $grp "\\1\n                when : \"[string map {& \\& \\ \\\\} $when]\";" grp]
            if {$n != 1} { error "plant: no related_pin line in the timing group of $rel" }
            set body [string replace $body $gs [expr {$ge-1}] $grp]
        }
        least {
            lassign $args pin attr
            set m [bench::lib::read_text $text plant]
            set c [dict get $m cells $cell]
            set out [expr {[dict get $c pins $pin direction] eq "output"}]
            set tabs {}
            dict for {pn pd} [dict get $c pins] {
                foreach g [concat [dict get $pd timing] [dict get $pd internal_power]] {
                    if {($out && $pn eq $pin) || (!$out && [dict get $g related_pin] eq $pin)} {
                        dict for {k t} [dict get $g tables] { lappend tabs $t }
                    }
                }
            }
            set idx [expr {$attr eq "max_capacitance" ? "load_index" : "slew_index"}]
            set least [bench::lib::least [concat {*}[lmap t $tabs {bench::lib::$idx $t}]]]
            set body [pin_attr $body $cell $pin $attr {v} [list return $least]]
        }
        default { error "plant: unknown arc edit '$kind'" }
    }
    return "$head$body$tail"
}
