# ============================================================================
# emmlna_bench.tcl    decks and ngspice runs for command benches
# ============================================================================

package require Tcl 8.6
package require emmlna::measure
package provide emmlna::bench 1.0

namespace eval emmlna::bench {
    namespace export read_file write_file project_levels standalone_deck run_ngspice
    namespace import ::emmlna::measure::fail

    # levels above the cells that signoff hands over
    variable levels {emmlna_coil emmlna_core emmlna}
}

proc emmlna::bench::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc emmlna::bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The top cell and core, without their .include lines: the cells come from
# signoff's netlist.
proc emmlna::bench::project_levels {root} {
    variable levels
    set text ""
    foreach name $levels {
        foreach line [split [read_file [file join $root spice $name.spice]] \n] {
            if {![regexp -nocase {^\s*\.include} $line]} {
                append text $line \n
            }
        }
    }
    return $text
}

# A plain bench deck made whole for a command bench: its include of the top
# cell gives way to the header, the cells and the levels above them, {vdd}
# takes the corner's supply, and $ROOT in its other includes the project's
# root.
proc emmlna::bench::standalone_deck {root deck header netlist vdd} {
    set lines [split [read_file $deck] \n]
    set body [list [lindex $lines 0] ".include $header" ".include $netlist" [project_levels $root]]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/spice/emmlna\.spice\s*$} $line]} {
            incr found
            continue
        }
        lappend body [string map [list "{vdd}" $vdd {$ROOT} $root] $line]
    }
    if {$found != 1} {
        fail "$deck includes \$ROOT/spice/emmlna.spice $found times, not once"
    }
    return [join $body \n]
}

# One ngspice run in dir, with the kit's HSPICE compatibility as in every
# deck; an error line in the log fails it too.
proc emmlna::bench::run_ngspice {dir deck log} {
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "ngspice failed on $deck ($message), see [file join $dir $log]"
    }
    foreach line [split [read_file [file join $dir $log]] \n] {
        if {[regexp -nocase {error|singular|failed} $line]} {
            fail "ngspice: $line (see [file join $dir $log])"
        }
    }
}
