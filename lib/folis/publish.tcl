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
namespace eval folis::publish {
    # What this process's build read from the published set: REL -> SHA-256
    # at the moment of reading (read_published). publish refuses when one of
    # them has been published anew since (another build in the same run
    # folder), so a Liberty never mixes two builds' measures.
    variable reads {}
    # The lock that makes publishing one build at a time: tries, 100 ms apart.
    variable lock_tries 600
}

# A build starts reading the published set afresh.
proc folis::publish::begin {} { variable reads; set reads {} }

# A published file a build reads (its path): its SHA-256 now is recorded.
proc folis::publish::read_published {f} {
    variable reads
    set run [folis::rundir]
    dict set reads [string range $f [string length $run/] end] [sha $f]
    return $f
}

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
        if {[file tail $f] ne "$name.$corner.tcl"} { lappend out [read_published $f] }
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
    set bad [expr {[catch {dict size $d}] ? "it is not a dict of published files" : ""}]
    if {$bad eq ""} {
        dict for {rel e} $d {
            if {[catch {dict size $e}] || ![dict exists $e sha256] || ![dict exists $e build] ||
                ![dict exists $e cell] || ![dict exists $e from] || [catch {dict size [dict get $e from]}] ||
                ![regexp {^[0-9a-f]{64}$} [dict get $e sha256]]} {
                set bad "its entry for $rel is not {sha256 HEX build ID cell CELL from {REL HEX ...}}"
                break
            }
        }
    }
    if {$bad ne ""} { error "$f is not a manifest ($bad): rebuild the cells (`tclsh folis.tcl build CELL`)" {} {FOLIS CANNOTRUN} }
    return $d
}

# Runs BODY holding the run folder's publishing lock (RUN/publish.lock, made
# with O_EXCL, holding this process's id). A lock whose process is gone is
# taken over; one still held after lock_tries tries is could-not-run.
proc folis::publish::locked {body} {
    variable lock_tries
    set lf [folis::rundir publish.lock]
    file mkdir [file dirname $lf]
    set got 0
    for {set i 0} {$i < $lock_tries && !$got} {incr i} {
        if {![catch {open $lf {WRONLY CREAT EXCL}} fh]} {
            puts $fh [pid]
            close $fh
            set got 1
            break
        }
        set holder ""
        catch { set holder [string trim [folis::readfile $lf]] }
        if {[string is integer -strict $holder] && [catch {exec kill -0 $holder}]} {
            file delete -force $lf
            continue
        }
        after 100
    }
    if {!$got} {
        error "another build is publishing into [folis::rundir] (its lock $lf is held): build again when it has finished" {} {FOLIS CANNOTRUN}
    }
    set code [catch {uplevel 1 $body} res opt]
    file delete -force $lf
    return -options $opt $res
}

# Publishes every file under STAGE (a build's views, with the same paths as
# in the run folder): each is written beside its place and renamed into it,
# then the manifest is written the same way. Returns the paths published.
proc folis::publish::publish {id cell stage} {
    return [locked [list folis::publish::publish_locked $id $cell $stage]]
}
proc folis::publish::publish_locked {id cell stage} {
    variable reads
    set run [folis::rundir]
    # What the build read must still be what is published.
    set man0 [manifest]
    dict for {rel h} $reads {
        if {![dict exists $man0 $rel] || [dict get $man0 $rel sha256] ne $h} {
            error "$rel changed while this build ran (another build published it, or it was not a published file): nothing published; build $cell again" {} {FOLIS CANNOTRUN}
        }
    }
    set rels {}
    foreach f [files_under $stage] {
        lappend rels [string range $f [string length $stage/] end]
    }
    set man $man0
    set tmp .tmp[pid]
    foreach rel $rels {
        set to [file join $run $rel]
        file mkdir [file dirname $to]
        file copy -force [file join $stage $rel] $to$tmp
        file rename -force $to$tmp $to
        dict set man $rel [dict create sha256 [sha $to] build $id cell $cell from {}]
    }
    # What each Liberty and the Verilog were made from: the measures the
    # build read (their hashes when read) and its own.
    foreach rel $rels {
        if {[regexp {^views/lib/folis__(.+)\.lib$} $rel -> corner]} {
            set from {}
            dict for {r h} $reads {
                if {[string match views/measures/*.$corner.tcl $r]} { dict set from $r $h }
            }
            foreach r $rels {
                if {[string match views/measures/*.$corner.tcl $r]} { dict set from $r [dict get $man $r sha256] }
            }
            dict set man $rel from [dict create {*}[concat {*}[lmap k [lsort [dict keys $from]] {list $k [dict get $from $k]}]]]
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
            if {$r eq "views/manifest.tcl"} continue
            if {![dict exists $man $r]} { lappend why "$r is not in the manifest (left by a build that did not finish publishing)" }
        }
    }
    if {[llength $why]} {
        error "the published views in [folis::rundir] are not one consistent set: [join [lrange $why 0 5] {; }][expr {[llength $why] > 6 ? "; ..." : ""}]. Rebuild the cells named (`tclsh folis.tcl build CELL`)" {} {FOLIS CANNOTRUN}
    }
    return $man
}
