# common.tcl -- paths, the specification's values, the run folder, the kit,
# the cells' sources and descriptions, and gate results. Running the tools
# is tools.tcl's.

namespace eval folis {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable spec {}
}

# The project's root folder.
proc folis::root {} { variable root; return $root }

# The specification's values (the project's copy of values.tcl), as a dict.
proc folis::spec {args} {
    variable spec
    if {$spec eq ""} {
        set f [file join [root] spec values.tcl]
        if {![file readable $f]} {
            error "$f is missing: the specification's values cannot be read (make spec copies them)" {} {FOLIS CANNOTRUN}
        }
        set i [interp create -safe]
        set code [catch {
            $i invokehidden source $f
            $i eval {set folis_spec}
        } res]
        interp delete $i
        if {$code} { error "$f could not be read: $res" {} {FOLIS CANNOTRUN} }
        set spec $res
    }
    if {[llength $args] == 0} { return $spec }
    return [dict get $spec {*}$args]
}

# Cells of the specification (every lab), in lab order.
proc folis::spec_cells {} {
    set out {}
    dict for {lab cells} [spec labs] { lappend out {*}$cells }
    return $out
}

# Cells that the project has built sources for (a folder under cells/).
proc folis::cells {} {
    set out {}
    foreach c [spec_cells] {
        if {[file isdirectory [file join [root] cells $c]]} { lappend out $c }
    }
    return $out
}

proc folis::cellname {cell} { return "[spec cell_prefix]$cell" }

# Corner names of §4 and a corner's fields.
proc folis::corners {{use {}}} {
    set out {}
    dict for {name d} [spec corners] {
        if {$use eq "" || $use in [dict get $d use]} { lappend out $name }
    }
    return $out
}

# Accepts a corner's full name (tt_025C_0v45) or its process (tt) and a vdd.
proc folis::corner_name {c {vdd 0.45}} {
    if {[dict exists [spec corners] $c]} { return $c }
    dict for {name d} [spec corners] {
        if {[dict get $d process] eq $c && abs([dict get $d vdd] - $vdd) < 1e-9} {
            return $name
        }
    }
    error "unknown corner '$c' at vdd $vdd: the corners are [join [corners] {, }]" {} \
        {FOLIS USAGE}
}

# The run folder: $FOLIS_RUN, or run/ under the root. Git ignores run/.
# $FOLIS_RUN is resolved to its real path first (a link into the sources is
# the sources). It must lie outside the repository, or be a folder that the
# repository's .gitignore hides: run/ or run-NAME/ at its top (or below them).
proc folis::rundir {args} {
    global env
    if {[info exists env(FOLIS_RUN)] && $env(FOLIS_RUN) ne ""} {
        set r [realpath $env(FOLIS_RUN)]
        set root [realpath [root]]
        set rp [file split $r]
        set tp [file split $root]
        set rule "choose a folder outside the repository, or run/ or run-NAME/ at its top (git ignores those)"
        if {[lrange $tp 0 [llength $rp]-1] eq $rp} {
            error "FOLIS_RUN '$env(FOLIS_RUN)' (really $r) holds the repository $root: $rule" {} {FOLIS USAGE}
        }
        if {[lrange $rp 0 [llength $tp]-1] eq $tp} {
            set first [lindex $rp [llength $tp]]
            if {$first ne "run" && ![string match run-?* $first]} {
                error "FOLIS_RUN '$env(FOLIS_RUN)' (really $r) lies in the repository's sources: $rule" {} {FOLIS USAGE}
            }
        }
    } else {
        set r [file join [root] run]
    }
    return [file join $r {*}$args]
}

# The real path of F: every link resolved, also in its last part and in
# parts that do not exist yet (they are kept as written).
proc folis::realpath {f} {
    set f [file normalize $f]
    set parts [file split $f]
    set out [lindex $parts 0]
    set hops 0
    for {set i 1} {$i < [llength $parts]} {incr i} {
        set next [file join $out [lindex $parts $i]]
        if {![catch {file type $next} ty] && $ty eq "link"} {
            if {[incr hops] > 40} { error "too many links in $f" {} {FOLIS USAGE} }
            set to [file readlink $next]
            if {[file pathtype $to] ne "absolute"} { set to [file join $out $to] }
            set rest [lrange $parts [expr {$i + 1}] end]
            set parts [file split [file normalize [file join $to {*}$rest]]]
            set out [lindex $parts 0]
            set i 0
            continue
        }
        set out $next
    }
    return $out
}

proc folis::mkrundir {args} {
    set d [rundir {*}$args]
    file mkdir $d
    return $d
}

