/*
 * Folis library, corner tt_025C_0v45: process tt, 25 C, VDD 0.45 V
 * (Folis library specification, §4 and §6).
 * Written by folis::liberty::write from one measures dict per cell (the
 * keys of the characteriser's measures.tcl).
 * Units: time 1 ns, capacitance 1 pF, voltage 1 V, leakage power 1 nW,
 * current 1 uA, pulling resistance 1 kohm.
 * NLDM tables: index_1 = input transition (ns), index_2 = output load (pF).
 * Delay from 50 % of the input to 50 % of the output;
 * transition from 10 % to 90 %.
 * internal_power tables (rise_power, fall_power): the internal energy per
 * output transition in pJ (capacitance unit x voltage unit squared =
 * 1 pF x 1 V x 1 V), measured by the characteriser's deck
 * (spice/deck.sp.tcl) with one ngspice transient per table point:
 *   - the cell alone, VPWR and VPB on one ideal source, VGND and VNB at 0;
 *     the related input driven by an ideal ramp whose 10-90 % time is the
 *     index_1 value (0-100 % in 1/0.8 of it), the other inputs held at the
 *     arc's side values, an ideal capacitor of the index_2 value on the
 *     output;
 *   - two half periods of equal length, each starting with an input edge
 *     (the output edge of the arc follows it), each long enough for the
 *     output to end within 1 % of VDD of its DC level (checked; a point
 *     that has not settled is could-not-run);
 *   - E of a half period = VDD x the charge the VPWR source delivers from
 *     the start of its input ramp to the start of the next ramp (the
 *     second half period: to 1/1000 of a half period before the end of the
 *     transient), less VDD x I_leak x the length of that window, where
 *     I_leak is the DC current the VPWR source delivers with the input
 *     vector the half period ends in (a DC operating point of the same
 *     cell, each output loaded by four inv_1 inputs). Leakage is taken out
 *     at the new state's level over the whole window, also before the
 *     input's 50 % point and during the edge; the old state's leakage is
 *     not used. (The project's separate bench, tests/bench, counts the old
 *     state's leakage up to the input's 50 % point and the new state's
 *     after it; at its points on inv_1 its fall_power was up to 14 % away
 *     from the Liberty's: the method decides the number.)
 *   - rise_power = E of the half period in which the output rises, less
 *     C_load x VDD^2 (the energy drawn to charge the load capacitor);
 *     fall_power = E of the half period in which the output falls, which
 *     can be negative (the input's edge pushes charge back into VPWR).
 *     The current of the related input's ideal source is in neither.
 * Limits: max_transition of an output is the greatest input transition
 * (index_1) of its tables and max_capacitance their greatest load;
 * max_transition of an input is the least, over the tables related to
 * it, of each table's greatest input transition (the greatest transition
 * every one of them holds); default_max_transition is the least greatest
 * input transition over every table of the library.
 * Slew index: each table's first input transition is at or below the
 * fastest 10-90 % output transition that a cell of this library makes at
 * FO1 (one input of folis__inv_1, its pin A capacitance 0.00148338 pF),
 * read from the transition tables at that load: 73.9264 ns
 * (folis__inv_1 arc A -> Y, rise_transition); the writer checked every table.
 */
library ("folis__tt_025C_0v45") {
    technology (cmos);
    delay_model : table_lookup;
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    revision : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.45;
    operating_conditions ("tt_025C_0v45") {
        process : 1;
        temperature : 25;
        voltage : 0.45;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_0v45";
    voltage_map (VPWR, 0.45);
    voltage_map (VGND, 0);
    voltage_map (VPB, 0.45);
    voltage_map (VNB, 0);
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_upper_threshold_pct_rise : 90;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    default_max_transition : 1000;
    lu_table_template (folis_delay_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    power_lut_template (folis_power_5x5) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }

    cell ("folis__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.00165496;
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A";
            value : 9.66227e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A";
            value : 0.0032133;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : primary_ground;
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : pwell;
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : nwell;
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00148338;
            rise_capacitance : 0.0014833;
            fall_capacitance : 0.00148345;
            max_transition : 1000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1000;
            max_capacitance : 0.0237266;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("36.9574, 84.2899, 192.243, 438.455, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("58.6428, 79.6374, 121.461, 204.977, 371.91", \
                        "78.9217, 99.9367, 141.784, 225.314, 392.256", \
                        "125.392, 146.378, 188.193, 271.738, 438.691", \
                        "213.879, 248.681, 294.205, 377.717, 544.669", \
                        "332.977, 408.981, 506.171, 619.688, 786.568");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("36.9574, 84.2899, 192.243, 438.455, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("75.0779, 102.862, 157.986, 267.811, 487.169", \
                        "98.4419, 126.354, 181.648, 291.631, 511.093", \
                        "152.607, 180.511, 235.914, 346.085, 565.716", \
                        "277.506, 305.218, 360.512, 470.728, 690.522", \
                        "536.666, 584.605, 646.118, 756.142, 975.943");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("36.9574, 84.2899, 192.243, 438.455, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("73.9132, 115.565, 198.866, 365.471, 698.675", \
                        "75.0958, 115.625, 198.87, 365.475, 698.675", \
                        "94.8934, 128.466, 203.522, 365.488, 698.687", \
                        "179.496, 197.405, 252.046, 389.529, 701.687", \
                        "395.16, 419.107, 444.992, 529.813, 781.084");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("36.9574, 84.2899, 192.243, 438.455, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("94.1479, 147.066, 252.895, 464.553, 887.868", \
                        "94.1513, 147.067, 252.891, 464.555, 887.871", \
                        "96.3974, 147.311, 252.902, 464.56, 887.873", \
                        "126.219, 166.527, 259.806, 464.639, 887.894", \
                        "249.28, 266.282, 329.095, 498.173, 891.871");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("36.9574, 84.2899, 192.243, 438.455, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("0.000291679, 0.000292392, 0.00029257, 0.000293078, 0.000293103", \
                        "0.000289718, 0.000291021, 0.000292004, 0.000292527, 0.000292719", \
                        "0.000287096, 0.000288857, 0.000290481, 0.000291605, 0.000292051", \
                        "0.000285232, 0.000286692, 0.000288391, 0.00029019, 0.0002912", \
                        "0.000288245, 0.000288151, 0.000288526, 0.000289563, 0.000290512");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("36.9574, 84.2899, 192.243, 438.455, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("-1.01559e-05, -8.07652e-06, -6.4956e-06, -5.69853e-06, -5.73365e-06", \
                        "-1.53294e-05, -1.23063e-05, -9.49338e-06, -7.58166e-06, -6.85853e-06", \
                        "-2.13003e-05, -1.80985e-05, -1.44121e-05, -1.11538e-05, -9.18869e-06", \
                        "-2.62035e-05, -2.37868e-05, -2.05196e-05, -1.67267e-05, -1.34936e-05", \
                        "-2.78985e-05, -2.71984e-05, -2.5619e-05, -2.30472e-05, -1.98942e-05");
                }
            }
        }
    }
}
