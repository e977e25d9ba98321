# grade.tcl -- `tclsh folis.tcl grade LAB DIR`: the lab graders (Folis
# library specification, §7).
#
# DIR holds the lab's cells as .mag files and their CDLs (folis__inv_1.mag,
# folis__inv_1.cdl for lab1). The grader copies them into its own run folder
# (DIR is only read), screens every file it takes from DIR before any tool
# sees it, and runs the checks DRC, LVS, swing, delay and LEF. Each check
# scores its full weight when it passes, zero when it fails or could not run;
# checks that could not run are listed with the reason.
# Exit status: 0 every check ran, 2 any could not run, 1 usage error.
#
# Nothing taken from the submission is executed: a .mag with anything but
# layout records, or a CDL or log with ngspice control lines, shell escapes
# or Tcl brackets, is refused, and the checks that need it could not run.

namespace eval folis::grade {}

# Labs whose grader is built: a folder labs/LAB with its README.
proc folis::grade::built_labs {} {
    set out {}
    foreach lab [dict keys [folis::spec labs]] {
        if {[file exists [file join [folis::root] labs $lab README.md]] &&
            [file exists [file join [folis::root] labs $lab reference.tcl]]} {
            lappend out $lab
        }
    }
    return $out
}

# --- Screening of submitted files ------------------------------------------

# "" when FILE is a plain, readable file; else the reason. A link, a folder,
# a device or a pipe is refused unread (a link could point anywhere).
proc folis::grade::plain_file {file} {
    if {[catch {file lstat $file st}]} { return "missing: $file" }
    if {$st(type) ne "file"} { return "[file tail $file] is a $st(type), not a plain file: refused" }
    if {![file readable $file]} { return "[file tail $file] is not readable" }
    return ""
}

