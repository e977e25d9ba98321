#!/usr/bin/env tclsh
# pn_sweep.tcl -- Lab 1's P/N sweep of inv_1 (Folis library specification,
# §7): for each ratio k of values.tcl's lab1_pn_ratios, an inverter whose pfet
# is k x Wn wide, with the FO4 load of §6, at 100 kHz, tt and ss; and the DC
# swing of each ratio at every corner of §4.
#
#   tclsh labs/lab1/pn_sweep.tcl        runs the sweep, writes reports/lab1_pn_sweep.md
#   tclsh labs/lab1/pn_sweep.tcl -report FILE      the same, the report to FILE
# Exit status: 0 written, 1 usage error, 2 could not run (the reason printed).
#
# What is run:
#  - Magic extracts folis__inv_1 (the netlist with parasitic capacitance
#    that the characteriser reads) into $FOLIS_RUN/lab1_pn_sweep/ext.
#  - For each k, a copy of that netlist renamed folis__inv_1_pn<k> whose
#    pfet has w = k x (the nfet's w); its ad/as are w x Ld and pd/ps are
#    2 x (w + Ld), where Ld = ad/w of the extracted pfet (the drain/source
#    diffusion's length along the channel, kept). The copy keeps the
#    reference layout's wiring capacitance: only the pfet and its junctions change.
#  - One ngspice session per corner. tt and ss hold, per ratio, the chain
#    pulse -> inv_1 (driver) -> DUT -> 4 x inv_1 (FO4), the DUT on its own
#    supply VDUT<k>, the drivers and loads on other supplies; and, per ratio,
#    a DC copy: DUT with an ideal input source and 4 x inv_1 on its output,
#    on its own supply VSW<k>. sf and fs hold the DC copies only.
#  - Each session prints one "FOLIS-MEAS <name>.<ratio> value" line per
#    measure and "FOLIS-END sim" last, and its title (the deck's first line)
#    names the corner and the ratios; the log is read by the shared log
#    reader (folis::ngspice::parse and require: sentinel, title, every key),
#    and a missing, unparsed or non-numeric measure or an ngspice error line
#    stops the sweep (could not run).

namespace eval folis::pnsweep {
    variable here [file dirname [file normalize [info script]]]
    # The transient: the driver's input is a pulse with 100 ns ramps whose
    # 50 % points sit at 1.05 us (rise) and 6.05 us (fall), period 10 us.
    # The energy is integrated over one full period, from 0.5 us (the DC
    # state, input low) to 10.5 us.
    variable t_start 0.5e-6
    variable t_ramp 100e-9
    variable t_delay 1e-6
}

proc folis::pnsweep::root {} {
    variable here
    return [file normalize [file join $here .. ..]]
}

# A ratio as a name part: 2 -> 2, 2.5 -> 2p5.
proc folis::pnsweep::tag {k} { return [string map {. p} $k] }

proc folis::pnsweep::num {s what} {
    if {![string is double -strict $s]} {
        error "$what is not a number: '$s'" {} {FOLIS CANNOTRUN}
    }
    return $s
}

# Reads the extracted netlist text of folis__inv_1; returns a dict:
# wn (the nfet's w), wp, ld (the pfet's ad/w), and the lines.
proc folis::pnsweep::read_rc {text file} {
    set nf {}; set pf {}
    foreach l [split $text \n] {
        if {[regexp {^X\S*\s.*\ssky130_fd_pr__nfet_01v8\S*\s} $l]} { lappend nf $l }
        if {[regexp {^X\S*\s.*\ssky130_fd_pr__pfet_01v8\s} $l]} { lappend pf $l }
    }
    if {[llength $nf] != 1 || [llength $pf] != 1} {
        error "$file: expected one nfet and one pfet X-line, found [llength $nf] and [llength $pf]" \
            {} {FOLIS CANNOTRUN}
    }
    foreach {kind l} [list nfet [lindex $nf 0] pfet [lindex $pf 0]] {
        foreach p {w l ad as pd ps} {
            if {![regexp "\\s$p=(\\S+)" $l -> v]} {
                error "$file: the $kind line has no $p=: $l" {} {FOLIS CANNOTRUN}
            }
            dict set dev $kind $p [num $v "$file: $kind $p"]
        }
    }
    set wp [dict get $dev pfet w]
    set ld [expr {[dict get $dev pfet ad] / $wp}]
    # The extracted pfet's perimeter must be the rectangle's (2 x (w + Ld)),
    # else scaling by this rule would not describe the layout.
    foreach {a p} {ad pd as ps} {
        set want [expr {2.0 * ($wp + [dict get $dev pfet $a] / $wp)}]
        if {abs([dict get $dev pfet $p] - $want) > 0.005 * $want} {
            error "$file: pfet $p=[dict get $dev pfet $p] is not 2 x (w + $a/w) = $want: the junction is not a plain rectangle" \
                {} {FOLIS CANNOTRUN}
        }
    }
    return [dict create wn [dict get $dev nfet w] wp $wp ld $ld dev $dev]
}

