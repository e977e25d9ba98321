# unmet.tcl -- `tclsh folis.tcl unmet`: the one list of what the
# specification asks for and the project has not yet built or met (Folis
# library specification, §11: no release while it holds a row).
#
# Rows come from three places:
#  1. the specification's cells and labs, against cells/ and labs/;
#  2. the table below: each other row of the specification with the file
#     whose presence shows it built (a row stays until that file exists);
#  3. the test cases kept as known misses: every `known_miss` in tests/
#     (read from the sources), with the last run's outcome where
#     run/tests/results.txt holds one, and every MISS of that file.
# A row of 1 or 2 is listed while its sources are missing: the list does not
# run the gates (a failing gate fails its tests, and so CI).

namespace eval folis::unmet {
    # {key} {section} {what} {built when this file exists, from the root} {reason while missing}
    variable table {
        inw_sweep {§9} {inverse-narrow-width sweep (nfet_01v8, nfet_01v8_lvt, pfet_01v8; |VDS| 0.45 and 0.05 V, tt)}
            reports/inw_sweep.md {not built: inv_1's Wn = 0.42 um is provisional until the sweep chooses it}
        kit_comparison {§6} {each figure beside the nearest sky130_fd_sc_hd cell, extracted against extracted}
            reports/kit_comparison.md {not built: the kit's inv_1 is not yet extracted and measured by the same bench}
        lab1_pn_sweep {§7} {Lab 1 P/N sweep of inv_1 (1/1 to 6/1) with PDP at FO4, 100 kHz, tt and ss}
            reports/lab1_pn_sweep.md {not built}
        fault_1 {§8.1} {fault 1: a contact on xnor2_1's internal transmission-gate node removed, caught by LVS}
            tests/patches/fault1_xnor2_contact.patch {not built: xnor2_1 does not exist yet}
        fault_2 {§8.2} {fault 2: A and B swapped on gt1_1, caught by LVS}
            tests/patches/fault2_gt1_swap.patch {not built: gt1_1 does not exist yet}
        checker8 {§10} {the block checker8 (a[7:0], b[7:0] -> eq, gt, pa, pb) from Folis cells}
            block/checker8/checker8.v {not built: needs nand/nor/xor/xnor cells; the tiny block of inv_1 stands in}
        block_repair {§10} {block repair steps (repair_design, repair_timing)}
            block/repair.tcl {waiting for buf_2: OpenROAD's repair steps stop without a buffer}
        phase2_libraries {§4, §10} {phase 2: 0.30 V and 0.60 V libraries at tt and ss, the block timed at each}
            views/lib/folis__tt_025C_0v30.lib {phase 2, not started}
        phase2_corners {§4} {phase 2: full FS and SF sweeps (make corners)}
            reports/corners.md {phase 2, not started}
        phase2_monte_carlo {§10} {phase 2: 100-run Monte Carlo delay lab for nand3_1 and nor3_1, seed 1}
            labs/mc/README.md {phase 2, not started}
    }
}

# The rows, each {key what reason}.
proc folis::unmet::rows {} {
    variable table
    set root [folis::root]
    set out {}
    foreach c [folis::spec_cells] {
        set name [folis::cellname $c]
        if {![file exists [file join $root cells $c $name.mag]]} {
            lappend out [list cell_$c "cell $name (§1)" "not built"]
            continue
        }
        foreach {view f} [list LEF views/lef/$name.lef Verilog views/verilog/folis.v] {
            if {![file exists [file join $root $f]]} {
                lappend out [list view_${c}_$view "$view view of $name (§6)" "not built: $f missing"]
            }
        }
    }
    foreach corner [folis::corners liberty] {
        set f views/lib/folis__$corner.lib
        if {![file exists [file join $root $f]]} {
            lappend out [list liberty_$corner "Liberty $corner (§6)" "not built: $f missing"]
        }
    }
    dict for {lab cells} [folis::spec labs] {
        if {![file exists [file join $root labs $lab README.md]]} {
            lappend out [list $lab "$lab grader for [join $cells {, }] (§7)" "not built"]
        }
    }
    foreach {key sec what file reason} $table {
        if {![file exists [file join $root $file]]} {
            lappend out [list $key "$what ($sec)" $reason]
        }
    }
    foreach m [known_misses] { lappend out $m }
    return $out
}

# Known misses: every `known_miss NAME {REASON}` in tests/test_*.tcl, with the
# last run's outcome when there is one.
proc folis::unmet::known_misses {} {
    set root [folis::root]
    set last {}
    set rf [folis::rundir tests results.txt]
    if {[file readable $rf]} {
        foreach l [split [folis::readfile $rf] \n] {
            if {[regexp {^(PASS|FAIL|MISS) ([^/]+)/(\S+?):?( .*)?$} $l -> k file name]} {
                dict set last $file/$name $k
            }
        }
    }
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
        set file [file rootname [file tail $f]]
        set text [folis::readfile $f]
        foreach {all name reason} [regexp -all -inline -line {^\s*known_miss\s+(\S+)\s+\{([^\}]*)\}} $text] {
            set key $file/$name
            set state [expr {[dict exists $last $key] ? [dict get $last $key] : "not run"}]
            if {$state eq "PASS"} continue
            lappend out [list miss_$name "test case $key (kept as a known miss; last run: $state)" $reason]
            dict unset last $key
        }
    }
    # A MISS of the last run that the sources' pattern did not find (a
    # known_miss written another way) is listed too.
    dict for {key state} $last {
        if {$state eq "MISS"} {
            lappend out [list miss_[string map {/ _} $key] "test case $key (a known miss in the last run)" "see run/tests/results.txt"]
        }
    }
    return $out
}

proc folis::unmet::main {args} {
    if {[llength $args]} { folis::usage_error "unmet takes no argument" }
    set rows [rows]
    puts "Unmet list (Folis library specification, §11): [llength $rows] rows"
    foreach r $rows {
        lassign $r key what reason
        puts "- $what: $reason"
    }
    return 0
}
