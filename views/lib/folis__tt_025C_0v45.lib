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
 * FO1 (one input of folis__inv_1, its pin A capacitance 0.00148368 pF),
 * read from the transition tables at that load: 73.9348 ns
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
    default_max_transition : 1050;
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
            capacitance : 0.00148368;
            rise_capacitance : 0.00148332;
            fall_capacitance : 0.00148405;
            max_transition : 1050;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1050;
            max_capacitance : 0.0237266;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("36.9574, 85.3243, 196.99, 454.797, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("58.6428, 79.6374, 121.461, 204.977, 371.91", \
                        "79.3648, 100.379, 142.227, 225.761, 392.704", \
                        "127.433, 148.421, 190.228, 273.781, 440.736", \
                        "218.621, 254.68, 301.245, 384.751, 551.706", \
                        "340.444, 419.915, 521.674, 640.677, 808.154");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("36.9574, 85.3243, 196.99, 454.797, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("75.0779, 102.862, 157.986, 267.811, 487.169", \
                        "98.9556, 126.868, 182.166, 292.154, 511.616", \
                        "155.002, 182.905, 238.309, 348.483, 568.121", \
                        "285.818, 313.517, 368.812, 479.017, 698.818", \
                        "557.65, 607.922, 671.586, 781.547, 1001.36");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("36.9574, 85.3243, 196.99, 454.797, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("73.9132, 115.565, 198.866, 365.471, 698.675", \
                        "75.1949, 115.656, 198.868, 365.476, 698.677", \
                        "96.1131, 129.383, 204.048, 365.551, 698.678", \
                        "186.116, 203.115, 256.414, 392.25, 702.598", \
                        "413.332, 438.776, 465.239, 545.579, 791.728");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("36.9574, 85.3243, 196.99, 454.797, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("94.1479, 147.066, 252.895, 464.553, 887.868", \
                        "94.1525, 147.063, 252.896, 464.551, 887.87", \
                        "96.6952, 147.388, 252.901, 464.557, 887.877", \
                        "128.97, 168.573, 260.962, 464.744, 887.896", \
                        "261.731, 277.318, 337.459, 503.381, 893.642");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("36.9574, 85.3243, 196.99, 454.797, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("0.000291679, 0.000292392, 0.00029257, 0.000293078, 0.000293103", \
                        "0.000289525, 0.000290999, 0.000291877, 0.000292242, 0.000292714", \
                        "0.000287017, 0.000288806, 0.000290488, 0.000291543, 0.00029205", \
                        "0.000285177, 0.000286578, 0.000288333, 0.000290137, 0.000290923", \
                        "0.000288717, 0.000288463, 0.000288753, 0.000289623, 0.000290509");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("36.9574, 85.3243, 196.99, 454.797, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("-1.01559e-05, -8.07652e-06, -6.4956e-06, -5.69853e-06, -5.73365e-06", \
                        "-1.52594e-05, -1.21934e-05, -9.32427e-06, -7.35085e-06, -6.57398e-06", \
                        "-2.14644e-05, -1.828e-05, -1.45841e-05, -1.12926e-05, -9.28289e-06", \
                        "-2.63718e-05, -2.402e-05, -2.07806e-05, -1.70092e-05, -1.37398e-05", \
                        "-2.78009e-05, -2.72455e-05, -2.58179e-05, -2.33957e-05, -2.03306e-05");
                }
            }
        }
    }
}
