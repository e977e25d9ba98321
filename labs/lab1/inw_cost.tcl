#!/usr/bin/env tclsh
# inw_cost.tcl -- what a wider nfet base width would cost inv_1 (Folis
# library specification, §3 and §9): an estimate beside the
# inverse-narrow-width sweep (inw_sweep.tcl), read by cells/inv_1/README.md.
#
#   tclsh labs/lab1/inw_cost.tcl     writes reports/inw_cost.md
#   options: -report FILE
# Exit status: 0 written, 1 usage error, 2 could not run (the reason printed).
# Kit: $PDK_ROOT/$PDK, default /opt/pdk/sky130A (as the Makefile and folis.tcl).
#
# What is run: schematic inverters, nfet_01v8_lvt Wn and pfet_01v8
# Wp = 2 x Wn, L = 0.15 um, for each Wn of `wns`; a pfet wider than one
# finger of pfet_max is drawn as two fingers of Wp / 2 (m=2). Junctions:
# ad/as = W x ld, pd/ps = 2 x (W + ld), ld the diffusion length of inv_1's
# extracted pfet (0.26 um, reports/lab1_pn_sweep.md); no wiring capacitance.
# One ngspice session per corner of §4, two at a time, through
# folis::ngspice::run. Per Wn, on supplies of their own:
#  - at tt and ss: an ideal ramp (100 ns, 100 kHz) -> a same-size inverter ->
#    the inverter under test (DUT) -> four same-size inverters (FO4); delay
#    50 % to 50 % from the DUT's input, energy from the DUT's supply over one
#    period (from 0.5 us, the input low), maximum step 1/4000 of the half
#    period (tool-facts);
#  - at every corner: the DUT with an ideal input at 0 and at VDD and the
#    same four loads: VOH, VOL and the leakage of each state.

namespace eval folis::inwcost {
    variable here [file dirname [file normalize [info script]]]
    # The least legal width; the widest whose pfet (2 x Wn) is one finger of
    # pfet_max; the widest nfet finger of the kit's sky130_fd_sc_hd cells.
    variable wns {0.42 0.50 0.65}
    variable pfet_max 1.00
    variable ld 0.26
    variable l 0.15
    variable t_ramp 100e-9
    variable t_delay 1e-6
    variable t_start 0.5e-6
}

proc folis::inwcost::root {} {
    variable here
    return [file normalize [file join $here .. ..]]
}
proc folis::inwcost::tag {w} { return [string map {. p} $w] }

# The pfet of Wn: {finger width, fingers}.
proc folis::inwcost::pfet {wn} {
    variable pfet_max
    set wp [expr {2.0 * $wn}]
    if {$wp <= $pfet_max + 1e-9} { return [list [format %.2f $wp] 1] }
    return [list [format %.2f [expr {$wp / 2.0}]] 2]
}

proc folis::inwcost::dev {name d g s b model w m} {
    variable ld; variable l
    set a [format %.6g [expr {$w * $ld}]]
    set p [format %.6g [expr {2.0 * ($w + $ld)}]]
    return "$name $d $g $s $b $model w=$w l=$l ad=$a as=$a pd=$p ps=$p m=$m"
}

# Measure names of one Wn; tran: the transient's too.
proc folis::inwcost::names {tran} {
    set n {vy_a0 idd_a0 vy_a1 idd_a1}
    if {$tran} { lappend n tplh tphl q }
    return $n
}

