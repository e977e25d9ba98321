# nldm.sp.tcl -- the NLDM runs of one bench (Folis library specification,
# §6), sourced by spice/deck.sp.tcl once per bench, in its scope: it reads
# bench (the bench's dict: related pin sense side), b (its index), inputs,
# vdd, fan, steps and the s_cl<j> loads, and adds control lines to c and
# measure keys to keys. The NLDM bench's cell (N) has an ideal source
# vn_<pin> on every input and a capacitor cn_<out> on every output.
#
# Each measured point is two transients, one per input edge, each starting
# from the DC state (spice/edges.sp.tcl). Points: FO1 and FO16 with the
# bench's FO4 slew, FO16 again with a slow input, and FO1 with a fast input
# set the slew index (from half the fastest output transition at FO1 to the
# largest at FO16, geometric); then one point per (slew, load). Every
# window (the input edge and the output's settling after it) comes from the
# delays and transitions already measured, its maximum step is about 1/10 of the shortest
# edge in it (1/8 to 1/40 in the slew-range runs). On the nand3_1 schematic at
# tt these tables were within 0.2 % (timing) and 0.9 % (rise_power) of a run
# with a step five times finer; test_spice's tt_step_halved_agrees halves the
# step and compares cell_rise, cell_fall, the transitions and rise_power
# within 1 % (it leaves fall_power out). The output is checked (in Tcl) to
# have settled at the end of each window.

set nf [llength $::folis::spice::fanouts]
set ns $::folis::spice::nslews
set fmax [lindex $::folis::spice::fanouts end]
set fmin [lindex $::folis::spice::fanouts 0]
set rel [string tolower [dict get $bench related]]
set neg [expr {[dict get $bench sense] eq "negative_unate"}]
set lo [string tolower [dict get $bench pin]]
set out no_$lo
lassign [::folis::spice::deck::bench_vectors $bench $inputs] k1 k2

