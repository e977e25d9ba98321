# test_extract.tcl -- the C and R+C netlists of inv_1 compared
# (folis::extract::compare, Folis library specification, §5.5): every R and
# C line read, with or without a unit suffix; an unreadable line is
# could-not-run naming the file and line; a coupling lowered just past and
# just inside the limit; one net failing while the others pass; what each
# netlist must hold (a C line in each, an R line in the R+C netlist of a
# cell with devices, one .subckt line; could-not-run naming the file), the
# same .subckt ports in both, and a port with no capacitor in either
# failing; a floating stack node (nand3_1's) and each term of its rule just
# past its limit. The raised coupling and the substrate cases are in
# test_gates.tcl.
source [file join [file dirname [info script]] lib.tcl]

set ref [file join $::T(root) cells inv_1]
set name folis__inv_1
set xnets [folis::extract::run $name $ref [file join [folis::rundir] scratch extract]]
set cfile [dict get $xnets c]
set rcfile [dict get $xnets rc]

proc status_is {r want} {
    if {[dict get $r status] ne $want} {
        error "[dict get $r gate] is [dict get $r status], want $want: [dict get $r reason]"
    }
}
# TEXT with every "C... VALUEf" capacitor value rewritten by SCRIPT (a
# command prefix given the value in fF, returning the new value text).
proc map_caps {text script} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^(C\S+ \S+ \S+ )([0-9.eE+-]+)f(.*)$} $l -> head v tail]} {
            set l "$head[{*}$script $v]$tail"
        }
        lappend out $l
    }
    return [join $out \n]
}

# --- values with and without a suffix ------------------------------------
test extract_number_reads_suffixes {
    foreach {text want} {
        0.09403f 9.403e-17   9.403e-17 9.403e-17   94.03aF 9.403e-17   0.09403fF 9.403e-17
        1.5k 1500   1.5K 1500   2meg 2e6   2M 2e-3   261.125 261.125   .5p 5e-13   3kOhm 3000
    } {
        set got [folis::extract::number $text]
        assert_near $got $want 1e-12 "$text"
    }
    foreach text {1x 0.4x2 f 1e {} 1.2.3 0.1ff2 1megf2} {
        assert_eq [folis::extract::number $text] "" "'$text' is not a number"
    }
}
# The reference's R+C netlist with every capacitor written in farads
# without a suffix compares equal to the C netlist: the values are read, not
# dropped.
test extract_no_suffix_values_read_in_farads {
    set d [scratch nosuffix]
    set f [folis::writefile [file join $d rc.spice] [map_caps [folis::readfile $::rcfile] {apply {{v} {format %.6e [expr {$v * 1e-15}]}}}]]
    assert {![regexp -line {^C\S+ \S+ \S+ \S+f} [folis::readfile $f]]} "no f suffix left"
    set r [folis::extract::compare $::cfile $f]
    status_is $r pass
    assert_match {Y 0.1\+0.234} [dict get $r reason] "Y read as in the C netlist"
}
# Two netlists without suffixes whose capacitors differ entirely do not
# compare equal (they did when lines without an "f" were skipped).
test extract_no_suffix_netlists_differing_fail {
    set d [scratch nosuffixdiff]
    set c  [folis::writefile [file join $d c.spice]  [map_caps [folis::readfile $::cfile]  {apply {{v} {format %.6e [expr {$v * 1e-15}]}}}]]
    set rc [folis::writefile [file join $d rc.spice] [map_caps [folis::readfile $::rcfile] {apply {{v} {format %.6e [expr {3 * $v * 1e-15}]}}}]]
    set r [folis::extract::compare $c $rc]
    status_is $r fail
    foreach n {A Y VGND VPWR VPB} { assert_match "net $n: " [dict get $r reason] "net $n named" }
}

