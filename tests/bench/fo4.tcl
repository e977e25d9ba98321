# tests/bench/fo4.tcl -- the bench's FO4 figures of any combinational cell
# (Folis library specification, §6: an ideal ramp -> inv_1 -> inv_1 -> the
# cell's input, its other inputs held, each output driving four inv_1
# inputs; delay 50 % to 50 %, transition 10-90 %), from the bench's own deck
# (tests/bench/cell.sp.in), for other checks of reported figures.
#
#   bench::fo4_cell NETLIST CELL CORNER ?-load NET? ?-inv NAME?
#                   ?-function {OUT EXPR ..}? ?-outputs {OUT ..}?
#                   ?-outdir DIR? ?-stepdiv N?
#   bench::fo4_cells {{NETLIST CELL CORNER ?option value ..?} ..} ?JOBS?
#                   several at once: {ok FIGURES} or {error REASON} each
#
# NETLIST holds .subckt CELL; NET (default NETLIST) holds .subckt NAME
# (default folis__inv_1), the driver and load inverter, ports A VGND VNB VPB
# VPWR Y. Without -function the function comes from a DC session of the
# bench (every input vector's output levels; outputs -outputs, default Y;
# the other non-supply ports are inputs). One ngspice session for the FO4
# runs (two without -function). Returns (ns, pJ, nW):
#   cell CELL corner CORNER log LOG period_ns T
#   arcs {{related A pin Y side {B 1 C 1} when W sense S label L
#          delay_rise delay_fall delay transition_rise transition_fall
#          input_transition_rise input_transition_fall
#          energy_rise energy_fall energy leakage_low leakage_high leakage ecycle pdp} ..}
#     one entry per input, output and side vector that lets the input
#     through; W is "" when that vector is the only one (label "A->Y"),
#     else its Liberty text (label "A->Y when B&!C"). sense is the
#     simulation's (none: the output did not swing rail to rail).
#     energy_rise/fall: the energy the cell's VPWR delivers over the edge,
#     less the new vector's leakage over the run; energy their mean (per
#     transition); leakage_low/high: the cell's leakage with the input low /
#     high (side inputs as held); leakage: the mean over every input
#     vector (the cell's leakage); ecycle: both edges plus that leakage over
#     one period at the specification's PDP frequency; pdp: ecycle / period x
#     delay, delay = (rise + fall) / 2.
#   mean {delay_rise .. delay_fall .. delay .. transition_rise ..
#         transition_fall .. energy .. ecycle ..}  over the arcs
#   worst {label L edge rise|fall delay ns}     the greatest edge delay

proc bench::fo4_cell {netlist cell corner args} {
    set p [fo4_prepare $netlist $cell $corner {*}$args]
    set ctx [dict get $p ctx]
    set out [folis::run [dict get $ctx log] [list [folis::tool ngspice] -b [dict get $ctx deck]] -timeout 900]
    return [fo4_finish $p $out]
}

# fo4_cell in two halves, for several sessions at once (fo4_cells): the plan
# and the deck written (fo4_prepare, options as fo4_cell), then the figures
# from the log's text (fo4_finish).
proc bench::fo4_prepare {netlist cell corner args} {
    set o [dict merge [dict create -load {} -inv [folis::cellname inv_1] -function {} -outputs {Y} \
        -outdir [folis::mkrundir bench fo4_cell] -stepdiv 200] $args]
    foreach k [dict keys $o] {
        if {$k ni {-load -inv -function -outputs -outdir -stepdiv}} { error "bench::fo4_cell: unknown option $k" {} {FOLIS USAGE} }
    }
    set m [spec_model]
    set sim [list -load [dict get $o -load] -inv [dict get $o -inv] -stepdiv [dict get $o -stepdiv]]
    set plan [fo4_plan $netlist $cell $corner $m $o $sim]
    set ctx [bench::cell::simulate $netlist $corner $m $plan [dict get $o -outdir] {*}$sim -fo4 1 -tables 0 -name fo4_$cell -prepare 1]
    return [dict create plan $plan cell $cell corner $corner ctx $ctx]
}
proc bench::fo4_finish {p out} {
    set raw [bench::cell::finish [dict get $p ctx] $out]
    return [fo4_figures_of $raw [dict get $p plan] [dict get $p cell] [dict get $p corner]]
}

