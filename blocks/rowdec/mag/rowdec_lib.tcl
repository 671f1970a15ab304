# rowdec_lib.tcl -- drawing procedures for the row decoder layouts (rowdec, rowdec_pre,
# rowdec_drv).  Sourced by rowdec.tcl, rowdec_pre.tcl and rowdec_drv.tcl.  Units um, every
# coordinate on the 0.005 um grid.
#
# The decoder is built from "slices": one slice is one array row high (H = 3.485 um, the QCCM12T
# cell height) and holds a gate (NAND-k, or an inverter for k = 1) followed, optionally, by an
# inverting output stage.  Slices are stacked exactly like the array rows (row r at
# y = 3.485 r + 0.30 floor(r/2), odd rows mirrored top-bottom), so a slice's output leaves on
# metal1 at the height of the array's word-line strap (0.43-0.66 um from the slice's y=0 edge).
#
# Slice, x from its left edge (all gates horizontal poly, W along x, L along y):
#   gate pads (one poly contact + metal1 stub per input, stub to x = 0: the input pins)
#   | stage-1 nfets (series stack, VSS at the bottom row, output at the top row)
#   | 0.70 n-p gap | stage-1 pfets (parallel, rows alternate VDD / output; top row = output,
#   shared in li1 with the nfets' top row) | output strap (li1) | poly comb joining the stage-2
#   gates (one poly contact, li1 to the strap) | stage-2 pfet fingers | 0.70 gap |
#   stage-2 nfet fingers | VSS li1 strap + via to the VSS metal2 strap.
# y: p-tap strip (psd 0..0.41) at the y=0 edge, diffusion rows from Y0 = 0.825, n-tap strip
#   (nsd 3.075..3.485) at the top edge, so two slices mirrored about their top edge share the
#   n-well and n-tap (as the array's row pairs share theirs), and a bottom edge faces the 0.30
#   row-pair gap.
# Supplies: VDD metal2 strap over the stage-1 pfets (x = centre of the stage-1 p diffusion),
#   VSS metal2 strap right of the stage-2 nfets; both run the full slice height so stacked
#   slices join them.  Only li1, metal1, metal2 are used.

proc g5 {v} { return [expr {round($v*200.0)/200.0}] }

# transform of the slice being drawn: offset and top-bottom mirror about the slice (height HS)
set ::OX 0.0
set ::OY 0.0
set ::MY 0
set ::HS 3.485
proc xf {x} { return [expr {$::OX + $x}] }
proc yf {y} { if {$::MY} { return [expr {$::OY + $::HS - $y}] } else { return [expr {$::OY + $y}] } }

proc r {layer x1 y1 x2 y2} {
    set X1 [xf [expr {min($x1,$x2)}]]; set X2 [xf [expr {max($x1,$x2)}]]
    set Ya [yf $y1]; set Yb [yf $y2]
    set Y1 [expr {min($Ya,$Yb)}]; set Y2 [expr {max($Ya,$Yb)}]
    box [format %.3fum [g5 $X1]] [format %.3fum [g5 $Y1]] [format %.3fum [g5 $X2]] [format %.3fum [g5 $Y2]]
    paint $layer
}
# port label on existing paint (slice coordinates)
proc pin {name layer x1 y1 x2 y2 port use dir} {
    set X1 [xf [expr {min($x1,$x2)}]]; set X2 [xf [expr {max($x1,$x2)}]]
    set Ya [yf $y1]; set Yb [yf $y2]
    set Y1 [expr {min($Ya,$Yb)}]; set Y2 [expr {max($Ya,$Yb)}]
    box [format %.3fum [g5 $X1]] [format %.3fum [g5 $Y1]] [format %.3fum [g5 $X2]] [format %.3fum [g5 $Y2]]
    label $name FreeSans 0.08 0 0 0 c $layer
    port make $port
    port use $use
    port class $dir
}

