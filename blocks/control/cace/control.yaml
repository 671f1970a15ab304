# CACE datasheet of control: written by `python -m plaquad.flow.periphery_cace` (limits of spec
# rows from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3
name: control
description: self-timed control with replica column (QCCM12T replica cells)
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Plaquad periphery (Release 2b)
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: ../../build/control/cace/netlist
  runs: ../../build/control/cace/runs
pins:
  CLK:
    description: "clock; a cycle starts on the rising edge when CE is high"
    direction: input
  CE:
    description: "chip enable, sampled at the CLK rising edge"
    direction: input
  WE:
    description: "write enable, latched at the cycle start (1 = write)"
    direction: input
  PCHB:
    description: "bitline precharge, active low (high = precharge off)"
    direction: output
  WLEN:
    description: "word-line enable to rowdec"
    direction: output
  SE:
    description: "sense enable, rises from the replica in reads, falls with CLK"
    direction: output
  WEN_DRV:
    description: "write-driver enable, high while the precharge is off in a write"
    direction: output
  LHOLD:
    description: "address/data input latches: transparent when low, hold when high"
    direction: output
  RBL:
    description: "replica bitline (observation; carries its wire in layout)"
    direction: inout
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
  sequence:
    display: read then write cycle, outputs lumped (block-level view; the real-column swing is in plaquad.benches.bench_periphery)
    description: CLK rise with CE; cycle 1 read, cycle 2 write
    spec:
      t_clk_wlen:
        display: CLK 50 % to WLEN 50 % (read)
        unit: ns
        maximum:
          value: 1.0
      t_wlen_se:
        display: WLEN 50 % to SE 50 % (read)
        unit: ns
        typical:
          value: any
      wlen_write_pulse:
        display: WLEN pulse in a write, over the PVT product >= the smallest write-time limit (the per-corner check, WL pulse >= that corner's limit, is in plaquad.benches.bench_periphery tb_replica)
        unit: ns
        minimum:
          value: 1
      pchb_before_wlen:
        display: PCHB rise to WLEN rise (precharge off first)
        unit: ns
        minimum:
          value: 0
      se_in_write:
        display: SE maximum during the write, fraction of VDD
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: tb_cace_control.sch
        format: ascii
        suffix: .data
        variables: [t_clk_wlen, t_wlen_se, wlen_write_pulse, pchb_before_wlen, se_in_write]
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
      crbl:
        description: replica bitline wiring (16 cells, extracted), fF
        typical: 30
      cout:
        description: load on PCHB / SE / WEN_DRV / LHOLD, fF
        typical: 70
      cwlen:
        description: WLEN load (16 rowdec NAND3 inputs + wire), fF
        typical: 50
