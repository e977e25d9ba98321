# rails.tcl -- sourced by drc.tcl: the rail nets of one abutment row.
# Folis library specification, §5.1: in each row, the VPWR and VGND of every
# placed cell are one net each in the row's own extraction.
#
# rail_nets ROW IDS writes, inside the row's block of the report:
#   net ROW NET X0 X1              an extracted node that holds a placed
#                                  cell's VPWR or VGND label, with the x
#                                  extent of its paint in um ("- -" when no
#                                  label names that node alone)
#   rail ROW IDX CELL PIN NET...   the node(s) of placed cell IDX's PIN label,
#                                  or "none" when the label is on no node
# IDS lists {instance-id cell} of the placed cells, left to right.
#
# Run here: each tap ties VPWR to the nwell and VGND to the substrate, so a
# full extraction of a row joins a rail cut between two taps through the
# well or the substrate (a one-site-wider inv_1 with short met1 rails came out
# as one VGND net that way). The row is therefore flattened and its well,
# diffusion, poly and device layers erased before extraction: erasing a
# contact's lower layer leaves its li1 part, so the nets read are those of
# li1 and the layers above it, which carry the rails.

# Layers that may remain after the erase: li1 and the metal stack.
set ::rails_keep {locali viali metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
# The sky130A tech's types of the deep-well, well and active planes that are
# not contacts (a contact's own name would erase its li1 part too).
set ::rails_erase [join {
    dnwell isosubstrate photodiode nwell pwell rpwell obswell pbase nbase
    nmos scnmos npd npass pmos scpmos scpmoshvt ppu nnmos mvnmos mvpmos
    mvnnmos mvnmosesd mvpmosesd varactor mvvaractor pmoslvt pmosmvt pmoshvt
    nmoslvt varactorhvt nsonos sramnvar srampvar fomfill ndiff pdiff mvndiff
    mvpdiff psubdiff nsubdiff mvpsubdiff mvnsubdiff extdrain obsactive
    mvobsactive poly polyfill npolyres ppolyres xpolyres ndiffres pdiffres
    mvndiffres mvpdiffres rmp pdiode ndiode nndiode mvpdiode mvndiode
    pdiodelvt pdiodehvt ndiodelvt
} ,]

# Reads a flat cell's .ext: returns {nodes names} where nodes is the list of
# node names in file order and names maps a label name to the node indices
# it is on. An "equiv" line names the node just before it.
proc rails_read_ext {f} {
    set fh [open $f r]
    set text [read $fh]
    close $fh
    set nodes {}
    set names {}
    foreach l [split $text \n] {
        if {[regexp {^(node|substrate) "([^"]+)" } $l -> kind n]} {
            lappend nodes $n
            dict lappend names $n [expr {[llength $nodes] - 1}]
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"\s*$} $l -> a b]} {
            if {[lindex $nodes end] ne $a} {
                error "$f: 'equiv \"$a\"' does not follow its node line"
            }
            dict lappend names $b [expr {[llength $nodes] - 1}]
        } elseif {[regexp {^equiv } $l]} {
            error "$f: equiv line not understood: $l"
        }
    }
    return [list $nodes $names]
}

proc rail_nets {row ids} {
    global out um rowsdir
    set flat ${row}_flat
    load $row
    flatten $flat
    load $flat
    select top cell
    set bb [box values]
    # Everything below li1 goes (see the head of this file).
    box [expr {[lindex $bb 0] - 1000}] [expr {[lindex $bb 1] - 1000}] \
        [expr {[lindex $bb 2] + 1000}] [expr {[lindex $bb 3] + 1000}]
    erase $::rails_erase
    select area
    set left [lindex [what -list] 0]
    select clear
    foreach l $left {
        if {$l ni $::rails_keep} {
            puts $out "ERROR row $row: layer $l is left after erasing wells, diffusion and poly for the rail nets; magic/rails.tcl reads li1 and the metals only and does not know $l"
            return 0
        }
    }
    file mkdir $rowsdir
    set ext [file join $rowsdir $flat.ext]
    file delete -force $ext
    extract path $rowsdir
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    if {![file readable $ext]} {
        puts $out "ERROR row $row: Magic wrote no extraction $ext for the rail nets"
        return 0
    }
    if {[catch {rails_read_ext $ext} res]} {
        puts $out "ERROR row $row: $res"
        return 0
    }
    lassign $res nodes names
    # Which nodes hold each placed cell's rail labels.
    set used {}
    set lines {}
    set k 0
    foreach i $ids {
        lassign $i id c
        foreach pin {VPWR VGND} {
            set on {}
            if {[dict exists $names $id.$pin]} { set on [lsort -integer -unique [dict get $names $id.$pin]] }
            if {[llength $on] == 0} {
                lappend lines "rail $row $k $c $pin none"
                continue
            }
            lappend lines "rail $row $k $c $pin [join [lmap n $on {set n n$n}]]"
            foreach n $on { dict set used $n 1 }
        }
        incr k
    }
    # Each used node's x extent, from the paint connected to a label that
    # names that node alone.
    foreach n [lsort -integer [dict keys $used]] {
        set ext0 "- -"
        dict for {name on} $names {
            if {[lsort -unique $on] ne [list $n]} continue
            # goto prints a message and keeps the box when no label has
            # the name: its answer (the label's layer) must not be empty.
            if {[catch {goto $name} lay] || $lay eq ""} continue
            select clear
            select net
            set sb [select bbox]
            select clear
            if {[llength $sb] == 4} {
                set ext0 [format "%.3f %.3f" [expr {[lindex $sb 0]*$um}] [expr {[lindex $sb 2]*$um}]]
            }
            break
        }
        puts $out "net $row n$n $ext0"
    }
    foreach l $lines { puts $out $l }
    return 1
}
