# test_grade_book.tcl -- a lab as data (labs/LAB/lab.tcl), the scores of a
# grade with each check's weight split between a lab's cells, the check
# lines and report, the gradebook (CSV and JSON) and a batch child's record
# (Folis library specification, §7). No tool runs here.
source [file join [file dirname [info script]] lib.tcl]
package require json

set cases [file join $::T(root) tests cases]
proc cannot_run_error {script} {
    set code [catch {uplevel 1 $script} res opt]
    if {$code != 1} { error "no error: $res" }
    assert_eq [lrange [dict get $opt -errorcode] 0 1] {FOLIS CANNOTRUN} "error code of: $res"
    return $res
}

# --- Lab data ------------------------------------------------------------
test lab1_data_has_the_specs_weights {
    set d [folis::lab::load lab1]
    assert_eq [dict get $d cells] inv_1 cells
    assert_eq [dict get $d checks] {DRC LVS swing delay LEF} checks
    dict for {c w} [folis::spec grade_weights] {
        assert_eq [dict get $d weights $c] $w "weight of $c"
        assert_eq [dict get $d share inv_1 $c] [expr {double($w)}] "share of $c"
    }
    assert {"lab1" in [folis::lab::built]} "lab1 is built"
}
# Lab 2's data: its two cells, the specification's weights, each split
# evenly (12.5 / 12.5 / 10 / 10 / 5 per cell).
test lab2_data_splits_the_specs_weights_per_cell {
    assert {"lab2" in [folis::lab::built]} "lab2 is built"
    set d [folis::lab::load lab2]
    assert_eq [lsort [dict get $d cells]] {nand3_1 nor3_1} cells
    assert_eq [dict get $d checks] {DRC LVS swing delay LEF} checks
    foreach cell {nand3_1 nor3_1} {
        foreach {c w} {DRC 12.5 LVS 12.5 swing 10.0 delay 10.0 LEF 5.0} {
            assert_eq [dict get $d share $cell $c] $w "share of $c for $cell"
        }
    }
}
test two_cell_lab_splits_each_weight_evenly {
    set d [folis::lab::load lab2 [file join $::cases grade_lab_two_cells.tcl]]
    foreach cell {nand3_1 nor3_1} {
        assert_eq [dict get $d share $cell DRC] 12.5 "$cell DRC"
        assert_eq [dict get $d share $cell LEF] 5.0 "$cell LEF"
    }
}
test lab_weights_override {
    set d [folis::lab::load lab1 [file join $::cases grade_lab_weights.tcl]]
    assert_eq [dict get $d weights] {DRC 40 LVS 50 LEF 10}
}
# Each fault of a lab file is could-not-run, naming the file.
test lab_data_faults_could_not_run {
    set dir [scratch labs]
    foreach {tag text} {
        garbled   "cells \{inv_1\nchecks \{DRC\}"
        nocells   "checks {DRC LVS swing delay LEF}"
        nochecks  "cells {inv_1}"
        othercell "cells {inv_2}\nchecks {DRC}"
        twice     "cells {inv_1 inv_1}\nchecks {DRC}"
        unknown   "cells {inv_1}\nchecks {DRC ERC}"
        dupcheck  "cells {inv_1}\nchecks {DRC DRC}"
        key       "cells {inv_1}\nchecks {DRC}\nweight {DRC 100}"
        sum_over  "cells {inv_1}\nchecks {DRC LVS}\nweights {DRC 50 LVS 50.5}"
        sum_under "cells {inv_1}\nchecks {DRC LVS}\nweights {DRC 50 LVS 49.5}"
        missingw  "cells {inv_1}\nchecks {DRC LVS}\nweights {DRC 100}"
        extraw    "cells {inv_1}\nchecks {DRC}\nweights {DRC 100 LVS 0}"
        zero      "cells {inv_1}\nchecks {DRC LVS}\nweights {DRC 100 LVS 0}"
        notnum    "cells {inv_1}\nchecks {DRC LVS}\nweights {DRC 50 LVS fifty}"
        specsub   "cells {inv_1}\nchecks {DRC LVS}"
    } {
        set f [folis::writefile [file join $dir $tag.tcl] "$text\n"]
        set why [cannot_run_error {folis::lab::load lab1 $f}]
        assert_match [string map {. \\.} $f] $why "$tag: the file is named"
    }
    set why [cannot_run_error {folis::lab::load lab1 [file join $dir nothere.tcl]}]
    assert_match {missing} $why "a missing lab file"
    # Just inside: weights adding up to 100 are taken.
    set f [folis::writefile [file join $dir ok.tcl] "cells {inv_1}\nchecks {DRC LVS}\nweights {DRC 49.5 LVS 50.5}\n"]
    assert_eq [dict get [folis::lab::load lab1 $f] weights] {DRC 49.5 LVS 50.5}
}
test reference_figures_missing_or_garbled_could_not_run {
    set dir [scratch refs]
    cannot_run_error {folis::lab::reference_file [file join $dir none.tcl]}
    set f [folis::writefile [file join $dir bad.tcl] "folis__inv_1 \{ tt \n"]
    cannot_run_error {folis::lab::reference_file $f}
    assert_eq [dict keys [folis::lab::reference lab1]] folis__inv_1 "the committed reference figures"
}

