# ============================================================================
# emmlna_measure.tcl  figures from the ngspice tables of the benches
# ============================================================================

package require Tcl 8.6
package provide emmlna::measure 1.0

namespace eval emmlna::measure {
    namespace export *

    variable boltzmann     1.380649e-23
    variable t0            290.0
    variable edge_tol      1e-7
    variable step_tol      1e-3
    variable period_tol    1e-3
    variable closure_tol   1e-3

    # Suffixes that ngspice 45 was seen to append to a device's total for
    # each generator (resistor, diode, BJT, BSIM4). A label missing here
    # makes the noise shares fail their closure check.
    variable generator_labels {
        thermal 1overf id rd rs rg ib ic rb rc re igs igd igb
        rbps rbpd rbpb rbsb rbdb
    }

    # Elements inside the kit's device subcircuits, folded into the instance
    # that calls the subcircuit
    variable kit_internal_patterns {
        *sky130_fd_pr__*
        rbody
        rhead
    }
}

# ----------------------------------------------------------------------------
# Errors and output
# ----------------------------------------------------------------------------

proc emmlna::measure::fail {message} {
    throw {EMMLNA MEASURE} $message
}

proc emmlna::measure::figure_line {name value} {
    if {![regexp {^[a-z0-9_]+$} $name]} {
        fail "figure name '$name' is not made of a-z, 0-9 and _"
    }
    if {![is_finite $value]} {
        fail "figure $name is not a finite number ($value)"
    }
    return "$name = [format %.7g $value]"
}

# All figures are checked before the first is printed, so a failing step
# leaves stdout empty.
proc emmlna::measure::print_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [figure_line $name $value]
    }
    foreach line $lines {
        puts stdout $line
    }
}

proc emmlna::measure::run_post {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
    exit 0
}

# ----------------------------------------------------------------------------
# Arguments and environment
# ----------------------------------------------------------------------------

proc emmlna::measure::parse_options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            fail "unknown option '$key' (known: [dict keys $defaults])"
        }
        if {![is_number $value]} {
            fail "option $key needs a number, not '$value'"
        }
        dict set options $name $value
    }
    return $options
}

proc emmlna::measure::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc emmlna::measure::env_number {name} {
    set value [env_value $name]
    if {![is_number $value]} {
        fail "environment variable $name is not a number ($value)"
    }
    return $value
}

proc emmlna::measure::run_dir {} {
    set dir [env_value SIGNOFF_DIR]
    if {![file isdirectory $dir]} {
        fail "run folder $dir does not exist"
    }
    return $dir
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc emmlna::measure::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [is_finite $text]
}

proc emmlna::measure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude <= 1.7976931348623157e308}]
}

