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
set s5_route_x {28.4 30.5}
set top_y      91.2

# MIM w and l
set bypass_size {25 25}
set cc3_size    {25 20}
set cout_size   {25 30}

# finger w, l, fingers a row and finger pitch (M5 has two rows of 40)
set m6_size    {10 0.3 40 0.59}
set m6c_size   {5 0.15 40 0.48}
set m5_size    {2.5 0.15 40 0.48}
set m5_rows    2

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

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# MIM plate (capm) of a generated unit
proc plate {x y size} {
    lassign $size w l
    list [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $w}] [expr {$y + 0.2 + $l}]
}

# ----------------------------------------------------------------------------
# MOS geometry
# ----------------------------------------------------------------------------
# Row centres, strip span and guard ring of a generated MOS. Rows of one
# generator call are w + 1.09 apart, and the ring's centre line lies 0.785
# outside the diffusion.
proc mos_frame {at size {rows 1}} {
    lassign $at x y
    lassign $size w l nf pitch
    set hw [expr {$w / 2.0}]
    set cx [expr {$x + $nf / 2 * $pitch + 0.57}]
    set centres {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend centres [expr {$y + $hw + 0.785 + $r * ($w + 1.09)}]
    }
    set ring_x2 [expr {2 * $cx - $x}]
    set ring_y2 [expr {$y + $rows * $w + ($rows - 1) * 1.09 + 1.57}]
    dict create x $x y $y hw $hw cx $cx nf $nf pitch $pitch rows $centres \
        ring [list $x $y $ring_x2 $ring_y2] \
        left [expr {$cx - $nf / 2 * $pitch - 0.2}] \
        right [expr {$cx + $nf / 2 * $pitch + 0.2}]
}

# top and bottom metal1 gate bars, inside the ring
proc outer_bars {frame} {
    set hw [dict get $frame hw]
    set first [lindex [dict get $frame rows] 0]
    set last  [lindex [dict get $frame rows] end]
    dict create \
        bottom [list [expr {$first - $hw - 0.425}] [expr {$first - $hw - 0.145}]] \
        top    [list [expr {$last + $hw + 0.145}] [expr {$last + $hw + 0.425}]]
}

proc strip_x {frame k} {
    dict with frame {}
    expr {$cx + ($k - $nf / 2) * $pitch}
}

proc finger_x {frame j} {
    dict with frame {}
    expr {$cx + ($j - $nf / 2 + 0.5) * $pitch}
}

# metal1 over a guard ring's whole centre line
proc ring_m1 {ring} {
    lassign $ring x1 y1 x2 y2
    area m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    area m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    area m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    area m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

# metal1 gate bar between y1 and y2 inside the ring, clear of its metal1
proc gate_m1 {frame y1 y2} {
    lassign [dict get $frame ring] rx1 ry1 rx2 ry2
    area m1 [expr {$rx1 + 0.26}] $y1 [expr {$rx2 - 0.26}] $y2
}

# Poly bar across the finger ends between p1 and p2, with a licon and an
# mcon over every finger at each height in rows. The generator's own gate
# contacts are painted again, so that the NPC squares merge into one strip.
proc gate_bar {frame p1 p2 rows} {
    set nf [dict get $frame nf]
    set first [expr {[finger_x $frame 0] - 0.165}]
    set last  [expr {[finger_x $frame [expr {$nf - 1}]] + 0.165}]
    area poly $first $p1 $last $p2
    set low  [expr {[tcl::mathfunc::min {*}$rows] - 0.085}]
    set high [expr {[tcl::mathfunc::max {*}$rows] + 0.085}]
    area li $first $low $last $high
    foreach layer {mcon pc} {
        foreach yc $rows {
            for {set j 0} {$j < $nf} {incr j} {
                set fx [finger_x $frame $j]
                area $layer [expr {$fx - 0.085}] [expr {$yc - 0.085}] \
                    [expr {$fx + 0.085}] [expr {$yc + 0.085}]
            }
        }
    }
}

# Gate bar to a feed outside the ring on metal2, with via1 on the bar at
# bar_x and on the feed at feed_x. The ring's metal1 stays closed.
proc hop {y1 y2 bar_x feed_x} {
    set x1 [expr {min($bar_x, $feed_x) - 0.3}]
    set x2 [expr {max($bar_x, $feed_x) + 0.3}]
    area m2 $x1 $y1 $x2 $y2
    foreach x [list $bar_x $feed_x] {
        area via1 [expr {$x - 0.2}] [expr {$y1 + 0.01}] [expr {$x + 0.2}] [expr {$y2 - 0.01}]
    }
}

# ----------------------------------------------------------------------------
# MOS straps
# ----------------------------------------------------------------------------
# Even strips (sources, the two outer ones among them) reach a metal2 band
# over the lower half of the fingers, odd strips (drains) one over the upper
# half. via1 sits next to the centre line and via2 on the outer part of each
# band, so the two never stack.
proc strap_mos {frame} {
    dict with frame {}
    set cy [lindex $rows 0]
    set low  [list [expr {$cy - $hw + 0.15}] [expr {$cy - 0.2}]]
    set high [list [expr {$cy + 0.2}] [expr {$cy + $hw - 0.15}]]
    set span [expr {$hw * 0.4}]

    area m2 $left [lindex $low 0] $right [lindex $low 1]
    area m2 $left [lindex $high 0] $right [lindex $high 1]

    # the strip is narrower than via1, so metal1 is widened past both of
    # the via's ends (via.5a)
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x $frame $k]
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

    dict create low $low high $high
}

