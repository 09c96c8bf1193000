# ============================================================================
# emmlna_stage2.tcl    layout of the current-reuse second stage
# ============================================================================
# Run by make from build/layout. All values are in um, with x = 0 on the left
# edge of the coupling MIMs and y = 0 on the seam between them.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# left column   Cc2p over Cc2n, bottom plates joined along the seam (IN2)
# channel       Rls, the VDD strap and M3 above the seam, Rf2 on it, M4, the
#               VSS strap and Rb4 below, Cb2a at the bottom, Mls and the
#               VSS riser at the right
# right column  Cf2 above the seam, Cb2b below it

set mim_gap         1.2      ;# keeps 1.34 between a capm and a foreign metal3 plate
set seam            1.2
set mim_width       26.86    ;# generated cell of a 25 um wide MIM
set channel_x       [expr {$mim_width + $mim_gap}]
set right_x         61.0
set cb2a_top        -12.8

# device sizes, as in spice/emmlna_stage2.spice (MOS w per finger)
set finger_w        2.5
set m3_nf           56
set m4_nf           18
set mls_w           0.84
set rf2_l           1.2
set rls_l           19
set rb4_l           11

# generator geometry, measured from a device centre
set pitch           0.48                               ;# finger to finger
set half_w          [expr {$finger_w / 2.0}]
set m3_pad          [expr {$half_w + 0.32}]            ;# gate contact row
set m4_pad          [expr {$half_w + 0.275}]
set ring            2.55                               ;# guard ring centre line, M3 and M4
set m3_ring_side    [expr {$m3_nf * $pitch / 2 + 0.57}]
set m4_ring_side    [expr {$m4_nf * $pitch / 2 + 0.57}]
set res_ring        0.74                               ;# 0.35 um resistor, ring centre line

# G3 strap and stack, next to Cc2p
set gate_x          28.3

# device centres
set m3_x            [expr {$gate_x + 0.95 + $m3_ring_side}]
set m3_y            4.75
set m4_x            $m3_x
set m4_y            -3.8
set mls_x           59.2;    set mls_y  -3.3
set rf2_x           31.6     ;# across the seam, IN2 end to the left
set rls_x           41.81;   set rls_y  10.6
set rb4_y           -10.6

# ring sides, plate ends and the VSS strap's right end
set m3_left         [expr {$m3_x - $m3_ring_side}]
set m3_right        [expr {$m3_x + $m3_ring_side}]
set m4_left         [expr {$m4_x - $m4_ring_side}]
set m4_right        [expr {$m4_x + $m4_ring_side}]
set m3_plate_left   [expr {$m3_x - $m3_nf * $pitch / 2 - 0.2}]
set m3_plate_right  [expr {$m3_x + $m3_nf * $pitch / 2 + 0.2}]
set m4_plate_left   [expr {$m4_x - $m4_nf * $pitch / 2 - 0.2}]
set m4_plate_right  [expr {$m4_x + $m4_nf * $pitch / 2 + 0.2}]
set vss_right       60.6

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# metal on every level from one to another, vias between
proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        if {$level < $to} { rect via$level $x1 $y1 $x2 $y2 }
    }
}

# a new generated cell lands on the box, so keep the box clear of placed ones
proc park {} {
    box values -1000um -1000um -1000um -1000um
}

# move the selected cell so that a corner or its centre lands on x y
proc place {x y {anchor c}} {
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] x1 y1 x2 y2
    switch $anchor {
        c  { set dx [expr {$x - ($x1 + $x2) / 2}]; set dy [expr {$y - ($y1 + $y2) / 2}] }
        ll { set dx [expr {$x - $x1}]; set dy [expr {$y - $y1}] }
        ul { set dx [expr {$x - $x1}]; set dy [expr {$y - $y2}] }
    }
    if {$dx >= 0} { move e [grid $dx]um } else { move w [grid [expr {-$dx}]]um }
    if {$dy >= 0} { move n [grid $dy]um } else { move s [grid [expr {-$dy}]]um }
    select clear
    park
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

drc off
snap internal
cellname rename (UNNAMED) emmlna_stage2
park

