# test_block.tcl -- the tiny block through `tclsh folis.tcl block` (Folis
# library specification, §10), its gates read from synthetic reports, and
# planted faults: a shape moved in the block GDS and in the block DEF (DRC),
# two inverter outputs swapped in the reference netlist (LVS), a missing
# Liberty and a stand-in Liberty (could not run), a SPEF net renamed (STA
# could not run), the RC rules of the two corners swapped and ss extracted
# with nom rules (pnr fails), limits just past the design's values (STA
# fails). tests/test_block_cases.tcl holds the cases of missing inputs and
# tools, and of timing that fails at one corner; tests/test_block_gates.tcl
# the gates read on synthetic reports.
source [file join [file dirname [info script]] lib.tcl]

# ---- a stand-in Liberty, for the cases that need a Liberty to refuse -------
# Written into a scratch folder of this test's run folder, never where the
# block looks for its Liberty (the block refuses it: its header says
# STAND-IN). Its numbers are plausible guesses for inv_1 at 0.45 V (delays
# 100-2000 ns), not measured. FUNC: pin Y's function.
proc standin_liberty {corner file {func "!A"}} {
    set k [expr {$corner eq "ss_025C_0v45" ? 3.0 : 1.0}]
    set proc [string range $corner 0 1]
    set tr {10 100 500 1000 5000}
    set ld {0.0005 0.002 0.006 0.02 0.05}
    proc tbl {tr ld k d0 a r} {
        set rows {}
        foreach t $tr {
            set row {}
            foreach c $ld { lappend row [format %.3f [expr {$k*($d0 + $a*$t + $r*$c)}]] }
            lappend rows "\"[join $row {, }]\""
        }
        return [join $rows ", \\\n                    "]
    }
    set idx "index_1 (\"[join $tr {, }]\"); index_2 (\"[join $ld {, }]\");"
    set t ""
    append t "/* STAND-IN Liberty for block flow development: the numbers are plausible\n"
    append t "   guesses, not a characterisation of folis__inv_1. */\n"
    append t "library (folis__$corner) {\n"
    append t "  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append t "  current_unit : \"1uA\";\n  capacitive_load_unit (1, pf);\n  leakage_power_unit : \"1nW\";\n"
    append t "  pulling_resistance_unit : \"1kohm\";\n"
    append t "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n"
    append t "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;\n"
    append t "  slew_lower_threshold_pct_rise : 10; slew_upper_threshold_pct_rise : 90;\n"
    append t "  slew_lower_threshold_pct_fall : 10; slew_upper_threshold_pct_fall : 90;\n"
    append t "  nom_process : 1; nom_temperature : 25; nom_voltage : 0.45;\n"
    append t "  operating_conditions ($corner) { process : 1; temperature : 25; voltage : 0.45; }\n"
    append t "  default_operating_conditions : $corner;\n"
    append t "  voltage_map (VPWR, 0.45); voltage_map (VPB, 0.45); voltage_map (VGND, 0); voltage_map (VNB, 0);\n"
    append t "  lu_table_template (t5x5) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; $idx }\n"
    append t "  cell (folis__inv_1) {\n    area : 3.7536;\n    cell_leakage_power : 0.01;\n"
    foreach {p d} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        if {$d in {nwell pwell}} {
            append t "    pg_pin ($p) { pg_type : $d; physical_connection : device_layer; voltage_name : $p; }\n"
        } else {
            append t "    pg_pin ($p) { pg_type : $d; voltage_name : $p; }\n"
        }
    }
    append t "    pin (A) { direction : input; capacitance : 0.0015; related_power_pin : VPWR; related_ground_pin : VGND; }\n"
    set fattr [expr {$func eq "" ? "" : " function : \"$func\";"}]
    append t "    pin (Y) {\n      direction : output;$fattr max_capacitance : 0.05; max_transition : 5000;\n"
    append t "      related_power_pin : VPWR; related_ground_pin : VGND;\n"
    append t "      timing () {\n        related_pin : \"A\"; timing_sense : negative_unate; timing_type : combinational;\n"
    foreach {g d0 a r} {cell_rise 60 0.25 45000 cell_fall 40 0.2 30000 rise_transition 40 0.05 90000 fall_transition 30 0.05 60000} {
        append t "        $g (t5x5) { $idx values ([tbl $tr $ld $k $d0 $a $r]); }\n"
    }
    append t "      }\n    }\n  }\n"
    append t "  cell (folis__fill_1) {\n    area : 1.2512;\n    dont_use : true;\n"
    foreach {p d} {VPWR primary_power VGND primary_ground} {
        append t "    pg_pin ($p) { pg_type : $d; voltage_name : $p; }\n"
    }
    append t "  }\n}\n"
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
    return $file
}

