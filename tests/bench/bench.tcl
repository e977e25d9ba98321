# tests/bench/bench.tcl -- the separate ngspice bench of Folis library
# specification, §6: it measures folis__inv_1 at points between a Liberty
# file's table indices with its own deck (tests/bench/inv_1.sp.in) and compares
# what it measures with what the Liberty gives by interpolation (its own
# reader, tests/bench/liberty.tcl). It shares no code with the characteriser
# or the Liberty writer; it uses the project's extraction (folis::extract) for
# the netlist and folis::run / folis::require_sentinel to run ngspice.
#
#   bench::points M CELL         the measuring points of a Liberty model
#   bench::simulate NETLIST CORNER M POINTS OUTDIR ?-stepdiv N? ?-fo4 0|1? ?-name N? ?-dut {NAME FILE}? ?-driver {ramp S}?
#                                runs one ngspice session (largest time step:
#                                1/N of the estimated transition, 4/N of the
#                                input ramp; -fo4 1 adds the FO4 circuit's
#                                runs); returns the raw measures
#   bench::spec_model            thresholds and units of the specification
#                                (§6: 50 %, 10-90 %; ns, pF, V, nW), as M
#   bench::fo4 RAW               the FO4 figures of a run with -fo4 1
#   bench::figures RAW M POINTS  the bench's figures in the Liberty's units
#   bench::checks M CELL CORNER B
#                                every comparison, as a list of results
#                                {check NAME status pass|fail detail TEXT}
#   bench::grid_points T WHAT    the measuring points of one table
#   bench::header_checks M CORNER, bench::default_max_check M
#                                the library-level checks (also used by the
#                                bench of any cell, tests/bench/cell.tcl)
#
# Tolerances (relative to the bench's value; why these numbers):
#   timing 10 %: a factor of 2 is 50 % or 100 % off. At tt the inverter's
#     rise and fall (delay, transition) differed by 13 % to 35 % at the
#     bench's points in the runs made while writing it, and at ss by 2 to 4
#     times, so a swapped edge fails at one point at least. The bench's own
#     step error, 1/200 against 1/800 of the transition, is held under 1 % by
#     a test (at two points, every table kind); bilinear interpolation
#     between indices adds a few %.
#   internal energy 15 %, leakage 15 %, capacitance 15 %: a factor of 2 is 50 %
#     or 100 % off; the two leakage states differ by more than 10 times.

namespace eval bench {
    variable dir [file dirname [file normalize [info script]]]
    variable tol [dict create timing 0.10 energy 0.15 leakage 0.15 capacitance 0.15]
}
# fall_power's limit: 15 % of the bench's value + this fraction of the same
# point's rise_power (see checks).
proc bench::fall_power_floor {} { return 0.01 }
source [file join $bench::dir liberty.tcl]

# ---------------------------------------------------------------------------
# Points

# The one group KIND (timing or internal_power) of CELL/OUT related to IN,
# or an error naming the file.
proc bench::group_of {m cell out in kind} {
    set f [dict get $m file]
    if {![dict exists $m cells $cell]} { error "$f: no cell $cell" {} {FOLIS CANNOTRUN} }
    if {![dict exists $m cells $cell pins $out]} { error "$f: cell $cell has no pin $out" {} {FOLIS CANNOTRUN} }
    set hits {}
    foreach t [dict get $m cells $cell pins $out $kind] {
        if {[dict get $t related_pin] eq $in} { lappend hits $t }
    }
    if {[llength $hits] != 1} {
        error "$f: cell $cell pin $out has [llength $hits] $kind groups related to $in, not 1" {} {FOLIS CANNOTRUN}
    }
    return [lindex $hits 0]
}
proc bench::arc {m cell out in} { return [group_of $m $cell $out $in timing] }
proc bench::power_arc {m cell out in} { return [group_of $m $cell $out $in internal_power] }

proc bench::table {m arc kind} {
    if {![dict exists $arc tables $kind]} {
        error "[dict get $m file] line [dict get $arc line]: no $kind table" {} {FOLIS CANNOTRUN}
    }
    return [dict get $arc tables $kind]
}

# The measuring points: the middles of four cells of the cell_rise table's
# grid (both indices between two table points), and the greatest input
# transition with the greatest load (k = m) for the max_transition check.
# Each point: {k K slew S load L} in the Liberty's units.
proc bench::points {m cell {out Y} {in A}} {
    return [grid_points [table $m [arc $m $cell $out $in] cell_rise] "[dict get $m file]: cell_rise of $cell"]
}

