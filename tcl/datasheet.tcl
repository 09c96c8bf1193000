# ============================================================================
# datasheet.tcl       datasheet from the last sign-off runs
# ============================================================================

package require Tcl 8.6
package require json
package require csv
package require sha256

set library [file dirname [file normalize [info script]]]
if {$library ni $auto_path} {
    lappend auto_path $library
}
package require emmlna::measure
source [file join $library crossings.tcl]

namespace eval datasheet {
    variable typical tt

    # Names that the model bench prints in each corner's command.log
    variable model_names {
        gain_db f_low_mhz f_high_ghz q_high nf_db p1db_dbm fit_rms_db
        model_s21_db transistor_s21_db s21_error_db
        model_nf_db transistor_nf_db model_p1db_dbm transistor_p1db_dbm
    }

    variable defaults {
        root     ""
        runs     build/signoff
        template doc/datasheet.in.md
        out      doc/datasheet.md
        plots    doc/plots
        records  doc/model_records.csv
    }
}

# ----------------------------------------------------------------------------
# Errors and files
# ----------------------------------------------------------------------------

proc datasheet::fail {message} {
    throw {EMMLNA DATASHEET} $message
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Four significant digits, with no exponent from 0.001 up
proc datasheet::number {value} {
    if {![emmlna::measure::is_number $value]} {
        fail "'$value' is not a finite number"
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# ----------------------------------------------------------------------------
# TOML
# ----------------------------------------------------------------------------

# Python's own TOML reader (tomllib, Python 3.11 on) reads the file and hands
# it over as JSON, split into top-level keys, [tables] and [[arrays]].
namespace eval datasheet::toml {
    variable script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as file:
    data = tomllib.load(file)
split = {"keys": {}, "tables": {}, "arrays": {}}
for name, value in data.items():
    if isinstance(value, dict):
        split["tables"][name] = value
    elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
        split["arrays"][name] = value
    else:
        split["keys"][name] = value
json.dump(split, sys.stdout)
}
}

# {keys DICT tables {NAME DICT} arrays {NAME {DICT ...}}}
proc datasheet::toml::read {file} {
    variable script
    if {![file isfile $file]} {
        datasheet::fail "$file: no such file"
    }
    if {[catch {exec python3 -c $script $file 2>@1} output]} {
        set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
        datasheet::fail "$file: [lindex $lines end]"
    }
    return [json::json2dict $output]
}

proc datasheet::toml::append_entry {result array entry} {
    set entries {}
    if {[dict exists $result arrays $array]} {
        set entries [dict get $result arrays $array]
    }
    dict set result arrays $array [linsert $entries end $entry]
    return $result
}

# A configuration with its includes, which add up and never override
proc datasheet::read_config {root relative {chain {}}} {
    if {$relative in $chain} {
        fail "$relative includes itself through [join $chain { and }]"
    }
    set own [toml::read [file join $root $relative]]
    set merged [dict create keys {} tables {} arrays {} files {}]
    set includes {}
    if {[dict exists $own keys include]} {
        set includes [dict get $own keys include]
        dict unset own keys include
    }
    foreach include $includes {
        set merged [merge_config $merged [read_config $root $include [linsert $chain end $relative]] $include]
    }
    set merged [merge_config $merged $own $relative]
    dict lappend merged files $relative
    return $merged
}

proc datasheet::merge_config {merged part source} {
    dict for {name value} [dict get $part keys] {
        if {[dict exists $merged keys $name]} {
            fail "$source: key $name is set by another included file too"
        }
        dict set merged keys $name $value
    }
    dict for {table entries} [dict get $part tables] {
        dict for {name value} $entries {
            if {[dict exists $merged tables $table $name]} {
                fail "$source: \[$table\] $name is set by another included file too"
            }
            dict set merged tables $table $name $value
        }
    }
    dict for {array entries} [dict get $part arrays] {
        foreach entry $entries {
            set merged [toml::append_entry $merged $array $entry]
        }
    }
    if {[dict exists $part files]} {
        foreach file [dict get $part files] {
            dict lappend merged files $file
        }
    }
    return $merged
}

proc datasheet::config_array {config name} {
    if {[dict exists $config arrays $name]} {
        return [dict get $config arrays $name]
    }
    return {}
}

proc datasheet::config_key {config name {fallback ""}} {
    if {[dict exists $config keys $name]} {
        return [dict get $config keys $name]
    }
    return $fallback
}

# The configurations that the sign-off target runs, as {name relative config}
proc datasheet::configurations {root} {
    set result {}
    set files [lsort [glob -nocomplain -directory [file join $root signoff] -tails *.toml]]
    foreach file $files {
        if {[string match *.limits.toml $file] || [string match *.corners.toml $file]} {
            continue
        }
        set relative signoff/$file
        set config [read_config $root $relative]
        set name [config_key $config name [file rootname $file]]
        if {[string match {*$*} $name]} {
            fail "$relative: a name made of \[vars\] ($name) is not read here"
        }
        lappend result [list $name $relative $config]
    }
    if {[llength $result] == 0} {
        fail "[file join $root signoff]: no configuration"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sign-off tables
# ----------------------------------------------------------------------------

# Figures of values.csv as {ROW {{WHERE VALUE UNIT} ...}}
proc datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        fail "$path: header is '$header', not row,where,value,unit,netlist"
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            fail "$path:$number: empty line"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path:$number: [llength $fields] fields, the header has 5"
        }
        lassign $fields row where value unit netlist
        if {![emmlna::measure::is_number $value]} {
            fail "$path:$number: row $row at $where has no number ('$value')"
        }
        if {[dict exists $rows $row]} {
            foreach entry [dict get $rows $row] {
                if {[lindex $entry 0] eq $where} {
                    fail "$path:$number: row $row has two figures at $where"
                }
                if {[lindex $entry 2] ne $unit} {
                    fail "$path:$number: row $row is in both '[lindex $entry 2]' and '$unit'"
                }
            }
        }
        dict lappend rows $row [list $where $value $unit]
    }
    if {[dict size $rows] == 0} {
        fail "$path: no figures"
    }
    return $rows
}

# Rows of table.md as {LABEL {limit .. worst .. unit .. where .. status ..}}
proc datasheet::read_table_md {path} {
    set lines [split [string trim [read_text $path]] \n]
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    if {[table_cells [lindex $lines 0]] ne $columns} {
        fail "$path: header is not [join $columns {, }]"
    }
    set rows [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [table_cells $line]
        if {[llength $cells] != 8} {
            fail "$path:$number: [llength $cells] cells, the header has 8"
        }
        lassign $cells label limit worst unit where least greatest status
        if {[dict exists $rows $label]} {
            fail "$path:$number: row '$label' appears twice"
        }
        dict set rows $label [dict create limit $limit worst $worst unit $unit \
                                  where $where status $status line $number]
    }
    return $rows
}

proc datasheet::table_cells {line} {
    set line [string trim $line]
    if {![string match |*| $line]} {
        return {}
    }
    return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
}

# met or missed, from the sign-off's status; a row with no figure fails
proc datasheet::status_word {status where} {
    if {[regexp {^(met|missed)(\M|$)} $status -> word]} {
        return $word
    }
    if {$status eq "not measured"} {
        fail "$where has no figure (status '$status')"
    }
    fail "$where: unread status '$status'"
}

proc datasheet::read_report {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        fail "$path: not JSON ($report)"
    }
    foreach key {verdict checks figures} {
        if {![dict exists $report $key]} {
            fail "$path: no '$key'"
        }
    }
    if {[dict get $report verdict] eq "PARTIAL" || \
            ([dict exists $report not_run] && [llength [dict get $report not_run]] > 0)} {
        fail "$path: a partial run (--only or --early), not a whole sign-off"
    }
    return $report
}