set ::B(top) tiny
set ::B(out) [folis::rundir block tiny]

# ---- the Folis Liberty the flow needs --------------------------------------
# The block reads the Folis Liberty from this test's run folder (views/) or
# the committed views/lib/. When neither holds one (or only a stand-in),
# `tclsh folis.tcl build inv_1` writes it into this test's run folder, its
# ngspice sessions one at a time.
test block_folis_liberty_found_or_built {
    set need {}
    foreach c [folis::corners timing] {
        if {[catch {folis::block::liberty $c} err]} { lappend need "$c: $err" }
    }
    if {[llength $need]} {
        puts "note: [join $need {; }]; building inv_1 into [folis::rundir]"
        set d [scratch build]
        set w [folis::writefile [file join $d build1.tcl] {
lappend auto_path [file join [lindex $argv 0] lib]
package require folis
set folis::build::jobs 1
exit [folis::build::main inv_1]
}]
        set code [catch {exec [info nameofexecutable] $w $::T(root) </dev/null 2>@1} out]
        folis::writefile [file join $d build.out] $out
        foreach l [split $out \n] { if {[regexp {^(liberty|sim) } $l]} { puts "  | $l" } }
        assert {[regexp -all -line {^liberty\s+pass\s} $out] == [llength [folis::corners liberty]]} "the build's Liberty steps (all in [file join $d build.out])"
    }
    foreach c [folis::corners timing] {
        set f [folis::block::liberty $c]
        assert {![folis::block::standin $f]} "$f is a stand-in"
    }
}

# Files planted in the block's run folder and beside it before the flow runs:
# the flow must remove the first (its own folder) and keep the second.
set ::B(stale) [folis::writefile [file join $::B(out) sta stale_marker.txt] "stale: from an earlier run\n"]
set ::B(beside) [folis::writefile [folis::rundir block beside.txt] "not the block's folder\n"]

# Runs `tclsh folis.tcl ARGS` in a child with FOLIS_RUN set to RUN; returns
# {status output}. Only FOLIS_RUN is set and put back, element by element.
proc folis_child {tree run args} {
    set had [info exists ::env(FOLIS_RUN)]
    if {$had} { set saved $::env(FOLIS_RUN) }
    set ::env(FOLIS_RUN) $run
    set code [catch {exec [info nameofexecutable] [file join $tree folis.tcl] {*}$args </dev/null 2>@1} out opt]
    if {$had} { set ::env(FOLIS_RUN) $saved } else { unset ::env(FOLIS_RUN) }
    set st 0
    if {$code} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $st $out]
}

# ---- the whole block -----------------------------------------------------
test block_all_steps_pass {
    lassign [folis_child $::T(root) [folis::rundir] block] st out
    foreach l [split $out \n] { puts "  | $l" }
    set steps {}
    foreach l [split $out \n] {
        if {[regexp {^(\S+)\s+(pass|fail|cannot-run|listed)\s+(.*)$} $l -> step status reason]} {
            dict set steps $step $status
        }
    }
    foreach s {liberty-tt_025C_0v45 liberty-ss_025C_0v45 views synth pnr merge drc lvs sta-tt_025C_0v45 sta-ss_025C_0v45} {
        assert {[dict exists $steps $s]} "no line for step $s"
        assert_eq [dict get $steps $s] pass "step $s"
    }
    assert_eq $st 0 "exit status"
    assert_match {synth\s+pass\s+8 folis__inv_1, no other cell} $out "synth line"
    # Each step's start and end with its time (stderr), and where the
    # outputs are.
    foreach s {views synth pnr merge drc lvs sta-tt_025C_0v45 sta-ss_025C_0v45} {
        assert_match "(?n)^\\\[block\\\] [string map {- \\-} $s] \\.\\.\\.\$" $out "start line of $s"
        assert_match "(?n)^\\\[block\\\] [string map {- \\-} $s] done in \[0-9\]+\\.\[0-9\] s \\(pass\\)\$" $out "end line of $s"
    }
    foreach {what f} [list def pnr/tiny.def gds gds/tiny.gds drc drc/tiny.drc.rpt lvs lvs/tiny.lvs.rpt] {
        set path [file join $::B(out) $f]
        assert {[string first [format "%-18s %-10s %s" $what at $path] $out] >= 0} "the output names where $what is ($path)"
        assert {[file exists $path]} "$path"
    }
    assert_match {unmet\s+listed\s+block_repair: block repair steps \(repair_design, repair_timing\) \(§10\): waiting for buf_2} $out "unmet row"
}

