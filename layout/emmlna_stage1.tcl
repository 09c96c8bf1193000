# ============================================================================
# emmlna_stage1.tcl    layout of the shunt-feedback cascode input stage
# ============================================================================
# The Cin bank with Cf over it is on the left and the VBC bypass on the right.
# Between them the VB1 bypass lies at the bottom, with the VSS strap along its
# top edge, and M1, M1c, RL1 and Rf are stacked over it on the supply current's
# path. M1 stands next to the Cin bank, which feeds its gate directly. Lengths
# in um.

set cell emmlna_stage1

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set finger_w   2.5
set gate_l     0.15
set m1_nf      56               ;# fingers a row, in two rows
set m1c_nf     80
set m1_rows    {1 1}            ;# licon rows added on the top and bottom gate bars
set m1c_rows   {1 1}
set m1_columns 3                ;# metal3 columns out of each source and drain band
set m1c_columns 6               ;# metal2 columns out of each source and drain band

set cin_unit   {25 25 2 2}      ;# w l nx ny
set cb1_unit   {30 30 2 1}
set cbc_unit   {25 25 1 2}
set cf_unit    {25 20 1 1}

set rg1_size   {0.35 5.0}       ;# w l
set rl1_size   {5.73 1.1}
set rf_size    {2.85 5.8}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set bank_gap   2.0              ;# Cin bank to the VB1 bank
set cf_gap     1.2              ;# Cin bank to Cf
set g1_gap     1.2              ;# Cin bank to the G1 vias beside M1
set m1_gap     2.3              ;# Cin bank to M1's guard ring
set rg1_gap    1.55             ;# M1's guard ring to Rg1's centre line
set link_w     1.6              ;# VBC riser on metal3
set vss_h      3.0              ;# VSS strap on metal3 over the VB1 bank
set d1_h       2.4              ;# D1 strap between M1 and M1c
set column_w   1.1              ;# M1c's metal2 columns
set riser_w    0.8              ;# M1's metal3 columns
set landing_w  2.6              ;# their landings on the bands
set piece_l    1.5              ;# metal2 pieces from M1c's gate bars to their straps
set ring_gap   1.5              ;# M1's gate bars to its guard ring
set m1c_gap    1.6              ;# M1c's gate bars to its guard ring
set d1_gap     1.0              ;# M1's guard ring to the D1 strap
set rf_offset  -12.0            ;# Rf left of RL1, which is centred over M1c
set rf_room    1.7              ;# headroom for Rf to grow 30% in length
set lp1_w      3.0              ;# LP1 riser

# Widths and cut counts on the path from LP1 to VSS carry a 10 mA design
# current at no more than two thirds of the kit's LEF ratings. G1 runs on
# the Cin and Cf top plates, whose bottom plates shield it from the
# substrate, and over the short gap from the Cin bank to M1's gate bars,
# since the noise figure follows G1's capacitance closely.

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# cut on its own, or a cut with metal 0.06 around it on both layers
proc via {type x0 y0 x1 y1 {pad 0.06}} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach layer [dict get $layers $type] {
        rect $layer [expr {$x0 - $pad}] [expr {$y0 - $pad}] \
                    [expr {$x1 + $pad}] [expr {$y1 + $pad}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# metal1 pad up to the named metal, centred on x y
proc stack {top x y {half 0.3}} {
    set x0 [expr {$x - $half}]
    set x1 [expr {$x + $half}]
    set y0 [expr {$y - $half}]
    set y1 [expr {$y + $half}]
    foreach type {via1 via2 via3} metal {metal2 metal3 metal4} {
        via $type $x0 $y0 $x1 $y1
        if {$metal eq $top} break
    }
}

# metal1 area up to metal3 with arrays of via1 and via2 over all of it
proc stack_area {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x1 - 0.03}] [expr {$y1 - 0.03}]
    rect via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# generated device with its own origin moved to x y
proc place {name device x y args} {
    set flip [expr {[lindex $args 0] eq "sideways"}]
    if {$flip} { set args [lrange $args 1 end] }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx0 fy0
    lassign [instance list abutment $name] ax0 ay0 ax1
    set ox [expr {$flip ? $ax1 + $fx0 : $ax0 - $fx0}]
    set oy [expr {$ay0 - $fy0}]
    lassign [box values] bx0 by0
    move to [expr {$bx0 + [um $x] - $ox}] [expr {$by0 + [um $y] - $oy}]
    select clear
}

# one generator for each drawn width of res_high_po
proc res_high_po {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# MIM bank: unit pitch and the x of a strap on each column's top plate, at
# its left edge, its middle or its right edge
proc mim_size {unit} {
    lassign $unit w l nx ny
    set pitch_x [expr {$w + 1.86 + 1.2}]
    set pitch_y [expr {$l + 0.4 + 1.2}]
    return [list [expr {$nx * $pitch_x - 1.2}] [expr {$ny * $pitch_y - 1.2}]]
}
proc mim_tops {unit x0 {at middle}} {
    lassign $unit w l nx
    set offset [dict get [list left 0.755 middle [expr {$w / 2.0 + 0.2}] right [expr {$w - 0.355}]] $at]
    set tops {}
    for {set col 0} {$col < $nx} {incr col} {
        lappend tops [expr {$x0 + $col * ($w + 3.06) + $offset}]
    }
    return $tops
}
proc mim {name unit x0 y0 args} {
    lassign $unit w l nx ny
    lassign [mim_size $unit] width height
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $width / 2.0}] \
        [expr {$y0 + $height / 2.0}] {*}$args w $w l $l nx $nx ny $ny
    # one bottom plate for the whole bank
    rect metal3 $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
}

