# test_unmet.tcl -- the unmet list (Folis library specification, §11) clears a
# row only on a recorded pass: the last test run's results (results.txt) or,
# for a cell row, the cell's last build's results (build.results). These
# tests write such files in their own run folder and run the list against
# copies of the tree (folis::unmet::rows ROOT RUN), never against files
# written into the tree itself. No tool runs here.
source [file join [file dirname [info script]] lib.tcl]

set ::U(cases) [file join $::T(root) tests cases unmet]

# A copy of the tree's cells, views, block, labs, reports and test files.
proc fake_root {tag} {
    set d [file join [scratch $tag] tree]
    file mkdir [file join $d tests]
    foreach x {cells views block labs reports} { file copy [file join $::T(root) $x] [file join $d $x] }
    foreach f [glob -directory [file join $::T(root) tests] test_*.tcl] { file copy $f [file join $d tests] }
    return $d
}
proc run_of {root} { return [file join [file dirname $root] run] }
# A build record of CELL in ROOT's run folder; @SOURCES@ in TEXT becomes the
# SHA-256 of ROOT's sources of CELL (a record of the sources as they are).
proc write_build {root cell text} {
    set text [string map [list @SOURCES@ [folis::sources_hash $cell $root]] $text]
    folis::writefile [file join [run_of $root] cells $cell build.results] $text
}

# Every proving test key of the table as a PASS line (a case "one" for a
# file/* key).
proc all_pass {root} {
    set out {}
    foreach r [folis::unmet::table $root] {
        foreach k [dict get $r tests] { lappend out "PASS [regsub {/\*$} $k /one]" }
    }
    return [lsort -unique $out]
}
proc write_results {root lines} {
    folis::writefile [file join [run_of $root] tests results.txt] "[join $lines \n]\n"
}
# The rows that stay, as a dict key -> reason.
proc staying {root} {
    set d {}
    foreach r [folis::unmet::rows $root [run_of $root]] { dict set d [lindex $r 0] [lindex $r 2] }
    return $d
}
proc assert_stays {root key {pattern .}} {
    set d [staying $root]
    if {![dict exists $d $key]} { error "row $key cleared, but it must stay" }
    assert_match $pattern [dict get $d $key] "reason of $key"
}
proc assert_clears {root key} {
    set d [staying $root]
    if {[dict exists $d $key]} { error "row $key stays: [dict get $d $key]" }
}
proc keys_of {root} { return [lmap r [folis::unmet::table $root] {dict get $r key}] }
proc tests_of {root key} {
    foreach r [folis::unmet::table $root] { if {[dict get $r key] eq $key} { return [dict get $r tests] } }
    error "no row $key"
}

# The rows that an all-PASS run clears in today's tree.
set ::U(proved) {cell_inv_1 cell_fill_1 lef_inv_1 lef_fill_1 lib_inv_1 verilog_inv_1 verilog_fill_1
    liberty_tt_025C_0v45 liberty_ss_025C_0v45 lab_lab1 inw_sweep lab1_pn_sweep fault_3 fault_4 fault_5
    cell_nand3_1 cell_nor3_1 lef_nand3_1 lef_nor3_1 lib_nand3_1 lib_nor3_1 verilog_nand3_1 verilog_nor3_1
    kit_inv_1 kit_nand3_1 kit_nor3_1 lab_lab2 lab2_le_sweep}

# ---- the table -------------------------------------------------------------

