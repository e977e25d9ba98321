# test_spice.tcl -- the characteriser (lib/folis/spice.tcl, spice/deck.sp.tcl)
# and the swing gate on real sessions (Folis library specification, §4, §5.3,
# §6, §8.3, §8.4); the gate on planted dicts is test_swing.tcl.
# Runs ngspice on inv_1 at every corner of §4 (about two minutes on one core).
source [file join [file dirname [info script]] lib.tcl]

set vdd 0.45
set corners [folis::corners swing]

# ---------------------------------------------------------------- small parts

test eval_fn_functions {
    assert_eq [folis::bool::value {!A} {A 0}] 1
    assert_eq [folis::bool::value {!A} {A 1}] 0
    assert_eq [folis::bool::value {!(A&B&C)} {A 1 B 1 C 1}] 0
    assert_eq [folis::bool::value {!(A&B&C)} {A 1 B 0 C 1}] 1
    assert_eq [folis::bool::value {!(A|B)} {A 0 B 0}] 1
    assert_eq [folis::bool::value {(A^B)} {A 1 B 0}] 1
}
test arcs_of_inv_and_nand {
    set a [folis::spice::arcs_of {inputs A outputs Y function {Y !A}}]
    assert_eq [llength $a] 1
    assert_eq [dict get [lindex $a 0] sense] negative_unate
    set a [folis::spice::arcs_of {inputs {A B} outputs Y function {Y !(A&B)}}]
    assert_eq [dict get [lindex $a 0] candidates] {{B 1}} "NAND side input at 1"
}
test arcs_of_a_function_naming_no_input_cannot_run {
    set code [catch {folis::spice::arcs_of {inputs {A B} outputs X function {X (A^C)}}} e opt]
    assert {$code == 1}
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    assert_match {names C} $e
}
test check_increasing_both_orders {
    folis::spice::check_increasing {1.0 2.0} slews LOG
    set code [catch {folis::spice::check_increasing {2.0 1.0} slews LOG} e]
    assert {$code == 1} "a decreasing index is refused"
    assert_match "not increasing" $e
}
# The deck's min/max lines (the slew index runs from the least transition at
# FO1 to the greatest at FO16), run in ngspice with unequal values both ways.
test deck_minmax_both_orders {
    set d [scratch minmax]
    set inv [folis::cellname inv_1]
    set nl [file join $::T(root) cells inv_1 $inv.cdl]
    folis::spice::make_deck [folis::spice::plan $inv $nl tt]
    foreach {a b} {3e-7 5e-7 5e-7 3e-7} {
        set lines [list "let va = $a" "let vb = $b" {*}[folis::spice::deck::minmax_lines va vb lo hi] \
            {echo "MINMAX $&lo $&hi"}]
        folis::writefile $d/mm.sp "* minmax\nV1 1 0 1\nR1 1 0 1\n.control\n[join $lines \n]\n.endc\n.end\n"
        # ngspice exits non-zero here (no analysis in the deck): read its output.
        catch {exec [folis::tool ngspice] -b $d/mm.sp 2>@1} out
        assert {[regexp {MINMAX (\S+) (\S+)} $out -> lo hi]} "ngspice printed the pair"
        assert_near $lo 3e-7 1e-6 "min of $a $b"
        assert_near $hi 5e-7 1e-6 "max of $a $b"
    }
}

# Bad input: clear errors naming the file.
test characterise_missing_netlist_cannot_run {
    set code [catch {folis::spice::characterise folis__inv_1 /nonexistent/x.spice tt [scratch miss]} e opt]
    assert {$code == 1}
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    assert_match {/nonexistent/x.spice} $e
}
test characterise_netlist_without_subckt_cannot_run {
    set d [scratch nosub]
    folis::writefile $d/bad.spice "* no subckt here\nR1 a b 1k\n"
    set code [catch {folis::spice::characterise folis__inv_1 $d/bad.spice tt $d} e opt]
    assert {$code == 1}
    assert_match "bad.spice: no .subckt folis__inv_1" $e
}
test characterise_unknown_corner_is_usage {
    set code [catch {folis::spice::plan folis__inv_1 [file join $::T(root) cells inv_1 folis__inv_1.cdl] zz} e opt]
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS USAGE}
}

