# tests/bench/cell_sim.tcl -- the deck (tests/bench/cell.sp.in filled) and
# the one ngspice session of bench::cell (cell.tcl): the input vectors
# (leakage, output levels), each measured arc at its points (both input
# edges), and with -fo4 1 each arc in the FO4 circuit.

# The circuits of the deck: the tables' circuit, one FO4 copy per input,
# the window-sizing inverters.
proc bench::cell::circuits {cell ports inv iports inputs outputs fo4 vdd} {
    set map [supplies vpwr vgnd]
    set tl {}
    foreach p $inputs {
        set n [string tolower $p]
        lappend tl "VIN_$n in_$n 0 PULSE(0 0 1 1 1 1 2)"
        dict set map $p in_$n
    }
    foreach o $outputs {
        set n [string tolower $o]
        dict set map $o out_$n
    }
    lappend tl [inst DUT $cell $ports $map]
    foreach o $outputs { lappend tl "CL_[string tolower $o] out_[string tolower $o] 0 1f" }
    set fl {}
    if {$fo4} {
        set c 0
        foreach rel $inputs {
            incr c
            set map [supplies fvpwr$c 0]
            lappend fl "* copy $c: $rel driven" "VF$c f${c}_0 0 PULSE(0 0 1 1 1 1 2)" "VFP$c fvpwr$c 0 [g $vdd]"
            lappend fl [inst F${c}A $inv $iports [dict merge [supplies fvdd 0] [dict create A f${c}_0 Y f${c}_1]]]
            lappend fl [inst F${c}B $inv $iports [dict merge [supplies fvdd 0] [dict create A f${c}_1 Y fa$c]]]
            dict set map $rel fa$c
            foreach p $inputs {
                if {$p eq $rel} continue
                set n [string tolower $p]
                lappend fl "VFS${c}_$n fs${c}_$n 0 PULSE(0 0 1 1 1 1 2)"
                dict set map $p fs${c}_$n
            }
            foreach o $outputs { dict set map $o fy${c}_[string tolower $o] }
            lappend fl [inst FD$c $cell $ports $map]
            foreach o $outputs {
                set n [string tolower $o]
                foreach i {1 2 3 4} {
                    lappend fl [inst FL${c}_${n}_$i $inv $iports [dict merge [supplies fvdd 0] [dict create A fy${c}_$n Y fl${c}_${n}_$i]]]
                }
            }
        }
    }
    set sl [list [inst CP $inv $iports [dict merge [supplies cvdd 0] [dict create A 0 Y cp]]] \
                 [inst CN $inv $iports [dict merge [supplies cvdd 0] [dict create A cvdd Y cn]]]]
    return [list [join $tl \n] [join $fl \n] [join $sl \n]]
}

proc bench::cell::g {x} { return [format %.6g $x] }

# An alter line holding source SRC at DC level V.
proc bench::cell::dc {src v} { return "alter @$src\[pulse\] = \[ $v $v 1 1 1 1 2 \]" }

# The STATE block's values for input vector VEC (state key S).
proc bench::cell::state_vars {s vec inputs outputs fo4 vdd} {
    set al {}
    foreach p $inputs { lappend al [dc vin_[string tolower $p] [g [expr {[dict get $vec $p] * $vdd}]]] }
    set lets {}
    set pr {}
    foreach o $outputs {
        lappend lets "let lv_${s}_[string tolower $o] = v(out_[string tolower $o])"
        lappend pr lv_${s}_[string tolower $o]
    }
    if {$fo4} {
        set c 0
        foreach rel $inputs {
            incr c
            # fa follows f_0 through two inverters.
            lappend al [dc vf$c [g [expr {[dict get $vec $rel] * $vdd}]]]
            foreach p $inputs {
                if {$p ne $rel} { lappend al [dc vfs${c}_[string tolower $p] [g [expr {[dict get $vec $p] * $vdd}]]] }
            }
            lappend lets "let fleak_${c}_$s = -i(vfp$c)"
            lappend pr fleak_${c}_$s
        }
    }
    lappend lets "print leak_$s [join $pr]"
    return [dict create S $s ALTERS [join $al \n] STATE_LETS [join $lets \n]]
}

