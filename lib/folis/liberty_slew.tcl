# liberty_slew.tcl -- the slew index of a Folis Liberty against the library
# (Folis library specification, §6): "The slew index's first point is at or
# below the fastest 10-90 % output transition that any library cell makes
# at FO1 at that corner", and the limits the writer derives from the slew
# indices (max_transition of inputs, default_max_transition). Used by the
# writer (liberty.tcl, an error) and by the gate (liberty_contents.tcl, a
# problem). Part of the Liberty view (liberty.tcl lists the parts).
#
# FO1 is one input of the library's own inv_1 (§6): the load is the
# capacitance of pin A of folis__inv_1 in the same library. A library
# without folis__inv_1, or without that capacitance, cannot be judged
# (could-not-run). Each rise_transition and fall_transition table is read
# at that load by linear interpolation between its two nearest loads, on
# every row (every input transition the table holds); a load below the
# table's least load is read by extrapolation from its first two loads only
# within 10 % of the least load (the FO1 load and the tables' first load are
# the same inv_1 input measured by two benches), and further out the table
# cannot be read at FO1 (could-not-run). Since an output transition grows
# with the input transition, a first slew index at or below the least such
# value also holds every FO1 net a library cell drives from another library
# cell's output.

namespace eval folis::liberty {}

# Which Liberty an error is about: "Liberty FILE at CORNER", or, for a
# library not yet in a file (the writer), "the Liberty being written for
# CORNER".
proc folis::liberty::slew_where {corner file} {
    if {$file eq ""} { return "the Liberty being written for $corner" }
    return "Liberty $file at $corner"
}

# The value of row ROW (one value per load of LOADS) at load X; WHAT names
# the table in errors.
proc folis::liberty::at_load {loads row x what} {
    set n [llength $loads]
    if {$n < 2} { error "$what: fewer than two loads, cannot be read at FO1" {} {FOLIS CANNOTRUN} }
    set l0 [lindex $loads 0]
    if {$x < $l0} {
        if {$x < 0.9 * $l0} {
            error "$what: the FO1 load [num $x] pF lies more than 10 % below its least load [num $l0] pF" {} {FOLIS CANNOTRUN}
        }
        set i 0
    } elseif {$x > [lindex $loads end]} {
        error "$what: the FO1 load [num $x] pF lies above its greatest load [num [lindex $loads end]] pF" {} {FOLIS CANNOTRUN}
    } else {
        set i 0
        while {$i < $n - 2 && $x > [lindex $loads $i+1]} { incr i }
    }
    set xa [lindex $loads $i]; set xb [lindex $loads $i+1]
    set ya [lindex $row $i]; set yb [lindex $row $i+1]
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / double($xb - $xa)}]
}

# The FO1 load of a library: CELLS is a dict cell -> {pins {PIN {capacitance C ..}} ..}.
# FILE: the Liberty file read, named in errors ("" while writing).
proc folis::liberty::fo1_load {cells corner {file ""}} {
    set inv [folis::cellname inv_1]
    if {![dict exists $cells $inv]} {
        error "[slew_where $corner $file]: the library has no $inv, so its FO1 load (one input of the library's inv_1, Folis library specification, §6) is not known; build inv_1 first" {} {FOLIS CANNOTRUN}
    }
    if {![dict exists $cells $inv pins A capacitance] || ![is_num [dict get $cells $inv pins A capacitance]]} {
        error "[slew_where $corner $file]: pin A of $inv has no capacitance, so the FO1 load is not known" {} {FOLIS CANNOTRUN}
    }
    return [dict get $cells $inv pins A capacitance]
}

# The slew-index rule over a whole library. TABLES: a list of dicts
# {cell C arc {REL -> OUT} kind K slews {..} loads {..} values {{row} ..}},
# every table of every cell (the delay, transition and power tables).
# Returns {fastest {value V cell C arc A kind K} problems {..}}: fastest is
# the least FO1 output transition over every transition table; a problem
# names each table whose first slew index lies above it. Errors
# (could-not-run) when no transition table can be read at FO1. FILE: the
# Liberty file read, named in errors ("" while writing).
proc folis::liberty::slew_floor_check {tables fo1 corner {file ""}} {
    set best {}
    foreach t $tables {
        if {[dict get $t kind] ni {rise_transition fall_transition}} continue
        set what "[dict get $t cell] arc [dict get $t arc] [dict get $t kind] in [slew_where $corner $file]"
        foreach row [dict get $t values] {
            set v [at_load [dict get $t loads] $row $fo1 $what]
            if {$best eq "" || $v < [dict get $best value]} {
                set best [dict create value $v cell [dict get $t cell] arc [dict get $t arc] kind [dict get $t kind]]
            }
        }
    }
    if {$best eq ""} {
        error "[slew_where $corner $file]: no rise_transition or fall_transition table, so the fastest FO1 output transition is not known" {} {FOLIS CANNOTRUN}
    }
    set probs {}
    set seen {}
    foreach t $tables {
        set first [lindex [dict get $t slews] 0]
        set key [list [dict get $t cell] [dict get $t arc] $first]
        if {$first > [dict get $best value] && $key ni $seen} {
            lappend seen $key
            lappend probs "[dict get $t cell] arc [dict get $t arc] at $corner: the first slew index [num $first] ns lies above the fastest 10-90 % output transition at FO1 ([num $fo1] pF) of the library, [num [dict get $best value]] ns ([dict get $best cell] arc [dict get $best arc], [dict get $best kind]) (Folis library specification, §6)"
        }
    }
    return [dict create fastest $best problems $probs]
}

# max_transition of each input pin of one cell: the greatest input
# transition that every table related to it holds, i.e. the least of those
# tables' greatest slew index. ARCS: {{related PIN slews {..}} ..}.
# Returns a dict pin -> value (pins without a table are left out).
proc folis::liberty::input_max_transitions {arcs} {
    set out {}
    foreach a $arcs {
        set top [tcl::mathfunc::max {*}[dict get $a slews]]
        set p [dict get $a related]
        if {![dict exists $out $p] || $top < [dict get $out $p]} { dict set out $p $top }
    }
    return $out
}

# default_max_transition of a library: the least greatest slew index over
# every table of every cell, so that a pin held to the default is read
# inside every table of the library. TOPS: a list of greatest slew indices.
proc folis::liberty::default_max_transition {tops} {
    if {[llength $tops] == 0} { error "default_max_transition of a library without a table" {} {FOLIS CANNOTRUN} }
    return [tcl::mathfunc::min {*}$tops]
}