# The deck of CORNER (a §4 name). Returns {TEXT KEYS TITLE}.
proc folis::inwcost::deck {corner} {
    variable wns; variable t_ramp; variable t_delay; variable t_start
    set cd [folis::spec corners $corner]
    set vdd [dict get $cd vdd]
    set tran [expr {"liberty" in [dict get $cd use]}]
    set T [expr {1.0 / [folis::spec pdp_frequency_hz]}]
    set title "* Folis inv_1 base-width cost, corner $corner"
    set L [list $title "* written by labs/lab1/inw_cost.tcl"]
    lappend L ".lib [folis::pdkfile libs.tech combined sky130.lib.spice] [dict get $cd process]"
    lappend L ".temp [dict get $cd temp]" ".option gmin=1e-18"
    lappend L "VDD vdd 0 $vdd" "VA as 0 0"
    if {$tran} {
        lappend L "VIN in 0 PULSE(0 $vdd [format %g $t_delay] [format %g $t_ramp] [format %g $t_ramp] [format %g [expr {$T / 2.0 - $t_ramp}]] [format %g $T])"
    }
    foreach wn $wns {
        set t [tag $wn]
        lassign [pfet $wn] wpf mp
        lappend L ".subckt inv$t a y vdd" [dev XN y a 0 0 sky130_fd_pr__nfet_01v8_lvt $wn 1] \
            [dev XP y a vdd vdd sky130_fd_pr__pfet_01v8 $wpf $mp] ".ends"
        if {$tran} {
            lappend L "VDUT$t vdut$t 0 $vdd" "XDRV$t in a$t vdd inv$t" "XDUT$t a$t y$t vdut$t inv$t"
            foreach i {1 2 3 4} { lappend L "XL${t}_$i y$t l${t}_$i vdd inv$t" }
        }
        lappend L "VSW$t vsw$t 0 $vdd" "XSW$t as ys$t vsw$t inv$t"
        foreach i {1 2 3 4} { lappend L "XS${t}_$i ys$t s${t}_$i vdd inv$t" }
    }
    lappend L ".control" "set num_threads=1"
    set keys {}
    foreach {st va} [list 0 0 1 $vdd] {
        lappend L "alter va dc=$va" "op"
        foreach wn $wns {
            set t [tag $wn]
            lappend L "let vy = v(ys$t)" "let iy = i(vsw$t)"
            lappend L "echo FOLIS-MEAS $wn/vy_a$st \$&vy" "echo FOLIS-MEAS $wn/idd_a$st \$&iy"
        }
    }
    if {$tran} {
        set step [format %g [expr {$T / 2.0 / 4000.0}]]
        lappend L "tran $step [format %g [expr {$t_start + $T}]] 0 $step"
        set vm [expr {$vdd / 2.0}]
        foreach wn $wns {
            set t [tag $wn]
            lappend L "meas tran tphl$t trig v(a$t) val=$vm rise=1 targ v(y$t) val=$vm fall=1"
            lappend L "meas tran tplh$t trig v(a$t) val=$vm fall=1 targ v(y$t) val=$vm rise=1"
            lappend L "meas tran q$t integ i(vdut$t) from=[format %g $t_start] to=[format %g [expr {$t_start + $T}]]"
            foreach k {tplh tphl q} { lappend L "echo FOLIS-MEAS $wn/$k \$&$k$t" }
        }
    }
    foreach wn $wns { foreach n [names $tran] { lappend keys $wn/$n } }
    lappend L "echo [folis::sentinel sim]" ".endc" ".end"
    return [list [join $L \n]\n $keys $title]
}

# The figures of one Wn from its measures M (SI units): a dict of vol voh
# (% of VDD), leak (pW) and, with tran, tplh tphl tpd (ns), energy (fJ),
# pdp (aJ). Could not run on a sign that cannot be.
proc folis::inwcost::figures {m vdd f tran what} {
    foreach k {idd_a0 idd_a1} {
        if {[dict get $m $k] > 0} { error "$what: $k = [dict get $m $k] A flows into the supply" {} {FOLIS CANNOTRUN} }
    }
    set r [dict create vol [expr {100.0 * [dict get $m vy_a1] / $vdd}] voh [expr {100.0 * [dict get $m vy_a0] / $vdd}] \
        leak [expr {-$vdd * ([dict get $m idd_a0] + [dict get $m idd_a1]) / 2.0 * 1e12}]]
    if {!$tran} { return $r }
    foreach k {tplh tphl} {
        if {[dict get $m $k] <= 0} { error "$what: $k = [dict get $m $k] s is not a delay" {} {FOLIS CANNOTRUN} }
    }
    if {[dict get $m q] >= 0} { error "$what: the supply's charge over a period is [dict get $m q] C, not drawn from it" {} {FOLIS CANNOTRUN} }
    set tpd [expr {([dict get $m tplh] + [dict get $m tphl]) / 2.0}]
    set e [expr {-[dict get $m q] * $vdd}]
    return [dict merge $r [dict create tplh [expr {[dict get $m tplh] * 1e9}] tphl [expr {[dict get $m tphl] * 1e9}] \
        tpd [expr {$tpd * 1e9}] energy [expr {$e * 1e15}] pdp [expr {$e * $f * $tpd * 1e18}]]]
}

