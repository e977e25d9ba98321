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
#  F  FO4 (-full 1 or fo4, first arc): ideal ramp -> inv_1 -> driver inv_1 (its
#     only load is the cell: §6, "the input driven by the library's own
#     inv_1") -> the cell -> four inv_1 inputs. The first inv_1's input
#     current from the ramp (a 0 V source in series) gives the inv_1 input
#     capacitance Cinv, the unit of the NLDM
#     loads (FO1..FO16 = 1..16 x Cinv).
#  N  NLDM (-full 1, one bench per arc): an ideal ramp into the related pin,
#     the other inputs at the values that make the output follow it, a lumped
#     capacitor on the output, the cell's own VPWR source. With -full fo4
#     the bench is in the netlist too, idle (see "full" and "fo4" below).
# The control section runs: one op per vector; a coarse FO4 transient (fixed
# 20 us half periods, 10 ns step) that sets the FO4 windows and step; the FO4
# transient (-full fo4 ends here); per arc two
# transients at FO1 and FO16 with the FO4 slew and one at FO1 with a fast
# input that set the slew index (from half the fastest output transition at
# FO1 to the largest at FO16, geometric);
# then one transient per (slew, load). Every transient's half period comes
# from the delays and transitions already measured, its maximum step is
# about 1/25 to 1/50 of the shortest edge in it (test_spice's
# tt_step_halved_agrees halves it and compares cell_rise, cell_fall, the
# transitions and rise_power within 1 %; it leaves fall_power out), and the
# output is checked (in Tcl) to have settled at the end of each half period.
#
# Energies: the charge drawn from the cell's VPWR source over a half period,
# less the DC leakage of the vector it ends in times the half period, times
# VDD. Internal energy (Liberty rise_power/fall_power) is that energy less
# C_load x VDD^2 when the output rises (the energy drawn to charge the load),
# and the energy itself when it falls.
# Pin capacitance: the charge the ideal source gives the related pin over an
# input edge / VDD, at the middle slew and the FO4-sized
# load (1 x Cinv ... 16 x Cinv: index 3 is 4 x Cinv).