# mcon with a metal1 pad (0.29 x 0.23: enclosure 0.06 along x, 0.03 along y)
proc mc {x y} {
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r m1   [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# via1 (Magic contact incl. surround) with 0.32 um square metal1 and metal2 pads
proc v1 {x y} {
    r m1   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m2   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# licon row across a horizontal diffusion of width W at height y (0.17 contacts at 0.34 pitch,
# centred) with its li1 strap; returns {li_x1 li_x2}
proc crow {dc x0 W y} {
    set n [expr {int(($W - 0.29)/0.34 + 1e-6) + 1}]
    set span [expr {$n*0.34 - 0.17}]
    set c0 [g5 [expr {$x0 + ($W-$span)/2.0}]]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$c0 + $i*0.34}]
        r $dc $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}]
    }
    # li.5: 0.08 past the end contacts
    set l1 [expr {min($x0, $c0-0.08)}]
    set l2 [expr {max($x0+$W, $c0+$span+0.08)}]
    r li $l1 [expr {$y-0.085}] $l2 [expr {$y+0.085}]
    return [list $l1 $l2]
}
# tap strip (psd/nsd) from x1 to x2 between y1 and y2 = y1+0.41: licons every 0.5, li1 over them
proc tapstrip {type x1 x2 y1} {
    if {$type eq "p"} { set d psd; set dc psc } else { set d nsd; set dc nsc }
    set yc [expr {$y1 + 0.205}]
    r $d $x1 $y1 $x2 [expr {$y1+0.41}]
    r li $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
    for {set x [expr {$x1+0.12}]} {$x+0.17 <= $x2-0.12+1e-6} {set x [expr {$x+0.5}]} {
        r $dc $x [expr {$yc-0.085}] [expr {$x+0.17}] [expr {$yc+0.085}]
    }
}

set ::Y0 0.825     ;# first diffusion row (0.27 above the p-tap strip)
set ::P1 0.50      ;# stage-1 row pitch (gate pads of neighbouring inputs: poly 0.21 apart)
set ::P2 0.46      ;# stage-2 row pitch (contact-to-gate 0.07)
set ::XP 0.45      ;# gate pad column
set ::YVSS [expr {0.825 + 0.92}]   ;# VSS via on the VSS strap (clear of the output metal1)
set ::YOUT1 2.60   ;# inverter slice: output li1/metal1 route back to the left