# Rows of short fingers leave no room to split a band between via1 and via2
# in height, so via2 goes in the gaps between a band's via1 columns. Each
# band is 1.0 um of metal2 under as much metal3, and the bands keep 0.4 um
# apart on both, to the plates (met3.3d) and to limit S5 to VDD coupling.
proc strap_rows {frame} {
    dict with frame {}
    foreach cy $rows {
        area m2 $left [expr {$cy - 1.2}] $right [expr {$cy - 0.2}]
        area m2 $left [expr {$cy + 0.2}] $right [expr {$cy + 1.2}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [strip_x $frame $k]
            if {$k % 2 == 0} {
                set z1 [expr {$cy - 1.1}]
                set z2 [expr {$cy - 0.25}]
            } else {
                set z1 [expr {$cy + 0.25}]
                set z2 [expr {$cy + 1.1}]
            }
            area m1 [expr {$sx - 0.13}] [expr {$z1 - 0.05}] [expr {$sx + 0.13}] [expr {$z2 + 0.05}]
            area via1 [expr {$sx - 0.13}] $z1 [expr {$sx + 0.13}] $z2
        }
    }
}

# metal3 over the low (source) or high (drain) band of row r from x1 to x2,
# with via2 in every gap that it covers
proc band_m3 {frame r half x1 x2} {
    dict with frame {}
    set cy [lindex $rows $r]
    if {$half eq "low"} {
        set parity 0
        set m3 [list [expr {$cy - 1.2}] [expr {$cy - 0.2}]]
        set cut [list [expr {$cy - 1.16}] [expr {$cy - 0.265}]]
    } else {
        set parity 1
        set m3 [list [expr {$cy + 0.2}] [expr {$cy + 1.2}]]
        set cut [list [expr {$cy + 0.265}] [expr {$cy + 1.16}]]
    }
    area m3 $x1 [lindex $m3 0] $x2 [lindex $m3 1]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set sx [strip_x $frame $k]
        set g1 [expr {$sx + 0.2}]
        set g2 [expr {$sx + 0.76}]
        if {$g1 >= $x1 + 0.05 && $g2 <= $x2 - 0.05 && $g2 <= $right - 0.04} {
            area via2 $g1 [lindex $cut 0] $g2 [lindex $cut 1]
        }
    }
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

# Guard rings get mcons on all four sides. The side rows stop short of the
# corners, where full rows would bring mcons within 0.19 um of each other.
set ring_vias {viagb 100 viagt 100 viagl 80 viagr 80}

lassign $m6_size  w l nf
place sky130_fd_pr__nfet_01v8     M6  $m6_at  w $w l $l nf $nf {*}$ring_vias
lassign $m6c_size w l nf
place sky130_fd_pr__nfet_01v8     M6c $m6c_at w $w l $l nf $nf {*}$ring_vias
lassign $m5_size  w l nf
place sky130_fd_pr__nfet_01v8_lvt M5  $m5_at  w $w l $l nf $nf m $m5_rows {*}$ring_vias
place sky130_fd_pr__res_high_po_5p73 Rs  $rs_at  w 5.73 l $rs_l nx 4 {*}$ring_vias
place sky130_fd_pr__res_high_po_0p35 Rb5 $rb5_at w 0.35 l $rb5_l {*}$ring_vias

