# test_liberty_area.tcl -- a cell's area for its Liberty (Folis library
# specification, §6) read from its .mag's FIXED_BBOX by
# folis::liberty::mag_area: the units come from the .mag's `magscale 1 2`
# line, which must be there; without it, or with other units, the area is
# could-not-run naming the file (a .mag without it was read as 1 1, four
# times the area).
source [file join [file dirname [info script]] lib.tcl]

set mag [file join $::T(root) cells inv_1 folis__inv_1.mag]
set text [folis::readfile $mag]

test mag_area_of_inv_1 {
    # FIXED_BBOX 0 0 276 544 in 5 nm units: 1.38 x 2.72 um.
    assert_near [folis::liberty::mag_area $::mag] [expr {1.38 * 2.72}] 1e-9 "inv_1's area"
}
test mag_area_without_magscale_1_2_cannot_run {
    set d [scratch magscale]
    foreach {tag from to} {
        none  "magscale 1 2\n" ""
        one   "magscale 1 2\n" "magscale 1 1\n"
        twice "magscale 1 2\n" "magscale 1 2\nmagscale 1 2\n"
    } {
        assert {[string first $from $::text] >= 0} "$tag: the line to edit"
        set f [folis::writefile [file join $d $tag.mag] [string map [list $from $to] $::text]]
        set e [must_fail { folis::liberty::mag_area $f } {FOLIS CANNOTRUN}]
        assert_match "[string map {. \\.} [file tail $f]].*not one 'magscale 1 2' line" $e "$tag: the file named"
    }
    # No FIXED_BBOX, and no file: could-not-run too, naming the file.
    set f [folis::writefile [file join $d nobbox.mag] [string map {"string FIXED_BBOX 0 0 276 544\n" ""} $::text]]
    assert_match {nobbox\.mag has no 'string FIXED_BBOX} [must_fail { folis::liberty::mag_area $f } {FOLIS CANNOTRUN}]
    assert_match {nomag\.mag is missing} [must_fail { folis::liberty::mag_area [file join $d nomag.mag] } {FOLIS CANNOTRUN}]
}
