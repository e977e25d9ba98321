# test_block_gates.tcl -- the block's step verdicts (Folis library
# specification, §10) read from synthetic reports and logs written here:
# the synthesised netlist, the router's violations, the placed masters, the
# DRC report, the STA log (slacks, limits, parasitic annotation,
# check_setup) and the RC rules OpenROAD's log says it read for each SPEF.
# Each gate has a case just inside its limit that passes, one just past it
# that fails, and reports missing or garbled that could not run. The same
# gates on the block run's own reports are in tests/test_block.tcl.
source [file join [file dirname [info script]] lib.tcl]

# ---- the gates on synthetic reports --------------------------------------
proc netlist_with {n {extra ""}} {
    set t "module tiny(a, y);\n  input \[3:0\] a;\n  output \[3:0\] y;\n  wire \[3:0\] n;\n"
    for {set i 0} {$i < $n} {incr i} { append t "  folis__inv_1 u$i (\n    .A(a\[0\]),\n    .Y(n\[0\])\n  );\n" }
    append t $extra "endmodule\n"
    return $t
}
foreach {tag n extra want} {
    8_inverters_pass 8 "" pass
    7_inverters_fail 7 "" fail
    9_inverters_fail 9 "" fail
    other_cell_fails 8 "  folis__buf_2 b0 (.A(a\[1\]), .X(y\[1\]));\n" fail
    assign_cannot_run 8 "  assign y\[0\] = a\[0\];\n" cannot-run
    garbled_cannot_run 8 "  folis__inv_1 u9 .A(a);\n" cannot-run
} {
    test block_synth_gate_$tag [string map [list @N $n @E [list $extra] @W $want @T $tag] {
        set f [folis::writefile [file join [scratch synth_@T] n.v] [netlist_with @N @E]]
        set r [folis::block::check_cells $f {folis__inv_1 8}]
        assert_eq [dict get $r status] @W "synth gate: [dict get $r reason]"
    }]
}
test block_synth_gate_missing_netlist_cannot_run {
    set r [folis::block::check_cells [file join [scratch synth_missing] none.v] {folis__inv_1 8}]
    assert_eq [dict get $r status] cannot-run "synth gate: [dict get $r reason]"
}

foreach {tag log drc want} {
    0_pass      "Number of violations = 3.\nNumber of violations = 0.\n" "" pass
    1_fail      "Number of violations = 0.\nNumber of violations = 1.\n" "" fail
    drc_listed_fail "Number of violations = 0.\n" "violation type: Short\n" fail
    no_line_cannot_run "detailed_route crashed\n" "" cannot-run
} {
    set ::B(route,$tag) [list [subst -nocommands -novariables $log] [subst -nocommands -novariables $drc]]
    test block_route_gate_$tag [string map [list @W $want @T $tag] {
        set d [scratch route_@T]
        lassign $::B(route,@T) log drc
        set r [folis::block::route_verdict [folis::writefile [file join $d or.log] $log] [folis::writefile [file join $d r.drc] $drc]]
        assert_eq [dict get $r status] @W "route gate: [dict get $r reason]"
    }]
}
test block_route_gate_missing_drc_report_cannot_run {
    set d [scratch route_nodrc]
    set r [folis::block::route_verdict [folis::writefile [file join $d or.log] "Number of violations = 0.\n"] [file join $d none.drc]]
    assert_eq [dict get $r status] cannot-run "route gate: [dict get $r reason]"
}

foreach {tag lines want} {
    8_pass        {folis__inv_1 8 sky130_fd_sc_hd__tapvpwrvgnd_1 4 folis__fill_1 20} pass
    7_fail        {folis__inv_1 7 sky130_fd_sc_hd__tapvpwrvgnd_1 4 folis__fill_1 20} fail
    9_fail        {folis__inv_1 9 sky130_fd_sc_hd__tapvpwrvgnd_1 4 folis__fill_1 20} fail
    no_tap_fail   {folis__inv_1 8 folis__fill_1 20} fail
    no_fill_fail  {folis__inv_1 8 sky130_fd_sc_hd__tapvpwrvgnd_1 4} fail
    other_fail    {folis__inv_1 8 sky130_fd_sc_hd__tapvpwrvgnd_1 4 folis__fill_1 20 sky130_fd_sc_hd__inv_1 1} fail
    none_cannot_run {} cannot-run
} {
    test block_placed_gate_$tag [string map [list @L [list $lines] @W $want] {
        set t "OpenROAD log\n"
        foreach {m n} @L { append t "folis: master $m $n\n" }
        set r [folis::block::placed_verdict $t {folis__inv_1 8} {sky130_fd_sc_hd__tapvpwrvgnd_1 folis__fill_1}]
        assert_eq [dict get $r status] @W "placement gate: [dict get $r reason]"
    }]
}

