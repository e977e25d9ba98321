# tests/bench/liberty.tcl -- the bench's own Liberty reader and table
# interpolation. It shares no code with the library's Liberty writer or the
# characteriser (Folis library specification, §6: the bench is separate).
#
#   bench::lib::read FILE      -> the library as a dict (see bench::lib::model)
#   bench::lib::lookup T SLEW LOAD
#                              -> bilinear interpolation of table T at an
#                                 input transition and an output load, inside
#                                 the table's indices only (no extrapolation)
#
# Any text the reader cannot parse is an error naming the file and the line.

namespace eval bench::lib {}

# The tokens of a Liberty text, each {kind text line}; kind is str (a quoted
# string, without its quotes), word, or one of ( ) { } : ; ,
# Comments /* */ and backslash-newline continuations are whitespace.
proc bench::lib::tokens {text file} {
    set out {}
    set n [string length $text]
    set i 0
    set line 1
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr line; incr i; continue }
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\\" && [regexp -start $i {\A\\[ \t\r]*\n} $text m]} {
            incr i [string length $m]; incr line; continue
        }
        if {$c eq "/" && [string index $text [expr {$i+1}]] eq "*"} {
            set e [string first "*/" $text [expr {$i+2}]]
            if {$e < 0} { error "$file line $line: a comment /* is never closed" }
            set body [string range $text $i [expr {$e+1}]]
            incr line [regexp -all \n $body]
            set i [expr {$e+2}]
            continue
        }
        if {$c eq "\""} {
            if {![regexp -start $i {\A"((?:[^"\\\n]|\\.)*)"} $text m s]} {
                error "$file line $line: a string opened with \" is not closed on its line"
            }
            lappend out [list str $s $line]
            incr i [string length $m]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend out [list $c $c $line]
            incr i
            continue
        }
        regexp -start $i {\A[^\s(){}:;,"\\]+} $text m
        if {![info exists m] || $m eq ""} {
            error "$file line $line: unexpected character '$c'"
        }
        lappend out [list word $m $line]
        incr i [string length $m]
        unset m
    }
    return $out
}

# Parses the tokens into a tree of groups. A group is a dict:
#   type NAME args {..} line L attrs {name {value line} ...}
#   complex {{name args line} ...} groups {GROUP ...}
proc bench::lib::parse {toks file} {
    set pos 0
    set top [parse_body $toks pos $file 0]
    if {[llength [dict get $top groups]] != 1 || [dict size [dict get $top attrs]] || [llength [dict get $top complex]]} {
        error "$file: the file must hold exactly one library group and nothing outside it"
    }
    set lib [lindex [dict get $top groups] 0]
    if {[dict get $lib type] ne "library"} {
        error "$file line [dict get $lib line]: the top group is '[dict get $lib type]', not library"
    }
    return $lib
}

proc bench::lib::tok {toks pos file {what "more text"}} {
    if {$pos >= [llength $toks]} {
        set last [lindex $toks end]
        error "$file line [lindex $last 2]: the file ends where $what was expected"
    }
    return [lindex $toks $pos]
}

