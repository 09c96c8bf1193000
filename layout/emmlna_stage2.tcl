# ============================================================================
# emmlna_stage2.tcl    layout of the current-reuse second stage
# ============================================================================
# Run by make from build/layout. All values are in um, with x = 0 on the left
# edge of the coupling MIMs and y = 0 on the seam between them.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# left column   Cc2p over Cc2n, bottom plates joined along the seam (IN2)
# channel       Rls, M3 and Mls above the seam, Rf2 on it, M4 and Rb4 below,
#               Cb2a at the bottom
# right column  Cf2 above the seam, Cb2b below it

set mim_gap    1.2      ;# keeps 1.34 between a capm and a foreign metal3 plate
set seam       1.2
set mim_width  26.86    ;# generated cell of a 25 um wide MIM
set channel_x  [expr {$mim_width + $mim_gap}]
set right_x    [expr {2 * ($mim_width + $mim_gap)}]
set cb2a_top   -12.8

# device sizes, as in spice/emmlna_stage2.spice (MOS w per finger)
set m3_w    5;     set m3_nf  28
set m4_w    5;     set m4_nf  9
set mls_w   0.84
set rf2_l   0.6
set rls_l   19
set rb4_l   11

# device centres
set m3_x    37.315;  set m3_y   5.295
set m4_x    39.0;    set m4_y   -5.25
set mls_x   47.0
set rf2_x   31.6     ;# across the seam, IN2 end to the left
set rls_x   41.81;   set rls_y  10.6
set rb4_x   37.0;    set rb4_y  -10.6

# vertical wires in the channel
set gate_x  28.3     ;# G3 and G4 straps, next to their MIMs
set vb2_x   46.85
set vss_x   52.5

# generator geometry, measured from a device centre
set pitch      0.48                          ;# finger to finger
set m3_pad     [expr {$m3_w / 2.0 + 0.205}]  ;# lower edge of the gate contact row
set m4_pad     [expr {$m4_w / 2.0 + 0.16}]
set m3_ring    [expr {$m3_w / 2.0 + 0.83}]   ;# guard ring centre line
set m4_ring    [expr {$m4_w / 2.0 + 0.785}]
set mls_y      [expr {$m3_y + $m3_pad + 0.115}]
set res_ring   0.74                          ;# 0.35 um resistor, ring centre line

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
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
# fingers run vertically, gate contacts alternate top and bottom
magic::gencell sky130::sky130_fd_pr__pfet_01v8 XM3 w $m3_w l 0.15 nf $m3_nf viagt 100
place $m3_x $m3_y
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XM4 w $m4_w l 0.15 nf $m4_nf viagb 100
place $m4_x $m4_y
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMls w $mls_w l 0.15 nf 1 viagr 100
place $mls_x $mls_y

magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XRf2 w 1.41 l $rf2_l
clockwise 90
place $rf2_x 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRls w 0.35 l $rls_l
clockwise 90
place $rls_x $rls_y
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRb4 w 0.35 l $rb4_l
clockwise 90
place $rb4_x $rb4_y

# contact centres at the resistor ends
set rf2_end [expr {$rf2_l / 2.0 + 1.4}]
set rls_end [expr {$rls_l / 2.0 + 1.4}]
set rb4_end [expr {$rb4_l / 2.0 + 1.4}]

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

# metal1 and via1 on every source and drain stripe of a MOS centred at x y:
# stripes of the given parity reach the strap row above, the others the one
# below
proc stripe_vias {centre_x centre_y nf up_parity} {
    global pitch
    set half [expr {$nf * $pitch / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$centre_x - $half + $pitch * $k}]
        set y [expr {$k % 2 == $up_parity ? $centre_y + 1.35 : $centre_y - 1.35}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 1.0}] [expr {$x + 0.13}] [expr {$y + 1.0}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.95}] [expr {$x + 0.13}] [expr {$y + 0.95}]
    }
}

# ----------------------------------------------------------------------------
# M3: sources to VDD in the upper half, drains to OUT2 in the lower half
# ----------------------------------------------------------------------------
set m3_half  [expr {$m3_nf * $pitch / 2}]
set m3_left  [expr {$m3_x - $m3_half - 0.2}]
set m3_right [expr {$m3_x + $m3_half + 0.2}]
stripe_vias $m3_x $m3_y $m3_nf 0

# VDD plate over the sources and the n-well ring, strap to the top edge
set y [expr {$m3_y + $m3_ring}]
rect m2 $m3_left [expr {$m3_y + 0.3}] $m3_right [expr {$y + 0.13}]
for {set x [expr {$m3_x - 6.0}]} {$x < $m3_x + 6.5} {set x [expr {$x + 3.0}]} {
    rect via1 $x [expr {$y - 0.13}] [expr {$x + 1.0}] [expr {$y + 0.13}]
}
rect m2 [expr {$m3_x - 0.3}] $y [expr {$m3_x + 1.7}] 20.6
pin VDD m2 [expr {$m3_x - 0.3}] 19.6 [expr {$m3_x + 1.7}] 20.6 4