# ----------------------------------------------------------------------------
# MIMs
# ----------------------------------------------------------------------------
# bottom-plate contacts face outwards: left for Cc2p, Cc2n and Cb2a
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCc2p w 25 l 20
sideways
place 0 [expr {$seam / 2}] ll
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCc2n w 25 l 20
sideways
place 0 [expr {-$seam / 2}] ul
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCb2a w 25 l 25
sideways
place $channel_x $cb2a_top ul
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCf2 w 25 l 20
place $right_x [expr {$seam / 2}] ll
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCb2b w 25 l 25
place $right_x [expr {-$seam / 2}] ul

# ----------------------------------------------------------------------------
# Transistors and resistors
# ----------------------------------------------------------------------------
# Fingers run vertically, and the generator alternates the gate contacts top
# and bottom. The rings of M3 and M4 are pushed out to clear the gate bars.
magic::gencell sky130::sky130_fd_pr__pfet_01v8 XM3 w $finger_w l 0.15 nf $m3_nf \
    viagt 100 set_y_to_guard [grid [expr {$ring - $m3_pad - 0.165}]]
place $m3_x $m3_y
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XM4 w $finger_w l 0.15 nf $m4_nf \
    viagb 100 set_y_to_guard [grid [expr {$ring - $m4_pad - 0.165}]]
place $m4_x $m4_y
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMls w $mls_w l 0.15 nf 1 viagr 100
place $mls_x $mls_y

magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XRf2 w 1.41 l $rf2_l
clockwise 90
place $rf2_x 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRls w 0.35 l $rls_l
clockwise 90
place $rls_x $rls_y

# contact centres at the resistor ends, with Rb4's west one under M4's left
# gate strap
set rf2_end  [expr {$rf2_l / 2.0 + 1.4}]
set rls_end  [expr {$rls_l / 2.0 + 1.4}]
set rb4_end  [expr {$rb4_l / 2.0 + 1.4}]
set rb4_x    [expr {$m4_left - 0.65 + $rb4_end}]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRb4 w 0.35 l $rb4_l
clockwise 90
place $rb4_x $rb4_y

# ----------------------------------------------------------------------------
# Gate bars and source and drain stripes
# ----------------------------------------------------------------------------
# A poly bar across each end of the fingers feeds every finger from both ends.
# Each bar holds the generator's contacts (odd fingers on top, even ones
# below) and a licon strip outside them, and its li carries mcons where the
# generator has none. The extra licons stay out of the generator's row, since
# a top-cell licon between two generated ones leaves npc notches of 0.11 um.
proc gate_bars {centre_x centre_y nf pad} {
    global pitch half_w
    set first [expr {$centre_x - ($nf - 1) * $pitch / 2.0}]
    set last  [expr {$centre_x + ($nf - 1) * $pitch / 2.0}]
    foreach side {1 -1} {
        set row1 [expr {$centre_y + $side * $pad}]
        set row2 [expr {$row1 + $side * 0.34}]
        rect poly [expr {$first - 0.165}] [expr {$centre_y + $side * ($half_w + 0.075)}] \
            [expr {$last + 0.165}] [expr {$row2 + $side * 0.165}]
        rect li [expr {$first - 0.165}] [expr {$row1 - $side * 0.085}] \
            [expr {$last + 0.165}] [expr {$row2 + $side * 0.085}]
        rect pc [expr {$first - 0.085}] [expr {$row2 - 0.085}] \
            [expr {$last + 0.085}] [expr {$row2 + 0.085}]
        for {set k [expr {$side > 0 ? 0 : 1}]} {$k < $nf} {incr k 2} {
            set x [expr {$first + $k * $pitch}]
            rect mcon [expr {$x - 0.085}] [expr {$row1 - 0.085}] [expr {$x + 0.085}] [expr {$row1 + 0.085}]
        }
    }
}

# metal1 and via1 on the half of every source and drain stripe that faces its
# plate: stripes of the given parity reach the plate above, the others the
# plate below
proc stripe_vias {centre_x centre_y nf up_parity} {
    global pitch half_w
    set half [expr {$nf * $pitch / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$centre_x - $half + $pitch * $k}]
        set side [expr {$k % 2 == $up_parity ? 1 : -1}]
        rect m1 [expr {$x - 0.13}] [expr {$centre_y + $side * 0.2}] \
            [expr {$x + 0.13}] [expr {$centre_y + $side * $half_w}]
        rect via1 [expr {$x - 0.13}] [expr {$centre_y + $side * 0.23}] \
            [expr {$x + 0.13}] [expr {$centre_y + $side * ($half_w - 0.03)}]
    }
}

