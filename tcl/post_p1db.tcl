# ============================================================================
# post_p1db.tcl       input 1 dB compression point
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        f0       4e9
        window   2e-9
        r0       50
    }]
    dict with options {}
    set dir [run_dir]

    lassign [p1db_levels $dir $f0 $window $r0] input_dbm gain_db

    print_figures [dict create \
        p1db_in_dbm    [p1db_input $input_dbm $gain_db 1.0] \
        gain_small_db  [lindex $gain_db 0] \
    ]
}
