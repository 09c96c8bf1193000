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
# Contact style of a device with no bars
# ----------------------------------------------------------------------------

test gates-generator-interleaved {several fingers under L 0.26 are fed at one end} -body {
    gate_contacts 4 0.15
} -result {1 1}

test gates-generator-single {one finger has both gate contacts} -body {
    gate_contacts 1 0.15
} -result {2 2}

test gates-generator-long {L of 0.3 um has both gate contacts on every finger} -body {
    gate_contacts 40 0.3
} -result {2 2}

# ----------------------------------------------------------------------------
# Finger ends
# ----------------------------------------------------------------------------

# a finger end of one licon under its mcon and no poly, to subtract
proc bare_end {args} {
    set values [dict merge {neck 0 neck_width 0.15 bar 0 bar_width 0.17 under 1 through 0
                            squares 0 mcons 1e12} $args]
    end_resistance {*}[dict values $values]
}

test gates-neck {a neck of 0.08 by 0.15 um is 48.2 x 0.533 ohm} -body {
    near [expr {[bare_end neck 0.08] - [bare_end]}] [expr {48.2 * 0.08 / 0.15}] 1e-9
} -result ok

test gates-bar-poly {0.5 um of bar poly a finger pitch wide} -body {
    near [expr {[bare_end bar 0.5 bar_width 0.48] - [bare_end]}] [expr {48.2 * 0.5 / 0.48}] 1e-9
} -result ok

test gates-end-licons {two licons under mcons are 76 ohm} -body {
    near [bare_end under 2] 76.0 1e-6
} -result ok

test gates-end-li {a licon reached through 0.708 li squares} -body {
    near [bare_end under 0 through 1 squares 0.708] [expr {152 + 12.8 * 0.708}] 1e-6
} -result ok

test gates-end-both-licons {a licon under an mcon beside one through li, no li} -body {
    near [bare_end under 1 through 1] 76.0 1e-6
} -result ok

test gates-end-mcons {two mcons add 4.65 ohm} -body {
    near [expr {[bare_end mcons 2] - [bare_end]}] 4.65 1e-6
} -result ok

