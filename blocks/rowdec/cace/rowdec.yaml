# CACE datasheet of rowdec: written by `python -m plaquad.flow.periphery_cace` (limits of spec
# rows from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3
name: rowdec
description: 4 -> 16 row decoder (2x 2->4 predecode, NAND3 + WL driver per row)
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Plaquad periphery (Release 2b)
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: ../../build/rowdec/cace/netlist
  runs: ../../build/rowdec/cace/runs
pins:
  A0:
    description: "row address bit 0 (latched outside)"
    direction: input
  A1:
    description: "row address bit 1 (latched outside)"
    direction: input
  A2:
    description: "row address bit 2 (latched outside)"
    direction: input
  A3:
    description: "row address bit 3 (latched outside)"
    direction: input
  WLEN:
    description: "word-line enable from control (WL<n> = decode(A) & WLEN)"
    direction: input
  WL0:
    description: "word line of row 0"
    direction: output
  WL1:
    description: "word line of row 1"
    direction: output
  WL2:
    description: "word line of row 2"
    direction: output
  WL3:
    description: "word line of row 3"
    direction: output
  WL4:
    description: "word line of row 4"
    direction: output
  WL5:
    description: "word line of row 5"
    direction: output
  WL6:
    description: "word line of row 6"
    direction: output
  WL7:
    description: "word line of row 7"
    direction: output
  WL8:
    description: "word line of row 8"
    direction: output
  WL9:
    description: "word line of row 9"
    direction: output
  WL10:
    description: "word line of row 10"
    direction: output
  WL11:
    description: "word line of row 11"
    direction: output
  WL12:
    description: "word line of row 12"
    direction: output
  WL13:
    description: "word line of row 13"
    direction: output
  WL14:
    description: "word line of row 14"
    direction: output
  WL15:
    description: "word line of row 15"
    direction: output
  VDD:
    description: "1.8 V periphery supply"
    direction: inout
  VSS:
    description: "ground"
    direction: inout
default_conditions:
  corner:
    typical: tt
  vdd:
    unit: V
    typical: 1.8
  temperature:
    unit: °C
    typical: 27
parameters:
  wl_drive:
    display: WLEN to WL0 with the word-line load lumped (cwl), one-hot
    description: address 0000, WLEN pulse; WL0 rises, every other WL stays low (block design targets)
    spec:
      t_wlen_wl:
        display: WLEN 50 % to WL0 50 %
        unit: ns
        maximum:
          value: 0.25
      t_wl_rise:
        display: WL0 10-90 % rise
        unit: ns
        maximum:
          value: 0.25
      other_wl_max:
        display: highest unselected WL, fraction of VDD
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: tb_cace_rowdec.sch
        format: ascii
        suffix: .data
        variables: [t_wlen_wl, t_wl_rise, other_wl_max]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      vdd:
        description: supply
        unit: V
        enumerate: [1.62, 1.8, 1.98]
      temperature:
        description: ambient
        unit: °C
        enumerate: [-40, 27, 125]
      cwl:
        description: word-line load per row (16 cells' gates + extracted wiring, C_WL measured in tb_rowdec), fF
        typical: 60