proc emmlna::measure::mean {values} {
    if {[llength $values] == 0} {
        fail "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc emmlna::measure::peak_to_peak {values} {
    if {[llength $values] == 0} {
        fail "peak to peak of no values"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc emmlna::measure::db20 {magnitude} {
    if {!($magnitude > 0)} {
        fail "cannot take dB of magnitude $magnitude"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc emmlna::measure::db10 {power} {
    if {!($power > 0)} {
        fail "cannot take dB of power $power"
    }
    return [expr {10.0 * log10($power)}]
}

proc emmlna::measure::dbm {watts} {
    return [expr {[db10 $watts] + 30.0}]
}

# ----------------------------------------------------------------------------
# Complex numbers, kept as {re im}
# ----------------------------------------------------------------------------

proc emmlna::measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc emmlna::measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc emmlna::measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc emmlna::measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc emmlna::measure::cconj {a} {
    lassign $a re im
    return [list $re [expr {-$im}]]
}

proc emmlna::measure::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc emmlna::measure::cabs_list {values} {
    return [lmap value $values {cabs $value}]
}

proc emmlna::measure::db20_list {magnitudes} {
    return [lmap magnitude $magnitudes {db20 $magnitude}]
}

# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

# Two adjacent header fields with one name are the real and imaginary parts
# of a complex vector. A name seen again further on (ngspice repeats the
# scale and inoise_spectrum under "all") must carry the same data.
proc emmlna::measure::read_table {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        fail "$path: empty file"
    }

    # header
    set fields [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach field $fields {
        if {[is_number $field] || [string is double -strict $field]} {
            fail "$path: header field '$field' is a number, not a vector name"
        }
    }
    set layout {}
    set count [llength $fields]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $fields $index]
        if {$index + 1 < $count && [lindex $fields $index+1] eq $name} {
            lappend layout [list $name complex $index]
            incr index
        } else {
            lappend layout [list $name real $index]
        }
    }

    # rows
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            fail "$path:$number: [llength $values] fields, header has $count"
        }
        foreach value $values {
            if {![is_number $value]} {
                fail "$path:$number: '$value' is not a finite number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        fail "$path: no data rows"
    }

    # vectors
    set names {}
    set kinds {}
    set data {}
    foreach entry $layout {
        lassign $entry name kind column
        if {$kind eq "complex"} {
            set vector [lmap row $rows {
                list [expr {double([lindex $row $column])}] \
                     [expr {double([lindex $row $column+1])}]
            }]
        } else {
            set vector [lmap row $rows {expr {double([lindex $row $column])}}]
        }
        if {[dict exists $data $name]} {
            if {[dict get $kinds $name] ne $kind || [dict get $data $name] ne $vector} {
                fail "$path: vector $name appears twice with different data"
            }
            continue
        }
        lappend names $name
        dict set kinds $name $kind
        dict set data $name $vector
    }
    return [dict create path $path names $names kinds $kinds data $data \
                rows [llength $rows]]
}

proc emmlna::measure::vector {table name {kind ""}} {
    if {![dict exists $table data $name]} {
        fail "[dict get $table path]: no vector $name (has [dict get $table names])"
    }
    if {$kind ne "" && [dict get $table kinds $name] ne $kind} {
        fail "[dict get $table path]: vector $name is not $kind"
    }
    return [dict get $table data $name]
}

proc emmlna::measure::vector_at {table position {kind real}} {
    set name [lindex [dict get $table names] $position]
    if {$name eq ""} {
        fail "[dict get $table path]: no vector at position $position"
    }
    return [vector $table $name $kind]
}

proc emmlna::measure::require_vectors {table count} {
    set names [dict get $table names]
    if {[llength $names] != $count} {
        fail "[dict get $table path]: [llength $names] vectors ($names), expected $count"
    }
}

proc emmlna::measure::require_increasing {values what} {
    set previous ""
    foreach value $values {
        if {$previous ne "" && !($value > $previous)} {
            fail "$what does not increase ($previous then $value)"
        }
        set previous $value
    }
}

proc emmlna::measure::uniform_step {times} {
    variable step_tol
    set count [llength $times]
    if {$count < 2} {
        fail "time record has fewer than two samples"
    }
    require_increasing $times time
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1.0)}]
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs(($time - $previous) - $step) > $step_tol * $step} {
            fail "time step is not uniform near t = $time (mean step $step)"
        }
        set previous $time
    }
    return $step
}

# ----------------------------------------------------------------------------
# Sweeps and bands
# ----------------------------------------------------------------------------

proc emmlna::measure::interpolate {xs ys x} {
    variable edge_tol
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        fail "interpolation needs equal, non-empty lists"
    }
    require_increasing $xs "sweep"
    set tolerance [expr {$edge_tol * max(abs([lindex $xs 0]), abs([lindex $xs end]))}]
    if {$x < [lindex $xs 0] - $tolerance || $x > [lindex $xs end] + $tolerance} {
        fail "$x lies outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }
    set count [llength $xs]
    for {set index 0} {$index < $count} {incr index} {
        if {abs([lindex $xs $index] - $x) <= $tolerance} {
            return [lindex $ys $index]
        }
    }
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $xs $index]
        if {$x1 > $x} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    fail "$x lies outside the sweep"
}

# Points of a sweep inside [low, high], edges included. The sweep must reach
# both edges, so a short sweep fails instead of judging part of the band.
proc emmlna::measure::band_points {freqs values low high} {
    variable edge_tol
    if {[llength $freqs] != [llength $values]} {
        fail "band pick needs equal lists ([llength $freqs] and [llength $values])"
    }
    if {!($low <= $high)} {
        fail "band $low to $high is empty"
    }
    set tol_low [expr {$edge_tol * abs($low)}]
    set tol_high [expr {$edge_tol * abs($high)}]
    if {[llength $freqs] == 0} {
        fail "no points in band $low to $high"
    }
    require_increasing $freqs "sweep"
    if {[lindex $freqs 0] > $low + $tol_low || [lindex $freqs end] < $high - $tol_high} {
        fail "sweep [lindex $freqs 0] to [lindex $freqs end] does not cover band $low to $high"
    }
    set points {}
    foreach freq $freqs value $values {
        if {$freq >= $low - $tol_low && $freq <= $high + $tol_high} {
            lappend points $freq $value
        }
    }
    if {[llength $points] == 0} {
        fail "no points in band $low to $high"
    }
    return $points
}