# The DUT copy for ratio k: subckt folis__inv_1_pn<k>, pfet w = k x wn.
proc folis::pnsweep::dut_subckt {text file k} {
    set info [read_rc $text $file]
    set wn [dict get $info wn]
    set ld [dict get $info ld]
    set w [expr {$k * $wn}]
    set ad [expr {$w * $ld}]
    set pd [expr {2.0 * ($w + $ld)}]
    set name folis__inv_1_pn[tag $k]
    set out {}
    set seen 0
    foreach l [split $text \n] {
        if {[regexp {^\.subckt folis__inv_1 } $l]} {
            set l [regsub {^\.subckt folis__inv_1 } $l ".subckt $name "]
            incr seen
        } elseif {[regexp {^X\S*\s.*\ssky130_fd_pr__pfet_01v8\s} $l]} {
            foreach {p v} [list w $w ad $ad as $ad pd $pd ps $pd] {
                set l [regsub "(\\s)$p=\\S+" $l "\\1$p=[format %.6g $v]"]
            }
        }
        lappend out $l
    }
    if {$seen != 1} { error "$file: no '.subckt folis__inv_1' line" {} {FOLIS CANNOTRUN} }
    return [dict create name $name wp $w text [join $out \n]]
}

# The ngspice deck of one corner. cdict: process temp vdd. tran: 1 for the
# delay/energy chains (tt, ss), 0 for DC only (sf, fs).
proc folis::pnsweep::deck {corner cdict ratios rcfile dutfile tran} {
    variable t_start; variable t_ramp; variable t_delay
    set f [folis::spec pdp_frequency_hz]
    set T [expr {1.0 / $f}]
    set vdd [dict get $cdict vdd]
    set proc [dict get $cdict process]
    set dlo [dict get [folis::spec delay_points] from]
    set tlo [dict get [folis::spec transition_points] low]
    set thi [dict get [folis::spec transition_points] high]
    set models [folis::pdkfile libs.tech combined sky130.lib.spice]
    set L {}
    lappend L [title $corner $ratios]
    lappend L "* written by labs/lab1/pn_sweep.tcl"
    lappend L ".lib $models $proc"
    lappend L ".temp [dict get $cdict temp]"
    # gmin 1e-18 (tool-facts: the default inflates leakage). A run of this
    # deck with abstol=1e-16 added, and one integrating the second of two
    # periods, moved no figure by more than 0.01 %.
    lappend L ".option gmin=1e-18 noinit"
    lappend L ".include $rcfile"
    lappend L ".include $dutfile"
    lappend L "* port order: A VGND VNB VPB VPWR Y"
    lappend L "VSWL vswl 0 $vdd"
    lappend L "VA as 0 0"
    if {$tran} {
        set pw [expr {$T / 2.0 - $t_ramp}]
        lappend L "VDRV vdrv 0 $vdd"
        lappend L "VLD vld 0 $vdd"
        lappend L "VIN in 0 PULSE(0 $vdd [format %g $t_delay] [format %g $t_ramp] [format %g $t_ramp] [format %g $pw] [format %g $T])"
    }
    foreach k $ratios {
        set t [tag $k]
        set dut folis__inv_1_pn$t
        lappend L "* ratio $k/1"
        if {$tran} {
            lappend L "VDUT$t vdut$t 0 $vdd"
            lappend L "XDRV$t in 0 0 vdrv vdrv a$t folis__inv_1"
            lappend L "XDUT$t a$t 0 0 vdut$t vdut$t y$t $dut"
            foreach i {1 2 3 4} { lappend L "XLD${t}_$i y$t 0 0 vld vld ld${t}_$i folis__inv_1" }
        }
        lappend L "VSW$t vsw$t 0 $vdd"
        lappend L "XSW$t as 0 0 vsw$t vsw$t ys$t $dut"
        foreach i {1 2 3 4} { lappend L "XSL${t}_$i ys$t 0 0 vswl vswl sl${t}_$i folis__inv_1" }
    }
    lappend L ".control"
    lappend L "set num_threads=1"
    # DC: the ideal input at 0 then at VDD.
    foreach {state va} [list 0 0 1 $vdd] {
        lappend L "alter va dc=$va"
        lappend L "op"
        foreach k $ratios {
            set t [tag $k]
            lappend L "let vy = v(ys$t)" "let iy = i(vsw$t)"
            lappend L "echo FOLIS-MEAS vy_a$state.$k \$&vy" "echo FOLIS-MEAS idd_a$state.$k \$&iy"
        }
    }
    if {$tran} {
        set step [expr {$T / 2.0 / 4000.0}]
        set tend [expr {$t_start + $T}]
        lappend L "tran [format %g $step] [format %g $tend] 0 [format %g $step]"
        set vm [expr {$dlo * $vdd}]
        set v1 [expr {$tlo * $vdd}]
        set v2 [expr {$thi * $vdd}]
        foreach k $ratios {
            set t [tag $k]
            lappend L "meas tran tplh$t trig v(a$t) val=$vm fall=1 targ v(y$t) val=$vm rise=1"
            lappend L "meas tran tphl$t trig v(a$t) val=$vm rise=1 targ v(y$t) val=$vm fall=1"
            lappend L "meas tran tr$t trig v(y$t) val=$v1 rise=1 targ v(y$t) val=$v2 rise=1"
            lappend L "meas tran tf$t trig v(y$t) val=$v2 fall=1 targ v(y$t) val=$v1 fall=1"
            lappend L "meas tran tra$t trig v(a$t) val=$v1 rise=1 targ v(a$t) val=$v2 rise=1"
            lappend L "meas tran tfa$t trig v(a$t) val=$v2 fall=1 targ v(a$t) val=$v1 fall=1"
            lappend L "meas tran q$t integ i(vdut$t) from=[format %g $t_start] to=[format %g $tend]"
            foreach m {tplh tphl tr tf tra tfa q} {
                lappend L "echo FOLIS-MEAS $m.$k \$&$m$t"
            }
        }
    }
    lappend L "echo [folis::sentinel sim]"
    lappend L "quit"
    lappend L ".endc"
    lappend L ".end"
    return [join $L \n]\n
}

