# test_sdc.tcl -- the block's timing constraints against the specification's
# values (Folis library specification, §10, the timing table): the SDC, the
# derates and limits, the ports OpenSTA applies the port commands to, and the
# RC rules a block run's OpenROAD log says it read for each corner's SPEF,
# each compared with values.tcl read from the shared specification folder.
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
        # all_inputs and all_outputs hold every port of that direction, the
        # inout power ports VPWR and VGND included; the signal ports are
        # those whose direction is input, or output (OpenSTA's -filter).
        proc all_inputs {} { return ALL_INPUTS }
        proc all_outputs {} { return ALL_OUTPUTS }
        proc get_ports {args} {
            if {[llength $args] == 3 && [lindex $args 0] eq "-filter" && [lindex $args 2] eq "*"} {
                switch -- [lindex $args 1] {
                    "direction == input"  { return SIGNAL_INPUTS }
                    "direction == output" { return SIGNAL_OUTPUTS }
                }
            }
            error "get_ports $args: a form this recorder does not know"
        }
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
            dict set ::rec input_delay $v; dict set ::rec input_delay_clock [dict get $o -clock]
            dict set ::rec on input_delay $obj
        }
        proc set_output_delay {args} {
            no_min_max set_output_delay $args
            lassign [opts set_output_delay {-clock 1} $args] o pos
            lassign $pos v obj
            dict set ::rec output_delay $v; dict set ::rec output_delay_clock [dict get $o -clock]
            dict set ::rec on output_delay $obj
        }
        proc set_input_transition {v obj} {
            dict set ::rec input_transition $v
            dict set ::rec on input_transition $obj
        }
        proc set_load {v obj} {
            dict set ::rec output_load $v
            dict set ::rec on output_load $obj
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
    # §10: every input (output) has its delay; the input transition and the
    # load apply to the signal ports only.
    foreach {k want} {input_delay SIGNAL_INPUTS output_delay SIGNAL_OUTPUTS input_transition SIGNAL_INPUTS output_load SIGNAL_OUTPUTS} {
        if {![dict exists $rec on $k]} continue
        set got [dict get $rec on $k]
        if {$got ne $want} { lappend why "$k on $got, want the signal ports ($want)" }
    }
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

# ---- what the block run used --------------------------------------------
# `tclsh folis.tcl block` once, in this test file's run folder; the cases
# below read its OpenROAD log and its powered netlist.
proc block_run {} {
    if {![info exists ::S(block)]} {
        set ::S(block) [folis_cmd block]
        foreach l [split [lindex $::S(block) 1] \n] {
            if {[regexp {^(pnr|sta-\S+)\s} $l]} { puts "  | $l" }
        }
    }
    return $::S(block)
}
proc block_out {} { return [folis::rundir block tiny] }

# The RC rules OpenROAD read for each SPEF, from its log: for each line
# "folis: spef CORNER FILE" (block/openroad.tcl, after each write_spef),
# the extraction model file of OpenROAD's last "[INFO RCX-0435] Reading
# extraction model file F ..." line before it. Read here, apart from
# folis::block's own reader.
proc rc_rules_read {log} {
    set used {}
    set last ""
    foreach l [split [folis::readfile $log] \n] {
        if {[regexp {^\[INFO RCX-0435\] Reading extraction model file (\S+) } $l -> m]} { set last $m; continue }
        if {[regexp {^folis: spef (\S+) } $l -> c]} {
            if {$last eq ""} { error "$log: no extraction model file read before the SPEF of $c" }
            if {[dict exists $used $c]} { error "$log: two SPEFs of $c" }
            dict set used $c $last
            set last ""
        }
    }
    if {[dict size $used] == 0} { error "$log: no 'folis: spef' line" }
    return $used
}

# USED (corner -> rules file) against the specification's timing corners
# and their corner_rc, rc_rules (the shared values file) under the kit's
# libs.tech/openlane. Returns the differences.
proc rc_differences {used spec} {
    set want {}
    dict for {c d} [dict get $spec corners] {
        if {"timing" in [dict get $d use]} { dict set want $c [dict get $spec corner_rc $c] }
    }
    set why {}
    dict for {c rc} $want {
        if {![dict exists $used $c]} { lappend why "no SPEF of $c"; continue }
        set wf [file join [folis::pdk] libs.tech openlane [dict get $spec rc_rules $rc]]
        set f [dict get $used $c]
        if {[file normalize $f] ne [file normalize $wf]} {
            lappend why "$c extracted with [file tail $f], the specification's $rc rules are [file tail $wf]"
        }
    }
    dict for {c f} $used {
        if {![dict exists $want $c]} { lappend why "a SPEF of $c, not a timing corner" }
    }
    return $why
}

test sdc_corner_rc_used_by_block_run_match_spec {
    block_run
    set log [file join [block_out] pnr openroad.log]
    set used [rc_rules_read $log]
    assert_eq [rc_differences $used [spec_values]] {} "RC rules OpenROAD read ($log)"
    assert {[dict get $used tt_025C_0v45] ne [dict get $used ss_025C_0v45]} "tt and ss extracted with one rules file"
    dict for {c f} $used {
        set spef [file join [block_out] pnr tiny.$c.spef]
        assert {[regexp -line {^\*D_NET } [folis::readfile $spef]]} "$spef holds no *D_NET"
    }
}

# OpenROAD run on the block run's netlist with a copy of block/ patched so
# that ss_025C_0v45 (or every corner) is extracted with another corner's
# rules: the log reader above and the pnr step both see it.
foreach {tag patch} {
    ss_nom  block_openroad_rc_ss_nom.patch
    swapped block_openroad_rc_swapped.patch
} {
    test sdc_corner_rc_planted_${tag}_fails [string map [list @T $tag @P $patch] {
        block_run
        set d [scratch rc_@T]
        set src [apply_patch @P [file join $::T(root) block] [file join $d block]]
        set out [file join $d pnr]
        file mkdir $out
        file copy [file join [block_out] pnr tiny.syn.v] $out
        set lefs [lsort [glob [file join [block_out] views *.lef]]]
        set r [folis::block::pnr [folis::block::design] [folis::block::liberty tt_025C_0v45] $lefs $out [file join $src openroad.tcl]]
        set why [rc_differences [rc_rules_read [file join $out openroad.log]] [spec_values]]
        assert {[lsearch -glob $why "ss_025C_0v45 extracted with *nom*"] >= 0} "ss with nom rules must differ from the specification's: $why"
        assert_eq [dict get $r status] fail "the pnr step: [dict get $r reason]"
        assert_match {SPEF of ss_025C_0v45 was extracted with \S+nom} [dict get $r reason] "the pnr step's reason"
    }]
}

# ---- the port commands in OpenSTA ----------------------------------------
# OpenSTA on the block run's powered netlist (TOP.pg.v: the ports VPWR and
# VGND are there, inout) reads the SDC files and writes back what it holds
# (write_sdc). Returns {dirs cmds}: port -> direction, and command -> the
# ports it was written for.
proc sta_port_constraints {tag sdcs} {
    set d [scratch ports_$tag]
    set w [file join $d written.sdc]
    set s [folis::writefile [file join $d ports.tcl] [string map [list @LIB [folis::block::liberty tt_025C_0v45] \
        @NET [file join [block_out] pnr tiny.pg.v] @SDC $sdcs @W $w] {
read_liberty {@LIB}
read_verilog {@NET}
link_design tiny
foreach p [get_ports *] { puts "folis: port [get_full_name $p] [get_property $p direction]" }
foreach f {@SDC} { read_sdc $f }
write_sdc -no_timestamp {@W}
puts "FOLIS-END ports"
}]]
    set t [folis::run [file join $d ports.log] [list [folis::tool sta] -no_init -exit $s]]
    folis::require_sentinel $t ports [file join $d ports.log]
    set dirs {}
    foreach {- p dir} [regexp -all -inline -line {^folis: port (\S+) (\S+)$} $t] { dict set dirs $p $dir }
    set cmds {}
    foreach l [split [folis::readfile $w] \n] {
        if {[regexp {^(set_input_delay|set_output_delay|set_input_transition|set_load) .*\[get_ports \{([^\}]+)\}\]\s*$} $l -> c p]} {
            dict lappend cmds $c $p
        }
    }
    return [list $dirs $cmds]
}

