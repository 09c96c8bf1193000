# ============================================================================
# emmlna_gates.tcl    distributed gate resistance of drawn MOS fingers
# ============================================================================

package require Tcl 8.6
package require emmlna::measure
package provide emmlna::gates 1.0

namespace eval emmlna::gates {
    namespace export finger_resistance gate_contacts end_resistance metal_per_um \
        bar_resistance line_split two_end_resistance device_resistance \
        barred_resistance barred_terms add_gate_resistors gate_summary barred_report
    namespace import ::emmlna::measure::fail ::emmlna::measure::is_number

    # sheet (ohm/sq) and cut (ohm) values, from the kit's Magic technology file
    variable sheet {
        poly    48.2
        li      12.8
        metal1  0.125
        metal2  0.125
        metal3  0.047
        metal4  0.047
    }
    variable cut {
        licon   152.0
        mcon    9.3
        via1    4.5
        via2    3.41
        via3    3.41
    }

    # The MOS generator interleaves its gate contacts when a device has more
    # than one finger and L under this, so each finger is fed at one end.
    variable interleave_l   0.26

    # ------------------------------------------------------------------------
    # Drawn gates, counted on the written GDS by layout/geometry.py (gates)
    # ------------------------------------------------------------------------
    # Devices whose stage script joins both ends of every finger by a poly
    # bar: cell, gate net, fingers, finger width and length (um)
    variable barred {
        emmlna_stage1  G1     112  2.50  0.15
        emmlna_stage1  VBC     80  2.50  0.15
        emmlna_stage2  G3      56  2.50  0.15
        emmlna_stage2  G4      18  2.50  0.15
        emmlna_buffer  G5      80  2.50  0.15
        emmlna_buffer  VBNC    40  5.00  0.15
    }

    # The two ends of the fingers. Outer and inner ends of a two-row device
    # sit on different bars, as do the top and bottom ends of a one-row
    # device whose every end has a licon over it. Stage 2's fingers have a
    # licon over one end only, and reach the other through the bar's poly to
    # a licon strip. Per end: poly neck from the gate to the bar (length,
    # width), bar poly to the licon row that feeds it (length, width), the
    # device's licons under an mcon and licons reached through li, li squares
    # from those to the mcon row, and mcons.
    variable ends {
        emmlna_stage1  G1    outer      0.080 0.150  0.110 0.170  112.0  156.0  0.708  112.0
        emmlna_stage1  G1    inner      0.080 0.150  0.110 0.170  112.0    0.0  0.000  112.0
        emmlna_stage1  VBC   bottom     0.080 0.150  0.110 0.170   80.0  112.0  0.708   80.0
        emmlna_stage1  VBC   top        0.080 0.150  0.110 0.170   80.0  112.0  0.708   80.0
        emmlna_stage2  G3    contacted  0.075 0.150  0.160 0.170   28.0   78.0  0.708   56.0
        emmlna_stage2  G3    bar        0.075 0.150  0.500 0.480   28.0   78.0  0.708   56.0
        emmlna_stage2  G4    contacted  0.075 0.150  0.115 0.170    9.0   25.0  0.708   18.0
        emmlna_stage2  G4    bar        0.075 0.150  0.455 0.480    9.0   25.0  0.708   18.0
        emmlna_buffer  G5    outer      0.110 0.150  0.080 0.170   80.0    0.0  0.000   80.0
        emmlna_buffer  G5    inner      0.110 0.150  0.080 0.170   80.0    0.0  0.000   80.0
        emmlna_buffer  VBNC  bottom     0.110 0.150  0.080 0.170   40.0    0.0  0.000   40.0
        emmlna_buffer  VBNC  top        0.110 0.150  0.080 0.170   40.0    0.0  0.000   40.0
    }

