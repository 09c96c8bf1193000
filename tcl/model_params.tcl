# ============================================================================
# model_params.tcl    fitted parameter sets into one generated header
# ============================================================================
# Usage: tclsh tcl/model_params.tcl OUT.svh DEFAULT_CORNER RUN_DIR...
# Each RUN_DIR is a model bench run of one corner, holding the
# emmlna_params.svh that the bench wrote from its own transistor runs.

set library [file dirname [file normalize [info script]]]
lappend auto_path $library
package require emmlna::measure
package require emmlna::bench
package require emmlna::model
namespace import emmlna::measure::* emmlna::bench::* emmlna::model::*

run_post [info script] {
    if {[llength $argv] < 3} {
        fail "usage: tclsh tcl/model_params.tcl OUT.svh DEFAULT_CORNER RUN_DIR..."
    }
    set argv [lassign $argv out default]

    set sets [dict create]
    foreach dir $argv {
        set found [read_params_header [read_file [file join $dir emmlna_params.svh]]]
        dict for {corner params} $found {
            if {[dict exists $sets $corner]} {
                fail "two runs fit corner $corner"
            }
            dict set sets $corner $params
        }
    }
    write_file $out [params_header $sets $default "make model (tcl/model_params.tcl)" \
        "the model bench, signoff sim signoff/emmlna.toml model, at each locked corner"]
    puts "wrote $out: [join [dict keys $sets] {, }]; EMMLNA_PARAMS is $default"
}