# via1 along a guard ring side, clear of the gate straps at its ends
proc ring_vias {x1 x2 y} {
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 1.6} {set x [expr {$x + 2.0}]} {
        rect via1 $x [expr {$y - 0.13}] [expr {$x + 1.0}] [expr {$y + 0.13}]
    }
}

gate_bars $m3_x $m3_y $m3_nf $m3_pad
gate_bars $m4_x $m4_y $m4_nf $m4_pad

# ----------------------------------------------------------------------------
# M3: sources to VDD in the upper half, drains to OUT2 in the lower half
# ----------------------------------------------------------------------------
stripe_vias $m3_x $m3_y $m3_nf 0

# VDD strap over the sources and the n-well ring, up to Rls's ring
set y [expr {$m3_y + $ring}]
rect m2 $m3_plate_left [expr {$m3_y + 0.2}] $m3_plate_right [expr {$m3_y + 4.3}]
ring_vias $m3_left $m3_right $y
pin VDD m2 $m3_plate_left [expr {$y + 0.3}] $m3_plate_right [expr {$m3_y + 4.3}] 4

# drain plate, and metal3 over it out to Cf2's bottom plate
rect m2 $m3_plate_left [expr {$m3_y - 1.3}] $m3_plate_right [expr {$m3_y - 0.2}]
rect m3 [expr {$m3_plate_left + 0.4}] [expr {$m3_y - 1.25}] [expr {$right_x + 0.5}] [expr {$m3_y - 0.25}]
for {set x [expr {$m3_plate_left + 0.6}]} {$x < $m3_plate_right - 1.0} {set x [expr {$x + 2.0}]} {
    rect via2 $x [expr {$m3_y - 1.15}] [expr {$x + 1.0}] [expr {$m3_y - 0.35}]
}

# ----------------------------------------------------------------------------
# M4: drains to OUT2 in the upper half, sources to VSS in the lower half
# ----------------------------------------------------------------------------
stripe_vias $m4_x $m4_y $m4_nf 1
rect m2 $m4_plate_left [expr {$m4_y + 0.2}] $m4_plate_right [expr {$m4_y + 1.3}]

# VSS strap over the sources and the substrate ring, out to the right end
set y [expr {$m4_y - $ring}]
rect m2 $m4_plate_left [expr {$m4_y - 4.3}] $vss_right [expr {$m4_y - 0.2}]
ring_vias $m4_left $m4_right $y
pin VSS m2 $m4_plate_left [expr {$m4_y - 4.3}] [expr {$m4_right + 0.95}] [expr {$y - 0.3}] 5

# ----------------------------------------------------------------------------
# OUT2
# ----------------------------------------------------------------------------
# strap between the two drain plates, centred so that each half of M3's
# plate carries half the stack current
rect m2 [expr {$m3_x - 1.5}] [expr {$m4_y + 0.2}] [expr {$m3_x + 1.5}] [expr {$m3_y - 0.2}]

# Rls's east end
set x [expr {$rls_x + $rls_end}]
stack [expr {$x - 0.4}] [expr {$rls_y - 0.25}] [expr {$x + 0.4}] [expr {$rls_y + 0.25}] 1 3
rect m3 $x [expr {$rls_y - 0.35}] [expr {$right_x + 0.5}] [expr {$rls_y + 0.35}]

# port on Cf2's bottom-plate contact at the right edge
pin OUT2 m4 [expr {$right_x + 26.36}] 5.0 [expr {$right_x + 26.84}] 7.0 2

# ----------------------------------------------------------------------------
# IN2
# ----------------------------------------------------------------------------
# bottom plates joined along the seam on metal3 and at the left edge on metal4
rect m3 0 [expr {-$seam / 2}] $mim_width [expr {$seam / 2}]
rect m4 0.02 -1.0 0.5 1.0
pin IN2 m4 0.02 -1.0 0.5 1.0 1

set x [expr {$rf2_x - $rf2_end}]
rect m3 [expr {$mim_width - 0.4}] -0.4 [expr {$x + 0.5}] 0.4
stack [expr {$x - 0.4}] -0.3 [expr {$x + 0.4}] 0.3 1 3