# drain bar, east past the ring
rect m2 $m3_left [expr {$m3_y - 2.35}] [expr {$m3_right + 1.8}] [expr {$m3_y - 0.3}]

# ----------------------------------------------------------------------------
# M4: drains to OUT2 in the upper half, sources to VSS in the lower half
# ----------------------------------------------------------------------------
set m4_half  [expr {$m4_nf * $pitch / 2}]
set m4_left  [expr {$m4_x - $m4_half - 0.2}]
set m4_right [expr {$m4_x + $m4_half + 0.2}]
stripe_vias $m4_x $m4_y $m4_nf 1

# VSS plate over the sources and the substrate ring, strap down to Cb2a
set y [expr {$m4_y - $m4_ring}]
rect m2 $m4_left [expr {$y - 0.13}] $m4_right [expr {$m4_y - 0.3}]
rect via1 [expr {$m4_x - 2.0}] [expr {$y - 0.13}] [expr {$m4_x - 0.5}] [expr {$y + 0.13}]
rect via1 [expr {$m4_x + 0.5}] [expr {$y - 0.13}] [expr {$m4_x + 2.0}] [expr {$y + 0.13}]
rect m2 [expr {$m4_x - 2.0}] [expr {$cb2a_top + 0.2}] [expr {$m4_x + 2.0}] $y
rect m3 [expr {$m4_x - 2.1}] [expr {$cb2a_top - 0.1}] [expr {$m4_x + 2.1}] [expr {$cb2a_top + 0.8}]
rect via2 [expr {$m4_x - 1.9}] [expr {$cb2a_top + 0.25}] [expr {$m4_x + 1.9}] [expr {$cb2a_top + 0.6}]

# ----------------------------------------------------------------------------
# OUT2
# ----------------------------------------------------------------------------
# strap from M4's drain bar up to M3's, metal3 from there to Cf2's bottom plate
rect m2 $m4_left [expr {$m4_y + 0.3}] $m4_right [expr {$m3_y - 0.3}]
rect via2 [expr {$m3_right + 0.7}] [expr {$m3_y - 2.1}] [expr {$m3_right + 1.5}] [expr {$m3_y - 0.5}]
rect m3 [expr {$m3_right + 0.6}] [expr {$m3_y - 2.2}] [expr {$right_x + 0.5}] [expr {$m3_y - 0.4}]

# Rls's east end
set x [expr {$rls_x + $rls_end}]
stack [expr {$x - 0.4}] [expr {$rls_y - 0.25}] [expr {$x + 0.4}] [expr {$rls_y + 0.25}] 1 3
rect m3 $x [expr {$rls_y - 0.35}] [expr {$right_x + 0.5}] [expr {$rls_y + 0.35}]

# port on Cf2's bottom-plate contact at the right edge
pin OUT2 m4 [expr {$right_x + 26.36}] 5.0 [expr {$right_x + 26.84}] 7.0 2

# ----------------------------------------------------------------------------
# G3
# ----------------------------------------------------------------------------
set top [expr {$m3_y + $m3_pad}]
set bottom [expr {$m3_y - $m3_pad - 0.23}]
rect m1 $gate_x $bottom [expr {$gate_x + 0.9}] [expr {$rls_y + 0.125}]
rect m1 $gate_x $top [expr {$mls_x - 0.105}] [expr {$top + 0.23}]
rect m1 $gate_x $bottom [expr {$m3_x + $m3_half}] [expr {$bottom + 0.23}]
rect m1 $gate_x [expr {$rls_y - 0.125}] [expr {$rls_x - $rls_end}] [expr {$rls_y + 0.125}]
stack [expr {$gate_x + 0.1}] [expr {$m3_y - 0.35}] [expr {$gate_x + 0.8}] [expr {$m3_y + 0.35}] 1 4
rect m4 26.0 [expr {$m3_y - 0.45}] [expr {$gate_x + 0.9}] [expr {$m3_y + 0.45}]

# ----------------------------------------------------------------------------
# G4
# ----------------------------------------------------------------------------
set top [expr {$m4_y + $m4_pad}]
set bottom [expr {$m4_y - $m4_pad - 0.23}]
set strap [expr {$m4_x - $m4_half - 1.44}]
rect m1 $strap $bottom [expr {$strap + 0.3}] [expr {$top + 0.23}]
rect m1 $strap $top [expr {$m4_x + $m4_half}] [expr {$top + 0.23}]
rect m1 $strap $bottom [expr {$m4_x + $m4_half}] [expr {$bottom + 0.23}]
rect m1 $gate_x [expr {$m4_y - 0.2}] [expr {$strap + 0.3}] [expr {$m4_y + 0.2}]
stack [expr {$gate_x + 0.1}] [expr {$m4_y - 0.35}] [expr {$gate_x + 0.8}] [expr {$m4_y + 0.35}] 1 4
rect m4 26.0 [expr {$m4_y - 0.45}] [expr {$gate_x + 0.9}] [expr {$m4_y + 0.45}]

# Rb4's west end up to the G4 line
set x [expr {$rb4_x - $rb4_end}]
rect m1 [expr {$x - 0.2}] [expr {$rb4_y - 0.125}] [expr {$x + 0.2}] [expr {$m4_y + 0.2}]

