# test_inw.tcl -- Lab 1's inverse-narrow-width sweep (labs/lab1/inw_sweep.tcl;
# Folis library specification, §9): the least/greatest pickers, the refusal
# reader, the deck, the log reader on real and damaged logs, the committed
# report and CSV against each other, three of the CSV's points against the
# bench's own deck (tests/bench/inw_vth.sp.in), a run of the command on four
# widths of each device compared with the committed CSV, and the command's
# could-not-run and usage cases. The full sweep (659 widths, three devices)
# takes several minutes and is not run here: the subset is.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::T(root) labs lab1 inw_sweep.tcl]

set report [file join $::T(root) reports inw_sweep.md]
set csv [file join $::T(root) reports inw_sweep.csv]
set lvt sky130_fd_pr__nfet_01v8_lvt



# --- least and greatest ---------------------------------------------------------
test least_unequal_first_last_middle {
    assert_eq [folis::inw::least {0.42 0.50 0.43 0.60 0.44 0.70}] {0.42 0.50} "least first"
    assert_eq [folis::inw::least {0.42 0.70 0.43 0.60 0.44 0.50}] {0.44 0.50} "least last"
    assert_eq [folis::inw::least {0.42 0.70 0.43 0.55 0.44 0.60}] {0.43 0.55} "least in the middle"
}
test least_same_rows_reversed_order {
    assert_eq [folis::inw::least {0.44 0.60 0.43 0.55 0.42 0.70}] {0.43 0.55} "reversed"
    assert_eq [folis::inw::least {7.00 0.54 0.42 0.58}] {7.00 0.54} "wide first"
    assert_eq [folis::inw::least {0.42 0.58 7.00 0.54}] {7.00 0.54} "wide last"
}
test greatest_is_not_the_least_both_orders {
    assert_eq [folis::inw::greatest {0.42 0.58 7.00 0.54}] {0.42 0.58} "narrow greatest, first"
    assert_eq [folis::inw::greatest {7.00 0.54 0.42 0.58}] {0.42 0.58} "narrow greatest, last"
    assert_eq [folis::inw::greatest {0.42 0.50 0.55 0.61 0.60 0.52}] {0.55 0.61} "middle"
}
test least_and_greatest_tie_go_to_the_narrower_width_either_order {
    assert_eq [folis::inw::least {0.50 0.6 0.42 0.6 0.60 0.7}] {0.42 0.6} "tie, narrower second"
    assert_eq [folis::inw::least {0.42 0.6 0.50 0.6 0.60 0.7}] {0.42 0.6} "tie, narrower first"
    assert_eq [folis::inw::greatest {0.60 0.7 0.50 0.7 0.42 0.6}] {0.50 0.7} "greatest tie"
}
test least_garbled_or_empty_fails {
    must_fail { folis::inw::least {} } {FOLIS CANNOTRUN}
    must_fail { folis::inw::least {0.42 0.5 0.43 x} } {FOLIS CANNOTRUN}
    must_fail { folis::inw::greatest {0.42 0.5 0.43 {}} } {FOLIS CANNOTRUN}
}

# --- the refusal reader -------------------------------------------------------------
proc refusal_log {inst w} {
    return "Circuit: * x\n\nError on line 770 or its substitute:\n  m.x$inst.msky130_fd_pr__nfet_01v8 d g s$inst 0 x$inst:nshort_model l=    1.500000000000000e-01     w=    $w     ad=    0.0e+00\ncould not find a valid modelname\n    Simulation interrupted due to error!\n"
}
test refusal_read_names_the_width {
    assert_eq [folis::inw::refused [refusal_log 1 4.100000000000000e-01] x.log {0.41 0.42 0.43}] 0.41 "first"
    assert_eq [folis::inw::refused [refusal_log 3 4.300000000000000e-01] x.log {0.41 0.42 0.43}] 0.43 "third"
    assert_eq [folis::inw::refused "Circuit: * x\nFOLIS-END sim\n" x.log {0.41 0.42}] "" "none"
}
test refusal_of_another_width_or_unreadable_line_fails {
    must_fail { folis::inw::refused [refusal_log 2 4.100000000000000e-01] x.log {0.41 0.42 0.43} } {FOLIS CANNOTRUN}
    must_fail { folis::inw::refused [refusal_log 9 4.100000000000000e-01] x.log {0.41 0.42 0.43} } {FOLIS CANNOTRUN}
    must_fail { folis::inw::refused [string map {w= v=} [refusal_log 1 4.1e-01]] x.log {0.41 0.42} } {FOLIS CANNOTRUN}
}

