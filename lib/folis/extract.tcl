# extract.tcl -- the extracted netlists and the GDS of a cell, from its .mag
# (magic/extract.tcl and magic/gds.tcl). Folis library specification, §5.5.
#
# Characterisation runs on the C netlist (devices and every parasitic
# capacitance). The R+C netlist is written and compared with it (compare):
# Magic 8.3.629's extresist adds each coupling capacitor a second time, to
# the substrate, on both of its nets, and keeps the coupling capacitor too
# (the Magic issue "`extresist` converts coupling capacitance to substrate
# capacitance and can double-count preserved coupling caps"). On inv_1 that
# is 0.23 fF more on Y and 0.17 fF more on A (about 11.5 % of A's input
# capacitance), while its resistors (at most 1.5 kOhm) against the devices'
# subthreshold on-resistance (tens of MOhm) move no delay.

namespace eval folis::extract {}

# Extracts cell NAME (its .mag in MAGDIR) into OUTDIR. Returns a dict of the
# three netlists: lvs, c, rc. Errors are could-not-run.
proc folis::extract::run {name magdir outdir} {
    file mkdir $outdir
    set files [dict create \
        lvs [file join $outdir $name.lvs.spice] \
        c   [file join $outdir $name.spice] \
        rc  [file join $outdir $name.rc.spice]]
    dict for {k f} $files { file delete -force $f }
    folis::magic extract.tcl [file join $outdir $name.extract.log] [dict create \
        FOLIS_CELL $name FOLIS_MAGDIR [file normalize $magdir] FOLIS_OUTDIR [file normalize $outdir]]
    dict for {k f} $files {
        set t [folis::readfile $f]
        if {![regexp -line "^\\.subckt ${name}( |\$)" $t]} {
            error "extraction: $f has no .subckt $name line" {} {FOLIS CANNOTRUN}
        }
        if {$k ne "lvs" && ![regexp -line {^X} $t] && ![string match *fill* $name]} {
            error "extraction: $f holds no device" {} {FOLIS CANNOTRUN}
        }
    }
    return $files
}

# The cell's GDS, written from the .mag into OUTDIR (never committed).
proc folis::extract::gds {name magdir outdir} {
    set f [folis::magic_view gds $name $magdir gds $outdir]
    # tool-facts: a failed gds write leaves a 66-byte file.
    if {![file exists $f] || [file size $f] < 200} {
        error "GDS of $name: $f missing or too small to hold a cell" {} {FOLIS CANNOTRUN}
    }
    return $f
}

# A SPICE number: digits with an optional exponent and an optional scale
# suffix (t g meg k m u n p f a, any case), which may be followed by a unit
# word (F, Ohm): "0.094f", "9.4e-17", "94aF", "1.5k", "261.125". Returns the
# value in base units (F, Ohm), or "" when TEXT is not such a number. As in
# SPICE, a lone "F" or "f" is femto, and "M" is milli, not mega.
proc folis::extract::number {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?(f|ohm)?$} \
            $text -> v s u]} {
        return ""
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} \
        [string tolower $s]]
    return [expr {double($v) * $scale}]
}

