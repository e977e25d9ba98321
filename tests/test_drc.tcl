# test_drc.tcl -- the DRC gate's rows (Folis library specification, §5.1):
# rails joined in every row, and planted DRC faults, each a patch in
# tests/patches/drc_*.patch applied to a copy of cells/inv_1.
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1

proc drc_variant {patch} {
    set d [apply_patch $patch.patch $::ref [file join [scratch $patch] inv_1]]
    return [folis::drc::run $::name $d [file join $d out drc]]
}
proc status_is {r want} {
    if {[dict get $r status] ne $want} {
        error "[dict get $r gate] is [dict get $r status], want $want: [dict get $r reason]"
    }
}
# The rows of R whose DRC count is not 0.
proc rows_with_errors {r} {
    set out {}
    foreach row [folis::drc::rows] {
        if {[dict get $r counts $row] != 0} { lappend out $row }
    }
    return $out
}
# The rail lines of ROW in a report's TEXT: {idx cell pin nets} each.
proc rail_lines {text row} {
    set out {}
    foreach {- i c pin on} [regexp -all -inline -line "^rail $row (\\d+) (\\S+) (VPWR|VGND) (.*)\$" $text] {
        lappend out [list $i $c $pin $on]
    }
    return $out
}

# The reference inv_1's DRC result, run once for the tests that edit its
# report.
proc ref_result {} {
    if {![info exists ::REF]} {
        set d [scratch ref]
        file copy $::ref [file join $d inv_1]
        set ::REF [folis::drc::run $::name [file join $d inv_1] [file join $d out]]
    }
    return $::REF
}
# Writes TEXT to a report file of its own and parses it.
proc parse_text {tag text} {
    return [folis::drc::parse [folis::writefile [file join [scratch edits] $tag.rpt] $text]]
}
# Replaces exactly one line of TEXT matching the line regexp RE by NEW.
proc edit_line {text re new} {
    set n [regsub -line -- $re $text $new out]
    if {$n != 1} { error "edit_line: /$re/ matched $n lines, want 1" }
    return $out
}

# --- Rails joined (§5.1) -----------------------------------------------------
test drc_rails_reference_one_net_per_rail {
    set r [ref_result]
    status_is $r pass
    set text [folis::readfile [dict get $r report]]
    # Every placed cell's VPWR and VGND is named, all on one net per row,
    # and the two rails on different nets.
    foreach row [folis::drc::rows] {
        set ncells [llength [regexp -all -inline -line "^place $row " $text]]
        set lines [rail_lines $text $row]
        assert_eq [llength $lines] [expr {2 * $ncells}] "rail lines of $row"
        foreach pin {VPWR VGND} {
            set on [lsort -unique [lmap l $lines {expr {[lindex $l 2] eq $pin ? [lindex $l 3] : [continue]}}]]
            assert_eq [llength $on] 1 "$pin nets of $row: $on"
            set net($pin) $on
        }
        assert {$net(VPWR) ne $net(VGND)} "$row: VPWR and VGND on one net $net(VPWR)"
    }
    assert_match {tap_kitinv_cell_kitinv_tap_N 4 sky130_fd_sc_hd__tapvpwrvgnd_1 VGND n\d+} $text "the kit cells are named"
}

# inv_1 one site wider with its rails left short: DRC-clean in every row, and
# still failed, by its rail nets, at the place of the gap.
test drc_rails_short_fails_naming_the_gap {
    set r [drc_variant drc_rails_short]
    status_is $r fail
    assert_eq [rows_with_errors $r] {} "rows with DRC errors"
    set why [dict get $r reason]
    assert_match {rails not one net in row_tap_cell_tap_N, } $why
    assert_match {VPWR cut between folis__inv_1 \(cell 1\) and sky130_fd_sc_hd__tapvpwrvgnd_1 \(cell 2, placed at x = 2\.300 um\): open from x = 1\.840 to 2\.300 um} $why
    # Both rails of every row, cut once at each placed inv_1 (twice in
    # tap | cell | cell | tap).
    set cuts [dict get $r cuts]
    assert_eq [llength $cuts] 24 "cuts: $cuts"
    foreach row [folis::drc::rows] {
        set want [expr {[string match row_tap_cell_cell_tap_* $row] ? 2 : 1}]
        foreach pin {VPWR VGND} {
            set n [llength [lsearch -all -exact -index 1 [lsearch -all -inline -exact -index 0 $cuts $row] $pin]]
            assert_eq $n $want "$row $pin cuts"
        }
    }
    # Mirrored (FN), the gap is at the cell's left, after the first tap.
    set fn [lsearch -inline -exact -index 0 [lsearch -all -inline -exact -index 1 $cuts VGND] row_tap_cell_tap_FN]
    assert_match {VGND cut between sky130_fd_sc_hd__tapvpwrvgnd_1 \(cell 0\) and folis__inv_1 \(cell 1, placed at x = 0\.460 um\): open from x = 0\.460 to 0\.920 um} [lindex $fn 2]
}
test drc_rails_widened_too_passes {
    status_is [drc_variant drc_rails_wide] pass
}
test drc_fill_rails_one_net_per_rail {
    set d [scratch fill]
    set r [folis::drc::run folis__fill_1 [file join $::T(root) cells fill_1] $d]
    status_is $r pass
    set text [folis::readfile [dict get $r report]]
    foreach row [folis::drc::rows] {
        set lines [rail_lines $text $row]
        set fills [lmap l $lines {expr {[lindex $l 1] eq "folis__fill_1" ? $l : [continue]}}]
        assert {[llength $fills] >= 2} "$row names the fill's rails"
        foreach pin {VPWR VGND} {
            assert_eq [llength [lsort -unique [lmap l $lines {expr {[lindex $l 2] eq $pin ? [lindex $l 3] : [continue]}}]]] 1 "$row $pin nets"
        }
    }
}