# --- the deck -----------------------------------------------------------------------------
test deck_threads_gmin_models_instances_and_sentinel {
    lassign [folis::inw::make_deck sky130_fd_pr__pfet_01v8 {0.41 0.42 7.00} "* t"] t keys
    assert_match {(?n)^set num_threads=1$} $t "one thread"
    assert {[regexp {(?n)^\.option gmin=(\S+)$} $t -> g] && $g <= 1e-15} "gmin 1e-15 or lower"
    assert_match {(?n)^\.lib \S+/libs\.tech/combined/sky130\.lib\.spice tt$} $t "tt section"
    assert_match {(?n)^\.temp 25$} $t "25 C"
    assert_match {(?n)^X3 d g s3 0 sky130_fd_pr__pfet_01v8 w=7\.00 l=0\.15$} $t "one instance per width"
    assert_match {(?n)^dc vg 0 -1\.0 -0\.005$} $t "pfet gate negative"
    assert_match {(?n)^alter vd dc=-0\.05$} $t "pfet drain negative"
    assert_match {(?n)^echo FOLIS-END sim\n\.endc} $t "sentinel last"
    assert_eq [llength $keys] 6 "two |VDS| x three widths"
    lassign [folis::inw::make_deck $::lvt {0.42} "* t"] t keys
    assert_match {(?n)^alter vd dc=0\.45$} $t "nfet drain positive"
    # 100 nA x 0.42 / 0.15 = 280 nA
    assert_match {(?n)^meas dc v1_1 find v\(g\) when lg=-6\.55284196} $t "target current"
}