proc emmlna::measure::band_max {freqs values low high} {
    set worst ""
    foreach {freq value} [band_points $freqs $values $low $high] {
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $freq]
        }
    }
    return $worst
}

proc emmlna::measure::band_min {freqs values low high} {
    set worst ""
    foreach {freq value} [band_points $freqs $values $low $high] {
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $freq]
        }
    }
    return $worst
}

# Frequency, below (direction -1) or above (+1) the reference, where a dB
# curve first falls by drop_db under its value at the reference.
proc emmlna::measure::falloff_frequency {freqs values_db reference drop_db direction} {
    set target [expr {[interpolate $freqs $values_db $reference] - $drop_db}]
    set path [list [list $reference [interpolate $freqs $values_db $reference]]]
    set points [lmap freq $freqs value $values_db {list $freq $value}]
    if {$direction < 0} {
        set points [lreverse $points]
    }
    foreach point $points {
        set freq [lindex $point 0]
        if {($direction < 0 && $freq < $reference) || ($direction > 0 && $freq > $reference)} {
            lappend path $point
        }
    }
    set previous [lindex $path 0]
    foreach point [lrange $path 1 end] {
        lassign $previous f0 v0
        lassign $point f1 v1
        if {$v1 <= $target} {
            return [expr {$f0 + ($target - $v0) * ($f1 - $f0) / ($v1 - $v0)}]
        }
        set previous $point
    }
    set side [expr {$direction < 0 ? "below" : "above"}]
    fail "curve never falls $drop_db dB under its value at $reference $side it within the sweep"
}

# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

proc emmlna::measure::noise_figure_db {inoise rs} {
    variable boltzmann
    variable t0
    if {!($rs > 0)} {
        fail "source resistance $rs must be positive"
    }
    return [db10 [expr {$inoise * $inoise / (4.0 * $boltzmann * $t0 * $rs)}]]
}

proc emmlna::measure::read_noise {path} {
    set table [read_table $path]
    set scale [lindex [dict get $table names] 0]
    if {$scale ne "frequency"} {
        fail "$path: first vector is $scale, not frequency"
    }
    require_increasing [vector $table frequency real] "$path: frequency"
    vector $table inoise_spectrum real
    vector $table onoise_spectrum real
    return $table
}

proc emmlna::measure::noise_figure_curve {table rs} {
    return [lmap inoise [vector $table inoise_spectrum real] {
        noise_figure_db $inoise $rs
    }]
}

# ----------------------------------------------------------------------------
# Noise contributions
# ----------------------------------------------------------------------------

# Splits an ngspice generator column into its device total and generator
# label. BSIM devices use "onoise.<device>.<label>", the others
# "onoise_<device>_<label>".
proc emmlna::measure::split_generator {column} {
    variable generator_labels
    if {[string match onoise.* $column]} {
        set body [string range $column 7 end]
        set separator .
    } elseif {[string match onoise_* $column]} {
        set body [string range $column 7 end]
        set separator _
    } else {
        fail "column $column is not a noise generator"
    }
    set cut [string last $separator $body]
    if {$cut > 0} {
        set label [string range $body $cut+1 end]
        if {$label in $generator_labels} {
            return [list $separator [string range $body 0 $cut-1] $label]
        }
    }
    return [list $separator $body ""]
}

# Instance path of a device: drops ngspice's element-letter prefix and any
# element that lives inside a kit device subcircuit.
proc emmlna::measure::device_path {body} {
    variable kit_internal_patterns
    regsub {^[a-z]\.} [string tolower $body] {} body
    set parts [split $body .]
    while {[llength $parts] > 1} {
        set internal 0
        foreach pattern $kit_internal_patterns {
            if {[string match $pattern [lindex $parts end]]} {
                set internal 1
            }
        }
        if {!$internal} {
            break
        }
        set parts [lrange $parts 0 end-1]
    }
    return [join $parts .]
}

proc emmlna::measure::device_name {path} {
    return [regsub -all {[^a-z0-9]+} [string tolower $path] _]
}