proc bench::lib::parse_body {toks posVar file inner} {
    upvar 1 $posVar pos
    set g [dict create attrs {} complex {} groups {}]
    while {1} {
        if {$pos >= [llength $toks]} {
            if {$inner} { tok $toks $pos $file "a closing '\}'" }
            return $g
        }
        lassign [lindex $toks $pos] k t line
        if {$k eq "\}"} {
            if {!$inner} { error "$file line $line: a '\}' closes no group" }
            incr pos
            return $g
        }
        if {$k eq ";"} { incr pos; continue }
        if {$k ne "word"} { error "$file line $line: expected a name, found '$t'" }
        set name $t
        incr pos
        lassign [tok $toks $pos $file "':' or '(' after $name"] k2 t2 l2
        if {$k2 eq ":"} {
            incr pos
            set val {}
            while {1} {
                lassign [tok $toks $pos $file "';' after the value of $name"] k3 t3 l3
                if {$k3 eq ";"} { incr pos; break }
                if {$k3 ni {word str}} {
                    error "$file line $l3: the value of $name is not closed with ';' (found '$t3')"
                }
                lappend val $t3
                incr pos
            }
            if {[llength $val] == 0} { error "$file line $line: $name has an empty value" }
            if {[dict exists $g attrs $name]} {
                error "$file line $line: $name is given twice in one group (first on line [lindex [dict get $g attrs $name] 1])"
            }
            dict set g attrs $name [list [join $val " "] $line]
        } elseif {$k2 eq "("} {
            incr pos
            set args {}
            set need 1
            while {1} {
                lassign [tok $toks $pos $file "')' closing the arguments of $name"] k3 t3 l3
                if {$k3 eq ")"} { incr pos; break }
                if {$k3 eq ","} { incr pos; continue }
                if {$k3 ni {word str}} { error "$file line $l3: unexpected '$t3' in the arguments of $name" }
                lappend args $t3
                incr pos
            }
            if {$pos < [llength $toks] && [lindex $toks $pos 0] eq "\{"} {
                incr pos
                set sub [parse_body $toks pos $file 1]
                dict set sub type $name
                dict set sub args $args
                dict set sub line $line
                dict lappend g groups $sub
            } else {
                if {$pos < [llength $toks] && [lindex $toks $pos 0] eq ";"} { incr pos }
                dict lappend g complex [list $name $args $line]
            }
        } else {
            error "$file line $l2: expected ':' or '(' after $name, found '$t2'"
        }
    }
}

# The groups of type TYPE directly inside group G.
proc bench::lib::groups {g type} {
    set out {}
    foreach s [dict get $g groups] {
        if {[dict get $s type] eq $type} { lappend out $s }
    }
    return $out
}

# A simple attribute's value, or DEFAULT; with no default a missing attribute
# is an error naming the group.
proc bench::lib::attr {g name file args} {
    if {[dict exists $g attrs $name]} { return [lindex [dict get $g attrs $name] 0] }
    if {[llength $args]} { return [lindex $args 0] }
    error "$file line [dict get $g line]: [dict get $g type] ([join [dict get $g args] ,]) has no $name"
}

proc bench::lib::number {v file line what} {
    if {![string is double -strict $v]} {
        error "$file line $line: $what is '$v', not a number"
    }
    return [expr {double($v)}]
}

# A list of numbers from the arguments of index_N / values: strings of
# comma- or space-separated numbers.
proc bench::lib::numbers {args file line what} {
    set out {}
    foreach a $args {
        foreach x [split [string map {, " "} $a]] {
            if {$x eq ""} continue
            lappend out [number $x $file $line $what]
        }
    }
    if {[llength $out] == 0} { error "$file line $line: $what holds no number" }
    return $out
}

proc bench::lib::complex_of {g name} {
    set out {}
    foreach c [dict get $g complex] {
        if {[lindex $c 0] eq $name} { lappend out $c }
    }
    return $out
}

# A strictly increasing index; anything else is an error.
proc bench::lib::check_index {idx file line what} {
    for {set i 1} {$i < [llength $idx]} {incr i} {
        if {[lindex $idx $i] <= [lindex $idx [expr {$i-1}]]} {
            error "$file line $line: $what is not strictly increasing: $idx"
        }
    }
    return $idx
}

# A table group (cell_rise (TEMPLATE) {...}) with the template's variables
# and indices, overridden by the table's own index_1/index_2.
proc bench::lib::table {g templates file} {
    set tname [lindex [dict get $g args] 0]
    set line [dict get $g line]
    set what "[dict get $g type] ($tname)"
    set t [dict create kind [dict get $g type] template $tname line $line vars {} index_1 {} index_2 {}]
    if {$tname ne "scalar"} {
        if {![dict exists $templates $tname]} { error "$file line $line: $what names no template of this library" }
        set t [dict merge $t [dict get $templates $tname]]
        dict set t line $line
        dict set t kind [dict get $g type]
        dict set t template $tname
    }
    foreach k {index_1 index_2} {
        set c [complex_of $g $k]
        if {[llength $c] > 1} { error "$file line $line: $what gives $k twice" }
        if {[llength $c] == 1} {
            lassign [lindex $c 0] - a l
            dict set t $k [check_index [numbers $a $file $l "$k of $what"] $file $l "$k of $what"]
        }
    }
    set c [complex_of $g values]
    if {[llength $c] != 1} { error "$file line $line: $what needs one values (), found [llength $c]" }
    lassign [lindex $c 0] - a l
    set rows {}
    foreach r $a { lappend rows [numbers [list $r] $file $l "a row of values of $what"] }
    set n1 [llength [dict get $t index_1]]
    set n2 [llength [dict get $t index_2]]
    if {$n1 == 0 || $n2 == 0} { error "$file line $line: $what is not a two-index table (index_1 has $n1 points, index_2 $n2)" }
    if {[llength [dict get $t vars]] != 2} { error "$file line $line: $what: its template names [llength [dict get $t vars]] variables, not 2" }
    if {[llength $rows] != $n1} { error "$file line $l: $what has [llength $rows] rows of values for $n1 points of index_1" }
    foreach r $rows {
        if {[llength $r] != $n2} { error "$file line $l: $what has a row of [llength $r] values for $n2 points of index_2" }
    }
    dict set t values $rows
    return $t
}

