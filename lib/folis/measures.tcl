# measures.tcl -- an ngspice log of a characterisation deck read into the
# measures dict (Folis library specification, §5.3, §6): the whole log
# (read_log: every measure, the settle and max_transition checks) or its DC
# part alone (dc_measures: swing and leakage of every vector, for a session
# whose transients failed). The dict's keys are described in spice.tcl.

namespace eval folis::spice {}

# Reads the measures from an ngspice log. KEYS: every key the deck prints.
# Returns the dict in the units of the measures dict.
proc folis::spice::read_log {p text log keys} {
    # The log must be of this deck: its "Circuit:" line is the deck's title.
    if {![dict exists $p title]} { error "$log: no deck title to read the log against" {} {FOLIS CANNOTRUN} }
    set raw [folis::ngspice::require [folis::ngspice::parse $text $log $keys [dict get $p title]] $log]
    # Each transient's output must have settled, at the end of each half
    # period, to the DC level of the same input vector (within 1 % of VDD):
    # otherwise the half period was too short and its energy is not whole.
    set vdd [dict get $p vdd]
    dict for {k v} $raw {
        if {[regexp {^settle\.(\S+)\.(\d+)\.(\S+)$} $k -> id vec o]} {
            set dc [dict get $raw swing.$vec.$o]
            if {abs($v - $dc) > 0.01 * $vdd} {
                error "$log: transient $id: output $o ended its half period at $v V, not at its DC level $dc V: the half period was too short" \
                    {} {FOLIS CANNOTRUN}
            }
        }
    }
    return [assemble $p $raw $log]
}

# Builds the measures dict from the raw SI measures.
proc folis::spice::assemble {p raw log} {
    set vdd [dict get $p vdd]
    set info [dict get $p info]
    set m [dict create cell [dict get $p name] corner [dict get $p corner] \
        process [dict get $p process] temp [dict get $p temp] vdd $vdd netlist [dict get $p netlist] \
        units {time ns capacitance pF energy pJ power nW voltage V}]
    # DC swing and leakage per vector.
    set swing {}; set leak {}; set lsum 0.0; set k 0
    foreach vec [folis::bool::vectors [dict get $info inputs]] {
        set outs {}
        foreach o [dict get $info outputs] {
            dict set outs $o [num [dict get $raw swing.$k.[string tolower $o]]]
        }
        lappend swing [dict create inputs $vec outputs $outs]
        set i [dict get $raw leak.$k]
        set pw [expr {$i * $vdd * 1e9}]
        lappend leak [dict create when [folis::bool::when_of $vec] value [num $pw]]
        set lsum [expr {$lsum + $pw}]
        incr k
    }
    dict set m swing $swing
    set pins {}
    foreach i [dict get $info inputs] { dict set pins $i [dict create direction input] }
    dict for {o e} [dict get $info function] { dict set pins $o [dict create direction output function $e] }
    dict set m leakage $leak
    # Liberty's cell_leakage_power: the mean over the input states.
    dict set m cell_leakage [num [expr {$lsum / $k}]]
    if {![dict get $p fo4]} {
        dict set m pins $pins
        return $m
    }
    set cinv [dict get $raw cinv]
    set benches [dict get $p benches]
    # Each bench's FO4 figures; each arc keeps the worst of its benches.
    set bfo4 {}
    for {set b 0} {$b < [llength $benches]} {incr b} { lappend bfo4 [bench_fo4 $m $raw $b] }
    set arcs {}
    set afo4 {}
    set a 0
    foreach arc [dict get $p arcs] {
        set mine {}
        set b 0
        foreach bench $benches {
            if {[dict get $bench arc] == $a} { lappend mine $b }
            incr b
        }
        set b [lindex $mine [worst_index [lmap k $mine {dict get [lindex $bfo4 $k] delay}]]]
        set side [dict get [lindex $benches $b] side]
        set when [dict get $arc when]
        if {[llength $mine] > 1} { set when [folis::bool::when_of $side] }
        set d [dict create related [dict get $arc related] pin [dict get $arc pin] \
            sense [dict get $arc sense] type combinational when $when side $side]
        lappend afo4 [dict merge [dict create related [dict get $arc related] pin [dict get $arc pin] \
            when $when sense [dict get $arc sense] label [arc_label $d]] [lindex $bfo4 $b]]
        if {[dict get $p full]} {
            set d [dict merge $d [bench_tables $raw $b $log]]
            # Pin capacitance of the related pin (its first arc's bench).
            set r [dict get $arc related]
            if {![dict exists $pins $r capacitance]} {
                set cr [expr {[dict get $raw n$b.cin_rise] * 1e12}]
                set cf [expr {[dict get $raw n$b.cin_fall] * 1e12}]
                dict set pins $r capacitance [num [expr {($cr + $cf) / 2}]]
                dict set pins $r rise_capacitance [num $cr]
                dict set pins $r fall_capacitance [num $cf]
            }
        }
        lappend arcs $d
        incr a
    }
    if {[dict get $p full]} {
        foreach i [dict get $info inputs] {
            if {![dict exists $pins $i capacitance]} {
                error "$log: input $i has no arc, so no capacitance was measured" {} {FOLIS CANNOTRUN}
            }
        }
    }
    dict set m pins $pins
    dict set m arcs $arcs
    dict set m fo4 [fo4_summary $afo4 $cinv [dict get $m cell_leakage]]
    return $m
}

