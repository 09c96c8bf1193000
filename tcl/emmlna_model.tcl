# ============================================================================
# emmlna_model.tcl    real-number model fit from the transistor runs
# ============================================================================

package require Tcl 8.6
package require math::optimize
package require emmlna::measure
package provide emmlna::model 1.0

namespace eval emmlna::model {
    namespace export band_shape response_db fit_band fit_noise fit_compression\
        macro_name params_header read_params_header values_figure log_figures log_figure
    namespace import ::emmlna::measure::*

    variable centre       4e9
    variable fit_window   10.0
    variable restarts     4

    # Parameter names as the model and the datasheet give them, with the
    # digits that the generated header keeps
    variable parameters {
        gain_db    GAIN_DB    %.3f
        f_low      F_LOW_HZ   %.4e
        f_high     F_HIGH_HZ  %.4e
        q_high     Q_HIGH     %.4f
        nf_db      NF_DB      %.3f
        p1db_dbm   P1DB_DBM   %.3f
    }
}

# ----------------------------------------------------------------------------
# Band shape
# ----------------------------------------------------------------------------

# |HP(jw) LP2(jw) LP1(jw)| as model/emmlna.sv writes it: a second-order
# Butterworth high-pass at f_low, and at f_high a pole pair of quality
# q_high with one real pole
proc emmlna::model::band_shape {f_low f_high q_high freq} {
    set pi [expr {acos(-1.0)}]
    set w  [expr {2.0 * $pi * $freq}]
    set wl [expr {2.0 * $pi * $f_low}]
    set wh [expr {2.0 * $pi * $f_high}]
    set hp  [expr {$w * $w / sqrt(($wl * $wl - $w * $w) ** 2 + 2.0 * ($w * $wl) ** 2)}]
    set lp2 [expr {$wh * $wh / sqrt(($wh * $wh - $w * $w) ** 2 + ($w * $wh / $q_high) ** 2)}]
    set lp1 [expr {$wh / sqrt($wh * $wh + $w * $w)}]
    return [expr {$hp * $lp2 * $lp1}]
}

# Model S21 in dB, gain_db holding at the band centre
proc emmlna::model::response_db {params freq} {
    variable centre
    dict with params {}
    set shape [band_shape $f_low $f_high $q_high $freq]
    set reference [band_shape $f_low $f_high $q_high $centre]
    return [expr {$gain_db + 20.0 * log10($shape / $reference)}]
}

# ----------------------------------------------------------------------------
# Band fit
# ----------------------------------------------------------------------------

# Least-squares fit in dB of gain, edges and q_high over the points around
# the band centre, without a gap, that lie within fit_window dB of S21 there.
# The sweep must fall through the window on both sides, so both edges are
# seen.
proc emmlna::model::fit_band {freqs s21_db} {
    variable centre
    variable fit_window
    variable restarts

    if {[llength $freqs] != [llength $s21_db] || [llength $freqs] < 8} {
        fail "band fit needs equal lists of at least 8 points"
    }
    require_increasing $freqs "sweep"
    foreach value $s21_db {
        if {![is_finite $value]} {
            fail "band fit: S21 $value is not a finite number"
        }
    }

    set centre_db [interpolate $freqs $s21_db $centre]
    set floor [expr {$centre_db - $fit_window}]
    set first 0
    while {[lindex $freqs $first+1] < $centre} {
        incr first
    }
    set last [expr {$first + 1}]
    while {$first > 0 && [lindex $s21_db $first-1] >= $floor} {
        incr first -1
    }
    while {$last < [llength $s21_db] - 1 && [lindex $s21_db $last+1] >= $floor} {
        incr last
    }
    if {$first == 0 || $last == [llength $s21_db] - 1} {
        fail "S21 does not fall $fit_window dB under its value at $centre Hz on both sides within\
              [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set points [lrange $freqs $first $last]
    set targets [lrange $s21_db $first $last]

    # start from the 3 dB points and a gently peaked pole pair
    set low_start [falloff_frequency $freqs $s21_db $centre 3.0 -1]
    set high_start [falloff_frequency $freqs $s21_db $centre 3.0 1]
    set start [list $centre_db [expr {log($low_start)}] [expr {log($high_start)}] 0.0]
    set scale {1.0 0.3 0.2 0.3}

    set best ""
    for {set round 0} {$round <= $restarts} {incr round} {
        set result [math::optimize::nelderMead \
            [list emmlna::model::misfit $points $targets] $start \
            -scale $scale -ftol 1e-10 -maxiter 4000]
        set start [dict get $result x]
        set best $result
    }
    lassign [dict get $best x] gain_db log_low log_high log_q
    set params [dict create \
        gain_db  $gain_db \
        f_low    [expr {exp($log_low)}] \
        f_high   [expr {exp($log_high)}] \
        q_high   [expr {exp($log_q)}] \
    ]
    dict set params rms_db [expr {sqrt([dict get $best y])}]
    dict set params fit_low [lindex $points 0]
    dict set params fit_high [lindex $points end]
    return $params
}

proc emmlna::model::misfit {freqs targets gain_db log_low log_high log_q} {
    if {$log_low >= $log_high} {
        return 1e6
    }
    set params [dict create gain_db $gain_db f_low [expr {exp($log_low)}] \
                    f_high [expr {exp($log_high)}] q_high [expr {exp($log_q)}]]
    set sum 0.0
    foreach freq $freqs target $targets {
        set sum [expr {$sum + ([response_db $params $freq] - $target) ** 2}]
    }
    return [expr {$sum / [llength $freqs]}]
}

# ----------------------------------------------------------------------------
# Noise and compression
# ----------------------------------------------------------------------------

# Noise figure at the band centre from a .noise table of a 50 ohm source
proc emmlna::model::fit_noise {table rs} {
    variable centre
    set freqs [vector $table frequency real]
    return [interpolate $freqs [noise_figure_curve $table $rs] $centre]
}

# Input P1dB of a gain curve against available input power
proc emmlna::model::fit_compression {input_dbm gain_db} {
    return [p1db_input $input_dbm $gain_db 1.0]
}

# ----------------------------------------------------------------------------
# Generated parameter header
# ----------------------------------------------------------------------------

proc emmlna::model::macro_name {corner} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $corner]} {
        fail "corner name '$corner' cannot name a macro"
    }
    return "EMMLNA_PARAMS_[string toupper $corner]"
}

