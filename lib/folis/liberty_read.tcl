# liberty_read.tcl -- the Liberty reader of the Folis library (Folis library
# specification, §6): tokens, statements, tables, and parse FILE, the dict
# the tests, the Liberty gate and the Verilog writer read. Part of the
# Liberty view (liberty.tcl lists the parts).

namespace eval folis::liberty {}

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
#          timing {{related_pin R when W timing_sense S timing_type T
#                   cell_rise {index_1 .. index_2 .. values ..} ...} ...}
#          internal_power {{related_pin R when W rise_power {..} fall_power {..}} ...}}}}}
#   (when: the group's `when` text, "" in a group without one; one timing
#   group per arc, so one related pin may have several, one per `when`)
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
                        # `when` is "" in a group without one.
                        set g {when {}}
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