# --- Scores ----------------------------------------------------------------
set two [folis::lab::load lab2 [file join $cases grade_lab_two_cells.tcl]]
# A record of the two-cell lab: every check passes on both cells, then SET
# (cell check status ...) changes some.
proc rec2 {set} {
    set res {}
    foreach cell {nand3_1 nor3_1} {
        foreach c {DRC LVS swing delay LEF} { dict set res $cell $c [folis::result $c pass "$cell $c ok"] }
    }
    foreach {cell c st} $set { dict set res $cell $c [folis::result $c $st "$cell $c $st"] }
    return [dict create lab lab2 dir /x/sub work /x/w report /x/w/report.txt results $res]
}
test two_cells_all_pass_100 {
    set sc [folis::gradebook::score $two [rec2 {}]]
    assert_eq [dict get $sc total] 100.0 total
    assert_eq [dict get $sc exit] 0 exit
}
# One cell failing a check scores the other cell's share; the check's status
# is the worst of its cells, in either order of the cells.
test one_cell_fails_scores_the_others_share_either_order {
    foreach {bad good} {nand3_1 nor3_1 nor3_1 nand3_1} {
        set sc [folis::gradebook::score $two [rec2 [list $bad DRC fail]]]
        assert_eq [dict get $sc checks DRC score] 12.5 "DRC score, $bad failing"
        assert_eq [dict get $sc checks DRC status] fail "DRC status, $bad failing"
        assert_eq [dict get $sc total] 87.5 "total, $bad failing"
        assert_match "$bad: $bad DRC fail" [dict get $sc checks DRC reason]
        assert_eq [dict get $sc exit] 0 "exit, $bad failing"
    }
}
test could_not_run_is_worse_than_fail_either_order {
    foreach {a b} {nand3_1 nor3_1 nor3_1 nand3_1} {
        set sc [folis::gradebook::score $two [rec2 [list $a LVS fail $b LVS cannot-run]]]
        assert_eq [dict get $sc checks LVS status] cannot-run "LVS, $a fail and $b could not run"
        assert_eq [dict get $sc checks LVS score] 0.0 "LVS score"
        assert_eq [dict get $sc exit] 2 exit
        assert_eq [dict keys [dict get $sc cannot]] LVS "could-not-run list"
    }
}
test missing_or_garbled_result_could_not_run {
    set r [rec2 {}]
    dict unset r results nor3_1 swing
    set sc [folis::gradebook::score $two $r]
    assert_eq [dict get $sc checks swing status] cannot-run "missing result"
    assert_eq [dict get $sc checks swing score] 10.0 "the passing cell keeps its share (20 / 2)"
    set r [rec2 {}]
    dict set r results nand3_1 LEF {gate LEF status maybe reason x}
    assert_eq [dict get [folis::gradebook::score $two $r] checks LEF status] cannot-run "an unknown status"
    set sc [folis::gradebook::score $two [dict create lab lab2 dir /x work "" report ""]]
    assert_eq [dict get $sc total] 0.0 "no results at all"
    assert_eq [dict get $sc exit] 2 "no results at all"
}

