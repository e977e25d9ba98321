# block.tcl -- `tclsh folis.tcl block`: the tiny block through every check
# (Folis library specification, §10; a small form of checker8 built from
# folis__inv_1, folis__fill_1 and the kit's tap).
#
# Steps, each read from its own report and closing sentinel line:
#   liberty  the Folis Liberty of each timing corner (the build's run/views/,
#            else the committed views/lib/); a stand-in Liberty is refused
#   views    the Folis cells' LEF and GDS, from their .mag (Magic)
#   synth    Yosys to the Folis Liberty (for the inv map, the Liberty's
#            folis__inv_1 must be !A); the netlist's cells are counted
#   pnr      OpenROAD: floorplan, taps, power grid, pins, placement, routing
#            (0 violations), fill, DEF, netlists, SPEF at each corner's RC
#            (the RC rules OpenROAD's log says it read for each SPEF must be
#            corner_rc's); then the timing netlist, signal ports only, from
#            the DEF (block/timing_netlist.tcl)
#   merge    Magic: the block GDS from the DEF and the cells' GDS
#   drc      Magic drc(full) on the merged GDS: 0 errors, each one listed
#   lvs      Magic extraction of the merged GDS against the OpenROAD netlist
#            with power pins, over the cells' CDLs (Netgen)
#   sta-C    OpenSTA at library corner C with the SPEF of C's RC rules:
#            every driver annotated from the SPEF, no unconstrained endpoint
#            (check_setup), setup met (worst slack >= 0), no limit violated
# main first empties the block's run folder (run/block/tiny/, that folder
# only), then prints one line per step (step, status, reason), then where
# the DEF, GDS and reports are, and returns 0 when every step passed, 1
# when any failed, 2 when any could not run. Each step's start and end,
# with its time, go to stderr ("[block] STEP ..." / "... done in T s").

namespace eval folis::block {}

# The steps of the flow are in block_flow.tcl, the readers of their reports
# in block_verdicts.tcl, the STA step in block_sta.tcl.

# The design: its sources and what its synthesised netlist must hold.
# map: how Yosys maps the logic (block/synth.tcl): "abc" is abc -liberty;
# "inv" maps Yosys's inverters to folis__inv_1 (block/inv_map.v). The tiny
# block is built from folis__inv_1 alone, and ABC refuses a library of
# fewer than three cell classes ("Library with only 2 cell classes cannot be
# used", seen with Yosys 0.69), so tiny uses "inv".
proc folis::block::design {} {
    set r [folis::root]
    return [dict create \
        top tiny \
        rtl [file join $r block tiny tiny.v] \
        sdc [list [file join $r block tiny tiny.sdc] [file join $r block signoff.sdc]] \
        cells {folis__inv_1 8} \
        map inv \
        folis_cells {inv_1 fill_1} \
        fill fill_1 \
        outputs 4 \
        die {0 0 30 30} \
        core {4.6 5.44 25.3 24.48}]
}

# The rows of the unmet list (Folis library specification, §11) that the
# block prints: its block_repair row (the repair steps, waiting for buf_2),
# with the verdict the unmet list gives it (folis::unmet::verdict: a row
# clears only on recorded passes of the tests that prove it, never on a file
# existing, block/repair.tcl included). Returns {} when the row clears, else
# one line "block_repair: WHAT (SECTION): WHY".
proc folis::block::unmet {} {
    set root [folis::root]
    set run [folis::rundir]
    set ctx [folis::unmet::read_results [file join $run tests results.txt]]
    foreach r [folis::unmet::table $root] {
        if {[dict get $r key] ne "block_repair"} continue
        set why [folis::unmet::verdict $r $ctx $root $run]
        if {$why eq ""} { return {} }
        return [list "block_repair: [dict get $r what] ([dict get $r sec]): $why"]
    }
    error "the unmet list has no block_repair row (lib/folis/unmet_rows.tcl): the block cannot say whether its repair steps are unmet; restore the row" \
        {} {FOLIS CANNOTRUN}
}

