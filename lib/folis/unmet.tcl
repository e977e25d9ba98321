# unmet.tcl -- `tclsh folis.tcl unmet`: the one list of what the
# specification asks for and the project has not yet built or met (Folis
# library specification, §11: no release while it holds a row).
#
# The rows: every cell of §1 (its cell row and its LEF, Liberty and Verilog
# view rows), the Liberty of each library corner, every lab's grader, the
# kit comparison's rows (one per cell), the fixed rows of unmet_rows.tcl
# (the §9 sweep, the Lab 1
# P/N sweep, faults 1 to 5, the block, its repair steps, phase 2), one phase-2
# row per library and corner and one for the block at each, and every known
# miss of the tests.
#
# A row clears only when the checks that prove it ran and passed, as the
# recorded results say (unmet_rows.tcl names them): the last test run's
# results, or for a cell row its last build's, passed in full on the cell's
# sources as they are now, when none of the cell's proving tests failed in
# the last run. A row with a reason to wait (not built, not met) never
# clears. A results file that is missing or holds a line that cannot be
# read clears nothing it alone would prove. The readers of both files are
# in unmet_results.tcl.


# Every row of the specification, cleared or not, as dicts: key sec what
# wait (why it is not built, or "") tests (proving test keys) holds (a list
# of {file regexp what}: what the file must hold) build (a cell, or "").
proc folis::unmet::physical_only {root c} {
    set dir [file join $root cells $c]
    if {![file exists [file join $dir cell.tcl]]} { return 0 }
    if {[catch {folis::cell_info $c $dir} info]} { return 0 }
    return [expr {[llength [dict get $info outputs]] == 0}]
}

proc folis::unmet::table {{root ""}} {
    variable fixed
    variable proofs
    if {$root eq ""} { set root [folis::root] }
    set out {}
    foreach c [folis::spec_cells] {
        set n [folis::cellname $c]
        set built [file isdirectory [file join $root cells $c]]
        lappend out [row cell_$c §1 "cell $n" [expr {$built ? "" : "not built"}] {} $c]
        lappend out [row lef_$c §6 "LEF view of $n" "" \
            [list [list views/lef/$n.lef "(?n)^MACRO $n\\s*$" "MACRO $n"]]]
        set h {}
        foreach corner [folis::corners liberty] {
            lappend h [list views/lib/folis__$corner.lib "cell\\s*\\(\\s*\"?$n\"?\\s*\\)" "cell $n"]
        }
        # A cell without outputs (fill_1, described so by its cell.tcl) has
        # no Liberty entry, as the kit's fill cells have none.
        if {![physical_only $root $c]} {
            lappend out [row lib_$c §6 "Liberty view of $n at every library corner" "" $h]
        }
        lappend out [row verilog_$c §6 "Verilog view of $n" "" \
            [list [list views/verilog/folis.v "(?n)^\\s*module\\s+$n\\M" "module $n"]]]
    }
    foreach corner [folis::corners liberty] {
        lappend out [row liberty_$corner §6 "Liberty $corner" "" \
            [list [list views/lib/folis__$corner.lib "library\\s*\\(\\s*\"?folis__$corner\"?\\s*\\)" "library folis__$corner"]]]
    }
    dict for {lab cells} [folis::spec labs] {
        # Built when its data (labs/LAB/lab.tcl, read by the one grader) is in ROOT.
        set wait [expr {[file exists [file join $root labs $lab lab.tcl]] ? "" : "not built"}]
        lappend out [row lab_$lab §7 "$lab grader for [join $cells {, }]" $wait]
    }
    lappend out {*}[kit_rows $root]
    foreach {key sec what wait} $fixed {
        lappend out [row $key $sec $what $wait]
    }
    set p2 {}
    foreach vdd [folis::spec phase2_vdd] {
        foreach corner [folis::corners liberty] {
            set d [folis::spec corners $corner]
            lappend p2 [list [format %s_%03dC_%s [dict get $d process] [dict get $d temp] [string map {. v} [format %.2f $vdd]]] \
                [dict get $d process] $vdd]
        }
    }
    foreach item $p2 {
        lassign $item n process vdd
        lappend out [row phase2_lib_$n "§4, §10" "phase 2: the $vdd V library at $process ($n), swing at the four corners of its supply" "phase 2, not started"]
    }
    foreach item $p2 {
        lassign $item n process vdd
        lappend out [row phase2_block_$n §10 "phase 2: the block timed at $n" "phase 2, not started"]
    }
    # The proving tests, by key; a key that names no row, or a row named
    # twice, is a mistake in the table.
    set keys [lmap r $out {dict get $r key}]
    if {[llength [lsort -unique $keys]] != [llength $keys] || [llength $fixed] % 4} {
        error "lib/folis/unmet_rows.tcl: the fixed rows are not four fields each, or a row key is used twice; correct the table" {} {FOLIS CANNOTRUN}
    }
    dict for {k tests} $proofs {
        set i [lsearch -exact $keys $k]
        if {$i < 0} {
            error "lib/folis/unmet_rows.tcl: the proofs name a row '$k' that the unmet list does not have; correct its key" {} {FOLIS CANNOTRUN}
        }
        lset out $i [dict replace [lindex $out $i] tests $tests]
    }
    return $out
}

