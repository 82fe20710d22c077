# Test suite
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {start pass fail skip error}
configure {*}$argv
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed
    set failed [expr {$failed + $numTests(Failed)}]
}
runAllTests
puts "[expr {$failed == 0 ? "all tcltest files passed" : "$failed tcltest cases failed"}]"
exit [expr {$failed != 0}]
