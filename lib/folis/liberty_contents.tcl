# liberty_contents.tcl -- the §6 contents of a Liberty file (Folis library
# specification, §6), read with this module's reader: the schema of the
# statements a Folis Liberty may hold, and contents FILE, the list of items
# missing or wrong. Part of the Liberty view (liberty.tcl lists the parts).

namespace eval folis::liberty {
    # The statements each group of a Folis Liberty may hold
    # (kind name ...); anything else is reported.
    variable schema {
        library {
            simple {delay_model bus_naming_style time_unit voltage_unit current_unit
                pulling_resistance_unit leakage_power_unit revision nom_process
                nom_temperature nom_voltage default_operating_conditions
                default_cell_leakage_power default_leakage_power_density
                default_fanout_load default_inout_pin_cap default_input_pin_cap
                default_output_pin_cap input_threshold_pct_rise input_threshold_pct_fall
                output_threshold_pct_rise output_threshold_pct_fall
                slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                slew_derate_from_library default_max_transition}
            complex {technology capacitive_load_unit voltage_map}
            group {operating_conditions lu_table_template power_lut_template cell}
        }
        operating_conditions { simple {process temperature voltage tree_type} complex {} group {} }
        lu_table_template { simple {variable_1 variable_2} complex {index_1 index_2} group {} }
        power_lut_template { simple {variable_1 variable_2} complex {index_1 index_2} group {} }
        cell { simple {area cell_leakage_power} complex {} group {leakage_power pg_pin pin} }
        leakage_power { simple {related_pg_pin when value} complex {} group {} }
        pg_pin { simple {voltage_name pg_type related_bias_pin physical_connection} complex {} group {} }
        pin {
            simple {direction capacitance rise_capacitance fall_capacitance function
                related_power_pin related_ground_pin max_transition max_capacitance}
            complex {} group {timing internal_power}
        }
        timing { simple {related_pin when timing_sense timing_type} complex {}
            group {cell_rise cell_fall rise_transition fall_transition} }
        internal_power { simple {related_pin when related_pg_pin} complex {} group {rise_power fall_power} }
        table { simple {} complex {index_1 index_2 values} group {} }
    }
}

# The arcs of Folis library specification, §6 for one input REL of an
# output whose function is FN (Liberty text) over INPUTS. ARCS: the arcs (timing groups)
# of REL to that output, {when W sense S} each (W "" for none). Returns the
# problems, empty when the arcs hold the rule:
#   - the output depends on REL: at least one arc;
#   - an arc without `when`: the sense the function has in REL over every
#     state (folis::bool::sense), and REL's sense does not depend on the
#     other inputs; it is then REL's only arc;
#   - an arc with `when`: W names other inputs only and holds in at least
#     one state of them; in every such state the output follows REL with the
#     arc's sense (a `when` under which the output does not follow REL, or
#     follows it with the other sense, is a problem); no state of W is also
#     a state of another arc's `when`;
#   - when REL's sense depends on the other inputs (XOR), every state in
#     which the output follows REL is the state of one arc's `when`.
proc folis::liberty::arc_rule {fn inputs rel arcs} {
    set others [lsearch -all -inline -not -exact $inputs $rel]
    set through [through_states [folis::bool::parse $fn] $rel $others]
    if {[dict size $through] == 0} {
        return [expr {[llength $arcs] ? [list "[llength $arcs] arcs, though the function $fn does not depend on $rel"] : {}}]
    }
    if {[llength $arcs] == 0} { return [list "no arc, though the function $fn depends on $rel"] }
    set depends [expr {[llength [lsort -unique [dict values $through]]] > 1}]
    set probs {}
    set covered {}
    foreach a $arcs {
        set w [dict get $a when]
        set s [dict get $a sense]
        if {$w eq ""} {
            if {$depends} {
                lappend probs "an arc without when, though the sense in $rel depends on the other inputs: one arc per state, each with its when (Folis library specification, §6)"
            } elseif {[llength $arcs] > 1} {
                lappend probs "an arc without when beside [expr {[llength $arcs] - 1}] other arcs of $rel: several arcs of one pin need a when each"
            } elseif {$s ne [lindex [dict values $through] 0]} {
                lappend probs "sense is $s, but the function $fn makes it [lindex [dict values $through] 0]"
            }
            continue
        }
        if {[catch {folis::bool::parse $w} wast]} { lappend probs "when '$w': $wast"; continue }
        set bad [lmap v [folis::bool::vars $wast] {expr {$v in $others ? [continue] : $v}}]
        if {[llength $bad]} { lappend probs "when '$w' names [join $bad {, }], not another input than $rel"; continue }
        set hold [lmap sv [dict keys $through] {expr {[folis::bool::eval $wast $sv] ? $sv : [continue]}}]
        set none [lmap sv [folis::bool::vectors $others] {expr {[folis::bool::eval $wast $sv] && ![dict exists $through $sv] ? $sv : [continue]}}]
        if {[llength $none]} {
            lappend probs "under when '$w' (state [folis::bool::when_of [lindex $none 0]]) the output does not follow $rel"
            continue
        }
        if {[llength $hold] == 0} { lappend probs "when '$w' holds in no state of the other inputs"; continue }
        foreach sv $hold {
            if {[dict get $through $sv] ne $s} {
                lappend probs "when '$w': sense is $s, but in state [folis::bool::when_of $sv] the function $fn makes it [dict get $through $sv]"
                break
            }
            if {$sv in $covered} {
                lappend probs "when '$w' names the state [folis::bool::when_of $sv], which another arc's when of $rel also names"
                break
            }
        }
        lappend covered {*}$hold
    }
    if {$depends && [llength $probs] == 0} {
        foreach sv [dict keys $through] {
            if {$sv ni $covered} {
                lappend probs "no arc for the state [folis::bool::when_of $sv] (the sense in $rel depends on the other inputs: one arc per state, Folis library specification, §6)"
                break
            }
        }
    }
    return $probs
}

