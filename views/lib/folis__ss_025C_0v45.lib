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
    default_max_transition : 5360.39;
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
            max_transition : 6288.8;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 6288.8;
            max_capacitance : 0.022828;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("92.9035, 266.481, 764.363, 2192.47, 6288.8");
                    index_2 ("0.00142675, 0.0028535, 0.005707, 0.011414, 0.022828");
                    values ("152.135, 204.951, 310.367, 521.068, 942.344", \
                        "228.264, 281.018, 386.367, 596.988, 1018.17", \
                        "442.414, 499.883, 605.046, 815.502, 1236.26", \
                        "853.125, 1005.49, 1202.77, 1443.25, 1863.75", \
                        "1378.2, 1773.02, 2292.28, 2919.26, 3629.71");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("92.9035, 266.481, 764.363, 2192.47, 6288.8");
                    index_2 ("0.00142675, 0.0028535, 0.005707, 0.011414, 0.022828");
                    values ("430.985, 615.298, 981.312, 1710.86, 3168.1", \
                        "514.581, 699.599, 1066.76, 1797.61, 3255.78", \
                        "765.265, 950.013, 1317.47, 2049.26, 3508.31", \
                        "1497.87, 1681.69, 2048.21, 2779.42, 4239.01", \
                        "3498.24, 3777.4, 4159.11, 4888.31, 6346.26");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("92.9035, 266.481, 764.363, 2192.47, 6288.8");
                    index_2 ("0.00142675, 0.0028535, 0.005707, 0.011414, 0.022828");
                    values ("185.746, 286.434, 487.887, 890.794, 1696.62", \
                        "192.005, 288.471, 488.014, 890.837, 1696.71", \
                        "298.133, 367.128, 531.785, 901.952, 1696.87", \
                        "781.547, 831.865, 906.649, 1155.3, 1813.37", \
                        "2076.43, 2211.18, 2368.45, 2534.78, 2836.98");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("92.9035, 266.481, 764.363, 2192.47, 6288.8");
                    index_2 ("0.00142675, 0.0028535, 0.005707, 0.011414, 0.022828");
                    values ("654.536, 1009.53, 1719.48, 3139.35, 5979.1", \
                        "654.631, 1009.52, 1719.5, 3139.37, 5979.14", \
                        "654.733, 1009.55, 1719.52, 3139.5, 5979.18", \
                        "752.805, 1058.18, 1727.47, 3139.66, 5979.14", \
                        "1525.23, 1670.22, 2129.42, 3305.82, 5991.13");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("92.9035, 266.481, 764.363, 2192.47, 6288.8");
                    index_2 ("0.00142675, 0.0028535, 0.005707, 0.011414, 0.022828");
                    values ("0.000288851, 0.000289011, 0.000289203, 0.000288901, 0.000288815", \
                        "0.000287598, 0.000287946, 0.000287876, 0.000287898, 0.000288156", \
                        "0.000285482, 0.000286529, 0.000287323, 0.000287013, 0.000285607", \
                        "0.000283793, 0.00028577, 0.000285739, 0.000286324, 0.000285722", \
                        "0.000286488, 0.000286287, 0.000286556, 0.000287853, 0.000286148");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("92.9035, 266.481, 764.363, 2192.47, 6288.8");
                    index_2 ("0.00142675, 0.0028535, 0.005707, 0.011414, 0.022828");
                    values ("-7.62495e-07, 1.16256e-06, 2.56013e-06, 3.25972e-06, 3.26177e-06", \
                        "-6.35855e-06, -3.57645e-06, -8.6474e-07, 1.03209e-06, 1.9893e-06", \
                        "-1.26903e-05, -1.014e-05, -6.95158e-06, -3.68809e-06, -1.22051e-06", \
                        "-1.76903e-05, -1.58773e-05, -1.33994e-05, -1.03864e-05, -7.16206e-06", \
                        "-1.85917e-05, -1.84767e-05, -1.77952e-05, -1.64218e-05, -1.44464e-05");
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
            fall_capacitance : 0.00258098;
            max_transition : 5435.57;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00266114;
            rise_capacitance : 0.00269996;
            fall_capacitance : 0.00262231;
            max_transition : 5364.99;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00294786;
            rise_capacitance : 0.00299171;
            fall_capacitance : 0.002904;
            max_transition : 5360.39;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B&C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 5435.57;
            max_capacitance : 0.0228294;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("142.789, 354.675, 880.986, 2188.3, 5435.57");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("239.011, 292.277, 398.142, 609.185, 1030.63", \
                        "331.084, 384.543, 490.66, 701.873, 1123.4", \
                        "560.871, 614.261, 720.58, 932.013, 1353.66", \
                        "1020.36, 1128.58, 1285.18, 1504.9, 1926.58", \
                        "1692.12, 1939.68, 2301.77, 2778.61, 3350.38");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("142.789, 354.675, 880.986, 2188.3, 5435.57");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("606.719, 774.363, 1107.2, 1769.69, 3091.52", \
                        "683.006, 851.672, 1186.07, 1850.31, 3173.71", \
                        "893.801, 1062.18, 1396.98, 2062.66, 3388", \
                        "1439.82, 1605.09, 1936.95, 2600.73, 3926.07", \
                        "2705.87, 2938.55, 3311.38, 3963.01, 5279.51");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("142.789, 354.675, 880.986, 2188.3, 5435.57");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("285.589, 386.343, 587.641, 990.514, 1796.22", \
                        "288.657, 387.004, 587.838, 990.596, 1796.28", \
                        "374.033, 452.198, 624.333, 1000.44, 1796.31", \
                        "790.837, 826.496, 926.209, 1205.4, 1887.68", \
                        "1856.93, 1945.88, 2061.91, 2196.25, 2606.35");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("142.789, 354.675, 880.986, 2188.3, 5435.57");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("832.699, 1117.87, 1687.73, 2826.93, 5104.74", \
                        "832.416, 1117.87, 1687.75, 2826.94, 5104.8", \
                        "829.073, 1113.99, 1687.38, 2827.18, 5104.98", \
                        "948.959, 1195.42, 1720.75, 2828.51, 5105.34", \
                        "1610.62, 1766.18, 2153.24, 3085.56, 5182.56");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("142.789, 354.675, 880.986, 2188.3, 5435.57");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("0.000515921, 0.000517085, 0.000518417, 0.000519886, 0.000519297", \
                        "0.000511534, 0.000513692, 0.000516843, 0.000518759, 0.000518766", \
                        "0.000504014, 0.000507441, 0.00051136, 0.000515087, 0.000517127", \
                        "0.000498355, 0.000499966, 0.000504149, 0.000508661, 0.000512446", \
                        "0.000503645, 0.000503647, 0.000504466, 0.000505262, 0.000508697");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("142.789, 354.675, 880.986, 2188.3, 5435.57");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("9.97495e-05, 0.000101696, 0.000103678, 0.00010458, 0.000104619", \
                        "9.14944e-05, 9.46393e-05, 9.7888e-05, 0.00010077, 0.000102119", \
                        "8.21576e-05, 8.50627e-05, 8.90594e-05, 9.3438e-05, 9.66902e-05", \
                        "7.48115e-05, 7.67933e-05, 7.98839e-05, 8.3992e-05, 8.80918e-05", \
                        "7.36119e-05, 7.34342e-05, 7.37682e-05, 7.49239e-05, 7.70072e-05");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("159.807, 384.67, 925.937, 2228.82, 5364.99");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("279.289, 334.254, 442.666, 657.135, 1082.53", \
                        "376.983, 432.058, 540.669, 755.134, 1180.57", \
                        "613.727, 668.46, 777.119, 991.798, 1417.23", \
                        "1112.98, 1206.45, 1346.91, 1563.07, 1988.33", \
                        "1881.61, 2087.11, 2400.79, 2830.94, 3366.13");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("159.807, 384.67, 925.937, 2228.82, 5364.99");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("818.183, 984.371, 1315.67, 1976.94, 3297.93", \
                        "916.802, 1083.37, 1415.28, 2077.17, 3398.8", \
                        "1162.39, 1328.96, 1661.14, 2323.7, 3646.15", \
                        "1763.38, 1929.79, 2261.78, 2924.31, 4247.2", \
                        "3171.72, 3356.01, 3689.78, 4352.93, 5676.17");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("159.807, 384.67, 925.937, 2228.82, 5364.99");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("319.6, 421.969, 625.736, 1031.67, 1841.3", \
                        "320.308, 422.158, 625.937, 1031.85, 1841.45", \
                        "384.857, 471.594, 654.544, 1039.74, 1841.91", \
                        "744.236, 794.774, 919.437, 1223.28, 1923.06", \
                        "1714.57, 1816.94, 1952.13, 2116.94, 2578.91");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("159.807, 384.67, 925.937, 2228.82, 5364.99");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("833.024, 1117.97, 1687.72, 2826.95, 5104.75", \
                        "833.128, 1118.04, 1687.82, 2826.89, 5104.8", \
                        "833.102, 1118.22, 1688.01, 2826.99, 5104.95", \
                        "837.396, 1119.25, 1688.34, 2827.39, 5105.38", \
                        "1070.82, 1317.15, 1827.21, 2890.91, 5110.19");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("159.807, 384.67, 925.937, 2228.82, 5364.99");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("0.00068601, 0.000690142, 0.000696263, 0.000705052, 0.000715159", \
                        "0.000682364, 0.000686884, 0.000693683, 0.000702363, 0.000713302", \
                        "0.000676435, 0.000681649, 0.000689319, 0.000699377, 0.000710634", \
                        "0.000672342, 0.000677047, 0.000684817, 0.000695418, 0.000707457", \
                        "0.000678702, 0.000681619, 0.000687147, 0.000695108, 0.000706525");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("159.807, 384.67, 925.937, 2228.82, 5364.99");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("0.000133524, 0.000134296, 0.00013495, 0.000135215, 0.000134248", \
                        "0.000129737, 0.000130886, 0.000132174, 0.000133044, 0.000132888", \
                        "0.000125381, 0.000126605, 0.000128255, 0.000129875, 0.000130543", \
                        "0.000119781, 0.000120741, 0.000122098, 0.000123631, 0.000124736", \
                        "0.000112623, 0.000113345, 0.000114307, 0.000115368, 0.000116167");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("171.782, 406.005, 959.591, 2267.99, 5360.39");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("303.218, 360.006, 471.232, 689.331, 1119.06", \
                        "404.91, 461.738, 572.99, 791.145, 1220.8", \
                        "648.64, 704.457, 815.017, 1033.07, 1462.6", \
                        "1172.17, 1259.03, 1391.99, 1607.74, 2036.23", \
                        "1998.6, 2185.06, 2475.01, 2881.09, 3397.12");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("171.782, 406.005, 959.591, 2267.99, 5360.39");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("910.816, 1077.63, 1409.67, 2071.56, 3392.98", \
                        "1026.08, 1193.48, 1526.32, 2189.29, 3511.69", \
                        "1305.09, 1472.48, 1805.71, 2469.2, 3792.31", \
                        "1949.09, 2116.28, 2449.39, 3113.36, 4437.78", \
                        "3400.3, 3567.66, 3900.65, 4564.34, 5888.74");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("171.782, 406.005, 959.591, 2267.99, 5360.39");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("343.439, 446.967, 652.454, 1060.68, 1872.96", \
                        "342.121, 446.024, 652.247, 1060.82, 1873.01", \
                        "393.685, 485.084, 673.652, 1064.92, 1873.49", \
                        "715.742, 774.798, 913.149, 1231.01, 1946.69", \
                        "1619.58, 1728.86, 1876.34, 2064.95, 2560.51");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("171.782, 406.005, 959.591, 2267.99, 5360.39");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("832.933, 1117.94, 1687.74, 2826.96, 5104.75", \
                        "833.066, 1117.97, 1687.85, 2826.97, 5104.82", \
                        "833.174, 1118.24, 1687.92, 2827.16, 5105", \
                        "833.39, 1118.12, 1688.15, 2827.09, 5105.37", \
                        "911.146, 1180.08, 1725.74, 2837.67, 5105.82");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("171.782, 406.005, 959.591, 2267.99, 5360.39");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("0.000857053, 0.000864775, 0.000876179, 0.000893567, 0.000914562", \
                        "0.000853902, 0.000861421, 0.000872958, 0.000890147, 0.000911647", \
                        "0.000849895, 0.000857711, 0.000870224, 0.00088713, 0.000908255", \
                        "0.000847475, 0.000855193, 0.000867459, 0.000884825, 0.000906329", \
                        "0.000857461, 0.00086287, 0.00087267, 0.000887079, 0.00090723");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("171.782, 406.005, 959.591, 2267.99, 5360.39");
                    index_2 ("0.00142684, 0.00285368, 0.00570736, 0.0114147, 0.0228294");
                    values ("0.000112546, 0.000113946, 0.000115274, 0.000116091, 0.000115519", \
                        "0.00010696, 0.000108916, 0.000111361, 0.000112972, 0.000113529", \
                        "0.000100408, 0.00010227, 0.000104925, 0.000107572, 0.000109027", \
                        "9.32626e-05, 9.49316e-05, 9.73843e-05, 0.000100209, 0.00010279", \
                        "8.40933e-05, 8.55145e-05, 8.74666e-05, 8.97394e-05, 9.20907e-05");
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
            max_transition : 7443.84;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0037776;
            rise_capacitance : 0.00377256;
            fall_capacitance : 0.00378264;
            max_transition : 7171.3;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00361642;
            rise_capacitance : 0.00361658;
            fall_capacitance : 0.00361626;
            max_transition : 6831.12;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B|C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 7443.84;
            max_capacitance : 0.0228288;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("150.299, 398.717, 1057.73, 2805.99, 7443.84");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("370.001, 420.816, 522.411, 725.46, 1131.45", \
                        "476.706, 527.579, 629.123, 832.169, 1238.07", \
                        "733.097, 784.119, 885.904, 1089.03, 1495.13", \
                        "1259.32, 1342.36, 1485.02, 1720.14, 2129.84", \
                        "1941.01, 2138.93, 2461.33, 2945.05, 3628.44");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("150.299, 398.717, 1057.73, 2805.99, 7443.84");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("1202.06, 1398.44, 1783.2, 2536.96, 4020.92", \
                        "1319.36, 1516.41, 1902.27, 2657.55, 4143.12", \
                        "1646.98, 1844.02, 2230.14, 2986.29, 4473.23", \
                        "2538.95, 2735.65, 3121.15, 3876.71, 5363.67", \
                        "4929.4, 5124.65, 5508.96, 6262.78, 7747.56");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("150.299, 398.717, 1057.73, 2805.99, 7443.84");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("300.611, 388.368, 563.955, 915.45, 1618.38", \
                        "300.978, 388.696, 563.959, 915.621, 1618.45", \
                        "314.95, 399.684, 570.438, 916.629, 1619.47", \
                        "554.72, 636.481, 782.938, 1082.28, 1717.98", \
                        "1414.74, 1545.38, 1764.33, 2106.06, 2634.38");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("150.299, 398.717, 1057.73, 2805.99, 7443.84");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("1644.67, 2017.23, 2753.04, 4206.91, 7087.32", \
                        "1644.71, 2017.27, 2753.06, 4206.93, 7087.34", \
                        "1644.74, 2017.31, 2753.1, 4206.96, 7087.46", \
                        "1645.92, 2016.71, 2753.32, 4207.24, 7087.68", \
                        "1994.31, 2306.85, 2949.51, 4288.49, 7090.52");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("150.299, 398.717, 1057.73, 2805.99, 7443.84");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("0.000941855, 0.000942214, 0.00094221, 0.000942018, 0.000941402", \
                        "0.000941944, 0.000942935, 0.000944061, 0.000944935, 0.000945307", \
                        "0.000939521, 0.000939997, 0.000940359, 0.000942174, 0.000941321", \
                        "0.000937098, 0.000938503, 0.000938081, 0.000939792, 0.000939788", \
                        "0.000935288, 0.000936127, 0.000937304, 0.000938697, 0.000939417");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("150.299, 398.717, 1057.73, 2805.99, 7443.84");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("0.000396905, 0.000402603, 0.000411644, 0.000424324, 0.000438855", \
                        "0.000387059, 0.000393115, 0.000403358, 0.000417492, 0.000433313", \
                        "0.000375583, 0.000381892, 0.000392191, 0.000407133, 0.000425168", \
                        "0.000367376, 0.000372804, 0.000382186, 0.000395907, 0.000413347", \
                        "0.000366976, 0.000370931, 0.000377781, 0.000388379, 0.000402473");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("150.401, 395.219, 1038.54, 2729.05, 7171.3");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("318.847, 369.68, 471.22, 674.261, 1080.25", \
                        "412.023, 462.857, 564.431, 767.408, 1173.33", \
                        "649.446, 701.416, 803.454, 1006.74, 1412.82", \
                        "1093.61, 1195.21, 1361.13, 1616.55, 2031.39", \
                        "1582.42, 1818.76, 2193.08, 2736.36, 3470.62");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("150.401, 395.219, 1038.54, 2729.05, 7171.3");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("1004.13, 1194.3, 1569.52, 2310.62, 3779.99", \
                        "1117.35, 1308.3, 1684.8, 2428.05, 3899.88", \
                        "1436.36, 1626.77, 2003.13, 2746.88, 4220.34", \
                        "2299.93, 2489.57, 2864.61, 3606.71, 5079.03", \
                        "4592.96, 4780.36, 5153.4, 5893.08, 7362.03");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("150.401, 395.219, 1038.54, 2729.05, 7171.3");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("300.734, 388.427, 563.95, 915.405, 1618.37", \
                        "301.188, 389.051, 564.112, 915.709, 1618.61", \
                        "355.114, 433.496, 594.274, 928.275, 1619.8", \
                        "712.429, 788.792, 921.384, 1185.34, 1777.26", \
                        "1742.5, 1869.89, 2074.3, 2379.1, 2836.61");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("150.401, 395.219, 1038.54, 2729.05, 7171.3");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("1437.94, 1802.18, 2525.64, 3963.25, 6824.34", \
                        "1437.87, 1802.21, 2525.69, 3963.27, 6824.37", \
                        "1437.99, 1802.21, 2525.67, 3963.39, 6824.44", \
                        "1455.2, 1808.22, 2525.85, 3963.57, 6824.69", \
                        "1909.06, 2189.11, 2786.95, 4075.04, 6831.03");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("150.401, 395.219, 1038.54, 2729.05, 7171.3");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("0.000858335, 0.000858387, 0.000858688, 0.000858601, 0.000858286", \
                        "0.000856871, 0.000857189, 0.000856517, 0.000856221, 0.000855414", \
                        "0.000855855, 0.000856306, 0.000856517, 0.000857153, 0.000856113", \
                        "0.000854135, 0.00085503, 0.000855017, 0.00085597, 0.000855788", \
                        "0.000853704, 0.000854199, 0.000854973, 0.000855846, 0.000855515");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("150.401, 395.219, 1038.54, 2729.05, 7171.3");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("0.000198933, 0.000202698, 0.000208284, 0.000215207, 0.000221763", \
                        "0.000186527, 0.000191271, 0.00019867, 0.000207161, 0.000216327", \
                        "0.000174116, 0.000178235, 0.000185064, 0.000194426, 0.00020577", \
                        "0.000165455, 0.000168726, 0.000174052, 0.000181928, 0.000191843", \
                        "0.000163739, 0.000165427, 0.000168458, 0.000173319, 0.000179664");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("149.396, 388.489, 1010.22, 2626.96, 6831.12");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("248.131, 299.22, 401.016, 604.257, 1010.35", \
                        "324.611, 375.518, 477.168, 680.207, 1086.18", \
                        "518.433, 577.69, 679.078, 879.724, 1284", \
                        "810.055, 929.026, 1116.37, 1393.62, 1809.78", \
                        "1001.61, 1259.42, 1658.29, 2224.47, 2981.71");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("149.396, 388.489, 1010.22, 2626.96, 6831.12");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("800.79, 989.919, 1363.01, 2100.04, 3563.82", \
                        "903.76, 1093.24, 1467.92, 2208.78, 3677.38", \
                        "1206.92, 1394.42, 1767.11, 2507.5, 3979.04", \
                        "2030.21, 2215.63, 2585.36, 3321.95, 4790.36", \
                        "4195.86, 4383.17, 4748.68, 5480.55, 6943.54");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("149.396, 388.489, 1010.22, 2626.96, 6831.12");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("298.799, 387.433, 563.603, 915.42, 1618.37", \
                        "307.438, 391.88, 563.669, 914.98, 1618.59", \
                        "441.647, 505.837, 646.868, 959.503, 1627.93", \
                        "944.812, 1010.96, 1123.09, 1334.18, 1870.7", \
                        "2188.89, 2301.25, 2477.05, 2739.51, 3144.33");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("149.396, 388.489, 1010.22, 2626.96, 6831.12");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("1170.3, 1525.59, 2236.3, 3657.54, 6500.11", \
                        "1170.37, 1525.68, 2236.27, 3657.53, 6500.14", \
                        "1170.42, 1525.79, 2236.29, 3657.67, 6500.04", \
                        "1208.27, 1542.2, 2236.6, 3657.83, 6500.54", \
                        "1753.56, 1990.07, 2537.98, 3780.51, 6507.08");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("149.396, 388.489, 1010.22, 2626.96, 6831.12");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("0.000837338, 0.000837573, 0.000838047, 0.000837888, 0.000837473", \
                        "0.000835262, 0.000836038, 0.000836808, 0.000837212, 0.000836955", \
                        "0.000830734, 0.000832881, 0.000834435, 0.000835907, 0.00083612", \
                        "0.00082716, 0.000829094, 0.000831963, 0.000833129, 0.00083453", \
                        "0.000831334, 0.000831523, 0.000832124, 0.000833549, 0.000835562");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("149.396, 388.489, 1010.22, 2626.96, 6831.12");
                    index_2 ("0.0014268, 0.0028536, 0.0057072, 0.0114144, 0.0228288");
                    values ("-6.0047e-05, -5.41498e-05, -4.72833e-05, -4.11494e-05, -3.77198e-05", \
                        "-8.02733e-05, -7.40097e-05, -6.50354e-05, -5.48111e-05, -4.65253e-05", \
                        "-9.85697e-05, -9.38667e-05, -8.64814e-05, -7.6286e-05, -6.46076e-05", \
                        "-0.000112117, -0.000109034, -0.000104027, -9.72032e-05, -8.7947e-05", \
                        "-0.000118883, -0.000118154, -0.000116502, -0.000113437, -0.000108796");
                }
            }
        }
    }
}
