# ============================================================================
# post_p1db_settled.tcl   settled input 1 dB compression point
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        f0       4e9
        window   50e-9
        r0       50
    }]
    dict with options {}
    set dir [run_dir]

    # last window of each level
    lassign [p1db_levels $dir $f0 $window $r0] input_dbm gain_db

    # The same gain one window earlier. A level whose gain still moves
    # between the two windows had not settled.
    set drift 0.0
    set index 0
    foreach gain $gain_db {
        set level [read_table [file join $dir [format p1db_%02d.dat $index]]]
        set times [vector_at $level 0]
        set cut [expr {round($window / [uniform_step $times])}]
        set amplitudes {}
        foreach position {1 2} {
            set samples [lrange [vector_at $level $position] 0 end-$cut]
            lappend amplitudes [cabs [dft_phasor [lrange $times 0 end-$cut] $samples $f0 $window]]
        }
        lassign $amplitudes source output
        set earlier [expr {[delivered_dbm $output $r0] - [available_dbm $source $r0]}]
        set drift [expr {max($drift, abs($gain - $earlier))}]
        incr index
    }

    print_figures [dict create \
        p1db_in_dbm      [p1db_input $input_dbm $gain_db 1.0] \
        gain_small_db    [lindex $gain_db 0] \
        settle_drift_db  $drift \
    ]
}
