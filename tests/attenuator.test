# ============================================================================
# attenuator.test     noise figure of pi attenuators in ngspice
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require emmlna::measure
namespace import emmlna::measure::*

set deck [file join $root tests cases pi_attenuator.cir]
set scratch [file join $root build tests attenuator]
file delete -force $scratch
file mkdir $scratch

# Runs the deck in its own folder and returns the noise table. A missing
# ngspice or a failed run raises an error, so the test fails.
proc simulate {loss_db hold_attenuator} {
    set dir [file join $::scratch loss${loss_db}_hold$hold_attenuator]
    file mkdir $dir
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b -D loss_db=$loss_db -D hold_attenuator=$hold_attenuator \
            $::deck > ngspice.log 2>@1
    } finally {
        cd $here
    }
    return [read_noise [file join $dir noise.dat]]
}

proc band_nf {table} {
    set freqs [vector $table frequency real]
    set nf [noise_figure_curve $table 50]
    return [list [lindex [band_min $freqs $nf 3.1e9 5e9] 0] \
                 [lindex [band_max $freqs $nf 3.1e9 5e9] 0]]
}

# ----------------------------------------------------------------------------
# Everything at 290 K
# ----------------------------------------------------------------------------

# The deck runs at 85 C and moves every resistor to 290 K, so the NF equals
# the loss only if the forced temperatures hold. A source left at 85 C would
# read about 0.5 dB high at 3 dB.
foreach loss {3 10} {
    test nf-equals-loss-$loss "NF of a $loss dB attenuator equals its loss" -body {
        set result {}
        foreach value [band_nf [simulate $loss 1]] {
            lappend result [expr {abs($value - $loss) <= 0.05}]
        }
        set result
    } -result {1 1}
}

# ----------------------------------------------------------------------------
# Attenuator at 85 C, source at 290 K
# ----------------------------------------------------------------------------

# F = 1 + (L - 1) T / 290 K with the attenuator at T = 358.15 K
foreach loss {3 10} {
    test nf-hot-attenuator-$loss "NF of a $loss dB attenuator at 85 C" -body {
        set linear [expr {pow(10.0, $loss / 10.0)}]
        set expected [expr {10 * log10(1 + ($linear - 1) * 358.15 / 290.0)}]
        set result {}
        foreach value [band_nf [simulate $loss 0]] {
            lappend result [expr {abs($value - $expected) <= 0.05}]
        }
        set result
    } -result {1 1}
}

# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

# With every resistor at 290 K the source carries 1 / F of the output noise.
test shares-source {the source share is 100 / L percent} -body {
    set shares [noise_shares [simulate 3 1] 5e9]
    list [lsort [dict keys $shares]] \
        [format %.2f [dict get $shares rsrc]] \
        [format %.2f [expr {100.0 / pow(10.0, 0.3)}]]
} -result {{rsrc xatt_r1 xatt_r2 xatt_r3} 50.12 50.12}

cleanupTests
