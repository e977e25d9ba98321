# liberty_check.tcl -- the Liberty gate (Folis library specification, §6):
# OpenSTA and Yosys read the file, then contents (liberty_contents.tcl)
# reads it for the §6 items. Part of the Liberty view (liberty.tcl lists the
# parts).

namespace eval folis::liberty {}

# The Liberty gate. Reads FILE with OpenSTA (read_liberty) and with Yosys
# (the three parts below), then reads it with this module's reader for the
# contents of the Folis library specification, §6 (contents). Any line of
# either tool's log with "warning" or "error" in it (the file's and OUTDIR's
# paths masked) fails the gate, as does a cell count of OpenSTA other than
# the file's, a file this module cannot read, or a missing §6 item; a
# missing tool, a missing file, a log without its closing line, or a
# library whose slew index cannot be judged at FO1 (no folis__inv_1, an FO1
# load outside the tables: liberty_slew.tcl) is could-not-run. Returns folis::result liberty pass|fail|cannot-run with
# sta_log, yosys_log and mapped (1 when abc mapping ran). Logs go to
# OUTDIR (default: the run folder's liberty-check/NAME).
# The steps: OpenSTA's read (check_sta), the Yosys files and script
# (yosys_files, yosys_script) and its run (check_yosys), the verdict
# (check_verdict).
proc folis::liberty::check {file {outdir ""}} {
    folis::gate liberty {
        if {![file readable $file]} {
            error "Liberty file missing: $file" {} {FOLIS CANNOTRUN}
        }
        set file [file normalize $file]
        if {$outdir eq ""} {
            set outdir [folis::rundir liberty-check [file rootname [file tail $file]]]
        }
        file mkdir $outdir
        set outdir [file normalize $outdir]
        set sta [folis::tool sta]
        set yosys [folis::tool yosys]
        lassign [check_sta $sta $file $outdir] t1 stalog
        set perr ""
        if {[catch {parse $file} lib]} { set perr $lib; set lib {} }
        set y [check_yosys $yosys $file $outdir $lib $perr]
        check_verdict $file $lib $perr [dict create t $t1 log $stalog] $y $outdir
    }
}

# OpenSTA: the read's error is printed, then the cell count and the closing
# line. Returns {LOGTEXT LOG}.
proc folis::liberty::check_sta {sta file outdir} {
    set script [file join $outdir sta_read.tcl]
    set stalog [file join $outdir sta_read.log]
    folis::writefile $script [string map [list @FILE@ [list $file] @END@ [folis::sentinel liberty-sta]] {
if {[catch {read_liberty @FILE@} err]} {
    puts "Error: read_liberty: $err"
} else {
    puts "FOLIS-CELLS [llength [get_lib_cells -quiet */*]]"
}
puts "@END@"
}]
    file delete -force $stalog
    set t1 [folis::run $stalog [list $sta -no_init -no_splash -exit $script] -timeout 300]
    folis::require_sentinel $t1 liberty-sta $stalog
    return [list $t1 $stalog]
}

# Yosys, in three parts. 1: read the library as black boxes and
# instantiate every cell by its pin names (hierarchy -check stops on an
# unknown pin). 2: map y = ~a with abc onto the library and require that
# only library cells remain. ABC refused libraries of one and two cell
# classes ("Library with only 2 cell classes cannot be used"), and with
# three classes but no buffer its &nf mapper stopped with status B and its
# map mapper warned "cannot detect the buffer gate"; so part 2 runs when the
# file holds three or more distinct functions, one of them a buffer, and the
# result says whether it ran (key mapped). The abc script is Yosys's default
# without its sequential steps (scorr warns "The network is
# combinational"). 3: read the library again with its functions as logic
# and prove with sat that each cell equals its function as this module
# reads it (parse, folis::bool::verilog). Without a parsed LIB (PERR, the
# reader's error) only the library is read. Returns {t LOGTEXT log LOG map
# 0|1 classes {..}}.
proc folis::liberty::check_yosys {yosys file outdir lib perr} {
    set ys [file join $outdir yosys_read.ys]
    set ylog [file join $outdir yosys_read.log]
    set ytext "read_liberty -lib [list $file]\n"
    set map 0
    set classes {}
    if {$perr eq ""} {
        lassign [yosys_files $lib $outdir] v mapv refv classes proofs
        set map [expr {[llength $classes] >= 3 && [list 1 [list {0 1}]] in $classes}]
        append ytext [yosys_script $file $v $mapv $refv $map $proofs]
    }
    append ytext "log [folis::sentinel liberty-yosys]\n"
    folis::writefile $ys $ytext
    file delete -force $ylog
    # Yosys's own temporary files (ABC, its Liberty cache) in OUTDIR.
    file delete -force [file join $outdir tmp]
    file mkdir [file join $outdir tmp]
    set t2 [folis::run $ylog [list $yosys -s $ys] -timeout 300 -env [list TMPDIR [file join $outdir tmp]]]
    return [dict create t $t2 log $ylog map $map classes $classes]
}

