# Intended circuit changes to the before-redraw reference netlists

These netlists pin the circuits of the xschem drawings to what was netlisted before the redraw
(tests/test_05_block_schematics.py). A deliberate circuit change edits the reference by hand, line
by line, with a comment at the changed subckt and an entry here; a regenerated reference would hide
unintended changes.

## 2026-12-16 control (control.spice and the control subckt in plaquad.spice)

- `G2` NAND2(DONEW, WER) -> NAND3(DONEW, WER, DONE): new `XMN_G2_2` (series, node `G2_s1`) and
  `XMP_G2_2`. A read leaves DONEW high for the DONE -> DONEW chain delay after DONE falls; with the
  next write's latched WE that held ACT reset through the start pulse (write after read failed at ss
  on the extracted control).
- `XMN_DC1..4` / `XMP_DC1..4` L 0.15 -> 0.5 (wider start pulse) and `XMP_GA_0` W 0.84 -> 2.52
  (stronger ACT set): +8 fF on ACT used to stop the latch setting.
- `XMN_DN` W 0.84 -> 1.68: the whole-macro 40-seed MC read swing failed 100 mV at ff with 0.84.

- `XMN_DW0..4` / `XMP_DW0..4` L 0.55 -> 0.25: with the layout's wiring the write WL pulse ran
  ~3.8 ns at ss and the write cycle overran the 6 ns cycle.

Reasons and measurements: blocks/control/README.md.

## 2026-12-16 plaquad: periphery power gate (plaquad.spice)

- Every periphery instance of the top (xlc, the 15 xl_*, xctl, xdec, xcs, xcp0..7, xsa0..7,
  xol0..7) has its supply pin on `VDDP` instead of `VDD`; `xhdr` stays on `VDD`.
- `xdec` takes `WLENG` instead of `WLEN`.
- New instance `xpg` (pgate: SLEEP WLEN WLENG DOUT0..7 VDDP VDD VSS) and the `pgate` subckt
  appended as netlisted from blocks/pgate/xschem/pgate.sch.
  The gated drawing was first checked against the build/ copy that plaquad/pgate_top.py wrote from
  the ungated top (netgen unique match, every instance equal); reasons: blocks/pgate/README.md.

## 2026-12-16 header (header.spice and the header subckt in plaquad.spice)

- L 0.15 -> 0.25 for the main pfet and the six inverter devices: the sky130 pfet_01v8 at L 0.15
  leaks 32 nA/um at ff 85 C (0.37 pA/um at L 0.25); the header alone asleep drew 214 nA from VDD
  at ff 85 C.
- `XMRET` L 0.15 -> 0.18, W 4 -> 6: it is ON in sleep (its off-current is not in the sleep current);
  at L 0.25 it is near threshold at |Vgs| = VRET with its body at VDD (466 kohm at ff -40 C) and
  VDDA was still 77 mV above VRET 300 ns after a sleep entry.
- `XMHDR` W 24 -> 39.6 (nf 12; about the same on-resistance at L 0.25: R*W is 1.58x), `XMN_S2`
  W 1.0 -> 2.0 (the 2.4x gate load of the longer, wider main pfet).

Reasons and measurements: blocks/header/README.md.
