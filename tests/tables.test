# ============================================================================
# tables.test         strict reading of ngspice wrdata tables
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
namespace import emmlna::measure::*

set cases [file join $root tests cases]
set scratch [file join $root build tests tables]
file delete -force $scratch
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {EMMLNA MEASURE}} {
        return "wrong error: $message"
    }
    return $message
}

# ----------------------------------------------------------------------------
# Layout of a good table
# ----------------------------------------------------------------------------

set sp_text " frequency        S_1_1            S_1_1            S_2_1            S_2_1           \n\
 1.000000000e+09 -2.000000000e-01  1.000000000e-01  3.000000000e+00 -4.000000000e+00 \n\
 2.000000000e+09 -1.000000000e-01  5.000000000e-02  6.000000000e+00  8.000000000e+00 \n"

test table-complex-pairs {adjacent equal names form one complex vector} -body {
    set table [read_table [write_text sp.dat $sp_text]]
    list [dict get $table names] [dict get $table rows] \
        [vector $table S_1_1 complex] [vector $table S_2_1 complex]
} -result {{frequency S_1_1 S_2_1} 2 {{-0.2 0.1} {-0.1 0.05}} {{3.0 -4.0} {6.0 8.0}}}

test table-magnitude {magnitude of a complex column} -body {
    cabs_list [vector [read_table [write_text sp.dat $sp_text]] S_2_1 complex]
} -result {5.0 10.0}

test table-position {vectors are also found by position} -body {
    vector_at [read_table [write_text sp.dat $sp_text]] 0
} -result {1000000000.0 2000000000.0}

test table-kind {a complex vector is not read as real} -body {
    failure {vector [read_table [write_text sp.dat $sp_text]] S_1_1 real}
} -match glob -result {*S_1_1 is not real}

test table-unknown {an absent vector fails} -body {
    failure {vector [read_table [write_text sp.dat $sp_text]] S_2_2}
} -match glob -result {*no vector S_2_2*}

test table-count {a wrong vector count fails} -body {
    failure {require_vectors [read_table [write_text sp.dat $sp_text]] 5}
} -match glob -result {*3 vectors*expected 5}

test table-repeat {a repeated vector with the same data is kept once} -body {
    set path [write_text repeat.dat " frequency a frequency b\n 1e9 2 1e9 3\n 2e9 4 2e9 5\n"]
    set table [read_table $path]
    list [dict get $table names] [vector $table b]
} -result {{frequency a b} {3.0 5.0}}

test table-repeat-conflict {a repeated vector with other data fails} -body {
    set path [write_text conflict.dat " frequency a frequency b\n 1e9 2 1e9 3\n 2e9 4 3e9 5\n"]
    failure {read_table $path}
} -match glob -result {*frequency appears twice with different data}

# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

test table-missing {a missing file fails} -body {
    failure {read_table [file join $scratch absent.dat]}
} -match glob -result {*absent.dat: no such file}

test table-empty-file {an empty file fails} -body {
    failure {read_table [write_text empty.dat ""]}
} -match glob -result {*empty file}

test table-no-rows {a header without rows fails} -body {
    failure {read_table [write_text header.dat " frequency a\n"]}
} -match glob -result {*no data rows}

test table-no-header {a table without its header line fails} -body {
    failure {read_table [write_text bare.dat " 1e9 2\n 2e9 3\n"]}
} -match glob -result {*header field '1e9' is a number*}

test table-text-field {a non-numeric field fails} -body {
    failure {read_table [write_text text.dat " frequency a\n 1e9 2\n 2e9 two\n"]}
} -match glob -result {*:3: 'two' is not a finite number}

test table-short-row {a short row fails} -body {
    failure {read_table [write_text short.dat " frequency a b\n 1e9 2 3\n 2e9 3\n"]}
} -match glob -result {*:3: 2 fields, header has 3}

test table-long-row {a long row fails} -body {
    failure {read_table [write_text long.dat " frequency a\n 1e9 2\n 2e9 3 4\n"]}
} -match glob -result {*:3: 3 fields, header has 2}

test table-nan {a NaN fails} -body {
    failure {read_table [write_text nan.dat " frequency a\n 1e9 nan\n"]}
} -match glob -result {*'nan' is not a finite number}

test table-inf {an infinite value fails} -body {
    list [failure {read_table [write_text inf.dat " frequency a\n 1e9 -inf\n"]}] \
         [failure {read_table [write_text big.dat " frequency a\n 1e9 1e999\n"]}]
} -match glob -result {{*'-inf' is not a finite number} {*'1e999' is not a finite number}}

test table-hex {a hexadecimal field fails} -body {
    failure {read_table [write_text hex.dat " frequency a\n 1e9 0x10\n"]}
} -match glob -result {*'0x10' is not a finite number}

test table-blank-line {a blank line between rows fails} -body {
    failure {read_table [write_text blank.dat " frequency a\n 1e9 2\n\n 2e9 3\n"]}
} -match glob -result {*:3: 0 fields, header has 2}

test table-trailing-blank {blank lines after the last row are allowed} -body {
    dict get [read_table [write_text tail.dat " frequency a\n 1e9 2\n 2e9 3\n\n"]] rows
} -result 2

# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

test noise-good {the noise reader accepts an ngspice noise table} -body {
    set table [read_noise [file join $cases noise_kit.dat]]
    llength [vector $table inoise_spectrum real]
} -result 3

test noise-garbled-field {a noise table with a non-numeric field fails} -body {
    failure {read_noise [file join $cases noise_garbled_field.dat]}
} -match glob -result {*noise_garbled_field.dat:3: 'overflow' is not a finite number}

test noise-short-row {a noise table with a short row fails} -body {
    failure {read_noise [file join $cases noise_short_row.dat]}
} -match glob -result {*noise_short_row.dat:3: 4 fields, header has 5}

test noise-missing {a missing noise table fails} -body {
    failure {read_noise [file join $scratch noise.dat]}
} -match glob -result {*noise.dat: no such file}

test noise-no-inoise {a noise table without inoise_spectrum fails} -body {
    failure {read_noise [write_text noise_onoise.dat " frequency onoise_spectrum\n 3.1e9 1e-9\n"]}
} -match glob -result {*no vector inoise_spectrum*}

test noise-scale {a noise table whose scale is not frequency fails} -body {
    set path [write_text noise_time.dat " time inoise_spectrum onoise_spectrum\n 0 1e-9 1e-9\n"]
    failure {read_noise $path}
} -match glob -result {*first vector is time, not frequency}

test noise-order {a noise table whose frequency runs backwards fails} -body {
    set path [write_text noise_back.dat \
        " frequency inoise_spectrum onoise_spectrum\n 5e9 1e-9 1e-9\n 3.1e9 1e-9 1e-9\n"]
    failure {read_noise $path}
} -match glob -result {*frequency does not increase*}

# ----------------------------------------------------------------------------
# Time steps
# ----------------------------------------------------------------------------

test step-uniform {a uniform step is returned} -body {
    format %.6g [uniform_step {0 1e-12 2e-12 3e-12}]
} -result 1e-12

test step-uneven {an uneven step fails} -body {
    failure {uniform_step {0 1e-12 2e-12 3.5e-12 4e-12}}
} -match glob -result {*not uniform*}

test step-single {a record of one sample fails} -body {
    failure {uniform_step {0}}
} -match glob -result {*fewer than two samples}

cleanupTests
