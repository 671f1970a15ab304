# Planted faults: patches applied to a copy

Each planted fault or earlier bug is a patch here, `<name>.patch`. A test copies the source tree
(tests/fault_tree.py), applies the patch to the copy and runs, in that copy, the check that must
catch it. The product carries no fault switch: no flag, argument, table or environment variable
of `plaquad/` plants a fault, and `make` runs none.

Every patch starts with four header lines, above its first `diff --git` line:

    Deliberate test bug: <what is broken; never applied to the product>
    Breaks: <what the fault does to the design or the flow>
    Caught by: <the check that must fail>
    Test: tests/<file>.py::<test function>

tests/test_00_faults.py checks, on every run, that each patch has its header, applies to a fresh
copy of the current tree and changes every file it names (a patch that stopped applying is a
check that cannot run, and fails), that this table lists exactly the patches present, and that
no fault switch is left in `plaquad/`.

## The table

| fault | design | patched | expected catcher | test |
|---|---|---|---|---|
| clock_trial_first_form | flow: Liberty characterisation, min_period / min CLK low trial | plaquad/views/views_char.py | the memory model of the trial (_exercised): 'w->r same word' and 'w->r other row, same columns' missing | tests/test_07_views_clock.py::test_first_forms_of_the_clock_trial_are_caught[clock_trial_first_form] |
| high_trial_first_form | flow: Liberty characterisation, min CLK high trial | plaquad/views/views_char.py | the memory model of the trial (_exercised): 'w->r other row, same columns' missing | tests/test_07_views_clock.py::test_first_forms_of_the_clock_trial_are_caught[high_trial_first_form] |
| model_bins_by_total_width | flow: shared size-class models of the macro | plaquad/flow/models.py | models.compare_currents at tt: the class off by more than 1e-3, every other class within 1e-9 | tests/test_06_macro_models.py::test_shared_models_wrong_bin_caught |
| verilog_a4_ignored | block plaquad: behavioural Verilog view | views/plaquad.v | Icarus vector runs: corner_ckb and march_cm VEC FAIL | tests/test_07_views_verilog.py::test_planted_fault_a4_ignored_fails |
| verilog_read_in_sleep | block plaquad: behavioural Verilog view | views/plaquad.v | Icarus sleep bench: SLEEPX FAIL | tests/test_07_views_verilog.py::test_planted_fault_read_in_sleep_fails |
| verilog_wake_tt | block plaquad: behavioural Verilog view | views/plaquad.v | wake-time check (_wake_problems): T_WAKE is not the slowest characterised recovery | tests/test_07_views_verilog.py::test_wake_time_is_the_slowest_characterised_recovery |
| lef_layer_m4 | block plaquad: LEF view | views/plaquad.lef | views_lef.check: layer not in the tech LEF; OpenROAD warns | tests/test_07_views_lef.py::test_lef_checker_catches_planted_faults[lef_layer_m4] |
| lef_size_off | block plaquad: LEF view | views/plaquad.lef | views_lef.check: SIZE is not the GDS bounding box | tests/test_07_views_lef.py::test_lef_checker_catches_planted_faults[lef_size_off] |
| lef_no_obs_met1 | block plaquad: LEF view | views/plaquad.lef | views_lef.check: no OBS on used layer met1 | tests/test_07_views_lef.py::test_lef_checker_catches_planted_faults[lef_no_obs_met1] |
| lef_direction | block plaquad: LEF view | views/plaquad.lef | views_lef.check: DIRECTION is not INPUT | tests/test_07_views_lef.py::test_lef_checker_catches_planted_faults[lef_direction] |
| lib_misspelt_timing_type | block plaquad: tt Liberty view | views/plaquad__tt_025C_1v80.lib | OpenSTA read_liberty warns (views_sta.read_warnings) | tests/test_07_views_liberty.py::test_opensta_warns_on_a_planted_fault |
| lib_clk_dout_100x | block plaquad: tt Liberty view | views/plaquad__tt_025C_1v80.lib | tiny design in OpenSTA (views_sta.time_tiny): worst slack below 0 | tests/test_07_views_liberty.py::test_tiny_design_fails_with_a_slow_macro |
| senseamp_m1_2w | block senseamp (schematic) | blocks/senseamp/xschem/senseamp.sch | sense_offset_3sigma on senseamp/tb_offset (schematic, 10 seeds at tt) above its limit | tests/test_03_column.py::test_senseamp_m1_2w_fails_offset_row |
| sa_input_2w | block senseamp (layout) | blocks/senseamp/mag/senseamp.mag | sense_offset_3sigma on senseamp/tb_offset@pex (extracted, 10 seeds at tt) above its limit | tests/test_05_sense_offset_pex.py::test_sa_input_2w_fails_offset_row |
| senseamp_input_missized | block senseamp (layout) | blocks/senseamp/mag/senseamp.mag | LVS of senseamp: property error on M1's W | tests/test_05_column_layout.py::test_senseamp_input_missized_fails_lvs |
| cp_bl_bln_short | block colpath (layout) | blocks/colpath/mag/colpath.mag | LVS of colpath: nets do not match | tests/test_05_column_layout.py::test_cp_bl_bln_short_fails_lvs |
| cp_m1_spacing | block colpath (layout) | blocks/colpath/mag/colpath.mag | DRC of colpath: Magic drc(full) and KLayout (m1.2) | tests/test_05_column_layout.py::test_cp_m1_spacing_fails_drc |
| column_row_misaligned | colpath + senseamp abutted under the array (layout assembly) | plaquad/layout/column_layout.py | connectivity check of the extracted assembly | tests/test_05_column_layout.py::test_column_row_misaligned_fails_connectivity |
| cp_pch_pfet_min | block colpath (layout) | blocks/colpath/mag/colpath.tcl, blocks/colpath/mag/colpath.mag | LVS of colpath: property error on MPC0's W (0.42 against 1.26) | tests/test_05_column_layout.py::test_cp_pch_pfet_min_fails_lvs |
| control_rep_wl_tie_open | block control (layout) | blocks/control/mag/control.mag | LVS of control: no unique match | tests/test_05_control_layout.py::test_planted_fault_caught[control_rep_wl_tie_open] |
| control_rbl_open | block control (layout) | blocks/control/mag/control.mag | LVS of control: no unique match | tests/test_05_control_layout.py::test_planted_fault_caught[control_rbl_open] |
| control_detector_wide | block control (layout writer) | plaquad/layout/control_layout.py | LVS of control: property error on XMN_DN W | tests/test_05_control_layout.py::test_planted_fault_caught[control_detector_wide] |
| control_m2_spacing | block control (layout) | blocks/control/mag/control.mag | Magic drc(full) and KLayout deck: m2.2 | tests/test_05_control_layout.py::test_planted_fault_caught[control_m2_spacing] |
| control_weak_start | block control (schematic) | blocks/control/xschem/control.sch | control_act_margin: no cycle start at tt with 5x the ACT wire C | tests/test_05_control_act_margin.py::test_planted_weak_start_pulse_fails |
| rowdec_wl_open | block rowdec (drawing script) | blocks/rowdec/mag/rowdec.tcl | LVS of rowdec: no unique match | tests/test_05_rowdec_layout.py::test_planted_fault_caught[rowdec_wl_open] |
| rowdec_wl_swap | block rowdec (layout) | blocks/rowdec/mag/rowdec.mag | LVS of rowdec: pin matching fails | tests/test_05_rowdec_layout.py::test_planted_fault_caught[rowdec_wl_swap] |
| rowdec_abut_shift | block rowdec (abutment check) | plaquad/layout/rowdec_layout.py | rowdec_layout.abut: fewer than 16 WL nets joined | tests/test_05_rowdec_layout.py::test_planted_fault_caught[rowdec_abut_shift] |
| header_mhdr_finger_short | block header (drawing script) | blocks/header/mag/header.tcl | LVS of header: property error on MHDR W | tests/test_04_glue_header_faults.py::test_planted_fault_caught[header_mhdr_finger_short] |
| header_l015 | block header (schematic) | blocks/header/xschem/header.sch | bench_header.check_alone at ff 85 C: VDD and VRET currents past ALONE_BUDGET | tests/test_05_header_sleep.py::test_planted_l015_header_fails_budget |
| header_mret_l025 | block header (schematic) | blocks/header/xschem/header.sch | bench_header.check_entry (ff -40 C) and check_entry_pvt (ss -40 C 1.98 V) | tests/test_05_header_sleep.py::test_planted_long_retention_pfet_fails_entry |
| pq_dlat_pin_label_missing | cell pq_dlat, I/O glue (drawing script) | blocks/plaquad/mag/pq_dlat.tcl | LVS of pq_dlat fails | tests/test_04_glue_header_faults.py::test_planted_fault_caught[pq_dlat_pin_label_missing] |
| pq_dlat_via_open | cell pq_dlat, I/O glue (drawing script) | blocks/plaquad/mag/pq_dlat.tcl | LVS of pq_dlat fails | tests/test_04_glue_header_faults.py::test_planted_fault_caught[pq_dlat_via_open] |
| pq_outlat_m2_spacing | cell pq_outlat, I/O glue (drawing script) | blocks/plaquad/mag/pq_outlat.tcl | Magic drc(full) and KLayout deck: m2.2 | tests/test_04_glue_header_faults.py::test_planted_fault_caught[pq_outlat_m2_spacing] |
| pgate_via_open | block pgate (drawing script) | blocks/pgate/mag/pgate.tcl | LVS of pgate fails | tests/test_05_pgate_layout.py::test_planted_fault_caught[pgate_via_open] |
| pgate_hg_jumper_open | block pgate (drawing script) | blocks/pgate/mag/pgate.tcl | LVS of pgate fails | tests/test_05_pgate_layout.py::test_planted_fault_caught[pgate_hg_jumper_open] |
| pgate_m2_spacing | block pgate (drawing script) | blocks/pgate/mag/pgate.tcl | Magic drc(full) and KLayout deck: m2.2 | tests/test_05_pgate_layout.py::test_planted_fault_caught[pgate_m2_spacing] |
| pgate_header_on | block pgate in the macro (schematic) | blocks/pgate/xschem/pgate.sch | bench_sleep tb_sleep_current ff 85 C: total above the macro_sleep_ff85 limit | tests/test_07_duty_cycle.py::test_planted_header_left_on_fails_the_sleep_current_row |
| sleep_act_kick | macro wake bench (bench disturbance) | plaquad/benches/bench_sleep.py | none: the WLEN interlock holds (WL max below WL_GLITCH, no data lost) | tests/test_07_duty_cycle.py::test_wake_with_act_kicked_raises_no_word_line_and_keeps_data |
| plaquad_no_wlen_gate | macro top (schematic) + wake bench | blocks/plaquad/xschem/plaquad.sch, plaquad/benches/bench_sleep.py | bench_sleep tb_sleep_wake tt: WL max above WL_GLITCH; is_gated refuses the top | tests/test_07_duty_cycle.py::test_planted_ungated_wlen_raises_a_word_line_on_wake |
| macro_bl_bln_short | block: colpath, in the whole macro | blocks/colpath/mag/colpath.mag | LVS of the whole macro: colpath mismatch on BLN0 | tests/test_06_macro_pex.py::test_macro_block_patch_caught[macro_bl_bln_short] |
| macro_wl5_open | block: array, in the whole macro | blocks/array/mag/array.mag | LVS of the whole macro: WL5 disconnected | tests/test_06_macro_pex.py::test_macro_block_patch_caught[macro_wl5_open] |
| macro_sa_input_missized | block: senseamp, in the whole macro | blocks/senseamp/mag/senseamp.mag | LVS of the whole macro: property errors on senseamp; extracted senseamp's offset row above its limit | tests/test_06_macro_pex.py::test_macro_block_patch_caught[macro_sa_input_missized] |
| macro_i1_i4_adjacent | cell: qccm12t, in the whole macro | cells/qccm12t/mag/qccm12t.mag | spacing check on the whole macro's GDS: I1/I4 below the rule | tests/test_06_macro_pex.py::test_macro_i1_i4_adjacent_fails_spacing |
| macro_dout3_label_missing | block: plaquad (macro top) | blocks/plaquad/mag/plaquad.mag | LVS of the whole macro: pin matching fails | tests/test_04_macro_layout.py::test_macro_top_patch_caught[macro_dout3_label_missing] |
| macro_wlen_route_open | block: plaquad (macro top) | blocks/plaquad/mag/plaquad.mag | LVS of the whole macro: no match | tests/test_04_macro_layout.py::test_macro_top_patch_caught[macro_wlen_route_open] |
| macro_m3_spacing | block: plaquad (macro top) | blocks/plaquad/mag/plaquad.mag | DRC of the whole macro: Magic and KLayout (m3.2) | tests/test_04_macro_layout.py::test_macro_top_patch_caught[macro_m3_spacing] |
| array_r5c7_no_p1_sch | cell qccm12t at x_r5_c7 of blocks/array (schematic) | blocks/array/xschem/array.sch; cells/qccm12t/xschem/qccm12t_nop1.sch, qccm12t_nop1.sym (new) | macro DRV short form (schematic array + header, tt): row drv FAIL, first loss in x_r5_c7 | tests/test_04_macro_drv.py::test_missing_pullup_fails_the_row |
| array_r5c7_no_p1_mag | cell qccm12t at x_r5_c7 of blocks/array (layout) | blocks/array/mag/array.mag; cells/qccm12t/mag/qccm12t_nop1.mag (new) | macro DRV on the extracted array + header (pex_tt_nom, tt): row drv FAIL, first loss in x_r5_c7 | tests/test_04_macro_drv.py::test_missing_pullup_extracted_fails_the_row |
| wl15_vss_contact_x30 | blocks/rowdec row-15 WL driver in the extracted macro (netlist written by the IR bench: earlier-bug style, see the patch) | plaquad/benches/bench_macro_ir.py | IR check on the CI short form (extracted macro, tt): WL15 driver's local supply over 10 % of VDD | tests/test_06_macro_ir.py::test_wl15_supply_contact_x30_fails_the_limit |
| n2_gate_i3 | cell | cells/qccm12t/xschem/qccm12t.sch | LVS of qccm12t (netlists do not match); the recovery matrix at tt and the sleep strike row | tests/test_02_cell_layout.py::test_fault_n2_gate_rewired_fails_lvs |
| i1_i4_adjacent | cell | cells/qccm12t/mag/qccm12t.mag | spacing check, pair I1/I4 in-cell (DRC stays clean; the cell_area_ratio row is left empty) | tests/test_02_cell_layout.py::test_fault_i1_i4_adjacent_fails_spacing_only |
| i2_wire_cut | cell | cells/qccm12t/mag/qccm12t.mag | LVS of qccm12t | tests/test_02_cell_layout.py::test_fault_storage_wire_cut_fails_lvs |
| bl_bln_short | cell | cells/qccm12t/mag/qccm12t.mag | LVS of qccm12t | tests/test_02_cell_layout.py::test_fault_bl_bln_short_fails_lvs |
| li_spacing | cell | cells/qccm12t/mag/qccm12t.mag | Magic drc(full) and KLayout DRC of the cell | tests/test_02_cell_layout.py::test_fault_li_spacing_fails_drc_on_both_decks |
| access_N5_3x | cell | cells/qccm12t/xschem/qccm12t.sch | read SNM row at tt (40 seeds, mean-3sigma below the limit) | tests/test_01_cell_margins.py::test_planted_mis_sized_device_fails |
| pullup_P1_10x | cell | cells/qccm12t/xschem/qccm12t.sch | write margin row at tt (40 seeds, mean-3sigma below the limit) | tests/test_01_cell_margins.py::test_planted_mis_sized_device_fails |
| access_N6_3x | cell | cells/qccm12t/xschem/qccm12t.sch | read SNM row at tt (40 seeds, mean-3sigma below the limit) | tests/test_01_cell_margins.py::test_planted_mis_sized_device_fails |
| access_4um | cell | cells/qccm12t/xschem/qccm12t.sch | read-disturb count at tt (bench_cell, 3 seeds) above 0 | tests/test_01_cell_figures.py::test_disturb_check_fails_on_oversized_access |
| pex_magic_recipe | flow | plaquad/flow/layout_flow.py | PEX capacitance check (total C against the C-only extraction, negative caps) | tests/test_02_pex_honest.py::test_rowdec_magic_recipe_caught |
| array_bl_bln_short | block | blocks/array/mag/array.mag | LVS of the array | tests/test_04_array.py::test_planted_fault_caught |
| array_columns_unmirrored | block | blocks/array/mag/array.mag | spacing check over the array's neighbour pairs (I1/I4 across cells) | tests/test_04_array.py::test_planted_fault_caught |
| array_no_row_gap | block | blocks/array/mag/array.tcl | Magic drc(full) (flattened) and KLayout DRC of the array drawn with G = 0 | tests/test_04_array.py::test_planted_fault_caught |
| wl_pfet_min | block: rowdec (WL driver, in the macro and the periphery benches) | blocks/rowdec/xschem/rowdec.sch, rowdec_drvf.sch, rowdec_drvf.sym (new: a copy of rowdec_drv) | macro gate read_access / write_time FAIL at ss; periphery bl_swing FAIL at ss (tests/test_05_periphery.py::test_fault_wl_driver_pfet_min_breaks_read_at_ss) | tests/test_06_macro.py::test_fault_wl_driver_pfet_min_caught |
| replica_half | block: control (replica column, in the macro and the periphery benches) | blocks/control/xschem/control.sch, plaquad/benches/bench_periphery.py (RBL wire load) | macro swing at SE cut by more than a third at tt; periphery swing cut by more than 20 % at ss (tests/test_05_periphery.py::test_fault_replica_half_cuts_bl_swing); read MC bl_swing_mc FAIL at tt (tests/test_06_macro_read_mc.py::test_read_mc_replica_half_fails_the_mc_row, full form) | tests/test_06_macro.py::test_fault_replica_half_caught |
| pch_pfet_min | block: colpath (precharge, in the macro) | blocks/colpath/xschem/colpath.sch | tb_precharge at ss: restore after the write more than 1.5x the drawn macro's (the row passes: the cycle budget covers it) | tests/test_06_macro_precharge.py::test_precharge_min_pfet_seen |
| pch_open | block: colpath (precharge, in the macro) | blocks/colpath/xschem/colpath.sch | tb_precharge at ss: precharge_time FAIL | tests/test_06_macro_precharge.py::test_precharge_fault_open_caught |