foreach {name arguments reason} {
    neck-width-zero {0.08 0 0 0.17 1 0 0 1}       {neck width '0' is not a positive number}
    bar-garbled     {0.08 0.15 0.1x 0.17 1 0 0 1} {bar length '0.1x' is not a number of zero or more}
    licons-negative {0.08 0.15 0 0.17 -1 0 0 1}   {licons under an mcon '-1' is not a number of zero or more}
    no-licon        {0.08 0.15 0 0.17 0 0 0 1}    {a finger end has no licon}
    no-mcon         {0.08 0.15 0 0.17 1 0 0 0}    {mcons '0' is not a positive number}
    missing         {0.08 0.15 0 0.17 1 0 0}      {wrong # args: should be "end_resistance neck neck_width bar bar_width under through squares mcons"}
} {
    test gates-end-$name "end_resistance fails on $name" -body {
        if {[catch {end_resistance {*}$arguments} message]} {
            return $message
        }
        return "no failure"
    } -result $reason
}

# ----------------------------------------------------------------------------
# Bar metal
# ----------------------------------------------------------------------------

test gates-metal-one {metal1 0.5 um wide is 0.25 ohm/um} -body {
    near [metal_per_um {metal1 0.5}] 0.25 1e-12
} -result ok

test gates-metal-parallel {metal1 0.5 um beside metal3 0.47 um} -body {
    near [metal_per_um {metal1 0.5 metal3 0.47}] [expr {1.0 / 14.0}] 1e-12
} -result ok

test gates-bar-span {a span fed at one end costs a third of its metal} -body {
    near [bar_resistance 30 {metal1 0.5} {} {} {}] 2.5 1e-12
} -result ok

test gates-bar-series {joins, leads and feed cuts add in series} -body {
    set base [bar_resistance 30 {metal1 0.5} {} {} {}]
    list [near [expr {[bar_resistance 30 {metal1 0.5} {via1 2} {} {}] - $base}] 2.25 1e-12] \
         [near [expr {[bar_resistance 30 {metal1 0.5} {} {metal4 2 0.5} {}] - $base}] 0.188 1e-12] \
         [near [expr {[bar_resistance 30 {metal1 0.5} {} {} {via2 1 via3 1}] - $base}] 6.82 1e-12] \
         [near [expr {[bar_resistance 30 {metal1 0.5} {} {} {via1 1 via1 1}] - $base}] 9.0 1e-12]
} -result {ok ok ok ok}

foreach {name arguments reason} {
    odd-widths    {30 {metal1} {} {} {}}            {metal widths come as layer and width pairs: 'metal1'}
    unknown-layer {30 {metal9 0.5} {} {} {}}        {no sheet resistance for layer 'metal9'}
    short-lead    {30 {metal1 0.5} {} {metal4 2} {}} {leads come as layer, length and width: 'metal4 2'}
    zero-cuts     {30 {metal1 0.5} {} {} {via2 0}}  {via2 count '0' is not a positive number}
    unknown-cut   {30 {metal1 0.5} {} {} {via7 1}}  {no cut resistance for 'via7'}
    garbled-span  {3o {metal1 0.5} {} {} {}}        {bar span '3o' is not a number of zero or more}
} {
    test gates-bar-$name "bar_resistance fails on $name" -body {
        failure [list bar_resistance {*}$arguments]
    } -result $reason
}

# ----------------------------------------------------------------------------
# Line fed at both ends
# ----------------------------------------------------------------------------

test gates-line-equal {equal ends: line/12 plus half an end} -body {
    near [two_end_resistance 120 10 10] 15.0 1e-9
} -result ok

test gates-line-open {end b open: line/3 plus end a} -body {
    near [two_end_resistance 120 10 1e15] 50.0 1e-6
} -result ok

# a = (50 + 50) / 160 = 0.625, and a ra + line (a/2 - 1/6) = 20.833
test gates-line-unequal {unequal ends in both orders} -body {
    list [near [line_split 100 10 50] 0.625 1e-12] [near [line_split 100 50 10] 0.375 1e-12] \
         [near [two_end_resistance 100 10 50] [expr {6.25 + 100 * (0.3125 - 1.0 / 6)}] 1e-9] \
         [near [two_end_resistance 100 50 10] [expr {6.25 + 100 * (0.3125 - 1.0 / 6)}] 1e-9]
} -result {ok ok ok ok}

test gates-line-garbled {a garbled line resistance fails} -body {
    failure {two_end_resistance 1o0 10 10}
} -result {line resistance '1o0' is not a positive number}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Two fingers of 1.8 by 0.15 um: 289.2 ohm of poly in parallel, and each
# end two licons under mcons, 76 ohm. Equal ends give 289.2 / 12 + 76 / 2.
set pair_ends {{a 0 0.15 0 0.17 2 0 0 1e15} {b 0 0.15 0 0.17 2 0 0 1e15}}

test gates-device-plain {two fingers fed at both ends} -body {
    lassign [device_resistance 2 1.8 0.15 $pair_ends {}] ohms terms
    list [near $ohms 62.1 1e-9] [near [dict get $terms finger] 24.1 1e-9] \
         [near [dict get $terms contacts] 38.0 1e-9]
} -result {ok ok ok}

test gates-device-feed {a feed row adds in series} -body {
    lassign [device_resistance 2 1.8 0.15 $pair_ends {{feed 0 {} {} {} {via2 1}}}] ohms terms
    list [near $ohms [expr {62.1 + 3.41}] 1e-9] [near [dict get $terms feed] 3.41 1e-9]
} -result {ok ok}

test gates-device-shared {two shared bars in parallel} -body {
    set bars {{shared 30 {metal1 0.5} {} {} {}} {shared 30 {metal1 0.5} {} {} {}}}
    lassign [device_resistance 2 1.8 0.15 $pair_ends $bars] ohms terms
    list [near $ohms [expr {62.1 + 1.25}] 1e-9] [near [dict get $terms bar_metal] 1.25 1e-9]
} -result {ok ok}

test gates-device-one-end-bar {a bar on one end unbalances the ends} -body {
    lassign [device_resistance 2 1.8 0.15 $pair_ends {{a 30 {metal1 0.5} {} {} {}}}] ohms terms
    set a [expr {(76 + 144.6) / (78.5 + 76 + 289.2)}]
    set sum [tcl::mathop::+ {*}[dict values $terms]]
    list [near $ohms [expr {78.5 * $a + 289.2 * ($a / 2 - 1.0 / 6)}] 1e-9] [near $sum $ohms 1e-9]
} -result {ok ok}

foreach {name arguments reason} {
    one-end       {2 1.8 0.15 {{a 0 0.15 0 0.17 2 0 0 1}} {}}
                  {a barred device has two kinds of finger end, not 1}
    unknown-end   {2 1.8 0.15 {{a 0 0.15 0 0.17 2 0 0 1} {b 0 0.15 0 0.17 2 0 0 1}} {{c 30 {metal1 0.5} {} {} {}}}}
                  {bar row for an unknown end 'c'}
    short-end-row {2 1.8 0.15 {{a 0 0.15 0 0.17 2 0 0} {b 0 0.15 0 0.17 2 0 0 1}} {}}
                  {an end row holds 9 fields, not 8: 'a 0 0.15 0 0.17 2 0 0'}
    half-finger   {2.5 1.8 0.15 {} {}}
                  {fingers '2.5' is not a whole number}
} {
    test gates-device-$name "device_resistance fails on $name" -body {
        failure [list device_resistance {*}$arguments]
    } -result $reason
}

# ----------------------------------------------------------------------------
# Drawn gates
# ----------------------------------------------------------------------------

test gates-drawn-licons {each barred gate's licons add up to its GDS count} -body {
    lmap {cell gate} {emmlna_stage1 G1 emmlna_stage1 VBC emmlna_stage2 G3 emmlna_stage2 G4
                      emmlna_buffer G5 emmlna_buffer VBNC} {
        set licons 0.0
        foreach row [lindex [emmlna::gates::barred_rows $cell $gate] 3] {
            set licons [expr {$licons + [lindex $row 5] + [lindex $row 6]}]
        }
        format %.0f $licons
    }
} -result {380 384 212 68 160 80}

test gates-drawn-previous {the previous formula gives the previous G1 and G4} -body {
    list [near [emmlna::gates::previous_resistance emmlna_stage1 G1] 0.9977 1e-4] \
         [near [emmlna::gates::previous_resistance emmlna_stage2 G4] 5.9544 1e-4]
} -result {ok ok}

test gates-drawn-terms {every barred gate's terms add up to it} -body {
    lmap {cell gate} {emmlna_stage1 G1 emmlna_stage2 G3 emmlna_buffer VBNC} {
        lassign [barred_terms $cell $gate] ohms terms
        near [tcl::mathop::+ {*}[dict values $terms]] $ohms 1e-9
    }
} -result {ok ok ok}

test gates-drawn-unknown {a gate with no bars has no barred resistance} -body {
    failure {barred_resistance emmlna_stage1 VB1}
} -result {emmlna_stage1 has no barred gate VB1}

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

# M1 as the extraction writes it, one instance a finger, and as the
# schematic writes it, one instance of 112 fingers
proc stage1_netlist {instances nf} {
    set lines [list ".subckt emmlna_stage1 D1 G1 VSS"]
    for {set k 0} {$k < $instances} {incr k} {
        lappend lines "X$k d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=[expr {2.5 * $nf}] l=0.15 nf=$nf"
    }
    lappend lines ".ends emmlna_stage1"
    join $lines \n
}

test gates-netlist-barred {M1's instances share its barred gate resistance} -body {
    set expected [barred_resistance emmlna_stage1 G1]
    lmap {instances nf} {112 1 1 112} {
        lassign [add_gate_resistors [stage1_netlist $instances $nf]] text resistors
        lassign [lindex [gate_summary $resistors] 0] cell gate ohms count
        list $gate $count [near $ohms $expected 1e-9]
    }
} -result {{G1 112 ok} {G1 1 ok}}

test gates-netlist-barred-count {a barred gate with a finger missing fails} -body {
    failure {add_gate_resistors [stage1_netlist 111 1]}
} -result {emmlna_stage1 G1: the netlist has 111 fingers, the drawn gate 112}

cleanupTests