# The index of the greatest of VALUES (the first of equal greatest).
proc folis::spice::worst_index {values} {
    set k 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $k]} { set k $i }
    }
    return $k
}

# The NLDM tables of bench B from the raw SI measures: slews loads and the
# six tables, in the measures dict's units; checks that the indices
# increase and that max_transition (the last slew) holds every output
# transition of the tables.
proc folis::spice::bench_tables {raw b log} {
    variable fanouts
    variable nslews
    set cinv [dict get $raw cinv]
    set loads {}
    foreach f $fanouts { lappend loads [num [expr {$f * $cinv * 1e12}]] }
    set slews {}
    for {set i 1} {$i <= $nslews} {incr i} { lappend slews [num [expr {[dict get $raw n$b.slew$i] * 1e9}]] }
    check_increasing $slews "bench $b slews" $log
    check_increasing $loads "loads" $log
    set d [dict create slews $slews loads $loads]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set scale [expr {[string match *power $t] ? 1e12 : 1e9}]
        set rows {}
        for {set i 1} {$i <= $nslews} {incr i} {
            set row {}
            for {set j 1} {$j <= [llength $fanouts]} {incr j} {
                lappend row [num [expr {[dict get $raw n$b.$i.$j.$t] * $scale}]]
            }
            lappend rows $row
        }
        dict set d $t $rows
    }
    set top [lindex $slews end]
    foreach t {rise_transition fall_transition} {
        foreach row [dict get $d $t] {
            foreach v $row {
                if {$v > $top} {
                    error "$log: $t $v ns exceeds the last slew index $top ns (max_transition)" {} {FOLIS CANNOTRUN}
                }
            }
        }
    }
    return $d
}

# The FO4 figures of bench B (§6) from the raw SI measures RAW, with the DC
# part of the measures dict M (cell_leakage): delay_rise delay_fall delay
# transition_rise transition_fall (ns), energy (pJ per transition, the mean
# of the two edges), ecycle (pJ: both edges and the leakage over one period
# at the PDP frequency), pdp (pJ: P_avg x delay). Energies from the cell's
# own VPWR source, leakage taken out.
proc folis::spice::bench_fo4 {m raw b} {
    set dr [expr {[dict get $raw fo4.$b.delay_rise] * 1e9}]
    set df [expr {[dict get $raw fo4.$b.delay_fall] * 1e9}]
    set er [dict get $raw fo4.$b.energy_rise]
    set ef [dict get $raw fo4.$b.energy_fall]
    set leakw [expr {[dict get $m cell_leakage] * 1e-9}]
    set period [expr {1.0 / [folis::spec pdp_frequency_hz]}]
    set ecyc [expr {$er + $ef + $leakw * $period}]
    return [dict create \
        delay_rise [num $dr] delay_fall [num $df] delay [num [expr {($dr + $df) / 2}]] \
        transition_rise [num [expr {[dict get $raw fo4.$b.transition_rise] * 1e9}]] \
        transition_fall [num [expr {[dict get $raw fo4.$b.transition_fall] * 1e9}]] \
        energy [num [expr {($er + $ef) / 2 * 1e12}]] \
        ecycle [num [expr {$ecyc * 1e12}]] \
        pdp [num [expr {$ecyc / $period * ($dr + $df) / 2 * 1e-9 * 1e12}]]]
}