set ::B(drchead) "# DRC report\nunits um_per_internal 0.005\nstyle drc(full)\ncell tiny width 21.690 height 30.000\n"
foreach {tag body want} {
    0_errors_pass "count 0 total 0\nFOLIS-END blockdrc\n" pass
    1_error_fails "error | 1.000 2.000 1.100 2.100 | Metal1 spacing < 0.14um (met1.2)\ncount 1 total 1\nFOLIS-END blockdrc\n" fail
    no_sentinel_cannot_run "count 0 total 0\n" cannot-run
    garbled_line_cannot_run "errr | 1 2 3 4 | x\ncount 0 total 0\nFOLIS-END blockdrc\n" cannot-run
    count_mismatch_cannot_run "error | 1.000 2.000 1.100 2.100 | Metal1 spacing (met1.2)\ncount 2 total 2\nFOLIS-END blockdrc\n" cannot-run
    no_count_cannot_run "FOLIS-END blockdrc\n" cannot-run
    total_disagrees_cannot_run "count 0 total 3\nFOLIS-END blockdrc\n" cannot-run
    other_style_cannot_run "style drc(fast)\ncount 0 total 0\nFOLIS-END blockdrc\n" cannot-run
} {
    set ::B(drc,$tag) [subst -nocommands -novariables $body]
    test block_drc_gate_$tag [string map [list @W $want @T $tag] {
        set f [folis::writefile [file join [scratch drc_@T] r.rpt] "$::B(drchead)$::B(drc,@T)"]
        set r [folis::block::drc_parse $f]
        assert_eq [dict get $r status] @W "block DRC gate: [dict get $r reason]"
    }]
}
test block_drc_gate_missing_report_cannot_run {
    set r [folis::block::drc_parse [file join [scratch drc_missing] none.rpt]]
    assert_eq [dict get $r status] cannot-run "block DRC gate: [dict get $r reason]"
}