# The measures as text: one unit per quantity (leakage pW, capacitance fF,
# energy fJ, time ns), on a measures dict made from a fixture.
proc printable {} {
    set m [folis::liberty::read_measures [file join $::T(root) tests cases measures folis__inv_1.tt_025C_0v45.tcl]]
    dict set m fo4 {load 0.00356 delay_rise 75.9 delay_fall 60.1 delay 68 transition_rise 137.5 transition_fall 120
        energy 0.0005 ecycle 0.0011 leakage 0.05 pdp 1e-6 cinv 0.00089
        arcs {{related A pin Y when {} sense negative_unate label A->Y delay_rise 75.9 delay_fall 60.1 delay 68
               transition_rise 137.5 transition_fall 120 energy 0.0005 ecycle 0.0011 pdp 1e-6}}
        worst {label A->Y edge rise delay 75.9}}
    return $m
}
test format_measures_one_unit_per_quantity {
    set m [printable]
    set t [folis::spice::format_measures $m]
    foreach u {nW pF pJ} { assert {![regexp "\\m$u\\M" $t]} "no $u in the text: $t" }
    foreach l [dict get $m leakage] {
        set want [format %.4g [expr {[dict get $l value] * 1e3}]]
        assert_match "(?n)^leakage [dict get $l when] +$want pW$" $t "leakage [dict get $l when] in pW"
    }
    assert_match "(?n)^cell_leakage [format %.4g [expr {[dict get $m cell_leakage] * 1e3}]] pW" $t "cell_leakage in pW"
    set c [dict get $m pins A]
    assert_match "(?n)^pin A input, capacitance [format %.4g [expr {[dict get $c capacitance] * 1e3}]] fF \\(rise [format %.4g [expr {[dict get $c rise_capacitance] * 1e3}]] fF, fall [format %.4g [expr {[dict get $c fall_capacitance] * 1e3}]] fF\\)$" $t "pin capacitance in fF"
    assert_match {(?n)^FO4 \(load 3\.56 fF\)} $t "FO4 load in fF"
    assert_match {leakage 50 pW;} $t "FO4 leakage in pW"
    assert_match {(?n)^  output loads \(fF\) } $t "table loads in fF"
    assert_match {(?n)^  rise_power \(fJ, internal energy\)} $t "table energy in fJ"
    set first [lindex [dict get [lindex [dict get $m arcs] 0] rise_power] 0 0]
    assert_match "(?n)^    [format %.4g [expr {$first * 1e3}]] " $t "rise_power's first entry in fJ"
}
test format_measures_other_units_cannot_run {
    set m [printable]
    dict set m units {time ns capacitance fF energy pJ power nW voltage V}
    set code [catch {folis::spice::format_measures $m} e opt]
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    assert_match {are in units} $e
}

# ---------------------------------------------------------------- real sessions

set inv [folis::cellname inv_1]
set ext [folis::extract::run $inv [file join $::T(root) cells inv_1] [folis::mkrundir cells inv_1 ext]]
# The C netlist: the one characterisation runs on (lib/folis/extract.tcl).
set rc [dict get $ext c]
set simdir [folis::rundir sim]

# A load netlist of its own that defines the cell's own .subckt name (the
# grader's reference inv_1 for a submitted inv_1) goes into the deck as a
# renamed copy, and every load instance names the copy.
test load_netlist_of_its_own_is_included_renamed {
    set d [scratch ownload]
    file copy -force $::rc [file join $d ref.spice]
    set job [folis::spice::prepare $::inv $::rc fs_025C_0v45 [file join $d sim] -load [file join $d ref.spice]]
    set deck [folis::readfile [dict get $job deck]]
    set copy [file join $d sim folis_load__inv_1.spice]
    assert_match "\\.include $copy" $deck "the renamed copy is included"
    assert_match {(?n)^\.subckt folis_load__inv_1 A VGND VNB VPB VPWR Y$} [folis::readfile $copy] "renamed .subckt line"
    set loads [regexp -all -line -inline {^XS_y_\d+ .*$} $deck]
    assert_eq [llength $loads] 4 "four load instances on the swing bench"
    foreach l $loads { assert_match {folis_load__inv_1$} $l "load instance names the copy" }
    assert {![regexp -line {^XS .* folis_load__inv_1$} $deck]} "the cell itself is not the copy"
}