# The Verilog files Yosys reads: every cell instantiated by its pin names
# (folis_cells.v), y = ~a (folis_check.v), each cell's function as a
# reference module (folis_ref.v). Returns {V MAPV REFV CLASSES PROOFS}:
# CLASSES the distinct {input count, truth tables}, PROOFS the cells.
proc folis::liberty::yosys_files {lib outdir} {
    set v [file join $outdir folis_cells.v]
    set mapv [file join $outdir folis_check.v]
    set refv [file join $outdir folis_ref.v]
    set vt "module folis_cells ();\n"
    set rt ""
    set k 0
    set proofs {}
    set classes {}
    dict for {c cd} [dict get $lib cells] {
        set ins {}; set outs {}
        dict for {p pd} [dict get $cd pins] {
            if {[dict exists $pd direction] && [dict get $pd direction] eq "output"} { lappend outs $p } else { lappend ins $p }
        }
        set pins [lsort [concat $ins $outs]]
        foreach p $pins { append vt "  wire n${k}_$p;\n" }
        append vt "  $c u$k ([join [lmap p $pins {format ".%s(n%d_%s)" $p $k $p}] {, }]);\n"
        set ports [concat [lmap p $ins {set x "input $p"}] [lmap p $outs {set x "output $p"}]]
        append rt "module folis_ref_$c ([join $ports {, }]);\n"
        set tt {}
        foreach o $outs {
            if {![dict exists $cd pins $o function]} continue
            set ast [folis::bool::parse [dict get $cd pins $o function]]
            append rt "  assign $o = [folis::bool::verilog $ast];\n"
            lappend tt [lmap vv [folis::bool::vectors $ins] {folis::bool::eval $ast $vv}]
        }
        append rt "endmodule\n"
        lappend classes [list [llength $ins] $tt]
        lappend proofs $c
        incr k
    }
    append vt "endmodule\n"
    folis::writefile $v $vt
    folis::writefile $mapv "module folis_check (input a, output y);\n  assign y = ~a;\nendmodule\n"
    folis::writefile $refv $rt
    return [list $v $mapv $refv [lsort -unique $classes] $proofs]
}

# The Yosys script's three parts (check_yosys) after the first read.
proc folis::liberty::yosys_script {file v mapv refv map proofs} {
    set ytext "read_verilog [list $v]\nhierarchy -check -top folis_cells\n"
    if {$map} {
        append ytext "design -reset\nread_liberty -lib [list $file]\nread_verilog [list $mapv]\n"
        append ytext "hierarchy -check -top folis_check\nproc\nopt\ntechmap\nopt\n"
        append ytext "abc -liberty [list $file] -script +strash;&get,-n;&dch,-f;&nf;&put\nopt_clean\n"
        append ytext "select -assert-none folis_check/t:\$*\nselect -assert-min 1 folis_check/t:*\n"
        append ytext "stat\n"
    }
    append ytext "design -reset\nread_liberty [list $file]\nread_verilog [list $refv]\n"
    foreach c $proofs {
        append ytext "miter -equiv -flatten -make_assert $c folis_ref_$c folis_miter_$c\n"
        append ytext "sat -verify -prove-asserts folis_miter_$c\n"
        append ytext "log FOLIS-PROVED $c\n"
    }
    return $ytext
}

# The verdict from OpenSTA's run S and Yosys's run Y ({t LOGTEXT log LOG
# ...}), the reader's error PERR and the contents.
proc folis::liberty::check_verdict {file lib perr s y outdir} {
    set stalog [dict get $s log]
    set ylog [dict get $y log]
    set t1 [dict get $s t]
    set t2 [dict get $y t]
    set bad {}
    foreach {tool t log} [list OpenSTA $t1 $stalog Yosys $t2 $ylog] {
        foreach l [split [string map [list $file FILE $outdir OUTDIR] $t] \n] {
            if {[regexp -nocase {warning|error} $l]} { lappend bad "$tool: [string trim $l] (log $log)" }
        }
    }
    if {[llength $bad]} {
        return [folis::result liberty fail [lindex $bad 0] problems $bad sta_log $stalog yosys_log $ylog]
    }
    folis::require_sentinel $t2 liberty-yosys $ylog
    if {![regexp -line {^FOLIS-CELLS (\d+)$} $t1 -> nsta]} {
        error "OpenSTA log $stalog has no cell count line" {} {FOLIS CANNOTRUN}
    }
    if {$perr ne ""} {
        return [folis::result liberty fail "the Folis reader: $perr" sta_log $stalog yosys_log $ylog]
    }
    if {[catch {contents $file} cprobs copt]} {
        if {[lrange [dict get $copt -errorcode] 0 1] eq {FOLIS CANNOTRUN}} {
            error "the Folis reader: $cprobs" {} {FOLIS CANNOTRUN}
        }
        return [folis::result liberty fail "the Folis reader: $cprobs" sta_log $stalog yosys_log $ylog]
    }
    if {[llength $cprobs]} {
        return [folis::result liberty fail "Folis library specification, §6 contents: [lindex $cprobs 0]" \
            problems $cprobs sta_log $stalog yosys_log $ylog]
    }
    set ncells [dict size [dict get $lib cells]]
    if {$nsta != $ncells || $ncells == 0} {
        return [folis::result liberty fail "OpenSTA read $nsta cells; $file has $ncells cells" \
            sta_log $stalog yosys_log $ylog]
    }
    set map [dict get $y map]
    set classes [dict get $y classes]
    if {$map && (![regexp -line {^\s+(\d+)\s+cells\s*$} $t2 -> ny] || $ny < 1)} {
        error "Yosys log $ylog has no cell count in its stat" {} {FOLIS CANNOTRUN}
    }
    set proved [lmap {- c} [regexp -all -inline -line {^FOLIS-PROVED (\S+)$} $t2] {set c}]
    if {[lsort $proved] ne [lsort [dict keys [dict get $lib cells]]]} {
        error "Yosys log $ylog proves [llength $proved] of $ncells cells" {} {FOLIS CANNOTRUN}
    }
    set how [expr {$map ? "abc mapped ~a onto the library" :
        "abc mapping not run: the library has [llength $classes] cell classes[expr {[list 1 [list {0 1}]] in $classes ? {} : { and no buffer}}], ABC needs three and a buffer"}]
    folis::result liberty pass "read by OpenSTA ($nsta cells) and Yosys ($ncells cells by pin name, each equal to its function; $how) without a warning" \
        sta_log $stalog yosys_log $ylog mapped $map
}
