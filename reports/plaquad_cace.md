# CACE datasheet of the macro (blocks/plaquad/cace/plaquad.yaml)

Written by `python -m plaquad.flow.plaquad_cace run [-s schematic] [-s layout] [--models kit shared]`, each section from the newest run of its kind in the build root (`report` rewrites it without simulating; plaquad/flow/plaquad_cace.py, the bench in its docstring). CACE 2.13 on a staged copy of the datasheet under the build root (plaquad/flow/cace_run.py `stage`), ngspice with one thread. The bench's DUT is CACE's own netlist of xschem/plaquad.sch (the whole macro at transistor level) with every transistor on its shared size-class model (plaquad/flow/models.py: per (device, L, W, nf) the bin ngspice picks inside the kit subckt, one BSIM4 model each; ~100 MB instead of ~3.3 GB with the kit's private model per transistor). Exit code 0 = every spec passed, 2 = a spec failed, 1 = error. `-s layout` selects the physical parameters (`-p area drc lvs`): the macro's electrical figures on its layout are the R+C extracted benches' (plaquad/benches/bench_macro_pex.py, in the gate), not CACE's LVS netlist's.

## Shared size-class models against the kit's models (same bench, same CACE netlist)

| figure | kit's models | shared models | difference |
| :-- | --: | --: | --: |
| read_access | 0.803104 ns | 0.803104 ns | +0 ns |
| write_time | 0.384539 ns | 0.384539 ns | +0 ns |
| bl_swing | 401.715 mV | 401.715 mV | +0 mV |
| bits_wrong | 0 | 0 | +0 |

## `run -s schematic --models kit`: exit 0, 9.9 min (2026-12-17)

DUT netlist sha1 a5f795e109a41a7c089edaf8d32c8b1f1921c79a.

# CACE Summary for plaquad
|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| read access (WL to SA valid) | ngspice              | read_access          |               ​ |          ​ |            ​ |          ​ |         2 ns |   0.803 ns |   Pass ✅    |
| write (WL to all four nodes flipped) | ngspice              | write_time           |               ​ |          ​ |            ​ |          ​ |         1 ns |   0.385 ns |   Pass ✅    |
| bitline differential at SE | ngspice              | bl_swing             |          100 mV | 401.715 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DOUT bits wrong after the read | ngspice              | bits_wrong           |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    40000 µm² |          ​ |   Skip 🟧    |
| width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Magic DRC (the kit's full deck) | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| netgen LVS, layout extraction against the schematic | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

## `run -s schematic --models shared`: exit 0, 4.4 min (2026-12-17)

DUT netlist sha1 a5f795e109a41a7c089edaf8d32c8b1f1921c79a (39 size classes).

# CACE Summary for plaquad
|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| read access (WL to SA valid) | ngspice              | read_access          |               ​ |          ​ |            ​ |          ​ |         2 ns |   0.803 ns |   Pass ✅    |
| write (WL to all four nodes flipped) | ngspice              | write_time           |               ​ |          ​ |            ​ |          ​ |         1 ns |   0.385 ns |   Pass ✅    |
| bitline differential at SE | ngspice              | bl_swing             |          100 mV | 401.715 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DOUT bits wrong after the read | ngspice              | bits_wrong           |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    40000 µm² |          ​ |   Skip 🟧    |
| width                | magic_area           | width                |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| height               | magic_area           | height               |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Skip 🟧    |
| Magic DRC (the kit's full deck) | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| netgen LVS, layout extraction against the schematic | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |

## `run -s layout`: exit 0, 0.2 min (2026-12-17)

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