# --- unreadable lines ----------------------------------------------------
test extract_garbled_netlist_cannot_run {
    set d [scratch garbled]
    set t [folis::readfile $::rcfile]
    set lines [split $t \n]
    set ci [lsearch -regexp $lines {^C6 }]
    set ri [lsearch -regexp $lines {^R2 }]
    assert {$ci > 0 && $ri > 0} "C6 and R2 in the R+C netlist"
    foreach {what idx new} [list \
        c_bad_value   $ci "C6 Y A 0.05x296f" \
        c_no_value    $ci "C6 Y A" \
        c_extra_word  $ci "C6 Y A 0.05296f m=2" \
        r_bad_value   $ri "R2 Y Y.t0 25o.949" \
        r_no_value    $ri "R2 Y Y.t0" \
        c_continued   $ci "C6 Y A 0.05296f\n+ m=2" \
    ] {
        set f [folis::writefile [file join $d $what.spice] [join [lreplace $lines $idx $idx $new] \n]]
        set r [folis::extract::compare $::cfile $f]
        if {[dict get $r status] ne "cannot-run"} { error "$what: [dict get $r status], want cannot-run: [dict get $r reason]" }
        set line [expr {$idx + 1 + ($what eq "c_continued")}]
        assert_match "$what\\.spice line $line:" [dict get $r reason] "$what: file and line named"
    }
    # The same in the C netlist (the other argument).
    set cl [split [folis::readfile $::cfile] \n]
    set i [lsearch -regexp $cl {^C6 }]
    set f [folis::writefile [file join $d c.spice] [join [lreplace $cl $i $i "C6 Y A fF"] \n]]
    set r [folis::extract::compare $f $::rcfile]
    status_is $r cannot-run
    assert_match "c\\.spice line [expr {$i + 1}]:" [dict get $r reason]
}

# --- limits --------------------------------------------------------------
# The Y-A coupling of the R+C netlist lowered by 1.05 x the smaller of Y's
# and A's limits (cap_tolerance) fails; by 0.95 x it passes.
set cs [folis::extract::cap_split $cfile VNB]
set lim [expr {min([folis::extract::cap_tolerance [expr {[dict get $cs Y sub] + [dict get $cs Y coup]}]],
                   [folis::extract::cap_tolerance [expr {[dict get $cs A sub] + [dict get $cs A coup]}]])}]
foreach {f want} {1.05 fail 0.95 pass} {
    test "extract_rc_coupling_lowered_$f\_limit_$want" [list apply {{f want} {
        set d [scratch low$f]
        set t [folis::readfile $::rcfile]
        assert {[regexp -line {^(C\S+ Y A )([0-9.]+)f$} $t -> head v]} "the Y-A coupling in the R+C netlist"
        set nf [folis::writefile [file join $d rc.spice] [regsub -line {^(C\S+ Y A )([0-9.]+)f$} $t "\\1[expr {$v - $f * $::lim}]f"]]
        set r [folis::extract::compare $::cfile $nf]
        status_is $r $want
        if {$want eq "fail"} {
            assert_match {net (Y|A): couplings} [dict get $r reason]
            foreach n {VGND VPWR VPB} { assert {![string match "*net $n:*" [dict get $r reason]]} "net $n passes: [dict get $r reason]" }
        }
    }} $f $want]
}
# One net failing while the others pass: VPB's substrate capacitance in the
# R+C netlist raised by twice its limit; only VPB is named.
test extract_one_net_fails_others_pass {
    set d [scratch onenet]
    set t [folis::readfile $::rcfile]
    set tol [folis::extract::cap_tolerance [expr {[dict get $::cs VPB sub] + [dict get $::cs VPB coup]}]]
    assert {[regexp -line {^(C\S+ VPB VNB )([0-9.]+)f$} $t -> head v]} "VPB to VNB in the R+C netlist"
    set f [folis::writefile [file join $d rc.spice] [regsub -line {^(C\S+ VPB VNB )([0-9.]+)f$} $t "\\1[expr {$v + 2 * $tol}]f"]]
    set r [folis::extract::compare $::cfile $f]
    status_is $r fail
    assert_match {net VPB: to VNB} [dict get $r reason]
    foreach n {A Y VGND VPWR} { assert {![string match "*net $n:*" [dict get $r reason]]} "net $n passes: [dict get $r reason]" }
}

# --- the largest resistor, both orders, plain and with suffixes ----------
test extract_largest_resistor_both_orders {
    set d [scratch rmax]
    foreach {tag lines want} {
        up        {"R0 a b 5.5" "R1 b c 7.25"}  7.25
        down      {"R0 a b 7.25" "R1 b c 5.5"}  7.25
        sfx_up    {"R0 a b 900" "R1 b c 1.5k"}  1500.0
        sfx_down  {"R0 a b 1.5k" "R1 b c 900"}  1500.0
    } {
        set f [folis::writefile [file join $d $tag.spice] ".subckt x a c\n[join $lines \n]\nC0 a VNB 0.1f\n.ends\n"]
        assert_eq [dict get [folis::extract::cap_split $f VNB] {} rmax] $want "$tag"
    }
}

