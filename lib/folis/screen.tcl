# screen.tcl -- the grader's screening of submitted files (Folis library
# specification, §7): nothing taken from a submission is executed. A .mag
# with anything but layout records, or a CDL or log with ngspice control
# lines, shell escapes or Tcl brackets, is refused, and the checks that need
# it could not run. Each screen returns "" when the file is accepted, else
# the reason.

namespace eval folis::screen {}

# "" when FILE is a plain, readable file; else the reason. A link, a folder,
# a device or a pipe is refused unread (a link could point anywhere).
proc folis::screen::plain_file {file} {
    if {[catch {file lstat $file st}]} { return "missing: $file" }
    if {$st(type) ne "file"} { return "[file tail $file] is a $st(type), not a plain file: refused" }
    if {![file readable $file]} { return "[file tail $file] is not readable" }
    return ""
}

# Characters that could reach a Tcl or shell interpreter.
proc folis::screen::unsafe_chars {line} {
    return [regexp {[\[\]$`\\;|&<>{}]} $line]
}

# A .mag: header lines, layer sections, rect lines, labels, ports and a few
# known properties. Returns "" when acceptable, else the reason.
proc folis::screen::mag {file} {
    set why [plain_file $file]; if {$why ne ""} { return $why }
    set n 0
    set props {FIXED_BBOX LEFclass LEFsite LEFsymmetry LEFview path}
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set where "[file tail $file] line $n"
        # The first line is "magic", before anything else is read.
        if {$n == 1} {
            if {$l ne "magic"} { return "$where: not a Magic layout (its first line must be 'magic', not '[string range $l 0 40]')" }
            continue
        }
        if {$l eq ""} continue
        # Section headers are the only lines that hold '<' and '>'.
        if {[regexp {^<< [a-z0-9_]+ >>$} $l]} continue
        if {[unsafe_chars $l]} { return "$where holds a character that is refused (one of \[ \] \$ ` \\ ; | & < > \{ \}): $l" }
        if {[regexp {^tech (\S+)$} $l -> t]} {
            if {$t ne "sky130A"} { return "$where: tech $t, not sky130A" }
            continue
        }
        if {[regexp {^(magscale \d+ \d+|timestamp \d+)$} $l]} continue
        if {[regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $l]} continue
        if {[regexp {^[fr]label [a-z0-9]+ [sn]? ?-?\d+ -?\d+ -?\d+ -?\d+ [-0-9 A-Za-z]+$} $l]} continue
        if {[regexp {^port \d+ [nsew]+( [a-z]+)*$} $l]} continue
        if {[regexp {^string (\S+) [-A-Za-z0-9_. ]+$} $l -> key]} {
            if {$key ni $props} { return "$where: property $key is refused (allowed: [join $props {, }])" }
            continue
        }
        return "$where: not a layout record the grader accepts: $l"
    }
    if {$n < 3} { return "[file tail $file] is empty" }
    return ""
}

# A CDL: comments, .subckt, .ends, X-device lines of the kit's devices with
# numeric parameters, and continuation lines.
proc folis::screen::cdl {file} {
    set why [plain_file $file]; if {$why ne ""} { return $why }
    set devs [folis::spec devices]
    set n 0
    set subckts 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set where "[file tail $file] line $n"
        set t [string trim $l]
        if {$t eq ""} continue
        # A comment is never read by Netgen, but Tcl and shell substitution
        # characters are refused in it too; other lines get the full screen.
        if {[string match "\\**" $t]} {
            if {[regexp {[\[\]$`\\]} $t]} { return "$where: a comment holding one of \[ \] \$ ` \\ is refused: $t" }
            continue
        }
        if {[unsafe_chars $t] || [regexp -nocase {(^|\s)(shell|exec|system|source)(\s|$)} $t] ||
            [string match "!*" $t]} {
            return "$where holds a shell escape, an interpreter word or a refused character: $t"
        }
        if {[regexp -nocase {^\.subckt\s+\S+(\s+[A-Za-z_][A-Za-z0-9_]*)+\s*$} $t]} { incr subckts; continue }
        if {[regexp -nocase {^\.ends(\s+\S+)?$} $t]} continue
        if {[regexp -nocase {^\.} $t]} { return "$where: control line refused: $t" }
        if {[regexp {^[Xx]\S*((\s+[A-Za-z0-9_.]+)+?)\s+(\S+)((\s+[a-z]+=[-0-9.eE+]+[a-z]?)*)$} $t -> nets - model]} {
            if {$model ni $devs} { return "$where: device $model is not one of [join $devs {, }]" }
            continue
        }
        if {[regexp {^\+(\s+[a-z]+=[-0-9.eE+]+[a-z]?)+$} $t]} continue
        return "$where: not a netlist line the grader accepts: $t"
    }
    if {$subckts == 0} { return "[file tail $file] has no .subckt line" }
    return ""
}

# An ngspice log given to the grader with -logs: lines of ngspice's own
# output; refused if it holds control lines, shell escapes or brackets.
proc folis::screen::log {file} {
    set why [plain_file $file]; if {$why ne ""} { return $why }
    set n 0
    foreach l [split [folis::readfile $file] \n] {
        incr n
        set t [string trim $l]
        if {[regexp -nocase {^\.(control|endc|include|lib|param|exec|shell)} $t] ||
            [regexp -nocase {^(shell|exec|source)\s} $t] || [regexp {[\[\]`$]} $t]} {
            return "[file tail $file] line $n: refused: $t"
        }
    }
    return ""
}
