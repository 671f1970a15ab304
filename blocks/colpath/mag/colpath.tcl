# colpath.tcl -- Magic (sky130A) drawing script for blocks/colpath/mag/colpath.mag:
# precharge/equalise, 2:1 read mux (pfet), 2:1 write mux (nfet) and write driver for one
# column pair.  Regenerate with   python -m plaquad.flow.layout_flow draw colpath [--install]
#
# Pitch 9.200 um = two QCCM12T columns, so 8 instances abut unmirrored under the array.
# The four bit lines arrive on metal2 at the array's x (column 2k unmirrored, 2k+1 mirrored):
#   BL0 0.41-0.71, BLN0 3.89-4.19, BLN1 5.01-5.31, BL1 8.49-8.79; pins at the top edge, which
#   meets the bottom end of the array's bit-line stubs.  The layout is mirror-symmetric
#   about x = 4.6 in its bit-line devices, so every instance is the same cell.
# Rows, top to bottom (every device: horizontal diffusion, vertical gate, W along y):
#   PCHB rail (m1) | precharge + equalise pfets (gates up)  | VDD rail + n-tap
#   read-mux pfets (gates down) | RSELB0, RSELB1, WSEL1, WSEL0 rails (m1) | write-mux nfets (gates up)
#   VSS rail + p-tap | write driver: nfets, gate pads + WEN rail in the p/n gap, pfets | VDD rail + n-tap
# Control rails and supplies are metal1 across the full width (continued by abutment);
# vertical nets are metal2 tracks: BL/BLN, SAIN 2.30, SAINB 6.90, DIN 3.30, WBL 1.06, WBLN 4.60,
# and a VDD strap at 7.70 that ties the two VDD rails.  SAIN, SAINB, DIN: pins at the bottom edge
# (the senseamp below takes SAIN/SAINB at the same x and leaves x = 3.30 free for DIN).
drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here fetprocs.tcl]
cellname rename (UNNAMED) colpath

set WC 9.2
set HC 14.0
set P 0.5      ;# column pitch of the L = 0.15 devices (contact-to-gate 0.09)

# ---------------------------------------------------------------- y plan
set yVDDb 0.50      ;# bottom VDD rail / n-tap
set ypb   1.00      ;# driver pfets
set yW    2.16      ;# WEN rail and WEN gate pads (p/n gap)
set yA    2.66      ;# DIN / DINB gate pads
set ynb   3.00      ;# driver nfets
set yn1   3.58      ;# driver n-side output wiring
set yVSS  5.18      ;# VSS rail / p-tap
set ywm   5.68      ;# write-mux nfets (W 1.26)
set ywa 5.84; set ywb 6.31; set ywc 6.78
set yWS0 7.30; set yWS1 7.90; set yRS1 8.50; set yRS0 9.10
set yrm   9.45      ;# read-mux pfets (W 1.68)
set yra 9.63; set yrb 10.29; set yrc 10.95
set yVDDm 11.62     ;# middle VDD rail / n-tap
set ypc   12.10     ;# precharge / equalise pfets
set yeq   12.31     ;# equalise wiring level
set yPCH  13.69     ;# PCHB rail

set xBL0 0.56; set xBLN0 4.04; set xBLN1 5.16; set xBL1 8.64
set xSAIN 2.30; set xSAINB 6.90; set xDIN 3.30; set xWBL 1.06; set xWBLN 4.60; set xVDD 7.70

# ---------------------------------------------------------------- wells, rails, taps
r nwell 0 0 $WC 2.30
r nwell 0 8.20 $WC $HC
foreach y [list $yVDDb $yVSS $yVDDm] {
    r m1 0 [expr {$y-0.24}] $WC [expr {$y+0.24}]
}
foreach y [list $yW $yWS0 $yWS1 $yRS1 $yRS0 $yPCH] {
    r m1 0 [expr {$y-0.16}] $WC [expr {$y+0.16}]
}
v1 $xVDD $yVDDb
v1 $xVDD $yVDDm
v2 $xVDD $yVDDb $yVDDm

