# tests/bench/cell_figures.tcl -- bench::cell's figures from one session's
# raw measures, in the Liberty's units (the raw carries the units of the
# model it was run for).
#
#   bench::cell::figures RAW ->
#     vdd V  leakage {S P ..}  states {S VEC ..}  levels {S {OUT V ..} ..}
#     arcs {KEY {related pin side sense points {K FIG ..} missing {..}} ..}
#     fo4 {KEY {...}} (with -fo4 1; fo4.tcl)
#   S is a state key, the inputs' values in ASCII order of the pins ("011").
#   FIG: slew load cell_rise cell_fall rise_transition fall_transition
#        rise_power fall_power cap_rise cap_fall swing_rise swing_fall, or
#        {missing TEXT} when a measure of the point is missing.
#
# Internal energy, by the convention the Liberty's header states (the
# writer's internal_power_convention, on main at ec938fb): for an output
# rise, the energy VPWR delivers from the start of the input ramp until the
# output has settled, less the new input vector's leakage over that window,
# less the energy drawn for the load, C_load x VDD x the output's swing; for
# an output fall the same without the load term. (bench.tcl's inv_1 bench
# takes the old vector's leakage out up to the input's 50 % point instead:
# on nand3_1, whose leakage is 28 times greater with every input high,
# that method put fall_power at the greatest point 6e-6 pJ from the
# Liberty's, past its limit, by the method alone.) Each run ends once the
# output is within 0.05 % of its rail after the ramp; a stack's inner nodes
# can still be settling then: on the schematic nor3_1 at ss, runs of 400
# times the estimated transition instead moved fall_power of A->Y by +6e-5 pJ
# and of B->Y by +3e-5 pJ (10 % and 6 % of their rise_power; C->Y by less
# than 1e-7), the Liberty's values lying between the two. The Liberty's
# header does not state its half period, so that part of fall_power is not
# fixed by the file. The sense is the simulation's: the output's swing on
# each input edge.

# Each run starts from the DC operating point of the old input vector (every
# inner node settled). The characteriser's second half period follows its
# first after a fixed time instead: on the drawn nor3_1 at ss, A->Y's
# rise_transition at slew 2823 ns and load 2.85 fF read 603 ns from the DC
# start and 657 ns in the Liberty; a preceding input pulse of 16 us before
# the measured edge gave 646 ns, one of 160 us 604 ns (the pfet stack's
# inner nodes still settling after 16 us).

# The value of KEY in RAW, or an error naming it (caught per point).
proc bench::cell::m {raw key} {
    if {![dict exists $raw $key]} { error "measure $key missing" }
    return [dict get $raw $key]
}

proc bench::cell::figures {raw} {
    set vdd [dict get $raw vdd]
    set u [dict get $raw units]
    set nw [expr {[dict get $u leakage_nW] * 1e-9}]
    set b [dict create vdd $vdd states [dict get $raw states] leakage {} levels {} arcs {}]
    dict for {s vec} [dict get $raw states] {
        dict set b leakage $s [expr {$vdd * [bench::need $raw leak_$s] / $nw}]
        foreach o [dict get $raw outputs] {
            dict set b levels $s $o [bench::need $raw lv_${s}_[string tolower $o]]
        }
    }
    dict for {key d} [dict get $raw arcs] {
        dict set b arcs $key [arc_figures $raw $d]
    }
    return $b
}

# The sense of an arc from its output's swing on the input's fall (DYF) and
# rise (DYR); none when the output does not swing rail to rail.
proc bench::cell::sim_sense {dyf dyr vdd} {
    if {$dyf > 0.9*$vdd && $dyr < -0.9*$vdd} { return negative_unate }
    if {$dyf < -0.9*$vdd && $dyr > 0.9*$vdd} { return positive_unate }
    return none
}

