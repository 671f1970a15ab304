# rowdec.tcl -- Magic (sky130A) drawing script for blocks/rowdec/mag/rowdec.mag (and its
# sub-cells rowdec_drv.mag, rowdec_pre.mag, drawn first by the procedures in rowdec_lib.tcl).
# Regenerate with   python -m plaquad.flow.layout_flow draw rowdec [--install]
# (the sub-cells: draw rowdec_drv / rowdec_pre, or copy them from build/rowdec/draw/).
#
# Coordinates are the array's: y = 0 is the bottom edge of array row 0, and the block's right
# edge meets the array's left edge (array x = -2.0, where its WL<r> metal1 pins are).
#   * 16 rowdec_drv, one per array row, row r at y = 3.485 r + 0.30 floor(r/2), odd rows
#     mirrored (as the array): the driver's WL metal1 leaves the right edge at the array's
#     WL strap height.  The drivers' VDD and VSS metal2 straps join into two full-height straps.
#   * two rowdec_pre at the left, over rows 0-5 (PA from A0 A1) and rows 6-11 (PB from A2 A3);
#     each predecoder output is a slice aligned with an array row, so its metal1 output runs at
#     the word-line height of that row, clear of the drivers' input stubs (1.0-2.1 um).
#   * bus: 9 vertical metal2 lines PA0..PA3, PB0..PB3, WLEN between the predecoders and the
#     drivers; each driver reaches its PA<r%4>, PB<r/4> and WLEN on metal1 with a via1.
#   * A0 A1 (PA predecoder's input lines), A2 A3 (metal2 lines at the far left, entering the
#     PB predecoder on metal1 at rows 6 and 7) and WLEN: metal2 pins at the bottom edge.
#   * supplies: four metal2 straps (predecoder VDD/VSS, driver VDD/VSS) over the full height,
#     VSS joined by a metal1 rail along the bottom edge, VDD by one along the top edge; the
#     VDD and VSS pins are the driver straps' bottom ends (metal2).
#   * layers used: li1, metal1, metal2.  metal3 and up are free over the whole block.
drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here rowdec_lib.tcl]
draw_drv
draw_pre

cellname create rowdec
load rowdec
set ::OX 0.0; set ::OY 0.0; set ::MY 0

set NR 16
set XPRE 1.20                       ;# predecoder cells' left edge
set XBUS 12.90                      ;# first bus line
set BP 0.60                         ;# bus pitch
set XD 18.10                        ;# driver cells' left edge
set XR [expr {$XD + $::DRV_W}]      ;# right edge (meets the array's WL pins)
set YB -0.50                        ;# bottom edge (as the array's)
set YT [expr {[rowy0 15] + 3.485 + 0.50}]
set XA2 0.35; set XA3 0.85          ;# A2 A3 lines
set bus {}
for {set i 0} {$i < 4} {incr i} { dict set bus PA$i [expr {$XBUS + $i*$BP}] }
for {set i 0} {$i < 4} {incr i} { dict set bus PB$i [expr {$XBUS + (4+$i)*$BP}] }
dict set bus WLEN [expr {$XBUS + 8*$BP}]
array set PL $::PRE_LINES

# ---------------------------------------------------------------- cells
foreach {inst rr} {xpa 0 xpb 6} {
    box [format %.3fum $XPRE] [format %.3fum [rowy0 $rr]] [format %.3fum $XPRE] [format %.3fum [rowy0 $rr]]
    getcell rowdec_pre
    identify $inst
}
for {set rr 0} {$rr < $NR} {incr rr} {
    box [format %.3fum $XD] [format %.3fum [rowy0 $rr]] [format %.3fum $XD] [format %.3fum [rowy0 $rr]]
    if {$rr % 2} { getcell rowdec_drv v } else { getcell rowdec_drv }
    identify xd$rr
}

# ---------------------------------------------------------------- bus and driver inputs
set ytop [expr {[rowy0 15] + 3.485}]
dict for {net x} $bus {
    set y1 [expr {$net eq "WLEN" ? $YB : 0.0}]
    r m2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $ytop
}
for {set rr 0} {$rr < $NR} {incr rr} {
    set ::OX 0.0; set ::OY [rowy0 $rr]; set ::MY [expr {$rr % 2}]
    foreach net [list PB[expr {$rr/4}] PA[expr {$rr%4}] WLEN] g $::DRV_GY {
        set x [dict get $bus $net]
        r m1 [expr {$x-0.16}] [expr {$g-0.115}] [expr {$XD+0.30}] [expr {$g+0.115}]
        v1 $x $g
    }
}
# predecoder outputs (their slices' word-line height) -> PA / PB lines
set xpr [expr {$XPRE + $::PRE_W}]
foreach {base pfx} {0 PA 6 PB} {
    for {set i 0} {$i < 4} {incr i} {
        set rr [expr {$base + 2 + $i}]
        set ::OX 0.0; set ::OY [rowy0 $rr]; set ::MY [expr {$rr % 2}]
        set x [dict get $bus $pfx$i]
        r m1 [expr {$xpr-0.20}] 0.43 [expr {$x+0.16}] 0.66
        v1 $x 0.545
    }
}