# ----------------------------------------------------------------------------
# FB2
# ----------------------------------------------------------------------------
# Rf2's east end on metal4 to the top plate of Cf2
set x [expr {$rf2_x + $rf2_end}]
stack [expr {$x - 0.4}] -0.3 [expr {$x + 0.4}] 0.3 1 4
rect m4 [expr {$x - 0.5}] -0.3 [expr {$right_x + 1.7}] 0.3
rect m4 [expr {$right_x + 1.1}] -0.3 [expr {$right_x + 1.7}] 1.6

# ----------------------------------------------------------------------------
# G3
# ----------------------------------------------------------------------------
# inner bar under the ring's metal1, outer bar across the ring, and straps on
# the ring's sides, so the bars are fed from both ends
set strap_right [expr {$m3_right + 0.95}]
set top         [expr {$m3_y + $ring - 0.33}]
set bottom      [expr {$m3_y - $ring - 0.4}]
rect m1 $gate_x [expr {$m3_y + $m3_pad - 0.115}] $strap_right $top
rect m1 $gate_x $bottom $strap_right [expr {$m3_y - $m3_pad + 0.115}]
rect m1 $gate_x $bottom [expr {$m3_left + 0.25}] $top
rect m1 [expr {$m3_right - 0.25}] $bottom $strap_right $top

# up to Cc2p's top plate
stack [expr {$gate_x + 0.1}] [expr {$m3_y - 1.5}] [expr {$gate_x + 0.9}] [expr {$m3_y + 1.5}] 1 4
rect m4 26.0 [expr {$m3_y - 1.6}] [expr {$gate_x + 1.0}] [expr {$m3_y + 1.6}]

# Rls's west end
rect m1 $gate_x $top [expr {$gate_x + 0.6}] [expr {$rls_y + 0.125}]
rect m1 $gate_x [expr {$rls_y - 0.125}] [expr {$rls_x - $rls_end}] [expr {$rls_y + 0.125}]

# down past the seam to Mls's drain
rect m1 [expr {$strap_right - 0.6}] [expr {$mls_y - 0.2}] $strap_right $bottom
rect m1 [expr {$strap_right - 0.6}] [expr {$mls_y - 0.2}] [expr {$mls_x - 0.105}] [expr {$mls_y + 0.2}]

# ----------------------------------------------------------------------------
# G4
# ----------------------------------------------------------------------------
# outer bar across the ring, inner bar over the ring's metal1
set strap_left  [expr {$m4_left - 0.95}]
set top         [expr {$m4_y + $ring + 0.4}]
set bottom      [expr {$m4_y - $ring + 0.33}]
rect m1 $strap_left [expr {$m4_y + $m4_pad - 0.115}] [expr {$m4_right + 0.95}] $top
rect m1 $strap_left $bottom [expr {$m4_right + 0.95}] [expr {$m4_y - $m4_pad + 0.115}]
rect m1 $strap_left $bottom [expr {$m4_left + 0.25}] $top
rect m1 [expr {$m4_right - 0.25}] $bottom [expr {$m4_right + 0.95}] $top

# metal4 from Cc2n's top plate, down the stack to the left strap
stack [expr {$strap_left + 0.1}] [expr {$m4_y - 1.5}] [expr {$strap_left + 0.9}] [expr {$m4_y + 1.5}] 1 4
rect m4 26.0 [expr {$m4_y - 1.6}] [expr {$strap_left + 1.0}] [expr {$m4_y + 1.6}]

# Rb4's west end
rect m1 $strap_left $rb4_y [expr {$strap_left + 0.6}] $bottom

# ----------------------------------------------------------------------------
# VB2
# ----------------------------------------------------------------------------
# Rb4's east end, down to Cb2a's top plate and across to Mls's gate
set x [expr {$rb4_x + $rb4_end}]
rect m1 [expr {$x - 0.45}] [expr {$rb4_y - 0.2}] [expr {$x + 0.25}] [expr {$rb4_y + 0.2}]
rect via1 [expr {$x - 0.4}] [expr {$rb4_y - 0.13}] [expr {$x + 0.2}] [expr {$rb4_y + 0.13}]
rect m2 [expr {$x - 0.5}] [expr {$rb4_y - 0.6}] [expr {$x + 1.7}] [expr {$rb4_y + 0.25}]
stack [expr {$x + 1.0}] [expr {$rb4_y - 0.5}] [expr {$x + 1.6}] [expr {$rb4_y + 0.1}] 2 4
rect m4 [expr {$x + 0.9}] [expr {$cb2a_top - 0.8}] [expr {$x + 1.7}] [expr {$rb4_y + 0.2}]