# ---------------------------------------------------------------- precharge + equalise (PCHB)
fet MPC0  p $xBL0  $ypc 1.26 0.15 1 $P   ;# BL0  | VDD
fet MEQ0  p 1.80   $ypc 0.42 0.15 1 $P   ;# BL0  | BLN0
fet MPCN0 p 3.54   $ypc 1.26 0.15 1 $P   ;# VDD  | BLN0
fet MPCN1 p $xBLN1 $ypc 1.26 0.15 1 $P   ;# BLN1 | VDD
fet MEQ1  p 6.90   $ypc 0.42 0.15 1 $P   ;# BLN1 | BL1
fet MPC1  p 8.14   $ypc 1.26 0.15 1 $P   ;# VDD  | BL1
foreach d {MPC0 MEQ0 MPCN0 MPCN1 MEQ1 MPC1} { gate_to $d 0 $yPCH }
sd_to MPC0 1 $yVDDm
sd_to MPCN0 0 $yVDDm
sd_to MPCN1 1 $yVDDm
sd_to MPC1 0 $yVDDm
v12 $xBL0 $yeq;  mc 1.80 $yeq; h1 $xBL0 1.80 $yeq
mc 2.30 $yeq;    v12 $xBLN0 $yeq; h1 2.30 $xBLN0 $yeq
v12 $xBLN1 $yeq; mc 6.90 $yeq; h1 $xBLN1 6.90 $yeq
mc 7.40 $yeq;    v12 $xBL1 $yeq; h1 7.40 $xBL1 $yeq

# ---------------------------------------------------------------- read mux (RSELB0/1)
fet MR0  p $xBL0  $yrm 1.68 0.15 1 $P    ;# BL0   | SAIN
fet MRN0 p 3.54   $yrm 1.68 0.15 1 $P    ;# SAINB | BLN0
fet MRN1 p $xBLN1 $yrm 1.68 0.15 1 $P    ;# BLN1  | SAINB
fet MR1  p 8.14   $yrm 1.68 0.15 1 $P    ;# SAIN  | BL1
gate_to MR0 0 $yRS0;  gate_to MRN0 0 $yRS0
gate_to MRN1 0 $yRS1; gate_to MR1 0 $yRS1
foreach x [list $xBL0 $xBLN0 $xBLN1 $xBL1] { v12 $x $yra }
mc 1.06 $yrb; mc 8.14 $yrb; h1 1.06 8.14 $yrb; v1 $xSAIN $yrb
mc 3.54 $yrc; mc 5.66 $yrc; h1 3.54 $xSAINB $yrc; v1 $xSAINB $yrc

# ---------------------------------------------------------------- write mux (WSEL0/1)
fet MW0  n $xBL0  $ywm 1.26 0.15 1 $P    ;# BL0  | WBL
fet MWN0 n 3.54   $ywm 1.26 0.15 1 $P    ;# WBLN | BLN0
fet MWN1 n $xBLN1 $ywm 1.26 0.15 1 $P    ;# BLN1 | WBLN
fet MW1  n 8.14   $ywm 1.26 0.15 1 $P    ;# WBL  | BL1
gate_to MW0 0 $yWS0;  gate_to MWN0 0 $yWS0
gate_to MWN1 0 $yWS1; gate_to MW1 0 $yWS1
foreach x [list $xBL0 $xBLN0 $xBLN1 $xBL1] { v12 $x $ywa }
v12 $xWBL $ywb; mc 8.14 $ywb; h1 $xWBL 8.14 $ywb
mc 3.54 $ywc; mc 5.66 $ywc; h1 3.54 5.66 $ywc; v1 $xWBLN $ywc

# bit lines: metal2 from the write mux to the top edge (pins)
foreach x [list $xBL0 $xBLN0 $xBLN1 $xBL1] { v2 $x [expr {$ywa-0.16}] $HC }

