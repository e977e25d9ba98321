/*
 * Test input of the multi-input bench's comparison logic
 * (tests/test_bench_arcs.tcl), written as text for the project: one NAND2,
 * folis__nand2_1, Y = !(A&B), with tables of known formulas (library units
 * ns, pF, pJ, nW; s = input transition, l = load), a + b s + c l + d s l:
 *   A->Y: cell_rise 20 0.5 8000 2, cell_fall 30 0.6 10000 0,
 *         rise_transition 30 0.1 20000 0, fall_transition 40 0.12 25000 0,
 *         rise_power 3e-4 1e-8 1e-3 0, fall_power 5e-5 2e-8 5e-4 0
 *   B->Y: cell_rise 24 0.5 8500 2, cell_fall 45 0.7 14000 0,
 *         rise_transition 32 0.1 21000 0, fall_transition 50 0.13 30000 0,
 *         rise_power 3.5e-4 1e-8 1.2e-3 0, fall_power 6e-5 2e-8 6e-4 0
 * Leakage: A=0,B=0 0.0001; A=0,B=1 0.0002; A=1,B=0 0.0003; A=1,B=1 0.004.
 * Pin capacitance: A 0.0017, B 0.0018 (rise and fall alike). The power
 * template names the load first. The numbers are not a characterisation
 * of any cell. Limits: every max_transition and default_max_transition are
 * the greatest slew index, 5000; max_capacitance of Y 0.05.
 */
library (folis_fixture_nand2_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  default_max_transition : 5000;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.45;
  operating_conditions (tt_025C_0v45) {
    process : 1;
    temperature : 25;
    voltage : 0.45;
  }
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000, 5000");
    index_2 ("0.001, 0.005, 0.02, 0.05");
  }
  power_lut_template (energy_4x4) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.005, 0.02, 0.05");
    index_2 ("10, 100, 1000, 5000");
  }
  cell (folis__nand2_1) {
    area : 4.6;
    cell_leakage_power : 0.00115;
    leakage_power () {
      when : "!A&!B";
      value : 0.0001;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0002;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0003;
    }
    leakage_power () {
      when : "A&B";
      value : 0.004;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0017;
      max_transition : 5000;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0018;
      max_transition : 5000;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_transition : 5000;
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ("33.02, 65.1, 185.4, 426", \
                  "78.2, 111, 234, 480", \
                  "530, 570, 720, 1020", \
                  "2538, 2610, 2880, 3420");
        }
        cell_fall (delay_4x4) {
          values ("46, 86, 236, 536", \
                  "100, 140, 290, 590", \
                  "640, 680, 830, 1130", \
                  "3040, 3080, 3230, 3530");
        }
        rise_transition (delay_4x4) {
          values ("51, 131, 431, 1031", \
                  "60, 140, 440, 1040", \
                  "150, 230, 530, 1130", \
                  "550, 630, 930, 1530");
        }
        fall_transition (delay_4x4) {
          values ("66.2, 166.2, 541.2, 1291.2", \
                  "77, 177, 552, 1302", \
                  "185, 285, 660, 1410", \
                  "665, 765, 1140, 1890");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_4x4) {
          values ("0.0003011, 0.000302, 0.000311, 0.000351", \
                  "0.0003051, 0.000306, 0.000315, 0.000355", \
                  "0.0003201, 0.000321, 0.00033, 0.00037", \
                  "0.0003501, 0.000351, 0.00036, 0.0004");
        }
        fall_power (energy_4x4) {
          values ("5.07e-05, 5.25e-05, 7.05e-05, 0.0001505", \
                  "5.27e-05, 5.45e-05, 7.25e-05, 0.0001525", \
                  "6.02e-05, 6.2e-05, 8e-05, 0.00016", \
                  "7.52e-05, 7.7e-05, 9.5e-05, 0.000175");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ("37.52, 71.6, 199.4, 455", \
                  "82.7, 117.5, 248, 509", \
                  "534.5, 576.5, 734, 1049", \
                  "2542.5, 2616.5, 2894, 3449");
        }
        cell_fall (delay_4x4) {
          values ("66, 122, 332, 752", \
                  "129, 185, 395, 815", \
                  "759, 815, 1025, 1445", \
                  "3559, 3615, 3825, 4245");
        }
        rise_transition (delay_4x4) {
          values ("54, 138, 453, 1083", \
                  "63, 147, 462, 1092", \
                  "153, 237, 552, 1182", \
                  "553, 637, 952, 1582");
        }
        fall_transition (delay_4x4) {
          values ("81.3, 201.3, 651.3, 1551.3", \
                  "93, 213, 663, 1563", \
                  "210, 330, 780, 1680", \
                  "730, 850, 1300, 2200");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_4x4) {
          values ("0.0003513, 0.0003522, 0.0003612, 0.0004012", \
                  "0.0003561, 0.000357, 0.000366, 0.000406", \
                  "0.0003741, 0.000375, 0.000384, 0.000424", \
                  "0.0004101, 0.000411, 0.00042, 0.00046");
        }
        fall_power (energy_4x4) {
          values ("6.08e-05, 6.26e-05, 8.06e-05, 0.0001606", \
                  "6.32e-05, 6.5e-05, 8.3e-05, 0.000163", \
                  "7.22e-05, 7.4e-05, 9.2e-05, 0.000172", \
                  "9.02e-05, 9.2e-05, 0.00011, 0.00019");
        }
      }
    }
  }
}