# slice: k inputs (stage 1), n1x Wn1 p1x Wp1 (stage-1 diffusions), nf2 Wp2 Wn2 (stage-2 fingers;
# nf2 = 0: none), xs (x of the VSS strap; "" = 0.335 right of the stage-2 nfets), edge (right
# edge, the output metal1 runs to it).  Returns a dict of x positions and pin heights.
proc slice {k n1x Wn1 p1x Wp1 nf2 Wp2 Wn2 {xs ""} {edge ""}} {
    set Y0 $::Y0; set P1 $::P1; set P2 $::P2; set xp $::XP
    set n1r [expr {$n1x + $Wn1}]
    set p1r [expr {$p1x + $Wp1}]
    set pv1 [g5 [expr {$p1x + $Wp1/2.0}]]
    set S [expr {$p1r + 0.25}]
    set res [dict create pv1 $pv1]
    # ---- stage 1: diffusions, gates, pads
    set ytop1 [expr {$Y0 + $k*$P1}]
    r ndiff $n1x [expr {$Y0-0.125}] $n1r [expr {$ytop1+0.125}]
    r pdiff $p1x [expr {$Y0-0.125}] $p1r [expr {$ytop1+0.125}]
    set gys {}
    for {set i 0} {$i < $k} {incr i} {
        set gy [expr {$Y0 + 0.25 + $i*$P1}]
        lappend gys $gy
        r poly [expr {$xp-0.165}] [expr {$gy-0.075}] [expr {$p1r+0.13}] [expr {$gy+0.075}]
        r poly [expr {$xp-0.165}] [expr {$gy-0.135}] [expr {$xp+0.165}] [expr {$gy+0.135}]
        r pc   [expr {$xp-0.085}] [expr {$gy-0.085}] [expr {$xp+0.085}] [expr {$gy+0.085}]
        r li   [expr {$xp-0.165}] [expr {$gy-0.085}] [expr {$xp+0.165}] [expr {$gy+0.085}]
        mc $xp $gy
        r m1 0 [expr {$gy-0.115}] $xp [expr {$gy+0.115}]
    }
    dict set res gy $gys
    # n rows: VSS at row 0 (li1 down to the p-tap strip), output at row k
    crow ndc $n1x $Wn1 $Y0
    set n1c [g5 [expr {$n1x + $Wn1/2.0}]]
    r li [expr {$n1c-0.085}] 0.12 [expr {$n1c+0.085}] $Y0
    crow ndc $n1x $Wn1 $ytop1
    # p rows: output where (k - j) is even, else VDD
    set outy {}
    set vddy {}
    for {set j 0} {$j <= $k} {incr j} {
        set y [expr {$Y0 + $j*$P1}]
        crow pdc $p1x $Wp1 $y
        if {($k - $j) % 2 == 0} {
            lappend outy $y
            r li $p1x [expr {$y-0.085}] [expr {$S+0.17}] [expr {$y+0.085}]
        } else {
            lappend vddy $y
            mc $pv1 $y
        }
    }
    # top row: the nfet output joins the pfet output across the n-p gap
    r li $n1x [expr {$ytop1-0.085}] $p1x [expr {$ytop1+0.085}]
    # VDD: metal1 over the stage-1 pfets, via1 to the VDD metal2 strap at (pv1, Y0)
    set vlo [expr {min($Y0, [lindex $vddy 0])}]
    set vhi [lindex $vddy end]
    if {$nf2 == 0} { set vhi $::HS }
    r m1 [expr {$pv1-0.145}] [expr {$vlo-0.115}] [expr {$pv1+0.145}] [expr {min($::HS, $vhi+0.115)}]
    v1 $pv1 $Y0
    # ---- output strap (li1) and stage 2
    set slo [lindex $outy 0]
    set shi [lindex $outy end]
    if {$nf2 == 0} {
        # inverter slice: output back to the left on li1 at YOUT1, metal1 stub to x = 0
        set shi $::YOUT1
        r li $xp [expr {$::YOUT1-0.085}] [expr {$S+0.17}] [expr {$::YOUT1+0.085}]
        mc $xp $::YOUT1
        r m1 0 [expr {$::YOUT1-0.115}] $xp [expr {$::YOUT1+0.115}]
        r li $S [expr {$slo-0.085}] [expr {$S+0.17}] [expr {$shi+0.085}]
        if {$xs eq ""} { error "inverter slice needs xs" }
        set p2r $p1r
        set xsegb [expr {$xs - 0.6}]
        set n2x ""
    } else {
        set C [expr {$S + 0.25}]
        set p2x [expr {$C + 0.50}]
        set p2r [expr {$p2x + $Wp2}]
        set n2x [expr {$p2r + 0.70}]
        set n2r [expr {$n2x + $Wn2}]
        if {$xs eq ""} { set xs [expr {$n2r + 0.335}] }
        set pv2 [g5 [expr {$p2x + $Wp2/2.0}]]
        set g2 [g5 [expr {$p2r + 0.35}]]
        set ytop2 [expr {$Y0 + $nf2*$P2}]
        r pdiff $p2x [expr {$Y0-0.125}] $p2r [expr {$ytop2+0.125}]
        r ndiff $n2x [expr {$Y0-0.125}] $n2r [expr {$ytop2+0.125}]
        set g2ys {}
        for {set i 0} {$i < $nf2} {incr i} {
            set gy [expr {$Y0 + 0.23 + $i*$P2}]
            lappend g2ys $gy
            r poly $C [expr {$gy-0.075}] [expr {$n2r+0.13}] [expr {$gy+0.075}]
        }
        if {$nf2 == 1} {
            set ypc [lindex $g2ys 0]
            r poly $C [expr {$ypc-0.165}] [expr {$C+0.30}] [expr {$ypc+0.165}]
        } else {
            set ypc [expr {$Y0 + ($nf2/2)*$P2}]
            r poly $C [expr {[lindex $g2ys 0]-0.075}] [expr {$C+0.30}] [expr {[lindex $g2ys end]+0.075}]
        }
        r pc [expr {$C+0.065}] [expr {$ypc-0.085}] [expr {$C+0.235}] [expr {$ypc+0.085}]
        r li $S [expr {$ypc-0.085}] [expr {$C+0.315}] [expr {$ypc+0.085}]
        set shi [expr {max($shi, $ypc)}]
        set slo [expr {min($slo, $ypc)}]
        r li $S [expr {$slo-0.085}] [expr {$S+0.17}] [expr {$shi+0.085}]
        # stage-2 rows: even = supply, odd = output
        set wly {}
        for {set j 0} {$j <= $nf2} {incr j} {
            set y [expr {$Y0 + $j*$P2}]
            crow pdc $p2x $Wp2 $y
            crow ndc $n2x $Wn2 $y
            if {$j % 2} {
                lappend wly $y
                r li $p2x [expr {$y-0.085}] $n2r [expr {$y+0.085}]
                mc $g2 $y
            } else {
                mc $pv2 $y
                r li $n2x [expr {$y-0.085}] [expr {$xs+0.085}] [expr {$y+0.085}]
            }
        }
        # VDD: metal1 over the stage-2 pfets up to the n-tap, joined to the stage-1 VDD at Y0
        r m1 [expr {$pv2-0.145}] [expr {$Y0-0.115}] [expr {$pv2+0.145}] $::HS
        r m1 $pv1 [expr {$Y0-0.115}] $pv2 [expr {$Y0+0.115}]
        # output: metal1 in the p-n gap down to the word-line height, then to the right edge
        if {$edge eq ""} { set edge [expr {$xs + 0.5}] }
        r m1 [expr {$g2-0.145}] 0.43 [expr {$g2+0.145}] [expr {[lindex $wly end]+0.115}]
        r m1 [expr {$g2-0.145}] 0.43 $edge 0.66
        set xsegb $n2x
        dict set res pv2 $pv2
        dict set res g2 $g2
    }
    # ---- VSS strap (li1) with via to the VSS metal2 strap
    set vtop [expr {max($::YVSS, $Y0 + $nf2*$P2) + 0.085}]
    r li [expr {$xs-0.085}] 0.12 [expr {$xs+0.085}] $vtop
    r mcon [expr {$xs-0.085}] [expr {$::YVSS-0.085}] [expr {$xs+0.085}] [expr {$::YVSS+0.085}]
    v1 $xs $::YVSS
    # ---- taps and well
    tapstrip p 0.25 $n1r 0.0
    tapstrip p $xsegb [expr {$xs+0.30}] 0.0
    r li $n1r 0.12 $xsegb 0.29
    tapstrip n $p1x $p2r [expr {$::HS-0.41}]
    if {$nf2 == 0} {
        r mcon [expr {$pv1-0.085}] [expr {$::HS-0.205-0.085}] [expr {$pv1+0.085}] [expr {$::HS-0.205+0.085}]
    } else {
        r mcon [expr {$pv2-0.085}] [expr {$::HS-0.205-0.085}] [expr {$pv2+0.085}] [expr {$::HS-0.205+0.085}]
    }
    r nwell [expr {$p1x-0.18}] [expr {$Y0-0.125-0.18}] [expr {$p2r+0.18}] [expr {$::HS+0.18}]
    dict set res xs $xs
    if {$edge eq ""} { set edge [expr {$xs + 0.5}] }
    dict set res edge $edge
    return $res
}

