# test_block_drc_style.tcl -- block/drc.tcl reads back the DRC style it set
# (Folis library specification, §10: Magic drc(full)). Magic takes an
# unknown style name with a message and keeps its old style; the script
# writes the style in force against the one asked for as an ERROR line,
# which the block's DRC verdict (folis::block::drc_parse) reads as
# could-not-run. Run here on inv_1's GDS (written from cells/inv_1), not on
# a block: the style is read before any check.
source [file join [file dirname [info script]] lib.tcl]

set name folis__inv_1
set gds [folis::extract::gds $name [file join $::T(root) cells inv_1] [file join [scratch gds] out]]

proc block_drc {tag style} {
    set d [scratch $tag]
    set report [file join $d $::name.drc.rpt]
    folis::block::magic drc.tcl [file join $d drc.log] [dict create FOLIS_TOP $::name \
        FOLIS_GDSFILE $::gds FOLIS_STYLE $style FOLIS_REPORT $report] blockdrc
    return [list $report [folis::block::drc_parse $report]]
}

test block_drc_unknown_style_cannot_run {
    lassign [block_drc nostyle nokit_style] report r
    assert_eq [dict get $r status] cannot-run "verdict: [dict get $r reason]"
    assert_match {DRC style in force is '[^']*', not 'nokit_style'} [dict get $r reason]
    assert_match {folis__inv_1\.gds was not run} [dict get $r reason] "the GDS named"
}
test block_drc_spec_style_runs {
    set style [folis::spec drc_style]
    lassign [block_drc specstyle $style] report r
    assert {[dict get $r status] ne "cannot-run"} "the DRC ran in $style: [dict get $r reason]"
    assert_match "(?n)^style [string map {( \\( ) \\)} $style]\$" [folis::readfile $report] "the style in force written"
}