# The measuring points of table T (WHAT names it in errors).
proc bench::grid_points {t what} {
    set s [bench::lib::slew_index $t]
    set l [bench::lib::load_index $t]
    set ns [llength $s]; set nl [llength $l]
    if {$ns < 3 || $nl < 3} {
        error "$what has $ns x $nl points; the bench needs at least 3 x 3" {} {FOLIS CANNOTRUN}
    }
    set cells [list {0 0} [list 1 [expr {$nl-3}]] [list [expr {$ns-3}] 1] [list [expr {$ns-2}] [expr {$nl-2}]]]
    set out {}
    set seen {}
    set k 0
    foreach c $cells {
        if {$c in $seen} continue
        lappend seen $c
        lassign $c i j
        incr k
        lappend out [dict create k $k at $c \
            slew [expr {([lindex $s $i] + [lindex $s [expr {$i+1}]]) / 2.0}] \
            load [expr {([lindex $l $j] + [lindex $l [expr {$j+1}]]) / 2.0}]]
    }
    lappend out [dict create k m at max slew [bench::lib::greatest $s] load [bench::lib::greatest $l]]
    return $out
}

# ---------------------------------------------------------------------------
# Simulation

# Thresholds and units of Folis library specification, §6 (for the FO4
# figures, which the reports state with these).
proc bench::spec_model {} {
    set d [folis::spec delay_points]
    set t [folis::spec transition_points]
    set th [dict create slew_derate 1.0]
    foreach e {rise fall} {
        dict set th input_$e [dict get $d from]
        dict set th output_$e [dict get $d to]
        dict set th slew_lower_$e [dict get $t low]
        dict set th slew_upper_$e [dict get $t high]
    }
    return [dict create file "(specification)" thresholds $th \
        units {time_ns 1.0 voltage_V 1.0 leakage_nW 1.0 cap_pF 1.0}]
}

# The template values of the FO4 circuit's input: DRIVER {} (an ideal ramp
# on f0, two inv_1 to the cell under test, the ramp's 0-100 % time the
# deck's $tf0) or {ramp T} (an ideal ramp of T s, 0-100 %, on f1: one inv_1
# to the cell under test, as Lab 1's P/N sweep states its bench).
proc bench::driver_vars {driver vdd} {
    if {$driver eq ""} { return [list VFNODE f0 XF0IN f0 XF0OUT f1 FA0 0 FA1 [g $vdd] FRAMP {$tf0}] }
    lassign $driver kind t
    if {$kind ne "ramp" || ![string is double -strict $t] || $t <= 0} {
        error "bench: -driver '$driver' is not {ramp SECONDS}" {} {FOLIS CANNOTRUN}
    }
    return [list VFNODE f1 XF0IN 0 XF0OUT f0x FA0 [g $vdd] FA1 0 FRAMP [g $t]]
}

# The template values of the device under test: DUT is {} (folis__inv_1
# itself) or {NAME FILE}, a subcircuit NAME in the netlist FILE.
proc bench::dut_vars {dut} {
    if {$dut eq ""} { return [list DUT folis__inv_1 DUTINCLUDE "* (the device under test is folis__inv_1 itself)"] }
    lassign $dut name file
    return [list DUT $name DUTINCLUDE ".include \"[file normalize $file]\""]
}

proc bench::fill {text vars} {
    set map {}
    dict for {k v} $vars { lappend map @$k@ $v }
    return [string map $map $text]
}

proc bench::g {x} { return [format %.6g $x] }

