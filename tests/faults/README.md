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
| wl_pfet_min | block: rowdec (WL driver, in the macro and the periphery benches) | blocks/rowdec/xschem/rowdec.sch, rowdec_drvf.sch, rowdec_drvf.sym (new: a copy of rowdec_drv) | macro gate read_access / write_time FAIL at ss; periphery bl_swing FAIL at ss (tests/test_05_periphery.py::test_fault_wl_driver_pfet_min_breaks_read_at_ss) | tests/test_06_macro.py::test_fault_wl_driver_pfet_min_caught |
| replica_half | block: control (replica column, in the macro and the periphery benches) | blocks/control/xschem/control.sch, plaquad/benches/bench_periphery.py (RBL wire load) | macro swing at SE cut by more than a third at tt; periphery swing cut by more than 20 % at ss (tests/test_05_periphery.py::test_fault_replica_half_cuts_bl_swing); read MC bl_swing_mc FAIL at tt (tests/test_06_macro_read_mc.py::test_read_mc_replica_half_fails_the_mc_row, full form) | tests/test_06_macro.py::test_fault_replica_half_caught |
| pch_pfet_min | block: colpath (precharge, in the macro) | blocks/colpath/xschem/colpath.sch | tb_precharge at ss: restore after the write more than 1.5x the drawn macro's (the row passes: the cycle budget covers it) | tests/test_06_macro_precharge.py::test_precharge_min_pfet_seen |
| pch_open | block: colpath (precharge, in the macro) | blocks/colpath/xschem/colpath.sch | tb_precharge at ss: precharge_time FAIL | tests/test_06_macro_precharge.py::test_precharge_fault_open_caught |