# The Wn of the least PDP in ROWS (Wn -> figures); a tie goes to the
# narrower Wn, whatever the order.
proc folis::inwcost::least_pdp {rows} {
    set best {}
    dict for {wn r} $rows {
        if {![dict exists $r pdp] || ![string is double -strict [dict get $r pdp]]} {
            error "Wn $wn has no PDP" {} {FOLIS CANNOTRUN}
        }
        set p [dict get $r pdp]
        if {$best eq "" || $p < [lindex $best 1] || ($p == [lindex $best 1] && $wn < [lindex $best 0])} {
            set best [list $wn $p]
        }
    }
    if {$best eq ""} { error "no PDP to take the least of" {} {FOLIS CANNOTRUN} }
    return [lindex $best 0]
}

source [file join [file dirname [file normalize [info script]]] inw_cost_report.tcl]

proc folis::inwcost::main {args} {
    set rep [file join [root] reports inw_cost.md]
    if {[llength $args] % 2} { folis::usage_error "option [lindex $args end] has no value" }
    foreach {o v} $args {
        switch -- $o {
            -report { set rep [file normalize $v] }
            default { folis::usage_error "unknown option '$o' (options: -report FILE)" }
        }
    }
    set out [folis::mkrundir inw_cost]
    set jobs {}; set meta {}
    foreach c [folis::corners swing] {
        lassign [deck $c] text keys title
        set d [folis::writefile [file join $out $c.sp] $text]
        lappend jobs [dict create deck $d log [file join $out $c.log] timeout 900]
        lappend meta [list $c $keys $title [file join $out $c.log]]
    }
    puts "inw_cost: ngspice on [llength $jobs] corners (two at a time), decks and logs in $out"
    set res {}
    foreach r [folis::ngspice::run $jobs 2] m $meta {
        lassign $m c keys title log
        lassign $r st text
        if {$st ne "ok"} { error "$c: $text" {} {FOLIS CANNOTRUN} }
        dict set res $c [read_log $text $log $c $keys $title]
    }
    set ngv [lindex [regexp -inline {ngspice-\d+\S*} [exec [folis::tool ngspice] -v]] 0]
    set text [report $res [dict create command [string trim "tclsh labs/lab1/inw_cost.tcl $args"] \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] ngspice $ngv kit $::env(PDK)]]
    folis::writefile $rep $text
    foreach l [split $text \n] { if {[string match "Least PDP*" $l]} { puts "inw_cost: $l" } }
    puts "inw_cost: wrote $rep"
    return 0
}

# The figures of each Wn in a corner's log: {Wn -> figures}.
proc folis::inwcost::read_log {text log corner keys title} {
    variable wns
    set cd [folis::spec corners $corner]
    set tran [expr {"liberty" in [dict get $cd use]}]
    set meas [folis::ngspice::require [folis::ngspice::parse $text $log $keys $title] $log]
    set out {}
    foreach wn $wns {
        set m {}
        foreach n [names $tran] { dict set m $n [dict get $meas $wn/$n] }
        dict set out $wn [figures $m [dict get $cd vdd] [folis::spec pdp_frequency_hz] $tran "$log: Wn $wn"]
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [folis::inwcost::root] lib]
    package require folis
    folis::script_main inw_cost {folis::inwcost::main {*}$::argv} \
        "no report written; fix the cause above (the logs are under \$FOLIS_RUN/inw_cost, default run/inw_cost) and run it again"
}