# The measures each session must print, by kind of session.
proc folis::pnsweep::names {tran} {
    set n {vy_a0 idd_a0 vy_a1 idd_a1}
    if {$tran} { lappend n tplh tphl tr tf tra tfa q }
    return $n
}

# A session's title, the deck's first line (ngspice echoes it on its
# "Circuit:" line; the log reader compares the two).
proc folis::pnsweep::title {corner ratios} {
    return "* Folis Lab 1 P/N sweep, corner $corner, ratios [join $ratios /]"
}

# The measure keys of one session: <name>.<ratio> for every name and ratio.
proc folis::pnsweep::keys {ratios tran} {
    set out {}
    foreach k $ratios { foreach name [names $tran] { lappend out $name.$k } }
    return $out
}

# Reads one session's log through the shared log reader
# (folis::ngspice::parse, then require). Returns a dict ratio -> name ->
# value. Could-not-run (error FOLIS CANNOTRUN, the reason naming LOG) on: no
# closing sentinel, or lines after it; a title that is not TITLE (the log of
# another corner's deck); a FOLIS-MEAS line that does not parse or names a
# key this session does not print; a measure missing, failed or not a
# number; an ngspice error line.
proc folis::pnsweep::parse_log {text title ratios tran log} {
    set keys [keys $ratios $tran]
    set meas [folis::ngspice::require [folis::ngspice::parse $text $log $keys $title] $log]
    set out {}
    foreach k $ratios {
        foreach name [names $tran] { dict set out $k $name [dict get $meas $name.$k] }
    }
    return $out
}