# Several fo4_cell sessions, JOBS ngspice processes at once (the project's
# runner, folis::ngspice::run, one thread each). REQUESTS: a list of
# {NETLIST CELL CORNER ?option value ...?}. Returns one entry per request:
# {ok FIGURES} or {error REASON}.
proc bench::fo4_cells {requests {jobs 2}} {
    set preps {}
    foreach r $requests {
        if {[catch {fo4_prepare {*}$r} p]} { lappend preps [list error $p] } else { lappend preps [list ok $p] }
    }
    set runs {}
    foreach p $preps {
        if {[lindex $p 0] eq "ok"} {
            set ctx [dict get [lindex $p 1] ctx]
            lappend runs [dict create deck [dict get $ctx deck] log [dict get $ctx log] timeout 900]
        }
    }
    set outs [folis::ngspice::run $runs $jobs]
    set res {}
    set k 0
    foreach p $preps {
        if {[lindex $p 0] ne "ok"} { lappend res $p; continue }
        lassign [lindex $outs $k] st text
        incr k
        set log [dict get [lindex $p 1] ctx log]
        if {$st ne "ok"} { lappend res [list error "bench: $log: $text"]; continue }
        if {[catch {fo4_finish [lindex $p 1] $text} f]} { lappend res [list error $f] } else { lappend res [list ok $f] }
    }
    return $res
}

# The plan of fo4_cell: its inputs, outputs, functions (from -function or
# from a DC session) and every arc with its side vector.
proc bench::fo4_plan {netlist cell corner m o sim} {
    set outputs [dict keys [dict get $o -function]]
    if {$outputs eq ""} { set outputs [dict get $o -outputs] }
    set ports [bench::cell::ports $netlist $cell]
    set inputs [lsort [lmap p $ports {expr {$p in $outputs || $p in $bench::cell::power_pins ? [continue] : $p}}]]
    foreach x $outputs { if {$x ni $ports} { error "$netlist: .subckt $cell has no port $x" {} {FOLIS CANNOTRUN} } }
    set plan [dict create cell $cell inputs $inputs outputs $outputs functions {} arcs {}]
    if {[dict get $o -function] ne ""} {
        dict for {x e} [dict get $o -function] { dict set plan functions $x [bench::bf::parse $e] }
    } else {
        set raw [bench::cell::simulate $netlist $corner $m $plan [dict get $o -outdir] {*}$sim -fo4 0 -tables 0 -name dc_$cell]
        set b [bench::cell::figures $raw]
        foreach x $outputs {
            set t {}
            dict for {s vec} [dict get $b states] { dict set t $s [expr {[dict get $b levels $s $x] > [dict get $b vdd] / 2}] }
            dict set plan functions $x [list table $inputs $t]
        }
    }
    dict for {x fn} [dict get $plan functions] {
        foreach rel $inputs {
            set lt [bench::bf::let_through $fn $rel $inputs]
            foreach c $lt {
                set side [dict get $c side]
                set when [expr {[llength $lt] == 1 ? "" : [bench::cell::when_text $side]}]
                dict lappend plan arcs [dict create related $rel pin $x when $when side $side esense [dict get $c sense] \
                    label [bench::cell::label $rel $x $when] key [bench::cell::key $rel $x $side] problem {} points {}]
            }
        }
    }
    if {[llength [dict get $plan arcs]] == 0} { error "bench::fo4_cell: $cell has no arc (no output follows an input)" {} {FOLIS CANNOTRUN} }
    return $plan
}

