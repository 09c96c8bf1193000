# ============================================================================
# model_pulse.tcl     model monocycle peak against the pulse bench at tt
# ============================================================================
# Usage: tclsh tcl/model_pulse.tcl ICARUS.log VALUES.csv TOLERANCE_DB

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
package require emmlna::bench
package require emmlna::model
namespace import emmlna::measure::* emmlna::bench::* emmlna::model::*

run_post [info script] {
    lassign $argv log values tolerance
    if {![is_number $tolerance]} {
        fail "usage: tclsh tcl/model_pulse.tcl ICARUS.log VALUES.csv TOLERANCE_DB"
    }
    set model [log_figure [log_figures [read_file $log]] peak_error_db]
    set transistors [values_figure [read_file $values] pulse tt]
    set difference [expr {$model - $transistors}]
    puts [format "monocycle peak against S21 at 4 GHz, tt: model %.3f dB, transistors %.3f dB,\
                  difference %.3f dB (at most %s)" $model $transistors $difference $tolerance]
    if {abs($difference) > $tolerance} {
        fail "the model's monocycle peak differs from the pulse bench's by more than $tolerance dB"
    }
}
