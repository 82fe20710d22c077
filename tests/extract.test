# Tables, edges and C_comp from sweeps and waveforms
source [file join [file dirname [info script]] common.tcl]

set folder [scratch extract]

# Sweeps over the whole lattice from three distinct curves
proc lattice {script} {
    set table [dict create]
    for {set index -420} {$index <= 720} {incr index} {
        set volt [expr {$index * 0.01}]
        dict set table $index [expr $script]
    }
    return $table
}
set low [lattice {0.001 * $volt + 0.002}]
set high [lattice {-0.003 + 0.0005 * $volt}]
set off [lattice {0.0001 * $volt * $volt - 0.0002}]
proc z {volt} {expr {0.0001 * $volt * $volt - 0.0002}}

test iv-subtraction {each table is its sweep less the Z sweep at the same pad voltage} -body {
    set tables [::sovita::extract::ivTables $low $high $off 3.0 {-1.00 1.40}]
    list [format %.6g [lindex [dict get $tables pulldown] 0]] [format %.6g [lindex [dict get $tables pullup] 0]] \
        [format %.6g [lindex [dict get $tables pulldown] 1]] [format %.6g [lindex [dict get $tables pullup] 1]]
} -result [list [format %.6g [expr {0.001 * -1.0 + 0.002 - [z -1.0]}]] \
    [format %.6g [expr {-0.003 + 0.0005 * 4.0 - [z 4.0]}]] \
    [format %.6g [expr {0.001 * 1.4 + 0.002 - [z 1.4]}]] \
    [format %.6g [expr {-0.003 + 0.0005 * 1.6 - [z 1.6]}]]]

test iv-clamp-split {the clamps split the Z current at VDDIO/2 and count it once} -body {
    set tables [::sovita::extract::ivTables $low $high $off 3.0 {1.40 1.49 1.50 1.51 1.60}]
    set grid [dict get $tables grid]
    set sums {}
    foreach pad {1.40 1.50 1.60} {
        set gnd [lindex [dict get $tables gnd] [lsearch $grid $pad]]
        set power [lindex [dict get $tables power] [lsearch $grid [format %.2f [expr {3.0 - $pad}]]]]
        lappend sums [expr {abs($gnd + $power - [z $pad]) < 1e-15}]
    }
    list [lmap value [dict get $tables gnd] {format %.4g $value}] [lmap value [dict get $tables power] {format %.4g $value}] $sums
} -result [list [list [format %.4g [z 1.4]] [format %.4g [z 1.49]] 0 0 0] \
    [list [format %.4g [z 1.6]] [format %.4g [z 1.51]] [format %.4g [z 1.5]] 0 0] {1 1 1}]

test iv-missing-point {a grid point that the sweep lacks fails} -body {
    ::sovita::extract::ivTables [dict remove $low -100] $high $off 3.0 {-1.00}
} -returnCodes error -result {the LOW sweep has no point at -1.00 V}

test interpolate-off-grid {values between points, in the last interval and beyond the ends} -body {
    set xs {0.0 1.0 3.0 7.0}
    set ys {2.0 -1.0 5.0 13.0}
    lmap x {0.5 2.0 6.0 7.0 -1.0 9.0} {::sovita::extract::interpolate $xs $ys $x}
} -result {0.5 2.0 11.0 13.0 2.0 13.0}