# ---------------------------------------------------------------- rowdec_drv
# NAND3 (PB at the VSS end, PA, EN next to the output) -> WLB -> WL driver (4 fingers:
# p 4 x 1.5 = 6.0 um, n 4 x 0.75 = 3.0 um; netgen adds parallel fingers).
set ::DRV_W 8.80
proc draw_drv {} {
    cellname create rowdec_drv
    load rowdec_drv
    set ::OX 0.0; set ::OY 0.0; set ::MY 0
    set s [slice 3 0.80 1.50 3.00 1.00 4 1.50 0.75 "" $::DRV_W]
    set gy [dict get $s gy]
    set pv1 [dict get $s pv1]
    set xs [dict get $s xs]
    pin PA m1 0 [expr {[lindex $gy 1]-0.115}] 0.2 [expr {[lindex $gy 1]+0.115}] 1 signal input
    pin PB m1 0 [expr {[lindex $gy 0]-0.115}] 0.2 [expr {[lindex $gy 0]+0.115}] 2 signal input
    pin EN m1 0 [expr {[lindex $gy 2]-0.115}] 0.2 [expr {[lindex $gy 2]+0.115}] 3 signal input
    pin WL m1 [expr {$::DRV_W-0.2}] 0.43 $::DRV_W 0.66 4 signal output
    # supply straps: full slice height on metal2
    r m2 [expr {$pv1-0.15}] 0 [expr {$pv1+0.15}] $::HS
    r m2 [expr {$xs-0.15}] 0 [expr {$xs+0.15}] $::HS
    pin VDD m2 [expr {$pv1-0.15}] 1.5 [expr {$pv1+0.15}] 1.7 5 power inout
    pin VSS m2 [expr {$xs-0.15}] 1.1 [expr {$xs+0.15}] 1.3 6 ground inout
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($::DRV_W*200)}] [expr {round($::HS*200)}]]
    set ::DRV_PV1 $pv1
    set ::DRV_XS $xs
    set ::DRV_GY $gy
    select top cell
    save rowdec_drv
}