# The capacitance of each net of a C or R+C netlist, split into the part to
# SUBSTRATE and the part to other nets (couplings), in fF: dict NET {sub fF
# coup fF}. A node NET.tN or NET.nN belongs to NET. Under the key {} it also
# returns what the compare judges beside the nets: rmax (the largest
# resistor, Ohm), nc, nr and nx (how many C, R and X lines) and ports (the
# ports of the one .subckt line, which may go on over "+" lines). Every R and
# C line must read as NAME NODE NODE VALUE with an optional "$ comment"
# (VALUE with or without a scale suffix, see number), and may not be
# continued on a "+" line; any other R or C line, and a file with no
# .subckt line or more than one, is could-not-run, naming the file (and the
# line).
proc folis::extract::cap_split {file substrate} {
    set d {}
    set rmax 0.0
    set count [dict create C 0 R 0 X 0]
    set ports {}
    set nsub 0
    set n 0
    set last ""
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set t [string trim $l]
        set kind [string toupper [string index $t 0]]
        if {$kind eq "+" && $last in {R C}} {
            error "$file line $n: the $last line above is continued on a '+' line, which the extraction compare does not read: $t" \
                {} {FOLIS CANNOTRUN}
        }
        if {$kind eq "+" && $last eq "S"} {
            lappend ports {*}[regexp -inline -all {\S+} [string range $t 1 end]]
            continue
        }
        if {$kind ne "+"} { set last $kind }
        if {[regexp -nocase {^\.subckt\s+\S+(.*)$} $t -> rest]} {
            incr nsub
            set last S
            lappend ports {*}[regexp -inline -all {\S+} $rest]
            continue
        }
        if {$kind eq "X"} { dict incr count X }
        if {$kind ni {R C}} continue
        dict incr count $kind
        # A trailing "$ comment": ext2spice marks a floating node's
        # capacitor "$ **FLOATING" (kept: see compare).
        set floating [regexp {\$\s*\*\*FLOATING\s*$} $t]
        regsub {\s+\$.*$} $t {} t
        set f [regexp -inline -all {\S+} $t]
        set v ""
        if {[llength $f] == 4} { set v [number [lindex $f 3]] }
        if {$v eq ""} {
            error "$file line $n: not a line NAME NODE NODE VALUE that the extraction compare can read: $l" \
                {} {FOLIS CANNOTRUN}
        }
        lassign $f - a b
        if {$kind eq "R"} { set rmax [expr {max($rmax, $v)}]; continue }
        set v [expr {$v * 1e15}]
        if {$floating} {
            # A floating node's capacitor to the substrate: on the node
            # itself (own) or on one of its terminal nodes NET.tN (parts).
            foreach {x o} [list $a $b $b $a] {
                if {$o ne $substrate || $x eq $substrate} continue
                set part [regsub {\.[tn]\d+$} $x {} base]
                set k [expr {$part ? "fparts" : "fown"}]
                if {![dict exists $d {} floating $base $k]} { dict set d {} floating $base $k 0.0 }
                dict set d {} floating $base $k [expr {[dict get $d {} floating $base $k] + $v}]
            }
        }
        regsub {\.[tn]\d+$} $a {} a
        regsub {\.[tn]\d+$} $b {} b
        foreach {n1 o} [list $a $b $b $a] {
            if {$n1 eq $substrate} continue
            set k [expr {$o eq $substrate ? "sub" : "coup"}]
            foreach kk {sub coup} { if {![dict exists $d $n1 $kk]} { dict set d $n1 $kk 0.0 } }
            dict set d $n1 $k [expr {[dict get $d $n1 $k] + $v}]
        }
    }
    if {$nsub != 1} {
        error "$file holds $nsub .subckt lines, not one: the extraction compare reads the netlist of one flat cell" \
            {} {FOLIS CANNOTRUN}
    }
    set fl [expr {[dict exists $d {} floating] ? [dict get $d {} floating] : {}}]
    dict set d {} [dict create rmax $rmax nc [dict get $count C] nr [dict get $count R] \
        nx [dict get $count X] ports $ports floating $fl]
    return $d
}

# A net with a capacitor to the substrate on the node itself that ext2spice
# marks "$ **FLOATING" in the R+C netlist (a diffusion node between two gates
# of a stack, with no contact; ext2spice marks the capacitors of every
# resistor network's inner nodes NET.tN and NET.nN so too, which are the
# nets' ordinary parts, and of some contacted nodes, which pass the ordinary
# rule), when the ordinary rule fails: extresist gives it, to the
# substrate, the area capacitance of its diffusion twice, once on the node
# (FL own) and once split over its terminal nodes NET.tN (FL parts), and
# does not add its couplings again; the C netlist holds that diffusion in
# the devices' ad/pd and has no capacitor from the node to the substrate
# (found on nand3_1's four stack nodes, each labelled: an unlabelled one,
# named NET# in the C netlist and NET in R+C, also loses its couplings in
# R+C and fails). Such a net passes when its couplings agree (checked
# by the caller), C's substrate capacitance is nil, own equals parts, and
# R+C's substrate capacitance is exactly own + parts, each within
# cap_tolerance. Returns the differences found (the caller reports them
# beside the ordinary rule's).
proc folis::extract::floating_net {n fl cs rs substrate} {
    set own [expr {[dict exists $fl fown] ? [dict get $fl fown] : 0.0}]
    set parts [expr {[dict exists $fl fparts] ? [dict get $fl fparts] : 0.0}]
    set tol [cap_tolerance $own]
    set bad {}
    if {$cs > [cap_tolerance 0]} {
        lappend bad [format "net %s (floating in R+C): %.4g fF to %s in the C netlist, not nil" $n $cs $substrate]
    }
    if {!($own > 0) || abs($own - $parts) > $tol} {
        lappend bad [format "net %s (floating in R+C): %.4g fF to %s on the node against %.4g fF on its terminals, not equal" $n $own $substrate $parts]
    }
    if {abs($rs - ($own + $parts)) > $tol} {
        lappend bad [format "net %s (floating in R+C): %.4g fF to %s in R+C, not its floating %.4g + %.4g fF" $n $rs $substrate $own $parts]
    }
    return $bad
}

# The allowed difference (fF) on a net of TOTAL fF: 1 % + 0.0005 fF.
proc folis::extract::cap_tolerance {total} { return [expr {0.01 * $total + 0.0005}] }

