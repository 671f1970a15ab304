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