# The Liberty corners of §4 (use "timing") and, for each, the file that
# main reads: run/views/lib/, run/views/, then the committed views/lib/.
proc folis::block::liberty_candidates {corner} {
    set f "[folis::spec library]__$corner.lib"
    return [list [folis::rundir views lib $f] [folis::rundir views $f] \
                 [file join [folis::root] views lib $f]]
}

# The first of the candidates that exists. A Liberty that carries the
# stand-in header ("STAND-IN Liberty", as tests/test_block.tcl's guessed
# numbers say of themselves) is refused, never timed.
proc folis::block::liberty {corner} {
    set tried [liberty_candidates $corner]
    foreach f $tried {
        if {[file readable $f]} {
            if {[standin $f]} {
                error "$f carries the stand-in header (guessed numbers, not a Folis Liberty): refused" \
                    {} {FOLIS CANNOTRUN}
            }
            # A Liberty of the run folder is taken only from a published
            # set that agrees with its manifest (publish.tcl).
            if {[string match [folis::rundir]/* $f]} { folis::publish::check }
            return $f
        }
    }
    error "the Folis Liberty of corner $corner is missing: none of [join $tried {, }] exists" \
        {} {FOLIS CANNOTRUN}
}

# 1 when FILE says anywhere that it is a stand-in Liberty (any case).
proc folis::block::standin {file} {
    return [regexp -nocase {stand-in\s+liberty} [folis::readfile $file]]
}

# Cells of a Liberty file that have a pin with a function.
proc folis::block::liberty_logic_cells {file} {
    set t [folis::readfile $file]
    set out {}
    set parts [regexp -all -inline -indices {\ncell\s*\(|\n\s+cell\s*\(} $t]
    set starts [lmap p $parts {lindex $p 0}]
    lappend starts [string length $t]
    for {set i 0} {$i < [llength $starts] - 1} {incr i} {
        set chunk [string range $t [lindex $starts $i] [expr {[lindex $starts $i+1] - 1}]]
        if {[regexp {cell\s*\(\s*"?([^")\s]+)"?\s*\)} $chunk -> name] && [regexp {\mfunction\s*:} $chunk]} {
            lappend out $name
        }
    }
    return $out
}

# The "inv" map (block/inv_map.v) puts folis__inv_1 (.A, .Y) where Yosys
# has an inverter. The Liberty's folis__inv_1 must have input pin A and
# output pin Y whose function (folis::bool::parse) reads A alone
# and is 1 at A=0, 0 at A=1. Anything else is a could-not-run error naming
# the file.
proc folis::block::inv_map_check {lib} {
    set cell [folis::cellname inv_1]
    if {[catch {folis::liberty::parse $lib} l]} { error "$lib: $l" {} {FOLIS CANNOTRUN} }
    if {![dict exists $l cells $cell]} { error "$lib has no cell $cell (the inv map's cell)" {} {FOLIS CANNOTRUN} }
    set pins [dict get $l cells $cell pins]
    foreach {p dir} {A input Y output} {
        if {![dict exists $pins $p direction] || [dict get $pins $p direction] ne $dir} {
            error "$lib: $cell has no $dir pin $p (inv_map.v connects .A and .Y)" {} {FOLIS CANNOTRUN}
        }
    }
    if {![dict exists $pins Y function]} { error "$lib: $cell pin Y has no function" {} {FOLIS CANNOTRUN} }
    set f [dict get $pins Y function]
    if {[catch {folis::bool::parse $f} ast]} {
        error "$lib: $cell pin Y function \"$f\" not understood: $ast" {} {FOLIS CANNOTRUN}
    }
    if {[folis::bool::vars $ast] ne "A" || [folis::bool::eval $ast {A 0}] != 1
            || [folis::bool::eval $ast {A 1}] != 0} {
        error "$lib: $cell pin Y function is \"$f\", not !A: the inv map would put it where Yosys has an inverter" \
            {} {FOLIS CANNOTRUN}
    }
    return $f
}

# Corner -> {rc rules-file}: §10's corner and RC pairs (values corner_rc
# and rc_rules), the rules under the kit's libs.tech/openlane.
proc folis::block::corner_rc {} {
    set out {}
    foreach c [folis::corners timing] {
        set rc [folis::spec corner_rc $c]
        set rules [folis::spec rc_rules $rc]
        dict set out $c [list $rc [file join [folis::pdk] libs.tech openlane $rules]]
    }
    return $out
}

# The kit's routing tracks: "layer xoff xpitch yoff ypitch ..." read from
# libs.tech/openlane/sky130_fd_sc_hd/tracks.info (lines "LAYER X|Y OFF PITCH").
proc folis::block::tracks {} {
    set f [folis::pdkfile libs.tech openlane sky130_fd_sc_hd tracks.info]
    set d {}
    set layers {}
    foreach l [split [folis::readfile $f] \n] {
        set l [string trim $l]
        if {$l eq ""} continue
        if {![regexp {^(\S+)\s+([XY])\s+([0-9.]+)\s+([0-9.]+)$} $l -> layer xy off pitch]} {
            error "$f: line not understood: $l" {} {FOLIS CANNOTRUN}
        }
        if {$layer ni $layers} { lappend layers $layer }
        dict set d $layer $xy [list $off $pitch]
    }
    set out {}
    foreach layer $layers {
        foreach xy {X Y} {
            if {![dict exists $d $layer $xy]} { error "$f: layer $layer has no $xy line" {} {FOLIS CANNOTRUN} }
        }
        lappend out $layer {*}[dict get $d $layer X] {*}[dict get $d $layer Y]
    }
    if {[llength $out] == 0} { error "$f holds no track" {} {FOLIS CANNOTRUN} }
    return $out
}

# Runs a script of block/ (Magic) with the kit's rc file; checks its sentinel.
proc folis::block::magic {script log vars sentinel} {
    set rc [folis::pdkfile libs.tech magic $::env(PDK).magicrc]
    set m [folis::tool magic]
    set s [file join [folis::root] block $script]
    if {![file readable $s]} { error "Magic script missing: $s" {} {FOLIS CANNOTRUN} }
    set text [folis::run $log [list $m -dnull -noconsole -rcfile $rc $s] -env $vars]
    folis::require_sentinel $text $sentinel $log
    return $text
}

# ---- main ----------------------------------------------------------------

# Runs BODY (a step of the block; its value a gate result) and prints to
# stderr a line when it starts and one when it ends, with its time:
#   [block] STEP ...
#   [block] STEP done in 3.2 s (STATUS)
# A step that raises an error prints "stopped after" and passes the error on.
proc folis::block::step {name body} {
    catch {uplevel 1 [list folis::step "\[block\] $name" $body]} res opt
    return -options $opt $res
}

# The Folis cells' LEF and GDS into OUT.
proc folis::block::views {d out} {
    folis::gate views {
        set lefs {}
        set gds {}
        set cdls {}
        foreach c [dict get $d folis_cells] {
            set src [folis::cell_sources $c]
            set name [dict get $src name]
            set lef [folis::lef::write $name [dict get $src dir] $out]
            set lt [folis::readfile $lef]
            if {![regexp -line {^\s*SITE unithd ;} $lt]} {
                error "$lef has no SITE unithd (tapcell needs it)" {} {FOLIS CANNOTRUN}
            }
            lappend lefs $lef
            lappend gds [folis::extract::gds $name [dict get $src dir] $out]
            if {$c ne [dict get $d fill]} { lappend cdls [dict get $src cdl] }
        }
        folis::result views pass "LEF and GDS of [join [dict get $d folis_cells] {, }]" \
            lefs $lefs gds $gds cdls $cdls
    }
}

# Empties the block's run folder OUT (that folder only) before a run, so
# that no step and no test reads a file of an earlier run; returns OUT.
# Refused (could not run) when OUT is or holds the project's root or one of
# the design's sources (FOLIS_RUN set to the tree).
proc folis::block::clear_out {d out} {
    set out [file normalize $out]
    set r [folis::root]
    foreach k [concat [list $r [file join $r block]] [dict get $d rtl] [dict get $d sdc]] {
        set k [file normalize $k]
        if {$k eq $out || [string equal -length [string length $out/] $out/ $k]} {
            error "the block's run folder $out holds $k: not cleared, not run (set FOLIS_RUN to a run folder)" \
                {} {FOLIS CANNOTRUN}
        }
    }
    file delete -force $out
    file mkdir $out
    return $out
}

proc folis::block::main {args} {
    if {[llength $args] != 0} { folis::usage_error "block takes no arguments" }
    set d [design]
    set top [dict get $d top]
    set out [clear_out $d [folis::rundir block $top]]
    set results {}
    set libs {}
    foreach c [folis::corners timing] {
        set r [folis::gate liberty-$c {
            set f [liberty $c]
            folis::result liberty-$c pass $f file $f
        }]
        lappend results $r
        if {[dict get $r status] eq "pass"} { dict set libs $c [dict get $r file] }
    }
    set ttc [lindex [folis::corners timing] 0]
    set steps {views synth pnr merge drc lvs}
    foreach c [folis::corners timing] { lappend steps sta-$c }
    set ok [dict create]
    # A step whose inputs did not pass is could-not-run, naming them.
    set t0 [clock milliseconds]
    set r [step views { views $d [file join $out views] }]
    lappend results $r
    if {[dict get $r status] eq "pass"} { dict set ok views $r }
    foreach step [lrange $steps 1 end] {
        switch -glob -- $step {
            synth { set deps [list views liberty-$ttc] }
            pnr   { set deps [list synth] }
            merge { set deps [list pnr] }
            drc   { set deps [list merge] }
            lvs   { set deps [list merge] }
            sta-* { set deps [list pnr liberty-[string range $step 4 end]] }
        }
        set missing {}
        foreach s $deps {
            if {[string match liberty-* $s]} {
                if {![dict exists $libs [string range $s 8 end]]} { lappend missing $s }
            } elseif {![dict exists $ok $s]} { lappend missing $s }
        }
        if {[llength $missing]} {
            set r [folis::result $step cannot-run "needs [join $missing {, }], which did not pass"]
            lappend results $r
            continue
        }
        set v [dict get $ok views]
        set r [step $step { switch -glob -- $step {
            synth { synth $d [dict get $libs $ttc] [file join $out pnr] }
            pnr   { pnr $d [dict get $libs $ttc] [dict get $v lefs] [file join $out pnr] }
            merge { merge $d [file join $out pnr $top.def] [dict get $v gds] [file join $out gds] }
            drc   { drc $top [file join $out gds $top.gds] [file join $out drc] }
            lvs   { lvs $top [file join $out gds $top.gds] [file join $out pnr $top.pg.v] [dict get $v cdls] [file join $out lvs] }
            sta-* {
                set c [string range $step 4 end]
                sta $d $c [dict get $libs $c] [file join $out pnr $top.sta.v] \
                    [file join $out pnr $top.$c.spef] [file join $out sta]
            }
        } }]
        lappend results $r
        if {[dict get $r status] eq "pass"} { dict set ok $step $r }
    }
    set worst [folis::print_results $results 18]
    if {[catch {unmet} us]} { set us [list "the unmet list could not be read: $us"] }
    foreach u $us { puts [format "%-18s %-10s %s" unmet listed $u] }
    puts stderr [format "\[block\] all steps in %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # Where the outputs are: the DEF, the merged GDS, the DRC, LVS and STA
    # reports, and the block's folder (one folder per step, each with its
    # log); one not written by this run is marked so.
    foreach {what f} [list \
        def      [file join $out pnr $top.def] \
        gds      [file join $out gds $top.gds] \
        drc      [file join $out drc $top.drc.rpt] \
        lvs      [file join $out lvs $top.lvs.rpt] \
        sta      [file join $out sta] \
        folder   $out] {
        set there [expr {[file exists $f] ? "" : " (not written)"}]
        puts [format "%-18s %-10s %s%s" $what at $f $there]
    }
    return $worst
}