# ---------------------------------------------------------------- write driver
# NAND A (WBL = !(WEN & DINB)): p VDD|WEN|WBL|DINB|VDD, n VSS|WEN|WA|DINB|WBL
fet MAP p 0.56 $ypb 0.84 0.15 2 $P
fet MAN n 0.56 $ynb 1.68 0.15 2 $P
# DIN inverter (pitch 0.75: the DINB strap runs through the gate-pad gap)
fet MDP p 2.25 $ypb 0.84 0.15 1 0.75
fet MDN n 2.25 $ynb 0.42 0.15 1 0.75
# NAND B (WBLN = !(WEN & DIN)): p VDD|DIN|WBLN|WEN|VDD, n WBLN|DIN|WB|WEN|VSS
fet MBP p 4.10 $ypb 0.84 0.15 2 $P
fet MBN n 4.10 $ynb 1.68 0.15 2 $P
# shared gates across the p/n gap
foreach {pd nd} {MAP MAN MDP MDN MBP MBN} {
    foreach g $::gx($pd) {
        r poly [expr {$g-0.075}] $::yt($pd) [expr {$g+0.075}] $::yb($nd)
    }
}
gpad [gatex MAP 0] $yW;  gpad [gatex MBP 1] $yW      ;# WEN, on the rail
gpad [gatex MAP 1] $yA;  gpad [gatex MDP 0] $yA; gpad [gatex MBP 0] $yA
# DINB: inverter drain strap (p to n through the gap) to NAND A's second gate
set xi [colx MDP 0]
r li [expr {$xi-0.085}] $::yt(MDP) [expr {$xi+0.085}] $::yb(MDN)
mc $xi $yA
r m1 [expr {[gatex MAP 1]-0.115}] [expr {$yA-0.145}] [expr {$xi+0.115}] [expr {$yA+0.145}]
# DIN: inverter gate, NAND B first gate, pin track
r m1 [expr {[gatex MDP 0]-0.115}] [expr {$yA-0.16}] [expr {[gatex MBP 0]+0.115}] [expr {$yA+0.16}]
v1 $xDIN $yA
v2 $xDIN 0 $yA
# supplies
sd_to MAP 0 $yVDDb; sd_to MAP 2 $yVDDb; sd_to MDP 1 $yVDDb; sd_to MBP 0 $yVDDb; sd_to MBP 2 $yVDDb
sd_to MAN 0 $yVSS;  sd_to MDN 1 $yVSS;  sd_to MBN 2 $yVSS
# WBL: p column 1.06, n column 1.56 -> metal2 track 1.06 up to the write mux
set yp1 [expr {$ypb+0.42}]
v12 $xWBL $yp1
mc 1.56 $yn1; h1 $xWBL 1.56 $yn1; v1 $xWBL $yn1
v2 $xWBL $yp1 $ywb
# WBLN: p column 4.60, n column 4.10 -> metal2 track 4.60
v12 $xWBLN $yp1
mc 4.10 $yn1; h1 4.10 $xWBLN $yn1; v1 $xWBLN $yn1
v2 $xWBLN $yp1 $ywc

# SAIN / SAINB: metal2 from the read mux to the bottom edge
v2 $xSAIN 0 $yrb
v2 $xSAINB 0 $yrc

# taps under the supply rails (after the straps: their mcons avoid the straps' mcons)
tap n 0.30 8.90 $yVDDb
tap p 0.30 8.90 $yVSS
tap n 0.30 8.90 $yVDDm

# internal nets named as in the schematic
netlab WBL  m2 $xWBL 4.50
netlab WBLN m2 $xWBLN 4.50
netlab DINB li [colx MDP 0] 2.45
netlab WA   li [colx MAN 1] 4.20
netlab WB   li [colx MBN 1] 4.20

# ---------------------------------------------------------------- pins (schematic order)
pin PCHB   m1 0.05 [expr {$yPCH-0.1}] 0.25 [expr {$yPCH+0.1}] 1 signal input
pin RSELB0 m1 0.05 [expr {$yRS0-0.1}] 0.25 [expr {$yRS0+0.1}] 2 signal input
pin RSELB1 m1 0.05 [expr {$yRS1-0.1}] 0.25 [expr {$yRS1+0.1}] 3 signal input
pin WSEL0  m1 0.05 [expr {$yWS0-0.1}] 0.25 [expr {$yWS0+0.1}] 4 signal input
pin WSEL1  m1 0.05 [expr {$yWS1-0.1}] 0.25 [expr {$yWS1+0.1}] 5 signal input
pin WEN    m1 0.05 [expr {$yW-0.1}]   0.25 [expr {$yW+0.1}]   6 signal input
pin DIN    m2 [expr {$xDIN-0.15}] 0 [expr {$xDIN+0.15}] 0.3 7 signal input
set k 8
foreach {n x} [list BL0 $xBL0 BLN0 $xBLN0 BL1 $xBL1 BLN1 $xBLN1] {
    pin $n m2 [expr {$x-0.15}] [expr {$HC-0.3}] [expr {$x+0.15}] $HC $k signal inout
    incr k
}
pin SAIN  m2 [expr {$xSAIN-0.15}]  0 [expr {$xSAIN+0.15}]  0.3 12 signal output
pin SAINB m2 [expr {$xSAINB-0.15}] 0 [expr {$xSAINB+0.15}] 0.3 13 signal output
pin VDD m1 0.05 [expr {$yVDDb-0.1}] 0.25 [expr {$yVDDb+0.1}] 14 power inout
pin VSS m1 0.05 [expr {$yVSS-0.1}]  0.25 [expr {$yVSS+0.1}]  15 ground inout

property FIXED_BBOX [format "0 0 %d %d" [expr {round($WC*200)}] [expr {round($HC*200)}]]
select top cell
puts "CELLSIZE [format %.3f $WC] [format %.3f $HC]"
save colpath
quit -noprompt