# The values of a POINT or FO4 block that depend on the arc: its output's
# direction and thresholds for each input edge, and the side inputs' alters
# (PREFIX vin_ for the tables' sources, vfsC_ for FO4 copy C's).
proc bench::cell::arc_vars {arc a th vdd prefix} {
    set out [string tolower [dict get $arc pin]]
    set rel [string tolower [dict get $arc related]]
    set al {}
    dict for {p v} [dict get $arc side] { lappend al [dc $prefix[string tolower $p] [g [expr {$v * $vdd}]]] }
    set rise [dict create DIR rises STOP "> [g [expr {$vdd*0.9995}]]" VOUT [g [expr {$vdd*[dict get $th output_rise]}]] \
        VT0 [g [expr {$vdd*[dict get $th slew_lower_rise]}]] VT1 [g [expr {$vdd*[dict get $th slew_upper_rise]}]]]
    set fall [dict create DIR falls STOP "< [g [expr {$vdd*0.0005}]]" VOUT [g [expr {$vdd*[dict get $th output_fall]}]] \
        VT0 [g [expr {$vdd*[dict get $th slew_upper_fall]}]] VT1 [g [expr {$vdd*[dict get $th slew_lower_fall]}]]]
    # Input falling: the output rises on a negative-unate arc.
    if {[dict get $arc esense] eq "negative_unate"} { set ef $rise; set er $fall } else { set ef $fall; set er $rise }
    set v [dict create A $a LABEL [dict get $arc label] OUT $out REL $rel SIDE_ALTERS [join $al \n]]
    dict for {k x} $ef { dict set v ${k}_F $x }
    dict for {k x} $er { dict set v ${k}_R $x }
    dict set v DIR_F [dict get $ef DIR]
    return $v
}

# The blocks of TEXT: head, then each NAME-BEGIN .. NAME-END block and the
# text between them, as a dict head STATE POINT FO4 mid1 mid2 tail.
proc bench::cell::blocks {text tpl} {
    set re {^(.*)\*STATE-BEGIN\n(.*)\*STATE-END\n(.*)\*POINT-BEGIN\n(.*)\*POINT-END\n(.*)\*FO4-BEGIN\n(.*)\*FO4-END\n(.*)$}
    if {![regexp $re $text -> head st m1 pt m2 fo tail]} {
        error "$tpl: no *STATE-, *POINT- and *FO4- BEGIN/END blocks in that order" {} {FOLIS CANNOTRUN}
    }
    return [dict create head $head STATE $st mid1 $m1 POINT $pt mid2 $m2 FO4 $fo tail $tail]
}

# The load netlist's include line; a load that defines the cell under test's
# own name (another inv_1 as the load of inv_1) goes in as a copy with its
# .subckt renamed. Returns {LINE INVNAME}.
proc bench::cell::load_include {netlist load inv cell outdir} {
    if {$load eq $netlist} { return [list "* (the inverter is in the cell's netlist)" $inv] }
    if {$inv ne $cell} { return [list ".include \"$load\"" $inv] }
    set new ${inv}_benchload
    set text [folis::readfile $load]
    set n [regsub -all -line -nocase "^(\\.subckt\\s+|\\.ends\\s+)${inv}(\\s|\$)" $text "\\1$new\\2" text]
    if {$n == 0} { error "$load: no .subckt $inv line" {} {FOLIS CANNOTRUN} }
    set f [folis::writefile [file join $outdir $new.spice] $text]
    return [list ".include \"$f\"" $new]
}

# The ideal ramps of a point: {t0 T fall TF rise TR} in s, from its input
# transition (the Liberty's slew thresholds and derate: the ramp runs rail
# to rail).
proc bench::cell::ramps {p th ns} {
    set sl [expr {[dict get $p slew] * $ns / [dict get $th slew_derate]}]
    set trf [expr {$sl / ([dict get $th slew_upper_fall] - [dict get $th slew_lower_fall])}]
    set trr [expr {$sl / ([dict get $th slew_upper_rise] - [dict get $th slew_lower_rise])}]
    return [dict create t0 [expr {max($trf, $trr) / 10.0}] fall $trf rise $trr]
}