# Full tt session, reused below.
set tt {}
test tt_full_session {
    set ::tt [folis::spice::characterise $::inv $::rc tt [file join $::simdir tt] -full 1]
}
if {$tt ne ""} {
    set arc [lindex [dict get $tt arcs] 0]
    test tt_measures_keys {
        foreach k {cell corner process temp vdd netlist units swing pins arcs leakage cell_leakage fo4} {
            assert {[dict exists $::tt $k]} "key $k"
        }
        assert_eq [dict get $::tt units] {time ns capacitance pF energy pJ power nW voltage V}
        foreach k {related pin sense type slews loads cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            assert {[dict exists $::arc $k]} "arc key $k"
        }
        foreach k {load delay_rise delay_fall transition_rise transition_fall energy leakage pdp} {
            assert {[dict exists $::tt fo4 $k]} "fo4 key $k"
        }
        assert_eq [dict get $::arc sense] negative_unate
        assert_eq [dict get $::tt pins Y function] {!A}
        assert_eq [lmap l [dict get $::tt leakage] {dict get $l when}] {!A A}
    }
    test tt_measures_file_reads_back {
        set m [folis::liberty::read_measures [file join $::simdir tt measures.tcl]]
        assert_eq [dict keys $m] [dict keys $::tt] "keys"
        dict for {k v} $::tt { assert_eq [dict get $m $k] $v "measures.tcl key $k" }
    }
    test tt_tables_5x5_and_monotonic {
        set nl [llength [dict get $::arc loads]]
        set ns [llength [dict get $::arc slews]]
        assert {$nl >= 5 && $ns >= 5} "at least 5 x 5"
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            assert_eq [llength [dict get $::arc $t]] $ns "$t rows"
            foreach row [dict get $::arc $t] { assert_eq [llength $row] $nl "$t columns" }
        }
        # More load, more delay and transition, along every row.
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            foreach row [dict get $::arc $t] {
                for {set j 1} {$j < $nl} {incr j} {
                    assert {[lindex $row $j] > [lindex $row $j-1]} "$t grows with load: $row"
                }
            }
        }
    }
    test tt_loads_span_fo1_to_fo16 {
        set cin [dict get $::tt pins A capacitance]
        set loads [dict get $::arc loads]
        # The load unit is the inv_1 input capacitance seen in the FO4 bench;
        # the pin capacitance is measured on the NLDM bench: within 5 %.
        assert_near [lindex $loads 0] $cin 0.05 "FO1"
        assert_near [lindex $loads end] [expr {16 * $cin}] 0.05 "FO16"
        assert_near [dict get $::tt fo4 load] [lindex $loads 2] 1e-4 "FO4 is the third load"
        assert {$cin > 0.0005 && $cin < 0.005} "inv_1 input capacitance $cin pF is in 0.5-5 fF"
    }
    test tt_slews_span_cell_transitions {
        # The first slew is half the fastest FO1 transition (the FO1 run with
        # a fast input, range_f), the last 1.05 x the greatest FO16
        # transition (measured with the FO4 slew at the input) or the
        # block's input transition (§10) if that is more, and every output
        # transition of the tables is at most the last.
        set log [file join $::simdir tt folis__inv_1.tt_025C_0v45.log]
        set t [folis::readfile $log]
        foreach k {range_lo.t1 range_lo.t2 range_hi.t1 range_hi.t2 range_f.t1 range_f.t2} {
            assert {[regexp -line "^FOLIS-MEAS n0\\.$k (\\S+)\$" $t -> v]} "$k in the log"
            dict set rng $k [expr {$v * 1e9}]
        }
        assert {[dict get $rng range_lo.t1] != [dict get $rng range_lo.t2]} "unequal rise and fall transitions"
        set slews [dict get $::arc slews]
        assert_near [lindex $slews 0] [expr {0.5 * min([dict get $rng range_f.t1], [dict get $rng range_f.t2])}] 1e-4 "first slew = half the fastest FO1 transition (fast-input FO1 run)"
        set want [expr {1.05 * max([dict get $rng range_hi.t1], [dict get $rng range_hi.t2], [dict get [folis::spec sdc] input_transition])}]
        assert_near [lindex $slews end] $want 1e-4 "last slew = 1.05 x the greater of the greatest FO16 transition and the block's input transition"
        foreach t {rise_transition fall_transition} {
            foreach row [dict get $::arc $t] { foreach v $row { assert {$v <= [lindex $slews end]} "$t $v inside max_transition" } }
        }
    }
    test tt_fo4_figures {
        set f [dict get $::tt fo4]
        assert_near [dict get $f delay] [expr {([dict get $f delay_rise] + [dict get $f delay_fall]) / 2}] 1e-4 "mean delay"
        foreach k {delay_rise delay_fall transition_rise transition_fall} {
            assert {[dict get $f $k] > 10 && [dict get $f $k] < 1e5} "$k [dict get $f $k] ns in 10 ns-100 us"
        }
        # The FO4 load is 4 x Cinv, so the energy per transition is at least
        # half of 4 x Cinv x VDD^2.
        set cv2 [expr {[dict get $f load] * 0.45 * 0.45}]
        assert {[dict get $f energy] > 0.5 * $cv2 && [dict get $f energy] < 5 * $cv2} "energy [dict get $f energy] pJ against C V^2 $cv2 pJ"
        # E/cycle: one rise, one fall and 10 us of leakage; PDP = P_avg x tpd.
        assert_near [dict get $f ecycle] [expr {2 * [dict get $f energy] + [dict get $f leakage] * 1e-9 * 1e-5 * 1e12}] 1e-3 "E/cycle definition"
        assert_near [dict get $f pdp] [expr {[dict get $f ecycle] * 1e5 * [dict get $f delay] * 1e-9}] 1e-3 "PDP definition"
    }
    test tt_leakage_mean_and_positive {
        set v [lmap l [dict get $::tt leakage] {dict get $l value}]
        foreach x $v { assert {$x > 0} "leakage $x nW positive" }
        assert {[lindex $v 0] != [lindex $v 1]} "unequal state leakages"
        assert_near [dict get $::tt cell_leakage] [expr {([lindex $v 0] + [lindex $v 1]) / 2}] 1e-4 "mean of the states"
    }
    test tt_rise_power_holds_own_output_charge {
        # Internal energy of a rising output is about the cell's own output
        # capacitance x VDD^2 (0.1-5 fF) and hardly depends on the load.
        foreach row [dict get $::arc rise_power] {
            foreach e $row { assert {$e > 0.1e-3 * 0.2025 && $e < 5e-3 * 0.2025} "rise_power $e pJ" }
        }
    }

    # ---- log reading: truncated, garbled, failed measures are could-not-run.
    # The same deck as the tt session's (same netlist and options), so its
    # title matches the log's "Circuit:" line.
    set job [folis::spice::prepare $inv $rc tt [scratch logread] -full 1]
    set p [dict get $job p]
    set keys [dict get $job keys]
    set logf [file join $simdir tt folis__inv_1.tt_025C_0v45.log]
    set realog [folis::readfile $logf]
    proc cannot_run_on {text what} {
        set code [catch {folis::spice::read_log $::p $text LOG $::keys} e opt]
        assert {$code == 1} "$what: read_log must fail"
        assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "$what: error code"
        return $e
    }
    test log_intact_reads_same {
        assert_eq [dict remove [folis::spice::read_log $p $realog LOG $keys] netlist] [dict remove $tt netlist]
    }
    test log_truncated_before_sentinel_cannot_run {
        set i [string first "FOLIS-END sim" $realog]
        set e [cannot_run_on [string range $realog 0 $i-1] "cut before FOLIS-END"]
        assert_match "FOLIS-END sim" $e
    }
    test log_truncated_before_a_measure_cannot_run {
        # Cut in the middle of the NLDM measures, then add the sentinel back.
        set i [string first "FOLIS-MEAS n0.3.3.cell_rise" $realog]
        assert {$i > 0}
        set e [cannot_run_on "[string range $realog 0 $i-1]\nFOLIS-END sim\n" "cut before a measure"]
        assert_match "n0.3.3.cell_rise missing" $e
    }
    test log_garbled_measure_cannot_run {
        regsub -line {^(FOLIS-MEAS n0.2.2.cell_fall) \S+$} $realog {\1 1.2.3e-07} bad
        assert {$bad ne $realog}
        set e [cannot_run_on $bad "garbled value"]
        assert_match "n0.2.2.cell_fall is not a number" $e
    }
    # max_transition: one output transition of the tables just above the
    # last slew index is could-not-run; just below it reads.
    foreach t {rise_transition fall_transition} {
        test "log_$t\_past_max_transition_cannot_run" [list apply {{t} {
            set top [lindex [dict get $::arc slews] end]
            regsub -line "^(FOLIS-MEAS n0.5.5.$t) \\S+\$" $::realog "\\1 [expr {$top * 1.001e-9}]" bad
            assert {$bad ne $::realog} "n0.5.5.$t replaced"
            set e [cannot_run_on $bad "$t past max_transition"]
            assert_match "$t .* exceeds the last slew index" $e
            regsub -line "^(FOLIS-MEAS n0.5.5.$t) \\S+\$" $::realog "\\1 [expr {$top * 0.999e-9}]" ok
            folis::spice::read_log $::p $ok LOG $::keys
        }} $t]
    }
    test log_with_a_subckt_redefinition_cannot_run {
        # What ngspice prints when two netlists define one .subckt name (it
        # keeps the first): the loads would not be the netlist asked for.
        set i [string first "FOLIS-END sim" $::realog]
        set bad "[string range $::realog 0 $i-1]Warning: redefinition of .subckt folis__inv_1, ignored\n[string range $::realog $i end]"
        assert_match "redefinition of .subckt" [cannot_run_on $bad "subckt redefined"]
    }
    test log_of_another_deck_or_netlist_cannot_run {
        # The title's digest changed (another netlist), and the line removed.
        regsub -line {^(Circuit: .* sha256 )([0-9a-f]+)\s*$} $::realog {\1feed} other
        assert {$other ne $::realog} "the Circuit line's digest replaced"
        assert_match "log of another deck or netlist" [cannot_run_on $other "another netlist's log"]
        regsub -line {^Circuit: .*$} $::realog {} nocirc
        assert_match "no 'Circuit:' line" [cannot_run_on $nocirc "no Circuit line"]
        # A measure in hexadecimal is not a number here.
        regsub -line {^(FOLIS-MEAS n0.2.2.cell_fall) \S+$} $::realog {\1 0x10} hex
        assert_match "n0.2.2.cell_fall is not a number" [cannot_run_on $hex "hexadecimal value"]
    }
    test log_garbled_line_cannot_run {
        regsub -line {^FOLIS-MEAS (n0.2.2.cell_fall) (\S+)$} $realog {FOLIS-MEAS \1 \2 junk} bad
        set e [cannot_run_on $bad "garbled line"]
        assert_match "cannot read the measure line" $e
    }
    test log_failed_meas_cannot_run {
        # What ngspice prints when a .meas fails: the echo has no value.
        regsub -line {^(FOLIS-MEAS fo4.0.delay_rise) \S+$} $realog "\\1 \nError: &m_f0_d2: no such variable." bad
        assert {$bad ne $realog} "the log has the line fo4.0.delay_rise"
        set e [cannot_run_on $bad "failed .meas"]
        assert_match "fo4.0.delay_rise has no value" $e
    }
    test log_error_line_cannot_run {
        set e [cannot_run_on "Error: could not find a valid modelname\n$realog" "ngspice error"]
        assert_match "ngspice reported" $e
    }
    test log_unsettled_output_cannot_run {
        regsub -line {^(FOLIS-MEAS settle.n0_5_5_1.1.y) \S+$} $realog {\1 0.2} bad
        assert {$bad ne $realog}
        set e [cannot_run_on $bad "output not settled"]
        assert_match "half period was too short" $e
    }
    test log_missing_file_cannot_run {
        set code [catch {folis::readfile [file join $simdir tt nolog.log]} e opt]
        assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    }

    # ---- step size: halving the maximum step moves no figure by 1 % or more.
    test tt_step_halved_agrees {
        set m2 [folis::spice::characterise $::inv $::rc tt [file join $::simdir tt_steps2] -full 1 -steps 2]
        set a2 [lindex [dict get $m2 arcs] 0]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power} {
            foreach r1 [dict get $::arc $t] r2 [dict get $a2 $t] {
                foreach x $r1 y $r2 { assert_near $y $x 0.01 "$t" }
            }
        }
        foreach k {delay_rise delay_fall transition_rise transition_fall energy} {
            assert_near [dict get $m2 fo4 $k] [dict get $::tt fo4 $k] 0.01 "fo4 $k"
        }
    }
}

