# deck.sp.tcl -- writes the ngspice deck of one cell at one corner
# (Folis library specification, §5.3, §5.5, §6). Sourced by
# folis::spice::make_deck with the dict p (see characterise); its value is
# {DECK-TEXT KEYS}, KEYS being every measure key the deck prints.
#
# Benches, all in one netlist and one session (one thread):
#  S  swing: one copy of the cell, its inputs ideal sources, each output
#     driving four inputs of the extracted folis__inv_1 (§6 load); for each
#     input vector, `alter` then `op` gives VOL/VOH and, from the cell's own
#     VPWR source, the leakage of that input state.
#  F  FO4 (-full 1 or fo4): the cell with every input driven by its own
#     chain, ideal ramp -> inv_1 -> driver inv_1 (the driver's only load is
#     the cell: §6, "the input driven by the library's own inv_1"), each
#     output driving four inv_1 inputs. For each bench (an arc and a side
#     vector, folis::spice::benches_of) the related input's ramp pulses and
#     the side inputs' sources hold their values. The first bench's ramp
#     current (a 0 V source in series) gives the inv_1 input capacitance
#     Cinv, the unit of the NLDM loads (FO1..FO16 = 1..16 x Cinv).
#  N  NLDM (-full 1): the cell with an ideal source on every input and a
#     lumped capacitor on every output, its own VPWR source; for each bench
#     the related input's source ramps and the side inputs' hold their
#     values (spice/nldm.sp.tcl). With -full fo4 the bench is in the
#     netlist too, idle (see "full" and "fo4" below).
# The control section runs: one op per vector; per bench a scale run (2 ms
# half periods, 4 us largest step) that gives the order of the delays, a
# coarse FO4 transient (half periods of 10 x its delays and transitions, at
# least 20 us, largest step 1/500 of that: 20 us and 40 ns for Folis's
# cells) that sets its FO4 windows and step, and its two FO4 transients,
# one per input edge, each from the DC state (spice/edges.sp.tcl; -full fo4
# ends here); then per bench the NLDM runs of spice/nldm.sp.tcl, every
# measured point again two transients from the DC state. Each window (the
# input edge and the output's settling after it) comes from the delays and
# transitions already measured, its maximum step is about 1/10 of the
# shortest edge in it (1/8 to 1/40 in the slew-range runs, 1/25 in the FO4
# runs; test_spice's tt_step_halved_agrees halves it and compares
# cell_rise, cell_fall, the transitions and rise_power within 1 %; it
# leaves fall_power out), and the output is checked (in Tcl) to have
# settled at the end of each window.
#
# Energies: the charge drawn from the cell's VPWR source over a window, less
# the DC leakage of the vector it ends in times the window, times VDD.
# Internal energy (Liberty rise_power/fall_power) is that energy less
# C_load x VDD^2 when the output rises (the energy drawn to charge the load),
# and the energy itself when it falls.
# Pin capacitance: the charge the ideal source gives the related pin over an
# input edge / VDD, at the middle slew and the FO4-sized
# load (1 x Cinv ... 16 x Cinv: index 3 is 4 x Cinv).

namespace eval ::folis::spice::deck {}
source [file join [file dirname [info script]] edges.sp.tcl]

# An instance line: X<iname> with the nets of MAP in the .subckt's port order.
proc ::folis::spice::deck::inst {iname ports cell map} {
    set nets {}
    foreach pt $ports {
        if {![dict exists $map $pt]} { error "deck: no net for port $pt of $cell ($iname)" }
        lappend nets [dict get $map $pt]
    }
    return "X$iname [join $nets] $cell"
}

# The first slew index over the arc's fastest FO1 output transition (§6).
proc ::folis::spice::deck::first_fraction {} { return 0.5 }

# Index of vector VEC in the list of every vector of INPUTS.
proc ::folis::spice::deck::vindex {inputs vec} {
    set k 0
    foreach v [folis::bool::vectors $inputs] {
        if {$v eq $vec} { return $k }
        incr k
    }
    error "deck: vector $vec not found"
}

