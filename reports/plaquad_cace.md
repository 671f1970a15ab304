# CACE datasheet of the macro (blocks/plaquad/cace/plaquad.yaml)

Written by `python -m plaquad.flow.plaquad_cace run` (plaquad/flow/plaquad_cace.py; the bench in its docstring). CACE 2.13, ngspice with the kit's models (a private model per transistor: ~3.3 GB for the macro). Exit code 0 = every spec passed, 2 = a spec failed, 1 = error. `-s layout` selects the physical parameters (`-p area drc lvs`): the macro's electrical figures on its layout are the R+C extracted benches' (plaquad/benches/bench_macro_pex.py, in the gate), not CACE's LVS netlist's.

## `cace cace/plaquad.yaml -s schematic`: exit 0, 2.1 min

# CACE Summary for plaquad
|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| read access (WL to SA valid) | ngspice              | read_access          |               ​ |          ​ |            ​ |          ​ |         2 ns |   0.801 ns |   Pass ✅    |
| write (WL to all four nodes flipped) | ngspice              | write_time           |               ​ |          ​ |            ​ |          ​ |         1 ns |   0.424 ns |   Pass ✅    |
| bitline differential at SE | ngspice              | bl_swing             |          100 mV | 511.141 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DOUT bits wrong after the read | ngspice              | bits_wrong           |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    40000 µm² |          ​ |   Skip 🟧    |
| width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Magic DRC (the kit's full deck) | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| netgen LVS, layout extraction against the schematic | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

## `cace cace/plaquad.yaml -s layout`: exit 0, 0.1 min

# CACE Summary for plaquad
|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| read access (WL to SA valid) | ngspice              | read_access          |               ​ |          ​ |            ​ |          ​ |         2 ns |          ​ |   Skip 🟧    |
| write (WL to all four nodes flipped) | ngspice              | write_time           |               ​ |          ​ |            ​ |          ​ |         1 ns |          ​ |   Skip 🟧    |
| bitline differential at SE | ngspice              | bl_swing             |          100 mV |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| DOUT bits wrong after the read | ngspice              | bits_wrong           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    40000 µm² | 13675.237 µm² |   Pass ✅    |
| width                | magic_area           | width                |               ​ |          ​ |          any | 130.290 µm |            ​ |          ​ |   Pass ✅    |
| height               | magic_area           | height               |               ​ |          ​ |          any | 104.960 µm |            ​ |          ​ |   Pass ✅    |
| Magic DRC (the kit's full deck) | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| netgen LVS, layout extraction against the schematic | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
