# ============================================================================
# loop.tcl            VB2 replica loop gain by Tian's double injection
# ============================================================================
# A command bench: signoff runs it at each corner with the cells it hands
# over in $SIGNOFF_NETLIST. The loop lies wholly inside emmlna_bias, so this
# script opens it in its own copy of that netlist, at the comparator's end of
# RSH, with a 0 V series source and a 0 A shunt source. Both are zero at DC,
# so the loop keeps its operating point.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
package require emmlna::bench
namespace import emmlna::measure::* emmlna::bench::*

# Opens the loop: RSH's COMP_OUT terminal moves to COMP_BRK, and the two
# injection sources go in just before the end of emmlna_bias.
proc open_loop {netlist} {
    set lines [split $netlist \n]
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+emmlna_bias\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            if {$found != 1} {
                fail "emmlna_bias holds $found lines 'XRSH COMP_OUT ...', not one"
            }
            lappend result "Vinj COMP_BRK COMP_OUT dc 0 ac 0" "Iinj VSS COMP_OUT dc 0 ac 0"
            set inside 0
        } elseif {$inside && [regexp -nocase {^(XRSH\s+)COMP_OUT(\s.*)$} $line -> head tail]} {
            set line "${head}COMP_BRK$tail"
            incr found
        }
        lappend result $line
    }
    if {$found == 0} {
        fail "$::env(SIGNOFF_NETLIST) holds no subcircuit emmlna_bias with XRSH on COMP_OUT"
    }
    return [join $result \n]
}

run_post [info script] {
    set dir [env_value SIGNOFF_DIR]
    set header [env_value SIGNOFF_HEADER]
    set netlist [read_file [env_value SIGNOFF_NETLIST]]
    set vdd [env_number SIGNOFF_VDD]

    write_file [file join $dir cells_open.spice] [open_loop $netlist]
    set fields [list @HEADER@ $header @VDD@ $vdd @LEVELS@ [project_levels $root] \
                     @REFERENCE@ [file join $root bench reference.spice]]
    write_file [file join $dir loop.sp] [string map $fields {emmlna loop bench: VB2 replica loop gain
.include @HEADER@
.include cells_open.spice
@LEVELS@
.include @REFERENCE@
Vdd    vdd    0      @VDD@
XIREF   iref   vdd    bench_iref
Rsrc   rfin   0      50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* voltage injection
alter v.xdut.xcore.xb.vinj acmag = 1
ac dec 20 1e3 1e10
let tv = -v(xdut.xcore.xb.comp_out) / v(xdut.xcore.xb.comp_brk)

* current injection
alter v.xdut.xcore.xb.vinj acmag = 0
alter i.xdut.xcore.xb.iinj acmag = 1
ac dec 20 1e3 1e10
let forward = -i(v.xdut.xcore.xb.vinj)
let ti = (1 - forward) / forward
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop.dat loop_gain
.endc
.end
}]

    run_ngspice $dir loop.sp ngspice.log

    set table [read_table [file join $dir loop.dat]]
    require_vectors $table 2
    set freqs [vector_at $table 0 real]
    set values [vector $table loop_gain complex]
    lassign [loop_margin $freqs $values] unity margin
    print_figures [dict create \
        phase_margin_deg  $margin \
        unity_gain_mhz    [expr {$unity / 1e6}] \
        dc_loop_gain_db   [db20 [cabs [lindex $values 0]]] \
    ]
}