test block_run_folder_cleared_at_start {
    # Planted before the flow ran (above): gone from the block's folder,
    # kept beside it.
    assert {![file exists $::B(stale)]} "$::B(stale) from before the run is still there"
    assert {[file exists $::B(beside)]} "$::B(beside), beside the block's folder, was removed"
}

test block_run_folder_in_tree_refused {
    # FOLIS_RUN set to a copy of the project's tree: the block's run folder
    # would be the copy's block/tiny/, which holds the design's sources.
    set d [scratch intree]
    set tree [file join $d tree]
    file mkdir $tree
    foreach x {folis.tcl lib block cells magic netgen spec} {
        file copy [file join $::T(root) $x] [file join $tree $x]
    }
    # folis::rundir refuses a FOLIS_RUN that holds the repository (a usage
    # error, exit 1) before the block's own clearing guard is reached.
    lassign [folis_child $tree $tree block] st out
    assert_eq $st 1 "exit status with the run folder in the tree; output: $out"
    assert_match {holds the repository} $out "the refusal is said"
    assert {[file exists [file join $tree block tiny tiny.v]]} "the copy's block/tiny/tiny.v was removed"
}

test block_spef_max_rc_above_nom {
    # tt reads the nominal RC SPEF, ss the maximum: every net's total
    # capacitance at max is at least nom's, and some are larger.
    set tot {}
    foreach c {tt_025C_0v45 ss_025C_0v45} {
        set f [file join $::B(out) pnr $::B(top).$c.spef]
        foreach {- net cap} [regexp -all -inline -line {^\*D_NET (\S+) ([0-9.eE+-]+)$} [folis::readfile $f]] {
            dict set tot $c $net $cap
        }
    }
    assert {[dict size [dict get $tot tt_025C_0v45]] > 0} "no *D_NET in the tt SPEF"
    assert_eq [lsort [dict keys [dict get $tot tt_025C_0v45]]] [lsort [dict keys [dict get $tot ss_025C_0v45]]] "nets of the two SPEFs"
    set larger 0
    dict for {n v} [dict get $tot tt_025C_0v45] {
        set m [dict get $tot ss_025C_0v45 $n]
        assert {$m >= $v} "net $n: max RC $m below nom $v"
        if {$m > $v} { incr larger }
    }
    assert {$larger > 0} "the max RC SPEF equals the nom one"
}

# ---- planted faults on copies of the block's outputs ---------------------
test block_drc_planted_gds_shape_moved_fails {
    set d [scratch gds_moved]
    set in [file join $::B(out) gds $::B(top).gds]
    set copy [file join $d in.gds]
    file copy $in $copy
    set moved [file join $d moved.gds]
    # A Magic edit on the copy: the polycont of folis__inv_1 (0.40-0.57 x
    # 1.075-1.245 um in the cell) moved 0.1 um left, off its poly pad.
    set s [folis::writefile [file join $d edit.tcl] [string map [list @IN $copy @OUT $moved] {
drc off
gds readonly false
gds read @IN
load folis__inv_1
units microns
box 0.40 1.075 0.57 1.245
select area polycont
if {[llength [lindex [what -list] 0]] == 0} { puts "folis: nothing selected"; quit -noprompt }
move w 0.1
select clear
load tiny
gds write @OUT
puts "FOLIS-END edit"
quit -noprompt
}]]
    set rc [folis::pdkfile libs.tech magic $::env(PDK).magicrc]
    set t [folis::run [file join $d edit.log] [list [folis::tool magic] -dnull -noconsole -rcfile $rc $s]]
    folis::require_sentinel $t edit [file join $d edit.log]
    set r [folis::block::drc $::B(top) $moved [file join $d drc]]
    assert_eq [dict get $r status] fail "block DRC of the moved polycont: [dict get $r reason]"
    set e [lindex [dict get $r errors] 0]
    assert_match {^-?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+$} [lindex $e 0] "error coordinates"
    assert_match {\S} [lindex $e 1] "error rule text"
}