# The FO4 dict of a cell from its arcs' figures ARCS (each: related pin
# when sense label and bench_fo4's keys): the arcs; each figure's mean over
# the arcs; the worst single edge delay (label, edge, delay); PDP from the
# mean energy per cycle and the mean delay. CINV in F, LEAK (nW).
proc folis::spice::fo4_summary {arcs cinv leak} {
    set n [llength $arcs]
    if {$n == 0} { error "no arc has FO4 figures" {} {FOLIS CANNOTRUN} }
    set f [dict create load [num [expr {[folis::spec load fanout] * $cinv * 1e12}]] \
        cinv [num [expr {$cinv * 1e12}]] leakage $leak arcs $arcs]
    foreach k {delay_rise delay_fall delay transition_rise transition_fall energy ecycle} {
        set sum 0.0
        foreach a $arcs { set sum [expr {$sum + [dict get $a $k]}] }
        dict set f $k [num [expr {$sum / $n}]]
    }
    set period [expr {1.0 / [folis::spec pdp_frequency_hz]}]
    dict set f pdp [num [expr {[dict get $f ecycle] / $period * [dict get $f delay] * 1e-9}]]
    set edges {}
    set vals {}
    foreach a $arcs {
        foreach e {rise fall} {
            lappend edges [list [dict get $a label] $e]
            lappend vals [dict get $a delay_$e]
        }
    }
    set k [worst_index $vals]
    lassign [lindex $edges $k] label edge
    dict set f worst [dict create label $label edge $edge delay [lindex $vals $k]]
    return $f
}

proc folis::spice::num {v} { return [format %.6g $v] }

proc folis::spice::check_increasing {l what log} {
    for {set i 1} {$i < [llength $l]} {incr i} {
        if {!([lindex $l $i] > [lindex $l [expr {$i - 1}]])} {
            error "$log: $what are not increasing: $l" {} {FOLIS CANNOTRUN}
        }
    }
}

# Writes the measures dict as plain Tcl dict text, one key a line.
proc folis::spice::write_measures {file m} {
    set t "# Folis measures: [dict get $m cell] at [dict get $m corner] (folis::spice::characterise)\n"
    dict for {k v} $m { append t [list $k $v] \n }
    folis::writefile $file $t
}

# ngspice error lines after which even the DC levels are not of the deck's
# circuit: a .subckt defined twice (ngspice keeps the first) or a device
# without a model.
proc folis::spice::deck_errors {} {
    return {{redefinition of} {could not find a valid modelname} {unknown subckt} {unable to find definition of model}}
}

# The DC part of a log (swing and leakage of every vector): the measures of a
# -full 0 session (also of a -full 1 or fo4 deck). Could-not-run when the
# log is not whole or not of this deck, when a DC key failed, or on a deck
# error line.
proc folis::spice::dc_measures {p text log keys} {
    if {![dict exists $p title]} { error "$log: no deck title to read the log against" {} {FOLIS CANNOTRUN} }
    set r [folis::ngspice::parse $text $log $keys [dict get $p title]]
    foreach e [dict get $r errors] {
        foreach d [deck_errors] {
            if {[string match -nocase *$d* $e]} {
                error "$log: ngspice: $e (the simulated circuit is not the deck's)" {} {FOLIS CANNOTRUN}
            }
        }
    }
    set raw {}
    set n 0
    foreach k $keys {
        if {![regexp {^(swing|leak)\.} $k]} continue
        incr n
        if {[dict exists $r failed $k]} { error "$log: DC measure $k [dict get $r failed $k]" {} {FOLIS CANNOTRUN} }
        dict set raw $k [dict get $r meas $k]
    }
    if {$n == 0} { error "$log: the deck prints no DC measure (swing.*, leak.*)" {} {FOLIS CANNOTRUN} }
    return [assemble [dict replace $p full 0 fo4 0] $raw $log]
}
