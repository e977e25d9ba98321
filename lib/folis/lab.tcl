# lab.tcl -- a lab as data (Folis library specification, §7): its cells, its
# checks and their weights (labs/LAB/lab.tcl), and its reference figures
# (labs/LAB/reference.tcl), which the build writes and the grader reads.
#
# labs/LAB/lab.tcl holds keys and values; lines starting with # are
# comments; nothing in it is executed (it is read as a Tcl dict):
#   cells    the lab's cells: the specification's list for LAB, any order
#   checks   the checks the grader runs, in the order it prints them; each
#            one of folis::lab::known_checks
#   weights  optional: CHECK WEIGHT for every check, summing to 100; without
#            it the specification's grade_weights of the listed checks
# In a lab of several cells each check's weight is split evenly between the
# cells (§7): folis::lab::load gives each cell's share.

namespace eval folis::lab {}

# The checks the grader knows how to run.
proc folis::lab::known_checks {} { return {DRC LVS swing delay LEF} }

proc folis::lab::file_of {lab} { return [file join [folis::root] labs $lab lab.tcl] }

# Labs of the specification whose data is in the tree (labs/LAB/lab.tcl).
proc folis::lab::built {} {
    set out {}
    foreach lab [dict keys [folis::spec labs]] {
        if {[file exists [file_of $lab]]} { lappend out $lab }
    }
    return $out
}

# Reads a file of keys and values; lines starting with # are dropped.
proc folis::lab::read_dict {f} {
    set lines {}
    foreach l [split [folis::readfile $f] \n] {
        if {![string match "#*" [string trimleft $l]]} { lappend lines $l }
    }
    set d [join $lines \n]
    if {[catch {dict size $d}]} {
        error "$f is not a list of keys and values: fix it (see the comment at the top of lib/folis/lab.tcl)" {} {FOLIS CANNOTRUN}
    }
    return $d
}

# The lab's data as a dict: lab file cells checks weights share. FILE
# overrides labs/LAB/lab.tcl (tests read their own from tests/cases).
# share: CELL -> CHECK -> the cell's part of the check's weight.
# Any fault in the file is could-not-run, naming the file.
proc folis::lab::load {lab {file ""}} {
    if {$file eq ""} { set file [file_of $lab] }
    set d [read_dict $file]
    set fix "fix $file"
    foreach k [dict keys $d] {
        if {$k ni {cells checks weights}} { error "$file: unknown key '$k' (keys: cells, checks, weights); $fix" {} {FOLIS CANNOTRUN} }
    }
    foreach k {cells checks} {
        if {![dict exists $d $k] || [llength [dict get $d $k]] == 0} {
            error "$file has no '$k'; $fix" {} {FOLIS CANNOTRUN}
        }
    }
    set cells [dict get $d cells]
    set want [dict get [folis::spec labs] $lab]
    if {[lsort $cells] ne [lsort -unique $want] || [llength [lsort -unique $cells]] != [llength $cells]} {
        error "$file: cells '$cells' are not the specification's cells of $lab ([join $want {, }]); $fix" {} {FOLIS CANNOTRUN}
    }
    set checks [dict get $d checks]
    foreach c $checks {
        if {$c ni [known_checks]} { error "$file: check '$c' is not one the grader runs ([join [known_checks] {, }]); $fix" {} {FOLIS CANNOTRUN} }
    }
    if {[llength [lsort -unique $checks]] != [llength $checks]} { error "$file: a check is listed twice in '$checks'; $fix" {} {FOLIS CANNOTRUN} }
    set w [expr {[dict exists $d weights] ? [dict get $d weights] : [folis::spec grade_weights]}]
    if {[catch {dict size $w}]} { error "$file: weights '$w' are not CHECK WEIGHT pairs; $fix" {} {FOLIS CANNOTRUN} }
    set weights {}
    set sum 0
    foreach c $checks {
        if {![dict exists $w $c]} { error "$file: no weight for check $c; $fix" {} {FOLIS CANNOTRUN} }
        set v [dict get $w $c]
        if {![string is double -strict $v] || !($v > 0)} { error "$file: weight '$v' of $c is not a positive number; $fix" {} {FOLIS CANNOTRUN} }
        dict set weights $c $v
        set sum [expr {$sum + $v}]
    }
    if {[dict exists $d weights]} {
        foreach c [dict keys $w] {
            if {$c ni $checks} { error "$file: a weight for $c, which is not one of the lab's checks; $fix" {} {FOLIS CANNOTRUN} }
        }
    }
    if {abs($sum - 100) > 1e-9} {
        error "$file: the weights of [join $checks {, }] add up to [format %g $sum], not 100; $fix" {} {FOLIS CANNOTRUN}
    }
    set share {}
    foreach cell $cells {
        foreach c $checks { dict set share $cell $c [expr {double([dict get $weights $c]) / [llength $cells]}] }
    }
    return [dict create lab $lab file $file cells $cells checks $checks weights $weights share $share]
}

# --- Reference figures -------------------------------------------------------
# labs/LAB/reference.tcl: a dict cell name -> corner -> arc -> FO4 delay in
# ns, for a lab whose checks hold delay. The build writes it into the run
# folder (write_reference); `tclsh folis.tcl views` copies it into the tree.

proc folis::lab::reference_path {lab} { return [file join [folis::root] labs $lab reference.tcl] }

proc folis::lab::reference {lab} { return [reference_file [reference_path $lab]] }

proc folis::lab::reference_file {f} {
    if {![file exists $f]} {
        error "the reference figures $f are missing: build the lab's reference cells and run `tclsh folis.tcl views`" {} {FOLIS CANNOTRUN}
    }
    set d [read_dict $f]
    return $d
}

