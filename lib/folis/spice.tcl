# spice.tcl -- characterisation of a cell with ngspice (Folis library
# specification, §4, §5.3, §5.5, §6).
#
# One ngspice session per cell and corner (batch, one thread) on the
# netlist with parasitic capacitance that Magic extracts (folis::extract::run,
# key c; extract.tcl tells why not the R+C one). The deck is
# written by spice/deck.sp.tcl; its .control section prints every measure on
# a line of its own,
#     FOLIS-MEAS <key> <value in SI units>
# and prints "FOLIS-END sim" as its last act. This file writes the deck, runs
# ngspice, reads the log back (a missing sentinel, a missing or non-numeric
# measure, a failed .meas or an ngspice error line is could-not-run) and
# returns the measures dict, also written to OUTDIR/measures.tcl. A session
# whose transient part failed while its DC levels were read is {partial ..}
# in run_jobs (outcome): the swing gate can still judge those levels.
# The log is read into the measures by measures.tcl; the swing gate is
# swing.tcl; `sim` and the FO4 report are report.tcl.
#
# Measures dict (read by the Liberty writer):
#   cell corner process temp vdd netlist
#   units {time ns capacitance pF energy pJ power nW voltage V}
#   swing {{inputs {A 0} outputs {Y V}} ...}              DC, volts, §6 load
#   pins {A {direction input capacitance C rise_capacitance C fall_capacitance C}
#         Y {direction output function {!A}}}
#   arcs {{related A pin Y sense negative_unate type combinational when {} side {}
#          slews {ns ...} loads {pF ...} cell_rise {{row per slew} ...} cell_fall ...
#          rise_transition ... fall_transition ... rise_power ... fall_power ...} ...}
#        one per input to each output (arcs_of): when is "" for an arc that
#        one side-input vector lets through (side: that vector), else the
#        Liberty `when` of the side vector kept (the worst by FO4 delay of
#        several, or the state of a state-dependent arc)
#   leakage {{when A value nW} {when !A value nW}}     every input state
#   cell_leakage nW
#   fo4 {load pF cinv pF leakage nW
#        arcs {{related pin when sense label delay_rise delay_fall delay
#               transition_rise transition_fall energy ecycle pdp} ...}
#        delay_rise delay_fall delay transition_rise transition_fall energy
#        ecycle: the mean over the arcs; pdp: mean ecycle / period x mean
#        delay; worst {label edge delay}: the greatest edge delay}
#        (ns; energy pJ per transition, the mean of the two edges; ecycle pJ
#        for one 100 kHz period with leakage; pdp pJ)
# Only cell..units, swing, pins (without capacitances) and leakage with
# -full 0. With -full fo4: those, cell_leakage, arcs without tables, and
# fo4 (the same keys, and the same numbers, as -full 1 gives for the same
# cell and corner).

package require sha256

namespace eval folis::spice {
    # The power and body pins of every cell (§2).
    variable power_pins {VGND VNB VPB VPWR}
    # Each cell's outputs and their functions in Liberty syntax (the cell's
    # description: the function its name gives in §1). A cell missing here
    # needs -function {OUT EXPR ...}.
    variable functions {
        inv_1   {Y {!A}}
        inv_2   {Y {!A}}
        inv_4   {Y {!A}}
        nand2_1 {Y {!(A&B)}}
        nor2_1  {Y {!(A|B)}}
        nand3_1 {Y {!(A&B&C)}}
        nor3_1  {Y {!(A|B|C)}}
    }
    # Loads of the NLDM tables, as fanouts of the library's inv_1 (§6: FO1 to
    # FO16 of inv_1's input capacitance).
    variable fanouts {1 2 4 8 16}
    # Number of input slews of the NLDM tables (§6: at least 5).
    variable nslews 5
}
# The last slew index over the greatest FO16 output transition seen with the
# FO4 slew.
proc folis::spice::slew_margin {} { return 1.05 }
# The least last slew index (s): the block's input transition (§10, in ns)
# with the same margin: the slew a block input reaches at a pin is its input
# transition stretched a little by the wire (the tiny block's tt run read a
# max_transition violation on every input pin with the index at exactly
# 1 us), and each input pin's max_transition is the last slew index.
proc folis::spice::slew_floor {} { return [expr {[slew_margin] * [dict get [folis::spec sdc] input_transition] * 1e-9}] }

# ---------------------------------------------------------------- the cell

