# ============================================================================
# plots.test          corner and compression plot scripts on synthetic runs
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_table {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " [join $header { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.9e" $value}] ""]
    }
    close $channel
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a plot script from the project's root, as {exit stdout stderr}
proc plot {script args} {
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
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error "$script did not run: $message"
        }
        set code [lindex $status 2]
    }
    return [list $code [string trim [read_text $outputs]] [string trim [read_text $errors]]]
}

proc is_png {path} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

proc cells_spice {dir netlist} {
    if {$netlist eq "extracted"} {
        write_text [file join $dir cells.spice] "* The cells of bench sp\n* emmlna_stage1, extracted by Magic\n"
    } else {
        write_text [file join $dir cells.spice] "* The cells of bench sp\n"
    }
}

# ----------------------------------------------------------------------------
# plot_corners.tcl
# ----------------------------------------------------------------------------

# One sp corner folder: reflections that rise with frequency, a flat gain
# that differs by corner, and an input noise of 1.2 to 1.4 times the source's
proc write_sp_corner {dir gain_db {netlist extracted}} {
    set s21 [expr {pow(10, $gain_db / 20.0)}]
    set rows {}
    for {set index 1} {$index <= 150} {incr index} {
        set reflection [expr {0.05 + 0.005 * $index}]
        lappend rows [list [expr {$index * 0.1e9}] $reflection 0.05 $s21 0 0.001 0 \
                          [expr {0.8 * $reflection}] -0.05]
    }
    write_table [file join $dir sp.dat] \
        {frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2} $rows
    set rows {}
    for {set index 0} {$index < 20} {incr index} {
        set inoise [expr {(1.2 + 0.01 * $index) * sqrt(4 * 1.380649e-23 * 290 * 50)}]
        lappend rows [list [expr {3.1e9 + $index * 0.1e9}] $inoise 1e-9]
    }
    write_table [file join $dir noise.dat] {frequency inoise_spectrum onoise_spectrum} $rows
    cells_spice $dir $netlist
}

proc write_sp_run {dir} {
    file delete -force $dir
    set gain 14
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        write_sp_corner [file join $dir $corner] $gain
        incr gain
    }
}

test plot-corners-draws {five corners give one PNG} -body {
    set dir [file join $scratch corners]
    write_sp_run $dir
    set png [file join $scratch corners.png]
    file delete $png
    lassign [plot plot_corners.tcl $dir $png "signoff run signoff/emmlna.toml"] code output diagnostics
    list $code $diagnostics [is_png $png]
} -result {0 {} 1}

test plot-corners-missing {a missing corner folder fails} -body {
    set dir [file join $scratch corners_missing]
    write_sp_run $dir
    file delete -force [file join $dir ss_cold]
    lassign [plot plot_corners.tcl $dir [file join $scratch missing.png] run] code output diagnostics
    list $code [string match {*ss_cold/cells.spice: no such file} $diagnostics] \
        [file exists [file join $scratch missing.png]]
} -result {1 1 0}

test plot-corners-garbled {a garbled sp table fails} -body {
    set dir [file join $scratch corners_garbled]
    write_sp_run $dir
    set path [file join $dir ff_hot sp.dat]
    write_text $path [string map {S_2_1 S_2_x} [read_text $path]]
    lassign [plot plot_corners.tcl $dir [file join $scratch garbled.png] run] code output diagnostics
    list $code [string match {*sp.dat: no vector S_2_1*} $diagnostics]
} -result {1 1}

test plot-corners-netlists {corners on different netlists fail} -body {
    set dir [file join $scratch corners_netlists]
    write_sp_run $dir
    cells_spice [file join $dir ff_cold] schematic
    lassign [plot plot_corners.tcl $dir [file join $scratch netlists.png] run] code output diagnostics
    list $code [string match {*different netlists*} $diagnostics]
} -result {1 1}

test plot-corners-usage {too few arguments give the usage} -body {
    lassign [plot plot_corners.tcl $scratch] code output diagnostics
    list $code [string match {usage: plot_corners.tcl SP_DIR OUT.png RUN*} $diagnostics]
} -result {2 1}

# ----------------------------------------------------------------------------
# plot_p1db.tcl
# ----------------------------------------------------------------------------

# Hard limiter of gain (V/V, into the load over the open-circuit source's
# half) clipping at clip volts, and its input P1dB: the fundamental is 1 dB
# down where (2 / pi) (asin r + r sqrt(1 - r^2)) is 10^(-1/20).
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

