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

    # level files, numbered without gaps from 00
    set files [lsort -dictionary [lsearch -all -inline -regexp \
        [glob -nocomplain -directory $dir -tails p1db_*.dat] {^p1db_[0-9]+\.dat$}]]
    if {[llength $files] == 0} {
        fail "$dir: no p1db_NN.dat files"
    }
    set index 0
    foreach file $files {
        set expected [format p1db_%02d.dat $index]
        if {$file ne $expected} {
            fail "$dir: level files run [join $files {, }], $expected is missing"
        }
        incr index
    }

    set input_dbm {}
    set gain_db {}
    foreach file $files {
        set level [read_table [file join $dir $file]]
        require_vectors $level 3
        set times [vector_at $level 0]
        set vs [cabs [dft_phasor $times [vector_at $level 1] $f0 $window]]
        set out [cabs [dft_phasor $times [vector_at $level 2] $f0 $window]]
        set pin [available_dbm $vs $r0]
        lappend input_dbm $pin
        lappend gain_db [expr {[delivered_dbm $out $r0] - $pin}]
    }

    print_figures [dict create \
        p1db_in_dbm    [p1db_input $input_dbm $gain_db 1.0] \
        gain_small_db  [lindex $gain_db 0] \
    ]
}