# Port names on the .subckt line of NAME in FILE, in the file's order.
proc folis::spice::ports_of {file name} {
    set text [folis::readfile $file]
    regsub -all {\n\+} $text { } text
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+(\\S+)\\s*(.*)\$" $l -> n ports] && $n eq $name} {
            set out {}
            foreach p $ports {
                if {[string first = $p] >= 0} break
                lappend out $p
            }
            if {[llength $out] == 0} { error "$file: .subckt $name has no ports" {} {FOLIS CANNOTRUN} }
            return $out
        }
    }
    error "$file: no .subckt $name line" {} {FOLIS CANNOTRUN}
}

# The cell's pins and function: dict ports inputs outputs function
# (function: OUT EXPR ...). FN overrides the table.
proc folis::spice::cell_info {name netlist {fn {}}} {
    variable power_pins
    variable functions
    set ports [ports_of $netlist $name]
    if {$fn eq ""} {
        set short [string range $name [string length [folis::spec cell_prefix]] end]
        if {![dict exists $functions $short]} {
            error "no function known for $name: the characteriser's table has [join [dict keys $functions] {, }]; give -function" \
                {} {FOLIS USAGE}
        }
        set fn [dict get $functions $short]
    }
    foreach p $power_pins {
        if {$p ni $ports} { error "$netlist: .subckt $name lacks the power or body pin $p" {} {FOLIS CANNOTRUN} }
    }
    set outputs [dict keys $fn]
    foreach o $outputs {
        if {$o ni $ports} { error "$netlist: .subckt $name has no output port $o (its function names it)" {} {FOLIS CANNOTRUN} }
    }
    set inputs {}
    foreach p $ports {
        if {$p ni $power_pins && $p ni $outputs} { lappend inputs $p }
    }
    dict for {o e} $fn {
        foreach v [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
            if {$v ni $inputs} { error "$name: the function of $o names $v, which is not an input port ($inputs)" {} {FOLIS CANNOTRUN} }
        }
    }
    return [dict create ports $ports inputs $inputs outputs $outputs function $fn]
}

# An arc's label in reports, lab references and the grader's lines:
# "A->Y", or "A->Y when B&!C" for an arc written with its `when`.
proc folis::spice::arc_label {arc} {
    set l "[dict get $arc related]->[dict get $arc pin]"
    if {[dict exists $arc when] && [dict get $arc when] ne ""} { append l " when [dict get $arc when]" }
    return $l
}

# The arcs of a cell (Folis library specification, §6): one per input to
# each output, from the function (folis::bool::arcs). Each arc:
#   related PIN pin OUT sense positive_unate|negative_unate
#   candidates {SIDE ...}  the side-input vectors that let the input through
#                          (dicts pin -> 0|1 over the other inputs)
#   when TEXT              "" for an arc with one candidate and a sense of
#                          its own (NAND3: written without `when`, as the
#                          kit does); else the `when` of the candidate the
#                          session keeps (set by the log reader for a
#                          unate arc of several candidates; here for an arc
#                          whose sense depends on a side input: one arc per
#                          state, each with its `when`)
#   state 0|1              1: a state-dependent arc (one candidate)
proc folis::spice::arcs_of {info} {
    set out {}
    foreach o [dict get $info outputs] {
        set e [dict get $info function $o]
        if {[catch {folis::bool::arcs $e [dict get $info inputs]} arcs]} {
            error "function of $o, '$e': $arcs" {} {FOLIS CANNOTRUN}
        }
        foreach a $arcs {
            set c [dict get $a candidates]
            set when [expr {[dict get $a state] ? [folis::bool::when_of [lindex $c 0]] : ""}]
            lappend out [dict create related [dict get $a related] pin $o sense [dict get $a sense] \
                candidates $c when $when state [dict get $a state]]
        }
    }
    return $out
}

# The benches of a session: one per arc and candidate side vector, in the
# arcs' order: dicts arc INDEX related PIN pin OUT sense S side SIDE.
proc folis::spice::benches_of {arcs} {
    set out {}
    set a 0
    foreach arc $arcs {
        foreach side [dict get $arc candidates] {
            lappend out [dict create arc $a related [dict get $arc related] pin [dict get $arc pin] \
                sense [dict get $arc sense] side $side]
        }
        incr a
    }
    return $out
}

# ---------------------------------------------------------------- the session