    # Metal over each bar and on to the gate's capacitor plate: the ends it
    # feeds (shared where a bar holds both kinds, feed for the stack that
    # all bars meet), span (um), the layers along the span and their widths,
    # the cuts joining them, leads {layer length width} and feed cuts.
    # Bars of one end are in parallel, and feed rows are in series.
    variable bars {
        emmlna_stage1  G1    outer      26.88  {metal1 0.570 metal2 0.500}  {via1 85}
            {metal2 1.42 0.500 metal4 1.65 0.500}  {via2 1 via3 1}
        emmlna_stage1  G1    inner      26.88  {metal1 0.770 metal2 0.500}  {via1 85}
            {metal2 1.42 0.500 metal4 1.65 0.500}  {via2 1 via3 1}
        emmlna_stage1  G1    outer      26.88  {metal1 0.570 metal2 0.500}  {via1 85}
            {metal2 1.42 0.500 metal4 1.65 0.500}  {via2 1 via3 1}
        emmlna_stage1  VBC   bottom     38.40  {metal1 0.570 metal3 0.570}  {via1 28 via2 21}
            {metal3 28.45 0.570 metal3 3.12 1.600}  {}
        emmlna_stage1  VBC   top        38.40  {metal1 0.570 metal3 0.570}  {via1 28 via2 21}
            {metal3 28.45 0.570 metal3 0.27 1.800}  {}
        emmlna_stage1  VBC   feed        0.00  {}  {}
            {metal4 2.50 0.800 metal4 1.80 0.520}  {via3 3}
        emmlna_stage2  G3    shared     26.88  {metal1 1.495}  {}
            {metal1 1.02 1.495}  {}
        emmlna_stage2  G3    shared     26.88  {metal1 0.765}  {}
            {metal1 1.02 0.765}  {}
        emmlna_stage2  G3    feed        0.00  {}  {}
            {metal4 1.91 3.200}  {via1 18 via2 14 via3 14}
        emmlna_stage2  G4    shared      8.64  {metal1 0.810}  {}
            {metal1 1.02 0.810}  {}
        emmlna_stage2  G4    shared      8.64  {metal1 1.540}  {}
            {metal1 1.02 1.540}  {}
        emmlna_stage2  G4    feed        0.00  {}  {}
            {metal4 11.03 3.200}  {via1 18 via2 14 via3 14}
        emmlna_buffer  G5    outer      19.20  {metal1 0.280}  {}
            {metal1 0.02 0.280 metal2 1.70 0.280 metal1 7.20 1.100}  {via1 1 via1 1}
        emmlna_buffer  G5    inner      19.20  {metal1 0.800}  {}
            {metal1 0.02 0.800 metal2 1.70 0.600 metal1 3.87 1.100}  {via1 2 via1 2}
        emmlna_buffer  G5    outer      19.20  {metal1 0.280}  {}
            {metal1 0.02 0.280 metal2 1.70 0.280 metal1 0.54 1.100}  {via1 1 via1 1}
        emmlna_buffer  G5    feed        0.00  {}  {}
            {metal4 3.15 1.520}  {via1 12 via2 6 via3 6}
        emmlna_buffer  VBNC  bottom     19.20  {metal1 0.280}  {}
            {metal1 0.02 0.280 metal2 3.66 0.280 metal1 15.50 1.100}  {via1 1 via1 1}
        emmlna_buffer  VBNC  top        19.20  {metal1 0.280}  {}
            {metal1 0.02 0.280 metal2 3.66 0.280 metal1 21.07 1.100}  {via1 1 via1 1}
        emmlna_buffer  VBNC  feed        0.00  {}  {}
            {metal4 1.80 0.750}  {via1 12 via2 8 via3 6}
    }
}

# ----------------------------------------------------------------------------
# Checked inputs
# ----------------------------------------------------------------------------
proc emmlna::gates::positive {what value} {
    if {![is_number $value] || !($value > 0)} {
        fail "$what '$value' is not a positive number"
    }
    return $value
}

proc emmlna::gates::not_negative {what value} {
    if {![is_number $value] || $value < 0} {
        fail "$what '$value' is not a number of zero or more"
    }
    return $value
}

proc emmlna::gates::sheet_of {layer} {
    variable sheet
    if {![dict exists $sheet $layer]} {
        fail "no sheet resistance for layer '$layer'"
    }
    return [dict get $sheet $layer]
}

