# ============================================================================
# plot_pulse.tcl      monocycle in and out of one pulse run
# ============================================================================
# Usage: tclsh tcl/plot_pulse.tcl RUN_DIR OUT.png CORNER
# Draws the source's open-circuit voltage over two and the output.

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
package require emmlna::plot
namespace import emmlna::measure::* emmlna::plot::*

lassign [plot_arguments [info script] $argv] dir png corner

read_inputs [info script] {
    set netlist [netlist_label $dir]
    set table [read_table [file join $dir pulse.dat]]
    set times [vector $table time real]
    set source [vector $table v(vs) real]
    set output [vector $table v(rfout) real]
}

# incident wave (half the open-circuit voltage) and output, in mV
set curves [file join $dir pulse_curves.dat]
set channel [open $curves w]
puts $channel "# time_ns incident_mv output_mv"
foreach t $times a $source b $output {
    puts $channel [format "%.5f %.4f %.4f" [expr {$t * 1e9}] [expr {$a * 500}] [expr {$b * 1e3}]]
}
close $channel

set template {
set terminal pngcairo size 800,360 font ",10"
set output "@PNG@"
set title "emmlna, pulse bench, corner @CORNER@, @NETLIST@"
set grid
set xlabel "time (ns)"
set ylabel "mV"
set xrange [0:1.5]
plot "@DAT@" using 1:2 with lines lw 2 title "incident wave into 50 ohm", \
     "" using 1:3 with lines lw 2 title "output into 50 ohm"
}
run_gnuplot [info script] $template [list @PNG@ $png @DAT@ $curves @CORNER@ $corner @NETLIST@ $netlist]
puts "wrote $curves and $png"