# Runs the deck for corner CORNER (a name of §4) on NETLIST at POINTS, reading
# thresholds and units from the Liberty model M. Returns the raw measures (SI
# units) as a dict; a missing measure is a could-not-run error.
proc bench::simulate {netlist corner m points outdir args} {
    set opt [dict merge {-stepdiv 200 -fo4 0 -name bench -dut {} -driver {}} $args]
    set stepdiv [dict get $opt -stepdiv]
    variable dir
    set cd [folis::spec corners $corner]
    set vdd [dict get $cd vdd]
    set th [dict get $m thresholds]
    set u [dict get $m units]
    set ns [expr {[dict get $u time_ns] * 1e-9}]
    set pf [expr {[dict get $u cap_pF] * 1e-12}]
    set models [folis::pdkfile libs.tech combined sky130.lib.spice]
    set tpl [file join $dir inv_1.sp.in]
    set text [folis::readfile $tpl]
    if {![regexp {^(.*)\*POINT-BEGIN\n(.*)\*POINT-END\n(.*)\*FO4-BEGIN\n(.*)\*FO4-END\n(.*)$} $text -> head block mid fo4 tail]} {
        error "$tpl: no *POINT-BEGIN ... *POINT-END ... *FO4-BEGIN ... *FO4-END blocks" {} {FOLIS CANNOTRUN}
    }
    if {[dict get $opt -fo4]} { append mid $fo4 }
    append mid $tail
    set tail $mid
    set base [dict create CORNER $corner MODELS $models PROCESS [dict get $cd process] \
        TEMP [dict get $cd temp] STEPDIV $stepdiv NETLIST [file normalize $netlist] CELL folis__inv_1 \
        {*}[dut_vars [dict get $opt -dut]] {*}[driver_vars [dict get $opt -driver] $vdd] \
        VDD [g $vdd] VHALF [g [expr {$vdd/2}]] \
        VSTOP_HI [g [expr {$vdd*0.9995}]] VSTOP_LO [g [expr {$vdd*0.0005}]] \
        VIN_F [g [expr {$vdd*[dict get $th input_fall]}]] VIN_R [g [expr {$vdd*[dict get $th input_rise]}]] \
        VOUT_F [g [expr {$vdd*[dict get $th output_fall]}]] VOUT_R [g [expr {$vdd*[dict get $th output_rise]}]] \
        VLO_R [g [expr {$vdd*[dict get $th slew_lower_rise]}]] VHI_R [g [expr {$vdd*[dict get $th slew_upper_rise]}]] \
        VLO_F [g [expr {$vdd*[dict get $th slew_lower_fall]}]] VHI_F [g [expr {$vdd*[dict get $th slew_upper_fall]}]]]
    set deck [fill $head $base]
    set ramps {}
    foreach p $points {
        # The index is the transition between the Liberty's slew thresholds,
        # times slew_derate_from_library; the ideal ramp runs rail to rail.
        set sl [expr {[dict get $p slew] * $ns / [dict get $th slew_derate]}]
        set trf [expr {$sl / ([dict get $th slew_upper_fall] - [dict get $th slew_lower_fall])}]
        set trr [expr {$sl / ([dict get $th slew_upper_rise] - [dict get $th slew_lower_rise])}]
        set t0 [expr {max($trf, $trr) / 10.0}]
        dict set ramps [dict get $p k] [dict create t0 $t0 fall $trf rise $trr]
        append deck [fill $block [dict merge $base [dict create K [dict get $p k] \
            LOAD [g [expr {[dict get $p load] * $pf}]] TRAMP_F [g $trf] TRAMP_R [g $trr] \
            T0 [g $t0] TEND_F [g [expr {$t0 + $trf}]] TEND_R [g [expr {$t0 + $trr}]]]]]
    }
    append deck [fill $tail $base]
    file mkdir $outdir
    set name [dict get $opt -name]
    set deckf [folis::writefile [file join $outdir ${name}_$corner.sp] $deck]
    set log [file join $outdir ${name}_$corner.log]
    set out [folis::run $log [list [folis::tool ngspice] -b $deckf] -timeout 600]
    folis::require_sentinel $out bench $log
    set raw [parse $out $log]
    # Any ngspice error (a failed alter, measure or analysis) is could-not-run,
    # even when every measure was printed.
    if {[llength [dict get $raw errors]]} {
        error "bench: ngspice reported errors in $log: [join [lrange [dict get $raw errors] 0 3] { | }]" {} {FOLIS CANNOTRUN}
    }
    dict set raw vdd $vdd
    dict set raw log $log
    dict set raw ramps $ramps
    return $raw
}

# The "name = number" lines of an ngspice log. A line that names an error, a
# failed measure ("... failed!"), a too small time step or a singular matrix
# is kept as an error line.
proc bench::parse {out log} {
    set r [dict create errors {}]
    foreach l [split $out \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s|$)} $l -> k v]} {
            if {[string is double -strict $v]} { dict set r $k $v }
        } elseif {[regexp -nocase {failed!|error|timestep too small|singular matrix} $l]} {
            dict lappend r errors [string trim $l]
        }
    }
    return $r
}

proc bench::need {raw key} {
    if {![dict exists $raw $key]} {
        set e [dict get $raw errors]
        set why [expr {[llength $e] ? ": ngspice said: [join [lrange $e 0 3] { | }]" : ""}]
        error "bench: measure $key missing from [dict get $raw log]$why" {} {FOLIS CANNOTRUN}
    }
    return [dict get $raw $key]
}

