# verilog.tcl -- the Verilog view (Folis library specification, §6).
#
#   folis::verilog::write FILE LIBERTY_FILES ?-typ CORNER? ?-spacers CELLS?
#
# One module per cell of the Liberty files, ports in the ASCII order of §2:
# the signal ports always, the power and body ports (VGND VNB VPB VPWR) only
# under `ifdef USE_POWER_PINS, as the kit's Verilog does. The module's logic
# is each output's Liberty function. Its specify block has one path per
# Liberty timing group (one per arc, Folis library specification, §6): a
# group with a `when` gives the state-dependent path `if (COND) (A -=> Y)`,
# COND the `when` in Verilog (folis::bool::verilog), as the kit's Verilog
# writes its state-dependent paths. Each path has one (rise, fall) pair
# built from the Liberty: cell_rise and cell_fall at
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

# Writes FILE. The steps: the options and the Liberty files read
# (read_libs), the files' agreement on cells, pins and functions
# (libs_agree), the header comment (header_lines), one module per cell
# (module_lines: ports and logic; specify_lines: a path per timing group),
# the modules of the cells without signal pins (spacer_module).
proc folis::verilog::write {file liberty_files args} {
    set opts [dict merge {-typ {} -spacers default} $args]
    foreach k [dict keys $opts] {
        if {$k ni {-typ -spacers}} { folis::usage_error "folis::verilog::write: unknown option $k (-typ, -spacers)" }
    }
    set spacers [dict get $opts -spacers]
    if {$spacers eq "default"} { set spacers [spacers] }
    set r [read_libs $liberty_files [dict get $opts -typ]]
    set cells [libs_agree [dict get $r libs]]
    set f0 [lindex [dict get $r libs] 0]
    set snames [lmap c $spacers {folis::cellname $c}]
    foreach n $snames {
        if {$n in $cells} { error "$f0: cell $n is in the Liberty, so it is not a cell without signal pins" }
    }
    set L [header_lines $r [expr {[llength $cells] + [llength $snames]}]]
    foreach c $cells {
        lappend L {*}[module_lines $r $c]
    }
    foreach n $snames { lappend L {*}[spacer_module $n] }
    folis::writefile $file "[join $L \n]\n"
    return $file
}

# Reads the Liberty files; the typical corner is TYP, else tt_025C_0v45
# when given, else the first file's. Returns {libs {FILE LIB ...} corners
# {..} typ CORNER ti INDEX many 0|1}.
proc folis::verilog::read_libs {liberty_files typ} {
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
    if {$typ eq ""} {
        set typ [expr {"tt_025C_0v45" in $corners ? "tt_025C_0v45" : [lindex $corners 0]}]
    }
    set ti [lsearch -exact $corners $typ]
    if {$ti < 0} { folis::usage_error "folis::verilog::write: -typ $typ is none of the files' corners ([join $corners {, }])" }
    return [dict create libs $libs corners $corners typ $typ ti $ti many [expr {[llength $corners] > 1}]]
}

# The cells, pins and functions must agree between the files LIBS
# {FILE LIB ...}. Returns the cells, sorted.
proc folis::verilog::libs_agree {libs} {
    lassign $libs f0 lib0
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
    return $cells
}

# The header comment and the timescale (R: read_libs's dict; N: the number
# of modules).
proc folis::verilog::header_lines {r n} {
    set L {}
    lappend L "// Folis library: Verilog models of $n cells (Folis library specification, §6)."
    lappend L "// Written by folis::verilog::write from the Liberty files:"
    foreach {f lib} [dict get $r libs] { lappend L "//   [file tail $f] (corner [corner_of $lib])" }
    lappend L "// Ports in ASCII order (Folis library specification, §2); VGND, VNB, VPB, VPWR"
    lappend L "// only with `define USE_POWER_PINS, and then an output is x unless VPWR = 1"
    lappend L "// and VGND = 0. Logic: each output's Liberty function."
    lappend L "// Specify paths: one per Liberty timing group (arc), (related pin => output)"
    lappend L "// = (rise, fall) in ns; a timing group with a `when` gives a state-dependent"
    lappend L "// path, if (COND) (...), COND its `when` in Verilog. Delays:"
    lappend L "// cell_rise and cell_fall at the middle entry of each table,"
    lappend L "// index_1\[(n1-1)/2\] (input transition) and index_2\[(n2-1)/2\] (load)."
    if {[dict get $r many]} {
        lappend L "// min:typ:max = least over the files : the file of corner [dict get $r typ] : greatest over the files."
        lappend L "// Simulate with iverilog -gspecify (and -Tmin or -Tmax for the other values)."
    } else {
        lappend L "// Simulate with iverilog -gspecify."
    }
    lappend L "`timescale 1ns/1ps"
    return $L
}

