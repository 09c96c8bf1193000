# ============================================================================
# post_sp.tcl         S-parameter, stability and noise figures
# ============================================================================

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
namespace import emmlna::measure::*

run_post [info script] {
    set options [parse_options $argv [sp_defaults]]
    print_figures [sp_figures [run_dir] $options]
}