# --- the refusal loop, with a stand-in for the session runner --------------------------------
# folis::ngspice::run is replaced, for these cases only, by a stand-in that
# reads each deck as ngspice would be asked to: it refuses the first instance
# whose width is in ::fake_refuse(<device>) the way ngspice 45 prints it, and
# otherwise answers every measure (0.5 V + W/100) and the sentinel.
proc fake_run {joblist {jobs 2}} {
    set out {}
    foreach job $joblist {
        set t [folis::readfile [dict get $job deck]]
        set title [lindex [split $t \n] 0]
        set log "Circuit: $title\n"
        set bad ""
        foreach {- i dev w} [regexp -all -inline -line {^X(\d+) d g s\d+ 0 (\S+) w=(\S+) } $t] {
            if {$w in [dict get $::fake_refuse $dev]} { set bad [list $i $dev $w]; break }
        }
        if {$bad ne ""} {
            lassign $bad i dev w
            append log "Error on line 7 or its substitute:\n  m.x$i.m$dev d g s$i 0 x$i:model l=    1.5e-01     w=    [format %.15e $w]     ad= 0\ncould not find a valid modelname\n"
        } else {
            foreach {- k w} [regexp -all -inline -line {^echo FOLIS-MEAS (vth/\S+/(\S+)) } $t] { append log "FOLIS-MEAS $k [expr {0.5 + $w / 100.0}]\n" }
            append log "FOLIS-END sim\n"
        }
        folis::writefile [dict get $job log] $log
        lappend out [list ok $log]
    }
    return $out
}
proc with_fake_runner {body} {
    rename folis::ngspice::run ::real_ngspice_run
    proc folis::ngspice::run {joblist {jobs 2}} { fake_run $joblist $jobs }
    set c [catch {uplevel 1 $body} res opt]
    rename folis::ngspice::run {}
    rename ::real_ngspice_run folis::ngspice::run
    return -options $opt $res
}
test refusal_inside_the_grid_is_listed_and_written_not_legal {
    set ::fake_refuse [dict create $::lvt {0.41} sky130_fd_pr__pfet_01v8 {0.41 0.43}]
    set res [with_fake_runner { folis::inw::sweep [list $::lvt sky130_fd_pr__pfet_01v8] {0.42 0.43 0.44} [scratch fake] }]
    assert_eq [dict get $res $::lvt refused] 0.41 "lvt refusals"
    assert_eq [dict get $res sky130_fd_pr__pfet_01v8 refused] {0.41 0.43} "pfet refusals"
    assert_eq [dict keys [dict get $res sky130_fd_pr__pfet_01v8 vth 0.45]] {0.42 0.44} "pfet widths kept"
    assert_eq [dict keys [dict get $res $::lvt vth 0.05]] {0.42 0.43 0.44} "lvt widths kept"
    set c [folis::inw::csv_text $res [list $::lvt sky130_fd_pr__pfet_01v8] {0.42 0.43 0.44}]
    assert_match {(?n)^0\.43,0\.504300,0\.504300,not legal,not legal$} $c "the refused width's cells"
    set f [folis::writefile [file join [scratch fakecsv] x.csv] $c]
    set d [folis::inw::read_csv $f]
    assert {![dict exists $d vth sky130_fd_pr__pfet_01v8 0.45 0.43]} "not legal is no threshold"
}
test refusals_past_the_limit_cannot_run {
    set ::fake_refuse [dict create $::lvt [folis::inw::grid]]
    dict lappend ::fake_refuse $::lvt 0.41
    assert_match {refused more than 10 widths} [must_fail { with_fake_runner { folis::inw::sweep [list $::lvt] [lrange [folis::inw::grid] 0 20] [scratch fakemany] } } {FOLIS CANNOTRUN}]
}
test probe_below_the_grid_accepted_cannot_run {
    set ::fake_refuse [dict create $::lvt {}]
    assert_match {accepted .* at W = 0\.41 um} [must_fail { with_fake_runner { folis::inw::sweep [list $::lvt] {0.42 0.43} [scratch fakebelow] } } {FOLIS CANNOTRUN}]
}

# --- the command on four widths of each device (about a minute) ------------------------------
set subset {0.42 0.55 1.00 7.00}
set sub_dir [scratch subset]
set sub_md [file join $sub_dir inw_sweep.md]
set sub_err {}
set sub_ok [expr {![catch {folis::inw::main -report $sub_md -widths $subset} sub_err]}]
proc need_subset {} { if {!$::sub_ok} { error "the command did not run on the subset: $::sub_err" } }