# A net with capacitors in the C netlist only (its capacitor lines removed
# from the R+C netlist) fails, and the nets after it are still judged: a
# second net changed past its limit is named too.
test extract_net_missing_from_one_netlist_fails_and_rest_judged {
    set d [scratch missingnet]
    set t [folis::readfile $::rcfile]
    set t [regsub -all -line {^C\S+ (VPB(\.[tn]\d+)? \S+|\S+ VPB(\.[tn]\d+)?) .*\n} $t {}]
    assert {![regexp -line {^C\S+ .*\mVPB\M} $t]} "no VPB capacitor left"
    set tol [folis::extract::cap_tolerance [expr {[dict get $::cs Y sub] + [dict get $::cs Y coup]}]]
    assert {[regexp -line {^(C\S+ Y VNB )([0-9.]+)f$} $t -> head v]} "Y to VNB in the R+C netlist"
    set t [regsub -line {^(C\S+ Y VNB )([0-9.]+)f$} $t "\\1[expr {$v + 2 * $tol}]f"]
    set r [folis::extract::compare $::cfile [folis::writefile [file join $d rc.spice] $t]]
    status_is $r fail
    assert_match {net VPB is in one netlist only \(not in R\+C\)} [dict get $r reason]
    assert_match {net Y: to VNB} [dict get $r reason]
}