# Figures of one ratio from its measures (SI units in, report units out):
# tpLH, tpHL, tpd = (tpLH + tpHL) / 2, transitions in ns; energy per cycle
# E = -VDD x integral of i(VDUT) over one period, fJ; leakage
# P_leak = -VDD x (i(VSW) at A=0 + i(VSW) at A=VDD) / 2, pW; P_avg = E x f,
# nW; PDP = P_avg x tpd, aJ (nW x ns = 1e-18 J). VOL and VOH in % of VDD.
proc folis::pnsweep::figures {m vdd f tran what} {
    set r {}
    set vol [expr {100.0 * [dict get $m vy_a1] / $vdd}]
    set voh [expr {100.0 * [dict get $m vy_a0] / $vdd}]
    set leak [expr {-1e12 * $vdd * ([dict get $m idd_a0] + [dict get $m idd_a1]) / 2.0}]
    dict set r vol $vol
    dict set r voh $voh
    dict set r leak $leak
    if {$leak <= 0} { error "$what: leakage drawn from the DUT's supply is $leak pW, not positive" {} {FOLIS CANNOTRUN} }
    if {$tran} {
        foreach n {tplh tphl tr tf tra tfa} {
            set v [expr {1e9 * [dict get $m $n]}]
            if {$v <= 0} { error "$what: $n is $v ns, not positive" {} {FOLIS CANNOTRUN} }
            dict set r $n $v
        }
        set e [expr {-1e15 * $vdd * [dict get $m q]}]
        if {$e <= 0} { error "$what: energy per cycle is $e fJ, not positive" {} {FOLIS CANNOTRUN} }
        dict set r tpd [expr {([dict get $r tplh] + [dict get $r tphl]) / 2.0}]
        dict set r energy $e
        dict set r pavg [expr {$e * 1e-15 * $f * 1e9}]
        dict set r pdp [expr {[dict get $r pavg] * [dict get $r tpd]}]
    }
    return $r
}

# The ratio with the least PDP. rows: dict ratio -> figures (with pdp). A tie
# goes to the smaller ratio (the narrower pfet). Errors on an empty or
# non-numeric input.
proc folis::pnsweep::least_pdp {rows} {
    if {[dict size $rows] == 0} { error "least PDP of no ratio" {} {FOLIS CANNOTRUN} }
    set best {}
    dict for {k r} $rows {
        if {![dict exists $r pdp]} { error "ratio $k has no PDP" {} {FOLIS CANNOTRUN} }
        set p [num [dict get $r pdp] "PDP of ratio $k"]
        num $k "ratio"
        if {$best eq "" || $p < $bp || ($p == $bp && $k < $best)} {
            set best $k; set bp $p
        }
    }
    return $best
}

# §5.3: VOL <= vol_max_frac x VDD and VOH >= voh_min_frac x VDD (both in %).
proc folis::pnsweep::swing_ok {vol voh} {
    num $vol VOL; num $voh VOH
    set s [folis::spec swing]
    return [expr {$vol <= 100.0 * [dict get $s vol_max_frac] && $voh >= 100.0 * [dict get $s voh_min_frac]}]
}

# The least and the greatest of a list of numbers, as {min max}.
proc folis::pnsweep::range_of {values} {
    if {[llength $values] == 0} { error "range of no value" {} {FOLIS CANNOTRUN} }
    set lo {}; set hi {}
    foreach v $values {
        num $v "value"
        if {$lo eq "" || $v < $lo} { set lo $v }
        if {$hi eq "" || $v > $hi} { set hi $v }
    }
    return [list $lo $hi]
}

proc folis::pnsweep::fmt {v} {
    if {abs($v) >= 100} { return [format %.1f $v] }
    if {abs($v) >= 10} { return [format %.2f $v] }
    return [format %.4g $v]
}

proc folis::pnsweep::ratio_label {k} { return "$k/1" }

