# senseamp.tcl -- Magic (sky130A) drawing script for blocks/senseamp/mag/senseamp.mag, the
# StrongARM sense amplifier of one column pair.  Regenerate with
#   python -m plaquad.flow.layout_flow draw senseamp [--install]
#
# Pitch 9.200 um (as colpath); it sits directly under its colpath: INP / INN pins on metal2
# at the top edge at the colpath's SAIN / SAINB x (2.30 / 6.90); DOUT / DOUTB on metal2 at
# the bottom edge (x 1.05 / 8.15) towards the output latches; SE, VDD, VSS metal1 rails
# across the full width (continued by abutment).  No metal2 in x 2.85..3.75: the track at
# x = 3.30 is left free for the colpath's DIN wire from the data-in latch below.
#
# Matching: the input pair M1/M2 (4 fingers of 2.0/0.5 each) shares one diffusion strip,
# 8 gates in the order A A B B B B A A (A = M1/INP, B = M2/INN) between 9 source/drain
# columns T D T D T D T D T (T = TAIL, shared): the two devices have the same centroid
# (x = 4.60) so a linear gradient of Vt or tox along x cancels, and every drain column
# sees one A and one ... of the same device on both sides.  Dummy poly stripes (no
# diffusion under them) at both ends keep the poly surroundings of the end fingers equal
# to the inner ones.  The latch pairs M3/M4 and M5/M6 are drawn mirror-symmetric about
# x = 4.60 (same orientation, same wiring on both sides).
# Rows, top to bottom: OM/OP gate pads of the output pfets | SE rail | reset pfets MR1-4 +
# output pfets | VDD rail + n-tap | M5/M6 pfets | cross-coupling poly bars + OM/OP wiring |
# M3/M4 nfets | DP/DN wiring | INN poly bar | input pair | INP poly bar | TAIL wiring |
# output / tail gate pads | MT + output nfets | VSS rail + p-tap (and p-tap strips up both sides)
drc off
snap internal
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root blocks colpath mag fetprocs.tcl]
cellname rename (UNNAMED) senseamp

set WC 9.2
set HC 15.6
set P 0.5
set PL 0.8    ;# column pitch of the L = 0.5 devices (contact-to-gate 0.065)

# ---------------------------------------------------------------- y plan
set yVSS 0.45
set yn3  0.93      ;# MT, MON, MOBN
set yg   1.91      ;# gate pads of MT (SE), MON (OM), MOBN (OP)
set yT   2.41      ;# TAIL wiring
set yAb  2.91      ;# INP poly bar / pad
set yb2  3.42      ;# input pair (W 2.0)
set yB   5.75      ;# INN poly bar / pad
set yDN  6.25
set yDP  6.75
set yb1  7.00      ;# M3/M4 (W 2.0)
set y2   9.33      ;# OM wiring, right cross bar (gate OM)
set y1   9.83      ;# OP wiring, left cross bar (gate OP)
set ypb  10.16     ;# M5/M6 (W 2.0)
set yVDD 12.64
set yp2  13.12     ;# MR1-4 (W 0.42), MOP/MOBP (W 1.3)
set yp2w 13.33     ;# wiring level in that row
set ySE  14.74
set ytop 15.24     ;# OM / OP gate pads of the output pfets

set xDOUT 1.05; set xDP 1.80; set xINP 2.30; set xOM 4.10; set xSE 4.60
set xOP 5.10; set xINN 6.90; set xDN 7.40; set xDOUTB 8.15

# ---------------------------------------------------------------- wells, rails
r nwell 0 9.60 $WC $HC
r m1 0 [expr {$yVSS-0.24}] $WC [expr {$yVSS+0.24}]
r m1 0 [expr {$yVDD-0.24}] $WC [expr {$yVDD+0.24}]
r m1 0 [expr {$ySE-0.16}] $WC [expr {$ySE+0.16}]