# --- what each netlist must hold -------------------------------------------
# Two empty files, or two .subckt lines with nothing inside: no capacitor to
# compare, could-not-run naming the C netlist (both passed before).
test extract_empty_netlists_cannot_run {
    set d [scratch empty]
    foreach {tag text} [list empty "" bare ".subckt folis__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"] {
        set c  [folis::writefile [file join $d $tag.c.spice] $text]
        set rc [folis::writefile [file join $d $tag.rc.spice] $text]
        set r [folis::extract::compare $c $rc]
        status_is $r cannot-run
        assert_match [expr {$tag eq "empty" ? "$tag\\.c\\.spice holds 0 \\.subckt lines" : "$tag\\.c\\.spice holds no capacitor"}] [dict get $r reason] "$tag: the file named"
    }
    # The C netlist with every C line removed, the R+C netlist the
    # reference's: could-not-run naming the C netlist; and the other way.
    set noc [folis::writefile [file join $d noc.spice] [regsub -all -line {^C.*\n} [folis::readfile $::cfile] {}]]
    set r [folis::extract::compare $noc $::rcfile]
    status_is $r cannot-run
    assert_match {noc\.spice holds no capacitor} [dict get $r reason]
    set noc [folis::writefile [file join $d rcnoc.spice] [regsub -all -line {^C.*\n} [folis::readfile $::rcfile] {}]]
    set r [folis::extract::compare $::cfile $noc]
    status_is $r cannot-run
    assert_match {rcnoc\.spice holds no capacitor} [dict get $r reason]
}
# The R+C netlist of inv_1 (a cell with devices) with every R line deleted
# is could-not-run naming it (it passed as "largest R 0 Ohm"); with one R
# line left it passes and counts it.
test extract_rc_without_resistors_cannot_run {
    set d [scratch nor]
    set t [folis::readfile $::rcfile]
    set lines [split $t \n]
    set ris [lsearch -all -regexp $lines {^R}]
    assert {[llength $ris] >= 2} "R lines in the R+C netlist"
    set nor [folis::writefile [file join $d nor.spice] [regsub -all -line {^R.*\n} $t {}]]
    set r [folis::extract::compare $::cfile $nor]
    status_is $r cannot-run
    assert_match {nor\.spice holds 2 devices and no resistor} [dict get $r reason]
    set keep [lindex $ris 0]
    set out {}
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {$i in $ris && $i != $keep} continue
        lappend out [lindex $lines $i]
    }
    set r [folis::extract::compare $::cfile [folis::writefile [file join $d one.spice] [join $out \n]]]
    status_is $r pass
    assert_match {devices 2, R lines 1, the largest} [dict get $r reason]
}
# A cell without devices (fill_1's form): C lines, no X and no R line in
# either netlist, passes; the pass says there is no resistor.
test extract_no_devices_no_resistors_passes {
    set d [scratch fill]
    set head ".subckt folis__fill_1 VGND VNB VPB VPWR\n"
    set c  [folis::writefile [file join $d c.spice]  "${head}C0 VPB VPWR 0.02603f\nC1 VGND VPWR 0.01271f\nC2 VGND VNB 0.11075f\nC3 VPWR VNB 0.09309f\nC4 VPB VNB 0.16178f\n.ends\n"]
    set rc [folis::writefile [file join $d rc.spice] "${head}C0 VGND VPWR 0.01271f\nC1 VPWR VPB 0.02603f\nC3 VGND VNB 0.12346f\nC4 VPWR VNB 0.13183f\nC5 VPB VNB 0.18781f\n.ends\n"]
    set r [folis::extract::compare $c $rc]
    status_is $r pass
    assert_match {devices 0, no R line} [dict get $r reason]
}
# --- every port judged ------------------------------------------------------
# fill_1's form with a port A on both .subckt lines and no capacitor on A in
# either netlist: fails, naming port A alone (the other nets pass). Before,
# a net absent from both netlists was never looked at.
test extract_port_without_caps_in_either_fails {
    set d [scratch noport]
    set head ".subckt folis__fill_1 VGND VNB VPB VPWR A\n"
    set c  [folis::writefile [file join $d c.spice]  "${head}C0 VPB VPWR 0.02603f\nC1 VGND VPWR 0.01271f\nC2 VGND VNB 0.11075f\nC3 VPWR VNB 0.09309f\nC4 VPB VNB 0.16178f\n.ends\n"]
    set rc [folis::writefile [file join $d rc.spice] "${head}C0 VGND VPWR 0.01271f\nC1 VPWR VPB 0.02603f\nC3 VGND VNB 0.12346f\nC4 VPWR VNB 0.13183f\nC5 VPB VNB 0.18781f\n.ends\n"]
    set r [folis::extract::compare $c $rc]
    status_is $r fail
    assert_match {port A has no capacitor in either netlist} [dict get $r reason]
    foreach p {VGND VPWR VPB} { assert {![string match "* $p*" [dict get $r reason]]} "$p not named: [dict get $r reason]" }
}
# The .subckt ports of the two netlists differ (Y dropped from the R+C
# netlist's line, or two ports swapped): fails, naming both lists.
test extract_subckt_ports_differ_fails {
    set d [scratch ports]
    set t [folis::readfile $::rcfile]
    assert {[regexp -line {^\.subckt folis__inv_1 A VGND VNB VPB VPWR Y$} $t]} "the R+C netlist's .subckt line"
    foreach {tag line} {drop "A VGND VNB VPB VPWR" swap "Y VGND VNB VPB VPWR A"} {
        set f [folis::writefile [file join $d $tag.spice] [regsub -line {^(\.subckt folis__inv_1) .*$} $t "\\1 $line"]]
        set r [folis::extract::compare $::cfile $f]
        status_is $r fail
        assert_match {the \.subckt ports differ} [dict get $r reason] $tag
    }
    # The same ports over a '+' line read as the same list: passes.
    set f [folis::writefile [file join $d plus.spice] [regsub -line {^(\.subckt folis__inv_1) .*$} $t "\\1 A VGND VNB\n+ VPB VPWR Y"]]
    status_is [folis::extract::compare $::cfile $f] pass
}
# Two .subckt lines in one netlist: could-not-run, naming it.
test extract_two_subckts_cannot_run {
    set d [scratch twosub]
    set f [folis::writefile [file join $d two.spice] "[folis::readfile $::rcfile]\n.subckt other a b\nC0 a b 1f\n.ends\n"]
    set r [folis::extract::compare $::cfile $f]
    status_is $r cannot-run
    assert_match {two\.spice holds 2 \.subckt lines} [dict get $r reason]
}