test subset_equals_the_committed_csv_rows {
    need_subset
    set got [split [string trim [folis::readfile [file join $::sub_dir inw_sweep.csv]]] \n]
    set all [split [string trim [folis::readfile $::csv]] \n]
    assert_eq [lindex $got 0] [lindex $all 0] "header"
    foreach row [lrange $got 1 end] {
        set w [lindex [split $row ,] 0]
        set i [lsearch -glob $all "$w,*"]
        assert {$i > 0} "width $w in the committed CSV"
        set why [same_text $row [lindex $all $i]]
        if {$why ne ""} { error "row $w differs from the committed CSV: $why (run `make inw-sweep`)" }
    }
    assert_eq [llength $got] [expr {[llength $::subset] + 1}] "rows"
}
test subset_report_checks_and_names_the_refused_width {
    need_subset
    folis::inw::check_report $::sub_md [file join $::sub_dir inw_sweep.csv]
    set t [folis::readfile $::sub_md]
    foreach d {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
        assert_match "(?n)^  - $d: ngspice refused W = 0\\.41 um \[^\\n\]*accepted 4 of the 4 widths" $t "$d"
    }
}
# The real log of the lvt device, cut before its end or with one measure
# garbled, is could-not-run.
proc real_log {} {
    set log [folis::rundir inw_sweep nfet_01v8_lvt.try2.log]
    set text [folis::readfile $log]
    lassign [folis::inw::make_deck $::lvt $::subset "* Folis inverse-narrow-width sweep nfet_01v8_lvt tt try 2"] deck keys
    return [list $text $log $keys]
}
test real_log_reads {
    need_subset
    lassign [real_log] text log keys
    set r [folis::inw::read_log $text $log $::lvt $::subset $keys "* Folis inverse-narrow-width sweep nfet_01v8_lvt tt try 2"]
    assert_eq [dict keys [dict get $r 0.05]] $::subset "widths"
}
test real_log_truncated_cannot_run {
    need_subset
    lassign [real_log] text log keys
    set cut [string range $text 0 [expr {[string first "FOLIS-MEAS vth/0.05/1.00" $text] - 1}]]
    assert {$cut ne $text && $cut ne ""} "the log was cut"
    must_fail { folis::inw::read_log $cut $log $::lvt $::subset $keys "* Folis inverse-narrow-width sweep nfet_01v8_lvt tt try 2" } {FOLIS CANNOTRUN}
}
test real_log_garbled_or_blank_measure_cannot_run {
    need_subset
    lassign [real_log] text log keys
    set title "* Folis inverse-narrow-width sweep nfet_01v8_lvt tt try 2"
    foreach bad {{FOLIS-MEAS vth/0.45/0.55 0.5x77} {FOLIS-MEAS vth/0.45/0.55 } {FOLIS-MEAS vth/0.45/0.55 nan}} {
        set t [regsub -line {^FOLIS-MEAS vth/0\.45/0\.55 .*$} $text $bad]
        assert {$t ne $text} "the log was changed"
        must_fail { folis::inw::read_log $t $log $::lvt $::subset $keys $title } {FOLIS CANNOTRUN}
    }
    # A log of another deck (the title differs) is refused too.
    must_fail { folis::inw::read_log $text $log $::lvt $::subset $keys "* Folis inverse-narrow-width sweep nfet_01v8 tt try 2" } {FOLIS CANNOTRUN}
}
test threshold_outside_the_sweep_cannot_run {
    need_subset
    lassign [real_log] text log keys
    set t [regsub -line {^FOLIS-MEAS vth/0\.05/7\.00 .*$} $text {FOLIS-MEAS vth/0.05/7.00 1.2}]
    assert {$t ne $text} "the log was changed"
    assert_match {outside the sweep} [must_fail { folis::inw::read_log $t $log $::lvt $::subset $keys "* Folis inverse-narrow-width sweep nfet_01v8_lvt tt try 2" } {FOLIS CANNOTRUN}]
}

