# swing.tcl -- the swing gate (Folis library specification, §5.3): VOL and
# VOH of every input vector and every output, at every corner of §4, from the
# DC levels of the characteriser's measures (folis::spice::characterise,
# run_jobs; a {partial ...} session's measures carry the same DC keys).
#
# The gate judges only what it can see whole. Its inputs must say, at each
# corner, which pins are inputs and which outputs (the measures' pins, each
# output with its function), and hold one row per vector of those inputs with
# a level for each of those outputs. A missing corner, vector or output, a
# vector given twice, a row with an output the pins do not name, a level that
# is not a finite number, or pins that differ between corners: the gate could
# not run, and says what is missing.

namespace eval folis::spice {}

# Cannot-run error of the swing gate (folis::gate turns it into the result).
proc folis::spice::swing_refuse {msg} {
    error $msg {} {FOLIS CANNOTRUN}
}

# The pins the gate judges, from a measures dict's pins (C names the corner):
# dict inputs {A B ..} outputs {Y ..} function {Y EXPR ..}. Inputs keep the
# pins' order (the cell's port order, as the characteriser writes them).
proc folis::spice::swing_pins {c pins} {
    if {[catch {dict size $pins}]} { swing_refuse "$c: the measures' pins are not a dict: $pins" }
    set inputs {}; set outputs {}; set fn {}
    dict for {p d} $pins {
        if {[catch {dict get $d direction} dir]} { swing_refuse "$c: pin $p has no direction in the measures" }
        switch -- $dir {
            input  { lappend inputs $p }
            output {
                if {![dict exists $d function]} { swing_refuse "$c: output $p has no function in the measures" }
                lappend outputs $p
                dict set fn $p [dict get $d function]
            }
            default { swing_refuse "$c: pin $p has direction '$dir' (the measures' pins are input or output)" }
        }
    }
    if {[llength $outputs] == 0} {
        swing_refuse "$c: the measures' pins name no output (nothing to judge; a cell without outputs has no swing)"
    }
    dict for {o e} $fn {
        foreach v [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
            if {$v ni $inputs} { swing_refuse "$c: the function of $o ($e) names $v, which is not an input pin of the measures ($inputs)" }
        }
    }
    return [dict create inputs $inputs outputs $outputs function $fn]
}

# 1 when V is a finite decimal number (not hexadecimal, Inf or NaN).
proc folis::spice::swing_number {v} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] && abs($v) < 1e30}]
}

# The name of a vector: A=1,B=0 in the order of INPUTS ("-" when no input).
proc folis::spice::vec_name {inputs vec} {
    if {[llength $inputs] == 0} { return "-" }
    return [join [lmap i $inputs {string cat $i=[dict get $vec $i]}] ,]
}

# Checks the swing rows of corner C against the pins S (swing_pins); returns
# a dict vector-name -> {vec VEC outs {O level ..}} in the order of
# folis::bool::vectors. Refuses (cannot-run) a missing or duplicated vector, a
# missing or extra output and a level that is not a finite number.
proc folis::spice::swing_rows {c rows s} {
    set inputs [dict get $s inputs]
    set outputs [dict get $s outputs]
    if {[llength $rows] == 0} { swing_refuse "$c: no input vector measured (the measures' swing is empty)" }
    set got {}
    foreach row $rows {
        if {[catch {dict get $row inputs} vec] || [catch {dict get $row outputs} outs]
                || [catch {dict size $vec}] || [catch {dict size $outs}]} {
            swing_refuse "$c: a swing row is not {inputs {PIN 0|1 ..} outputs {PIN VOLTS ..}}: $row"
        }
        if {[lsort [dict keys $vec]] ne [lsort $inputs] || [dict size $vec] != [llength $inputs]} {
            swing_refuse "$c: the swing row {$row} sets the inputs [list [dict keys $vec]], but the measures' input pins are [list $inputs]"
        }
        dict for {i v} $vec {
            if {$v ne "0" && $v ne "1"} { swing_refuse "$c: the swing row {$row} sets input $i to '$v' (0 or 1)" }
        }
        set name [vec_name $inputs $vec]
        if {[dict exists $got $name]} { swing_refuse "$c: vector $name is measured twice" }
        foreach o [dict keys $outs] {
            if {$o ni $outputs} { swing_refuse "$c $name: a level of $o, which is not an output pin of the measures ($outputs)" }
        }
        set canon {}
        foreach o $outputs {
            if {![dict exists $outs $o]} { swing_refuse "$c $name: no level of output $o" }
            set v [dict get $outs $o]
            if {![swing_number $v]} {
                swing_refuse "$c $name: $o is not a number ('$v')"
            }
            dict set canon $o $v
        }
        dict set got $name [dict create vec $vec outs $canon]
    }
    set out {}
    set missing {}
    foreach vec [folis::bool::vectors $inputs] {
        set name [vec_name $inputs $vec]
        if {[dict exists $got $name]} { dict set out $name [dict get $got $name] } else { lappend missing $name }
    }
    if {[llength $missing]} {
        swing_refuse "$c: no level for vector(s) [join $missing {; }] (§5.3 judges every vector of [join $inputs {, }])"
    }
    return $out
}