set info  [dict get $p info]
set linfo [dict get $p linfo]
set name  [dict get $p name]
set inv   [dict get $p inv]
set vdd   [dict get $p vdd]
set ports [dict get $info ports]
set lports [dict get $linfo ports]
set inputs [dict get $info inputs]
set outputs [dict get $info outputs]
set dp [folis::spec delay_points]
set tp [folis::spec transition_points]
set vmid [expr {[dict get $dp from] * $vdd}]
set vlo  [expr {[dict get $tp low] * $vdd}]
set vhi  [expr {[dict get $tp high] * $vdd}]
set fan  [folis::spec load fanout]
# Steps per shortest edge, scaled by -steps (1: the default).
set steps [dict get $p steps]

set n {}   ;# netlist lines
set c {}   ;# control lines
set keys {}
# Copies vector VEC into shell variable VAR (survives `destroy all`).
proc ::folis::spice::deck::keep {var vec} {
    upvar c c
    lappend c "set $var = \"\$&$vec\""
}
proc ::folis::spice::deck::echo_meas {key vec} {
    upvar c c keys keys
    lappend c "echo \"FOLIS-MEAS $key \$&$vec\""
    lappend keys $key
}

lappend n "* Folis characterisation deck: $name at [dict get $p corner] (folis::spice::characterise, spice/deck.sp.tcl)"
lappend n ".lib [dict get $p models] [dict get $p process]"
lappend n ".include [dict get $p netlist]"
if {[dict get $p load] ne [dict get $p netlist]} { lappend n ".include [dict get $p load]" }
lappend n ".temp [dict get $p temp]"
lappend n "* gmin 1e-18: the default 1e-12 S inflates subthreshold leakage (tool-facts)."
lappend n ".option gmin=1e-18 abstol=1e-15"
lappend n "Vl vl 0 $vdd"
lappend n "Vhi hi 0 $vdd"

# Four inv_1 inputs on NET, instances named PREFIX_1..4, powered from vl.
proc ::folis::spice::deck::fo_load {prefix net count} {
    upvar n n lports lports inv inv
    for {set i 1} {$i <= $count} {incr i} {
        lappend n [inst ${prefix}_$i $lports $inv [dict create A $net VGND 0 VNB 0 VPB vl VPWR vl Y ${prefix}_${i}y]]
    }
}

# ---- S: swing and leakage
lappend n "* S: the cell with every output driving the FO$fan load; its inputs are"
lappend n "* ideal sources set to each input vector in turn (alter, then op)."
set map [dict create VGND 0 VNB 0 VPB vss VPWR vss]
foreach i $inputs { dict set map $i sin_[string tolower $i]; lappend n "Vsi_[string tolower $i] sin_[string tolower $i] 0 0" }
foreach o $outputs { dict set map $o s_[string tolower $o] }
lappend n "Vss vss 0 $vdd"
lappend n [inst S $ports $name $map]
foreach o $outputs { fo_load S_[string tolower $o] s_[string tolower $o] $fan }
lappend c "set num_threads=1"
set k 0
foreach vec [folis::bool::vectors $inputs] {
    dict for {pin v} $vec { lappend c "alter vsi_[string tolower $pin] = [expr {$v ? $vdd : 0}]" }
    lappend c "op"
    foreach o $outputs {
        set lo [string tolower $o]
        lappend c "let m_sw_${k}_$lo = v(s_$lo)"
        echo_meas swing.$k.$lo m_sw_${k}_$lo
    }
    lappend c "let m_lk_$k = -i(vss)"
    echo_meas leak.$k m_lk_$k
    keep s_lk_$k m_lk_$k
    lappend c "destroy all"
    incr k
}

# Edge words of ngspice .meas for a rising (1) or falling (0) signal.
proc ::folis::spice::deck::edge {r} { return [expr {$r ? "RISE=1" : "FALL=1"}] }

# Delay and transition measures of one transient. IN rises in the first half
# period when RISE1 is 1. Output edge of half period h: out_rises(h).
# Returns the measure vector names {d1 d2 t1 t2}.
proc ::folis::spice::deck::edge_meas {pre in out outrise1} {
    upvar c c vmid vmid vlo vlo vhi vhi
    set names {}
    foreach h {1 2} {
        set inr [expr {$h == 1}]
        set outr [expr {$h == 1 ? $outrise1 : !$outrise1}]
        lappend c "meas tran ${pre}_d$h TRIG v($in) VAL=$vmid [edge $inr] TARG v($out) VAL=$vmid [edge $outr]"
        if {$outr} {
            lappend c "meas tran ${pre}_t$h TRIG v($out) VAL=$vlo RISE=1 TARG v($out) VAL=$vhi RISE=1"
        } else {
            lappend c "meas tran ${pre}_t$h TRIG v($out) VAL=$vhi FALL=1 TARG v($out) VAL=$vlo FALL=1"
        }
    }
}