# --- Lines and report -------------------------------------------------------
test long_reason_cut_on_its_line_whole_in_the_report {
    set lab1 [folis::lab::load lab1]
    set w [scratch report]
    set long "line one\n[string repeat {netgen says something long } 20]END-OF-REASON"
    set res {}
    foreach c {DRC LVS swing delay LEF} { dict set res inv_1 $c [folis::result $c pass ok] }
    dict set res inv_1 LVS [folis::result LVS fail $long]
    set rec [dict create lab lab1 dir /x/sub work $w report [file join $w report.txt] results $res]
    folis::gradebook::report $lab1 $rec
    set fh [file tempfile]
    set st [folis::gradebook::print $lab1 $rec $fh]
    seek $fh 0
    set text [read $fh]
    close $fh
    assert_eq $st 0 "exit status"
    set line [lindex [regexp -inline -line {^LVS .*$} $text] 0]
    assert {[string length $line] < 300} "the LVS line is short: $line"
    assert_match "whole reason in [string map {. \\.} [file join $w report.txt]]" $line "the line names the report"
    assert {![string match *END-OF-REASON* $line]} "the line was not cut"
    assert_match {END-OF-REASON} [folis::readfile [file join $w report.txt]] "the report holds the whole reason"
    assert_match {line one\nnetgen says} [folis::readfile [file join $w report.txt]] "the report keeps the reason's lines"
    assert_eq [regexp -all -line {^(?:DRC|LVS|swing|delay|LEF) } $text] 5 "five check lines"
}