test block_drc_planted_def_cell_moved_fails {
    set d [scratch def_moved]
    set def [folis::readfile [file join $::B(out) pnr $::B(top).def]]
    # u0 moved up half a row (1.36 um): its n-diffusion lands in the row's nwell.
    assert {[regexp {\n\s*- u0 folis__inv_1 \+ PLACED \( (\d+) (\d+) \)} $def -> x y]} "u0 in the DEF"
    set n [regsub {(\n\s*- u0 folis__inv_1 \+ PLACED \( )(\d+) (\d+)( \))} $def "\\1$x [expr {$y + 1360}]\\4" def]
    assert_eq $n 1 "u0's placement line"
    set f [folis::writefile [file join $d $::B(top).def] $def]
    set gds [lsort [glob [file join $::B(out) views *.gds]]]
    set m [folis::block::merge [folis::block::design] $f $gds [file join $d gds]]
    assert_eq [dict get $m status] pass "merge of the moved DEF: [dict get $m reason]"
    set r [folis::block::drc $::B(top) [dict get $m gds] [file join $d drc]]
    assert_eq [dict get $r status] fail "block DRC of the moved cell: [dict get $r reason]"
}

test block_lvs_planted_outputs_swapped_fails {
    set d [scratch lvs_swap]
    set v [folis::readfile [file join $::B(out) pnr $::B(top).pg.v]]
    # Two inverter outputs swapped: the one driving y[2] drives y[3] and back.
    set v2 [string map {".Y(y\[2\])" ".Y(@A)" ".Y(y\[3\])" ".Y(@B)"} $v]
    set v2 [string map {".Y(@A)" ".Y(y\[3\])" ".Y(@B)" ".Y(y\[2\])"} $v2]
    assert {$v2 ne $v} "the swap changed nothing"
    set f [folis::writefile [file join $d $::B(top).pg.v] $v2]
    set cdl [file join $::T(root) cells inv_1 folis__inv_1.cdl]
    set r [folis::block::lvs $::B(top) [file join $::B(out) gds $::B(top).gds] $f [list $cdl] [file join $d lvs]]
    assert_eq [dict get $r status] fail "block LVS with swapped outputs: [dict get $r reason]"
    # The same run on the unchanged netlist passes.
    set r [folis::block::lvs $::B(top) [file join $::B(out) gds $::B(top).gds] [file join $::B(out) pnr $::B(top).pg.v] [list $cdl] [file join $d lvs_same]]
    assert_eq [dict get $r status] pass "block LVS of the unchanged netlist: [dict get $r reason]"
}

test block_missing_liberty_cannot_run {
    # A copy of the project's sources without views/, run with an empty run folder.
    set d [scratch nolib]
    set tree [file join $d tree]
    file mkdir $tree
    foreach x {folis.tcl lib block cells magic netgen spec} {
        file copy [file join $::T(root) $x] [file join $tree $x]
    }
    lassign [folis_child $tree [file join $d run] block] st out
    assert_eq $st 2 "exit status without a Liberty; output: $out"
    assert_match {liberty-tt_025C_0v45\s+cannot-run\s+.*folis__tt_025C_0v45\.lib} $out "the missing file is named"
    assert_match {synth\s+cannot-run\s+needs} $out "synth waits for the Liberty"
}

test block_liberty_run_views_before_committed {
    set saved [expr {[info exists ::env(FOLIS_RUN)] ? $::env(FOLIS_RUN) : ""}]
    set d [scratch libpick]
    set ::env(FOLIS_RUN) $d
    set code [catch {
        set cands [folis::block::liberty_candidates tt_025C_0v45]
        assert_eq [lindex $cands 0] [file join $d views lib folis__tt_025C_0v45.lib] "first place"
        assert_eq [lindex $cands end] [file join $::T(root) views lib folis__tt_025C_0v45.lib] "last place"
        # Written there directly, not published: refused.
        set f [folis::writefile [file join $d views lib folis__tt_025C_0v45.lib] "library (x) { }\n"]
        assert {[catch {folis::block::liberty tt_025C_0v45} e]} "an unpublished Liberty was taken"
        assert_match {not in the manifest|no published views} $e
        # Published by a build (publish.tcl): taken first.
        file delete $f
        folis::writefile [file join $d stage views lib folis__tt_025C_0v45.lib] "library (x) { }\n"
        folis::publish::publish test tiny [file join $d stage]
        assert_eq [folis::block::liberty tt_025C_0v45] $f "run/views first"
        # Changed after it was published (a build interrupted while
        # publishing, or views of two builds): refused.
        folis::writefile $f "library (y) { }\n"
        assert {[catch {folis::block::liberty tt_025C_0v45} e]} "a changed Liberty was taken"
        assert_match {not one consistent set} $e
    } err]
    set ::env(FOLIS_RUN) $saved
    if {$code} { error $err }
}

