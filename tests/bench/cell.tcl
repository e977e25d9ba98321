# tests/bench/cell.tcl -- the separate bench (Folis library specification,
# §6) for any combinational cell with unate arcs: its arcs from a Liberty
# (each timing group, its side inputs from the group's `when` or, without
# one, from the pin's `function`, both read by tests/bench/boolf.tcl), one
# ngspice session with its own deck (tests/bench/cell.sp.in) per cell and
# corner. Shares no code with the characteriser or the Liberty writer.
#
#   bench::cell::plan M CELL      the cell's pins, functions and arcs
#   bench::cell::simulate NETLIST CORNER M PLAN OUTDIR ?-load F? ?-inv NAME?
#                 ?-stepdiv N? ?-fo4 0|1? ?-tables 0|1? ?-name N? ?-arcs {KEY ..}?
#                                 runs the session (cell_sim.tcl); returns the
#                                 raw measures. -load: the netlist of the
#                                 inverter NAME (default folis__inv_1) that
#                                 sizes the windows and drives and loads the
#                                 FO4 copies; -arcs: only these arcs
#   bench::cell::figures RAW      the bench's figures (cell_figures.tcl)
#   bench::cell::checks M CELL CORNER B   every comparison (cell_checks.tcl)
#   bench::fo4_cell ...           FO4 figures of any cell (fo4.tcl)
#
# An arc: related PIN pin OUT when W lsense S (the Liberty's) label L
#   timing GROUP power GROUP side {PIN 0|1 ..} esense S (the function's)
#   problem TEXT ("" when the side vector is sound) key "A->Y B=1,C=1"
#   points {{k K slew S load L} ..}

namespace eval bench::cell {
    variable dir [file dirname [file normalize [info script]]]
    variable power_pins {VGND VNB VPB VPWR}
}
# (bench.tcl is read first: fill, parse, need, within, verdict, tol.)
foreach f {boolf.tcl cell_sim.tcl cell_figures.tcl cell_checks.tcl fo4.tcl} { source [file join $bench::cell::dir $f] }

# The label of an arc in check names: "A->Y" or "A->Y when B&!C".
proc bench::cell::label {rel out when} {
    return [expr {$when eq "" ? "$rel->$out" : "$rel->$out when $when"}]
}

# A side vector as Liberty `when` text: "B&!C".
proc bench::cell::when_text {side} {
    return [join [lmap {k v} $side {expr {$v ? $k : "!$k"}}] &]
}

# The side vector of arc REL -> OUT of function FN over INPUTS, with its
# sense; problem says why the group's side inputs are unsound ("" if not).
proc bench::cell::side_of {fn rel out inputs when} {
    set lt [bench::bf::let_through $fn $rel $inputs]
    set r [dict create side {} esense {} problem {}]
    if {$when eq ""} {
        if {[llength $lt] == 1} { return [dict merge $r [dict create side [dict get [lindex $lt 0] side] esense [dict get [lindex $lt 0] sense]]] }
        if {[llength $lt] == 0} {
            dict set r problem "the function of $out does not depend on $rel"
        } else {
            dict set r problem "[llength $lt] side vectors let $rel through to $out ([join [lmap x $lt {bench::bf::vector_text [dict get $x side]}] {; }]); a timing group without `when` fits one only"
        }
        return $r
    }
    set others [lsearch -all -inline -not -exact $inputs $rel]
    if {[catch {bench::bf::parse $when} wt]} {
        dict set r problem "when '$when': $wt"
        return $r
    }
    set bad [lmap n [bench::bf::names $wt] {expr {$n in $others ? [continue] : $n}}]
    if {[llength $bad]} {
        dict set r problem "when '$when' names [join $bad {, }], not side inputs of $rel ([join $others {, }])"
        return $r
    }
    set vecs [lmap v [bench::bf::vectors $others] {expr {[bench::bf::eval $wt $v] ? $v : [continue]}}]
    if {[llength $vecs] == 0} {
        dict set r problem "no side vector satisfies when '$when'"
        return $r
    }
    foreach v $vecs {
        set hit [lsearch -exact -inline [lmap x $lt {dict get $x side}] $v]
        if {$hit eq ""} {
            dict set r problem "under when '$when' (side [bench::bf::vector_text $v]) $out does not follow $rel"
            return $r
        }
        set s [dict get [lindex $lt [lsearch -exact [lmap x $lt {dict get $x side}] $v]] sense]
        if {[dict get $r esense] ne "" && [dict get $r esense] ne $s} {
            dict set r problem "under when '$when' the sense of $rel->$out changes with the side inputs"
            return $r
        }
        if {[dict get $r side] eq ""} { dict set r side $v }
        dict set r esense $s
    }
    return $r
}