# Characterises NAME from NETLIST (the extracted C netlist) at CORNER into OUTDIR.
# Options: -full 0|1|fo4: 0, the DC benches only (swing, leakage);
#                1, also the FO4 bench, the NLDM tables, power and pin
#                capacitance (the build, for the Liberty writer);
#                fo4, the DC benches and the FO4 bench only (the grader at
#                the library corners reads the DC levels and the FO4
#                delays): the deck is the -full 1 deck cut after its FO4
#                run, its netlist the same (the NLDM bench stays in it,
#                idle), so the DC levels and FO4 figures are the -full 1
#                session's own numbers; no NLDM and no slew-range runs.
#          -load NETLIST (the extracted folis__inv_1, the §6 load; default:
#                NETLIST itself when NAME is folis__inv_1),
#          -inv NAME (the inverter cell of the load netlist, default
#                folis__inv_1: the library's own inv_1 drives the cell and is
#                its load; the kit comparison gives sky130_fd_sc_hd__inv_1),
#          -function {OUT EXPR ...}, -timeout seconds,
#          -steps F (maximum transient step divided by F; default 1).
proc folis::spice::characterise {name netlist corner outdir args} {
    set job [prepare $name $netlist $corner $outdir {*}$args]
    lassign [lindex [run_jobs [list $job] 1] 0] st m why
    switch -- $st {
        ok { return $m }
        partial {
            error "$why; the DC levels were read: [dc_levels $m] (the swing gate judges them; a cell whose swing fails there does not switch)" \
                {} {FOLIS CANNOTRUN}
        }
        default { error $m {} {FOLIS CANNOTRUN} }
    }
}

# The DC levels of a measures dict as text: A=1 -> Y 0.45 V (100.00 % of VDD); ...
proc folis::spice::dc_levels {m} {
    set vdd [dict get $m vdd]
    set out {}
    foreach row [dict get $m swing] {
        set ins [join [lmap {k v} [dict get $row inputs] {string cat $k=$v}] ,]
        foreach {o v} [dict get $row outputs] {
            lappend out [format "%s -> %s %.4g V (%.2f %% of VDD)" $ins $o $v [expr {100.0 * $v / $vdd}]]
        }
    }
    return [join $out "; "]
}

# Writes the deck of a session; returns the job: p deck log mfile keys.
proc folis::spice::prepare {name netlist corner outdir args} {
    set p [plan $name $netlist $corner {*}$args]
    file mkdir $outdir
    set c [dict get $p corner]
    set job [dict create p $p deck [file join $outdir $name.$c.sp] \
        log [file join $outdir $name.$c.log] mfile [file join $outdir measures.tcl]]
    file delete -force [dict get $job log] [dict get $job mfile]
    # A load netlist of its own (the grader's reference inv_1, say) defines
    # the same .subckt name as the cell's netlist when the cell is inv_1:
    # ngspice keeps the first definition and ignores the second with a
    # warning, so the loads would be the cell itself. The load goes in as a
    # copy with its .subckt renamed.
    if {[dict get $p load] ne [dict get $p netlist]} {
        set lname [string map {__ _load__} [dict get $p inv]]
        set text [folis::readfile [dict get $p load]]
        set k [regsub -all -line -nocase "^(\\.subckt\\s+|\\.ends\\s+)[dict get $p inv](\\s|\$)" $text "\\1$lname\\2" text]
        if {$k == 0} { error "[dict get $p load]: no .subckt [dict get $p inv] line" {} {FOLIS CANNOTRUN} }
        dict set p load [folis::writefile [file join $outdir $lname.spice] $text]
        dict set p inv $lname
        dict set job p $p
    }
    lassign [make_deck $p] text keys
    # The title (ngspice echoes it, lower-cased, on its "Circuit:" line)
    # carries a SHA-256 of the netlists and of the rest of the deck: a log is
    # read only against the deck and netlist that made it (the grader's
    # -logs, say).
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    # (.include lines name run folders; the files they name are in the digest.)
    set hbody [join [lsearch -all -inline -not -glob [split $body \n] ".include *"] \n]
    set digest [sha2::sha256 -hex "[canon [dict get $p netlist]]\n[canon [dict get $p load]]\n$hbody"]
    set title "* Folis deck [dict get $p name] [dict get $p corner] sha256 $digest"
    dict set p title $title
    dict set job p $p
    dict set job keys $keys
    folis::writefile [dict get $job deck] "$title\n$body"
    return $job
}

# A netlist's text in an order-free form, for the deck's digest: Magic
# writes the same parasitics in a different order, under other element
# names, from one run to the next. Each R or C line loses its name and
# sorts its two nodes; the lines are sorted.
proc folis::spice::canon {file} {
    set out {}
    foreach l [split [folis::readfile $file] \n] {
        if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> k a b rest]} {
            set l "$k [lsort [list $a $b]] $rest"
        }
        lappend out $l
    }
    return [join [lsort $out] \n]
}