# Groups generator columns by device. A device's total column is used where
# the table has it, otherwise its generators are summed in power.
proc emmlna::measure::noise_devices {names} {
    set columns [lsearch -all -inline -glob $names onoise*]
    set columns [lsearch -all -inline -not -exact $columns onoise_spectrum]
    set columns [lsearch -all -inline -not -exact $columns onoise_total]

    set totals {}
    foreach column $columns {
        lassign [split_generator $column] separator body label
        if {$label ne ""} {
            set prefix [expr {$separator eq "." ? "onoise." : "onoise_"}]
            dict set totals $prefix$body 1
        }
    }

    set elements {}
    foreach column $columns {
        lassign [split_generator $column] separator body label
        if {[dict exists $totals $column]} {
            dict set elements [string range $column 7 end] total $column
        } elseif {$label ne ""} {
            set parts {}
            if {[dict exists $elements $body parts]} {
                set parts [dict get $elements $body parts]
            }
            dict set elements $body parts [linsert $parts end $column]
        } else {
            dict set elements $body total $column
        }
    }

    set devices {}
    dict for {body element} $elements {
        set path [device_path $body]
        if {[dict exists $element total]} {
            dict lappend devices $path [list total [dict get $element total]]
        } else {
            foreach column [dict get $element parts] {
                dict lappend devices $path [list part $column]
            }
        }
    }
    return $devices
}

# Share of each device in the output noise power at one frequency, in
# percent. The shares must add up to onoise_spectrum, so a generator that
# was missed or counted twice fails the step.
proc emmlna::measure::noise_shares {table frequency} {
    variable closure_tol
    set freqs [vector $table frequency real]
    set onoise [vector $table onoise_spectrum real]
    set total [interpolate $freqs [lmap value $onoise {expr {$value * $value}}] $frequency]
    if {!($total > 0)} {
        fail "output noise at $frequency is zero"
    }

    set devices [noise_devices [dict get $table names]]
    if {[dict size $devices] == 0} {
        fail "[dict get $table path]: no noise generator columns"
    }

    set shares {}
    set paths {}
    set sum 0.0
    dict for {path entries} $devices {
        set power 0.0
        foreach entry $entries {
            set density [vector $table [lindex $entry 1] real]
            set squared [lmap value $density {expr {$value * $value}}]
            set power [expr {$power + [interpolate $freqs $squared $frequency]}]
        }
        set name [device_name $path]
        if {[dict exists $paths $name]} {
            fail "devices [dict get $paths $name] and $path share the name $name"
        }
        dict set paths $name $path
        dict set shares $name [expr {100.0 * $power / $total}]
        set sum [expr {$sum + $power}]
    }

    if {abs($sum - $total) > $closure_tol * $total} {
        fail "noise generators add up to [format %.6g $sum] V^2/Hz at $frequency,\
              onoise_spectrum gives [format %.6g $total]"
    }
    return $shares
}

# ----------------------------------------------------------------------------
# Two-port stability
# ----------------------------------------------------------------------------

proc emmlna::measure::determinant {s11 s21 s12 s22} {
    return [csub [cmul $s11 $s22] [cmul $s12 $s21]]
}

proc emmlna::measure::rollett_k {s11 s21 s12 s22} {
    set delta [cabs [determinant $s11 $s21 $s12 $s22]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0} {
        fail "Rollett K is undefined for S12 S21 = 0"
    }
    set a11 [cabs $s11]
    set a22 [cabs $s22]
    return [expr {(1.0 - $a11 * $a11 - $a22 * $a22 + $delta * $delta) / (2.0 * $loop)}]
}

# Edwards-Sinsky mu for the load plane (output side)
proc emmlna::measure::stability_mu {s11 s21 s12 s22} {
    set delta [determinant $s11 $s21 $s12 $s22]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [cconj $s11]]]] \
                               + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0} {
        fail "mu is undefined for this two-port"
    }
    set a11 [cabs $s11]
    return [expr {(1.0 - $a11 * $a11) / $denominator}]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Phase in degrees, unwrapped from the first point, which lies in -180 to 180
