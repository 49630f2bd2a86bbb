# Runs every tests/*.test file, each in its own tclsh, and sums their tcltest summaries (and
# prints each file's wall time):
#   tclsh tests/all.tcl ?-file GLOB? ?other tcltest options?
# Flow tests read the build of the default design in build/line8 (made by 'make signoff'); a
# test whose input is missing fails, never skips. A test file that crashes, exits non-zero
# with no failed test, or prints no tcltest summary counts as a failed file. Ends with the
# line 'N passed, N failed' and exits 1 when anything failed.
#
# Listed misses: a test case that fails and stays in (never swapped for one that passes) is
# named in tests/known_misses.txt, one test name a line with its reason after a '#'. Its
# failure is printed as a listed miss and does not fail the run; every other failure does.

set dir [file dirname [file normalize [info script]]]
set glob *.test
set passthrough {}
foreach {k v} $argv {
    if {$k eq "-file"} { set glob $v } else { lappend passthrough $k $v }
}
set files [lsort [glob -nocomplain -directory $dir $glob]]
if {[llength $files] == 0} { puts "no test file matches $glob"; puts "0 passed, 1 failed"; exit 1 }

set known {}
if {[file exists [file join $dir known_misses.txt]]} {
    set fh [open [file join $dir known_misses.txt]]
    foreach line [split [read $fh] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} { lappend known $name }
    }
    close $fh
}
set misses {}
set total(passed) 0; set total(failed) 0; set total(skipped) 0
set bad_files {}
set times {}
foreach f $files {
    set name [file tail $f]
    puts "==== $name"
    set status 0
    set t0 [clock milliseconds]
    if {[catch {exec [info nameofexecutable] $f {*}$passthrough 2>@1} out opts]} {
        set status 1
    }
    puts $out
    # wall time of each test file, read by benches/reports/time_report.tcl
    lappend times "$name [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr total(passed) $p; incr total(failed) $fl; incr total(skipped) $s
        foreach {- test} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $out] {
            if {$test in $known && $test ni $misses} { lappend misses $test; incr total(failed) -1 }
        }
        if {$status && $fl == 0} { lappend bad_files "$name (exited non-zero)"; incr total(failed) }
        if {$s > 0} { lappend bad_files "$name ($s skipped: a test that can't run must fail)"; incr total(failed) $s }
    } else {
        lappend bad_files "$name (no tcltest summary: crashed or never ran)"
        incr total(failed)
    }
}
puts "test file wall times (s): [join $times {, }]"
if {[llength $misses]} { puts "listed misses (failing, kept, not failing the run): [join $misses {, }]" }
if {[llength $bad_files]} { puts "test files with problems: [join $bad_files {; }]" }
puts "$total(passed) passed, $total(failed) failed"
exit [expr {$total(failed) > 0}]