# A Liberty with the stand-in header where the block looks first: refused,
# naming the file; the header's words in another case and place, too.
foreach {tag head} {
    header_cannot_run  ""
    lowercase_later_cannot_run "/* Folis library */\n/* a stand-in liberty of guessed numbers */\n"
} {
    set ::B(standin,$tag) $head
    test block_liberty_standin_$tag [string map [list @T $tag] {
        set saved [expr {[info exists ::env(FOLIS_RUN)] ? $::env(FOLIS_RUN) : ""}]
        set d [scratch standin_@T]
        set ::env(FOLIS_RUN) $d
        set code [catch {
            set f [standin_liberty tt_025C_0v45 [file join $d views lib folis__tt_025C_0v45.lib]]
            if {$::B(standin,@T) ne ""} {
                set t [folis::readfile $f]
                set t [string range $t [string first "library (" $t] end]
                folis::writefile $f "$::B(standin,@T)$t"
            }
            assert {[catch {folis::block::liberty tt_025C_0v45} err opt]} "a stand-in Liberty was taken"
            assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "error code"
            assert {[string first $f $err] >= 0} "the file is not named: $err"
        } err]
        set ::env(FOLIS_RUN) $saved
        if {$code} { error $err }
    }]
}

test block_liberty_standin_whole_flow_cannot_run {
    # The block run with a stand-in at both corners: both liberty steps and
    # every step that needs them could not run.
    set d [scratch standin_flow]
    foreach c [folis::corners timing] { standin_liberty $c [file join $d run views lib folis__$c.lib] }
    lassign [folis_child $::T(root) [file join $d run] block] st out
    assert_eq $st 2 "exit status; output: $out"
    foreach c [folis::corners timing] {
        assert_match "liberty-$c\\s+cannot-run\\s+\\S+folis__$c\\.lib carries the stand-in header" $out "liberty-$c"
    }
    assert_match {synth\s+cannot-run\s+needs} $out "synth waits for the Liberty"
}

# The inv map's cell: the Liberty's folis__inv_1 must be !A.
set ::B(standin) [scratch standin]
foreach {tag func want} {
    notA_accepted  "!A"  ok
    A_cannot_run   "A"   error
    garbled_cannot_run "!(A" error
    removed_cannot_run "" error
} {
    test block_synth_inv_function_$tag [string map [list @T $tag @F [list $func] @W $want] {
        set lib [standin_liberty tt_025C_0v45 [file join $::B(standin) inv_@T.lib] @F]
        set code [catch {folis::block::inv_map_check $lib} err opt]
        if {"@W" eq "ok"} {
            assert_eq $code 0 "inv map check of function @F: $err"
        } else {
            assert_eq $code 1 "inv map check of function @F"
            assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "error code of: $err"
            # Through the synth step: could not run, Yosys's netlist not written.
            set out [scratch synth_inv_@T]
            set r [folis::block::synth [folis::block::design] $lib $out]
            assert_eq [dict get $r status] cannot-run "synth with inv_1 function @F: [dict get $r reason]"
            assert {![file exists [file join $out tiny.syn.v]]} "a netlist was written"
        }
    }]
}

test block_merge_missing_def_cannot_run {
    set d [scratch merge_nodef]
    set gds [lsort [glob [file join $::B(out) views *.gds]]]
    set r [folis::block::merge [folis::block::design] [file join $d none.def] $gds [file join $d gds]]
    assert_eq [dict get $r status] cannot-run "merge: [dict get $r reason]"
}

test block_merge_garbled_def_cannot_run {
    set d [scratch merge_garbled]
    set def [folis::readfile [file join $::B(out) pnr $::B(top).def]]
    set f [folis::writefile [file join $d $::B(top).def] [string range $def 0 [expr {[string first "COMPONENTS" $def] - 1}]]]
    set gds [lsort [glob [file join $::B(out) views *.gds]]]
    set r [folis::block::merge [folis::block::design] $f $gds [file join $d gds]]
    assert_eq [dict get $r status] cannot-run "merge of a DEF cut before its components: [dict get $r reason]"
}

