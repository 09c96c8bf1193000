# ============================================================================
# datasheet.test      datasheet generator on made-up runs
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

# crossings.tcl, which the generator sources, sets a global root of its own
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl datasheet.tcl]
set root [file dirname $here]

set cases [file join $root tests cases datasheet]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_back {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Replaces text in a file of the copy; the text must be there
proc edit {path from to} {
    set text [read_back $path]
    if {[string first $from $text] < 0} {
        error "$path does not hold '$from'"
    }
    write_text $path [string map [list $from $to] $text]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    if {[dict get $options -errorcode] ne {EMMLNA DATASHEET}} {
        return "wrong error: $message"
    }
    return $message
}

# A fresh copy of the made-up project with its one picture, under build/
proc project {} {
    set copy [file join $::scratch project]
    file delete -force $copy
    file copy $::cases $copy
    write_text [file join $copy doc plots demo_curve.png] "placeholder"
    return $copy
}

proc generate {copy} {
    datasheet::generate [dict create root $copy runs runs]
}

# ----------------------------------------------------------------------------
# Least, typical and greatest
# ----------------------------------------------------------------------------

test spread-order {unequal figures give the same picks in both orders} -body {
    set entries {{tt 3.5} {ss_hot 4.75} {ff_cold 2.25}}
    set forward [datasheet::spread $entries]
    set backward [datasheet::spread [lreverse $entries]]
    list [dict get $forward least] [dict get $forward least_where] \
         [dict get $forward greatest] [dict get $forward greatest_where] [dict get $forward typical] \
         [expr {$forward eq $backward}]
} -result {2.25 ff_cold 4.75 ss_hot 3.5 1}

test spread-signs {negative figures: the least is the most negative} -body {
    set picked [datasheet::spread {{ss_hot -7.5} {tt -9.25} {ff_cold -8}}]
    list [dict get $picked least] [dict get $picked greatest] [dict get $picked typical]
} -result {-9.25 -7.5 -9.25}

test spread-samples {mismatch samples have no typical figure} -body {
    dict get [datasheet::spread {{{tt sample 1} 15.25} {{tt sample 2} 14.75}}] typical
} -result {}

test spread-garbled {a figure that is no number fails} -body {
    failure {datasheet::spread {{tt 3.5} {ss_hot nan}}}
} -result {figure at ss_hot is not a number ('nan')}

test spread-empty {no figures fail} -body {
    failure {datasheet::spread {}}
} -result {no figures to pick from}

test number-format {four digits, no exponent for areas} -body {
    list [datasheet::number 4.977667] [datasheet::number 17484.726] \
         [datasheet::number 2.304752e-07] [datasheet::number -23.18968]
} -result {4.978 17485 2.305e-07 -23.19}

# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

test values-read {figures by row, in file order} -body {
    set rows [datasheet::read_values [file join $cases runs demo spec values.csv]]
    list [dict get $rows power] [lindex [dict get $rows gain] 1]
} -result {{{tt 20.5 mW}} {ss_hot 12.25 dB}}

test values-garbled {a garbled number fails with its line} -body {
    set path [write_text [file join $scratch garbled.csv] \
        "row,where,value,unit,netlist\nnf,tt,3.5,dB,schematic\nnf,ss_hot,4.7.5,dB,schematic\n"]
    failure {datasheet::read_values $path}
} -match glob -result {*garbled.csv:3: row nf at ss_hot has no number ('4.7.5')}

test values-short-line {a line with a field missing fails} -body {
    set path [write_text [file join $scratch short.csv] \
        "row,where,value,unit,netlist\nnf,tt,3.5,schematic\n"]
    failure {datasheet::read_values $path}
} -match glob -result {*short.csv:2: 4 fields, the header has 5}

test values-header {another header fails} -body {
    set path [write_text [file join $scratch header.csv] "row,corner,value\nnf,tt,3.5\n"]
    failure {datasheet::read_values $path}
} -match glob -result {*header.csv: header is 'row,corner,value', not row,where,value,unit,netlist}

test values-row-missing {a row of the limits with no line in values.csv fails} -body {
    set copy [project]
    set path [file join $copy runs demo spec values.csv]
    write_text $path [join [lsearch -all -inline -not -glob [split [read_back $path] \n] power,*] \n]
    failure {generate $copy}
} -match glob -result {*values.csv: row power has no figure}

test values-corner-missing {a row without its figure at one corner fails} -body {
    set copy [project]
    edit [file join $copy runs demo spec values.csv] "nf,ss_hot,4.75,dB,schematic\n" ""
    failure {generate $copy}
} -match glob -result {*values.csv: row nf has no figure at ss_hot}

test values-sample-missing {a mismatch row short of samples fails} -body {
    set copy [project]
    edit [file join $copy runs demo spec values.csv] "gain_mismatch,tt sample 3,15.75,dB,schematic\n" ""
    failure {generate $copy}
} -match glob -result {*values.csv: row gain_mismatch has 2 samples, its row asks for 3}

test table-not-measured {a row that the sign-off could not measure fails} -body {
    set copy [project]
    edit [file join $copy runs demo spec table.md] \
        "| 3.5 | 5.25 | missed on the schematic |" "|  |  | not measured |"
    failure {generate $copy}
} -match glob -result {demo row nf in *table.md has no figure (status 'not measured')}

test table-not-built {a row of a part not built yet stands in pending with no figure} -body {
    set copy [project]
    edit [file join $copy runs demo spec table.md] \
        "| 3.5 | 5.25 | missed on the schematic |" "|  |  | not measured |"
    edit [file join $copy signoff pending] "made-up reason: the noise figure misses at ff_cold" \
        "not built yet: made-up reason"
    generate $copy
    set text [read_back [file join $copy doc datasheet.md]]
    list [string match "*| demo:spec:nf | not built yet: made-up reason *| none *|*" $text] \
         [string match "*| Noise figure, 3.1 to 5 GHz *" $text]
} -result {1 0}

test values-samples-corners {a mismatch row at two corners needs its samples at both} -body {
    set copy [project]
    set limits [file join $copy signoff demo.limits.toml]
    set digest [sha2::sha256 -hex -filename $limits]
    edit $limits "samples = 3" "samples = 3\ncorners = \[\"tt\", \"ff_cold\"\]"
    edit [file join $copy runs demo report.json] $digest [sha2::sha256 -hex -filename $limits]
    failure {generate $copy}
} -match glob -result {*values.csv: row gain_mismatch has 3 samples, its row asks for 6}

# ----------------------------------------------------------------------------
# Model bench and records
# ----------------------------------------------------------------------------

test model-log-read {the fourteen figures, other lines ignored} -body {
    set figures [datasheet::read_model_log [file join $cases runs demo spec model tt command.log]]
    list [dict size $figures] [dict get $figures gain_db] [dict get $figures f_low_mhz] \
         [dict get $figures s21_error_db] [dict exists $figures unity_gain_mhz]
} -result {14 11.25 150 0.25 0}

test model-log-missing-name {a log without one figure fails} -body {
    set text [read_back [file join $cases runs demo spec model tt command.log]]
    set path [write_text [file join $scratch no_q.log] [regsub -line {^q_high = .*$} $text {}]]
    failure {datasheet::read_model_log $path}
} -match glob -result {*no_q.log: no figure for q_high}

test model-log-garbled {a garbled figure fails with its line} -body {
    set text [read_back [file join $cases runs demo spec model tt command.log]]
    set path [write_text [file join $scratch garbled.log] [string map {"nf_db = 3.1" "nf_db = 3.1dB"} $text]]
    failure {datasheet::read_model_log $path}
} -match glob -result {*garbled.log:7: nf_db is not a number ('3.1dB')}

test model-log-absent {a corner whose model log is missing fails} -body {
    set copy [project]
    file delete [file join $copy runs demo spec model ss_hot command.log]
    failure {generate $copy}
} -match glob -result {*runs/demo/spec/model/ss_hot/command.log: no such file}

test records-read {records after the comment lines} -body {
    datasheet::read_records [file join $cases doc model_records.csv]
} -result {{peak_to_noise_db 21.5 dB {make model-records CORNER=tt}} {iip3_dbm -12.25 dBm {make model-records CORNER=ss_hot}}}

test records-garbled {a record with no number fails} -body {
    set path [write_text [file join $scratch records.csv] \
        "# comment\nrecord,value,unit,command\niip3_dbm,,dBm,make model-records\n"]
    failure {datasheet::read_records $path}
} -match glob -result {*records.csv:3: record iip3_dbm has no number ('')}

test records-header {records under another header fail} -body {
    set path [write_text [file join $scratch records_header.csv] "name,value\niip3_dbm,-12\n"]
    failure {datasheet::read_records $path}
} -match glob -result {*records_header.csv:1: header is 'name,value', not record,value,unit,command}

test records-absent {a missing records file fails} -body {
    set copy [project]
    file delete [file join $copy doc model_records.csv]
    failure {generate $copy}
} -match glob -result {*doc/model_records.csv: no such file}

# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

test toml-read {arrays over lines, inline tables, escapes and comments} -body {
    set path [write_text [file join $scratch read.toml] [join {
        {name = "a \"b\""   # comment}
        {[spice]}
        {options = 'reltol=1e-4'}
        {[[spec]]}
        {at = {temp = [0, 85], vdd = 1.8}}
        {corners = [}
        {    "tt",   # typical}
        {    "ss_hot",}
        {]}
        {stretch = true}
    } \n]]
    set result [datasheet::toml::read $path]
    list [dict get $result keys] [dict get $result tables] [dict get $result arrays]
} -result {{name {a "b"}} {spice {options reltol=1e-4}} {spec {{at {temp {0 85} vdd 1.8} corners {tt ss_hot} stretch true}}}}

test toml-garbled {an unread value fails with the reader's message} -body {
    set path [write_text [file join $scratch garbled.toml] "kind = \"models\"\nsamples = ten\n"]
    failure {datasheet::toml::read $path}
} -match glob -result {*garbled.toml: *line 2*}

test toml-absent {a missing file fails} -body {
    failure {datasheet::toml::read [file join $scratch none.toml]}
} -match glob -result {*none.toml: no such file}

test config-override {an included key set again fails} -body {
    file mkdir [file join $scratch config signoff]
    write_text [file join $scratch config signoff base.toml] "kind = \"models\"\n"
    write_text [file join $scratch config signoff top.toml] \
        "include = \"signoff/base.toml\"\nkind = \"analog\"\n"
    failure {datasheet::read_config [file join $scratch config] signoff/top.toml}
} -result {signoff/top.toml: key kind is set by another included file too}

# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------

test generate-whole {the made-up project gives its tables} -body {
    set copy [project]
    set text [read_back [generate $copy]]
    set lines [split $text \n]
    list [lindex $lines 0] [string match "Generated by 'make datasheet'*" [lindex $lines 1]] \
        [regexp -line {^Gain is at least 12.25 dB at ss_hot, 15.5 dB at tt, on 1234 um2\.$} $text] \
        [regexp -line {^\| Noise figure, 3.1 to 5 GHz +\| 3.5 dB \(tt\) +\| 3.5 dB +\| 5.25 dB \(ff_cold\) +\| at most 5 dB +\| no, pending +\| demo +\|$} $text] \
        [regexp -line {^\| Gain at 4 GHz, 3 mismatch samples +\| 3 +\| 14.75 dB +\| 15.75 dB +\|} $text] \
        [regexp -line {^\| demo_open_bypass +\| demo +\| The VB1 bypass is left open\. +\| spec:gain +\| pass,} $text] \
        [regexp -line {^Of the 36 crossings, 1 missed a binding row: nf at ff, 1.62 V, 85 C, resistors and capacitors high \(5.5 dB\)\.$} $text] \
        [string match "*\{\{*" $text]
} -result {<!-- 1 1 1 1 1 1 0}

test generate-picture {a missing picture fails and leaves no datasheet} -body {
    set copy [project]
    file delete [file join $copy doc plots demo_curve.png]
    list [failure {generate $copy}] [file exists [file join $copy doc datasheet.md]]
} -match glob -result {{*datasheet.in.md: picture plots/demo_curve.png is missing*} 0}

test generate-stale {a source changed since the run fails} -body {
    set copy [project]
    set path [file join $copy signoff demo.limits.toml]
    write_text $path "[read_back $path]\n# changed\n"
    failure {generate $copy}
} -match glob -result {*report.json: signoff/demo.limits.toml has changed since the run: run the sign-off again}

test generate-partial {a partial run fails} -body {
    set copy [project]
    edit [file join $copy runs demo_stage report.json] {"verdict": "PASS"} {"verdict": "PARTIAL"}
    failure {generate $copy}
} -match glob -result {*demo_stage/report.json: a partial run (--only or --early), not a whole sign-off}

test generate-fault-result {a fault that the faults check did not report fails} -body {
    set copy [project]
    edit [file join $copy runs demo report.json] {"name": "demo_open_bypass"} {"name": "another"}
    failure {generate $copy}
} -match glob -result {*demo/report.json: the faults check has no item for fault demo_open_bypass (items: another)}

test generate-placeholder {an unknown placeholder fails} -body {
    set copy [project]
    edit [file join $copy doc datasheet.in.md] "{{corners}}" "{{corner}}"
    failure {generate $copy}
} -match glob -result {*datasheet.in.md: {{corner}}: unknown placeholder {{corner}}}

test generate-report-absent {a configuration whose run left no report fails} -body {
    set copy [project]
    file delete [file join $copy runs demo_stage report.json]
    failure {generate $copy}
} -match glob -result {*runs/demo_stage/report.json: no such file}

cleanupTests
