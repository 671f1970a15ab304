# Recorded layout reports (clean runs), for the gate-input tests

Outputs of a clean run of the flow on the committed layouts, written by
`python -m plaquad.flow.layout_flow all qccm12t` and `... lvs rowdec` (Magic 8.3.629, KLayout 0.30.8,
netgen 1.5.321, xschem 3.4.7; 2026-12-17). tests/test_02_layout_gate_inputs.py and
tests/test_04_spacing_inputs.py replay them through fake tools (a stale report left in place, a
tool that exits 1, a clean report cut, emptied or with one section removed) and check that every
garbled case FAILs and says why, while the file as recorded PASSes.

Paths of the machine are replaced (`$PDK_ROOT`, paths relative to the repository). Names end in
`.fixture`, `.xml`, `.txt` or `_rc.spice` so that the repository's ignore rules for build outputs
(`*.gds`, `*.lyrdb`, `*.log`, `*_pex.spice`) do not hide them; the tests copy them under the
names the flow writes.

| file | what the flow wrote it as |
|---|---|
| qccm12t.lyrdb.xml | build/qccm12t/drc/qccm12t.lyrdb: the kit deck sky130A_mr.drc, feol + beol + offgrid, 0 items |
| qccm12t_drc.log.txt | build/qccm12t/drc/drc.log: Magic drc(full), `MAGICDRC cell 0` and `MAGICDRC tile 0` |
| qccm12t.gds.fixture, tile_qccm12t.gds.fixture | build/qccm12t/drc/qccm12t.gds and tile_qccm12t.gds (Magic `gds write`) |
| qccm12t_lay.spice, rowdec_lay.spice | build/<name>/lvs/<name>_lay.spice (Magic `ext2spice lvs`) |
| qccm12t_sch.spice, rowdec_sch.spice | build/<name>/lvs/sch/<name>.spice (xschem, LVS netlist) |
| qccm12t_lvs_report.txt, rowdec_lvs_report.txt | build/<name>/lvs/lvs_report.txt (netgen; rowdec compares 3 cells) |
| qccm12t_rc.spice, qccm12t_c.spice | build/qccm12t/pex/qccm12t_pex.spice (R+C) and qccm12t_c.spice (C only) |