test interpolate-garbled {a curve with fewer values than points fails} -body {
    ::sovita::extract::interpolate {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {a curve needs two points or more and as many values*}

# Edge of 1 V from 1 ns to 2 ns, held after
set times {0 1e-9 2e-9 5e-9 11.1e-9}
set rising {0 0 1 1 1}
set falling {3.3 3.3 0.3 0.3 0.3}

test ramp-rise {20% to 80% of a straight rising edge} -body {
    lassign [::sovita::extract::ramp [::sovita::extract::edge $times $rising 0.5e-9 11.1e-9]] step duration
    list [format %.6f $step] [format %.6g $duration]
} -result {0.600000 6e-10}

test ramp-fall {20% to 80% of a straight falling edge} -body {
    lassign [::sovita::extract::ramp [::sovita::extract::edge $times $falling 0.5e-9 11.1e-9]] step duration
    list [format %.6f $step] [format %.6g $duration]
} -result {1.800000 6e-10}

test edge-shift {time zero is the stimulus crossing} -body {
    set wave [::sovita::extract::edge $times $rising 0.5e-9 11.1e-9]
    list [lindex [dict get $wave times] 0] [format %.4g [dict get $wave settle]] [dict get $wave start] [dict get $wave end]
} -result {0.0 1.5e-09 0.0 1}

test settle-inside {an edge that settles 2.001 ns before the end of the run is taken} -body {
    set end 11.1e-9
    set last [expr {$end - 2.001e-9}]
    set wave [::sovita::extract::edge [list 0 1e-9 2e-9 $last $end] {0 0 0.9 1.0 1.0} 0.5e-9 $end]
    format %.4g [expr {[dict get $wave settle] + 0.5e-9}]
} -result 9.099e-09

test settle-past {an edge still moving 1.999 ns before the end of the run fails} -body {
    set end 11.1e-9
    set last [expr {$end - 1.999e-9}]
    ::sovita::extract::edge [list 0 1e-9 2e-9 $last $end] {0 0 0.9 1.0 1.0} 0.5e-9 $end
} -returnCodes error -match glob -result {the pad was still moving at 9.101e-09 s*}

test edge-none {a pad that does not move fails} -body {
    ::sovita::extract::edge {0 1e-9 2e-9} {0.5 0.5 0.5005} 0.5e-9 2e-9
} -returnCodes error -match glob -result {the pad moved by 0.0005 V, so the edge never came}

test crossing-none {a level the waveform never reaches fails} -body {
    ::sovita::extract::crossing {0 1 2} {0 0.5 0.6} 0.8
} -returnCodes error -result {the waveform never crosses 0.8 V}

# Write a small DC sweep as ngspice writes a binary raw file
proc writeSweep {path names columns} {
    set count [llength [lindex $columns 0]]
    set header "Title: * synthetic sweep\nPlotname: DC transfer characteristic\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $count\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set numbers {}
    for {set point 0} {$point < $count} {incr point} {
        foreach column $columns {
            lappend numbers [lindex $column $point]
        }
    }
    set stream [open $path wb]
    puts -nonewline $stream [encoding convertto iso8859-1 $header][binary format q* $numbers]
    close $stream
    return $path
}
set pads {1.00 1.01 1.02 1.03 1.04 1.05 1.06}

test thresholds-hand {10% and 90% points between lattice points, against the hand calculation in the comment} -body {
    # The 10% level 0.12 V lies between 0.05 V and 0.4 V, at 1.02 + 0.01 * 0.07 / 0.35 V,
    # and the 90% level 1.08 V between 0.9 V and 1.2 V, at 1.04 + 0.01 * 0.18 / 0.3 V.
    set path [writeSweep [file join $folder hand.raw] {v(v-sweep) i(vpad) v(p2c)} \
        [list $pads {0 0 0 0 0 0 0} {0 0 0.05 0.4 0.9 1.2 1.2}]]
    set found [::sovita::extract::inputThresholds $path 1.2]
    list [format %.6f [dict get $found low]] [format %.6f [dict get $found high]]
} -result {1.022000 1.046000}

test thresholds-offset {the swing is taken from where p2c starts, not from 0 V} -body {
    set found [::sovita::extract::thresholds $pads {0.1 0.1 0.1 0.6 1.1 1.1 1.1} 1.0]
    list [format %.6f [dict get $found low]] [format %.6f [dict get $found high]]
} -result {1.022000 1.038000}

test thresholds-flat {p2c that never moves fails} -body {
    ::sovita::extract::inputThresholds [writeSweep [file join $folder flat.raw] {v(v-sweep) v(p2c)} \
        [list $pads {0 0 0 0 0 0 0}]] 1.2
} -returnCodes error -match glob -result {*flat.raw: p2c moved by 0 V over the sweep, less than 90% of VDD (1.2 V), so the input never switched}

test thresholds-swing-inside {a swing of 90.1% of VDD is taken} -body {
    dict keys [::sovita::extract::thresholds $pads {0 0 0 0.5 0.901 0.901 0.901} 1.0]
} -result {low high}

test thresholds-swing-past {a swing of 89.9% of VDD fails} -body {
    ::sovita::extract::thresholds $pads {0 0 0 0.5 0.899 0.899 0.899} 1.0
} -returnCodes error -match glob -result {p2c moved by 0.899 V over the sweep, less than 90% of VDD (1 V)*}

test thresholds-twice {p2c that crosses its 10% level more than once fails} -body {
    ::sovita::extract::thresholds $pads {0 0.5 0 0.5 1.2 1.2 1.2} 1.2
} -returnCodes error -result {p2c crosses its 10% level 3 times (1.0024, 1.0176, 1.0224 V), where one rising edge was expected}

test thresholds-missing {an input sweep without p2c fails} -body {
    ::sovita::extract::inputThresholds [writeSweep [file join $folder nop2c.raw] {v(v-sweep) i(vpad)} \
        [list $pads {0 0 0 0 0 0 0}]] 1.2
} -returnCodes error -match glob -result {*nop2c.raw: raw data holds no vector v(p2c)*}

test thresholds-truncated {an input sweep cut short fails} -body {
    set stream [open [file join $folder hand.raw] rb]
    set data [read $stream]
    close $stream
    set stream [open [file join $folder cut.raw] wb]
    puts -nonewline $stream [string range $data 0 end-8]
    close $stream
    ::sovita::extract::inputThresholds [file join $folder cut.raw] 1.2
} -returnCodes error -match glob -result {*truncated*}

test thresholds-falling {a sweep whose pad voltage falls fails} -body {
    ::sovita::extract::thresholds [lreverse $pads] {0 0 0.05 0.4 0.9 1.2 1.2} 1.2
} -returnCodes error -result {the pad voltage does not rise from 1.06 V to 1.05 V}

test thresholds-garbled {a sweep with fewer values of p2c than pad voltages fails} -body {
    ::sovita::extract::thresholds $pads {0 0 0.05 0.4 0.9 1.2} 1.2
} -returnCodes error -result {the sweep has 7 pad voltages and 6 values of p2c}

progress "AC run of a 1 pF capacitor for the C_comp measurement"
runDeck $folder cap {* one capacitor at the pad
Vpad pad 0 dc 1.65 ac 1
C1 pad 0 1p
R1 pad 0 1meg
.control
set num_threads=1
set filetype=binary
ac lin 1 10meg 10meg
write ccomp.raw i(Vpad)
quit 0
.endc
.end
}

test ccomp-hand {C_comp of a 1 pF capacitor in parallel with 1 Mohm is 1 pF} -body {
    format %.6g [expr {[::sovita::extract::ccomp [file join $folder ccomp.raw] 10e6] * 1e12}]
} -result 1

test ccomp-not-ac {a DC raw file is no AC run} -body {
    runDeck $folder notac {* a DC sweep
Vpad pad 0 0
R1 pad 0 1k
.control
set num_threads=1
set filetype=binary
dc Vpad 0 1 0.5
write dc.raw i(Vpad)
quit 0
.endc
.end
}
    ::sovita::extract::ccomp [file join $folder dc.raw] 10e6
} -returnCodes error -match glob -result {*holds no complex data, so it is no AC run}

cleanupTests
