# test_gates.tcl -- the DRC, LVS and LEF gates of inv_1 (Folis library
# specification, §5.1, §5.2, §5.4), on the reference and on damaged copies
# (patches in tests/patches, each applied to a copy of cells/inv_1).
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1

proc variant {patch} {
    return [apply_patch $patch.patch $::ref [file join [scratch $patch] inv_1]]
}
proc drc_of {dir} { return [folis::drc::run $::name $dir [file join $dir out drc]] }
proc lvs_of {dir} {
    set n [folis::extract::run $::name $dir [file join $dir out ext]]
    return [folis::lvs::run $::name [dict get $n lvs] [file join $dir $::name.cdl] [file join $dir out lvs]]
}
proc lef_of {dir} {
    set f [folis::lef::write $::name $dir [file join $dir out lef]]
    return [folis::lef::check $f $::name inv_1 $::ref]
}
proc status_is {r want} {
    if {[dict get $r status] ne $want} {
        error "[dict get $r gate] is [dict get $r status], want $want: [dict get $r reason]"
    }
}

# --- DRC -------------------------------------------------------------------
test drc_reference_clean {
    set d [scratch ref]
    file copy $::ref [file join $d inv_1]
    set r [drc_of [file join $d inv_1]]
    status_is $r pass
    # Every row of §5.1 was checked, flipped ones too.
    assert {[llength [dict keys [dict get $r counts]]] == 10}
}
test drc_met1_spacing_just_past_fails {
    set r [drc_of [variant drc_met1_past]]
    status_is $r fail
    assert_match {met1\.2} [dict get $r reason] "rule named"
}
test drc_met1_spacing_just_inside_passes {
    status_is [drc_of [variant drc_met1_inside]] pass
}
test drc_missing_top_cell_cannot_run {
    set d [file join [scratch missing] inv_1]
    file mkdir $d
    status_is [drc_of $d] cannot-run
}
test drc_empty_top_cell_cannot_run {
    set d [file join [scratch empty] inv_1]
    file mkdir $d
    folis::writefile [file join $d $name.mag] "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 276 544\n<< end >>\n"
    status_is [drc_of $d] cannot-run
}
test drc_garbled_mag_cannot_run {
    set d [file join [scratch garbled] inv_1]
    file mkdir $d
    folis::writefile [file join $d $name.mag] "this is not a layout\n"
    status_is [drc_of $d] cannot-run
}
test drc_without_magic_on_path_cannot_run {
    set d [scratch nomagic]
    file copy $::ref [file join $d inv_1]
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set r [drc_of [file join $d inv_1]]
    set ::env(PATH) $saved
    status_is $r cannot-run
    assert_match {magic} [dict get $r reason]
}
test drc_wrong_kit_cannot_run {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set d [scratch nokit]
    file copy $::ref [file join $d inv_1]
    set r [drc_of [file join $d inv_1]]
    set ::env(PDK) $saved
    status_is $r cannot-run
    assert_match {nokit} [dict get $r reason]
}
test drc_report_garbled_or_cut_cannot_run {
    set d [scratch report]
    file copy $::ref [file join $d inv_1]
    set r [drc_of [file join $d inv_1]]
    status_is $r pass
    set text [folis::readfile [dict get $r report]]
    # Cut before the closing line.
    set cut [file join $d cut.rpt]
    folis::writefile $cut [string range $text 0 [expr {[string first "FOLIS-END" $text] - 1}]]
    status_is [folis::drc::parse $cut] cannot-run
    # One row missing.
    set miss [file join $d miss.rpt]
    regsub {begin row_tap_cell_cell_tap_FS\n.*?end row_tap_cell_cell_tap_FS\n} $text {} t2
    folis::writefile $miss $t2
    status_is [folis::drc::parse $miss] cannot-run
    # A line nobody wrote.
    set junk [file join $d junk.rpt]
    folis::writefile $junk [string map {"end lone" "end lone\nsomething odd"} $text]
    status_is [folis::drc::parse $junk] cannot-run
    # A count that disagrees with Magic's total.
    set bad [file join $d bad.rpt]
    folis::writefile $bad [string map {"count row_tap_cell_tap_N 0 total 0" "count row_tap_cell_tap_N 0 total 2"} $text]
    status_is [folis::drc::parse $bad] cannot-run
    # The report file removed.
    status_is [folis::drc::parse [file join $d none.rpt]] cannot-run
    # The closing line moved to the top.
    set top [file join $d top.rpt]
    folis::writefile $top "FOLIS-END drc\n[string map {"FOLIS-END drc" ""} $text]"
    status_is [folis::drc::parse $top] cannot-run
    # A row written twice (a second, clean copy after it).
    set twice [file join $d twice.rpt]
    regexp {begin row_tap_cell_tap_N\n.*?end row_tap_cell_tap_N\n} $text row
    folis::writefile $twice [string map [list "FOLIS-END drc" "${row}FOLIS-END drc"] $text]
    status_is [folis::drc::parse $twice] cannot-run
    # An error line under a count of 0 (the count must equal the row's error
    # lines), and a count of 1 with no error line.
    set hidden [file join $d hidden.rpt]
    folis::writefile $hidden [string map {"count row_tap_cell_tap_N 0 total 0" "error row_tap_cell_tap_N | 0.360 0.235 0.500 0.240 | Metal1 spacing < 0.14 (met1.2)\ncount row_tap_cell_tap_N 0 total 0"} $text]
    status_is [folis::drc::parse $hidden] cannot-run
    # A cell of a row placed 0.01 um off its neighbour (an overlap DRC does
    # not see), and a row with its placement lines removed.
    set shifted [file join $d shifted.rpt]
    set n [regsub -line {^(place row_tap_cell_tap_N folis__inv_1 N \S+ abut )(\S+)} $text {\1@} t3]
    assert_eq $n 1 "one placement line edited"
    regexp -line {^place row_tap_cell_tap_N folis__inv_1 N \S+ abut (\S+)} $text -> x0
    folis::writefile $shifted [string map [list @ [format %.3f [expr {$x0 - 0.01}]]] $t3]
    status_is [folis::drc::parse $shifted] cannot-run
    set noplace [file join $d noplace.rpt]
    folis::writefile $noplace [regsub -all -line {^place row_tap_cell_cell_tap_FS .*\n} $text {}]
    status_is [folis::drc::parse $noplace] cannot-run
    set phantom [file join $d phantom.rpt]
    folis::writefile $phantom [string map {"count row_tap_cell_tap_N 0 total 0" "count row_tap_cell_tap_N 1 total 1"} $text]
    status_is [folis::drc::parse $phantom] cannot-run
}
# A DRC style Magic does not know is refused by Magic with a message only,
# the old style kept: the script reads the style back and reports it.
test drc_unknown_style_cannot_run {
    set d [scratch style]
    set report [file join $d r.rpt]
    # The script stops before its closing line, so folis::magic itself
    # says it did not finish; the report holds the reason.
    set code [catch {folis::magic drc.tcl [file join $d drc.log] [dict create FOLIS_CELL $::name FOLIS_MAGDIR $::ref \
        FOLIS_REPORT $report FOLIS_STYLE drc(nokit) FOLIS_TAP [folis::spec tap_cell] \
        FOLIS_KITINV sky130_fd_sc_hd__inv_1 FOLIS_ROWS {}]} e opt]
    assert_eq $code 1 "Magic's run must not finish: $e"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    set r [folis::drc::parse $report]
    status_is $r cannot-run
    assert_match {DRC style is '[^']+', not 'drc\(nokit\)'} [dict get $r reason]
}
test drc_one_row_failing_fails {
    # One row with an error while the others are clean: the verdict is fail.
    set d [scratch onerow]
    file copy $::ref [file join $d inv_1]
    set r [drc_of [file join $d inv_1]]
    set text [folis::readfile [dict get $r report]]
    set f [file join $d one.rpt]
    folis::writefile $f [string map {"count row_tap_cell_cell_tap_FN 0 total 0"
        "error row_tap_cell_cell_tap_FN | 0.1 0.1 0.2 0.2 | Metal1 spacing < 0.14um (met1.2)\ncount row_tap_cell_cell_tap_FN 1 total 1"} $text]
    set r [folis::drc::parse $f]
    status_is $r fail
    assert_match {row_tap_cell_cell_tap_FN} [dict get $r reason]
}