# Reads a Liberty file into a dict:
#   file F name N comment TEXT (the first comment block)
#   attrs {NAME VALUE ...}  (the library's simple attributes)
#   units {time_ns T cap_pF C voltage_V V leakage_nW P}
#   thresholds {input_rise .. input_fall .. output_rise .. output_fall ..
#               slew_lower_rise .. slew_upper_rise .. slew_lower_fall ..
#               slew_upper_fall .. slew_derate ..}
#   nom_voltage V templates {NAME {vars {v1 v2} index_1 .. index_2 ..}}
#   cells {CELL {area A cell_leakage_power P leakage {{when W value V} ..}
#          pins {PIN {direction D capacitance C rise_capacitance ..
#                fall_capacitance .. function F max_transition ..
#                max_capacitance .. line L
#                timing {{related_pin R timing_sense S timing_type T when W line L
#                         tables {cell_rise TABLE ...}} ..}
#                internal_power {{related_pin R when W tables {rise_power TABLE ..}} ..}}}}}
# (when: "" when the group has none)
# A pin attribute that is absent is absent from its dict.
proc bench::lib::read {file} {
    if {![file readable $file]} {
        error "Liberty file missing: $file" {} {FOLIS CANNOTRUN}
    }
    set fh [open $file r]
    set text [::read $fh]
    close $fh
    return [read_text $text $file]
}

