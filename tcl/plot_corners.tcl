# ============================================================================
# plot_corners.tcl    S-parameters and noise figure over the corners
# ============================================================================
# Usage: tclsh tcl/plot_corners.tcl SP_DIR OUT.png RUN [CORNERS]
# SP_DIR holds one folder a corner, each with the sp bench's sp.dat and
# noise.dat. RUN names the command that made them, for the title.

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
package require emmlna::plot
namespace import emmlna::measure::* emmlna::plot::*

lassign $argv dir png run corners
if {$run eq "" || [llength $argv] > 4} {
    puts stderr "usage: [file tail [info script]] SP_DIR OUT.png RUN \[CORNERS\]"
    exit 2
}
if {$corners eq ""} {
    set corners {tt ss_hot ss_cold ff_cold ff_hot}
}

# limits of the specification, drawn over the band
set band_low  3.1
set band_high 5.0
set limits {
    s11 -7
    s21 10
    s22 -8
    nf   5
}

# ----------------------------------------------------------------------------
# Curves of every corner, as gnuplot data blocks
# ----------------------------------------------------------------------------
read_inputs [info script] {
    set netlists {}
    set sp_block {}
    set nf_block {}
    foreach corner $corners {
        set corner_dir [file join $dir $corner]
        lappend netlists [netlist_label $corner_dir]

        set sp [read_table [file join $corner_dir sp.dat]]
        set freqs [vector $sp frequency real]
        set s11 [db20_list [cabs_list [vector $sp S_1_1 complex]]]
        set s21 [db20_list [cabs_list [vector $sp S_2_1 complex]]]
        set s22 [db20_list [cabs_list [vector $sp S_2_2 complex]]]
        lappend sp_block "# $corner: frequency_ghz s11_db s21_db s22_db"
        foreach f $freqs a $s11 b $s21 c $s22 {
            lappend sp_block [format "%.4f %.4f %.4f %.4f" [expr {$f / 1e9}] $a $b $c]
        }
        lappend sp_block "" ""

        set noise [read_noise [file join $corner_dir noise.dat]]
        lappend nf_block "# $corner: frequency_ghz nf_db"
        foreach f [vector $noise frequency real] n [noise_figure_curve $noise 50] {
            lappend nf_block [format "%.4f %.4f" [expr {$f / 1e9}] $n]
        }
        lappend nf_block "" ""
    }

    # one title for the whole figure, so every corner must share the netlist
    set netlist [lindex $netlists 0]
    if {[llength [lsort -unique $netlists]] != 1} {
        error "corners ran on different netlists: [join $netlists {, }]"
    }
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
set plots {}
foreach {column name} {2 S11 3 S21 4 S22} {
    set lines {}
    set index 0
    foreach corner $corners {
        lappend lines "\$sp index $index using 1:$column with lines lw 1.25 lc $index title \"$corner\""
        incr index
    }
    set limit [dict get $limits [string tolower $name]]
    lappend plots [format {
set title "%s"
set xrange [0.1:15]
set autoscale y
set arrow 1 from %s, %s to %s, %s nohead lw 2.5 lc rgb "#cc0000" front
%s
plot %s} $name $band_low $limit $band_high $limit \
        [expr {$name eq "S11" ? "set key bottom right" : "unset key"}] \
        [join $lines ", \\\n     "]]
}

set lines {}
set index 0
foreach corner $corners {
    lappend lines "\$nf index $index using 1:2 with lines lw 1.25 lc $index title \"$corner\""
    incr index
}
set limit [dict get $limits nf]
lappend plots [format {
set title "NF"
set xrange [3:5.1]
set yrange [0:6]
set arrow 1 from %s, %s to %s, %s nohead lw 2.5 lc rgb "#cc0000" front
set key bottom right
unset object 1
plot %s} $band_low $limit $band_high $limit [join $lines ", \\\n     "]]

set template {
$sp << EOD
@SP@
EOD
$nf << EOD
@NF@
EOD
set terminal pngcairo noenhanced size 800,580 font ",9"
set output "@PNG@"
set multiplot layout 2,2 title "emmlna, sp bench at @COUNT@ corners, @RUN@, @NETLIST@\nRed: the specification's limit over 3.1 to 5 GHz (grey)" font ",10"
set grid lt 1 lc rgb "#dddddd"
set key samplen 2 spacing 0.9
set xlabel "frequency (GHz)"
set ylabel "dB"
set object 1 rect from @LOW@, graph 0 to @HIGH@, graph 1 behind fc rgb "#eeeeee" fs solid noborder
@PLOTS@
unset multiplot
}
run_gnuplot [info script] $template [list \
    @SP@ [join $sp_block \n] @NF@ [join $nf_block \n] @PNG@ $png \
    @COUNT@ [llength $corners] @RUN@ $run @NETLIST@ $netlist @LOW@ $band_low @HIGH@ $band_high \
    @PLOTS@ [join $plots \n]]
puts "wrote $png"