# --- the committed report and CSV -------------------------------------------------------------
test committed_csv_has_every_grid_width_and_device {
    set d [folis::inw::read_csv $::csv]
    assert_eq [dict get $d widths] [folis::inw::grid] "widths 0.42 to 7.00 every 0.01 um"
    assert_eq [dict get $d devices] [folis::spec devices] "devices of §1"
    foreach dev [folis::spec devices] {
        foreach v {0.45 0.05} { assert_eq [dict size [dict get $d vth $dev $v]] 659 "$dev $v" }
    }
}
test committed_report_names_the_csvs_least {
    folis::inw::check_report $::report $::csv
}
# The committed report is the report writer's text for the committed CSV
# (numbers to 1e-5), with the run's own command, date, version and refusals.
test committed_report_is_the_writers_text_for_the_csv {
    set t [folis::readfile $::report]
    assert {[regexp {(?n)^- Command: `(.*)`$} $t -> cmd]} "command line"
    assert {[regexp {(?n)^- Date: (\S+); (ngspice-\S+); models$} $t -> date ngv]} "date line"
    assert {[regexp {section tt \((\S+)\)} $t -> kit]} "kit"
    set d [folis::inw::read_csv $::csv]
    set res {}
    dict for {dev vv} [dict get $d vth] { dict set res $dev vth $vv }
    foreach dev [dict get $d devices] {
        assert {[regexp "(?n)^  - [folis::inw::short $dev]: ngspice refused W = (\[^\"\]*) um \\(" $t -> r]} "refusals of $dev"
        dict set res $dev refused [split [string map {{ um, } ,} $r] ,]
    }
    set meta [dict create command $cmd date $date ngspice $ngv kit $kit csv inw_sweep.csv]
    set want [folis::inw::report $res $meta [dict get $d devices] [dict get $d widths]]
    set why [same_text $t $want]
    if {$why ne ""} { error "reports/inw_sweep.md is not the writer's text for reports/inw_sweep.csv: $why (run `make inw-sweep`)" }
}
proc csv_copy {name body} {
    set d [scratch $name]
    set t [folis::readfile $::csv]
    set t2 [apply [list {t} $body] $t]
    if {$t2 eq $t} { error "csv_copy $name: nothing changed" }
    file copy -force $::report [file join $d inw_sweep.md]
    folis::writefile [file join $d inw_sweep.csv] $t2
    return $d
}
# One column (the lvt at 0.45 V) gets a new least at 0.80 um while every
# other column keeps its own: the check names that column alone.
test one_column_with_a_new_least_fails_alone {
    set d [csv_copy newleast {
        set L [split $t \n]
        set i [lsearch -glob $L 0.80,*]
        set c [split [lindex $L $i] ,]
        lset c 3 0.400000
        lset L $i [join $c ,]
        join $L \n
    }]
    set msg [must_fail { folis::inw::check_report [file join $d inw_sweep.md] [file join $d inw_sweep.csv] } {FOLIS CANNOTRUN}]
    assert_match {least threshold of nfet_01v8_lvt at \|VDS\| = 0\.45 V; .* least is at 0\.80 um} $msg "names the column"
}
test csv_garbled_cell_fails {
    set d [csv_copy garbled { regsub -line {^(1\.00,[^,]*,)[^,]*} $t {\1fast} }]
    assert_match {not a number} [must_fail { folis::inw::read_csv [file join $d inw_sweep.csv] } {FOLIS CANNOTRUN}]
}
test csv_truncated_row_fails {
    set d [csv_copy truncated { string range $t 0 end-20 }]
    must_fail { folis::inw::read_csv [file join $d inw_sweep.csv] } {FOLIS CANNOTRUN}
}
test report_least_line_garbled_or_missing_fails {
    set d [scratch leastline]
    set t [folis::readfile $::report]
    folis::writefile [file join $d a.md] [regsub -line {^(Least threshold of pfet_01v8 at \|VDS\| = 0\.05 V: W = )(\S+)} $t {\1wide}]
    must_fail { folis::inw::check_report [file join $d a.md] $::csv } {FOLIS CANNOTRUN}
    folis::writefile [file join $d b.md] [regsub -line {^Least threshold of pfet_01v8 at \|VDS\| = 0\.05 V:.*$} $t {}]
    assert_match {no least threshold of pfet_01v8} [must_fail { folis::inw::check_report [file join $d b.md] $::csv } {FOLIS CANNOTRUN}]
    must_fail { folis::inw::check_report [file join $d none.md] $::csv } {FOLIS CANNOTRUN}
}

