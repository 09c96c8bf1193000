# ============================================================================
# post_diag.tcl       noise shares and M1c headroom under swing
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        share_at   5e9
    }]
    dict with options {}
    set dir [run_dir]

    set noise [read_noise [file join $dir noise.dat]]
    set shares [noise_shares $noise $share_at]

    set figures [dict create]
    foreach {name share} [lsort -stride 2 -index 1 -real -decreasing $shares] {
        dict set figures noise_share_${name}_pct $share
    }
    print_figures $figures
}