# Runs the session (options in the header of cell.tcl). M gives the
# thresholds and units (bench::spec_model for FO4 figures alone). Returns
# the raw measures (SI) with: vdd log inputs outputs states {S VEC ..}
# arcs {KEY {a INDEX arc ARC ramps {K {t0 fall rise}}}} copies {PIN C}.
proc bench::cell::simulate {netlist corner m plan outdir args} {
    variable dir
    set o [dict merge [dict create -load {} -inv [folis::cellname inv_1] -stepdiv 200 -fo4 0 -tables 1 \
        -name bench_[dict get $plan cell] -arcs {} -prepare 0] $args]
    set cell [dict get $plan cell]
    set cd [folis::spec corners $corner]
    set vdd [dict get $cd vdd]
    set th [dict get $m thresholds]
    set ns [expr {[dict get $m units time_ns] * 1e-9}]
    set pf [expr {[dict get $m units cap_pF] * 1e-12}]
    set netlist [file normalize $netlist]
    set load [expr {[dict get $o -load] eq "" ? $netlist : [file normalize [dict get $o -load]]}]
    set inputs [dict get $plan inputs]
    set outputs [dict get $plan outputs]
    file mkdir $outdir
    lassign [load_include $netlist $load [dict get $o -inv] $cell $outdir] linc inv
    set iload [expr {$inv eq [dict get $o -inv] ? $load : [file join $outdir $inv.spice]}]
    lassign [circuits $cell [ports $netlist $cell] $inv [ports $iload $inv] $inputs $outputs [dict get $o -fo4] $vdd] tc fc sc
    set tpl [file join $dir cell.sp.in]
    set b [blocks [folis::readfile $tpl] $tpl]
    set base [dict create CORNER $corner MODELS [folis::pdkfile libs.tech combined sky130.lib.spice] \
        PROCESS [dict get $cd process] TEMP [dict get $cd temp] NETLIST $netlist LOADFILE $load LOADINCLUDE $linc \
        DUT $cell INV $inv VDD [g $vdd] VHALF [g [expr {$vdd/2}]] STEPDIV [dict get $o -stepdiv] \
        TABLE_CIRCUIT $tc FO4_CIRCUIT [expr {[dict get $o -fo4] ? $fc : "* (no FO4 circuit in this session)"}] SIZING_CIRCUIT $sc \
        VIN_F [g [expr {$vdd*[dict get $th input_fall]}]] VIN_R [g [expr {$vdd*[dict get $th input_rise]}]] \
        VLO_R [g [expr {$vdd*[dict get $th slew_lower_rise]}]] VHI_R [g [expr {$vdd*[dict get $th slew_upper_rise]}]] \
        VLO_F [g [expr {$vdd*[dict get $th slew_lower_fall]}]] VHI_F [g [expr {$vdd*[dict get $th slew_upper_fall]}]]]
    set deck [bench::fill [dict get $b head] $base]
    set states {}
    foreach vec [bench::bf::vectors $inputs] {
        set s [join [dict values $vec] ""]
        dict set states $s $vec
        append deck [bench::fill [dict get $b STATE] [dict merge $base [state_vars $s $vec $inputs $outputs [dict get $o -fo4] $vdd]]]
    }
    append deck [bench::fill [dict get $b mid1] $base]
    set arcs {}
    set a 0
    dict for {key arc} [measured $plan] {
        if {[llength [dict get $o -arcs]] && $key ni [dict get $o -arcs]} continue
        incr a
        dict set arcs $key [dict create a $a arc $arc ramps {}]
        if {![dict get $o -tables]} continue
        set av [arc_vars $arc $a $th $vdd vin_]
        foreach p [dict get $arc points] {
            set r [ramps $p $th $ns]
            dict set arcs $key ramps [dict get $p k] $r
            set t0 [dict get $r t0]
            append deck [bench::fill [dict get $b POINT] [dict merge $base $av [dict create K [dict get $p k] \
                LOAD [g [expr {[dict get $p load] * $pf}]] TRAMP_F [g [dict get $r fall]] TRAMP_R [g [dict get $r rise]] \
                T0 [g $t0] TEND_F [g [expr {$t0 + [dict get $r fall]}]] TEND_R [g [expr {$t0 + [dict get $r rise]}]]]]]
        }
    }
    append deck [bench::fill [dict get $b mid2] $base]
    set copies {}
    set c 0
    foreach p $inputs { dict set copies $p [incr c] }
    if {[dict get $o -fo4]} {
        dict for {key d} $arcs {
            set arc [dict get $d arc]
            set c [dict get $copies [dict get $arc related]]
            set av [arc_vars $arc [dict get $d a] $th $vdd vfs${c}_]
            append deck [bench::fill [dict get $b FO4] [dict merge $base $av [dict create C $c]]]
        }
    }
    append deck [bench::fill [dict get $b tail] $base]
    set name [dict get $o -name]
    set deckf [folis::writefile [file join $outdir ${name}_$corner.sp] $deck]
    set log [file join $outdir ${name}_$corner.log]
    set ctx [dict create deck $deckf log $log vdd $vdd inputs $inputs outputs $outputs states $states \
        arcs $arcs copies $copies fo4 [dict get $o -fo4] thresholds $th units [dict get $m units]]
    if {[dict get $o -prepare]} { return $ctx }
    set out [folis::run $log [list [folis::tool ngspice] -b $deckf] -timeout 900]
    return [finish $ctx $out]
}

# The raw measures of a session prepared by simulate -prepare 1 (CTX), from
# its log's text OUT.
proc bench::cell::finish {ctx out} {
    set log [dict get $ctx log]
    folis::require_sentinel $out bench $log
    set raw [bench::parse $out $log]
    dict set raw errors [run_errors [dict get $raw errors] $log]
    return [dict merge $raw [dict remove $ctx deck]]
}

# The error lines of a session: a failed measure is kept (the figure it
# would give is missing, and the check that needs it fails, naming it); any
# other error (a missing model, a failed analysis) is could-not-run.
proc bench::cell::run_errors {errors log} {
    set keep {}
    foreach e $errors {
        if {[regexp -nocase {meas.*failed|failed!} $e]} { lappend keep $e; continue }
        error "bench: ngspice reported errors in $log: $e" {} {FOLIS CANNOTRUN}
    }
    return $keep
}
