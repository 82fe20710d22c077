# Command line of sovita
source [file join [file dirname [info script]] common.tcl]

set build [scratch command]

proc sovita {args} {
    set code [catch {exec tclsh [file join $::home bin sovita] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test command-unknown-pad {an unknown pad name stops before any run and writes nothing} -body {
    list {*}[sovita ibis -pads nokit_pad -build $build] [glob -nocomplain -directory $build *]
} -result {1 {sovita: unknown pad 'nokit_pad' (known: sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA)} {}}

test command-unknown-option {an unknown option is named} -body {
    sovita ibis -pad sg13g2_IOPadOut16mA -build $build
} -result {1 {sovita: unknown option -pad (known: -build, -columns, -jobs, -launch, -out, -pads)}}

test command-columns {a file without all three columns is refused} -body {
    sovita ibis -pads sg13g2_IOPadOut16mA -columns {typ max} -build $build
} -result {1 {sovita: an IBIS file needs the columns typ, min and max (given: typ max)}}

test command-no-kit {a kit root that does not exist is named, and nothing is run} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
} -body {
    list {*}[sovita ibis -pads sg13g2_IOPadOut16mA -build $build] [glob -nocomplain -directory $build *]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {sovita: no ihp-sg13g2 kit under PDK_ROOT (/nokit)} {}}

test command-usage {an unknown command prints the usage} -body {
    sovita predict
} -result {1 {usage: sovita ibis ?-pads {PAD ...}? ?-build DIR? ?-jobs N? ?-launch PREFIX? ?-out FILE?}}

cleanupTests
