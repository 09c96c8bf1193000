# ============================================================================
# post_startup.tcl    supply settling, power and quiet output
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        ramp_end     100e-9
        tolerance    0.01
        final_part   0.1
        quiet_span   1e-6
    }]
    dict with options {}
    set vdd [env_number SIGNOFF_VDD]

    set record [read_table [file join [run_dir] startup.dat]]
    require_vectors $record 3
    set times [vector_at $record 0]
    uniform_step $times
    set current [lmap value [vector_at $record 1] {expr {abs($value)}}]
    set out [vector_at $record 2]

    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$stop - $start < $quiet_span || $stop <= $ramp_end} {
        fail "record from $start to $stop s is too short for the ramp end $ramp_end s\
              and the $quiet_span s quiet span"
    }
    set final [mean [samples_from $times $current [expr {$stop - $final_part * ($stop - $start)}]]]
    set settle [settle_time $times $current $final $tolerance $ramp_end]

    print_figures [dict create \
        settle_ns   [expr {$settle * 1e9}] \
        power_mw    [expr {$vdd * $final * 1e3}] \
        idd_ma      [expr {$final * 1e3}] \
        out_pp_mv   [expr {[peak_to_peak [samples_from $times $out [expr {$stop - $quiet_span}]]] * 1e3}] \
    ]
}