# --- Gradebook --------------------------------------------------------------
test gradebook_csv_and_json {
    set d [scratch book]
    set recs [list [rec2 {nand3_1 DRC fail}] [rec2 {nor3_1 LVS cannot-run}]]
    set r2 [lindex $recs 1]
    dict set r2 dir {/x/=odd, "name"}
    lset recs 1 $r2
    lassign [folis::gradebook::write $two $recs [file join $d gb]] csv json
    set lines [split [string trim [folis::readfile $csv]] \n]
    assert_eq [llength $lines] 3 "header and two rows"
    set head folder,total,max,exit
    foreach c {DRC LVS swing delay LEF} { append head ",${c}_score,${c}_status,${c}_nand3_1_score,${c}_nand3_1_status,${c}_nor3_1_score,${c}_nor3_1_status" }
    assert_eq [lindex $lines 0] "$head,could_not_run,work,report" "header: per check, then per check and cell"
    assert_match {^/x/sub,87.5,100,0,12.5,fail,0,fail,12.5,pass,25,pass,12.5,pass,12.5,pass,} [lindex $lines 1] "row 1"
    assert_match {^"/x/=odd, ""name""",87.5,100,2,25,pass,12.5,pass,12.5,pass,12.5,cannot-run,12.5,pass,0,cannot-run,} [lindex $lines 2] "row 2, quoted"
    assert_match {,LVS: nand3_1: nand3_1 LVS ok; nor3_1: nor3_1 LVS cannot-run,/x/w,} [lindex $lines 2] "row 2's could-not-run reasons"
    set j [json::json2dict [folis::readfile $json]]
    assert_eq [dict get $j lab] lab2
    assert_eq [llength [dict get $j submissions]] 2 "two submissions"
    set s2 [lindex [dict get $j submissions] 1]
    assert_eq [dict get $s2 folder] {/x/=odd, "name"} folder
    assert_eq [dict get $s2 exit] 2 exit
    assert_eq [dict get $s2 checks LVS status] cannot-run "LVS status"
    assert_eq [dict get $s2 checks LVS score] 12.5 "LVS score"
    assert_eq [dict get $s2 total] 87.5 total
    assert_eq [dict get $s2 checks LVS cells nor3_1 status] cannot-run "nor3_1's LVS status"
    assert_eq [dict get $s2 checks LVS cells nor3_1 score] 0 "nor3_1's LVS score"
    assert_eq [dict get $s2 checks LVS cells nand3_1 score] 12.5 "nand3_1's LVS score"
    assert_eq [dict get $s2 checks LVS cells nand3_1 max] 12.5 "nand3_1's LVS share"
    assert_eq [llength [dict get $s2 could_not_run]] 1 "could-not-run reasons"
}
test csv_field_guards_formulas {
    assert_eq [folis::gradebook::csv_field {=cmd()}] {'=cmd()}
    assert_eq [folis::gradebook::csv_field {+1}] {'+1}
    assert_eq [folis::gradebook::csv_field "a\nb"] {a | b}
    assert_eq [folis::gradebook::csv_field plain] plain
}

# --- A batch child's record -------------------------------------------------
test child_without_a_readable_record_could_not_run {
    set lab1 [folis::lab::load lab1]
    set d [scratch child]
    set ok [folis::writefile [file join $d ok.result] "[dict create lab lab1 dir /x work /w report /w/r results {inv_1 {DRC {gate DRC status pass reason ok}}}]\n"]
    foreach {tag f code} [list \
        missing [file join $d none.result] "" \
        garbled [folis::writefile [file join $d bad.result] "lab lab1 results \{\n"] "" \
        nokeys [folis::writefile [file join $d nokeys.result] "lab lab1\n"] "" \
        crashed $ok "exit status 2, no record file"] {
        set s [dict create code $code result $f status 2 out "folis: internal error: boom\n"]
        lassign [folis::batch::record $lab1 0 /x/sub $s] rec why
        assert {$why ne ""} "$tag: a reason"
        set sc [folis::gradebook::score $lab1 $rec]
        assert_eq [dict get $sc total] 0.0 "$tag: total"
        assert_eq [dict get $sc exit] 2 "$tag: exit"
        assert_match {internal error: boom} [dict get $sc checks DRC reason] "$tag: the child's last lines"
    }
    lassign [folis::batch::record $lab1 0 /x/sub [dict create code "" result $ok status 0 out ""]] rec why
    assert_eq $why "" "a readable record"
    assert_eq [dict get $rec work] /w
}

# --- Reference figures written for the build -----------------------------
# folis::lab::write_reference (called by the build) writes the FO4 delays of
# the library corners into RUN/labs/lab1/reference.tcl, which the grader's
# reader gives back; a cell of two arcs could not run; a cell of no lab
# writes nothing.
proc fo4m {corner rise fall {arcs {{related A pin Y}}}} {
    return [dict create cell folis__inv_1 corner $corner arcs $arcs fo4 [dict create delay_rise $rise delay_fall $fall]]
}
test write_reference_round_trip {
    set f [folis::rundir labs lab1 reference.tcl]
    file delete -force $f
    set by [dict create tt_025C_0v45 [fo4m tt_025C_0v45 150.5 170.25] ss_025C_0v45 [fo4m ss_025C_0v45 600 990.5] \
        sf_025C_0v45 {cell folis__inv_1 corner sf_025C_0v45}]
    folis::lab::write_reference inv_1 folis__inv_1 $by
    set r [folis::lab::reference_file $f]
    assert_eq [dict get $r folis__inv_1 tt_025C_0v45 {A->Y rise}] 150.5 "tt rise"
    assert_eq [dict get $r folis__inv_1 tt_025C_0v45 {A->Y fall}] 170.25 "tt fall"
    assert_eq [dict get $r folis__inv_1 ss_025C_0v45 {A->Y fall}] 990.5 "ss fall"
    assert_eq [dict keys [dict get $r folis__inv_1]] {tt_025C_0v45 ss_025C_0v45} "library corners only"
    dict set by ss_025C_0v45 [fo4m ss_025C_0v45 600 990.5 {{related A pin Y} {related B pin Y}}]
    cannot_run_error {folis::lab::write_reference inv_1 folis__inv_1 $by}
    dict unset by ss_025C_0v45
    cannot_run_error {folis::lab::write_reference inv_1 folis__inv_1 $by}
    set before [folis::readfile $f]
    folis::lab::write_reference fill_1 folis__fill_1 {}
    assert_eq [folis::readfile $f] $before "a cell of no built lab changed the figures"
}
