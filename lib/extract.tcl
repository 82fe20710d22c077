# I-V tables, V-t tables, ramp and C_comp

package require Tcl 8.6
package require sovita::spice
package require sovita::plan

namespace eval ::sovita::extract {}

# Current into the pad of one sweep, keyed by its 10 mV lattice index
proc ::sovita::extract::sweep {path source} {
    set raw [::sovita::spice::readRaw $path]
    set volts [::sovita::spice::vector $raw v(v-sweep)]
    set amps [::sovita::spice::vector $raw i($source)]
    set step $::sovita::plan::sweepStep
    set table [dict create]
    foreach volt $volts amp $amps {
        set index [expr {round($volt / $step)}]
        if {abs($index * $step - $volt) > 1e-6} {
            error "$path: sweep point $volt V is off the 10 mV lattice"
        }
        # ngspice gives the current through the source, so the current into the pad is its negative
        dict set table $index [expr {-$amp}]
    }
    return $table
}

proc ::sovita::extract::at {sweep volt what} {
    set index [expr {round($volt / $::sovita::plan::sweepStep)}]
    if {![dict exists $sweep $index]} {
        error "the $what sweep has no point at [format %.2f $volt] V"
    }
    return [dict get $sweep $index]
}

# Four I-V tables on the grid, from the raw files of the three state sweeps
proc ::sovita::extract::ivFolder {folder vddio grid zsource} {
    return [ivTables [sweep [file join $folder low.raw] vpad] [sweep [file join $folder high.raw] vpad] \
        [sweep [file join $folder z.raw] $zsource] $vddio $grid]
}

proc ::sovita::extract::ivTables {low high off vddio grid} {
    set tables [dict create grid $grid pulldown {} pullup {} gnd {} power {}]
    set half [expr {$vddio / 2.0}]
    foreach volt $grid {
        set mirror [expr {$vddio - $volt}]
        set offHere [at $off $volt Z]
        set offMirror [at $off $mirror Z]
        dict lappend tables pulldown [expr {[at $low $volt LOW] - $offHere}]
        dict lappend tables pullup [expr {[at $high $mirror HIGH] - $offMirror}]
        dict lappend tables gnd [expr {$volt < $half - 1e-9 ? $offHere : 0.0}]
        dict lappend tables power [expr {$mirror >= $half - 1e-9 ? $offMirror : 0.0}]
    }
    dict set tables sweeps [dict create low $low high $high z $off]
    return $tables
}

# Value of a piecewise-linear curve at x
proc ::sovita::extract::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a curve needs two points or more and as many values ($count and [llength $ys])"
    }
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# First time a curve crosses a level, between its samples
proc ::sovita::extract::crossing {times volts level} {
    set previousTime [lindex $times 0]
    set previous [lindex $volts 0]
    foreach time [lrange $times 1 end] volt [lrange $volts 1 end] {
        if {($previous - $level) * ($volt - $level) <= 0 && $volt != $previous} {
            return [expr {$previousTime + ($time - $previousTime) * ($level - $previous) / double($volt - $previous)}]
        }
        set previousTime $time
        set previous $volt
    }
    error "the waveform never crosses [format %.4g $level] V"
}

# One edge into one fixture, from the stimulus crossing on
proc ::sovita::extract::waveform {path stimulusCross runEnd} {
    set raw [::sovita::spice::readRaw $path]
    try {
        return [edge [::sovita::spice::vector $raw time] [::sovita::spice::vector $raw v(pad)] $stimulusCross $runEnd]
    } on error {message} {
        error "$path: $message"
    }
}

proc ::sovita::extract::edge {times volts stimulusCross runEnd} {
    set startValue [interpolate $times $volts $stimulusCross]
    set endValue [lindex $volts end]
    set swing [expr {abs($endValue - $startValue)}]
    if {$swing < 1e-3} {
        error "the pad moved by [format %.3g $swing] V, so the edge never came"
    }

    # Settling time: the first sample after the last one outside 0.1% of the swing
    set band [expr {1e-3 * $swing}]
    set outside -1
    set index 0
    foreach volt $volts {
        if {abs($volt - $endValue) > $band} {
            set outside $index
        }
        incr index
    }
    set settle [lindex $times [expr {min($outside + 1, [llength $times] - 1)}]]
    if {$settle > $runEnd - 2e-9} {
        error "the pad was still moving at [format %.4g $settle] s, too close to the end of the run to call it settled"
    }

    set shifted [list 0.0]
    set kept [list $startValue]
    foreach time $times volt $volts {
        if {$time > $stimulusCross} {
            lappend shifted [expr {$time - $stimulusCross}]
            lappend kept $volt
        }
    }
    return [dict create times $shifted volts $kept start $startValue end $endValue \
        settle [expr {$settle - $stimulusCross}]]
}