# Top plates joined by a metal4 bar past the edge at y (above or below). The
# stubs start inside the edge, where a bank of one row ends its top plates.
proc mim_join {unit x0 edge side {reach {}} {at middle}} {
    set tops [mim_tops $unit $x0 $at]
    set near [expr {$edge + $side * 1.2}]
    set far  [expr {$edge + $side * 2.0}]
    set inner [expr {$edge - $side * 0.4}]
    foreach x $tops {
        rect metal4 [expr {$x - 0.26}] [expr {min($inner, $far)}] \
                    [expr {$x + 0.26}] [expr {max($inner, $far)}]
    }
    set xs [concat $tops $reach]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {min($near, $far)}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] [expr {max($near, $far)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# ----------------------------------------------------------------------------
# MOS geometry
# ----------------------------------------------------------------------------
# Offsets from a row's centre line. The generator's gate contacts sit in the
# first licon row past each end of the diffusion; a bar adds rows outside
# it at the licon pitch. Rows of one generator call are w + 1.09 apart.
set half_w    [expr {$finger_w / 2.0}]
set row_pitch [expr {$finger_w + 1.09}]

proc bar_top {rows} {
    global half_w
    return [expr {$half_w + 0.36 + 0.34 * $rows}]  ;# top of the outer licon row
}
proc ring_offset {rows gap} {
    expr {[bar_top [tcl::mathfunc::max {*}$rows]] + 0.35 + $gap}
}
proc ring_half {nf}     { expr {$nf * 0.24 + 0.57} }

proc stripe {x nf j} { expr {$x + ($j - $nf / 2.0) * 0.48} }
proc finger {x nf i} { expr {$x + ($i - ($nf - 1) / 2.0) * 0.48} }

# centres of the metal2 columns, each over an equal share of the fingers
proc columns {x nf count} {
    set share [expr {$nf * 0.48 / $count}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x + ($k - ($count - 1) / 2.0) * $share}]
    }
    return $xs
}

