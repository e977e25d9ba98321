# inw.sp.tcl -- writes the ngspice deck of the inverse-narrow-width sweep
# for one device (Folis library specification, §9). Sourced by
# folis::inw::make_deck with the dict p:
#   device  sky130_fd_pr__nfet_01v8 | ..._nfet_01v8_lvt | ..._pfet_01v8
#   pol     n or p
#   widths  per-finger W of each instance, um (instance X<i> has widths[i-1])
#   l       channel length, um
#   vds     the |VDS| values, V, in the order they are run
#   models process temp gmin vmax vstep title
# Its value is {DECK-TEXT KEYS}, KEYS being every measure key the deck prints.
#
# The bench: one instance per width, all in one netlist (each instance takes
# its model bin when ngspice reads the netlist: no `alter` of W). Gate and
# drain nodes are common to every instance, driven by ideal sources; each
# instance's source has a 0 V source of its own (VS<i>) that reads its drain
# current; body and the far side of VS<i> at 0 V, so VBS = 0. An nfet's gate
# and drain are positive, a pfet's negative, so |VGS| is swept from 0 to
# vmax in vstep steps for each |VDS|. The threshold is |VGS| where
# |ID| = 100 nA x W/L: read where log10|ID| crosses log10 of that current,
# linear between the sweep's points. Each measure is printed as
#   FOLIS-MEAS vth/<vds>/<w> <V>
# (V positive for both polarities) and "FOLIS-END sim" last.

set models [dict get $p models]
set sign [expr {[dict get $p pol] eq "p" ? -1 : 1}]
set vmax [dict get $p vmax]
set vstep [dict get $p vstep]
set L {}
lappend L [dict get $p title]
lappend L "* written by labs/lab1/inw_sweep.tcl from spice/inw.sp.tcl (Folis library specification, section 9)"
lappend L ".lib $models [dict get $p process]"
lappend L ".temp [dict get $p temp]"
lappend L ".option gmin=[dict get $p gmin]"
lappend L "VD d 0 [expr {$sign * [lindex [dict get $p vds] 0]}]"
lappend L "VG g 0 0"
set i 0
foreach w [dict get $p widths] {
    incr i
    lappend L "X$i d g s$i 0 [dict get $p device] w=$w l=[dict get $p l]"
    lappend L "VS$i s$i 0 0"
}
lappend L ".control"
lappend L "set num_threads=1"
set keys {}
set tag 0
foreach vds [dict get $p vds] {
    incr tag
    lappend L "alter vd dc=[expr {$sign * $vds}]"
    lappend L "dc vg 0 [expr {$sign * $vmax}] [expr {$sign * $vstep}]"
    set i 0
    foreach w [dict get $p widths] {
        incr i
        set target [expr {100e-9 * $w / [dict get $p l]}]
        set m "v${tag}_$i"
        lappend L "let lg = log10(abs(i(vs$i)))"
        lappend L "meas dc $m find v(g) when lg=[format %.10g [expr {log10($target)}]]"
        lappend L "let $m = abs($m)"
        set key "vth/$vds/$w"
        lappend L "echo FOLIS-MEAS $key \$&$m"
        lappend keys $key
    }
}
lappend L "echo [folis::sentinel sim]"
lappend L ".endc"
lappend L ".end"
list [join $L \n]\n $keys
