# Test suite
package require tcltest
namespace import ::tcltest::*

configure -verbose {start pass fail error}
configure {*}$argv
set folder [file dirname [file normalize [info script]]]

# Add up each file's counts as its cleanupTests reports them
array set total {Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        incr ::total($key) $numTests($key)
    }
}

# Source each file here, so that a file that stops with an error is counted as failed
set broken {}
foreach path [lsort [glob -directory $folder *.test]] {
    if {[llength [configure -file]] && [file tail $path] ni [configure -file] && [configure -file] ne "*.test"} {
        continue
    }
    puts "tcltest: [file tail $path]"
    flush stdout
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "tcltest: [file tail $path] stopped with an error: $message"
        lappend broken [file tail $path]
    }
}

set failed [expr {$total(Failed) + [llength $broken]}]
if {$total(Skipped) > 0} {
    puts "tcltest: $total(Skipped) cases were skipped, and nothing may be"
}
puts "tcltest: $total(Passed) passed, $failed failed"
exit [expr {$failed + $total(Skipped) > 0}]
