# ============================================================================
# emmlna_plot.tcl     command line and gnuplot pipe of the plot scripts
# ============================================================================

package require Tcl 8.6
package provide emmlna::plot 1.0

namespace eval emmlna::plot {
    namespace export plot_arguments read_inputs run_gnuplot netlist_label
}

# RUN_DIR OUT.png CORNER, or a usage message and exit 2
proc emmlna::plot::plot_arguments {script arguments} {
    lassign $arguments dir png corner
    if {$corner eq ""} {
        puts stderr "usage: [file tail $script] RUN_DIR OUT.png CORNER"
        exit 2
    }
    return [list $dir $png $corner]
}

# Runs the body that reads a run's tables in the caller. A missing or
# garbled table ends the script with exit 1.
proc emmlna::plot::read_inputs {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
}

# Draws a gnuplot script with its @KEY@ fields filled in. A gnuplot error
# ends the script with exit 1.
proc emmlna::plot::run_gnuplot {script template fields} {
    file mkdir [file dirname [dict get $fields @PNG@]]
    set channel [open "|gnuplot" w]
    puts $channel [string map $fields $template]
    if {[catch {close $channel} message]} {
        puts stderr "[file tail $script]: gnuplot: $message"
        exit 1
    }
}

# "extracted stages" where signoff marked a cell of the run as extracted,
# otherwise "schematic"; a run folder without its cells.spice fails
proc emmlna::plot::netlist_label {dir} {
    set path [file join $dir cells.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* \S+, extracted by } $text]} {
        return "extracted stages"
    }
    return "schematic"
}
