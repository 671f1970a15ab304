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
| array_r5c7_no_p1_sch | cell qccm12t at x_r5_c7 of blocks/array (schematic) | blocks/array/xschem/array.sch; cells/qccm12t/xschem/qccm12t_nop1.sch, qccm12t_nop1.sym (new) | macro DRV short form (schematic array + header, tt): row drv FAIL, first loss in x_r5_c7 | tests/test_04_macro_drv.py::test_missing_pullup_fails_the_row |
| array_r5c7_no_p1_mag | cell qccm12t at x_r5_c7 of blocks/array (layout) | blocks/array/mag/array.mag; cells/qccm12t/mag/qccm12t_nop1.mag (new) | macro DRV on the extracted array + header (pex_tt_nom, tt): row drv FAIL, first loss in x_r5_c7 | tests/test_04_macro_drv.py::test_missing_pullup_extracted_fails_the_row |
| wl15_vss_contact_x30 | blocks/rowdec row-15 WL driver in the extracted macro (netlist written by the IR bench: earlier-bug style, see the patch) | plaquad/benches/bench_macro_ir.py | IR check on the CI short form (extracted macro, tt): WL15 driver's local supply over 10 % of VDD | tests/test_06_macro_ir.py::test_wl15_supply_contact_x30_fails_the_limit |
