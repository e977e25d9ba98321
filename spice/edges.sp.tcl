# edges.sp.tcl -- one measured edge per transient (Folis library
# specification, §6), sourced by spice/deck.sp.tcl: the FO4 runs and the
# NLDM runs (spice/nldm.sp.tcl) measure each input edge in a transient of
# its own that starts from the DC state, input low for the rising edge and
# high for the falling one. A second edge one half period after the first
# found the inner nodes of a stack not yet settled: nor3_1's pfet stack at
# ss gave a rise transition 9 % above the settled state's (the separate
# bench's finding: 657 ns after a held input against 603 ns from the DC
# state, 604 ns after an input held 160 us).

namespace eval ::folis::spice::deck {}

# Lines of two transients, run a (the input rises at T1, taking R) and run
# b (it falls), each lasting H from T1 with the largest step TMAX (ngspice
# expressions). SET is a command prefix called with a timing prefix and 1
# (rise) or 0 (fall) that adds the lines setting the sources from
# $s_<prefix>_t1 and _t1r; IN and OUT the measured nodes; OUTRISE1 whether
# the output rises in run a. After both runs the current plot holds
#   m_PRE_d1 m_PRE_t1 (run a's delay, 50 % to 50 %, and output transition,
#   10 % to 90 %) and m_PRE_d2 m_PRE_t2 (run b's);
# with SUPPLY (a V source) also m_PRE_e1 m_PRE_e2, the energy it gave over
# each run's window with the DC leakage of the vector the run ends in (K1,
# K2: the S bench's vector indices) times the window taken out, and
# m_PRE_v1 m_PRE_v2, the output at each window's end (the settle check);
# with INTEG (a V source) m_PRE_a1 m_PRE_a2, the charge through it over
# each window. The timing prefixes are PREa and PREb ($s_PREa_t1 ...).
proc ::folis::spice::deck::edges {pre t1 r h tmax set in out outrise1 {supply {}} {k1 {}} {k2 {}} {integ {}}} {
    upvar c c vmid vmid vlo vlo vhi vhi vdd vdd inputs inputs
    foreach half {1 2} x {a b} k [list $k1 $k2] {
        set inr [expr {$half == 1}]
        set outr [expr {$half == 1 ? $outrise1 : !$outrise1}]
        set p $pre$x
        lappend c "let k_t1 = $t1" "let k_r = $r" "let k_h = $h" "let k_tmax = $tmax"
        lappend c "let k_t1r = k_t1 + k_r" "let k_ts = k_t1 + k_h"
        # te: the window's end for .meas, a little before the stop time (a
        # FIND at the last time point can fail).
        lappend c "let k_te = k_ts - k_h / 1000" "let k_w = k_te - k_t1"
        foreach v {t1 t1r ts te w tmax} { keep s_${p}_$v k_$v }
        {*}$set $p $inr
        lappend c "tran \$s_${p}_tmax \$s_${p}_ts 0 \$s_${p}_tmax"
        set m m_$pre
        lappend c "meas tran ${m}_d$half TRIG v($in) VAL=$vmid [edge $inr] TARG v($out) VAL=$vmid [edge $outr]"
        if {$outr} {
            lappend c "meas tran ${m}_t$half TRIG v($out) VAL=$vlo RISE=1 TARG v($out) VAL=$vhi RISE=1"
        } else {
            lappend c "meas tran ${m}_t$half TRIG v($out) VAL=$vhi FALL=1 TARG v($out) VAL=$vlo FALL=1"
        }
        set vs [list d$half t$half]
        if {$supply ne ""} {
            lappend c "meas tran ${m}_q$half INTEG i($supply) FROM=\$s_${p}_t1 TO=\$s_${p}_te"
            lappend c "meas tran ${m}_v$half FIND v($out) AT=\$s_${p}_te"
            lappend c "let ${m}_e$half = -$vdd * (${m}_q$half + \$s_lk_$k * \$s_${p}_w)"
            lappend vs e$half v$half
        }
        if {$integ ne ""} {
            lappend c "meas tran ${m}_a$half INTEG i($integ) FROM=\$s_${p}_t1 TO=\$s_${p}_te"
            lappend vs a$half
        }
        if {$half == 1} {
            # Run a's measures wait in shell variables while run b runs.
            foreach v $vs { keep s_${m}_$v ${m}_$v }
            set first $vs
            lappend c "destroy all"
        }
    }
    foreach v $first { lappend c "let ${m}_$v = \$s_${m}_$v" }
}

# Alters PWL source SRC to one edge: from 0 to VDD (RISE 1) or from VDD to
# 0, starting at $s_<pre>_t1 and ending at $s_<pre>_t1r.
proc ::folis::spice::deck::alter_edge {src pre rise} {
    upvar c c vdd vdd
    lassign [expr {$rise ? [list 0 $vdd] : [list $vdd 0]}] a b
    lappend c "alter @$src\[pwl\] = \[ 0 $a \$s_${pre}_t1 $a \$s_${pre}_t1r $b \]"
}