# ---------------------------------------------------------------- latch: M5/M6 over M3/M4
# left half (gate OP): p VDD|OM|VDD|OM, n DP|OM|DP|OM; right half mirrored (gate OM)
fet M5 p 1.00 $ypb 2.0 0.5 3 $PL
fet M6 p 5.80 $ypb 2.0 0.5 3 $PL
fet M3 n 1.00 $yb1 2.0 0.5 3 $PL
fet M4 n 5.80 $yb1 2.0 0.5 3 $PL
foreach {pd nd} {M5 M3 M6 M4} {
    foreach g $::gx($pd) { r poly [expr {$g-0.25}] $::yt($nd) [expr {$g+0.25}] $::yb($pd) }
}
# cross bars: left gates (OP) at y1, right gates (OM) at y2, one contact each
r poly [expr {[gatex M5 0]-0.25}] [expr {$y1-0.165}] [expr {[gatex M5 2]+0.25}] [expr {$y1+0.165}]
r poly [expr {[gatex M6 0]-0.25}] [expr {$y2-0.165}] [expr {[gatex M6 2]+0.25}] [expr {$y2+0.165}]
gpad [gatex M5 1] $y1
gpad [gatex M6 1] $y2
# drains: OM columns 1,3 of the left half, OP columns 0,2 of the right half, li1 p to n
foreach {pd nd ks} {M5 M3 {1 3} M6 M4 {0 2}} {
    foreach k $ks {
        set c [colx $pd $k]
        r li [expr {$c-0.085}] $::yt($nd) [expr {$c+0.085}] $::yb($pd)
    }
}
foreach k {1 3} { mc [colx M5 $k] $y2 }
foreach k {0 2} { mc [colx M6 $k] $y1 }
h1 [colx M5 1] [gatex M6 1] $y2; v1 $xOM $y2       ;# OM: left drains -> right gates
h1 [gatex M5 1] [colx M6 2] $y1; v1 $xOP $y1       ;# OP: right drains -> left gates
foreach k {0 2} { sd_to M5 $k $yVDD }
foreach k {1 3} { sd_to M6 $k $yVDD }

# ---------------------------------------------------------------- input pair, A A B B B B A A
fet MIN n 1.40 $yb2 2.0 0.5 8 $PL
# INN (B) gates 2..5 up to a bar, INP (A) gates 0,1,6,7 down to a bar
foreach k {2 3 4 5} {
    set g [gatex MIN $k]
    r poly [expr {$g-0.25}] $::yt(MIN) [expr {$g+0.25}] $yB
}
r poly [expr {[gatex MIN 2]-0.25}] [expr {$yB-0.165}] [expr {[gatex MIN 5]+0.25}] [expr {$yB+0.165}]
gpad [gatex MIN 5] $yB
foreach k {0 1 6 7} {
    set g [gatex MIN $k]
    r poly [expr {$g-0.25}] [expr {$yAb-0.165}] [expr {$g+0.25}] $::yb(MIN)
}
r poly [expr {[gatex MIN 0]-0.25}] [expr {$yAb-0.165}] [expr {[gatex MIN 7]+0.25}] [expr {$yAb+0.165}]
gpad [gatex MIN 1] $yAb
# dummy poly beside the end fingers (no diffusion under them: no device), tied to VSS through
# li1 to the p-tap strip beside it (a floating poly node would also leave the extracted netlist
# without a DC path: singular matrix in ngspice)
set ydm [expr {$::yb(MIN) + 1.0}]
foreach {x xt} [list [expr {[colx MIN 0]-0.125-0.095-0.25}] 0.27 [expr {[colx MIN 8]+0.125+0.095+0.25}] 8.93] {
    r poly [expr {$x-0.25}] [expr {$::yb(MIN)-0.13}] [expr {$x+0.25}] [expr {$::yt(MIN)+0.13}]
    r pc [expr {$x-0.085}] [expr {$ydm-0.085}] [expr {$x+0.085}] [expr {$ydm+0.085}]
    r li [expr {min($x-0.165,$xt)}] [expr {$ydm-0.085}] [expr {max($x+0.165,$xt)}] [expr {$ydm+0.085}]  ;# li.5: 0.08 past the contact
}
# drains: DP columns 1,7 up to the DP wire, DN columns 3,5 up to the DN wire
foreach k {1 7} { sd_to MIN $k $yDP }
foreach k {3 5} { sd_to MIN $k $yDN }
# tail columns 0,2,4,6,8 down to the TAIL wire
foreach k {0 2 4 6 8} { sd_to MIN $k $yT }
h1 [colx MIN 0] [colx MIN 8] $yT
# M3/M4 sources: DP (left columns 0,2), DN (right columns 1,3)
foreach k {0 2} { sd_to M3 $k $yDP }
foreach k {1 3} { sd_to M4 $k $yDN }
h1 [colx M3 0] [colx MIN 7] $yDP
h1 [colx MIN 3] [colx M4 3] $yDN
# inputs
h1 [gatex MIN 5] $xINN $yB; v1 $xINN $yB
h1 $xINP [gatex MIN 1] $yAb; v1 $xINP $yAb

# ---------------------------------------------------------------- tail and output nfets
fet MT   n 4.225 $yn3 0.42 0.15 1 0.75   ;# TAIL | VSS, gate SE
fet MON  n 1.05  $yn3 0.65 0.15 1 $P     ;# DOUT | VSS, gate OM
fet MOBN n 7.65  $yn3 0.65 0.15 1 $P     ;# VSS | DOUTB, gate OP
sd_to MT 0 $yT
sd_to MT 1 $yVSS; sd_to MON 1 $yVSS; sd_to MOBN 0 $yVSS
gate_to MT 0 $yg;  v1 $xSE $yg
gate_to MON 0 $yg;  h1 [gatex MON 0] $xOM $yg; v1 $xOM $yg
gate_to MOBN 0 $yg; h1 $xOP [gatex MOBN 0] $yg; v1 $xOP $yg
set yo [expr {$yn3 + 0.325}]
v12 $xDOUT $yo
v12 $xDOUTB $yo