# The states of the inputs OTHERS under which the output of function AST
# follows input REL: a dict side vector (over OTHERS, in their order) ->
# positive_unate|negative_unate.
proc folis::liberty::through_states {ast rel others} {
    set through {}
    foreach sv [folis::bool::vectors $others] {
        set f0 [folis::bool::eval $ast [dict merge $sv [list $rel 0]]]
        set f1 [folis::bool::eval $ast [dict merge $sv [list $rel 1]]]
        if {$f1 != $f0} { dict set through $sv [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}] }
    }
    return $through
}

proc folis::liberty::schema_walk {st probs file} {
    variable schema
    upvar 1 $probs out
    lassign $st kind name args value body line
    set key [expr {$name in {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} ? "table" : $name}]
    set allowed [dict get $schema $key]
    foreach b $body {
        lassign $b bk bn - - - bl
        if {$bn ni [dict get $allowed $bk]} {
            lappend out "$file line $bl: $bk attribute '$bn' is not one a Folis Liberty has in $name"
            continue
        }
        if {$bk eq "group"} { schema_walk $b out $file }
    }
}

# The contents of Folis library specification, §6 in a Liberty file, read
# with this module's reader: returns a list of problems (empty when every
# item is there). Each cell: area, cell_leakage_power, leakage_power for
# every input state, the four pg pins; each input: capacitance,
# rise_capacitance, fall_capacitance; each output: function, and for every
# input the function depends on its timing groups (arc_rule: one, or one per
# `when`, each timing_sense as the function makes it under its `when`;
# combinational; the four NLDM tables of at least the specification's size)
# and one internal_power group (rise_power, fall_power) per timing group,
# with the same related_pin and `when`; max_transition and max_capacitance
# equal to the greatest index_1 and index_2 of its tables; each input:
# max_transition equal to the least greatest index_1 of the tables related
# to it. Also: the library's units, nominal values, operating conditions and
# voltage map, default_max_transition equal to the least greatest index_1 of
# every table, every table's first index_1 at or below the library's fastest
# FO1 output transition (liberty_slew.tcl; a library without folis__inv_1
# or whose tables cannot be read at FO1 is an error with the code FOLIS
# CANNOTRUN), and no statement outside the schema above.
# The steps: the schema (schema_walk), the library (lib_problems), each cell
# (cell_problems: its leakage, leak_problems; each output, output_problems;
# each arc's groups, group_problems), then the library's limits
# (limit_problems).
proc folis::liberty::contents {file} {
    set probs {}
    schema_walk [tree $file] probs $file
    set lib [parse $file]
    lappend probs {*}[lib_problems $lib]
    # The tables read, for the limits: acc {tabs {..} tops {..}}.
    set acc {tabs {} tops {}}
    dict for {cn c} [dict get $lib cells] { lappend probs {*}[cell_problems $cn $c acc] }
    lappend probs {*}[limit_problems $lib $acc $file]
    return $probs
}

