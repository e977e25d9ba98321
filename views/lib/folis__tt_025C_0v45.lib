/*
 * Folis library, corner tt_025C_0v45: process tt, 25 C, VDD 0.45 V
 * (Folis library specification, §4 and §6).
 * Written by folis::liberty::write from one measures dict per cell (the
 * keys of the characteriser's measures.tcl).
 * Units: time 1 ns, capacitance 1 pF, voltage 1 V, leakage power 1 nW,
 * current 1 uA, pulling resistance 1 kohm.
 * internal_power tables (rise_power, fall_power) hold the internal energy
 * per output transition in pJ (voltage unit x capacitance unit = 1 V x 1 pF).
 * NLDM tables: index_1 = input transition (ns), index_2 = output load (pF).
 * Delay from 50 % of the input to 50 % of the output;
 * transition from 10 % to 90 %.
 * max_transition and max_capacitance of an output: the greatest input
 * transition and the greatest load of its tables.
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
            when : "!A";
            value : 9.66227e-05;
        }
        leakage_power () {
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
            capacitance : 0.00148353;
            rise_capacitance : 0.00148329;
            fall_capacitance : 0.00148377;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 932.272;
            max_capacitance : 0.0237266;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("99.2128, 173.705, 304.127, 532.475, 932.272");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("85.3311, 106.345, 148.197, 231.729, 398.672", \
                        "117.401, 138.374, 180.216, 263.764, 430.718", \
                        "170.212, 194.568, 236.341, 319.884, 486.84", \
                        "239.766, 281.772, 334.775, 418.235, 585.153", \
                        "322.23, 393.491, 484.445, 590.605, 757.361");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("99.2128, 173.705, 304.127, 532.475, 932.272");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("105.877, 133.801, 189.131, 299.149, 518.638", \
                        "143.258, 171.173, 226.572, 336.719, 556.329", \
                        "209.248, 237.07, 292.444, 402.669, 622.402", \
                        "324.738, 353.02, 408.306, 518.49, 738.24", \
                        "507.814, 552.582, 611.624, 721.714, 941.498");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("99.2128, 173.705, 304.127, 532.475, 932.272");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("76.6302, 116.233, 198.866, 365.475, 698.675", \
                        "90.3224, 125.123, 201.719, 365.479, 698.683", \
                        "128.862, 155.189, 220.889, 371.668, 698.694", \
                        "217.173, 231.458, 278.505, 406.825, 708.493", \
                        "370.284, 392.263, 418.194, 509.062, 767.548");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("99.2128, 173.705, 304.127, 532.475, 932.272");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("94.1494, 147.065, 252.897, 464.556, 887.868", \
                        "95.4054, 147.073, 252.902, 464.556, 887.872", \
                        "106.786, 152.907, 253.524, 464.555, 887.879", \
                        "142.938, 179.174, 267.276, 466.15, 887.872", \
                        "232.346, 251.777, 318.203, 491.558, 890.062");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (folis_power_5x5) {
                    index_1 ("99.2128, 173.705, 304.127, 532.475, 932.272");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("0.000289217, 0.000290478, 0.00029177, 0.000292376, 0.000292671", \
                        "0.000287338, 0.000289005, 0.000290701, 0.000291538, 0.000292224", \
                        "0.00028577, 0.000287461, 0.000289355, 0.000290833, 0.000291346", \
                        "0.000285263, 0.000286465, 0.000288193, 0.000289883, 0.000290926", \
                        "0.000287628, 0.000287736, 0.000288358, 0.000289504, 0.000290382");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("99.2128, 173.705, 304.127, 532.475, 932.272");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("-1.65022e-05, -1.33533e-05, -1.04001e-05, -8.13474e-06, -7.19774e-06", \
                        "-2.05983e-05, -1.73579e-05, -1.37146e-05, -1.06056e-05, -8.81034e-06", \
                        "-2.42509e-05, -2.14155e-05, -1.77755e-05, -1.4038e-05, -1.12774e-05", \
                        "-2.70147e-05, -2.49184e-05, -2.18757e-05, -1.82243e-05, -1.48495e-05", \
                        "-2.79872e-05, -2.70901e-05, -2.53056e-05, -2.25377e-05, -1.92961e-05");
                }
            }
        }
    }
}