# The FO4 figures of a session's raw measures (ns, pJ, nW).
proc bench::fo4_figures_of {raw plan cell corner} {
    set vdd [dict get $raw vdd]
    set T [expr {1.0 / [folis::spec pdp_frequency_hz]}]
    set arcs {}
    dict for {key d} [dict get $raw arcs] {
        set arc [dict get $d arc]
        set a [dict get $d a]
        set c [dict get $raw copies [dict get $arc related]]
        set dyf [expr {[need $raw fy1_f_$a] - [need $raw fy0_f_$a]}]
        set dyr [expr {[need $raw fy1_r_$a] - [need $raw fy0_r_$a]}]
        set sense [bench::cell::sim_sense $dyf $dyr $vdd]
        set s [expr {$sense eq "none" ? [dict get $arc esense] : $sense}]
        if {$s eq "negative_unate"} { set up f; set dn r } else { set up r; set dn f }
        set lk {}
        foreach run {f r} {
            set new [dict merge [dict get $arc side] [dict create [dict get $arc related] [expr {$run eq "r"}]]]
            dict set lk $run [expr {$vdd * [need $raw fleak_${c}_[bench::cell::state_key $raw $new]]}]
            set e($run) [expr {-$vdd * [need $raw fqp_${run}_$a] - [dict get $lk $run] * [need $raw fte_${run}_$a]}]
        }
        set r [dict create related [dict get $arc related] pin [dict get $arc pin] side [dict get $arc side] \
            when [dict get $arc when] sense $sense label [dict get $arc label] \
            delay_rise [expr {[need $raw fd_${up}_$a] * 1e9}] delay_fall [expr {[need $raw fd_${dn}_$a] * 1e9}] \
            transition_rise [expr {abs([need $raw ft_${up}_$a]) * 1e9}] transition_fall [expr {abs([need $raw ft_${dn}_$a]) * 1e9}] \
            input_transition_rise [expr {[need $raw fin_r_$a] * 1e9}] input_transition_fall [expr {[need $raw fin_f_$a] * 1e9}] \
            energy_rise [expr {$e($up) * 1e12}] energy_fall [expr {$e($dn) * 1e12}] \
            leakage_low [expr {[dict get $lk f] * 1e9}] leakage_high [expr {[dict get $lk r] * 1e9}]]
        dict set r delay [expr {([dict get $r delay_rise] + [dict get $r delay_fall]) / 2}]
        dict set r energy [expr {([dict get $r energy_rise] + [dict get $r energy_fall]) / 2}]
        set all [lmap {s vec} [dict get $raw states] {expr {$vdd * [need $raw fleak_${c}_$s]}}]
        set lmean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
        dict set r leakage [expr {$lmean * 1e9}]
        set ec [expr {$e(f) + $e(r) + $lmean * $T}]
        dict set r ecycle [expr {$ec * 1e12}]
        dict set r pdp [expr {$ec / $T * [dict get $r delay] * 1e-9 * 1e12}]
        lappend arcs $r
    }
    return [dict create cell $cell corner $corner log [dict get $raw log] period_ns [expr {$T * 1e9}] \
        arcs $arcs mean [fo4_mean $arcs] worst [fo4_worst $arcs]]
}

proc bench::fo4_mean {arcs} {
    set r {}
    foreach k {delay_rise delay_fall delay transition_rise transition_fall energy ecycle} {
        dict set r $k [expr {[tcl::mathop::+ {*}[lmap a $arcs {dict get $a $k}]] / [llength $arcs]}]
    }
    return $r
}

proc bench::fo4_worst {arcs} {
    set w {}
    foreach a $arcs {
        foreach e {rise fall} {
            if {$w eq "" || [dict get $a delay_$e] > [dict get $w delay]} {
                set w [dict create label [dict get $a label] edge $e delay [dict get $a delay_$e]]
            }
        }
    }
    return $w
}
