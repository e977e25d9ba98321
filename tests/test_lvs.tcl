# test_lvs.tcl -- the LVS gate of inv_1 (Folis library specification, §5.2,
# §8.5) at its W and L limits, on each side, one device changed while the
# other matches; a width changed in the layout; a garbled CDL; Netgen
# missing. Each planted case is a patch in tests/patches applied to a copy
# of cells/inv_1. The cases W +1.12 % (0.4247 um, fails) / +0.98 % (0.4241
# um, passes) on the CDL and the ports swapped are in test_gates.tcl.
#
# Netgen measures a W or L difference as |a - b| over the mean of a and b,
# the sky130A setup's cutoff is 1 % (the cases below and the patches'
# headers give both numbers). A CDL value 1.0 % BELOW the layout's is 1.005 %
# by that measure and fails; 1.0 % above is 0.995 % and passes. The
# just-inside cases below the layout's value are therefore 0.99 % below it
# (W 0.993 %, L 0.992 % by Netgen's measure).
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1

proc variant {patch} {
    return [apply_patch $patch.patch $::ref [file join [scratch $patch] inv_1]]
}
proc lvs_of {dir} {
    set n [folis::extract::run $::name $dir [file join $dir out ext]]
    return [folis::lvs::run $::name [dict get $n lvs] [file join $dir $::name.cdl] [file join $dir out lvs]]
}
proc status_is {r want} {
    if {[dict get $r status] ne $want} {
        error "[dict get $r gate] is [dict get $r status], want $want: [dict get $r reason]"
    }
}

# --- W and L of one device in the CDL, each side of the limit --------------
# {patch status device-named-in-the-reason value}
set cases {
    lvs_cdl_w_minus_1_1    fail sky130_fd_pr__nfet_01v8_lvt 0.41538
    lvs_cdl_w_minus_1_0    fail sky130_fd_pr__nfet_01v8_lvt 0.4158
    lvs_cdl_w_minus_inside pass {} {}
    lvs_cdl_l_plus_1_1     fail sky130_fd_pr__pfet_01v8 0.15165
    lvs_cdl_l_plus_1_0     pass {} {}
    lvs_cdl_l_minus_1_1    fail sky130_fd_pr__pfet_01v8 0.14835
    lvs_cdl_l_minus_1_0    fail sky130_fd_pr__pfet_01v8 0.1485
    lvs_cdl_l_minus_inside pass {} {}
}
foreach {patch want dev value} $cases {
    test "$patch\_$want" [list apply {{patch want dev value} {
        set r [lvs_of [variant $patch]]
        status_is $r $want
        if {$want eq "fail"} {
            set why [dict get $r reason]
            assert_match {property errors} $why "a property error"
            # The changed device is named with its value; the other device,
            # unchanged, is not.
            assert_match "$dev:\\d+ \[wl\] \[0-9.\]+ against [string map {. \\.} $value] " $why "the changed device"
            set other [expr {[string match *nfet* $dev] ? "pfet" : "nfet"}]
            assert {![string match "*$other*" $why]} "the unchanged $other is not named: $why"
            assert {![string match "*badnets*" $why] && ![string match "*pin lists*" $why]} "nets and pins match: $why"
        }
    }} $patch $want $dev $value]
}