# STA verdict: worst slack >= 0 (0 passes, -0.001 fails), no violator, every
# output constrained; the worst is the least slack, in either order.
# ANN: the lines between "folis: annotation begin" and "end" (OpenSTA's
# report of the block's own run: every driver annotated); "none" leaves the
# section out.
set ::B(ann,clean) "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
# SETUP: the lines between "folis: check_setup begin" and "end CLEAN"
# (OpenSTA's check_setup of the block's own run: nothing listed, CLEAN 1);
# "none" leaves the section out.
set ::B(setup,clean) {"" 1}
# LIM: the worst slack of the max_slew, max_capacitance and max_fanout
# checks ("-" leaves that line out).
proc sta_log {slacks worst {viol {0 0 0}} {unc 0} {sentinel 1} {ann clean} {lim {591.7 0.0145 7}} {setup clean}} {
    set t ""
    if {$ann ne "none"} { append t "folis: annotation begin\n$::B(ann,$ann)folis: annotation end\n" }
    if {$setup ne "none"} {
        lassign $::B(setup,$setup) body clean
        append t "folis: check_setup begin\n${body}folis: check_setup end $clean\n"
    }
    append t "folis: corner tt_025C_0v45\n"
    foreach {p s} $slacks { append t "folis: slack $p $s\n" }
    set n [expr {[llength $slacks] / 2 + $unc}]
    for {set i 0} {$i < $unc} {incr i} { append t "folis: unconstrained u$i\n" }
    append t "folis: endpoints $n unconstrained $unc\n"
    append t "folis: worst_slack max $worst\n"
    append t "folis: violators max_slew [lindex $viol 0] max_capacitance [lindex $viol 1] max_fanout [lindex $viol 2]\n"
    foreach k {max_slew max_capacitance max_fanout} v $lim l {5000 0.05 8} {
        if {$v ne "-"} { append t "folis: limit $k slack $v limit $l\n" }
    }
    if {$sentinel} { append t "FOLIS-END sta\n" }
    return $t
}
foreach {tag slacks worst viol unc sentinel nout want} {
    slack_0_passes           {y[0] 0.000 y[1] 5 y[2] 6 y[3] 7}       0.000  {0 0 0} 0 1 4 pass
    slack_plus_passes        {y[0] 0.001 y[1] 5 y[2] 6 y[3] 7}       0.001  {0 0 0} 0 1 4 pass
    slack_minus_fails        {y[0] -0.001 y[1] 5 y[2] 6 y[3] 7}      -0.001 {0 0 0} 0 1 4 fail
    worst_first_fails        {y[0] -1 y[1] 5 y[2] 6 y[3] 7}          -1     {0 0 0} 0 1 4 fail
    worst_last_fails         {y[0] 7 y[1] 6 y[2] 5 y[3] -1}          -1     {0 0 0} 0 1 4 fail
    max_slew_1_fails         {y[0] 1 y[1] 5 y[2] 6 y[3] 7}          1      {1 0 0} 0 1 4 fail
    max_cap_1_fails          {y[0] 1 y[1] 5 y[2] 6 y[3] 7}          1      {0 1 0} 0 1 4 fail
    max_fanout_1_fails       {y[0] 1 y[1] 5 y[2] 6 y[3] 7}          1      {0 0 1} 0 1 4 fail
    unconstrained_fails      {y[0] 1 y[1] 5 y[2] 6}                 1      {0 0 0} 1 1 4 fail
    no_sentinel_cannot_run   {y[0] 1 y[1] 5 y[2] 6 y[3] 7}          1      {0 0 0} 0 0 4 cannot-run
    endpoints_short_cannot_run {y[0] 1 y[1] 5 y[2] 6}               1      {0 0 0} 0 1 4 cannot-run
    worst_disagrees_cannot_run {y[0] 1 y[1] 5 y[2] 6 y[3] 7}        5      {0 0 0} 0 1 4 cannot-run
    nonnumeric_cannot_run    {y[0] INF y[1] 5 y[2] 6 y[3] 7}        5      {0 0 0} 0 1 4 cannot-run
} {
    test block_sta_gate_$tag [string map [list @S [list $slacks] @K $worst @V [list $viol] @U $unc @E $sentinel @N $nout @W $want @T $tag] {
        set f [folis::writefile [file join [scratch sta_@T] sta.log] [sta_log @S @K @V @U @E]]
        set r [folis::block::sta_parse $f sta-tt_025C_0v45 @N]
        assert_eq [dict get $r status] @W "STA gate: [dict get $r reason]"
        if {"@T" in {worst_first_fails worst_last_fails}} {
            assert_eq [dict get $r worst_slack] -1 "the worst slack is the least"
        }
    }]
}
# The parasitic annotation report: every driver annotated (§10: no
# unannotated net), the power ports too (the timing netlist has none).
foreach {tag ann want} {
    none_unannotated_passes "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n" pass
    power_ports_unannotated_cannot_run "Found 2 unannotated drivers.\n VGND\n VPWR\nFound 0 partially unannotated drivers.\n" cannot-run
    one_power_port_unannotated_cannot_run "Found 1 unannotated drivers.\n VPWR\nFound 0 partially unannotated drivers.\n" cannot-run
    signal_driver_unannotated_cannot_run "Found 1 unannotated drivers.\n u4/Y\nFound 0 partially unannotated drivers.\n" cannot-run
    input_port_unannotated_cannot_run "Found 1 unannotated drivers.\n a\[0\]\nFound 0 partially unannotated drivers.\n" cannot-run
    partial_cannot_run "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n u7/Y\n  u6/A\n" cannot-run
    count_disagrees_cannot_run "Found 1 unannotated drivers.\nFound 0 partially unannotated drivers.\n" cannot-run
    garbled_cannot_run "Found zero unannotated drivers.\nFound 0 partially unannotated drivers.\n" cannot-run
    no_partial_line_cannot_run "Found 0 unannotated drivers.\n" cannot-run
    empty_cannot_run "" cannot-run
    missing_cannot_run none cannot-run
} {
    if {$ann ne "none"} { set ::B(ann,$tag) [subst -nocommands -novariables $ann]; set ann $tag }
    test block_sta_gate_annotation_$tag [string map [list @A $ann @W $want @T $tag] {
        set f [folis::writefile [file join [scratch sta_ann_@T] sta.log] [sta_log {y[0] 1 y[1] 5 y[2] 6 y[3] 7} 1 {0 0 0} 0 1 @A]]
        set r [folis::block::sta_parse $f sta-tt_025C_0v45 4]
        assert_eq [dict get $r status] @W "STA gate: [dict get $r reason]"
        if {"@W" eq "cannot-run" && [string match *power_port* @T]} {
            assert_match {annotates no net of .*VPWR} [dict get $r reason] "the power port is named"
        }
    }]
}

