# ============================================================================
# crossings.tcl       crossing corners outside the locked set
# ============================================================================
# tclsh tcl/crossings.tcl configs DIR        one configuration and job list
# tclsh tcl/crossings.tcl table DIR OUT      doc table from the runs' logs

set library [file dirname [file normalize [info script]]]
set root [file dirname $library]

namespace eval crossings {
    variable processes {tt ss ff sf fs}
    variable passives  {low high}
    variable supplies  {1.62 1.98}
    variable temps     {0 85}
    variable benches   {sp p1db pulse}

    # locked corners that a crossing would repeat: process passives vdd temp
    variable locked {
        {ss low  1.62 85}
        {ss high 1.62 0}
        {ff low  1.98 0}
        {ff low  1.62 85}
    }
}

proc crossings::fail {message} {
    throw {EMMLNA CROSSINGS} $message
}

proc crossings::corner_name {process passive vdd temp} {
    return [format "x_%s_%s_%d_%d" $process $passive [expr {round($vdd * 100)}] $temp]
}

# Every crossing as {name process passives vdd temp}
proc crossings::corners {} {
    variable processes
    variable passives
    variable supplies
    variable temps
    variable locked
    set result {}
    foreach process $processes {
        foreach passive $passives {
            foreach vdd $supplies {
                foreach temp $temps {
                    if {[list $process $passive $vdd $temp] in [lmap corner $locked {list {*}$corner}]} {
                        continue
                    }
                    lappend result [list [corner_name $process $passive $vdd $temp] \
                                        $process $passive $vdd $temp]
                }
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Reading signoff sim's row lines
# ----------------------------------------------------------------------------

# One row line, as {row verdict value unit bounds}, where bounds holds
# "min X" and "max X" pairs. Any other line starting with "row " fails.
proc crossings::parse_row {line} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^row (\\S+), (met|missed) on the \[^:\]+: ($number) ?(\\S*) \\((\[^)\]*)\\) at (\\S+)\$"
    if {![regexp $pattern $line -> row verdict value unit limits corner]} {
        fail "unread row line: $line"
    }
    if {$unit eq "("} {
        set unit ""
    }
    set bounds {}
    foreach part [split $limits ,] {
        set part [string trim $part]
        if {[regexp "^at most ($number)\$" $part -> bound]} {
            lappend bounds max $bound
        } elseif {[regexp "^at least ($number)\$" $part -> bound]} {
            lappend bounds min $bound
        } else {
            fail "unread bound '$part' in: $line"
        }
    }
    return [list $row $verdict $value $unit $bounds $corner]
}

# Distance of a value inside its bounds; negative where it misses
proc crossings::margin {value bounds} {
    set margin Inf
    foreach {kind bound} $bounds {
        if {$kind eq "max"} {
            set margin [expr {min($margin, $bound - $value)}]
        } else {
            set margin [expr {min($margin, $value - $bound)}]
        }
    }
    return $margin
}

# Keeps the entry with the least margin for each row. Entries are
# {row verdict value unit bounds corner}.
proc crossings::worst {entries} {
    set worst [dict create]
    foreach entry $entries {
        lassign $entry row verdict value unit bounds corner
        set margin [margin $value $bounds]
        if {![dict exists $worst $row] || $margin < [dict get $worst $row margin]} {
            dict set worst $row [dict create verdict $verdict value $value unit $unit \
                bounds $bounds corner $corner margin $margin]
        }
    }
    return $worst
}

# Rows that signoff/pending holds as parts not built yet, which a run prints
# as not measured
proc crossings::not_built {pending} {
    set rows {}
    foreach line [split $pending \n] {
        if {[regexp {^emmlna:spec:(\S+)\s+not built yet} $line -> row]} {
            lappend rows $row
        }
    }
    return $rows
}

# Row lines of one log, the netlist note of its last line, and the rows not
# measured because their part is not built yet
proc crossings::read_log {path {not_built {}}} {
    if {![file isfile $path]} {
        fail "$path: no such log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set skipped {}
    set note ""
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), not measured:} $line -> row] && $row in $not_built} {
            lappend skipped $row
        } elseif {[string match "row *" $line]} {
            lappend rows [parse_row $line]
        }
    }
    regexp -line {^Not a sign-off\. ([^;]+);} $text -> note
    if {[llength $rows] == 0 || $note eq ""} {
        fail "$path: the run printed no row lines or no closing line"
    }
    return [list $rows $note $skipped]
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc crossings::write_configs {dir} {
    variable benches
    global root
    file mkdir $dir
    set channel [open [file join $root signoff emmlna.toml] r]
    set base [read $channel]
    close $channel

    set jobs {}
    foreach corner [corners] {
        lassign $corner name process passive vdd temp
        set config [file join $dir $name.toml]
        set channel [open $config w]
        puts $channel $base
        puts $channel "\n\[\[corner\]\]"
        puts $channel "name    = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd     = $vdd"
        puts $channel "temp    = $temp"
        puts $channel "res     = \"$passive\""
        puts $channel "cap     = \"$passive\""
        close $channel
        foreach bench $benches {
            lappend jobs "signoff sim $config $bench --corner $name --samples 0\
                          > [file join $dir $name.$bench.log] 2>&1"
        }
    }
    set channel [open [file join $dir jobs.txt] w]
    puts $channel [join $jobs \n]
    close $channel
}