# Sources that the run read must be unchanged since, or its figures are stale.
# Built files are left out, since a rebuild changes them without a change of
# design.
proc datasheet::check_inputs {root report path} {
    if {![dict exists $report inputs]} {
        return
    }
    dict for {file digest} [dict get $report inputs] {
        if {[string match build/* $file]} {
            continue
        }
        set source [file join $root $file]
        if {![file isfile $source]} {
            fail "$path: the run read $file, which no longer exists: run the sign-off again"
        }
        if {[sha2::sha256 -hex -filename $source] ne $digest} {
            fail "$path: $file has changed since the run: run the sign-off again"
        }
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Least and greatest of {WHERE VALUE} entries, and the typical corner's figure
# ("" where it has none). The first of equal figures is kept.
proc datasheet::spread {entries} {
    variable typical
    if {[llength $entries] == 0} {
        fail "no figures to pick from"
    }
    set least ""
    set greatest ""
    set typical_value ""
    foreach entry $entries {
        lassign $entry where value
        if {![emmlna::measure::is_number $value]} {
            fail "figure at $where is not a number ('$value')"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $where $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $where $value]
        }
        if {$where eq $typical} {
            if {$typical_value ne ""} {
                fail "two figures at $typical"
            }
            set typical_value $value
        }
    }
    return [dict create least [lindex $least 1] least_where [lindex $least 0] \
                greatest [lindex $greatest 1] greatest_where [lindex $greatest 0] \
                typical $typical_value]
}

proc datasheet::corner_names {config} {
    set names [lmap corner [config_array $config corner] {dict get $corner name}]
    if {[llength $names] == 0} {
        fail "[lindex [dict get $config files] end]: no \[\[corner\]\]"
    }
    return $names
}

# Every [[spec]] row of one configuration with its figures and status
proc datasheet::config_rows {runs name config pending} {
    variable typical
    set folder [file join $runs $name spec]
    set values [read_values [file join $folder values.csv]]
    set table [read_table_md [file join $folder table.md]]
    set corners [corner_names $config]

    set rows {}
    foreach spec [config_array $config spec] {
        set row [dict get $spec name]
        set label [expr {[dict exists $spec about] ? [dict get $spec about] : $row}]
        set where "$name row $row"
        set conditions {}
        if {[dict exists $spec at]} {
            set at [dict get $spec at]
            if {[dict size $at] != 1} {
                fail "$where: only an 'at' of one parameter is read here"
            }
            lassign $at parameter conditions
        }
        if {![dict exists $table $label]} {
            fail "[file join $folder table.md]: no row '$label' ($row)"
        }

        # a row of a part not built yet has no figure, and stands in pending
        set status [dict get $table $label status]
        if {$status eq "not measured" && [not_built $pending "$name:spec:$row"]} {
            continue
        }
        set word [status_word $status "$where in [file join $folder table.md]"]
        if {![dict exists $values $row]} {
            fail "[file join $folder values.csv]: row $row has no figure"
        }
        set entries [dict get $values $row]
        set samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]

        if {$samples > 0} {
            foreach entry $entries {
                if {![regexp {^\S+ sample [0-9]+$} [lindex $entry 0]]} {
                    fail "[file join $folder values.csv]: row $row has a figure at\
                          [lindex $entry 0], not at a sample"
                }
            }
            set expected [expr {$samples * ([dict exists $spec corners] ? [llength [dict get $spec corners]] : 1)}]
            if {[llength $entries] != $expected} {
                fail "[file join $folder values.csv]: row $row has [llength $entries]\
                      samples, its row asks for $expected"
            }
        } else {
            set expected [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
            if {[llength $conditions] > 0} {
                set expected [concat {*}[lmap corner $expected {
                    lmap value $conditions {format "%s %s=%s" $corner $parameter $value}
                }]]
            }
            set seen [lmap entry $entries {lindex $entry 0}]
            foreach corner $expected {
                if {$corner ni $seen} {
                    fail "[file join $folder values.csv]: row $row has no figure at $corner"
                }
            }
            foreach corner $seen {
                if {$corner ni $expected} {
                    fail "[file join $folder values.csv]: row $row has a figure at $corner,\
                          which is not one of its corners"
                }
            }
        }

        set picked [spread [lmap entry $entries {lrange $entry 0 1}]]
        if {$samples == 0 && $typical in $expected && [dict get $picked typical] eq ""} {
            fail "[file join $folder values.csv]: row $row has no figure at $typical"
        }
        lappend rows [dict merge $picked [dict create \
            config $name row $row label $label met $word \
            limit [dict get $table $label limit] unit [lindex $entries 0 2] \
            worst [dict get $table $label worst] worst_where [dict get $table $label where] \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}] \
            samples $samples count [llength $entries] \
            figures [lmap entry $entries {lrange $entry 0 1}]]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Model bench and long records
# ----------------------------------------------------------------------------

proc datasheet::read_model_log {path} {
    variable model_names
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $model_names} {
            continue
        }
        if {![emmlna::measure::is_number $value]} {
            fail "$path:$number: $name is not a number ('$value')"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            fail "$path:$number: $name is printed twice with different figures"
        }
        dict set figures $name $value
    }
    foreach name $model_names {
        if {![dict exists $figures $name]} {
            fail "$path: no figure for $name"
        }
    }
    return $figures
}

# Records as a list of {record value unit command}
proc datasheet::read_records {path} {
    set records {}
    set header ""
    set number 0
    set names {}
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {$header eq ""} {
            set header $fields
            if {$header ne {record value unit command}} {
                fail "$path:$number: header is '$line', not record,value,unit,command"
            }
            continue
        }
        if {[llength $fields] != 4} {
            fail "$path:$number: [llength $fields] fields, the header has 4"
        }
        lassign $fields record value unit command
        if {$record eq "" || $command eq ""} {
            fail "$path:$number: a record needs a name and the command that made it"
        }
        if {![emmlna::measure::is_number $value]} {
            fail "$path:$number: record $record has no number ('$value')"
        }
        if {$record in $names} {
            fail "$path:$number: record $record appears twice"
        }
        lappend names $record
        lappend records $fields
    }
    if {$header eq ""} {
        fail "$path: no header"
    }
    if {[llength $records] == 0} {
        fail "$path: no records"
    }
    return $records
}

# ----------------------------------------------------------------------------
# Committed documents
# ----------------------------------------------------------------------------

# Rows of an RST simple table that starts at or after line index start, as
# {rows next}, the header first
proc datasheet::rst_table {lines start path} {
    set count [llength $lines]
    for {set index $start} {$index < $count} {incr index} {
        if {[regexp {^=+( +=+)*$} [lindex $lines $index]]} {
            break
        }
    }
    if {$index >= $count} {
        fail "$path: no table after line [expr {$start + 1}]"
    }
    set rule [lindex $lines $index]
    set spans [regexp -all -inline -indices {=+} $rule]
    set rows {}
    set rules 1
    for {incr index} {$index < $count && $rules < 3} {incr index} {
        set line [lindex $lines $index]
        if {$line eq $rule} {
            incr rules
            continue
        }
        set cells {}
        foreach span $spans position [lsearch -all $spans *] {
            set first [lindex $span 0]
            set last [expr {$position == [llength $spans] - 1 ? "end" : [lindex $spans $position+1 0] - 1}]
            lappend cells [string trim [string range $line $first $last]]
        }
        lappend rows $cells
    }
    if {$rules < 3} {
        fail "$path: table at line [expr {$start + 1}] is not closed"
    }
    return [list $rows $index]
}

proc datasheet::read_crossings {path} {
    set text [read_text $path]
    if {![regexp {run at ([0-9]+) crossings} $text -> count]} {
        fail "$path: no count of crossings"
    }
    set lines [split $text \n]
    set start [lsearch -glob $lines "The table gives each row's worst*"]
    if {$start < 0} {
        fail "$path: no table of worst figures"
    }
    lassign [rst_table $lines $start $path] rows next

    set misses {}
    set failures {}
    set list ""
    foreach line [lrange $lines $next end] {
        if {[string match "These crossings missed*" $line]} {
            set list misses
        } elseif {[string match "These runs gave no figure*" $line]} {
            set list failures
        } elseif {[string match "Stretch rows*" $line]} {
            set list ""
        } elseif {$list ne "" && [regexp {^- (.*)$} $line -> item]} {
            lappend $list $item
        }
    }
    if {[llength $misses] == 0 && [lsearch -glob $lines "No crossing missed a binding row.*"] < 0} {
        fail "$path: neither a list of misses nor 'No crossing missed a binding row.'"
    }
    return [dict create count $count rows $rows misses $misses failures $failures]
}

# A crossing's name in words
proc datasheet::crossing_words {name} {
    foreach corner [crossings::corners] {
        lassign $corner corner_name process passive vdd temp
        if {$corner_name eq $name} {
            return "$process, $vdd V, $temp C, resistors and capacitors $passive"
        }
    }
    fail "crossing $name is not one of the crossings that make crossings runs"
}

# Document title, number and first paragraph of the numbered RST section
# with this title, as {document section paragraph}
proc datasheet::notes_section {path title} {
    set lines [split [read_text $path] \n]
    set document ""
    foreach line $lines {
        if {[string trim $line] ne "" && ![regexp {^=+$} $line]} {
            set document [string trim $line]
            break
        }
    }
    set count [llength $lines]
    for {set index 0} {$index < $count - 1} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^([0-9.]+) +(.*\S)\s*$} $line -> section heading] && $heading eq $title && \
                [regexp {^=+$} [lindex $lines $index+1]]} {
            set paragraph [paragraph $lines [expr {$index + 2}] $path]
            return [list $document $section [regsub -all {``([^`]+)``} $paragraph {`\1`}]]
        }
    }
    fail "$path: no section '$title'"
}

proc datasheet::paragraph {lines start path} {
    set words {}
    foreach line [lrange $lines $start end] {
        if {[string trim $line] eq ""} {
            if {[llength $words] > 0} {
                break
            }
            continue
        }
        lappend words [string trim $line]
    }
    if {[llength $words] == 0} {
        fail "$path: no paragraph after line $start"
    }
    return [join $words " "]
}

# README's table of schematic against extracted figures and the paragraph
# after it
proc datasheet::readme_results {path} {
    set lines [split [read_text $path] \n]
    set start [lsearch -glob $lines {| Row | Limit | Extracted, worst corner | With gate resistance (rg bench) |*}]
    if {$start < 0} {
        fail "$path: no table of extracted figures with the rg bench's"
    }
    set rows {}
    set index [expr {$start + 2}]
    while {[string match |* [lindex $lines $index]]} {
        set cells [table_cells [lindex $lines $index]]
        if {[llength $cells] < 4} {
            fail "$path:[expr {$index + 1}]: short table row"
        }
        lappend rows [lrange $cells 0 3]
        incr index
    }
    if {[llength $rows] == 0} {
        fail "$path: the table of extracted figures is empty"
    }
    set section ""
    for {set line $start} {$line >= 0} {incr line -1} {
        if {[regexp {^## +(.*)$} [lindex $lines $line] -> section]} {
            break
        }
    }
    return [dict create rows $rows note [paragraph $lines $index $path] section $section]
}

# Pending rows as {key reason}
# whether the pending list holds key as a part not built yet
proc datasheet::not_built {pending key} {
    foreach entry $pending {
        lassign $entry pattern reason
        if {[string match $pattern $key] && [string match "not built yet*" $reason]} {
            return 1
        }
    }
    return 0
}

proc datasheet::read_pending {path} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path:$number: a pending row needs a key and its reason"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# First sentence of a planted patch's description. The paragraph that marks
# it as a deliberate test bug is the same in every patch, so it is skipped.
proc datasheet::patch_summary {root patch} {
    set path [file join $root $patch]
    set paragraphs {}
    set words {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(--- |diff |Index: |@@ )} $line]} {
            break
        }
        set line [string trim [string trimleft [string trim $line] "#*/ "]]
        if {$line eq ""} {
            if {[llength $words]} {
                lappend paragraphs [join $words " "]
                set words {}
            }
            continue
        }
        lappend words $line
    }
    if {[llength $words]} {
        lappend paragraphs [join $words " "]
    }
    set described [lsearch -all -inline -not -regexp $paragraphs {(?i)deliberate test bug}]
    if {[llength $paragraphs] == 0} {
        fail "$path: no description before the diff"
    }
    set text [lindex [expr {[llength $described] ? $described : $paragraphs} ] 0]
    if {[regexp {^(.*?\.)(\s|$)} $text -> sentence]} {
        return $sentence
    }
    return $text
}

proc datasheet::fault_name {fault} {
    if {[dict exists $fault name]} {
        return [dict get $fault name]
    }
    if {[dict exists $fault patch]} {
        return [file rootname [file tail [dict get $fault patch]]]
    }
    fail "a \[\[fault\]\] has neither a name nor a patch"
}

# The faults check's item for one fault, matched by name or by patch
proc datasheet::fault_result {report fault path} {
    set name [fault_name $fault]
    set patch [expr {[dict exists $fault patch] ? [dict get $fault patch] : ""}]
    if {![dict exists $report checks faults items]} {
        fail "$path: no faults check"
    }
    set items [dict get $report checks faults items]
    foreach item $items {
        set item_name [dict get $item name]
        if {$item_name eq $name || ($patch ne "" && $item_name eq $patch)} {
            return $item
        }
    }
    fail "$path: the faults check has no item for fault $name (items:\
          [join [lmap item $items {dict get $item name}] {, }])"
}

# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

proc datasheet::markdown_table {rows} {
    set widths {}
    foreach row $rows {
        foreach cell $row column [lsearch -all $row *] {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
        }
    }
    set widths [lmap width $widths {expr {max($width, 3)}}]
    set lines {}
    foreach row $rows index [lsearch -all $rows *] {
        set cells [lmap cell $row width $widths {format %-*s $width [string map {| /} $cell]}]
        lappend lines "| [join $cells { | }] |"
        if {$index == 0} {
            lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
        }
    }
    return [join $lines \n]
}

proc datasheet::with_unit {value unit} {
    return [string trim "[number $value] $unit"]
}

proc datasheet::listing {items} {
    set count [llength $items]
    if {$count == 0} {
        return ""
    }
    if {$count == 1} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# ----------------------------------------------------------------------------
# Gathering
# ----------------------------------------------------------------------------

proc datasheet::gather {options} {
    variable typical
    set root [dict get $options root]
    set pending [read_pending [file join $root signoff pending]]
    set runs [file join $root [dict get $options runs]]

    set data [dict create options $options]
    set configs [configurations $root]
    dict set data configs $configs

    # models configuration and its corners
    set models {}
    foreach entry $configs {
        if {[config_key [lindex $entry 2] kind] eq "models"} {
            lappend models $entry
        }
    }
    if {[llength $models] != 1} {
        fail "[file join $root signoff]: [llength $models] configurations of kind models, 1 expected"
    }
    lassign [lindex $models 0] main main_file main_config
    dict set data main $main
    dict set data corners [config_array $main_config corner]
    if {$typical ni [corner_names $main_config]} {
        fail "$main_file: no corner named $typical"
    }

    # blocks and what each run simulates extracted
    if {![dict exists $main_config tables library cells]} {
        fail "$main_file: no \[library\] cells"
    }
    set blocks [dict get $main_config tables library cells]
    dict set data blocks $blocks

    # the models run first, then the others in the order of their blocks
    set ordered {}
    foreach entry $configs {
        set config [lindex $entry 2]
        set position -1
        if {[config_key $config kind] ne "models" && [dict exists $config tables library cells]} {
            set position [lsearch -exact $blocks [lindex [dict get $config tables library cells] 0]]
            if {$position < 0} {
                set position [llength $blocks]
            }
        }
        lappend ordered [list $position $entry]
    }
    set configs [lmap item [lsort -integer -index 0 $ordered] {lindex $item 1}]
    dict set data configs $configs
    set runs_info {}
    set rows {}
    foreach entry $configs {
        lassign $entry name file config
        set extracted {}
        set library [expr {[dict exists $config tables library] ? [dict get $config tables library] : {}}]
        if {[dict exists $library layout] && [dict exists $library cells]} {
            set extracted [dict get $library cells]
        }
        foreach cell [config_array $config cell] {
            if {[dict exists $cell layout] && [dict get $cell layout] ne ""} {
                lappend extracted [dict get $cell name]
            }
        }
        set schematic [lmap block $blocks {
            if {$block in $extracted} continue
            set block
        }]

        set report_path [file join $runs $name report.json]
        set report [read_report $report_path]
        check_inputs $root $report $report_path

        dict set runs_info $name [dict create file $file config $config report $report \
            report_path $report_path extracted $extracted schematic $schematic \
            kind [config_key $config kind]]
        lappend rows {*}[config_rows $runs $name $config $pending]
    }
    dict set data runs $runs_info
    dict set data rows $rows

    # model bench at each corner
    set model {}
    foreach corner [corner_names $main_config] {
        dict set model $corner [read_model_log [file join $runs $main spec model $corner command.log]]
    }
    dict set data model $model
    dict set data records [read_records [file join $root [dict get $options records]]]

    dict set data crossings [read_crossings [file join $root doc crossings.rst]]
    dict set data mismatch [notes_section [file join $root doc design_notes.rst] Mismatch]
    dict set data readme [readme_results [file join $root README.md]]
    dict set data pending $pending

    set faults {}
    foreach entry $configs {
        lassign $entry name file config
        foreach fault [config_array $config fault] {
            if {![dict exists $fault fails]} {
                fail "$file: fault [fault_name $fault] has no 'fails'"
            }
            set report_path [dict get $runs_info $name report_path]
            set item [fault_result [dict get $runs_info $name report] $fault $report_path]
            if {[dict exists $fault patch]} {
                set planted [patch_summary $root [dict get $fault patch]]
            } elseif {[dict exists $fault build]} {
                set planted "made by `[dict get $fault build]`"
            } else {
                fail "$file: fault [fault_name $fault] has neither a patch nor a build"
            }
            lappend faults [dict create config $name name [fault_name $fault] \
                planted $planted fails [dict get $fault fails] \
                status [dict get $item status] text [dict get $item text]]
        }
    }
    dict set data faults $faults
    return $data
}

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

proc datasheet::run_command {data name} {
    return "signoff run [dict get $data runs $name file]"
}

proc datasheet::pending_keys {data} {
    return [lmap row [dict get $data pending] {lindex $row 0}]
}

proc datasheet::is_pending {data config row} {
    foreach key [pending_keys $data] {
        if {[string match $key "$config:spec:$row"]} {
            return 1
        }
    }
    return 0
}

proc datasheet::met_text {data row} {
    set text [expr {[dict get $row met] eq "met" ? "yes" : "no"}]
    if {[is_pending $data [dict get $row config] [dict get $row row]]} {
        append text ", pending"
    }
    return $text
}

proc datasheet::section_runs {data} {
    set table [list {Run Command Extracted Schematic Verdict}]
    dict for {name info} [dict get $data runs] {
        lappend table [list $name [run_command $data $name] \
            [expr {[llength [dict get $info extracted]] ? [listing [dict get $info extracted]] : "none"}] \
            [expr {[llength [dict get $info schematic]] ? [listing [dict get $info schematic]] : "none"}] \
            "SIGNOFF [dict get $info report verdict]"]
    }
    return [markdown_table $table]
}

proc datasheet::at_corner {value where unit} {
    return "[with_unit $value $unit] ($where)"
}

proc datasheet::row_kind {row} {
    if {[dict get $row stretch]} {
        return stretch
    }
    return [expr {[dict get $row samples] > 0 ? "mismatch" : "binding"}]
}

proc datasheet::section_rows {data kind} {
    if {$kind eq "mismatch"} {
        set table [list {Row Samples Least Greatest Limit Met Run}]
    } else {
        set table [list {Row Least Typical Greatest Limit Met Run}]
    }
    foreach row [dict get $data rows] {
        if {[row_kind $row] ne $kind} {
            continue
        }
        set unit [dict get $row unit]
        set limit [string trim "[dict get $row limit] $unit"]
        set cells [list [dict get $row label]]
        if {$kind eq "mismatch"} {
            lappend cells [dict get $row count] \
                [with_unit [dict get $row least] $unit] [with_unit [dict get $row greatest] $unit]
        } elseif {[dict get $row count] == 1} {
            lappend cells "one corner" [with_unit [dict get $row typical] $unit] "one corner"
        } else {
            set typical [dict get $row typical]
            lappend cells [at_corner [dict get $row least] [dict get $row least_where] $unit] \
                [expr {$typical eq "" ? "none" : [with_unit $typical $unit]}] \
                [at_corner [dict get $row greatest] [dict get $row greatest_where] $unit]
        }
        lappend cells $limit [met_text $data $row] [dict get $row config]
        lappend table $cells
    }
    if {[llength $table] == 1} {
        fail "no $kind rows in any configuration"
    }
    return [markdown_table $table]
}

proc datasheet::section_corners {data} {
    set table [list {Corner Process Supply Temperature Resistors Capacitors}]
    foreach corner [dict get $data corners] {
        set cells [list [dict get $corner name]]
        foreach key {process vdd temp res cap} suffix {"" " V" " C" "" ""} {
            lappend cells [expr {[dict exists $corner $key] ? "[dict get $corner $key]$suffix" : "typical"}]
        }
        lappend table $cells
    }
    return [markdown_table $table]
}

proc datasheet::section_crossings {data} {
    set crossings [dict get $data crossings]
    set rows [dict get $crossings rows]
    set header [lindex $rows 0]
    if {$header ne {Row Limit {Worst figure} Crossing Met}} {
        fail "crossings table header is '$header'"
    }
    set table [list {Row Limit {Worst figure} Crossing Met}]
    foreach row [lrange $rows 1 end] {
        lassign $row name limit worst crossing met
        lappend table [list $name $limit $worst [crossing_words $crossing] $met]
    }
    set misses [dict get $crossings misses]
    set count [dict get $crossings count]
    set lines {}
    if {[llength $misses] == 0} {
        lappend lines "No binding row was missed at any of the $count crossings."
    } else {
        set words {}
        foreach miss $misses {
            if {![regexp {^(\S+): (\S+) (.*)$} $miss -> crossing row figure]} {
                fail "unread miss '$miss' in the crossings table"
            }
            lappend words "$row at [crossing_words $crossing] ([string trim $figure])"
        }
        lappend lines "Of the $count crossings, [llength $misses] missed a binding row:\
                       [listing $words]."
    }
    set failures [dict get $crossings failures]
    if {[llength $failures] > 0} {
        lappend lines "" "These crossing runs gave no figure and count as failures:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    lappend lines "" "The worst figure of each binding row over the crossings is listed below." ""
    lappend lines [markdown_table $table]
    return [join $lines \n]
}

proc datasheet::section_model_parameters {data} {
    set table [list {Corner {Gain at 4 GHz} {Lower edge} {Upper edge} {Upper pole-pair Q}
                     {NF at 4 GHz} {Input P1dB} {Fit misfit, rms}}]
    dict for {corner figures} [dict get $data model] {
        dict with figures {}
        lappend table [list $corner [with_unit $gain_db dB] [with_unit $f_low_mhz MHz] \
            [with_unit $f_high_ghz GHz] [number $q_high] [with_unit $nf_db dB] \
            [with_unit $p1db_dbm dBm] [with_unit $fit_rms_db dB]]
    }
    return [markdown_table $table]
}

proc datasheet::section_model_accuracy {data} {
    set table [list {Corner {S21, model} {S21, transistors} {S21 error} {NF, model}
                     {NF, transistors} {P1dB, model} {P1dB, transistors}}]
    dict for {corner figures} [dict get $data model] {
        dict with figures {}
        lappend table [list $corner [with_unit $model_s21_db dB] [with_unit $transistor_s21_db dB] \
            [with_unit $s21_error_db dB] [with_unit $model_nf_db dB] [with_unit $transistor_nf_db dB] \
            [with_unit $model_p1db_dbm dBm] [with_unit $transistor_p1db_dbm dBm]]
    }
    return [markdown_table $table]
}

proc datasheet::section_model_records {data} {
    set table [list {Record Value Unit Command}]
    foreach record [dict get $data records] {
        lassign $record name value unit command
        lappend table [list $name [number $value] $unit "`$command`"]
    }
    return [markdown_table $table]
}

proc datasheet::section_layout {data} {
    set table [list {Stage {Area} {Wiring capacitance} DRC LVS}]
    dict for {name info} [dict get $data runs] {
        if {[dict get $info kind] ne "analog"} {
            continue
        }
        set report [dict get $info report]
        foreach cell [dict get $info extracted] {
            foreach figure [list $cell.area_um2 $cell.wiring_fF] {
                if {![dict exists $report figures $figure]} {
                    fail "[dict get $info report_path]: no figure $figure"
                }
            }
            lappend table [list $cell \
                "[number [dict get $report figures $cell.area_um2]] um2" \
                "[number [dict get $report figures $cell.wiring_fF]] fF" \
                [check_item $info drc $cell] [check_item $info lvs $cell]]
        }
    }
    if {[llength $table] == 1} {
        fail "no configuration of kind analog, so no drawn stage"
    }
    return [markdown_table $table]
}

proc datasheet::check_item {info check cell} {
    set path [dict get $info report_path]
    if {![dict exists $info report checks $check items]} {
        fail "$path: no $check check"
    }
    foreach item [dict get $info report checks $check items] {
        if {[dict get $item name] eq $cell} {
            return "[dict get $item status], [dict get $item text]"
        }
    }
    fail "$path: the $check check has no item for $cell"
}

proc datasheet::section_extraction {data} {
    set readme [dict get $data readme]
    set table [list {Row Limit {Extracted, worst corner} {With gate resistance}}]
    foreach row [dict get $readme rows] {
        lassign $row name limit extracted gates
        lappend table [list $name $limit $extracted [expr {$gates eq "" ? "no rg row" : $gates}]]
    }
    return "[markdown_table $table]\n\n> [dict get $readme note]"
}

proc datasheet::section_mismatch_300 {data} {
    lassign [dict get $data mismatch] document section paragraph
    return "From the $document, section $section (Mismatch):\n\n> $paragraph"
}

proc datasheet::section_faults {data} {
    set faults [dict get $data faults]
    if {[llength $faults] == 0} {
        set statuses {}
        dict for {name info} [dict get $data runs] {
            set report [dict get $info report]
            set status [expr {[dict exists $report checks faults status] \
                ? [dict get $report checks faults status] : "absent"}]
            lappend statuses "$name $status"
        }
        return "No configuration lists a \[\[fault\]\] in this release, so no fault has been\
                planted and the faults check of each run reads: [listing $statuses]."
    }
    set table [list {Fault Configuration {Planted bug} {Must fail} Result}]
    foreach fault $faults {
        dict with fault {}
        lappend table [list $name $config $planted $fails "$status, $text"]
    }
    return [markdown_table $table]
}

proc datasheet::section_verdicts {data} {
    set table [list {Configuration Verdict Passed Open Failed {Not applicable}}]
    dict for {name info} [dict get $data runs] {
        set groups [dict create pass {} open {} fail {} n/a {}]
        dict for {check result} [dict get $info report checks] {
            set status [dict get $result status]
            if {![dict exists $groups $status]} {
                fail "[dict get $info report_path]: check $check has status '$status'"
            }
            dict lappend groups $status $check
        }
        set cells [list $name "SIGNOFF [dict get $info report verdict]"]
        foreach status {pass open fail n/a} {
            set checks [dict get $groups $status]
            lappend cells [expr {[llength $checks] ? [join $checks {, }] : "none"}]
        }
        lappend table $cells
    }
    return [markdown_table $table]
}

proc datasheet::section_pending {data} {
    set pending [dict get $data pending]
    if {[llength $pending] == 0} {
        return "Nothing stands in the pending list of this release."
    }
    set table [list {Item Reason Figure}]
    foreach entry $pending {
        lassign $entry key reason
        set figure "none"
        if {[regexp {^([^:]+):spec:([^:*]+)$} $key -> config name]} {
            foreach row [dict get $data rows] {
                if {[dict get $row config] eq $config && [dict get $row row] eq $name} {
                    set figure "[with_unit [dict get $row worst] [dict get $row unit]]\
                                ([dict get $row worst_where])"
                }
            }
        }
        lappend table [list $key $reason $figure]
    }
    return [markdown_table $table]
}

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

proc datasheet::find_row {data config name} {
    foreach row [dict get $data rows] {
        if {[dict get $row config] eq $config && [dict get $row row] eq $name} {
            return $row
        }
    }
    fail "no row $name in the run of $config"
}

# One inline or block placeholder's text
proc datasheet::expand {data words} {
    set arguments [lrange $words 1 end]
    switch -- [lindex $words 0] {
        runs            { return [section_runs $data] }
        characteristics { return [section_rows $data binding] }
        mismatch        { return [section_rows $data mismatch] }
        stretch         { return [section_rows $data stretch] }
        corners         { return [section_corners $data] }
        crossings       { return [section_crossings $data] }
        model_parameters { return [section_model_parameters $data] }
        model_accuracy  { return [section_model_accuracy $data] }
        model_records   { return [section_model_records $data] }
        layout          { return [section_layout $data] }
        extraction      { return [section_extraction $data] }
        mismatch_300    { return [section_mismatch_300 $data] }
        faults          { return [section_faults $data] }
        verdicts        { return [section_verdicts $data] }
        pending         { return [section_pending $data] }
        figure {
            if {[llength $arguments] != 3} {
                fail "usage: {{figure CONFIG ROW CORNER}}"
            }
            lassign $arguments config name corner
            set row [find_row $data $config $name]
            foreach entry [dict get $row figures] {
                if {[lindex $entry 0] eq $corner} {
                    return [with_unit [lindex $entry 1] [dict get $row unit]]
                }
            }
            fail "row $name of $config has no figure at $corner"
        }
        worst {
            if {[llength $arguments] != 2} {
                fail "usage: {{worst CONFIG ROW}}"
            }
            set row [find_row $data {*}$arguments]
            return "[with_unit [dict get $row worst] [dict get $row unit]] at [dict get $row worst_where]"
        }
        area {
            if {[llength $arguments] != 1} {
                fail "usage: {{area CELL}}"
            }
            set cell [lindex $arguments 0]
            dict for {name info} [dict get $data runs] {
                if {[dict exists $info report figures $cell.area_um2]} {
                    return "[number [dict get $info report figures $cell.area_um2]] um2"
                }
            }
            fail "no run reports $cell.area_um2"
        }
        default {
            fail "unknown placeholder {{[join $words]}}"
        }
    }
}

proc datasheet::fill {data template_path} {
    set text [read_text $template_path]
    set result ""
    set position 0
    while {[regexp -start $position -indices {\{\{([^{}]*)\}\}} $text whole inner]} {
        append result [string range $text $position [lindex $whole 0]-1]
        set words [string trim [string range $text {*}$inner]]
        if {[catch {expand $data $words} expansion options]} {
            if {[dict get $options -errorcode] eq {EMMLNA DATASHEET}} {
                fail "$template_path: {{$words}}: $expansion"
            }
            return -options $options $expansion
        }
        append result $expansion
        set position [expr {[lindex $whole 1] + 1}]
    }
    append result [string range $text $position end]
    if {[string first "\{\{" $result] >= 0 || [string first "\}\}" $result] >= 0} {
        fail "$template_path: a placeholder is not closed"
    }
    return $result
}

# Every picture that the text references must exist
proc datasheet::check_pictures {text plots template_path} {
    set base [file dirname $template_path]
    set count 0
    foreach {whole target} [regexp -all -inline {!\[[^\]]*\]\(([^)\s]+)\)} $text] {
        if {[string match plots/* $target]} {
            set path [file join $plots [string range $target 6 end]]
        } else {
            set path [file join $base $target]
        }
        if {![file isfile $path] || [file size $path] == 0} {
            fail "$template_path: picture $target is missing ($path)"
        }
        incr count
    }
    return $count
}

proc datasheet::banner {data} {
    dict with data options {}
    set main [dict get $data main]
    set lines [list "<!--" \
        "Generated by 'make datasheet' (tcl/datasheet.tcl); do not edit. Inputs:" \
        "  $template (text)"]
    foreach entry [dict get $data configs] {
        lassign $entry name file config
        lappend lines "  $runs/$name/report.json, spec/table.md, spec/values.csv (signoff run $file)"
    }
    lappend lines "  $runs/$main/spec/model/CORNER/command.log (model bench)"
    lappend lines "  $records, doc/crossings.rst, doc/design_notes.rst, README.md"
    lappend lines "  signoff/*.toml, signoff/pending, pictures in $plots"
    lappend lines "-->"
    return [join $lines \n]
}

proc datasheet::generate {options} {
    set options [dict merge $datasheet::defaults $options]
    if {[dict get $options root] eq ""} {
        dict set options root [file dirname [file dirname [file normalize [info script]]]]
    }
    set root [dict get $options root]
    set data [gather $options]
    set template_path [file join $root [dict get $options template]]
    set text [fill $data $template_path]
    check_pictures $text [file join $root [dict get $options plots]] $template_path
    set text "[banner $data]\n$text"

    set out [file join $root [dict get $options out]]
    file mkdir [file dirname $out]
    set channel [open $out.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.new $out
    return $out
}

proc datasheet::parse_arguments {arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    set options [dict create]
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            fail "unknown option '$key' (known: [join [lmap key [dict keys $defaults] {string cat - $key}] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::generate [datasheet::parse_arguments $argv]} message options]} {
        if {[dict get $options -errorcode] ne {EMMLNA DATASHEET} && \
                [dict get $options -errorcode] ne {EMMLNA CROSSINGS} && \
                [dict get $options -errorcode] ne {EMMLNA MEASURE}} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    puts "datasheet.tcl: wrote $message"
}
