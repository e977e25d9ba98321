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
 * FO1 (one input of folis__inv_1, its pin A capacitance 0.00148318 pF),
 * read from the transition tables at that load: 73.9257 ns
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
            capacitance : 0.00148318;
            rise_capacitance : 0.00148326;
            fall_capacitance : 0.0014831;
            max_transition : 1050;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1050;
            max_capacitance : 0.023732;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("36.9656, 85.3385, 197.012, 454.822, 1050");
                    index_2 ("0.00148325, 0.0029665, 0.005933, 0.011866, 0.023732");
                    values ("58.6108, 79.6043, 121.42, 204.934, 371.892", \
                        "79.3543, 100.354, 142.173, 225.666, 392.616", \
                        "127.423, 148.375, 190.211, 273.704, 440.581", \
                        "218.67, 254.696, 301.27, 384.734, 551.578", \
                        "340.498, 419.992, 521.783, 640.482, 808.044");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("36.9656, 85.3385, 197.012, 454.822, 1050");
                    index_2 ("0.00148325, 0.0029665, 0.005933, 0.011866, 0.023732");
                    values ("75.0184, 102.789, 157.894, 267.728, 487.117", \
                        "98.9119, 126.79, 182.034, 291.965, 511.452", \
                        "155, 182.882, 238.21, 348.298, 567.814", \
                        "285.833, 313.536, 368.786, 478.845, 698.474", \
                        "557.652, 607.949, 671.616, 781.554, 1000.98");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("36.9656, 85.3385, 197.012, 454.822, 1050");
                    index_2 ("0.00148325, 0.0029665, 0.005933, 0.011866, 0.023732");
                    values ("73.9277, 115.587, 198.914, 365.552, 698.829", \
                        "75.2505, 115.739, 198.93, 365.565, 698.84", \
                        "96.263, 129.574, 204.217, 365.796, 698.849", \
                        "186.174, 203.33, 256.716, 392.776, 703.416", \
                        "413.268, 438.721, 465.399, 546.006, 792.494");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("36.9656, 85.3385, 197.012, 454.822, 1050");
                    index_2 ("0.00148325, 0.0029665, 0.005933, 0.011866, 0.023732");
                    values ("94.1721, 147.093, 252.948, 464.653, 888.065", \
                        "94.194, 147.122, 252.971, 464.662, 888.077", \
                        "96.8391, 147.593, 253.015, 464.674, 888.121", \
                        "129.043, 168.727, 261.228, 465.171, 888.231", \
                        "261.738, 277.239, 337.651, 503.657, 894.63");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("36.9656, 85.3385, 197.012, 454.822, 1050");
                    index_2 ("0.00148325, 0.0029665, 0.005933, 0.011866, 0.023732");
                    values ("0.000290647, 0.000291344, 0.000291723, 0.000291862, 0.000292789", \
                        "0.000289425, 0.000290709, 0.000291596, 0.00029177, 0.000292026", \
                        "0.000286754, 0.000288454, 0.000289929, 0.000290679, 0.000289818", \
                        "0.000285209, 0.000286532, 0.000288045, 0.000289075, 0.000289281", \
                        "0.000288805, 0.000288604, 0.000288569, 0.000289, 0.000288799");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("36.9656, 85.3385, 197.012, 454.822, 1050");
                    index_2 ("0.00148325, 0.0029665, 0.005933, 0.011866, 0.023732");
                    values ("-9.51774e-06, -7.54426e-06, -5.8382e-06, -4.89395e-06, -5.96114e-06", \
                        "-1.54762e-05, -1.24617e-05, -9.60036e-06, -7.66525e-06, -6.87879e-06", \
                        "-2.15009e-05, -1.83321e-05, -1.46302e-05, -1.1327e-05, -9.34195e-06", \
                        "-2.64239e-05, -2.40666e-05, -2.082e-05, -1.70819e-05, -1.37824e-05", \
                        "-2.78384e-05, -2.72606e-05, -2.58204e-05, -2.33952e-05, -2.04044e-05");
                }
            }
        }
    }

    cell ("folis__nand3_1") {
        area : 8.7584;
        cell_leakage_power : 0.00134635;
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&!C";
            value : 6.00548e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&C";
            value : 9.93879e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&!C";
            value : 9.95621e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&C";
            value : 0.000282731;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&!C";
            value : 9.67194e-05;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&C";
            value : 0.000250817;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&!C";
            value : 0.000243596;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&C";
            value : 0.00963792;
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
            capacitance : 0.00267107;
            rise_capacitance : 0.00267118;
            fall_capacitance : 0.00267096;
            max_transition : 1073.53;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00275518;
            rise_capacitance : 0.00279184;
            fall_capacitance : 0.00271852;
            max_transition : 1058.59;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00304261;
            rise_capacitance : 0.00308564;
            fall_capacitance : 0.00299958;
            max_transition : 1057.01;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B&C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1073.53;
            max_capacitance : 0.0237314;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("56.072, 117.291, 245.347, 513.213, 1073.53");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("90.7921, 112.03, 154.14, 237.857, 404.885", \
                        "116.589, 137.911, 180.112, 263.953, 431.065", \
                        "171.213, 192.405, 234.645, 318.584, 485.773", \
                        "277.469, 306.103, 349.43, 433.299, 600.543", \
                        "428.354, 486.202, 568.82, 674.29, 841.212");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("56.072, 117.291, 245.347, 513.213, 1073.53");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("126.844, 160.087, 225.994, 357.087, 618.624", \
                        "150.391, 183.815, 250.007, 381.397, 643.148", \
                        "201.709, 235.046, 301.309, 432.942, 694.989", \
                        "312.805, 345.157, 410.684, 541.934, 803.992", \
                        "519.531, 567.733, 644.016, 773.445, 1033.97");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("56.072, 117.291, 245.347, 513.213, 1073.53");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("112.155, 153.751, 237.038, 403.594, 736.696", \
                        "112.807, 153.834, 237.047, 403.607, 736.716", \
                        "131.27, 166.522, 242.43, 403.987, 736.778", \
                        "211.258, 234.308, 292.409, 430.857, 741.941", \
                        "426.345, 445.156, 473.757, 567.383, 822.573");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("56.072, 117.291, 245.347, 513.213, 1073.53");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("158.172, 214.818, 327.98, 554.182, 1006.51", \
                        "157.791, 214.745, 328.016, 554.231, 1006.52", \
                        "161.193, 215.602, 327.481, 554.258, 1006.55", \
                        "195.97, 241.951, 342.192, 557.437, 1006.77", \
                        "320.149, 350.799, 425.601, 609.005, 1024.05");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("56.072, 117.291, 245.347, 513.213, 1073.53");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("0.000517213, 0.000520436, 0.000522921, 0.000525171, 0.000525708", \
                        "0.000510752, 0.000514775, 0.000518856, 0.000522229, 0.000524228", \
                        "0.000503341, 0.000507393, 0.000512929, 0.000517872, 0.00052074", \
                        "0.000499462, 0.000502103, 0.000506432, 0.000511709, 0.000516014", \
                        "0.000505728, 0.000505942, 0.00050661, 0.000509082, 0.000512483");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("56.072, 117.291, 245.347, 513.213, 1073.53");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("8.14723e-05, 8.35261e-05, 8.5853e-05, 8.68446e-05, 8.59694e-05", \
                        "7.38461e-05, 7.71128e-05, 8.07499e-05, 8.31717e-05, 8.34373e-05", \
                        "6.48992e-05, 6.83051e-05, 7.27007e-05, 7.6829e-05, 7.88731e-05", \
                        "5.7092e-05, 5.95416e-05, 6.32168e-05, 6.76306e-05, 7.11165e-05", \
                        "5.38326e-05, 5.41203e-05, 5.53206e-05, 5.75446e-05, 6.01955e-05");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("63.9075, 128.928, 260.1, 524.727, 1058.59");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("109.179, 130.983, 173.983, 258.886, 427.266", \
                        "136.635, 158.512, 201.571, 286.559, 454.994", \
                        "192.525, 214.392, 257.508, 342.578, 511.06", \
                        "303.919, 328.194, 370.964, 455.988, 624.472", \
                        "472.79, 519.807, 590.215, 685.709, 853.977");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("63.9075, 128.928, 260.1, 524.727, 1058.59");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("170.129, 203.043, 268.612, 399.433, 660.79", \
                        "198.982, 231.977, 297.664, 428.606, 690.047", \
                        "258.525, 291.543, 357.316, 488.384, 749.956", \
                        "378.662, 411.667, 477.445, 608.604, 870.294", \
                        "612.315, 650.608, 717.425, 848.761, 1110.64");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("63.9075, 128.928, 260.1, 524.727, 1058.59");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("127.792, 170.206, 254.54, 422.494, 757.27", \
                        "127.848, 170.257, 254.569, 422.51, 757.3", \
                        "140.544, 178.789, 258.093, 422.637, 757.285", \
                        "204.564, 234.016, 299.717, 445.351, 761.227", \
                        "392.557, 414.317, 454.131, 562.618, 830.367");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("63.9075, 128.928, 260.1, 524.727, 1058.59");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("158.275, 214.841, 327.994, 554.194, 1006.51", \
                        "158.281, 214.842, 328.029, 554.221, 1006.52", \
                        "158.363, 214.954, 328.071, 554.284, 1006.58", \
                        "163.07, 217.851, 328.722, 554.435, 1006.68", \
                        "213.1, 260.896, 360.756, 569.999, 1008.58");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("63.9075, 128.928, 260.1, 524.727, 1058.59");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("0.000697284, 0.000702164, 0.000709313, 0.000718119, 0.000729027", \
                        "0.000692121, 0.00069759, 0.000705648, 0.000715586, 0.000726847", \
                        "0.000685994, 0.00069181, 0.000700297, 0.000711214, 0.000723031", \
                        "0.000683109, 0.000688255, 0.000696486, 0.000707635, 0.000720029", \
                        "0.000689158, 0.000692203, 0.000698021, 0.00070707, 0.000718618");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("63.9075, 128.928, 260.1, 524.727, 1058.59");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("0.000115732, 0.00011661, 0.00011726, 0.000117107, 0.000115492", \
                        "0.000111856, 0.000113131, 0.000114484, 0.000115109, 0.000113981", \
                        "0.000106844, 0.000108502, 0.000110067, 0.000111511, 0.000111402", \
                        "0.000100611, 0.000101838, 0.000103458, 0.000105082, 0.000105551", \
                        "9.27434e-05, 9.3702e-05, 9.49329e-05, 9.62351e-05, 9.68718e-05");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("69.418, 137.127, 270.88, 535.092, 1057.01");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("121.059, 143.555, 187.55, 273.807, 443.767", \
                        "149.7, 172.246, 216.308, 302.581, 472.581", \
                        "206.795, 229.287, 273.391, 359.766, 529.782", \
                        "320.903, 343.538, 386.845, 473.053, 643.138", \
                        "500.314, 542.409, 606.8, 698.108, 867.5");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("69.418, 137.127, 270.88, 535.092, 1057.01");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("191.238, 224.3, 290.019, 420.971, 682.379", \
                        "225.001, 258.175, 324.084, 455.144, 716.688", \
                        "291.211, 324.42, 390.434, 521.767, 783.513", \
                        "417.765, 450.939, 516.955, 648.403, 910.383", \
                        "657.662, 691.193, 757.213, 888.678, 1150.81");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("69.418, 137.127, 270.88, 535.092, 1057.01");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("138.833, 181.775, 266.927, 435.898, 771.967", \
                        "138.602, 181.73, 266.943, 435.945, 771.967", \
                        "147.168, 187.283, 268.861, 435.983, 772.059", \
                        "200.708, 233.648, 303.805, 454.577, 775.283", \
                        "369.193, 392.598, 440.767, 558.906, 836.603");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("69.418, 137.127, 270.88, 535.092, 1057.01");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("158.257, 214.856, 327.989, 554.194, 1006.51", \
                        "158.247, 214.839, 328.046, 554.24, 1006.55", \
                        "158.264, 214.928, 328.072, 554.224, 1006.64", \
                        "158.469, 214.982, 328.154, 554.345, 1006.69", \
                        "177.804, 230.739, 338.328, 557.742, 1006.88");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("69.418, 137.127, 270.88, 535.092, 1057.01");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("0.000878502, 0.000886481, 0.000898971, 0.00091592, 0.000937501", \
                        "0.000874483, 0.000882756, 0.000895689, 0.000913285, 0.000934943", \
                        "0.000870405, 0.000878836, 0.000892042, 0.000910208, 0.000932027", \
                        "0.00086901, 0.000876879, 0.000889656, 0.000907672, 0.000929429", \
                        "0.000876574, 0.000882291, 0.000892836, 0.000908747, 0.000929216");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("69.418, 137.127, 270.88, 535.092, 1057.01");
                    index_2 ("0.00148321, 0.00296642, 0.00593284, 0.0118657, 0.0237314");
                    values ("9.43154e-05, 9.5925e-05, 9.73254e-05, 9.78175e-05, 9.6599e-05", \
                        "8.88835e-05, 9.10027e-05, 9.34747e-05, 9.48543e-05, 9.43598e-05", \
                        "8.21201e-05, 8.45442e-05, 8.77531e-05, 9.03588e-05, 9.0932e-05", \
                        "7.41896e-05, 7.61764e-05, 7.90699e-05, 8.18941e-05, 8.36908e-05", \
                        "6.47905e-05, 6.66121e-05, 6.91293e-05, 7.19979e-05, 7.4499e-05");
                }
            }
        }
    }

    cell ("folis__nor3_1") {
        area : 11.2608;
        cell_leakage_power : 0.00390792;
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&!C";
            value : 0.000289553;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&!B&C";
            value : 0.00962262;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&!C";
            value : 0.00688838;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "!A&B&C";
            value : 0.00229546;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&!C";
            value : 0.00645489;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&!B&C";
            value : 0.00229572;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&!C";
            value : 0.00213786;
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            when : "A&B&C";
            value : 0.00127888;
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
            capacitance : 0.00345189;
            rise_capacitance : 0.00344429;
            fall_capacitance : 0.00345948;
            max_transition : 1093.42;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00389103;
            rise_capacitance : 0.00388658;
            fall_capacitance : 0.00389548;
            max_transition : 1056.58;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00372556;
            rise_capacitance : 0.00372544;
            fall_capacitance : 0.00372568;
            max_transition : 1050;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B|C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1093.42;
            max_capacitance : 0.0237307;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("62.1305, 127.255, 260.643, 533.846, 1093.42");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("149.499, 171.189, 214.5, 301.013, 473.928", \
                        "176.752, 198.492, 241.817, 328.347, 501.276", \
                        "228.578, 250.367, 293.765, 380.352, 553.312", \
                        "324.927, 347.776, 391.426, 478.179, 651.287", \
                        "465.92, 503.829, 567.277, 669.259, 844.12");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("62.1305, 127.255, 260.643, 533.846, 1093.42");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("185.635, 215.907, 274.804, 389.502, 614.156", \
                        "217.475, 247.834, 306.884, 421.745, 646.542", \
                        "283.844, 314.262, 373.398, 488.443, 713.454", \
                        "421.59, 451.983, 511.121, 626.18, 851.243", \
                        "707.241, 736.665, 795.258, 910.135, 1135.12");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("62.1305, 127.255, 260.643, 533.846, 1093.42");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("124.272, 162.017, 237.661, 389.07, 691.858", \
                        "124.291, 162.058, 237.682, 389.068, 691.889", \
                        "124.751, 162.354, 237.754, 389.085, 691.995", \
                        "145.455, 179.817, 250.122, 395.064, 692.477", \
                        "251.784, 284.889, 344.726, 468.998, 737.603");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("62.1305, 127.255, 260.643, 533.846, 1093.42");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("228.392, 284.151, 394.112, 611.126, 1040.77", \
                        "228.383, 284.149, 394.146, 611.13, 1040.78", \
                        "228.347, 284.139, 394.135, 611.22, 1040.79", \
                        "232.022, 285.928, 394.346, 611.262, 1040.98", \
                        "284.076, 330.39, 425.78, 624.881, 1042.07");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("62.1305, 127.255, 260.643, 533.846, 1093.42");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000968098, 0.00096868, 0.000968893, 0.000968707, 0.000968709", \
                        "0.00096675, 0.000967505, 0.000968594, 0.00096973, 0.000970791", \
                        "0.000963425, 0.000964132, 0.000964826, 0.000964281, 0.000965189", \
                        "0.000961537, 0.000962929, 0.000964204, 0.000965921, 0.000966722", \
                        "0.000959691, 0.00096077, 0.000961872, 0.00096354, 0.000964378");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("62.1305, 127.255, 260.643, 533.846, 1093.42");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000351036, 0.000358028, 0.000368767, 0.000382721, 0.000398044", \
                        "0.000342677, 0.000350124, 0.000361793, 0.000377129, 0.000393626", \
                        "0.000334002, 0.000341666, 0.00035392, 0.000370649, 0.000386513", \
                        "0.000325321, 0.000332032, 0.000343451, 0.00035916, 0.000377786", \
                        "0.000322562, 0.000328107, 0.000337389, 0.000351096, 0.000368293");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("62.135, 126.176, 256.224, 520.31, 1056.58");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("128.734, 150.415, 193.722, 280.231, 453.148", \
                        "151.831, 173.557, 216.872, 303.397, 476.319", \
                        "198.224, 220.015, 263.392, 349.968, 522.926", \
                        "284.144, 310.451, 355.719, 442.681, 615.886", \
                        "395.113, 441.277, 514.939, 625.515, 802.432");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("62.135, 126.176, 256.224, 520.31, 1056.58");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("162.756, 191.773, 248.77, 360.917, 582.613", \
                        "193.754, 222.873, 280.068, 392.472, 614.417", \
                        "258.275, 287.38, 344.632, 457.207, 679.417", \
                        "391.518, 420.519, 477.605, 590.071, 812.335", \
                        "665.189, 693.394, 750.034, 862.111, 1084.08");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("62.135, 126.176, 256.224, 520.31, 1056.58");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("124.303, 162.014, 237.669, 389.07, 691.858", \
                        "124.364, 162.12, 237.672, 389.12, 691.905", \
                        "130.135, 165.998, 239.255, 389.324, 691.988", \
                        "176.485, 206.677, 270.831, 407.053, 696.4", \
                        "320.283, 350.738, 403.6, 512.35, 762.38");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("62.135, 126.176, 256.224, 520.31, 1056.58");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("201.504, 255.96, 363.986, 578.488, 1005.15", \
                        "201.546, 255.975, 364.023, 578.477, 1005.16", \
                        "201.542, 256.029, 364.066, 578.509, 1005.22", \
                        "211.429, 262.074, 365.616, 578.602, 1005.32", \
                        "276.93, 317.962, 406.106, 597.253, 1007.07");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("62.135, 126.176, 256.224, 520.31, 1056.58");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.00087576, 0.000876331, 0.000876671, 0.000876775, 0.00087672", \
                        "0.000874146, 0.000874646, 0.000875292, 0.000875366, 0.000875108", \
                        "0.000872341, 0.000873153, 0.000874179, 0.000874603, 0.000874305", \
                        "0.00087028, 0.000871306, 0.000872454, 0.000873593, 0.000873682", \
                        "0.000869432, 0.000870176, 0.000870953, 0.000871967, 0.000872315");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("62.135, 126.176, 256.224, 520.31, 1056.58");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000165375, 0.00016995, 0.000176498, 0.000183852, 0.00019041", \
                        "0.000154706, 0.000159965, 0.000167807, 0.000177219, 0.000185711", \
                        "0.00014316, 0.000148316, 0.0001564, 0.000167004, 0.000177803", \
                        "0.000134023, 0.000138218, 0.00014508, 0.000154897, 0.00016633", \
                        "0.000130285, 0.000132993, 0.000137695, 0.000144887, 0.00015419");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("61.8005, 125.47, 254.736, 517.178, 1050");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("99.3163, 121.179, 164.675, 251.328, 424.335", \
                        "117.431, 139.284, 182.747, 269.41, 442.428", \
                        "156.366, 177.254, 220.167, 306.442, 479.2", \
                        "216.738, 248.1, 298.749, 383.716, 554.97", \
                        "276.743, 330.148, 413.527, 535.195, 713.77");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("61.8005, 125.47, 254.736, 517.178, 1050");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("136.2, 164.851, 221.184, 332.292, 552.694", \
                        "166.128, 194.802, 251.398, 362.996, 583.935", \
                        "229.688, 258.122, 314.556, 426.329, 647.746", \
                        "361.97, 390.04, 445.97, 557.299, 778.77", \
                        "630.406, 661.076, 716.318, 826.931, 1047.69");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("61.8005, 125.47, 254.736, 517.178, 1050");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("123.154, 161.393, 237.488, 389.056, 691.859", \
                        "124.9, 161.595, 236.611, 388.909, 691.893", \
                        "149.046, 180.62, 248.22, 391.812, 691.518", \
                        "236.157, 258.157, 309.529, 432.283, 708.099", \
                        "424.828, 453.203, 500.234, 585.759, 810.61");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("61.8005, 125.47, 254.736, 517.178, 1050");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("165.838, 218.808, 324.741, 536.6, 960.36", \
                        "165.872, 218.823, 324.753, 536.636, 960.349", \
                        "165.942, 218.828, 324.805, 536.619, 960.402", \
                        "183.377, 229.668, 328.382, 536.782, 960.374", \
                        "266.572, 299.569, 378.077, 559.986, 962.206");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("61.8005, 125.47, 254.736, 517.178, 1050");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000843573, 0.000844882, 0.000845866, 0.000846449, 0.000846361", \
                        "0.000840137, 0.000841795, 0.000843918, 0.000845223, 0.000845586", \
                        "0.000834729, 0.000837024, 0.000840144, 0.000841921, 0.000842744", \
                        "0.000832638, 0.000834402, 0.000837472, 0.000840602, 0.000842873", \
                        "0.00083732, 0.000837618, 0.000838548, 0.000839975, 0.000841904");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("61.8005, 125.47, 254.736, 517.178, 1050");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("-8.67285e-05, -7.95428e-05, -7.0998e-05, -6.36065e-05, -5.92732e-05", \
                        "-0.000104517, -9.66169e-05, -8.60366e-05, -7.49488e-05, -6.65669e-05", \
                        "-0.00012059, -0.000114132, -0.000104393, -9.10257e-05, -7.83827e-05", \
                        "-0.000134458, -0.000130181, -0.000123088, -0.000112507, -9.93266e-05", \
                        "-0.000142052, -0.000140219, -0.000136554, -0.00013054, -0.000121186");
                }
            }
        }
    }
}