# The internal_power group of pin PD that goes with timing group TG: the one
# with the same related_pin and `when`; or the one with that related_pin and
# no `when` when it is the only one. {} when there is none.
proc bench::cell::power_group {pd tg} {
    set rel [dict get $tg related_pin]
    set same {}; set bare {}
    foreach g [dict get $pd internal_power] {
        if {[dict get $g related_pin] ne $rel} continue
        if {[dict get $g when] eq [dict get $tg when]} { lappend same $g }
        if {[dict get $g when] eq ""} { lappend bare $g }
    }
    if {[llength $same] == 1} { return [lindex $same 0] }
    if {[llength $same] == 0 && [llength $bare] == 1} { return [lindex $bare 0] }
    return {}
}

# The cell's pins (inputs in ASCII order, as §2 orders ports), output
# functions and arcs, from the Liberty model M.
proc bench::cell::plan {m cell} {
    set f [dict get $m file]
    if {![dict exists $m cells $cell]} { error "$f: no cell $cell" {} {FOLIS CANNOTRUN} }
    set c [dict get $m cells $cell]
    set inputs {}; set outputs {}
    dict for {pn pd} [dict get $c pins] {
        switch -- [dict get $pd direction] {
            input { lappend inputs $pn }
            output { lappend outputs $pn }
            default { error "$f: pin $pn of $cell is [dict get $pd direction]: the bench reads inputs and outputs only" {} {FOLIS CANNOTRUN} }
        }
    }
    set inputs [lsort $inputs]
    set fns {}
    foreach o $outputs {
        if {![dict exists $c pins $o function]} { error "$f: output $o of $cell has no function" {} {FOLIS CANNOTRUN} }
        set e [dict get $c pins $o function]
        if {[catch {bench::bf::parse $e} t]} { error "$f: function of $cell/$o: $t" {} {FOLIS CANNOTRUN} }
        foreach n [bench::bf::names $t] {
            if {$n ni $inputs} { error "$f: function of $cell/$o names $n, not an input ($inputs)" {} {FOLIS CANNOTRUN} }
        }
        dict set fns $o $t
    }
    set arcs {}
    foreach o $outputs {
        set pd [dict get $c pins $o]
        foreach tg [dict get $pd timing] {
            lappend arcs [arc_of $m $cell $o $pd $tg $inputs [dict get $fns $o]]
        }
    }
    return [dict create cell $cell inputs $inputs outputs $outputs functions $fns arcs $arcs]
}

proc bench::cell::arc_of {m cell o pd tg inputs fn} {
    set f [dict get $m file]
    set rel [dict get $tg related_pin]
    if {$rel ni $inputs} { error "$f line [dict get $tg line]: timing of $cell/$o related to '$rel', not an input" {} {FOLIS CANNOTRUN} }
    set when [dict get $tg when]
    set a [dict create related $rel pin $o when $when lsense [dict get $tg timing_sense] \
        label [label $rel $o $when] timing $tg power [power_group $pd $tg]]
    set a [dict merge $a [side_of $fn $rel $o $inputs $when]]
    dict set a key [key $rel $o [dict get $a side]]
    dict set a points {}
    if {[dict get $a problem] eq "" && [dict exists $tg tables cell_rise]} {
        dict set a points [bench::grid_points [dict get $tg tables cell_rise] "$f: $cell [dict get $a label] cell_rise"]
    }
    return $a
}

proc bench::cell::key {rel out side} { return "$rel->$out [bench::bf::vector_text $side]" }

# The measured arcs of a plan: each distinct key once, arcs with a problem
# left out.
proc bench::cell::measured {plan} {
    set out {}
    foreach a [dict get $plan arcs] {
        if {[dict get $a problem] ne "" || [dict exists $out [dict get $a key]]} continue
        dict set out [dict get $a key] $a
    }
    return $out
}

# ---------------------------------------------------------------- netlists

# The ports of .subckt NAME in FILE, in the file's order (the bench's own
# reading: '+' continuation lines joined, parameters left out).
proc bench::cell::ports {file name} {
    set text [folis::readfile $file]
    regsub -all {\n\+} $text { } text
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> n rest] && [string equal -nocase $n $name]} {
            return [lmap p $rest {expr {[string first = $p] >= 0 ? [break] : $p}}]
        }
    }
    error "$file: no .subckt $name line" {} {FOLIS CANNOTRUN}
}

# An instance line: X NAME, each port of SUBCKT (in PORTS order) on the node
# MAP gives it; a port MAP lacks is an error.
proc bench::cell::inst {name subckt ports map} {
    set nodes {}
    foreach p $ports {
        if {![dict exists $map $p]} { error "bench: $subckt port $p has no node in the bench ([dict keys $map])" {} {FOLIS CANNOTRUN} }
        lappend nodes [dict get $map $p]
    }
    return "X$name [join $nodes] $subckt"
}

# The supply map of a cell: VPWR and VPB on VP, VGND and VNB on VG.
proc bench::cell::supplies {vp vg} { return [dict create VPWR $vp VPB $vp VGND $vg VNB $vg] }