# The bench's figures in the Liberty's units, from the raw measures.
#   points {K {slew S load L cell_rise .. cell_fall .. rise_transition ..
#              fall_transition .. rise_power .. fall_power .. cap_rise .. cap_fall ..}}
#   leakage {0 P 1 P}  (A = 0 and A = 1)  sense negative_unate|positive_unate|none
#   capacitance C (mean of A rising and A falling over every point)
# Internal energy (the bench's definition; Liberty keeps switching energy out
# of internal_power): for an output rise, the energy VPWR delivers from the
# start of the input ramp until Y has settled, minus the leakage energy of
# that time (the old state's leakage until the input's 50 % point, the new
# state's after), minus the energy drawn for the load, C_load x VDD x the
# swing of Y; for an output fall, the energy VPWR delivers minus the leakage
# energy (the load takes no energy from VPWR when it falls).
proc bench::figures {raw m points} {
    set vdd [dict get $raw vdd]
    set th [dict get $m thresholds]
    set u [dict get $m units]
    set ns [expr {[dict get $u time_ns] * 1e-9}]
    set pf [expr {[dict get $u cap_pF] * 1e-12}]
    set nw [expr {[dict get $u leakage_nW] * 1e-9}]
    set ej [expr {[dict get $u voltage_V] * [dict get $u voltage_V] * $pf}]
    set der [dict get $th slew_derate]
    set i0 [need $raw leak_a0]
    set i1 [need $raw leak_a1]
    set f [dict create leakage [dict create 0 [expr {$vdd*$i0/$nw}] 1 [expr {$vdd*$i1/$nw}]] \
        units [dict create energy_J $ej] points {}]
    set sense {}
    set caps {}
    foreach p $points {
        set k [dict get $p k]
        set cl [expr {[dict get $p load] * $pf}]
        set r [dict create slew [dict get $p slew] load [dict get $p load]]
        dict set r cell_rise [expr {[need $raw cr_$k] / $ns}]
        dict set r cell_fall [expr {[need $raw cf_$k] / $ns}]
        dict set r rise_transition [expr {[need $raw rt_$k] * $der / $ns}]
        dict set r fall_transition [expr {[need $raw ft_$k] * $der / $ns}]
        # Output rise: A fell (from VDD), so the old state is A = 1.
        set tr [dict get $raw ramps $k fall]
        set t0 [dict get $raw ramps $k t0]
        set t50 [expr {$t0 + $tr*(1.0-[dict get $th input_fall])}]
        set ter [need $raw ter_$k]
        set dy [expr {[need $raw y1r_$k] - [need $raw y0r_$k]}]
        set e [expr {-$vdd * [need $raw qpr_$k]}]
        set eleak [expr {$vdd * ($i1 * $t50 + $i0 * ($ter - $t50))}]
        dict set r rise_power [expr {($e - $eleak - $cl * $vdd * $dy) / $ej}]
        dict set r rise_supply [expr {$e / $ej}]
        dict set r rise_leakage_energy [expr {$eleak / $ej}]
        # Output fall: A rose, the old state is A = 0.
        set tf [dict get $raw ramps $k rise]
        set t50 [expr {$t0 + $tf*[dict get $th input_rise]}]
        set tef [need $raw tef_$k]
        set dyf [expr {[need $raw y1f_$k] - [need $raw y0f_$k]}]
        set e [expr {-$vdd * [need $raw qpf_$k]}]
        set eleak [expr {$vdd * ($i0 * $t50 + $i1 * ($tef - $t50))}]
        dict set r fall_power [expr {($e - $eleak) / $ej}]
        dict set r fall_supply [expr {$e / $ej}]
        dict set r fall_leakage_energy [expr {$eleak / $ej}]
        # Charge into A: A rising draws it from vin (i(vin) < 0), A falling
        # returns it.
        dict set r cap_rise [expr {-[need $raw qif_$k] / $vdd / $pf}]
        dict set r cap_fall [expr {[need $raw qir_$k] / $vdd / $pf}]
        lappend caps [dict get $r cap_rise] [dict get $r cap_fall]
        dict set r swing_rise [expr {$dy / $vdd}]
        dict set r swing_fall [expr {$dyf / $vdd}]
        # Sense from the simulation: A fell and Y rose, A rose and Y fell.
        if {$dy > 0.9*$vdd && $dyf < -0.9*$vdd} {
            lappend sense negative_unate
        } elseif {$dy < -0.9*$vdd && $dyf > 0.9*$vdd} {
            lappend sense positive_unate
        } else {
            lappend sense none
        }
        dict set f points $k $r
    }
    set s [lsort -unique $sense]
    dict set f sense [expr {[llength $s] == 1 ? $s : "none"}]
    set sum 0.0
    foreach c $caps { set sum [expr {$sum + $c}] }
    dict set f capacitance [expr {$sum / [llength $caps]}]
    return $f
}

