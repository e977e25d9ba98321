# test_kit.tcl -- the kit comparison (Folis library specification, §6,
# Reporting; lib/folis/kit.tcl, `tclsh folis.tcl kit`).
#
# Parts:
#   1. The report writer on made-up measures (tests/cases/kit/): the
#      figures, the ratios, the worst edge and the means, with the arcs in
#      both orders; measures that disagree with their own arcs are refused.
#   2. The kit's inv_1 extracted in place (nothing written under
#      $PDK_ROOT), a missing kit cell and PDK=nokit as errors that name the
#      file, a session that cannot run leaving no report, the command line.
#   3. The real comparison of each compared cell at tt against the committed
#      reports/kit_comparison.md (within 1 %), and the kit's and Folis's
#      inv_1 FO4 figures in that report against the separate bench
#      (tests/bench/bench.tcl, its own inv_1 deck).
# Runs ngspice about 10 times (2 at once) and Magic a few times: about a minute.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) tests bench bench.tcl]

set ::K(cases) [file join $::T(root) tests cases kit]
set ::K(report) [file join $::T(root) reports kit_comparison.md]

# ---------------------------------------------------------------- helpers

# A made-up measures dict of tests/cases/kit (comment lines left out).
proc made_up {name} {
    set t [folis::readfile [file join $::K(cases) $name.tt_025C_0v45.tcl]]
    return [join [lsearch -all -inline -not -regexp [split $t \n] {^\s*#}] \n]
}
# A row of the made-up nand3_1 pair; REVERSE: the fo4 arcs of both in
# reverse order.
proc made_row {{reverse 0}} {
    set row [dict create cell nand3_1 corner tt_025C_0v45]
    foreach side {folis kit} name {folis__nand3_1 sky130_fd_sc_hd__nand3_1} area {6.256 5.0048} \
            nfet {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8} pfet {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
        set m [made_up $name]
        if {$reverse} { dict set m fo4 arcs [lreverse [dict get $m fo4 arcs]] }
        dict set row $side [dict create name $name area $area measures $m \
            devices [dict create nfet $nfet pfet $pfet gates {A B C} inputs {A B C}]]
    }
    return $row
}
# The table rows of FILE under the heading "## CELL at CORNER ...": a dict
# first column -> the row's cells.
proc section_rows {file cell corner} {
    set out {}
    set n 0
    foreach t [bench::md_tables [folis::readfile $file]] {
        if {![string match "$cell at $corner *" [dict get $t section]]} continue
        incr n
        foreach r [dict get $t rows] { dict set out [lindex $r 0] $r }
    }
    if {$n == 0} { error "$file: no table under a heading '## $cell at $corner'" {} {FOLIS CANNOTRUN} }
    return $out
}
# The leading number of a table cell ("300 (A->Y fall)" -> 300).
proc lead {cell} {
    if {![regexp {^([-+0-9.eE]+)} $cell -> v] || ![string is double -strict $v]} {
        error "table cell '$cell' holds no number" {} {FOLIS CANNOTRUN}
    }
    return $v
}
# Checks the figure table of FILE against WANT: {title {folis kit ratio} ...}.
proc assert_figures {file cell corner want} {
    set rows [section_rows $file $cell $corner]
    foreach {title w} $want {
        if {![dict exists $rows $title]} { error "$file: no row '$title' under $cell at $corner" }
        set r [dict get $rows $title]
        foreach i {1 2 3} v $w what {Folis kit kit/Folis} {
            assert_near [lead [lindex $r $i]] $v 1e-3 "$title, $what"
        }
    }
    return $rows
}
proc report_text {f} { return [folis::readfile $f] }

# ---------------------------------------------------------------- 1. the writer

# The figures the made-up pair must give (README.md of tests/cases/kit).
set ::K(want) {
    {worst delay (ns)}            {300 5000 16.6667}
    {mean delay (ns)}             {191.6667 3516.667 18.3478}
    {mean rise transition (ns)}   {230 10000 43.4783}
    {mean fall transition (ns)}   {270 2000 7.40741}
    {energy per transition (fJ)}  {0.8 1.1 1.375}
    {leakage (pW)}                {4 0.02375 0.0059375}
    {PDP at 100 kHz (aJ)}         {32.5833 773.667 23.7442}
    {area (um²)}                  {6.256 5.0048 0.8}
}

test "writer: ratios, worst and mean of made-up measures" {
    set f [folis::kit::write_report [file join [scratch writer] r.md] [list [made_row]] "a test"]
    set rows [assert_figures $f nand3_1 tt_025C_0v45 $::K(want)]
    assert_match {\(A->Y fall\)$} [lindex [dict get $rows {worst delay (ns)}] 1] "Folis's worst edge"
    assert_match {\(B->Y rise\)$} [lindex [dict get $rows {worst delay (ns)}] 2] "kit's worst edge"
    # Per arc: B->Y, kit/Folis rise 20, fall 21.67.
    assert_near [lead [lindex [dict get $rows B->Y] 5]] 20 1e-3 "B->Y rise ratio"
    assert_near [lead [lindex [dict get $rows B->Y] 6]] 21.6667 1e-3 "B->Y fall ratio"
    # Leakage by state: A&B&C, 16 pW against 0.06 pW.
    assert_near [lead [lindex [dict get $rows A&B&C] 2]] 16 1e-3 "A&B&C Folis"
    assert_near [lead [lindex [dict get $rows A&B&C] 4]] 0.00375 1e-3 "A&B&C kit/Folis"
    set t [report_text $f]
    assert_match {(?n)^- nand3_1 at tt_025C_0v45: worst delay kit/Folis 16.67 .*misses the aim on speed.*edge by edge, kit/Folis rise 40, fall 6.667 \(the fall under 20x\).*misses the aim on area} $t "aim line"
    assert_match {(?n)^- nand3_1 at tt_025C_0v45, leakage, pW: Folis 4, kit 0.02375; kit/Folis 0.00593[78], Folis 168.4 times} $t "leakage loss"
    assert_match {by output level: Y high \(the nfet network off: Folis sky130_fd_pr__nfet_01v8_lvt, kit sky130_fd_pr__nfet_01v8\) in 7 states: Folis 1 to 3 pW, kit 0.01 to 0.04 pW, Folis 25 to 300 times the kit's; Y low \(the pfet network off: Folis sky130_fd_pr__pfet_01v8, kit sky130_fd_pr__pfet_01v8_hvt\) in 1 state \(A&B&C\): Folis 16 pW, kit 0.06 pW, Folis 266.7 times the kit's\.} $t "leakage by output level"
    assert_match {(?n)^- nand3_1 at tt_025C_0v45, area, um²: Folis 6.256, kit 5.005; kit/Folis 0.8} $t "area loss"
    assert {![regexp {(?n)^- nand3_1 at tt_025C_0v45, (worst|mean) delay} $t]} "no delay loss"
    assert_match {Made by a test;} $t "made by"
}

test "writer: worst and mean are the same with the arcs in reverse order" {
    set f [folis::kit::write_report [file join [scratch reverse] r.md] [list [made_row 1]] "a test"]
    set rows [assert_figures $f nand3_1 tt_025C_0v45 $::K(want)]
    assert_match {\(A->Y fall\)$} [lindex [dict get $rows {worst delay (ns)}] 1] "Folis's worst edge"
    assert_match {\(B->Y rise\)$} [lindex [dict get $rows {worst delay (ns)}] 2] "kit's worst edge"
    foreach rev {0 1} {
        set fig [folis::kit::figures [dict get [made_row $rev] folis measures]]
        assert_eq [dict get $fig worst] {label A->Y edge fall delay 300} "worst, reversed $rev"
        assert_near [dict get $fig delay] 191.6667 1e-6 "mean delay, reversed $rev"
    }
}

test "writer: fo4's own worst or mean that is not its arcs' is refused" {
    set m [dict get [made_row] folis measures]
    # The least edge in place of the greatest.
    set bad [dict replace $m fo4 [dict replace [dict get $m fo4] worst {label A->Y edge rise delay 100}]]
    assert_match {worst edge .* is not the greatest edge delay} [must_fail { folis::kit::figures $bad } {FOLIS CANNOTRUN}]
    set bad [dict replace $m fo4 [dict replace [dict get $m fo4] delay 200]]
    assert_match {delay 200 ns is not the mean over its arcs} [must_fail { folis::kit::figures $bad } {FOLIS CANNOTRUN}]
}

test "writer: measures without fo4 arcs, worst or mean delay are refused" {
    set m [dict get [made_row] folis measures]
    foreach k {arcs worst delay} {
        set bad [dict replace $m fo4 [dict remove [dict get $m fo4] $k]]
        must_fail { folis::kit::figures $bad } {FOLIS CANNOTRUN}
    }
}

test "writer: a kit cell without one of Folis's arcs is could-not-run" {
    set row [made_row]
    dict set row kit measures fo4 arcs [lrange [dict get $row kit measures fo4 arcs] 0 1]
    dict set row kit measures fo4 worst {label B->Y edge rise delay 5000}
    dict set row kit measures fo4 delay [expr {(3000 + 3800) / 2.0}]
    set f [file join [scratch noarc] r.md]
    assert_match {the kit cell has no arc 'C->Y'} [must_fail { folis::kit::write_report $f [list $row] t } {FOLIS CANNOTRUN}]
    assert {![file exists $f]} "no report written"
}

# ---------------------------------------------------------------- 2. the kit, errors, the command

test "extraction: the kit's inv_1 in place, nothing written under PDK_ROOT" {
    set d [scratch extract]
    set stamp [folis::writefile [file join $d stamp] ""]
    after 20
    set magdir [folis::kit::magdir]
    set before [folis::kit::listing $magdir]
    set nl [folis::kit::extract sky130_fd_sc_hd__inv_1 [file join $d ext]]
    assert_eq [file dirname $nl] [file join $d ext] "netlist in the run folder"
    assert_match {(?n)^\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y$} [folis::readfile $nl] "ports"
    assert_match {sky130_fd_pr__pfet_01v8_hvt} [folis::readfile $nl] "the kit's pull-up"
    assert_match {(?n)^C\d+ } [folis::readfile $nl] "parasitic capacitors"
    assert_eq [folis::kit::listing $magdir] $before "the kit's layout folder"
    set new [exec find $::env(PDK_ROOT) -newer $stamp]
    assert_eq $new "" "files under $::env(PDK_ROOT) newer than the extraction's start"
    # An extraction folder under the kit is refused before anything is written.
    set inside [file join $::env(PDK_ROOT) $::env(PDK) nokit_extract]
    assert_match {lies under \$PDK_ROOT} [must_fail { folis::kit::extract sky130_fd_sc_hd__inv_1 $inside } {FOLIS CANNOTRUN}]
    assert {![file exists $inside]} "$inside was not made"
}

test "missing kit cell: an error naming the file and what to do" {
    set e [must_fail { folis::kit::extract sky130_fd_sc_hd__nokit_1 [scratch nocell] inv_1 } {FOLIS CANNOTRUN}]
    assert_match {the kit has no layout of sky130_fd_sc_hd__nokit_1 \(kit_twin of cells/inv_1/cell.tcl\): /\S+/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nokit_1.mag is missing; kit_twin must name} $e
}

test "nokit: PDK=nokit fails naming the kit folder and what to do, the report untouched" {
    set before [expr {[file exists $::K(report)] ? [folis::readfile $::K(report)] : ""}]
    lassign [folis_cmd -env {PDK nokit} kit inv_1] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match "could not run: the kit nokit is not under $::env(PDK_ROOT) \\($::env(PDK_ROOT)/nokit is missing\\); the kit comparison reads .* set PDK_ROOT and PDK to the installed kit" $out
    set after [expr {[file exists $::K(report)] ? [folis::readfile $::K(report)] : ""}]
    assert_eq [string equal $before $after] 1 "the report unchanged"
}

test "session: a kit netlist that cannot run leaves the report unwritten and says why" {
    set d [scratch session]
    set ss [folis::kit::plan_sessions [folis::kit::targets inv_1] tt_025C_0v45]
    set i [lsearch -exact [lmap s $ss {dict get $s side}] kit]
    set s [lindex $ss $i]
    set text [folis::readfile [dict get $s netlist]]
    assert_eq [regsub {sky130_fd_pr__pfet_01v8_hvt } $text {sky130_fd_pr__pfet_nokit } text] 1 "model changed"
    dict set s netlist [folis::writefile [file join $d sky130_fd_sc_hd__inv_1.spice] $text]
    dict set s load [dict get $s netlist]
    dict set s outdir [file join $d kit]
    lset ss $i $s
    set f [file join $d kit_comparison.md]
    set e [must_fail { folis::kit::write_from $f $ss "a test" } {FOLIS CANNOTRUN}]
    assert_match {^the kit comparison could not run, so no report was written: sky130_fd_sc_hd__inv_1 at tt_025C_0v45 \(} $e
    assert {![file exists $f]} "no report written"
}

test "cli: folis.tcl help and make help name the kit command" {
    lassign [folis_cmd help] st out
    assert_eq $st 0 "help"
    assert_match {(?n)^  kit \[-corner C\] \[CELL \.\.\.\] +each cell beside its sky130_fd_sc_hd twin} $out "folis.tcl help"
    assert_match {reports/kit_comparison.md} $out "folis.tcl help names the report"
    set mh [exec make --no-print-directory -C $::T(root) help]
    assert_match {(?n)^make kit-report .*reports/kit_comparison.md} $mh "make help"
    assert_match {(?n)^kit-report: setup\n\t\$\(TCLSH\) folis.tcl kit$} [folis::readfile [file join $::T(root) Makefile]] "the Makefile target"
}

test "cli: an unknown cell, a fill cell and a corner not of the library are usage errors" {
    foreach {argv pattern} {
        {kit nokit_1}         {unknown cell 'nokit_1'}
        {kit fill_1}          {fill_1 has no output}
        {kit -corner sf inv_1} {sf_025C_0v45 is not a library corner}
        {kit -corner}         {-corner needs a corner}
    } {
        lassign [folis_cmd {*}$argv] st out
        assert_eq $st 1 "$argv: exit status ($out)"
        assert_match $pattern $out $argv
    }
}

# ---------------------------------------------------------------- 3. real sessions

# The committed report's corners that hold a section of CELL.
proc report_corners {cell} {
    set out {}
    foreach c [folis::corners liberty] {
        if {[regexp "(?n)^## $cell at $c " [folis::readfile $::K(report)]]} { lappend out $c }
    }
    return $out
}

# Runs the comparison of CELL at CORNER into a scratch report and checks
# every figure of its table against the committed report within 1 %.
proc real_against_report {cell corner} {
    set f [file join [scratch real_${cell}_$corner] kit_comparison.md]
    folis::kit::make $f [folis::kit::targets $cell] $corner "test_kit"
    set got [section_rows $f $cell $corner]
    set want [section_rows $::K(report) $cell $corner]
    assert_eq [lsort [dict keys $got]] [lsort [dict keys $want]] "table rows"
    set n 0
    dict for {k r} $want {
        foreach w [lrange $r 1 end] g [lrange [dict get $got $k] 1 end] {
            if {[regexp {^[-+0-9.eE]+} $w]} {
                assert_near [lead $g] [lead $w] 0.01 "$k"
                incr n
            }
            # The worst edge's arc and edge, and a state's output level, must be the same.
            regsub {^[-+0-9.eE]+\s*} $w {} wl
            regsub {^[-+0-9.eE]+\s*} $g {} gl
            assert_eq $gl $wl "$k: the text beside the number"
        }
    }
    assert {$n >= 24} "numbers compared: $n"
}

# Each compared cell at tt (the ss figures of inv_1 are checked against the
# separate bench below).
set ::K(targets) [lmap t [folis::kit::targets {}] {dict get $t cell}]
foreach cell $::K(targets) {
    test "real $cell tt_025C_0v45: the comparison against reports/kit_comparison.md within 1 %" [list real_against_report $cell tt_025C_0v45]
}

# The kit's inv_1 (and Folis's) FO4 figures in the committed report against
# the separate bench. The bench's deck drives and loads its device with
# folis__inv_1; for the kit it runs on a copy of the kit inv_1's extracted
# netlist with the .subckt renamed folis__inv_1, so that the kit's own
# inv_1 drives and loads it, as in the comparison. Tolerances: 10 % on
# delays and transitions (a factor of 2 is 50 % or 100 % off; the swapped
# edge is checked to be off by more, below), 15 % on leakage per state.
proc bench_netlist {side} {
    set d [folis::mkrundir bench_$side]
    if {$side eq "folis"} {
        return [dict get [folis::extract::run folis__inv_1 [file join $::T(root) cells inv_1] $d] c]
    }
    set t [folis::readfile [folis::kit::extract sky130_fd_sc_hd__inv_1 $d]]
    set n [regsub -all -line -nocase {^(\.subckt\s+|\.ends\s+)sky130_fd_sc_hd__inv_1(\s|$)} $t {\1folis__inv_1\2} t]
    assert {$n >= 1} "the kit netlist's .subckt renamed"
    return [folis::writefile [file join $d folis__inv_1.kit.spice] $t]
}
proc bench_against_report {corner} {
    set rows [section_rows $::K(report) inv_1 $corner]
    set res {}
    foreach side {folis kit} col {1 2} rcol {1 3} fcol {2 4} lcol {2 3} {
        set raw [bench::simulate [bench_netlist $side] $corner [bench::spec_model] {} \
            [folis::mkrundir bench_$side $corner] -fo4 1 -name fo4]
        set b [bench::fo4 $raw]
        set br [expr {[dict get $b cell_rise] * 1e9}]
        set bf [expr {[dict get $b cell_fall] * 1e9}]
        set arc [dict get $rows A->Y]
        lappend res [bench::within "$side A->Y rise" $br [lead [lindex $arc $rcol]] 0.10 0 report]
        lappend res [bench::within "$side A->Y fall" $bf [lead [lindex $arc $fcol]] 0.10 0 report]
        # A swapped edge or a factor of 2 fails at this tolerance.
        foreach {what ref v} [list "rise as fall" $bf $br "fall as rise" $br $bf "fall x 2" $bf [expr {2 * $bf}] "rise / 2" $br [expr {$br / 2}]] {
            assert_eq [dict get [bench::within x $ref $v 0.10 0 report] status] fail "$side: $what would pass the 10 % check"
        }
        lappend res [bench::within "$side mean delay" [expr {($br + $bf) / 2}] [lead [lindex [dict get $rows {mean delay (ns)}] $col]] 0.10 0 report]
        set w [lindex [dict get $rows {worst delay (ns)}] $col]
        lappend res [bench::within "$side worst delay" [expr {max($br, $bf)}] [lead $w] 0.10 0 report]
        assert_match "\\(A->Y [expr {$br > $bf ? "rise" : "fall"}]\\)" $w "$side worst edge"
        lappend res [bench::within "$side rise transition" [expr {[dict get $b rise_transition] * 1e9}] \
            [lead [lindex [dict get $rows {mean rise transition (ns)}] $col]] 0.10 0 report]
        lappend res [bench::within "$side fall transition" [expr {[dict get $b fall_transition] * 1e9}] \
            [lead [lindex [dict get $rows {mean fall transition (ns)}] $col]] 0.10 0 report]
        lappend res [bench::within "$side leakage !A" [expr {[dict get $b leakage_0] * 1e12}] [lead [lindex [dict get $rows !A] $lcol]] 0.15 0 report]
        lappend res [bench::within "$side leakage A" [expr {[dict get $b leakage_1] * 1e12}] [lead [lindex [dict get $rows A] $lcol]] 0.15 0 report]
    }
    folis::writefile [folis::rundir bench_checks_$corner.txt] [bench::report $res]
    set bad [lmap r $res {expr {[dict get $r status] eq "pass" ? [continue] : "[dict get $r check]: [dict get $r detail]"}}]
    assert_eq $bad {} "checks that failed"
}
if {"inv_1" in $::K(targets)} {
    foreach corner [report_corners inv_1] {
        test "bench $corner: the kit inv_1's FO4 delays in the report against tests/bench" [list bench_against_report $corner]
    }
}
test "report: the committed report holds every compared cell at every library corner" {
    foreach cell $::K(targets) {
        assert_eq [report_corners $cell] [folis::corners liberty] "reports/kit_comparison.md: the corners of $cell"
    }
}