# The process kit: $PDK_ROOT/$PDK. Errors name what is missing.
proc folis::pdk {} {
    global env
    foreach v {PDK_ROOT PDK} {
        if {![info exists env($v)] || $env($v) eq ""} {
            error "the kit is not set: \$$v is empty (the kit lives in \$PDK_ROOT/\$PDK)" {} \
                {FOLIS CANNOTRUN}
        }
    }
    set p [file join $env(PDK_ROOT) $env(PDK)]
    if {![file isdirectory $p]} {
        error "the kit $env(PDK) is not under $env(PDK_ROOT) ($p is missing)" {} \
            {FOLIS CANNOTRUN}
    }
    return $p
}

proc folis::pdkfile {args} {
    set f [file join [pdk] {*}$args]
    if {![file exists $f]} {
        error "kit file missing: $f" {} {FOLIS CANNOTRUN}
    }
    return $f
}

proc folis::readfile {f} {
    if {![file readable $f]} {
        error "file missing: $f" {} {FOLIS CANNOTRUN}
    }
    set fh [open $f r]
    set t [read $fh]
    close $fh
    return $t
}

proc folis::writefile {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}

# Raises a usage error (exit 1 in folis.tcl).
proc folis::usage_error {msg} { error $msg {} {FOLIS USAGE} }

# Looks up a cell of the specification and its sources; errors name what exists.
proc folis::cell_sources {cell} {
    if {$cell ni [spec_cells]} {
        usage_error "unknown cell '$cell': the specification's cells are [join [spec_cells] {, }]; built so far: [join [cells] {, }]"
    }
    set dir [file join [root] cells $cell]
    if {![file isdirectory $dir]} {
        usage_error "cell '$cell' is in the specification but not built yet (no folder $dir); built so far: [join [cells] {, }]"
    }
    set name [cellname $cell]
    set mag [file join $dir $name.mag]
    set cdl [file join $dir $name.cdl]
    foreach f [list $mag $cdl] {
        if {![file readable $f]} { error "cell '$cell': source missing: $f" {} {FOLIS CANNOTRUN} }
    }
    return [dict create cell $cell name $name dir $dir mag $mag cdl $cdl]
}

# A gate's result: status is pass, fail or cannot-run.
proc folis::result {gate status reason args} {
    return [dict create gate $gate status $status reason $reason {*}$args]
}

# Runs BODY; a FOLIS CANNOTRUN error (or any other error) becomes a
# cannot-run result of GATE.
proc folis::gate {gate body} {
    set code [catch {uplevel 1 $body} res opt]
    if {$code == 1} {
        return [result $gate cannot-run $res]
    }
    return $res
}

# The cell's description as data (cells/CELL/cell.tcl): function, inputs,
# outputs, power, body, kit_twin. Lines starting with # are comments.
proc folis::cell_info {cell {dir ""}} {
    if {$dir eq ""} { set dir [file join [root] cells $cell] }
    set f [file join $dir cell.tcl]
    set lines {}
    foreach l [split [readfile $f] \n] {
        if {[string match "#*" [string trimleft $l]]} continue
        lappend lines $l
    }
    set d [join $lines \n]
    if {[catch {dict size $d}]} { error "$f is not a list of keys and values" {} {FOLIS CANNOTRUN} }
    foreach k {cell function inputs outputs power body} {
        if {![dict exists $d $k]} { error "$f has no '$k'" {} {FOLIS CANNOTRUN} }
    }
    return $d
}

# Prints one line per gate result (gate, status, reason; the gate column
# WIDTH wide) and returns the exit status: 0 when all passed, 1 when one
# failed, 2 when one could not run.
proc folis::print_results {results {width 8}} {
    set worst 0
    foreach r $results {
        puts [format "%-${width}s %-10s %s" [dict get $r gate] [dict get $r status] [dict get $r reason]]
        switch [dict get $r status] {
            fail { set worst [expr {max($worst, 1)}] }
            cannot-run { set worst 2 }
        }
    }
    return $worst
}

# A SHA-256 of a cell's sources (every file of cells/CELL under ROOT, by
# name and content): a build's record names it, so that the record is read
# only against the sources it was made from.
proc folis::sources_hash {cell {root ""}} {
    package require sha256
    if {$root eq ""} { set root [root] }
    set dir [file join $root cells $cell]
    set t ""
    foreach f [lsort [glob -nocomplain -types f -directory $dir *]] {
        append t [file tail $f] \0 [readfile $f] \0
    }
    return [sha2::sha256 -hex $t]
}