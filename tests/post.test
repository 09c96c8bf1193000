# ============================================================================
# post.test           post steps of the benches on synthetic records
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests post]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc run_dir {name} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.9e" $value}] ""]
    }
    close $channel
}

# Runs a post step as signoff does and returns {exit stdout stderr}. An
# empty value in changes removes that variable.
proc post {script dir args} {
    return [post_with {} $script $dir {*}$args]
}

proc post_with {changes script dir args} {
    set settings [dict merge [dict create SIGNOFF_DIR $dir SIGNOFF_CORNER tt \
        SIGNOFF_TEMP 27 SIGNOFF_VDD 1.62] $changes]
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set outputs [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set here [pwd]
    cd $::root
    try {
        set code [catch {
            exec [info nameofexecutable] [file join tcl $script] {*}$args > $outputs 2> $errors
        } message options]
    } finally {
        cd $here
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error "$script did not run: $message"
        }
        set code [lindex $status 2]
    }
    set result [list $code]
    foreach path [list $outputs $errors] {
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Figures of a successful run, checked line by line against the format
proc figures {script dir args} {
    lassign [post $script $dir {*}$args] code output diagnostics
    if {$code != 0} {
        return -code error "$script exited $code: $diagnostics"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$} $line -> name value]} {
            return -code error "$script printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

proc sine {amplitude frequency time {phase 0.0}} {
    return [expr {$amplitude * sin(2 * $::pi * $frequency * $time + $phase)}]
}

# ----------------------------------------------------------------------------
# sp bench
# ----------------------------------------------------------------------------

# S21 falls 2 dB/GHz below 4 GHz and 2.4 dB/GHz above it, so its upper -3 dB
# edge is 5.25 GHz and it reads 9 dB at 1 GHz and 7.8 dB at 7 GHz. S11 and S22 have their worst in-band points at
# opposite edges and larger values just outside the band.
proc s21_db {ghz} {
    return [expr {$ghz < 4 ? 15 - 2.0 * (4 - $ghz) : 15 - 2.4 * ($ghz - 4)}]
}

proc s11_db {ghz} {
    switch -- [format %.1f $ghz] {
        3.0 {return -4}
        3.1 {return -11}
        5.1 {return -3}
        default {return -15}
    }
}

proc s22_db {ghz} {
    switch -- [format %.1f $ghz] {
        3.0 {return -2}
        5.0 {return -9.5}
        5.1 {return -5}
        default {return -16}
    }
}

# S12 carries the opposite phase of S21, so S12 S21 and the determinant are
# real and the expected K and mu follow from magnitudes alone.
proc sp_point {ghz} {
    set s11 [expr {pow(10, [s11_db $ghz] / 20.0)}]
    set s22 [expr {pow(10, [s22_db $ghz] / 20.0)}]
    set s21 [expr {pow(10, [s21_db $ghz] / 20.0)}]
    set s12 0.02
    set phase [expr {-0.3 * $ghz}]
    return [list $s11 $s21 $s12 $s22 $phase]
}

proc write_sp {dir} {
    set rows {}
    for {set step 1} {$step <= 150} {incr step} {
        set ghz [expr {$step / 10.0}]
        lassign [sp_point $ghz] s11 s21 s12 s22 phase
        lappend rows [list [expr {$ghz * 1e9}] $s11 0 \
            [expr {$s21 * cos($phase)}] [expr {$s21 * sin($phase)}] \
            [expr {$s12 * cos(-$phase)}] [expr {$s12 * sin(-$phase)}] $s22 0]
    }
    write_table [file join $dir sp.dat] \
        {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2} $rows
}

proc expected_stability {} {
    set k_min Inf
    set mu_min Inf
    for {set step 1} {$step <= 150} {incr step} {
        lassign [sp_point [expr {$step / 10.0}]] s11 s21 s12 s22
        set delta [expr {$s11 * $s22 - $s12 * $s21}]
        set k [expr {(1 - $s11**2 - $s22**2 + $delta**2) / (2 * $s12 * $s21)}]
        set mu [expr {(1 - $s11**2) / (abs($s22 - $delta * $s11) + $s12 * $s21)}]
        set k_min [expr {min($k_min, $k)}]
        set mu_min [expr {min($mu_min, $mu)}]
    }
    return [list $k_min $mu_min]
}

# NF of 3 dB at 3.1 GHz, 4.5 dB at 4 GHz and 2 dB at 5 GHz, with 9 dB at
# 5.1 GHz outside the band. At 5 GHz the shares are 50, 30 and 20 percent.
proc write_noise {dir {m1 xdut.xm1} {rl xdut.xrl}} {
    set four_kt_rs [expr {4 * 1.380649e-23 * 290.0 * 50}]
    set rows {}
    foreach ghz {3.1 4.0 5.0 5.1} nf {3.0 4.5 2.0 9.0} {
        set inoise [expr {sqrt($four_kt_rs * pow(10, $nf / 10.0))}]
        set generators [lmap power {0.5 0.45 0.05 0.2 0.2 0.1 0.1 0.2 0.0 0.2} {
            expr {sqrt($power) * 1e-9}
        }]
        lappend rows [list [expr {$ghz * 1e9}] $inoise 1e-9 {*}$generators]
    }
    write_table [file join $dir noise.dat] [subst {
        frequency inoise_spectrum onoise_spectrum
        onoise.m.$m1.msky130_fd_pr__nfet_01v8
        onoise.m.$m1.msky130_fd_pr__nfet_01v8.id
        onoise.m.$m1.msky130_fd_pr__nfet_01v8.1overf
        onoise_r.$rl.rbody onoise_r.$rl.rbody_thermal
        onoise_r.$rl.rhead onoise_r.$rl.rhead_thermal
        onoise_rsrc onoise_rsrc_1overf onoise_rsrc_thermal
    }] $rows
}

set sp_dir [run_dir sp]
write_sp $sp_dir
write_noise $sp_dir
lassign [expected_stability] k_expected mu_expected

test post-sp-names {post_sp prints its figures in order} -body {
    dict keys [figures post_sp.tcl $sp_dir]
} -result {s11_max_db s21_min_db s22_max_db nf_max_db nf_peak_ghz k_min mu_min s21_4g_db\
    s21_ripple_db s21_1g_db s21_2g44_db s21_5g5_db s21_7g_db s21_f3db_high_ghz nf_min_db}

test post-sp-values {post_sp figures of a known two-port} -body {
    set figures [figures post_sp.tcl $sp_dir]
    set result {}
    foreach {name expected tolerance} [list \
        s11_max_db              -11     1e-4 \
        s21_min_db              12.6    1e-4 \
        s22_max_db              -9.5    1e-4 \
        nf_max_db               4.5     1e-4 \
        nf_peak_ghz             4.0     1e-6 \
        nf_min_db               2.0     1e-4 \
        k_min                   $k_expected   [expr {1e-5 * $k_expected}] \
        mu_min                  $mu_expected  [expr {1e-5 * $mu_expected}] \
        s21_4g_db               15      1e-4 \
        s21_ripple_db           2.4     1e-4 \
        s21_1g_db               9.0     1e-4 \
        s21_2g44_db             11.88   1e-4 \
        s21_5g5_db              11.4    1e-4 \
        s21_7g_db               7.8     1e-4 \
        s21_f3db_high_ghz       5.25    1e-4 \
    ] {
        lappend result $name [near [dict get $figures $name] $expected $tolerance]
    }
    set result
} -result {s11_max_db ok s21_min_db ok s22_max_db ok nf_max_db ok nf_peak_ghz ok nf_min_db ok k_min ok\
    mu_min ok s21_4g_db ok s21_ripple_db ok s21_1g_db ok s21_2g44_db ok s21_5g5_db ok s21_7g_db ok\
    s21_f3db_high_ghz ok}

test post-sp-rs {the source resistance option moves the NF} -body {
    near [dict get [figures post_sp.tcl $sp_dir -rs 25] nf_max_db] \
        [expr {4.5 + 10 * log10(2)}] 1e-4
} -result ok

foreach {name file reason} {
    garbled-field noise_garbled_field.dat {*'overflow' is not a finite number}
    short-row     noise_short_row.dat     {*4 fields, header has 5}
} {
    test post-sp-$name "post_sp fails on a noise table with a $name" -body {
        set dir [run_dir sp_$name]
        write_sp $dir
        file copy [file join $cases $file] [file join $dir noise.dat]
        lassign [post post_sp.tcl $dir] code output diagnostics
        list $code $output [string match $reason $diagnostics]
    } -result {1 {} 1}
}

test post-sp-missing-noise {post_sp fails without noise.dat} -body {
    set dir [run_dir sp_no_noise]
    write_sp $dir
    lassign [post post_sp.tcl $dir] code output diagnostics
    list $code $output [string match {*noise.dat: no such file} $diagnostics]
} -result {1 {} 1}

test post-sp-missing-sp {post_sp fails without sp.dat} -body {
    set dir [run_dir sp_no_sp]
    write_noise $dir
    lassign [post post_sp.tcl $dir] code output diagnostics
    list $code $output [string match {*sp.dat: no such file} $diagnostics]
} -result {1 {} 1}

test post-sp-flat {post_sp fails when S21 never falls 3 dB} -body {
    set dir [run_dir sp_flat]
    write_noise $dir
    set rows [lmap step {1 40 150} {list [expr {$step * 1e8}] 0.1 0 3 0 0.01 0 0.1 0}]
    write_table [file join $dir sp.dat] \
        {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2} $rows
    lassign [post post_sp.tcl $dir] code output diagnostics
    list $code $output [string match {*never falls 3.0 dB*} $diagnostics]
} -result {1 {} 1}

test post-sp-columns {post_sp fails on an sp table with a missing vector} -body {
    set dir [run_dir sp_columns]
    write_noise $dir
    set rows [lmap step {1 40 150} {list [expr {$step * 1e8}] 0.1 0 3 0 0.01 0}]
    write_table [file join $dir sp.dat] {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2} $rows
    lassign [post post_sp.tcl $dir] code output diagnostics
    list $code $output [string match {*4 vectors*expected 5} $diagnostics]
} -result {1 {} 1}

test post-sp-option {post_sp fails on an unknown option} -body {
    lassign [post post_sp.tcl $sp_dir -rsource 50] code output diagnostics
    list $code $output [string match {*unknown option*} $diagnostics]
} -result {1 {} 1}

test post-sp-no-dir {post_sp fails without a run folder} -body {
    lassign [post post_sp.tcl [file join $scratch absent]] code output diagnostics
    list $code $output [string match {*does not exist} $diagnostics]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# tone bench
# ----------------------------------------------------------------------------

# vs is the open-circuit source, so 0.1 V out for 0.02 V in is 20 dB
proc write_tone {path stop {step 1e-12} {out_amplitude 0.1}} {
    set rows {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend rows [list $time \
            [expr {0.6 + [sine 0.02 4e9 $time]}] \
            [expr {0.9 + [sine $out_amplitude 4e9 $time 1.2] + [sine 0.01 12e9 $time]}]]
    }
    write_table $path {time v(vs) v(rfout)} $rows
}

# ----------------------------------------------------------------------------
# post_diag
# ----------------------------------------------------------------------------

# The shares of write_noise are the same at every frequency; here M1 takes
# more of the noise at the 4 GHz peak than elsewhere.
proc write_noise_peaked {dir peak_ghz} {
    set four_kt_rs [expr {4 * 1.380649e-23 * 290.0 * 50}]
    set rows {}
    foreach ghz {3.1 4.0 5.0} {
        set nf [expr {$ghz == $peak_ghz ? 4.5 : 3.0}]
        set inoise [expr {sqrt($four_kt_rs * pow(10, $nf / 10.0))}]
        set powers [expr {$ghz == $peak_ghz ? {0.7 0.2 0.1} : {0.5 0.3 0.2}}]
        lassign $powers m1 rl rsrc
        set generators [lmap power [list $m1 $m1 0.0 $rl $rl 0.0 0.0 $rsrc 0.0 $rsrc] {
            expr {sqrt($power) * 1e-9}
        }]
        lappend rows [list [expr {$ghz * 1e9}] $inoise 1e-9 {*}$generators]
    }
    write_table [file join $dir noise.dat] {
        frequency inoise_spectrum onoise_spectrum
        onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8
        onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id
        onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf
        onoise_r.xdut.xrl.rbody onoise_r.xdut.xrl.rbody_thermal
        onoise_r.xdut.xrl.rhead onoise_r.xdut.xrl.rhead_thermal
        onoise_rsrc onoise_rsrc_1overf onoise_rsrc_thermal
    } $rows
}

test post-diag-shares {post_diag gives each device's share at the NF peak} -body {
    set figures [figures post_diag.tcl $sp_dir]
    list [dict keys $figures] \
        [near [dict get $figures nf_peak_db] 4.5 1e-4] \
        [near [dict get $figures nf_peak_ghz] 4.0 1e-6] \
        [near [dict get $figures noise_share_xdut_xm1_pct] 50 1e-3] \
        [near [dict get $figures noise_share_xdut_xrl_pct] 30 1e-3] \
        [near [dict get $figures noise_share_rsrc_pct] 20 1e-3]
} -result {{nf_peak_db nf_peak_ghz noise_share_xdut_xm1_pct noise_share_xdut_xrl_pct noise_share_rsrc_pct}\
    ok ok ok ok ok}

foreach peak_ghz {4.0 3.1} {
    test post-diag-peak-$peak_ghz "post_diag takes the shares at a peak at $peak_ghz GHz" -body {
        set dir [run_dir diag_peak_$peak_ghz]
        write_noise_peaked $dir $peak_ghz
        set figures [figures post_diag.tcl $dir]
        list [near [dict get $figures nf_peak_ghz] $peak_ghz 1e-6] \
            [near [dict get $figures noise_share_xdut_xm1_pct] 70 1e-3] \
            [near [dict get $figures noise_share_rsrc_pct] 10 1e-3]
    } -result {ok ok ok}
}

# Extraction renumbers a drawn stage's devices and flattens the stage, so the
# same generators come under names such as xdut.xcore.xs1.x12.
test post-diag-extracted {post_diag reads extracted device names} -body {
    set dir [run_dir diag_extracted]
    write_noise $dir xdut.xcore.xs1.x12 xdut.xcore.xs1.x3
    set figures [figures post_diag.tcl $dir]
    list [dict keys $figures] \
        [near [dict get $figures noise_share_xdut_xcore_xs1_x12_pct] 50 1e-3]
} -result {{nf_peak_db nf_peak_ghz noise_share_xdut_xcore_xs1_x12_pct noise_share_xdut_xcore_xs1_x3_pct\
    noise_share_rsrc_pct} ok}

test post-diag-garbled {post_diag fails on a garbled noise table} -body {
    set dir [run_dir diag_garbled]
    file copy [file join $cases noise_garbled_field.dat] [file join $dir noise.dat]
    lassign [post post_diag.tcl $dir] code output diagnostics
    list $code $output [string match {*'overflow' is not a finite number} $diagnostics]
} -result {1 {} 1}

test post-diag-missing {post_diag fails without noise.dat} -body {
    lassign [post post_diag.tcl [run_dir diag_missing]] code output diagnostics
    list $code $output [string match {*noise.dat*} $diagnostics]
} -result {1 {} 1}

test post-tone-gain {tone gain of a synthetic sine pair} -body {
    set dir [run_dir tone]
    write_tone [file join $dir tone.dat] 3e-9
    near [dict get [figures post_tone.tcl $dir] gain_db] 20 1e-4
} -result ok

test post-tone-short {a tone record shorter than 2 ns fails} -body {
    set dir [run_dir tone_short]
    write_tone [file join $dir tone.dat] 1.5e-9
    lassign [post post_tone.tcl $dir] code output diagnostics
    list $code $output [string match {*shorter than the 2e-9 s window} $diagnostics]
} -result {1 {} 1}

test post-tone-step {a tone record whose step does not divide 2 ns fails} -body {
    set dir [run_dir tone_step]
    write_tone [file join $dir tone.dat] 3e-9 3e-12
    lassign [post post_tone.tcl $dir] code output diagnostics
    list $code $output [string match {*not a whole number of steps*} $diagnostics]
} -result {1 {} 1}

test post-tone-missing {post_tone fails without tone.dat} -body {
    lassign [post post_tone.tcl [run_dir tone_missing]] code output diagnostics
    list $code $output [string match {*tone.dat: no such file} $diagnostics]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# p1db bench
# ----------------------------------------------------------------------------

# A hard limiter of 20 dB small-signal gain clipping at 0.2 V. Its
# fundamental is 1 dB down where (2 / pi) (asin r + r sqrt(1 - r^2)) equals
# 10^(-1/20), with r the clip level over the unclipped amplitude.
proc limiter_p1db_dbm {gain clip} {
    set target [expr {pow(10, -1 / 20.0)}]
    set low 0.0
    set high 1.0
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set r [expr {($low + $high) / 2}]
        if {2 / $::pi * (asin($r) + $r * sqrt(1 - $r * $r)) < $target} {
            set low $r
        } else {
            set high $r
        }
    }
    set vs [expr {2 * $clip / ($gain * $r)}]
    return [expr {10 * log10($vs * $vs / 400.0 / 1e-3)}]
}

proc write_levels {dir levels gain clip} {
    set step 3.125e-12
    set index 0
    foreach level $levels {
        set vs [expr {sqrt(400.0 * 1e-3 * pow(10, $level / 10.0))}]
        set rows {}
        for {set sample 0} {$sample <= 800} {incr sample} {
            set time [expr {$sample * $step}]
            set source [sine $vs 4e9 $time]
            set out [expr {max(-$clip, min($clip, $gain * $source / 2))}]
            lappend rows [list $time $source [expr {0.8 + $out}]]
        }
        write_table [file join $dir [format p1db_%02d.dat $index]] {time v(vs) v(rfout)} $rows
        incr index
    }
}

set p1db_levels {}
for {set level -40.0} {$level <= -10.0} {set level [expr {$level + 0.5}]} {
    lappend p1db_levels $level
}

test post-p1db-limiter {P1dB of a hard limiter} -body {
    set dir [run_dir p1db]
    write_levels $dir $p1db_levels 10.0 0.2
    set figures [figures post_p1db.tcl $dir]
    list [dict keys $figures] \
        [near [dict get $figures p1db_in_dbm] [limiter_p1db_dbm 10.0 0.2] 0.05] \
        [near [dict get $figures gain_small_db] 20 1e-3]
} -result {{p1db_in_dbm gain_small_db} ok ok}

test post-p1db-linear {a level sweep without compression fails} -body {
    set dir [run_dir p1db_linear]
    write_levels $dir {-40 -35 -30} 10.0 10.0
    lassign [post post_p1db.tcl $dir] code output diagnostics
    list $code $output [string match {*never falls 1.0 dB*} $diagnostics]
} -result {1 {} 1}

test post-p1db-gap {a missing level file fails} -body {
    set dir [run_dir p1db_gap]
    write_levels $dir {-40 -30 -20 -10} 10.0 0.2
    file delete [file join $dir p1db_02.dat]
    lassign [post post_p1db.tcl $dir] code output diagnostics
    list $code $output [string match {*p1db_02.dat is missing} $diagnostics]
} -result {1 {} 1}

test post-p1db-none {no level files fail} -body {
    lassign [post post_p1db.tcl [run_dir p1db_none]] code output diagnostics
    list $code $output [string match {*no p1db_NN.dat files} $diagnostics]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# pulse bench
# ----------------------------------------------------------------------------

# A negative-dominant pulse whose negative lobe is amplified 1.2 times more
# than S21 at 4 GHz predicts and whose positive lobe 0.8 times, so the error
# is 20 log10(1.2) dB from the largest absolute values. The mirror image must
# give the same figures.
proc write_pulse {dir sign} {
    set s21 [expr {pow(10, 15 / 20.0)}]
    set rows {}
    for {set sample 0} {$sample <= 2000} {incr sample} {
        set time [expr {$sample * 1e-12}]
        set negative [expr {-0.3 * exp(-0.5 * (($time - 0.5e-9) / 40e-12)**2)}]
        set positive [expr {0.1 * exp(-0.5 * (($time - 0.7e-9) / 40e-12)**2)}]
        set delayed [expr {$time - 50e-12}]
        set negative_out [expr {-0.3 * exp(-0.5 * (($delayed - 0.5e-9) / 40e-12)**2)}]
        set positive_out [expr {0.1 * exp(-0.5 * (($delayed - 0.7e-9) / 40e-12)**2)}]
        lappend rows [list $time [expr {$sign * ($negative + $positive)}] \
            [expr {0.9 + $sign * $s21 / 2 * (1.2 * $negative_out + 0.8 * $positive_out)}]]
    }
    write_table [file join $dir pulse.dat] {time v(vs) v(rfout)} $rows
    set sp {}
    foreach ghz {3.8 3.9 4.0 4.1 4.2} db {14.0 14.5 15.0 14.8 14.2} {
        set magnitude [expr {pow(10, $db / 20.0)}]
        lappend sp [list [expr {$ghz * 1e9}] [expr {$magnitude * cos(2.0)}] \
            [expr {$magnitude * sin(2.0)}]]
    }
    write_table [file join $dir pulse_sp.dat] {frequency S_2_1 S_2_1} $sp
}

foreach {name sign} {negative 1 mirrored -1} {
    test post-pulse-$name "pulse figures of a $name pulse" -body {
        set dir [run_dir pulse_$name]
        write_pulse $dir $sign
        set figures [figures post_pulse.tcl $dir]
        list [dict keys $figures] \
            [near [dict get $figures peak_error_db] [expr {20 * log10(1.2)}] 1e-4] \
            [near [dict get $figures s21_4g_db] 15 1e-4] \
            [near [dict get $figures out_peak_mv] [expr {1.2 * pow(10, 0.75) * 0.3 / 2 * 1e3}] 1e-2]
    } -result {{peak_error_db s21_4g_db out_peak_mv} ok ok ok}
}

test post-pulse-no-sp {post_pulse fails without pulse_sp.dat} -body {
    set dir [run_dir pulse_no_sp]
    write_pulse $dir 1
    file delete [file join $dir pulse_sp.dat]
    lassign [post post_pulse.tcl $dir] code output diagnostics
    list $code $output [string match {*pulse_sp.dat: no such file} $diagnostics]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# startup bench
# ----------------------------------------------------------------------------

# The supply current ramps with VDD for 100 ns, overshoots by 20% and decays
# with a 100 ns time constant, so it enters the 1% band 100 ln(20) = 299.6 ns
# after the ramp. The output rings by 50 mV before the last microsecond and
# by 1 mV peak to peak within it.
proc write_startup {dir stop} {
    set rows {}
    set count [expr {round($stop / 1e-9)}]
    for {set sample 0} {$sample <= $count} {incr sample} {
        set time [expr {$sample * 1e-9}]
        if {$time < 100e-9} {
            set current [expr {12.4e-3 * $time / 100e-9}]
        } else {
            set current [expr {12.4e-3 * (1 + 0.2 * exp(-($time - 100e-9) / 100e-9))}]
        }
        set out [expr {0.0005 * sin(2 * $::pi * 37e6 * $time)}]
        if {$time > 1.5e-6 && $time < 1.6e-6} {
            set out 0.05
        }
        lappend rows [list $time [expr {-$current}] $out]
    }
    write_table [file join $dir startup.dat] {time i(vdd) v(rfout)} $rows
}

test post-startup-values {start-up figures of a synthetic record} -body {
    set dir [run_dir startup]
    write_startup $dir 3e-6
    set figures [figures post_startup.tcl $dir]
    list [dict keys $figures] \
        [near [dict get $figures settle_ns] 299 1e-6] \
        [near [dict get $figures idd_ma] 12.4 1e-6] \
        [near [dict get $figures power_mw] [expr {1.62 * 12.4}] 1e-6] \
        [near [dict get $figures out_pp_mv] 1.0 0.01]
} -result {{settle_ns power_mw idd_ma out_pp_mv} ok ok ok ok}

test post-startup-ramp {the ramp end is an option} -body {
    set dir [run_dir startup_ramp]
    write_startup $dir 3e-6
    near [dict get [figures post_startup.tcl $dir -ramp_end 50e-9] settle_ns] 349 1e-6
} -result ok

test post-startup-short {a record shorter than the quiet span fails} -body {
    set dir [run_dir startup_short]
    write_startup $dir 0.8e-6
    lassign [post post_startup.tcl $dir] code output diagnostics
    list $code $output [string match {*too short*} $diagnostics]
} -result {1 {} 1}

test post-startup-no-vdd {post_startup fails without SIGNOFF_VDD} -body {
    set dir [run_dir startup_no_vdd]
    write_startup $dir 3e-6
    lassign [post_with {SIGNOFF_VDD ""} post_startup.tcl $dir] code output diagnostics
    list $code $output [string match {*SIGNOFF_VDD is not set} $diagnostics]
} -result {1 {} 1}

test post-no-run-folder {a post step fails without SIGNOFF_DIR} -body {
    lassign [post_with {SIGNOFF_DIR ""} post_tone.tcl $scratch] code output diagnostics
    list $code $output [string match {*SIGNOFF_DIR is not set} $diagnostics]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# late bench
# ----------------------------------------------------------------------------

# The supply idles at 30 uA until 199.1 us, then at 1 uA for half a
# microsecond in 5 ns steps and at 3 uA for the other half in one step, so
# the last microsecond before the reference (200.1 us) averages 2 uA while
# its samples average near 1 uA. After the reference the supply draws 12 mA,
# and M1 rises to bumps of the given heights (times 6 mA) at the given
# delays in 10 ns steps, each decaying with 100 ns, up to stop. Both currents
# carry ngspice's sign, negative out of VDD.
proc late_m1 {step bumps} {
    set value 6e-3
    foreach {height delay} $bumps {
        set since [expr {$step - $delay}]
        if {$since >= 0} {
            set value [expr {$value + 6e-3 * ($height - 1) * exp(-$since / 10.0)}]
        }
    }
    return $value
}

proc write_late {dir {bumps {1.5 20}} {stop 206e-6} {start 0}} {
    set rows {}
    for {set step 0} {$step <= 199} {incr step} {
        lappend rows [list [expr {$step * 1e-6}] -30e-6 -1e-9]
    }
    for {set step 0} {$step <= 100} {incr step} {
        lappend rows [list [expr {199.1e-6 + $step * 5e-9}] -1e-6 -1e-9]
    }
    lappend rows [list 199.6001e-6 -3e-6 -1e-9]
    set count [expr {round(($stop - 200.1e-6) / 10e-9)}]
    for {set step 0} {$step <= $count} {incr step} {
        set supply [expr {$step == 0 ? -3e-6 : -12e-3}]
        set m1 [expr {$step == 0 ? -1e-9 : -[late_m1 $step $bumps]}]
        lappend rows [list [expr {200.1e-6 + $step * 10e-9}] $supply $m1]
    }
    set kept [lmap row $rows {
        if {[lindex $row 0] < $start} continue
        set row
    }]
    write_table [file join $dir late.dat] {time i(vdd) l.xdut.xlp1.l1#branch} $kept
}

# A bump of 1.5 at 200 ns leaves the 1% band (0.06 mA) 100 ln 50 = 391 ns
# after its peak, so M1 settles 590 ns after the reference on the 10 ns grid.
test post-late-values {late figures of a synthetic record} -body {
    set dir [run_dir late]
    write_late $dir
    set figures [figures post_late.tcl $dir]
    list [dict keys $figures] \
        [near [dict get $figures idd_off_ua] 2.0 1e-3] \
        [near [dict get $figures m1_overshoot] 1.5 1e-6] \
        [near [dict get $figures m1_final_ma] 6.0 1e-6] \
        [near [dict get $figures m1_peak_ma] 9.0 1e-6] \
        [near [dict get $figures m1_peak_ns] 200 1e-3] \
        [near [dict get $figures m1_settle_ns] 590 1e-3] \
        [near [dict get $figures m1_drift_pct] 0 1e-6] \
        [near [dict get $figures m1_off_ua] 0.001 1e-6] \
        [near [dict get $figures idd_final_ma] 12.0 1e-6]
} -result {{idd_off_ua m1_overshoot m1_final_ma m1_peak_ma m1_peak_ns m1_settle_ns m1_drift_pct\
    m1_off_ua idd_final_ma} ok ok ok ok ok ok ok ok ok}

test post-late-order {the higher of two bumps wins in either order} -body {
    set results {}
    foreach bumps {{1.3 10 1.5 150} {1.5 10 1.3 150}} {
        set dir [run_dir late_order]
        write_late $dir $bumps
        set figures [figures post_late.tcl $dir]
        lappend results [near [dict get $figures m1_overshoot] 1.5 1e-3]
    }
    set results
} -result {ok ok}

test post-late-dip {a dip under the settled current is no overshoot} -body {
    set dir [run_dir late_dip]
    write_late $dir {0.5 10 1.1 100}
    near [dict get [figures post_late.tcl $dir] m1_overshoot] 1.1 1e-3
} -result ok

test post-late-sign {a record with both currents into VDD fails} -body {
    set dir [run_dir late_sign]
    write_late $dir
    set path [file join $dir late.dat]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows [lmap line [lrange $lines 1 end] {
        lassign $line time supply m1
        list $time [expr {-$supply}] [expr {-$m1}]
    }]
    write_table $path {time i(vdd) l.xdut.xlp1.l1#branch} $rows
    lassign [post post_late.tcl $dir] code output diagnostics
    list $code $output [string match {*must both flow out of VDD} $diagnostics]
} -result {1 {} 1}

foreach {name stop start} {
    ends-early   202e-6 0
    starts-late  206e-6 199.5e-6
} {
    test post-late-$name "a record that $name fails" -body {
        set dir [run_dir late_$name]
        write_late $dir {1.5 20} $stop $start
        lassign [post post_late.tcl $dir] code output diagnostics
        list $code $output [string match {*does not hold*} $diagnostics]
    } -result {1 {} 1}
}

test post-late-garbled {post_late fails on a garbled field} -body {
    set dir [run_dir late_garbled]
    write_late $dir
    set channel [open [file join $dir late.dat] a]
    puts $channel " 2.060100000e-04 -1.2e-02 -6.0e-0x"
    close $channel
    lassign [post post_late.tcl $dir] code output diagnostics
    list $code $output [string match {*'-6.0e-0x' is not a finite number} $diagnostics]
} -result {1 {} 1}

test post-late-columns {post_late fails without the coil's current} -body {
    set dir [run_dir late_columns]
    write_table [file join $dir late.dat] {time i(vdd)} {{0 -1e-6} {206e-6 -12e-3}}
    lassign [post post_late.tcl $dir] code output diagnostics
    list $code $output [string match {*2 vectors*expected 3} $diagnostics]
} -result {1 {} 1}

test post-late-missing {post_late fails without late.dat} -body {
    lassign [post post_late.tcl [run_dir late_missing]] code output diagnostics
    list $code $output [string match {*late.dat: no such file} $diagnostics]
} -result {1 {} 1}

# ----------------------------------------------------------------------------
# p1db_settled bench
# ----------------------------------------------------------------------------

# One settled level: 4 GHz at 12.5 ps over 5 ns, with the output gain in dB
# up to 2.5 ns and after it, and 0.8 V of output DC
proc write_settled {path level early_db late_db} {
    set step 12.5e-12
    set vs [expr {sqrt(400.0 * 1e-3 * pow(10, $level / 10.0))}]
    set rows {}
    for {set sample 0} {$sample <= 400} {incr sample} {
        set time [expr {$sample * $step}]
        set gain_db [expr {$time < 2.5e-9 + $step / 2 ? $early_db : $late_db}]
        set source [sine $vs 4e9 $time]
        set out [expr {pow(10, $gain_db / 20.0) * $vs / 2 * sin(2 * $::pi * 4e9 * $time + 0.7)}]
        lappend rows [list $time $source [expr {0.8 + $out}]]
    }
    write_table $path {time v(vs) v(rfout)} $rows
}

test post-p1db-settled-values {settled figures of a known sweep} -body {
    set dir [run_dir settled_values]
    write_settled [file join $dir p1db_00.dat] -30 20 20
    write_settled [file join $dir p1db_01.dat] -25 19.5 19.5
    write_settled [file join $dir p1db_02.dat] -20 19 18.5
    write_settled [file join $dir p1db_03.dat] -15 17 17
    set figures [figures post_p1db_settled.tcl $dir -window 2.5e-9]
    list [dict keys $figures] \
        [near [dict get $figures p1db_in_dbm] -22.5 1e-3] \
        [near [dict get $figures gain_small_db] 20 1e-3] \
        [near [dict get $figures settle_drift_db] 0.5 1e-3]
} -result {{p1db_in_dbm gain_small_db settle_drift_db} ok ok ok}

test post-p1db-settled-limiter {settled P1dB of a hard limiter} -body {
    set dir [run_dir settled_limiter]
    write_levels $dir $p1db_levels 10.0 0.2
    set figures [figures post_p1db_settled.tcl $dir -window 1.25e-9]
    list [near [dict get $figures p1db_in_dbm] [limiter_p1db_dbm 10.0 0.2] 0.05] \
        [near [dict get $figures settle_drift_db] 0 1e-6]
} -result {ok ok}

# Gain moves by 0.1 dB at one level and by -0.3 dB at another, in both
# orders, so the drift is the largest change in magnitude.
test post-p1db-settled-drift {settle drift is the largest change of a level} -body {
    set results {}
    foreach order {{0.1 -0.3} {-0.3 0.1}} {
        set dir [run_dir settled_drift]
        write_settled [file join $dir p1db_00.dat] -30 20 20
        write_settled [file join $dir p1db_01.dat] -25 19.5 [expr {19.5 + [lindex $order 0]}]
        write_settled [file join $dir p1db_02.dat] -20 19 [expr {19 + [lindex $order 1]}]
        write_settled [file join $dir p1db_03.dat] -15 17 17
        set figures [figures post_p1db_settled.tcl $dir -window 2.5e-9]
        lappend results [near [dict get $figures settle_drift_db] 0.3 1e-4]
    }
    set results
} -result {ok ok}

test post-p1db-settled-window {the default 50 ns window needs two 50 ns windows} -body {
    set dir [run_dir settled_window]
    write_levels $dir {-40 -30 -20 -10} 10.0 0.2
    lassign [post post_p1db_settled.tcl $dir] code output diagnostics
    list $code $output [string match {*shorter than the 50e-9 s window*} $diagnostics]
} -result {1 {} 1}

test post-p1db-settled-missing {post_p1db_settled fails without level files} -body {
    lassign [post post_p1db_settled.tcl [run_dir settled_missing]] code output diagnostics
    list $code $output [string match {*no p1db_NN.dat files} $diagnostics]
} -result {1 {} 1}

test post-p1db-settled-garbled {post_p1db_settled fails on a short row} -body {
    set dir [run_dir settled_garbled]
    write_levels $dir {-40 -30 -20 -10} 10.0 0.2
    set channel [open [file join $dir p1db_02.dat] a]
    puts $channel " 2.503125e-09 0.1"
    close $channel
    lassign [post post_p1db_settled.tcl $dir -window 1e-9] code output diagnostics
    list $code $output [string match {*p1db_02.dat:803: 2 fields, header has 3} $diagnostics]
} -result {1 {} 1}

cleanupTests