# One arc's figures at its points.
proc bench::cell::arc_figures {raw d} {
    set arc [dict get $d arc]
    set a [dict get $d a]
    set r [dict create related [dict get $arc related] pin [dict get $arc pin] side [dict get $arc side] \
        label [dict get $arc label] points {} senses {}]
    foreach p [dict get $arc points] {
        set k [dict get $p k]
        if {[catch {point_figures $raw $arc $a $p [dict get $d ramps $k]} f]} {
            set e [dict get $raw errors]
            dict set r points $k [dict create slew [dict get $p slew] load [dict get $p load] \
                missing "$f in [dict get $raw log][expr {[llength $e] ? " (ngspice: [join [lrange $e 0 2] { | }])" : ""}]"]
            continue
        }
        dict set r points $k $f
        dict lappend r senses [dict get $f sense]
    }
    set s [lsort -unique [dict get $r senses]]
    dict set r sense [expr {[llength $s] == 1 ? $s : "none"}]
    return $r
}

proc bench::cell::point_figures {raw arc a p ramps} {
    set vdd [dict get $raw vdd]
    set th [dict get $raw thresholds]
    set u [dict get $raw units]
    set ns [expr {[dict get $u time_ns] * 1e-9}]
    set pf [expr {[dict get $u cap_pF] * 1e-12}]
    set ej [expr {[dict get $u voltage_V] * [dict get $u voltage_V] * $pf}]
    set k [dict get $p k]
    set id ${a}_$k
    set cl [expr {[dict get $p load] * $pf}]
    set dy(f) [expr {[m $raw y1_f_$id] - [m $raw y0_f_$id]}]
    set dy(r) [expr {[m $raw y1_r_$id] - [m $raw y0_r_$id]}]
    set sense [sim_sense $dy(f) $dy(r) $vdd]
    set s [expr {$sense eq "none" ? [dict get $arc esense] : $sense}]
    # The run in which the output rises, and the one in which it falls.
    if {$s eq "negative_unate"} { set up f; set dn r } else { set up r; set dn f }
    set f [dict create slew [dict get $p slew] load [dict get $p load] sense $sense]
    set der [dict get $th slew_derate]
    dict set f cell_rise [expr {[m $raw d_${up}_$id] / $ns}]
    dict set f cell_fall [expr {[m $raw d_${dn}_$id] / $ns}]
    dict set f rise_transition [expr {abs([m $raw t_${up}_$id]) * $der / $ns}]
    dict set f fall_transition [expr {abs([m $raw t_${dn}_$id]) * $der / $ns}]
    foreach e {up dn} kind {rise_power fall_power} {
        set run [set $e]
        dict set f $kind [expr {([edge_energy $raw $arc $run $id $ramps] - ($e eq "up" ? $cl * $vdd * $dy($run) : 0.0)) / $ej}]
    }
    # Charge into the related input: drawn while it rises, returned while it falls.
    dict set f cap_rise [expr {-[m $raw qi_r_$id] / $vdd / $pf}]
    dict set f cap_fall [expr {[m $raw qi_f_$id] / $vdd / $pf}]
    dict set f swing_rise [expr {$dy($up) / $vdd}]
    dict set f swing_fall [expr {$dy($dn) / $vdd}]
    return $f
}

# The energy VPWR delivers in run RUN (f: the input falls, r: it rises)
# from the start of the input ramp to the end of the run, less the new
# input vector's leakage over that window, J.
proc bench::cell::edge_energy {raw arc run id ramps} {
    set vdd [dict get $raw vdd]
    set rel [dict get $arc related]
    set new [dict merge [dict get $arc side] [dict create $rel [expr {$run ne "f"}]]]
    set inew [m $raw leak_[state_key $raw $new]]
    set t0 [dict get $ramps t0]
    set te [m $raw te_${run}_$id]
    return [expr {-$vdd * [m $raw qp_${run}_$id] - $vdd * $inew * ($te - $t0)}]
}

# The state key of input vector VEC.
proc bench::cell::state_key {raw vec} {
    return [join [lmap p [dict get $raw inputs] {dict get $vec $p}] ""]
}
