# ============================================================================
# post_sp.tcl         S-parameter, stability and noise figures
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv {
        rs            50
        band_low      3.1e9
        band_high     5e9
        stable_low    0.1e9
        stable_high   15e9
        reference     4e9
    }]
    dict with options {}
    set dir [run_dir]

    # S-parameters
    set sp [read_table [file join $dir sp.dat]]
    require_vectors $sp 5
    set freqs [vector_at $sp 0 real]
    require_increasing $freqs "sp.dat frequency"
    set s11 [vector $sp S_1_1 complex]
    set s21 [vector $sp S_2_1 complex]
    set s12 [vector $sp S_1_2 complex]
    set s22 [vector $sp S_2_2 complex]

    set s11_db [db20_list [cabs_list $s11]]
    set s21_db [db20_list [cabs_list $s21]]
    set s22_db [db20_list [cabs_list $s22]]

    set s21_max [lindex [band_max $freqs $s21_db $band_low $band_high] 0]
    set s21_min [lindex [band_min $freqs $s21_db $band_low $band_high] 0]

    # stability
    set k_curve {}
    set mu_curve {}
    foreach a $s11 b $s21 c $s12 d $s22 {
        lappend k_curve [rollett_k $a $b $c $d]
        lappend mu_curve [stability_mu $a $b $c $d]
    }

    # noise
    set noise [read_noise [file join $dir noise.dat]]
    set noise_freqs [vector $noise frequency real]
    set nf_db [noise_figure_curve $noise $rs]

    set figures [dict create \
        s11_max_db        [lindex [band_max $freqs $s11_db $band_low $band_high] 0] \
        s21_min_db        $s21_min \
        s22_max_db        [lindex [band_max $freqs $s22_db $band_low $band_high] 0] \
        nf_max_db         [lindex [band_max $noise_freqs $nf_db $band_low $band_high] 0] \
        k_min             [lindex [band_min $freqs $k_curve $stable_low $stable_high] 0] \
        mu_min            [lindex [band_min $freqs $mu_curve $stable_low $stable_high] 0] \
        s21_4g_db         [interpolate $freqs $s21_db $reference] \
        s21_ripple_db     [expr {$s21_max - $s21_min}] \
        s21_1g_db         [interpolate $freqs $s21_db 1e9] \
        s21_7g_db         [interpolate $freqs $s21_db 7e9] \
        s21_f3db_high_ghz [expr {[falloff_frequency $freqs $s21_db $reference 3.0 1] / 1e9}] \
        nf_min_db         [lindex [band_min $noise_freqs $nf_db $band_low $band_high] 0] \
    ]
    print_figures $figures
}
