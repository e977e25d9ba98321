# test_sdc.tcl -- the block's timing constraints against the specification's
# values (Folis library specification, §10, the timing table): the SDC, the
# derates and limits, and the corner and RC pairs that folis::block uses, each
# compared with values.tcl read from the shared specification folder.
source [file join [file dirname [info script]] lib.tcl]

set ::S(shared) [file normalize [file join $::T(root) .. shared spec values.tcl]]
set ::S(copy) [file join $::T(root) spec values.tcl]

# The specification's values: the shared file when it exists (the project's
# copy must then be byte-identical), else the project's copy.
proc spec_values {} {
    set f [expr {[file exists $::S(shared)] ? $::S(shared) : $::S(copy)}]
    set i [interp create -safe]
    $i invokehidden source $f
    set v [$i eval {set folis_spec}]
    interp delete $i
    return $v
}

# Reads SDC files in a safe interpreter where each SDC command of §10 records
# what it sets. Any other command, a missing file or an unknown option is an
# error naming the file. Refused as well: -min or -max on an I/O delay (the
# specification gives one value for both, and a recorder that kept one
# would let the other go unchecked), and a derate line that names both
# -cell_delay and -net_delay or both -late and -early (OpenSTA applies such
# a line to both kinds; one recorded value would hide the other).
proc read_sdc_values {files} {
    set i [interp create -safe]
    $i eval {
        set rec [dict create]
        proc opts {cmd spec argv} {
            set o [dict create]
            set pos {}
            for {set k 0} {$k < [llength $argv]} {incr k} {
                set a [lindex $argv $k]
                if {[string index $a 0] eq "-" && ![string is double -strict $a]} {
                    if {![dict exists $spec $a]} { error "$cmd: unknown option $a" }
                    if {[dict get $spec $a]} { incr k; dict set o $a [lindex $argv $k] } else { dict set o $a 1 }
                } else { lappend pos $a }
            }
            return [list $o $pos]
        }
        proc all_inputs {} { return ALL_INPUTS }
        proc all_outputs {} { return ALL_OUTPUTS }
        proc current_design {} { return DESIGN }
        proc create_clock {args} {
            lassign [opts create_clock {-name 1 -period 1 -waveform 1} $args] o pos
            if {[llength $pos]} { dict set ::rec clock_source $pos }
            dict set ::rec clock [dict get $o -name]
            dict set ::rec period [dict get $o -period]
        }
        proc no_min_max {cmd argv} {
            foreach a $argv {
                if {$a in {-min -max}} { error "$cmd $argv: $a refused (one value for min and max)" }
            }
        }
        proc set_input_delay {args} {
            no_min_max set_input_delay $args
            lassign [opts set_input_delay {-clock 1} $args] o pos
            lassign $pos v obj
            if {$obj ne "ALL_INPUTS"} { error "set_input_delay on $obj, not on every input" }
            dict set ::rec input_delay $v; dict set ::rec input_delay_clock [dict get $o -clock]
        }
        proc set_output_delay {args} {
            no_min_max set_output_delay $args
            lassign [opts set_output_delay {-clock 1} $args] o pos
            lassign $pos v obj
            if {$obj ne "ALL_OUTPUTS"} { error "set_output_delay on $obj, not on every output" }
            dict set ::rec output_delay $v; dict set ::rec output_delay_clock [dict get $o -clock]
        }
        proc set_input_transition {v obj} {
            if {$obj ne "ALL_INPUTS"} { error "set_input_transition on $obj" }
            dict set ::rec input_transition $v
        }
        proc set_load {v obj} {
            if {$obj ne "ALL_OUTPUTS"} { error "set_load on $obj" }
            dict set ::rec output_load $v
        }
        proc set_timing_derate {args} {
            lassign [opts set_timing_derate {-late 0 -early 0 -cell_delay 0 -net_delay 0} $args] o pos
            if {[dict exists $o -cell_delay] && [dict exists $o -net_delay]} {
                error "set_timing_derate $args: both -cell_delay and -net_delay on one line refused"
            }
            if {[dict exists $o -late] && [dict exists $o -early]} {
                error "set_timing_derate $args: both -late and -early on one line refused"
            }
            set when [expr {[dict exists $o -late] ? "late" : [dict exists $o -early] ? "early" : ""}]
            set what [expr {[dict exists $o -cell_delay] ? "cell" : [dict exists $o -net_delay] ? "net" : ""}]
            if {$when eq "" || $what eq "" || [llength $pos] != 1} { error "set_timing_derate $args: not understood" }
            dict set ::rec derate ${what}_$when [lindex $pos 0]
        }
        proc set_max_transition {v obj} { dict set ::rec limits max_transition $v; dict set ::rec limits_on max_transition $obj }
        proc set_max_capacitance {v obj} { dict set ::rec limits max_capacitance $v; dict set ::rec limits_on max_capacitance $obj }
        proc set_max_fanout {v obj} { dict set ::rec limits max_fanout $v; dict set ::rec limits_on max_fanout $obj }
    }
    foreach f $files {
        if {![file readable $f]} { interp delete $i; error "SDC file missing: $f" }
        set fh [open $f]; set t [read $fh]; close $fh
        if {[catch {$i eval $t} err]} { interp delete $i; error "$f: $err" }
    }
    set rec [$i eval {set rec}]
    interp delete $i
    return $rec
}

