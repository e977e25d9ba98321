# verilog.tcl -- the Verilog view (Folis library specification, §6).
#
#   folis::verilog::write FILE LIBERTY_FILES ?-typ CORNER? ?-spacers CELLS?
#
# One module per cell of the Liberty files, ports in the ASCII order of §2:
# the signal ports always, the power and body ports (VGND VNB VPB VPWR) only
# under `ifdef USE_POWER_PINS, as the kit's Verilog does. The module's logic
# is each output's Liberty function. Its specify block gives every timing arc
# one (rise, fall) pair built from the Liberty: cell_rise and cell_fall at
# the middle entry of each table (index_1[(n1-1)/2], index_2[(n2-1)/2],
# counted from 0 over increasing indices). With several Liberty files (e.g.
# tt and ss), each delay is min:typ:max: the least and the greatest value
# over the files, and the value of the typ file (the -typ corner; without it
# tt_025C_0v45 when given, else the first file).
# Cells without signal pins (fill_1) have no Liberty entry; each gets a
# module of its power and body pins only, as the kit's fill cells have:
# the four ports under `ifdef USE_POWER_PINS, else none and the four as
# supply nets, and no logic. -spacers names them (short names, e.g.
# fill_1); by default every cell of the project (cells/CELL/cell.tcl) whose
# description has no inputs and no outputs.

namespace eval folis::verilog {
    variable power_ports {VGND VNB VPB VPWR}
}

proc folis::verilog::ps {x} { return [format %.3f $x] }

# The middle entry of a parsed table.
proc folis::verilog::middle {tbl} {
    set i [expr {([llength [dict get $tbl index_1]] - 1) / 2}]
    set j [expr {([llength [dict get $tbl index_2]] - 1) / 2}]
    return [list [lindex [dict get $tbl values] $i $j] \
        [lindex [dict get $tbl index_1] $i] [lindex [dict get $tbl index_2] $j]]
}

# The corner of a parsed Liberty: its default operating conditions, else
# the part of its name after "folis__".
proc folis::verilog::corner_of {lib} {
    set a [dict get $lib attributes]
    if {[dict exists $a default_operating_conditions]} { return [dict get $a default_operating_conditions] }
    set n [dict get $lib library]
    regsub {^[^_]+__} $n {} n
    return $n
}

# The project's cells without signal pins (short names).
proc folis::verilog::spacers {} {
    set out {}
    foreach c [folis::cells] {
        set d [folis::cell_info $c]
        if {[llength [dict get $d inputs]] == 0 && [llength [dict get $d outputs]] == 0} { lappend out $c }
    }
    return $out
}

# The module of a cell without signal pins (NAME: its full name).
proc folis::verilog::spacer_module {name} {
    variable power_ports
    set L {}
    lappend L ""
    lappend L "`celldefine"
    lappend L "module $name ("
    lappend L "`ifdef USE_POWER_PINS"
    lappend L "    [join $power_ports {, }]"
    lappend L "`endif"
    lappend L ");"
    lappend L "    // No signal pin and no logic: its power and body pins only, as the kit's fill cells."
    lappend L "`ifdef USE_POWER_PINS"
    foreach p $power_ports { lappend L "    input $p;" }
    lappend L "`else"
    foreach p $power_ports { lappend L "    [expr {$p in {VPWR VPB} ? "supply1" : "supply0"}] $p;" }
    lappend L "`endif"
    lappend L "endmodule"
    lappend L "`endcelldefine"
    return $L
}