rect m1 $x [expr {$rb4_y - 0.2}] [expr {$mls_x + 0.145}] [expr {$rb4_y + 0.2}]
rect m1 [expr {$mls_x - 0.145}] [expr {$rb4_y - 0.2}] [expr {$mls_x + 0.145}] [expr {$mls_y - 0.58}]

# Mls's upper gate contact is not used, so its pad is grown to the minimum area
rect m1 [expr {$mls_x - 0.145}] [expr {$mls_y + 0.58}] [expr {$mls_x + 0.145}] [expr {$mls_y + 0.91}]

# top plates of Cb2a and Cb2b joined across the column gap
rect m4 [expr {$channel_x + 26.14}] -20.0 [expr {$right_x + 0.7}] -18.0
pin VB2 m4 [expr {$channel_x + 26.14}] -20.0 [expr {$right_x + 0.7}] -18.0 3

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
# Mls's source and ring up to the strap
foreach x [list [expr {$mls_x + 0.09}] [expr {$mls_x + 0.66}]] {
    rect m1 $x [expr {$mls_y - 0.35}] [expr {$x + 0.26}] [expr {$mls_y + 0.35}]
    rect via1 $x [expr {$mls_y - 0.3}] [expr {$x + 0.26}] [expr {$mls_y + 0.3}]
}
set riser [expr {$mls_x - 0.8}]
rect m2 $riser [expr {$mls_y - 1.1}] $vss_right [expr {$mls_y + 0.45}]

# bottom plates of Cb2b and Cb2a, the first from the strap on metal3
rect m3 [expr {$vss_right - 1.0}] [expr {$m4_y - 4.0}] [expr {$right_x + 0.4}] [expr {$m4_y - 1.2}]
rect via2 [expr {$vss_right - 0.85}] [expr {$m4_y - 3.8}] [expr {$vss_right - 0.15}] [expr {$m4_y - 1.4}]
rect m3 [expr {$channel_x + 26.44}] -25.0 [expr {$right_x + 0.4}] -23.0

# M4's ring from Rb4's ring on metal1
set x [expr {$m4_x - 0.085}]
rect m1 [expr {$x - 0.045}] [expr {$rb4_y + $res_ring - 0.15}] [expr {$x + 0.215}] [expr {$m4_y - $ring + 0.115}]
rect mcon $x [expr {$rb4_y + $res_ring - 0.085}] [expr {$x + 0.17}] [expr {$rb4_y + $res_ring + 0.085}]

# Rf2's ring down to a strap extension west of M4
set x [expr {$rf2_x + 2.2}]
rect mcon [expr {$x + 0.2}] -1.355 [expr {$x + 0.37}] -1.185
rect m1 $x -2.15 [expr {$x + 0.6}] -1.125
rect via1 [expr {$x + 0.07}] -2.05 [expr {$x + 0.53}] -1.65
rect m2 $x [expr {$m4_y - 4.3}] [expr {$x + 0.6}] -1.6
rect m2 $x [expr {$m4_y - 4.3}] $m4_plate_left [expr {$m4_y - 2.8}]

# Rls's ring from a riser on the right
set x [expr {$rls_x + 11.75}]
set y [expr {$rls_y - $res_ring}]
rect m2 $riser $mls_y [expr {$riser + 0.6}] [expr {$y + 0.04}]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.46}] [expr {$riser + 0.6}] [expr {$y + 0.04}]
rect m1 [expr {$x - 0.2}] [expr {$y - 0.46}] [expr {$x + 0.3}] [expr {$y + 0.14}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.39}] [expr {$x + 0.23}] [expr {$y - 0.03}]
rect mcon [expr {$x - 0.035}] [expr {$y - 0.085}] [expr {$x + 0.135}] [expr {$y + 0.085}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select clear
gds write emmlna_stage2
quit -noprompt
