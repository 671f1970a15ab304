# rowdec_pre.tcl -- Magic (sky130A) drawing script for blocks/rowdec/mag/rowdec_pre.mag: the
# 2 -> 4 predecoder (two address inverters, four buffered NAND2), six array rows high.
# Regenerate with   python -m plaquad.flow.layout_flow draw rowdec_pre [--install]
# The drawing procedures and the floor plan are in rowdec_lib.tcl.
drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here rowdec_lib.tcl]
draw_pre
quit -noprompt