# The kit comparison (§6 Reporting), one row per cell of the specification
# with outputs (a fill cell has no figure to compare): kit_CELL. A cell not
# built waits (and that is its one reason); a built one needs its section at every library corner in
# reports/kit_comparison.md and its proving tests (unmet_rows.tcl).
proc folis::unmet::kit_rows {root} {
    set out {}
    foreach c [folis::spec_cells] {
        if {[physical_only $root $c]} continue
        set n [folis::cellname $c]
        set built [file isdirectory [file join $root cells $c]]
        set h {}
        foreach corner [expr {$built ? [folis::corners liberty] : {}}] {
            lappend h [list reports/kit_comparison.md "(?n)^## $c at $corner " "section '## $c at $corner'"]
        }
        lappend out [row kit_$c §6 "$n beside its sky130_fd_sc_hd twin, extracted against extracted (kit comparison)" \
            [expr {$built ? "" : "not built: $c does not exist yet"}] $h]
    }
    return $out
}

proc folis::unmet::row {key sec what wait {holds {}} {build ""}} {
    return [dict create key $key sec $sec what $what wait $wait tests {} holds $holds build $build]
}

# The verdict of one row: "" when it clears, else why it stays.
# ctx: the last test run's results (read_results); root, run: the folders.
proc folis::unmet::verdict {r ctx root run} {
    set why {}
    if {[dict get $r wait] ne ""} { lappend why [dict get $r wait] }
    set holds 1
    foreach h [dict get $r holds] {
        lassign $h file re desc
        set f [file join $root $file]
        if {![file isfile $f] || ![file readable $f]} {
            lappend why "$file missing"
            set holds 0
        } elseif {![regexp -- $re [folis::readfile $f]]} {
            lappend why "$file holds no $desc"
            set holds 0
        }
    }
    set tests [dict get $r tests]
    set t [tests_verdict $tests $ctx $root]
    set b "-"
    if {[dict get $r build] ne ""} { set b [build_verdict [dict get $r build] $root $run] }
    # A row with a reason to wait never clears. Its proving tests all passed
    # clear it; for a cell, so does its last build, passed in full on the
    # sources as they are, unless one of its proving tests failed or was a
    # known miss in the last run.
    set failed [tests_failed $tests $ctx]
    if {[dict get $r wait] eq "" && $holds &&
        (([llength $tests] && $t eq "") || ($b eq "" && [llength $failed] == 0))} { return "" }
    if {$b eq "" && [llength $failed]} { lappend why "its build passed, but a proving test did not" }
    if {$t ne ""} { lappend why $t }
    if {$b ni {- ""}} { lappend why $b }
    return [join $why "; "]
}

# The proving tests of KEYS recorded as FAIL or MISS in the last run (a
# file/* key: any case of that file).
proc folis::unmet::tests_failed {keys ctx} {
    if {[dict get $ctx state] ne "ok"} { return {} }
    set out {}
    foreach k $keys {
        if {![regexp {^(test_[A-Za-z0-9_]+)/(.+)$} $k -> file name]} continue
        if {[dict exists $ctx crashed $file]} { lappend out $k; continue }
        foreach e [case_entries $ctx $file $name] {
            if {[lindex $e 0] in {FAIL MISS}} { lappend out $k; break }
        }
    }
    return $out
}

