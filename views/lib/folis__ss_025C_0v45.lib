/*
 * Folis library, corner ss_025C_0v45: process ss, 25 C, VDD 0.45 V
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
 * FO1 (one input of folis__inv_1, its pin A capacitance 0.00142664 pF),
 * read from the transition tables at that load: 185.667 ns
 * (folis__inv_1 arc A -> Y, rise_transition); the writer checked every table.
 */
library ("folis__ss_025C_0v45") {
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
    operating_conditions ("ss_025C_0v45") {
        process : 1;
        temperature : 25;
        voltage : 0.45;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_025C_0v45";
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
    default_max_transition : 6275.39;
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
        cell_leakage_power : 0.000236595;
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A";
            value : 9.05603e-06;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A";
            value : 0.000464135;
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
            capacitance : 0.00142664;
            rise_capacitance : 0.00142638;
            fall_capacitance : 0.0014269;
            max_transition : 6275.39;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6275.39;
            max_capacitance : 0.0228178;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("92.8185, 266.156, 763.199, 2188.46, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("152.221, 205.033, 310.431, 521.052, 942.183", \
                        "228.236, 281.045, 386.45, 597.067, 1018.18", \
                        "442.292, 499.49, 604.69, 815.215, 1236.27", \
                        "851.977, 1004.28, 1201.59, 1441.76, 1862.14", \
                        "1376.9, 1770.86, 2288.96, 2915.02, 3625.75");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("92.8185, 266.156, 763.199, 2188.46, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("431.196, 615.377, 981.213, 1710.48, 3167.17", \
                        "514.727, 699.825, 1066.98, 1797.5, 3255.11", \
                        "764.808, 949.636, 1317.22, 2049.01, 3508.11", \
                        "1495.79, 1679.51, 2046.09, 2777.47, 4237.3", \
                        "3492.09, 3770.61, 4151.44, 4880.69, 6339.19");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("92.8185, 266.156, 763.199, 2188.46, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("185.63, 286.317, 487.687, 890.433, 1695.9", \
                        "191.539, 287.71, 487.708, 890.452, 1695.91", \
                        "296.615, 366.033, 530.517, 900.587, 1695.97", \
                        "779.856, 829.238, 904.19, 1153.31, 1809.27", \
                        "2072.47, 2206.93, 2363.63, 2527.87, 2830.01");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("92.8185, 266.156, 763.199, 2188.46, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("654.404, 1009.2, 1718.82, 3138.07, 5976.56", \
                        "654.395, 1009.23, 1718.84, 3138.07, 5976.55", \
                        "654.382, 1009.2, 1718.82, 3138.08, 5976.55", \
                        "751.877, 1057.07, 1725.85, 3138.12, 5976.58", \
                        "1522.13, 1667.38, 2127.07, 3302.9, 5986.94");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("92.8185, 266.156, 763.199, 2188.46, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("0.000289239, 0.000289412, 0.000289511, 0.000289487, 0.000289405", \
                        "0.000287995, 0.000288514, 0.000289054, 0.000288865, 0.000288971", \
                        "0.000286021, 0.000287096, 0.000288094, 0.000288533, 0.000288595", \
                        "0.000283689, 0.000284968, 0.000286255, 0.000287528, 0.000287815", \
                        "0.000286384, 0.000286193, 0.000286436, 0.000287235, 0.000287755");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("92.8185, 266.156, 763.199, 2188.46, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("-1.83309e-07, 1.4993e-06, 2.84059e-06, 3.57614e-06, 3.59538e-06", \
                        "-6.23515e-06, -3.63018e-06, -9.35791e-07, 1.03231e-06, 2.02704e-06", \
                        "-1.26439e-05, -1.00848e-05, -6.83527e-06, -3.61822e-06, -1.19236e-06", \
                        "-1.76329e-05, -1.58383e-05, -1.3354e-05, -1.02464e-05, -7.06617e-06", \
                        "-1.8577e-05, -1.8467e-05, -1.7797e-05, -1.64138e-05, -1.43949e-05");
                }
            }
        }
    }
}
