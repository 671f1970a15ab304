# fetprocs.tcl -- drawing helpers shared by the column periphery layouts (colpath.tcl,
# senseamp.tcl).  Units um; every coordinate is kept on the 0.005 um grid.
#
# Device style: horizontal diffusion strip, vertical gate fingers.  W runs along y, the
# source/drain contact columns sit at x = c0 + k*pitch (k = 0..nf), gate k at the midpoint
# of columns k and k+1.  Each column gets a licon stack and a li1 strap the full height of
# the diffusion; what a column connects to is drawn by the caller (li1 to a supply rail,
# or an mcon/via stack).  Gates are extended by the caller to a poly pad (gpad).
# pitch >= L + 0.17 + 2*0.055 (licon.11 contact-to-gate); the end columns leave a
# 0.125 um diffusion margin (licon.5 enclosure 0.04, diffusion past gate >= 0.25).

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc g5 {v} { return [expr {round($v*200.0)/200.0}] }

# port label on existing paint
proc pin {name layer x1 y1 x2 y2 port use dir} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.08 0 0 0 c $layer
    port make $port
    port use $use
    port class $dir
}

# fet: name, type n|p, first column x, diffusion bottom, W, L, nf, column pitch
# records ::col($name) (column x list), ::gx($name) (gate x list), ::yb/::yt($name)
proc fet {name type c0 yb W L nf pitch} {
    set yt [g5 [expr {$yb + $W}]]
    set cn [expr {$c0 + $nf*$pitch}]
    if {$type eq "n"} { set d ndiff; set dc ndc } else { set d pdiff; set dc pdc }
    r $d [expr {$c0-0.125}] $yb [expr {$cn+0.125}] $yt
    set n [expr {int(($W - 0.29)/0.34 + 1e-6) + 1}]
    set span [expr {$n*0.34 - 0.17}]
    set y0 [g5 [expr {$yb + ($W-$span)/2.0}]]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set c [g5 [expr {$c0 + $k*$pitch}]]
        lappend cols $c
        for {set i 0} {$i < $n} {incr i} {
            set y [expr {$y0 + $i*0.34}]
            r $dc [expr {$c-0.085}] $y [expr {$c+0.085}] [expr {$y+0.17}]
        }
        # li1 strap; li.5: 0.08 past the end licons
        r li [expr {$c-0.085}] [expr {min($yb, $y0-0.08)}] [expr {$c+0.085}] \
            [expr {max($yt, $y0+$span+0.08)}]
    }
    set gxs {}
    for {set k 0} {$k < $nf} {incr k} {
        set g [g5 [expr {$c0 + ($k+0.5)*$pitch}]]
        lappend gxs $g
        r poly [expr {$g-$L/2.0}] [expr {$yb-0.13}] [expr {$g+$L/2.0}] [expr {$yt+0.13}]
    }
    set ::col($name) $cols
    set ::gx($name) $gxs
    set ::yb($name) $yb
    set ::yt($name) $yt
    set ::L($name) $L
}
proc colx {name k} { return [lindex $::col($name) $k] }
proc gatex {name k} { return [lindex $::gx($name) $k] }

# poly from gate k of a device to height y (up or down) and a contacted pad centred at y:
# poly 0.27 x 0.33 (licon.8 enclosure 0.05 / 0.08), li1 0.17 x 0.33, mcon + metal1 pad
proc gate_to {name k y {m1 1}} {
    set g [gatex $name $k]
    set L $::L($name)
    if {$y > $::yt($name)} {
        r poly [expr {$g-$L/2.0}] $::yt($name) [expr {$g+$L/2.0}] $y
    } else {
        r poly [expr {$g-$L/2.0}] $y [expr {$g+$L/2.0}] $::yb($name)
    }
    gpad $g $y $m1
}
proc gpad {x y {m1 1}} {
    r poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    r pc   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r li   [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    if {$m1} { mc $x $y }
}
# mcon on li1 with a metal1 pad 0.23 x 0.29 (ct.4 / m1.5 enclosure 0.03 / 0.06)
proc mc {x y} {
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r m1   [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
# via1 (Magic contact incl. surround) with 0.32 um metal1 and metal2 pads
proc v1 {x y} {
    r m1   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m2   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# li1 -> metal2 stack on a contact column
proc v12 {x y} { mc $x $y; v1 $x $y }
# horizontal metal1 wire 0.32 high centred at y; vertical metal2 wire 0.30 wide centred at x
proc h1 {x1 x2 y} { r m1 [expr {min($x1,$x2)-0.16}] [expr {$y-0.16}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.16}] }
proc v2 {x y1 y2} { r m2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }
# li1 strap of column k of a device continued to height y (a supply rail), mcon there
# (mcon 0: no mcon, the strap joins the tap's li1 strip, which has its own)
proc sd_to {name k y {mcon 1}} {
    set c [colx $name $k]
    r li [expr {$c-0.085}] [expr {min($y-0.085, $::yb($name))}] [expr {$c+0.085}] [expr {max($y+0.085, $::yt($name))}]
    if {$mcon} {
        r mcon [expr {$c-0.085}] [expr {$y-0.085}] [expr {$c+0.085}] [expr {$y+0.085}]
        lappend ::sdx($y) $c
    }
}
# substrate / well tap strip from x1 to x2 centred at y (0.41 high, licon every 0.5 um, li1 over it,
# mcon to the rail above each licon except next to a strap mcon drawn by sd_to: mcon.2)
proc tap {type x1 x2 y} {
    if {$type eq "p"} { set d psd; set dc psc } else { set d nsd; set dc nsc }
    r $d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    r li $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    for {set x [expr {$x1+0.12}]} {$x+0.17 <= $x2-0.12+1e-6} {set x [expr {$x+0.5}]} {
        r $dc $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}]
        set free 1
        if {[info exists ::sdx($y)]} {
            foreach c $::sdx($y) { if {abs($x+0.085-$c) < 0.36} { set free 0 } }
        }
        if {$free} { r mcon $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}] }
    }
}

# name label (no port) on existing paint: internal nets keep their schematic names in the
# extracted netlists (PEX reports their capacitance by name)
proc netlab {name layer x y} {
    box [format %.3fum [expr {$x-0.05}]] [format %.3fum [expr {$y-0.05}]] \
        [format %.3fum [expr {$x+0.05}]] [format %.3fum [expr {$y+0.05}]]
    label $name FreeSans 0.08 0 0 0 c $layer
}
