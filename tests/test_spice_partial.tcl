# test_spice_partial.tcl -- sessions whose transient part fails while their DC
# levels are read (folis::spice::outcome, run_jobs, characterise; Folis
# library specification, §5.3). Two copies of cells/inv_1 with a contact
# removed (tests/patches/spice_inv_1_*.patch) run at every corner of §4:
# tt with -full 1 (NLDM and FO4 transients, as the build runs it), the others
# DC only (-full 0: the swing gate reads DC levels only; the build runs ss
# with -full 1 too). A further fs session goes through characterise. About
# three minutes, two ngspice processes at once.
source [file join [file dirname [info script]] lib.tcl]

set inv [folis::cellname inv_1]
set corners [folis::corners swing]
set dckeys {cell corner process temp vdd netlist units swing pins leakage cell_leakage}

# Extracts the patched copy and runs its four sessions, two at once.
# Returns dict dir ext jobs results (results and jobs in corner order).
proc sessions {patch tag} {
    set d [apply_patch $patch [file join $::T(root) cells inv_1] [file join [scratch $tag] inv_1]]
    set w [file dirname $d]
    set e [folis::extract::run $::inv $d [file join $w ext]]
    set jl {}
    foreach c $::corners {
        set full [expr {$c eq "tt_025C_0v45"}]
        lappend jl [folis::spice::prepare $::inv [dict get $e c] $c [file join $w sim $c] -full $full]
    }
    return [dict create dir $w ext [dict get $e c] jobs $jl results [folis::spice::run_jobs $jl 2]]
}
# The result of corner C.
proc res_at {s c} { return [lindex [dict get $s results] [lsearch -exact $::corners $c]] }
proc job_at {s c} { return [lindex [dict get $s jobs] [lsearch -exact $::corners $c]] }
# A partial result: its measures hold the DC keys only, no measures.tcl.
proc assert_partial {s c} {
    set r [res_at $s $c]
    assert_eq [lindex $r 0] partial "$c: [string range [lindex $r end] 0 300]"
    assert_eq [llength $r] 3 "$c: {partial MEASURES REASON}"
    assert_eq [lsort [dict keys [lindex $r 1]]] [lsort $::dckeys] "$c: the partial measures' keys"
    assert {![file exists [dict get [job_at $s $c] mfile]]} "$c: no measures.tcl for a partial session"
    return $r
}
# The measures of corner C, ok or partial.
proc measures_at {s c} {
    set r [res_at $s $c]
    assert {[lindex $r 0] in {ok partial}} "$c: [lindex $r 0]: [string range [lindex $r end] 0 300]"
    return [lindex $r 1]
}
# The level of Y for A=a in measures M.
proc y_at {m a} {
    foreach row [dict get $m swing] { if {[dict get $row inputs A] == $a} { return [dict get $row outputs Y] } }
    error "no row A=$a"
}

# ---------------------------------------------------------------- nfet source contact

set src {}
test nfet_source_contact_removed_partial_and_swing_fails {
    set ::src [sessions spice_inv_1_nfet_source_contact.patch nosource]
    assert_eq [lindex [res_at $::src fs_025C_0v45] 0] ok "fs (DC only) printed no error line"
    foreach c {tt_025C_0v45} {
        set r [assert_partial $::src $c]
        assert_match {measure fo4\.\S+ has no value} [lindex $r 2] "$c: the reason names a failed FO4 measure"
    }
    foreach c {tt_025C_0v45 fs_025C_0v45} {
        set y [y_at [measures_at $::src $c] 1]
        assert {$y > 0.1 * 0.45} "$c: Y at A=1 is $y V, above 10 % of VDD"
    }
    set l [lmap c $::corners {measures_at $::src $c}]
    set v [folis::spice::swing_verdict $l]
    assert_eq [dict get $v status] fail "swing: [dict get $v reason]"
    foreach c {tt_025C_0v45 fs_025C_0v45} {
        assert_match "$c A=1: VOL of Y is \[0-9.\]+ % of VDD, above 10.0 %" [dict get $v reason] "$c's level in the reason"
    }
    assert {[dict get $v worst_vol frac] > 0.9} "worst VOL [dict get $v worst_vol frac] of VDD"
}

# ---------------------------------------------------------------- poly contact

