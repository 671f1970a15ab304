# qccm12t.tcl -- Magic (sky130A, logic rules) drawing script for the QCCM12T bit cell.
# Source of cells/qccm12t/mag/qccm12t.mag.  Regenerate with
#   cd cells/qccm12t/mag && timeout 120 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc qccm12t.tcl
# (or: python -m plaquad.flow.layout_flow draw qccm12t)
#
# Floor plan ("column" style; full description in cells/qccm12t/README.md):
#   * four node columns, left to right I1 I2 I3 I4, pitch P.  The storage nodes lie in
#     that order so that the protected pairs I1/I3, I2/I4 (one column apart) and I1/I4
#     (two apart) are separated by >= 2P-0.65 um of silicon (rule in spec/layout_rules.csv);
#     only the circuit-tolerant neighbours I1/I2, I2/I3, I3/I4 sit side by side.
#   * every device has a horizontal gate.  Rows, bottom to top: access row (BL/BLN contact,
#     word-line poly running straight across the cell, node contact), pull-down row,
#     pull-up row (n-well).  Pull-down and pull-up gates use two levels each so that the
#     gate poly of one net can run straight past the column that must not see it:
#       n: poly c (net I4) spans I1..I3 columns, poly d (net I1) spans I2..I4
#       p: poly u (net I2) spans I1..I3 columns, poly l (net I3) spans I2..I4
#   * local interconnect (li1) buses beside each column join the node's n and p drains.
#   * metal1: WL strap, VSS rail, I4 and I1 gate tracks, VDD rail (horizontal).
#     metal2: BL (over I1 column) and BLN (over I4 column) vertical; BLN jumper from the
#     I2 access contact on metal2, BL jumper from the I3 access contact on metal3.
#   * taps inside the cell: butted p-tap on the I4 pull-down source, butted n-tap on the
#     I4 pull-up source.  The cell is self-contained and abuts mirrored in X and in Y.
drc off
snap internal
# The same script draws the 10T variant (cells/qccm10t/mag/qccm10t.tcl sets CELL and ACCESS).
if {![info exists CELL]}   { set CELL qccm12t }
if {![info exists ACCESS]} { set ACCESS {1 2 3 4} }  ;# columns that have an access device
proc acc {k} { global ACCESS; return [expr {[lsearch $ACCESS $k] >= 0}] }
cellname rename (UNNAMED) $CELL

# ---------------------------------------------------------------- helpers (um)
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc lab {name layer x1 y1 x2 y2 {port 0} {use ""} {dir ""}} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.08 0 0 0 c $layer
    if {$port > 0} {
        port make $port
        if {$use ne ""} { port use $use }
        if {$dir ne ""} { port class $dir }
    }
}

# ---------------------------------------------------------------- geometry
set P    1.10            ;# column pitch
set M    0.56            ;# column centre to cell edge (outer columns)
set YN   0.555           ;# n-row origin (node contact centre of the access row)
set YP   [expr {$YN + 1.75}]   ;# p-row origin
set H    [expr {$YP + 1.045 + 0.135}]
set wn   0.325           ;# half width of pull-down diffusion (W = 0.65)
set wa   0.21            ;# half width of access / pull-up diffusion (W = 0.42)
set P34  [expr {$P + 0.18}]    ;# wider I3/I4 gap: rising poly d + n-implant notch (nsdm.2)
for {set k 1} {$k <= 3} {incr k} { set cc($k) [expr {$M + ($k-1)*$P}] }
set cc(4) [expr {$cc(3) + $P34}]
set W    [expr {2*$M + 2*$P + $P34}]
proc n {y} { global YN; return [expr {$YN + $y}] }
proc p {y} { global YP; return [expr {$YP + $y}] }

# ---- n diffusion ------------------------------------------------------------
foreach k {1 2 3 4} {
    set c $cc($k)
    if {$k == 1 || $k == 3} {
        # type A: access island (BL|WL|node) and pull-down island (VSS|gate c|node)
        if {[acc $k]} { r ndiff [expr {$c-$wa}] [n -0.555] [expr {$c+$wa}] [n 0.125] }
        r ndiff [expr {$c-$wn}] [n 0.425]  [expr {$c+$wn}] [n 1.105]
    } else {
        # type B: one island BL|WL|node|gate d|VSS
        set top [expr {$k == 4 ? 0.65 : 0.615}]
        if {[acc $k]} {
            r ndiff [expr {$c-$wa}] [n -0.555] [expr {$c+$wa}] [n 0.0]
            r ndiff [expr {$c-$wn}] [n -0.05]  [expr {$c+$wn}] [n $top]
        } else {
            r ndiff [expr {$c-$wn}] [n -0.065] [expr {$c+$wn}] [n $top]
        }
    }
}
# butted p-tap on the I4 pull-down source
r psd [expr {$cc(4)-$wn}] [n 0.65] [expr {$cc(4)+$wn}] [n 0.955]
r psc [expr {$cc(4)-0.085}] [n 0.745] [expr {$cc(4)+0.085}] [n 0.915]

