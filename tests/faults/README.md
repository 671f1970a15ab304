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
| senseamp_m1_2w | block senseamp (schematic) | blocks/senseamp/xschem/senseamp.sch | sense_offset_3sigma on senseamp/tb_offset (schematic, 10 seeds at tt) above its limit | tests/test_03_column.py::test_senseamp_m1_2w_fails_offset_row |
| sa_input_2w | block senseamp (layout) | blocks/senseamp/mag/senseamp.mag | sense_offset_3sigma on senseamp/tb_offset@pex (extracted, 10 seeds at tt) above its limit | tests/test_05_sense_offset_pex.py::test_sa_input_2w_fails_offset_row |
| senseamp_input_missized | block senseamp (layout) | blocks/senseamp/mag/senseamp.mag | LVS of senseamp: property error on M1's W | tests/test_05_column_layout.py::test_senseamp_input_missized_fails_lvs |
| cp_bl_bln_short | block colpath (layout) | blocks/colpath/mag/colpath.mag | LVS of colpath: nets do not match | tests/test_05_column_layout.py::test_cp_bl_bln_short_fails_lvs |
| cp_m1_spacing | block colpath (layout) | blocks/colpath/mag/colpath.mag | DRC of colpath: Magic drc(full) and KLayout (m1.2) | tests/test_05_column_layout.py::test_cp_m1_spacing_fails_drc |
| column_row_misaligned | colpath + senseamp abutted under the array (layout assembly) | plaquad/layout/column_layout.py | connectivity check of the extracted assembly | tests/test_05_column_layout.py::test_column_row_misaligned_fails_connectivity |
| cp_pch_pfet_min | block colpath (layout) | blocks/colpath/mag/colpath.tcl, blocks/colpath/mag/colpath.mag | LVS of colpath: property error on MPC0's W (0.42 against 1.26) | tests/test_05_column_layout.py::test_cp_pch_pfet_min_fails_lvs |
