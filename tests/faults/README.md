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
| n2_gate_i3 | cell | cells/qccm12t/xschem/qccm12t.sch | LVS of qccm12t (netlists do not match); the recovery matrix at tt and the sleep strike row | tests/test_02_cell_layout.py::test_fault_n2_gate_rewired_fails_lvs |
| i1_i4_adjacent | cell | cells/qccm12t/mag/qccm12t.mag | spacing check, pair I1/I4 in-cell (DRC stays clean; the cell_area_ratio row is left empty) | tests/test_02_cell_layout.py::test_fault_i1_i4_adjacent_fails_spacing_only |
| i2_wire_cut | cell | cells/qccm12t/mag/qccm12t.mag | LVS of qccm12t | tests/test_02_cell_layout.py::test_fault_storage_wire_cut_fails_lvs |
| bl_bln_short | cell | cells/qccm12t/mag/qccm12t.mag | LVS of qccm12t | tests/test_02_cell_layout.py::test_fault_bl_bln_short_fails_lvs |
| li_spacing | cell | cells/qccm12t/mag/qccm12t.mag | Magic drc(full) and KLayout DRC of the cell | tests/test_02_cell_layout.py::test_fault_li_spacing_fails_drc_on_both_decks |
| access_N5_3x | cell | cells/qccm12t/xschem/qccm12t.sch | read SNM row at tt (40 seeds, mean-3sigma below the limit) | tests/test_01_cell_margins.py::test_planted_mis_sized_device_fails |
| pullup_P1_10x | cell | cells/qccm12t/xschem/qccm12t.sch | write margin row at tt (40 seeds, mean-3sigma below the limit) | tests/test_01_cell_margins.py::test_planted_mis_sized_device_fails |
| access_N6_3x | cell | cells/qccm12t/xschem/qccm12t.sch | read SNM row at tt (40 seeds, mean-3sigma below the limit); test marked full (ran in the full form only before) | tests/test_01_cell_margins.py::test_planted_mis_sized_device_fails |
| access_4um | cell | cells/qccm12t/xschem/qccm12t.sch | read-disturb count at tt (bench_cell, 3 seeds) above 0 | tests/test_01_cell_figures.py::test_disturb_check_fails_on_oversized_access |
| pex_magic_recipe | flow | plaquad/flow/layout_flow.py | PEX capacitance check (total C against the C-only extraction, negative caps) | tests/test_02_pex_honest.py::test_rowdec_magic_recipe_caught |
| array_bl_bln_short | block | blocks/array/mag/array.mag | LVS of the array | tests/test_04_array.py::test_planted_fault_caught |
| array_columns_unmirrored | block | blocks/array/mag/array.mag | spacing check over the array's neighbour pairs (I1/I4 across cells) | tests/test_04_array.py::test_planted_fault_caught |
| array_no_row_gap | block | blocks/array/mag/array.tcl | Magic drc(full) (flattened) and KLayout DRC of the array drawn with G = 0 | tests/test_04_array.py::test_planted_fault_caught |