# ---- n contacts -------------------------------------------------------------
foreach k {1 2 3 4} {
    set c $cc($k)
    if {[acc $k]} {
        r ndc [expr {$c-0.085}] [n -0.515] [expr {$c+0.085}] [n -0.345] ;# BL / BLN
        r ndc [expr {$c-0.085}] [n -0.085] [expr {$c+0.085}] [n 0.085]  ;# node (access row)
    } elseif {$k == 2 || $k == 4} {
        r ndc [expr {$c-0.085}] [n -0.025] [expr {$c+0.085}] [n 0.145]  ;# node, no access
    }
    if {$k == 1 || $k == 3} {
        r ndc [expr {$c-0.085}] [n 0.465] [expr {$c+0.085}] [n 0.635] ;# VSS
        r ndc [expr {$c-0.085}] [n 0.895] [expr {$c+0.085}] [n 1.065] ;# node (pull-down)
    } else {
        r ndc [expr {$c-0.085}] [n 0.405] [expr {$c+0.085}] [n 0.575] ;# VSS
    }
}

# ---- n poly -----------------------------------------------------------------
r poly 0 [n -0.29] $W [n -0.14]                                         ;# WL
r poly [expr {$cc(1)-$wn-0.13}] [n 0.69] [expr {$cc(3)+$wn+0.13}] [n 0.84] ;# c: I4
r poly [expr {$cc(2)-$wn-0.13}] [n 0.20] [expr {$cc(4)+$wn+0.13}] [n 0.35] ;# d: I1
# contact of poly c (I4) above the I2 column
r poly [expr {$cc(2)-0.135}] [n 0.825] [expr {$cc(2)+0.135}] [n 1.155]
r pc   [expr {$cc(2)-0.085}] [n 0.905] [expr {$cc(2)+0.085}] [n 1.075]
# poly d (I1) rises in the I3/I4 gap to its contact in the n-p spacing
set gx [expr {$cc(3) + 0.74}]
set gw [expr {$cc(3) + 0.64}]
r poly [expr {$gx-0.075}] [n 0.20] [expr {$gx+0.075}] [n 1.30]
r poly [expr {$gx-0.135}] [n 1.215] [expr {$gx+0.135}] [n 1.545]
r pc   [expr {$gx-0.085}] [n 1.295] [expr {$gx+0.085}] [n 1.465]
# word-line contact in the I3/I4 gap of the access row
r poly [expr {$gw-0.135}] [n -0.44] [expr {$gw+0.135}] [n -0.11]
r pc   [expr {$gw-0.085}] [n -0.36] [expr {$gw+0.085}] [n -0.19]

# ---- p diffusion (n-well) -----------------------------------------------------
r nwell 0 [n 1.445] $W [expr {$H + 0.045}]
foreach k {1 2 3 4} {
    set c $cc($k)
    if {$k == 1 || $k == 3} {
        r pdiff [expr {$c-$wa}] [p 0.365] [expr {$c+$wa}] [p 1.045]
        r pdc [expr {$c-0.085}] [p 0.405] [expr {$c+0.085}] [p 0.575]   ;# VDD
        r pdc [expr {$c-0.085}] [p 0.835] [expr {$c+0.085}] [p 1.005]   ;# node
    } else {
        r pdiff [expr {$c-$wa}] [p -0.125] [expr {$c+$wa}] [p 0.555]
        r pdc [expr {$c-0.085}] [p -0.085] [expr {$c+0.085}] [p 0.085]  ;# node
        r pdc [expr {$c-0.085}] [p 0.345] [expr {$c+0.085}] [p 0.515]   ;# VDD
    }
}
# butted n-tap on the I4 pull-up source
r pdiff [expr {$cc(4)-$wa}] [p 0.555] [expr {$cc(4)+$wa}] [p 0.59]
r nsd [expr {$cc(4)-$wa}] [p 0.59] [expr {$cc(4)+$wa}] [p 0.895]
r nsc [expr {$cc(4)-0.085}] [p 0.685] [expr {$cc(4)+0.085}] [p 0.855]

# ---- p poly -----------------------------------------------------------------
r poly [expr {$cc(1)-$wa-0.13}] [p 0.63] [expr {$cc(3)+$wa+0.13}] [p 0.78]  ;# u: I2
r poly [expr {$cc(2)-$wa-0.13}] [p 0.14] [expr {$cc(4)+$wa+0.13}] [p 0.29]  ;# l: I3
r poly [expr {$cc(2)-0.135}] [p 0.71] [expr {$cc(2)+0.135}] [p 1.04]        ;# pad u
r pc   [expr {$cc(2)-0.085}] [p 0.79] [expr {$cc(2)+0.085}] [p 0.96]
r poly [expr {$cc(3)-0.135}] [p -0.12] [expr {$cc(3)+0.135}] [p 0.21]       ;# pad l
r pc   [expr {$cc(3)-0.085}] [p -0.04] [expr {$cc(3)+0.085}] [p 0.13]

