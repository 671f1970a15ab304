# array.tcl -- Magic (sky130A) drawing script for the bit-cell array blocks/array/mag/array.mag.
# Regenerate with   python -m plaquad.flow.layout_flow draw array [--install]
# (or: cd blocks/array/mag && timeout 300 magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc array.tcl)
#
# 16 rows x 16 columns of cells/qccm12t (4.600 x 3.485 um), instance x_r<r>_c<c>:
#   * column c at x = c*W, mirrored left-right when c is odd; row r at y = r*H + (r/2)*G,
#     mirrored top-bottom when r is odd (G: row-pair gap, see below).  Side neighbours share
#     the WL poly/strap and the rails; rows 2k and 2k+1 share the n-well (the cell's top edge),
#     as in the 2x2 tile the cell was signed off in; the cells' bottom edges (BL/BLN contacts)
#     of two row pairs face each other across the gap G.  Both array side edges are the
#     cell's x=0 edge.
#   * No edge or strap cells: every cell has its own substrate and n-well tap (see
#     cells/qccm12t/README.md), and the word line is metal1-strapped in every cell.
#   * Top-level paint only outside the cell grid:
#       - word lines: the metal1 WL strap of each row continues past the left edge to the pin
#         WL<r> (the row decoder side);
#       - supplies: the 16 VSS and 16 VDD metal1 rails continue past both side edges to two
#         vertical metal2 straps per side (inner VSS, outer VDDA), one via1 per rail and strap;
#       - bit lines: the metal2 BL<c>/BLN<c> lines continue 0.5 um below the bottom edge (pins,
#         the column periphery side) and 0.5 um above the top edge, and are bridged in
#         metal2 across each row-pair gap.
#   * The array supply is VDDA (fed by the power-gating header), not the periphery VDD.
drc off
snap internal
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
addpath [file join $root cells qccm12t mag]
cellname rename (UNNAMED) array

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc lab {name layer x1 y1 x2 y2 port use dir} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.08 0 0 0 c $layer
    port make $port
    port use $use
    port class $dir
}

set NR 16
set NC 16
set W  4.600          ;# cell pitch (spec/layout_rules.csv qccm12t_cell_width)
set H  3.485          ;# cell pitch (qccm12t_cell_height)
# Row-pair gap.  The cell's bottom edge (BL/BLN access contacts 0.04 um from the edge, via2 and
# the metal3 jumper at the edge) was only ever checked against the cell's top edge (2x2 tile):
# mirrored onto itself it violates licon.2, li.3, mcon.2 and via2.2 (1792 Magic / 1568 KLayout
# errors with G = 0).  So row pairs (r even at the bottom, r+1 mirrored above, sharing the
# n-well) are stacked with a G gap, bridged by the metal2 bit lines only.  G = 0.30 um is set
# by metal3 spacing (m3.2, jumpers at the edge on both sides) and diffusion spacing (0.27).
# If the cell's bottom edge is redrawn to abut (shared contact straddling the edge), set G 0.
# (tests/faults/array_no_row_gap.patch sets G 0 in a copy: both DRC decks must then fail.)
set G 0.30
set AW [expr {$NC*$W}]
set AH [expr {$NR*$H + ($NR/2-1)*$G}]
proc rowy0 {rr} { global H G; return [expr {$rr*$H + ($rr/2)*$G}] }

# cell features, unmirrored cell coordinates (cells/qccm12t/README.md, spec/layout_rules.csv)
set WLY  {0.430 0.660}     ;# WL metal1 strap
set VSSY {0.960 1.190}     ;# VSS metal1 rail
set VDDY {2.650 2.880}     ;# VDD metal1 rail
set BLX  {0.410 0.710}     ;# BL metal2
set BLNX {3.890 4.190}     ;# BLN metal2

# edge geometry (distance outward from the array side edge)
set SG   0.30              ;# gap array edge -> VSS strap
set SW   0.60              ;# strap width
set SS   0.30              ;# VSS strap -> VDDA strap
set WLX  [expr {$SG + 2*$SW + $SS + 0.20}]   ;# WL strap end (pin) left of the array
set STUB 0.50              ;# bit-line extension below / above the array
set vss_c [expr {$SG + $SW/2}]
set vdd_c [expr {$SG + $SW + $SS + $SW/2}]

# ---------------------------------------------------------------- cells
for {set rr 0} {$rr < $NR} {incr rr} {
    for {set c 0} {$c < $NC} {incr c} {
        set o [expr {$c % 2}][expr {$rr % 2}]
        set orient [dict get {00 "" 10 h 01 v 11 180} $o]
        set x [expr {$c*$W}]
        set y [rowy0 $rr]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        if {$orient eq ""} { getcell qccm12t } else { getcell qccm12t $orient }
        identify x_r${rr}_c${c}
    }
}