# --- a floating stack node (nand3_1's uncontacted diffusion between two gates)
# A C netlist and an R+C netlist written in this test in the form Magic writes
# for nand3_1: the stack node n1 has couplings only in C; in R+C extresist
# gives it its diffusion's area capacitance twice (on n1 and split over
# n1.t0 and n1.t1, each "$ **FLOATING"). Each of the rule's terms just past
# its limit fails, on one net, while the rest pass.
proc floating_pair {dir {own 0.00876} {t0 0.00681} {t1 0.00195} {csub 0}} {
    set c [list ".subckt cell A VGND VNB Y" \
        "X0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15" \
        "X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15" \
        "C0 n1 Y 0.00772f" "C1 n1 VGND 0.00839f" "C2 A VNB 0.1f" "C3 Y VNB 0.05f" "C4 VGND VNB 0.2f" "C5 A Y 0.02f"]
    if {$csub > 0} { lappend c "C6 n1 VNB ${csub}f" }
    lappend c ".ends"
    set r [list ".subckt cell A VGND VNB Y" \
        "X0 Y.t0 A.t0 n1.t1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15" \
        "X1 n1.t0 A.t1 VGND.t0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15" \
        "R0 n1 n1.t0 40.0" "R1 n1 n1.t1 20.0" "R2 A A.t0 100" "R3 A A.t1 100" "R4 Y Y.t0 10" "R5 VGND VGND.t0 10" \
        "C0 n1 Y 0.00772f" "C1 n1 VGND 0.00839f" "C5 A Y 0.02f" \
        "C2 A VNB 0.12f" "C3 Y VNB 0.07772f" "C4 VGND VNB 0.20839f" \
        "C7 n1 VNB ${own}f \$ **FLOATING" "C8 n1.t0 VNB ${t0}f \$ **FLOATING" "C9 n1.t1 VNB ${t1}f \$ **FLOATING" ".ends"]
    return [list [folis::writefile [file join $dir c.spice] [join $c \n]\n] [folis::writefile [file join $dir rc.spice] [join $r \n]\n]]
}
test extract_floating_stack_node_passes_when_each_term_holds {
    lassign [floating_pair [scratch float_ok]] c r
    set res [folis::extract::compare $c $r]
    status_is $res pass
    assert_match {n1 0\+0.0161} [dict get $res reason]
}
test extract_floating_stack_node_each_term_just_past_fails {
    # own against parts (0.00876 fF; limit 1 % + 0.0005 fF = 0.0005876):
    # parts raised by 0.0006 fails, by 0.0005 passes.
    foreach {tag args want pattern} {
        parts_past   {0.00876 0.00741 0.00195 0} fail {on the node against}
        parts_inside {0.00876 0.00731 0.00195 0} pass {}
        csub_past    {0.00876 0.00681 0.00195 0.0006} fail {in the C netlist, not nil}
        csub_inside  {0.00876 0.00681 0.00195 0.0004} pass {}
    } {
        lassign [floating_pair [scratch float_$tag] {*}$args] c r
        set res [folis::extract::compare $c $r]
        # R+C's total to VNB is own + parts by construction here, so only
        # the named term moves (with parts raised, own + parts moves too and
        # still equals the R+C total).
        status_is $res $want
        if {$want eq "fail"} {
            assert_match $pattern [dict get $res reason]
            foreach n {A Y VGND} { assert {![string match "*net $n:*" [dict get $res reason]]} "$tag: net $n passes: [dict get $res reason]" }
        }
    }
}
test extract_floating_total_past_own_plus_parts_fails {
    # One more substrate capacitor on n1 without the FLOATING mark: R+C's
    # total is no longer own + parts.
    lassign [floating_pair [scratch float_total]] c r
    set t [string map [list ".ends" "C10 n1 VNB 0.001f\n.ends"] [folis::readfile $r]]
    folis::writefile $r $t
    set res [folis::extract::compare $c $r]
    status_is $res fail
    assert_match {not its floating} [dict get $res reason]
}
test extract_net_without_floating_own_cap_keeps_the_ordinary_rule {
    # The same pair with n1's own capacitor unmarked is an ordinary net: its
    # R+C substrate total must be C's plus its couplings, and is not.
    lassign [floating_pair [scratch float_unmarked]] c r
    set t [regsub -line {^(C7 n1 VNB \S+) \$ \*\*FLOATING$} [folis::readfile $r] {\1}]
    folis::writefile $r $t
    set res [folis::extract::compare $c $r]
    status_is $res fail
    assert_match {net n1: to VNB} [dict get $res reason]
    assert {![string match "*floating node*" [dict get $res reason]]} [dict get $res reason]
}
