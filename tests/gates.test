# ============================================================================
# gates.test          known answers of the gate resistance netlist step
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
package require emmlna::gates
namespace import emmlna::gates::*

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {EMMLNA MEASURE}} {
        return "wrong error: $message"
    }
    return $message
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

# ----------------------------------------------------------------------------
# One finger
# ----------------------------------------------------------------------------

# 5 um at L 0.15: 48.2 x 5 / 0.45 = 535.6 ohm of poly at one end, a quarter
# of that at both, plus 152 ohm a licon
test gates-one-end {finger of 5 um fed at one end by one licon} -body {
    near [finger_resistance 5 0.15 1 1] [expr {48.2 * 5 / 0.45 + 152}] 1e-9
} -result ok

test gates-both-ends {finger of 5 um fed at both ends by one licon each} -body {
    near [finger_resistance 5 0.15 2 2] [expr {48.2 * 5 / 1.8 + 76}] 1e-9
} -result ok

test gates-factor-four {the poly part falls by 4 from one end to both} -body {
    set one [expr {[finger_resistance 2.5 0.15 1 1e9] - 152 / 1e9}]
    set both [expr {[finger_resistance 2.5 0.15 2 1e9] - 152 / 1e9}]
    near [expr {$one / $both}] 4.0 1e-9
} -result ok

test gates-contacts {licons add in parallel} -body {
    near [expr {[finger_resistance 2.5 0.15 2 1] - [finger_resistance 2.5 0.15 2 4]}] \
        [expr {152 - 38}] 1e-9
} -result ok

foreach {name arguments reason} {
    garbled-width  {5u 0.15 1 1}  {finger width '5u' is not a positive number}
    zero-length    {5 0 1 1}      {finger length '0' is not a positive number}
    three-ends     {5 0.15 3 1}   {a finger is contacted at 1 or 2 ends, not '3'}
    no-contacts    {5 0.15 1 0}   {finger contacts '0' is not a positive number}
} {
    test gates-$name "finger_resistance fails on $name" -body {
        failure [list finger_resistance {*}$arguments]
    } -result $reason
}

# ----------------------------------------------------------------------------
# Contact style
# ----------------------------------------------------------------------------

test gates-generator-interleaved {several fingers under L 0.26 are fed at one end} -body {
    gate_contacts emmlna_bias G 4 0.15
} -result {1 1}

test gates-generator-single {one finger has both gate contacts} -body {
    gate_contacts emmlna_bias G 1 0.15
} -result {2 2}

test gates-generator-long {L of 0.3 um has both gate contacts on every finger} -body {
    gate_contacts emmlna_buffer VBN 40 0.3
} -result {2 2}

test gates-barred {a barred device is fed at both ends, any case of its net} -body {
    lindex [gate_contacts emmlna_stage1 g1 112 0.15] 0
} -result 2

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set netlist {* two cells
.subckt emmlna_bias A B VSS
XMA  A B VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+    ad=1 as=1 pd=1 ps=1
XR1  A B VSS sky130_fd_pr__res_high_po w=0.35 l=5
.ends emmlna_bias
.subckt other D G VSS
X7 D G VSS VSS sky130_fd_pr__pfet_01v8 ad=0.8 w=5 l=0.15
.ends other
}

test gates-netlist-values {each MOS gets its finger resistance over its fingers} -body {
    lassign [add_gate_resistors $netlist] text resistors
    lassign [lindex $resistors 0] cell_a device_a gate_a ohms_a
    lassign [lindex $resistors 1] cell_b device_b gate_b ohms_b
    list $cell_a $device_a $gate_a [near $ohms_a [expr {(48.2 * 5 / 0.45 + 152) / 4}] 1e-9] \
         $cell_b $device_b $gate_b [near $ohms_b [expr {48.2 * 5 / 1.8 + 76}] 1e-9]
} -result {emmlna_bias XMA B ok other X7 G ok}

# An extracted device comes as one instance a finger: four fingers of one
# gate give a quarter of a finger's resistance, and the larger net comes first.
test gates-summary {fingers of one gate net add in parallel} -body {
    set resistors {
        {stage X1 g1 100.0} {stage X2 G1 100.0} {stage X3 g1 100.0} {stage X4 g1 100.0}
        {stage X5 vbc 60.0}
    }
    lmap entry [gate_summary $resistors] {
        lassign $entry cell gate ohms count
        list $cell $gate [near $ohms [expr {$gate eq "G1" ? 25.0 : 60.0}] 1e-9] $count
    }
} -result {{stage VBC ok 1} {stage G1 ok 4}}

test gates-netlist-text {the gate moves behind a series resistor} -body {
    lassign [add_gate_resistors $netlist] text
    lmap line [split $text \n] {
        if {![regexp {^(XMA|Rrg|X7|XR1)} $line]} continue
        lrange $line 0 5
    }
} -result {{XMA A rg_XMA VSS VSS sky130_fd_pr__nfet_01v8}\
    {Rrg_XMA B rg_XMA 171.889} {XR1 A B VSS sky130_fd_pr__res_high_po w=0.35}\
    {X7 D rg_X7 VSS VSS sky130_fd_pr__pfet_01v8} {Rrg_X7 G rg_X7 209.889}}

test gates-netlist-no-width {a MOS with no width fails} -body {
    failure {add_gate_resistors "X1 D G S B sky130_fd_pr__nfet_01v8 l=0.15 nf=2"}
} -result {X1 has no w}

test gates-netlist-garbled-width {a MOS with a garbled width fails} -body {
    failure {add_gate_resistors "X1 D G S B sky130_fd_pr__nfet_01v8 w=2.5e l=0.15"}
} -result {X1: w '2.5e' is not a positive number}

test gates-netlist-fractional-fingers {a fractional finger count fails} -body {
    failure {add_gate_resistors "X1 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2.5"}
} -result {X1: nf '2.5' is not a whole number}

test gates-netlist-empty {a netlist with no MOS fails} -body {
    failure {add_gate_resistors "XR1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=5"}
} -result {the netlist holds no MOS instance}

cleanupTests