# ngspice lines that set vector MIN to the smaller and MAX to the greater
# of vectors A and B.
proc ::folis::spice::deck::minmax_lines {a b min max} {
    return [list "if $a < $b" "  let $min = $a" "  let $max = $b" "else" \
        "  let $min = $b" "  let $max = $a" "end"]
}


# Alters PWL source SRC to a low-high-low pulse: edges at $s_<pre>_t1 and
# $s_<pre>_t2, each taking $s_<pre>_r; stop at $s_<pre>_ts.
proc ::folis::spice::deck::pulse_times {pre t1 r h tmax} {
    upvar c c
    lappend c "let k_t1 = $t1"
    lappend c "let k_r = $r"
    lappend c "let k_h = $h"
    lappend c "let k_t1r = k_t1 + k_r"
    lappend c "let k_t2 = k_t1 + k_h"
    lappend c "let k_t2r = k_t2 + k_r"
    lappend c "let k_ts = k_t2 + k_h"
    lappend c "let k_tmax = $tmax"
    # te: the end of the second half period for .meas, a little before the
    # stop time (a FIND at the last time point can fail).
    lappend c "let k_te = k_ts - k_h / 1000"
    lappend c "let k_h2 = k_te - k_t2"
    foreach v {t1 t1r t2 t2r ts te tmax h h2} { keep s_${pre}_$v k_$v }
}
proc ::folis::spice::deck::alter_pwl {src pre} {
    upvar c c vdd vdd
    lappend c "alter @$src\[pwl\] = \[ 0 0 \$s_${pre}_t1 0 \$s_${pre}_t1r $vdd \$s_${pre}_t2 $vdd \$s_${pre}_t2r 0 \]"
}
proc ::folis::spice::deck::tran {pre} {
    upvar c c
    lappend c "tran \$s_${pre}_tmax \$s_${pre}_ts 0 \$s_${pre}_tmax"
}

# Sets PWL source SRC to the constant V (volts) for a whole run.
proc ::folis::spice::deck::alter_const {src v} {
    upvar c c
    lappend c "alter @$src\[pwl\] = \[ 0 $v 1e-9 $v 2e-9 $v 3e-9 $v 4e-9 $v 5e-9 $v \]"
}

# The indices (in the S bench's vectors) of the input vectors that bench
# BENCH's cell holds at the end of half period 1 (its related pin at 1) and
# of half period 2 (at 0).
proc ::folis::spice::deck::bench_vectors {bench inputs} {
    set out {}
    foreach r {1 0} {
        set v [dict merge [dict get $bench side] [list [dict get $bench related] $r]]
        lappend out [vindex $inputs [dict create {*}[concat {*}[lmap i $inputs {list $i [dict get $v $i]}]]]]
    }
    return $out
}

# Sets the input sources SRC_<pin> of one bench copy for bench BENCH: the
# related pin's to the pulse of timing prefix TPRE (two edges), or with
# RISE 1 or 0 to one rising or falling edge (edges.sp.tcl), each side pin's
# to its value.
proc ::folis::spice::deck::set_inputs {src bench tpre {rise {}}} {
    upvar c c vdd vdd inputs inputs
    foreach i $inputs {
        set s ${src}_[string tolower $i]
        if {$i eq [dict get $bench related]} {
            if {$rise eq ""} { alter_pwl $s $tpre } else { alter_edge $s $tpre $rise }
        } else {
            alter_const $s [expr {[dict get $bench side $i] ? $vdd : 0}]
        }
    }
}

