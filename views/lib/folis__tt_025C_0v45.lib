/*
 * Folis library, corner tt_025C_0v45: process tt, 25 C, VDD 0.45 V
 * (Folis library specification, §4 and §6).
 * Written by folis::liberty::write from one measures dict per cell (the
 * keys of the characteriser's measures.tcl).
 * Units: time 1 ns, capacitance 1 pF, voltage 1 V, leakage power 1 nW,
 * current 1 uA, pulling resistance 1 kohm.
 * internal_power tables (rise_power, fall_power) hold the internal energy
 * per output transition in pJ (capacitance unit x voltage unit squared =
 * 1 pF x 1 V x 1 V): rise_power is the energy drawn from VPWR while the
 * output rises less C_load x VDD^2 (the energy drawn to charge the load);
 * fall_power is the energy drawn from VPWR while it falls, which can be
 * negative (the input's edge pushes charge back into VPWR).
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
            capacitance : 0.00148341;
            rise_capacitance : 0.00148331;
            fall_capacitance : 0.0014835;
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
                    index_1 ("99.2128, 176.777, 314.981, 561.231, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("85.3311, 106.345, 148.197, 231.729, 398.672", \
                        "118.726, 139.699, 181.538, 265.084, 432.038", \
                        "174.099, 199.247, 241.016, 324.551, 491.511", \
                        "247.062, 291.253, 347.063, 430.642, 597.535", \
                        "332.977, 408.981, 506.171, 619.688, 786.568");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("99.2128, 176.777, 314.981, 561.231, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("105.877, 133.801, 189.131, 299.149, 518.638", \
                        "144.805, 172.72, 228.12, 338.273, 557.879", \
                        "214.753, 242.573, 297.936, 408.165, 627.906", \
                        "338.802, 367.646, 422.909, 533.099, 752.842", \
                        "536.666, 584.605, 646.118, 756.142, 975.943");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("99.2128, 176.777, 314.981, 561.231, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("76.6302, 116.233, 198.866, 365.475, 698.675", \
                        "91.0413, 125.654, 201.978, 365.482, 698.685", \
                        "132.623, 158.258, 223.061, 372.748, 698.696", \
                        "228.597, 242.438, 287.204, 412.765, 711.327", \
                        "395.16, 419.107, 444.992, 529.813, 781.084");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("99.2128, 176.777, 314.981, 561.231, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("94.1494, 147.065, 252.897, 464.556, 887.868", \
                        "95.5494, 147.085, 252.903, 464.557, 887.876", \
                        "108.13, 153.774, 253.789, 464.569, 887.885", \
                        "148.46, 183.457, 269.983, 467.04, 887.902", \
                        "249.28, 266.282, 329.095, 498.173, 891.871");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("99.2128, 176.777, 314.981, 561.231, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("0.000289217, 0.000290478, 0.00029177, 0.000292376, 0.000292671", \
                        "0.000287377, 0.000289077, 0.000290668, 0.000291484, 0.000292219", \
                        "0.000285633, 0.000287368, 0.000289248, 0.000290792, 0.000291565", \
                        "0.000285275, 0.000286393, 0.000288108, 0.00028969, 0.000290872", \
                        "0.000288245, 0.000288151, 0.000288526, 0.000289563, 0.000290512");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("99.2128, 176.777, 314.981, 561.231, 1000");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("-1.65022e-05, -1.33533e-05, -1.04001e-05, -8.13474e-06, -7.19774e-06", \
                        "-2.07334e-05, -1.74863e-05, -1.38304e-05, -1.06995e-05, -8.76335e-06", \
                        "-2.44604e-05, -2.1656e-05, -1.80418e-05, -1.42813e-05, -1.14678e-05", \
                        "-2.72008e-05, -2.51919e-05, -2.22163e-05, -1.86324e-05, -1.53014e-05", \
                        "-2.78985e-05, -2.71984e-05, -2.5619e-05, -2.30472e-05, -1.98942e-05");
                }
            }
        }
    }
}