set m6  [mos_frame $m6_at  $m6_size]
set m6c [mos_frame $m6c_at $m6c_size]
set m5  [mos_frame $m5_at  $m5_size $m5_rows]

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
# At L 0.15 the generator contacts each finger at one end only, alternating
# top and bottom. The poly bars join both ends of every finger of M5 and
# M6c. M6 at L 0.3 is contacted at both ends by the generator.
lassign $vbn_x  vbn_left vbn_right
lassign $vbnc_x vbnc_left vbnc_right
lassign $g5_x   g5_left g5_right
lassign $drop_y drop_low drop_high
lassign $band_y band_low band_high

foreach frame [list $m6 $m6c $m5] {
    dict for {side span} [outer_bars $frame] {
        gate_m1 $frame {*}$span
    }
}

foreach frame [list $m6c $m5] {
    set hw [dict get $frame hw]
    set first [lindex [dict get $frame rows] 0]
    set last  [lindex [dict get $frame rows] end]
    gate_bar $frame [expr {$first - $hw - 0.44}] [expr {$first - $hw - 0.11}] \
        [list [expr {$first - $hw - 0.275}]]
    gate_bar $frame [expr {$last + $hw + 0.11}] [expr {$last + $hw + 0.44}] \
        [list [expr {$last + $hw + 0.275}]]
}

# M5's bar between its rows feeds the inner ends of both
lassign [dict get $m5 rows] m5_row0 m5_row1
set m5_hw [dict get $m5 hw]
set mid_m1 [list [expr {$m5_row0 + $m5_hw + 0.145}] [expr {$m5_row1 - $m5_hw - 0.145}]]
gate_bar $m5 [expr {$m5_row0 + $m5_hw + 0.11}] [expr {$m5_row1 - $m5_hw - 0.11}] \
    [list [expr {$m5_row0 + $m5_hw + 0.275}] [expr {$m5_row1 - $m5_hw - 0.275}]]
gate_m1 $m5 {*}$mid_m1

# VBN feeds M6 from the left, VBNC feeds M6c from the right
set m6_bars  [outer_bars $m6]
set m6c_bars [outer_bars $m6c]
set m5_bars  [outer_bars $m5]
set vbn_mid  [expr {($vbn_left + $vbn_right) / 2}]
set vbnc_mid [expr {($vbnc_left + $vbnc_right) / 2}]
lassign [dict get $m6 ring]  m6_x1 m6_y1 m6_x2 m6_y2
lassign [dict get $m6c ring] m6c_x1 m6c_y1 m6c_x2 m6c_y2
lassign [dict get $m5 ring]  m5_x1 m5_y1 m5_x2 m5_y2

area m1 $vbn_left $drop_low $vbn_right [lindex [dict get $m6_bars top] 1]
area m1 $vbnc_left $drop_low $vbnc_right [lindex [dict get $m6c_bars top] 1]
dict for {side span} $m6_bars {
    hop {*}$span [expr {$m6_x1 + 0.55}] $vbn_mid
}
dict for {side span} $m6c_bars {
    hop {*}$span [expr {$m6c_x2 - 0.55}] $vbnc_mid
}

# ----------------------------------------------------------------------------
# MOS straps
# ----------------------------------------------------------------------------
# The straps, risers and via rows from VDD through M5, M6c and M6 to VSS are
# sized for 7 mA with 1.5x margin on the kit's LEF ratings, above the 5 mA
# that the bias sets today.
set m6_bands  [strap_mos $m6]
set m6c_bands [strap_mos $m6c]
strap_rows $m5

# ----------------------------------------------------------------------------
# VSS and guard rings
# ----------------------------------------------------------------------------
set bypass_right [expr {[lindex $bypass_x end] + [lindex $bypass_size 0] + 1.86}]
set bypass_top   [expr {$bypass_y + [lindex $bypass_size 1] + 0.4}]
area m3 0 $bypass_y $bypass_right $bypass_top

# M6's sources straight down onto the bypass bottom plates
set m6_left  [dict get $m6 left]
set m6_right [dict get $m6 right]
area m3 $m6_left [expr {$bypass_top - 0.4}] $m6_right [lindex [dict get $m6_bands low] 1]

