# ============================================================================
# kit.test            kit resistor noise that the NF depends on
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests kit]
file delete -force $scratch
file mkdir $scratch

# res_high_po must make 4kTR of noise across its terminals. Its model has a
# head and a body resistor and a parasitic capacitance to the body terminal,
# which is small at 4 GHz for this size. A missing ngspice or kit fails.
test res-high-po-4ktr {res_high_po noise equals 4kTR within 2%} -body {
    set here [pwd]
    cd $scratch
    try {
        set channel [open .spiceinit w]
        puts $channel "set ngbehavior=hsa"
        close $channel
        exec ngspice -b [file join $root tests cases res_high_po_noise.cir] > ngspice.log 2>@1
        set channel [open resistor.txt]
        lassign [read $channel] resistance kelvin density
        close $channel
    } finally {
        cd $here
    }
    set expected [expr {sqrt(4 * 1.380649e-23 * $kelvin * $resistance)}]
    list [expr {$resistance > 500 && $resistance < 700}] \
         [expr {abs($density / $expected - 1) < 0.02}]
} -result {1 1}

cleanupTests
