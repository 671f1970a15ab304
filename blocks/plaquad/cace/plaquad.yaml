# CACE datasheet of plaquad (the whole macro): written by `python -m plaquad.flow.plaquad_cace draw`
# (limits of spec rows from spec/spec.csv). Run: `python -m plaquad.flow.plaquad_cace run [-s layout]`:
# CACE on a staged copy under the build root, the bench's DUT (CACE's netlist) on the shared
# size-class models (written before CACE starts), the layout cells linked for -s layout
name: plaquad
description: Plaquad 32 x 8 radiation-hardened SRAM macro (16 x 16 QCCM12T), SKY130
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Plaquad (Release 3 datasheet)
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  magic: ../../build/plaquad/cace/layout
  netlist: ../../build/plaquad/cace/netlist
  runs: ../../build/plaquad/cace/runs
pins:
  CLK:
    description: "clock; an access starts on its rising edge when the captured CE is 1"
    direction: input
  CE:
    description: "chip enable, captured at the CLK rise"
    direction: input
  WE:
    description: "1 = write, 0 = read, captured at the CLK rise"
    direction: input
  A0:
    description: "row address bit 0, captured at the CLK rise"
    direction: input
  A1:
    description: "row address bit 1, captured at the CLK rise"
    direction: input
  A2:
    description: "row address bit 2, captured at the CLK rise"
    direction: input
  A3:
    description: "row address bit 3 (MSB), captured at the CLK rise"
    direction: input
  A4:
    description: "column-mux select: word = (row A3..A0, A4), captured at the CLK rise"
    direction: input
  DIN0:
    description: "write data bit 0, captured at the CLK rise"
    direction: input
  DIN1:
    description: "write data bit 1, captured at the CLK rise"
    direction: input
  DIN2:
    description: "write data bit 2, captured at the CLK rise"
    direction: input
  DIN3:
    description: "write data bit 3, captured at the CLK rise"
    direction: input
  DIN4:
    description: "write data bit 4, captured at the CLK rise"
    direction: input
  DIN5:
    description: "write data bit 5, captured at the CLK rise"
    direction: input
  DIN6:
    description: "write data bit 6, captured at the CLK rise"
    direction: input
  DIN7:
    description: "write data bit 7, captured at the CLK rise"
    direction: input
  SLEEP:
    description: "asynchronous: 1 = array on the retention rail VRET, periphery off (no access allowed)"
    direction: input
  DOUT0:
    description: "read data bit 0, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT1:
    description: "read data bit 1, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT2:
    description: "read data bit 2, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT3:
    description: "read data bit 3, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT4:
    description: "read data bit 4, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT5:
    description: "read data bit 5, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT6:
    description: "read data bit 6, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  DOUT7:
    description: "read data bit 7, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps)"
    direction: output
  VDD:
    description: "1.8 V supply: of the periphery through pgate's header (VDDP), of the array through blocks/header (VDDA)"
    direction: inout
    type: power
  VRET:
    description: "retention rail, 1.0 V, feeds the array while SLEEP = 1"
    direction: inout
    type: power
  VSS:
    description: "ground"
    direction: inout
    type: ground
default_conditions:
  corner:
    typical: tt
  vdd:
    unit: V
    typical: 1.8
  temperature:
    unit: °C
    typical: 27
  vret:
    unit: V
    typical: 1.0
parameters:
  access:
    display: write then read one word (row 15, A4 1) = 0x55, 6 ns cycle, bench wire load
    description: >-
      Whole macro at transistor level; write time WL 50 % -> last of the 32 storage nodes at 90 %
      of its new rail; read access WL 50 % -> last SA output valid (0.9 VDD, right sign); swing = the
      smallest bitline differential at SE 50 %; bits wrong = DOUT pins not equal to the data
      (spec rows read_access, write_time, bl_swing at tt; sign-off is plaquad/tb_pattern@pex)
    spec:
      read_access:
        display: read access (WL to SA valid)
        unit: ns
        maximum:
          value: 2
      write_time:
        display: write (WL to all four nodes flipped)
        unit: ns
        maximum:
          value: 1
      bl_swing:
        display: bitline differential at SE
        unit: mV
        minimum:
          value: 100
      bits_wrong:
        display: DOUT bits wrong after the read
        maximum:
          value: 0
    tool:
      ngspice:
        template: tb_cace_access.sch
        format: ascii
        suffix: .data
        variables: [read_access, write_time, bl_swing, bits_wrong]
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        description: supply
        unit: V
        enumerate: [1.8]
      temperature:
        description: ambient
        unit: °C
        enumerate: [27]
      vret:
        description: retention rail (unused while awake)
        unit: V
        typical: 1.0
  area:
    display: macro bounding box (Magic)
    spec:
      area:
        display: area
        unit: µm²
        maximum:
          value: 40000
      width:
        display: width
        unit: µm
        typical:
          value: any
      height:
        display: height
        unit: µm
        typical:
          value: any
    tool: magic_area
  drc:
    display: Magic DRC (the kit's full deck)
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        gds_flatten: false
  lvs:
    display: netgen LVS, layout extraction against the schematic
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool: netgen_lvs
