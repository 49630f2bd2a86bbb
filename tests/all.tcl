# Runs every tests/*.test file with tcltest: 'tclsh tests/all.tcl'. Flow tests read the build
# of the default design in build/line8 (made by 'make signoff'); a test whose input is missing
# fails, never skips. Extra arguments go to tcltest::configure (e.g. -file 'spec*.test').
package require tcltest 2
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set code 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    upvar 2 testFileFailures failures
    if {[info exists numTests(Failed)] && $numTests(Failed) > 0} { set ::code 1 }
}
runAllTests
exit $code
