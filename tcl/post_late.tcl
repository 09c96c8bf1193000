# ============================================================================
# post_late.tcl    off current and stage 1 overshoot of a late reference
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        reference_start  200.1e-6
        off_span         1e-6
        settle_span      3e-6
        final_span       1e-6
        tolerance        0.01
    }]
    dict with options {}

    # ngspice gives both branch currents flowing out of VDD as negative
    set record [read_table [file join [run_dir] late.dat]]
    require_vectors $record 3
    set times [vector_at $record 0]
    require_increasing $times time
    set supply [lmap value [vector_at $record 1] {expr {-$value}}]
    set m1 [lmap value [vector_at $record 2] {expr {-$value}}]

    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$start > $reference_start - $off_span || $stop < $reference_start + $settle_span} {
        fail "record from $start to $stop s does not hold $off_span s before the reference\
              at $reference_start s and $settle_span s after it"
    }

    # off state
    set off_from [expr {$reference_start - $off_span}]
    set idd_off [span_mean $times $supply $off_from $reference_start]
    set m1_off [span_mean $times $m1 $off_from $reference_start]

    # settled, and the window before it for drift
    set final_from [expr {$stop - $final_span}]
    set m1_final [span_mean $times $m1 $final_from $stop]
    set m1_before [span_mean $times $m1 [expr {$final_from - $final_span}] $final_from]
    set idd_final [span_mean $times $supply $final_from $stop]
    if {!($m1_final > 0) || !($idd_final > 0)} {
        fail "settled currents of M1 ($m1_final A) and the supply ($idd_final A) must both\
              flow out of VDD"
    }

    lassign [peak_from $times $m1 $reference_start] m1_peak peak_time
    set settle [settle_time $times $m1 $m1_final $tolerance $reference_start]

    print_figures [dict create \
        idd_off_ua     [expr {$idd_off * 1e6}] \
        m1_overshoot   [expr {$m1_peak / $m1_final}] \
        m1_final_ma    [expr {$m1_final * 1e3}] \
        m1_peak_ma     [expr {$m1_peak * 1e3}] \
        m1_peak_ns     [expr {($peak_time - $reference_start) * 1e9}] \
        m1_settle_ns   [expr {$settle * 1e9}] \
        m1_drift_pct   [expr {100.0 * ($m1_final - $m1_before) / $m1_final}] \
        m1_off_ua      [expr {$m1_off * 1e6}] \
        idd_final_ma   [expr {$idd_final * 1e3}] \
    ]
}