# The differences from §10: set_input_delay and set_input_transition on
# exactly the input ports, set_output_delay and set_load on exactly the
# output ports; never an inout (power) port.
proc port_differences {dirs cmds} {
    set ins {}; set outs {}
    dict for {p dir} $dirs {
        if {$dir eq "input"} { lappend ins $p } elseif {$dir eq "output"} { lappend outs $p }
    }
    set why {}
    foreach {c want} [list set_input_delay $ins set_input_transition $ins set_output_delay $outs set_load $outs] {
        set got [expr {[dict exists $cmds $c] ? [dict get $cmds $c] : {}}]
        if {[lsort $got] ne [lsort $want]} { lappend why "$c on {[lsort $got]}, want {[lsort $want]}" }
    }
    return $why
}

test sdc_port_commands_on_signal_ports_in_opensta {
    block_run
    lassign [sta_port_constraints same [block_sdc_files]] dirs cmds
    assert_eq [lsort [dict keys [dict filter $dirs value bidirect]]] {VGND VPWR} "the powered netlist's inout ports"
    assert_eq [port_differences $dirs $cmds] {} "ports of each command"
}

# Planted: set_input_transition and set_load on [all_inputs] and
# [all_outputs], which hold VPWR and VGND.
test sdc_planted_transition_load_on_all_ports_fails {
    block_run
    set d [scratch all_ports]
    lassign [block_sdc_files] sdc signoff
    set src [apply_patch block_tiny_transition_all_ports.patch [file dirname $sdc] [file join $d tiny]]
    set files [list [file join $src tiny.sdc] $signoff]
    lassign [sta_port_constraints all $files] dirs cmds
    set why [port_differences $dirs $cmds]
    assert {[lsearch -glob $why "set_input_transition on *VPWR*"] >= 0 && [lsearch -glob $why "set_load on *VGND*"] >= 0} "OpenSTA: $why"
    set why [sdc_differences [read_sdc_values $files] [spec_values]]
    assert {[lsearch -glob $why "input_transition on ALL_INPUTS*"] >= 0 && [lsearch -glob $why "output_load on ALL_OUTPUTS*"] >= 0} "recorder: $why"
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