# §5.3: every vector, every output, every corner of §4. MEASURES_LIST holds
# one measures dict per corner (each at least: corner vdd swing pins).
# Returns a gate result with the worst (greatest) VOL and the worst (least)
# VOH as fractions of VDD (keys worst_vol, worst_voh: corner vector output
# frac).
proc folis::spice::swing_verdict {measures_list} {
    folis::gate swing {
        set volmax [folis::spec swing vol_max_frac]
        set vohmin [folis::spec swing voh_min_frac]
        set corners [folis::corners swing]
        set byc {}
        foreach m $measures_list {
            if {[catch {dict get $m corner} c]} { swing_refuse "a measures dict has no corner" }
            if {$c ni $corners} { swing_refuse "measures of corner '$c', which is not a corner of §4 ([join $corners {, }])" }
            if {[dict exists $byc $c]} { swing_refuse "two measures dicts for corner $c" }
            dict set byc $c $m
        }
        set fails {}
        set worst_vol {}; set worst_voh {}
        set shape {}
        foreach c $corners {
            if {![dict exists $byc $c]} {
                swing_refuse "no measures for corner $c (§5.3 judges every corner of §4: [join $corners {, }])"
            }
            set m [dict get $byc $c]
            foreach k {vdd swing pins} {
                if {![dict exists $m $k]} { swing_refuse "$c: the measures have no $k" }
            }
            set vdd [dict get $m vdd]
            if {![swing_number $vdd] || !($vdd > 0)} { swing_refuse "$c: vdd '$vdd' is not a positive number" }
            set want [folis::spec corners $c vdd]
            if {abs($vdd - $want) > 1e-9} { swing_refuse "$c: the measures' vdd is $vdd V, §4's $c is at $want V" }
            set s [swing_pins $c [dict get $m pins]]
            if {$shape eq ""} {
                set shape $s; set first $c
            } elseif {$s ne $shape} {
                swing_refuse "$c: the measures' pins ([dict get $s inputs] -> [dict get $s function]) differ from those of $first ([dict get $shape inputs] -> [dict get $shape function])"
            }
            dict for {vname row} [swing_rows $c [dict get $m swing] $s] {
                dict for {o v} [dict get $row outs] {
                    if {[catch {folis::bool::value [dict get $s function $o] [dict get $row vec]} want]} {
                        swing_refuse "$c: the function of $o cannot be read: $want"
                    }
                    set f [expr {$v / $vdd}]
                    set pct [format %.2f [expr {100 * $f}]]
                    set where [list corner $c vector $vname output $o frac $f]
                    if {$want == 0} {
                        if {$worst_vol eq "" || $f > [dict get $worst_vol frac]} { set worst_vol $where }
                        if {!($v <= $volmax * $vdd)} {
                            lappend fails "$c $vname: VOL of $o is $pct % of VDD, above [expr {100 * $volmax}] %"
                        }
                    } else {
                        if {$worst_voh eq "" || $f < [dict get $worst_voh frac]} { set worst_voh $where }
                        if {!($v >= $vohmin * $vdd)} {
                            lappend fails "$c $vname: VOH of $o is $pct % of VDD, below [expr {100 * $vohmin}] %"
                        }
                    }
                }
            }
        }
        set w {}
        foreach {nm x} [list "worst VOL" $worst_vol "worst VOH" $worst_voh] {
            if {$x ne ""} {
                lappend w "$nm [format %.2f [expr {100 * [dict get $x frac]}]] % ([dict get $x corner] [dict get $x vector] [dict get $x output])"
            }
        }
        if {[llength $fails]} {
            folis::result swing fail [join $fails {; }] worst_vol $worst_vol worst_voh $worst_voh
        } else {
            folis::result swing pass "every corner, vector and output inside [expr {100*$volmax}] %/[expr {100*$vohmin}] % of VDD: [join $w {, }]" \
                worst_vol $worst_vol worst_voh $worst_voh
        }
    }
}
