# test_lef.tcl -- the LEF gate of inv_1 (Folis library specification, §5.4):
# the layer of each port label in the .mag (§2's layer for its pin), SIZE
# against the .mag's FIXED_BBOX, whole sites and the drawn extent, USE, and
# pin shapes outside the cell; each with the other pins passing. Planted
# .mag faults are patches in tests/patches applied to a copy of cells/inv_1;
# LEF faults are edits of the reference's LEF text. The site, class,
# symmetry, origin, direction and A's edge cases are in test_gates.tcl.
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1
set pins {A VGND VNB VPB VPWR Y}

proc variant {patch} {
    return [apply_patch $patch.patch $::ref [file join [scratch $patch] inv_1]]
}
proc status_is {r want} {
    if {[dict get $r status] ne $want} {
        error "[dict get $r gate] is [dict get $r status], want $want: [dict get $r reason]"
    }
}
# The reason names pin P and no other pin of the cell.
proc names_only {r p} {
    set why [dict get $r reason]
    assert_match "pin $p\\M" $why "pin $p named"
    foreach o $::pins {
        if {$o ne $p && [regexp "pin $o\\M" $why]} { error "pin $o is named too: $why" }
    }
}

# The reference: its .mag copied, its LEF written once by Magic.
set rdir [file join [scratch reference] inv_1]
file copy $ref $rdir
set rlef [folis::lef::write $name $rdir [file join $rdir out]]
set rtext [folis::readfile $rlef]
set rmag [folis::readfile [file join $rdir $name.mag]]

# A LEF text and a .mag text judged together (no Magic run): files in a
# scratch folder; returns the gate result.
proc judge {tag lef {mag ""}} {
    if {$mag eq ""} { set mag $::rmag }
    set d [scratch $tag]
    folis::writefile [file join $d $::name.mag] $mag
    set f [folis::writefile [file join $d $::name.lef] $lef]
    return [folis::lef::check $f $::name inv_1 $::ref $d]
}
# TEXT with FROM replaced once by TO; FROM must be there exactly once.
proc edit {text from to} {
    set n 0
    set i 0
    while {[set j [string first $from $text $i]] >= 0} { incr n; set i [expr {$j + 1}] }
    if {$n != 1} { error "'$from' is in the text $n times, not once" }
    return [string map [list $from $to] $text]
}

