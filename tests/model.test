# ============================================================================
# model.test          known answers of the model fitter
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
package require emmlna::model
namespace import emmlna::measure::db20 emmlna::measure::noise_figure_db emmlna::measure::read_noise
namespace import emmlna::model::*

set scratch [file join $root build tests model]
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

# S21 in dB of known parameters on 20 points a decade, 10 MHz to 20 GHz
proc synthetic {params} {
    set freqs {}
    set values {}
    for {set index 0} {$index <= 66} {incr index} {
        set freq [expr {1e7 * 10 ** ($index / 20.0)}]
        lappend freqs $freq
        lappend values [response_db $params $freq]
    }
    return [list $freqs $values]
}

# largest relative error of gain (linear), edges and q_high
proc fit_error {params fitted} {
    set worst [expr {abs(10 ** (([dict get $fitted gain_db] - [dict get $params gain_db]) / 20.0) - 1.0)}]
    foreach key {f_low f_high q_high} {
        set error [expr {abs([dict get $fitted $key] / [dict get $params $key] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Band shape
# ----------------------------------------------------------------------------

test shape-centre {gain_db holds at 4 GHz} -body {
    format %.9f [response_db {gain_db 17.5 f_low 70e6 f_high 6e9 q_high 1.5} 4e9]
} -result 17.500000000

test shape-edges {a Butterworth high-pass is 3 dB down at f_low, far from f_high} -body {
    set params {gain_db 0 f_low 1e6 f_high 1e12 q_high 0.5}
    format %.3f [expr {[response_db $params 1e6] - [response_db $params 4e9]}]
} -result -3.010

test shape-peak {q_high 2 peaks a pole pair 6 dB over its low-frequency gain} -body {
    set pole_pair [expr {[emmlna::model::band_shape 1 1e9 2.0 1e9] / [emmlna::model::band_shape 1 1e9 2.0 1e6]}]
    # the real pole at the same corner takes 3 dB
    format %.3f [expr {[db20 $pole_pair] + 3.0103}]
} -result 6.021

# ----------------------------------------------------------------------------
# Band fit
# ----------------------------------------------------------------------------

test fit-known {gain, edges and q_high come back within 1%} -body {
    set params {gain_db 18.0 f_low 70e6 f_high 6.2e9 q_high 1.4}
    lassign [synthetic $params] freqs values
    expr {[fit_error $params [fit_band $freqs $values]] < 0.01}
} -result 1

test fit-known-other {a second, flatter set: edges not swapped} -body {
    set params {gain_db 12.0 f_low 150e6 f_high 4.5e9 q_high 0.8}
    lassign [synthetic $params] freqs values
    set fitted [fit_band $freqs $values]
    list [expr {[fit_error $params $fitted] < 0.01}] [expr {[dict get $fitted f_low] < [dict get $fitted f_high]}]
} -result {1 1}

test fit-gain-factor {a factor of 2 in gain moves the fit by 6 dB} -body {
    set params {gain_db 18.0 f_low 70e6 f_high 6.2e9 q_high 1.4}
    lassign [synthetic $params] freqs values
    set low [dict get [fit_band $freqs $values] gain_db]
    set high [dict get [fit_band $freqs [lmap value $values {expr {$value + [db20 2.0]}}]] gain_db]
    format %.2f [expr {$high - $low}]
} -result 6.02

test fit-rms {a perfect response fits with no misfit} -body {
    lassign [synthetic {gain_db 18.0 f_low 70e6 f_high 6.2e9 q_high 1.4}] freqs values
    expr {[dict get [fit_band $freqs $values] rms_db] < 1e-3}
} -result 1

test fit-short-sweep {a sweep that stops before the upper edge fails} -body {
    lassign [synthetic {gain_db 18.0 f_low 70e6 f_high 6.2e9 q_high 1.4}] freqs values
    failure {fit_band [lrange $freqs 0 59] [lrange $values 0 59]}
} -match glob -result {S21 does not fall 10.0 dB under its value at 4e9 Hz on both sides*}

test fit-garbled {a non-number in the sweep fails} -body {
    lassign [synthetic {gain_db 18.0 f_low 70e6 f_high 6.2e9 q_high 1.4}] freqs values
    failure {fit_band $freqs [lreplace $values 30 30 nan]}
} -match glob -result {band fit: S21 nan is not a finite number}

test fit-unequal {unequal lists fail} -body {
    lassign [synthetic {gain_db 18.0 f_low 70e6 f_high 6.2e9 q_high 1.4}] freqs values
    failure {fit_band $freqs [lrange $values 1 end]}
} -result {band fit needs equal lists of at least 8 points}

# ----------------------------------------------------------------------------
# Compression and noise
# ----------------------------------------------------------------------------

# gain = G - 10 log(1 + 10^((P - Pc) / 10)), 1 dB down at Pc + 10 log(10^0.1 - 1)
proc compression_curve {gain corner levels} {
    return [lmap level $levels {
        expr {$gain - 10.0 * log10(1.0 + 10 ** (($level - $corner) / 10.0))}
    }]
}

set bench_levels {-40 -34 -30 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12}

test compression-known {P1dB of a known curve within 0.1 dB} -body {
    set expected [expr {-16.0 + 10.0 * log10(10 ** 0.1 - 1.0)}]
    set fitted [fit_compression $bench_levels [compression_curve 18.0 -16.0 $bench_levels]]
    list [format %.2f $expected] [expr {abs($fitted - $expected) < 0.1}]
} -result {-21.87 1}

test compression-shifted {a curve 3 dB later gives a P1dB 3 dB higher} -body {
    set early [fit_compression $bench_levels [compression_curve 18.0 -18.0 $bench_levels]]
    set late [fit_compression $bench_levels [compression_curve 18.0 -15.0 $bench_levels]]
    expr {abs($late - $early - 3.0) < 0.1}
} -result 1

test compression-none {a curve that never compresses 1 dB fails} -body {
    failure {fit_compression $bench_levels [compression_curve 18.0 0.0 $bench_levels]}
} -match glob -result {gain never falls 1.0 dB*}

# input noise density of a 50 ohm source at a known noise factor
proc noise_table {name nf_db} {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0 * 10 ** ($nf_db / 10.0))}]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " frequency inoise_spectrum onoise_spectrum"
    foreach freq {3.9e9 4.0e9 4.1e9} scale {0.9 1.0 1.1} {
        puts $channel [format " %.9e %.9e %.9e" $freq [expr {$density * $scale}] 1e-9]
    }
    close $channel
    return $path
}

test noise-known {NF at the centre of a known table} -body {
    format %.4f [fit_noise [read_noise [noise_table known.dat 3.25]] 50.0]
} -result 3.2500

test noise-missing {a missing noise table fails} -body {
    failure {fit_noise [read_noise [file join $scratch none.dat]] 50.0}
} -match glob -result {*none.dat*}

# ----------------------------------------------------------------------------
# Generated header
# ----------------------------------------------------------------------------

set tt_params {gain_db 18.8 f_low 69.7e6 f_high 6.14e9 q_high 1.52 nf_db 3.16 p1db_dbm -21.27}
set cold_params {gain_db 20.1 f_low 58e6 f_high 5.9e9 q_high 1.38 nf_db 2.8 p1db_dbm -23.19}

test header-round-trip {a header reads back as it was written} -body {
    set text [params_header [dict create tt $tt_params ss_cold $cold_params] tt gen src]
    set back [read_params_header $text]
    list [dict keys $back] [dict get $back ss_cold gain_db] [dict get $back tt f_high]
} -result {{tt ss_cold} 20.100 6.1400e+09}

test header-default {EMMLNA_PARAMS names the default corner's set} -body {
    set text [params_header [dict create tt $tt_params ss_cold $cold_params] ss_cold gen src]
    regexp -line -inline {^`define EMMLNA_PARAMS `\S+$} $text
} -result {{`define EMMLNA_PARAMS `EMMLNA_PARAMS_SS_COLD}}

test header-no-default {a default corner with no set fails} -body {
    failure {params_header [dict create tt $tt_params] ff_hot gen src}
} -result {the default corner ff_hot has no parameter set}

test header-missing-parameter {a set without its noise figure fails} -body {
    failure {params_header [dict create tt [dict remove $tt_params nf_db]] tt gen src}
} -result {corner tt has no finite nf_db}

test header-garbled {a set with a garbled number fails on reading} -body {
    set text [params_header [dict create tt $tt_params] tt gen src]
    failure {read_params_header [string map {.Q_HIGH(1.5200) .Q_HIGH(1.5x0)} $text]}
} -result {parameter set TT has no number for Q_HIGH}

# ----------------------------------------------------------------------------
# Sign-off values and testbench logs
# ----------------------------------------------------------------------------

set values_text "row,where,value,unit,netlist
pulse,tt,-0.2317561,dB,schematic
pulse,ss_cold,-0.5364684,dB,schematic
s21,tt,18.25041,dB,schematic
"

test values-found {one figure by row and corner} -body {
    list [values_figure $values_text pulse tt] [values_figure $values_text pulse ss_cold]
} -result {-0.2317561 -0.5364684}

test values-missing {a row with no figure at the corner fails} -body {
    failure {values_figure $values_text pulse ff_hot}
} -result {values table holds 0 figures of pulse at ff_hot, not one}

test values-garbled {a garbled figure fails} -body {
    failure {values_figure [string map {-0.2317561 -0.23x} $values_text] pulse tt}
} -result {values table: pulse at tt is not a number (-0.23x)}

test values-header {a table without its header fails} -body {
    failure {values_figure [join [lrange [split $values_text \n] 1 end] \n] pulse tt}
} -match glob -result {values table starts*}

test log-figures {figures of a log, other lines ignored} -body {
    log_figures "model_s21_db = 18.8\ncurve -40 18.8\npeak_error_db = -0.49\n"
} -result {model_s21_db 18.8 peak_error_db -0.49}

test log-twice {a figure printed twice fails} -body {
    failure {log_figures "a = 1\na = 2\n"}
} -result {log prints a twice}

test log-garbled {a figure that is not a number fails} -body {
    failure {log_figures "model_nf_db = nan\n"}
} -result {log figure model_nf_db is not a number ('nan')}

test log-missing {a missing figure fails} -body {
    failure {log_figure [log_figures "a = 1\n"] peak_error_db}
} -result {log holds no 'peak_error_db = ...' line}

cleanupTests
