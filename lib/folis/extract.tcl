# extract.tcl -- the extracted netlists and the GDS of a cell, from its .mag
# (magic/extract.tcl and magic/gds.tcl). Folis library specification, §5.5:
# characterisation runs on the R+C netlist.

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
    file mkdir $outdir
    set f [file join $outdir $name.gds]
    file delete -force $f
    folis::magic gds.tcl [file join $outdir $name.gds.log] [dict create \
        FOLIS_CELL $name FOLIS_MAGDIR [file normalize $magdir] FOLIS_OUTDIR [file normalize $outdir]]
    # tool-facts: a failed gds write leaves a 66-byte file.
    if {![file exists $f] || [file size $f] < 200} {
        error "GDS of $name: $f missing or too small to hold a cell" {} {FOLIS CANNOTRUN}
    }
    return $f
}

# Total capacitance (fF) on each net of a C or R+C netlist: a node name
# NET.tN or NET.nN belongs to NET. Used to compare the two extractions.
proc folis::extract::net_caps {file} {
    set caps {}
    foreach l [split [folis::readfile $file] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $l -> a b v]} {
            foreach n [list $a $b] {
                regsub {\.[tn]\d+$} $n {} n
                if {![dict exists $caps $n]} { dict set caps $n 0.0 }
                dict set caps $n [expr {[dict get $caps $n] + $v}]
            }
        }
    }
    return $caps
}
