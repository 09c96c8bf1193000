# ============================================================================
# post_diag.tcl       noise shares at the noise figure's peak
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        rs          50
        band_low    3.1e9
        band_high   5e9
    }]
    dict with options {}
    set dir [run_dir]

    # peak of the band's noise figure
    set noise [read_noise [file join $dir noise.dat]]
    set freqs [vector $noise frequency real]
    lassign [band_max $freqs [noise_figure_curve $noise $rs] $band_low $band_high] nf_peak peak

    set figures [dict create nf_peak_db $nf_peak nf_peak_ghz [expr {$peak / 1e9}]]
    set shares [noise_shares $noise $peak]
    foreach {name share} [lsort -stride 2 -index 1 -real -decreasing $shares] {
        dict set figures noise_share_${name}_pct $share
    }
    print_figures $figures
}
