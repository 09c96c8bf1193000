# ============================================================================
# plot_sp.tcl         S-parameter and noise figure curves of one sp run
# ============================================================================
# Usage: tclsh tcl/plot_sp.tcl RUN_DIR OUT.png CORNER
# Writes RUN_DIR/curves.dat and draws it with gnuplot.

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
package require emmlna::plot
namespace import emmlna::measure::* emmlna::plot::*

lassign [plot_arguments [info script] $argv] dir png corner

read_inputs [info script] {
    set netlist [netlist_label $dir]
    set sp [read_table [file join $dir sp.dat]]
    set freqs [vector $sp frequency real]
    set s11 [db20_list [cabs_list [vector $sp S_1_1 complex]]]
    set s21 [db20_list [cabs_list [vector $sp S_2_1 complex]]]
    set s22 [db20_list [cabs_list [vector $sp S_2_2 complex]]]
    set noise [read_noise [file join $dir noise.dat]]
    set noise_freqs [vector $noise frequency real]
    set nf [noise_figure_curve $noise 50]
}

# curve table
set curves [file join $dir curves.dat]
set channel [open $curves w]
puts $channel "# frequency_ghz s11_db s21_db s22_db"
foreach f $freqs a $s11 b $s21 c $s22 {
    puts $channel [format "%.4f %.4f %.4f %.4f" [expr {$f / 1e9}] $a $b $c]
}
puts $channel "\n"
puts $channel "# frequency_ghz nf_db"
foreach f $noise_freqs n $nf {
    puts $channel [format "%.4f %.4f" [expr {$f / 1e9}] $n]
}
close $channel

# plot
set template {
set terminal pngcairo size 800,560 font ",10"
set output "@PNG@"
set multiplot layout 2,1 title "emmlna, sp bench, corner @CORNER@, @NETLIST@"
set grid
set xrange [0:15]
set xlabel "frequency (GHz)"
set ylabel "dB"
set object 1 rect from 3.1, graph 0 to 5, graph 1 fc rgb "#eeeeee" behind
plot "@DAT@" index 0 using 1:3 with lines lw 2 title "S21", \
     "" index 0 using 1:2 with lines lw 2 title "S11", \
     "" index 0 using 1:4 with lines lw 2 title "S22", \
     10 with lines dt 2 lc rgb "gray" notitle, \
     -7 with lines dt 2 lc rgb "gray" notitle
set xrange [3:5.1]
set yrange [0:6]
set ylabel "NF (dB)"
unset object 1
plot "@DAT@" index 1 using 1:2 with linespoints lw 2 title "NF", \
     5 with lines dt 2 lc rgb "gray" title "limit"
unset multiplot
}
run_gnuplot [info script] $template [list @PNG@ $png @DAT@ $curves @CORNER@ $corner @NETLIST@ $netlist]
puts "wrote $curves and $png"