# Compares recorded SDC values with the specification's; returns the list
# of differences (empty when every value agrees).
proc sdc_differences {rec spec} {
    set why {}
    proc num_eq {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)} }
    set sdc [dict get $spec sdc]
    foreach k {period input_delay output_delay input_transition output_load} {
        if {![dict exists $rec $k]} { lappend why "$k not set"; continue }
        if {![num_eq [dict get $rec $k] [dict get $sdc $k]]} { lappend why "$k [dict get $rec $k], spec [dict get $sdc $k]" }
    }
    if {![dict exists $rec clock] || [dict get $rec clock] ne [dict get $sdc clock]} { lappend why "clock name" }
    if {[dict exists $rec clock_source]} { lappend why "the clock has a source port: [dict get $rec clock_source]" }
    foreach k {input_delay_clock output_delay_clock} {
        if {![dict exists $rec $k] || [dict get $rec $k] ne [dict get $sdc clock]} { lappend why "$k is not [dict get $sdc clock]" }
    }
    dict for {k v} [dict get $spec derate] {
        if {![dict exists $rec derate $k]} { lappend why "derate $k not set"; continue }
        if {![num_eq [dict get $rec derate $k] $v]} { lappend why "derate $k [dict get $rec derate $k], spec $v" }
    }
    dict for {k v} [dict get $spec limits] {
        if {![dict exists $rec limits $k]} { lappend why "limit $k not set"; continue }
        if {![num_eq [dict get $rec limits $k] $v]} { lappend why "limit $k [dict get $rec limits $k], spec $v" }
        if {[dict get $rec limits_on $k] ne "DESIGN"} { lappend why "limit $k is not on the design" }
    }
    return $why
}

proc block_sdc_files {} { return [dict get [folis::block::design] sdc] }

test sdc_spec_copy_is_byte_identical_to_shared {
    if {![file exists $::S(shared)]} { error "no shared values file $::S(shared): the comparison reads the project's copy" }
    set a [open $::S(shared) rb]; set ta [read $a]; close $a
    set b [open $::S(copy) rb]; set tb [read $b]; close $b
    assert {$ta eq $tb} "spec/values.tcl differs from $::S(shared)"
}

test sdc_derates_limits_match_spec {
    set why [sdc_differences [read_sdc_values [block_sdc_files]] [spec_values]]
    assert_eq $why {} "differences"
}

