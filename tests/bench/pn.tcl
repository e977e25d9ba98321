# tests/bench/pn.tcl -- Lab 1's P/N sweep report (reports/lab1_pn_sweep.md)
# against the separate bench (Folis library specification, §6: every
# reported figure is checked by a bench that shares no code with what made
# it). The bench makes its own copy of the extracted inv_1 for each ratio
# from the method the report states (pfet w = k x the nfet's w, ad = as =
# w x Ld, pd = ps = 2 x (w + Ld), Ld = the extracted pfet's ad / w), runs
# its own FO4 deck (inv_1.sp.in, -fo4 1) and DC deck (swing.sp.in) on it,
# and compares every row of both tables. Nothing of labs/lab1/pn_sweep.tcl
# is used.
#
#   bench::pn::dut TEXT FILE K      -> {name N wn WN wp WP text T}
#   bench::pn::fo4_row FILE CORNER K FO4 WN
#                                   the report's row K/1 at CORNER against the
#                                   bench's FO4 figures: a list of results
#   bench::pn::swing_row FILE K SWINGS
#                                   the swing table's row K/1 against the
#                                   bench's DC levels (SWINGS: corner ->
#                                   {a0 V a1 V vdd V})

namespace eval bench::pn {}

# The number after NAME= on a device line, or an error naming the file.
proc bench::pn::param {line name file} {
    if {![regexp "(?:^|\\s)$name=(\[-+0-9.eE\]+)(?:\\s|$)" $line -> v] || ![string is double -strict $v]} {
        error "$file: no number $name= on the device line: $line" {} {FOLIS CANNOTRUN}
    }
    return $v
}

# The DUT of ratio K: the extracted folis__inv_1 text renamed
# folis__inv_1_bpn<K>, its one pfet widened as the report states.
proc bench::pn::dut {text file k} {
    set lines [split $text \n]
    set pi {}; set ni {}
    set i 0
    foreach l $lines {
        if {[regexp {^[Xx]\S*\s.*\ssky130_fd_pr__pfet_01v8(\s|$)} $l]} { lappend pi $i }
        if {[regexp {^[Xx]\S*\s.*\ssky130_fd_pr__nfet_01v8\S*(\s|$)} $l]} { lappend ni $i }
        incr i
    }
    if {[llength $pi] != 1 || [llength $ni] != 1} {
        error "$file: [llength $pi] pfet and [llength $ni] nfet lines, the bench's P/N copy needs one of each" {} {FOLIS CANNOTRUN}
    }
    set pl [lindex $lines $pi]
    set wn [param [lindex $lines $ni] w $file]
    set w0 [param $pl w $file]
    set ld [expr {[param $pl ad $file] / $w0}]
    set w [expr {$k * $wn}]
    foreach {p v} [list w $w ad [expr {$w * $ld}] as [expr {$w * $ld}] pd [expr {2 * ($w + $ld)}] ps [expr {2 * ($w + $ld)}]] {
        if {![regsub "(^|\\s)$p=\[-+0-9.eE\]+(?=\\s|$)" $pl "\\1$p=[format %.6g $v]" pl]} {
            error "$file: pfet has no $p=" {} {FOLIS CANNOTRUN}
        }
    }
    lset lines $pi $pl
    set name folis__inv_1_bpn[string map {. p} $k]
    set n 0
    set out {}
    foreach l $lines {
        if {[regexp {^\.subckt\s+folis__inv_1\s} $l]} { regsub {folis__inv_1} $l $name l; incr n }
        lappend out $l
    }
    if {$n != 1} { error "$file: $n '.subckt folis__inv_1' lines, not 1" {} {FOLIS CANNOTRUN} }
    return [dict create name $name wn $wn wp $w text [join $out \n]]
}

# The report's row K/1 at CORNER against the bench's FO4 figures (FO4: the
# result of bench::fo4): delays and transitions within 10 %, energy,
# leakage, P_avg and PDP within 15 % (bench.tcl's tolerances), Wp = K x WN
# within 0.5 %.
proc bench::pn::fo4_row {file corner k fo4 wn} {
    set row [bench::md_row $file $corner $k/1]
    set bf [bench::fo4_figures $fo4 [folis::spec pdp_frequency_hz]]
    set res {}
    lappend res [bench::within "$corner $k/1 Wp" [expr {$k * $wn}] [bench::md_num $row {Wp} $file] 0.005 0 report]
    foreach {col key tol} {tpLH tpLH 0.10 tpHL tpHL 0.10 tpd tpd 0.10 {tr Y} tr 0.10 {tf Y} tf 0.10
                           E/cycle ecycle_fJ 0.15 leakage leakage_pW 0.15 P_avg pavg_nW 0.15 PDP pdp_aJ 0.15} {
        lappend res [bench::within "$corner $k/1 $col" [dict get $bf $key] [bench::md_num $row $col $file] $tol 0 report]
    }
    return $res
}

