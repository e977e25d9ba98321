# block_flow.tcl -- the steps of the block's flow (Folis library
# specification, §10): synthesis (Yosys), place and route with SPEF per
# corner (OpenROAD), the GDS merge and DRC (Magic), LVS (Netgen). Each
# returns a gate result; block.tcl runs them in order (main). A module of
# the folis package, loaded before block.tcl.

namespace eval folis::block {}

# ---- synth ---------------------------------------------------------------

# Instances of a structural Verilog netlist: a dict master -> count.
# Anything but declarations, instances and their connections is an error.
proc folis::block::netlist_cells {file} {
    set t [folis::readfile $file]
    regsub -all {/\*.*?\*/} $t {} t
    regsub -all {//[^\n]*} $t {} t
    set counts {}
    set modules 0
    foreach stmt [split $t ";"] {
        set s [string trim [regsub -all {\s+} $stmt { }]]
        if {$s eq "" || $s eq "endmodule"} continue
        regsub {^endmodule\s*} $s {} s
        if {$s eq ""} continue
        if {[regexp {^module } $s]} { incr modules; continue }
        if {[regexp {^(input|output|inout|wire)\M} $s]} continue
        if {[regexp {^assign\M} $s]} {
            error "$file: an assign statement, not a cell: $s" {} {FOLIS CANNOTRUN}
        }
        if {[regexp {^(\\?[A-Za-z_][A-Za-z0-9_$]*) (\\\S+ |[A-Za-z_][A-Za-z0-9_$]* ?)\(.*\)$} $s -> master inst]} {
            dict incr counts $master
            continue
        }
        error "$file: statement not understood: [string range $s 0 120]" {} {FOLIS CANNOTRUN}
    }
    if {$modules != 1} { error "$file: $modules modules, want 1" {} {FOLIS CANNOTRUN} }
    return $counts
}

# The synth verdict: the netlist holds exactly the design's cells.
proc folis::block::check_cells {file want} {
    if {[catch {netlist_cells $file} counts opt]} {
        return [folis::result synth cannot-run $counts]
    }
    set why {}
    dict for {m n} $want {
        set got [expr {[dict exists $counts $m] ? [dict get $counts $m] : 0}]
        if {$got != $n} { lappend why "$got $m, want $n" }
    }
    dict for {m n} $counts {
        if {![dict exists $want $m]} { lappend why "$n $m, a cell the design does not use" }
    }
    if {[llength $why]} {
        return [folis::result synth fail "netlist $file: [join $why {; }]"]
    }
    set desc [join [lmap {m n} $want {set x "$n $m"}] {, }]
    return [folis::result synth pass "$desc, no other cell" netlist $file]
}

proc folis::block::synth {d lib out} {
    folis::gate synth {
        set net [file join $out [dict get $d top].syn.v]
        set stat [file join $out [dict get $d top].stat.txt]
        file delete -force $net $stat
        set logic [liberty_logic_cells $lib]
        foreach m [dict keys [dict get $d cells]] {
            if {$m ni $logic} { error "$lib has no cell $m with a function" {} {FOLIS CANNOTRUN} }
        }
        set map [dict get $d map]
        if {$map eq "inv"} { inv_map_check $lib }
        set text [folis::run [file join $out synth.log] \
            [list [folis::tool yosys] -q -c [file join [folis::root] block synth.tcl]] \
            -env [dict create FOLIS_RTL [dict get $d rtl] FOLIS_TOP [dict get $d top] \
                FOLIS_LIB $lib FOLIS_NETLIST $net FOLIS_STAT $stat FOLIS_MAP $map \
                TMPDIR /tmp TERM [expr {[info exists ::env(TERM)] && $::env(TERM) ne "" ? $::env(TERM) : "dumb"}]]]
        folis::require_sentinel $text synth [file join $out synth.log]
        dict merge [check_cells $net [dict get $d cells]] [dict create map $map]
    }
}

# ---- pnr -----------------------------------------------------------------

# SCRIPT: the OpenROAD script (block/openroad.tcl unless given); the
# timing netlist's script, timing_netlist.tcl, is taken from SCRIPT's folder.
proc folis::block::pnr {d lib lefs out {script ""}} {
    if {$script eq ""} { set script [file join [folis::root] block openroad.tcl] }
    folis::gate pnr {
        set top [dict get $d top]
        set outs [list $top.def $top.pg.v $top.full.v $top.route.drc]
        set rcx {}
        dict for {c p} [corner_rc] {
            lassign $p rc rules
            if {![file readable $rules]} { error "kit RC rules missing: $rules" {} {FOLIS CANNOTRUN} }
            lappend rcx $c $rules
            lappend outs $top.$c.spef
        }
        set stav [file join $out $top.sta.v]
        foreach f $outs { file delete -force [file join $out $f] }
        file delete -force $stav
        set hd [file join libs.ref sky130_fd_sc_hd]
        set log [file join $out openroad.log]
        set openroad [folis::tool openroad]
        set tlef [folis::pdkfile {*}$hd techlef sky130_fd_sc_hd__nom.tlef]
        set taplef [folis::pdkfile {*}$hd lef sky130_fd_sc_hd.lef]
        set tap [folis::spec tap_cell]
        set fill [folis::cellname [dict get $d fill]]
        set text [folis::run $log \
            [list $openroad -no_init -no_splash -threads 2 -exit $script] \
            -env [dict create FOLIS_TOP $top FOLIS_NETLIST [file join $out $top.syn.v] \
                FOLIS_TLEF $tlef FOLIS_TAPLEF $taplef \
                FOLIS_LEFS $lefs FOLIS_LIB $lib FOLIS_SDC [lindex [dict get $d sdc] 0] \
                FOLIS_TAP $tap FOLIS_FILL $fill \
                FOLIS_DIE [dict get $d die] FOLIS_CORE [dict get $d core] \
                FOLIS_TRACKS [tracks] FOLIS_RCX $rcx FOLIS_OUT $out]]
        folis::require_sentinel $text openroad $log
        foreach f $outs {
            if {![file exists [file join $out $f]]} { error "OpenROAD did not write [file join $out $f]" {} {FOLIS CANNOTRUN} }
        }
        # The timing netlist, signal ports only, from the DEF.
        set tlog [file join $out timing_netlist.log]
        set ttext [folis::run $tlog \
            [list $openroad -no_init -no_splash -exit [file join [file dirname $script] timing_netlist.tcl]] \
            -env [dict create FOLIS_TOP $top FOLIS_TLEF $tlef FOLIS_TAPLEF $taplef FOLIS_LEFS $lefs \
                FOLIS_LIB $lib FOLIS_DEF [file join $out $top.def] FOLIS_TAP $tap FOLIS_FILL $fill FOLIS_OUT $stav]]
        folis::require_sentinel $ttext timingnet $tlog
        if {![file exists $stav]} { error "OpenROAD did not write $stav (log $tlog)" {} {FOLIS CANNOTRUN} }
        dict for {c p} [corner_rc] {
            set s [file join $out $top.$c.spef]
            if {![regexp -line {^\*D_NET } [folis::readfile $s]]} {
                error "$s holds no *D_NET: no parasitics" {} {FOLIS CANNOTRUN}
            }
        }
        set r [placed_verdict $text [dict get $d cells] [list [folis::spec tap_cell] [folis::cellname [dict get $d fill]]]]
        if {[dict get $r status] ne "pass"} { return $r }
        set placed [dict get $r reason]
        set r [route_verdict $log [file join $out $top.route.drc]]
        if {[dict get $r status] ne "pass"} { return $r }
        set routed [dict get $r reason]
        set r [spef_rules_verdict $text [corner_rc]]
        if {[dict get $r status] eq "pass"} {
            dict set r reason "$routed; $placed; [dict get $r reason]"
        }
        set r
    }
}

# ---- merge and drc -------------------------------------------------------

proc folis::block::merge {d def gdslist out} {
    folis::gate merge {
        set top [dict get $d top]
        foreach f [concat $gdslist [list $def]] {
            if {![file readable $f]} {
                error "merge input missing: $f (the views and pnr steps write it; rerun the block)" {} {FOLIS CANNOTRUN}
            }
        }
        set gds [file join $out $top.gds]
        file delete -force $gds
        magic merge.tcl [file join $out merge.log] [dict create FOLIS_TOP $top FOLIS_DEF $def \
            FOLIS_GDS $gdslist FOLIS_OUT $gds \
            FOLIS_TLEF [folis::pdkfile libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]] merge
        if {![file exists $gds] || [file size $gds] < 1000} {
            error "merged GDS $gds missing or too small to hold the block" {} {FOLIS CANNOTRUN}
        }
        folis::result merge pass "wrote $gds ([file size $gds] bytes)" gds $gds
    }
}

proc folis::block::drc {top gds out} {
    folis::gate drc {
        set report [file join $out $top.drc.rpt]
        file delete -force $report
        magic drc.tcl [file join $out drc.log] [dict create FOLIS_TOP $top FOLIS_GDSFILE $gds \
            FOLIS_STYLE [folis::spec drc_style] FOLIS_REPORT $report] blockdrc
        drc_parse $report
    }
}

# ---- lvs -----------------------------------------------------------------

# Extracts the merged GDS (Magic) and compares it with the reference
# Verilog netlist over the cells' CDLs (Netgen). SCRIPT: the Netgen
# script (block/lvs.tcl unless given).
proc folis::block::lvs {top gds verilog cdls out {script ""}} {
    package require json
    if {$script eq ""} { set script [file join [folis::root] block lvs.tcl] }
    folis::gate lvs {
        set netgen [folis::tool netgen]
        set lay [file join $out $top.lvs.spice]
        set report [file join $out $top.lvs.rpt]
        set json [file join $out $top.lvs.json]
        file delete -force $lay $report $json
        magic extract.tcl [file join $out extract.log] [dict create FOLIS_TOP $top \
            FOLIS_GDSFILE $gds FOLIS_OUTDIR $out] blockext
        set t [folis::readfile $lay]
        if {![regexp -line "^\\.subckt [string map {. \\.} $top]( |\$)" $t] || ![regexp -line {^X} $t]} {
            error "extraction: $lay has no .subckt $top line or no device" {} {FOLIS CANNOTRUN}
        }
        set log [file join $out lvs.log]
        set text [folis::run $log [list $netgen -batch source $script] \
            -env [dict create FOLIS_LAYOUT $lay FOLIS_VERILOG $verilog FOLIS_CDLS $cdls FOLIS_TOP $top \
                FOLIS_SETUP [folis::pdkfile libs.tech netgen $::env(PDK)_setup.tcl] FOLIS_REPORT $report]]
        folis::require_sentinel $text blocklvs $log
        lvs_verdict $top $report $json
    }
}