# A case name of the tests' sources as a pattern: $var (a loop's value)
# matches any text, \_ is _.
proc name_pattern {tmpl} {
    set re ""
    while {$tmpl ne ""} {
        if {[regexp {^\$(\{[^\}]*\}|(?:::)?[A-Za-z0-9_]+(?:::[A-Za-z0-9_]+)*(?:\([^)]*\))?)} $tmpl m]} {
            append re ".+"
        } elseif {[regexp {^\\(.)} $tmpl m ch]} {
            append re [regsub -all {[][{}()*+?.\\^$|]} $ch {\\&}]
        } else {
            set m [string index $tmpl 0]
            append re [regsub -all {[][{}()*+?.\\^$|]} $m {\\&}]
        }
        set tmpl [string range $tmpl [string length $m] end]
    }
    return "^$re\$"
}
test unmet_every_proving_key_names_a_case_of_the_sources {
    set bad {}
    set n 0
    foreach r [folis::unmet::table] {
        foreach k [dict get $r tests] {
            assert {[regexp {^(test_[a-z0-9_]+)/(.+)$} $k -> file name]} "key form: $k"
            if {$name eq "*"} continue
            set f [file join $::T(root) tests $file.tcl]
            if {![file exists $f]} { lappend bad "$k: no $f"; continue }
            set found 0
            foreach {all q u} [regexp -all -inline -line {^\s*(?:test|known_miss)\s+(?:"([^"]*)"|(\S+))} [folis::readfile $f]] {
                if {[regexp [name_pattern "$q$u"] $name]} { set found 1; break }
            }
            if {!$found} { lappend bad "$k: no such case in tests/$file.tcl" }
            incr n
        }
    }
    assert {$n > 40} "keys checked: $n"
    assert_eq $bad {} "keys that name no case"
}
test unmet_name_pattern_of_loop_names {
    assert {[regexp [name_pattern {grader_$patch\_lvs_$want}] grader_lvs_cdl_w_past_lvs_fail]} "loop name"
    assert {![regexp [name_pattern {grader_$patch\_lvs_$want}] grader_lvs_cdl_w_past_lef_fail]} "other name"
    assert {[regexp [name_pattern {real $corner: every Liberty entry}] {real tt_025C_0v45: every Liberty entry}]} "spaces"
    assert {![regexp [name_pattern {a.b}] axb]} "a dot is a dot"
}

test unmet_proof_for_an_unknown_row_is_an_error {
    set saved $folis::unmet::proofs
    dict set folis::unmet::proofs cell_inv_9 {test_build/build_inv_1_every_gate_passes}
    set c [catch {folis::unmet::table} res]
    set folis::unmet::proofs $saved
    assert_eq $c 1 "the table with a stray key: $res"
    assert_match {unmet_rows.tcl: the proofs name a row 'cell_inv_9'} $res
}

test unmet_phase2_rows_4_libraries_4_blocks_sweeps_and_mc {
    set k [keys_of $::T(root)]
    assert_eq [lsearch -all -inline $k phase2_lib_*] \
        {phase2_lib_tt_025C_0v30 phase2_lib_ss_025C_0v30 phase2_lib_tt_025C_0v60 phase2_lib_ss_025C_0v60} "libraries"
    assert_eq [lsearch -all -inline $k phase2_block_*] \
        {phase2_block_tt_025C_0v30 phase2_block_ss_025C_0v30 phase2_block_tt_025C_0v60 phase2_block_ss_025C_0v60} "block"
    assert_eq [lsort [lsearch -all -inline $k phase2_*]] [lsort [concat [lsearch -all -inline $k phase2_lib_*] \
        [lsearch -all -inline $k phase2_block_*] phase2_corners phase2_monte_carlo]] "phase 2: 4 + 4 + sweeps + Monte Carlo"
    foreach c [folis::spec_cells] {
        foreach p {cell lef verilog} { assert {"${p}_$c" in $k} "row ${p}_$c" }
        # A Liberty row for every cell but those whose cell.tcl gives no
        # output (fill_1: the kit's fill cells have no Liberty entry).
        set phys [expr {$c eq "fill_1"}]
        assert_eq [expr {"lib_$c" in $k}] [expr {!$phys}] "row lib_$c"
    }
    foreach x {liberty_tt_025C_0v45 liberty_ss_025C_0v45 lab_lab1 lab_lab5 fault_1 fault_2 fault_3 fault_4 fault_5
               inw_sweep lab1_pn_sweep checker8 block_repair} {
        assert {$x in $k} "row $x"
    }
}

# ---- the kit comparison: one row per cell ----------------------------------