# Four edges of a paired transient, each from its own stimulus crossing and settled
# within 0.1% of its swing 2 ns before the next edge or the end of the run
proc ::sovita::extract::pairEdges {times gnd vddio} {
    lassign [::sovita::plan::pairTimes] riseStart fallStart
    set half [expr {$::sovita::plan::edgeTime / 2.0}]
    set waves [dict create]
    foreach edge {rise fall} cross [list [expr {$riseStart + $half}] [expr {$fallStart + $half}]] \
            from [list 0.0 $fallStart] to [list $fallStart [::sovita::plan::pairEnd]] {
        foreach fixture {gnd vddio} volts [list $gnd $vddio] {
            set windowTimes {}
            set windowVolts {}
            foreach time $times volt $volts {
                if {$time >= $from - 1e-15 && $time <= $to + 1e-15} {
                    lappend windowTimes $time
                    lappend windowVolts $volt
                }
            }
            if {[lindex $windowTimes end] < $to * (1 - 1e-9)} {
                error "the run stopped at [format %.4g [lindex $times end]] s, before the end of the\
                    [expr {$edge eq "rise" ? "rising" : "falling"}] window at [format %.4g $to] s"
            }
            if {[catch {edge $windowTimes $windowVolts $cross $to} wave]} {
                error "the [expr {$edge eq "rise" ? "rising" : "falling"}] edge into 50 ohm to\
                    [expr {$fixture eq "gnd" ? "ground" : "VDDIO"}]: $wave"
            }
            dict set waves $edge.$fixture $wave
        }
    }
    return $waves
}

proc ::sovita::extract::pairWaves {path} {
    set raw [::sovita::spice::readRaw $path]
    try {
        return [pairEdges [::sovita::spice::vector $raw time] [::sovita::spice::vector $raw v(pad_gnd)] \
            [::sovita::spice::vector $raw v(pad_vddio)]]
    } on error {message} {
        error "$path: $message"
    }
}

# Pool check of a paired transient: every edge settled in its window
proc ::sovita::extract::pairSettled {raw} {
    if {[catch {pairEdges [::sovita::spice::vector $raw time] [::sovita::spice::vector $raw v(pad_gnd)] \
            [::sovita::spice::vector $raw v(pad_vddio)]} message]} {
        return $message
    }
    return ""
}

# 20% to 80% slew of an edge, as a voltage step and a time
proc ::sovita::extract::ramp {wave} {
    set start [dict get $wave start]
    set end [dict get $wave end]
    set times [dict get $wave times]
    set volts [dict get $wave volts]
    set low [expr {$start + 0.2 * ($end - $start)}]
    set high [expr {$start + 0.8 * ($end - $start)}]
    set duration [expr {[crossing $times $volts $high] - [crossing $times $volts $low]}]
    if {$duration <= 0} {
        error "the edge reaches 80% before 20%"
    }
    return [list [expr {abs($high - $low)}] $duration]
}

# Input thresholds of an I/O pad from its input sweep
proc ::sovita::extract::inputThresholds {path vdd} {
    set raw [::sovita::spice::readRaw $path]
    try {
        return [thresholds [::sovita::spice::vector $raw v(v-sweep)] [::sovita::spice::vector $raw v(p2c)] $vdd]
    } on error {message} {
        error "$path: $message"
    }
}

# 10% and 90% points of p2c, pad voltage rising
proc ::sovita::extract::thresholds {volts outputs vdd} {
    set count [llength $volts]
    if {$count < 2 || $count != [llength $outputs]} {
        error "the sweep has $count pad voltages and [llength $outputs] values of p2c"
    }
    foreach previous [lrange $volts 0 end-1] volt [lrange $volts 1 end] {
        if {$volt <= $previous} {
            error "the pad voltage does not rise from $previous V to $volt V"
        }
    }

    set start [lindex $outputs 0]
    set swing [expr {[lindex $outputs end] - $start}]
    if {$swing < 0.9 * $vdd} {
        error "p2c moved by [format %.4g $swing] V over the sweep, less than 90% of VDD ([format %.4g $vdd] V), so the input never switched"
    }

    set found [dict create]
    foreach {key fraction} {low 0.1 high 0.9} {
        set level [expr {$start + $fraction * $swing}]
        set crossings {}
        for {set index 1} {$index < $count} {incr index} {
            set before [lindex $outputs [expr {$index - 1}]]
            set after [lindex $outputs $index]
            if {($before < $level) != ($after < $level)} {
                set from [lindex $volts [expr {$index - 1}]]
                set to [lindex $volts $index]
                lappend crossings [expr {$from + ($to - $from) * ($level - $before) / double($after - $before)}]
            }
        }
        if {[llength $crossings] != 1} {
            error "p2c crosses its [expr {round($fraction * 100)}]% level [llength $crossings] times ([join [lmap volt $crossings {format %.4f $volt}] {, }] V), where one rising edge was expected"
        }
        dict set found $key [lindex $crossings 0]
    }
    return $found
}

# C_comp from the pad admittance of the AC run
proc ::sovita::extract::ccomp {path frequency} {
    set raw [::sovita::spice::readRaw $path]
    if {![dict get $raw _complex]} {
        error "$path holds no complex data, so it is no AC run"
    }
    lassign [lindex [::sovita::spice::vector $raw i(vpad)] 0] real imaginary
    set capacitance [expr {-$imaginary / (2 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {
        error "$path: the pad admittance is not capacitive ([format %.4g $capacitance] F)"
    }
    return $capacitance
}

package provide sovita::extract 0.1