proc folis::verilog::write {file liberty_files args} {
    variable power_ports
    set opts [dict merge {-typ {} -spacers default} $args]
    foreach k [dict keys $opts] {
        if {$k ni {-typ -spacers}} { folis::usage_error "folis::verilog::write: unknown option $k (-typ, -spacers)" }
    }
    set spacers [dict get $opts -spacers]
    if {$spacers eq "default"} { set spacers [spacers] }
    if {[llength $liberty_files] == 0} { folis::usage_error "folis::verilog::write: no Liberty file given" }
    set libs {}
    set corners {}
    foreach f $liberty_files {
        if {![file readable $f]} { error "Liberty file missing: $f" {} {FOLIS CANNOTRUN} }
        if {[catch {folis::liberty::parse $f} lib]} { error "Liberty file $f cannot be read: $lib" }
        if {[dict size [dict get $lib cells]] == 0} { error "Liberty file $f has no cell" }
        set c [corner_of $lib]
        if {$c in $corners} { error "two Liberty files of corner $c: [join $liberty_files {, }]" }
        lappend corners $c
        lappend libs $f $lib
    }
    set typ [dict get $opts -typ]
    if {$typ eq ""} {
        set typ [expr {"tt_025C_0v45" in $corners ? "tt_025C_0v45" : [lindex $corners 0]}]
    }
    set ti [lsearch -exact $corners $typ]
    if {$ti < 0} { folis::usage_error "folis::verilog::write: -typ $typ is none of the files' corners ([join $corners {, }])" }
    set many [expr {[llength $corners] > 1}]

    # The cells, pins and functions must agree between files.
    lassign [lrange $libs 0 1] f0 lib0
    set cells [lsort [dict keys [dict get $lib0 cells]]]
    foreach {f lib} $libs {
        set cs [lsort [dict keys [dict get $lib cells]]]
        if {$cs ne $cells} {
            error "Liberty files disagree on their cells: $f0 has [join $cells {, }]; $f has [join $cs {, }]"
        }
        foreach c $cells {
            foreach p [lsort [dict keys [dict get $lib0 cells $c pins]]] {
                foreach k {direction function} {
                    set a [expr {[dict exists $lib0 cells $c pins $p $k] ? [dict get $lib0 cells $c pins $p $k] : ""}]
                    set b [expr {[dict exists $lib cells $c pins $p $k] ? [dict get $lib cells $c pins $p $k] : ""}]
                    if {$a ne $b} { error "Liberty files disagree on $c pin $p $k: '$a' in $f0, '$b' in $f" }
                }
            }
        }
    }

    set L {}
    set snames [lmap c $spacers {folis::cellname $c}]
    foreach n $snames {
        if {$n in $cells} { error "$f0: cell $n is in the Liberty, so it is not a cell without signal pins" }
    }
    lappend L "// Folis library: Verilog models of [expr {[llength $cells] + [llength $snames]}] cells (Folis library specification, §6)."
    lappend L "// Written by folis::verilog::write from the Liberty files:"
    foreach {f lib} $libs { lappend L "//   [file tail $f] (corner [corner_of $lib])" }
    lappend L "// Ports in ASCII order (Folis library specification, §2); VGND, VNB, VPB, VPWR"
    lappend L "// only with `define USE_POWER_PINS, and then an output is x unless VPWR = 1"
    lappend L "// and VGND = 0. Logic: each output's Liberty function."
    lappend L "// Specify delays (ns), for each arc (related pin => output) = (rise, fall):"
    lappend L "// cell_rise and cell_fall at the middle entry of each table,"
    lappend L "// index_1\[(n1-1)/2\] (input transition) and index_2\[(n2-1)/2\] (load)."
    if {$many} {
        lappend L "// min:typ:max = least over the files : the file of corner $typ : greatest over the files."
        lappend L "// Simulate with iverilog -gspecify (and -Tmin or -Tmax for the other values)."
    } else {
        lappend L "// Simulate with iverilog -gspecify."
    }
    lappend L "`timescale 1ns/1ps"
    foreach c $cells {
        set cd [dict get $lib0 cells $c]
        set ins {}; set outs {}
        foreach p [lsort [dict keys [dict get $cd pins]]] {
            set d [dict get $cd pins $p]
            if {![dict exists $d direction]} { error "$f0: cell $c pin $p has no direction" }
            switch -- [dict get $d direction] {
                input { lappend ins $p }
                output { lappend outs $p }
                default { error "$f0: cell $c pin $p has direction [dict get $d direction]; the writer knows input and output" }
            }
        }
        set sig [lsort [concat $ins $outs]]
        foreach p $sig {
            if {$p in $power_ports} { error "$f0: cell $c has a signal pin named $p, a power port name" }
        }
        set all [lsort [concat $sig $power_ports]]
        lappend L ""
        lappend L "`celldefine"
        lappend L "module $c ("
        lappend L "`ifdef USE_POWER_PINS"
        lappend L "    [join $all {, }]"
        lappend L "`else"
        lappend L "    [join $sig {, }]"
        lappend L "`endif"
        lappend L ");"
        foreach p $ins { lappend L "    input $p;" }
        foreach p $outs { lappend L "    output $p;" }
        lappend L "`ifdef USE_POWER_PINS"
        foreach p $power_ports { lappend L "    input $p;" }
        lappend L "    wire folis_pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);"
        lappend L "`endif"
        foreach o $outs {
            if {![dict exists $cd pins $o function]} { error "$f0: cell $c output $o has no function" }
            set fn [dict get $cd pins $o function]
            if {[catch {folis::bool::parse $fn} ast]} { error "$f0: cell $c output $o function '$fn': $ast" }
            foreach v [folis::bool::vars $ast] {
                if {$v ni $ins} { error "$f0: cell $c output $o function '$fn' names $v, not an input" }
            }
            set ve [folis::bool::verilog $ast]
            lappend L "    // $o = $fn (Liberty function)"
            lappend L "`ifdef USE_POWER_PINS"
            lappend L "    assign $o = folis_pwrgood ? $ve : 1'bx;"
            lappend L "`else"
            lappend L "    assign $o = $ve;"
            lappend L "`endif"
        }
        # Arcs: every timing group of every output, in pin order.
        set sp {}
        foreach o $outs {
            set tgs [dict get $cd pins $o timing]
            foreach tg $tgs {
                if {![dict exists $tg related_pin]} { error "$f0: cell $c pin $o: a timing group without related_pin" }
                set r [dict get $tg related_pin]
                if {![dict exists $tg timing_sense]} { error "$f0: cell $c arc $r -> $o: no timing_sense" }
                set sense [dict get $tg timing_sense]
                if {![dict exists {positive_unate +=> negative_unate -=> non_unate =>} $sense]} {
                    error "$f0: cell $c arc $r -> $o: timing_sense '$sense' is not positive_unate, negative_unate or non_unate"
                }
                set pol [dict get {positive_unate +=> negative_unate -=> non_unate =>} $sense]
                set rf {}
                set where {}
                foreach t {cell_rise cell_fall} {
                    set vals {}
                    foreach {f lib} $libs {
                        set g {}
                        foreach x [dict get $lib cells $c pins $o timing] {
                            if {[dict exists $x related_pin] && [dict get $x related_pin] eq $r} { set g $x; break }
                        }
                        if {$g eq "" || ![dict exists $g $t]} { error "$f: cell $c arc $r -> $o has no $t table" }
                        lassign [middle [dict get $g $t]] v i1 i2
                        lappend vals $v
                        dict lappend where "[folis::liberty::num $i1] ns, [folis::liberty::num $i2] pF" [corner_of $lib]
                    }
                    if {$many} {
                        set lo [tcl::mathfunc::min {*}$vals]
                        set hi [tcl::mathfunc::max {*}$vals]
                        lappend rf "[ps $lo]:[ps [lindex $vals $ti]]:[ps $hi]"
                    } else {
                        lappend rf [ps [lindex $vals 0]]
                    }
                }
                set wl {}
                dict for {pt who} $where { lappend wl "$pt ([join [lsort -unique $who] {, }])" }
                lappend sp "        // $r -> $o: rise = cell_rise, fall = cell_fall at [join $wl {; }]"
                lappend sp "        ($r $pol $o) = ([join $rf {, }]);"
            }
        }
        if {[llength $sp]} {
            lappend L "    specify"
            lappend L {*}$sp
            lappend L "    endspecify"
        }
        lappend L "endmodule"
        lappend L "`endcelldefine"
    }
    foreach n $snames { lappend L {*}[spacer_module $n] }
    folis::writefile $file "[join $L \n]\n"
    return $file
}
