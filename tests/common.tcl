# Shared set-up of the tests
package require tcltest
namespace import -force ::tcltest::*

set ::home [file dirname [file dirname [file normalize [info script]]]]
if {$::home ni $auto_path} {
    lappend auto_path [file join $::home lib]
}
package require sovita::flow
package require sovita::surrogate
package require sovita::checks

# Scratch folder of one test file
proc scratch {name} {
    set path [file join $::home build ci tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc readFile {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc progress {text} {
    puts "  $text"
    flush stdout
}

# Run one small deck of plain elements, no kit models, and return its folder
proc runDeck {folder name text} {
    file mkdir $folder
    writeFile [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    try {
        exec env PDK=ihp-sg13g2 ngspice -b $name.sp >& $name.out
    } finally {
        cd $here
    }
    return $folder
}

# A record that load takes: every training corner with its roles, and a few fitted numbers
proc fakeRecord {pad} {
    set corners [dict create]
    dict for {name entry} [::sovita::surrogate::trainingSet] {
        dict set corners $name $entry
    }
    set record [dict create format $::sovita::surrogate::format pad $pad axis {-1.0 0.5} \
        coordinates {tt {nmos 0.0 pmos 0.0} sf {nmos -0.5 pmos 0.5}} corners $corners \
        dc {fits {pd {0 {coefficients {1.0 -0.000221 2.0}}}}} \
        timing {tt {rise {delay {1e-12 2e-12} edge {0.1 0.2}}}} residuals {current {} wave {}} added {}]
    dict set record training [::sovita::spice::digest [::sovita::surrogate::trainingText $pad $corners]]
    return $record
}

# One column of I-V tables from a case file: a vddio line, then rows of
# v, pulldown, pullup, gnd clamp and power clamp
proc readTables {path} {
    set iv [dict create grid {} pulldown {} pullup {} gnd {} power {}]
    set vddio ""
    set number 0
    foreach line [split [readFile $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {$words eq ""} {
            continue
        }
        if {[lindex $words 0] eq "vddio" && [llength $words] == 2} {
            set vddio [lindex $words 1]
            continue
        }
        if {[llength $words] != 5 || [lsearch -not [lmap word $words {string is double -strict $word}] 1] >= 0} {
            error "$path line $number: expected five numbers, found '$line'"
        }
        lassign $words volt pulldown pullup gnd power
        dict lappend iv grid [format %.2f $volt]
        foreach name {pulldown pullup gnd power} {
            dict lappend iv $name [expr {double([set $name])}]
        }
    }
    if {$vddio eq "" || [llength [dict get $iv grid]] < 2} {
        error "$path gives no vddio line or fewer than two rows"
    }
    return [dict create vddio $vddio iv $iv]
}

# Largest move of a state sum, as a ratio to max(5%, 0.5 mA), with its pad voltage
proc stateMove {before after vddio state} {
    set layout [::sovita::checks::layout $before $vddio]
    set worst [list 0.0 ""]
    foreach point [dict get $layout points] {
        set old [lindex [::sovita::checks::stateAt $before $layout $state $point] 0]
        set new [lindex [::sovita::checks::stateAt $after $layout $state $point] 0]
        set ratio [expr {abs($new - $old) / max(0.05 * abs($old), 0.5e-3)}]
        if {$ratio > [lindex $worst 0]} {
            set worst [list $ratio [format %.2f [::sovita::checks::volt $point]]]
        }
    }
    return $worst
}