# ---- local interconnect -------------------------------------------------------
# node buses: I1 left of col 1, I2 left of col 2, I3 left of col 3, I4 right of col 4
set bl(1) [expr {$cc(1)-0.425}]; set br(1) [expr {$cc(1)-0.255}]
set bl(2) [expr {$cc(2)-0.425}]; set br(2) [expr {$cc(2)-0.255}]
set bl(3) [expr {$cc(3)-0.425}]; set br(3) [expr {$cc(3)-0.255}]
set bl(4) [expr {$cc(4)+0.255}]; set br(4) [expr {$cc(4)+0.425}]
foreach k {1 2 3 4} {
    set y0($k) [expr {[acc $k] ? -0.085 : ($k == 1 || $k == 3 ? 0.895 : -0.025)}]
}
r li $bl(1) [n $y0(1)] $br(1) [p 1.005]
r li $bl(2) [n $y0(2)] $br(2) [p 0.96]
r li $bl(3) [n $y0(3)] $br(3) [p 1.005]
r li $bl(4) [n $y0(4)] $br(4) [p 0.085]
# node contact pads joined to the buses
foreach k {1 2 3} {
    set c $cc($k)
    if {[acc $k] || $k == 2} { r li $bl($k) [n $y0($k)] [expr {$c+0.165}] [n [expr {$y0($k)+0.17}]] }
}
r li [expr {$cc(4)-0.165}] [n $y0(4)] $br(4) [n [expr {$y0(4)+0.17}]]
r li $bl(1) [n 0.895] [expr {$cc(1)+0.165}] [n 1.065]
r li $bl(3) [n 0.895] [expr {$cc(3)+0.165}] [n 1.065]
r li $bl(1) [p 0.835] [expr {$cc(1)+0.165}] [p 1.005]
r li $bl(3) [p 0.835] [expr {$cc(3)+0.165}] [p 1.005]
r li $bl(2) [p -0.085] [expr {$cc(2)+0.165}] [p 0.085]
r li [expr {$cc(4)-0.165}] [p -0.085] $br(4) [p 0.085]
# gate contacts
r li [expr {$cc(2)-0.085}] [n 0.825] [expr {$cc(2)+0.085}] [n 1.155]    ;# pc c (I4)
r li [expr {$gx-0.085}] [n 1.215] [expr {$gx+0.085}] [n 1.545]          ;# pc d (I1)
r li $bl(2) [p 0.79] [expr {$cc(2)+0.165}] [p 0.96]                     ;# pc u (I2)
r li $bl(3) [p -0.04] [expr {$cc(3)+0.165}] [p 0.13]                    ;# pc l (I3)
r li [expr {$gw-0.085}] [n -0.44] [expr {$gw+0.085}] [n 0.09]           ;# pc WL
# supply and bit-line contact pads
foreach k {1 2 3 4} {
    set c $cc($k)
    if {[acc $k]} { r li [expr {$c-0.17}] [n -0.515] [expr {$c+0.17}] [n -0.345] }
    if {$k == 1 || $k == 3} {
        r li [expr {$c-0.085}] [n 0.385] [expr {$c+0.085}] [n 0.715]
        r li [expr {$c-0.085}] [p 0.325] [expr {$c+0.085}] [p 0.655]
    } else {
        r li [expr {$c-0.085}] [n 0.325] [expr {$c+0.085}] [n 0.655]
        r li [expr {$c-0.085}] [p 0.265] [expr {$c+0.085}] [p 0.595]
    }
}
r li [expr {$cc(4)-0.085}] [n 0.325] [expr {$cc(4)+0.085}] [n 0.995]    ;# p-tap
r li [expr {$cc(4)-0.085}] [p 0.265] [expr {$cc(4)+0.085}] [p 0.935]    ;# n-tap