test sdc_corner_rc_pairs_match_spec {
    set spec [spec_values]
    set used [folis::block::corner_rc]
    set want {}
    dict for {c d} [dict get $spec corners] {
        if {"timing" in [dict get $d use]} { lappend want $c }
    }
    assert_eq [dict keys $used] $want "timing corners the block uses"
    dict for {c p} $used {
        lassign $p rc rules
        assert_eq $rc [dict get $spec corner_rc $c] "RC of $c"
        assert_eq [file tail $rules] [dict get $spec rc_rules $rc] "rules file of $c"
        assert_eq [file tail [file dirname $rules]] openlane "rules folder of $c"
        assert {[file readable $rules]} "kit rules file $rules"
    }
    # The tt and ss corners must not share one RC file (nom and max differ).
    assert {[lindex [dict get $used tt_025C_0v45] 1] ne [lindex [dict get $used ss_025C_0v45] 1]} "tt and ss use one RC file"
}

# Planted: the period 1 % off, each way: a patch on a copy of block/tiny.
foreach {tag n} {up 20200 down 19800} {
    test sdc_planted_period_1pct_${tag}_fails [string map [list @T $tag @N $n] {
        set d [scratch period_@T]
        lassign [block_sdc_files] sdc signoff
        set src [apply_patch block_tiny_period_@T.patch [file dirname $sdc] [file join $d tiny]]
        set rec [read_sdc_values [list [file join $src tiny.sdc] $signoff]]
        assert_eq [dict get $rec period] @N "the patched period"
        set why [sdc_differences $rec [spec_values]]
        assert {[lsearch -glob $why "period *"] >= 0} "a period of @N must differ from the specification's: $why"
    }]
}

test sdc_copy_unchanged_passes {
    set d [scratch same]
    lassign [block_sdc_files] sdc signoff
    file copy -force $sdc [file join $d tiny.sdc]
    assert_eq [sdc_differences [read_sdc_values [list [file join $d tiny.sdc] $signoff]] [spec_values]] {} "an unchanged copy"
}

test sdc_planted_missing_file_fails {
    set d [scratch missing]
    lassign [block_sdc_files] sdc signoff
    assert {[catch {read_sdc_values [list [file join $d tiny.sdc] $signoff]} err]} "a missing SDC must not be read"
    assert_match {SDC file missing} $err
}

test sdc_planted_derate_swapped_fails {
    set d [scratch derate]
    lassign [block_sdc_files] sdc signoff
    set src [apply_patch block_signoff_derate_swapped.patch [file dirname $signoff] [file join $d block]]
    set why [sdc_differences [read_sdc_values [list $sdc [file join $src signoff.sdc]]] [spec_values]]
    assert {[lsearch -glob $why "derate cell_late *"] >= 0 && [lsearch -glob $why "derate cell_early *"] >= 0} "late and early swapped: $why"
}

test sdc_planted_unknown_command_fails {
    set d [scratch garbled]
    lassign [block_sdc_files] sdc signoff
    set f [folis::writefile [file join $d tiny.sdc] "[folis::readfile $sdc]\nset_clock_uncertainty 5 \[all_outputs\]\n"]
    assert {[catch {read_sdc_values [list $f $signoff]} err]} "an unknown SDC command must not be read silently"
}

# ---- planted changes of one printed digit --------------------------------

# Copies FILE with the value on its one line starting PREFIX changed from
# its printed token OLD to NEW; errors unless exactly one token changed.
proc plant_value {file prefix old new dest} {
    set out {}
    set n 0
    foreach l [split [folis::readfile $file] \n] {
        if {[string match "$prefix*" $l]} {
            incr n [regsub -all -- "(\\s)[string map {. \\.} $old](\\s|\$)" $l "\\1$new\\2" l]
        }
        lappend out $l
    }
    if {$n != 1} { error "$file: $n tokens '$old' on lines starting '$prefix', want 1" }
    return [folis::writefile $dest [join $out \n]]
}