# The library's units, nominal values, operating conditions and voltage
# map, against its corner of §4.
proc folis::liberty::lib_problems {lib} {
    set probs {}
    set a [dict get $lib attributes]
    foreach {k want} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW capacitive_load_unit {1 pf}} {
        if {![dict exists $a $k] || [dict get $a $k] ne $want} { lappend probs "library: $k is not $want" }
    }
    foreach k {nom_process nom_temperature nom_voltage default_operating_conditions
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {![dict exists $a $k]} { lappend probs "library: no $k" }
    }
    foreach p {VPWR VGND VPB VNB} {
        if {![dict exists $lib voltage_map $p]} { lappend probs "library: no voltage_map of $p" }
    }
    if {![dict exists $a default_operating_conditions]} { return $probs }
    set oc [dict get $a default_operating_conditions]
    if {![dict exists $lib operating_conditions $oc voltage]} {
        lappend probs "library: no operating_conditions ($oc) with a voltage"
    } elseif {[dict exists $a nom_voltage] && [dict get $lib operating_conditions $oc voltage] != [dict get $a nom_voltage]} {
        lappend probs "library: operating_conditions voltage differs from nom_voltage"
    }
    # A corner of §4: the library's name, voltage and temperature are its.
    if {![dict exists [folis::spec corners] $oc]} {
        lappend probs "library: operating conditions '$oc' are not a corner of the Folis library specification, §4"
        return $probs
    }
    set cd [folis::spec corners $oc]
    if {[dict get $lib library] ne "[folis::spec library]__$oc"} {
        lappend probs "library: name [dict get $lib library], not [folis::spec library]__$oc"
    }
    foreach {k sk} {nom_voltage vdd nom_temperature temp} {
        if {[dict exists $a $k] && (![is_num [dict get $a $k]] || abs([dict get $a $k] - [dict get $cd $sk]) > 1e-9)} {
            lappend probs "library: $k is [dict get $a $k]; corner $oc has [dict get $cd $sk]"
        }
    }
    foreach {p v} [list VPWR [dict get $cd vdd] VPB [dict get $cd vdd] VGND 0 VNB 0] {
        if {[dict exists $lib voltage_map $p] && (![is_num [dict get $lib voltage_map $p]] || abs([dict get $lib voltage_map $p] - $v) > 1e-9)} {
            lappend probs "library: voltage_map of $p is [dict get $lib voltage_map $p], not $v"
        }
    }
    return $probs
}