# ---------------------------------------------------------------- rowdec_pre
# Six slices stacked like array rows 0..5: A0 -> A0B, A1 -> A1B inverters, then P0..P3 =
# buffered NAND2 of (A0 or A0B, A1 or A1B).  Input lines A0 A1 A0B A1B: metal2, full height,
# left of the slices; the NAND gate next to the output takes the A0 signal (as the schematic).
set ::PRE_OX 2.40
set ::PRE_LINES {A0 0.40 A1 0.90 A0B 1.40 A1B 1.90}
set ::PRE_W [expr {2.40 + 8.875}]
proc rowy0 {rr} { return [expr {$rr*3.485 + ($rr/2)*0.30}] }
proc draw_pre {} {
    cellname create rowdec_pre
    load rowdec_pre
    array set L $::PRE_LINES
    set xs 8.375
    set edge 8.875
    # slice j: {k inputs_bottom_to_top output}
    set spec {
        0 {1 {A0} A0B}
        1 {1 {A1} A1B}
        2 {2 {A1B A0B} P0}
        3 {2 {A1B A0} P1}
        4 {2 {A1 A0B} P2}
        5 {2 {A1 A0} P3}
    }
    set port 3
    foreach {j sp} $spec {
        lassign $sp k ins out
        set ::OX $::PRE_OX; set ::OY [rowy0 $j]; set ::MY [expr {$j % 2}]
        if {$k == 1} {
            set s [slice 1 0.80 0.42 2.50 0.84 0 0 0 $xs $edge]
        } else {
            set s [slice 2 0.80 1.00 2.50 0.84 1 2.00 1.00 $xs $edge]
        }
        set gy [dict get $s gy]
        # inputs: metal1 from the pad stub left to the input line, via1 there
        set ::OX 0.0
        foreach g $gy net $ins {
            r m1 [expr {$L($net)-0.16}] [expr {$g-0.115}] $::PRE_OX [expr {$g+0.115}]
            v1 $L($net) $g
        }
        if {$k == 1} {
            r m1 [expr {$L($out)-0.16}] [expr {$::YOUT1-0.115}] $::PRE_OX [expr {$::YOUT1+0.115}]
            v1 $L($out) $::YOUT1
        } else {
            set ::OX $::PRE_OX
            pin $out m1 [expr {$edge-0.2}] 0.43 $edge 0.66 $port signal output
            incr port
        }
        set pv1 [dict get $s pv1]
    }
    set ::OX 0.0; set ::OY 0.0; set ::MY 0
    set top [expr {[rowy0 5] + 3.485}]
    foreach {net x} $::PRE_LINES {
        r m2 [expr {$x-0.15}] 0 [expr {$x+0.15}] $top
    }
    set xv [expr {$::PRE_OX + $pv1}]
    set xg [expr {$::PRE_OX + $xs}]
    r m2 [expr {$xv-0.15}] 0 [expr {$xv+0.15}] $top
    r m2 [expr {$xg-0.15}] 0 [expr {$xg+0.15}] $top
    pin A0 m2 [expr {$L(A0)-0.15}] 0 [expr {$L(A0)+0.15}] 0.3 1 signal input
    pin A1 m2 [expr {$L(A1)-0.15}] 0 [expr {$L(A1)+0.15}] 0.3 2 signal input
    pin VDD m2 [expr {$xv-0.15}] 0 [expr {$xv+0.15}] 0.3 7 power inout
    pin VSS m2 [expr {$xg-0.15}] 0 [expr {$xg+0.15}] 0.3 8 ground inout
    set ::PRE_PV1 $xv
    set ::PRE_XS $xg
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($::PRE_W*200)}] [expr {round($top*200)}]]
    select top cell
    save rowdec_pre
}
