# tests/bench/boolf.tcl -- the bench's own reading of Liberty boolean
# expressions (a pin's `function`, a group's `when`). It shares no code with
# the library's boolean module (Folis library specification, §6: the bench
# is separate).
#
#   bench::bf::parse TEXT         -> a tree (errors name the text)
#   bench::bf::eval TREE VALUES   -> 0|1 (VALUES: dict pin -> 0|1)
#   bench::bf::names TREE         -> the pin names it uses
#   bench::bf::vectors PINS       -> every dict PIN -> 0|1, in binary order
#                                    (the first pin is the most significant)
#   bench::bf::let_through FN IN INPUTS
#                                 -> {{side SIDE sense S} ...}: each vector of
#                                    the other inputs under which the output
#                                    follows IN (S negative_unate or
#                                    positive_unate)
#   bench::bf::vector_text VEC    -> "A=0,B=1" (for check names)
# A tree may also be {table PINS {S 0|1 ..}}: a truth table, S the pins'
# values in PINS order ("011"), as bench::fo4_cell reads it from a DC run.
#
# Syntax read: names, 0 and 1, ( ), prefix ! and postfix ' (not), & * and
# juxtaposition (and), ^ (xor), | + (or); precedence in that order.

namespace eval bench::bf {}

proc bench::bf::tokens {text} {
    set out {}
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*^|+()]|\S} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*^|+()])$} $t]} {
            error "the expression '$text' holds '$t', which is not Liberty function syntax"
        }
        lappend out $t
    }
    if {[llength $out] == 0} { error "the expression '$text' is empty" }
    return $out
}

proc bench::bf::parse {text} {
    set toks [tokens $text]
    set pos 0
    set tree [p_or $toks pos $text]
    if {$pos != [llength $toks]} { error "the expression '$text' has '[lindex $toks $pos]' where it should end" }
    return $tree
}

proc bench::bf::p_or {toks posVar text} {
    upvar 1 $posVar pos
    set l [p_xor $toks pos $text]
    while {[lindex $toks $pos] in {| +}} {
        incr pos
        set l [list or $l [p_xor $toks pos $text]]
    }
    return $l
}

proc bench::bf::p_xor {toks posVar text} {
    upvar 1 $posVar pos
    set l [p_and $toks pos $text]
    while {[lindex $toks $pos] eq "^"} {
        incr pos
        set l [list xor $l [p_and $toks pos $text]]
    }
    return $l
}

# And: & or *, or two factors side by side.
proc bench::bf::p_and {toks posVar text} {
    upvar 1 $posVar pos
    set l [p_not $toks pos $text]
    while {1} {
        set t [lindex $toks $pos]
        if {$t in {& *}} {
            incr pos
        } elseif {$t eq "" || $t in {| + ^ )}} {
            break
        }
        set l [list and $l [p_not $toks pos $text]]
    }
    return $l
}

proc bench::bf::p_not {toks posVar text} {
    upvar 1 $posVar pos
    set t [lindex $toks $pos]
    if {$t eq "!"} {
        incr pos
        return [list not [p_not $toks pos $text]]
    }
    if {$t eq "("} {
        incr pos
        set e [p_or $toks pos $text]
        if {[lindex $toks $pos] ne ")"} { error "the expression '$text' has a '(' that is not closed" }
        incr pos
    } elseif {[regexp {^[01]$} $t]} {
        incr pos
        set e [list const $t]
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        incr pos
        set e [list pin $t]
    } else {
        error "the expression '$text' has '$t' where a name, a constant or '(' should be"
    }
    while {[lindex $toks $pos] eq "'"} { incr pos; set e [list not $e] }
    return $e
}

proc bench::bf::eval {tree vals} {
    switch -- [lindex $tree 0] {
        const { return [lindex $tree 1] }
        pin {
            set p [lindex $tree 1]
            if {![dict exists $vals $p]} { error "no value for $p" }
            return [expr {[dict get $vals $p] ? 1 : 0}]
        }
        not { return [expr {![eval [lindex $tree 1] $vals]}] }
        and { return [expr {[eval [lindex $tree 1] $vals] && [eval [lindex $tree 2] $vals]}] }
        or  { return [expr {[eval [lindex $tree 1] $vals] || [eval [lindex $tree 2] $vals]}] }
        xor { return [expr {[eval [lindex $tree 1] $vals] != [eval [lindex $tree 2] $vals]}] }
        table {
            lassign $tree - pins t
            set k [join [lmap p $pins {expr {[dict get $vals $p] ? 1 : 0}}] ""]
            return [dict get $t $k]
        }
    }
    error "bench::bf::eval: not a tree: $tree"
}

proc bench::bf::names {tree} {
    switch -- [lindex $tree 0] {
        const { return {} }
        pin { return [list [lindex $tree 1]] }
        not { return [names [lindex $tree 1]] }
        table { return [lsort [lindex $tree 1]] }
    }
    return [lsort -unique [concat [names [lindex $tree 1]] [names [lindex $tree 2]]]]
}

proc bench::bf::vectors {pins} {
    set n [llength $pins]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set v {}
        set k 0
        foreach p $pins {
            dict set v $p [expr {($i >> ($n - 1 - $k)) & 1}]
            incr k
        }
        lappend out $v
    }
    return $out
}

proc bench::bf::let_through {fn in inputs} {
    set out {}
    foreach side [vectors [lsearch -all -inline -not -exact $inputs $in]] {
        set y0 [eval $fn [dict merge $side [dict create $in 0]]]
        set y1 [eval $fn [dict merge $side [dict create $in 1]]]
        if {$y0 == $y1} continue
        lappend out [dict create side $side sense [expr {$y1 ? "positive_unate" : "negative_unate"}]]
    }
    return $out
}

proc bench::bf::vector_text {vec} {
    return [join [lmap {k v} $vec {string cat $k = $v}] ,]
}