# ---------------------------------------------------------------- folis.tcl sim

test cli_sim_ss_prints_measures {
    lassign [folis_cmd sim inv_1 -corner ss -vdd 0.45] st out
    assert_eq $st 0 "exit status ($out)"
    assert_match {folis__inv_1 at ss_025C_0v45} $out
    assert_match {FO4 \(load} $out
    assert_match {swing   A=1 -> Y=} $out
    foreach u {nW pF pJ} { assert {![regexp "\\m$u\\M" $out]} "no $u printed" }
    assert_match {(?n)^cell_leakage [0-9.e+-]+ pW} $out "leakage in pW"
    assert_match {(?n)^pin A input, capacitance [0-9.e+-]+ fF} $out "pin capacitance in fF"
}
test cli_sim_unknown_corner_usage {
    set fresh [file join [folis::rundir] fresh_zz]
    file delete -force $fresh
    lassign [folis_cmd -env [list FOLIS_RUN $fresh] sim inv_1 -corner zz] st out
    assert_eq $st 1 "exit status"
    foreach c $::corners { assert_match $c $out "names $c" }
    assert {![file exists $fresh]} "no file touched"
}
# Phase 2 supplies (values.tcl phase2_vdd) are named as such, not as an
# unknown corner; a -vdd that is not the corner's is refused; no run folder
# is made for any of them.
test cli_sim_phase2_vdd_not_built {
    foreach v [folis::spec phase2_vdd] {
        set fresh [file join [folis::rundir] fresh_p2]
        file delete -force $fresh
        lassign [folis_cmd -env [list FOLIS_RUN $fresh] sim inv_1 -corner tt -vdd $v] st out
        assert_eq $st 1 "exit status ($out)"
        assert_match "VDD $v V is a phase 2 supply .*not built yet" $out "-vdd $v"
        assert {![string match "*unknown corner*" $out]} "not called an unknown corner: $out"
        assert {![file exists $fresh]} "no file touched"
    }
    lassign [folis_cmd sim inv_1 -corner tt_025C_0v45 -vdd 0.5] st out
    assert_eq $st 1
    assert_match {corner tt_025C_0v45 is at VDD 0.45 V, not the -vdd 0.5 V given} $out
    lassign [folis_cmd sim inv_1 -corner tt -vdd 0.5] st out
    assert_eq $st 1
    assert_match {unknown corner 'tt' at vdd 0.5} $out
}
test cli_sim_fill_cell_has_no_function {
    set fresh [file join [folis::rundir] fresh_fill]
    file delete -force $fresh
    lassign [folis_cmd -env [list FOLIS_RUN $fresh] sim fill_1 -corner tt] st out
    assert_eq $st 1 "exit status ($out)"
    assert_match {sim: fill_1 has no function to simulate} $out
    assert {![string match "*-function*" $out]} "no option sim does not have: $out"
    assert {![file exists $fresh]} "no file touched"
}
test cli_sim_unknown_cell_usage {
    lassign [folis_cmd sim nosuchcell -corner tt] st out
    assert_eq $st 1
    assert_match {unknown cell 'nosuchcell'} $out
}
test cli_sim_missing_corner_usage {
    lassign [folis_cmd sim inv_1] st out
    assert_eq $st 1
    assert_match {-corner is missing} $out
}

# ---------------------------------------------------------------- all corners

set ss {}
catch { set ss [folis::liberty::read_measures [folis::rundir cells inv_1 sim ss_025C_0v45 measures.tcl]] }
# The last slew index is 1.05 x the greater of the greatest FO16 transition
# and the block's input transition: at tt the input transition is the
# greater, at ss the FO16 transition (both orders of the two inputs).
test last_slew_is_the_greater_at_tt_and_at_ss {
    assert {$::tt ne "" && $::ss ne ""} "tt and ss measures exist"
    set floor [expr {1.05 * [dict get [folis::spec sdc] input_transition]}]
    set seen {}
    foreach m [list $::tt $::ss] logf [list [file join $::simdir tt folis__inv_1.tt_025C_0v45.log] \
            [folis::rundir cells inv_1 sim ss_025C_0v45 folis__inv_1.ss_025C_0v45.log]] {
        set c [dict get $m corner]
        set log [folis::readfile $logf]
        set hi 0
        # The FO16 runs with the FO4 slew (range_hi) and with the slow input
        # (range_h2): the last slew is 1.05 x the greatest of their output
        # transitions, or the floor.
        foreach k {range_hi.t1 range_hi.t2 range_h2.t1 range_h2.t2} {
            assert {[regexp -line "^FOLIS-MEAS n0\\.$k (\\S+)\$" $log -> v]} "$k in the $c log"
            set hi [expr {max($hi, 1.05 * $v * 1e9)}]
        }
        set last [lindex [dict get [lindex [dict get $m arcs] 0] slews] end]
        assert_near $last [expr {max($hi, $floor)}] 1e-4 "$c last slew"
        lappend seen [expr {$hi > $floor ? "fo16" : "floor"}]
    }
    assert_eq [lsort $seen] {floor fo16} "one corner of each kind ([join $seen {, }])"
}

set ref {}
set wide [file join [folis::rundir] scratch test_spice wide]
test reference_swing_every_corner {
    # sf and fs run as two ngspice processes at once (run_jobs), with a third
    # job whose deck lost its closing echo: that one alone is cannot-run.
    set jl {}
    foreach c {sf_025C_0v45 fs_025C_0v45} {
        lappend jl [folis::spice::prepare $::inv $::rc $c [file join $::simdir $c]]
    }
    set bad [folis::spice::prepare $::inv $::rc fs_025C_0v45 [file join $::simdir broken]]
    set t [folis::readfile [dict get $bad deck]]
    folis::writefile [dict get $bad deck] [string map {{echo "FOLIS-END sim"} {}} $t]
    lappend jl $bad
    set res [folis::spice::run_jobs $jl 2]
    assert_eq [lmap r $res {lindex $r 0}] {ok ok cannot-run} "job states"
    assert_match "FOLIS-END sim" [lindex $res 2 1]
    set l [list $::tt $::ss [lindex $res 0 1] [lindex $res 1 1]]
    assert_eq [lmap m $l {dict get $m corner}] $::corners "one dict per corner"
    set ::ref $l
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r status] pass "reference inv_1: [dict get $r reason]"
}
test fo4_report_written {
    assert {$::tt ne "" && $::ss ne ""} "tt and ss measures exist"
    set f [folis::spice::fo4_report [file join [scratch report] inv_1_fo4.md] $::tt $::ss]
    set t [folis::readfile $f]
    assert_match {tclsh folis.tcl sim inv_1 -corner tt} $t
    assert_match {## Corner tt_025C_0v45} $t
    assert_match {## Corner ss_025C_0v45} $t
    assert_match "\\| [format %.4g [dict get $::ss fo4 delay]] \\|" $t "ss FO4 delay (tpd) in the table"
    assert_match "\\| [format %.4g [expr {[dict get $::tt fo4 pdp] * 1e6}]] \\|" $t "tt PDP (aJ) in the table"
}

# §8.3: the PMOS widened (six 0.84 um fingers): swing fails at fs only.
test pmos_wide_fails_swing_at_fs_only {
    set d [apply_patch inv_1_pmos_wide.patch [file join $::T(root) cells inv_1] [file join [scratch wide] inv_1]]
    set ::wide [file dirname $d]
    set e [folis::extract::run $::inv $d [file join $::wide ext]]
    set jl {}
    foreach c $::corners {
        lappend jl [folis::spice::prepare $::inv [dict get $e c] $c [file join $::wide sim $c]]
    }
    set l {}
    foreach r [folis::spice::run_jobs $jl 2] {
        assert_eq [lindex $r 0] ok "session: [lindex $r 1]"
        lappend l [lindex $r 1]
    }
    set r [folis::spice::swing_verdict $l]
    assert_eq [dict get $r status] fail
    assert_match {^fs_025C_0v45 A=1: VOL of Y is [0-9.]+ % of VDD, above 10.0 %$} [dict get $r reason] "only fs fails"
    assert_eq [dict get $r worst_vol corner] fs_025C_0v45
    # Each other corner alone passes.
    foreach m $l {
        set c [dict get $m corner]
        if {$c eq "fs_025C_0v45"} continue
        foreach row [dict get $m swing] {
            set v [dict get $row outputs Y]
            if {[dict get $row inputs A]} { assert {$v <= 0.045} "$c VOL $v" } else { assert {$v >= 0.405} "$c VOH $v" }
        }
    }
}
test pmos_wide_layout_drc_and_lvs {
    set d [file join $::wide inv_1]
    assert {[file exists $d/folis__inv_1.mag]} "the patched copy exists"
    set r [folis::drc::run $::inv $d [file join $::wide drc]]
    assert_eq [dict get $r status] pass "DRC of the widened cell: [dict get $r reason]"
    set r [folis::lvs::run $::inv [file join $::wide ext $::inv.lvs.spice] $d/folis__inv_1.cdl [file join $::wide lvs]]
    assert_eq [dict get $r status] pass "LVS of the widened cell: [dict get $r reason]"
}
