# ============================================================================
# model.tcl           real-number model fitted and run against transistors
# ============================================================================
# A command bench: at each corner it simulates the transistors with the
# cells that signoff hands over, fits the model's parameters from those runs,
# and runs the model in Icarus on the same corner's parameters.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
package require emmlna::bench
package require emmlna::model
namespace import emmlna::measure::* emmlna::bench::* emmlna::model::*

set sp_deck {emmlna model bench: S21 and noise of the transistors
.include @HEADER@
.include @NETLIST@
@LEVELS@
.include @REFERENCE@
Vdd    vdd    0      @VDD@
XIREF   iref   vdd    bench_iref
XIREFN  irefn  vdd    bench_iref

* two-port copy, 50 ohm ports
Vp1    rfin   0      dc 0 ac 1 portnum 1 z0 50
Vp2    rfout  0      dc 0 ac 0 portnum 2 z0 50
XDUT   rfin   rfout  iref   vdd 0  emmlna

* noise copy: 50 ohm source at 290 K, noiseless 50 ohm load
Vsn    vsn    0      dc 0 ac 1
Rsrc   vsn    rfinn  50
Rload  rfoutn 0      50 noisy=0
XDUTN  rfinn  rfoutn irefn  vdd 0  emmlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* ngspice's temp= instance parameter does not give 290 K of noise, so the
* source is moved to 290 K by dtemp from its own operating temperature.
let dtsrc = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&dtsrc

* noise first: each sp analysis after it would take the next noise plot name
noise v(rfoutn) vsn lin 3 3.9e9 4.1e9
setplot noise1
wrdata model_noise.dat inoise_spectrum onoise_spectrum

sp dec 20 1e7 2e10
wrdata model_band.dat S_2_1
sp lin 3 3.9e9 4.1e9
wrdata model_centre.dat S_2_1

.endc
.end
}

proc s21_db_table {path} {
    set table [read_table $path]
    require_vectors $table 2
    set freqs [vector_at $table 0]
    return [list $freqs [db20_list [cabs_list [vector $table S_2_1 complex]]]]
}

# Figures and compression curve printed by the model testbench
proc read_icarus_log {path} {
    set text [read_file $path]
    set figures [log_figures $text]
    foreach name {model_s21_db peak_error_db model_nf_db} {
        log_figure $figures $name
    }
    set levels {}
    set gains {}
    foreach line [split $text \n] {
        if {[regexp {^curve\s} $line]} {
            if {![regexp {^curve\s+(\S+)\s+(\S+)$} $line -> level gain]
                    || ![is_number $level] || ![is_number $gain]} {
                fail "$path: garbled curve line '$line'"
            }
            lappend levels $level
            lappend gains $gain
        }
    }
    dict set figures model_p1db_dbm [fit_compression $levels $gains]
    return $figures
}

run_post [info script] {
    set dir [env_value SIGNOFF_DIR]
    set corner [env_value SIGNOFF_CORNER]
    set header [env_value SIGNOFF_HEADER]
    set netlist [env_value SIGNOFF_NETLIST]
    set vdd [env_number SIGNOFF_VDD]

    # ------------------------------------------------------------------------
    # Transistor runs
    # ------------------------------------------------------------------------
    write_file [file join $dir model_sp.sp] [string map [list @HEADER@ $header @NETLIST@ $netlist \
        @LEVELS@ [project_levels $root] @REFERENCE@ [file join $root bench reference.spice] \
        @VDD@ $vdd] $sp_deck]
    run_ngspice $dir model_sp.sp model_sp.log

    write_file [file join $dir model_p1db.sp] \
        [standalone_deck $root [file join $root bench p1db.spice] $header $netlist $vdd]
    run_ngspice $dir model_p1db.sp model_p1db.log

    # ------------------------------------------------------------------------
    # Fit
    # ------------------------------------------------------------------------
    lassign [s21_db_table [file join $dir model_band.dat]] freqs s21_db
    set params [fit_band $freqs $s21_db]
    lassign [s21_db_table [file join $dir model_centre.dat]] freqs s21_db
    set transistor_s21 [interpolate $freqs $s21_db 4e9]
    dict set params nf_db [fit_noise [read_noise [file join $dir model_noise.dat]] 50.0]
    lassign [p1db_levels $dir 4e9 2e-9 50.0] input_dbm gain_db
    dict set params p1db_dbm [fit_compression $input_dbm $gain_db]

    write_file [file join $dir emmlna_params.svh] [params_header [dict create $corner $params] \
        $corner "bench/model.tcl" "the transistor runs at $corner in this folder"]

    # ------------------------------------------------------------------------
    # Model in Icarus
    # ------------------------------------------------------------------------
    set image [file join $dir emmlna_tb.vvp]
    set log [file join $dir icarus.log]
    # the corner's own header comes first, ahead of the committed one
    if {[catch {exec iverilog -g2012 -I $dir -I [file join $root model] -o $image \
                    [file join $root model emmlna.sv] [file join $root model emmlna_tb.sv] 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +pulse +compression +noise > $log 2>@1} message]} {
        fail "vvp failed ($message), see $log"
    }
    set model [read_icarus_log $log]

    print_figures [dict create \
        s21_error_db         [expr {[dict get $model model_s21_db] - $transistor_s21}] \
        model_s21_db         [dict get $model model_s21_db] \
        transistor_s21_db    $transistor_s21 \
        gain_db              [dict get $params gain_db] \
        f_low_mhz            [expr {[dict get $params f_low] / 1e6}] \
        f_high_ghz           [expr {[dict get $params f_high] / 1e9}] \
        q_high               [dict get $params q_high] \
        nf_db                [dict get $params nf_db] \
        p1db_dbm             [dict get $params p1db_dbm] \
        fit_rms_db           [dict get $params rms_db] \
        model_nf_db          [dict get $model model_nf_db] \
        transistor_nf_db     [dict get $params nf_db] \
        model_p1db_dbm       [dict get $model model_p1db_dbm] \
        transistor_p1db_dbm  [dict get $params p1db_dbm] \
        model_pulse_error_db [dict get $model peak_error_db] \
    ]
}