# ---------------------------------------------------------------- address inputs
set ::OX 0.0; set ::OY 0.0; set ::MY 0
foreach net {A0 A1} { r m2 [expr {$XPRE+$PL($net)-0.15}] $YB [expr {$XPRE+$PL($net)+0.15}] 0.30 }
# A2 -> PB predecoder's A0 line at row 6, A3 -> its A1 line at row 7
foreach {x net rr} [list $XA2 A0 6 $XA3 A1 7] {
    set ::OX 0.0; set ::OY [rowy0 $rr]; set ::MY [expr {$rr % 2}]
    set xl [expr {$XPRE + $PL($net)}]
    r m1 [expr {$x-0.16}] 0.43 [expr {$xl+0.16}] 0.66
    v1 $x 0.545
    v1 $xl 0.545
    set yv [yf 0.545]
    set ::OX 0.0; set ::OY 0.0; set ::MY 0
    r m2 [expr {$x-0.15}] $YB [expr {$x+0.15}] [expr {$yv+0.16}]
}

# ---------------------------------------------------------------- supplies
set ::OX 0.0; set ::OY 0.0; set ::MY 0
set xpv [expr {$XPRE + $::PRE_PV1}]
set xpg [expr {$XPRE + $::PRE_XS}]
set xdv [expr {$XD + $::DRV_PV1}]
set xdg [expr {$XD + $::DRV_XS}]
foreach x [list $xpv $xpg $xdv $xdg] { r m2 [expr {$x-0.15}] $YB [expr {$x+0.15}] $YT }
set yvss [expr {$YB + 0.20}]
set yvdd [expr {$YT - 0.20}]
r m1 [expr {$xpg-0.16}] [expr {$yvss-0.15}] [expr {$xdg+0.16}] [expr {$yvss+0.15}]
v1 $xpg $yvss
v1 $xdg $yvss
r m1 [expr {$xpv-0.16}] [expr {$yvdd-0.15}] [expr {$xdv+0.16}] [expr {$yvdd+0.15}]
v1 $xpv $yvdd
v1 $xdv $yvdd

# ---------------------------------------------------------------- pins (schematic order)
set ::OX 0.0; set ::OY 0.0; set ::MY 0
set k 1
foreach {net x} [list A0 [expr {$XPRE+$PL(A0)}] A1 [expr {$XPRE+$PL(A1)}] A2 $XA2 A3 $XA3 \
                     WLEN [dict get $bus WLEN]] {
    pin $net m2 [expr {$x-0.15}] $YB [expr {$x+0.15}] [expr {$YB+0.30}] $k signal input
    incr k
}
for {set rr 0} {$rr < $NR} {incr rr} {
    set ::OX 0.0; set ::OY [rowy0 $rr]; set ::MY [expr {$rr % 2}]
    r m1 [expr {$XR-0.20}] 0.43 $XR 0.66
    pin WL$rr m1 [expr {$XR-0.20}] 0.43 $XR 0.66 $k signal output
    incr k
}
set ::OX 0.0; set ::OY 0.0; set ::MY 0
pin VDD m2 [expr {$xdv-0.15}] $YB [expr {$xdv+0.15}] [expr {$YB+0.30}] $k power inout
incr k
pin VSS m2 [expr {$xdg-0.15}] $YB [expr {$xdg+0.15}] [expr {$YB+0.30}] $k ground inout

property FIXED_BBOX [format "0 %d %d %d" [expr {round($YB*200)}] [expr {round($XR*200)}] [expr {round($YT*200)}]]
select top cell
puts "ROWDECSIZE [format %.3f $XR] [format %.3f [expr {$YT-$YB}]]"
save rowdec
# keep the committed file free of this machine's paths: the sub-cells are found through the
# search path (layout_flow adds every blocks/*/mag), not through the use lines
set fh [open rowdec.mag r]; set txt [read $fh]; close $fh
regsub -all -line {^(use rowdec_\S+ +\S+) .*$} $txt {\1} txt
set fh [open rowdec.mag w]; puts -nonewline $fh $txt; close $fh
quit -noprompt