# The module of cell C: ports, the power-good wire, each output's
# function, the specify block.
proc folis::verilog::module_lines {r c} {
    variable power_ports
    lassign [dict get $r libs] f0 lib0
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
    set L [list "" "`celldefine" "module $c (" "`ifdef USE_POWER_PINS" "    [join [lsort [concat $sig $power_ports]] {, }]" \
        "`else" "    [join $sig {, }]" "`endif" ");"]
    foreach p $ins { lappend L "    input $p;" }
    foreach p $outs { lappend L "    output $p;" }
    lappend L "`ifdef USE_POWER_PINS"
    foreach p $power_ports { lappend L "    input $p;" }
    lappend L "    wire folis_pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);" "`endif"
    foreach o $outs {
        if {![dict exists $cd pins $o function]} { error "$f0: cell $c output $o has no function" }
        set fn [dict get $cd pins $o function]
        if {[catch {folis::bool::parse $fn} ast]} { error "$f0: cell $c output $o function '$fn': $ast" }
        foreach v [folis::bool::vars $ast] {
            if {$v ni $ins} { error "$f0: cell $c output $o function '$fn' names $v, not an input" }
        }
        set ve [folis::bool::verilog $ast]
        lappend L "    // $o = $fn (Liberty function)" "`ifdef USE_POWER_PINS" \
            "    assign $o = folis_pwrgood ? $ve : 1'bx;" "`else" "    assign $o = $ve;" "`endif"
    }
    set sp {}
    foreach o $outs {
        foreach tg [dict get $cd pins $o timing] { lappend sp {*}[path_lines $r $c $o $ins $tg] }
    }
    if {[llength $sp]} { lappend L "    specify" {*}$sp "    endspecify" }
    lappend L "endmodule" "`endcelldefine"
    return $L
}

# The specify path of one timing group TG of output O of cell C (INS: its
# inputs): a comment naming the table points, then the path, under
# `if (COND)` when the group has a `when`. Each corner's delays come from
# its file's timing group of the same related pin and `when`.
proc folis::verilog::path_lines {r c o ins tg} {
    set f0 [lindex [dict get $r libs] 0]
    if {![dict exists $tg related_pin]} { error "$f0: cell $c pin $o: a timing group without related_pin" }
    set rel [dict get $tg related_pin]
    set w [dict get $tg when]
    set name [folis::liberty::arc_name $rel $o $w]
    if {![dict exists $tg timing_sense]} { error "$f0: cell $c arc $name: no timing_sense" }
    set pols {positive_unate +=> negative_unate -=> non_unate =>}
    set sense [dict get $tg timing_sense]
    if {![dict exists $pols $sense]} {
        error "$f0: cell $c arc $name: timing_sense '$sense' is not positive_unate, negative_unate or non_unate"
    }
    set cond ""
    if {$w ne ""} {
        if {[catch {folis::bool::parse $w} wast]} { error "$f0: cell $c arc $name: when '$w': $wast" }
        foreach v [folis::bool::vars $wast] {
            if {$v ni $ins} { error "$f0: cell $c arc $name: when '$w' names $v, not an input" }
        }
        set cond "if ([folis::bool::verilog $wast]) "
    }
    set rf {}
    set where {}
    foreach t {cell_rise cell_fall} {
        set vals {}
        foreach {f lib} [dict get $r libs] {
            set g [lmap x [dict get $lib cells $c pins $o timing] {
                expr {[dict exists $x related_pin] && [dict get $x related_pin] eq $rel && [dict get $x when] eq $w ? $x : [continue]}
            }]
            if {[llength $g] != 1} { error "$f: cell $c arc $name: [llength $g] timing groups" }
            if {![dict exists [lindex $g 0] $t]} { error "$f: cell $c arc $name has no $t table" }
            lassign [middle [dict get [lindex $g 0] $t]] v i1 i2
            lappend vals $v
            dict lappend where "[folis::liberty::num $i1] ns, [folis::liberty::num $i2] pF" [corner_of $lib]
        }
        if {[dict get $r many]} {
            lappend rf "[ps [tcl::mathfunc::min {*}$vals]]:[ps [lindex $vals [dict get $r ti]]]:[ps [tcl::mathfunc::max {*}$vals]]"
        } else {
            lappend rf [ps [lindex $vals 0]]
        }
    }
    set wl {}
    dict for {pt who} $where { lappend wl "$pt ([join [lsort -unique $who] {, }])" }
    return [list "        // $name: rise = cell_rise, fall = cell_fall at [join $wl {; }]" \
        "        ${cond}($rel [dict get $pols $sense] $o) = ([join $rf {, }]);"]
}
