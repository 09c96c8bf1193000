# ============================================================================
# post_pulse.tcl      monocycle peak against the S21 prediction
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        reference   4e9
    }]
    dict with options {}
    set dir [run_dir]

    set sp [read_table [file join $dir pulse_sp.dat]]
    require_vectors $sp 2
    set freqs [vector_at $sp 0]
    set s21_db [interpolate $freqs [db20_list [cabs_list [vector $sp S_2_1 complex]]] $reference]

    set pulse [read_table [file join $dir pulse.dat]]
    require_vectors $pulse 3
    uniform_step [vector_at $pulse 0]
    set vs_peak [peak_excursion [vector_at $pulse 1]]
    set out_peak [peak_excursion [vector_at $pulse 2]]
    set predicted [expr {pow(10.0, $s21_db / 20.0) * $vs_peak / 2.0}]

    print_figures [dict create \
        peak_error_db  [db20 [expr {$out_peak / $predicted}]] \
        s21_4g_db      $s21_db \
        out_peak_mv    [expr {$out_peak * 1e3}] \
    ]
}
