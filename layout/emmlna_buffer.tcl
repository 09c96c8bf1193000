# ============================================================================
# emmlna_buffer.tcl    layout of the output buffer
# ============================================================================
# Coordinates are in um. A device is placed by the lower-left corner of its
# generator outline (FIXED_BBOX), which is the guard ring's centre line for
# the MOS and resistor cells and the MIM plate grown by 0.2 um for the MIMs.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The four bypass MIMs form the bottom row, Cbn under M6 and Cbc to its right.
# Above them Cc3 stands on the left, M6, M6c, Rs and M5 are stacked in the
# middle under the VDD plate, and the Cout bank fills the right.

set bypass_x   {0.0 27.5 55.0 82.5}
set bypass_y   0.0
set band_y     {25.8 27.4}
set drop_y     {26.7 28.3}
set cc3_x      0.2
set cc3_y      {47.8 70.2}
set cout_x     {57.5 85.0}
set cout_y     {28.4 60.8}
set m6_at      {30.0 29.0}
set m6c_at     {32.2 43.0}
set rs_at      {29.62 52.0}
set m5_at      {30.0 61.0}
set rb5_at     {52.2 60.0}
set vbn_x      {28.3 29.4}
set vbnc_x     {55.1 56.2}
set g5_x       {28.3 29.4}
set top_y      91.2

# MIM w and l
set bypass_size {25 25}
set cc3_size    {25 20}
set cout_size   {25 30}

# finger w, l, fingers and finger pitch
set m6_size    {10 0.3 40 0.59}
set m6c_size   {5 0.15 40 0.48}
set m5_size    {5 0.15 40 0.48}