# One slew-range point Q of this bench (lo, hi, h2, f): the load CL, an
# input ramp of RAMP (0-100 %) from RAMP on, each edge's window H, largest
# step TMAX (ngspice expressions): its two edges (edges.sp.tcl), their
# settle checks, m_q<b><Q>_t1/_t2 printed as n<b>.range_<Q>.t1/.t2, and
# k_tmin, k_tmax2 the lesser and the greater of them.
proc range_run {q cl ramp h tmax} {
    upvar c c keys keys b b bench bench rel rel out out neg neg k1 k1 k2 k2 lo lo \
        vmid vmid vlo vlo vhi vhi vdd vdd inputs inputs
    lappend c "alter cn_$lo = $cl"
    ::folis::spice::deck::edges q$b$q $ramp $ramp $h $tmax \
        [list ::folis::spice::deck::set_inputs vn $bench] nin_$rel $out [expr {!$neg}] vns $k1 $k2
    ::folis::spice::deck::echo_meas settle.q$b${q}_1.$k1.$lo m_q$b${q}_v1
    ::folis::spice::deck::echo_meas settle.q$b${q}_2.$k2.$lo m_q$b${q}_v2
    lappend c {*}[::folis::spice::deck::minmax_lines m_q$b${q}_t1 m_q$b${q}_t2 k_tmin k_tmax2]
    ::folis::spice::deck::echo_meas n$b.range_$q.t1 m_q$b${q}_t1
    ::folis::spice::deck::echo_meas n$b.range_$q.t2 m_q$b${q}_t2
}
# Slew range: FO1 and FO16 with the FO4 slew.
foreach q [list lo hi] cl [list {$s_cl1} "\$s_cl$nf"] hf [list 2 [expr {2.0 * $fmax / $fan}]] div [list [expr {24 * $steps}] [expr {8 * $steps}]] {
    lappend c "* bench $b: slew range, load $q"
    range_run $q $cl "\$s_f${b}_fslew / 0.8" "1.5 * \$s_f${b}_fslew + $hf * \$s_f${b}_fest" "\$s_f${b}_ftrh / $div"
    lappend c "let k_est = m_q${b}${q}_d1 + m_q${b}${q}_d2 + m_q${b}${q}_t1 + m_q${b}${q}_t2"
    lappend c "let k_trh = m_q${b}${q}_t1 * m_q${b}${q}_t2 / (m_q${b}${q}_t1 + m_q${b}${q}_t2)"
    foreach v {est trh tmin tmax2} { ::folis::spice::deck::keep s_q${b}${q}_$v k_$v }
    lappend c "destroy all"
}
# The largest output transition at FO16 again, with the input as slow as
# the index's last point will be (the block's floor, or 1.05 x the FO16
# transition just measured): an output edge grows with its input's, and the
# last index (max_transition) must hold every output transition of the
# tables (the nor3_1 schematic's rise at FO16 was 1187 ns with the FO4 slew
# and 1272 ns with a 1246 ns input).
lappend c "let k_s2 = [folis::spice::slew_margin] * \$s_q${b}hi_tmax2"
lappend c "if k_s2 < [folis::spice::slew_floor]" "  let k_s2 = [folis::spice::slew_floor]" "end"
::folis::spice::deck::keep s_q${b}s2 k_s2
lappend c "* bench $b: slew range, load hi, slow input"
range_run h2 "\$s_cl$nf" "\$s_q${b}s2 / 0.8" "1.5 * \$s_q${b}s2 / 0.8 + [expr {2.0 * $fmax / $fan}] * \$s_f${b}_fest" "\$s_f${b}_ftrh / [expr {8 * $steps}]"
::folis::spice::deck::keep s_q${b}h2_tmax2 k_tmax2
lappend c "destroy all"
# The fastest output transition at FO1: one more FO1 run whose input is
# fast, a quarter of the least FO1 output transition with the FO4 slew (an
# output transition grows with the input's, so the FO4 slew alone gave a
# first index above the cell's own FO1 transitions). Its largest step is
# 1/40 of that least transition.
lappend c "* bench $b: fastest output transition at FO1 (fast input)"
range_run f "\$s_cl1" "\$s_q${b}lo_tmin / 4 / 0.8" "1.5 * \$s_f${b}_fslew + 2 * \$s_f${b}_fest" "\$s_q${b}lo_tmin / [expr {40 * $steps}]"
::folis::spice::deck::keep s_q${b}f_tmin k_tmin
lappend c "destroy all"
# Slews: the first at half the fastest FO1 output transition (Folis library
# specification, §6: at or below the fastest 10-90 % output transition any
# library cell makes at FO1; the half leaves room for stronger cells, and
# the Liberty writer checks the rule over the whole library); the last at
# 1.05 x the largest output transition at FO16 (measured with the FO4 slew
# and again with the slow input above; max_transition, the last index, must
# hold every output transition of the tables, which the log reader checks),
# and at
# least 1.05 x the block's input transition (§10), so that no timing at a
# block input, its slew stretched a little by the wire, reads past the table
# (each input pin's max_transition is the last index).
lappend c "let k_first = [::folis::spice::deck::first_fraction] * \$s_q${b}f_tmin"
lappend c "let k_top = [folis::spice::slew_margin] * \$s_q${b}hi_tmax2"
lappend c "if k_top < [folis::spice::slew_margin] * \$s_q${b}h2_tmax2" "  let k_top = [folis::spice::slew_margin] * \$s_q${b}h2_tmax2" "end"
lappend c "if k_top < [folis::spice::slew_floor]" "  let k_top = [folis::spice::slew_floor]" "end"
lappend c "let k_ratio = k_top / k_first"
for {set i 1} {$i <= $ns} {incr i} {
    lappend c "let k_slew = k_first * exp(ln(k_ratio) * [expr {($i - 1.0) / ($ns - 1)}])"
    ::folis::spice::deck::keep s_n${b}_slew$i k_slew
    ::folis::spice::deck::echo_meas n$b.slew$i k_slew
}
# Per load: the delay+transition estimate and the shortest edge, linear in
# the load between FO1 and FO16.
set j 1
foreach f $::folis::spice::fanouts {
    set w [expr {double($f - $fmin) / ($fmax - $fmin)}]
    lappend c "let k_e = \$s_q${b}lo_est + $w * (\$s_q${b}hi_est - \$s_q${b}lo_est)"
    lappend c "let k_tr = \$s_q${b}lo_trh + $w * (\$s_q${b}hi_trh - \$s_q${b}lo_trh)"
    ::folis::spice::deck::keep s_n${b}_e$j k_e
    ::folis::spice::deck::keep s_n${b}_tr$j k_tr
    incr j
}
lappend c "destroy all"
# Pin capacitance at the middle slew and the FO4-sized load.
set mi [expr {($ns + 1) / 2}]
set mj [lsearch $::folis::spice::fanouts $fan]
if {$mj < 0} { set mj [expr {($nf + 1) / 2}] } else { incr mj }
for {set i 1} {$i <= $ns} {incr i} {
    for {set j 1} {$j <= $nf} {incr j} {
        set pre n${b}_${i}_$j
        lappend c "* bench $b slew $i load $j"
        lappend c "alter cn_$lo = \$s_cl$j"
        set mid [expr {$i == $mi && $j == $mj}]
        ::folis::spice::deck::edges $pre "\$s_n${b}_slew$i / 0.8" "\$s_n${b}_slew$i / 0.8" \
            "1.5 * \$s_n${b}_slew$i + 2 * \$s_n${b}_e$j" \
            "1 / ([expr {10 * $steps}] * (1 / \$s_n${b}_slew$i + 1 / \$s_n${b}_tr$j))" \
            [list ::folis::spice::deck::set_inputs vn $bench] nin_$rel $out [expr {!$neg}] vns $k1 $k2 \
            [expr {$mid ? "vn_$rel" : ""}]
        # Internal energy: less C_load x VDD^2 on the rising output edge.
        set hr [expr {$neg ? 2 : 1}]
        set hf [expr {$neg ? 1 : 2}]
        lappend c "let m_${pre}_pr = m_${pre}_e$hr - \$s_cl$j * $vdd * $vdd"
        lappend c "let m_${pre}_pf = m_${pre}_e$hf"
        ::folis::spice::deck::echo_meas n$b.$i.$j.cell_rise m_${pre}_d$hr
        ::folis::spice::deck::echo_meas n$b.$i.$j.cell_fall m_${pre}_d$hf
        ::folis::spice::deck::echo_meas n$b.$i.$j.rise_transition m_${pre}_t$hr
        ::folis::spice::deck::echo_meas n$b.$i.$j.fall_transition m_${pre}_t$hf
        ::folis::spice::deck::echo_meas n$b.$i.$j.rise_power m_${pre}_pr
        ::folis::spice::deck::echo_meas n$b.$i.$j.fall_power m_${pre}_pf
        ::folis::spice::deck::echo_meas settle.${pre}_1.$k1.$lo m_${pre}_v1
        ::folis::spice::deck::echo_meas settle.${pre}_2.$k2.$lo m_${pre}_v2
        if {$mid} {
            # Pin capacitance: the source's charge into the pin over each
            # edge's window, rising (run a) and falling (run b); no settled
            # current taken out, as for Cinv.
            lappend c "let m_${pre}_cr = -m_${pre}_a1 / $vdd"
            lappend c "let m_${pre}_cf = m_${pre}_a2 / $vdd"
            ::folis::spice::deck::echo_meas n$b.cin_rise m_${pre}_cr
            ::folis::spice::deck::echo_meas n$b.cin_fall m_${pre}_cf
        }
        lappend c "destroy all"
    }
}
# The NLDM bench rests (its sources at 0 V) while the next bench runs.
foreach i $inputs { ::folis::spice::deck::alter_const vn_[string tolower $i] 0 }