# --- the reference and the call forms -----------------------------------
test lef_reference_passes_with_its_labels {
    set r [folis::lef::check $rlef $name inv_1 $ref $rdir]
    status_is $r pass
    assert_match {port labels of folis__inv_1\.mag on §2's layers} [dict get $r reason]
    assert_eq [dict get $r mag] [file join $rdir $name.mag] "the .mag read"
}
# Without a .mag folder: the folder lef::write wrote the LEF from (the
# grader's and the build's call form, folis::lef::check FILE NAME CELL);
# for a LEF it did not write, the .mag beside cell.tcl (DESCDIR); with
# neither, could-not-run: the LEF written from the label-on-poly copy is
# never judged against the repository's cells/inv_1 (where it passed).
test lef_call_forms_read_the_right_mag {
    set d [variant lef_label_a_on_poly]
    set f [folis::lef::write $name $d [file join $d out]]
    set r [folis::lef::check $f $name inv_1]
    status_is $r fail
    assert_eq [dict get $r mag] [file join [file normalize $d] $name.mag] "the .mag the LEF was written from"
    names_only $r A
    set r [folis::lef::check $f $name inv_1 $ref]
    assert_eq [dict get $r mag] [file join [file normalize $d] $name.mag] "the .mag the LEF was written from, with DESCDIR"
    # A copy of that LEF, not written by lef::write.
    set g [file join $d copy.lef]
    file copy -force $f $g
    set r [folis::lef::check $g $name inv_1]
    status_is $r cannot-run
    assert_match {copy\.lef was not written by the LEF step .* Give the \.mag folder} [dict get $r reason]
    set r [folis::lef::check $g $name inv_1 $d]
    status_is $r fail
    assert_eq [dict get $r mag] [file join $d $name.mag]
}

# --- §5.4: the layer of each port label ---------------------------------
# A's label on poly, VPWR's on li1: Magic's LEF is the reference's, byte for
# byte (tool-facts); the gate fails each from the .mag's label line alone.
foreach {patch pin layer} {lef_label_a_on_poly A poly lef_label_vpwr_on_li1 VPWR locali} {
    test "$patch\_fails" [list apply {{patch pin layer} {
        set d [variant $patch]
        set f [folis::lef::write $::name $d [file join $d out]]
        assert_eq [folis::readfile $f] $::rtext "Magic's LEF unchanged by the label's layer"
        set r [folis::lef::check $f $::name inv_1 "" $d]
        status_is $r fail
        names_only $r $pin
        assert_match "port label in folis__inv_1\\.mag line \\d+ is on $layer" [dict get $r reason]
        # The same LEF against the reference's .mag passes: the label line
        # is what fails it.
        status_is [folis::lef::check $f $::name inv_1 "" $::rdir] pass
    }} $patch $pin $layer]
}
# Names the kit's tech file gives the same layers (li1 for locali, m1 for
# metal1, nw for nwell) are those layers: inside. VPB and VNB labelled on
# each other's well: both fail.
test lef_label_layer_names_and_wells {
    set m [edit $rmag "flabel locali s 72 221 106 255 0 FreeSans 340 0 0 0 A" "flabel li1 s 72 221 106 255 0 FreeSans 340 0 0 0 A"]
    set m [edit $m "flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR" "flabel m1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR"]
    set m [edit $m "flabel nwell s" "flabel nw s"]
    status_is [judge alias $rtext $m] pass
    set m [edit $rmag "flabel pwell s 29 21 63 55 0 FreeSans 200 0 0 0 VNB" "flabel nwell s 29 21 63 55 0 FreeSans 200 0 0 0 VNB"]
    set m [edit $m "flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB" "flabel pwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB"]
    set r [judge wells $rtext $m]
    status_is $r fail
    assert_match {pin VNB: .* is on nwell} [dict get $r reason]
    assert_match {pin VPB: .* is on pwell} [dict get $r reason]
    # Y's port label on met1 (Y, alone, fails); a second label of Y that is
    # not a port, on poly, is not judged.
    set r [judge ylabel $rtext [edit $rmag "flabel locali s 164 221 198 255 0 FreeSans 340 0 0 0 Y" "flabel metal1 s 164 221 198 255 0 FreeSans 340 0 0 0 Y"]]
    status_is $r fail
    names_only $r Y
    set m [edit $rmag "<< properties >>" "rlabel poly s 120 131 150 199 0 Y\n<< properties >>"]
    status_is [judge nonport $rtext $m] pass
    # A port label that is not a pin of the cell fails.
    set m [edit $rmag "<< properties >>" "flabel locali s 164 300 198 320 0 FreeSans 340 0 0 0 B\nport 7 nsew signal input\n<< properties >>"]
    set r [judge extra $rtext $m]
    status_is $r fail
    assert_match {port label B is not a pin} [dict get $r reason]
}
# A pin of the cell without a port label (its label and port line gone, or
# its label left without a port line) fails, naming the pin; the LEF's other
# faults are still named beside it (Y's port label on met1).
test lef_label_missing_fails {
    set A "flabel locali s 72 221 106 255 0 FreeSans 340 0 0 0 A"
    foreach {tag from to} [list \
        no_label      "$A\nport 1 nsew signal input\n" "" \
        not_a_port    "port 1 nsew signal input\n" "" \
    ] {
        set r [judge $tag $rtext [edit $rmag $from $to]]
        if {[dict get $r status] ne "fail"} { error "$tag: [dict get $r status], want fail: [dict get $r reason]" }
        names_only $r A
        assert_match {pin A has no port label in folis__inv_1\.mag} [dict get $r reason] $tag
    }
    set m [edit $rmag "$A\nport 1 nsew signal input\n" ""]
    set m [edit $m "flabel locali s 164 221 198 255 0 FreeSans 340 0 0 0 Y" "flabel metal1 s 164 221 198 255 0 FreeSans 340 0 0 0 Y"]
    set r [judge no_label_and_y $rtext $m]
    status_is $r fail
    assert_match {pin A has no port label} [dict get $r reason]
    assert_match {pin Y: its port label in folis__inv_1\.mag line \d+ is on metal1} [dict get $r reason]
}
# The cell drawn without A's port label, through Magic: its LEF has no PIN
# A; the gate fails (it was could-not-run), naming the missing pin and label.
test lef_no_port_label_through_magic_fails {
    set d [variant lef_no_port_label_a]
    set f [folis::lef::write $name $d [file join $d out]]
    assert {![string match "*PIN A\n*" [folis::readfile $f]]} "Magic's LEF has no PIN A"
    set r [folis::lef::check $f $name inv_1 "" $d]
    status_is $r fail
    assert_match {pin A missing} [dict get $r reason]
    assert_match {pin A has no port label in folis__inv_1\.mag} [dict get $r reason]
}
# A label line that cannot be read (a port line after no label among them):
# the layer cannot be judged, could-not-run.
test lef_label_unreadable_cannot_run {
    set A "flabel locali s 72 221 106 255 0 FreeSans 340 0 0 0 A"
    foreach {tag from to} [list \
        port_alone    "$A\n" "" \
        bad_coord     $A "flabel locali s 72 221 10x6 255 0 FreeSans 340 0 0 0 A" \
        unknown_layer $A "flabel nokit s 72 221 106 255 0 FreeSans 340 0 0 0 A" \
        short_flabel  $A "flabel locali s 72 221 106 255 0 A" \
        other_keyword $A "label locali 72 221 106 255 0 A" \
        port_twice    "port 1 nsew signal input\n" "port 1 nsew signal input\nport 1 nsew signal input\n" \
        no_end        "<< end >>\n" "" \
        no_magscale   "magscale 1 2\n" "" \
        magscale_1_1  "magscale 1 2\n" "magscale 1 1\n" \
        no_bbox       "string FIXED_BBOX 0 0 276 544\n" "" \
        bad_bbox      "string FIXED_BBOX 0 0 276 544\n" "string FIXED_BBOX 0 0 276\n" \
        subcell       "<< labels >>" "use folis__other x_0\n<< labels >>" \
        bad_rect      "rect 80 215 114 249" "rect 80 215 114" \
        unknown_paint "<< polycont >>" "<< nokit >>" \
        other_tech    "tech sky130A" "tech nokit" \
    ] {
        set r [judge $tag $rtext [edit $rmag $from $to]]
        if {[dict get $r status] ne "cannot-run"} { error "$tag: [dict get $r status], want cannot-run: [dict get $r reason]" }
    }
    # The reasons name the file and line, or what is missing.
    set r [judge bad_coord2 $rtext [edit $rmag $A "flabel locali s 72 221 10x6 255 0 FreeSans 340 0 0 0 A"]]
    assert_match {folis__inv_1\.mag line 55: } [dict get $r reason]
    set r [judge port_alone2 $rtext [edit $rmag "$A\n" ""]]
    assert_match {folis__inv_1\.mag line 55: a port line that does not follow a label line} [dict get $r reason]
    # No .mag at all.
    set d [scratch nomag]
    status_is [folis::lef::check $rlef $name inv_1 $ref $d] cannot-run
}

# --- SIZE ---------------------------------------------------------------
# The FIXED_BBOX two sites wide while the cell is drawn three sites wide:
# Magic writes SIZE 0.920; the gate fails the drawing beyond it.
test lef_size_below_drawn_extent_fails {
    set d [variant lef_size_below_drawn]
    set f [folis::lef::write $name $d [file join $d out]]
    assert_match {SIZE 0\.920 BY 2\.720} [folis::readfile $f] "Magic's SIZE from the FIXED_BBOX"
    set r [folis::lef::check $f $name inv_1 "" $d]
    status_is $r fail
    assert_match {the \.mag draws beyond SIZE 0\.920 BY 2\.720} [dict get $r reason]
    # The LEF's SIZE alone lowered, the .mag the reference's: SIZE is not
    # the FIXED_BBOX, and nothing else is named but the shapes now outside.
    set r [judge sizelow [edit $rtext "SIZE 1.380 BY 2.720" "SIZE 0.920 BY 2.720"]]
    status_is $r fail
    assert_match {SIZE 0\.920 BY 2\.720 is not the \.mag's FIXED_BBOX} [dict get $r reason]
}
# One shape drawn one grid step (5 nm) past the cell, each kind: fails,
# naming the layer and line; at the edge: passes (the reference).
test lef_drawn_extent_edges {
    foreach {tag from to layer} {
        li_right   "rect 164 122 210 306" "rect 164 122 277 306" locali
        li_left    "rect 68 17 110 122"   "rect -1 17 110 122"   locali
        m1_bottom  "rect 0 -48 276 48"    "rect 0 -49 276 48"    metal1
        m1_top     "rect 0 496 276 592"   "rect 0 496 276 593"   metal1
        nwell_side "rect -38 261 314 582" "rect -38 261 315 582" nwell
        nwell_low  "rect -38 261 314 582" "rect -38 260 314 582" nwell
    } {
        set r [judge ext_$tag $rtext [edit $rmag $from $to]]
        if {[dict get $r status] ne "fail"} { error "$tag: [dict get $r status], want fail: [dict get $r reason]" }
        assert_match "draws beyond SIZE .*$layer \[^(\]+\\(line \\d+\\)" [dict get $r reason] "$tag"
    }
    # Inside by one step: passes.
    set r [judge ext_inside $rtext [edit $rmag "rect 164 122 210 306" "rect 164 122 276 306"]]
    status_is $r pass
}
# A FIXED_BBOX of 1.40 um: Magic writes SIZE 1.400, not whole sites; that
# alone fails. Four sites (1.84 um, the drawing inside) passes.
test lef_size_not_whole_sites_fails {
    set d [variant lef_size_not_sites]
    set f [folis::lef::write $name $d [file join $d out]]
    set r [folis::lef::check $f $name inv_1 "" $d]
    status_is $r fail
    assert_eq [dict get $r reason] "SIZE width 1.400 is not a whole number of 0.46 um sites"
    set m [edit $rmag "string FIXED_BBOX 0 0 276 544" "string FIXED_BBOX 0 0 368 544"]
    set r [judge foursites [edit $rtext "SIZE 1.380 BY 2.720" "SIZE 1.840 BY 2.720"] $m]
    status_is $r pass
}

# --- USE ----------------------------------------------------------------
test lef_use_swapped_fails {
    set t [edit $rtext "PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;" "PIN VPWR\n    DIRECTION INOUT ;\n    USE GROUND ;"]
    set r [judge usevpwr $t]
    status_is $r fail
    names_only $r VPWR
    assert_match {pin VPWR: USE GROUND, not POWER} [dict get $r reason]
    set t [edit $rtext "PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;" "PIN VGND\n    DIRECTION INOUT ;\n    USE POWER ;"]
    set r [judge usevgnd $t]
    status_is $r fail
    names_only $r VGND
    assert_match {pin VGND: USE POWER, not GROUND} [dict get $r reason]
    set t [edit $rtext "PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" "PIN Y\n    DIRECTION OUTPUT ;\n    USE POWER ;"]
    set r [judge usey $t]
    status_is $r fail
    names_only $r Y
}

# --- pin shapes outside the cell, each side of the limit -----------------
test lef_vgnd_and_y_shapes_outside_fail {
    foreach {pin from to want} {
        VGND "RECT 0.000 -0.240 1.380 0.240 ;" "RECT 0.000 -0.245 1.380 0.240 ;" fail
        VGND "RECT 0.000 -0.240 1.380 0.240 ;" "RECT 0.000 -0.240 1.385 0.240 ;" fail
        VGND "RECT 0.000 -0.240 1.380 0.240 ;" "RECT 0.000 -0.240 1.380 0.245 ;" fail
        VGND "RECT 0.000 -0.240 1.380 0.240 ;" "RECT 0.005 -0.235 1.375 0.235 ;" pass
        Y    "RECT 0.720 1.530 1.050 2.280 ;"  "RECT 0.720 1.530 1.385 2.280 ;"  fail
        Y    "RECT 0.720 1.530 1.050 2.280 ;"  "RECT 0.720 1.530 1.380 2.280 ;"  pass
        Y    "RECT 0.720 0.280 1.050 0.610 ;"  "RECT 0.720 -0.005 1.050 0.610 ;" fail
        Y    "RECT 0.720 0.280 1.050 0.610 ;"  "RECT 0.720 0.000 1.050 0.610 ;"  pass
    } {
        set r [judge out_$pin [edit $rtext $from $to]]
        if {[dict get $r status] ne $want} { error "$pin '$to': [dict get $r status], want $want: [dict get $r reason]" }
        if {$want eq "fail"} {
            names_only $r $pin
            assert_match "pin $pin shape .* is outside the cell" [dict get $r reason]
        }
    }
}
