# sram6t.tcl -- Magic (sky130A, logic rules) drawing script for the project's own 6T peer.
# Source of cells/sram6t/mag/sram6t.mag.  Regenerate with
#   cd cells/sram6t/mag && timeout 120 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sram6t.tcl
# (or: python -m plaquad.flow.layout_flow draw sram6t)
#
# Floor plan (strip style, description in cells/sram6t/README.md):
#   * one horizontal n strip  BL |PG1| Q |PD1| VSS |PD2| QB |PG2| BLN  and one p strip
#     Q |PU1| VDD |PU2| QB above it; each inverter gate is one vertical poly through both.
#   * word-line poly runs straight across the cell under the n strip (access gates drop into
#     it), strapped by metal1; gate contacts of the two inverters sit in the n-p spacing,
#     cross-coupled by two metal1 tracks (Q over the band, QB over the n strip).
#   * p-tap strip + VSS rail at the bottom edge, n-tap strip + VDD rail at the top edge,
#     both shared with the cell mirrored in Y; BL/BLN metal2 at the left/right edges.
drc off
snap internal
cellname rename (UNNAMED) sram6t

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

# ---------------------------------------------------------------- x grid
set xL  0.135
set c0  [expr {$xL + 0.125}]     ;# BL contact
set g01 [expr {$c0 + 0.215}]     ;# PG1
set c1  [expr {$g01 + 0.24}]     ;# Q
set g12 [expr {$c1 + 0.235}]     ;# PD1/PU1 (gate QB)
set c2  [expr {$g12 + 0.37}]     ;# VSS / VDD
set g23 [expr {$c2 + 0.37}]      ;# PD2/PU2 (gate Q)
set c3  [expr {$g23 + 0.235}]    ;# QB
set g34 [expr {$c3 + 0.24}]      ;# PG2
set c4  [expr {$g34 + 0.215}]    ;# BLN contact
set xR  [expr {$c4 + 0.125}]
set W   [expr {$xR + 0.135}]
# ---------------------------------------------------------------- y grid
set yn0 0.96 ; set yn1 1.61 ; set ya1 1.38      ;# n strip (PD part / access part top)
set yp0 2.205; set yp1 2.625                    ;# p strip
set H   3.195
set L   1.885                                   ;# gate contacts, Q track
set Lq  1.515                                   ;# QB track

# ---- diffusion ----------------------------------------------------------------
r ndiff $xL $yn0 [expr {$c1+0.085}] $ya1
r ndiff [expr {$g12-0.325}] $yn0 [expr {$g23+0.325}] $yn1
r ndiff [expr {$c3-0.085}] $yn0 $xR $ya1
r pdiff [expr {$c1-0.145}] $yp0 [expr {$c3+0.145}] $yp1
r psd 0 0 $W 0.30
r nsd 0.18 2.895 [expr {$W-0.18}] $H
r nwell 0 2.025 $W [expr {$H + 0.18}]

# ---- contacts -----------------------------------------------------------------
foreach x [list $c1 $c2 $c3] { r ndc [expr {$x-0.085}] 1.0 [expr {$x+0.085}] 1.17 }
foreach x [list $c0 $c4]     { r ndc [expr {$x-0.085}] 1.085 [expr {$x+0.085}] 1.255 }
foreach x [list $c1 $c2 $c3] { r pdc [expr {$x-0.085}] 2.30 [expr {$x+0.085}] 2.47 }
r psc [expr {$c2-0.085}] 0.085 [expr {$c2+0.085}] 0.255
r nsc [expr {$c2-0.085}] 2.94 [expr {$c2+0.085}] 3.11

# ---- poly ---------------------------------------------------------------------
r poly 0 0.47 $W 0.62                                                   ;# WL
foreach x [list $g01 $g34] { r poly [expr {$x-0.075}] 0.47 [expr {$x+0.075}] [expr {$ya1+0.13}] }
foreach x [list $g12 $g23] { r poly [expr {$x-0.075}] [expr {$yn0-0.13}] [expr {$x+0.075}] [expr {$yp1+0.13}] }
r poly [expr {$g01-0.135}] 0.455 [expr {$g01+0.135}] 0.785              ;# WL contact
r pc   [expr {$g01-0.085}] 0.535 [expr {$g01+0.085}] 0.705
set xa [expr {$g12+0.13}] ; set xb [expr {$g23-0.13}]
r poly [expr {$xa-0.135}] [expr {$L-0.165}] [expr {$xa+0.135}] [expr {$L+0.165}]
r pc   [expr {$xa-0.085}] [expr {$L-0.085}] [expr {$xa+0.085}] [expr {$L+0.085}]
r poly [expr {$xb-0.135}] [expr {$L-0.165}] [expr {$xb+0.135}] [expr {$L+0.165}]
r pc   [expr {$xb-0.085}] [expr {$L-0.085}] [expr {$xb+0.085}] [expr {$L+0.085}]

