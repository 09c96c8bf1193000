# ============================================================================
# pkgIndex.tcl        package index of the emmlna Tcl library
# ============================================================================

package ifneeded emmlna::measure 1.0 [list source [file join $dir emmlna_measure.tcl]]
package ifneeded emmlna::plot    1.0 [list source [file join $dir emmlna_plot.tcl]]
package ifneeded emmlna::model   1.0 [list source [file join $dir emmlna_model.tcl]]
package ifneeded emmlna::bench   1.0 [list source [file join $dir emmlna_bench.tcl]]
package ifneeded emmlna::gates   1.0 [list source [file join $dir emmlna_gates.tcl]]
