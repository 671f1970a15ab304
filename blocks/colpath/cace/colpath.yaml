# CACE datasheet of colpath: written by `python -m plaquad.flow.column_cace` (limits of spec rows
# from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3
name: colpath
description: precharge/equalise, 2:1 column mux (pfet read, nfet write), write driver
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Plaquad column (Release 2a)
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: ../../build/colpath/cace/netlist
  runs: ../../build/colpath/cace/runs
pins:
  PCHB:
    description: precharge + equalise, active low
    direction: input
  RSELB0:
    description: read select column 0, active low
    direction: input
  RSELB1:
    description: read select column 1, active low
    direction: input
  WSEL0:
    description: write select column 0 (= WE and column 0)
    direction: input
  WSEL1:
    description: write select column 1
    direction: input
  WEN:
    description: write enable
    direction: input
  DIN:
    description: data in
    direction: input
  BL0:
    description: bitline column 0
    direction: inout
  BLN0:
    description: complement bitline column 0
    direction: inout
  BL1:
    description: bitline column 1
    direction: inout
  BLN1:
    description: complement bitline column 1
    direction: inout
  SAIN:
    description: to senseamp INP
    direction: output
  SAINB:
    description: to senseamp INN
    direction: output
  VDD:
    description: 1.8 V
    direction: inout
  VSS:
    description: ground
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
  write_drive:
    display: write driver and mux on a loaded bitline (block design targets, not spec rows -
      the column's write-time row needs the bitline low well inside the 2 ns ss budget, and
      the control is given a 1 ns precharge phase)
    description: DIN=0, WEN and WSEL0 rise; BL0 (load cbl) pulled to 10 % VDD; then precharge
      restores BL0 to 90 % VDD; BLN0 must stay at VDD while driven
    spec:
      t_pulldown:
        display: WSEL0 50 % to BL0 at 10 % VDD
        unit: ns
        maximum:
          value: 1.0
      t_precharge:
        display: PCHB 50 % fall to BL0 at 90 % VDD
        unit: ns
        maximum:
          value: 1.0
      bln_hold:
        display: BLN0 level while driven high, fraction of VDD
        minimum:
          value: 0.95
    tool:
      ngspice:
        template: tb_cace_write.sch
        format: ascii
        suffix: .data
        variables: [t_pulldown, t_precharge, bln_hold]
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
      cbl:
        description: bitline load (16 cells, extracted wiring + junctions), fF
        typical: 50