# ---------------------------------------------------------------- reset and output pfets
fet MOP  p 0.55 $yp2 1.3 0.15 1 $P       ;# VDD | DOUT, gate OM
fet MRL  p 1.80 $yp2 0.42 0.15 2 $P      ;# DP | VDD | OM  (MR3, MR1), gates SE
fet MRR  p 6.40 $yp2 0.42 0.15 2 $P      ;# OP | VDD | DN  (MR2, MR4), gates SE
fet MOBP p 8.15 $yp2 1.3 0.15 1 $P       ;# DOUTB | VDD, gate OP
sd_to MOP 0 $yVDD; sd_to MRL 1 $yVDD 0; sd_to MRR 1 $yVDD 0; sd_to MOBP 1 $yVDD  ;# MRL/MRR: 0.3 um from M5/M6's
foreach d {MRL MRR} { gate_to $d 0 $ySE; gate_to $d 1 $ySE }
gate_to MOP 0 $ytop;  h1 [gatex MOP 0] $xOM $ytop; v1 $xOM $ytop
gate_to MOBP 0 $ytop; h1 $xOP [gatex MOBP 0] $ytop; v1 $xOP $ytop
v12 $xDOUT $yp2w
v12 $xDOUTB $yp2w
v12 $xDP $yp2w
v12 $xDN $yp2w
mc [colx MRL 2] $yp2w; h1 [colx MRL 2] $xOM $yp2w; v1 $xOM $yp2w
mc [colx MRR 0] $yp2w; h1 $xOP [colx MRR 0] $yp2w; v1 $xOP $yp2w
v1 $xSE $ySE

# ---------------------------------------------------------------- metal2 tracks
v2 $xDOUT 0 $yp2w
v2 $xDOUTB 0 $yp2w
v2 $xDP $yDP $yp2w
v2 $xDN $yDN $yp2w
v2 $xOM $yg $ytop
v2 $xOP $yg $ytop
v2 $xSE $yg $ySE
v2 $xINP $yAb $HC
v2 $xINN $yB $HC
v1 $xDP $yDP
v1 $xDN $yDN

# ---------------------------------------------------------------- taps
# p-tap strips up both sides (the latch and input pair are 6-9 um above the VSS rail)
proc vtap {x1 x2 y1 y2} {
    r psd $x1 [expr {$y1-0.1}] $x2 $y2
    set xc [expr {($x1+$x2)/2.0}]
    r li [expr {$xc-0.085}] [expr {$y1-0.29}] [expr {$xc+0.085}] $y2   ;# down into the rail tap's li1
    for {set y [expr {$y1+0.12}]} {$y+0.17 <= $y2-0.12+1e-6} {set y [expr {$y+0.5}]} {
        r psc [expr {$xc-0.085}] $y [expr {$xc+0.085}] [expr {$y+0.17}]
    }
}
vtap 0.15 0.56 [expr {$yVSS+0.205}] $::yt(M3)
vtap 8.64 9.05 [expr {$yVSS+0.205}] $::yt(M3)
tap p 0.30 8.90 $yVSS
tap n 0.30 8.90 $yVDD

# internal nets named as in the schematic
netlab OM   m1 4.60 $y2
netlab OP   m1 4.60 $y1
netlab DP   m1 4.60 $yDP
netlab DN   m1 5.90 $yDN
netlab TAIL m1 3.40 $yT

# ---------------------------------------------------------------- pins (schematic order)
pin SE    m1 0.05 [expr {$ySE-0.1}] 0.25 [expr {$ySE+0.1}] 1 signal input
pin INP   m2 [expr {$xINP-0.15}] [expr {$HC-0.3}] [expr {$xINP+0.15}] $HC 2 signal input
pin INN   m2 [expr {$xINN-0.15}] [expr {$HC-0.3}] [expr {$xINN+0.15}] $HC 3 signal input
pin DOUT  m2 [expr {$xDOUT-0.15}] 0 [expr {$xDOUT+0.15}] 0.3 4 signal output
pin DOUTB m2 [expr {$xDOUTB-0.15}] 0 [expr {$xDOUTB+0.15}] 0.3 5 signal output
pin VDD   m1 0.05 [expr {$yVDD-0.1}] 0.25 [expr {$yVDD+0.1}] 6 power inout
pin VSS   m1 0.05 [expr {$yVSS-0.1}] 0.25 [expr {$yVSS+0.1}] 7 ground inout

property FIXED_BBOX [format "0 0 %d %d" [expr {round($WC*200)}] [expr {round($HC*200)}]]
select top cell
puts "CELLSIZE [format %.3f $WC] [format %.3f $HC]"
save senseamp
quit -noprompt