# res_high_po body l (Rs is four 5.73 um legs, Rb5 one 0.35 um leg)
set rs_l       0.7
set rb5_l      9.5

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------
proc area {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# every metal from low to high on one rectangle, and the vias between them,
# each inset so that the metals enclose the cuts
proc stack {x1 y1 x2 y2 low high} {
    set metals {m1 m2 m3 m4 m5}
    set vias   {via1 via2 via3 via4}
    set inset  {0.06 0.06 0.07 0.2}
    set first [lsearch $metals $low]
    set last  [lsearch $metals $high]
    for {set i $first} {$i <= $last} {incr i} {
        area [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    for {set i $first} {$i < $last} {incr i} {
        set d [lindex $inset $i]
        area [lindex $vias $i] [expr {$x1 + $d}] [expr {$y1 + $d}] \
            [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

proc place {device name at args} {
    lassign $at x y
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
}

proc mark {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# MIM plate (capm) of a generated unit
proc plate {x y size} {
    lassign $size w l
    list [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $w}] [expr {$y + 0.2 + $l}]
}

# Even strips (sources, the two outer ones among them) reach a metal2 band
# over the lower half of the fingers, odd strips (drains) one over the upper
# half. via1 sits next to the centre line and via2 on the outer part of each
# band, so the two never stack. Gate bars run over both pad rows.
proc strap_mos {at size gate_left gate_right} {
    lassign $at x y
    lassign $size w l nf pitch
    set hw [expr {$w / 2.0}]
    set cx [expr {$x + $nf / 2 * $pitch + 0.57}]
    set cy [expr {$y + $hw + 0.785}]
    set left  [expr {$cx - $nf / 2 * $pitch - 0.2}]
    set right [expr {$cx + $nf / 2 * $pitch + 0.2}]
    set low  [list [expr {$cy - $hw + 0.15}] [expr {$cy - 0.2}]]
    set high [list [expr {$cy + 0.2}] [expr {$cy + $hw - 0.15}]]
    set span [expr {$hw * 0.4}]

    area m2 $left [lindex $low 0] $right [lindex $low 1]
    area m2 $left [lindex $high 0] $right [lindex $high 1]

    # the strip is narrower than via1, so metal1 is widened past both of
    # the via's ends (via.5a)
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + ($k - $nf / 2) * $pitch}]
        if {$k % 2 == 0} {
            set z1 [expr {$cy - 0.2 - $span}]
            set z2 [expr {$cy - 0.26}]
        } else {
            set z1 [expr {$cy + 0.26}]
            set z2 [expr {$cy + 0.2 + $span}]
        }
        area m1 [expr {$sx - 0.13}] [expr {$z1 - 0.05}] [expr {$sx + 0.13}] [expr {$z2 + 0.05}]
        area via1 [expr {$sx - 0.13}] $z1 [expr {$sx + 0.13}] $z2
    }

    area via2 [expr {$left + 0.06}] [expr {[lindex $low 0] + 0.06}] \
        [expr {$right - 0.06}] [expr {$cy - 0.4 - $span}]
    area via2 [expr {$left + 0.06}] [expr {$cy + 0.4 + $span}] \
        [expr {$right - 0.06}] [expr {[lindex $high 1] - 0.06}]

    set gate_top    [list [expr {$cy + $hw + 0.16}] [expr {$cy + $hw + 0.39}]]
    set gate_bottom [list [expr {$cy - $hw - 0.39}] [expr {$cy - $hw - 0.16}]]
    area m1 $gate_left [lindex $gate_top 0] $gate_right [lindex $gate_top 1]
    area m1 $gate_left [lindex $gate_bottom 0] $gate_right [lindex $gate_bottom 1]

    dict create left $left right $right low $low high $high \
        gate_top $gate_top gate_bottom $gate_bottom
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
load emmlna_buffer

foreach x $bypass_x name {Cbna Cbnb Cbca Cbcb} {
    place sky130_fd_pr__cap_mim_m3_1 $name [list $x $bypass_y] \
        w [lindex $bypass_size 0] l [lindex $bypass_size 1]
}
foreach y $cc3_y name {Cc3a Cc3b} {
    place sky130_fd_pr__cap_mim_m3_1 $name [list $cc3_x $y] \
        w [lindex $cc3_size 0] l [lindex $cc3_size 1]
}
foreach y $cout_y names {{Coutc Coutd} {Couta Coutb}} {
    foreach x $cout_x name $names {
        place sky130_fd_pr__cap_mim_m3_1 $name [list $x $y] \
            w [lindex $cout_size 0] l [lindex $cout_size 1]
    }
}

lassign $m6_size  w l nf
place sky130_fd_pr__nfet_01v8     M6  $m6_at  w $w l $l nf $nf viagb 100
lassign $m6c_size w l nf
place sky130_fd_pr__nfet_01v8     M6c $m6c_at w $w l $l nf $nf
lassign $m5_size  w l nf
place sky130_fd_pr__nfet_01v8_lvt M5  $m5_at  w $w l $l nf $nf
place sky130_fd_pr__res_high_po_5p73 Rs  $rs_at  w 5.73 l $rs_l nx 4
place sky130_fd_pr__res_high_po_0p35 Rb5 $rb5_at w 0.35 l $rb5_l

# ----------------------------------------------------------------------------
# MOS straps and gate joiners
# ----------------------------------------------------------------------------
lassign $vbn_x  vbn_left vbn_right
lassign $vbnc_x vbnc_left vbnc_right
lassign $g5_x   g5_left g5_right
lassign $drop_y drop_low drop_high
lassign $band_y band_low band_high
lassign $rb5_at rb5_x rb5_y
set rb5_cx   [expr {$rb5_x + 0.74}]
set rb5_cy   [expr {$rb5_y + $rb5_l / 2 + 2.645}]
set rb5_head [expr {$rb5_cy + ($rb5_l - 0.16) / 2}]

set m6  [strap_mos $m6_at  $m6_size  $vbn_left [expr {[lindex $m6_at 0] + 24.5}]]
set m6c [strap_mos $m6c_at $m6c_size [expr {[lindex $m6c_at 0] + 0.2}] $vbnc_right]
set m5  [strap_mos $m5_at  $m5_size  $g5_left [expr {[lindex $m5_at 0] + 20.6}]]

area m1 $vbn_left $drop_low $vbn_right [lindex [dict get $m6 gate_top] 1]
area m1 $vbnc_left $drop_low $vbnc_right [lindex [dict get $m6c gate_top] 1]

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
set bypass_right [expr {[lindex $bypass_x end] + [lindex $bypass_size 0] + 1.86}]
set bypass_top   [expr {$bypass_y + [lindex $bypass_size 1] + 0.4}]
area m3 0 $bypass_y $bypass_right $bypass_top

# M6's sources straight down onto the bypass bottom plates
set m6_left  [dict get $m6 left]
set m6_right [dict get $m6 right]
area m3 $m6_left [expr {$bypass_top - 0.4}] $m6_right [lindex [dict get $m6 low] 1]

# M6's ring has metal1 on its bottom side, widened below for the vias
set ring_y [lindex $m6_at 1]
set ring_mid [expr {($m6_left + $m6_right) / 2}]
area m1 $m6_left [expr {$ring_y - 1.0}] $m6_right [expr {$ring_y + 0.115}]
area m2 $m6_left [expr {$ring_y - 1.0}] $m6_right [expr {$ring_y - 0.2}]
area via1 [expr {$m6_left + 0.06}] [expr {$ring_y - 0.94}] [expr {$ring_mid - 0.25}] [expr {$ring_y - 0.26}]
area via2 [expr {$ring_mid + 0.25}] [expr {$ring_y - 0.94}] [expr {$m6_right - 0.06}] [expr {$ring_y - 0.26}]

# the other rings reach M6's ring through locali bridges
set heights [list [expr {[lindex $m6_size 0] + 1.57}] [expr {[lindex $m6c_size 0] + 1.57}] \
    [expr {$rs_l + 5.29}]]
foreach {lower upper} [list $m6_at $m6c_at $m6c_at $rs_at $rs_at $m5_at] height $heights {
    set bx [expr {max([lindex $lower 0], [lindex $upper 0]) + 3.0}]
    area li $bx [expr {[lindex $lower 1] + $height - 0.1}] [expr {$bx + 0.5}] [expr {[lindex $upper 1] + 0.1}]
}
area li [expr {[lindex $m5_at 0] + 20.3}] [expr {$rb5_cy - 3.9}] [expr {$rb5_x + 0.1}] [expr {$rb5_cy - 3.4}]

# ----------------------------------------------------------------------------
# VBN and VBNC bands over the bypass row
# ----------------------------------------------------------------------------
area m4 0.6 $band_low [expr {$vbnc_left - 0.4}] $band_high
area m4 [expr {$vbnc_left + 0.2}] $band_low [expr {$bypass_right - 0.8}] $band_high
foreach x $bypass_x {
    lassign [plate $x $bypass_y $bypass_size] px1 py1 px2 py2
    area m4 [expr {$px1 + 1.0}] [expr {$py2 - 0.6}] [expr {$px2 - 1.0}] $band_low
}

# The drops to metal1 sit above the bands, because their metal3 must keep
# 1.34 um from every MIM plate and 1.2 um from every bottom plate.
stack $vbn_left $drop_low $vbn_right $drop_high m1 m4
stack $vbnc_left $drop_low $vbnc_right $drop_high m1 m4

# ----------------------------------------------------------------------------
# D6 and S5
# ----------------------------------------------------------------------------
area m3 $m6_left [lindex [dict get $m6 high] 0] $m6_right [lindex [dict get $m6c low] 1]

# Rs heads, the bottom ones on S5 and the top ones on SO
lassign $rs_at rs_x rs_y
set rs_cy     [expr {$rs_y + $rs_l / 2 + 2.645}]
set rs_head   [expr {($rs_l - 0.16) / 2}]
set leg_left  [expr {$rs_x + 0.585}]
set leg_right [expr {$rs_x + 24.905}]
set so_bar    [list [expr {$rs_cy + $rs_head + 0.055}] [expr {$rs_cy + $rs_head + 2.1}]]
set s5_bar    [list [expr {$rs_cy - $rs_head - 2.1}] [expr {$rs_cy - $rs_head - 0.055}]]
foreach layer {m1 m2} {
    area $layer $leg_left [lindex $s5_bar 0] $leg_right [lindex $s5_bar 1]
    area $layer $leg_left [lindex $so_bar 0] $vbnc_right [lindex $so_bar 1]
}
for {set leg 0} {$leg < 4} {incr leg} {
    set lx [expr {$leg_left + $leg * 6.21}]
    set x1 [expr {$lx + 0.1}]
    set x2 [expr {$lx + 5.59}]
    area via1 $x1 [expr {[lindex $s5_bar 0] + 0.1}] $x2 [expr {[lindex $s5_bar 0] + 0.92}]
    area via2 $x1 [expr {[lindex $s5_bar 1] - 0.925}] $x2 [expr {[lindex $s5_bar 1] - 0.1}]
    area via1 $x1 [expr {[lindex $so_bar 0] + 0.1}] $x2 [expr {[lindex $so_bar 1] - 0.1}]
}

set s5_left  [expr {min([dict get $m5 left], $leg_left) - 0.2}]
set s5_right [expr {max([dict get $m6c right], $leg_right) + 0.1}]
area m3 $s5_left [lindex [dict get $m6c high] 0] $s5_right [lindex [dict get $m5 low] 1]

# ----------------------------------------------------------------------------
# SO and RFOUT
# ----------------------------------------------------------------------------
set cout_left   [lindex $cout_x 0]
set cout_right  [expr {[lindex $cout_x end] + [lindex $cout_size 0] + 1.86}]
set cout_bottom [lindex $cout_y 0]
set cout_top    [expr {[lindex $cout_y end] + [lindex $cout_size 1] + 0.4}]

area m2 $vbnc_left [lindex $so_bar 0] [expr {$cout_left + 0.3}] [lindex $so_bar 1]
area m3 $vbnc_left [lindex $so_bar 0] [expr {$cout_left + 0.5}] [lindex $so_bar 1]
area via2 [expr {$vbnc_left + 0.06}] [expr {[lindex $so_bar 0] + 0.06}] \
    [expr {$cout_left + 0.24}] [expr {[lindex $so_bar 1] - 0.06}]
area m3 $cout_left $cout_bottom $cout_right $cout_top

# RFOUT on metal5 over all four top plates
area m5 [expr {$cout_left + 0.4}] [expr {$cout_bottom + 0.4}] \
    [expr {$cout_right - 1.86}] [expr {$cout_top - 0.4}]
foreach x $cout_x {
    foreach y $cout_y {
        lassign [plate $x $y $cout_size] px1 py1 px2 py2
        area via4 [expr {$px1 + 0.8}] [expr {$py1 + 0.8}] [expr {$px2 - 0.8}] [expr {$py2 - 0.8}]
    }
}

# ----------------------------------------------------------------------------
# G5
# ----------------------------------------------------------------------------
# Cc3's top plates join across the gap between the two units, and a metal4
# tab leaves between the ends of their bottom-plate contact strips.
lassign [plate $cc3_x [lindex $cc3_y 0] $cc3_size] lx1 ly1 lx2 ly2
lassign [plate $cc3_x [lindex $cc3_y 1] $cc3_size] ux1 uy1 ux2 uy2
area m3 $cc3_x [expr {$ly2 + 0.2}] [expr {$lx2 + 1.66}] [expr {$uy1 - 0.2}]
area m4 [expr {$lx1 + 2.0}] [expr {$ly2 - 0.6}] [expr {$lx2 - 1.0}] [expr {$uy1 + 0.6}]
set g5_low  [expr {$ly2 + 0.44}]
set g5_high [expr {$uy1 - 0.44}]
area m4 [expr {$lx2 - 5.0}] $g5_low $g5_right $g5_high
stack $g5_left $g5_low $g5_right $g5_high m1 m4
area m1 $g5_left [lindex [dict get $m5 gate_bottom] 0] $g5_right $g5_high

# Rb5 from M5's gate to the VDD plate
area m1 [expr {[lindex $m5_at 0] + 20.0}] [lindex [dict get $m5 gate_bottom] 0] \
    [expr {$rb5_cx + 0.125}] [lindex [dict get $m5 gate_bottom] 1]
stack [expr {$rb5_cx - 0.4}] [expr {$rb5_head + 0.13}] [expr {$rb5_cx + 0.4}] [expr {$rb5_head + 2.03}] m1 m3

# ----------------------------------------------------------------------------
# VDD plate over M5's drains
# ----------------------------------------------------------------------------
set m5_high [dict get $m5 high]
area m3 [dict get $m5 left] [lindex $m5_high 0] [dict get $m5 right] [lindex $m5_high 1]
area m3 [lindex $m5_at 0] [expr {[lindex $m5_high 1] - 0.2}] [expr {$vbnc_left - 0.1}] $top_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
mark IN3   m3 [expr {$cc3_x + 0.5}] [expr {$uy1 - 1.0}]
mark RFOUT m5 [expr {$cout_right - 3.0}] [expr {($cout_bottom + $cout_top) / 2}]
mark VBN   m4 1.0 [expr {($band_low + $band_high) / 2}]
mark VBNC  m4 [expr {$bypass_right - 1.2}] [expr {($band_low + $band_high) / 2}]
mark VDD   m3 [expr {[lindex $m5_at 0] + 12.0}] [expr {$top_y - 0.5}]
mark VSS   m3 [expr {[lindex $m5_at 0] + 12.0}] [expr {$bypass_y + 0.5}]

gds write emmlna_buffer
quit -noprompt