# FO4 figures of the cell under test (Folis library specification, §6), SI
# units: delays and transitions in s, energies in J, leakage in W.
#   cell_rise cell_fall rise_transition fall_transition: 50 % / 10-90 %
#   input_rise input_fall: the transitions at its input (driven by inv_1)
#   supply_rise supply_fall: energy its VPWR delivers over each edge, net of
#     leakage (the whole run counted at the new state's leakage)
#   energy_cycle: supply_rise + supply_fall (energy per rise and fall)
#   leakage_0 leakage_1: DC power from its VPWR with A = 0 and A = 1
proc bench::fo4 {raw} {
    set vdd [dict get $raw vdd]
    set r [dict create]
    foreach {k key} {cell_rise fo4_cr cell_fall fo4_cf rise_transition fo4_rt fall_transition fo4_ft
                     input_fall fo4_in_ft input_rise fo4_in_rt} {
        dict set r $k [need $raw $key]
    }
    set l0 [expr {$vdd * [need $raw fleak_a0]}]
    set l1 [expr {$vdd * [need $raw fleak_a1]}]
    dict set r leakage_0 $l0
    dict set r leakage_1 $l1
    dict set r supply_rise [expr {-$vdd * [need $raw fo4_qpr] - $l0 * [need $raw fo4_ter]}]
    dict set r supply_fall [expr {-$vdd * [need $raw fo4_qpf] - $l1 * [need $raw fo4_tef]}]
    dict set r energy_cycle [expr {[dict get $r supply_rise] + [dict get $r supply_fall]}]
    dict set r swing_rise [expr {([need $raw fo4_y1r] - [need $raw fo4_y0r]) / $vdd}]
    dict set r swing_fall [expr {([need $raw fo4_y1f] - [need $raw fo4_y0f]) / $vdd}]
    return $r
}

# ---------------------------------------------------------------------------
# Comparisons

# One comparison: LIB against BENCH within TOL (relative to the bench's
# value) plus FLOOR (absolute, in the same units; 0 unless stated). Both must
# be numbers; the result is a dict {check status detail}. SOURCE names where
# LIB comes from in the detail (Liberty, or report for a report's figure).
proc bench::within {name bench lib tol {floor 0} {source Liberty}} {
    foreach {w v} [list bench $bench $source $lib] {
        if {![string is double -strict $v]} {
            error "$name: the $w value '$v' is not a number" {} {FOLIS CANNOTRUN}
        }
    }
    if {$bench == 0 && $floor == 0} { error "$name: the bench measured 0; a relative comparison cannot be made" {} {FOLIS CANNOTRUN} }
    set lim [expr {$tol * abs($bench) + $floor}]
    set st [expr {abs($lib - $bench) <= $lim ? "pass" : "fail"}]
    if {$floor == 0} {
        set d [expr {($lib - $bench) / abs($bench)}]
        set detail [format "%s %.5g, bench %.5g, %+.1f %% (limit %.0f %%)" $source $lib $bench [expr {100*$d}] [expr {100*$tol}]]
    } else {
        set detail [format "%s %.5g, bench %.5g, difference %.3g (limit %.0f %% of the bench + %.3g = %.3g)" \
            $source $lib $bench [expr {$lib - $bench}] [expr {100*$tol}] $floor $lim]
    }
    return [dict create check $name status $st detail $detail]
}

# A figure of the bench's dict B, or a could-not-run error naming it.
proc bench::fig {b args} {
    if {![dict exists $b {*}$args]} {
        error "bench figure $args missing" {} {FOLIS CANNOTRUN}
    }
    return [dict get $b {*}$args]
}

proc bench::verdict {name ok detail} {
    return [dict create check $name status [expr {$ok ? "pass" : "fail"}] detail $detail]
}