proc emmlna::gates::cut_of {layer} {
    variable cut
    if {![dict exists $cut $layer]} {
        fail "no cut resistance for '$layer'"
    }
    return [dict get $cut $layer]
}

# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------
# Gate resistance of one finger of width w and length l (um), contacted at
# ends (1 or 2) with contacts licons feeding it, as the generator draws it
proc emmlna::gates::finger_resistance {w l ends contacts} {
    foreach {name value} [list width $w length $l contacts $contacts] {
        positive "finger $name" $value
    }
    switch -- $ends {
        1 { set share 3.0 }
        2 { set share 12.0 }
        default { fail "a finger is contacted at 1 or 2 ends, not '$ends'" }
    }
    return [expr {[sheet_of poly] * $w / ($share * $l) + [cut_of licon] / $contacts}]
}

# Contacted ends and licons per finger of a device that no bar joins
proc emmlna::gates::gate_contacts {nf l} {
    variable interleave_l
    if {$nf > 1 && $l < $interleave_l} {
        return {1 1}
    }
    return {2 2}
}

# Resistance from one finger end to its metal1: the poly neck, the bar's
# poly to the licon row, the licons (those under an mcon, and those whose li
# runs squares to the mcon row) and the mcons, counts per finger end
proc emmlna::gates::end_resistance {neck neck_width bar bar_width under through squares mcons} {
    not_negative "neck length" $neck
    positive "neck width" $neck_width
    not_negative "bar length" $bar
    positive "bar width" $bar_width
    not_negative "licons under an mcon" $under
    not_negative "licons through li" $through
    not_negative "li squares" $squares
    positive "mcons" $mcons
    set licon [cut_of licon]
    set conductance [expr {$under / $licon}]
    if {$through > 0} {
        set conductance [expr {$conductance + 1.0 / ($licon / $through + [sheet_of li] * $squares)}]
    }
    if {!($conductance > 0)} {
        fail "a finger end has no licon"
    }
    set poly [sheet_of poly]
    return [expr {$poly * $neck / $neck_width + $poly * $bar / $bar_width
                  + 1.0 / $conductance + [cut_of mcon] / $mcons}]
}

# ----------------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------------
# Resistance per um of layers side by side, a list {layer width ...}
proc emmlna::gates::metal_per_um {widths} {
    if {[llength $widths] == 0 || [llength $widths] % 2} {
        fail "metal widths come as layer and width pairs: '$widths'"
    }
    set conductance 0.0
    foreach {layer width} $widths {
        set conductance [expr {$conductance + [positive "$layer width" $width] / [sheet_of $layer]}]
    }
    return [expr {1.0 / $conductance}]
}

# A bar fed at one end of its span picks up the fingers' current evenly
# along it, which costs a third of the span's resistance. Joining cuts,
# leads and feed cuts are in series.
proc emmlna::gates::bar_resistance {span widths joins leads cuts} {
    not_negative "bar span" $span
    set ohms 0.0
    if {$span > 0} {
        set ohms [expr {[metal_per_um $widths] * $span / 3.0}]
    }
    if {[llength $leads] % 3} {
        fail "leads come as layer, length and width: '$leads'"
    }
    foreach {layer length width} $leads {
        not_negative "$layer lead length" $length
        set ohms [expr {$ohms + [sheet_of $layer] * $length / [positive "$layer lead width" $width]}]
    }
    if {([llength $joins] + [llength $cuts]) % 2} {
        fail "cuts come as layer and count pairs: '$joins' '$cuts'"
    }
    foreach {layer count} [concat $joins $cuts] {
        set ohms [expr {$ohms + [cut_of $layer] / [positive "$layer count" $count]}]
    }
    return $ohms
}

# ----------------------------------------------------------------------------
# Two ends
# ----------------------------------------------------------------------------
# Share of a distributed line's charging current that end a carries, with
# line ohms of poly fed through ra at one end and rb at the other
proc emmlna::gates::line_split {line ra rb} {
    positive "line resistance" $line
    not_negative "end a resistance" $ra
    not_negative "end b resistance" $rb
    return [expr {($rb + $line / 2.0) / ($ra + $rb + $line)}]
}

