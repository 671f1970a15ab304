# qccm12t_rep.tcl -- Magic drawing script for the replica cell of the control block's replica
# column: the QCCM12T cell drawn by its own script (cells/qccm12t/mag/qccm12t.tcl) with
# REPTIE set, which ties I2 and I4 to VDD in li1 (schematic blocks/control/xschem/qccm12t_rep.sch).
# Same devices, pitch, bit-line geometry and abutment edges as the array cell.
# Regenerate (writes qccm12t_rep.mag into the current directory):
#   timeout 120 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       blocks/control/mag/qccm12t_rep.tcl
set CELL qccm12t_rep
set REPTIE 1
source [file join [file dirname [file normalize [info script]]] .. .. .. cells qccm12t mag qccm12t.tcl]