# What a finished session's log TEXT gives, one of
#   {ok MEASURES}              every measure read (measures.tcl written);
#   {partial MEASURES REASON}  the log is whole and of this deck, and every DC
#                              measure (swing.*, leak.*) was read, but a
#                              transient measure failed or could not be used,
#                              or ngspice printed error lines (a floating node's
#                              "singular matrix", say). MEASURES holds cell
#                              corner process temp vdd netlist units swing pins
#                              leakage cell_leakage, no arcs and no fo4;
#                              REASON says what failed. measures.tcl is not
#                              written: the Liberty writer never reads it.
#   {cannot-run REASON}        anything else: no sentinel, another deck's log,
#                              a garbled line, a DC measure missing or not a
#                              number, or an error line that makes the deck
#                              itself another circuit (deck_errors).
proc folis::spice::outcome {job text} {
    if {![catch {read_log [dict get $job p] $text [dict get $job log] [dict get $job keys]} m]} {
        write_measures [dict get $job mfile] $m
        return [list ok $m]
    }
    if {[catch {dc_measures [dict get $job p] $text [dict get $job log] [dict get $job keys]} dc]} {
        # The DC part's own reason: why this log is not even partial.
        return [list cannot-run $dc]
    }
    return [list partial $dc $m]
}

# Runs several prepared jobs through the one session runner
# (folis::ngspice::run), at most JOBS ngspice processes at once (one thread
# each). Returns one entry per job, in order (outcome): {ok MEASURES},
# {partial MEASURES REASON} or {cannot-run REASON} (also when ngspice is
# missing, could not start or timed out).
proc folis::spice::run_jobs {joblist {jobs 2}} {
    set runs {}
    foreach job $joblist {
        lappend runs [dict create deck [dict get $job deck] log [dict get $job log] timeout [dict get $job p timeout]]
    }
    set results {}
    foreach job $joblist r [folis::ngspice::run $runs $jobs] {
        lassign $r st text
        if {$st ne "ok"} {
            lappend results $r
        } elseif {[catch {outcome $job $text} o]} {
            lappend results [list cannot-run "[dict get $job log]: $o"]
        } else {
            lappend results $o
        }
    }
    return $results
}

# The plan of a session (the dict the deck template reads); options as
# for characterise. Checks the inputs; writes nothing.
proc folis::spice::plan {name netlist corner args} {
    set opts [dict merge {-full 0 -load {} -function {} -timeout 600 -steps 1 -inv {}} $args]
    foreach k [dict keys $opts] {
        if {$k ni {-full -load -function -timeout -steps -inv}} { folis::usage_error "characterise: unknown option $k" }
    }
    set corner [folis::corner_name $corner]
    set cd [folis::spec corners $corner]
    set netlist [file normalize $netlist]
    if {![file readable $netlist]} { error "netlist missing: $netlist" {} {FOLIS CANNOTRUN} }
    set load [dict get $opts -load]
    set inv [dict get $opts -inv]
    if {$inv eq ""} { set inv [folis::cellname inv_1] }
    if {$load eq ""} {
        if {$name ne $inv} {
            error "characterise $name: give -load, the extracted $inv netlist (the §6 load)" {} {FOLIS USAGE}
        }
        set load $netlist
    }
    set load [file normalize $load]
    set info [cell_info $name $netlist [dict get $opts -function]]
    set linfo [cell_info $inv $load {Y {!A}}]
    # full: the NLDM benches run; fo4: the FO4 bench runs (spice/deck.sp.tcl).
    set fv [dict get $opts -full]
    if {$fv eq "fo4"} {
        set full 0; set fo4 1
    } elseif {[string is boolean -strict $fv]} {
        set full [expr {$fv ? 1 : 0}]; set fo4 $full
    } else {
        folis::usage_error "characterise: -full '$fv' is not 0, 1 or fo4"
    }
    set arcs [expr {$fo4 ? [arcs_of $info] : {}}]
    if {$fo4 && [llength $arcs] == 0} { error "$name has no arc to characterise" {} {FOLIS CANNOTRUN} }
    set models [folis::pdkfile libs.tech combined sky130.lib.spice]
    return [dict create name $name netlist $netlist load $load inv $inv info $info linfo $linfo \
        arcs $arcs benches [benches_of $arcs] full $full fo4 $fo4 models $models process [dict get $cd process] \
        temp [dict get $cd temp] vdd [dict get $cd vdd] corner $corner steps [dict get $opts -steps] \
        timeout [dict get $opts -timeout]]
}

# The deck (spice/deck.sp.tcl) and the measure keys it prints.
proc folis::spice::make_deck {p} {
    namespace eval ::folis::spice::deck {}
    set tpl [file join [folis::root] spice deck.sp.tcl]
    if {![file readable $tpl]} { error "deck template missing: $tpl" {} {FOLIS CANNOTRUN} }
    set code [catch {apply [list {p} "source [list $tpl]" ::folis::spice::deck] $p} res opt]
    if {$code} { return -options $opt $res }
    return $res
}
