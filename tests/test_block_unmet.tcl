# test_block_unmet.tcl -- the "unmet listed" line of `tclsh folis.tcl block`
# (folis::block::unmet): it is the unmet list's own block_repair row and
# verdict (Folis library specification, §11), read in a copy of the tree.
# A block/repair.tcl that holds only a comment does not clear it (it did:
# the line was dropped when that file existed); the line's text is the row
# `tclsh folis.tcl unmet` prints for the same tree and run folder.
source [file join [file dirname [info script]] lib.tcl]

# A copy of the tree under scratch, with PLANT (files, each a comment line);
# returns {block's unmet lines} {unmet's output} from one child tclsh.
proc in_copy {tag plant} {
    set d [scratch $tag]
    set tree [file join $d tree]
    file mkdir $tree [file join $d run]
    foreach x {folis.tcl lib block cells magic netgen spec} {
        file copy [file join $::T(root) $x] [file join $tree $x]
    }
    foreach p $plant { folis::writefile [file join $tree $p] "# planted by test_block_unmet: a comment, no repair step\n" }
    set script [folis::writefile [file join $d q.tcl] [string map [list @L [file join $tree lib]] {
        lappend auto_path {@L}
        package require folis
        puts "BLOCK [list [folis::block::unmet]]"
        foreach r [folis::unmet::rows] { puts "ROW [list $r]" }
    }]]
    set saved [expr {[info exists ::env(FOLIS_RUN)] ? $::env(FOLIS_RUN) : ""}]
    set ::env(FOLIS_RUN) [file join $d run]
    set code [catch {exec [info nameofexecutable] $script 2>@1} out]
    if {$saved eq ""} { unset ::env(FOLIS_RUN) } else { set ::env(FOLIS_RUN) $saved }
    if {$code} { error "the child tclsh failed: $out" }
    set block ""; set rows {}
    foreach l [split $out \n] {
        if {[string match "BLOCK *" $l]} { set block [lindex [string range $l 6 end] 0] }
        if {[string match "ROW *" $l]} { lappend rows [lindex [string range $l 4 end] 0] }
    }
    return [list $block $rows]
}
# The line of the row as the unmet list gives it: "block_repair: WHAT: WHY".
proc row_line {rows} {
    foreach r $rows {
        lassign $r key what why
        if {$key eq "block_repair"} { return "block_repair: $what: $why" }
    }
    return ""
}

foreach {tag plant} {
    tree_as_is         {}
    repair_comment_only {block/repair.tcl}
} {
    test "block_unmet_line_is_the_unmet_row_$tag" [list apply {{tag plant} {
        lassign [in_copy $tag $plant] block rows
        set want [row_line $rows]
        assert {$want ne ""} "the unmet list holds the block_repair row (with {$plant})"
        assert_eq $block [list $want] "block's unmet line (with {$plant})"
        assert_match {^block_repair: block repair steps \(repair_design, repair_timing\) \(§10\): waiting for buf_2} [lindex $block 0]
    }} $tag $plant]
}
