# qccm10t.tcl -- Magic drawing script for the QCCM10T cell: the QCCM12T floor plan
# (cells/qccm12t/mag/qccm12t.tcl, whose header describes it) without the access devices of
# I2 and I3 (N7, N8) and their bit-line jumpers; same pitch, same node order and separation.
# Regenerate: python -m plaquad.flow.layout_flow draw qccm10t --install
set CELL qccm10t
set ACCESS {1 4}
source [file join [file dirname [file normalize [info script]]] .. .. qccm12t mag qccm12t.tcl]
