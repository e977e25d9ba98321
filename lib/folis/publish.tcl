# publish.tcl -- a build's views go into the run folder's published set only
# when every gate of the build passed, and each published file is recorded
# in a manifest (views/manifest.tcl) with the SHA-256 of its text and the
# build that published it. `views` and `block` read the published set only
# through `check`, which refuses a set that disagrees with its manifest:
# a build interrupted before publishing leaves the old set whole; one
# interrupted while publishing leaves files that the manifest does not
# know, which `check` refuses.
#
# Manifest: a Tcl dict, REL -> {sha256 HEX build ID cell CELL from {REL HEX ...}}
# with REL a path under the run folder; `from` lists the files a Liberty
# (the measures) or the Verilog (the Liberty files) was made from.

package require sha256
namespace eval folis::publish {}

proc folis::publish::manifest_file {} { return [folis::rundir views manifest.tcl] }

# A build's id: the cell, the time and this process's id.
proc folis::publish::new_id {cell} {
    return "$cell-[clock format [clock seconds] -format %Y%m%dT%H%M%SZ -gmt 1]-[pid]"
}

proc folis::publish::sha {file} { return [sha2::sha256 -hex -filename $file] }

# The measures files a Liberty of CORNER is written from: every published
# cell's (views/measures/NAME.CORNER.tcl), with NAME's replaced by NEW.
proc folis::publish::measures_files {corner name new} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [folis::rundir views measures] *.$corner.tcl]] {
        if {[file tail $f] ne "$name.$corner.tcl"} { lappend out $f }
    }
    lappend out $new
    return $out
}

# The published manifest as a dict ({} when there is none).
proc folis::publish::manifest {} {
    set f [manifest_file]
    if {![file exists $f]} { return {} }
    set t [folis::readfile $f]
    set lines [lmap l [split $t \n] {expr {[string match "#*" $l] ? [continue] : $l}}]
    set d [join $lines \n]
    if {[catch {dict size $d}]} { error "$f is not a manifest (a dict of published files): rebuild the cells" {} {FOLIS CANNOTRUN} }
    return $d
}

# Publishes every file under STAGE (a build's views, with the same paths as
# in the run folder): each is written beside its place and renamed into it,
# then the manifest is written the same way. Returns the paths published.
proc folis::publish::publish {id cell stage} {
    set run [folis::rundir]
    set rels {}
    foreach f [files_under $stage] {
        lappend rels [string range $f [string length $stage/] end]
    }
    set man [manifest]
    set tmp .tmp[pid]
    foreach rel $rels {
        set to [file join $run $rel]
        file mkdir [file dirname $to]
        file copy -force [file join $stage $rel] $to$tmp
        file rename -force $to$tmp $to
        dict set man $rel [dict create sha256 [sha $to] build $id cell $cell from {}]
    }
    # What each Liberty and the Verilog were made from.
    foreach rel $rels {
        if {[regexp {^views/lib/folis__(.+)\.lib$} $rel -> corner]} {
            set from {}
            foreach f [lsort [glob -nocomplain -directory [file join $run views measures] *.$corner.tcl]] {
                set r [string range $f [string length $run/] end]
                dict set from $r [sha $f]
            }
            dict set man $rel from $from
        }
    }
    foreach rel $rels {
        if {[string match views/verilog/* $rel]} {
            set from {}
            foreach r [lsort [dict keys $man]] {
                if {[string match views/lib/*.lib $r]} { dict set from $r [dict get $man $r sha256] }
            }
            dict set man $rel from $from
        }
    }
    set t "# Published views of the run folder: path -> sha256, build, cell, and the\n"
    append t "# files it was made from. Written by `tclsh folis.tcl build` (publish.tcl).\n"
    foreach rel [lsort [dict keys $man]] { append t [list $rel [dict get $man $rel]] \n }
    set mf [manifest_file]
    folis::writefile $mf$tmp $t
    file rename -force $mf$tmp $mf
    return [lmap r $rels {file join $run $r}]
}

proc folis::publish::files_under {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $f]} { lappend out {*}[files_under $f] } else { lappend out $f }
    }
    return $out
}

# Checks the published set against its manifest; returns the manifest.
# Could not run when there is none, a file is missing or changed, a file
# beside the published ones is not in it (a half-published build), or a
# Liberty or the Verilog was made from other files than those published.
proc folis::publish::check {} {
    set mf [manifest_file]
    if {![file exists $mf]} {
        error "no published views in [folis::rundir views] (no $mf): run `tclsh folis.tcl build CELL` first" {} {FOLIS CANNOTRUN}
    }
    set man [manifest]
    set run [folis::rundir]
    set why {}
    dict for {rel e} $man {
        set f [file join $run $rel]
        if {![file exists $f]} { lappend why "$rel is missing"; continue }
        if {[sha $f] ne [dict get $e sha256]} {
            lappend why "$rel is not the file build [dict get $e build] published (changed since, or written by a build that did not finish)"
        }
        dict for {r h} [dict get $e from] {
            if {![dict exists $man $r] || [dict get $man $r sha256] ne $h} {
                lappend why "$rel was made from $r as it was before another build published it"
            }
        }
    }
    # Every measures file and Liberty published must be in what each
    # Liberty and the Verilog were made from.
    dict for {rel e} $man {
        if {[regexp {^views/lib/folis__(.+)\.lib$} $rel -> corner]} {
            foreach f [glob -nocomplain -directory [file join $run views measures] *.$corner.tcl] {
                set r [string range $f [string length $run/] end]
                if {![dict exists [dict get $e from] $r]} { lappend why "$rel was not made from $r" }
            }
        }
        if {[string match views/verilog/* $rel]} {
            foreach f [glob -nocomplain -directory [file join $run views lib] *.lib] {
                set r [string range $f [string length $run/] end]
                if {![dict exists [dict get $e from] $r]} { lappend why "$rel was not made from $r" }
            }
        }
    }
    foreach sub {views reports labs} {
        foreach f [files_under [file join $run $sub]] {
            set r [string range $f [string length $run/] end]
            if {$r eq "views/manifest.tcl" || [string match views/check/* $r]} continue
            if {![dict exists $man $r]} { lappend why "$r is not in the manifest (left by a build that did not finish publishing)" }
        }
    }
    if {[llength $why]} {
        error "the published views in [folis::rundir] are not one consistent set: [join [lrange $why 0 5] {; }][expr {[llength $why] > 6 ? "; ..." : ""}]. Rebuild the cells named (`tclsh folis.tcl build CELL`)" {} {FOLIS CANNOTRUN}
    }
    return $man
}
