# rowdec_drv.tcl -- Magic (sky130A) drawing script for blocks/rowdec/mag/rowdec_drv.mag: one
# word-line driver row (NAND3 of PA, PB, EN + inverting WL driver), one array row high.
# Regenerate with   python -m plaquad.flow.layout_flow draw rowdec_drv [--install]
# The drawing procedures and the floor plan are in rowdec_lib.tcl.
drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here rowdec_lib.tcl]
draw_drv
quit -noprompt