# --- LVS -------------------------------------------------------------------
test lvs_reference_matches {
    set d [scratch lvsref]
    file copy $::ref [file join $d inv_1]
    status_is [lvs_of [file join $d inv_1]] pass
}
test lvs_cdl_w_just_past_tolerance_fails {
    set r [lvs_of [variant lvs_cdl_w_past]]
    status_is $r fail
    assert_match {property} [dict get $r reason]
}
test lvs_cdl_w_just_inside_tolerance_passes {
    status_is [lvs_of [variant lvs_cdl_w_inside]] pass
}
test lvs_cdl_ports_swapped_fails_lvs_alone {
    set d [variant lvs_cdl_ports_swapped]
    set r [lvs_of $d]
    status_is $r fail
    assert_match {order} [dict get $r reason]
    status_is [drc_of $d] pass
}
test lvs_layout_ports_swapped_fails {
    set r [lvs_of [variant lvs_mag_ports_swapped]]
    status_is $r fail
    assert_match {layout .subckt} [dict get $r reason]
}
test lvs_removed_contact_fails {
    set d [variant lvs_open_contact]
    status_is [lvs_of $d] fail
}
test lvs_missing_cdl_cannot_run {
    set d [file join [scratch nocdl] inv_1]
    file copy $::ref $d
    file delete [file join $d $name.cdl]
    status_is [lvs_of $d] cannot-run
}
test lvs_garbled_report_cannot_run {
    set d [file join [scratch lvsg] inv_1]
    file copy $::ref $d
    set r [lvs_of $d]
    status_is $r pass
    set rpt [dict get $r report]
    set text [folis::readfile $rpt]
    set json [file rootname $rpt].json
    set lay [file join $d out ext $name.lvs.spice]
    set cdl [file join $d $name.cdl]
    # No Final result line.
    folis::writefile $rpt [string map {"Final result:" "Final rslt:"} $text]
    status_is [folis::lvs::verdict $name $rpt $json $lay $cdl] cannot-run
    # JSON cut in half.
    folis::writefile $rpt $text
    set jt [folis::readfile $json]
    folis::writefile $json [string range $jt 0 [expr {[string length $jt]/2}]]
    status_is [folis::lvs::verdict $name $rpt $json $lay $cdl] cannot-run
    # The JSON's top cell another cell's (the reference side renamed).
    regsub {("name": \[\s*"folis__inv_1",\s*)"folis__inv_1"} $jt {\1"folis__nokit"} jt2
    folis::writefile $json $jt2
    assert {[folis::readfile $json] ne $jt} "top cell name changed in the JSON"
    status_is [folis::lvs::verdict $name $rpt $json $lay $cdl] cannot-run
    folis::writefile $json $jt
    status_is [folis::lvs::verdict $name $rpt $json $lay $cdl] pass
    # JSON removed.
    file delete $json
    status_is [folis::lvs::verdict $name $rpt $json $lay $cdl] cannot-run
}
test lvs_match_text_with_property_errors_fails {
    # "match uniquely" followed by property errors is a fail, not a pass.
    set d [file join [scratch lvsp] inv_1]
    file copy $::ref $d
    set r [lvs_of $d]
    set rpt [dict get $r report]
    set text [folis::readfile $rpt]
    append text "\nFinal result: Circuits match uniquely.\nProperty errors were found.\n"
    folis::writefile $rpt $text
    set r [folis::lvs::verdict $name $rpt [file rootname $rpt].json [file join $d out ext $name.lvs.spice] [file join $d $name.cdl]]
    status_is $r fail
}
test lvs_port_order_judge {
    assert {[folis::lvs::port_order_ok {A VGND VNB VPB VPWR Y}]}
    assert {![folis::lvs::port_order_ok {Y VGND VNB VPB VPWR A}]}
    assert {![folis::lvs::port_order_ok {A VGND VNB VPWR VPB Y}]}
}

# --- LEF -------------------------------------------------------------------
test lef_reference_passes {
    set d [file join [scratch lefref] inv_1]
    file copy $::ref $d
    status_is [lef_of $d] pass
}
test lef_pin_off_li1_fails {
    set r [lef_of [variant lef_pin_on_met1]]
    status_is $r fail
    assert_match {pin A has a shape on met1} [dict get $r reason]
}
test lef_wrong_site_fails {
    set r [lef_of [variant lef_wrong_site]]
    status_is $r fail
    assert_match {SITE} [dict get $r reason]
}
test lef_pin_outside_cell_fails {
    set r [lef_of [variant lef_pin_outside]]
    status_is $r fail
    assert_match {outside} [dict get $r reason]
}
# Just past and just inside the cell's edge, on each side, on one pin while
# the others stay inside.
test lef_pin_edge_limits {
    set d [file join [scratch lefedge] inv_1]
    file copy $::ref $d
    set f [folis::lef::write $name $d [file join $d out]]
    set text [folis::readfile $f]
    set A "RECT 0.320 0.995 0.650 1.325 ;"
    foreach {rect want} {
        {RECT -0.005 0.995 0.650 1.325 ;} fail
        {RECT 0.000 0.995 0.650 1.325 ;} pass
        {RECT 0.320 0.995 1.385 1.325 ;} fail
        {RECT 0.320 0.995 1.380 1.325 ;} pass
        {RECT 0.320 -0.005 0.650 1.325 ;} fail
        {RECT 0.320 0.000 0.650 1.325 ;} pass
        {RECT 0.320 0.995 0.650 2.725 ;} fail
        {RECT 0.320 0.995 0.650 2.720 ;} pass
    } {
        set g [file join $d edge.lef]
        folis::writefile $g [string map [list $A $rect] $text]
        set r [folis::lef::check $g $name inv_1 $::ref]
        if {[dict get $r status] ne $want} { error "$rect: [dict get $r status], want $want: [dict get $r reason]" }
    }
    # A rail past its §2 band.
    set g [file join $d rail.lef]
    folis::writefile $g [string map {"RECT 0.000 2.480 1.380 2.960 ;" "RECT 0.000 2.480 1.380 2.965 ;"} $text]
    status_is [folis::lef::check $g $name inv_1 $::ref] fail
}
test lef_size_and_fields {
    set d [file join [scratch leff] inv_1]
    file copy $::ref $d
    set f [folis::lef::write $name $d [file join $d out]]
    set text [folis::readfile $f]
    foreach {from to} {
        "SIZE 1.380 BY 2.720" "SIZE 1.390 BY 2.720"
        "SIZE 1.380 BY 2.720" "SIZE 1.380 BY 2.730"
        "CLASS CORE ;" "CLASS BLOCK ;"
        "SYMMETRY X Y R90" "SYMMETRY X Y"
        "ORIGIN 0.000 0.000" "ORIGIN 0.010 0.000"
        "DIRECTION OUTPUT" "DIRECTION INPUT"
        "SHAPE ABUTMENT ;" ""
    } {
        set g [file join $d f.lef]
        folis::writefile $g [string map [list $from $to] $text]
        set r [folis::lef::check $g $name inv_1 $::ref]
        if {[dict get $r status] ne "fail"} { error "'$from' -> '$to' was not caught: [dict get $r status]" }
    }
}
test lef_garbled_or_missing_cannot_run {
    set d [file join [scratch lefg] inv_1]
    file copy $::ref $d
    set f [folis::lef::write $name $d [file join $d out]]
    set text [folis::readfile $f]
    set g [file join $d cut.lef]
    folis::writefile $g [string range $text 0 [expr {[string first "PIN VPB" $text]}]]
    status_is [folis::lef::check $g $name inv_1 $::ref] cannot-run
    set g [file join $d junk.lef]
    folis::writefile $g [string map {"USE SIGNAL ;" "USE SIGNAL ;\n    WHAT IS THIS"} $text]
    status_is [folis::lef::check $g $name inv_1 $::ref] cannot-run
    status_is [folis::lef::check [file join $d none.lef] $name inv_1 $::ref] cannot-run
}

# --- Extraction: the C and R+C netlists compared ---------------------------
set xdir [file join [folis::rundir] scratch extract]
set xnets [folis::extract::run $name $ref $xdir]
test extract_reference_c_and_rc_agree_but_for_extresist {
    set r [folis::extract::compare [dict get $xnets c] [dict get $xnets rc]]
    status_is $r pass
    assert_match {Y 0.1\+0.234} [dict get $r reason] "Y's substrate and coupling capacitance"
}
# The Y-A coupling capacitor of the R+C netlist raised by 1.05 x the
# smaller of Y's and A's limits (cap_tolerance) fails; by 0.95 x it passes.
# One substrate capacitor of either netlist changed by 0.01 fF fails:
# extresist does not explain it.
foreach {f want} {1.05 fail 0.95 pass} {
    test "extract_rc_coupling_raised_$f\_limit_$want" [list apply {{f want} {
        set d [scratch xc$f]
        set t [folis::readfile [dict get $::xnets rc]]
        assert {[regexp -line {^(C\S+ Y A )([0-9.]+)f$} $t -> head v]} "the Y-A coupling in the R+C netlist"
        set cs [folis::extract::cap_split [dict get $::xnets c] VNB]
        set lim [expr {min([folis::extract::cap_tolerance [expr {[dict get $cs Y sub] + [dict get $cs Y coup]}]],
                           [folis::extract::cap_tolerance [expr {[dict get $cs A sub] + [dict get $cs A coup]}]])}]
        set nf [folis::writefile [file join $d rc.spice] [regsub -line {^(C\S+ Y A )([0-9.]+)f$} $t "\\1[expr {$v + $f * $lim}]f"]]
        set r [folis::extract::compare [dict get $::xnets c] $nf]
        status_is $r $want
        if {$want eq "fail"} { assert_match {net (Y|A): couplings} [dict get $r reason] }
    }} $f $want]
}
foreach which {c rc} {
    test "extract_$which\_substrate_cap_changed_fails" [list apply {{which} {
        set d [scratch xs$which]
        set t [folis::readfile [dict get $::xnets $which]]
        assert {[regexp -line {^(C\S+ Y VNB )([0-9.]+)f} $t -> head v]} "Y to VNB in the $which netlist"
        set f [folis::writefile [file join $d n.spice] [regsub -line {^(C\S+ Y VNB )([0-9.]+)f} $t "\\1[expr {$v + 0.01}]f"]]
        set c [dict get $::xnets c]; set rc [dict get $::xnets rc]
        if {$which eq "c"} { set c $f } else { set rc $f }
        status_is [folis::extract::compare $c $rc] fail
    }} $which]
}
test extract_compare_missing_netlist_cannot_run {
    status_is [folis::extract::compare [file join $xdir nokit.spice] [dict get $xnets rc]] cannot-run
}
# The closing line of a tool's log: on a line of its own, followed only by
# blank lines or a tool's own exit lines; anything else after it, or no
# closing line, is could-not-run.
test sentinel_must_close_the_log {
    folis::require_sentinel "a\nFOLIS-END sim\n\n" sim LOG
    folis::require_sentinel "a\nFOLIS-END sim\nNote: Simulation executed from .control section \n" sim LOG
    folis::require_sentinel "FOLIS-END liberty-yosys\n\nEnd of script. Logfile hash: 1, time: 0s\nYosys 0.69+post\nTime spent: 1%\n" liberty-yosys LOG
    foreach {text why} {
        "a\nFOLIS-END sim\nmore output\n" "a line after it"
        "a\nFOLIS-END sim x\n" "not on a line of its own"
        "a\nb\n" "missing"
        "" "empty log"
    } {
        set code [catch {folis::require_sentinel $text sim LOG} e opt]
        assert_eq $code 1 "$why: must fail"
        assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "$why: error code"
    }
}
