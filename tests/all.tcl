# Project Tcl tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build test tmp]
configure -testdir $here -tmpdir [file join $here .. build test tmp] -singleproc 1 -verbose {start pass error}

# keep the totals, which the last cleanupTests holds for every file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
