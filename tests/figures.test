# ============================================================================
# figures.test        known answers of the measurement procedures
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
namespace import emmlna::measure::*

set cases [file join $root tests cases]
set scratch [file join $root build tests figures]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {EMMLNA MEASURE}} {
        return "wrong error: $message"
    }
    return $message
}

proc rounded {values {digits 6}} {
    return [lmap value $values {format %.${digits}g $value}]
}

proc write_table {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $header { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.9e" $value}] ""]
    }
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# dB and complex numbers
# ----------------------------------------------------------------------------

test db-values {dB of magnitudes and powers} -body {
    rounded [list [db20 10] [db20 0.5] [db10 100] [dbm 1e-3] [dbm 2e-3]]
} -result {20 -6.0206 20 0 3.0103}

test db-zero {dB of zero fails} -body {
    list [failure {db20 0}] [failure {db10 -1}]
} -result {{cannot take dB of magnitude 0} {cannot take dB of power -1}}

test complex-arithmetic {complex product, quotient, conjugate and magnitude} -body {
    list [cmul {1 2} {3 4}] [cdiv {-5.0 10.0} {3 4}] [cconj {1 2}] [cabs {3 -4}] \
        [csub {1 2} {3 5}] [cadd {1 2} {3 5}]
} -result {{-5 10} {1.0 2.0} {1 -2} 5.0 {-2 -3} {4 7}}

test complex-zero {complex division by zero fails} -body {
    failure {cdiv {1 1} {0 0}}
} -result {complex division by zero}

# ----------------------------------------------------------------------------
# Interpolation and bands
# ----------------------------------------------------------------------------

test interpolate-grid {a grid point returns its own value} -body {
    interpolate {3.1e9 4e9 5e9} {-1 7 3} 4e9
} -result 7

test interpolate-between {linear between grid points} -body {
    rounded [list [interpolate {3e9 4e9 5e9} {-1 7 3} 3.25e9] \
                  [interpolate {3e9 4e9 5e9} {-1 7 3} 4.75e9]]
} -result {1 4}

test interpolate-outside {a point outside the sweep fails} -body {
    failure {interpolate {3e9 4e9} {1 2} 4.5e9}
} -match glob -result {*outside the sweep*}

set band_freqs {3.1e9 4.0e9 5.0e9}

test band-max-last {band_max picks the larger value at the top edge} -body {
    band_max $band_freqs {-12 -20 -9} 3.1e9 5e9
} -result {-9 5.0e9}

test band-max-first {band_max picks the larger value at the bottom edge} -body {
    band_max $band_freqs {-9 -20 -12} 3.1e9 5e9
} -result {-9 3.1e9}

test band-min-last {band_min picks the smaller value at the top edge} -body {
    band_min $band_freqs {14 15 11} 3.1e9 5e9
} -result {11 5.0e9}

test band-min-first {band_min picks the smaller value at the bottom edge} -body {
    band_min $band_freqs {11 15 14} 3.1e9 5e9
} -result {11 3.1e9}

test band-edges {points just outside the band never count} -body {
    set freqs {3.0999e9 3.1e9 4e9 5e9 5.0001e9}
    list [band_max $freqs {40 -12 -20 -9 30} 3.1e9 5e9] \
         [band_min $freqs {-40 12 20 13 -30} 3.1e9 5e9]
} -result {{-9 5e9} {12 3.1e9}}

test band-empty {a band with no points fails} -body {
    failure {band_max {3.0e9 5.1e9} {1 2} 3.1e9 5e9}
} -result {no points in band 3.1e9 to 5e9}

test band-short-sweep {a sweep that stops inside the band fails} -body {
    list [failure {band_min {3.1e9 4e9 4.9e9} {1 2 3} 3.1e9 5e9}] \
         [failure {band_min {3.2e9 4e9 5e9} {1 2 3} 3.1e9 5e9}]
} -match glob -result {{*does not cover band*} {*does not cover band*}}

set curve_freqs {1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9}
set curve_db    {9   11  13  15  13.5 10.5 6  3}

test falloff-low {the low -3 dB edge lies below the reference} -body {
    rounded [expr {[falloff_frequency $curve_freqs $curve_db 4e9 3.0 -1] / 1e9}]
} -result 2.5

test falloff-high {the high -3 dB edge lies above the reference} -body {
    rounded [expr {[falloff_frequency $curve_freqs $curve_db 4e9 3.0 1] / 1e9}]
} -result 5.5

test falloff-off-grid {a reference between grid points is interpolated} -body {
    rounded [expr {[falloff_frequency $curve_freqs $curve_db 3.5e9 3.5 -1] / 1e9}]
} -result 1.75

test falloff-never {a curve that never falls 3 dB fails} -body {
    failure {falloff_frequency {1e9 4e9 8e9} {14 15 13} 4e9 3.0 1}
} -match glob -result {curve never falls 3.0 dB*above*}

# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

set four_kt_rs [expr {4 * 1.380649e-23 * 290.0 * 50}]

test nf-known {NF of inoise for F = 2 and F = 10} -body {
    rounded [list [noise_figure_db [expr {sqrt(2 * $four_kt_rs)}] 50] \
                  [noise_figure_db [expr {sqrt(10 * $four_kt_rs)}] 50] \
                  [noise_figure_db [expr {sqrt(2 * $four_kt_rs)}] 25]]
} -result {3.0103 10 6.0206}

foreach {name order worst_at} {last {2.0 3.2} 5.0e9 first {3.2 2.0} 3.1e9} {
    test nf-max-$name "the NF maximum at the $name band point" -body {
        set inoise [lmap f [list 1.0 {*}$order 9.0] {expr {sqrt($f * $four_kt_rs)}}]
        set path [write_table noise_$name.dat {frequency inoise_spectrum onoise_spectrum} \
            [lmap freq {3.0e9 3.1e9 5.0e9 5.1e9} value $inoise {list $freq $value 1e-9}]]
        set worst [band_max {3.0e9 3.1e9 5.0e9 5.1e9} \
            [noise_figure_curve [read_noise $path] 50] 3.1e9 5e9]
        list [rounded [lindex $worst 0]] [lindex $worst 1]
    } -result [list [format %.6g [expr {10 * log10(3.2)}]] $worst_at]
}

# ----------------------------------------------------------------------------
# Noise contributions
# ----------------------------------------------------------------------------

# noise_kit.dat was written by ngspice 45 from a shunt-feedback stage with an
# nfet_01v8, a res_high_po load and plain resistors, all inside subcircuits
test shares-kit {kit devices fold into their instances} -body {
    set shares [noise_shares [read_noise [file join $cases noise_kit.dat]] 5e9]
    list [lsort [dict keys $shares]] [rounded [tcl::mathop::+ {*}[dict values $shares]] 4]
} -result {{rs xdut_rb xdut_x1_rf xdut_x1_xm1 xdut_x1_xrl} 100}

set share_header {
    frequency inoise_spectrum onoise_spectrum
    onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8
    onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id
    onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf
    onoise_r.xdut.xrl.rbody onoise_r.xdut.xrl.rbody_thermal
    onoise_r.xdut.xrl.rhead onoise_r.xdut.xrl.rhead_thermal
    onoise_rsrc onoise_rsrc_1overf onoise_rsrc_thermal
}
proc share_row {freq scale} {
    set root [lmap power {1.0 0.5 0.45 0.05 0.2 0.2 0.1 0.1 0.2 0.0 0.2} {
        expr {sqrt($power * $scale) * 1e-9}
    }]
    return [list $freq 2e-9 {*}$root]
}

test shares-known {shares of three devices at 5 GHz} -body {
    set path [write_table shares.dat $share_header \
        [list [share_row 3.1e9 4.0] [share_row 5.0e9 1.0]]]
    set shares [noise_shares [read_noise $path] 5e9]
    dict map {name share} $shares {format %.4f $share}
} -result {xdut_xm1 50.0000 xdut_xrl 30.0000 rsrc 20.0000}

test shares-parts {generators without a total are summed in power} -body {
    set path [write_table parts.dat \
        {frequency inoise_spectrum onoise_spectrum onoise_r1_thermal onoise_r1_1overf onoise_r2_thermal} \
        [list [list 5e9 1e-9 1e-9 [expr {sqrt(0.3) * 1e-9}] [expr {sqrt(0.1) * 1e-9}] \
            [expr {sqrt(0.6) * 1e-9}]]]]
    dict map {name share} [noise_shares [read_noise $path] 5e9] {format %.4f $share}
} -result {r1 40.0000 r2 60.0000}

test shares-label-name {a device whose name ends like a generator label} -body {
    set path [write_table label.dat \
        {frequency inoise_spectrum onoise_spectrum onoise_r_rs onoise_r_rs_thermal onoise_rs onoise_rs_thermal} \
        [list [list 5e9 1e-9 1e-9 [expr {sqrt(0.25) * 1e-9}] [expr {sqrt(0.25) * 1e-9}] \
            [expr {sqrt(0.75) * 1e-9}] [expr {sqrt(0.75) * 1e-9}]]]]
    dict map {name share} [noise_shares [read_noise $path] 5e9] {format %.4f $share}
} -result {r_rs 25.0000 rs 75.0000}

test shares-missing {a generator missing from the table fails} -body {
    set path [write_table missing.dat \
        {frequency inoise_spectrum onoise_spectrum onoise_r1 onoise_r2} \
        [list [list 5e9 1e-9 1e-9 [expr {sqrt(0.5) * 1e-9}] [expr {sqrt(0.4) * 1e-9}]]]]
    failure {noise_shares [read_noise $path] 5e9}
} -match glob -result {noise generators add up to 9e-19*onoise_spectrum gives 1e-18}

test shares-twice {a generator counted twice fails} -body {
    set path [write_table twice.dat \
        {frequency inoise_spectrum onoise_spectrum onoise_r1 onoise_r1_shot_extra onoise_r2} \
        [list [list 5e9 1e-9 1e-9 [expr {sqrt(0.5) * 1e-9}] [expr {sqrt(0.5) * 1e-9}] \
            [expr {sqrt(0.5) * 1e-9}]]]]
    failure {noise_shares [read_noise $path] 5e9}
} -match glob -result {noise generators add up to 1.5e-18*}

test shares-collision {two devices with one sanitised name fail} -body {
    set path [write_table collision.dat \
        {frequency inoise_spectrum onoise_spectrum onoise_r.x1.a_b onoise_r.x1_a.b} \
        [list [list 5e9 1e-9 1e-9 [expr {sqrt(0.5) * 1e-9}] [expr {sqrt(0.5) * 1e-9}]]]]
    failure {noise_shares [read_noise $path] 5e9}
} -match glob -result {devices * share the name x1_a_b}

test shares-none {a table without generator columns fails} -body {
    set path [write_table bare.dat {frequency inoise_spectrum onoise_spectrum} {{5e9 1e-9 1e-9}}]
    failure {noise_shares [read_noise $path] 5e9}
} -match glob -result {*no noise generator columns}

# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

proc attenuator {gain} {
    return [list {0 0} [list $gain 0] [list $gain 0] {0 0}]
}

test k-attenuator {K of matched attenuators, (1 + a^4) / (2 a^2)} -body {
    rounded [list [rollett_k {*}[attenuator 0.5]] [rollett_k {*}[attenuator 0.1]]]
} -result {2.125 50.005}

test mu-attenuator {mu of matched attenuators, 1 / a^2} -body {
    rounded [list [stability_mu {*}[attenuator 0.5]] [stability_mu {*}[attenuator 0.1]]]
} -result {4 100}

test k-mu-phase {the phase of a reciprocal attenuator changes neither} -body {
    set half [list [expr {0.5 * cos(1.0)}] [expr {0.5 * sin(1.0)}]]
    rounded [list [rollett_k {0 0} $half $half {0 0}] [stability_mu {0 0} $half $half {0 0}]]
} -result {2.125 4}

test k-mu-unstable {a two-port with K below 1} -body {
    rounded [list [rollett_k {0.9 0} {2 0} {0.2 0} {0.9 0}] \
                  [stability_mu {0.9 0} {2 0} {0.2 0} {0.9 0}]]
} -result {-0.564875 0.204082}

test k-mu-delta {K above 1 with a determinant above 1 is unstable by mu} -body {
    rounded [list [rollett_k {0 0} {3 0} {0.5 0} {0 0}] \
                  [stability_mu {0 0} {3 0} {0.5 0} {0 0}]]
} -result {1.08333 0.666667}

test mu-output-side {mu is taken on the load side, not the source side} -body {
    rounded [list [rollett_k {0.5 0} {2 0} {0.1 0} {0 0}] \
                  [stability_mu {0.5 0} {2 0} {0.1 0} {0 0}] \
                  [stability_mu {0 0} {2 0} {0.1 0} {0.5 0}]]
} -result {1.975 2.5 1.42857}

test k-unilateral {K of a unilateral two-port fails} -body {
    failure {rollett_k {0 0} {2 0} {0 0} {0 0}}
} -match glob -result {*S12 S21 = 0}

foreach {name gains worst_at} {last {0.1 0.5} 2e9 first {0.5 0.1} 1e9} {
    test k-min-$name "k_min and mu_min at the $name point" -body {
        set k {}
        set mu {}
        foreach gain [list 0.01 {*}$gains 0.9] {
            lappend k [rollett_k {*}[attenuator $gain]]
            lappend mu [stability_mu {*}[attenuator $gain]]
        }
        set freqs {0.05e9 1e9 2e9 20e9}
        set k_worst [band_min $freqs $k 1e9 2e9]
        set mu_worst [band_min $freqs $mu 1e9 2e9]
        list [rounded [lindex $k_worst 0]] [lindex $k_worst 1] \
             [rounded [lindex $mu_worst 0]] [lindex $mu_worst 1]
    } -result [list 2.125 $worst_at 4 $worst_at]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Two-pole loop A0 / ((1 + jf/p1) (1 + jf/p2)), sampled at 40 points a decade
proc two_pole {a0 p1 p2 {sign 1}} {
    set freqs {}
    set values {}
    for {set step 0} {$step <= 280} {incr step} {
        set f [expr {1e3 * pow(10, $step / 40.0)}]
        lassign [cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]] re im
        lappend freqs $f
        lappend values [cdiv [list [expr {$sign * $a0}] 0.0] [list $re $im]]
    }
    return [list $freqs $values]
}

# Crossing of |T| = 1 and phase margin of the two-pole loop, by bisection
proc two_pole_answer {a0 p1 p2} {
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1)**2) * (1 + ($f / $p2)**2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    set margin [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
    return [list $f $margin]
}

test loop-two-pole {margin and unity-gain frequency of a two-pole loop} -body {
    lassign [two_pole 1000 1e4 1e8] freqs values
    lassign [loop_margin $freqs $values] frequency margin
    lassign [two_pole_answer 1000 1e4 1e8] expected_frequency expected_margin
    list [expr {abs($frequency / $expected_frequency - 1) < 0.01}] \
         [expr {abs($margin - $expected_margin) < 0.2}] [format %.0f $expected_margin]
} -result {1 1 84}

test loop-second-pole {a lower second pole cuts the margin} -body {
    lassign [two_pole 1000 1e4 1e7] freqs values
    lassign [loop_margin $freqs $values] frequency margin
    lassign [two_pole_answer 1000 1e4 1e7] expected_frequency expected_margin
    list [expr {abs($margin - $expected_margin) < 0.2}] [format %.0f $expected_margin]
} -result {1 52}

# Swapped comparator inputs invert T, which is positive feedback.
test loop-sign {an inverted loop gain fails} -body {
    lassign [two_pole 1000 1e4 1e8 -1] freqs values
    failure {loop_margin $freqs $values}
} -result {loop gain has 174.3 degrees at 1000.0 Hz: positive feedback there}

# |T| falls through 1 twice, with 80 and 65 degrees of margin at the crossings
# (halfway between the samples), and the worse one is returned in either order.
proc two_crossings {first second} {
    set freqs {1e5 1e6 1e7 1e8 1e9}
    set mags [list 2.0 0.5 2.0 0.5 0.1]
    set phases [list -80.0 [expr {$first - 180.0}] -80.0 [expr {$second - 180.0}] -170.0]
    set values {}
    foreach magnitude $mags phase $phases {
        set radians [expr {$phase * acos(-1) / 180.0}]
        lappend values [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return [list $freqs $values]
}

test loop-worst-order {the smaller margin wins whichever crossing comes first} -body {
    set result {}
    foreach {first second} {60 30 30 60} {
        lassign [two_crossings $first $second] freqs values
        lassign [loop_margin $freqs $values] frequency margin
        lappend result [format %.1f $margin]
    }
    set result
} -result {65.0 65.0}

test loop-below-one {a loop gain that starts below 1 fails} -body {
    failure {loop_margin {1e3 1e4} {{0.5 0} {0.1 0}}}
} -result {loop gain 0.5 at 1e3 Hz is not above 1}

test loop-no-crossing {a loop gain that never falls through 1 fails} -body {
    failure {loop_margin {1e3 1e4} {{5 0} {2 0}}}
} -result {loop gain never falls through 1 up to 1e4 Hz}

test loop-lengths {unequal lists fail} -body {
    failure {loop_margin {1e3 1e4 1e5} {{5 0} {2 0}}}
} -result {loop gain needs equal frequency and value lists of two points or more}

# ----------------------------------------------------------------------------
# Single-bin DFT
# ----------------------------------------------------------------------------

proc sine_record {step stop terms} {
    set times {}
    set samples {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set value 0.0
        foreach {amplitude frequency phase} $terms {
            set value [expr {$value + $amplitude * cos(2 * acos(-1) * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend samples $value
    }
    return [list $times $samples]
}

test dft-phasor {amplitude and phase of one tone among DC and harmonics} -body {
    lassign [sine_record 1e-12 3e-9 {0.3 0 0  0.02 4e9 0.5  0.01 8e9 0  0.005 12e9 1}] times samples
    set phasor [dft_phasor $times $samples 4e9 2e-9]
    rounded [list [cabs $phasor] [expr {atan2([lindex $phasor 1], [lindex $phasor 0])}]] 5
} -result {0.02 0.5}

test dft-gain {tone gain of a synthetic sine pair} -body {
    lassign [sine_record 1e-12 3e-9 {0.02 4e9 0}] times vs
    lassign [sine_record 1e-12 3e-9 {0.9 0 0  0.1 4e9 2.0}] times out
    rounded [tone_gain_db [cabs [dft_phasor $times $vs 4e9 2e-9]] \
                          [cabs [dft_phasor $times $out 4e9 2e-9]]] 5
} -result 20

test dft-last-window {only the last window counts} -body {
    lassign [sine_record 1e-12 4e-9 {0.02 4e9 0}] times samples
    set samples [lmap time $times sample $samples {
        expr {$time < 1.9e-9 ? 10 * $sample : $sample}
    }]
    rounded [cabs [dft_phasor $times $samples 4e9 2e-9]] 5
} -result 0.02

test dft-short {a record shorter than the window fails} -body {
    lassign [sine_record 1e-12 1.5e-9 {0.02 4e9 0}] times samples
    failure {dft_phasor $times $samples 4e9 2e-9}
} -match glob -result {*shorter than the 2e-9 s window}

test dft-periods {a window of a fractional number of periods fails} -body {
    lassign [sine_record 1e-12 3e-9 {0.02 4e9 0}] times samples
    failure {dft_phasor $times $samples 4e9 2.1e-9}
} -match glob -result {*not a whole number}

test dft-steps {a window of a fractional number of steps fails} -body {
    lassign [sine_record 3e-12 3e-9 {0.02 4e9 0}] times samples
    failure {dft_phasor $times $samples 4e9 2e-9}
} -match glob -result {*not a whole number of steps*}

# ----------------------------------------------------------------------------
# Power and compression
# ----------------------------------------------------------------------------

test power-levels {available and delivered power in 50 ohm} -body {
    rounded [list [available_dbm 2.0 50] [delivered_dbm 1.0 50] [available_dbm 0.02 50]]
} -result {10 10 -30}

test p1db-between {P1dB between the two levels around the 1 dB drop} -body {
    rounded [p1db_input {-30 -20 -10 0} {20 20 19.5 18.5}]
} -result -5

test p1db-first {the first 1 dB drop counts} -body {
    rounded [p1db_input {-30 -20 -10 0} {20 18.9 20 18}]
} -result -20.9091

test p1db-rising {gain expansion before compression} -body {
    rounded [p1db_input {-30 -20 -10 0} {20 20.5 19.5 17}]
} -result -8

test p1db-never {a gain that never drops 1 dB fails} -body {
    failure {p1db_input {-30 -20 -10} {20 19.5 19.2}}
} -match glob -result {gain never falls 1.0 dB*}

test p1db-order {levels out of order fail} -body {
    failure {p1db_input {-30 -10 -20} {20 19 18}}
} -match glob -result {input power does not increase*}

# ----------------------------------------------------------------------------
# Peaks, windows and settling
# ----------------------------------------------------------------------------

test peak-negative {a negative-dominant pulse gives its negative peak} -body {
    rounded [list [peak_excursion {0.9 0.95 0.6 0.85 0.9}] [peak_excursion {0.9 0.85 1.2 0.95 0.9}]]
} -result {0.3 0.3}

test peak-order {the larger excursion wins in either order} -body {
    rounded [list [peak_excursion {0 -0.3 0.1 0}] [peak_excursion {0 0.1 -0.3 0}]]
} -result {0.3 0.3}

test window-values {mean and peak to peak} -body {
    list [mean {1 2 3 6}] [peak_to_peak {0.2 -0.1 0.5 0.3}] \
        [samples_from {0 1 2 3} {5 6 7 8} 2]
} -result {3.0 0.6 {7 8}}

proc exponential {step stop ramp_end final overshoot tau} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        if {$time < $ramp_end} {
            set value [expr {$final * $time / $ramp_end}]
        } else {
            set value [expr {$final * (1 + $overshoot * exp(-($time - $ramp_end) / $tau))}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test settle-exponential {settling of an exponential, tau ln(overshoot / 1%)} -body {
    lassign [exponential 1e-9 1e-6 100e-9 12e-3 0.5 50e-9] times values
    rounded [expr {[settle_time $times $values 12e-3 0.01 100e-9] * 1e9}]
} -result 195

test settle-below {settling from below} -body {
    lassign [exponential 1e-9 1e-6 100e-9 12e-3 -0.5 50e-9] times values
    rounded [expr {[settle_time $times $values 12e-3 0.01 100e-9] * 1e9}]
} -result 195

foreach {name late} {small-last 1.02 large-last 1.5} {
    test settle-$name "the last excursion counts, $name" -body {
        set early [expr {$late == 1.5 ? 1.02 : 1.5}]
        set values [lmap time {0 10 20 30 40 50} {
            expr {$time == 10 ? $early : $time == 30 ? $late : 1.0}
        }]
        settle_time {0 10 20 30 40 50} $values 1.0 0.01 5
    } -result 25
}

test settle-low-side {an excursion below the band counts} -body {
    settle_time {0 10 20 30 40} {1.0 1.5 1.0 0.98 1.0} 1.0 0.01 5
} -result 25

test settle-none {no excursion after the ramp gives zero} -body {
    list [settle_time {0 10 20 30} {1.0 1.0 1.0 1.0} 1.0 0.01 5] \
         [settle_time {0 10 20 30} {0.0 0.5 1.0 1.0} 1.0 0.01 15]
} -result {0.0 0.0}

# ----------------------------------------------------------------------------
# Means over spans and peaks of records at any steps
# ----------------------------------------------------------------------------

# Eleven samples of 1 over the first half and two of 3 over the second: the
# span's mean is 2, where the samples' mean would be near 1.3.
test span-mean-weighted {a span mean weighs each sample by the time it covers} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 10.001 20}
    set values {1 1 1 1 1 1 1 1 1 1 1 3 3}
    rounded [span_mean $times $values 0 20] 4
} -result 2

test span-mean-ends {span ends between samples are interpolated} -body {
    rounded [list [span_mean {0 10} {0 10} 2 4] [span_mean {0 10 20} {0 10 0} 5 15]] 6
} -result {3 7.5}

test span-mean-sign {a negative record gives a negative mean} -body {
    rounded [span_mean {0 1 2} {-2e-6 -2e-6 -2e-6} 0.5 1.5] 6
} -result -2e-06

test span-mean-outside {a span beyond the record fails} -body {
    list [failure {span_mean {0 1 2} {1 1 1} 1 3}] [failure {span_mean {0 1 2} {1 1 1} -1 1}] \
         [failure {span_mean {0 1 2} {1 1 1} 1 1}] [failure {span_mean {0 1 2} {1 1} 0 1}]
} -match glob -result {{span 1 to 3 s lies outside*} {span -1 to 1 s lies outside*}\
    {span 1 to 1 s is empty} {span mean needs equal*}}

test peak-from-order {the larger peak after the start wins in either order} -body {
    list [peak_from {0 1 2 3 4} {9 1.3 1.5 1.0 1.0} 1] [peak_from {0 1 2 3 4} {9 1.5 1.3 1.0 1.0} 1]
} -result {{1.5 2} {1.5 1}}

test peak-from-dip {a dip below the rest is no peak} -body {
    peak_from {0 1 2 3} {1.0 0.2 1.1 1.0} 0
} -result {1.1 2}

test peak-from-late {a start after the record fails} -body {
    failure {peak_from {0 1 2} {1 2 3} 5}
} -result {no sample at or after 5 s}

# ----------------------------------------------------------------------------
# Options and figure lines
# ----------------------------------------------------------------------------

test options-known {options override their defaults} -body {
    parse_options {-rs 75} {rs 50 band_low 3.1e9}
} -result {rs 75 band_low 3.1e9}

test options-unknown {an unknown option fails} -body {
    failure {parse_options {-rload 75} {rs 50}}
} -match glob -result {unknown option '-rload'*}

test options-number {an option that is not a number fails} -body {
    failure {parse_options {-rs fifty} {rs 50}}
} -match glob -result {option -rs needs a number*}

test figure-line {a figure line is name = number} -body {
    list [figure_line s21_min_db 12.345678912] [figure_line idd_ma 1.5e-5]
} -result {{s21_min_db = 12.34568} {idd_ma = 1.5e-05}}

test figure-bad {a bad figure name or value fails} -body {
    list [failure {figure_line S21 1}] [failure {figure_line s21 NaN}] \
         [failure {figure_line s21 Inf}]
} -match glob -result {{figure name 'S21'*} {figure s21 is not a finite number*} {figure s21 is not*}}

cleanupTests
