# ============================================================================
# crossings.test      row lines and worst crossing of the crossings table
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossings.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {EMMLNA CROSSINGS}} {
        return "wrong error: $message"
    }
    return $message
}

test parse-max {a met row with an upper bound} -body {
    crossings::parse_row "row nf, met on the schematic: 3.814858 dB (at most 5) at x_sf_high_162_85"
} -result {nf met 3.814858 dB {max 5} x_sf_high_162_85}

test parse-min {a missed row with a lower bound and no unit} -body {
    crossings::parse_row "row rollett_k, missed on the schematic: 0.8 (at least 1) at x_ff_low_198_85"
} -result {rollett_k missed 0.8 {} {min 1} x_ff_low_198_85}

test parse-range {a row with both bounds} -body {
    crossings::parse_row "row pulse, met on the schematic: -0.1499642 dB (at least -1.5, at most 1.5) at x_tt_low_162_0"
} -result {pulse met -0.1499642 dB {min -1.5 max 1.5} x_tt_low_162_0}

test parse-garbled {a row line of another form fails} -body {
    failure {crossings::parse_row "row nf, met on the schematic: nan dB (at most 5) at tt"}
} -result {unread row line: row nf, met on the schematic: nan dB (at most 5) at tt}

test parse-bound {an unknown bound fails} -body {
    failure {crossings::parse_row "row nf, met on the schematic: 3 dB (below 5) at tt"}
} -result {unread bound 'below 5' in: row nf, met on the schematic: 3 dB (below 5) at tt}

test margin-sign {margins are positive inside and negative outside} -body {
    list [crossings::margin 4.5 {max 5}] [crossings::margin -6.5 {max -7}] \
         [crossings::margin 9 {min 10}] [crossings::margin -1.2 {min -1.5 max 1.5}]
} -result {0.5 -0.5 -1 0.30000000000000004}

# The worst crossing is the one with the least margin, in either order.
test worst-order {the worst of two unequal figures in both orders} -body {
    set a {nf met 4.2 dB {max 5} x_a}
    set b {nf met 4.7 dB {max 5} x_b}
    set c {s21 met 12 dB {min 10} x_a}
    set d {s21 met 11 dB {min 10} x_b}
    list [dict get [crossings::worst [list $a $b $c $d]] nf corner] \
         [dict get [crossings::worst [list $b $a $d $c]] nf corner] \
         [dict get [crossings::worst [list $a $b $c $d]] s21 corner] \
         [dict get [crossings::worst [list $b $a $d $c]] s21 corner]
} -result {x_b x_b x_b x_b}

test corners-count {36 crossings, none equal to a locked corner} -body {
    set names [lmap corner [crossings::corners] {lindex $corner 0}]
    list [llength $names] [expr {"x_ss_low_162_85" in $names}] [expr {"x_ss_high_162_85" in $names}]
} -result {36 0 1}

test read-log-empty {a log without row lines fails} -body {
    set path [file join $root build tests crossings_empty.log]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "sp x_a: ngspice: Error: something"
    close $channel
    failure {crossings::read_log $path}
} -match glob -result {*printed no row lines or no closing line}

proc write_log {name text} {
    set path [file join $::root build tests $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set log_text {p1db x_a: p1db_in_dbm=-21.5
row p1db, met on the schematic: -21.5 dBm (at least -24) at x_a
row hg_p1db, not measured: 1 of 1 runs gave no value: at x_a, no line 'p1db_in_hg_dbm = number' was printed
Not a sign-off. Schematic of emmlna_bias; runs in build/x}

test read-log-not-built {a row of a part not built yet is set aside, not read} -body {
    lassign [crossings::read_log [write_log crossings_not_built.log $log_text] {hg_p1db hg_nf}] rows note skipped
    list [lindex $rows 0 0] [llength $rows] $note $skipped
} -result {p1db 1 {Schematic of emmlna_bias} hg_p1db}

test read-log-not-measured {a row not measured for another reason fails} -body {
    failure {crossings::read_log [write_log crossings_not_measured.log $log_text] {hg_nf}}
} -match glob -result {unread row line: row hg_p1db, not measured*}

test not-built-keys {only pending rows of the specification marked not built yet} -body {
    crossings::not_built "crossing_s11  S11 misses\nemmlna:spec:wake  not built yet: later\nemmlna:spec:nf  misses at ss_hot\nemmlna_core  not built yet: later"
} -result {wake}

cleanupTests