# full: the NLDM benches run (-full 1); fo4: the FO4 bench runs (-full 1 or
# -full fo4). With -full fo4 the deck is the -full 1 deck up to the end of
# its FO4 runs: the same netlist (the NLDM bench stays in it, its sources
# held at 0 V) and the same control lines, so the DC levels and FO4 figures
# are the same numbers; the slew-range and NLDM runs are left out.
# A bench is one arc with one side-input vector (folis::spice::benches_of):
# one for each arc, or one per candidate vector of an arc that several let
# through (the log reader keeps the worst).
set full [dict get $p full]
set fo4 [dict get $p fo4]
if {$full && !$fo4} { error "deck: the NLDM benches need the FO4 bench (its Cinv and slew)" }
if {$fo4} {
    set benches [dict get $p benches]
    # ---- F: the FO4 bench. Every input of the cell is driven by its own
    # chain, ideal ramp -> inv_1 -> driver inv_1; for each bench the related
    # pin's ramp pulses and each side pin's source holds its value (two
    # inversions: the source's value is the pin's).
    lappend n "* F: FO$fan bench: each input driven through inv_1 -> driver inv_1 from its own source"
    set map [dict create VGND 0 VNB 0 VPB vfs VPWR vfs]
    set save {vfs#branch}
    foreach i $inputs {
        set li [string tolower $i]
        lappend n "Vfin_$li fin_$li 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)"
        lappend n "Vad_$li fin_$li fina_$li 0"
        lappend n [inst F0_$li $lports $inv [dict create A fina_$li VGND 0 VNB 0 VPB vl VPWR vl Y f0_$li]]
        lappend n [inst FD_$li $lports $inv [dict create A f0_$li VGND 0 VNB 0 VPB vl VPWR vl Y f1_$li]]
        dict set map $i f1_$li
        lappend save f1_$li fin_$li vad_$li#branch
    }
    foreach o $outputs { dict set map $o fu_[string tolower $o]; lappend save fu_[string tolower $o] }
    lappend n "Vfs vfs 0 $vdd"
    lappend n [inst FU $ports $name $map]
    foreach o $outputs { fo_load FU_[string tolower $o] fu_[string tolower $o] $fan }

    # ---- N: the NLDM bench: each input an ideal source, a lumped capacitor
    # on each output (the measured output's is altered to each load).
    lappend n "* N: NLDM bench: each input an ideal source, a capacitor on each output"
    set map [dict create VGND 0 VNB 0 VPB vns VPWR vns]
    lappend save vns#branch
    foreach i $inputs {
        set li [string tolower $i]
        lappend n "Vn_$li nin_$li 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)"
        dict set map $i nin_$li
        lappend save nin_$li vn_$li#branch
    }
    foreach o $outputs {
        set lo [string tolower $o]
        dict set map $o no_$lo
        lappend n "Cn_$lo no_$lo 0 1f"
        lappend save no_$lo
    }
    lappend n "Vns vns 0 $vdd"
    lappend n [inst N $ports $name $map]

    lappend c "destroy all"
    lappend c "save [join $save]"
    set b 0
    foreach bench $benches {
        set rel [string tolower [dict get $bench related]]
        set lo [string tolower [dict get $bench pin]]
        set fout fu_$lo
        set neg [expr {[dict get $bench sense] eq "negative_unate"}]
        lassign [bench_vectors $bench $inputs] k1 k2
        # Scale run: 2 ms half periods, 4 us largest step (ngspice's own
        # step control resolves the edges roughly): the order of the FO4
        # delays, so that a cell many times slower than Folis's (the kit's
        # at ss) fits the coarse run's window.
        lappend c "* bench $b ([dict get $bench related] -> [dict get $bench pin], side {[dict get $bench side]}): scale run"
        pulse_times v$b 100e-9 100e-9 2e-3 4e-6
        set_inputs vfin $bench v$b
        tran v$b
        edge_meas m_v$b f1_$rel $fout [expr {!$neg}]
        # Coarse half period: 10 x (both delays and transitions), at least 20 us.
        lappend c "let k_hp = 10 * (m_v${b}_d1 + m_v${b}_d2 + m_v${b}_t1 + m_v${b}_t2)"
        lappend c "if k_hp < 20e-6" "  let k_hp = 20e-6" "end"
        lappend c "let k_hs = k_hp / 500"
        foreach v {hp hs} { keep s_v${b}_$v k_$v }
        lappend c "destroy all"
        # Coarse FO4 run: that half period (20 us for Folis's cells), 1/500
        # of it as the largest step (40 ns): sets the FO4 runs' window and
        # step (nand3_1's FO4 figures at tt moved by less than 0.01 % from
        # those of a 1/2000 step and a 1 us scale step, and its FO4-only
        # session took 9.0 s instead of 13.8 s).
        lappend c "* bench $b: coarse FO4 run"
        pulse_times c$b 100e-9 100e-9 "\$s_v${b}_hp" "\$s_v${b}_hs"
        set_inputs vfin $bench c$b
        tran c$b
        edge_meas m_c$b f1_$rel $fout [expr {!$neg}]
        lappend c "let k_est = m_c${b}_d1 + m_c${b}_d2 + m_c${b}_t1 + m_c${b}_t2"
        lappend c "let k_trh = m_c${b}_t1 * m_c${b}_t2 / (m_c${b}_t1 + m_c${b}_t2)"
        lappend c "let k_ramp = (m_c${b}_t1 + m_c${b}_t2) / 2 / 0.8"
        foreach v {est trh ramp} { keep s_c${b}_$v k_$v }
        lappend c "destroy all"
        # FO4 runs: the input rising (run a) and falling (run b), each from
        # the DC state (edges.sp.tcl).
        lappend c "* bench $b: FO4 run"
        # Cinv (bench 0): the charge the ideal ramp gives the first inv_1's
        # input (the ideal source, as for pin capacitance: a driver's
        # integrated current moved 6 % with the step). No settled current is
        # taken out: a gate draws none, and the current left at a window's
        # end is the output's slow subthreshold tail coupled back, which
        # times the window moved the result 4 % with the step.
        edges f$b "\$s_c${b}_ramp" "\$s_c${b}_ramp" "3 * \$s_c${b}_est + \$s_c${b}_ramp" "\$s_c${b}_trh / [expr {25 * $steps}]" \
            [list ::folis::spice::deck::set_inputs vfin $bench] f1_$rel $fout [expr {!$neg}] vfs $k1 $k2 \
            [expr {$b == 0 ? "vad_$rel" : ""}]
        if {$b == 0} {
            lappend c "let m_cinv_rise = m_f0_a1 / $vdd"
            lappend c "let m_cinv_fall = -m_f0_a2 / $vdd"
            lappend c "let m_cinv = (m_cinv_rise + m_cinv_fall) / 2"
            foreach v {cinv cinv_rise cinv_fall} { echo_meas $v m_$v }
            keep s_cinv m_cinv
        }
        # Output edges: half period 1 has the output rising when the arc is positive.
        set r1 [expr {$neg ? "fall" : "rise"}]
        set r2 [expr {$neg ? "rise" : "fall"}]
        foreach {k h} [list delay_$r1 d1 delay_$r2 d2 transition_$r1 t1 transition_$r2 t2 energy_$r1 e1 energy_$r2 e2] {
            echo_meas fo4.$b.$k m_f${b}_$h
        }
        echo_meas settle.fo4_${b}_1.$k1.$lo m_f${b}_v1
        echo_meas settle.fo4_${b}_2.$k2.$lo m_f${b}_v2
        lappend c "let k_fslew = (m_f${b}_t1 + m_f${b}_t2) / 2"
        lappend c "let k_fest = m_f${b}_d1 + m_f${b}_d2 + m_f${b}_t1 + m_f${b}_t2"
        lappend c "let k_ftrh = m_f${b}_t1 * m_f${b}_t2 / (m_f${b}_t1 + m_f${b}_t2)"
        foreach v {fslew fest ftrh} { keep s_f${b}_$v k_$v }
        lappend c "destroy all"
        incr b
    }
    # The FO4 bench rests (its sources at 0 V) while the NLDM bench runs.
    foreach i $inputs { alter_const vfin_[string tolower $i] 0 }
}
if {$full} {
    variable ::folis::spice::fanouts
    set j 1
    foreach f $::folis::spice::fanouts {
        lappend c "let k_cl = $f * \$s_cinv"
        keep s_cl$j k_cl
        incr j
    }
    set b 0
    foreach bench $benches {
        source [file join [file dirname [info script]] nldm.sp.tcl]
        incr b
    }
}
lappend c "echo \"FOLIS-END sim\""

set text "[join $n \n]\n.control\n[join $c \n]\n.endc\n.end\n"
list $text $keys
