# test_block_cases.tcl -- the tiny block (Folis library specification, §10)
# when an input or a tool is missing, when setup fails at one library corner
# only, when a port is left unconstrained, and when the timing netlist keeps
# the power ports. Each case runs a step of folis::block, or the whole
# `tclsh folis.tcl block`, on the outputs of one block run of this file.
# Could-not-run is never a pass: each case says which status it wants.
source [file join [file dirname [info script]] lib.tcl]

set ::C(top) tiny
set ::C(out) [folis::rundir block tiny]

# The step lines of a block run's output: step -> {status reason}.
proc step_lines {out} {
    set steps {}
    foreach l [split $out \n] {
        if {[regexp {^(\S+)\s+(pass|fail|cannot-run|listed)\s+(.*)$} $l -> step status reason]} {
            dict set steps $step [list $status $reason]
        }
    }
    return $steps
}

# ---- the block run these cases start from --------------------------------
test block_cases_run_passes {
    # The Folis Liberty is the committed views/lib/ one (or a build's in this
    # file's run folder); without it every case below could not run.
    foreach c [folis::corners timing] { folis::block::liberty $c }
    lassign [folis_cmd block] st out
    foreach l [split $out \n] { if {[regexp {^\S+\s+(pass|fail|cannot-run)\s} $l]} { puts "  | $l" } }
    assert_eq $st 0 "exit status of the block run; output: $out"
}

# ---- inputs missing ------------------------------------------------------
# Merge with every cell's GDS (passes), then with the fill cell's GDS absent
# (could not run, naming it).
foreach {tag drop want} {
    all_gds_passes        ""       pass
    fill_gds_missing_cannot_run fill_1 cannot-run
    inv_gds_missing_cannot_run  inv_1  cannot-run
} {
    test block_merge_$tag [string map [list @T $tag @D $drop @W $want] {
        set d [scratch merge_@T]
        set gds {}
        foreach c {inv_1 fill_1} {
            set src [file join $::C(out) views [folis::cellname $c].gds]
            set f [file join $d in [file tail $src]]
            if {$c ne "@D"} { file mkdir [file dirname $f]; file copy $src $f }
            lappend gds $f
        }
        set r [folis::block::merge [folis::block::design] [file join $::C(out) pnr $::C(top).def] $gds [file join $d gds]]
        assert_eq [dict get $r status] @W "merge: [dict get $r reason]"
        if {"@D" ne ""} { assert_match "[folis::cellname @D]\\.gds" [dict get $r reason] "the missing GDS is named" }
    }]
}

# STA at tt with the block run's SPEF (a copy: passes), then with the SPEF
# absent (could not run, naming it).
foreach {tag keep want} {
    spef_present_passes    1 pass
    spef_missing_cannot_run 0 cannot-run
} {
    test block_sta_$tag [string map [list @T $tag @K $keep @W $want] {
        set d [scratch sta_@T]
        set c tt_025C_0v45
        set spef [file join $d $::C(top).$c.spef]
        if {@K} { file copy [file join $::C(out) pnr $::C(top).$c.spef] $spef }
        set r [folis::block::sta [folis::block::design] $c [folis::block::liberty $c] \
            [file join $::C(out) pnr $::C(top).sta.v] $spef [file join $d sta]]
        assert_eq [dict get $r status] @W "sta: [dict get $r reason]"
        if {!@K} { assert_match {\.spef} [dict get $r reason] "the missing SPEF is named" }
    }]
}

# LVS of the merged GDS with a copy of block/ patched so that Netgen writes
# no JSON: could not run, naming the JSON; the unchanged copy passes.
foreach {tag patch want} {
    unchanged_passes       ""                        pass
    json_missing_cannot_run block_lvs_no_json.patch  cannot-run
} {
    test block_lvs_tool_$tag [string map [list @T $tag @P $patch @W $want] {
        set d [scratch lvs_@T]
        set script [file join $::T(root) block lvs.tcl]
        if {"@P" ne ""} { set script [file join [apply_patch @P [file join $::T(root) block] [file join $d block]] lvs.tcl] }
        set cdl [file join $::T(root) cells inv_1 folis__inv_1.cdl]
        set r [folis::block::lvs $::C(top) [file join $::C(out) gds $::C(top).gds] [file join $::C(out) pnr $::C(top).pg.v] \
            [list $cdl] [file join $d lvs] $script]
        assert_eq [dict get $r status] @W "lvs: [dict get $r reason]"
        if {"@W" eq "cannot-run"} { assert_match {\.lvs\.json is missing} [dict get $r reason] "the missing JSON is named" }
    }]
}

# The pnr step with a copy of block/ that lacks timing_netlist.tcl: OpenROAD
# runs, but the timing netlist is not written: could not run, and no
# TOP.sta.v is left for the STA steps.
test block_pnr_timing_netlist_script_missing_cannot_run {
    set d [scratch pnr_notiming]
    file copy [file join $::T(root) block] [file join $d block]
    file delete [file join $d block timing_netlist.tcl]
    set out [file join $d pnr]
    file mkdir $out
    file copy [file join $::C(out) pnr $::C(top).syn.v] $out
    set lefs [lsort [glob [file join $::C(out) views *.lef]]]
    set r [folis::block::pnr [folis::block::design] [folis::block::liberty tt_025C_0v45] $lefs $out [file join $d block openroad.tcl]]
    assert_eq [dict get $r status] cannot-run "pnr: [dict get $r reason]"
    assert_match {timingnet did not finish} [dict get $r reason] "the reason"
    assert {![file exists [file join $out $::C(top).sta.v]]} "a timing netlist was left"
}