# ---- mcon / metal1 ------------------------------------------------------------
foreach k {1 2 3 4} {
    set c $cc($k)
    if {[acc $k]} {
        r mcon [expr {$c-0.085}] [n -0.515] [expr {$c+0.085}] [n -0.345]  ;# BL/BLN
        r m1 [expr {$c-0.16}] [n -0.555] [expr {$c+0.16}] [n -0.265]
    }
    r mcon [expr {$c-0.085}] [n 0.435] [expr {$c+0.085}] [n 0.605]      ;# VSS
    r mcon [expr {$c-0.085}] [p 0.375] [expr {$c+0.085}] [p 0.545]      ;# VDD
}
r m1 0 [n -0.125] $W [n 0.105]                                          ;# WL strap
r mcon [expr {$gw-0.085}] [n -0.095] [expr {$gw+0.085}] [n 0.075]
r m1 0 [n 0.405] $W [n 0.635]                                           ;# VSS rail
r m1 0 [p 0.345] $W [p 0.575]                                           ;# VDD rail
# I4 track: pc c (col 2) -> I4 bus
r mcon [expr {$cc(2)-0.085}] [n 0.905] [expr {$cc(2)+0.085}] [n 1.075]
r mcon [expr {$cc(4)+0.255}] [n 0.905] [expr {$cc(4)+0.425}] [n 1.075]
r m1 [expr {$cc(2)-0.145}] [n 0.875] [expr {$cc(4)+0.485}] [n 1.105]
# I1 track: I1 bus -> pc d (I3/I4 gap)
r mcon $bl(1) [n 1.295] $br(1) [n 1.465]
r mcon [expr {$gx-0.085}] [n 1.295] [expr {$gx+0.085}] [n 1.465]
r m1 [expr {$bl(1)-0.06}] [n 1.265] [expr {$gx+0.145}] [n 1.495]

# ---- via1 / metal2 / via2 / metal3 ---------------------------------------------
foreach k $ACCESS {
    r via1 [expr {$cc($k)-0.13}] [n -0.525] [expr {$cc($k)+0.13}] [n -0.265]
}
r m2 [expr {$cc(1)-0.15}] 0 [expr {$cc(1)+0.15}] $H                     ;# BL
r m2 [expr {$cc(4)-0.15}] 0 [expr {$cc(4)+0.15}] $H                     ;# BLN
if {[acc 2]} {
    r m2 [expr {$cc(2)-0.15}] 0 [expr {$cc(2)+0.15}] [n 0.72]           ;# BLN jumper
    r m2 [expr {$cc(2)-0.15}] [n 0.42] [expr {$cc(4)+0.15}] [n 0.72]
}
if {[acc 3]} {
    r m2 [expr {$cc(3)-0.185}] 0 [expr {$cc(3)+0.185}] [n -0.225]       ;# BL jumper
    r via2 [expr {$cc(3)-0.14}] [n -0.505] [expr {$cc(3)+0.14}] [n -0.225]
    r via2 [expr {$cc(1)-0.14}] [n -0.505] [expr {$cc(1)+0.14}] [n -0.225]
    r m3 [expr {$cc(1)-0.165}] 0 [expr {$cc(3)+0.165}] [n -0.2]
}

# ---- replica variant (blocks/control/mag/qccm12t_rep.tcl sets REPTIE 1): I2 and I4 tied to
# VDD in li1 (I2 bus bridged to the I2-column VDD pad, I4 bus raised to the I4-column VDD pad),
# so I1 = I3 = 0 for good and the cell reads a 0 onto BL; everything else is the cell itself.
if {[info exists REPTIE] && $REPTIE} {
    r li $br(2) [p 0.265] [expr {$cc(2)-0.085}] [p 0.595]
    r li $bl(4) [p 0.0] $br(4) [p 0.595]
    r li [expr {$cc(4)+0.085}] [p 0.265] $bl(4) [p 0.595]
}

# ---------------------------------------------------------------- labels
lab WL  m1 0.05 [n -0.1] 0.25 [n 0.08] 1 signal input
lab BL  m2 [expr {$cc(1)-0.1}] [expr {$H-0.3}] [expr {$cc(1)+0.1}] [expr {$H-0.1}] 2 signal inout
lab BLN m2 [expr {$cc(4)-0.1}] [expr {$H-0.3}] [expr {$cc(4)+0.1}] [expr {$H-0.1}] 3 signal inout
lab VDD m1 0.05 [p 0.37] 0.25 [p 0.55] 4 power inout
lab VSS m1 0.05 [n 0.43] 0.25 [n 0.61] 5 ground inout
lab I1 li $bl(1) [n 1.15] $br(1) [n 1.25]
# (the replica has no I2 / I4 node of its own: they are VDD)
set rep [expr {[info exists REPTIE] && $REPTIE}]
if {!$rep} { lab I2 li $bl(2) [n 1.15] $br(2) [n 1.25] }
lab I3 li $bl(3) [n 1.15] $br(3) [n 1.25]
if {!$rep} { lab I4 li $bl(4) [n 1.15] $br(4) [n 1.25] }

# ---------------------------------------------------------------- finish
property FIXED_BBOX [format "0 0 %d %d" [expr {round($W*200)}] [expr {round($H*200)}]]
select top cell
puts "CELLSIZE [format %.3f $W] [format %.3f $H]"
save $CELL
quit -noprompt
