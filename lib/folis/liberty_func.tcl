# liberty_func.tcl -- Liberty function algebra (Folis library specification,
# §6): a function text as a tree, its value for an input vector, its
# unateness in one input, and the tree as a Verilog expression. Part of the
# Liberty view (liberty.tcl lists the parts).

namespace eval folis::liberty {}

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
