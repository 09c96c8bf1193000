# ============================================================================
# emmlna_stage1.tcl    layout of the shunt-feedback cascode input stage
# ============================================================================
# The VB1 bypass bank lies along the bottom. Above it sit the Cin bank, the M1
# and M1c pair with Cf, Rf and RL1 over it, and the VBC bypass. Lengths in um.

set cell emmlna_stage1

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set finger_w   5.0
set gate_l     0.15
set m1_nf      56
set m1c_nf     40

set cin_unit   {25 25 2 2}      ;# w l nx ny
set cb1_unit   {30 30 4 2}
set cbc_unit   {25 25 1 2}
set cf_unit    {25 20 1 1}

set rg1_size   {0.35 5.0}       ;# w l
set rl1_size   {5.73 1.1}
set rf_size    {2.85 5.5}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set cb1_x0     5.0              ;# lower left corner of the VB1 bank
set row_y      69.0             ;# bottom of the Cin and VBC banks
set pair_y     85.0             ;# centre line of M1 and M1c
set rg1_y      71.5             ;# Rg1 centre
set link_w     1.2              ;# G1 and VBC risers on metal3
set link_gap   2.0              ;# Cin bank to the G1 riser
set band_h     1.0              ;# source and drain straps on metal2
set strap_legs 4                ;# VSS legs over M1's lower gate strap
set leg_w      2.0
set vdd_y      124.0            ;# bottom of the VDD strap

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

# MIM bank: unit pitch and the x of each column's top-plate strap
proc mim_size {unit} {
    lassign $unit w l nx ny
    set pitch_x [expr {$w + 1.86 + 1.2}]
    set pitch_y [expr {$l + 0.4 + 1.2}]
    return [list [expr {$nx * $pitch_x - 1.2}] [expr {$ny * $pitch_y - 1.2}]]
}
proc mim_tops {unit x0} {
    lassign $unit w l nx
    set tops {}
    for {set col 0} {$col < $nx} {incr col} {
        lappend tops [expr {$x0 + $col * ($w + 3.06) + ($w + 1.86) / 2.0 - 0.73}]
    }
    return $tops
}
proc mim {name unit x0 y0} {
    lassign $unit w l nx ny
    lassign [mim_size $unit] width height
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $width / 2.0}] \
        [expr {$y0 + $height / 2.0}] w $w l $l nx $nx ny $ny
    # one bottom plate for the whole bank
    rect metal3 $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
}

