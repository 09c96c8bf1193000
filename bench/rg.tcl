# ============================================================================
# rg.tcl              sp bench with the drawn gates' resistance
# ============================================================================
# A command bench: signoff runs it at each corner with the cells it hands
# over in $SIGNOFF_NETLIST, the drawn stages extracted. The kit's MOS models
# carry no gate resistance and the extraction is capacitance only, so this
# script puts each device's gate resistance (its fingers' poly, and for a
# barred gate its necks, bars, contacts and metal) in series with every MOS
# gate of that netlist and runs the sp bench's own deck on it.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
package require emmlna::bench
package require emmlna::gates
namespace import emmlna::measure::* emmlna::bench::* emmlna::gates::*

run_post [info script] {
    set dir [env_value SIGNOFF_DIR]
    set header [env_value SIGNOFF_HEADER]
    set netlist [read_file [env_value SIGNOFF_NETLIST]]
    set vdd [env_number SIGNOFF_VDD]

    lassign [add_gate_resistors $netlist] cells resistors
    write_file [file join $dir cells_rg.spice] $cells

    # gate resistance of each gate net, its instances in parallel, and the
    # terms of each barred gate
    set report [list [format "%-16s %-12s %10s %9s" cell gate ohms instances]]
    foreach entry [gate_summary $resistors] {
        lappend report [format "%-16s %-12s %10.4f %9d" {*}$entry]
    }
    lappend report "" {*}[barred_report]
    write_file [file join $dir gates.txt] "[join $report \n]\n"

    set deck [standalone_deck $root [file join $root bench sp.spice] $header cells_rg.spice $vdd]
    write_file [file join $dir rg.spice] $deck
    run_ngspice $dir rg.spice ngspice.log

    print_figures [sp_figures $dir [sp_defaults]]
}
