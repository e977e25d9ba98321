# liberty.tcl -- the Liberty view (Folis library specification, §6): the
# writer, and the module's shared values. The parts:
#   liberty.tcl           folis::liberty::write FILE CORNER MEASURES ?-area {CELL UM2 ...}? ?-celldir DIR?
#                         writes folis__<corner>.lib
#   liberty_measures.tcl  folis::liberty::read_measures FILE (a characteriser's
#                         measures dict) and cell_data, one cell checked
#   liberty_slew.tcl      the slew index against the library's fastest FO1
#                         output transition (writer and gate)
#   (functions: the one boolean-function module, boolfn.tcl, folis::bool)
#   liberty_read.tcl      folis::liberty::parse FILE, a small Liberty reader
#                         (cells, pins, tables, leakage) for tests, the gate
#                         and the Verilog writer
#   liberty_contents.tcl  folis::liberty::contents FILE, the §6 items missing
#                         or wrong in FILE, and arc_rule, the §6 rule for the
#                         arcs of one input (one per input, or one per state
#                         with its `when`), which cell_data applies too
#   liberty_check.tcl     folis::liberty::check FILE ?OUTDIR?, the Liberty gate:
#                         OpenSTA and Yosys read it, and its §6 contents
#
# The writer takes each cell's numbers from its measures dict (one dict per
# cell and corner, as the characteriser writes it) and refuses a dict that is
# incomplete or inconsistent (a table of the wrong size, an index with a
# repeated value, a timing_sense that the function contradicts under the
# arc's `when`, an input without its arcs, a swing
# vector that contradicts the function, a missing input state in the leakage
# list) with an error naming the cell and what is wrong.

namespace eval folis::liberty {
    # Factors from each unit a measures dict may state to the Liberty's units
    # (ns, pF, pJ, nW, V).
    variable scale {
        time        {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6}
        capacitance {F 1e12 nF 1e3 pF 1.0 fF 1e-3 aF 1e-6}
        energy      {J 1e12 nJ 1e3 pJ 1.0 fJ 1e-3 aJ 1e-6}
        power       {W 1e9 mW 1e6 uW 1e3 nW 1.0 pW 1e-3 fW 1e-6}
        voltage     {V 1.0 mV 1e-3}
    }
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
    # The body and supply pins of every cell (§2), as the kit's cells have them.
    variable pg_pins {
        VGND {pg_type primary_ground related_bias_pin VNB}
        VNB  {pg_type pwell physical_connection device_layer}
        VPB  {pg_type nwell physical_connection device_layer}
        VPWR {pg_type primary_power related_bias_pin VPB}
    }
}

# ---------------------------------------------------------------- numbers

proc folis::liberty::num {x} { return [format %.6g $x] }

proc folis::liberty::is_num {x} {
    if {![string is double -strict $x]} { return 0 }
    # NaN and Inf are not numbers a table may hold.
    if {$x != $x || abs($x) == Inf} { return 0 }
    return 1
}

# An arc's name in messages: "A -> Y", or "A -> Y when B&!C".
proc folis::liberty::arc_name {rel out when} {
    return "$rel -> $out[expr {$when eq "" ? "" : " when $when"}]"
}

# ---------------------------------------------------------------- writer

