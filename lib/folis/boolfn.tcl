# boolfn.tcl -- the one boolean-function module (Folis library
# specification, §6): a Liberty function text as a tree, its value for an
# input vector, the input vectors, its unateness in one input, its arcs
# (which side-input vectors let an input through, and with what sense), a
# vector as Liberty `when` text, and the tree as a Verilog expression.
# The characteriser (spice.tcl: arcs, the swing and delay judges), the
# Liberty writer, reader and check, and the Verilog writer all use it.

namespace eval folis::bool {
    # Parsed trees by function text.
    variable cache {}
}

# Every vector of INPUTS (a list of pin names), as dicts pin -> 0|1, in
# binary order with the first input as the most significant bit.
proc folis::bool::vectors {inputs} {
    set n [llength $inputs]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v {}
        set i 0
        foreach p $inputs { dict set v $p [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        lappend out $v
    }
    return $out
}

# The value (0 or 1) of function TEXT for VALUES (dict pin -> 0|1).
proc folis::bool::value {text values} {
    variable cache
    if {![dict exists $cache $text]} { dict set cache $text [parse $text] }
    return [eval [dict get $cache $text] $values]
}

# Liberty `when` text of a vector: {A 1 B 0} -> A&!B; the empty vector -> "".
proc folis::bool::when_of {vec} {
    set t {}
    dict for {p v} $vec { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}

# The arcs of output function TEXT over INPUTS: for each input that the
# output depends on, in INPUTS' order, the side-input vectors (the other
# inputs, in INPUTS' order) under which the output follows the input, and
# the sense under each. Returns a list of dicts
#   related PIN sense positive_unate|negative_unate state 0|1 candidates {SIDE ...}
# An input whose sense is the same under every such vector gives one arc
# (state 0) whose candidates are those vectors (the characteriser measures
# each and keeps the worst). An input whose sense depends on the side
# inputs (XOR) gives one arc per vector (state 1), one candidate each, to
# be written with its `when`.
proc folis::bool::arcs {text inputs} {
    variable cache
    if {![dict exists $cache $text]} { dict set cache $text [parse $text] }
    set ast [dict get $cache $text]
    foreach v [vars $ast] {
        if {$v ni $inputs} { error "function $text names $v, which is not an input ($inputs)" }
    }
    set out {}
    foreach p $inputs {
        set others [lsearch -all -inline -not -exact $inputs $p]
        set by {positive_unate {} negative_unate {}}
        foreach sv [vectors $others] {
            set f0 [eval $ast [dict merge $sv [list $p 0]]]
            set f1 [eval $ast [dict merge $sv [list $p 1]]]
            if {$f1 > $f0} { dict lappend by positive_unate $sv }
            if {$f1 < $f0} { dict lappend by negative_unate $sv }
        }
        set np [llength [dict get $by positive_unate]]
        set nn [llength [dict get $by negative_unate]]
        if {$np && $nn} {
            foreach sv [vectors $others] {
                foreach s {positive_unate negative_unate} {
                    if {$sv in [dict get $by $s]} {
                        lappend out [dict create related $p sense $s state 1 candidates [list $sv]]
                    }
                }
            }
        } elseif {$np || $nn} {
            set s [expr {$np ? "positive_unate" : "negative_unate"}]
            lappend out [dict create related $p sense $s state 0 candidates [dict get $by $s]]
        }
    }
    return $out
}

# Liberty function text -> tree: {var N} {const 0|1} {not X} {and X Y}
# {or X Y} {xor X Y}. Operators: ! and ' (not), ^ (xor), & * or a space
# (and), | + (or); precedence in that order, left to right.
proc folis::bool::parse {text} {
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
proc folis::bool::F_or {toks pv} {
    upvar 1 $pv pos
    set a [F_and $toks pos]
    while {[lindex $toks $pos] in {| +}} { incr pos; set a [list or $a [F_and $toks pos]] }
    return $a
}
proc folis::bool::F_and {toks pv} {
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
proc folis::bool::F_xor {toks pv} {
    upvar 1 $pv pos
    set a [F_un $toks pos]
    while {[lindex $toks $pos] eq "^"} { incr pos; set a [list xor $a [F_un $toks pos]] }
    return $a
}
proc folis::bool::F_un {toks pv} {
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

proc folis::bool::vars {ast} {
    switch -- [lindex $ast 0] {
        var { return [list [lindex $ast 1]] }
        const { return {} }
        not { return [vars [lindex $ast 1]] }
        default { return [lsort -unique [concat [vars [lindex $ast 1]] [vars [lindex $ast 2]]]] }
    }
}

# Evaluates the tree with VALUES (dict name -> 0|1); returns 0 or 1.
proc folis::bool::eval {ast values} {
    lassign $ast op a b
    switch -- $op {
        var {
            if {![dict exists $values $a]} { error "no value for $a" }
            return [expr {[dict get $values $a] ? 1 : 0}]
        }
        const { return $a }
        not { return [expr {1 - [eval $a $values]}] }
        and { return [expr {[eval $a $values] & [eval $b $values]}] }
        or  { return [expr {[eval $a $values] | [eval $b $values]}] }
        xor { return [expr {[eval $a $values] ^ [eval $b $values]}] }
    }
    error "bad function tree: $ast"
}


proc folis::bool::vectors_where {ast inputs} {
    set out {}
    foreach v [vectors $inputs] { if {[eval $ast $v]} { lappend out $v } }
    return $out
}

# The unateness of output function AST in input PIN: positive_unate,
# negative_unate, non_unate, or none (no dependence).
proc folis::bool::sense {ast pin inputs} {
    set pos 0; set neg 0
    foreach v [vectors [lsearch -all -inline -not -exact $inputs $pin]] {
        dict set v $pin 0; set f0 [eval $ast $v]
        dict set v $pin 1; set f1 [eval $ast $v]
        if {$f1 > $f0} { set pos 1 }
        if {$f1 < $f0} { set neg 1 }
    }
    if {$pos && $neg} { return non_unate }
    if {$pos} { return positive_unate }
    if {$neg} { return negative_unate }
    return none
}

# The tree as a Verilog expression.
proc folis::bool::verilog {ast} {
    lassign $ast op a b
    switch -- $op {
        var { return $a }
        const { return "1'b$a" }
        not { return "~[verilog $a]" }
        and { return "([verilog $a] & [verilog $b])" }
        or  { return "([verilog $a] | [verilog $b])" }
        xor { return "([verilog $a] ^ [verilog $b])" }
    }
    error "bad function tree: $ast"
}