proc emmlna::measure::unwrapped_phase {values} {
    set phases {}
    set previous ""
    foreach value $values {
        lassign $value re im
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Phase margin of a loop gain T(f), taken where |T| falls through 1. T must
# start above 1 with its phase within 90 degrees of zero (negative feedback).
# The
# margin is 180 degrees plus T's unwrapped phase there. Where |T| falls
# through 1 more than once, the smallest margin is returned, with its
# frequency, as {frequency margin}.
proc emmlna::measure::loop_margin {freqs values} {
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        fail "loop gain needs equal frequency and value lists of two points or more"
    }
    require_increasing $freqs "loop gain frequency"
    set magnitudes [cabs_list $values]
    if {!([lindex $magnitudes 0] > 1.0)} {
        fail "loop gain [lindex $magnitudes 0] at [lindex $freqs 0] Hz is not above 1"
    }
    set phases [unwrapped_phase $values]
    if {abs([lindex $phases 0]) > 90.0} {
        fail "loop gain has [format %.1f [lindex $phases 0]] degrees at\
              [lindex $freqs 0] Hz: positive feedback there"
    }

    set worst ""
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set high [lindex $magnitudes $index-1]
        set low [lindex $magnitudes $index]
        if {!($high >= 1.0 && $low < 1.0)} {
            continue
        }
        set f0 [expr {log([lindex $freqs $index-1])}]
        set f1 [expr {log([lindex $freqs $index])}]
        set share [expr {log($high) / (log($high) - log($low))}]
        set frequency [expr {exp($f0 + $share * ($f1 - $f0))}]
        set phase [expr {[lindex $phases $index-1] \
                         + $share * ([lindex $phases $index] - [lindex $phases $index-1])}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $frequency $margin]
        }
    }
    if {$worst eq ""} {
        fail "loop gain never falls through 1 up to [lindex $freqs end] Hz"
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Time records
# ----------------------------------------------------------------------------

# Peak amplitude phasor at one frequency from the last window of a uniformly
# sampled record. The window must hold a whole number of periods, so the
# rectangular window rejects DC and every other harmonic.
proc emmlna::measure::dft_phasor {times samples frequency window} {
    variable period_tol
    variable step_tol
    if {[llength $times] != [llength $samples]} {
        fail "time and sample lists differ in length"
    }
    set step [uniform_step $times]
    set count [expr {round($window / $step)}]
    if {abs($count * $step - $window) > $step_tol * $step} {
        fail "window $window is not a whole number of steps of $step"
    }
    if {[llength $times] < $count} {
        fail "record of [llength $times] samples is shorter than the $window s window"
    }
    set periods [expr {$count * $step * $frequency}]
    if {abs($periods - round($periods)) > $period_tol} {
        fail "window holds $periods periods of $frequency Hz, not a whole number"
    }

    set re 0.0
    set im 0.0
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    foreach time [lrange $times end-[expr {$count - 1}] end] \
            sample [lrange $samples end-[expr {$count - 1}] end] {
        set re [expr {$re + $sample * cos($omega * $time)}]
        set im [expr {$im - $sample * sin($omega * $time)}]
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

proc emmlna::measure::tone_gain_db {vs_amplitude out_amplitude} {
    return [db20 [expr {$out_amplitude / ($vs_amplitude / 2.0)}]]
}

# Available power of a source of open-circuit amplitude vs into r, in dBm
proc emmlna::measure::available_dbm {vs_amplitude r} {
    return [dbm [expr {$vs_amplitude * $vs_amplitude / (8.0 * $r)}]]
}

proc emmlna::measure::delivered_dbm {amplitude r} {
    return [dbm [expr {$amplitude * $amplitude / (2.0 * $r)}]]
}

# Input power where the gain first falls compression_db under the gain of
# the lowest level, linear in dB between the two levels around it
proc emmlna::measure::p1db_input {input_dbm gain_db {compression_db 1.0}} {
    if {[llength $input_dbm] != [llength $gain_db]} {
        fail "P1dB needs one gain for each input level"
    }
    if {[llength $input_dbm] < 2} {
        fail "P1dB needs at least two input levels"
    }
    require_increasing $input_dbm "input power"
    set target [expr {[lindex $gain_db 0] - $compression_db}]
    for {set index 1} {$index < [llength $gain_db]} {incr index} {
        set g1 [lindex $gain_db $index]
        if {$g1 <= $target} {
            set g0 [lindex $gain_db $index-1]
            set p0 [lindex $input_dbm $index-1]
            set p1 [lindex $input_dbm $index]
            return [expr {$p0 + ($target - $g0) * ($p1 - $p0) / ($g1 - $g0)}]
        }
    }
    fail "gain never falls $compression_db dB under its small-signal value\
          [format %.4g [lindex $gain_db 0]] dB (last level [lindex $input_dbm end] dBm)"
}

# Gain against available input power from the level files p1db_NN.dat in
# dir, each holding time, source and output, numbered without gaps from 00
proc emmlna::measure::p1db_levels {dir f0 window r0} {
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
    return [list $input_dbm $gain_db]
}

# Largest absolute excursion from the first sample, so a pulse and its
# mirror give the same peak
proc emmlna::measure::peak_excursion {samples} {
    if {[llength $samples] == 0} {
        fail "peak of an empty record"
    }
    set start [lindex $samples 0]
    set peak 0.0
    foreach sample $samples {
        set peak [expr {max($peak, abs($sample - $start))}]
    }
    return $peak
}

proc emmlna::measure::samples_from {times samples start} {
    set kept {}
    foreach time $times sample $samples {
        if {$time >= $start} {
            lappend kept $sample
        }
    }
    return $kept
}

# Time after start of the last sample outside final +- tolerance (relative),
# zero when none lies outside after start
proc emmlna::measure::settle_time {times values final tolerance start} {
    if {$final == 0} {
        fail "settle band of a zero final value"
    }
    set band [expr {abs($final) * $tolerance}]
    set last ""
    foreach time $times value $values {
        if {abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$last eq "" || $last <= $start} {
        return 0.0
    }
    return [expr {$last - $start}]
}

# Mean over [start, stop] of a record at any steps, linear between samples,
# so the solver's long strides weigh by the time they cover. The record must
# hold the whole span.
proc emmlna::measure::span_mean {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail "span mean needs equal time and value lists of two samples or more"
    }
    if {!($start < $stop)} {
        fail "span $start to $stop s is empty"
    }
    require_increasing $times time
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "span $start to $stop s lies outside the record\
              ([lindex $times 0] to [lindex $times end] s)"
    }
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $stop)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set at_low [expr {$v0 + $slope * ($low - $t0)}]
        set at_high [expr {$v0 + $slope * ($high - $t0)}]
        set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Largest sample at or after start, as {value time}
proc emmlna::measure::peak_from {times values start} {
    if {[llength $times] != [llength $values]} {
        fail "time and sample lists differ in length"
    }
    set peak ""
    foreach time $times value $values {
        if {$time >= $start && ($peak eq "" || $value > [lindex $peak 0])} {
            set peak [list $value $time]
        }
    }
    if {$peak eq ""} {
        fail "no sample at or after $start s"
    }
    return $peak
}

# ----------------------------------------------------------------------------
# Figures of the sp bench
# ----------------------------------------------------------------------------

# S-parameter, stability and noise figures from sp.dat and noise.dat in dir.
# The sp bench and the gate-resistance bench both print these.
proc emmlna::measure::sp_figures {dir options} {
    dict with options {}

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
    lassign [band_max $noise_freqs $nf_db $band_low $band_high] nf_max nf_peak

    return [dict create \
        s11_max_db        [lindex [band_max $freqs $s11_db $band_low $band_high] 0] \
        s21_min_db        $s21_min \
        s22_max_db        [lindex [band_max $freqs $s22_db $band_low $band_high] 0] \
        nf_max_db         $nf_max \
        nf_peak_ghz       [expr {$nf_peak / 1e9}] \
        k_min             [lindex [band_min $freqs $k_curve $stable_low $stable_high] 0] \
        mu_min            [lindex [band_min $freqs $mu_curve $stable_low $stable_high] 0] \
        s21_4g_db         [interpolate $freqs $s21_db $reference] \
        s21_ripple_db     [expr {$s21_max - $s21_min}] \
        s21_1g_db         [interpolate $freqs $s21_db 1e9] \
        s21_2g44_db       [interpolate $freqs $s21_db 2.44e9] \
        s21_5g5_db        [interpolate $freqs $s21_db 5.5e9] \
        s21_7g_db         [interpolate $freqs $s21_db 7e9] \
        s21_f3db_high_ghz [expr {[falloff_frequency $freqs $s21_db $reference 3.0 1] / 1e9}] \
        nf_min_db         [lindex [band_min $noise_freqs $nf_db $band_low $band_high] 0] \
    ]
}

# the options of sp_figures and their defaults
proc emmlna::measure::sp_defaults {} {
    return {
        rs            50
        band_low      3.1e9
        band_high     5e9
        stable_low    0.1e9
        stable_high   15e9
        reference     4e9
    }
}