# One cell CN (parsed C): area, leakage, pg pins, pins, each output's arcs,
# each input's max_transition. Adds the cell's tables to the caller's ACCV.
proc folis::liberty::cell_problems {cn c accv} {
    upvar 1 $accv acc
    set probs {}
    foreach k {area cell_leakage_power} {
        if {![dict exists $c $k] || ![is_num [dict get $c $k]]} { lappend probs "$cn: no $k" }
    }
    foreach p {VPWR VGND VPB VNB} {
        if {![dict exists $c pg_pins $p pg_type]} { lappend probs "$cn: no pg_pin $p with its pg_type" }
    }
    set ins {}; set outs {}
    dict for {p pd} [dict get $c pins] {
        set dir [expr {[dict exists $pd direction] ? [dict get $pd direction] : ""}]
        switch -- $dir {
            input { lappend ins $p }
            output { lappend outs $p }
            default { lappend probs "$cn pin $p: direction '$dir'" }
        }
        foreach k {related_power_pin related_ground_pin} {
            if {![dict exists $pd $k]} { lappend probs "$cn pin $p: no $k" }
        }
    }
    foreach p $ins {
        foreach k {capacitance rise_capacitance fall_capacitance} {
            if {![dict exists $c pins $p $k] || ![is_num [dict get $c pins $p $k]]} { lappend probs "$cn pin $p: no $k" }
        }
    }
    lappend probs {*}[leak_problems $cn $c $ins]
    # The greatest slew index of each table related to each input.
    set intops {}
    foreach o $outs { lappend probs {*}[output_problems $cn $c $o $ins acc intops] }
    # max_transition of each input: the least greatest slew index of the
    # tables related to it.
    foreach p $ins {
        if {![dict exists $intops $p]} continue
        set want [tcl::mathfunc::min {*}[dict get $intops $p]]
        set pd [dict get $c pins $p]
        if {![dict exists $pd max_transition] || ![is_num [dict get $pd max_transition]]} {
            lappend probs "$cn pin $p: no max_transition"
        } elseif {abs([dict get $pd max_transition] - $want) > 1e-9 * abs($want)} {
            lappend probs "$cn pin $p: max_transition is [dict get $pd max_transition], the least greatest slew index of the tables related to it is [num $want]"
        }
    }
    return $probs
}

# Leakage: the whens name every input state of INS once.
proc folis::liberty::leak_problems {cn c ins} {
    set probs {}
    set states {}
    foreach e [dict get $c leakage] {
        if {[catch {folis::bool::parse [dict get $e when]} ast]} { lappend probs "$cn: leakage when '[dict get $e when]': $ast"; continue }
        if {[catch {folis::bool::vectors_where $ast $ins} hits]} { lappend probs "$cn: leakage when '[dict get $e when]' names a pin that is not an input"; continue }
        if {[llength $hits] != 1 || [lindex $hits 0] in $states} {
            lappend probs "$cn: leakage when '[dict get $e when]' does not name one new input state"
        } else { lappend states [lindex $hits 0] }
    }
    if {[llength $ins] && [llength $states] != (1 << [llength $ins])} {
        lappend probs "$cn: leakage_power for [llength $states] of [expr {1 << [llength $ins]}] input states"
    }
    return $probs
}

# One output O of cell CN: its function, the arcs of every input it depends
# on (arc_rule, group_problems), its max_transition and max_capacitance.
# Adds the tables to the caller's ACCV and each input's greatest slew
# indices to its INTOPSV.
proc folis::liberty::output_problems {cn c o ins accv intopsv} {
    upvar 1 $accv acc $intopsv intops
    set pd [dict get $c pins $o]
    if {![dict exists $pd function]} { return [list "$cn pin $o: no function"] }
    set fn [dict get $pd function]
    if {[catch {folis::bool::parse $fn} ast]} { return [list "$cn pin $o: function: $ast"] }
    set bad [lmap v [folis::bool::vars $ast] {expr {$v in $ins ? [continue] : $v}}]
    if {[llength $bad]} { return [list "$cn pin $o: function names a pin that is not an input"] }
    set probs {}
    set i1max {}; set i2max {}
    foreach g [dict get $pd timing] {
        if {![dict exists $g related_pin] || [dict get $g related_pin] ni $ins} {
            lappend probs "$cn pin $o: a timing group whose related_pin is not an input"
        }
    }
    foreach i $ins {
        set tgs [lmap g [dict get $pd timing] {expr {[dict exists $g related_pin] && [dict get $g related_pin] eq $i ? $g : [continue]}}]
        set ws [lmap g $tgs {dict create when [dict get $g when] sense [expr {[dict exists $g timing_sense] ? [dict get $g timing_sense] : ""}]}]
        foreach p [arc_rule $fn $ins $i $ws] { lappend probs "$cn arc $i -> $o: $p" }
        foreach g $tgs {
            set tops [group_problems $cn $i $o $g [dict get $pd internal_power] probs acc]
            lappend i1max {*}[lindex $tops 0]
            lappend i2max {*}[lindex $tops 1]
            dict lappend intops $i {*}[lindex $tops 0]
        }
    }
    if {[llength $i1max] == 0} { return $probs }
    foreach {k l} [list max_transition $i1max max_capacitance $i2max] {
        if {![dict exists $pd $k] || ![is_num [dict get $pd $k]]} { lappend probs "$cn pin $o: no $k"; continue }
        set want [tcl::mathfunc::max {*}$l]
        if {abs([dict get $pd $k] - $want) > 1e-9 * abs($want)} {
            lappend probs "$cn pin $o: $k is [dict get $pd $k], the greatest index of its tables is [num $want]"
        }
    }
    return $probs
}