# Level files p1db_NN.dat of a limiter, records of span seconds at 4 GHz:
# one level far below compression, then 0.5 dB steps through it
proc write_limiter_levels {dir span gain clip} {
    set step 12.5e-12
    set count [expr {round($span / $step)}]
    set levels {-40}
    for {set level -30.0} {$level <= -18.0} {set level [expr {$level + 0.5}]} {
        lappend levels $level
    }
    set index 0
    foreach level $levels {
        set vs [expr {sqrt(400.0 * 1e-3 * pow(10, $level / 10.0))}]
        set rows {}
        for {set sample 0} {$sample <= $count} {incr sample} {
            set time [expr {($sample + $count) * $step}]
            set source [expr {$vs * sin(2 * $::pi * 4e9 * $time)}]
            set out [expr {max(-$clip, min($clip, $gain * $source / 2))}]
            lappend rows [list $time $source $out]
        }
        write_table [file join $dir [format p1db_%02d.dat $index]] {time v(vs) v(rfout)} $rows
        incr index
    }
    cells_spice $dir extracted
}

# Settled records of one 50 ns window, and 4 ns bursts
proc write_p1db_run {dir} {
    file delete -force $dir
    write_limiter_levels [file join $dir spec p1db_settled tt] 50e-9 10.0 0.2
    write_limiter_levels [file join $dir spec p1db_settled ss_cold] 50e-9 12.0 0.15
    write_limiter_levels [file join $dir spec p1db tt] 4e-9 10.0 0.19
    write_limiter_levels [file join $dir spec p1db ss_cold] 4e-9 12.0 0.16
}

set p1db_run [file join $scratch p1db]
write_p1db_run $p1db_run

test plot-p1db-table {the table holds each sweep's P1dB and gain} -body {
    set csv [file join $scratch p1db.csv]
    set png [file join $scratch p1db.png]
    file delete $csv $png
    lassign [plot plot_p1db.tcl $p1db_run $png $csv "signoff sim X"] code output diagnostics
    set lines [split [string trim [read_text $csv]] \n]
    set checks {}
    foreach line [lrange $lines 2 end] {gain clip} {10.0 0.2 10.0 0.19 12.0 0.15 12.0 0.16} {
        lassign [split $line ,] corner sweep bench p1db small netlist
        lappend checks [list $corner $sweep $bench $netlist \
            [expr {abs($p1db - [limiter_p1db_dbm $gain $clip]) <= 0.05}] \
            [expr {abs($small - 20 * log10($gain)) <= 0.01}]]
    }
    list $code $diagnostics [lindex $lines 0] [lindex $lines 1] $checks [is_png $png]
} -result {0 {} {# generated by tcl/plot_p1db.tcl (make p1db-settled) from: signoff sim X}\
    corner,sweep,bench,p1db_in_dbm,gain_small_db,netlist\
    {{tt settled p1db_settled {extracted stages} 1 1} {tt burst p1db {extracted stages} 1 1}\
     {ss_cold settled p1db_settled {extracted stages} 1 1} {ss_cold burst p1db {extracted stages} 1 1}} 1}

test plot-p1db-missing {a missing burst run fails and writes no table} -body {
    set dir [file join $scratch p1db_missing]
    file delete -force $dir
    file copy $p1db_run $dir
    file delete -force [file join $dir spec p1db ss_cold]
    set csv [file join $scratch missing.csv]
    file delete $csv
    lassign [plot plot_p1db.tcl $dir [file join $scratch missing.png] $csv run] code output diagnostics
    list $code [string match {*p1db/ss_cold/cells.spice: no such file} $diagnostics] [file exists $csv]
} -result {1 1 0}

test plot-p1db-garbled {a garbled settled record fails} -body {
    set dir [file join $scratch p1db_garbled]
    file delete -force $dir
    file copy $p1db_run $dir
    set path [file join $dir spec p1db_settled tt p1db_03.dat]
    set lines [split [read_text $path] \n]
    write_text $path [join [lreplace $lines 2 2 " 1.0e-07 0.01 garbled"] \n]
    lassign [plot plot_p1db.tcl $dir [file join $scratch garbled.png] [file join $scratch garbled.csv] run] \
        code output diagnostics
    list $code [string match {*p1db_03.dat:*is not a finite number} $diagnostics]
} -result {1 1}

test plot-p1db-usage {too few arguments give the usage} -body {
    lassign [plot plot_p1db.tcl $scratch x.png] code output diagnostics
    list $code [string match {usage: plot_p1db.tcl RUN_DIR OUT.png OUT.csv RUN*} $diagnostics]
} -result {2 1}

cleanupTests