# ---- timing on the tool --------------------------------------------------
# STA at CORNER on the block run's outputs with the SDC files SDCS.
proc sta_with {tag corner sdcs {netlist ""}} {
    set d [folis::block::design]
    dict set d sdc $sdcs
    if {$netlist eq ""} { set netlist [file join $::C(out) pnr $::C(top).sta.v] }
    return [folis::block::sta $d $corner [folis::block::liberty $corner] $netlist \
        [file join $::C(out) pnr $::C(top).$corner.spef] [file join [scratch sta_$tag] sta]]
}
# The block's SDC files with tiny.sdc taken from a copy of block/tiny
# patched with PATCH.
proc patched_sdcs {patch tag} {
    lassign [dict get [folis::block::design] sdc] sdc signoff
    set src [apply_patch $patch [file dirname $sdc] [file join [scratch sdc_$tag] tiny]]
    return [list [file join $src tiny.sdc] $signoff]
}

# A period of 6000 ns (block_tiny_period_ss_fails.patch): setup met at tt,
# missed at ss, in OpenSTA on the block run's netlist and SPEFs. The
# patch's comment gives the slacks seen; here each corner's own step says.
test block_sta_period_6000_ss_fails_tt_passes {
    set sdcs [patched_sdcs block_tiny_period_ss_fails.patch period]
    set tt [sta_with period_tt tt_025C_0v45 $sdcs]
    set ss [sta_with period_ss ss_025C_0v45 $sdcs]
    puts "  | tt: [dict get $tt reason]"
    puts "  | ss: [dict get $ss reason]"
    assert_eq [dict get $tt status] pass "sta at tt: [dict get $tt reason]"
    assert_eq [dict get $ss status] fail "sta at ss: [dict get $ss reason]"
    assert_match {setup not met: worst slack -} [dict get $ss reason] "the reason at ss"
    assert {[dict get $tt worst_slack] > 0 && [dict get $ss worst_slack] < 0} "worst slacks tt [dict get $tt worst_slack], ss [dict get $ss worst_slack]"
}

# y[3] left without an output delay (block_tiny_output_y3_unconstrained.patch):
# OpenSTA's check_setup lists it as an unconstrained endpoint: fail.
test block_sta_output_left_unconstrained_fails {
    set r [sta_with unconstrained tt_025C_0v45 [patched_sdcs block_tiny_output_y3_unconstrained.patch unc]]
    assert_eq [dict get $r status] fail "sta: [dict get $r reason]"
    assert_match {unconstrained endpoint \(y\[3\]\)} [dict get $r reason] "the endpoint is named"
}

# The timing netlist with the power ports that pdngen makes (inout VPWR
# and VGND, as OpenROAD's write_verilog wrote them before the timing netlist
# was read back from the DEF): the SPEF annotates no net of theirs, so the
# step could not run; nothing lets them through.
test block_sta_power_ports_in_timing_netlist_cannot_run {
    set v [folis::readfile [file join $::C(out) pnr $::C(top).sta.v]]
    set n [regsub {module tiny \(a,\s*y\);} $v "module tiny (a,\n    y,\n    VGND,\n    VPWR);\n inout VGND;\n inout VPWR;" v2]
    assert_eq $n 1 "the module line of the timing netlist"
    set f [folis::writefile [file join [scratch powered] $::C(top).sta.v] $v2]
    set r [sta_with powered tt_025C_0v45 [dict get [folis::block::design] sdc] $f]
    assert_eq [dict get $r status] cannot-run "sta: [dict get $r reason]"
    assert_match {annotates no net of VGND, VPWR} [dict get $r reason] "the power ports are named"
}

# ---- tools missing from PATH ---------------------------------------------
# PATH without TOOL: each folder of PATH that holds TOOL is replaced by a
# scratch folder of links to everything else in it.
proc path_without {tool} {
    set d [scratch nopath_$tool]
    set dirs {}
    set i 0
    foreach dir [split $::env(PATH) :] {
        if {$dir eq "" || ![file isdirectory $dir]} continue
        if {![file exists [file join $dir $tool]]} { lappend dirs $dir; continue }
        set link [file join $d bin[incr i]]
        file mkdir $link
        foreach f [glob -nocomplain -directory $dir -tails *] {
            if {$f ne $tool} { file link -symbolic [file join $link $f] [file join $dir $f] }
        }
        lappend dirs $link
    }
    foreach dir $dirs {
        assert {![file exists [file join $dir $tool]]} "$tool is still in $dir"
    }
    return [join $dirs :]
}

# TOOL, the steps that must say it is not on PATH, and steps that must pass
# all the same (each tool's absence stops its own steps, not the others).
foreach {tool steps others} {
    yosys    {synth}                              {views}
    openroad {pnr}                                {views synth}
    magic    {views}                              {}
    sta      {sta-tt_025C_0v45 sta-ss_025C_0v45}  {pnr drc lvs}
    netgen   {lvs}                                {pnr drc sta-tt_025C_0v45 sta-ss_025C_0v45}
} {
    test block_tool_${tool}_missing_cannot_run [string map [list @X $tool @S [list $steps] @O [list $others]] {
        set path [path_without @X]
        lassign [folis_cmd -env [list PATH $path FOLIS_RUN [scratch run_no_@X]] block] st out
        set lines [step_lines $out]
        assert_eq $st 2 "exit status without @X; output: $out"
        foreach s @S {
            assert {[dict exists $lines $s]} "no line for step $s: $out"
            lassign [dict get $lines $s] status reason
            assert_eq $status cannot-run "step $s without @X: $reason"
            assert_match {tool '@X' is not on PATH} $reason "step $s names the tool"
        }
        foreach s @O {
            assert {[dict exists $lines $s]} "no line for step $s: $out"
            assert_eq [lindex [dict get $lines $s] 0] pass "step $s without @X: [lindex [dict get $lines $s] 1]"
        }
    }]
}