# One timing group G of arc I -> O and its internal_power group (the one
# of IPS with G's related_pin and `when`): type, the six tables, their size
# and increasing indices. Adds problems to PROBSV and the tables to ACCV;
# returns {{greatest index_1 of each table} {greatest index_2 of each}}.
proc folis::liberty::group_problems {cn i o g ips probsv accv} {
    upvar 1 $probsv probs $accv acc
    set w [dict get $g when]
    set name "$cn arc [arc_name $i $o $w]"
    if {![dict exists $g timing_type] || [dict get $g timing_type] ne "combinational"} {
        lappend probs "$name: timing_type is not combinational"
    }
    set ip [lmap x $ips {expr {[dict exists $x related_pin] && [dict get $x related_pin] eq $i && [dict get $x when] eq $w ? $x : [continue]}}]
    if {[llength $ip] != 1} { lappend probs "$name: [llength $ip] internal_power groups with its related_pin and when"; set ip {{}} }
    set ipg [lindex $ip 0]
    lassign [folis::spec liberty_min_table] minr minc
    set i1 {}; set i2 {}
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set src [expr {$t in {rise_power fall_power} ? $ipg : $g}]
        if {![dict exists $src $t]} { lappend probs "$name: no $t table"; continue }
        set tb [dict get $src $t]
        if {[llength [dict get $tb index_1]] < $minr || [llength [dict get $tb index_2]] < $minc} {
            lappend probs "$name: $t is [llength [dict get $tb index_1]] x [llength [dict get $tb index_2]], less than $minr x $minc"
        }
        foreach k {index_1 index_2} {
            set l [dict get $tb $k]
            for {set n 1} {$n < [llength $l]} {incr n} {
                if {[lindex $l $n] <= [lindex $l $n-1]} { lappend probs "$name: $t $k does not increase"; break }
            }
        }
        lappend i1 [tcl::mathfunc::max {*}[dict get $tb index_1]]
        lappend i2 [tcl::mathfunc::max {*}[dict get $tb index_2]]
        dict lappend acc tabs [dict create cell $cn arc [arc_name $i $o $w] kind $t slews [dict get $tb index_1] \
            loads [dict get $tb index_2] values [dict get $tb values]]
        dict lappend acc tops [lindex $i1 end]
    }
    return [list $i1 $i2]
}

# default_max_transition (the least greatest slew index of every table)
# and the slew index against the library's fastest FO1 output transition
# (liberty_slew.tcl); a library that cannot be judged is could-not-run.
proc folis::liberty::limit_problems {lib acc file} {
    set probs {}
    set a [dict get $lib attributes]
    if {![dict exists $a default_max_transition] || ![is_num [dict get $a default_max_transition]]} {
        lappend probs "library: no default_max_transition"
    } elseif {[llength [dict get $acc tops]]} {
        set want [default_max_transition [dict get $acc tops]]
        if {abs([dict get $a default_max_transition] - $want) > 1e-9 * abs($want)} {
            lappend probs "library: default_max_transition is [dict get $a default_max_transition], the least greatest slew index of the library's tables is [num $want]"
        }
    }
    if {[llength [dict get $acc tabs]]} {
        set corner [expr {[dict exists $a default_operating_conditions] ? [dict get $a default_operating_conditions] : [dict get $lib library]}]
        set caps {}
        dict for {cn c} [dict get $lib cells] { dict set caps $cn [dict create pins [dict get $c pins]] }
        lappend probs {*}[dict get [slew_floor_check [dict get $acc tabs] [fo1_load $caps $corner $file] $corner $file] problems]
    }
    return $probs
}