# ----------------------------------------------------------------------------
# VB2
# ----------------------------------------------------------------------------
# Rb4's east end, down to Cb2a's top plate and up to Mls's gate
set x [expr {$rb4_x + $rb4_end}]
rect m1 [expr {$x - 0.45}] [expr {$rb4_y - 0.2}] [expr {$x + 0.25}] [expr {$rb4_y + 0.2}]
rect via1 [expr {$x - 0.4}] [expr {$rb4_y - 0.13}] [expr {$x + 0.2}] [expr {$rb4_y + 0.13}]
rect m2 [expr {$x - 0.5}] [expr {$rb4_y - 0.6}] [expr {$vb2_x + 0.3}] [expr {$rb4_y + 0.25}]
stack [expr {$x + 1.0}] [expr {$rb4_y - 0.5}] [expr {$x + 1.6}] [expr {$rb4_y + 0.1}] 2 4
rect m4 [expr {$x + 0.9}] [expr {$cb2a_top - 0.8}] [expr {$x + 1.7}] [expr {$rb4_y + 0.2}]

rect m2 $vb2_x [expr {$rb4_y - 0.6}] [expr {$vb2_x + 0.3}] [expr {$mls_y - 1.7}]
rect via1 [expr {$vb2_x + 0.02}] [expr {$mls_y - 2.1}] [expr {$vb2_x + 0.28}] [expr {$mls_y - 1.8}]
rect m1 [expr {$mls_x - 0.145}] [expr {$mls_y - 2.15}] [expr {$mls_x + 0.145}] [expr {$mls_y - 0.58}]
rect m1 [expr {$vb2_x - 0.03}] [expr {$mls_y - 2.15}] [expr {$mls_x + 0.145}] [expr {$mls_y - 1.75}]

# Mls's upper gate contact is not used, so its pad is grown to the minimum area
rect m1 [expr {$mls_x - 0.145}] [expr {$mls_y + 0.58}] [expr {$mls_x + 0.145}] [expr {$mls_y + 0.91}]

# top plates of Cb2a and Cb2b joined across the column gap
rect m4 [expr {$right_x - 2.0}] -20.0 [expr {$right_x + 0.7}] -18.0
pin VB2 m4 [expr {$right_x - 2.0}] -20.0 [expr {$right_x + 0.7}] -18.0 3

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
# Mls's source and ring east to a strap, strap down to Cb2a's bottom plate
foreach x [list [expr {$mls_x + 0.09}] [expr {$mls_x + 0.66}]] {
    rect m1 $x [expr {$mls_y - 0.35}] [expr {$x + 0.26}] [expr {$mls_y + 0.35}]
    rect via1 $x [expr {$mls_y - 0.3}] [expr {$x + 0.26}] [expr {$mls_y + 0.3}]
}
rect m2 [expr {$mls_x + 0.05}] [expr {$mls_y - 0.35}] [expr {$vss_x + 0.6}] [expr {$mls_y + 0.35}]
rect m2 $vss_x [expr {$cb2a_top + 0.2}] [expr {$vss_x + 0.6}] [expr {$mls_y + 0.35}]
rect m3 [expr {$vss_x - 0.1}] [expr {$cb2a_top - 0.1}] [expr {$vss_x + 0.7}] [expr {$cb2a_top + 0.8}]
rect via2 [expr {$vss_x + 0.1}] [expr {$cb2a_top + 0.25}] [expr {$vss_x + 0.5}] [expr {$cb2a_top + 0.6}]

# bottom plates of Cb2a and Cb2b joined, port on Cb2b's contact
rect m3 [expr {$right_x - 1.4}] -25.0 [expr {$right_x + 0.4}] -23.0
pin VSS m4 [expr {$right_x + 26.36}] -14.0 [expr {$right_x + 26.84}] -12.0 5

# resistor guard rings: Rls to Mls's ring, Rb4 to M4's ring, Rf2 on li to M4's
set x [expr {$mls_x + 0.705}]
rect m1 [expr {$x - 0.045}] $mls_y [expr {$x + 0.215}] [expr {$rls_y - $res_ring + 0.145}]
rect mcon $x [expr {$rls_y - $res_ring - 0.085}] [expr {$x + 0.17}] [expr {$rls_y - $res_ring + 0.085}]
set x [expr {$m4_x - 0.085}]
rect m1 [expr {$x - 0.045}] [expr {$rb4_y + $res_ring - 0.15}] [expr {$x + 0.215}] [expr {$m4_y - $m4_ring + 0.115}]
rect mcon $x [expr {$rb4_y + $res_ring - 0.085}] [expr {$x + 0.17}] [expr {$rb4_y + $res_ring + 0.085}]
rect li [expr {$rf2_x + 2.86}] -1.355 [expr {$m4_x - 2.645}] -1.185
rect li [expr {$m4_x - 2.815}] -1.355 [expr {$m4_x - 2.645}] [expr {$m4_y + $m4_ring - 0.085}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select clear
gds write emmlna_stage2
quit -noprompt
