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
 * read from the transition tables at that load: 73.9286 ns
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
            max_capacitance : 0.0237266;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("36.9608, 85.3302, 196.999, 454.807, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("58.6031, 79.5927, 121.399, 204.894, 371.809", \
                        "79.3457, 100.341, 142.15, 225.625, 392.537", \
                        "127.412, 148.359, 190.186, 273.66, 440.5", \
                        "218.657, 254.679, 301.247, 384.692, 551.497", \
                        "340.475, 419.962, 521.746, 640.442, 807.968");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("36.9608, 85.3302, 196.999, 454.807, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("75.0094, 102.774, 157.866, 267.675, 487.003", \
                        "98.9011, 126.773, 182.004, 291.911, 511.348", \
                        "154.987, 182.863, 238.178, 348.241, 567.708", \
                        "285.822, 313.518, 368.756, 478.79, 698.369", \
                        "557.637, 607.932, 671.591, 781.504, 1000.88");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("36.9608, 85.3302, 196.999, 454.807, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("73.921, 115.568, 198.876, 365.476, 698.677", \
                        "75.2402, 115.72, 198.892, 365.489, 698.688", \
                        "96.252, 129.556, 204.179, 365.72, 698.699", \
                        "186.167, 203.316, 256.685, 392.707, 703.271", \
                        "413.26, 438.711, 465.386, 545.959, 792.368");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("36.9608, 85.3302, 196.999, 454.807, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("94.1587, 147.069, 252.899, 464.557, 887.873", \
                        "94.182, 147.097, 252.923, 464.566, 887.885", \
                        "96.8271, 147.569, 252.966, 464.578, 887.927", \
                        "129.036, 168.706, 261.185, 465.07, 888.039", \
                        "261.735, 277.23, 337.617, 503.583, 894.456");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("36.9608, 85.3302, 196.999, 454.807, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("0.000291256, 0.000292023, 0.000292486, 0.000292698, 0.000292942", \
                        "0.000289425, 0.000290709, 0.000291596, 0.00029177, 0.000292026", \
                        "0.000286753, 0.000288455, 0.000289929, 0.00029068, 0.000289818", \
                        "0.00028521, 0.000286533, 0.000288042, 0.000289074, 0.000289281", \
                        "0.000288806, 0.000288605, 0.000288567, 0.000288999, 0.000288803");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("36.9608, 85.3302, 196.999, 454.807, 1050");
                    index_2 ("0.00148291, 0.00296582, 0.00593164, 0.0118633, 0.0237266");
                    values ("-1.01076e-05, -8.17726e-06, -6.59401e-06, -5.70504e-06, -6.08506e-06", \
                        "-1.54763e-05, -1.2462e-05, -9.60071e-06, -7.66536e-06, -6.87827e-06", \
                        "-2.15013e-05, -1.83318e-05, -1.46308e-05, -1.13269e-05, -9.34073e-06", \
                        "-2.64254e-05, -2.40687e-05, -2.08229e-05, -1.70837e-05, -1.37825e-05", \
                        "-2.78385e-05, -2.72597e-05, -2.58214e-05, -2.33969e-05, -2.04043e-05");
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
            capacitance : 0.0027618;
            rise_capacitance : 0.0027984;
            fall_capacitance : 0.0027252;
            max_transition : 1058.56;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00304261;
            rise_capacitance : 0.00308564;
            fall_capacitance : 0.00299958;
            max_transition : 1056.99;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B&C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1073.53;
            max_capacitance : 0.0237307;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("56.089, 117.317, 245.384, 513.251, 1073.53");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("90.7986, 112.032, 154.145, 237.859, 404.883", \
                        "116.6, 137.922, 180.12, 263.961, 431.067", \
                        "171.228, 192.42, 234.658, 318.595, 485.779", \
                        "277.482, 306.119, 349.446, 433.321, 600.551", \
                        "428.352, 486.2, 568.816, 674.286, 841.202");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("56.089, 117.317, 245.384, 513.251, 1073.53");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("126.849, 160.092, 225.997, 357.087, 618.615", \
                        "150.401, 183.824, 250.013, 381.401, 643.144", \
                        "201.723, 235.059, 301.321, 432.95, 694.989", \
                        "312.821, 345.172, 410.698, 541.941, 803.993", \
                        "519.529, 567.731, 644.012, 773.439, 1033.95");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("56.089, 117.317, 245.384, 513.251, 1073.53");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("112.153, 153.748, 237.033, 403.584, 736.675", \
                        "112.807, 153.832, 237.052, 403.599, 736.696", \
                        "131.279, 166.526, 242.429, 403.98, 736.759", \
                        "211.272, 234.32, 292.414, 431.13, 741.922", \
                        "426.345, 445.155, 473.755, 567.378, 822.556");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("56.089, 117.317, 245.384, 513.251, 1073.53");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("158.17, 214.816, 327.973, 554.172, 1006.48", \
                        "157.79, 214.742, 328, 554.22, 1006.49", \
                        "161.194, 215.601, 327.477, 554.245, 1006.52", \
                        "195.976, 241.955, 342.192, 557.414, 1006.75", \
                        "320.149, 350.797, 425.596, 608.995, 1024.03");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("56.089, 117.317, 245.384, 513.251, 1073.53");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000517211, 0.000520373, 0.00052292, 0.000525171, 0.00052571", \
                        "0.00051075, 0.000514771, 0.000518873, 0.000522229, 0.000524226", \
                        "0.000503346, 0.000507394, 0.000512928, 0.000517871, 0.000520743", \
                        "0.000499488, 0.000502102, 0.000506432, 0.000512062, 0.000516017", \
                        "0.00050574, 0.000505942, 0.00050661, 0.000509079, 0.000512485");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("56.089, 117.317, 245.384, 513.251, 1073.53");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("8.14702e-05, 8.3546e-05, 8.58509e-05, 8.68425e-05, 8.5968e-05", \
                        "7.38431e-05, 7.71089e-05, 8.07329e-05, 8.31702e-05, 8.34367e-05", \
                        "6.49008e-05, 6.83047e-05, 7.26988e-05, 7.68262e-05, 7.88719e-05", \
                        "5.7102e-05, 5.95405e-05, 6.32157e-05, 6.74878e-05, 7.11155e-05", \
                        "5.38388e-05, 5.41203e-05, 5.53206e-05, 5.75431e-05, 6.01955e-05");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("63.907, 128.926, 260.095, 524.714, 1058.56");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("109.178, 130.982, 173.981, 258.881, 427.256", \
                        "136.634, 158.511, 201.568, 286.554, 454.984", \
                        "192.522, 214.388, 257.503, 342.571, 511.048", \
                        "303.911, 328.185, 370.954, 455.976, 624.454", \
                        "472.787, 519.798, 590.203, 685.694, 853.956");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("63.907, 128.926, 260.095, 524.714, 1058.56");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("170.127, 203.041, 268.608, 399.426, 660.774", \
                        "198.98, 231.975, 297.66, 428.599, 690.031", \
                        "258.522, 291.539, 357.31, 488.375, 749.939", \
                        "378.653, 411.657, 477.433, 608.589, 870.271", \
                        "612.306, 650.595, 717.41, 848.743, 1110.61");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("63.907, 128.926, 260.095, 524.714, 1058.56");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("127.791, 170.204, 254.535, 422.485, 757.25", \
                        "127.847, 170.254, 254.565, 422.501, 757.281", \
                        "140.542, 178.786, 258.088, 422.629, 757.265", \
                        "204.557, 234.009, 299.709, 445.341, 761.207", \
                        "392.52, 414.307, 454.121, 562.605, 830.345");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("63.907, 128.926, 260.095, 524.714, 1058.56");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("158.273, 214.837, 327.988, 554.183, 1006.48", \
                        "158.279, 214.839, 328.023, 554.21, 1006.5", \
                        "158.362, 214.95, 328.066, 554.273, 1006.55", \
                        "163.068, 217.847, 328.715, 554.424, 1006.65", \
                        "213.093, 260.891, 360.749, 569.987, 1008.55");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("63.907, 128.926, 260.095, 524.714, 1058.56");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.00069727, 0.000702164, 0.000709313, 0.000718117, 0.000729029", \
                        "0.000692118, 0.000697588, 0.000705647, 0.000715585, 0.00072685", \
                        "0.000686228, 0.000692091, 0.000700657, 0.000711683, 0.000723632", \
                        "0.000683108, 0.000688257, 0.000696486, 0.000707633, 0.000720032", \
                        "0.000689166, 0.000692205, 0.000698015, 0.00070707, 0.000718616");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("63.907, 128.926, 260.095, 524.714, 1058.56");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000115793, 0.00011661, 0.00011726, 0.000117103, 0.000115492", \
                        "0.000111891, 0.000113132, 0.000114469, 0.000115115, 0.000113979", \
                        "0.000106608, 0.000108216, 0.000109715, 0.000111047, 0.000110817", \
                        "0.000100602, 0.00010184, 0.000103458, 0.000105081, 0.000105553", \
                        "9.2744e-05, 9.37027e-05, 9.49255e-05, 9.62354e-05, 9.68708e-05");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("69.4095, 137.114, 270.86, 535.068, 1056.99");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("121.054, 143.551, 187.545, 273.8, 443.753", \
                        "149.695, 172.239, 216.301, 302.571, 472.566", \
                        "206.786, 229.277, 273.38, 359.753, 529.763", \
                        "320.893, 343.527, 386.833, 473.038, 643.118", \
                        "500.308, 542.402, 606.791, 698.097, 867.483");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("69.4095, 137.114, 270.86, 535.068, 1056.99");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("191.232, 224.294, 290.012, 420.96, 682.359", \
                        "224.994, 258.167, 324.074, 455.131, 716.667", \
                        "291.2, 324.409, 390.421, 521.751, 783.488", \
                        "417.752, 450.926, 516.94, 648.385, 910.356", \
                        "657.654, 691.184, 757.202, 888.664, 1150.79");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("69.4095, 137.114, 270.86, 535.068, 1056.99");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("138.831, 181.773, 266.922, 435.89, 771.947", \
                        "138.601, 181.728, 266.938, 435.936, 771.948", \
                        "147.164, 187.279, 268.855, 435.975, 772.039", \
                        "200.701, 233.641, 303.796, 454.566, 775.263", \
                        "369.185, 392.591, 440.759, 558.896, 836.583");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("69.4095, 137.114, 270.86, 535.068, 1056.99");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("158.256, 214.853, 327.982, 554.183, 1006.48", \
                        "158.244, 214.836, 328.04, 554.229, 1006.52", \
                        "158.261, 214.925, 328.065, 554.212, 1006.61", \
                        "158.467, 214.979, 328.148, 554.333, 1006.67", \
                        "177.802, 230.736, 338.321, 557.731, 1006.85");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("69.4095, 137.114, 270.86, 535.068, 1056.99");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("0.000878502, 0.000886479, 0.000898971, 0.00091592, 0.000937499", \
                        "0.000874483, 0.000882758, 0.000895691, 0.000913284, 0.000934941", \
                        "0.000870419, 0.000878834, 0.000892041, 0.000910207, 0.000932025", \
                        "0.000869009, 0.000876878, 0.000889654, 0.000907672, 0.000929427", \
                        "0.000876657, 0.000882394, 0.000892973, 0.000908958, 0.000929542");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("69.4095, 137.114, 270.86, 535.068, 1056.99");
                    index_2 ("0.00148317, 0.00296634, 0.00593268, 0.0118654, 0.0237307");
                    values ("9.43151e-05, 9.59163e-05, 9.73385e-05, 9.78151e-05, 9.65969e-05", \
                        "8.88846e-05, 9.10446e-05, 9.34448e-05, 9.48576e-05, 9.43603e-05", \
                        "8.20002e-05, 8.44994e-05, 8.77536e-05, 9.03595e-05, 9.09323e-05", \
                        "7.42915e-05, 7.61771e-05, 7.90698e-05, 8.18947e-05, 8.36914e-05", \
                        "6.47111e-05, 6.65094e-05, 6.89296e-05, 7.1789e-05, 7.41813e-05");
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
            capacitance : 0.00346118;
            rise_capacitance : 0.00345384;
            fall_capacitance : 0.00346852;
            max_transition : 1093.46;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00389104;
            rise_capacitance : 0.0038866;
            fall_capacitance : 0.00389549;
            max_transition : 1056.61;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00373253;
            rise_capacitance : 0.00373249;
            fall_capacitance : 0.00373256;
            max_transition : 1050;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B|C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1093.46;
            max_capacitance : 0.0237317;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("62.115, 127.232, 260.615, 533.828, 1093.46");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("149.493, 171.184, 214.496, 301.012, 473.936", \
                        "176.744, 198.485, 241.811, 328.343, 501.281", \
                        "228.569, 250.358, 293.758, 380.347, 553.342", \
                        "324.923, 347.773, 391.424, 478.179, 651.297", \
                        "465.931, 503.842, 567.295, 669.281, 844.151");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("62.115, 127.232, 260.615, 533.828, 1093.46");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("185.628, 215.901, 274.801, 389.502, 614.167", \
                        "217.465, 247.825, 306.878, 421.742, 646.55", \
                        "283.831, 314.25, 373.389, 488.436, 713.389", \
                        "421.586, 451.978, 511.121, 626.18, 851.254", \
                        "707.267, 736.692, 795.287, 910.167, 1135.16");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("62.115, 127.232, 260.615, 533.828, 1093.46");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("124.274, 162.02, 237.668, 389.079, 691.885", \
                        "124.292, 162.06, 237.69, 389.08, 691.916", \
                        "124.763, 162.357, 237.761, 389.097, 692.022", \
                        "145.447, 179.819, 250.225, 395.074, 692.503", \
                        "251.797, 284.903, 344.741, 469.017, 737.633");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("62.115, 127.232, 260.615, 533.828, 1093.46");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("228.395, 284.156, 394.121, 611.141, 1040.81", \
                        "228.385, 284.152, 394.155, 611.146, 1040.82", \
                        "228.363, 284.143, 394.144, 611.234, 1040.83", \
                        "232.026, 285.93, 394.359, 611.276, 1041.01", \
                        "284.083, 330.4, 425.793, 624.897, 1042.11");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("62.115, 127.232, 260.615, 533.828, 1093.46");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("0.000968098, 0.000968577, 0.000968858, 0.000968717, 0.000968601", \
                        "0.000966751, 0.000967414, 0.000968593, 0.00096976, 0.000970791", \
                        "0.000964131, 0.000964995, 0.00096593, 0.000965709, 0.000966377", \
                        "0.000961514, 0.000962932, 0.000964164, 0.000965921, 0.000966726", \
                        "0.000959691, 0.000960765, 0.000961719, 0.000963539, 0.000964378");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("62.115, 127.232, 260.615, 533.828, 1093.46");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("0.000351038, 0.000357943, 0.000368765, 0.000382722, 0.000398078", \
                        "0.00034268, 0.000350183, 0.0003618, 0.000377066, 0.000393629", \
                        "0.00033323, 0.000340693, 0.000352696, 0.000369052, 0.000386265", \
                        "0.000325332, 0.000332034, 0.000343451, 0.000359161, 0.000377788", \
                        "0.000322563, 0.000328098, 0.00033738, 0.000351095, 0.000368294");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("62.1355, 126.178, 256.229, 520.322, 1056.61");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("128.736, 150.418, 193.726, 280.237, 453.163", \
                        "151.833, 173.56, 216.877, 303.404, 476.335", \
                        "198.227, 220.018, 263.397, 349.975, 522.943", \
                        "284.148, 310.457, 355.726, 442.691, 615.905", \
                        "395.119, 441.286, 514.952, 625.531, 802.458");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("62.1355, 126.178, 256.229, 520.322, 1056.61");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("162.757, 191.776, 248.775, 360.925, 582.632", \
                        "193.757, 222.876, 280.074, 392.481, 614.437", \
                        "258.278, 287.385, 344.639, 457.216, 679.438", \
                        "391.526, 420.527, 477.615, 590.084, 812.36", \
                        "665.206, 693.413, 750.055, 862.135, 1084.11");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("62.1355, 126.178, 256.229, 520.322, 1056.61");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("124.304, 162.017, 237.676, 389.08, 691.883", \
                        "124.365, 162.123, 237.678, 389.131, 691.931", \
                        "130.137, 166.001, 239.261, 389.334, 692.013", \
                        "176.489, 206.682, 270.838, 407.064, 696.425", \
                        "320.293, 350.749, 403.614, 512.366, 762.408");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("62.1355, 126.178, 256.229, 520.322, 1056.61");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("201.506, 255.964, 363.995, 578.503, 1005.18", \
                        "201.548, 255.979, 364.032, 578.492, 1005.19", \
                        "201.544, 256.034, 364.075, 578.523, 1005.25", \
                        "211.432, 262.078, 365.624, 578.617, 1005.36", \
                        "276.937, 317.97, 406.117, 597.269, 1007.1");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("62.1355, 126.178, 256.229, 520.322, 1056.61");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("0.000875731, 0.000876359, 0.000876638, 0.000876775, 0.00087672", \
                        "0.000874146, 0.000874577, 0.000875292, 0.000875398, 0.000875108", \
                        "0.000872342, 0.000873153, 0.000874179, 0.000874604, 0.000874305", \
                        "0.000870278, 0.000871306, 0.000872453, 0.000873593, 0.000873682", \
                        "0.000869643, 0.000870436, 0.0008713, 0.000872486, 0.000873116");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("62.1355, 126.178, 256.229, 520.322, 1056.61");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("0.000165367, 0.000169949, 0.000176496, 0.000183853, 0.000190409", \
                        "0.000154706, 0.000159968, 0.000167807, 0.000177144, 0.00018571", \
                        "0.000143166, 0.000148314, 0.00015641, 0.00016702, 0.000177788", \
                        "0.000134044, 0.000138218, 0.000145094, 0.000154897, 0.000166307", \
                        "0.000130047, 0.000132724, 0.000137299, 0.000144318, 0.000153475");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (folis_delay_5x5) {
                    index_1 ("61.806, 125.479, 254.748, 517.189, 1050");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("99.3188, 121.182, 164.681, 251.335, 424.351", \
                        "117.434, 139.288, 182.753, 269.418, 442.445", \
                        "156.371, 177.26, 220.174, 306.451, 479.218", \
                        "216.742, 248.105, 298.756, 383.725, 554.988", \
                        "276.746, 330.152, 413.533, 535.202, 713.784");
                }
                cell_fall (folis_delay_5x5) {
                    index_1 ("61.806, 125.479, 254.748, 517.189, 1050");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("136.204, 164.856, 221.191, 332.302, 552.715", \
                        "166.133, 194.808, 251.407, 363.007, 583.957", \
                        "229.695, 258.13, 314.565, 426.342, 647.77", \
                        "361.978, 390.049, 445.981, 557.313, 778.795", \
                        "630.407, 661.079, 716.345, 826.938, 1047.71");
                }
                rise_transition (folis_delay_5x5) {
                    index_1 ("61.806, 125.479, 254.748, 517.189, 1050");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("123.155, 161.396, 237.494, 389.066, 691.885", \
                        "124.892, 161.599, 236.617, 388.919, 691.918", \
                        "149.05, 180.625, 248.238, 391.823, 691.544", \
                        "236.162, 258.164, 309.538, 432.295, 708.124", \
                        "424.829, 453.205, 500.237, 585.764, 810.631");
                }
                fall_transition (folis_delay_5x5) {
                    index_1 ("61.806, 125.479, 254.748, 517.189, 1050");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("165.84, 218.813, 324.75, 536.615, 960.396", \
                        "165.874, 218.827, 324.762, 536.65, 960.385", \
                        "165.945, 218.833, 324.814, 536.634, 960.438", \
                        "183.38, 229.673, 328.391, 536.796, 960.41", \
                        "266.574, 299.572, 378.04, 559.999, 962.245");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                rise_power (folis_power_5x5) {
                    index_1 ("61.806, 125.479, 254.748, 517.189, 1050");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("0.000843572, 0.000844882, 0.000845868, 0.000846449, 0.000846361", \
                        "0.000840123, 0.000841794, 0.000843919, 0.000845224, 0.000845586", \
                        "0.000835437, 0.000837847, 0.000840924, 0.000843221, 0.000844391", \
                        "0.000832631, 0.000834398, 0.000837469, 0.000840602, 0.000842873", \
                        "0.00083732, 0.000837623, 0.000838532, 0.000839975, 0.000841904");
                }
                fall_power (folis_power_5x5) {
                    index_1 ("61.806, 125.479, 254.748, 517.189, 1050");
                    index_2 ("0.00148323, 0.00296646, 0.00593292, 0.0118658, 0.0237317");
                    values ("-8.67106e-05, -7.95329e-05, -7.09967e-05, -6.36103e-05, -5.92735e-05", \
                        "-0.000104504, -9.66179e-05, -8.60329e-05, -7.4924e-05, -6.6567e-05", \
                        "-0.000121316, -0.000114932, -0.000105146, -9.2205e-05, -7.98606e-05", \
                        "-0.000134458, -0.000130163, -0.000123073, -0.000112507, -9.93267e-05", \
                        "-0.000142051, -0.000140227, -0.000136543, -0.000130539, -0.000121189");
                }
            }
        }
    }
}