# The same from a text; FILE names it in errors.
proc bench::lib::read_text {text file} {
    set lib [parse [tokens $text $file] $file]
    set comment ""
    regexp {/\*(.*?)\*/} $text -> comment
    set m [dict create file $file name [lindex [dict get $lib args] 0] comment $comment]
    set a {}
    dict for {k v} [dict get $lib attrs] { dict set a $k [lindex $v 0] }
    dict set m attrs $a
    dict set m units [units $lib $file]
    dict set m thresholds [thresholds $lib $file]
    dict set m nom_voltage [number [attr $lib nom_voltage $file] $file [dict get $lib line] nom_voltage]
    set templates {}
    foreach kind {lu_table_template power_lut_template} {
        foreach g [groups $lib $kind] {
            set tn [lindex [dict get $g args] 0]
            set t [dict create vars {} index_1 {} index_2 {}]
            foreach v {variable_1 variable_2 variable_3} {
                if {[dict exists $g attrs $v]} { dict lappend t vars [attr $g $v $file] }
            }
            foreach k {index_1 index_2} {
                set c [complex_of $g $k]
                if {[llength $c]} {
                    lassign [lindex $c 0] - args l
                    dict set t $k [check_index [numbers $args $file $l "$k of template $tn"] $file $l "$k of template $tn"]
                }
            }
            dict set templates $tn $t
        }
    }
    dict set m templates $templates
    set cells {}
    foreach cg [groups $lib cell] {
        set cn [lindex [dict get $cg args] 0]
        set l [dict get $cg line]
        set c [dict create line $l leakage {} pins {}]
        foreach k {area cell_leakage_power} {
            if {[dict exists $cg attrs $k]} {
                dict set c $k [number [attr $cg $k $file] $file [lindex [dict get $cg attrs $k] 1] "$k of $cn"]
            }
        }
        foreach lg [groups $cg leakage_power] {
            set ll [dict get $lg line]
            dict lappend c leakage [dict create \
                when [attr $lg when $file ""] \
                value [number [attr $lg value $file] $file $ll "leakage_power value of $cn"] line $ll]
        }
        foreach pg [groups $cg pin] {
            set pn [lindex [dict get $pg args] 0]
            set p [dict create line [dict get $pg line] timing {} internal_power {}]
            foreach k {direction function} {
                if {[dict exists $pg attrs $k]} { dict set p $k [attr $pg $k $file] }
            }
            foreach k {capacitance rise_capacitance fall_capacitance max_transition max_capacitance} {
                if {[dict exists $pg attrs $k]} {
                    dict set p $k [number [attr $pg $k $file] $file [lindex [dict get $pg attrs $k] 1] "$k of $cn/$pn"]
                }
            }
            foreach tg [groups $pg timing] {
                set t [dict create line [dict get $tg line] tables {}]
                foreach k {related_pin timing_sense timing_type when} {
                    dict set t $k [string trim [attr $tg $k $file ""]]
                }
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set tabs [groups $tg $kind]
                    if {[llength $tabs] > 1} { error "$file line [dict get $tg line]: $cn/$pn timing gives $kind twice" }
                    if {[llength $tabs]} { dict set t tables $kind [table [lindex $tabs 0] $templates $file] }
                }
                dict lappend p timing $t
            }
            foreach ig [groups $pg internal_power] {
                set t [dict create line [dict get $ig line] related_pin [attr $ig related_pin $file ""] \
                    when [string trim [attr $ig when $file ""]] tables {}]
                foreach kind {rise_power fall_power} {
                    set tabs [groups $ig $kind]
                    if {[llength $tabs] > 1} { error "$file line [dict get $ig line]: $cn/$pn internal_power gives $kind twice" }
                    if {[llength $tabs]} { dict set t tables $kind [table [lindex $tabs 0] $templates $file] }
                }
                dict lappend p internal_power $t
            }
            dict set c pins $pn $p
        }
        dict set cells $cn $c
    }
    dict set m cells $cells
    return $m
}

# Units as factors to ns, pF, V and nW. A unit the reader does not know is an
# error (a wrong guess would scale every comparison).
proc bench::lib::units {lib file} {
    set l [dict get $lib line]
    set u {}
    set tu [attr $lib time_unit $file]
    set f [dict create 1ps 1e-3 10ps 1e-2 100ps 0.1 1ns 1.0 1us 1e3]
    if {![dict exists $f $tu]} { error "$file: time_unit '$tu' is not one the bench reads (1ps 10ps 100ps 1ns 1us)" }
    dict set u time_ns [dict get $f $tu]
    set vu [attr $lib voltage_unit $file]
    set f [dict create 1mV 1e-3 10mV 1e-2 100mV 0.1 1V 1.0]
    if {![dict exists $f $vu]} { error "$file: voltage_unit '$vu' is not one the bench reads" }
    dict set u voltage_V [dict get $f $vu]
    set lu [attr $lib leakage_power_unit $file]
    set f [dict create 1pW 1e-3 10pW 1e-2 100pW 0.1 1nW 1.0 10nW 10.0 100nW 100.0 1uW 1e3 1mW 1e6]
    if {![dict exists $f $lu]} { error "$file: leakage_power_unit '$lu' is not one the bench reads" }
    dict set u leakage_nW [dict get $f $lu]
    set c [complex_of $lib capacitive_load_unit]
    if {[llength $c] != 1} { error "$file line $l: the library needs one capacitive_load_unit, found [llength $c]" }
    lassign [lindex $c 0] - args cl
    lassign $args n unit
    set n [number $n $file $cl capacitive_load_unit]
    switch -- [string tolower $unit] {
        pf { dict set u cap_pF $n }
        ff { dict set u cap_pF [expr {$n * 1e-3}] }
        default { error "$file line $cl: capacitive_load_unit '$unit' is neither pf nor ff" }
    }
    return $u
}