# The report's text. res: dict corner -> ratio -> figures; meta: dict.
proc folis::pnsweep::report {res meta ratios} {
    set f [folis::spec pdp_frequency_hz]
    set L {}
    lappend L "# Lab 1: P/N sweep of inv_1"
    lappend L ""
    lappend L "Folis library specification, §7: the P/N ratio of inv_1 swept with the"
    lappend L "FO4 load of §6, PDP at [format %g [expr {$f / 1e3}]] kHz, tt and ss; the DC swing of each"
    lappend L "ratio at every corner of §4. Every number below was written by the run."
    lappend L ""
    lappend L "- Command: `[dict get $meta command]`"
    lappend L "- Date: [dict get $meta date]; [dict get $meta ngspice]; models"
    lappend L "  `[dict get $meta models]`"
    lappend L "- Inverter under test: the C netlist (devices and parasitic capacitance) Magic extracts from"
    lappend L "  `cells/inv_1/folis__inv_1.mag` (nfet_01v8_lvt Wn = [dict get $meta wn] um, L = 0.15 um),"
    lappend L "  its pfet_01v8 set to Wp = k x Wn; its ad/as = Wp x Ld and pd/ps ="
    lappend L "  2 x (Wp + Ld), with Ld = [fmt [dict get $meta ld]] um the extracted pfet's ad/w. The"
    lappend L "  wiring capacitance is the reference layout's, not re-extracted for a wider pfet."
    lappend L "- Bench: ideal pulse (ramps [format %g [expr {$::folis::pnsweep::t_ramp * 1e9}]] ns, period [format %g [expr {1e6 / $f}]] us) -> inv_1 ->"
    lappend L "  DUT -> 4 x inv_1 (FO4), driver and loads the extracted inv_1 unchanged, on"
    lappend L "  supplies of their own. `.option gmin=1e-18`, maximum step 1/4000 of the half"
    lappend L "  period, one ngspice thread."
    lappend L "- Delay 50 % to 50 % from the DUT's input A to Y; transition 10 % to 90 %."
    lappend L "  tpd = (tpLH + tpHL) / 2."
    lappend L "- E/cycle: energy drawn from the DUT's supply alone over one period (one"
    lappend L "  rise, one fall, and the leakage between them); the driver's and loads'"
    lappend L "  energy is not included. P_avg = E/cycle x f. PDP = P_avg x tpd"
    lappend L "  (nW x ns = aJ)."
    lappend L "- Leakage: DC power from the DUT's supply, mean of input A = 0 and A = VDD,"
    lappend L "  input from an ideal source, FO4 load on Y."
    foreach corner [dict keys $res] {
        set cd [folis::spec corners $corner]
        set first [dict get $res $corner [lindex $ratios 0]]
        if {![dict exists $first pdp]} continue
        lappend L ""
        lappend L "## Corner $corner ([dict get $cd process], [dict get $cd temp] C, VDD [dict get $cd vdd] V)"
        lappend L ""
        lappend L "| P/N | Wp (um) | tpLH (ns) | tpHL (ns) | tpd (ns) | tr Y (ns) | tf Y (ns) | E/cycle (fJ) | leakage (pW) | P_avg (nW) | PDP (aJ) |"
        lappend L "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
        set rows [dict get $res $corner]
        set amin {}; set amax {}
        foreach k $ratios {
            set r [dict get $rows $k]
            set row [list [ratio_label $k] [format %.4g [expr {$k * [dict get $meta wn]}]]]
            foreach n {tplh tphl tpd tr tf energy leak pavg pdp} { lappend row [fmt [dict get $r $n]] }
            lappend L "| [join $row { | }] |"
            foreach n {tra tfa} { lappend amin [dict get $r $n] }
        }
        set b [least_pdp $rows]
        lappend L ""
        lappend L "Least PDP at $corner: P/N [ratio_label $b] ([fmt [dict get $rows $b pdp]] aJ)."
        lassign [range_of $amin] lo hi
        lappend L "Input A's transitions (10-90 %, from the driver inv_1), over all ratios: [fmt $lo] to [fmt $hi] ns."
    }
    set sw [folis::spec swing]
    lappend L ""
    lappend L "## Swing (DC, VOL and VOH in % of VDD)"
    lappend L ""
    lappend L "Input from an ideal source at 0 and at VDD, FO4 load on Y. §5.3's limits:"
    lappend L "VOL <= [expr {100 * [dict get $sw vol_max_frac]}] %, VOH >= [expr {100 * [dict get $sw voh_min_frac]}] %."
    lappend L ""
    set corners [dict keys $res]
    set losers {}
    set h "| P/N |"
    set d "| --- |"
    foreach c $corners { append h " $c VOL | $c VOH |"; append d " --- | --- |" }
    append h " loses swing at |"; append d " --- |"
    lappend L $h $d
    foreach k $ratios {
        set row [list [ratio_label $k]]
        set lost {}
        foreach c $corners {
            set r [dict get $res $c $k]
            lappend row [format %.3g [dict get $r vol]] [format %.5g [dict get $r voh]]
            if {![swing_ok [dict get $r vol] [dict get $r voh]]} { lappend lost $c }
        }
        lappend row [expr {[llength $lost] ? [join $lost {, }] : "none"}]
        lappend L "| [join $row { | }] |"
        if {[llength $lost]} { lappend losers "[ratio_label $k] at [join $lost {, }]" }
    }
    lappend L ""
    if {[llength $losers]} {
        lappend L "Ratios that lose swing: [join $losers {; }]."
    } else {
        lappend L "Ratios that lose swing: none, at any of [join $corners {, }]."
    }
    return [join $L \n]\n
}