# top plates joined by a metal4 bar past the edge at y (above or below)
proc mim_join {unit x0 edge side {reach {}}} {
    set tops [mim_tops $unit $x0]
    set near [expr {$edge + $side * 1.2}]
    set far  [expr {$edge + $side * 2.0}]
    foreach x $tops {
        rect metal4 [expr {$x - 0.26}] [expr {min($edge, $far)}] \
                    [expr {$x + 0.26}] [expr {max($edge, $far)}]
    }
    set xs [concat $tops $reach]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {min($near, $far)}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] [expr {max($near, $far)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# ----------------------------------------------------------------------------
# MOS pair geometry
# ----------------------------------------------------------------------------
set pitch    0.48
set ring_x   [expr {(($m1_nf - 1) * $pitch + 1.62) / 2.0}]
set m1c_ring [expr {(($m1c_nf - 1) * $pitch + 1.62) / 2.0}]
set m1_x     [expr {[lindex [mim_size $cin_unit] 0] + $link_gap + 1.7 + $ring_x}]
set m1c_x    [expr {$m1_x + $ring_x + $m1c_ring + 0.77}]
set gate_y0  [expr {$finger_w / 2.0 + 0.145}]
set gate_y1  [expr {$finger_w / 2.0 + 0.405}]

# strap rows on metal2, each over its own third of the fingers
set row_top  [list [expr {$pair_y + 1.55 - $band_h / 2.0}] [expr {$pair_y + 1.55 + $band_h / 2.0}]]
set row_mid  [list [expr {$pair_y - $band_h / 2.0}] [expr {$pair_y + $band_h / 2.0}]]
set row_bot  [list [expr {$pair_y - 1.55 - $band_h / 2.0}] [expr {$pair_y - 1.55 + $band_h / 2.0}]]

proc stripe {x nf j} { expr {$x + ($j - $nf / 2.0) * 0.48} }
proc finger {x nf i} { expr {$x + ($i - ($nf - 1) / 2.0) * 0.48} }

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
drc off
load $cell
units internal
snap internal

# ----------------------------------------------------------------------------
# VB1 bypass bank
# ----------------------------------------------------------------------------
lassign [mim_size $cb1_unit] cb1_w cb1_h
mim xcb1 $cb1_unit $cb1_x0 0
lassign [mim_join $cb1_unit $cb1_x0 $cb1_h 1] vb1_y0 vb1_y1

# ----------------------------------------------------------------------------
# Cin bank and the G1 riser
# ----------------------------------------------------------------------------
lassign [mim_size $cin_unit] cin_w cin_h
set link_x0 [expr {$cin_w + $link_gap}]
set link_x1 [expr {$link_x0 + $link_w}]
mim xcin $cin_unit 0 $row_y
lassign [mim_join $cin_unit 0 $row_y -1 $link_x1] g1_y0 g1_y1
rect metal3 $link_x0 $g1_y0 $link_x1 [expr {$pair_y + 5.2}]
via via3 [expr {$link_x0 + 0.1}] [expr {$g1_y0 + 0.1}] \
         [expr {$link_x1 - 0.1}] [expr {$g1_y1 - 0.1}] 0

# ----------------------------------------------------------------------------
# M1 and M1c, each in its own guard ring
# ----------------------------------------------------------------------------
# Metal1 covers only the third of each stripe that its strap row needs, so
# that D1 and OUT1 see little of the stripes of the other nets.
set mos_args [list w $finger_w l $gate_l viagl 100 viagr 100]
# The generator calls the even stripes drains. A "+" puts a stripe's metal at
# its bottom and a "-" at its top.
place xm1  sky130_fd_pr__nfet_01v8 $m1_x  $pair_y nf $m1_nf  {*}$mos_args viadrn +30 viasrc 30
place xm1c sky130_fd_pr__nfet_01v8 $m1c_x $pair_y nf $m1c_nf {*}$mos_args viadrn 30 viasrc -30

# gate pads: odd fingers on top, even ones below
set vbc_x0 [expr {$m1c_x + $m1c_ring + 0.8}]
foreach {x nf link} [list $m1_x $m1_nf $link_x0 $m1c_x $m1c_nf $vbc_x0] {
    foreach side {1 -1} first {1 0} {
        set x0 [expr {[finger $x $nf $first] - 0.145}]
        set x1 [expr {[finger $x $nf [expr {$nf - 2 + $first}]] + 0.145}]
        set y0 [expr {$pair_y + $side * $gate_y0}]
        set y1 [expr {$pair_y + $side * $gate_y1}]
        set yo [expr {$pair_y + $side * ($gate_y1 + 0.05)}]
        rect metal1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
        via via1 [expr {$x0 + 0.03}] [expr {min($y0, $y1)}] [expr {$x1 - 0.03}] [expr {max($y0, $y1)}] 0
        rect metal2 [expr {min($x0, $link)}] [expr {min($y0, $yo)}] \
                    [expr {max($x1, $link + $link_w)}] [expr {max($y0, $yo)}]
        via via2 [expr {$link + 0.1}] [expr {min($y0, $yo) + 0.015}] \
                 [expr {$link + $link_w - 0.1}] [expr {max($y0, $yo) - 0.015}] 0
    }
}

# stripes to their rows, even ones (M1's sources and M1c's D1 side) first
proc to_row {x nf parity row} {
    lassign $row y0 y1
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set xs [stripe $x $nf $j]
        rect metal1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
        via via1 [expr {$xs - 0.13}] [expr {$y0 + 0.03}] [expr {$xs + 0.13}] [expr {$y1 - 0.03}] 0
    }
}
to_row $m1_x  $m1_nf  0 $row_bot
to_row $m1_x  $m1_nf  1 $row_mid
to_row $m1c_x $m1c_nf 0 $row_mid
to_row $m1c_x $m1c_nf 1 $row_top

# D1 across both devices
rect metal2 [expr {[stripe $m1_x $m1_nf 1] - 0.2}] [lindex $row_mid 0] \
            [expr {[stripe $m1c_x $m1c_nf $m1c_nf] + 0.2}] [lindex $row_mid 1]

# OUT1 over M1c
rect metal2 [expr {[stripe $m1c_x $m1c_nf 1] - 0.2}] [lindex $row_top 0] \
            [expr {[stripe $m1c_x $m1c_nf [expr {$m1c_nf - 1}]] + 0.2}] [lindex $row_top 1]

# VSS under M1, tied to the ring sides of M1 and the left side of M1c
lassign $row_bot bot0 bot1
set ring_sides [list [expr {$m1_x - $ring_x}] [expr {$m1_x + $ring_x}] [expr {$m1c_x - $m1c_ring}]]
rect metal2 [expr {[lindex $ring_sides 0] - 0.2}] $bot0 [expr {[lindex $ring_sides 2] + 0.2}] $bot1
foreach xs $ring_sides {
    rect metal1 [expr {$xs - 0.13}] $bot0 [expr {$xs + 0.13}] $bot1
    via via1 [expr {$xs - 0.13}] [expr {$bot0 + 0.03}] [expr {$xs + 0.13}] [expr {$bot1 - 0.03}] 0
}

# ----------------------------------------------------------------------------
# VSS strap from M1's sources down to the VB1 bank
# ----------------------------------------------------------------------------
# It crosses M1's lower gate strap in a few legs only, to keep G1 light.
set strap_x0 [expr {$m1_x - $ring_x + 3.5}]
set strap_x1 [expr {$m1_x + $ring_x - 0.4}]
set strap_y  [expr {$pair_y - $finger_w / 2.0 - 1.1}]
rect metal3 $strap_x0 [expr {$cb1_h - 0.5}] $strap_x1 $strap_y
rect metal3 $strap_x0 $bot0 $strap_x1 $bot1
via via2 [expr {$strap_x0 + 0.1}] [expr {$bot0 + 0.1}] [expr {$strap_x1 - 0.1}] [expr {$bot1 - 0.1}] 0
set leg_pitch [expr {($strap_x1 - $strap_x0 - $leg_w) / ($strap_legs - 1)}]
for {set leg 0} {$leg < $strap_legs} {incr leg} {
    set x [expr {$strap_x0 + $leg * $leg_pitch}]
    rect metal3 $x $strap_y [expr {$x + $leg_w}] $bot0
}

# ----------------------------------------------------------------------------
# Rg1 from the VB1 bar to the G1 riser
# ----------------------------------------------------------------------------
lassign $rg1_size rg1_w rg1_l
set rg1_x [expr {$link_x1 + 1.9}]
place xrg1 [res_high_po $rg1_w] $rg1_x $rg1_y l $rg1_l
set rg1_top [expr {$rg1_y + $rg1_l / 2.0 + 1.0}]
set rg1_bot [expr {$rg1_y - $rg1_l / 2.0 - 1.0}]
stack metal3 $rg1_x $rg1_top 0.25
rect metal3 $link_x0 [expr {$rg1_top - 0.4}] [expr {$rg1_x + 0.3}] [expr {$rg1_top + 0.4}]
stack metal4 $rg1_x $rg1_bot 0.25
rect metal4 [expr {$rg1_x - 0.4}] $vb1_y0 [expr {$rg1_x + 0.4}] $rg1_bot

# ----------------------------------------------------------------------------
# Cf over M1, flipped so that its bottom plate meets the G1 riser
# ----------------------------------------------------------------------------
lassign [mim_size $cf_unit] cf_w cf_h
set cf_y0 [expr {$pair_y + 4.6}]
place xcf sky130_fd_pr__cap_mim_m3_1 [expr {$link_x0 + $cf_w / 2.0}] \
    [expr {$cf_y0 + $cf_h / 2.0}] sideways w [lindex $cf_unit 0] l [lindex $cf_unit 1]

# ----------------------------------------------------------------------------
# Rf and RL1 over M1c, OUT1 riser from M1c's drains
# ----------------------------------------------------------------------------
lassign $rf_size  rf_w  rf_l
lassign $rl1_size rl1_w rl1_l
set res_y0 [expr {$pair_y + $finger_w / 2.0 + 1.4}]
set rf_x   [expr {$m1c_x - 5.0}]
set rl1_x  [expr {$m1c_x + 3.0}]
set rf_y   [expr {$res_y0 + $rf_l / 2.0 + 2.73}]
set rl1_y  [expr {$res_y0 + $rl1_l / 2.0 + 2.73}]
place xrf  [res_high_po $rf_w]  $rf_x  $rf_y  l $rf_l
place xrl1 [res_high_po $rl1_w] $rl1_x $rl1_y l $rl1_l

set out_y [expr {$rf_y - $rf_l / 2.0 - 1.0}]
stack metal3 $rf_x  $out_y
stack metal3 $rl1_x $out_y
rect metal3 [expr {$rf_x - 0.4}] [expr {$out_y - 0.4}] [expr {$rl1_x + 0.4}] [expr {$out_y + 0.4}]
lassign $row_top top0 top1
rect metal3 [expr {$m1c_x - 1.0}] $top0 [expr {$m1c_x + 1.0}] [expr {$out_y + 0.4}]
via via2 [expr {$m1c_x - 0.9}] [expr {$top0 + 0.1}] [expr {$m1c_x + 0.9}] [expr {$top1 - 0.1}] 0

set fb_y [expr {$rf_y + $rf_l / 2.0 + 1.0}]
stack metal4 $rf_x $fb_y
rect metal4 [expr {$link_x0 + $cf_w - 2.0}] [expr {$fb_y - 0.5}] [expr {$rf_x + 0.4}] [expr {$fb_y + 0.5}]

set lp1_y [expr {$rl1_y + $rl1_l / 2.0 + 1.0}]
stack metal3 $rl1_x $lp1_y
rect metal3 [expr {$rl1_x - 0.75}] [expr {$lp1_y - 0.4}] [expr {$rl1_x + 0.75}] [expr {$vdd_y + 2.0}]

# ----------------------------------------------------------------------------
# VBC bypass beside M1c and its riser
# ----------------------------------------------------------------------------
lassign [mim_size $cbc_unit] cbc_w cbc_h
set vbc_x1 [expr {$vbc_x0 + $link_w}]
set cbc_x0 [expr {$vbc_x1 + 1.5}]
mim xcbc $cbc_unit $cbc_x0 $row_y
lassign [mim_join $cbc_unit $cbc_x0 $row_y -1 $vbc_x0] vbc_y0 vbc_y1
rect metal3 $vbc_x0 $vbc_y0 $vbc_x1 [expr {$pair_y + $gate_y1 + 0.2}]
via via3 [expr {$vbc_x0 + 0.1}] [expr {$vbc_y0 + 0.1}] [expr {$vbc_x1 - 0.1}] [expr {$vbc_y1 - 0.1}] 0

# bottom plates to the VB1 bank
rect metal3 $cbc_x0 [expr {$cb1_h - 0.5}] [expr {$cbc_x0 + $cbc_w}] $row_y

# ----------------------------------------------------------------------------
# VDD strap and ports
# ----------------------------------------------------------------------------
set cell_x1 [expr {$cbc_x0 + $cbc_w}]
rect metal4 0 $vdd_y $cell_x1 [expr {$vdd_y + 2.0}]

pin RFIN metal3 0 [expr {$row_y + 20}] 1 [expr {$row_y + 21}]
pin OUT1 metal3 [expr {$m1c_x - 0.5}] [expr {$out_y - 0.4}] [expr {$m1c_x + 0.5}] [expr {$out_y + 0.4}]
pin LP1  metal3 [expr {$rl1_x - 0.5}] [expr {$vdd_y + 1.0}] [expr {$rl1_x + 0.5}] [expr {$vdd_y + 2.0}]
set vb1_x [lindex [mim_tops $cb1_unit $cb1_x0] 0]
pin VB1  metal4 $vb1_x $vb1_y0 [expr {$vb1_x + 1.0}] $vb1_y1
pin VBC  metal4 [expr {$vbc_x0 + 2}] $vbc_y0 [expr {$vbc_x0 + 3}] $vbc_y1
pin VDD  metal4 1 $vdd_y 2 [expr {$vdd_y + 2.0}]
pin VSS  metal3 [expr {$cb1_x0 + 1}] 1 [expr {$cb1_x0 + 2}] 2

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