# ---- the gates on the block run's own reports -------------------------
# LVS verdict on the block run's own report, then on garbled copies.
test block_lvs_gate_real_report_passes {
    set r [folis::block::lvs_verdict $::B(top) [file join $::B(out) lvs $::B(top).lvs.rpt] [file join $::B(out) lvs $::B(top).lvs.json]]
    assert_eq [dict get $r status] pass "block LVS gate: [dict get $r reason]"
}
# The top cell Netgen compared must be the block's on both sides: the
# block run's JSON with the last element's name changed on one side or
# both, and the report or JSON missing.
foreach {tag names} {
    other_both_cannot_run   {folis__inv_1 folis__inv_1}
    other_layout_cannot_run {tiny_x tiny}
    other_reference_cannot_run {tiny tiny_x}
} {
    test block_lvs_gate_top_$tag [string map [list @N [list $names] @T $tag] {
        package require json
        set d [scratch lvs_top_@T]
        set j [::json::json2dict [folis::readfile [file join $::B(out) lvs $::B(top).lvs.json]]]
        assert_eq [dict get [lindex $j end] name] [list $::B(top) $::B(top)] "the block run's top cell"
        set t [folis::readfile [file join $::B(out) lvs $::B(top).lvs.json]]
        set n [regsub {("name":\s*\[)\s*"tiny",\s*"tiny"\s*(\])} $t "\\1\"[lindex @N 0]\", \"[lindex @N 1]\"\\2" t2]
        assert_eq $n 1 "the top cell's name in the JSON"
        set f [folis::writefile [file join $d r.json] $t2]
        assert_eq [dict get [lindex [::json::json2dict $t2] end] name] @N "the planted name"
        set r [folis::block::lvs_verdict $::B(top) [file join $::B(out) lvs $::B(top).lvs.rpt] $f]
        assert_eq [dict get $r status] cannot-run "block LVS gate with top @N: [dict get $r reason]"
        assert_match {top cell compared is} [dict get $r reason] "the reason"
    }]
}
test block_lvs_gate_report_missing_cannot_run {
    set d [scratch lvs_norpt]
    set r [folis::block::lvs_verdict $::B(top) [file join $d none.rpt] [file join $::B(out) lvs $::B(top).lvs.json]]
    assert_eq [dict get $r status] cannot-run "block LVS gate: [dict get $r reason]"
    assert_match {none\.rpt is missing} [dict get $r reason] "the file is named"
}
test block_lvs_gate_json_missing_cannot_run {
    set d [scratch lvs_nojson]
    set r [folis::block::lvs_verdict $::B(top) [file join $::B(out) lvs $::B(top).lvs.rpt] [file join $d none.json]]
    assert_eq [dict get $r status] cannot-run "block LVS gate: [dict get $r reason]"
    assert_match {none\.json is missing} [dict get $r reason] "the file is named"
}
test block_lvs_gate_mismatch_fails {
    set d [scratch lvs_mismatch]
    set t [folis::readfile [file join $::B(out) lvs $::B(top).lvs.rpt]]
    set i [string last "Final result:" $t]
    set f [folis::writefile [file join $d r.rpt] "[string range $t 0 [expr {$i - 1}]]Final result: Netlists do not match.\n"]
    set r [folis::block::lvs_verdict $::B(top) $f [file join $::B(out) lvs $::B(top).lvs.json]]
    assert_eq [dict get $r status] fail "block LVS gate: [dict get $r reason]"
}
test block_lvs_gate_garbled_json_cannot_run {
    set d [scratch lvs_json]
    set j [folis::writefile [file join $d r.json] "\[ \x7b\"name\": \[\"tiny\""]
    set r [folis::block::lvs_verdict $::B(top) [file join $::B(out) lvs $::B(top).lvs.rpt] $j]
    assert_eq [dict get $r status] cannot-run "block LVS gate: [dict get $r reason]"
}
test block_lvs_gate_truncated_report_cannot_run {
    set d [scratch lvs_trunc]
    set t [folis::readfile [file join $::B(out) lvs $::B(top).lvs.rpt]]
    set f [folis::writefile [file join $d r.rpt] [string range $t 0 [expr {[string first "Final result:" $t] - 1}]]]
    set r [folis::block::lvs_verdict $::B(top) $f [file join $::B(out) lvs $::B(top).lvs.json]]
    assert_eq [dict get $r status] cannot-run "block LVS gate: [dict get $r reason]"
}

test block_sta_gate_real_logs_pass {
    foreach c [folis::corners timing] {
        set r [folis::block::sta_parse [file join $::B(out) sta sta.$c.log] sta-$c 4]
        assert_eq [dict get $r status] pass "STA gate at $c: [dict get $r reason]"
    }
}