# M6's ring reaches that strap from its bottom side, widened below for the vias
set ring_mid [expr {($m6_left + $m6_right) / 2}]
area m1 $m6_left [expr {$m6_y1 - 1.0}] $m6_right [expr {$m6_y1 + 0.115}]
area m2 $m6_left [expr {$m6_y1 - 1.0}] $m6_right [expr {$m6_y1 - 0.2}]
area via1 [expr {$m6_left + 0.06}] [expr {$m6_y1 - 0.94}] [expr {$ring_mid - 0.25}] [expr {$m6_y1 - 0.26}]
area via2 [expr {$ring_mid + 0.25}] [expr {$m6_y1 - 0.94}] [expr {$m6_right - 0.06}] [expr {$m6_y1 - 0.26}]

# The other rings join M6's on metal1, so no ring reaches VSS through
# locali alone. The bridges are 2 um columns, because metal1 over 3 um
# wide would need 0.28 um to the gate bars (met1.3).
set rs_ring  [list [lindex $rs_at 0] [lindex $rs_at 1] \
    [expr {[lindex $rs_at 0] + 25.49}] [expr {[lindex $rs_at 1] + $rs_l + 5.29}]]
set rb5_ring [list [lindex $rb5_at 0] [lindex $rb5_at 1] \
    [expr {[lindex $rb5_at 0] + 1.48}] [expr {[lindex $rb5_at 1] + $rb5_l + 5.29}]]
foreach ring [list [dict get $m6 ring] [dict get $m6c ring] $rs_ring [dict get $m5 ring] $rb5_ring] {
    ring_m1 $ring
}

foreach {lower upper} [list [dict get $m6 ring] [dict get $m6c ring] \
        [dict get $m6c ring] $rs_ring $rs_ring [dict get $m5 ring]] {
    set x1 [expr {max([lindex $lower 0], [lindex $upper 0]) + 1.0}]
    set x2 [expr {min([lindex $lower 2], [lindex $upper 2]) - 1.0}]
    foreach x [list $x1 [expr {$x2 - 2.0}]] {
        area m1 $x [lindex $lower 3] [expr {$x + 2.0}] [lindex $upper 1]
    }
}
area m1 $m5_x2 [expr {$m5_y1 + 2.0}] [lindex $rb5_ring 0] [expr {$m5_y2 - 1.0}]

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
area m3 $m6_left [lindex [dict get $m6_bands high] 0] $m6_right [lindex [dict get $m6c_bands low] 1]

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
}
area m1 $leg_left [lindex $so_bar 0] $leg_right [lindex $so_bar 1]
area m2 $leg_left [lindex $so_bar 0] $vbnc_right [lindex $so_bar 1]

# The SO bar's metal1 stops inside Rs's ring, so its metal2 widens from the
# last leg onward to carry the whole output current alone.
set so_top [expr {[lindex $m5_at 1] - 0.5}]
area m2 [expr {$leg_left + 3 * 6.21}] [lindex $so_bar 0] $vbnc_right $so_top
for {set leg 0} {$leg < 4} {incr leg} {
    set lx [expr {$leg_left + $leg * 6.21}]
    set x1 [expr {$lx + 0.1}]
    set x2 [expr {$lx + 5.59}]
    area via1 $x1 [expr {[lindex $s5_bar 0] + 0.1}] $x2 [expr {[lindex $s5_bar 0] + 0.92}]
    area via2 $x1 [expr {[lindex $s5_bar 1] - 0.925}] $x2 [expr {[lindex $s5_bar 1] - 0.1}]
    area via1 $x1 [expr {[lindex $so_bar 0] + 0.1}] $x2 [expr {[lindex $so_bar 1] - 0.1}]
}

# S5 plate from M6c's drains over Rs to M5's lower row, whose sources it
# takes directly. The upper row's sources come down a riser on the left.
lassign $s5_route_x route_left route_right
set m5_left  [dict get $m5 left]
set m5_right [dict get $m5 right]
set s5_left  [expr {min($m5_left, $leg_left) - 0.2}]
set s5_right [expr {max($m6c_x2, $leg_right) + 0.1}]
area m3 $s5_left [lindex [dict get $m6c_bands high] 0] $s5_right [expr {$m5_row0 - 0.2}]
band_m3 $m5 0 low $s5_left [expr {$m5_right + 0.2}]
band_m3 $m5 1 low $route_left [expr {$m5_right - 0.9}]
area m3 $route_left [expr {$m5_row0 - 1.2}] $route_right [expr {$m5_row1 - 0.2}]