# ---- local interconnect -------------------------------------------------------
r li [expr {$c1-0.085}] 0.92 [expr {$c1+0.085}] 2.55                    ;# Q
r li [expr {$c3-0.085}] 0.92 [expr {$c3+0.085}] 2.55                    ;# QB
r li [expr {$c2-0.085}] 0.085 [expr {$c2+0.085}] 1.25                   ;# VSS + p-tap
r li [expr {$c2-0.165}] 0.085 [expr {$c2+0.165}] 0.255
r li [expr {$c2-0.085}] 2.22 [expr {$c2+0.085}] 3.11                    ;# VDD + n-tap
r li [expr {$c2-0.165}] 2.94 [expr {$c2+0.165}] 3.11
foreach x [list $c0 $c4] { r li [expr {$x-0.17}] 1.085 [expr {$x+0.17}] 1.255 }
r li [expr {$g01-0.165}] 0.535 [expr {$g01+0.165}] 0.705                ;# WL contact
r li [expr {$xa-0.085}] [expr {$Lq-0.085}] [expr {$xa+0.085}] [expr {$L+0.165}] ;# gate QB
r li [expr {$xb-0.085}] [expr {$L-0.165}] [expr {$xb+0.085}] [expr {$L+0.165}]  ;# gate Q

# ---- mcon / metal1 ------------------------------------------------------------
r mcon [expr {$c2-0.085}] 0.105 [expr {$c2+0.085}] 0.275
r m1 0 0 $W 0.315                                                       ;# VSS rail
r mcon [expr {$g01-0.085}] 0.535 [expr {$g01+0.085}] 0.705
r m1 0 0.505 $W 0.735                                                   ;# WL strap
r mcon [expr {$c2-0.085}] 2.92 [expr {$c2+0.085}] 3.09
r m1 0 2.88 $W $H                                                       ;# VDD rail
foreach x [list $c0 $c4] {
    r mcon [expr {$x-0.085}] 1.085 [expr {$x+0.085}] 1.255
    r m1 [expr {$x-0.16}] 1.04 [expr {$x+0.16}] 1.30
    r via1 [expr {$x-0.13}] 1.04 [expr {$x+0.13}] 1.30
    r m2 [expr {$x-0.15}] 0 [expr {$x+0.15}] $H
}
# Q track: Q (c1) -> gate of PD2/PU2
r mcon [expr {$c1-0.085}] [expr {$L-0.085}] [expr {$c1+0.085}] [expr {$L+0.085}]
r mcon [expr {$xb-0.085}] [expr {$L-0.085}] [expr {$xb+0.085}] [expr {$L+0.085}]
r m1 [expr {$c1-0.145}] [expr {$L-0.115}] [expr {$xb+0.145}] [expr {$L+0.115}]
# QB track: QB (c3) -> gate of PD1/PU1
r mcon [expr {$c3-0.085}] [expr {$Lq-0.085}] [expr {$c3+0.085}] [expr {$Lq+0.085}]
r mcon [expr {$xa-0.085}] [expr {$Lq-0.085}] [expr {$xa+0.085}] [expr {$Lq+0.085}]
r m1 [expr {$xa-0.145}] [expr {$Lq-0.115}] [expr {$c3+0.145}] [expr {$Lq+0.115}]

# ---------------------------------------------------------------- labels
lab WL  m1 [expr {$W/2-0.1}] 0.535 [expr {$W/2+0.1}] 0.705 1 signal input
lab BL  m2 [expr {$c0-0.1}] [expr {$H-0.3}] [expr {$c0+0.1}] [expr {$H-0.1}] 2 signal inout
lab BLN m2 [expr {$c4-0.1}] [expr {$H-0.3}] [expr {$c4+0.1}] [expr {$H-0.1}] 3 signal inout
lab VDD m1 [expr {$W/2-0.1}] 2.95 [expr {$W/2+0.1}] 3.12 4 power inout
lab VSS m1 [expr {$W/2-0.1}] 0.08 [expr {$W/2+0.1}] 0.23 5 ground inout
lab Q  li [expr {$c1-0.085}] 2.0 [expr {$c1+0.085}] 2.1
lab QB li [expr {$c3-0.085}] 2.0 [expr {$c3+0.085}] 2.1

property FIXED_BBOX [format "0 0 %d %d" [expr {round($W*200)}] [expr {round($H*200)}]]
select top cell
puts "CELLSIZE [format %.3f $W] [format %.3f $H]"
save sram6t
quit -noprompt