set poly {}
test poly_contact_removed_partial_and_swing_fails {
    set ::poly [sessions spice_inv_1_poly_contact.patch nopoly]
    foreach c {tt_025C_0v45 fs_025C_0v45} {
        set r [assert_partial $::poly $c]
        assert_match {singular matrix} [lindex $r 2] "$c: the reason quotes ngspice"
        set y [y_at [lindex $r 1] 1]
        assert {$y > 0.1 * 0.45} "$c: Y at A=1 is $y V, above 10 % of VDD"
    }
    set v [folis::spice::swing_verdict [lmap c $::corners {measures_at $::poly $c}]]
    assert_eq [dict get $v status] fail "swing: [dict get $v reason]"
    assert_match {fs_025C_0v45 A=1: VOL of Y is [0-9.]+ % of VDD, above 10.0 %} [dict get $v reason] "fs level in the reason"
}

# characterise (one session) refuses a partial session as could-not-run,
# with the reason and the DC levels: fs on the poly-contact copy.
test poly_contact_characterise_fs_names_dc_levels {
    assert {$::poly ne ""} "the sessions above ran"
    set code [catch {folis::spice::characterise $::inv [dict get $::poly ext] fs \
        [file join [dict get $::poly dir] char_fs]} e opt]
    assert_eq $code 1 "characterise must fail"
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN}
    assert_match {ngspice reported: Warning: singular matrix} $e "the reason"
    assert_match {the DC levels were read: A=0 -> Y [0-9.e-]+ V \([0-9.]+ % of VDD\); A=1 -> Y 0\.4[0-9]* V \(\d+\.\d+ % of VDD\)} $e "the DC levels"
}

# ---------------------------------------------------------------- the log's DC part

# The fs log of the poly-contact copy (partial: singular matrix) and the tt
# log of the source-contact copy (partial: FO4 .meas failed), changed.
proc outcome_of {s c text} { return [folis::spice::outcome [job_at $s $c] $text] }
proc log_of {s c} { return [folis::readfile [dict get [job_at $s $c] log]] }
proc refused {s c text pattern what} {
    set o [outcome_of $s $c $text]
    assert_eq [lindex $o 0] cannot-run "$what: [string range [lindex $o end] 0 300]"
    assert_match $pattern [lindex $o 1] "$what: reason"
}

test dc_part_of_the_log_read_strictly {
    assert {$::poly ne "" && $::src ne ""} "the sessions above ran"
    foreach {s c} [list $::poly fs_025C_0v45 $::src tt_025C_0v45] {
        set t [log_of $s $c]
        assert_eq [lindex [outcome_of $s $c $t] 0] partial "$c intact log"
        # A DC line removed, garbled, given no value, or printed twice with two values.
        regsub -line {^FOLIS-MEAS swing\.1\.y \S+\n} $t {} cut
        assert {$cut ne $t}
        refused $s $c $cut {DC measure swing.1.y missing} "$c swing.1.y removed"
        regsub -line {^(FOLIS-MEAS leak\.0) \S+$} $t {\1 9.8e-1x2} bad
        refused $s $c $bad {DC measure leak.0 is not a number} "$c leak.0 garbled"
        regsub -line {^(FOLIS-MEAS swing\.0\.y) \S+$} $t {\1 } none
        refused $s $c $none {DC measure swing.0.y has no value} "$c swing.0.y without a value"
        regsub -line {^(FOLIS-MEAS swing\.1\.y \S+)$} $t "\\1\nFOLIS-MEAS swing.1.y 0.01" twice
        refused $s $c $twice {swing.1.y printed twice with different values} "$c swing.1.y twice"
        # Not whole, or not this deck's: cannot-run, never partial.
        set i [string first "FOLIS-END sim" $t]
        refused $s $c [string range $t 0 $i-1] {FOLIS-END sim} "$c cut before its sentinel"
        regsub -line {^(Circuit: .* sha256 )([0-9a-f]+)\s*$} $t {\1feed} other
        assert {$other ne $t}
        refused $s $c $other {log of another deck or netlist} "$c another deck's log"
        # ngspice errors that make the simulated circuit another one.
        set red "[string range $t 0 $i-1]Warning: redefinition of .subckt folis__inv_1, ignored\n[string range $t $i end]"
        refused $s $c $red {redefinition of .subckt} "$c subckt redefined"
        set nomod "Error: could not find a valid modelname\n$t"
        refused $s $c $nomod {could not find a valid modelname} "$c no model"
    }
}