# y of a cell feature in row rr (mirrored rows flip about the row's middle)
proc rowy {rr lo hi} {
    global H
    set y0 [rowy0 $rr]
    if {$rr % 2} { return [list [expr {$y0 + $H - $hi}] [expr {$y0 + $H - $lo}]] }
    return [list [expr {$y0 + $lo}] [expr {$y0 + $hi}]]
}
# x of a cell feature in column c
proc colx {c lo hi} {
    global W
    set x0 [expr {$c*$W}]
    if {$c % 2} { return [list [expr {$x0 + $W - $hi}] [expr {$x0 + $W - $lo}]] }
    return [list [expr {$x0 + $lo}] [expr {$x0 + $hi}]]
}
# via1 (Magic contact incl. its 0.055 surround) with 0.32 um square metal1 and metal2 pads
proc via {xc yc} {
    r m1 [expr {$xc-0.16}] [expr {$yc-0.16}] [expr {$xc+0.16}] [expr {$yc+0.16}]
    r m2 [expr {$xc-0.16}] [expr {$yc-0.16}] [expr {$xc+0.16}] [expr {$yc+0.16}]
    r via1 [expr {$xc-0.13}] [expr {$yc-0.13}] [expr {$xc+0.13}] [expr {$yc+0.13}]
}

# ---------------------------------------------------------------- supply straps (both sides)
set ybot [expr {-$STUB}]
set ytop [expr {$AH + $STUB}]
foreach side {left right} {
    if {$side eq "left"} {
        set vss [list [expr {-$SG-$SW}] [expr {-$SG}]]
        set vdd [list [expr {-$SG-2*$SW-$SS}] [expr {-$SG-$SW-$SS}]]
        set xvss [expr {-$vss_c}]; set xvdd [expr {-$vdd_c}]
        set e 0.0
    } else {
        set vss [list [expr {$AW+$SG}] [expr {$AW+$SG+$SW}]]
        set vdd [list [expr {$AW+$SG+$SW+$SS}] [expr {$AW+$SG+2*$SW+$SS}]]
        set xvss [expr {$AW+$vss_c}]; set xvdd [expr {$AW+$vdd_c}]
        set e $AW
    }
    r m2 [lindex $vss 0] $ybot [lindex $vss 1] $ytop
    r m2 [lindex $vdd 0] $ybot [lindex $vdd 1] $ytop
    for {set rr 0} {$rr < $NR} {incr rr} {
        lassign [rowy $rr {*}$VSSY] y1 y2
        r m1 [expr {min($e,$xvss)}] $y1 [expr {max($e,$xvss)}] $y2
        via $xvss [expr {($y1+$y2)/2}]
        lassign [rowy $rr {*}$VDDY] y1 y2
        r m1 [expr {min($e,$xvdd)}] $y1 [expr {max($e,$xvdd)}] $y2
        via $xvdd [expr {($y1+$y2)/2}]
    }
    if {$side eq "left"} {
        lab VSS  m2 [lindex $vss 0] $ybot [lindex $vss 1] [expr {$ybot+0.4}] 50 ground inout
        lab VDDA m2 [lindex $vdd 0] $ybot [lindex $vdd 1] [expr {$ybot+0.4}] 49 power inout
    }
}

# ---------------------------------------------------------------- word lines (left end)
for {set rr 0} {$rr < $NR} {incr rr} {
    lassign [rowy $rr {*}$WLY] y1 y2
    r m1 [expr {-$WLX}] $y1 0 $y2
    lab WL$rr m1 [expr {-$WLX}] $y1 [expr {-$WLX+0.2}] $y2 [expr {$rr+1}] signal input
}

# ---------------------------------------------------------------- bit lines (ends)
for {set c 0} {$c < $NC} {incr c} {
    foreach {net xs port} [list BL $BLX [expr {17+$c}] BLN $BLNX [expr {33+$c}]] {
        lassign [colx $c {*}$xs] x1 x2
        r m2 $x1 $ybot $x2 0
        r m2 $x1 $AH $x2 $ytop
        for {set rr 2} {$rr < $NR} {incr rr 2} {
            r m2 $x1 [expr {[rowy0 $rr]-$G}] $x2 [rowy0 $rr]   ;# across the row-pair gap
        }
        lab $net$c m2 $x1 $ybot $x2 [expr {$ybot+0.3}] $port signal inout
    }
}

# ---------------------------------------------------------------- finish
set bx1 [expr {-$WLX}]
set bx2 [expr {$AW+$SG+2*$SW+$SS}]
property FIXED_BBOX [format "%d %d %d %d" [expr {round($bx1*200)}] [expr {round($ybot*200)}] \
    [expr {round($bx2*200)}] [expr {round($ytop*200)}]]
select top cell
puts "ARRAYSIZE [format %.3f [expr {$bx2-$bx1}]] [format %.3f [expr {$ytop-$ybot}]]"
save array
# keep the committed file free of this machine's paths: the cell is found through the search
# path (layout_flow adds every cells/*/mag and blocks/*/mag), not through the use line
set fh [open array.mag r]; set txt [read $fh]; close $fh
regsub -all -line {^(use qccm12t +\S+) .*$} $txt {\1} txt
set fh [open array.mag w]; puts -nonewline $fh $txt; close $fh
quit -noprompt