# --- the bench: three of the CSV's points by the bench's own deck ------------------------------
# Within 2 mV (the sweep's log-interpolated 5 mV grid against the bench's
# current-interpolated 0.2 mV grid).
proc bench_vth {device w vds out} {
    set pfet [string match *pfet* $device]
    set s [expr {$pfet ? -1 : 1}]
    set tpl [folis::readfile [file join $::T(root) tests bench inw_vth.sp.in]]
    set deck [string map [list @MODELS@ [folis::pdkfile libs.tech combined sky130.lib.spice] \
        @VD@ [expr {$s * $vds}] @VGEND@ [expr {$s * 1.0}] @VGSTEP@ [expr {$s * 0.0002}] \
        @ITARGET@ [format %.8e [expr {-$s * 100e-9 * $w / 0.15}]] @DEVICE@ $device @W@ $w] $tpl]
    if {[regexp {@[A-Z]+@} $deck m]} { error "bench deck: $m not filled" }
    set f [folis::writefile [file join $out [folis::inw::short $device]_${w}_$vds.sp] $deck]
    set log [file rootname $f].log
    set text [folis::run $log [list [folis::tool ngspice] -b $f] -timeout 300]
    folis::require_sentinel $text bench $log
    if {![regexp -line {^benchvgs = (\S+)\s*$} $text -> v] || ![string is double -strict $v]} {
        error "bench: no benchvgs value in $log" {} {FOLIS CANNOTRUN}
    }
    return [expr {abs($v)}]
}
test bench_three_points_within_2mV {
    set d [folis::inw::read_csv $::csv]
    set out [scratch bench]
    set bad {}
    foreach {dev w v} [list $::lvt 0.42 0.45 sky130_fd_pr__pfet_01v8 0.60 0.05 sky130_fd_pr__nfet_01v8 6.99 0.45] {
        set got [bench_vth $dev $w $v $out]
        set want [dict get $d vth $dev $v $w]
        if {abs($got - $want) > 0.002} { lappend bad "[folis::inw::short $dev] W $w |VDS| $v: bench $got V, CSV $want V" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
}

# --- the command's could-not-run and usage cases -------------------------------------------------
proc inw_cmd {envd args} {
    set saved {}
    dict for {k v} $envd {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        set ::env($k) $v
    }
    set code [catch {exec [info nameofexecutable] [file join $::T(root) labs lab1 inw_sweep.tcl] {*}$args </dev/null 2>@1} out opt]
    dict for {k sv} $saved { lassign $sv had v; if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) } }
    set st 0
    if {$code} { set ec [dict get $opt -errorcode]; set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] }
    return [list $st $out]
}
test command_without_ngspice_cannot_run {
    set d [scratch nongspice]
    file mkdir [file join $d bin]
    set to [auto_execok timeout]
    if {$to ne ""} { file link -symbolic [file join $d bin timeout] [lindex $to 0] }
    lassign [inw_cmd [list PATH [file join $d bin] FOLIS_RUN [file join $d run]] -report [file join $d r.md] -widths 0.42] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match {could not run: .*ngspice} $out "reason"
    assert {![file exists [file join $d r.md]] && ![file exists [file join $d r.csv]]} "nothing written"
}
test command_with_a_wrong_kit_cannot_run {
    set d [scratch nokit]
    lassign [inw_cmd [list PDK nokit FOLIS_RUN [file join $d run]] -report [file join $d r.md] -widths 0.42] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match {could not run: .*nokit} $out "reason"
    assert {![file exists [file join $d r.md]]} "no report written"
}
# The grid must start at the least legal width: started at 0.43 um, the
# probe one step below (0.42 um) is accepted by ngspice and the command stops.
test grid_above_the_least_legal_width_cannot_run {
    set d [scratch above]
    lassign [inw_cmd [list FOLIS_RUN [file join $d run]] -report [file join $d r.md] -devices $::lvt -widths {0.43 0.44}] st out
    assert_eq $st 2 "exit status ($out)"
    assert_match {accepted sky130_fd_pr__nfet_01v8_lvt at W = 0\.42 um} $out "reason"
    assert {![file exists [file join $d r.md]]} "no report written"
}
test command_usage_errors {
    foreach {args re} {
        {-bogus 1} {unknown option '-bogus'}
        {-widths 0.415} {not on the grid}
        {-widths {0.50 0.42}} {ascending}
        {-devices sky130_fd_pr__nfet_01v8_hvt} {not a device of the specification}
        {-report} {has no value}
    } {
        lassign [inw_cmd {} {*}$args] st out
        assert_eq $st 1 "exit status of $args ($out)"
        assert_match $re $out "message of $args"
    }
}
