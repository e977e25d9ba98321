# tests/bench/schematic_lib.tcl -- a Liberty for the bench's tests before
# the drawn nand3_1 and nor3_1 are on main: the characteriser
# (folis::spice::prepare + run_jobs, -full 1) on the extracted C netlist of
# cells/inv_1 and on the schematic netlists tests/cases/cells/folis__nand3_1
# and folis__nor3_1 (devices only, no parasitics), and the test-only
# folis__a21oi_t and folis__xor2_t (arcs written with `when`), written by
# folis::liberty::write. The bench (bench.tcl, liberty.tcl, cell*.tcl,
# *.sp.in) stays separate from both.
#
#   tclsh tests/bench/schematic_lib.tcl OUTDIR ?CORNER ...?
#
# writes OUTDIR/folis__CORNER.lib for each corner (default tt_025C_0v45 and
# ss_025C_0v45), at most 2 ngspice sessions at once; point the bench at it
# with FOLIS_BENCH_LIBDIR=OUTDIR. The schematic cells have no layout, so
# their area is given here: 4 unithd sites x 2.72 um (5.0048 um2), a stand-in
# number the bench does not check.
#
# STAND-IN: when folis::liberty::write refuses the multi-input cells (on
# main at ec938fb it asks one slew/load grid per output, while the
# characteriser gives each arc its own), the writer writes inv_1 alone and
# this script appends each other cell's group, from its measures dict, with
# the writer's layout (one timing and one internal_power group per arc, the
# arc's own index_1/index_2, limits by the rules the file's header states)
# and sets default_max_transition over every table. The file's first comment
# then says so. A cell the characteriser could not measure is left out (the
# bench's tests of it then fail: the cell is missing) and the script exits 1.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require folis

proc q {s} { return "\"$s\"" }
proc num {x} { return [format %.6g $x] }
proc nl {l} { return [q [join [lmap x $l {num $x}] ", "]] }

# The text of one table group.
proc table_text {kind tpl a ind} {
    set L [list "$ind$kind ($tpl) \{" "$ind    index_1 ([nl [dict get $a slews]]);" "$ind    index_2 ([nl [dict get $a loads]]);"]
    set rows [lmap r [dict get $a $kind] {nl $r}]
    lappend L "$ind    values ([join $rows ", \\\n$ind        "]);" "$ind\}"
    return [join $L \n]
}

# A cell group from measures dict M (units ns pF pJ nW, as the Liberty's).
proc cell_text {m area} {
    set arcs [dict get $m arcs]
    set L [list "" "    cell ([q [dict get $m cell]]) \{" "        area : [num $area];" \
        "        cell_leakage_power : [num [dict get $m cell_leakage]];"]
    foreach e [dict get $m leakage] {
        lappend L "        leakage_power () \{" "            related_pg_pin : [q VPWR];" \
            "            when : [q [dict get $e when]];" "            value : [num [dict get $e value]];" "        \}"
    }
    dict for {p d} [dict get $m pins] {
        if {[dict get $d direction] ne "input"} continue
        set tops [lmap a $arcs {expr {[dict get $a related] eq $p ? [tcl::mathfunc::max {*}[dict get $a slews]] : [continue]}}]
        lappend L "        pin ([q $p]) \{" "            direction : input;"
        foreach k {capacitance rise_capacitance fall_capacitance} { lappend L "            $k : [num [dict get $d $k]];" }
        lappend L "            max_transition : [num [tcl::mathfunc::min {*}$tops]];" "        \}"
    }
    dict for {p d} [dict get $m pins] {
        if {[dict get $d direction] ne "output"} continue
        set mine [lmap a $arcs {expr {[dict get $a pin] eq $p ? $a : [continue]}}]
        set ms [tcl::mathfunc::max {*}[concat {*}[lmap a $mine {dict get $a slews}]]]
        set mc [tcl::mathfunc::max {*}[concat {*}[lmap a $mine {dict get $a loads}]]]
        lappend L "        pin ([q $p]) \{" "            direction : output;" "            function : [q [dict get $d function]];" \
            "            max_transition : [num $ms];" "            max_capacitance : [num $mc];"
        foreach a $mine {
            set w [expr {[dict get $a when] eq "" ? {} : [list "                when : [q [dict get $a when]];"]}]
            lappend L "            timing () \{" "                related_pin : [q [dict get $a related]];" {*}$w \
                "                timing_sense : [dict get $a sense];" "                timing_type : [dict get $a type];"
            foreach k {cell_rise cell_fall rise_transition fall_transition} { lappend L [table_text $k folis_delay_5x5 $a "                "] }
            lappend L "            \}" "            internal_power () \{" "                related_pin : [q [dict get $a related]];" {*}$w
            foreach k {rise_power fall_power} { lappend L [table_text $k folis_power_5x5 $a "                "] }
            lappend L "            \}"
        }
        lappend L "        \}"
    }
    lappend L "    \}"
    return [join $L \n]
}