# OpenROAD run on the block's own netlist with block/openroad.tcl, then with
# copies patched to extract tt with ss's rules and ss with tt's, and every
# corner with tt's nom rules. The patched scripts name each SPEF as the
# unchanged one does: the rules are read from OpenROAD's own log lines.
foreach {tag patch want} {
    unchanged_passes "" pass
    planted_rc_swapped_fails block_openroad_rc_swapped.patch fail
    planted_rc_ss_nom_fails block_openroad_rc_ss_nom.patch fail
} {
    test block_pnr_$tag [string map [list @P $patch @W $want @T $tag] {
        set d [scratch pnr_@T]
        set script [file join $::T(root) block openroad.tcl]
        if {"@P" ne ""} {
            set script [file join [apply_patch @P [file join $::T(root) block] [file join $d block]] openroad.tcl]
        }
        set out [file join $d pnr]
        file mkdir $out
        file copy [file join $::B(out) pnr $::B(top).syn.v] $out
        set lefs [lsort [glob [file join $::B(out) views *.lef]]]
        set r [folis::block::pnr [folis::block::design] [folis::block::liberty tt_025C_0v45] $lefs $out $script]
        assert_eq [dict get $r status] @W "pnr: [dict get $r reason]"
        if {"@W" eq "fail"} { assert_match {SPEF of ss_025C_0v45 was extracted with \S+nom} [dict get $r reason] "the reason" }
        if {"@W" eq "pass"} {
            # The timing netlist: signal ports only.
            set v [folis::readfile [file join $out $::B(top).sta.v]]
            assert {![regexp {\m(VPWR|VGND)\M} $v]} "the timing netlist names VPWR or VGND"
            assert_match {(?n)^\s*input \[3:0\] a;} $v "input ports"
            assert_match {(?n)^\s*output \[3:0\] y;} $v "output ports"
            assert_match {(?n)^\s*inout VPWR;} [folis::readfile [file join $out $::B(top).pg.v]] "the powered netlist keeps VPWR"
        }
    }]
}

# ---- STA on the tool -----------------------------------------------------
# The tt corner's STA step on the block's own outputs, with one input changed.
proc sta_run {tag sdcs spef} {
    set d [folis::block::design]
    dict set d sdc $sdcs
    set c tt_025C_0v45
    return [folis::block::sta $d $c [folis::block::liberty $c] [file join $::B(out) pnr $::B(top).sta.v] $spef [file join [scratch sta_tool_$tag] sta]]
}

test block_sta_spef_net_renamed_cannot_run {
    set spef [folis::readfile [file join $::B(out) pnr $::B(top).tt_025C_0v45.spef]]
    # n[2] renamed in the SPEF's name map: OpenSTA only warns, and the net's
    # driver goes unannotated.
    set n [regsub -line {^(\*\d+) n\[2\]$} $spef {\1 n_renamed[2]} spef2]
    assert_eq $n 1 "n\[2\] in the name map"
    set f [folis::writefile [file join [scratch sta_renamed] $::B(top).tt_025C_0v45.spef] $spef2]
    set r [sta_run renamed [dict get [folis::block::design] sdc] $f]
    assert_eq [dict get $r status] cannot-run "STA with a renamed SPEF net: [dict get $r reason]"
    assert_match {annotates no net of \S+/Y} [dict get $r reason] "the unannotated driver is named"
    # The unchanged copy passes.
    set f [folis::writefile [file join [scratch sta_same] $::B(top).tt_025C_0v45.spef] $spef]
    set r [sta_run same [dict get [folis::block::design] sdc] $f]
    assert_eq [dict get $r status] pass "STA with the unchanged SPEF: [dict get $r reason]"
}