# --- Planted rule faults, each with its just-inside twin -----------------------
test drc_li_width_just_past_fails {
    set r [drc_variant drc_li_width_past]
    status_is $r fail
    assert_match {Local interconnect width < 0\.17 \(li\.1\)} [dict get $r reason] "rule text"
}
test drc_li_width_just_inside_passes {
    status_is [drc_variant drc_li_width_inside] pass
}
test drc_diff_enclosure_just_past_fails {
    set r [drc_variant drc_diff_enclosure_past]
    status_is $r fail
    assert_match {N-diffusion overlap of N-diffusion contact < 0\.04 \(licon\.5a\)} [dict get $r reason] "rule text"
}
test drc_diff_enclosure_just_inside_passes {
    status_is [drc_variant drc_diff_enclosure_inside] pass
}
test drc_nwell_gap_just_past_fails {
    set r [drc_variant drc_nwell_gap_past]
    status_is $r fail
    assert_match {N-well spacing < 1\.27 \(nwell\.2a\)} [dict get $r reason] "rule text"
    assert_match {N-well overlap of P-Diffusion < 0\.18 \(diff/tap\.8\)} [dict get $r reason] "rule text"
}
test drc_nwell_touching_just_inside_passes {
    status_is [drc_variant drc_nwell_gap_inside] pass
}

# A fault in one row only: mirrored (FN) beside the kit inverter.
test drc_one_row_only_fn_beside_kit_inverter_fails {
    set r [drc_variant drc_poly_edge_fn]
    status_is $r fail
    assert_eq [rows_with_errors $r] {row_tap_kitinv_cell_kitinv_tap_FN} "rows with errors"
    assert_match {errors in row_tap_kitinv_cell_kitinv_tap_FN: \d+; rules: poly spacing < 0\.21 \(poly\.2\)} [dict get $r reason]
    assert_eq [dict get $r cuts] {} "rail cuts"
}

# --- The report's rail lines read strictly -------------------------------------
test drc_rail_lines_removed_or_garbled_cannot_run {
    set r [ref_result]
    status_is $r pass
    set text [folis::readfile [dict get $r report]]
    set row row_tap_kitinv_cell_kitinv_tap_FS
    foreach {tag edited want} [list \
        allrows [regsub -all -line {^rail .*\n} $text {}] {has no VPWR net line for cell 0} \
        onerow [regsub -all -line "^rail $row .*\n" $text {}] "row $row has no VPWR net line for cell 0" \
        onecell [edit_line $text "^rail $row 2 folis__inv_1 VGND .*\n" {}] "row $row has no VGND net line for cell 2 \\(folis__inv_1\\)" \
        garbled [edit_line $text "^(rail $row 2 folis__inv_1 VGND) .*" {\1 n?}] {line not understood: rail} \
        nonet [edit_line $text "^(rail $row 2 folis__inv_1 VGND) .*" {\1}] {line not understood: rail} \
        othercell [edit_line $text "^(rail $row) 1 sky130_fd_sc_hd__inv_1 (VPWR .*)" {\1 1 sky130_fd_sc_hd__tapvpwrvgnd_1 \2}] "the VPWR net line of cell 1 names sky130_fd_sc_hd__tapvpwrvgnd_1, but sky130_fd_sc_hd__inv_1 is placed there" \
        none [edit_line $text "^(rail $row 2 folis__inv_1 VGND) .*" {\1 none}] "the VGND label of cell 2 \\(folis__inv_1\\) is on no li1 or metal node" \
        netgone [regsub -all -line "^net $row .*\n" $text {}] "row $row: net n\\d+ of cell 0 \\(\\S+\\) VPWR has no net line" \
        outside [edit_line [edit_line $text "^rail $row 0 \\S+ VPWR .*\n" {}] "^end $row\$" "end $row\n[lindex [regexp -inline -line "^rail $row 0 \\S+ VPWR .*" $text] 0]"] "a rail line of row $row outside its row" \
        twice [edit_line $text "^(rail $row 2 folis__inv_1 VGND .*)" "\\1\n\\1"] "row $row names the VGND of cell 2 twice" \
        beyond [edit_line $text "^(end $row)\$" "rail $row 7 folis__inv_1 VGND n1\n\\1"] "row $row: a rail line names cell 7, but the row places 5 cells" \
    ] {
        set p [parse_text $tag $edited]
        if {[dict get $p status] ne "cannot-run"} {
            error "$tag: [dict get $p status], want cannot-run: [dict get $p reason]"
        }
        assert_match $want [dict get $p reason] $tag
    }
}