# The writer's inv_1 library TEXT with the cells of MS appended.
proc append_cells {text ms areas why} {
    set tops {}
    regexp {default_max_transition : ([^;]+);} $text -> d
    lappend tops $d
    set cells ""
    foreach m $ms {
        append cells [cell_text $m [dict get $areas [dict get $m cell]]] \n
        foreach a [dict get $m arcs] { lappend tops [tcl::mathfunc::max {*}[dict get $a slews]] }
    }
    if {![regexp -indices {\}\s*$} $text e]} { error "the writer's library does not end with '\}'" }
    set text "[string range $text 0 [expr {[lindex $e 0] - 1}]]$cells\}\n"
    regsub {default_max_transition : [^;]+;} $text "default_max_transition : [num [tcl::mathfunc::min {*}$tops]];" text
    set note "/*\n * STAND-IN (tests/bench/schematic_lib.tcl): folis::liberty::write wrote inv_1 alone and\n * refused the other cells ($why); their groups were appended by that\n * script from the characteriser's measures dicts.\n */\n"
    return "$note$text"
}

set outdir [file normalize [lindex $argv 0]]
if {$outdir eq ""} { puts stderr "usage: tclsh tests/bench/schematic_lib.tcl OUTDIR ?CORNER ...?"; exit 2 }
set corners [lrange $argv 1 end]
if {[llength $corners] == 0} { set corners {tt_025C_0v45 ss_025C_0v45} }
file mkdir $outdir

set inv [folis::cellname inv_1]
set ext [dict get [folis::extract::run $inv [file join $root cells inv_1] [file join $outdir ext]] c]
set cells [list $inv $ext {} \
    [folis::cellname nand3_1] [file join $root tests cases cells folis__nand3_1.sch.spice] {Y {!(A&B&C)}} \
    [folis::cellname nor3_1] [file join $root tests cases cells folis__nor3_1.sch.spice] {Y {!(A|B|C)}} \
    folis__a21oi_t [file join $root tests cases cells folis__a21oi_t.sch.spice] {Y {!((A&B)|C)}} \
    folis__xor2_t [file join $root tests cases cells folis__xor2_t.sch.spice] {Y {A^B}}]
set area 5.0048
set failed 0
foreach corner $corners {
    set jobs {}
    set areas {}
    foreach {name net fn} $cells {
        set o [list -full 1 -load $ext]
        if {$fn ne ""} { lappend o -function $fn; dict set areas $name $area }
        lappend jobs [folis::spice::prepare $name $net $corner [file join $outdir char $corner $name] {*}$o]
    }
    set ms {}
    foreach j $jobs r [folis::spice::run_jobs $jobs 2] {
        if {[lindex $r 0] ne "ok"} {
            puts stderr "characterise [dict get $j log]: [lindex $r 0]: [lindex $r end]"
            incr failed
            continue
        }
        lappend ms [lindex $r 1]
    }
    set f [file join $outdir folis__$corner.lib]
    if {[catch {folis::liberty::write $f $corner $ms -area $areas} err]} {
        puts stderr "folis::liberty::write refused: $err"
        set invm [lsearch -inline -exact -index 1 [lmap m $ms {list $m [dict get $m cell]}] $inv]
        if {$invm eq ""} { puts stderr "no inv_1 measures at $corner"; exit 1 }
        folis::liberty::write $f $corner [list [lindex $invm 0]]
        set rest [lmap m $ms {expr {[dict get $m cell] eq $inv ? [continue] : $m}}]
        folis::writefile $f [append_cells [folis::readfile $f] $rest $areas [string range $err 0 160]]
    }
    puts "wrote $f with [join [lmap m $ms {dict get $m cell}] {, }]"
}
exit [expr {$failed ? 1 : 0}]