# The state of a leakage_power when: "A" -> 1, "!A" (or A') -> 0.
proc bench::when_state {w file} {
    set w [string trim [string map {{"} {} { } {}} $w]]
    if {$w eq "A"} { return 1 }
    if {$w in {!A A'}} { return 0 }
    error "$file: leakage_power when '$w' is not a state of the one input A" {} {FOLIS CANNOTRUN}
}

# default_max_transition: the least greatest slew index over every table of
# every cell in the file.
proc bench::default_max_check {m} {
    set f [dict get $m file]
    set all {}
    dict for {cn cd} [dict get $m cells] {
        dict for {pn pd} [dict get $cd pins] {
            foreach g [concat [dict get $pd timing] [dict get $pd internal_power]] {
                dict for {kind t} [dict get $g tables] { lappend all [bench::lib::greatest [bench::lib::slew_index $t]] }
            }
        }
    }
    set a [dict get $m attrs]
    if {![dict exists $a default_max_transition]} {
        return [verdict default_max_transition 0 "$f: the library has no default_max_transition"]
    } else {
        set v [bench::lib::number [dict get $a default_max_transition] $f 0 default_max_transition]
        set want [bench::lib::least $all]
        return [verdict default_max_transition [expr {abs($v - $want) <= 1e-6 * abs($want)}] \
            "Liberty default_max_transition $v; the least greatest slew index over the file's tables $want"]
    }
}

# The header's checks: the thresholds of §6 and the corner's supply.
proc bench::header_checks {m corner} {
    set cd [folis::spec corners $corner]
    set res {}
    set th [dict get $m thresholds]
    set dp [folis::spec delay_points]
    set tp [folis::spec transition_points]
    set ok 1
    foreach e {rise fall} {
        foreach {k want} [list input_$e [dict get $dp from] output_$e [dict get $dp to] \
                slew_lower_$e [dict get $tp low] slew_upper_$e [dict get $tp high]] {
            if {abs([dict get $th $k] - $want) > 1e-9} { set ok 0 }
        }
    }
    lappend res [verdict thresholds $ok "Liberty thresholds {$th}; the specification's delay {$dp}, transition {$tp}"]
    lappend res [verdict nom_voltage [expr {abs([dict get $m nom_voltage] - [dict get $cd vdd]) < 1e-9}] \
        "Liberty nom_voltage [dict get $m nom_voltage], corner $corner VDD [dict get $cd vdd]"]

    return $res
}

# Every comparison of CELL (inv_1: pin A, pin Y) at CORNER between the Liberty
# model M and the bench's figures B. Returns a list of result dicts.
proc bench::checks {m cell corner b} {
    variable tol
    set f [dict get $m file]
    set res [header_checks $m $corner]
    set arc [arc $m $cell Y A]
    set pw [power_arc $m $cell Y A]
    # timing_sense against the simulation's own: Y moved opposite to A.
    set ls [dict get $arc timing_sense]
    set bs [fig $b sense]
    lappend res [verdict timing_sense [expr {$ls eq $bs && $ls ne "none"}] "Liberty '$ls', bench '$bs'"]

    dict for {k p} [dict get $b points] {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set v [bench::lib::lookup [table $m $arc $kind] [dict get $p slew] [dict get $p load]]
            lappend res [within "$kind@$k ([g [dict get $p slew]], [g [dict get $p load]])" [fig $b points $k $kind] $v [dict get $tol timing]]
        }
        # fall_power: the energy VPWR gives while Y falls is small and can be
        # negative (A's rise pushes charge back into VPWR through the gate
        # and wiring capacitance), so a relative limit alone is undefined
        # near 0: its limit adds 1 % of the same point's rise_power (about
        # 3e-6 pJ on inv_1, where fall_power is -8e-6 to -2.2e-5 pJ, so a
        # factor of 2 or a fall_power of 0 still fails).
        set rp [fig $b points $k rise_power]
        foreach {kind floor} [list rise_power 0 fall_power [expr {[fall_power_floor] * abs($rp)}]] {
            set v [bench::lib::lookup [table $m $pw $kind] [dict get $p slew] [dict get $p load]]
            lappend res [within "$kind@$k ([g [dict get $p slew]], [g [dict get $p load]])" [fig $b points $k $kind] $v [dict get $tol energy] $floor]
        }
    }
    # Leakage of each state, and cell_leakage_power as the mean of the states.
    set c [dict get $m cells $cell]
    set seen {}
    foreach e [dict get $c leakage] {
        set s [when_state [dict get $e when] $f]
        if {$s in $seen} { error "$f line [dict get $e line]: leakage_power of A = $s given twice" {} {FOLIS CANNOTRUN} }
        lappend seen $s
        lappend res [within "leakage A=$s" [fig $b leakage $s] [dict get $e value] [dict get $tol leakage]]
    }
    if {[lsort $seen] ne {0 1}} {
        lappend res [verdict "leakage states" 0 "Liberty gives leakage_power for A = {[lsort $seen]}, not for both states"]
    }
    if {![dict exists $c cell_leakage_power]} {
        lappend res [verdict cell_leakage_power 0 "$f: $cell has no cell_leakage_power"]
    } else {
        set mean [expr {([fig $b leakage 0] + [fig $b leakage 1]) / 2.0}]
        lappend res [within "cell_leakage_power (mean of states)" $mean [dict get $c cell_leakage_power] [dict get $tol leakage]]
    }
    # Pin capacitance of A.
    set pa [dict get $c pins A]
    if {![dict exists $pa capacitance]} {
        lappend res [verdict "capacitance A" 0 "$f: pin A of $cell has no capacitance"]
    } else {
        lappend res [within "capacitance A" [fig $b capacitance] [dict get $pa capacitance] [dict get $tol capacitance]]
    }
    # rise_capacitance and fall_capacitance (Folis library specification, §6
    # asks for both): an absent one fails.
    foreach {k e} {rise_capacitance rise fall_capacitance fall} {
        if {![dict exists $pa $k]} {
            lappend res [verdict "$k A" 0 "$f: pin A of $cell has no $k"]
            continue
        }
        set vals {}
        dict for {kk p} [dict get $b points] { lappend vals [fig $b points $kk cap_$e] }
        set mean [expr {[::tcl::mathop::+ {*}$vals] / [llength $vals]}]
        lappend res [within "$k A" $mean [dict get $pa $k] [dict get $tol capacitance]]
    }
    # max_transition and max_capacitance of Y: the greatest input transition
    # and the greatest load of Y's tables (Folis library specification, §6);
    # and at that transition and load the bench's output transitions stay
    # within max_transition.
    set py [dict get $c pins Y]
    set slews {}; set loads {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        lappend slews {*}[bench::lib::slew_index [table $m $arc $kind]]
        lappend loads {*}[bench::lib::load_index [table $m $arc $kind]]
    }
    foreach kind {rise_power fall_power} {
        lappend slews {*}[bench::lib::slew_index [table $m $pw $kind]]
        lappend loads {*}[bench::lib::load_index [table $m $pw $kind]]
    }
    set gs [bench::lib::greatest $slews]
    set gl [bench::lib::greatest $loads]
    foreach {k want} [list max_transition $gs max_capacitance $gl] {
        if {![dict exists $py $k]} {
            lappend res [verdict $k 0 "$f: pin Y of $cell has no $k"]
        } else {
            set v [dict get $py $k]
            lappend res [verdict $k [expr {abs($v - $want) <= 1e-6 * abs($want)}] \
                "Liberty $k $v; the greatest index of Y's tables $want"]
        }
    }
    # max_transition of input A: the greatest input transition that every
    # table related to A holds (the least of their greatest slew indices);
    # default_max_transition: the least greatest slew index over every
    # table of every cell in the file. The bench reads both from the
    # tables with its own reader; a factor of 2, the least index in place
    # of the greatest, or a value just past either way fails (1e-6).
    set atops {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        lappend atops [bench::lib::greatest [bench::lib::slew_index [table $m $arc $kind]]]
    }
    foreach kind {rise_power fall_power} {
        lappend atops [bench::lib::greatest [bench::lib::slew_index [table $m $pw $kind]]]
    }
    set want [bench::lib::least $atops]
    if {![dict exists $pa max_transition]} {
        lappend res [verdict "max_transition A" 0 "$f: pin A of $cell has no max_transition"]
    } else {
        set v [dict get $pa max_transition]
        lappend res [verdict "max_transition A" [expr {abs($v - $want) <= 1e-6 * abs($want)}] \
            "Liberty max_transition of A $v; the least greatest slew index of the tables related to A $want"]
    }
    lappend res [default_max_check $m]
    if {[dict exists $b points m] && [dict exists $py max_transition]} {
        set p [dict get $b points m]
        set mt [dict get $py max_transition]
        set worst [bench::lib::greatest [list [fig $b points m rise_transition] [fig $b points m fall_transition]]]
        lappend res [verdict "max_transition holds at the greatest load" [expr {$worst <= $mt}] \
            "bench's slower output transition [g $worst] at input transition [g [dict get $p slew]] and load [g [dict get $p load]]; max_transition $mt"]
    }
    return $res
}

# The failed results of a list, as text lines ("" when none failed).
proc bench::failures {res} {
    set out {}
    foreach r $res {
        if {[dict get $r status] ne "pass"} { lappend out "[dict get $r check]: [dict get $r detail]" }
    }
    return [join $out \n]
}

proc bench::report {res} {
    set out {}
    foreach r $res { lappend out [format "%-4s %s: %s" [dict get $r status] [dict get $r check] [dict get $r detail]] }
    return [join $out \n]
}

# ---------------------------------------------------------------------------
# Reports

# The tables of a Markdown text: a list of {section S header {..} rows {{..} ..}},
# S being the last "## " heading above the table.
proc bench::md_tables {text} {
    set out {}
    set section ""
    set cur {}
    foreach l [split $text \n] {
        if {[regexp {^##+\s+(.*)$} $l -> h]} { set section [string trim $h] }
        if {[regexp {^\s*\|(.*)\|\s*$} $l -> inner]} {
            set cells {}
            foreach c [split $inner |] { lappend cells [string trim $c] }
            if {$cur eq ""} {
                set cur [dict create section $section header $cells rows {}]
            } elseif {[regexp {^[-:| ]+$} $inner]} {
                continue
            } else {
                dict lappend cur rows $cells
            }
        } elseif {$cur ne ""} {
            lappend out $cur
            set cur {}
        }
    }
    if {$cur ne ""} { lappend out $cur }
    return $out
}

# The row of FILE's table in the section naming CORNER whose first column is
# KEY, as a dict header -> cell. Errors (could-not-run) name what is missing.
proc bench::md_row {file corner key} {
    set hits {}
    foreach t [md_tables [folis::readfile $file]] {
        if {[string first $corner [dict get $t section]] < 0} continue
        foreach r [dict get $t rows] {
            if {[lindex $r 0] eq $key} {
                set d {}
                foreach h [dict get $t header] c $r { dict set d $h $c }
                lappend hits $d
            }
        }
    }
    if {[llength $hits] != 1} {
        error "$file: [llength $hits] table rows '$key' under a heading naming $corner, not 1" {} {FOLIS CANNOTRUN}
    }
    return [lindex $hits 0]
}

# A number from a report's row: the column whose header starts with PREFIX.
proc bench::md_num {row prefix file} {
    set hits {}
    dict for {h v} $row { if {[string match "$prefix*" $h]} { lappend hits $h } }
    if {[llength $hits] != 1} {
        error "$file: [llength $hits] columns named '$prefix...' in {[dict keys $row]}" {} {FOLIS CANNOTRUN}
    }
    set v [dict get $row [lindex $hits 0]]
    if {![string is double -strict $v]} {
        error "$file: column '[lindex $hits 0]' holds '$v', not a number" {} {FOLIS CANNOTRUN}
    }
    return $v
}

# The bench's FO4 figures in the report units of Lab 1 (ns, fJ, pW, nW, aJ)
# at frequency F: E/cycle = the supply energy of one rise and one fall plus
# the mean leakage over one period; P_avg = E/cycle x F; PDP = P_avg x tpd;
# E/transition = the supply energy of one rise and one fall, halved.
proc bench::fo4_figures {fo4 f} {
    set T [expr {1.0 / $f}]
    set leak [expr {([dict get $fo4 leakage_0] + [dict get $fo4 leakage_1]) / 2.0}]
    set ecyc [expr {[dict get $fo4 energy_cycle] + $leak * $T}]
    set tpd [expr {([dict get $fo4 cell_rise] + [dict get $fo4 cell_fall]) / 2.0}]
    set pavg [expr {$ecyc * $f}]
    return [dict create tpLH [expr {[dict get $fo4 cell_rise]*1e9}] tpHL [expr {[dict get $fo4 cell_fall]*1e9}] \
        tpd [expr {$tpd*1e9}] tr [expr {[dict get $fo4 rise_transition]*1e9}] tf [expr {[dict get $fo4 fall_transition]*1e9}] \
        etrans_fJ [expr {[dict get $fo4 energy_cycle] / 2.0 * 1e15}] \
        ecycle_fJ [expr {$ecyc*1e15}] leakage_pW [expr {$leak*1e12}] pavg_nW [expr {$pavg*1e9}] \
        pdp_aJ [expr {$pavg * $tpd * 1e18}]]
}

# ---------------------------------------------------------------------------
# DC swing (swing.sp.in): the output of inv_1 (or of DUT, {NAME FILE}: see
# dut_vars) with the FO4 load for A = 0 and A = VDD at CORNER. Returns
# {a0 V a1 V vdd V}.
proc bench::swing {netlist corner outdir {dut {}}} {
    variable dir
    set cd [folis::spec corners $corner]
    set tpl [file join $dir swing.sp.in]
    set deck [fill [folis::readfile $tpl] [dict create MODELS [folis::pdkfile libs.tech combined sky130.lib.spice] \
        PROCESS [dict get $cd process] TEMP [dict get $cd temp] NETLIST [file normalize $netlist] \
        CELL folis__inv_1 VDD [g [dict get $cd vdd]] {*}[dut_vars $dut]]]
    file mkdir $outdir
    set tag [expr {$dut eq "" ? "" : "_[lindex $dut 0]"}]
    set deckf [folis::writefile [file join $outdir swing_$corner$tag.sp] $deck]
    set log [file join $outdir swing_$corner$tag.log]
    set out [folis::run $log [list [folis::tool ngspice] -b $deckf] -timeout 300]
    folis::require_sentinel $out bench $log
    set raw [parse $out $log]
    if {[llength [dict get $raw errors]]} {
        error "bench: ngspice reported errors in $log: [join [lrange [dict get $raw errors] 0 3] { | }]" {} {FOLIS CANNOTRUN}
    }
    foreach k {swing_a0 swing_a1} {
        if {![dict exists $raw $k]} { error "bench: $log has no $k" {} {FOLIS CANNOTRUN} }
    }
    return [dict create a0 [dict get $raw swing_a0] a1 [dict get $raw swing_a1] vdd [dict get $cd vdd]]
}