namespace eval ::folis::spice::deck {}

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
    foreach v [folis::vectors $inputs] {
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
foreach vec [folis::vectors $inputs] {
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

# Energy drawn from SUPPLY (a V source) in both half periods, leakage taken
# out: vectors ${pre}_e1, ${pre}_e2 (J). The leakage of half period h is the
# DC current of the input vector it ends in (K1, K2: indices of the S bench's
# op, same cell, same supplies) times its length: the current left at the
# half period's end still holds the output's slow subthreshold tail, and
# taking that out instead moved the FO4 energy 2 % with the time step.
# And the output at each half period's end (settle check): ${pre}_v1, ${pre}_v2.
proc ::folis::spice::deck::energy_meas {pre tpre supply out k1 k2} {
    upvar c c vdd vdd
    foreach h {1 2} from {t1 t2} to {t2 te} w {h h2} k [list $k1 $k2] {
        lappend c "meas tran ${pre}_q$h INTEG i($supply) FROM=\$s_${tpre}_$from TO=\$s_${tpre}_$to"
        lappend c "meas tran ${pre}_v$h FIND v($out) AT=\$s_${tpre}_$to"
        lappend c "let ${pre}_e$h = -$vdd * (${pre}_q$h + \$s_lk_$k * \$s_${tpre}_$w)"
    }
}

# full: the NLDM benches run (-full 1); fo4: the FO4 bench runs (-full 1 or
# -full fo4). With -full fo4 the deck is the -full 1 deck up to the end of
# its FO4 run: the same netlist (the NLDM bench stays in it, its source held
# at 0 V) and the same control lines, so the DC levels and FO4 figures are
# the same numbers; the slew-range and NLDM runs are left out.
set full [dict get $p full]
set fo4 [dict get $p fo4]
if {$full && !$fo4} { error "deck: the NLDM benches need the FO4 bench (its Cinv and slew)" }
if {$fo4} {
    set arcs [dict get $p arcs]
    # ---- F: FO4 bench on the first arc.
    set arc0 [lindex $arcs 0]
    set rel0 [dict get $arc0 related]
    set out0 [dict get $arc0 pin]
    set neg0 [expr {[dict get $arc0 sense] eq "negative_unate"}]
    lappend n "* F: FO$fan bench, arc $rel0 -> $out0"
    lappend n "Vfin fin 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)"
    lappend n "Vad fin fina 0"
    lappend n [inst F0 $lports $inv [dict create A fina VGND 0 VNB 0 VPB vl VPWR vl Y f0]]
    lappend n [inst FD $lports $inv [dict create A f0 VGND 0 VNB 0 VPB vl VPWR vl Y f1]]
    set map [dict create VGND 0 VNB 0 VPB vfs VPWR vfs $rel0 f1]
    dict for {pin v} [dict get $arc0 side] { dict set map $pin [expr {$v ? "hi" : "0"}] }
    foreach o $outputs { dict set map $o fu_[string tolower $o] }
    lappend n "Vfs vfs 0 $vdd"
    lappend n [inst FU $ports $name $map]
    foreach o $outputs { fo_load FU_[string tolower $o] fu_[string tolower $o] $fan }
    set fout fu_[string tolower $out0]
    # The FO4 bench's input f1 rises in the first half period (two inversions).
    set save [list f1 f0 fin $fout vfs#branch vad#branch]

    # ---- N: NLDM benches, one per arc.
    set a 0
    foreach arc $arcs {
        set map [dict create VGND 0 VNB 0 VPB vns$a VPWR vns$a [dict get $arc related] n${a}in]
        dict for {pin v} [dict get $arc side] { dict set map $pin [expr {$v ? "hi" : "0"}] }
        foreach o $outputs {
            dict set map $o [expr {$o eq [dict get $arc pin] ? "n${a}o" : "n${a}x_[string tolower $o]"}]
        }
        lappend n "* N$a: NLDM bench, arc [dict get $arc related] -> [dict get $arc pin]"
        lappend n "Vn$a n${a}in 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)"
        lappend n "Vns$a vns$a 0 $vdd"
        lappend n [inst N$a $ports $name $map]
        lappend n "Cn$a n${a}o 0 1f"
        foreach o $outputs {
            if {$o ne [dict get $arc pin]} { lappend n "Cn${a}x_[string tolower $o] n${a}x_[string tolower $o] 0 1f" }
        }
        lappend save n${a}in n${a}o vns$a#branch vn$a#branch
        incr a
    }

    lappend c "destroy all"
    lappend c "save [join $save]"
    # Coarse FO4 run: 50 us half periods, 25 ns step.
    lappend c "* coarse FO4 run (20 us half periods, 10 ns step): sets the FO4 windows"
    pulse_times c 100e-9 100e-9 20e-6 10e-9
    alter_pwl vfin c
    tran c
    edge_meas m_c f1 $fout [expr {!$neg0}]
    lappend c "let k_est = m_c_d1 + m_c_d2 + m_c_t1 + m_c_t2"
    lappend c "let k_trh = m_c_t1 * m_c_t2 / (m_c_t1 + m_c_t2)"
    lappend c "let k_ramp = (m_c_t1 + m_c_t2) / 2 / 0.8"
    foreach v {est trh ramp} { keep s_c_$v k_$v }
    lappend c "destroy all"
    # FO4 run.
    lappend c "* FO4 run"
    pulse_times f {$s_c_ramp} {$s_c_ramp} {3 * $s_c_est + $s_c_ramp} "\$s_c_trh / [expr {25 * $steps}]"
    alter_pwl vfin f
    tran f
    edge_meas m_f f1 $fout [expr {!$neg0}]
    # The FO4 cell's input is 1 at the end of half period 1.
    set vec1 [dict merge [dict get $arc0 side] [list $rel0 1]]
    set vec2 [dict merge [dict get $arc0 side] [list $rel0 0]]
    # (vectors in the inputs' order)
    set vec1 [dict create {*}[concat {*}[lmap i $inputs {list $i [dict get $vec1 $i]}]]]
    set vec2 [dict create {*}[concat {*}[lmap i $inputs {list $i [dict get $vec2 $i]}]]]
    energy_meas m_f f vfs $fout [vindex $inputs $vec1] [vindex $inputs $vec2]
    # Cinv: the charge the ideal ramp gives the first inv_1's input (the
    # ideal source, as for pin capacitance: a driver's integrated current
    # moved 6 % with the step); the input rises in half period 1. No
    # settled current is taken out: a gate draws none, and the current left
    # at a half period's end is the output's slow subthreshold tail coupled
    # back, which times the half period moved the result 4 % with the step.
    foreach h {1 2} from {t1 t2} to {t2 te} {
        lappend c "meas tran m_f_a$h INTEG i(vad) FROM=\$s_f_$from TO=\$s_f_$to"
    }
    lappend c "let m_cinv_rise = m_f_a1 / $vdd"
    lappend c "let m_cinv_fall = -m_f_a2 / $vdd"
    lappend c "let m_cinv = (m_cinv_rise + m_cinv_fall) / 2"
    foreach v {cinv cinv_rise cinv_fall} { echo_meas $v m_$v }
    keep s_cinv m_cinv
    # Output edges: half period 1 has the output rising when the arc is positive.
    set r1 [expr {$neg0 ? "fall" : "rise"}]
    set r2 [expr {$neg0 ? "rise" : "fall"}]
    echo_meas fo4.delay_$r1 m_f_d1
    echo_meas fo4.delay_$r2 m_f_d2
    echo_meas fo4.transition_$r1 m_f_t1
    echo_meas fo4.transition_$r2 m_f_t2
    echo_meas fo4.energy_$r1 m_f_e1
    echo_meas fo4.energy_$r2 m_f_e2
    # Settle checks.
    set lo0 [string tolower $out0]
    echo_meas settle.fo4_1.[vindex $inputs $vec1].$lo0 m_f_v1
    echo_meas settle.fo4_2.[vindex $inputs $vec2].$lo0 m_f_v2
    lappend c "let k_fslew = (m_f_t1 + m_f_t2) / 2"
    lappend c "let k_fest = m_f_d1 + m_f_d2 + m_f_t1 + m_f_t2"
    lappend c "let k_ftrh = m_f_t1 * m_f_t2 / (m_f_t1 + m_f_t2)"
    foreach v {fslew fest ftrh} { keep s_$v k_$v }
    lappend c "destroy all"
}
if {$full} {

    variable ::folis::spice::fanouts
    variable ::folis::spice::nslews
    set nf [llength $::folis::spice::fanouts]
    set ns $::folis::spice::nslews
    set fmax [lindex $::folis::spice::fanouts end]
    set fmin [lindex $::folis::spice::fanouts 0]
    set j 1
    foreach f $::folis::spice::fanouts {
        lappend c "let k_cl = $f * \$s_cinv"
        keep s_cl$j k_cl
        incr j
    }
    set a 0
    foreach arc $arcs {
        set neg [expr {[dict get $arc sense] eq "negative_unate"}]
        set lo [string tolower [dict get $arc pin]]
        set vec1 [dict merge [dict get $arc side] [list [dict get $arc related] 1]]
        set vec2 [dict merge [dict get $arc side] [list [dict get $arc related] 0]]
        set vec1 [dict create {*}[concat {*}[lmap i $inputs {list $i [dict get $vec1 $i]}]]]
        set vec2 [dict create {*}[concat {*}[lmap i $inputs {list $i [dict get $vec2 $i]}]]]
        set k1 [vindex $inputs $vec1]
        set k2 [vindex $inputs $vec2]
        # Slew range: FO1 and FO16 with the FO4 slew.
        foreach q [list lo hi] cl [list {$s_cl1} "\$s_cl$nf"] hf [list 2 [expr {2.0 * $fmax / $fan}]] div [list [expr {60 * $steps}] [expr {20 * $steps}]] {
            lappend c "* arc $a: slew range, load $q"
            pulse_times q$a$q {$s_fslew / 0.8} {$s_fslew / 0.8} "1.5 * \$s_fslew + $hf * \$s_fest" "\$s_ftrh / $div"
            alter_pwl vn$a q$a$q
            lappend c "alter cn$a = $cl"
            tran q$a$q
            edge_meas m_q${a}$q n${a}in n${a}o [expr {!$neg}]
            energy_meas m_q${a}$q q$a$q vns$a n${a}o $k1 $k2
            echo_meas settle.q${a}${q}_1.$k1.$lo m_q${a}${q}_v1
            echo_meas settle.q${a}${q}_2.$k2.$lo m_q${a}${q}_v2
            lappend c "let k_est = m_q${a}${q}_d1 + m_q${a}${q}_d2 + m_q${a}${q}_t1 + m_q${a}${q}_t2"
            lappend c "let k_trh = m_q${a}${q}_t1 * m_q${a}${q}_t2 / (m_q${a}${q}_t1 + m_q${a}${q}_t2)"
            lappend c {*}[minmax_lines m_q${a}${q}_t1 m_q${a}${q}_t2 k_tmin k_tmax2]
            echo_meas n$a.range_$q.t1 m_q${a}${q}_t1
            echo_meas n$a.range_$q.t2 m_q${a}${q}_t2
            foreach v {est trh tmin tmax2} { keep s_q${a}${q}_$v k_$v }
            lappend c "destroy all"
        }
        # The fastest output transition of this arc at FO1: one more FO1 run
        # whose input is fast, a quarter of the least FO1 output transition
        # with the FO4 slew (an output transition grows with the input's, so
        # the FO4 slew alone gave a first index above the cell's own FO1
        # transitions). Its largest step is 1/100 of that least transition.
        lappend c "* arc $a: fastest output transition at FO1 (fast input)"
        pulse_times q${a}f "\$s_q${a}lo_tmin / 4 / 0.8" "\$s_q${a}lo_tmin / 4 / 0.8" \
            "1.5 * \$s_fslew + 2 * \$s_fest" "\$s_q${a}lo_tmin / [expr {100 * $steps}]"
        alter_pwl vn$a q${a}f
        lappend c "alter cn$a = \$s_cl1"
        tran q${a}f
        edge_meas m_q${a}f n${a}in n${a}o [expr {!$neg}]
        lappend c "meas tran m_q${a}f_v1 FIND v(n${a}o) AT=\$s_q${a}f_t2"
        lappend c "meas tran m_q${a}f_v2 FIND v(n${a}o) AT=\$s_q${a}f_te"
        echo_meas settle.q${a}f_1.$k1.$lo m_q${a}f_v1
        echo_meas settle.q${a}f_2.$k2.$lo m_q${a}f_v2
        lappend c {*}[minmax_lines m_q${a}f_t1 m_q${a}f_t2 k_tmin k_tmax2]
        echo_meas n$a.range_f.t1 m_q${a}f_t1
        echo_meas n$a.range_f.t2 m_q${a}f_t2
        keep s_q${a}f_tmin k_tmin
        lappend c "destroy all"
        # Slews: the first at half the fastest FO1 output transition (Folis
        # library specification, §6: at or below the fastest 10-90 % output
        # transition any library cell makes at FO1; the half leaves room for
        # stronger cells, and the Liberty writer checks the rule over the
        # whole library); the last at 1.05 x the largest output transition
        # at FO16 (measured with the FO4 slew; a slower input stretches the
        # output edge a little, and max_transition, the last index, must
        # hold every output transition of the tables), and at least 1.05 x
        # the block's input transition (§10), so that no timing at a block
        # input, its slew stretched a little by the wire, reads past the
        # table (each input pin's max_transition is the last index).
        lappend c "let k_first = [folis::spice::deck::first_fraction] * \$s_q${a}f_tmin"
        lappend c "let k_top = [folis::spice::slew_margin] * \$s_q${a}hi_tmax2"
        lappend c "if k_top < [folis::spice::slew_floor]" "  let k_top = [folis::spice::slew_floor]" "end"
        lappend c "let k_ratio = k_top / k_first"
        for {set i 1} {$i <= $ns} {incr i} {
            lappend c "let k_slew = k_first * exp(ln(k_ratio) * [expr {($i - 1.0) / ($ns - 1)}])"
            keep s_n${a}_slew$i k_slew
            echo_meas n$a.slew$i k_slew
        }
        # Per load: the delay+transition estimate and the shortest edge,
        # linear in the load between FO1 and FO16.
        set j 1
        foreach f $::folis::spice::fanouts {
            set w [expr {double($f - $fmin) / ($fmax - $fmin)}]
            lappend c "let k_e = \$s_q${a}lo_est + $w * (\$s_q${a}hi_est - \$s_q${a}lo_est)"
            lappend c "let k_tr = \$s_q${a}lo_trh + $w * (\$s_q${a}hi_trh - \$s_q${a}lo_trh)"
            keep s_n${a}_e$j k_e
            keep s_n${a}_tr$j k_tr
            incr j
        }
        lappend c "destroy all"
        set mi [expr {($ns + 1) / 2}]
        set mj [lsearch $::folis::spice::fanouts $fan]
        if {$mj < 0} { set mj [expr {($nf + 1) / 2}] } else { incr mj }
        for {set i 1} {$i <= $ns} {incr i} {
            for {set j 1} {$j <= $nf} {incr j} {
                set pre n${a}_${i}_$j
                lappend c "* arc $a slew $i load $j"
                pulse_times $pre "\$s_n${a}_slew$i / 0.8" "\$s_n${a}_slew$i / 0.8" \
                    "1.5 * \$s_n${a}_slew$i + 2 * \$s_n${a}_e$j" \
                    "1 / ([expr {25 * $steps}] * (1 / \$s_n${a}_slew$i + 1 / \$s_n${a}_tr$j))"
                alter_pwl vn$a $pre
                lappend c "alter cn$a = \$s_cl$j"
                tran $pre
                edge_meas m_$pre n${a}in n${a}o [expr {!$neg}]
                energy_meas m_$pre $pre vns$a n${a}o $k1 $k2
                # Internal energy: less C_load x VDD^2 on the rising output edge.
                set hr [expr {$neg ? 2 : 1}]
                set hf [expr {$neg ? 1 : 2}]
                lappend c "let m_${pre}_pr = m_${pre}_e$hr - \$s_cl$j * $vdd * $vdd"
                lappend c "let m_${pre}_pf = m_${pre}_e$hf"
                echo_meas n$a.$i.$j.cell_rise m_${pre}_d$hr
                echo_meas n$a.$i.$j.cell_fall m_${pre}_d$hf
                echo_meas n$a.$i.$j.rise_transition m_${pre}_t$hr
                echo_meas n$a.$i.$j.fall_transition m_${pre}_t$hf
                echo_meas n$a.$i.$j.rise_power m_${pre}_pr
                echo_meas n$a.$i.$j.fall_power m_${pre}_pf
                echo_meas settle.${pre}_1.$k1.$lo m_${pre}_v1
                echo_meas settle.${pre}_2.$k2.$lo m_${pre}_v2
                if {$i == $mi && $j == $mj} {
                    # Pin capacitance: the source's charge into the pin; the
                    # pin rises in half period 1 (no settled current taken
                    # out, as for Cinv above).
                    foreach h {1 2} from {t1 t2} to {t2 te} {
                        lappend c "meas tran m_${pre}_a$h INTEG i(vn$a) FROM=\$s_${pre}_$from TO=\$s_${pre}_$to"
                    }
                    lappend c "let m_${pre}_cr = -m_${pre}_a1 / $vdd"
                    lappend c "let m_${pre}_cf = m_${pre}_a2 / $vdd"
                    echo_meas n$a.cin_rise m_${pre}_cr
                    echo_meas n$a.cin_fall m_${pre}_cf
                }
                lappend c "destroy all"
            }
        }
        incr a
    }
}
lappend c "echo \"FOLIS-END sim\""

set text "[join $n \n]\n.control\n[join $c \n]\n.endc\n.end\n"
list $text $keys