# Poly bar past the diffusion edge at edge, above it (side 1) or below it
# (side -1), under li and metal1, with rows licon rows added. Licons fill
# the first row on the fingers of the given parity, which the generator
# contacts at the other end, and mcons sit on that row and on every second
# row after it. Returns the span of the metal1 bar.
proc gate_bar {x nf edge side rows parity} {
    set top  [expr {0.36 + 0.34 * $rows}]
    set px0  [expr {[finger $x $nf 0] - 0.165}]
    set px1  [expr {[finger $x $nf [expr {$nf - 1}]] + 0.165}]
    set mx0  [expr {[stripe $x $nf 0] - 0.2}]
    set mx1  [expr {[stripe $x $nf $nf] + 0.2}]
    foreach {layer near far x0 x1} [list poly 0.08 [expr {$top + 0.08}] $px0 $px1 \
            locali 0.19 $top $px0 $px1 metal1 0.16 [expr {$top + 0.03}] $mx0 $mx1] {
        set a [expr {$edge + $side * $near}]
        set b [expr {$edge + $side * $far}]
        rect $layer $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
    }

    for {set row 1} {$row <= $rows} {incr row} {
        set c0 [expr {$edge + $side * (0.19 + 0.34 * $row)}]
        set c1 [expr {$edge + $side * (0.36 + 0.34 * $row)}]
        set box [list [expr {$px0 + 0.08}] [expr {min($c0, $c1)}] [expr {$px1 - 0.08}] [expr {max($c0, $c1)}]]
        rect pc {*}$box
        if {$row % 2 == 0} { rect mcon {*}$box }
    }

    set c0 [expr {$edge + $side * 0.19}]
    set c1 [expr {$edge + $side * 0.36}]
    for {set i $parity} {$i < $nf} {incr i 2} {
        set xf [finger $x $nf $i]
        set box [list [expr {$xf - 0.085}] [expr {min($c0, $c1)}] [expr {$xf + 0.085}] [expr {max($c0, $c1)}]]
        rect pc {*}$box
        rect mcon {*}$box
    }
    set a [expr {$edge + $side * 0.16}]
    set b [expr {$edge + $side * ($top + 0.03)}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# metal2 strap from x0 on over a metal1 bar from bar_x0 to bar_x1
proc gate_strap {x0 y0 y1 bar_x0 bar_x1} {
    rect metal2 $x0 $y0 $bar_x1 $y1
    rect via1 [expr {$bar_x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$bar_x1 - 0.03}] [expr {$y1 - 0.03}]
}

# Gate bars of a one-row device across both ends of the fingers, rows giving
# the licon rows added at the top and at the bottom. Short metal2 pieces
# between the columns take each metal1 bar up to a metal3 strap along its
# outer edge, which runs on to the riser edge at reach.
proc gate_bars {x y nf rows cols reach} {
    global half_w column_w piece_l
    set mx0 [expr {[stripe $x $nf 0] - 0.2}]
    set mx1 [expr {[stripe $x $nf $nf] + 0.2}]
    foreach side {1 -1} count $rows parity {0 1} {
        lassign [gate_bar $x $nf [expr {$y + $side * $half_w}] $side $count $parity] m0 m1
        set lo [expr {$side > 0 ? max($m0, $m1 - 0.6) : $m0}]
        set hi [expr {$side > 0 ? $m1 : min($m1, $m0 + 0.6)}]
        set edges [list $mx0]
        foreach cx $cols {
            lappend edges [expr {$cx - $column_w / 2.0 - 0.3}] [expr {$cx + $column_w / 2.0 + 0.3}]
        }
        lappend edges $mx1
        foreach {e0 e1} $edges {
            if {$e1 - $e0 < 0.6} continue
            set e0 [expr {max($e0, ($e0 + $e1 - $piece_l) / 2.0)}]
            set e1 [expr {min($e1, $e0 + $piece_l)}]
            rect metal2 $e0 $lo $e1 $hi
            rect via1 [expr {$e0 + 0.03}] [expr {$lo + 0.03}] [expr {$e1 - 0.03}] [expr {$hi - 0.03}]
            rect via2 [expr {$e0 + 0.05}] [expr {$lo + 0.05}] [expr {$e1 - 0.05}] [expr {$hi - 0.05}]
        }
        rect metal3 [expr {min($mx0, $reach)}] $lo [expr {max($mx1, $reach)}] $hi
    }
}

# Source and drain bands: a metal2 band from lo to hi over the centre line
# picks up the metal1 on every second stripe through via1. Where the
# generator draws no metal1 (mcons 1), the stripe's metal1 and mcons cover
# the band's height alone, which keeps it short beside the gates.
proc band {x y nf parity lo hi {mcons 0}} {
    set lo [expr {$y + $lo}]
    set hi [expr {$y + $hi}]
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set xs [stripe $x $nf $j]
        if {$mcons} {
            rect metal1 [expr {$xs - 0.13}] [expr {$lo - 0.06}] [expr {$xs + 0.13}] [expr {$hi + 0.06}]
            rect mcon [expr {$xs - 0.085}] $lo [expr {$xs + 0.085}] $hi
        }
        rect metal1 [expr {$xs - 0.13}] $lo [expr {$xs + 0.13}] $hi
        rect via1 [expr {$xs - 0.13}] [expr {$lo + 0.03}] [expr {$xs + 0.13}] [expr {$hi - 0.03}]
    }
    set first [stripe $x $nf $parity]
    set last  [stripe $x $nf [expr {$nf - $parity}]]
    rect metal2 [expr {$first - 0.13}] $lo [expr {$last + 0.13}] $hi
}

# metal2 columns from a band edge at y_from out to a strap edge at y_to
proc band_columns {cols y_from y_to} {
    global column_w
    foreach cx $cols {
        rect metal2 [expr {$cx - $column_w / 2.0}] [expr {min($y_from, $y_to)}] \
                    [expr {$cx + $column_w / 2.0}] [expr {max($y_from, $y_to)}]
    }
}

# metal3 columns from y0 to y1, each widened into a landing with via2 on
# the metal2 bands from lo to hi
proc risers {cols y0 y1 bands} {
    global riser_w landing_w
    foreach cx $cols {
        rect metal3 [expr {$cx - $riser_w / 2.0}] $y0 [expr {$cx + $riser_w / 2.0}] $y1
        foreach {lo hi} $bands {
            rect metal3 [expr {$cx - $landing_w / 2.0}] $lo [expr {$cx + $landing_w / 2.0}] $hi
            rect via2 [expr {$cx - $landing_w / 2.0 + 0.07}] [expr {$lo + 0.06}] \
                      [expr {$cx + $landing_w / 2.0 - 0.07}] [expr {$hi - 0.06}]
        }
    }
}

# Metal1 up both sides of a MOS guard ring, so that its upper and lower
# sides meet on metal1 and not only through li. The generator draws no side
# contacts, which clash with the upper and lower rows at the corners.
proc ring_sides {x y half offset} {
    foreach side {-1 1} {
        set xs [expr {$x + $side * $half}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y - $offset - 0.115}] \
                    [expr {$xs + 0.115}] [expr {$y + $offset + 0.115}]
    }
}