# ----------------------------------------------------------------------------
# SO and RFOUT
# ----------------------------------------------------------------------------
set cout_left   [lindex $cout_x 0]
set cout_right  [expr {[lindex $cout_x end] + [lindex $cout_size 0] + 1.86}]
set cout_bottom [lindex $cout_y 0]
set cout_top    [expr {[lindex $cout_y end] + [lindex $cout_size 1] + 0.4}]

area m2 $vbnc_left [lindex $so_bar 0] [expr {$cout_left + 0.3}] $so_top
area m3 $vbnc_left [lindex $so_bar 0] [expr {$cout_left + 0.5}] $so_top
area via2 [expr {$vbnc_left + 0.06}] [expr {[lindex $so_bar 0] + 0.06}] \
    [expr {$cout_left + 0.24}] [expr {$so_top - 0.06}]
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

# feed down the left side to M5's three gate bars
set g5_mid [expr {($g5_left + $g5_right) / 2}]
set hop_mid [expr {($m5_row0 + $m5_row1) / 2}]
area m1 $g5_left [lindex [dict get $m5_bars bottom] 0] $g5_right $g5_high
dict for {side span} $m5_bars {
    hop {*}$span [expr {$m5_x1 + 0.55}] $g5_mid
}
hop [expr {$hop_mid - 0.3}] [expr {$hop_mid + 0.3}] [expr {$m5_x1 + 0.55}] $g5_mid

# Rb5 from M5's lower gate bar to the VDD plate, its head metal1 widened
# where the via1 lands
lassign $rb5_at rb5_x rb5_y
set rb5_cx   [expr {$rb5_x + 0.74}]
set rb5_cy   [expr {$rb5_y + $rb5_l / 2 + 2.645}]
set rb5_head [expr {$rb5_cy + ($rb5_l - 0.16) / 2}]
lassign [dict get $m5_bars bottom] g5_bar_low g5_bar_high
area m1 [expr {$rb5_cx - 0.16}] $g5_bar_low [expr {$rb5_cx + 0.16}] $g5_bar_high
hop $g5_bar_low $g5_bar_high [expr {$m5_x2 - 0.55}] $rb5_cx
stack [expr {$rb5_cx - 0.4}] [expr {$rb5_head + 0.13}] [expr {$rb5_cx + 0.4}] [expr {$rb5_head + 2.03}] m1 m3

# ----------------------------------------------------------------------------
# VDD plate over M5's drains
# ----------------------------------------------------------------------------
# The upper row's drains are under the plate. The lower row's go up a
# riser on the right, past the end of the upper row's source band.
set vdd_riser [list [expr {$m5_right - 0.5}] [expr {$m5_right + 1.6}]]
band_m3 $m5 1 high [lindex $m5_at 0] [expr {$vbnc_left - 0.1}]
band_m3 $m5 0 high [expr {$route_right + 0.4}] [lindex $vdd_riser 1]
area m3 [lindex $vdd_riser 0] [expr {$m5_row0 + 0.2}] [lindex $vdd_riser 1] [expr {$m5_row1 + 1.2}]
area m3 [lindex $m5_at 0] [expr {$m5_row1 + 0.2}] [expr {$vbnc_left - 0.1}] $top_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
mark IN3   m3 [expr {$cc3_x + 0.5}] [expr {$uy1 - 1.0}]
mark RFOUT m5 [expr {$cout_right - 3.0}] [expr {($cout_bottom + $cout_top) / 2}]
mark VBN   m4 1.0 [expr {($band_low + $band_high) / 2}]
mark VBNC  m4 [expr {$bypass_right - 1.2}] [expr {($band_low + $band_high) / 2}]
pin  VDD   m3 [lindex $m5_at 0] [expr {$top_y - 1.0}] [expr {$vbnc_left - 0.1}] $top_y
pin  VSS   m3 $m6_left $bypass_top $m6_right [expr {$m6_y1 - 1.0}]

gds write emmlna_buffer
quit -noprompt