# OpenSTA's check_setup report: nothing listed passes; an unconstrained
# endpoint (one of four outputs) or a port without its delay fails; a
# report missing, garbled, miscounted or whose answer disagrees with its
# list could not run.
foreach {tag body clean want} {
    clean_passes          "" 1 pass
    unconstrained_1_fails "Warning: There is 1 unconstrained endpoint.\n  y\[3\]\n" 0 fail
    unconstrained_power_fails "Warning: There are 2 unconstrained endpoints.\n  VGND\n  VPWR\n" 0 fail
    no_input_delay_fails  "Warning: There is 1 input port missing set_input_delay.\n  a\[1\]\n" 0 fail
    count_disagrees_cannot_run "Warning: There are 2 unconstrained endpoints.\n  y\[3\]\n" 0 cannot-run
    garbled_cannot_run    "Warning: unconstrained endpoints y\[3\]\n" 0 cannot-run
    clean_but_listed_cannot_run "Warning: There is 1 unconstrained endpoint.\n  y\[3\]\n" 1 cannot-run
    listed_none_but_not_clean_cannot_run "" 0 cannot-run
    answer_garbled_cannot_run "" yes cannot-run
    missing_cannot_run    none - cannot-run
} {
    set setup none
    if {$body ne "none"} { set ::B(setup,$tag) [list [subst -nocommands -novariables $body] $clean]; set setup $tag }
    test block_sta_gate_check_setup_$tag [string map [list @S $setup @W $want @T $tag] {
        set f [folis::writefile [file join [scratch sta_setup_@T] sta.log] [sta_log {y[0] 1 y[1] 5 y[2] 6 y[3] 7} 1 {0 0 0} 0 1 clean {591.7 0.0145 7} @S]]
        set r [folis::block::sta_parse $f sta-tt_025C_0v45 4]
        assert_eq [dict get $r status] @W "STA gate: [dict get $r reason]"
        if {"@W" eq "fail"} { assert_match {check_setup: 1 |check_setup: 2 } [dict get $r reason] "the reason" }
    }]
}

# The worst slack of each limit check: below 0 fails even when OpenSTA's
# violator count reads 0; a line missing or not a number could not run.
foreach {tag lim want} {
    cap_slack_0_passes          {591.7 0 7}            pass
    cap_slack_minus_fails       {591.7 -1.1e-06 7}     fail
    slew_slack_minus_fails      {-0.001 0.0145 7}      fail
    fanout_slack_minus_fails    {591.7 0.0145 -1}      fail
    cap_line_missing_cannot_run {591.7 - 7}            cannot-run
    slew_slack_inf_cannot_run   {INF 0.0145 7}         cannot-run
} {
    test block_sta_gate_limit_$tag [string map [list @L [list $lim] @W $want @T $tag] {
        set f [folis::writefile [file join [scratch sta_lim_@T] sta.log] [sta_log {y[0] 1 y[1] 5 y[2] 6 y[3] 7} 1 {0 0 0} 0 1 clean @L]]
        set r [folis::block::sta_parse $f sta-tt_025C_0v45 4]
        assert_eq [dict get $r status] @W "STA gate: [dict get $r reason]"
    }]
}

