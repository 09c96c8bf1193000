# ============================================================================
# post_tone.tcl       transient tone gain at 4 GHz
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        f0       4e9
        window   2e-9
    }]
    dict with options {}

    set tone [read_table [file join [run_dir] tone.dat]]
    require_vectors $tone 3
    set times [vector_at $tone 0]
    set vs [cabs [dft_phasor $times [vector_at $tone 1] $f0 $window]]
    set out [cabs [dft_phasor $times [vector_at $tone 2] $f0 $window]]

    print_figures [dict create gain_db [tone_gain_db $vs $out]]
}
