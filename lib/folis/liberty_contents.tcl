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
        timing { simple {related_pin timing_sense timing_type} complex {}
            group {cell_rise cell_fall rise_transition fall_transition} }
        internal_power { simple {related_pin related_pg_pin} complex {} group {rise_power fall_power} }
        table { simple {} complex {index_1 index_2 values} group {} }
    }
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
# input the function depends on a timing group (timing_sense as the
# function makes it, combinational, the four NLDM tables of at least the
# specification's size) and an internal_power group (rise_power,
# fall_power), max_transition and max_capacitance equal to the greatest
# index_1 and index_2 of its tables; each input: max_transition equal to
# the least greatest index_1 of the tables related to it. Also: the
# library's units, nominal values, operating conditions and voltage map,
# default_max_transition equal to the least greatest index_1 of every table,
# every table's first index_1 at or below the library's fastest FO1 output
# transition (liberty_slew.tcl; a library without folis__inv_1 or whose
# tables cannot be read at FO1 is an error with the code FOLIS CANNOTRUN),
# and no statement outside the schema above.
proc folis::liberty::contents {file} {
    set probs {}
    set tr [tree $file]
    schema_walk $tr probs $file
    set lib [parse $file]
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
    if {[dict exists $a default_operating_conditions]} {
        set oc [dict get $a default_operating_conditions]
        if {![dict exists $lib operating_conditions $oc voltage]} {
            lappend probs "library: no operating_conditions ($oc) with a voltage"
        } elseif {[dict exists $a nom_voltage] && [dict get $lib operating_conditions $oc voltage] != [dict get $a nom_voltage]} {
            lappend probs "library: operating_conditions voltage differs from nom_voltage"
        }
    }
    foreach p {VPWR VGND VPB VNB} {
        if {![dict exists $lib voltage_map $p]} { lappend probs "library: no voltage_map of $p" }
    }
    # A corner of §4: the library's name, voltage and temperature are its.
    if {[dict exists $a default_operating_conditions]} {
        set oc [dict get $a default_operating_conditions]
        if {![dict exists [folis::spec corners] $oc]} {
            lappend probs "library: operating conditions '$oc' are not a corner of the Folis library specification, §4"
        } else {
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
        }
    }
    lassign [folis::spec liberty_min_table] minr minc
    set tabs {}; set tops {}; set intops {}
    dict for {cn c} [dict get $lib cells] {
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
        # Leakage: the whens name every input state once.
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
        foreach o $outs {
            set pd [dict get $c pins $o]
            if {![dict exists $pd function]} { lappend probs "$cn pin $o: no function"; continue }
            if {[catch {folis::bool::parse [dict get $pd function]} ast]} { lappend probs "$cn pin $o: function: $ast"; continue }
            set deps {}
            foreach i $ins {
                if {[catch {folis::bool::sense $ast $i $ins} sense]} { lappend probs "$cn pin $o: function names a pin that is not an input"; break }
                if {$sense ne "none"} { dict set deps $i $sense }
            }
            set i1max {}; set i2max {}
            dict for {i sense} $deps {
                set tg [lsearch -all -inline -index 1 [lmap g [dict get $pd timing] {list x [expr {[dict exists $g related_pin] ? [dict get $g related_pin] : ""}] $g}] $i]
                if {[llength $tg] != 1} { lappend probs "$cn arc $i -> $o: [llength $tg] timing groups"; continue }
                set g [lindex $tg 0 2]
                if {![dict exists $g timing_sense] || [dict get $g timing_sense] ne $sense} {
                    lappend probs "$cn arc $i -> $o: timing_sense is not $sense (the function's)"
                }
                if {![dict exists $g timing_type] || [dict get $g timing_type] ne "combinational"} {
                    lappend probs "$cn arc $i -> $o: timing_type is not combinational"
                }
                set ip [lsearch -all -inline -index 1 [lmap x [dict get $pd internal_power] {list x [expr {[dict exists $x related_pin] ? [dict get $x related_pin] : ""}] $x}] $i]
                if {[llength $ip] != 1} { lappend probs "$cn arc $i -> $o: [llength $ip] internal_power groups"; set ip {{x x {}}} }
                set ipg [lindex $ip 0 2]
                foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    set src [expr {$t in {rise_power fall_power} ? $ipg : $g}]
                    if {![dict exists $src $t]} { lappend probs "$cn arc $i -> $o: no $t table"; continue }
                    set tb [dict get $src $t]
                    if {[llength [dict get $tb index_1]] < $minr || [llength [dict get $tb index_2]] < $minc} {
                        lappend probs "$cn arc $i -> $o: $t is [llength [dict get $tb index_1]] x [llength [dict get $tb index_2]], less than $minr x $minc"
                    }
                    foreach k {index_1 index_2} {
                        set l [dict get $tb $k]
                        for {set n 1} {$n < [llength $l]} {incr n} {
                            if {[lindex $l $n] <= [lindex $l $n-1]} { lappend probs "$cn arc $i -> $o: $t $k does not increase"; break }
                        }
                    }
                    lappend i1max [tcl::mathfunc::max {*}[dict get $tb index_1]]
                    lappend i2max [tcl::mathfunc::max {*}[dict get $tb index_2]]
                    lappend tabs [dict create cell $cn arc "$i -> $o" kind $t slews [dict get $tb index_1] \
                        loads [dict get $tb index_2] values [dict get $tb values]]
                    lappend tops [tcl::mathfunc::max {*}[dict get $tb index_1]]
                    dict lappend intops $cn,$i [tcl::mathfunc::max {*}[dict get $tb index_1]]
                }
            }
            if {[dict size $deps] == 0} continue
            foreach {k l} [list max_transition $i1max max_capacitance $i2max] {
                if {![dict exists $pd $k] || ![is_num [dict get $pd $k]]} { lappend probs "$cn pin $o: no $k"; continue }
                if {[llength $l] == 0} continue
                set want [tcl::mathfunc::max {*}$l]
                if {abs([dict get $pd $k] - $want) > 1e-9 * abs($want)} {
                    lappend probs "$cn pin $o: $k is [dict get $pd $k], the greatest index of its tables is [num $want]"
                }
            }
        }
        # max_transition of each input: the least greatest slew index of the
        # tables related to it.
        foreach p $ins {
            if {![dict exists $intops $cn,$p]} continue
            set want [tcl::mathfunc::min {*}[dict get $intops $cn,$p]]
            set pd [dict get $c pins $p]
            if {![dict exists $pd max_transition] || ![is_num [dict get $pd max_transition]]} {
                lappend probs "$cn pin $p: no max_transition"
            } elseif {abs([dict get $pd max_transition] - $want) > 1e-9 * abs($want)} {
                lappend probs "$cn pin $p: max_transition is [dict get $pd max_transition], the least greatest slew index of the tables related to it is [num $want]"
            }
        }
    }
    # default_max_transition: the least greatest slew index of every table.
    if {![dict exists $a default_max_transition] || ![is_num [dict get $a default_max_transition]]} {
        lappend probs "library: no default_max_transition"
    } elseif {[llength $tops]} {
        set want [default_max_transition $tops]
        if {abs([dict get $a default_max_transition] - $want) > 1e-9 * abs($want)} {
            lappend probs "library: default_max_transition is [dict get $a default_max_transition], the least greatest slew index of the library's tables is [num $want]"
        }
    }
    # The slew index against the library's fastest FO1 output transition
    # (liberty_slew.tcl); a library that cannot be judged is could-not-run.
    if {[llength $tabs]} {
        set corner [expr {[dict exists $a default_operating_conditions] ? [dict get $a default_operating_conditions] : [dict get $lib library]}]
        set caps {}
        dict for {cn c} [dict get $lib cells] { dict set caps $cn [dict create pins [dict get $c pins]] }
        lappend probs {*}[dict get [slew_floor_check $tabs [fo1_load $caps $corner $file] $corner $file] problems]
    }
    return $probs
}
