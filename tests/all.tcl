# Project Tcl tests

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {start pass error}

# keep the totals, which the last cleanupTests holds for every file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
