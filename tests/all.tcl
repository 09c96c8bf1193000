# ============================================================================
# all.tcl             runs every tcltest file and totals the results
# ============================================================================

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed  0
set failed  0
set skipped 0

# Each file runs in its own tclsh. A file that crashes or prints no tcltest
# summary counts as one failure.
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    set summary [regexp -line -inline \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    if {[llength $summary] != 5} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    lassign $summary -> total file_passed file_skipped file_failed
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status && $file_failed == 0} {
        puts "$name: exited abnormally, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