proc crossings::write_table {dir out} {
    variable benches
    global root
    set channel [open [file join $root signoff pending] r]
    set not_built [not_built [read $channel]]
    close $channel

    set entries {}
    set notes {}
    set failed {}
    set skipped [dict create]
    set count 0
    foreach corner [corners] {
        set name [lindex $corner 0]
        incr count
        foreach bench $benches {
            set log [file join $dir $name.$bench.log]
            if {[catch {read_log $log $not_built} result]} {
                lappend failed "$name $bench: $result"
                continue
            }
            lassign $result rows note rows_skipped
            dict set notes $note 1
            foreach row $rows_skipped {
                dict set skipped $row 1
            }
            foreach row $rows {
                lappend entries $row
            }
        }
    }

    set binding {}
    set stretch {}
    foreach entry $entries {
        if {[string match *_stretch [lindex $entry 0]]} {
            lappend stretch $entry
        } else {
            lappend binding $entry
        }
    }
    set misses [lsearch -all -inline -index 1 $binding missed]

    set lines {}
    lappend lines ".. Generated by 'make crossings' (tcl/crossings.tcl) from signoff sim runs;"
    lappend lines "   do not edit. Run again after any change to the circuit or the layout."
    lappend lines ""
    lappend lines "Crossing corners"
    lappend lines "================"
    lappend lines ""
    lappend lines "The sp, p1db and pulse benches were run at $count crossings that no locked corner"
    lappend lines "covers: processes tt, ss, ff, sf and fs, with resistors and capacitors both low"
    lappend lines "and both high, at 1.62 and 1.98 V, at 0 and 85 C, with no mismatch samples."
    lappend lines "Each run used the netlists of signoff/emmlna.toml. The runs reported:"
    lappend lines ""
    foreach note [dict keys $notes] {
        lappend lines "- $note"
    }
    lappend lines ""
    lappend lines "The table gives each row's worst figure over the crossings and where it fell."
    lappend lines ""
    lappend lines [table_text [worst $binding]]
    lappend lines ""
    if {[llength $misses] == 0} {
        lappend lines "No crossing missed a binding row."
    } else {
        lappend lines "These crossings missed a binding row:"
        lappend lines ""
        foreach entry [lsort -index 5 $misses] {
            lassign $entry row verdict value unit bounds corner
            lappend lines "- $corner: $row [format %.4g $value] $unit"
        }
    }
    lappend lines ""
    lappend lines "Stretch rows, printed and gating nothing. signoff sim prints every row at"
    lappend lines "every crossing, also a row that the specification states at the typical"
    lappend lines "corner alone:"
    lappend lines ""
    lappend lines [table_text [worst $stretch]]
    if {[dict size $skipped] > 0} {
        lappend lines ""
        lappend lines "These rows were not measured, because signoff/pending holds their part as"
        lappend lines "not built yet: [join [lsort [dict keys $skipped]] {, }]."
    }
    if {[llength $failed] > 0} {
        lappend lines ""
        lappend lines "These runs gave no figure and count as failures:"
        lappend lines ""
        foreach item $failed {
            lappend lines "- $item"
        }
    }

    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    if {[llength $failed] > 0} {
        fail "[llength $failed] crossing runs gave no figure, listed in $out"
    }
}

proc crossings::table_text {worst} {
    set rows [list [list Row Limit "Worst figure" Crossing Met]]
    foreach row [lsort [dict keys $worst]] {
        dict with worst $row {}
        set limit {}
        foreach {kind bound} $bounds {
            lappend limit "[expr {$kind eq {max} ? {at most} : {at least}}] $bound"
        }
        lappend rows [list $row [join $limit ", "] [string trim "[format %.4g $value] $unit"] \
                          $corner [expr {$verdict eq "met" ? "yes" : "no"}]]
    }
    set widths {}
    foreach column {0 1 2 3 4} {
        set width 0
        foreach row $rows {
            set width [expr {max($width, [string length [lindex $row $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $rows index [lsearch -all $rows *] {
        lappend lines [string trimright [join [lmap value $row width $widths {format %-*s $width $value}] "  "]]
        if {$index == 0} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            configs { crossings::write_configs [lindex $argv 1] }
            table   { crossings::write_table [lindex $argv 1] [lindex $argv 2] }
            default { crossings::fail "usage: crossings.tcl configs DIR | table DIR OUT" }
        }
    } message]
    if {$status} {
        puts stderr "crossings.tcl: $message"
        exit 1
    }
}
