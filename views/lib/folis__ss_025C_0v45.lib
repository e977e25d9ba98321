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
 * Arcs (§6): a timing group and an internal_power group per arc. An arc
 * with a `when` was measured with the side inputs in that state (the worst
 * of the states that let the input through, or, where the input's sense
 * depends on a side input, one arc per state with its own sense); an arc
 * without one had a single such state.
 * internal_power tables (rise_power, fall_power): the internal energy per
 * output transition in pJ (capacitance unit x voltage unit squared =
 * 1 pF x 1 V x 1 V), measured by the characteriser's deck
 * (spice/deck.sp.tcl, spice/nldm.sp.tcl, spice/edges.sp.tcl) with two
 * ngspice transients per table point, one per input edge:
 *   - the cell alone, VPWR and VPB on one ideal source, VGND and VNB at 0;
 *     the related input driven by an ideal ramp whose 10-90 % time is the
 *     index_1 value (0-100 % in 1/0.8 of it), the other inputs held at the
 *     arc's side values, an ideal capacitor of the index_2 value on the
 *     output;
 *   - each transient starts from the DC state with the input at its old
 *     level (the inner nodes of stacks settled), then one input edge (the
 *     output edge of the arc follows it); its window runs from the start
 *     of the input ramp for 1.5 x the index_1 value plus 2 x the sum of
 *     both edges' delays and output transitions at that load with the FO4
 *     slew (taken linearly in the load between FO1 and FO16), less 1/1000
 *     of that, and must see the output end within 1 % of VDD of its DC
 *     level (checked; a point that has not settled is could-not-run);
 *   - E of an edge = VDD x the charge the VPWR source delivers over its
 *     window, less VDD x I_leak x the window's length, where I_leak is
 *     the DC current the VPWR source delivers with the input vector the
 *     edge ends in (a DC operating point of the same cell, each output
 *     loaded by four inv_1 inputs). Leakage is taken out at the new
 *     state's level over the whole window, also before the input's 50 %
 *     point and during the edge; the old state's leakage is not used.
 *     Charge a stack's inner nodes draw after the window is not counted.
 *   - rise_power = E of the edge in which the output rises, less
 *     C_load x VDD^2 (the energy drawn to charge the load capacitor);
 *     fall_power = E of the edge in which the output falls, which can be
 *     negative (the input's edge pushes charge back into VPWR).
 *     The current of the related input's ideal source is in neither.
 * Limits: max_transition of an output is the greatest input transition
 * (index_1) of its tables and max_capacitance their greatest load;
 * max_transition of an input is the least, over the tables related to
 * it, of each table's greatest input transition (the greatest transition
 * every one of them holds); default_max_transition is the least greatest
 * input transition over every table of the library.
 * Slew index: each table's first input transition is at or below the
 * fastest 10-90 % output transition that a cell of this library makes at
 * FO1 (one input of folis__inv_1, its pin A capacitance 0.00142668 pF),
 * read from the transition tables at that load: 185.741 ns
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
    default_max_transition : 5354.38;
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
            capacitance : 0.00142668;
            rise_capacitance : 0.00142668;
            fall_capacitance : 0.00142667;
            max_transition : 6288.79;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6288.79;
            max_capacitance : 0.0228278;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("92.903, 266.48, 764.361, 2192.46, 6288.79");
                    index_2 ("0.00142674, 0.00285348, 0.00570696, 0.0114139, 0.0228278");
                    values ("152.135, 204.95, 310.365, 521.064, 942.336", \
                        "228.263, 281.012, 386.363, 596.984, 1018.16", \
                        "442.411, 499.88, 605.043, 815.496, 1236.25", \
                        "853.122, 1005.49, 1202.76, 1443.24, 1863.74", \
                        "1378.2, 1773.02, 2292.28, 2919.27, 3629.71");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("92.903, 266.48, 764.361, 2192.46, 6288.79");
                    index_2 ("0.00142674, 0.00285348, 0.00570696, 0.0114139, 0.0228278");
                    values ("430.983, 615.295, 981.306, 1710.84, 3168.07", \
                        "514.579, 699.596, 1066.75, 1797.59, 3255.75", \
                        "765.261, 950.008, 1317.47, 2049.24, 3508.28", \
                        "1497.87, 1681.69, 2048.2, 2779.4, 4238.98", \
                        "3498.24, 3777.4, 4159.1, 4888.3, 6346.24");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("92.903, 266.48, 764.361, 2192.46, 6288.79");
                    index_2 ("0.00142674, 0.00285348, 0.00570696, 0.0114139, 0.0228278");
                    values ("185.745, 286.433, 487.884, 890.787, 1696.61", \
                        "192.005, 288.457, 488.029, 890.831, 1696.7", \
                        "298.131, 367.123, 531.777, 901.952, 1696.86", \
                        "781.543, 831.858, 906.654, 1155.27, 1813.37", \
                        "2076.43, 2211.18, 2368.45, 2534.74, 2836.93");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("92.903, 266.48, 764.361, 2192.46, 6288.79");
                    index_2 ("0.00142674, 0.00285348, 0.00570696, 0.0114139, 0.0228278");
                    values ("654.533, 1009.53, 1719.47, 3139.32, 5979.05", \
                        "654.628, 1009.52, 1719.49, 3139.35, 5979.09", \
                        "654.73, 1009.54, 1719.51, 3139.47, 5979.13", \
                        "752.801, 1058.17, 1727.47, 3139.63, 5979.1", \
                        "1525.23, 1670.21, 2129.44, 3305.76, 5991.19");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("92.903, 266.48, 764.361, 2192.46, 6288.79");
                    index_2 ("0.00142674, 0.00285348, 0.00570696, 0.0114139, 0.0228278");
                    values ("0.000288852, 0.00028901, 0.000289203, 0.000288901, 0.000288815", \
                        "0.000287596, 0.000287952, 0.000287881, 0.000287899, 0.000288156", \
                        "0.000285482, 0.000286652, 0.000287323, 0.000287015, 0.000285611", \
                        "0.000283793, 0.000285701, 0.000285744, 0.000286323, 0.000285722", \
                        "0.000286488, 0.000286287, 0.000286556, 0.000288425, 0.000286166");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("92.903, 266.48, 764.361, 2192.46, 6288.79");
                    index_2 ("0.00142674, 0.00285348, 0.00570696, 0.0114139, 0.0228278");
                    values ("-7.66246e-07, 1.16396e-06, 2.55996e-06, 3.25995e-06, 3.2618e-06", \
                        "-6.36396e-06, -3.5803e-06, -8.72005e-07, 1.03222e-06, 1.98921e-06", \
                        "-1.26904e-05, -1.01395e-05, -6.95179e-06, -3.6878e-06, -1.22044e-06", \
                        "-1.76897e-05, -1.58796e-05, -1.33986e-05, -1.03867e-05, -7.16202e-06", \
                        "-1.85916e-05, -1.84768e-05, -1.77953e-05, -1.64234e-05, -1.44479e-05");
                }
            }
        }
    }

    cell ("folis__nand3_1") {
        area : 8.7584;
        cell_leakage_power : 0.000195284;
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&!C";
            value : 9.36e-06;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&C";
            value : 1.50588e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&!C";
            value : 1.52255e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&C";
            value : 4.16414e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&!C";
            value : 1.5025e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&C";
            value : 3.73506e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&!C";
            value : 3.67197e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&C";
            value : 0.00139189;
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
            capacitance : 0.00258092;
            rise_capacitance : 0.00258087;
            fall_capacitance : 0.00258097;
            max_transition : 5429.39;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00266752;
            rise_capacitance : 0.00270636;
            fall_capacitance : 0.00262867;
            max_transition : 5358.91;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0029479;
            rise_capacitance : 0.00299176;
            fall_capacitance : 0.00290405;
            max_transition : 5354.38;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B&C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 5429.39;
            max_capacitance : 0.0228008;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("142.777, 354.553, 880.45, 2186.39, 5429.39");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("238.939, 292.138, 397.871, 608.655, 1029.56", \
                        "330.964, 384.356, 490.341, 701.29, 1122.3", \
                        "560.569, 613.892, 720.08, 931.251, 1352.38", \
                        "1019.67, 1127.7, 1284.09, 1503.65, 1924.68", \
                        "1690.83, 1937.97, 2299.46, 2775.59, 3346.62");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("142.777, 354.553, 880.45, 2186.39, 5429.39");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("606.504, 773.94, 1106.36, 1768.03, 3088.21", \
                        "682.747, 851.203, 1185.19, 1848.6, 3170.35", \
                        "893.37, 1061.54, 1395.93, 2060.78, 3384.46", \
                        "1438.8, 1603.87, 1935.31, 2598.28, 3921.96", \
                        "2703.42, 2935.65, 3307.97, 3958.77, 5273.59");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("142.777, 354.553, 880.45, 2186.39, 5429.39");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("285.465, 386.092, 587.132, 989.501, 1794.2", \
                        "288.529, 386.791, 587.332, 989.581, 1794.25", \
                        "373.822, 451.888, 623.808, 999.424, 1794.31", \
                        "790.098, 825.719, 925.642, 1204.9, 1885.59", \
                        "1854.91, 1943.63, 2059.53, 2193.68, 2603.93");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("142.777, 354.553, 880.45, 2186.39, 5429.39");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("832.339, 1117.15, 1686.29, 2824.08, 5099.02", \
                        "832.058, 1117.15, 1686.31, 2824.07, 5099.07", \
                        "828.699, 1113.27, 1685.96, 2824.33, 5099.27", \
                        "948.429, 1194.59, 1719.18, 2825.55, 5099.63", \
                        "1609.1, 1764.46, 2151.07, 3082.29, 5177.34");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("142.777, 354.553, 880.45, 2186.39, 5429.39");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("0.000515914, 0.000517081, 0.000518417, 0.000519844, 0.000519298", \
                        "0.000511536, 0.000513705, 0.000516839, 0.000518757, 0.000518767", \
                        "0.00050402, 0.000507444, 0.000511358, 0.000515091, 0.000517128", \
                        "0.000498344, 0.000499969, 0.000504063, 0.000508713, 0.000512447", \
                        "0.000503625, 0.000503631, 0.000504412, 0.000505253, 0.000508784");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("142.777, 354.553, 880.45, 2186.39, 5429.39");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("9.9725e-05, 0.000101682, 0.000103681, 0.000104595, 0.000104621", \
                        "9.14938e-05, 9.46283e-05, 9.78821e-05, 0.000100768, 0.00010212", \
                        "8.21602e-05, 8.50631e-05, 8.9058e-05, 9.34377e-05, 9.66904e-05", \
                        "7.48147e-05, 7.67956e-05, 7.99025e-05, 8.39929e-05, 8.80947e-05", \
                        "7.36089e-05, 7.34315e-05, 7.37694e-05, 7.49302e-05, 7.70211e-05");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("159.747, 384.454, 925.242, 2226.72, 5358.91");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("279.194, 334.091, 442.369, 656.574, 1081.44", \
                        "376.819, 431.826, 540.304, 754.505, 1179.41", \
                        "613.353, 668.017, 776.544, 990.958, 1415.86", \
                        "1112.17, 1205.32, 1345.73, 1561.61, 1986.34", \
                        "1880.17, 2085.29, 2398.45, 2827.94, 3362.4");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("159.747, 384.454, 925.242, 2226.72, 5358.91");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("817.949, 983.929, 1314.81, 1975.25, 3294.6", \
                        "916.492, 1082.85, 1414.35, 2075.42, 3395.4", \
                        "1161.86, 1328.22, 1659.99, 2321.72, 3642.52", \
                        "1762.21, 1928.4, 2259.98, 2921.68, 4242.93", \
                        "3168.88, 3352.86, 3686.19, 4348.51, 5670.09");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("159.747, 384.454, 925.242, 2226.72, 5358.91");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("319.47, 421.713, 625.226, 1030.66, 1839.28", \
                        "320.18, 421.902, 625.425, 1030.83, 1839.43", \
                        "384.61, 471.259, 653.99, 1038.71, 1839.89", \
                        "743.463, 794.201, 918.527, 1222.04, 1920.98", \
                        "1712.66, 1814.77, 1949.76, 2114.42, 2575.92");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("159.747, 384.454, 925.242, 2226.72, 5358.91");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("832.666, 1117.25, 1686.29, 2824.1, 5099.04", \
                        "832.776, 1117.33, 1686.39, 2824.05, 5099.1", \
                        "832.74, 1117.51, 1686.58, 2824.14, 5099.25", \
                        "837.021, 1118.51, 1686.9, 2824.53, 5099.67", \
                        "1069.75, 1315.91, 1825.38, 2887.87, 5104.45");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("159.747, 384.454, 925.242, 2226.72, 5358.91");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("0.000686004, 0.000690134, 0.000696251, 0.000705033, 0.000715142", \
                        "0.000682361, 0.000686879, 0.00069367, 0.000702348, 0.000713285", \
                        "0.000676673, 0.000681915, 0.000689656, 0.000699799, 0.00071118", \
                        "0.000672155, 0.000677185, 0.000684988, 0.000695655, 0.000707804", \
                        "0.000678674, 0.000681591, 0.000687293, 0.00069508, 0.000706306");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("159.747, 384.454, 925.242, 2226.72, 5358.91");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("0.00013351, 0.000134301, 0.000134962, 0.000135217, 0.000134251", \
                        "0.000129733, 0.000130899, 0.000132174, 0.000133044, 0.000132891", \
                        "0.000125141, 0.000126335, 0.000127919, 0.000129452, 0.000130019", \
                        "0.000119665, 0.000120608, 0.000121929, 0.000123395, 0.000124403", \
                        "0.000112634, 0.000113351, 0.000114316, 0.000115377, 0.00011618");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("171.725, 405.791, 958.896, 2265.9, 5354.38");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("303.121, 359.839, 470.931, 688.764, 1117.97", \
                        "404.746, 461.505, 572.6, 790.511, 1219.64", \
                        "648.26, 704.01, 814.434, 1032.22, 1461.27", \
                        "1171.35, 1258.06, 1390.81, 1606.28, 2034.24", \
                        "1997.06, 2183.18, 2472.63, 2878.07, 3393.38");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("171.725, 405.791, 958.896, 2265.9, 5354.38");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("910.578, 1077.19, 1408.81, 2069.87, 3389.64", \
                        "1025.77, 1192.95, 1525.39, 2187.53, 3508.27", \
                        "1304.53, 1471.72, 1804.53, 2467.19, 3788.96", \
                        "1947.87, 2114.86, 2447.55, 3110.7, 4433.46", \
                        "3397.3, 3564.45, 3897.02, 4559.89, 5882.63");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("171.725, 405.791, 958.896, 2265.9, 5354.38");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("343.309, 446.706, 651.944, 1059.66, 1870.93", \
                        "341.989, 445.765, 651.665, 1059.8, 1870.99", \
                        "393.441, 484.762, 673.039, 1063.91, 1871.45", \
                        "715.021, 774.052, 912.272, 1229.78, 1944.57", \
                        "1617.78, 1726.63, 1874.09, 2062.48, 2557.52");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("171.725, 405.791, 958.896, 2265.9, 5354.38");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("832.576, 1117.22, 1686.31, 2824.1, 5099.04", \
                        "832.707, 1117.26, 1686.42, 2824.12, 5099.11", \
                        "832.82, 1117.52, 1686.49, 2824.3, 5099.29", \
                        "833.03, 1117.41, 1686.73, 2824.23, 5099.66", \
                        "910.454, 1179.04, 1724.1, 2834.73, 5100.1");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("171.725, 405.791, 958.896, 2265.9, 5354.38");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("0.000857042, 0.000864758, 0.000876154, 0.000893526, 0.000914523", \
                        "0.000853891, 0.000861399, 0.000872947, 0.000890117, 0.000911607", \
                        "0.000849881, 0.000857706, 0.000870205, 0.000887089, 0.000909624", \
                        "0.000847459, 0.000855173, 0.000867436, 0.00088479, 0.00090629", \
                        "0.000857427, 0.000862838, 0.000872619, 0.00088704, 0.000907411");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("171.725, 405.791, 958.896, 2265.9, 5354.38");
                    index_2 ("0.00142505, 0.0028501, 0.0057002, 0.0114004, 0.0228008");
                    values ("0.000112546, 0.000113945, 0.000115274, 0.000116091, 0.000115522", \
                        "0.00010696, 0.000108931, 0.000111343, 0.000112968, 0.000113532", \
                        "0.000100405, 0.000102309, 0.000104921, 0.000107585, 0.000109041", \
                        "9.3264e-05, 9.49354e-05, 9.73819e-05, 0.000100214, 0.000102795", \
                        "8.4105e-05, 8.5532e-05, 8.74744e-05, 8.97519e-05, 9.21049e-05");
                }
            }
        }
    }

    cell ("folis__nor3_1") {
        area : 11.2608;
        cell_leakage_power : 0.000611315;
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&!C";
            value : 2.68535e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&C";
            value : 0.001391;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&!C";
            value : 0.00107035;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&C";
            value : 0.000393723;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&!C";
            value : 0.00101931;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&C";
            value : 0.000393818;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&!C";
            value : 0.000369186;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&C";
            value : 0.000226285;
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
            capacitance : 0.00334858;
            rise_capacitance : 0.0033412;
            fall_capacitance : 0.00335596;
            max_transition : 7438.48;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00376796;
            rise_capacitance : 0.00376291;
            fall_capacitance : 0.003773;
            max_transition : 7166.03;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00360757;
            rise_capacitance : 0.00360767;
            fall_capacitance : 0.00360747;
            max_transition : 6826.13;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B|C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 7438.48;
            max_capacitance : 0.0228094;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("150.26, 398.57, 1057.22, 2804.3, 7438.48");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("369.941, 420.713, 522.222, 725.098, 1130.74", \
                        "476.604, 527.432, 628.89, 831.762, 1237.33", \
                        "732.866, 783.844, 885.543, 1088.49, 1494.25", \
                        "1258.88, 1341.73, 1484.31, 1719.19, 2128.55", \
                        "1940.4, 2138.01, 2460.15, 2943.25, 3626");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("150.26, 398.57, 1057.22, 2804.3, 7438.48");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("1201.88, 1398.09, 1782.53, 2535.67, 4018.4", \
                        "1319.12, 1516.01, 1901.55, 2656.2, 4140.53", \
                        "1646.56, 1843.44, 2229.23, 2984.76, 4470.46", \
                        "2537.92, 2734.46, 3119.64, 3874.58, 5360.3", \
                        "4926.46, 5121.55, 5505.56, 6258.75, 7742.29");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("150.26, 398.57, 1057.22, 2804.3, 7438.48");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("300.544, 388.219, 563.658, 914.854, 1617.18", \
                        "300.612, 388.547, 563.664, 915.017, 1617.24", \
                        "314.844, 399.514, 570.126, 916.034, 1618.27", \
                        "554.455, 636.286, 782.411, 1081.5, 1716.68", \
                        "1413.56, 1544.01, 1762.41, 2104.31, 2632.18");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("150.26, 398.57, 1057.22, 2804.3, 7438.48");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("1644.35, 2016.6, 2751.8, 4204.45, 7082.44", \
                        "1644.37, 2016.64, 2751.82, 4204.47, 7082.46", \
                        "1644.42, 2016.68, 2751.86, 4204.51, 7082.58", \
                        "1645.59, 2016.08, 2752.08, 4204.78, 7082.8", \
                        "1993.33, 2305.75, 2947.9, 4285.83, 7085.65");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("150.26, 398.57, 1057.22, 2804.3, 7438.48");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("0.000941876, 0.000942215, 0.00094221, 0.000942027, 0.000941398", \
                        "0.000941783, 0.000942968, 0.000944063, 0.000944938, 0.000945258", \
                        "0.000939523, 0.000939998, 0.00094036, 0.000942175, 0.000941303", \
                        "0.000937114, 0.000938451, 0.000938087, 0.000939792, 0.000939793", \
                        "0.000935277, 0.00093612, 0.000937332, 0.000938657, 0.000939571");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("150.26, 398.57, 1057.22, 2804.3, 7438.48");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("0.000396891, 0.000402596, 0.000411633, 0.000424315, 0.000438842", \
                        "0.000387101, 0.000393067, 0.000403373, 0.000417478, 0.000433307", \
                        "0.000375583, 0.000381886, 0.000392182, 0.000407121, 0.000425151", \
                        "0.000367368, 0.000372889, 0.000382177, 0.000395894, 0.000413334", \
                        "0.000366981, 0.000370922, 0.000377741, 0.000388359, 0.00040245");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("150.364, 395.073, 1038.03, 2727.38, 7166.03");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("318.79, 369.58, 471.034, 673.901, 1079.54", \
                        "411.925, 462.715, 564.204, 767.007, 1172.58", \
                        "649.216, 701.141, 803.09, 1006.2, 1411.94", \
                        "1093.2, 1194.67, 1360.41, 1615.6, 2030.09", \
                        "1581.94, 1817.98, 2191.86, 2734.59, 3468.18");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("150.364, 395.073, 1038.03, 2727.38, 7166.03");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("1003.95, 1193.96, 1568.87, 2309.35, 3777.48", \
                        "1117.12, 1307.91, 1684.1, 2426.73, 3897.32", \
                        "1435.94, 1626.18, 2002.24, 2745.37, 4217.58", \
                        "2298.92, 2488.39, 2863.12, 3604.6, 5075.68", \
                        "4590.09, 4777.35, 5150.08, 5889.13, 7356.85");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("150.364, 395.073, 1038.03, 2727.38, 7166.03");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("300.66, 388.278, 563.649, 914.801, 1617.18", \
                        "301.115, 388.902, 563.856, 915.114, 1617.41", \
                        "354.965, 433.307, 593.941, 927.569, 1618.61", \
                        "712.038, 788.321, 920.747, 1184.5, 1775.96", \
                        "1741.21, 1868.42, 2072.58, 2377.19, 2834.36");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("150.364, 395.073, 1038.03, 2727.38, 7166.03");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("1437.63, 1801.56, 2524.42, 3960.82, 6819.48", \
                        "1437.56, 1801.6, 2524.47, 3960.83, 6819.51", \
                        "1437.69, 1801.59, 2524.45, 3960.95, 6819.57", \
                        "1454.82, 1807.53, 2524.63, 3961.13, 6819.83", \
                        "1908.15, 2187.88, 2785.33, 4072.56, 6826.17");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("150.364, 395.073, 1038.03, 2727.38, 7166.03");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("0.000858415, 0.000858355, 0.000858674, 0.000858599, 0.000858286", \
                        "0.000856875, 0.000857183, 0.000856516, 0.000856222, 0.000855388", \
                        "0.000855127, 0.000855483, 0.00085554, 0.000856427, 0.000854538", \
                        "0.000854134, 0.000855026, 0.00085503, 0.000855968, 0.000855789", \
                        "0.000853695, 0.000854195, 0.000854972, 0.000855797, 0.000855511");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("150.364, 395.073, 1038.03, 2727.38, 7166.03");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("0.000198918, 0.000202704, 0.000208289, 0.000215196, 0.000221758", \
                        "0.000186541, 0.00019125, 0.000198655, 0.000207155, 0.000216258", \
                        "0.000174843, 0.000179061, 0.000186039, 0.000195155, 0.000207324", \
                        "0.000165456, 0.000168708, 0.000174063, 0.000181905, 0.000191839", \
                        "0.000163731, 0.000165423, 0.000168455, 0.000173356, 0.00017964");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("149.467, 388.555, 1010.09, 2625.84, 6826.13");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("248.111, 299.158, 400.866, 603.935, 1009.68", \
                        "324.589, 375.453, 477.017, 679.884, 1085.52", \
                        "518.342, 577.555, 678.865, 879.338, 1283.27", \
                        "809.813, 928.666, 1115.86, 1392.9, 1808.74", \
                        "1001.4, 1258.9, 1657.35, 2222.96, 2979.54");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("149.467, 388.555, 1010.09, 2625.84, 6826.13");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("800.655, 989.631, 1362.41, 2098.82, 3561.37", \
                        "903.629, 1092.95, 1467.32, 2207.56, 3674.92", \
                        "1206.69, 1394.03, 1766.41, 2506.19, 3976.48", \
                        "2029.48, 2214.74, 2584.19, 3320.12, 4787.3", \
                        "4193.11, 4380.26, 4745.46, 5476.73, 6938.48");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("149.467, 388.555, 1010.09, 2625.84, 6826.13");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("298.73, 387.287, 563.319, 914.831, 1617.16", \
                        "307.389, 391.753, 563.382, 914.382, 1617.38", \
                        "441.56, 505.691, 646.563, 958.951, 1626.79", \
                        "944.388, 1010.5, 1122.54, 1333.46, 1869.46", \
                        "2187.42, 2299.53, 2475.2, 2737.5, 3141.97");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("149.467, 388.555, 1010.09, 2625.84, 6826.13");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("1169.99, 1525.01, 2235.09, 3655.12, 6495.28", \
                        "1170.06, 1525.08, 2235.06, 3655.11, 6495.3", \
                        "1170.11, 1525.19, 2235.09, 3655.26, 6495.19", \
                        "1207.89, 1541.6, 2235.53, 3655.41, 6495.71", \
                        "1752.51, 1988.96, 2536.41, 3777.87, 6502.2");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("149.467, 388.555, 1010.09, 2625.84, 6826.13");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("0.000837338, 0.000837634, 0.000838051, 0.000837892, 0.000837465", \
                        "0.000835269, 0.000836038, 0.000836808, 0.000837213, 0.000836951", \
                        "0.000829914, 0.000832003, 0.000833429, 0.00083469, 0.000834609", \
                        "0.000827159, 0.000829091, 0.000831903, 0.000833127, 0.00083453", \
                        "0.000831322, 0.000831511, 0.000832061, 0.000833479, 0.000835846");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("149.467, 388.555, 1010.09, 2625.84, 6826.13");
                    index_2 ("0.00142559, 0.00285118, 0.00570236, 0.0114047, 0.0228094");
                    values ("-6.00567e-05, -5.42221e-05, -4.7302e-05, -4.11599e-05, -3.77229e-05", \
                        "-8.03233e-05, -7.40357e-05, -6.50512e-05, -5.48241e-05, -4.65312e-05", \
                        "-9.77499e-05, -9.3004e-05, -8.55287e-05, -7.51667e-05, -6.32767e-05", \
                        "-0.000112115, -0.000109035, -0.000104031, -9.72046e-05, -8.79477e-05", \
                        "-0.000118884, -0.000118154, -0.0001165, -0.00011344, -0.000108811");
                }
            }
        }
    }
}
