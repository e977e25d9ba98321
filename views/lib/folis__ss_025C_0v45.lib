/*
 * Folis library, corner ss_025C_0v45: process ss, 25 C, VDD 0.45 V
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
            capacitance : 0.00142694;
            rise_capacitance : 0.00142681;
            fall_capacitance : 0.00142707;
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
                    index_1 ("430.562, 841.273, 1643.76, 3211.73, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("300.465, 353.225, 458.604, 669.193, 1090.3", \
                        "472.182, 533.867, 638.99, 849.503, 1270.54", \
                        "722.009, 838.668, 989.291, 1202.05, 1622.89", \
                        "1042.99, 1259.59, 1541.66, 1878.88, 2311.85", \
                        "1376.9, 1770.86, 2288.96, 2915.02, 3625.75");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("430.562, 841.273, 1643.76, 3211.73, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("596.544, 781.664, 1149.2, 1880.41, 3338.67", \
                        "804.557, 989.309, 1356.85, 2088.68, 3547.95", \
                        "1215.65, 1399.82, 1766.64, 2498.31, 3958.18", \
                        "2023.27, 2206.29, 2572.3, 3303.47, 4763.33", \
                        "3492.09, 3770.61, 4151.44, 4880.69, 6339.19");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("430.562, 841.273, 1643.76, 3211.73, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("215.947, 303.177, 491.748, 890.459, 1695.89", \
                        "319.622, 384.921, 543.771, 906.984, 1695.98", \
                        "593.997, 632.613, 735.452, 1029.76, 1738.88", \
                        "1119.12, 1189.19, 1270.18, 1438.71, 1998.92", \
                        "2072.47, 2206.93, 2363.63, 2527.87, 2830.01");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("430.562, 841.273, 1643.76, 3211.73, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("654.397, 1009.2, 1718.83, 3138.07, 5976.55", \
                        "654.401, 1009.21, 1718.81, 3138.07, 5976.56", \
                        "694.816, 1022.25, 1718.84, 3138.08, 5976.56", \
                        "899.471, 1163.28, 1778.77, 3139.95, 5976.57", \
                        "1522.13, 1667.38, 2127.07, 3302.9, 5986.94");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("430.562, 841.273, 1643.76, 3211.73, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("0.000287112, 0.000288161, 0.000288516, 0.000288662, 0.000288892", \
                        "0.000285888, 0.000287035, 0.00028797, 0.000288323, 0.000288589", \
                        "0.000284224, 0.00028548, 0.000286825, 0.000287739, 0.000288178", \
                        "0.00028344, 0.000284535, 0.000285828, 0.000287096, 0.00028777", \
                        "0.000286384, 0.000286193, 0.000286436, 0.000287235, 0.000287755");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("430.562, 841.273, 1643.76, 3211.73, 6275.39");
                    index_2 ("0.00142611, 0.00285222, 0.00570444, 0.0114089, 0.0228178");
                    values ("-9.23649e-06, -6.48856e-06, -3.40771e-06, -7.51522e-07, 8.23607e-07", \
                        "-1.31832e-05, -1.06849e-05, -7.51841e-06, -4.18968e-06, -1.61887e-06", \
                        "-1.64814e-05, -1.44267e-05, -1.17093e-05, -8.43839e-06, -5.22994e-06", \
                        "-1.87653e-05, -1.74166e-05, -1.53927e-05, -1.27221e-05, -9.70034e-06", \
                        "-1.8577e-05, -1.8467e-05, -1.7797e-05, -1.64138e-05, -1.43949e-05");
                }
            }
        }
    }
}