# Compares the C and R+C netlists of one cell (tool-facts: compare them
# before trusting either). They must hold the same couplings on each net and,
# to the substrate (VNB), R+C = C + that net's couplings: the one known
# difference (see the head of this file), within cap_tolerance (on inv_1
# the largest other difference is VGND's 0.0016 fF, 0.4 %). Both must hold
# the same .subckt ports and devices, and every port but the substrate must
# have a capacitor in them. A netlist without a C line, or an R+C netlist
# without an R line for a cell with devices, is could-not-run (a fill cell
# has no device and no resistor). Returns a gate result; any other
# difference fails.
proc folis::extract::compare {cfile rcfile {substrate VNB}} {
    folis::gate extract {
        foreach v {c r} f [list $cfile $rcfile] {
            if {[catch {cap_split $f $substrate} $v]} {
                error "[set $v]. The netlists were not compared: extract the cell again (tclsh folis.tcl build CELL); if Magic wrote that line, the compare must learn to read it" \
                    {} {FOLIS CANNOTRUN}
            }
        }
        # What each netlist must hold before its nets are compared: a C
        # line in each (a netlist without one has nothing to compare), and
        # for a cell with devices an R line in the R+C netlist (without one
        # the R+C netlist is not what extresist writes).
        set ndev [expr {max([dict get $c {} nx], [dict get $r {} nx])}]
        foreach {w x f} [list C $c $cfile R+C $r $rcfile] {
            if {[dict get $x {} nc] == 0} {
                error "$f holds no capacitor (no C line): the $w netlist has nothing to compare. Extract the cell again (tclsh folis.tcl build CELL) and read Magic's log beside it" \
                    {} {FOLIS CANNOTRUN}
            }
        }
        if {$ndev > 0 && [dict get $r {} nr] == 0} {
            error "$rcfile holds $ndev devices and no resistor (no R line): it is not an R+C netlist. Extract the cell again (tclsh folis.tcl build CELL) and read Magic's log beside it" \
                {} {FOLIS CANNOTRUN}
        }
        set bad {}
        set parts {}
        if {[dict get $c {} ports] ne [dict get $r {} ports]} {
            lappend bad "the .subckt ports differ: {[dict get $c {} ports]} (C) against {[dict get $r {} ports]} (R+C)"
        }
        if {[dict get $c {} nx] != [dict get $r {} nx]} {
            lappend bad "[dict get $c {} nx] devices in the C netlist against [dict get $r {} nx] in the R+C netlist"
        }
        # Every port but the substrate is a net of both netlists: a pin with
        # no capacitor in either would otherwise never be judged.
        foreach p [lsort -unique [concat [dict get $c {} ports] [dict get $r {} ports]]] {
            if {$p eq $substrate} continue
            if {![dict exists $c $p] && ![dict exists $r $p]} {
                lappend bad "port $p has no capacitor in either netlist"
            }
        }
        set nets [lsort -unique [concat [dict keys $c] [dict keys $r]]]
        foreach n $nets {
            if {$n eq ""} continue
            # Every net is judged (a net that failed does not stop the rest).
            set missing 0
            foreach {w x} [list C $c R+C $r] {
                if {![dict exists $x $n]} { lappend bad "net $n is in one netlist only (not in $w)"; set missing 1 }
            }
            if {$missing} continue
            set cs [dict get $c $n sub]; set cc [dict get $c $n coup]
            set rs [dict get $r $n sub]; set rcp [dict get $r $n coup]
            set tol [cap_tolerance [expr {$cs + $cc}]]
            if {abs($rcp - $cc) > $tol} {
                lappend bad [format "net %s: couplings %.4g fF (C) against %.4g fF (R+C)" $n $cc $rcp]
            }
            if {abs($rs - ($cs + $cc)) > $tol} {
                set why [format "net %s: to %s %.4g fF in R+C, not C's %.4g + couplings %.4g fF" $n $substrate $rs $cs $cc]
                if {![dict exists $r {} floating $n fown]} {
                    lappend bad $why
                } else {
                    set fb [floating_net $n [dict get $r {} floating $n] $cs $rs $substrate]
                    if {[llength $fb]} { lappend bad "$why, nor a floating node's ([join $fb {; }])" }
                }
            }
            lappend parts [format "%s %.3g+%.3g" $n $cs $cc]
        }
        if {[llength $bad]} {
            folis::result extract fail "the C and R+C netlists differ beyond extresist's duplicated couplings: [join $bad {; }]"
        } else {
            set rtext [expr {[dict get $r {} nr] == 0 ? "no R line" :
                [format "R lines %d, the largest %.0f Ohm" [dict get $r {} nr] [dict get $r {} rmax]]}]
            folis::result extract pass [format "C netlist, fF to %s + couplings per net: %s; R+C the same plus the couplings again to %s (extresist); devices %d, %s" \
                $substrate [join $parts {, }] $substrate $ndev $rtext]
        }
    }
}