# The printed token of a quantity on its line (the first number after PREFIX).
proc printed_value {file prefix} {
    set hits {}
    foreach l [split [folis::readfile $file] \n] {
        if {[string match "$prefix*" $l] && [regexp {\s(-?[0-9]+(?:\.[0-9]+)?)(?:\s|$)} [string range $l [string length $prefix] end] -> v]} {
            lappend hits $v
        }
    }
    if {[llength $hits] != 1} { error "$file: [llength $hits] values on lines starting '$prefix'" }
    return [lindex $hits 0]
}

# TOKEN with its least printed digit moved by DIR (+1 or -1), printed with
# as many decimals as TOKEN.
proc digit_step {token dir} {
    set dec [expr {[string first . $token] < 0 ? 0 : [string length $token] - [string first . $token] - 1}]
    return [format %.${dec}f [expr {$token + $dir * 10.0 ** (-$dec)}]]
}

# Quantity, its file (0 tiny.sdc, 1 signoff.sdc), the line's start, the key
# sdc_differences names it by.
set ::S(planted) {
    period           0 {create_clock -name vclk -period} period
    input_delay      0 {set_input_delay}        input_delay
    output_delay     0 {set_output_delay}       output_delay
    input_transition 0 {set_input_transition}   input_transition
    output_load      0 {set_load}               output_load
    max_transition   1 {set_max_transition}     {limit max_transition}
    max_capacitance  1 {set_max_capacitance}    {limit max_capacitance}
    max_fanout       1 {set_max_fanout}         {limit max_fanout}
    derate_cell_late  1 {set_timing_derate -late  -cell_delay} {derate cell_late}
    derate_cell_early 1 {set_timing_derate -early -cell_delay} {derate cell_early}
    derate_net_late   1 {set_timing_derate -late  -net_delay}  {derate net_late}
    derate_net_early  1 {set_timing_derate -early -net_delay}  {derate net_early}
}
foreach {q which prefix key} $::S(planted) {
    foreach {side dir} {up 1 down -1} {
        test sdc_planted_${q}_last_digit_${side}_fails [string map [list @W $which @P [list $prefix] @K $key @D $dir @Q $q @S $side] {
            set files [block_sdc_files]
            set f [lindex $files @W]
            set old [printed_value $f @P]
            set new [digit_step $old @D]
            set d [scratch @Q_@S]
            lset files @W [plant_value $f @P $old $new [file join $d [file tail $f]]]
            set rec [read_sdc_values $files]
            set why [sdc_differences $rec [spec_values]]
            assert {[lsearch -glob $why "@K *"] >= 0} "@Q $old -> $new must differ from the specification's: $why"
        }]
    }
    # Just inside: the same value printed with one more zero passes.
    test sdc_planted_${q}_same_value_other_form_passes [string map [list @W $which @P [list $prefix] @Q $q] {
        set files [block_sdc_files]
        set f [lindex $files @W]
        set old [printed_value $f @P]
        set new [expr {[string first . $old] < 0 ? "$old.0" : "${old}0"}]
        set d [scratch @Q_same]
        lset files @W [plant_value $f @P $old $new [file join $d [file tail $f]]]
        assert_eq [sdc_differences [read_sdc_values $files] [spec_values]] {} "@Q $old written $new"
    }]
}

# ---- refused forms -------------------------------------------------------
foreach {tag which line} {
    input_delay_max  0 {set_input_delay 2000 -max -clock vclk [all_inputs]}
    output_delay_min 0 {set_output_delay 2000 -min -clock vclk [all_outputs]}
    derate_cell_and_net 1 {set_timing_derate -late -cell_delay -net_delay 1.10}
    derate_late_and_early 1 {set_timing_derate -late -early -cell_delay 1.10}
} {
    set ::S(line,$tag) $line
    test sdc_planted_${tag}_refused [string map [list @W $which @T $tag] {
        set files [block_sdc_files]
        set f [lindex $files @W]
        set d [scratch refused_@T]
        lset files @W [folis::writefile [file join $d [file tail $f]] "[folis::readfile $f]\n$::S(line,@T)\n"]
        assert {[catch {read_sdc_values $files} err]} "the line '$::S(line,@T)' must not be read"
        assert_match {refused} $err "the reason"
    }]
}