# One cell of one row on a net of its own, the rest joined: only that row
# fails, at both sides of that cell.
test drc_rail_one_cell_cut_in_one_row_fails {
    set text [folis::readfile [dict get [ref_result] report]]
    set row row_tap_cell_cell_tap_FS
    set t2 [edit_line $text "^(rail $row 2 folis__inv_1 VGND) .*" {\1 n99}]
    set t2 [edit_line $t2 "^(end $row)\$" "net $row n99 1.900 3.220\n\\1"]
    set p [parse_text onecut $t2]
    status_is $p fail
    assert_eq [lsort -unique [lmap c [dict get $p cuts] {lindex $c 0}]] [list $row] "rows cut"
    assert_eq [lsort -unique [lmap c [dict get $p cuts] {lindex $c 1}]] VGND "rails cut"
    assert_eq [llength [dict get $p cuts]] 2 "cuts: [dict get $p cuts]"
    assert_match "rails not one net in $row; first: $row: VGND cut between folis__inv_1 \\(cell 1\\) and folis__inv_1 \\(cell 2, placed at x = 1\\.840 um\\)" [dict get $p reason]
    assert_match {n99 \(x = 1\.900 to 3\.220 um\)} [lindex [dict get $p cuts] 0 2]
    assert_match {VGND cut between folis__inv_1 \(cell 2\) and sky130_fd_sc_hd__tapvpwrvgnd_1 \(cell 3, placed at x = 3\.220 um\)} [lindex [dict get $p cuts] 1 2]
}
# A cell whose label lies on two nets (its rail split inside it) fails.
test drc_rail_label_on_two_nets_fails {
    set text [folis::readfile [dict get [ref_result] report]]
    set row row_tap_cell_tap_N
    set t2 [edit_line $text "^(rail $row 1 folis__inv_1 VPWR) (n\\d+)\$" {\1 \2 n98}]
    set t2 [edit_line $t2 "^(end $row)\$" "net $row n98 - -\n\\1"]
    set p [parse_text twonets $t2]
    status_is $p fail
    set texts [lmap c [dict get $p cuts] {lindex $c 2}]
    assert {[lsearch -regexp $texts {^VPWR of folis__inv_1 \(cell 1, x = 0\.460 to 1\.840 um\) is on 2 nets: n\d+ \(x = [0-9.]+ to [0-9.]+ um\), n98 \(extent not read\)$}] >= 0} "cuts: $texts"
    assert_match "rails not one net in $row; first: " [dict get $p reason]
}

# VPWR and VGND on one net (a short between the rails) fails, in that row.
test drc_rails_joined_to_each_other_fails {
    set text [folis::readfile [dict get [ref_result] report]]
    set row row_tap_kitinv_cell_kitinv_tap_N
    regexp -line "^rail $row 2 folis__inv_1 VPWR (n\\d+)\$" $text -> pwr
    set t2 [regsub -all -line "^(rail $row \\d+ \\S+ VGND) n\\d+\$" $text "\\1 $pwr"]
    set p [parse_text short $t2]
    status_is $p fail
    assert_eq [dict get $p cuts] {} "cuts"
    assert_eq [lmap s [dict get $p shorts] {lindex $s 0}] [list $row] "rows with a short"
    assert_match "rails joined to each other in $row; first: $row: VPWR and VGND both on $pwr \\(x = " [dict get $p reason]
}

# A layer the rail reader does not know stops the gate: it is not ignored.
test drc_rails_unknown_layer_cannot_run {
    set r [drc_variant drc_rails_unknown_layer]
    status_is $r cannot-run
    assert_match {layer \S+ is left after erasing wells, diffusion and poly} [dict get $r reason]
}