test block_sta_gate_missing_log_cannot_run {
    set r [folis::block::sta_parse [file join [scratch sta_missing] none.log] sta-tt_025C_0v45 4]
    assert_eq [dict get $r status] cannot-run "STA gate: [dict get $r reason]"
}

# ---- the RC rules of each SPEF -------------------------------------------
# The pnr step reads OpenROAD's log: for each "folis: spef CORNER FILE"
# line, the one extraction model file OpenROAD said it read since the
# previous one ("[INFO RCX-0435] Reading extraction model file F ..."),
# against folis::block::corner_rc (values.tcl's corner and RC pairs).
# PAIRS: corner and RC ("-" garbles the SPEF line; "none" reads no model
# file before it; "nom+max" reads two).
proc spef_lines {pairs} {
    set t "OpenROAD log\n"
    foreach {c rc} $pairs {
        foreach r [split $rc +] {
            if {$r in {- none}} continue
            set rules [file join [folis::pdk] libs.tech openlane [folis::spec rc_rules $r]]
            append t "\[INFO RCX-0435\] Reading extraction model file $rules ...\n"
            append t "\[INFO RCX-0045\] Extract 12 nets, 25 rsegs, 25 caps, 25 ccs\n"
        }
        if {$rc eq "-"} { append t "folis: spef $c\n"; continue }
        append t "folis: spef $c /run/block/tiny/pnr/tiny.$c.spef\n"
    }
    return $t
}
foreach {tag pairs want} {
    pairs_of_spec_pass   {tt_025C_0v45 nom ss_025C_0v45 max} pass
    tt_ss_swapped_fails  {tt_025C_0v45 max ss_025C_0v45 nom} fail
    ss_nom_fails         {tt_025C_0v45 nom ss_025C_0v45 nom} fail
    tt_min_fails         {tt_025C_0v45 min ss_025C_0v45 max} fail
    extra_corner_fails   {tt_025C_0v45 nom ss_025C_0v45 max sf_025C_0v45 max} fail
    ss_line_missing_cannot_run {tt_025C_0v45 nom} cannot-run
    no_line_cannot_run   {} cannot-run
    garbled_line_cannot_run {tt_025C_0v45 nom ss_025C_0v45 -} cannot-run
    two_lines_cannot_run {tt_025C_0v45 nom ss_025C_0v45 max tt_025C_0v45 nom} cannot-run
    no_model_read_cannot_run {tt_025C_0v45 nom ss_025C_0v45 none} cannot-run
    two_models_read_cannot_run {tt_025C_0v45 nom ss_025C_0v45 nom+max} cannot-run
} {
    test block_spef_rules_gate_$tag [string map [list @P [list $pairs] @W $want] {
        set r [folis::block::spef_rules_verdict [spef_lines @P] [folis::block::corner_rc]]
        assert_eq [dict get $r status] @W "SPEF rules gate: [dict get $r reason]"
    }]
}
test block_spef_rules_gate_model_line_garbled_cannot_run {
    set t [string map {"Reading extraction model file" "Reading extraction model"} [spef_lines {tt_025C_0v45 nom ss_025C_0v45 max}]]
    set r [folis::block::spef_rules_verdict $t [folis::block::corner_rc]]
    assert_eq [dict get $r status] cannot-run "SPEF rules gate: [dict get $r reason]"
}

test block_drc_gate_no_cell_line_cannot_run {
    set f [folis::writefile [file join [scratch drc_nocell] r.rpt] "# DRC report\nunits um_per_internal 0.005\nstyle drc(full)\ncount 0 total 0\nFOLIS-END blockdrc\n"]
    set r [folis::block::drc_parse $f]
    assert_eq [dict get $r status] cannot-run "block DRC gate: [dict get $r reason]"
}
test block_drc_gate_error_line_cannot_run {
    set f [folis::writefile [file join [scratch drc_errline] r.rpt] "$::B(drchead)ERROR top cell tiny is empty\ncount 0 total 0\nFOLIS-END blockdrc\n"]
    set r [folis::block::drc_parse $f]
    assert_eq [dict get $r status] cannot-run "block DRC gate: [dict get $r reason]"
}