# Every lvs_cdl_* patch that changes a W or L: its old and new value read
# from its - and + lines, Netgen's measure (|a - b| over the mean of a and
# b) computed from them, and set against what the patch's header says: the
# percent above or below the layout's value, Netgen's measure where it gives
# one, and the verdict ("must pass", "must fail", "LVS fails"); and, for
# the patches run above, against the verdict this file expects.
proc patch_change {file} {
    set old {}; set new {}
    foreach l [split [folis::readfile $file] \n] {
        if {[regexp {^-X\S+ .* w=(\S+) l=(\S+)$} $l -> w lv]} { set old [list $w $lv] }
        if {[regexp {^\+X\S+ .* w=(\S+) l=(\S+)$} $l -> w lv]} { set new [list $w $lv] }
    }
    if {[llength $old] != 2 || [llength $new] != 2} { error "$file: no changed X line with w= and l=" }
    set out {}
    foreach k {w l} a $old b $new { if {$a != $b} { lappend out $k $a $b } }
    if {[llength $out] != 3} { error "$file: not one of w and l changed ($old against $new)" }
    return $out
}
test lvs_netgen_measure_of_the_cases {
    set expect {}
    foreach {patch want dev value} $::cases { dict set expect $patch $want }
    dict set expect lvs_cdl_w_past fail
    dict set expect lvs_cdl_w_inside pass
    set seen 0
    foreach f [lsort [glob [file join $::T(root) tests patches lvs_cdl_*.patch]]] {
        set p [file rootname [file tail $f]]
        if {$p in {lvs_cdl_garbled lvs_cdl_ports_swapped}} continue
        incr seen
        lassign [patch_change $f] k a b
        set measure [expr {100.0 * abs($a - $b) / (($a + $b) / 2.0)}]
        set rel [expr {100.0 * ($b - $a) / $a}]
        set head [folis::readfile $f]
        set head [string range $head 0 [string first "\ndiff " $head]]
        regsub -all {\n# ?} $head { } head
        assert {[regexp "is $b um, (\[0-9.\]+) % (above|below)" $head -> hp dir]} "$p: the header gives the new value $b and its percent"
        assert_eq $dir [expr {$rel > 0 ? "above" : "below"}] "$p: the direction"
        set dig [expr {[string length $hp] - [string first . $hp] - 1}]
        assert {abs(abs($rel) - $hp) <= 0.5 * 10.0 ** -$dig + 1e-9} "$p: the header's $hp % against [format %.4f $rel] % computed from $a and $b"
        if {[regexp {Netgen's measure: ([0-9.]+) %} $head -> hm]} {
            assert {abs($measure - $hm) <= 0.0005 + 1e-9} "$p: the header's measure $hm % against [format %.4f $measure] %"
        }
        if {[regexp {must pass} $head]} {
            set said pass
        } elseif {[regexp {must fail|LVS fails} $head]} {
            set said fail
        } else {
            error "$p: the header says neither 'must pass' nor 'must fail'"
        }
        assert_eq $said [expr {$measure <= 1.0 ? "pass" : "fail"}] "$p: the header's verdict against Netgen's measure [format %.4f $measure] %"
        if {[dict exists $expect $p]} { assert_eq [dict get $expect $p] $said "$p: the verdict this file or test_gates expects" }
    }
    assert {$seen == 10} "the ten W/L patches read, not $seen"
}

# --- the layout changed, the CDL not ---------------------------------------
test lvs_mag_nfet_one_grid_step_wider_fails {
    set d [variant lvs_mag_w_wider]
    set n [folis::extract::run $::name $d [file join $d out ext]]
    assert_match {sky130_fd_pr__nfet_01v8_lvt .* w=0\.425 l=0\.15} [folis::readfile [dict get $n lvs]] "the extracted nfet is 0.425 um wide"
    set r [folis::lvs::run $::name [dict get $n lvs] [file join $d $::name.cdl] [file join $d out lvs]]
    status_is $r fail
    assert_match {nfet_01v8_lvt:\d+ w 0\.425 against 0\.42 } [dict get $r reason] "the nfet's W named"
    assert {![string match *pfet* [dict get $r reason]]} "the pfet matches"
}

# --- could not run ---------------------------------------------------------
test lvs_cdl_garbled_cannot_run {
    set r [lvs_of [variant lvs_cdl_garbled]]
    status_is $r cannot-run
    assert_match {folis__inv_1\.cdl.*\.ends} [dict get $r reason] "names the file and what is missing"
}
# Other garbles, each written over a copy of the CDL: a line Netgen would
# read in its own way is could-not-run, naming the file and line.
test lvs_cdl_unreadable_lines_cannot_run {
    set d [file join [scratch garbles] inv_1]
    file copy $::ref $d
    set n [folis::extract::run $::name $d [file join $d out ext]]
    set cdlf [file join $d $::name.cdl]
    set cdl [folis::readfile $cdlf]
    set X0 "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
    foreach {what text line} [list \
        junk        "this is not a netlist\n" 1 \
        empty       "" {} \
        bad_number  [string map [list "w=0.42 l" "w=0.4x2 l"] $cdl] 6 \
        no_value    [string map [list "l=0.15\nX1" "l=\nX1"] $cdl] 6 \
        m_card      [string map [list $X0 "M0 Y A VGND VNB nfet_01v8_lvt w=0.42 l=0.15"] $cdl] 6 \
        directive   [string map [list $X0 ".include other.cdl\n$X0"] $cdl] 6 \
        no_ends     [string map [list ".ends folis__inv_1" ""] $cdl] {} \
        other_ends  [string map [list ".ends folis__inv_1" ".ends folis__inv_2"] $cdl] 8 \
        after_ends  "$cdl\nX9 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n" 10 \
        other_cell  [string map [list ".subckt folis__inv_1" ".subckt folis__inv_2"] $cdl] 5 \
        lone_plus   "+ w=0.42\n$cdl" 1 \
    ] {
        folis::writefile $cdlf $text
        set r [folis::lvs::run $::name [dict get $n lvs] $cdlf [file join $d out lvs_$what]]
        if {[dict get $r status] ne "cannot-run"} { error "$what: [dict get $r status], want cannot-run: [dict get $r reason]" }
        set re [expr {$line eq "" ? {folis__inv_1\.cdl} : "folis__inv_1\\.cdl line $line:"}]
        if {![regexp $re [dict get $r reason]]} { error "$what: the reason does not name /$re/: [dict get $r reason]" }
    }
    # The copy restored, the same run passes: the garbles were what failed.
    folis::writefile $cdlf $cdl
    status_is [folis::lvs::run $::name [dict get $n lvs] $cdlf [file join $d out lvs_restored]] pass
}
test lvs_layout_netlist_garbled_cannot_run {
    set d [file join [scratch laygarble] inv_1]
    file copy $::ref $d
    set n [folis::extract::run $::name $d [file join $d out ext]]
    set t [folis::readfile [dict get $n lvs]]
    set f [folis::writefile [file join $d lay.spice] [string map {"w=0.42 l=0.15" "w=0.42 l=0.1.5"} $t]]
    set r [folis::lvs::run $::name $f [file join $d $::name.cdl] [file join $d out lvs]]
    status_is $r cannot-run
    assert_match {lay\.spice line \d+: parameter 'l=0\.1\.5'} [dict get $r reason]
}
test lvs_without_netgen_on_path_cannot_run {
    set d [file join [scratch nonetgen] inv_1]
    file copy $::ref $d
    set n [folis::extract::run $::name $d [file join $d out ext]]
    set saved $::env(PATH)
    set ::env(PATH) [file join $d nothing-here]
    set code [catch {folis::lvs::run $::name [dict get $n lvs] [file join $d $::name.cdl] [file join $d out lvs]} r]
    set ::env(PATH) $saved
    assert_eq $code 0 "the gate returns a result: $r"
    status_is $r cannot-run
    assert_match {netgen} [dict get $r reason]
    assert {![file exists [file join $d out lvs $::name.lvs.rpt]]} "no report was written"
}

# --- the fill cell's verdict (folis::lvs::empty_cell) ------------------------
# An empty cell's netlists are read by read_netlist, as every netlist LVS
# judges (a device line in either makes it fail: tests/test_fill.tcl plants
# one in the CDL); its counts and ports on the fill's CDL and on inv_1's.
test lvs_empty_cell_element_counts {
    set fsrc [file join $::T(root) cells fill_1]
    set fcdl [file join $fsrc folis__fill_1.cdl]
    assert_eq [dict get [folis::lvs::read_netlist $fcdl folis__fill_1] elements] 0 "fill CDL, read_netlist"
    assert_eq [folis::lvs::subckt_ports $fcdl folis__fill_1] {VGND VNB VPB VPWR} "fill CDL ports"
    # The port reader is read_netlist's: a .subckt line naming the cell in
    # other letters is not the cell's (it was, to a -nocase reader of its own).
    set d [scratch upper]
    set u [folis::writefile [file join $d upper.cdl] [string map {".subckt folis__fill_1" ".subckt FOLIS__FILL_1"} [folis::readfile $fcdl]]]
    assert_match {upper\.cdl line 4: expected '\.subckt folis__fill_1'} [must_fail { folis::lvs::subckt_ports $u folis__fill_1 } {FOLIS CANNOTRUN}]
    set icdl [file join $::ref $::name.cdl]
    assert_eq [dict get [folis::lvs::read_netlist $icdl $::name] elements] 2 "inv_1 CDL, read_netlist"
    assert_eq [dict get [folis::lvs::read_netlist $icdl $::name] ports] {A VGND VNB VPB VPWR Y} "inv_1 ports"
}