# Threshold percentages as fractions; slew_derate_from_library (default 1).
proc bench::lib::thresholds {lib file} {
    set th {}
    foreach {key attr} {
        input_rise input_threshold_pct_rise   input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_upper_rise slew_upper_threshold_pct_rise
        slew_lower_fall slew_lower_threshold_pct_fall slew_upper_fall slew_upper_threshold_pct_fall
    } {
        set v [number [attr $lib $attr $file] $file [dict get $lib line] $attr]
        if {$v <= 0 || $v >= 100} { error "$file: $attr is $v, not a percentage strictly between 0 and 100" }
        dict set th $key [expr {$v / 100.0}]
    }
    foreach e {rise fall} {
        if {[dict get $th slew_upper_$e] <= [dict get $th slew_lower_$e]} {
            error "$file: slew_upper_threshold_pct_$e is not above slew_lower_threshold_pct_$e"
        }
    }
    dict set th slew_derate [number [attr $lib slew_derate_from_library $file 1.0] $file [dict get $lib line] slew_derate_from_library]
    return $th
}

# The greatest and least of a list of numbers (the bench judges by these).
proc bench::lib::greatest {xs} {
    if {[llength $xs] == 0} { error "greatest of an empty list" }
    set m [lindex $xs 0]
    foreach x $xs { if {$x > $m} { set m $x } }
    return $m
}
proc bench::lib::least {xs} {
    if {[llength $xs] == 0} { error "least of an empty list" }
    set m [lindex $xs 0]
    foreach x $xs { if {$x < $m} { set m $x } }
    return $m
}

# Which table variable is the input transition and which the load: returns
# {slew_axis load_axis} as {1 2} or {2 1}.
proc bench::lib::axes {t} {
    set ax {}
    foreach v [dict get $t vars] {
        if {[string match *transition* $v]} {
            lappend ax slew
        } elseif {[string match *capacitance* $v]} {
            lappend ax load
        } else {
            error "[dict get $t kind] (line [dict get $t line]): variable '$v' is neither an input transition nor an output load"
        }
    }
    if {$ax eq {slew load}} { return {1 2} }
    if {$ax eq {load slew}} { return {2 1} }
    error "[dict get $t kind] (line [dict get $t line]): variables {[dict get $t vars]} are not one input transition and one output load"
}

# The segment [i, i+1] of IDX that holds X; X outside IDX is an error.
proc bench::lib::segment {idx x what} {
    set n [llength $idx]
    if {$n < 2} { error "$what has fewer than 2 points: cannot interpolate" }
    if {$x < [lindex $idx 0] || $x > [lindex $idx end]} {
        error "$what: $x lies outside the table's indices [lindex $idx 0] .. [lindex $idx end]"
    }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $idx [expr {$i+1}]]} break
    }
    return $i
}

# Bilinear interpolation of table T at input transition SLEW and load LOAD
# (in the library's units).
proc bench::lib::lookup {t slew load} {
    lassign [axes $t] as al
    set x(1) {}; set x(2) {}
    set x($as) $slew
    set x($al) $load
    set i1 [dict get $t index_1]
    set i2 [dict get $t index_2]
    set what "[dict get $t kind] (line [dict get $t line])"
    set i [segment $i1 $x(1) "$what index_1"]
    set j [segment $i2 $x(2) "$what index_2"]
    set xa [lindex $i1 $i]; set xb [lindex $i1 [expr {$i+1}]]
    set ya [lindex $i2 $j]; set yb [lindex $i2 [expr {$j+1}]]
    set v [dict get $t values]
    set q11 [lindex $v $i $j];              set q12 [lindex $v $i [expr {$j+1}]]
    set q21 [lindex $v [expr {$i+1}] $j];   set q22 [lindex $v [expr {$i+1}] [expr {$j+1}]]
    set u [expr {($x(1) - $xa) / ($xb - $xa)}]
    set w [expr {($x(2) - $ya) / ($yb - $ya)}]
    return [expr {(1-$u)*(1-$w)*$q11 + (1-$u)*$w*$q12 + $u*(1-$w)*$q21 + $u*$w*$q22}]
}

# The slew and load indices of table T, whatever the variables' order.
proc bench::lib::slew_index {t} {
    lassign [axes $t] as al
    return [dict get $t index_$as]
}
proc bench::lib::load_index {t} {
    lassign [axes $t] as al
    return [dict get $t index_$al]
}
