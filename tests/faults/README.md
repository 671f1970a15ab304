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
| macro_bl_bln_short | block: colpath, in the whole macro | blocks/colpath/mag/colpath.mag | LVS of the whole macro: colpath mismatch on BLN0 | tests/test_06_macro_pex.py::test_macro_block_patch_caught[macro_bl_bln_short] |
| macro_wl5_open | block: array, in the whole macro | blocks/array/mag/array.mag | LVS of the whole macro: WL5 disconnected | tests/test_06_macro_pex.py::test_macro_block_patch_caught[macro_wl5_open] |
| macro_sa_input_missized | block: senseamp, in the whole macro | blocks/senseamp/mag/senseamp.mag | LVS of the whole macro: property errors on senseamp; extracted senseamp's offset row above its limit | tests/test_06_macro_pex.py::test_macro_block_patch_caught[macro_sa_input_missized] |
| macro_i1_i4_adjacent | cell: qccm12t, in the whole macro | cells/qccm12t/mag/qccm12t.mag | spacing check on the whole macro's GDS: I1/I4 below the rule | tests/test_06_macro_pex.py::test_macro_i1_i4_adjacent_fails_spacing |
| macro_dout3_label_missing | block: plaquad (macro top) | blocks/plaquad/mag/plaquad.mag | LVS of the whole macro: pin matching fails | tests/test_04_macro_layout.py::test_macro_top_patch_caught[macro_dout3_label_missing] |
| macro_wlen_route_open | block: plaquad (macro top) | blocks/plaquad/mag/plaquad.mag | LVS of the whole macro: no match | tests/test_04_macro_layout.py::test_macro_top_patch_caught[macro_wlen_route_open] |
| macro_m3_spacing | block: plaquad (macro top) | blocks/plaquad/mag/plaquad.mag | DRC of the whole macro: Magic and KLayout (m3.2) | tests/test_04_macro_layout.py::test_macro_top_patch_caught[macro_m3_spacing] |
