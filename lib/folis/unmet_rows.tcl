# unmet_rows.tcl -- the data of the unmet list (Folis library specification,
# §11): which recorded results clear which row. Read by unmet.tcl.
#
# A row clears only when the checks that prove it ran and passed, read from
# the last test run's results (FOLIS_RUN/tests/results.txt: one line per
# case, `PASS|FAIL|MISS file/name...`) and, for a cell row, from the last
# build's results (FOLIS_RUN/cells/CELL/build.results). That a file exists
# never clears a row; where a view must hold something (a module, a macro, a
# Liberty cell), that is checked besides the tests, never in their place.
#
# Test keys are `file/name` as tests/run.tcl writes them (file without .tcl);
# `file/*` means every case of that file, at least one, all PASS.

namespace eval folis::unmet {
    # The rows that the specification's lists do not generate, in order:
    # {key} {section} {what} {why it is not built, printed while it stays}
    variable fixed {
        inw_sweep {§9} {inverse-narrow-width sweep (nfet_01v8, nfet_01v8_lvt, pfet_01v8; |VDS| 0.45 and 0.05 V, tt)}
            {}
        kit_aim {guide} {the guide's aim for every cell beside its kit twin: 20 x or more on its worst arc, in no more area (the kit comparison report, `tclsh folis.tcl kit`, tt and ss)}
            {not met: nand3_1's worst arc leads the kit's by 19.18 x at tt; nand3_1 is 1.75 x and nor3_1 2.25 x their twins' area (7 and 9 sites against 4: the logical-effort stacks need fingers); the fall edge alone of each cell's worst arc leads by less than 20 x (inv_1 16.4 x, nor3_1 10.0 x at tt)}
        lab1_pn_sweep {§7} {Lab 1 P/N sweep of inv_1 (1/1 to 6/1) with PDP at FO4, 100 kHz, tt and ss}
            {}
        lab2_le_sweep {§7} {Lab 2 report: logical-effort stacks against minimum stacks of nand3_1 and nor3_1 at P/N 2/1 and 5/1, PDP at FO4, 100 kHz, tt and ss}
            {}
        fault_1 {§8.1} {fault 1: a contact on xnor2_1's internal transmission-gate node removed, caught by LVS}
            {not built: xnor2_1 does not exist yet}
        fault_2 {§8.2} {fault 2: A and B swapped on gt1_1, caught by LVS}
            {not built: gt1_1 does not exist yet}
        fault_3 {§8.3} {fault 3: inv_1's PMOS widened until the swing is lost at fs, caught by swing at that corner alone}
            {}
        fault_4 {§8.4} {fault 4: a grader fed a truncated ngspice log lists the checks that read it as could-not-run}
            {}
        fault_5 {§8.5} {fault 5: a device's W or L just past the LVS tolerance, and two .subckt ports swapped, caught by LVS alone}
            {}
        checker8 {§10} {the block checker8 (a[7:0], b[7:0] -> eq, gt, pa, pb) from Folis cells}
            {not built: needs nand/nor/xor/xnor cells; the tiny block of inv_1 stands in}
        block_repair {§10} {block repair steps (repair_design, repair_timing)}
            {waiting for buf_2: OpenROAD's repair steps stop without a buffer}
        phase2_corners {§4} {phase 2: full FS and SF sweeps (make corners)}
            {phase 2, not started}
        phase2_monte_carlo {§10} {phase 2: 100-run Monte Carlo delay lab for nand3_1 and nor3_1, seed 1}
            {phase 2, not started}
        notes_rails {tool-facts} {"Tool facts on this machine", Found since the spine: a cut rail shows only in the row's nets of an extraction of li1 and the metals (magic/rails.tcl); a full extraction of a tapped row joins the cut VGND through the taps' substrate and VPWR through the nwell}
            {a find for "Tool facts on this machine", a document this repository cannot change}
        notes_netgen_tolerance {tool-facts} {"Tool facts on this machine", Netgen: the setup's 1 % on W and L is |a - b| over the mean of the two, so a CDL value 1.0 % below the layout's (1.005 %) fails while 1.0 % above (0.995 %) passes}
            {a find for "Tool facts on this machine", a document this repository cannot change}
        notes_extresist_floating {tool-facts} {"Tool facts on this machine", Magic: extresist on an uncontacted stack node (nand3_1's, labelled) writes its diffusion's area capacitance to the substrate twice, on the node and split over its terminals, marked FLOATING, where the C netlist holds it in the devices' ad/pd; on an unlabelled one (named NET# in the C netlist) it also drops the node's couplings}
            {a find for "Tool facts on this machine", a document this repository cannot change}
        notes_opensta_inout {tool-facts} {"Tool facts on this machine", The block flow: OpenSTA counts inout top ports (VPWR, VGND) as endpoints and unannotated drivers whatever the SDC says; the timing netlist drops them (block/timing_netlist.tcl)}
            {a find for "Tool facts on this machine", a document this repository cannot change}
    }

    # The gates a cell's build.results must hold, every line of it passing,
    # for the build to clear the cell's row: by whether the cell has outputs
    # (cells/CELL/cell.tcl). A fill cell's build stops after GDS.
    variable build_gates {
        outputs {DRC extract LVS LEF GDS sim swing liberty Verilog report publish}
        none    {DRC extract LVS LEF GDS publish}
    }

    # The test cases that prove a row: {key} {test keys}. A kit_CELL row
    # (unmet.tcl) is proved by its cell's real comparison at tt against the
    # committed report and the report writer's tests (inv_1: also the kit's
    # extraction in place and the separate bench). A row of the
    # specification with no entry here has no test that proves it yet and
    # stays (a cell row may still clear by its build's results). Generated rows
    # are cell_CELL, lef_CELL, lib_CELL, verilog_CELL,
    # liberty_CORNER, lab_LAB, phase2_lib_CORNER and phase2_block_CORNER
    # (unmet.tcl); a key here that names no row is an error.
    variable proofs {
        cell_inv_1 {
            test_build/build_inv_1_every_gate_passes
            test_gates/drc_reference_clean
            test_gates/lvs_reference_matches
            test_gates/lef_reference_passes
            test_spice/reference_swing_every_corner
        }
        cell_fill_1 {
            test_build/build_fill_1_every_gate_passes
            test_fill/fill_drc_clean
            test_fill/fill_lvs_passes_as_empty_cell
            test_fill/fill_lef_site_unithd_class_spacer
        }
        lef_inv_1 {
            test_build/build_inv_1_every_gate_passes
            test_build/committed_views_equal_the_build
            test_gates/lef_reference_passes
        }
        lef_fill_1 {
            test_build/build_fill_1_every_gate_passes
            test_build/committed_views_equal_the_build
            test_fill/fill_lef_site_unithd_class_spacer
        }
        lib_inv_1 {
            test_build/build_inv_1_every_gate_passes
            test_build/committed_views_equal_the_build
            test_build/liberty_area_equals_the_lef_size
            {test_bench/real tt_025C_0v45: every Liberty entry type of inv_1 against the bench}
            {test_bench/real ss_025C_0v45: every Liberty entry type of inv_1 against the bench}
        }
        verilog_inv_1 {
            test_build/build_inv_1_every_gate_passes
            test_build/committed_views_equal_the_build
            {test_verilog/module folis__inv_1: ports in ASCII order, power ports only under USE_POWER_PINS}
            {test_verilog/iverilog: the model without power pins gives Y = !A with the Liberty's delays}
            {test_verilog/iverilog: the model with USE_POWER_PINS gives Y = !A, and x without VPWR}
        }
        verilog_fill_1 {
            test_build/build_fill_1_every_gate_passes
            test_build/committed_views_equal_the_build
            {test_verilog/fill_1: a module of its power and body pins only, compiled by iverilog with and without power pins}
        }
        liberty_tt_025C_0v45 {
            test_build/build_inv_1_every_gate_passes
            test_build/committed_views_equal_the_build
            {test_liberty/check: the tt Liberty is read by OpenSTA and Yosys without a warning}
            {test_bench/real tt_025C_0v45: every Liberty entry type of inv_1 against the bench}
        }
        liberty_ss_025C_0v45 {
            test_build/build_inv_1_every_gate_passes
            test_build/committed_views_equal_the_build
            {test_liberty/check: the ss Liberty passes}
            {test_bench/real ss_025C_0v45: every Liberty entry type of inv_1 against the bench}
        }
        cell_nand3_1 {
            test_build/build_nand3_1_every_gate_passes
            test_extract/extract_floating_stack_node_passes_when_each_term_holds
        }
        cell_nor3_1 {
            test_build/build_nor3_1_every_gate_passes
        }
        lef_nand3_1 {
            test_build/build_nand3_1_every_gate_passes
            test_build/committed_views_equal_the_build
        }
        lef_nor3_1 {
            test_build/build_nor3_1_every_gate_passes
            test_build/committed_views_equal_the_build
        }
        lib_nand3_1 {
            test_build/build_nand3_1_every_gate_passes
            test_build/committed_views_equal_the_build
            test_build/liberty_area_equals_the_lef_size
            {test_liberty_arcs/nand3_1: three timing and three internal_power groups (A, B, C, no when), pin capacitances of A, B, C, 8 leakage states, read back equal to the measures}
        }
        lib_nor3_1 {
            test_build/build_nor3_1_every_gate_passes
            test_build/committed_views_equal_the_build
            test_build/liberty_area_equals_the_lef_size
            {test_liberty_arcs/nor3_1: three timing and three internal_power groups (A, B, C, no when), pin capacitances of A, B, C, 8 leakage states, read back equal to the measures}
        }
        verilog_nand3_1 {
            test_build/build_nand3_1_every_gate_passes
            test_build/committed_views_equal_the_build
            {test_verilog/nand3_1: a specify path per arc, (rise, fall) = the middle cell_rise and cell_fall of each arc}
            {test_verilog/nand3_1: iverilog, every vector (8) and both edges of every arc, without and with USE_POWER_PINS}
        }
        verilog_nor3_1 {
            test_build/build_nor3_1_every_gate_passes
            test_build/committed_views_equal_the_build
            {test_verilog/nor3_1: a specify path per arc, (rise, fall) = the middle cell_rise and cell_fall of each arc}
            {test_verilog/nor3_1: iverilog, every vector (8) and both edges of every arc, without and with USE_POWER_PINS}
        }
        lab_lab1 {
            test_grade/screen_accepts_the_reference
            test_grade/screen_refuses_cdl_control_shell_and_brackets
            test_grade/screen_refuses_mag_with_code_or_foreign_gds
            test_grade/screen_refuses_log_with_control_lines
            test_grade/grader_refuses_cdl_with_control_lines_as_could_not_run
            test_grade/grader_refuses_a_submitted_log_with_brackets
            test_grade/delay_judge_one_arc_just_past_fails_just_inside_passes
            test_grade/delay_judge_faster_submission_passes
            test_grade/delay_judge_missing_or_garbled_cannot_run
            test_grade/reference_copy_scores_100
            test_grade/reference_logs_intact_score_100
            test_grade/logs_of_another_layout_could_not_run
            test_grade/cdl_as_a_link_refused_unread
            test_grade/submission_folder_with_a_space_scores_100
            test_grade/cdl_comments_screened_for_substitution_only
            test_grade/*
            test_grade_batch/*
            test_grade_judge/*
            test_grade_book/*
        }
        lab_lab2 {
            test_grade_lab2/arc_delays_every_arc_and_edge
            test_grade_lab2/delay_verdict_names_the_slowest_arc_both_orders
            test_grade_lab2/judge_one_arc_edge_slow_fails_that_arc_alone
            test_grade_lab2/swing_one_vector_failing_at_one_corner
            test_grade_lab2/per_cell_split_unequal_both_orders
            test_grade_lab2/reference_pair_scores_100
            test_grade_lab2/planted_lab2_nand3_series_nfet_narrow_mag_lvs_fails_on_nand3_1_alone
            test_grade_lab2/planted_lab2_nand3_pfet_a_narrow_delay_fails_on_A->Y_rise_alone
            test_grade_lab2/planted_lab2_nor3_nfet_b_slow_delay_fails_on_B->Y_fall_alone
            test_grade_lab2/*
            test_grade_judge/*
            test_grade_book/*
            test_grade/*
        }
        inw_sweep {
            test_inw/*
        }
        kit_inv_1 {
            {test_kit/writer: ratios, worst and mean of made-up measures}
            {test_kit/writer: worst and mean are the same with the arcs in reverse order}
            {test_kit/extraction: the kit's inv_1 in place, nothing written under PDK_ROOT}
            {test_kit/real inv_1 tt_025C_0v45: the comparison against reports/kit_comparison.md within 1 %}
            {test_kit/bench tt_025C_0v45: the kit inv_1's FO4 delays in the report against tests/bench}
            {test_kit/bench ss_025C_0v45: the kit inv_1's FO4 delays in the report against tests/bench}
            {test_kit/report: the committed report holds every compared cell at every library corner}
        }
        kit_nand3_1 {
            {test_kit/writer: ratios, worst and mean of made-up measures}
            {test_kit/writer: worst and mean are the same with the arcs in reverse order}
            {test_kit/real nand3_1 tt_025C_0v45: the comparison against reports/kit_comparison.md within 1 %}
            {test_kit/report: the committed report holds every compared cell at every library corner}
        }
        kit_nor3_1 {
            {test_kit/writer: ratios, worst and mean of made-up measures}
            {test_kit/writer: worst and mean are the same with the arcs in reverse order}
            {test_kit/real nor3_1 tt_025C_0v45: the comparison against reports/kit_comparison.md within 1 %}
            {test_kit/report: the committed report holds every compared cell at every library corner}
        }
        lab1_pn_sweep {
            test_pn_sweep/*
        }
        lab2_le_sweep {
            test_lab2_sweep/*
        }
        fault_3 {
            test_grade/grader_pmos_wide_fails_swing_at_fs_only
            test_spice/pmos_wide_fails_swing_at_fs_only
            test_spice/pmos_wide_layout_drc_and_lvs
        }
        fault_4 {
            test_grade/reference_logs_intact_score_100
            test_grade/truncated_log_truncated_tt_checks_that_read_it_could_not_run
            test_grade/truncated_log_truncated_fs_checks_that_read_it_could_not_run
            test_grade/truncated_log_sentinel_lost_checks_that_read_it_could_not_run
            test_grade/truncated_log_missing_sf_checks_that_read_it_could_not_run
        }
        fault_5 {
            test_grade/grader_lvs_cdl_w_past_lvs_fail
            test_grade/grader_lvs_cdl_w_inside_lvs_pass
            test_grade/grader_lvs_cdl_ports_swapped_lvs_fail
            test_gates/lvs_cdl_w_just_past_tolerance_fails
            test_gates/lvs_cdl_w_just_inside_tolerance_passes
            test_gates/lvs_cdl_ports_swapped_fails_lvs_alone
            test_lvs/*
        }
    }
}