# One `define a corner, an instance's parameter list; EMMLNA_PARAMS names
# the default corner's set unless the includer has defined it.
proc emmlna::model::params_header {sets default generator sources} {
    variable parameters
    if {![dict exists $sets $default]} {
        fail "the default corner $default has no parameter set"
    }
    set lines [list \
        "// ============================================================================" \
        "// emmlna_params.svh   fitted model parameters, one set a corner" \
        "// ============================================================================" \
        "// Generated by $generator from $sources. Do not edit." \
        "" \
    ]
    dict for {corner params} $sets {
        set fields {}
        foreach {key name format} $parameters {
            if {![dict exists $params $key] || ![is_finite [dict get $params $key]]} {
                fail "corner $corner has no finite $key"
            }
            lappend fields ".$name\([format $format [dict get $params $key]]\)"
        }
        lappend lines "`define [macro_name $corner] [join $fields {, }]"
    }
    lappend lines "" "`ifndef EMMLNA_PARAMS" "`define EMMLNA_PARAMS `[macro_name $default]" "`endif" ""
    return [join $lines \n]
}

# Parameter sets back from a header, for the tests and the plot
proc emmlna::model::read_params_header {text} {
    variable parameters
    set sets [dict create]
    foreach line [split $text \n] {
        if {![regexp {^`define EMMLNA_PARAMS_([A-Z0-9_]+)\s+(.*)$} $line -> corner body]} {
            continue
        }
        set params [dict create]
        foreach {key name format} $parameters {
            if {![regexp "\\.$name\\(\(\[^)\]+\)\\)" $body -> value] || ![is_number $value]} {
                fail "parameter set $corner has no number for $name"
            }
            dict set params $key $value
        }
        dict set sets [string tolower $corner] $params
    }
    if {[dict size $sets] == 0} {
        fail "no parameter set in the header"
    }
    return $sets
}

# ----------------------------------------------------------------------------
# Sign-off tables and testbench logs
# ----------------------------------------------------------------------------

# One figure of a sign-off values.csv (row,where,value,unit,netlist)
proc emmlna::model::values_figure {text row where} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values table starts '[lindex $lines 0]', not its header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "values table: garbled line '$line'"
        }
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
            lappend found [lindex $fields 2]
        }
    }
    if {[llength $found] != 1} {
        fail "values table holds [llength $found] figures of $row at $where, not one"
    }
    set value [lindex $found 0]
    if {![is_number $value]} {
        fail "values table: $row at $where is not a number ($value)"
    }
    return $value
}

# "name = value" lines of a testbench log, every one a number
proc emmlna::model::log_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S*)$} $line -> name value]} {
            if {![is_number $value]} {
                fail "log figure $name is not a number ('$value')"
            }
            if {[dict exists $figures $name]} {
                fail "log prints $name twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc emmlna::model::log_figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "log holds no '$name = ...' line"
    }
    return [dict get $figures $name]
}