# "" when every case of KEYS passed in the last test run; else why not.
proc folis::unmet::tests_verdict {keys ctx root} {
    if {[llength $keys] == 0} { return "no test proves it yet" }
    if {[dict get $ctx state] ne "ok"} { return [dict get $ctx reason] }
    set notrun {}; set failed {}; set missed {}; set nofile {}
    foreach k $keys {
        if {![regexp {^(test_[A-Za-z0-9_]+)/(.+)$} $k -> file name]} {
            error "lib/folis/unmet_rows.tcl: '$k' is not a test key file/name; correct it" {} {FOLIS CANNOTRUN}
        }
        if {![file isfile [file join $root tests $file.tcl]]} {
            lappend nofile "tests/$file.tcl"
            continue
        }
        if {[dict exists $ctx crashed $file]} {
            lappend failed "$k (tests/$file.tcl ended with an error)"
            continue
        }
        set entries [case_entries $ctx $file $name]
        if {[llength $entries] == 0} { lappend notrun $k; continue }
        foreach e $entries {
            lassign $e st rest
            switch $st {
                FAIL { lappend failed [string range "$file/$rest" 0 200] }
                MISS { lappend missed [string range "$file/$rest" 0 200] }
            }
        }
    }
    set why {}
    if {[llength $nofile]} { lappend why "no test file [join [lsort -unique $nofile] {, }] yet" }
    if {[llength $failed]} { lappend why "failed in the last test run: [join $failed {, }]" }
    if {[llength $missed]} { lappend why "a known miss in the last test run: [join $missed {, }]" }
    if {[llength $notrun]} { lappend why "not run in the last test run: [join $notrun {, }]" }
    return [join $why "; "]
}

# The rows that stay, each {key what reason}. root: the tree (folis::root);
# run: the run folder (folis::rundir).
proc folis::unmet::rows {{root ""} {run ""}} {
    if {$root eq ""} { set root [folis::root] }
    # The specification's rows first: without its values nothing is listed.
    set table [table $root]
    if {$run eq ""} { set run [folis::rundir] }
    set ctx [read_results [file join $run tests results.txt]]
    set out {}
    foreach r $table {
        set why [verdict $r $ctx $root $run]
        if {$why eq ""} continue
        lappend out [list [dict get $r key] "[dict get $r what] ([dict get $r sec])" $why]
    }
    lappend out {*}[known_misses $root $ctx]
    return $out
}

# Known misses: every `known_miss NAME {REASON}` in tests/test_*.tcl that
# did not pass in the last test run, and every MISS of that run that the
# sources' pattern did not find.
proc folis::unmet::known_misses {root ctx} {
    set out {}
    set seen {}
    foreach f [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
        set file [file rootname [file tail $f]]
        foreach {all name reason} [regexp -all -inline -line {^\s*known_miss\s+(\S+)\s+\{([^\}]*)\}} [folis::readfile $f]] {
            set key $file/$name
            lappend seen $key
            if {[dict get $ctx state] ne "ok"} {
                set state "not read: [dict get $ctx reason]"
            } elseif {[dict exists $ctx crashed $file]} {
                set state "tests/$file.tcl ended with an error"
            } else {
                set sts [lsort -unique [lmap e [case_entries $ctx $file $name] {lindex $e 0}]]
                if {$sts eq "PASS"} continue
                set state [expr {[llength $sts] ? [join $sts /] : "not run"}]
            }
            lappend out [list miss_$name "test case $key (kept as a known miss; last run: $state)" $reason]
        }
    }
    if {[dict get $ctx state] eq "ok"} {
        dict for {file entries} [dict get $ctx files] {
            foreach e $entries {
                lassign $e st rest
                if {$st ne "MISS"} continue
                set i [string first ": " $rest]
                set name [expr {$i < 0 ? $rest : [string range $rest 0 $i-1]}]
                if {"$file/$name" in $seen} continue
                lappend out [list miss_${file}_$name "test case $file/$name (a known miss in the last run)" \
                    [string range $rest [expr {$i < 0 ? [string length $rest] : $i + 2}] end]]
            }
        }
    }
    return $out
}

proc folis::unmet::main {args} {
    if {[llength $args]} { folis::usage_error "unmet takes no argument" }
    set rows [rows]
    puts "Unmet list (Folis library specification, §11): [llength $rows] rows"
    set ctx [read_results [folis::rundir tests results.txt]]
    if {[dict get $ctx state] ne "ok"} {
        puts "(the last test run's results were not read, so only a cell's own build record can clear a row: [dict get $ctx reason])"
    }
    foreach r $rows {
        lassign $r key what reason
        puts "- $what: $reason"
    }
    return 0
}
