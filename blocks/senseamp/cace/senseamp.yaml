# CACE datasheet of senseamp: written by `python -m plaquad.flow.column_cace` (limits of spec rows
# from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3
name: senseamp
description: StrongARM latch sense amplifier (SE evaluates; DOUT=1 when INP>INN)
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Plaquad column (Release 2a)
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: ../../build/senseamp/cace/netlist
  runs: ../../build/senseamp/cace/runs
pins:
  SE:
    description: sense enable, high evaluates, low resets (DOUT=DOUTB=0)
    direction: input
  INP:
    description: from the selected BL through the read mux
    direction: input
  INN:
    description: from the selected BLN through the read mux
    direction: input
  DOUT:
    description: data out (stored bit)
    direction: output
  DOUTB:
    description: complement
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
  sense_offset:
    display: input offset, abs(mean) + 3 sigma over fixed-seed mismatch runs
    description: spec row sense_offset_3sigma (limit from spec/spec.csv); input common mode VDD-0.1 V
    spec:
      offset_row:
        display: abs(mean)+3sigma
        unit: mV
        maximum:
          value: 30
      offset_mean:
        display: mean
        unit: mV
        typical:
          value: any
      offset_sigma:
        display: sigma
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: tb_cace_offset.sch
        format: ascii
        suffix: .data
        variables: [offset_row, offset_mean, offset_sigma]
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
      seeds:
        description: fixed seeds 1..N in one ngspice process
        typical: 40
