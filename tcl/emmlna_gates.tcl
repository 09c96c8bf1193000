# ============================================================================
# emmlna_gates.tcl    distributed gate resistance of drawn MOS fingers
# ============================================================================

package require Tcl 8.6
package require emmlna::measure
package provide emmlna::gates 1.0

namespace eval emmlna::gates {
    namespace export finger_resistance gate_contacts add_gate_resistors gate_summary
    namespace import ::emmlna::measure::fail ::emmlna::measure::is_number

    # poly sheet and poly contact, from the kit's Magic technology file
    variable poly_sheet     48.2
    variable poly_contact   152.0

    # The MOS generator interleaves its gate contacts when a device has more
    # than one finger and L under this, so each finger is fed at one end.
    variable interleave_l   0.26

    # Devices whose stage script joins both ends of every finger by a poly
    # bar: cell, gate net, the licons on that gate and its fingers, counted
    # on the written GDS (generator pads and bar licons together)
    variable barred {
        emmlna_stage1  G1    380         112
        emmlna_stage1  VBC   384         80
        emmlna_stage2  G3    212         56
        emmlna_stage2  G4    68          18
        emmlna_buffer  G5    160         80
        emmlna_buffer  VBNC  80          40
    }
}

# Gate resistance of one finger of width w and length l (um), contacted at
# ends (1 or 2) with contacts licons feeding it
proc emmlna::gates::finger_resistance {w l ends contacts} {
    variable poly_sheet
    variable poly_contact
    foreach {name value} [list width $w length $l contacts $contacts] {
        if {![is_number $value] || !($value > 0)} {
            fail "finger $name '$value' is not a positive number"
        }
    }
    switch -- $ends {
        1 { set share 3.0 }
        2 { set share 12.0 }
        default { fail "a finger is contacted at 1 or 2 ends, not '$ends'" }
    }
    return [expr {$poly_sheet * $w / ($share * $l) + $poly_contact / $contacts}]
}

# Contacted ends and licons per finger of a device in cell with this gate net
proc emmlna::gates::gate_contacts {cell gate nf l} {
    variable barred
    variable interleave_l
    foreach {name net licons fingers} $barred {
        if {[string equal -nocase $name $cell] && [string equal -nocase $net $gate]} {
            return [list 2 [expr {double($licons) / $fingers}]]
        }
    }
    if {$nf > 1 && $l < $interleave_l} {
        return {1 1}
    }
    return {2 2}
}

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

# The netlist with a resistor in series with every MOS instance's gate, of
# that device's finger resistance over its finger count. Returns the new
# netlist and a list of {cell device gate ohms}.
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
        lassign [gate_contacts $cell $gate $nf $l] ends contacts
        set ohms [expr {[finger_resistance [expr {$w / $nf}] $l $ends $contacts] / $nf}]

        set inner "rg_$device"
        lappend result [join [list $device $drain $inner $source $body {*}[lrange $fields 5 end]] " "]
        lappend result "Rrg_$device $gate $inner [format %.6g $ohms]"
        lappend resistors [list $cell $device $gate $ohms]
    }
    if {[llength $resistors] == 0} {
        fail "the netlist holds no MOS instance"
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
