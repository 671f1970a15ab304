# CACE datasheet of header: written by `python -m plaquad.flow.periphery_cace` (limits of spec
# rows from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3
name: header
description: pfet power-gating header with 1.0 V retention rail
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Plaquad periphery (Release 2b)
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: ../../build/header/cace/netlist
  runs: ../../build/header/cace/runs
pins:
  SLEEP:
    description: "1 = sleep: main header off, VDDA held from VRET"
    direction: input
  VDDA:
    description: "gated array supply"
    direction: inout
  VRET:
    description: "1.0 V retention rail (chip level)"
    direction: inout
  VDD:
    description: "1.8 V supply"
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
  sleep_wake_m40:
    display: sleep entry, sleep level and header-only wake at -40 C on a lumped array load
    description: SLEEP high 2 us, then low; entry = SLEEP 50 % rise to VDDA within 50 mV of VRET (limit and its reason in blocks/header/README.md 'Sleep entry time'); VDDA in sleep = mean over the last 100 ns of the sleep; wake = SLEEP 50 % fall to VDDA at 95 % VDD (spec row wake_time, header part); array leakage at -40 C as a resistor (HEADER_LEAK in plaquad/flow/periphery_cace.py)
    spec:
      wake:
        display: header wake
        unit: ns
        maximum:
          value: 30
      vdda_sleep:
        display: VDDA in sleep (after the entry)
        unit: V
        minimum:
          value: 0.95
        maximum:
          value: 1.05
      entry:
        display: sleep entry (SLEEP to VDDA within 50 mV of VRET)
        unit: ns
        maximum:
          value: 1000
    tool:
      ngspice:
        template: tb_cace_header.sch
        format: ascii
        suffix: .data
        variables: [wake, vdda_sleep, entry]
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
        enumerate: [-40]
      cvdda:
        description: array supply capacitance (256 cells + wiring), pF
        typical: 2.2
      rleak:
        description: array leakage at -40 C as a resistor at 1.0 V (3.26 nA), ohm
        typical: 3.067e+08
  sleep_wake_27:
    display: sleep entry, sleep level and header-only wake at 27 C on a lumped array load
    description: SLEEP high 2 us, then low; entry = SLEEP 50 % rise to VDDA within 50 mV of VRET (limit and its reason in blocks/header/README.md 'Sleep entry time'); VDDA in sleep = mean over the last 100 ns of the sleep; wake = SLEEP 50 % fall to VDDA at 95 % VDD (spec row wake_time, header part); array leakage at 27 C as a resistor (HEADER_LEAK in plaquad/flow/periphery_cace.py)
    spec:
      wake:
        display: header wake
        unit: ns
        maximum:
          value: 30
      vdda_sleep:
        display: VDDA in sleep (after the entry)
        unit: V
        minimum:
          value: 0.95
        maximum:
          value: 1.05
      entry:
        display: sleep entry (SLEEP to VDDA within 50 mV of VRET)
        unit: ns
        maximum:
          value: 1000
    tool:
      ngspice:
        template: tb_cace_header.sch
        format: ascii
        suffix: .data
        variables: [wake, vdda_sleep, entry]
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
        enumerate: [27]
      cvdda:
        description: array supply capacitance (256 cells + wiring), pF
        typical: 2.2
      rleak:
        description: array leakage at 27 C as a resistor at 1.0 V (67.8 nA), ohm
        typical: 1.475e+07
  sleep_wake_125:
    display: sleep entry, sleep level and header-only wake at 125 C on a lumped array load
    description: SLEEP high 2 us, then low; entry = SLEEP 50 % rise to VDDA within 50 mV of VRET (limit and its reason in blocks/header/README.md 'Sleep entry time'); VDDA in sleep = mean over the last 100 ns of the sleep; wake = SLEEP 50 % fall to VDDA at 95 % VDD (spec row wake_time, header part); array leakage at 125 C as a resistor (HEADER_LEAK in plaquad/flow/periphery_cace.py)
    spec:
      wake:
        display: header wake
        unit: ns
        maximum:
          value: 30
      vdda_sleep:
        display: VDDA in sleep (after the entry)
        unit: V
        minimum:
          value: 0.95
        maximum:
          value: 1.05
      entry:
        display: sleep entry (SLEEP to VDDA within 50 mV of VRET)
        unit: ns
        maximum:
          value: 1000
    tool:
      ngspice:
        template: tb_cace_header.sch
        format: ascii
        suffix: .data
        variables: [wake, vdda_sleep, entry]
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
        enumerate: [125]
      cvdda:
        description: array supply capacitance (256 cells + wiring), pF
        typical: 2.2
      rleak:
        description: array leakage at 125 C as a resistor at 1.0 V (7.16e+03 nA), ohm
        typical: 1.397e+05
