# test_fill.tcl -- folis__fill_1: DRC in the rows of the Folis library
# specification, §5.1, LVS as an empty cell, LEF with SITE unithd and the kit
# fill's CLASS CORE SPACER; planted faults from tests/patches/fill_1_*.
source [file join [file dirname [info script]] lib.tcl]

set ::F(src) [file join $::T(root) cells fill_1]
set ::F(name) folis__fill_1

# The LEF checks of a fill (§5.4 with the kit fill's class): returns a list
# of what is wrong, empty when the LEF is right.
proc fill_lef_problems {lef} {
    set t [folis::readfile $lef]
    set why {}
    foreach {re what} {
        {MACRO folis__fill_1\n} "MACRO folis__fill_1"
        {\n\s*CLASS CORE SPACER ;} "CLASS CORE SPACER"
        {\n\s*SITE unithd ;} "SITE unithd"
        {\n\s*SIZE 0\.460 BY 2\.720 ;} "SIZE 0.460 BY 2.720"
        {\n\s*SYMMETRY X Y R90 ;} "SYMMETRY X Y R90"
        {\n\s*ORIGIN 0\.000 0\.000 ;} "ORIGIN 0 0"
    } {
        if {![regexp $re $t]} { lappend why "no $what" }
    }
    foreach {pin layer} {VGND met1 VNB pwell VPB nwell VPWR met1} {
        if {![regexp "PIN $pin\\s.*?LAYER $layer ;.*?END $pin" $t]} { lappend why "no pin $pin on $layer" }
    }
    foreach pin {VGND VPWR} {
        if {![regexp "PIN $pin\\s(.*?)END $pin" $t -> body] || ![string match "*SHAPE ABUTMENT ;*" $body]} {
            lappend why "pin $pin without SHAPE ABUTMENT"
        }
    }
    if {[regexp {PIN (A|Y|X)\M} $t]} { lappend why "a signal pin on a fill" }
    return $why
}

proc fill_lef {magdir out} { return [folis::lef::write $::F(name) $magdir $out] }

test fill_drc_clean {
    set d [scratch drc]
    set r [folis::drc::run $::F(name) $::F(src) $d]
    assert_eq [dict get $r status] pass "DRC of folis__fill_1: [dict get $r reason]"
}

test fill_lvs_passes_as_empty_cell {
    set d [scratch lvs]
    set n [folis::extract::run $::F(name) $::F(src) [file join $d ext]]
    set r [folis::lvs::empty_cell $::F(name) [dict get $n lvs] [file join $::F(src) $::F(name).cdl] [file join $d lvs]]
    assert_eq [dict get $r status] pass "LVS: [dict get $r reason]"
    assert_eq [folis::lvs::subckt_ports [dict get $n lvs] $::F(name)] {VGND VNB VPB VPWR} "extracted ports"
}

test fill_lef_site_unithd_class_spacer {
    set lef [fill_lef $::F(src) [scratch lef]]
    set why [fill_lef_problems $lef]
    assert_eq $why {} "LEF problems"
}

# Planted faults, each on a copy of cells/fill_1.
test fill_planted_mcon_off_li_fails_drc {
    set d [scratch mcon]
    set src [apply_patch fill_1_mcon_off_li.patch $::F(src) [file join $d src]]
    set r [folis::drc::run $::F(name) $src [file join $d drc]]
    assert_eq [dict get $r status] fail "DRC of the planted fill: [dict get $r reason]"
}

test fill_planted_class_core_fails_lef {
    set d [scratch class]
    set src [apply_patch fill_1_class_core.patch $::F(src) [file join $d src]]
    set lef [fill_lef $src [file join $d lef]]
    set why [fill_lef_problems $lef]
    assert {[lsearch -glob $why "*CLASS CORE SPACER*"] >= 0} "the LEF check must name the class: $why"
    # The build's own LEF gate fails it too.
    set r [folis::lef::check $lef $::F(name) fill_1]
    assert_eq [dict get $r status] fail "the LEF gate: [dict get $r reason]"
    assert_match {CLASS is 'CORE', not CORE SPACER} [dict get $r reason]
}

test fill_planted_ports_swapped_fails_lvs {
    set d [scratch ports]
    set src [apply_patch fill_1_ports_swapped.patch $::F(src) [file join $d src]]
    set n [folis::extract::run $::F(name) $src [file join $d ext]]
    set r [folis::lvs::empty_cell $::F(name) [dict get $n lvs] [file join $src $::F(name).cdl] [file join $d lvs]]
    assert_eq [dict get $r status] fail "LVS: [dict get $r reason]"
    assert_match {order} [dict get $r reason] "the reason names the port order"
}

test fill_planted_device_in_cdl_fails_lvs {
    set d [scratch device]
    set src [apply_patch fill_1_device.patch $::F(src) [file join $d src]]
    set n [folis::extract::run $::F(name) $src [file join $d ext]]
    set r [folis::lvs::empty_cell $::F(name) [dict get $n lvs] [file join $src $::F(name).cdl] [file join $d lvs]]
    assert_eq [dict get $r status] fail "LVS: [dict get $r reason]"
}

test fill_lvs_missing_layout_netlist_cannot_run {
    set d [scratch missing]
    set r [folis::lvs::empty_cell $::F(name) [file join $d nothere.spice] [file join $::F(src) $::F(name).cdl] [file join $d lvs]]
    assert_eq [dict get $r status] cannot-run "LVS: [dict get $r reason]"
}

test fill_lvs_garbled_layout_netlist_cannot_run {
    set d [scratch garbled]
    set f [folis::writefile [file join $d lay.spice] ".subckt folis__fill_1 VGND VNB VPB VPWR\nthis is not spice\n"]
    set r [folis::lvs::empty_cell $::F(name) $f [file join $::F(src) $::F(name).cdl] [file join $d lvs]]
    assert_eq [dict get $r status] cannot-run "a garbled netlist: [dict get $r reason]"
}

test fill_lef_missing_mag_cannot_run {
    set d [scratch nomag]
    assert {[catch {fill_lef $d [file join $d lef]} err]} "LEF of a missing .mag must not be written"
    assert_match {did not finish} $err
}
