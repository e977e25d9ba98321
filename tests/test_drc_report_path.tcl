# test_drc_report_path.tcl -- every DRC verdict that is not a pass names the
# report it read (folis::drc::parse, Folis library specification, §5.1):
# the reference inv_1's report, run once, edited so that one line cannot be
# read, one row is missing, the script's ERROR line is there, or one row
# holds an error while the others pass; each reason ends with the report's
# path (before, "report: line not understood ..." did not say which report).
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1
set d [scratch ref]
file copy $ref [file join $d inv_1]
set REF [folis::drc::run $name [file join $d inv_1] [file join $d out]]
set text [folis::readfile [dict get $REF report]]

test drc_reference_report_passes {
    assert_eq [dict get $::REF status] pass "the reference: [dict get $::REF reason]"
}
test drc_reasons_name_the_report {
    set row [lindex [folis::drc::rows] 0]
    assert {[regexp -line "^count $row 0 total 0\$" $::text]} "row $row's count line"
    foreach {tag edited status want} [list \
        garbled  [regsub -line "^(count $row) 0 total 0\$" $::text "\\1 zero total 0"] cannot-run {line not understood: count} \
        norow    [regsub -all -line "^(begin|end|count|error|place|rail|net) ${row}( .*)?\\n" $::text {}] cannot-run "has no row $row" \
        error    [regsub -line "^(begin $row)\$" $::text "ERROR a planted script error\n\\1"] cannot-run {a planted script error} \
        onerow   [regsub -line "^(count $row) 0 total 0\$" $::text "error $row | 0.1 0.1 0.2 0.2 | planted rule (x.1)\n\\1 1 total 1"] fail "errors in $row: 1; rules: planted rule" \
    ] {
        assert {$edited ne $::text} "$tag: the edit changed nothing"
        set f [folis::writefile [file join [scratch $tag] $tag.rpt] $edited]
        set r [folis::drc::parse $f]
        if {[dict get $r status] ne $status} { error "$tag: [dict get $r status], want $status: [dict get $r reason]" }
        assert_match $want [dict get $r reason] $tag
        assert {[string first $f [dict get $r reason]] >= 0} "$tag: the report $f named in: [dict get $r reason]"
    }
}
