# Per-state monotonic tables on a pullup that falls inside the clamp region
source [file join [file dirname [file normalize [info script]]] common.tcl]

set path [file join $::home tests cases pullup_in_clamp_region tables.txt]
set case [readTables $path]
set vddio [dict get $case vddio]
set before [dict get $case iv]

# Check the tables and measure how far each state sum moved
progress "clamp region: checking the tables of [file tail [file dirname $path]] at VDDIO $vddio V"
set checked [::sovita::checks::monotonic $before $vddio]
set after [dict get $checked iv]
set failed 0
foreach state {HIGH LOW Z} {
    lassign [stateMove $before $after $vddio $state] ratio at
    progress "clamp region: $state sum moved by [format %.3f $ratio] of max(5%, 0.5 mA)[expr {$at eq "" ? "" : " at $at V"}]"
    if {$ratio > 1.0} {
        puts "clamp region: the $state-state sum moved by more than max(5%, 0.5 mA), at $at V"
        set failed 1
    }
}
exit $failed