# The header's statement of how the internal_power tables were measured:
# what spice/deck.sp.tcl, spice/nldm.sp.tcl and spice/edges.sp.tcl do, as
# comment lines, with the window each energy is integrated over (the
# energy a stack's inner nodes draw after it is not counted, so the window
# decides part of fall_power).
proc folis::liberty::internal_power_convention {} {
    return {
        {internal_power tables (rise_power, fall_power): the internal energy per}
        {output transition in pJ (capacitance unit x voltage unit squared =}
        {1 pF x 1 V x 1 V), measured by the characteriser's deck}
        {(spice/deck.sp.tcl, spice/nldm.sp.tcl, spice/edges.sp.tcl) with two}
        {ngspice transients per table point, one per input edge:}
        {  - the cell alone, VPWR and VPB on one ideal source, VGND and VNB at 0;}
        {    the related input driven by an ideal ramp whose 10-90 % time is the}
        {    index_1 value (0-100 % in 1/0.8 of it), the other inputs held at the}
        {    arc's side values, an ideal capacitor of the index_2 value on the}
        {    output;}
        {  - each transient starts from the DC state with the input at its old}
        {    level (the inner nodes of stacks settled), then one input edge (the}
        {    output edge of the arc follows it); its window runs from the start}
        {    of the input ramp for 1.5 x the index_1 value plus 2 x the sum of}
        {    both edges' delays and output transitions at that load with the FO4}
        {    slew (taken linearly in the load between FO1 and FO16), less 1/1000}
        {    of that, and must see the output end within 1 % of VDD of its DC}
        {    level (checked; a point that has not settled is could-not-run);}
        {  - E of an edge = VDD x the charge the VPWR source delivers over its}
        {    window, less VDD x I_leak x the window's length, where I_leak is}
        {    the DC current the VPWR source delivers with the input vector the}
        {    edge ends in (a DC operating point of the same cell, each output}
        {    loaded by four inv_1 inputs). Leakage is taken out at the new}
        {    state's level over the whole window, also before the input's 50 %}
        {    point and during the edge; the old state's leakage is not used.}
        {    Charge a stack's inner nodes draw after the window is not counted.}
        {  - rise_power = E of the edge in which the output rises, less}
        {    C_load x VDD^2 (the energy drawn to charge the load capacitor);}
        {    fall_power = E of the edge in which the output falls, which can be}
        {    negative (the input's edge pushes charge back into VPWR).}
        {    The current of the related input's ideal source is in neither.}
    }
}

proc folis::liberty::q {s} { return "\"$s\"" }
proc folis::liberty::numlist {l} { return [join [lmap x $l {num $x}] ", "] }

# Writes the Liberty of CORNER for the cells whose measures are in
# MEASURES_LIST (dicts, or names of measures files). Returns FILE.
# The steps: the options and corner (write_opts), each cell's measures
# checked (write_cells), the slew index and the limits (write_limits), then
# the text: header comment (header_lines), library attributes
# (library_lines), templates (template_lines), one group per cell
# (cell_lines).
proc folis::liberty::write {file corner measures_list args} {
    lassign [write_opts $corner $args] corner opts
    if {[llength $measures_list] == 0} { error "folis::liberty::write: no measures for $corner" }
    set cells [write_cells $measures_list $corner $opts]
    lassign [write_limits $cells $corner $file] cells sf dmt
    set L [header_lines $cells $corner $sf]
    lappend L {*}[library_lines $corner $dmt]
    lappend L {*}[template_lines $cells]
    foreach n [lsort [dict keys $cells]] { lappend L {*}[cell_lines [dict get $cells $n]] }
    lappend L "\}"
    folis::writefile $file "[join $L \n]\n"
    return $file
}

# The options (-area, -celldir) and the corner (a Liberty corner of §4).
# Returns {CORNER OPTS}.
proc folis::liberty::write_opts {corner given} {
    set opts [dict merge [dict create -area {} -celldir [file join [folis::root] cells]] $given]
    foreach k [dict keys $opts] {
        if {$k ni {-area -celldir}} { folis::usage_error "folis::liberty::write: unknown option $k (-area, -celldir)" }
    }
    set corner [folis::corner_name $corner]
    if {"liberty" ni [dict get [folis::spec corners $corner] use]} {
        folis::usage_error "corner $corner is not a Liberty corner: those are [join [folis::corners liberty] {, }] (Folis library specification, §4)"
    }
    return [list $corner $opts]
}

# Each cell's measures read and checked (cell_data). Returns cell -> data.
proc folis::liberty::write_cells {measures_list corner opts} {
    set cells {}
    foreach m $measures_list {
        if {[llength $m] == 1} { set m [read_measures $m] }
        if {[catch {dict size $m}]} { error "folis::liberty::write: a measures entry is not a dict: [string range $m 0 80]" }
        set c [cell_data $m $corner [dict get $opts -area] [dict get $opts -celldir]]
        set n [dict get $c name]
        if {[dict exists $cells $n]} { error "folis::liberty::write: measures of $n given twice" }
        dict set cells $n $c
    }
    return $cells
}

# The slew index against the library's fastest FO1 output transition
# (liberty_slew.tcl), each input's max_transition and the library's
# default_max_transition read from the slew indices. Returns
# {CELLS SLEWFLOOR DEFAULT_MAX_TRANSITION}.
proc folis::liberty::write_limits {cells corner file} {
    variable tables
    variable power_tables
    set tabs {}
    set tops {}
    dict for {n c} $cells {
        foreach a [dict get $c arcs] {
            foreach t [list {*}$tables {*}$power_tables] {
                lappend tabs [dict create cell $n arc [arc_name [dict get $a related] [dict get $a pin] [dict get $a when]] \
                    kind $t slews [dict get $a slews] loads [dict get $a loads] values [dict get $a $t]]
            }
            lappend tops [tcl::mathfunc::max {*}[dict get $a slews]]
        }
        dict for {p mt} [input_max_transitions [dict get $c arcs]] {
            dict set cells $n pins $p max_transition $mt
        }
    }
    set sf [slew_floor_check $tabs [fo1_load $cells $corner $file] $corner $file]
    if {[llength [dict get $sf problems]]} {
        error "folis::liberty::write: [lindex [dict get $sf problems] 0]; the characteriser's deck (spice/deck.sp.tcl) must start that slew index lower" \
            {} {FOLIS CANNOTRUN}
    }
    return [list $cells $sf [default_max_transition $tops]]
}

# The delay and transition thresholds of §6 in %: {pin out lo hi}.
proc folis::liberty::thresholds {} {
    set dp [folis::spec delay_points]
    set tp [folis::spec transition_points]
    return [list [expr {100.0 * [dict get $dp from]}] [expr {100.0 * [dict get $dp to]}] \
        [expr {100.0 * [dict get $tp low]}] [expr {100.0 * [dict get $tp high]}]]
}

# The header comment: corner, units, thresholds, the internal-power
# convention, the limits and the slew index (SF: slew_floor_check's result).
proc folis::liberty::header_lines {cells corner sf} {
    set cd [folis::spec corners $corner]
    lassign [thresholds] pin_pct out_pct lo hi
    set L {}
    lappend L "/*"
    lappend L " * Folis library, corner $corner: process [dict get $cd process], [dict get $cd temp] C, VDD [num [dict get $cd vdd]] V"
    lappend L " * (Folis library specification, §4 and §6)."
    lappend L " * Written by folis::liberty::write from one measures dict per cell (the"
    lappend L " * keys of the characteriser's measures.tcl)."
    lappend L " * Units: time 1 ns, capacitance 1 pF, voltage 1 V, leakage power 1 nW,"
    lappend L " * current 1 uA, pulling resistance 1 kohm."
    lappend L " * NLDM tables: index_1 = input transition (ns), index_2 = output load (pF)."
    lappend L " * Delay from [num $pin_pct] % of the input to [num $out_pct] % of the output;"
    lappend L " * transition from [num $lo] % to [num $hi] %."
    lappend L " * Arcs (§6): a timing group and an internal_power group per arc. An arc"
    lappend L " * with a `when` was measured with the side inputs in that state (the worst"
    lappend L " * of the states that let the input through, or, where the input's sense"
    lappend L " * depends on a side input, one arc per state with its own sense); an arc"
    lappend L " * without one had a single such state."
    foreach l [internal_power_convention] { lappend L " * $l" }
    lappend L " * Limits: max_transition of an output is the greatest input transition"
    lappend L " * (index_1) of its tables and max_capacitance their greatest load;"
    lappend L " * max_transition of an input is the least, over the tables related to"
    lappend L " * it, of each table's greatest input transition (the greatest transition"
    lappend L " * every one of them holds); default_max_transition is the least greatest"
    lappend L " * input transition over every table of the library."
    lappend L " * Slew index: each table's first input transition is at or below the"
    lappend L " * fastest 10-90 % output transition that a cell of this library makes at"
    lappend L " * FO1 (one input of [folis::cellname inv_1], its pin A capacitance [num [fo1_load $cells $corner]] pF),"
    set fb [dict get $sf fastest]
    lappend L " * read from the transition tables at that load: [num [dict get $fb value]] ns"
    lappend L " * ([dict get $fb cell] arc [dict get $fb arc], [dict get $fb kind]); the writer checked every table."
    lappend L " */"
    return $L
}

# The library group's opening and attributes (DMT: default_max_transition).
proc folis::liberty::library_lines {corner dmt} {
    set cd [folis::spec corners $corner]
    set vdd [dict get $cd vdd]
    set temp [dict get $cd temp]
    lassign [thresholds] pin_pct out_pct lo hi
    set L [list "library ([q "[folis::spec library]__$corner"]) \{"]
    foreach {k v} [list technology (cmos) delay_model table_lookup bus_naming_style [q {%s[%d]}] \
            time_unit [q 1ns] voltage_unit [q 1V] current_unit [q 1uA] pulling_resistance_unit [q 1kohm] \
            leakage_power_unit [q 1nW] capacitive_load_unit "(1, pf)" revision 1 nom_process 1 \
            nom_temperature [num $temp] nom_voltage [num $vdd]] {
        lappend L [expr {[string index $v 0] eq "(" ? "    $k $v;" : "    $k : $v;"}]
    }
    lappend L "    operating_conditions ([q $corner]) \{"
    lappend L "        process : 1;"
    lappend L "        temperature : [num $temp];"
    lappend L "        voltage : [num $vdd];"
    lappend L "        tree_type : balanced_tree;"
    lappend L "    \}"
    lappend L "    default_operating_conditions : [q $corner];"
    foreach {p v} [list VPWR [num $vdd] VGND 0 VPB [num $vdd] VNB 0] { lappend L "    voltage_map ($p, $v);" }
    foreach k {default_cell_leakage_power default_leakage_power_density} { lappend L "    $k : 0;" }
    lappend L "    default_fanout_load : 1;"
    foreach k {default_inout_pin_cap default_input_pin_cap default_output_pin_cap} { lappend L "    $k : 0;" }
    foreach e {rise fall} {
        lappend L "    input_threshold_pct_$e : [num $pin_pct];"
        lappend L "    output_threshold_pct_$e : [num $out_pct];"
        lappend L "    slew_lower_threshold_pct_$e : [num $lo];"
        lappend L "    slew_upper_threshold_pct_$e : [num $hi];"
    }
    lappend L "    slew_derate_from_library : 1;"
    lappend L "    default_max_transition : [num $dmt];"
    return $L
}

# Templates: one delay and one power template per table size.
proc folis::liberty::template_lines {cells} {
    set sizes {}
    dict for {n c} $cells {
        foreach a [dict get $c arcs] {
            dict set sizes [size_of $a] [list [llength [dict get $a slews]] [llength [dict get $a loads]]]
        }
    }
    set L {}
    foreach k [lsort -dictionary [dict keys $sizes]] {
        lassign [dict get $sizes $k] nr nc
        set i1 [q [numlist [lseq1 $nr]]]
        set i2 [q [numlist [lseq1 $nc]]]
        foreach {g name v1} [list lu_table_template folis_delay_$k input_net_transition \
                power_lut_template folis_power_$k input_transition_time] {
            lappend L "    $g ($name) \{"
            lappend L "        variable_1 : $v1;"
            lappend L "        variable_2 : total_output_net_capacitance;"
            lappend L "        index_1 ($i1);"
            lappend L "        index_2 ($i2);"
            lappend L "    \}"
        }
    }
    return $L
}

proc folis::liberty::size_of {a} { return "[llength [dict get $a slews]]x[llength [dict get $a loads]]" }

# One cell's group: area, leakage of every input state, the pg pins, the
# input pins, the output pins with their arcs.
proc folis::liberty::cell_lines {c} {
    variable pg_pins
    set L [list "" "    cell ([q [dict get $c name]]) \{"]
    lappend L "        area : [num [dict get $c area]];"
    lappend L "        cell_leakage_power : [num [dict get $c cell_leakage]];"
    foreach e [dict get $c leakage] {
        lassign $e w v
        lappend L "        leakage_power () \{" "            related_pg_pin : [q VPWR];" \
            "            when : [q $w];" "            value : [num $v];" "        \}"
    }
    dict for {pg d} $pg_pins {
        lappend L "        pg_pin ([q $pg]) \{" "            voltage_name : [q $pg];"
        dict for {k v} $d {
            lappend L "            $k : [expr {$k eq "pg_type" || $k eq "physical_connection" ? $v : [q $v]}];"
        }
        lappend L "        \}"
    }
    foreach p [dict get $c inputs] {
        set d [dict get $c pins $p]
        lappend L "        pin ([q $p]) \{" "            direction : input;" \
            "            related_power_pin : [q VPWR];" "            related_ground_pin : [q VGND];"
        foreach k {capacitance rise_capacitance fall_capacitance max_transition} {
            if {[dict exists $d $k]} { lappend L "            $k : [num [dict get $d $k]];" }
        }
        lappend L "        \}"
    }
    foreach p [dict get $c outputs] {
        set d [dict get $c pins $p]
        lappend L "        pin ([q $p]) \{" "            direction : output;" \
            "            function : [q [dict get $d function]];" \
            "            related_power_pin : [q VPWR];" "            related_ground_pin : [q VGND];"
        foreach k {max_transition max_capacitance} {
            if {[dict exists $d $k]} { lappend L "            $k : [num [dict get $d $k]];" }
        }
        foreach a [dict get $c arcs] {
            if {[dict get $a pin] eq $p} { lappend L {*}[arc_lines $a] }
        }
        lappend L "        \}"
    }
    lappend L "    \}"
    return $L
}

# One arc: its timing group (with its `when` when it has one) and its
# internal_power group (likewise).
proc folis::liberty::arc_lines {a} {
    variable tables
    variable power_tables
    set k [size_of $a]
    set w [expr {[dict get $a when] eq "" ? {} : [list "                when : [q [dict get $a when]];"]}]
    set L [list "            timing () \{" "                related_pin : [q [dict get $a related]];" {*}$w \
        "                timing_sense : [dict get $a sense];" "                timing_type : [dict get $a type];"]
    foreach t $tables { lappend L {*}[table_lines $t folis_delay_$k $a] }
    lappend L "            \}"
    lappend L "            internal_power () \{" "                related_pin : [q [dict get $a related]];" {*}$w \
        "                related_pg_pin : [q VPWR];"
    foreach t $power_tables { lappend L {*}[table_lines $t folis_power_$k $a] }
    lappend L "            \}"
    return $L
}

proc folis::liberty::lseq1 {n} { set l {}; for {set i 1} {$i <= $n} {incr i} { lappend l $i }; return $l }

proc folis::liberty::table_lines {t template a} {
    set ind "                "
    set L [list "$ind$t ($template) \{"]
    lappend L "$ind    index_1 ([q [numlist [dict get $a slews]]]);"
    lappend L "$ind    index_2 ([q [numlist [dict get $a loads]]]);"
    set rows [lmap r [dict get $a $t] {q [numlist $r]}]
    lappend L "$ind    values ([join $rows ", \\\n$ind        "]);"
    lappend L "$ind\}"
    return $L
}

