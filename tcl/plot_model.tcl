# ============================================================================
# plot_model.tcl      model S21 over the transistors' at one corner
# ============================================================================
# Usage: tclsh tcl/plot_model.tcl RUN_DIR OUT.png CORNER
# RUN_DIR is a model bench run; its sweep.log holds the model's own S21 from
# the testbench's +sweep run in Icarus.

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
package require emmlna::bench
package require emmlna::model
package require emmlna::plot
namespace import emmlna::measure::* emmlna::bench::* emmlna::model::* emmlna::plot::*

lassign [plot_arguments [info script] $argv] dir png corner

read_inputs [info script] {
    set netlist [netlist_label $dir]
    set band [read_table [file join $dir model_band.dat]]
    set freqs [vector $band frequency real]
    set s21 [db20_list [cabs_list [vector $band S_2_1 complex]]]
    set params [dict get [read_params_header [read_file [file join $dir emmlna_params.svh]]] $corner]

    set sweep {}
    foreach line [split [read_file [file join $dir sweep.log]] \n] {
        if {[regexp {^sweep\s+(\S+)\s+(\S+)$} $line -> freq value]} {
            if {![is_number $freq] || ![is_number $value]} {
                fail "sweep.log: garbled line '$line'"
            }
            lappend sweep $freq $value
        }
    }
    if {[llength $sweep] == 0} {
        fail "sweep.log holds no sweep lines"
    }
}

# curve table: transistors and the fitted equations, then the Icarus points
set curves [file join $dir model_curves.dat]
set channel [open $curves w]
puts $channel "# frequency_ghz transistor_s21_db model_equation_db"
foreach f $freqs value $s21 {
    puts $channel [format "%.5f %.4f %.4f" [expr {$f / 1e9}] $value [response_db $params $f]]
}
puts $channel "\n"
puts $channel "# frequency_ghz model_icarus_db"
foreach {f value} $sweep {
    puts $channel [format "%.5f %.4f" [expr {$f / 1e9}] $value]
}
close $channel

set template {
set terminal pngcairo size 800,420 font ",10"
set output "@PNG@"
set title "emmlna S21, model bench at @CORNER@: transistors (@NETLIST@) and model"
set grid
set logscale x
set xrange [0.01:20]
set yrange [-10:25]
set xlabel "frequency (GHz)"
set ylabel "S21 (dB)"
set key bottom center
set object 1 rect from 3.1, graph 0 to 5, graph 1 fc rgb "#eeeeee" behind
plot "@DAT@" index 0 using 1:2 with lines lw 2 title "transistors", \
     "" index 0 using 1:3 with lines lw 2 dt 2 title "model equations, fitted", \
     "" index 1 using 1:2 with points pt 7 ps 1.2 title "model in Icarus"
}
run_gnuplot [info script] $template [list @PNG@ $png @DAT@ $curves @CORNER@ $corner @NETLIST@ $netlist]
puts "wrote $curves and $png"