# Arc delays of a cell's measures, as the delay check judges them: the FO4
# delay of each arc and edge. Returns {"LABEL EDGE" ns ...}, LABEL the arc's
# label ("A->Y", or "A->Y when B&!C" for an arc written with a `when`).
# Multi-arc measures (the measures contract of lib/folis/spice.tcl) hold
# fo4 arcs, one entry per arc with its label and delay_rise, delay_fall;
# one-arc measures without them give their one arc from fo4's delay_rise and
# delay_fall. A cell of several arcs without per-arc FO4 figures, an arc
# without a delay, or two arcs of one label could not run.
proc folis::lab::arc_delays {m} {
    foreach k {cell corner arcs fo4} {
        if {![dict exists $m $k]} {
            error "the session's measures have no '$k' (not a measures dict of folis::spice; grade again without -logs)" {} {FOLIS CANNOTRUN}
        }
    }
    set where "[dict get $m cell] at [dict get $m corner]"
    set fo4 [dict get $m fo4]
    if {[dict exists $fo4 arcs]} { return [fo4_arc_delays $where [dict get $m arcs] [dict get $fo4 arcs]] }
    foreach k {delay_rise delay_fall} {
        if {![dict exists $fo4 $k]} {
            error "$where: the FO4 figures have no $k" {} {FOLIS CANNOTRUN}
        }
    }
    if {[llength [dict get $m arcs]] != 1} {
        error "$where: [llength [dict get $m arcs]] arcs, and the FO4 figures have no arcs (one delay per arc and edge is needed)" {} {FOLIS CANNOTRUN}
    }
    set out {}
    set arc [lindex [dict get $m arcs] 0]
    foreach edge {rise fall} {
        dict set out "[arc_label $arc] $edge" [dict get $fo4 delay_$edge]
    }
    return $out
}

# An arc's label: its own label key when it has one, else the
# characteriser's (folis::spice::arc_label: "A->Y" or "A->Y when WHEN").
proc folis::lab::arc_label {arc} {
    if {[dict exists $arc label]} { return [dict get $arc label] }
    return [folis::spice::arc_label $arc]
}

# The delays of the fo4 arcs FARCS of a cell whose arcs are ARCS (WHERE
# names the cell and corner): one entry per arc, each with both edges.
proc folis::lab::fo4_arc_delays {where arcs farcs} {
    if {[llength $farcs] != [llength $arcs]} {
        error "$where: the FO4 figures hold [llength $farcs] arcs, the cell [llength $arcs]" {} {FOLIS CANNOTRUN}
    }
    set out {}
    foreach a $farcs {
        if {[catch {dict size $a}] || [catch {arc_label $a} label]} {
            error "$where: an FO4 arc is not {related .. pin .. label ..}: [string range $a 0 80]" {} {FOLIS CANNOTRUN}
        }
        foreach edge {rise fall} {
            if {[dict exists $out "$label $edge"]} { error "$where: two FO4 arcs labelled $label" {} {FOLIS CANNOTRUN} }
            if {![dict exists $a delay_$edge]} { error "$where: FO4 arc $label has no delay_$edge" {} {FOLIS CANNOTRUN} }
            dict set out "$label $edge" [dict get $a delay_$edge]
        }
    }
    return $out
}

# Called by the build of CELL (NAME) with BY, its measures per corner: for
# every lab with data in the tree that holds CELL and a delay check, writes
# the cell's delays at the library corners into RUN/labs/LAB/reference.tcl
# (keeping the other cells' entries there).
proc folis::lab::write_reference {cell name by {stage ""}} {
    foreach lab [built] {
        set d [load $lab]
        if {$cell ni [dict get $d cells] || "delay" ni [dict get $d checks]} continue
        # The published figures of the lab's other cells are kept; the file
        # is written into the build's STAGE (published with its views).
        set pub [folis::rundir labs $lab reference.tcl]
        set f [expr {$stage eq "" ? $pub : [file join $stage labs $lab reference.tcl]}]
        set ref {}
        if {[file exists $pub]} { set ref [reference_file [folis::publish::read_published $pub]] }
        foreach corner [folis::corners liberty] {
            if {![dict exists $by $corner]} { error "write_reference: no measures of $name at $corner" {} {FOLIS CANNOTRUN} }
            dict set ref $name $corner [arc_delays [dict get $by $corner]]
        }
        set t "# The reference's FO4 delays (ns) of $lab, per cell, corner, arc and edge,\n"
        if {[llength [dict get $d cells]] == 1} {
            append t "# read by its grader. Written by `tclsh folis.tcl build $cell`; copied here by\n"
        } else {
            append t "# read by its grader. Written by the build of each cell ([join [lmap c [dict get $d cells] {string cat "`tclsh folis.tcl build $c`"}] {, }]); copied here by\n"
        }
        append t "# `tclsh folis.tcl views`.\n"
        dict for {n cd} $ref {
            append t "$n \{\n"
            dict for {corner arcs} $cd { append t [reference_corner $corner $arcs] }
            append t "\}\n"
        }
        folis::writefile $f $t
    }
}

# One corner's entry of a reference file: on one line for one arc (two
# edges), else one line per arc.
proc folis::lab::reference_corner {corner arcs} {
    if {[dict size $arcs] <= 2} {
        set t "    $corner \{"
        dict for {arc v} $arcs { append t " [list $arc] $v" }
        return "$t \}\n"
    }
    set t "    $corner \{\n"
    set n 0
    dict for {arc v} $arcs {
        if {$n % 2 == 0} { append t "       " }
        append t " [list $arc] $v"
        if {[incr n] % 2 == 0} { append t "\n" }
    }
    if {$n % 2} { append t "\n" }
    return "$t    \}\n"
}