# guard ring side: metal1 widened and via1 to the metal2 strap over it
proc ring_tie {x0 x1 y_ring side} {
    set a [expr {$y_ring - $side * 0.115}]
    set b [expr {$y_ring + $side * 0.205}]
    rect metal1 $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
    rect via1 [expr {$x0 + 0.03}] [expr {min($a, $b) + 0.03}] [expr {$x1 - 0.03}] [expr {max($a, $b) - 0.03}]
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
drc off
load $cell
units internal
snap internal

# ----------------------------------------------------------------------------
# Cin bank with Cf over it
# ----------------------------------------------------------------------------
# The bank is flipped, so that its bottom plate contacts lie on the left of
# each column and the right column's top plate reaches the edge facing M1.
lassign [mim_size $cin_unit] cin_w cin_h
mim xcin $cin_unit 0 0 sideways

# Cf's top plate spans both columns and joins them through metal4 bridges
# over the gap. Its bottom plate contact, on its right, takes FB.
lassign [mim_size $cf_unit] cf_w cf_h
set cf_x0 [expr {($cin_w - $cf_w) / 2.0}]
set cf_y0 [expr {$cin_h + $cf_gap}]
place xcf sky130_fd_pr__cap_mim_m3_1 [expr {$cf_x0 + $cf_w / 2.0}] \
    [expr {$cf_y0 + $cf_h / 2.0}] w [lindex $cf_unit 0] l [lindex $cf_unit 1]

set cin_unit_w [lindex $cin_unit 0]
set cf_unit_w  [lindex $cf_unit 0]
set cin_pitch  [expr {$cin_unit_w + 3.06}]
foreach col {0 1} {
    set top_x0 [expr {$cin_w - $col * $cin_pitch - $cin_unit_w - 0.005}]
    set top_x1 [expr {$cin_w - $col * $cin_pitch - 0.395}]
    set x0 [expr {max($top_x0, $cf_x0 + 0.395) + 1.0}]
    set x1 [expr {min($top_x1, $cf_x0 + $cf_unit_w) - 1.0}]
    rect metal4 $x0 [expr {$cin_h - 0.6}] $x1 [expr {$cf_y0 + 1.0}]
}

# ----------------------------------------------------------------------------
# VB1 bypass bank and the VSS strap over it
# ----------------------------------------------------------------------------
lassign [mim_size $cb1_unit] cb1_w cb1_h
set cb1_x0 [expr {$cin_w + $bank_gap}]
mim xcb1 $cb1_unit $cb1_x0 0

set m1_off  [ring_offset $m1_rows $ring_gap]
set m1_ring [expr {$row_pitch / 2.0 + $m1_off}]
set m1_half [ring_half $m1_nf]
set m1_x    [expr {$cin_w + $m1_gap + $m1_half}]
set m1_y    [expr {$cb1_h + $vss_h + $m1_ring + 0.115}]
set vss_x0  [expr {$m1_x - $m1_half - 0.4}]
set vss_x1  [expr {$m1_x + $m1_half + 0.4}]
set vss_y1  [expr {$m1_y - $m1_ring - 0.115}]
set vss_m2  [expr {$m1_y - $m1_ring + 0.115}]
rect metal3 $vss_x0 $cb1_h $vss_x1 $vss_y1
rect metal2 $vss_x0 [expr {$cb1_h + 0.4}] $vss_x1 $vss_m2
rect via2 [expr {$vss_x0 + 0.1}] [expr {$cb1_h + 0.5}] [expr {$vss_x1 - 0.1}] [expr {$vss_y1 - 0.1}]

# ----------------------------------------------------------------------------
# M1 in two rows of fingers
# ----------------------------------------------------------------------------
# The rows share the gate bar between them. Each row's D1 band sits in its
# middle, away from the gate bars, because every fF between D1 and G1 is
# multiplied on the input.
set m1_a [expr {$m1_y - $row_pitch / 2.0}]
set m1_b [expr {$m1_y + $row_pitch / 2.0}]
place xm1 sky130_fd_pr__nfet_01v8 $m1_x $m1_y nf $m1_nf m 2 w $finger_w l $gate_l \
    viadrn 0 viasrc 0 viagt 100 viagb 100 set_y_to_guard [expr {$m1_off - $half_w - 0.44}]

# gate bars: the generator contacts the even fingers at the outer ends and
# the odd ones at the middle
lassign [gate_bar $m1_x $m1_nf [expr {$m1_b + $half_w}] 1 [lindex $m1_rows 0] 1] top_y0 top_y1
lassign [gate_bar $m1_x $m1_nf [expr {$m1_a - $half_w}] -1 [lindex $m1_rows 1] 1] bot_y0 bot_y1
gate_bar $m1_x $m1_nf [expr {$m1_a + $half_w}] 1 0 0
gate_bar $m1_x $m1_nf [expr {$m1_b - $half_w}] -1 0 0
set m1_px0 [expr {[finger $m1_x $m1_nf 0] - 0.165}]
set m1_px1 [expr {[finger $m1_x $m1_nf [expr {$m1_nf - 1}]] + 0.165}]
set m1_mx0 [expr {[stripe $m1_x $m1_nf 0] - 0.2}]
set m1_mx1 [expr {[stripe $m1_x $m1_nf $m1_nf] + 0.2}]
rect poly   $m1_px0 [expr {$m1_a + $half_w + 0.08}] $m1_px1 [expr {$m1_b - $half_w - 0.08}]
rect locali $m1_px0 [expr {$m1_a + $half_w + 0.19}] $m1_px1 [expr {$m1_b - $half_w - 0.19}]
rect metal1 $m1_mx0 [expr {$m1_a + $half_w + 0.16}] $m1_mx1 [expr {$m1_b - $half_w - 0.16}]

# Sources (even) down to VSS and drains (odd) up to D1 on metal3 columns
# through both rows. The columns cross the gate bars narrow and land wide
# on the bands.
set m1_cols  [columns $m1_x $m1_nf $m1_columns]
set quarter  [expr {$m1_nf * 0.48 / $m1_columns / 4.0}]
set vss_cols [lmap cx $m1_cols {expr {$cx - $quarter}}]
set d1_cols  [lmap cx $m1_cols {expr {$cx + $quarter}}]
set d1_y0 [expr {$m1_y + $m1_ring + $d1_gap}]
set d1_y1 [expr {$d1_y0 + $d1_h}]
set s_bands {}
set d_bands {}
foreach row [list $m1_a $m1_b] {
    band $m1_x $row $m1_nf 0 -1.0 -0.4 1
    band $m1_x $row $m1_nf 1 -0.24 0.36 1
    lappend s_bands [expr {$row - 1.0}] [expr {$row - 0.4}]
    lappend d_bands [expr {$row - 0.24}] [expr {$row + 0.36}]
}
risers $vss_cols [expr {$vss_y1 - 0.5}] [expr {$m1_b - 0.4}] $s_bands
risers $d1_cols  [expr {$m1_a - 0.24}] [expr {$d1_y0 + 0.5}] $d_bands

# G1 straps on metal2 over the bars, out over the ring and up to the Cin
# bank's right column on metal4
set g1_x0 [expr {$cin_w + $g1_gap}]
set g1_x1 [expr {$g1_x0 + 0.5}]
foreach y0 [list [expr {$top_y1 - 0.5}] $bot_y0 [expr {$m1_y - 0.25}]] {
    set y1 [expr {$y0 + 0.5}]
    gate_strap $g1_x0 $y0 $y1 $m1_mx0 $m1_mx1
    rect via2 [expr {$g1_x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$g1_x1 - 0.05}] [expr {$y1 - 0.05}]
    rect metal3 $g1_x0 $y0 $g1_x1 $y1
    rect via3 [expr {$g1_x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$g1_x1 - 0.05}] [expr {$y1 - 0.05}]
    rect metal4 [expr {$cin_w - 1.0}] $y0 $g1_x1 $y1
}

# guard ring: metal1 up its sides, its lower side to the VSS strap
ring_sides $m1_x $m1_y $m1_half $m1_ring
ring_tie [expr {$m1_x - $m1_half + 0.3}] [expr {$m1_x + $m1_half - 0.3}] [expr {$m1_y - $m1_ring}] -1

# ----------------------------------------------------------------------------
# Rg1 from the VB1 bar to the middle G1 strap
# ----------------------------------------------------------------------------
lassign $rg1_size rg1_w rg1_l
set rg1_x   [expr {$m1_x + $m1_half + $rg1_gap}]
set rg1_bot [expr {$cb1_h + 1.6}]
set rg1_y   [expr {$rg1_bot + $rg1_l / 2.0 + 1.0}]
set rg1_top [expr {$rg1_y + $rg1_l / 2.0 + 1.0}]
lassign [mim_join $cb1_unit $cb1_x0 $cb1_h 1 $rg1_x left] vb1_y0 vb1_y1
place xrg1 [res_high_po $rg1_w] $rg1_x $rg1_y l $rg1_l viagl 100
stack metal4 $rg1_x $rg1_bot 0.25
stack metal2 $rg1_x $rg1_top 0.25
rect metal2 $m1_mx1 [expr {$m1_y - 0.25}] [expr {$rg1_x + 0.25}] [expr {$m1_y + 0.25}]
rect metal2 [expr {$rg1_x - 0.25}] [expr {min($m1_y, $rg1_top) - 0.25}] \
            [expr {$rg1_x + 0.25}] [expr {max($m1_y, $rg1_top) + 0.25}]

# its ring to M1's lower side
set ring_y [expr {$m1_y - $m1_ring}]
rect metal1 [expr {$m1_x + $m1_half - 0.5}] [expr {$ring_y - 0.205}] [expr {$rg1_x - 0.6}] [expr {$ring_y + 0.115}]

# ----------------------------------------------------------------------------
# M1c over the D1 strap
# ----------------------------------------------------------------------------
set m1c_off  [ring_offset $m1c_rows $m1c_gap]
set m1c_half [ring_half $m1c_nf]
set m1c_x    [expr {$m1_x - $m1_half + $m1c_half}]
set m1c_y    [expr {$d1_y1 + 0.05 + $m1c_off + 0.115}]

# The generator calls the even stripes drains. A "+" puts a stripe's metal1
# at its lower end and a "-" at its upper end.
place xm1c sky130_fd_pr__nfet_01v8 $m1c_x $m1c_y nf $m1c_nf w $finger_w l $gate_l \
    viadrn +50 viasrc -50 viagt 100 viagb 100 set_y_to_guard [expr {$m1c_off - $half_w - 0.44}]

set vbc_x0   [expr {$cb1_x0 + $cb1_w + $bank_gap}]
set vbc_x1   [expr {$vbc_x0 + $link_w}]
set m1c_cols [columns $m1c_x $m1c_nf $m1c_columns]
gate_bars $m1c_x $m1c_y $m1c_nf $m1c_rows $m1c_cols $vbc_x1

# sources (even) down to D1, drains (odd) up to OUT1
set out_y0 [expr {$m1c_y + $m1c_off + 0.165}]
band $m1c_x $m1c_y $m1c_nf 0 -0.84 -0.2
band $m1c_x $m1c_y $m1c_nf 1 0.2 0.84
band_columns $m1c_cols [expr {$m1c_y - 0.2}] [expr {$d1_y1 - 0.1}]
band_columns $m1c_cols [expr {$m1c_y + 0.2}] [expr {$out_y0 + 0.1}]

# D1 strap on metal2 and metal3
set d1_x0 [expr {$m1_x - $m1_half + 0.3}]
set d1_x1 [expr {max($m1_x + $m1_half, $m1c_x + $m1c_half) - 0.3}]
rect metal2 $d1_x0 $d1_y0 $d1_x1 $d1_y1
rect metal3 $d1_x0 $d1_y0 $d1_x1 $d1_y1
rect via2 [expr {$d1_x0 + 0.1}] [expr {$d1_y0 + 0.1}] [expr {$d1_x1 - 0.1}] [expr {$d1_y1 - 0.1}]

# M1c's ring down to M1's
ring_sides $m1c_x $m1c_y $m1c_half $m1c_off
set tie_x0 [expr {max($m1_x - $m1_half, $m1c_x - $m1c_half) + 1.0}]
set tie_x1 [expr {min($m1_x + $m1_half, $m1c_x + $m1c_half) - 1.0}]
foreach xs [list $tie_x0 $tie_x1] {
    rect metal1 [expr {$xs - 0.25}] [expr {$m1_y + $m1_ring}] [expr {$xs + 0.25}] [expr {$m1c_y - $m1c_off}]
}

# ----------------------------------------------------------------------------
# RL1 and Rf over M1c on the OUT1 strap
# ----------------------------------------------------------------------------
lassign $rf_size  rf_w  rf_l
lassign $rl1_size rl1_w rl1_l
set res_y0 [expr {$m1c_y + $m1c_off + 3.215}]    ;# bottom of both bodies
set rl1_x  $m1c_x
set rf_x   [expr {$m1c_x + $rf_offset}]
set rl1_y  [expr {$res_y0 + $rl1_l / 2.0}]
set rf_y   [expr {$res_y0 + $rf_l / 2.0}]
place xrl1 [res_high_po $rl1_w] $rl1_x $rl1_y l $rl1_l viagb 100
place xrf  [res_high_po $rf_w]  $rf_x  $rf_y  l $rf_l  viagb 100

# bottom heads on the OUT1 strap, rings down to M1c's ring
set head_y0 [expr {$res_y0 - 2.02}]
set head_y1 [expr {$res_y0 + 0.025}]
set out_x0  [expr {[lindex $m1c_cols 0] - $column_w / 2.0}]
set out_x1  [expr {[lindex $m1c_cols end] + $column_w / 2.0}]
rect metal2 $out_x0 $out_y0 $out_x1 $head_y1
rect metal3 $out_x0 $out_y0 $out_x1 $head_y1
rect via2 [expr {$out_x0 + 0.1}] [expr {$out_y0 + 0.1}] [expr {$out_x1 - 0.1}] [expr {$head_y0 - 0.2}]
foreach {x w} [list $rl1_x $rl1_w $rf_x $rf_w] {
    set hx [expr {$w / 2.0 - 0.02}]
    stack_area [expr {$x - $hx}] $head_y0 [expr {$x + $hx}] $head_y1
    set rx [expr {$w / 2.0 + 0.3}]
    rect metal1 [expr {$x - $rx}] [expr {$m1c_y + $m1c_off}] [expr {$x + $rx}] [expr {$res_y0 - 2.645}]
}

# RL1's top head up to LP1 on metal3
set lp1_y0 [expr {$res_y0 + $rl1_l - 0.025}]
set hx [expr {$rl1_w / 2.0 - 0.02}]
stack_area [expr {$rl1_x - $hx}] $lp1_y0 [expr {$rl1_x + $hx}] [expr {$lp1_y0 + 2.045}]

# Rf's top head to Cf's bottom plate contact on metal4
set fb_y [expr {$res_y0 + $rf_l + 1.0}]
stack metal4 $rf_x $fb_y
rect metal4 [expr {$cf_x0 + $cf_unit_w + 1.4}] [expr {$fb_y - 0.5}] [expr {$rf_x + 0.4}] [expr {$fb_y + 0.5}]

# ----------------------------------------------------------------------------
# VBC bypass on the right and its riser
# ----------------------------------------------------------------------------
lassign [mim_size $cbc_unit] cbc_w cbc_h
set cbc_x0 [expr {$vbc_x1 + 1.5}]
mim xcbc $cbc_unit $cbc_x0 0
lassign [mim_join $cbc_unit $cbc_x0 $cbc_h 1 $vbc_x0 left] vbc_y0 vbc_y1
rect metal3 $vbc_x0 [expr {$m1c_y - [bar_top [lindex $m1c_rows 1]] - 0.03}] $vbc_x1 $vbc_y1
via via3 [expr {$vbc_x0 + 0.1}] [expr {$vbc_y0 + 0.1}] [expr {$vbc_x1 - 0.1}] [expr {$vbc_y1 - 0.1}] 0

# bottom plates to the VB1 bank
rect metal3 [expr {$cb1_x0 + $cb1_w}] 0 $cbc_x0 $cb1_h

# ----------------------------------------------------------------------------
# VDD strap and ports
# ----------------------------------------------------------------------------
set cell_x1 [expr {$cbc_x0 + $cbc_w}]
set vdd_y   [expr {max($cf_y0 + $cf_h, $res_y0 + $rf_l + $rf_room + 3.0) + 1.2}]
rect metal4 0 $vdd_y $cell_x1 [expr {$vdd_y + 2.0}]
rect metal3 [expr {$rl1_x - $lp1_w / 2.0}] [expr {$lp1_y0 + 1.0}] \
            [expr {$rl1_x + $lp1_w / 2.0}] [expr {$vdd_y + 2.0}]

pin RFIN metal3 0 [expr {$cin_h / 2.0}] 1 [expr {$cin_h / 2.0 + 1.0}]
pin OUT1 metal3 $out_x0 $out_y0 $out_x1 $head_y1
pin LP1  metal3 [expr {$rl1_x - $lp1_w / 2.0}] [expr {$vdd_y + 1.0}] [expr {$rl1_x + $lp1_w / 2.0}] [expr {$vdd_y + 2.0}]
set vb1_x [lindex [mim_tops $cb1_unit $cb1_x0 left] 0]
pin VB1  metal4 $vb1_x $vb1_y0 [expr {$vb1_x + 1.0}] $vb1_y1
pin VBC  metal4 [expr {$vbc_x0 + 2}] $vbc_y0 [expr {$vbc_x0 + 3}] $vbc_y1
pin VDD  metal4 1 $vdd_y 2 [expr {$vdd_y + 2.0}]
pin VSS  metal3 $vss_x0 $cb1_h $vss_x1 $vss_y1

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write $cell
quit -noprompt