# Reads a report back. Returns a dict: tables (corner -> ratio -> column
# header -> cell, in file order), least (corner -> ratio named on its "Least
# PDP" line), swing (ratio -> column header -> cell) and swing_corners.
# Errors name the file and the line.
proc folis::pnsweep::parse_report {file} {
    set text [folis::readfile $file]
    set out [dict create tables {} least {} swing {} swing_corners {}]
    set sec {}
    set hdr {}
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[regexp {^## Corner (\S+)} $l -> c]} {
            set sec [list corner $c]; set hdr {}
            dict set out tables $c {}
            continue
        }
        if {[regexp {^## Swing} $l]} { set sec swing; set hdr {}; continue }
        if {[regexp {^## } $l]} { set sec {}; set hdr {}; continue }
        if {[regexp {^Least PDP at (\S+): P/N (\S+)/1 } $l -> c k]} { dict set out least $c $k; continue }
        if {![string match "|*" $l]} continue
        set cells {}
        foreach c [lrange [split [string trim [string trim $l] |] |] 0 end] { lappend cells [string trim $c] }
        if {[lindex $cells 0] eq "P/N"} {
            set hdr $cells
            if {$sec eq "swing"} {
                foreach c $cells { if {[regexp {^(\S+) VOL$} $c -> cn]} { dict lappend out swing_corners $cn } }
            }
            continue
        }
        if {[string match ---* [lindex $cells 0]]} continue
        if {![regexp {^(\S+)/1$} [lindex $cells 0] -> k]} {
            error "$file line $n: a table row whose first cell is not a ratio k/1: $l"
        }
        if {$sec eq "" || $hdr eq ""} { error "$file line $n: a table row outside a corner or swing table: $l" }
        if {[llength $cells] != [llength $hdr]} {
            error "$file line $n: [llength $cells] cells under [llength $hdr] headers: $l"
        }
        set row {}
        foreach h [lrange $hdr 1 end] c [lrange $cells 1 end] {
            if {$h ne "loses swing at" && ![string is double -strict $c]} {
                error "$file line $n: column '$h' holds '$c', not a number"
            }
            dict set row $h $c
        }
        if {$sec eq "swing"} {
            if {[dict exists $out swing $k]} { error "$file line $n: ratio $k twice in the swing table" }
            dict set out swing $k $row
        } else {
            set c [lindex $sec 1]
            if {[dict exists $out tables $c $k]} { error "$file line $n: ratio $k twice in the $c table" }
            dict set out tables $c $k $row
        }
    }
    return $out
}

# Checks a report against the specification: a table for each library
# corner (tt, ss) whose ratios are exactly lab1_pn_ratios, in order; its
# "Least PDP" line naming the least of its PDP column; a swing table of the
# same ratios with every corner of §4. Returns the parsed report; errors name
# the file and what is wrong.
proc folis::pnsweep::check_report {file} {
    set r [parse_report $file]
    set ratios [folis::spec lab1_pn_ratios]
    foreach c [folis::corners liberty] {
        if {![dict exists $r tables $c]} { error "$file: no table for corner $c" }
        set got [dict keys [dict get $r tables $c]]
        if {$got ne $ratios} { error "$file: corner $c has ratios {$got}, the specification's are {$ratios}" }
        set rows {}
        dict for {k row} [dict get $r tables $c] {
            if {![dict exists $row {PDP (aJ)}]} { error "$file: corner $c has no PDP (aJ) column" }
            dict set rows $k [dict create pdp [dict get $row {PDP (aJ)}]]
        }
        if {![dict exists $r least $c]} { error "$file: no 'Least PDP at $c' line" }
        set want [least_pdp $rows]
        if {[dict get $r least $c] ne $want} {
            error "$file: 'Least PDP at $c' names [dict get $r least $c]/1, the table's least PDP is at $want/1"
        }
    }
    set got [dict keys [dict get $r swing]]
    if {$got ne $ratios} { error "$file: the swing table has ratios {$got}, the specification's are {$ratios}" }
    if {[dict get $r swing_corners] ne [folis::corners swing]} {
        error "$file: the swing table has corners {[dict get $r swing_corners]}, want {[folis::corners swing]}"
    }
    return $r
}

# Options: -report FILE (default reports/lab1_pn_sweep.md under the root).
proc folis::pnsweep::main {args} {
    set root [root]
    set rep [file join $root reports lab1_pn_sweep.md]
    if {[llength $args] % 2} { folis::usage_error "option [lindex $args end] has no value" }
    foreach {o v} $args {
        switch -- $o {
            -report { set rep [file normalize $v] }
            default { folis::usage_error "unknown option '$o' (options: -report FILE)" }
        }
    }
    set ratios [folis::spec lab1_pn_ratios]
    foreach k $ratios {
        if {![string is double -strict $k] || $k <= 0} {
            error "values.tcl: lab1_pn_ratios holds '$k', not a positive number" {} {FOLIS CANNOTRUN}
        }
    }
    set f [folis::spec pdp_frequency_hz]
    set out [folis::mkrundir lab1_pn_sweep]
    set nets [folis::extract::run folis__inv_1 [file join $root cells inv_1] [file join $out ext]]
    set rcfile [dict get $nets c]
    set rctext [folis::readfile $rcfile]
    set info [read_rc $rctext $rcfile]
    set duts {}
    foreach k $ratios { lappend duts [dict get [dut_subckt $rctext $rcfile $k] text] }
    set dutfile [folis::writefile [file join $out duts.spice] "* DUT copies of folis__inv_1, pfet w = k x Wn\n[join $duts \n]\n"]
    set corners [folis::corners swing]
    set jobs {}
    set kinds {}
    foreach c $corners {
        set cd [folis::spec corners $c]
        set p [dict get $cd process]
        set tran [expr {"liberty" in [dict get $cd use]}]
        dict set kinds $c [list $p $tran $cd]
        set deck [folis::writefile [file join $out $c.sp] [deck $c $cd $ratios $rcfile $dutfile $tran]]
        lappend jobs [list $p $deck [file join $out $c.ngspice.log]]
    }
    puts "pn_sweep: ngspice on [llength $jobs] corners (two at a time), decks and logs in $out"
    # The one session runner (folis::ngspice::run): two at a time, one
    # thread each, under `timeout`, ended on an interrupt.
    set logs {}
    set runs [lmap j $jobs {dict create deck [lindex $j 1] log [lindex $j 2]}]
    foreach j $jobs r [folis::ngspice::run $runs 2] {
        lassign $r st text
        if {$st ne "ok"} { error "[lindex $j 2]: $text" {} {FOLIS CANNOTRUN} }
        dict set logs [lindex $j 0] $text
    }
    set res {}
    foreach c $corners {
        lassign [dict get $kinds $c] p tran cd
        set m [parse_log [dict get $logs $p] [title $c $ratios] $ratios $tran [file join $out $c.ngspice.log]]
        foreach k $ratios {
            dict set res $c $k [figures [dict get $m $k] [dict get $cd vdd] $f $tran "$c ratio $k"]
        }
    }
    set ngv [lindex [regexp -inline {ngspice-\d+\S*} [exec [folis::tool ngspice] -v]] 0]
    set meta [dict create command [string trim "tclsh labs/lab1/pn_sweep.tcl $args"] \
        date [clock format [clock seconds] -format %Y-%m-%d] \
        ngspice $ngv models "\$PDK_ROOT/\$PDK/libs.tech/combined/sky130.lib.spice ($::env(PDK))" \
        wn [dict get $info wn] ld [dict get $info ld]]
    set text [report $res $meta $ratios]
    folis::writefile $rep $text
    foreach l [split $text \n] { if {[string match "Least PDP*" $l] || [string match "Ratios that lose*" $l]} { puts "pn_sweep: $l" } }
    puts "pn_sweep: wrote $rep"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [folis::pnsweep::root] lib]
    package require folis
    folis::script_main pn_sweep {folis::pnsweep::main {*}$::argv}
}