# The design's largest slew and capacitance as OpenSTA checks them: every
# pin checked against limits below all of them, the largest value listed.
proc sta_worst_values {} {
    set d [scratch sta_worst]
    set c tt_025C_0v45
    set s [folis::writefile [file join $d worst.tcl] [string map [list @LIB [folis::block::liberty $c] \
        @NET [file join $::B(out) pnr $::B(top).sta.v] @SDC [dict get [folis::block::design] sdc] \
        @SPEF [file join $::B(out) pnr $::B(top).$c.spef]] {
read_liberty {@LIB}
read_verilog {@NET}
link_design tiny
foreach f {@SDC} { read_sdc $f }
read_spef {@SPEF}
set_max_transition 0.001 [current_design]
set_max_capacitance 0.000001 [current_design]
report_check_types -max_slew -max_capacitance -violators -digits 6
puts "FOLIS-END worst"
}]]
    set t [folis::run [file join $d worst.log] [list [folis::tool sta] -no_init -exit $s]]
    folis::require_sentinel $t worst [file join $d worst.log]
    set i [string first "max capacitance" $t]
    assert {[string first "max slew" $t] >= 0 && $i >= 0} "the report has no max slew or max capacitance section ($d)"
    set out {}
    foreach {k part} [list max_slew [string range $t 0 $i] max_capacitance [string range $t $i end]] {
        set vals {}
        foreach {- p lim v sl} [regexp -all -inline -line {^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+(-[0-9.]+) \(VIOLATED\)$} $part] { lappend vals $v }
        assert {[llength $vals] > 1} "$k: [llength $vals] pins listed ($d)"
        dict set out $k [tcl::mathfunc::max {*}$vals]
    }
    return $out
}

# A limit of signoff.sdc set one step below the design's value (violated)
# and one step above it (met): slew in steps of 0.001 ns, capacitance of
# 0.000001 pF (OpenSTA's -digits 6).
set ::B(worst) {}
foreach {tag cmd key step dir want} {
    max_slew_just_past_fails          set_max_transition  max_slew        0.001    -1 fail
    max_slew_just_inside_passes       set_max_transition  max_slew        0.001     1 pass
    max_capacitance_just_past_fails   set_max_capacitance max_capacitance 0.000001 -1 fail
    max_capacitance_just_inside_passes set_max_capacitance max_capacitance 0.000001  1 pass
} {
    test block_sta_tool_$tag [string map [list @T $tag @C $cmd @K $key @S $step @D $dir @W $want] {
        if {$::B(worst) eq ""} { set ::B(worst) [sta_worst_values] }
        set v [format %.6f [expr {[dict get $::B(worst) @K] + @D * @S}]]
        lassign [dict get [folis::block::design] sdc] sdc signoff
        set t [folis::readfile $signoff]
        assert_eq [regsub -line {^@C \S+ } $t "@C $v " t] 1 "the @C line"
        set f [folis::writefile [file join [scratch sta_limit_@T] signoff.sdc] $t]
        set r [sta_run @T [list $sdc $f] [file join $::B(out) pnr $::B(top).tt_025C_0v45.spef]]
        assert_eq [dict get $r status] @W "STA with @C $v (design's @K [dict get $::B(worst) @K]): [dict get $r reason]"
        if {"@W" eq "fail"} { assert_match {@K violations} [dict get $r reason] "the reason" }
    }]
}

test block_lvs_gate_property_errors_fails {
    set d [scratch lvs_prop]
    set t [folis::readfile [file join $::B(out) lvs $::B(top).lvs.rpt]]
    assert {[string last "Final result:" $t] >= 0} "the block's LVS report has no final result"
    set f [folis::writefile [file join $d r.rpt] "[string trimright $t]\nProperty errors were found.\n"]
    set r [folis::block::lvs_verdict $::B(top) $f [file join $::B(out) lvs $::B(top).lvs.json]]
    assert_eq [dict get $r status] fail "block LVS gate: [dict get $r reason]"
}

# ---- the unmet list's block_repair row -----------------------------------
# The row stays until a test that proves the repair steps passes in the
# recorded results; block/repair.tcl existing does not clear it, nor does a
# buf_2 layout alone.
set ::B(repair_row) "block repair steps (repair_design, repair_timing) (§10): waiting for buf_2: OpenROAD's repair steps stop without a buffer"
foreach {tag plant want} {
    stays_with_buf_2_mag  {cells/buf_2/folis__buf_2.mag} 1
    stays_in_the_tree     {} 1
    stays_with_repair_script_alone {block/repair.tcl} 1
} {
    test block_unmet_repair_row_$tag [string map [list @T $tag @P [list $plant] @W $want] {
        set d [scratch unmet_@T]
        set tree [file join $d tree]
        file mkdir $tree
        foreach x {folis.tcl lib block cells magic netgen spec} {
            file copy [file join $::T(root) $x] [file join $tree $x]
        }
        foreach p @P { folis::writefile [file join $tree $p] "# planted by test_block\n" }
        lassign [folis_child $tree [file join $d run] unmet] st out
        assert_eq $st 0 "unmet exit status: $out"
        assert_eq [expr {[string first $::B(repair_row) $out] >= 0}] @W "the block_repair row listed (with @P)"
    }]
}