# The swing table's row K/1 against the bench's DC levels at every corner:
# VOL and VOH in % of VDD within 2 % of the bench's + 1 uV (as the
# characteriser's swing is checked in tests/test_bench.tcl), and the
# "loses swing at" cell against the bench's own judgment with §5.3's limits.
proc bench::pn::swing_row {file k swings} {
    set t [swing_table $file]
    set hits [lsearch -all -inline -index 0 [dict get $t rows] $k/1]
    if {[llength $hits] != 1} { error "$file: [llength $hits] swing rows '$k/1', not 1" {} {FOLIS CANNOTRUN} }
    set row {}
    foreach h [dict get $t header] c [lindex $hits 0] { dict set row $h $c }
    set sw [folis::spec swing]
    set res {}
    set lost {}
    dict for {c b} $swings {
        set vdd [dict get $b vdd]
        set vol [expr {100.0 * [dict get $b a1] / $vdd}]
        set voh [expr {100.0 * [dict get $b a0] / $vdd}]
        set floor [expr {100.0 * 1e-6 / $vdd}]
        lappend res [bench::within "$k/1 $c VOL" $vol [bench::md_num $row "$c VOL" $file] 0.02 $floor report]
        lappend res [bench::within "$k/1 $c VOH" $voh [bench::md_num $row "$c VOH" $file] 0.02 $floor report]
        if {$vol > 100.0 * [dict get $sw vol_max_frac] || $voh < 100.0 * [dict get $sw voh_min_frac]} { lappend lost $c }
    }
    set want [expr {[llength $lost] ? [join $lost {, }] : "none"}]
    if {![dict exists $row {loses swing at}]} { error "$file: the swing table has no 'loses swing at' column" {} {FOLIS CANNOTRUN} }
    set got [dict get $row {loses swing at}]
    lappend res [bench::verdict "$k/1 loses swing at" [expr {$got eq $want}] "report '$got', bench '$want'"]
    return $res
}

# The report's swing table: {header {..} rows {{..} ..}} of the section
# whose heading starts with "Swing".
proc bench::pn::swing_table {file} {
    set hits {}
    foreach t [bench::md_tables [folis::readfile $file]] {
        if {[string match Swing* [dict get $t section]]} { lappend hits $t }
    }
    if {[llength $hits] != 1} { error "$file: [llength $hits] tables under a 'Swing' heading, not 1" {} {FOLIS CANNOTRUN} }
    return [lindex $hits 0]
}

# The report's "Least PDP at CORNER" line against the bench: the ratio whose
# PDP the bench measures least (BYK: ratio -> the bench's FO4 figures, as
# bench::fo4_figures gives them), and its PDP within 15 %.
proc bench::pn::least_line {file corner byk} {
    set text [folis::readfile $file]
    set re "(?n)^Least PDP at [string map {. \\.} $corner]: P/N (\\S+)/1 \\((\\S+) aJ\\)\\.\\s*$"
    if {[regexp -all $re $text] != 1} { error "$file: [regexp -all $re $text] lines 'Least PDP at $corner: P/N k/1 (x aJ).', not 1" {} {FOLIS CANNOTRUN} }
    regexp $re $text -> k v
    set best [least_key $byk pdp_aJ]
    set res [list [bench::verdict "$corner least PDP ratio" [expr {$k eq $best}] "report $k/1, bench $best/1"]]
    lappend res [bench::within "$corner least PDP" [dict get $byk $best pdp_aJ] [bench::md_num [list x $v] x $file] 0.15 0 report]
    return $res
}

# The key of dict D (key -> dict) whose FIELD is the least; a tie goes to
# the first in D's order.
proc bench::pn::least_key {d field} {
    set best {}
    dict for {k v} $d {
        set x [dict get $v $field]
        if {$best eq "" || $x < $bx} { set best $k; set bx $x }
    }
    if {$best eq ""} { error "least of no value" {} {FOLIS CANNOTRUN} }
    return $best
}

# The report's "Input A's transitions ... LO to HI ns." line at CORNER
# against the least and greatest input transition (rise and fall, 10-90 %)
# the bench's FO4 runs measured at the DUT's input over every ratio (BYFO4:
# ratio -> bench::fo4 result), within 10 %.
proc bench::pn::input_range_line {file corner byfo4} {
    set text [folis::readfile $file]
    set i [string first "## Corner $corner" $text]
    if {$i < 0} { error "$file: no '## Corner $corner' section" {} {FOLIS CANNOTRUN} }
    set j [string first "\n## " $text [expr {$i + 1}]]
    set sec [string range $text $i [expr {$j < 0 ? "end" : $j}]]
    set re {(?n)^Input A's transitions \(10-90 %, from the driver inv_1\), over all ratios: (\S+) to (\S+) ns\.\s*$}
    if {![regexp $re $sec -> lo hi]} { error "$file: no input-transition line under '## Corner $corner'" {} {FOLIS CANNOTRUN} }
    set vals {}
    dict for {k f} $byfo4 { lappend vals [expr {[dict get $f input_rise] * 1e9}] [expr {[dict get $f input_fall] * 1e9}] }
    return [list \
        [bench::within "$corner least input transition" [bench::lib::least $vals] [bench::md_num [list x $lo] x $file] 0.10 0 report] \
        [bench::within "$corner greatest input transition" [bench::lib::greatest $vals] [bench::md_num [list x $hi] x $file] 0.10 0 report]]
}

# The driver's input ramp the report states ("Bench: ideal pulse (ramps
# T ns"), in s: the bench's FO4 circuit is built as the report says.
proc bench::pn::driver_ramp {file} {
    set text [folis::readfile $file]
    if {![regexp {ideal pulse \(ramps ([0-9.eE+-]+) ns} $text -> t] || ![string is double -strict $t]} {
        error "$file: no 'ideal pulse (ramps T ns' in the text: the bench cannot build the stated circuit" {} {FOLIS CANNOTRUN}
    }
    return [expr {$t * 1e-9}]
}