# The report's sections of CELL at every library corner, as the writer heads them.
proc kit_sections {cell} {
    set t ""
    foreach c [folis::corners liberty] { append t "\n## $cell at $c (made up for test_unmet)\n" }
    return $t
}
test unmet_kit_rows_one_per_cell_with_outputs_no_single_row {
    set k [keys_of $::T(root)]
    assert {"kit_comparison" ni $k} "the single kit_comparison row is gone"
    foreach c [folis::spec_cells] {
        assert_eq [expr {"kit_$c" in $k}] [expr {$c ne "fill_1"}] "row kit_$c"
    }
    set root [fake_root kitrows]
    write_results $root [all_pass $root]
    foreach c [folis::spec_cells] {
        if {$c eq "fill_1" || [file isdirectory [file join $root cells $c]]} continue
        assert_stays $root kit_$c "^not built: $c does not exist yet(; no test proves it yet)?\$"
    }
}
test unmet_kit_inv_1_clears_on_its_tests_and_both_sections {
    set root [fake_root kitinv]
    set f [file join $root reports kit_comparison.md]
    write_results $root [all_pass $root]
    folis::writefile $f [kit_sections inv_1]
    assert_clears $root kit_inv_1
    # A section missing (each corner), the report missing: the row stays.
    foreach c [folis::corners liberty] {
        folis::writefile $f [string map [list "## inv_1 at $c " "## inv_x at $c "] [kit_sections inv_1]]
        assert_stays $root kit_inv_1 "^reports/kit_comparison.md holds no section '## inv_1 at $c'\$"
    }
    file delete $f
    assert_stays $root kit_inv_1 {^reports/kit_comparison.md missing}
    # Each proving test failed or not run (first and last): the row stays.
    folis::writefile $f [kit_sections inv_1]
    set keys [tests_of $root kit_inv_1]
    assert {[llength $keys] >= 4} "kit_inv_1's proving tests: $keys"
    foreach k [list [lindex $keys 0] [lindex $keys end]] {
        set q [regsub -all {[][().*+?]} $k {\\&}]
        write_results $root [lmap l [all_pass $root] {expr {$l eq "PASS $k" ? "FAIL $k: planted" : $l}}]
        assert_stays $root kit_inv_1 "^failed in the last test run: $q: planted\$"
        write_results $root [lsearch -all -inline -not -exact [all_pass $root] "PASS $k"]
        assert_stays $root kit_inv_1 "^not run in the last test run: $q\$"
    }
}
test unmet_kit_nand3_1_waits_until_built_then_needs_its_comparison {
    set root [fake_root kitnand]
    set f [file join $root reports kit_comparison.md]
    folis::writefile $f "[kit_sections inv_1][kit_sections nand3_1]"
    write_results $root [all_pass $root]
    if {![file isdirectory [file join $root cells nand3_1]]} {
        assert_stays $root kit_nand3_1 {^not built: nand3_1 does not exist yet$}
        # Built (a description with an output is enough for the row).
        folis::writefile [file join $root cells nand3_1 cell.tcl] "cell nand3_1\nfunction {Y {!(A&B&C)}}\ninputs {A B C}\noutputs {Y}\npower {VPWR VGND}\nbody {VPB VNB}\nkit_twin sky130_fd_sc_hd__nand3_1\n"
    }
    assert_clears $root kit_nand3_1
    set k {test_kit/real nand3_1 tt_025C_0v45: the comparison against reports/kit_comparison.md within 1 %}
    assert {$k in [tests_of $root kit_nand3_1]} "the real comparison proves kit_nand3_1"
    write_results $root [lmap l [all_pass $root] {expr {$l eq "PASS $k" ? "FAIL $k: planted" : $l}}]
    assert_stays $root kit_nand3_1 {^failed in the last test run: test_kit/real nand3_1}
    write_results $root [all_pass $root]
    folis::writefile $f [kit_sections inv_1]
    assert_stays $root kit_nand3_1 {holds no section '## nand3_1 at tt_025C_0v45'}
}

# ---- the three findings: a file is no proof -----------------------------

