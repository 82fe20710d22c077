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

# Keep each failed case's report, to print again at the end where a short tail of the log shows it
set failures {}
set failing ""
set partial ""
namespace eval ::failwatch {
    namespace export initialize finalize write
    namespace ensemble create
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle data} {
        append ::partial $data
        set lines [split $::partial \n]
        set ::partial [lindex $lines end]
        foreach line [lrange $lines 0 end-1] {
            if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
                lappend ::failures [list $name [file tail [info script]] $::failing]
                set ::failing ""
            } elseif {$::failing ne "" || [regexp {^==== \S+ .* FAILED$} $line]} {
                append ::failing $line \n
            }
        }
        return $data
    }
}
chan push stdout ::failwatch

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

chan pop stdout
foreach failure $failures {
    lassign $failure name file text
    puts "tcltest: $name of $file failed"
    set lines [split [string trim $text] \n]
    foreach line [lrange $lines 0 19] {
        puts "    $line"
    }
    if {[llength $lines] > 20} {
        puts "    ([expr {[llength $lines] - 20}] more lines above, in the case's own report)"
    }
}
foreach file $broken {
    puts "tcltest: $file stopped with an error (above)"
}

set failed [expr {$total(Failed) + [llength $broken]}]
if {$total(Skipped) > 0} {
    puts "tcltest: $total(Skipped) cases were skipped, and nothing may be"
}
puts "tcltest: $total(Passed) passed, $failed failed"
exit [expr {$failed + $total(Skipped) > 0}]