# Characters that could reach a Tcl or shell interpreter.
proc folis::grade::unsafe_chars {line} {
    return [regexp {[\[\]$`\\;|&<>{}]} $line]
}

# A .mag: header lines, layer sections, rect lines, labels, ports and a few
# known properties. Returns "" when acceptable, else the reason.
proc folis::grade::screen_mag {file} {
    set why [plain_file $file]; if {$why ne ""} { return $why }
    set n 0
    set props {FIXED_BBOX LEFclass LEFsite LEFsymmetry LEFview path}
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set where "[file tail $file] line $n"
        if {$l eq ""} continue
        # Section headers are the only lines that hold '<' and '>'.
        if {[regexp {^<< [a-z0-9_]+ >>$} $l]} continue
        if {[unsafe_chars $l]} { return "$where holds a character that is refused (one of \[ \] \$ ` \\ ; | & < > \{ \}): $l" }
        if {$n == 1} {
            if {$l ne "magic"} { return "$where: not a Magic layout (first line '$l')" }
            continue
        }
        if {[regexp {^tech (\S+)$} $l -> t]} {
            if {$t ne "sky130A"} { return "$where: tech $t, not sky130A" }
            continue
        }
        if {[regexp {^(magscale \d+ \d+|timestamp \d+)$} $l]} continue
        if {[regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $l]} continue
        if {[regexp {^[fr]label [a-z0-9]+ [sn]? ?-?\d+ -?\d+ -?\d+ -?\d+ [-0-9 A-Za-z]+$} $l]} continue
        if {[regexp {^port \d+ [nsew]+( [a-z]+)*$} $l]} continue
        if {[regexp {^string (\S+) [-A-Za-z0-9_. ]+$} $l -> key]} {
            if {$key ni $props} { return "$where: property $key is refused (allowed: [join $props {, }])" }
            continue
        }
        return "$where: not a layout record the grader accepts: $l"
    }
    if {$n < 3} { return "[file tail $file] is empty" }
    return ""
}

# A CDL: comments, .subckt, .ends, X-device lines of the kit's devices with
# numeric parameters, and continuation lines.
proc folis::grade::screen_cdl {file} {
    set why [plain_file $file]; if {$why ne ""} { return $why }
    set devs [folis::spec devices]
    set n 0
    set subckts 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set where "[file tail $file] line $n"
        set t [string trim $l]
        if {$t eq ""} continue
        # A comment is never read by Netgen, but Tcl and shell substitution
        # characters are refused in it too; other lines get the full screen.
        if {[string match "\\**" $t]} {
            if {[regexp {[\[\]$`\\]} $t]} { return "$where: a comment holding one of \[ \] \$ ` \\ is refused: $t" }
            continue
        }
        if {[unsafe_chars $t] || [regexp -nocase {(^|\s)(shell|exec|system|source)(\s|$)} $t] ||
            [string match "!*" $t]} {
            return "$where holds a shell escape, an interpreter word or a refused character: $t"
        }
        if {[regexp -nocase {^\.subckt\s+\S+(\s+[A-Za-z_][A-Za-z0-9_]*)+\s*$} $t]} { incr subckts; continue }
        if {[regexp -nocase {^\.ends(\s+\S+)?$} $t]} continue
        if {[regexp -nocase {^\.} $t]} { return "$where: control line refused: $t" }
        if {[regexp {^[Xx]\S*((\s+[A-Za-z0-9_.]+)+?)\s+(\S+)((\s+[a-z]+=[-0-9.eE+]+[a-z]?)*)$} $t -> nets - model]} {
            if {$model ni $devs} { return "$where: device $model is not one of [join $devs {, }]" }
            continue
        }
        if {[regexp {^\+(\s+[a-z]+=[-0-9.eE+]+[a-z]?)+$} $t]} continue
        return "$where: not a netlist line the grader accepts: $t"
    }
    if {$subckts == 0} { return "[file tail $file] has no .subckt line" }
    return ""
}

# An ngspice log given to the grader with -logs: lines of ngspice's own
# output; refused if it holds control lines, shell escapes or brackets.
proc folis::grade::screen_log {file} {
    set why [plain_file $file]; if {$why ne ""} { return $why }
    set n 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set t [string trim $l]
        if {[regexp -nocase {^\.(control|endc|include|lib|param|exec|shell)} $t] ||
            [regexp -nocase {^(shell|exec|source)\s} $t] || [regexp {[\[\]`$]} $t]} {
            return "[file tail $file] line $n: refused: $t"
        }
    }
    return ""
}

# --- Judges ------------------------------------------------------------------

# Delay (§7): each arc and edge of the submission at each library corner is
# at most ratio x the reference's. SUB and REF: dicts corner -> {arc value}.
proc folis::grade::delay_verdict {sub ref ratio} {
    set why {}
    set n 0
    dict for {corner arcs} $ref {
        if {![dict exists $sub $corner]} {
            return [folis::result delay cannot-run "no delay of the submission at $corner"]
        }
        dict for {arc rv} $arcs {
            if {![dict exists $sub $corner $arc]} {
                return [folis::result delay cannot-run "no delay of arc $arc at $corner"]
            }
            set sv [dict get $sub $corner $arc]
            if {![positive $sv] || ![positive $rv]} {
                return [folis::result delay cannot-run "arc $arc at $corner: delay '$sv' against '$rv' is not a positive number"]
            }
            incr n
            set r [expr {$sv / $rv}]
            if {$r > $ratio} {
                lappend why [format "%s at %s: %.4g ns is %.3f x the reference's %.4g ns (limit %.2f)" $arc $corner $sv $r $rv $ratio]
            }
        }
    }
    if {$n == 0} { return [folis::result delay cannot-run "the reference has no arc"] }
    if {[llength $why]} { return [folis::result delay fail [join $why {; }]] }
    return [folis::result delay pass "$n delays (arc, edge and corner) within [format %.2f $ratio] x the reference's"]
}

proc folis::grade::positive {x} {
    return [expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x] && $x > 0}]
}

# The reference's delays (labs/LAB/reference.tcl: a dict cell -> corner ->
# arc -> ns, written by `make views` from the reference build).
proc folis::grade::reference {lab} {
    return [reference_file [file join [folis::root] labs $lab reference.tcl]]
}
proc folis::grade::reference_file {f} {
    set lines {}
    foreach l [split [folis::readfile $f] \n] {
        if {![string match "#*" [string trimleft $l]]} { lappend lines $l }
    }
    set d [join $lines \n]
    if {[catch {dict size $d}]} { error "$f is not a dict" {} {FOLIS CANNOTRUN} }
    return $d
}

# The §6 load of every session: the reference folis__inv_1 (cells/inv_1 of
# this repository, never the submission's), extracted into DIR. Returns its
# C netlist (the one characterisation runs on, extract.tcl).
proc folis::grade::reference_load {dir} {
    set f [file join $dir ext [folis::cellname inv_1].spice]
    if {[file exists $f]} { return $f }
    set src [folis::cell_sources inv_1]
    return [dict get [folis::extract::run [dict get $src name] [dict get $src dir] [file join $dir ext]] c]
}

# Arc delays of a cell's measures, as the grader judges them: the FO4
# delay of each edge. Returns {arc value}.
proc folis::grade::arc_delays {m} {
    set out {}
    # The FO4 bench measures the first arc only: a cell of more arcs needs
    # each arc's own FO4 delay, which the characteriser does not give yet.
    if {[llength [dict get $m arcs]] != 1} {
        error "[dict get $m cell] has [llength [dict get $m arcs]] arcs; the delay judge reads one FO4 delay per edge and handles one-arc cells only" {} {FOLIS CANNOTRUN}
    }
    foreach arc [dict get $m arcs] {
        set from [dict get $arc related]; set to [dict get $arc pin]
        foreach edge {rise fall} {
            dict set out "$from->$to $edge" [dict get $m fo4 delay_$edge]
        }
    }
    return $out
}

# --- The grader --------------------------------------------------------------

proc folis::grade::main {args} {
    if {[llength $args] < 2} { folis::usage_error "grade takes LAB DIR \[-logs LOGDIR\]" }
    lassign $args lab dir
    set opts [lrange $args 2 end]
    set logs ""
    while {[llength $opts]} {
        set opts [lassign $opts o v]
        switch -- $o {
            -logs { set logs $v }
            default { folis::usage_error "grade: unknown option '$o'" }
        }
    }
    set labs [folis::spec labs]
    if {![dict exists $labs $lab]} {
        folis::usage_error "unknown lab '$lab': the labs are [join [dict keys $labs] {, }]; built: [join [built_labs] {, }]"
    }
    if {$lab ni [built_labs]} {
        folis::usage_error "lab '$lab' is in the specification but its grader is not built yet; built: [join [built_labs] {, }]"
    }
    if {![file isdirectory $dir]} { folis::usage_error "grade: no submission folder '$dir'" }
    if {$logs ne "" && ![file isdirectory $logs]} { folis::usage_error "grade: no log folder '$logs'" }
    set results [grade $lab [file normalize $dir] $logs]
    return [print $results]
}

# Prints one line per check, the total and what could not run; returns the
# exit status.
proc folis::grade::print {results} {
    set w [folis::spec grade_weights]
    set total 0
    set cannot {}
    foreach gate {DRC LVS swing delay LEF} {
        set r [dict get $results $gate]
        set st [dict get $r status]
        set score [expr {$st eq "pass" ? [dict get $w $gate] : 0}]
        incr total $score
        # One line per check: a reason that holds a tool's log lines is joined.
        set why [regsub -all {\s*\n\s*} [string trim [dict get $r reason]] { | }]
        puts [format "%-6s %3d/%-3d %-10s %s" $gate $score [dict get $w $gate] $st $why]
        if {$st eq "cannot-run"} { lappend cannot "$gate: $why" }
    }
    puts "total  $total/100"
    if {[llength $cannot]} {
        puts "could not run:"
        foreach c $cannot { puts "  $c" }
        return 2
    }
    puts "could not run: none"
    return 0
}

# Grades the submission in DIR; returns a dict gate -> result.
proc folis::grade::grade {lab dir logs} {
    set cells [dict get [folis::spec labs] $lab]
    # The work folder: named after DIR, with anything but letters, digits,
    # '_', '.' and '-' made '_' (Magic splits its search path at spaces).
    regsub -all {[^A-Za-z0-9_.-]} [file tail $dir] _ tag
    if {$tag in {"" . ..}} { set tag submission }
    set work [folis::rundir grade $lab $tag]
    set nd [file split [file normalize $dir]]
    set nw [file split [file normalize $work]]
    if {[lrange $nd 0 [llength $nw]-1] eq $nw || [lrange $nw 0 [llength $nd]-1] eq $nd} {
        folis::usage_error "grade: the submission folder $dir and the grader's work folder $work overlap; copy the submission elsewhere"
    }
    file delete -force $work
    file mkdir $work
    set ref [reference $lab]
    set res {}
    foreach gate {DRC LVS swing delay LEF} { dict set res $gate {} }
    foreach cell $cells {
        set name [folis::cellname $cell]
        set cw [file join $work $cell]
        set src [file join $cw src]
        file mkdir $src
        set r [grade_cell $cell $name $dir $src $cw $logs [dict get $ref $name]]
        # A lab with several cells: a check passes only when it passes on
        # every cell; could-not-run wins over fail.
        dict for {gate g} $r {
            set prev [dict get $res $gate]
            if {$prev eq "" || [rank [dict get $g status]] > [rank [dict get $prev status]]} {
                dict set res $gate $g
            }
        }
    }
    return $res
}

proc folis::grade::rank {status} {
    return [dict get {pass 0 fail 1 cannot-run 2} $status]
}

proc folis::grade::grade_cell {cell name dir src cw logs refdelays} {
    set mag [file join $dir $name.mag]
    set cdl [file join $dir $name.cdl]
    set magwhy [screen_mag $mag]
    set cdlwhy [screen_cdl $cdl]
    # Any other log handed in with the submission is screened too.
    set logwhy ""
    foreach f [lsort [glob -nocomplain -directory $dir *.log]] {
        set logwhy [screen_log $f]
        if {$logwhy ne ""} break
    }
    if {$magwhy eq ""} { file copy -force $mag [file join $src $name.mag] }
    if {$cdlwhy eq ""} { file copy -force $cdl [file join $src $name.cdl] }
    set r {}
    # DRC and LEF read the layout only.
    if {$magwhy ne ""} {
        foreach g {DRC LVS swing delay LEF} { dict set r $g [folis::result $g cannot-run "layout refused: $magwhy"] }
        return $r
    }
    dict set r DRC [folis::drc::run $name $src [file join $cw drc]]
    dict set r LEF [folis::gate LEF {
        set f [folis::lef::write $name $src [file join $cw lef]]
        folis::lef::check $f $name $cell
    }]
    # LVS needs the CDL too.
    set nets ""
    if {[catch {folis::extract::run $name $src [file join $cw ext]} nets]} {
        set exterr $nets
        set nets ""
    }
    if {$cdlwhy ne ""} {
        dict set r LVS [folis::result LVS cannot-run "CDL refused: $cdlwhy"]
    } elseif {$nets eq ""} {
        dict set r LVS [folis::result LVS cannot-run "extraction: $exterr"]
    } else {
        dict set r LVS [folis::lvs::run $name [dict get $nets lvs] [file join $src $name.cdl] [file join $cw lvs]]
    }
    # Swing and delay read the ngspice sessions' logs.
    if {$logwhy ne ""} {
        foreach g {swing delay} { dict set r $g [folis::result $g cannot-run "log refused: $logwhy"] }
        return $r
    }
    # One ngspice session per corner of §4 (full at the library corners), on
    # the submission's extracted C netlist, loaded by the reference inv_1
    # (§6), two at once; with -logs, each session's log is read from
    # LOGDIR/NAME.CORNER.log instead (its title must be this deck's: see
    # folis::spice::read_log). Swing reads every corner; delay reads the
    # library corners only.
    set simerr ""
    if {$nets eq ""} { set simerr "extraction: $exterr" }
    if {$simerr eq "" && [catch {reference_load [file join [file dirname $cw] reference]} load]} {
        set simerr "the reference inv_1 could not be extracted for the load: $load"
    }
    set joblist {}
    if {$simerr eq ""} {
        foreach corner [folis::corners swing] {
            set full [expr {"liberty" in [folis::spec corners $corner use]}]
            if {[catch {folis::spice::prepare $name [dict get $nets c] $corner [file join $cw sim $corner] \
                    -full $full -load $load} job]} {
                set simerr "$corner: $job"; break
            }
            lappend joblist $job
        }
    }
    if {$simerr ne ""} {
        foreach g {swing delay} { dict set r $g [folis::result $g cannot-run "ngspice: $simerr"] }
        return $r
    }
    set got {}
    set whys {}
    if {$logs ne ""} {
        foreach corner [folis::corners swing] job $joblist {
            set log [file join $logs $name.$corner.log]
            set why [screen_log $log]
            if {$why ne ""} { dict set whys $corner $why; continue }
            dict set job log $log
            if {[catch {folis::spice::finish $job [folis::readfile $log]} m]} {
                dict set whys $corner $m
            } else {
                dict set got $corner $m
            }
        }
    } else {
        foreach corner [folis::corners swing] jr [folis::spice::run_jobs $joblist 2] {
            if {[lindex $jr 0] eq "ok"} { dict set got $corner [lindex $jr 1] } else { dict set whys $corner [lindex $jr 1] }
        }
    }
    set why_of {{whys corners} {
        set out {}
        dict for {c w} $whys { if {$c in $corners} { lappend out "$c: $w" } }
        return [join $out "; "]
    }}
    set sw [apply $why_of $whys [folis::corners swing]]
    if {$sw ne ""} {
        dict set r swing [folis::result swing cannot-run "ngspice: $sw"]
    } else {
        dict set r swing [folis::spice::swing_verdict [dict values $got]]
    }
    set dw [apply $why_of $whys [folis::corners liberty]]
    if {$dw ne ""} {
        dict set r delay [folis::result delay cannot-run "ngspice: $dw"]
        return $r
    }
    set sub {}
    foreach corner [folis::corners liberty] {
        if {[catch {arc_delays [dict get $got $corner]} d]} {
            dict set r delay [folis::result delay cannot-run "$corner: $d"]
            return $r
        }
        dict set sub $corner $d
    }
    dict set r delay [delay_verdict $sub $refdelays [folis::spec grade_delay_ratio_max]]
    return $r
}