test unmet_all_pass_clears_exactly_the_proved_rows {
    set root [fake_root allpass]
    write_results $root [all_pass $root]
    set left [dict keys [staying $root]]
    foreach k [keys_of $root] {
        assert_eq [expr {$k in $left}] [expr {$k ni $::U(proved)}] "row $k listed"
    }
}
test unmet_finding_comment_only_repair_script_keeps_its_row {
    set root [fake_root repair]
    folis::writefile [file join $root block repair.tcl] "# repair_design\n# repair_timing\n"
    write_results $root [all_pass $root]
    assert_stays $root block_repair {^waiting for buf_2: .*; no test proves it yet$}
}
test unmet_finding_empty_par4_1_sources_keep_its_row {
    set root [fake_root par4]
    foreach f {folis__par4_1.mag folis__par4_1.cdl cell.tcl} { folis::writefile [file join $root cells par4_1 $f] "" }
    write_results $root [all_pass $root]
    # Even with a build record whose every line passes: the cell's
    # description is empty, so the gates its build needs are not known.
    write_build $root par4_1 [folis::readfile [file join $::U(cases) build_inv_1_pass.results]]
    assert_stays $root cell_par4_1 {no test proves it yet; the build's gates are not known: .*cell.tcl has no 'cell'}
    foreach v {lef lib verilog} { assert_stays $root ${v}_par4_1 {no test proves it yet} }
}
test unmet_finding_fill_1_verilog_needs_its_module_and_its_test {
    set root [fake_root verilog]
    write_results $root [all_pass $root]
    set v [file join $root views verilog folis.v]
    set with [folis::readfile $v]
    assert_clears $root verilog_fill_1
    assert_clears $root verilog_inv_1
    # The finding: a folis.v with no fill_1 module kept the row clear. Its
    # module taken out: the row stays although its tests passed.
    set without [regsub -all {module folis__fill_1\M} $with {module folis__fill_x}]
    assert {$without ne $with} "the committed folis.v holds a fill_1 module"
    folis::writefile $v $without
    assert_stays $root verilog_fill_1 {views/verilog/folis.v holds no module folis__fill_1}
    # A comment naming the module is not a module.
    folis::writefile $v "// module folis__fill_1 ();\n$without"
    assert_stays $root verilog_fill_1 {holds no module folis__fill_1}
    # The module there but its test not passed: the row stays.
    folis::writefile $v $with
    write_results $root [lsearch -all -inline -not -glob [all_pass $root] "PASS test_verilog/fill_1:*"]
    assert_stays $root verilog_fill_1 {not run in the last test run}
    write_results $root [all_pass $root]
    # inv_1's module removed: its row stays although its tests passed.
    folis::writefile $v [regsub -all {module folis__inv_1} [folis::readfile $v] {module folis__inv_x}]
    assert_stays $root verilog_inv_1 {^views/verilog/folis.v holds no module folis__inv_1$}
}

# The Liberty view of a cell needs the cell in the Liberty of every library
# corner: one corner without it keeps the row, whichever corner it is.
test unmet_liberty_view_needs_the_cell_at_every_corner {
    set root [fake_root libview]
    write_results $root [all_pass $root]
    assert_clears $root lib_inv_1
    foreach c [folis::corners liberty] {
        set f [file join $root views lib folis__$c.lib]
        set keep [folis::readfile $f]
        folis::writefile $f [string map {{cell ("folis__inv_1")} {cell ("folis__inv_9")}} $keep]
        assert_stays $root lib_inv_1 "^views/lib/folis__$c.lib holds no cell folis__inv_1\$"
        folis::writefile $f $keep
        assert_clears $root lib_inv_1
    }
}
test unmet_fixed_rows_of_the_wrong_form_are_an_error {
    set saved $folis::unmet::fixed
    foreach bad [list [lrange $saved 0 end-1] [concat $saved [lrange $saved 0 3]]] {
        set folis::unmet::fixed $bad
        set c [catch {folis::unmet::table} res]
        set folis::unmet::fixed $saved
        assert_eq $c 1 "the table with fixed rows of [llength $bad] fields: $res"
        assert_match {unmet_rows.tcl: the fixed rows are not four fields each, or a row key is used twice} $res
    }
}

# ---- several proving cases: every one must PASS, in either order ----------

# Runs every case of "several cases" against fault 5's proving cases, in
# both orders; STAYING is the command that gives the staying rows of a tree.
# Returns what went wrong, one entry a case.
proc several_cases_problems {root staying} {
    set keys [tests_of $root fault_5]
    if {[llength $keys] < 3} { return [list "fault 5 has [llength $keys] proving cases, not several"] }
    set others [lsearch -all -inline -not -regexp [all_pass $root] {^PASS test_(grade|gates|lvs)/}]
    set bad {}
    set try {apply {{root staying lines want pattern tag} {
        write_results $root $lines
        set d [{*}$staying $root]
        if {$want eq "clears"} {
            if {[dict exists $d fault_5]} { return "$tag: fault_5 stays: [dict get $d fault_5]" }
        } elseif {![dict exists $d fault_5]} {
            return "$tag: fault_5 cleared"
        } elseif {![regexp -- $pattern [dict get $d fault_5]]} {
            return "$tag: reason '[dict get $d fault_5]' is not /$pattern/"
        }
        return ""
    }}}
    foreach order {forward reverse} {
        set ks [expr {$order eq "forward" ? $keys : [lreverse $keys]}]
        lappend bad [{*}$try $root $staying [concat $others [lmap k $ks {list PASS $k}]] clears {} "$order, all PASS"]
        foreach i [list 0 [expr {[llength $ks] - 1}]] {
            set k [lindex $ks $i]
            set q [regsub -all {[][().*+?]} $k {\\&}]
            set lines [lmap x $ks {expr {$x eq $k ? "FAIL $x: planted failure" : "PASS $x"}}]
            lappend bad [{*}$try $root $staying [concat $others $lines] stays \
                "^failed in the last test run: $q: planted failure\$" "$order, case $i FAIL"]
            set lines [lmap x $ks {expr {$x eq $k ? "MISS $x: planted (x)" : "PASS $x"}}]
            lappend bad [{*}$try $root $staying [concat $others $lines] stays \
                {^a known miss in the last test run: } "$order, case $i MISS"]
            set lines [lmap x [lsearch -all -inline -not -exact $ks $k] {list PASS $x}]
            lappend bad [{*}$try $root $staying [concat $others $lines] stays \
                "^not run in the last test run: $q\$" "$order, case $i missing"]
            # The same case twice, PASS and FAIL, in both orders.
            foreach pair [list [list "PASS $k" "FAIL $k: second"] [list "FAIL $k: first" "PASS $k"]] {
                lappend bad [{*}$try $root $staying [concat $others [lmap x $ks {list PASS $x}] $pair] stays \
                    {^failed in the last test run: } "$order, case $i twice: $pair"]
            }
        }
    }
    return [lsearch -all -inline -not -exact $bad ""]
}
test unmet_several_cases_one_failing_or_missing_keeps_the_row_both_orders {
    set root [fake_root several]
    assert_eq [several_cases_problems $root staying] {} "cases that went wrong"
}

# The staying rows of ROOT as a child tclsh running the folis package in LIB
# (a copy of lib/, beside a copy of spec/) gives them.
proc child_staying {lib root} {
    set script [string map [list @LIB@ [list $lib] @ROOT@ [list $root] @RUN@ [list [run_of $root]]] {
        lappend auto_path @LIB@
        package require folis
        set d {}
        foreach r [folis::unmet::rows @ROOT@ @RUN@] { dict set d [lindex $r 0] [lindex $r 2] }
        puts $d
    }]
    set f [folis::writefile [file join [file dirname $lib] child.tcl] $script]
    return [exec [info nameofexecutable] $f]
}
# The planted bug (one PASS of any case clears the row) is caught by the
# cases above; the unplanted copy, run the same way, passes them.
test unmet_planted_any_case_proves_is_caught {
    set root [fake_root several_plant]
    set ::U(planted) {}
    set d [file dirname $root]
    foreach {tag patch} {plain "" planted unmet_any_case_proves.patch} {
        set lib [file join $d $tag lib]
        if {$patch eq ""} {
            file mkdir [file dirname $lib]
            file copy [file join $::T(root) lib] $lib
        } else {
            apply_patch $patch [file join $::T(root) lib] $lib
        }
        file copy [file join $::T(root) spec] [file join $d $tag spec]
        dict set ::U(planted) $tag [several_cases_problems $root [list child_staying $lib]]
    }
    assert_eq [dict get $::U(planted) plain] {} "the unplanted copy"
    assert {[llength [dict get $::U(planted) planted]] > 0} "the planted copy gives wrong verdicts"
    foreach o {forward reverse} {
        assert_match "$o, case 0 FAIL: fault_5 cleared" [join [dict get $::U(planted) planted] "; "] "the planted copy"
    }
}
test unmet_a_case_whose_name_only_begins_the_same_does_not_prove {
    set root [fake_root prefix]
    set lines [lmap l [all_pass $root] {
        expr {$l eq "PASS test_grade/reference_copy_scores_100" ? "PASS test_grade/reference_copy_scores_1000" : $l}
    }]
    write_results $root $lines
    assert_stays $root lab_lab1 {not run in the last test run: test_grade/reference_copy_scores_100$}
}
test unmet_a_test_file_that_ended_with_an_error_keeps_its_rows {
    set root [fake_root crashed]
    write_results $root [concat [all_pass $root] [list "FAIL test_grade: the test file ended with an error"]]
    assert_stays $root lab_lab1 {tests/test_grade.tcl ended with an error}
    assert_clears $root cell_inv_1
}
test unmet_file_glob_needs_one_case_and_every_case_passing {
    set root [fake_root inw]
    set others [lsearch -all -inline -not -glob [all_pass $root] {PASS test_inw/*}]
    write_results $root $others
    assert_stays $root inw_sweep {not run in the last test run: test_inw/\*}
    write_results $root [concat $others {{PASS test_inw/a}}]
    assert_clears $root inw_sweep
    foreach pair {{{PASS test_inw/a} {FAIL test_inw/b: planted}} {{FAIL test_inw/b: planted} {PASS test_inw/a}}} {
        write_results $root [concat $others $pair]
        assert_stays $root inw_sweep {failed in the last test run: test_inw/b: planted}
    }
    write_results $root [concat $others {{PASS test_inw/a} {FAIL test_inw: the test file ended with an error}}]
    assert_stays $root inw_sweep {ended with an error}
    file delete [file join $root tests test_inw.tcl]
    write_results $root [concat $others {{PASS test_inw/a}}]
    assert_stays $root inw_sweep {no test file tests/test_inw.tcl yet}
}

# ---- a results file that cannot be read clears nothing ---------------------

test unmet_garbled_or_missing_results_keep_every_row {
    set root [fake_root garbled]
    set all [all_pass $root]
    set n [llength [keys_of $root]]
    foreach {where bad} {0 {PASS} 0 {OK test_grade/x} 5 {PASS test_grade reference_copy_scores_100}
                         5 {pass test_grade/reference_copy_scores_100} 5 {} end {PASS /x} end {  PASS test_build/x}} {
        write_results $root [linsert $all $where $bad]
        set d [staying $root]
        assert_eq [dict size $d] $n "rows with the line '$bad' at $where"
        assert_match {cannot be read} [dict get $d lab_lab1] "reason"
        assert_match {cannot be read} [dict get $d cell_inv_1] "cell reason"
    }
    file delete [file join [run_of $root] tests results.txt]
    set d [staying $root]
    assert_eq [dict size $d] $n "rows with no results file"
    foreach k $::U(proved) { assert_match {^(.*; )?not run: there is no results file} [dict get $d $k] "$k" }
}
test unmet_cli_without_results_lists_every_row_not_run {
    set run [file join [scratch cli] run]
    lassign [folis_cmd -env [list FOLIS_RUN $run] unmet] st out
    assert_eq $st 0 "exit: $out"
    set rows [folis::unmet::table]
    set misses [folis::unmet::known_misses $::T(root) [folis::unmet::read_results [file join $run none]]]
    assert {[regexp -line {^Unmet list \(Folis library specification, §11\): (\d+) rows$} $out -> n]} "count line"
    assert_eq $n [expr {[llength $rows] + [llength $misses]}] "every row listed"
    assert_eq [llength [regexp -all -line -inline {^- } $out]] $n "row lines"
    foreach r $rows {
        set line "- [dict get $r what] ([dict get $r sec]): "
        set i [string first $line $out]
        assert {$i >= 0} "row [dict get $r key] listed"
        set text [lindex [split [string range $out $i end] \n] 0]
        if {[llength [dict get $r tests]]} {
            assert_match {not run: there is no results file} $text "row [dict get $r key]"
        } else {
            assert_match {no test proves it yet} $text "row [dict get $r key]"
        }
    }
}

# ---- a cell's build record ---------------------------------------------------

test unmet_build_record_clears_the_cell_row_only_when_every_gate_passes {
    set root [fake_root build]
    write_results $root {}
    set good [folis::readfile [file join $::U(cases) build_inv_1_pass.results]]
    write_build $root inv_1 $good
    assert_clears $root cell_inv_1
    assert_stays $root lef_inv_1 {not run in the last test run}
    write_build $root fill_1 [folis::readfile [file join $::U(cases) build_fill_1_pass.results]]
    assert_clears $root cell_fill_1
    set lines [split [string trimright $good \n] \n]
    # One gate not passing, first and last, each status.
    foreach i [list 1 [expr {[llength $lines] - 1}]] {
        foreach st {fail cannot-run} {
            write_build $root inv_1 [join [lreplace $lines $i $i [regsub {^pass} [lindex $lines $i] $st]] \n]
            assert_stays $root cell_inv_1 "gates that did not pass: \[^;\]* $st"
        }
        # A gate left out, and a line that cannot be read.
        set g [lindex [split [lindex $lines $i] " :"] 1]
        write_build $root inv_1 [join [lreplace $lines $i $i] \n]
        assert_stays $root cell_inv_1 "no line for $g"
        write_build $root inv_1 [join [lreplace $lines $i $i "PASS [lindex $lines $i]"] \n]
        assert_stays $root cell_inv_1 "line [expr {$i + 1}] cannot be read"
    }
    # The fill cell's gates do not clear a cell with outputs.
    write_build $root inv_1 [folis::readfile [file join $::U(cases) build_fill_1_pass.results]]
    assert_stays $root cell_inv_1 {no line for sim, swing, liberty, Verilog, report}
    write_build $root inv_1 [join [lrange $lines 1 end] \n]
    assert_stays $root cell_inv_1 {line 1 is not 'build ID DATE sources SHA256'}
    write_build $root inv_1 ""
    assert_stays $root cell_inv_1 {line 1 is not 'build ID DATE sources SHA256'}
    write_build $root inv_1 [lindex $lines 0]
    assert_stays $root cell_inv_1 {no line for DRC}
    file delete [file join [run_of $root] cells inv_1 build.results]
    assert_stays $root cell_inv_1 {no build results}
}
# A build record is read only against the sources it was made from, and a
# passing build does not clear a cell whose proving test failed (first or
# last of them) or was a known miss.
test unmet_build_record_of_other_sources_or_beside_a_failed_test_keeps_the_row {
    set root [fake_root buildsrc]
    write_results $root {}
    write_build $root inv_1 [folis::readfile [file join $::U(cases) build_inv_1_pass.results]]
    assert_clears $root cell_inv_1
    set cdl [file join $root cells inv_1 folis__inv_1.cdl]
    set keep [folis::readfile $cdl]
    folis::writefile $cdl "$keep* one more comment line\n"
    assert_stays $root cell_inv_1 {made from other sources than cells/inv_1 holds now}
    folis::writefile $cdl $keep
    assert_clears $root cell_inv_1
    set proofs [dict get $folis::unmet::proofs cell_inv_1]
    foreach k [list [lindex $proofs 0] [lindex $proofs end]] {
        foreach st {FAIL MISS} {
            set lines {}
            foreach p $proofs {
                lappend lines [expr {$p eq $k ? "$st $p: planted" : "PASS $p"}]
            }
            write_results $root $lines
            assert_stays $root cell_inv_1 {its build passed, but a proving test did not}
        }
    }
}
# A row with a reason to wait (not built, not met) never clears, even when
# tests that name it pass (both with and without the reason).
test unmet_a_row_with_a_wait_reason_never_clears {
    set root [fake_root wait]
    set ctx [dict create state ok reason "" files {test_cli {{PASS help_prints_usage_and_exits_0}}} crashed {}]
    set r [folis::unmet::row kit_comparison §6 "kit comparison" "not built: planted"]
    dict set r tests {test_cli/help_prints_usage_and_exits_0}
    assert_match {not built: planted} [folis::unmet::verdict $r $ctx $root [run_of $root]]
    dict set r wait ""
    assert_eq [folis::unmet::verdict $r $ctx $root [run_of $root]] "" "clears without the reason"
}

# ---- known misses ------------------------------------------------------------

test unmet_known_misses_listed_until_they_pass {
    set root [fake_root misses]
    file copy [file join $::U(cases) miss_source.tcl] [file join $root tests test_planted.tcl]
    set all [all_pass $root]
    file delete -force [file join [run_of $root] tests results.txt]
    assert_stays $root miss_planted_miss {a planted known miss}
    foreach {line want} {{MISS test_planted/planted_miss: planted (x)} stays
                         {FAIL test_planted/planted_miss: why} stays
                         {PASS test_planted/planted_miss} clears
                         {PASS test_planted/planted_miss_2} stays} {
        write_results $root [concat $all [list $line]]
        if {$want eq "stays"} { assert_stays $root miss_planted_miss } else { assert_clears $root miss_planted_miss }
    }
    write_results $root [concat $all {{MISS test_other/free_miss: written another way (y)}}]
    assert_stays $root miss_test_other_free_miss {written another way}
    write_results $root [concat $all {{PASS test_planted/planted_miss} garbled}]
    assert_stays $root miss_planted_miss
}