# Series resistance that the line presents, a^2 ra + b^2 rb + line (a^2 - a
# + 1/3): line/12 + ra/2 with equal ends, line/3 + ra with end b open
proc emmlna::gates::two_end_resistance {line ra rb} {
    set a [line_split $line $ra $rb]
    set b [expr {1.0 - $a}]
    return [expr {$a * $a * $ra + $b * $b * $rb + $line * ($a * $a - $a + 1.0 / 3.0)}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Gate resistance of a barred device and its terms, from fingers, w and l
# (um), its two end rows {name neck neck_width bar bar_width under through
# squares mcons} and its bar rows {end span widths joins leads cuts}. The
# device's fingers act as one line of their parallel poly, each end fed
# through its fingers' ends in parallel and its bars. A term is its
# resistance weighted by the square of the current share through it.
proc emmlna::gates::device_resistance {fingers w l ends bars} {
    positive fingers $fingers
    if {$fingers != int($fingers)} {
        fail "fingers '$fingers' is not a whole number"
    }
    if {[llength $ends] != 2} {
        fail "a barred device has two kinds of finger end, not [llength $ends]"
    }
    set line [expr {[sheet_of poly] * [positive "finger width" $w] / [positive "finger length" $l] / $fingers}]

    # each end: its fingers' ends in parallel, the necks and bar poly apart
    set names {}
    foreach row $ends {
        if {[llength $row] != 9} {
            fail "an end row holds 9 fields, not [llength $row]: '$row'"
        }
        lassign $row name neck neck_width bar bar_width under through squares mcons
        set per [list [expr {double($under) / $fingers}] [expr {double($through) / $fingers}] $squares \
                     [expr {double([positive mcons $mcons]) / $fingers}]]
        set total [expr {[end_resistance $neck $neck_width $bar $bar_width {*}$per] / $fingers}]
        set necks [expr {[sheet_of poly] * $neck / $neck_width / $fingers}]
        set poly [expr {[sheet_of poly] * $bar / $bar_width / $fingers}]
        dict set part $name neck $necks
        dict set part $name bar_poly $poly
        dict set part $name contacts [expr {$total - $necks - $poly}]
        dict set part $name metal {}
        lappend names $name
    }

    # bars of each end in parallel, shared bars and feed rows in series
    set shared {}
    set feed {}
    foreach row $bars {
        if {[llength $row] != 6} {
            fail "a bar row holds 6 fields, not [llength $row]: '$row'"
        }
        lassign $row end span widths joins leads cuts
        set along [bar_resistance $span $widths $joins {} {}]
        set away [expr {[bar_resistance $span $widths $joins $leads $cuts] - $along}]
        set entry [list $along $away]
        if {$end eq "shared"} {
            lappend shared $entry
        } elseif {$end eq "feed"} {
            lappend feed $entry
        } elseif {[dict exists $part $end]} {
            dict set part $end metal [linsert [dict get $part $end metal] end $entry]
        } else {
            fail "bar row for an unknown end '$end'"
        }
    }

    lassign [parallel_bars $shared] shared_ohms shared_terms
    set terms [dict create finger 0.0 neck 0.0 bar_poly 0.0 contacts 0.0 bar_metal 0.0 feed 0.0]
    foreach entry $feed {
        dict set terms bar_metal [expr {[dict get $terms bar_metal] + [lindex $entry 0]}]
        dict set terms feed [expr {[dict get $terms feed] + [lindex $entry 1]}]
    }
    foreach {key value} $shared_terms {
        dict set terms $key [expr {[dict get $terms $key] + $value}]
    }
    set ohms_feed 0.0
    foreach entry $feed {
        set ohms_feed [expr {$ohms_feed + [lindex $entry 0] + [lindex $entry 1]}]
    }

    set ends_ohms {}
    foreach name $names {
        lassign [parallel_bars [dict get $part $name metal]] metal_ohms metal_terms
        dict set part $name metal_ohms $metal_ohms
        dict set part $name metal_terms $metal_terms
        set sum [expr {$metal_ohms + [dict get $part $name neck] + [dict get $part $name bar_poly]
                       + [dict get $part $name contacts]}]
        lappend ends_ohms $sum
    }
    lassign $ends_ohms ra rb
    set a [line_split $line $ra $rb]
    set weights [list [expr {$a * $a}] [expr {(1.0 - $a) * (1.0 - $a)}]]
    dict set terms finger [expr {$line * ($a * $a - $a + 1.0 / 3.0)}]
    foreach name $names weight $weights {
        foreach key {neck bar_poly contacts} {
            dict set terms $key [expr {[dict get $terms $key] + $weight * [dict get $part $name $key]}]
        }
        foreach {key value} [dict get $part $name metal_terms] {
            dict set terms $key [expr {[dict get $terms $key] + $weight * $value}]
        }
    }
    set ohms [expr {$ohms_feed + $shared_ohms + [two_end_resistance $line $ra $rb]}]
    return [list $ohms $terms]
}

# Bars in parallel, each {along away}: their resistance and its terms
# bar_metal (along the span) and feed (leads and cuts), each bar weighted
# by the square of its share of the current
proc emmlna::gates::parallel_bars {entries} {
    if {[llength $entries] == 0} {
        return [list 0.0 {bar_metal 0.0 feed 0.0}]
    }
    set conductance 0.0
    foreach entry $entries {
        lassign $entry along away
        set total [expr {$along + $away}]
        if {!($total > 0)} {
            fail "a gate bar has no resistance"
        }
        set conductance [expr {$conductance + 1.0 / $total}]
    }
    set ohms [expr {1.0 / $conductance}]
    set along_terms 0.0
    set away_terms 0.0
    foreach entry $entries {
        lassign $entry along away
        set share [expr {$ohms / ($along + $away)}]
        set along_terms [expr {$along_terms + $share * $share * $along}]
        set away_terms [expr {$away_terms + $share * $share * $away}]
    }
    return [list $ohms [list bar_metal $along_terms feed $away_terms]]
}

# Table rows of one barred gate, or an empty list
proc emmlna::gates::barred_rows {cell gate} {
    variable barred
    variable ends
    variable bars
    foreach {name net fingers w l} $barred {
        if {[string equal -nocase $name $cell] && [string equal -nocase $net $gate]} {
            set end_rows {}
            foreach {c g end neck neck_width bar bar_width under through squares mcons} $ends {
                if {$c eq $name && $g eq $net} {
                    lappend end_rows [list $end $neck $neck_width $bar $bar_width $under $through $squares $mcons]
                }
            }
            set bar_rows {}
            foreach {c g end span widths joins leads cuts} $bars {
                if {$c eq $name && $g eq $net} {
                    lappend bar_rows [list $end $span $widths $joins $leads $cuts]
                }
            }
            return [list $fingers $w $l $end_rows $bar_rows]
        }
    }
    return {}
}

# Gate resistance of a barred device in cell on net gate, or fails
proc emmlna::gates::barred_resistance {cell gate} {
    return [lindex [barred_terms $cell $gate] 0]
}

proc emmlna::gates::barred_terms {cell gate} {
    set rows [barred_rows $cell $gate]
    if {$rows eq ""} {
        fail "$cell has no barred gate $gate"
    }
    return [device_resistance {*}$rows]
}

# Gate resistance of a barred device by the formula of the previous release:
# every finger R_sh W / (12 L) plus a licon over all of the gate's licons
proc emmlna::gates::previous_resistance {cell gate} {
    lassign [barred_rows $cell $gate] fingers w l end_rows
    set licons 0.0
    foreach row $end_rows {
        set licons [expr {$licons + [lindex $row 5] + [lindex $row 6]}]
    }
    return [expr {[finger_resistance $w $l 2 [expr {$licons / $fingers}]] / $fingers}]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Reads a device's parameter, which must be a plain number (um for w and l)
proc emmlna::gates::parameter {fields name default device} {
    foreach field $fields {
        if {[regexp -nocase "^${name}=(.*)\$" $field -> value]} {
            if {![is_number $value] || !($value > 0)} {
                fail "$device: $name '$value' is not a positive number"
            }
            return $value
        }
    }
    if {$default eq ""} {
        fail "$device has no $name"
    }
    return $default
}

# The netlist with a resistor in series with every MOS instance's gate. A
# barred device's instances share its gate resistance by their fingers, and
# their fingers must add up to the drawn count. Any other instance gets its
# finger resistance over its finger count. Returns the new netlist and a
# list of {cell device gate ohms}.
proc emmlna::gates::add_gate_resistors {netlist} {
    # continuation lines joined to their device line
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cell ""
    set result {}
    set resistors {}
    set drawn [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
        }
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex $fields 5]
        if {![string match -nocase x* [lindex $fields 0]]
                || ![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} {
            lappend result $line
            continue
        }

        lassign $fields device drain gate source body
        set params [lrange $fields 6 end]
        set w  [parameter $params w "" $device]
        set l  [parameter $params l "" $device]
        set nf [parameter $params nf 1 $device]
        if {$nf != int($nf)} {
            fail "$device: nf '$nf' is not a whole number"
        }
        set rows [barred_rows $cell $gate]
        if {$rows ne ""} {
            set fingers [lindex $rows 0]
            set ohms [expr {[barred_resistance $cell $gate] * $fingers / $nf}]
            dict incr drawn [list $cell [string toupper $gate] $fingers] [expr {int($nf)}]
        } else {
            lassign [gate_contacts $nf $l] ends contacts
            set ohms [expr {[finger_resistance [expr {$w / $nf}] $l $ends $contacts] / $nf}]
        }

        set inner "rg_$device"
        lappend result [join [list $device $drain $inner $source $body {*}[lrange $fields 5 end]] " "]
        lappend result "Rrg_$device $gate $inner [format %.6g $ohms]"
        lappend resistors [list $cell $device $gate $ohms]
    }
    if {[llength $resistors] == 0} {
        fail "the netlist holds no MOS instance"
    }
    dict for {key count} $drawn {
        lassign $key cell gate fingers
        if {$count != $fingers} {
            fail "$cell $gate: the netlist has $count fingers, the drawn gate $fingers"
        }
    }
    return [list [join $result \n] $resistors]
}

# Gate resistance of each gate net of each cell, its instances in parallel:
# a list of {cell gate ohms instances}, largest first
proc emmlna::gates::gate_summary {resistors} {
    set conductance [dict create]
    set count [dict create]
    foreach entry $resistors {
        lassign $entry cell device gate ohms
        set key [list $cell [string toupper $gate]]
        if {![dict exists $conductance $key]} {
            dict set conductance $key 0.0
        }
        dict set conductance $key [expr {[dict get $conductance $key] + 1.0 / $ohms}]
        dict incr count $key
    }
    set summary {}
    dict for {key total} $conductance {
        lappend summary [list {*}$key [expr {1.0 / $total}] [dict get $count $key]]
    }
    return [lsort -index 2 -real -decreasing $summary]
}

# Lines of a table of every barred gate: its resistance by the previous
# formula, now, and the terms that add up to it
proc emmlna::gates::barred_report {} {
    variable barred
    set keys {finger neck bar_poly contacts bar_metal feed}
    set lines [list [format "%-14s %-5s %9s %9s %9s %9s %9s %9s %9s %9s" \
        cell gate previous ohms {*}$keys]]
    foreach {cell gate fingers w l} $barred {
        lassign [barred_terms $cell $gate] ohms terms
        set values [lmap key $keys {format %9.4f [dict get $terms $key]}]
        lappend lines [format "%-14s %-5s %9.4f %9.4f %s" $cell $gate \
            [previous_resistance $cell $gate] $ohms [join $values " "]]
    }
    return $lines
}
