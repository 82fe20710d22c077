# Waveforms of the surrogate

package require Tcl 8.6
package require sovita::spice
package require sovita::plan
package require sovita::extract
package require sovita::behave
package require sovita::pool

namespace eval ::sovita::surrogate {}

# Edge measures

# Delay of the 50% point after the c2p crossing, and the 20% to 80% time
proc ::sovita::surrogate::measure {wave} {
    set start [dict get $wave start]
    set end [dict get $wave end]
    set delay [::sovita::extract::crossing [dict get $wave times] [dict get $wave volts] \
        [expr {($start + $end) / 2.0}]]
    lassign [::sovita::extract::ramp $wave] step edge
    return [dict create delay $delay edge $edge]
}

# Training wave of each edge: rising into ground, falling into VDDIO
proc ::sovita::surrogate::trainingWave {edge} {
    return [dict get {rise rise.gnd fall fall.vddio} $edge]
}

# Model transient

# Model tables on a 10 mV lattice of pad voltage, so that a lookup is one index.
# Every table row lies on that lattice, so the resampling is exact.
proc ::sovita::surrogate::padLattice {tables} {
    set vddio [dict get $tables vddio]
    set step 0.01
    set low [expr {round(-2.0 / $step)}]
    set high [expr {round(($vddio + 2.0) / $step)}]
    set pullup {}
    set pulldown {}
    set clamps {}
    for {set index $low} {$index <= $high} {incr index} {
        set volt [expr {$index * $step}]
        set mirror [expr {$vddio - $volt}]
        lappend pullup [::sovita::behave::current [dict get $tables pullup] $mirror]
        lappend pulldown [::sovita::behave::current [dict get $tables pulldown] $volt]
        lappend clamps [expr {[::sovita::behave::current [dict get $tables gnd] $volt] \
            + [::sovita::behave::current [dict get $tables power] $mirror]}]
    }
    return [dict create start [expr {$low * $step}] step $step pullup $pullup pulldown $pulldown \
        clamps $clamps vddio $vddio ccomp [dict get $tables ccomp]]
}

# Coefficients of an anchor's edge on a time grid, warped by a shift and a stretch about
# the anchor's own 50% point
proc ::sovita::surrogate::warped {coefficients centre shift stretch times} {
    set source [dict get $coefficients times]
    set result [dict create ku {} kd {}]
    foreach time $times {
        set at [expr {$centre + ($time - $centre - $shift) / $stretch}]
        foreach key {ku kd} {
            dict lappend result $key [::sovita::extract::interpolate $source [dict get $coefficients $key] $at]
        }
    }
    return $result
}

# Current into the model and its slope at one pad voltage
proc ::sovita::surrogate::modelCurrent {lattice ku kd volt} {
    set start [dict get $lattice start]
    set step [dict get $lattice step]
    set last [expr {[llength [dict get $lattice clamps]] - 1}]
    set position [expr {($volt - $start) / $step}]
    set index [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set share [expr {min(max($position - $index, 0.0), 1.0)}]
    set next [expr {$index + 1}]
    set current 0.0
    set slope 0.0
    foreach key {pullup pulldown clamps} weight [list $ku $kd 1.0] {
        set values [dict get $lattice $key]
        set y0 [lindex $values $index]
        set y1 [lindex $values $next]
        set current [expr {$current + $weight * ($y0 + ($y1 - $y0) * $share)}]
        set slope [expr {$slope + $weight * ($y1 - $y0) / $step}]
    }
    return [list $current $slope]
}

# Pad voltage of the model into a fixture, trapezoidal steps from the c2p crossing on
proc ::sovita::surrogate::play {lattice coefficients centre shift stretch fixture resistance stop} {
    variable playStep
    set ccomp [dict get $lattice ccomp]
    set times {}
    set count [expr {int(ceil($stop / $playStep))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $playStep}]
    }
    set switching [warped $coefficients $centre $shift $stretch $times]
    set kus [dict get $switching ku]
    set kds [dict get $switching kd]

    # Start from the operating point
    set volt [solvePoint $lattice [lindex $kus 0] [lindex $kds 0] $fixture $resistance 0.0 0.0 [expr {$fixture + 0.0}]]
    lassign [modelCurrent $lattice [lindex $kus 0] [lindex $kds 0] $volt] current
    set previousNet [expr {($fixture - $volt) / $resistance - $current}]
    set volts [list $volt]
    set conductance [expr {2.0 * $ccomp / $playStep}]
    for {set index 1} {$index <= $count} {incr index} {
        set ku [lindex $kus $index]
        set kd [lindex $kds $index]
        set volt [solvePoint $lattice $ku $kd $fixture $resistance $conductance \
            [expr {$conductance * $volt + $previousNet}] $volt]
        lassign [modelCurrent $lattice $ku $kd $volt] current
        set previousNet [expr {($fixture - $volt) / $resistance - $current}]
        lappend volts $volt
    }
    return [list $times $volts]
}

# Root of G V + I(V) - (V_fixture - V) / R = history, by Newton's method with a bounded step
proc ::sovita::surrogate::solvePoint {lattice ku kd fixture resistance conductance history guess} {
    set volt $guess
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        lassign [modelCurrent $lattice $ku $kd $volt] current slope
        set residual [expr {$conductance * $volt + $current - ($fixture - $volt) / $resistance - $history}]
        set derivative [expr {$conductance + $slope + 1.0 / $resistance}]
        if {$derivative <= 0} {
            set derivative [expr {$conductance + 1.0 / $resistance}]
        }
        set step [expr {-$residual / $derivative}]
        set step [expr {max(min($step, 0.2), -0.2)}]
        set volt [expr {$volt + $step}]
        if {abs($step) < 1e-7} {
            return $volt
        }
    }
    error "the model's pad voltage did not converge at ku [format %.4g $ku], kd [format %.4g $kd]"
}

# Waveform of the model into one fixture, as the extraction gives a waveform
proc ::sovita::surrogate::modelWave {lattice coefficients centre shift stretch fixture} {
    set stop [expr {[::sovita::plan::runEnd] - [::sovita::plan::stimulusCross]}]
    set level [expr {$fixture eq "gnd" ? 0.0 : [dict get $lattice vddio]}]
    lassign [play $lattice $coefficients $centre $shift $stretch $level 50.0 $stop] times volts
    return [::sovita::extract::edge $times $volts 0.0 $stop]
}

# Shift and stretch of an anchor's coefficients that give the edge a delay and an edge time
proc ::sovita::surrogate::warp {lattice coefficients anchorMeasure target fixture} {
    variable warpRounds
    variable warpDelay
    variable warpEdge
    set centre [dict get $anchorMeasure delay]
    set shift [expr {[dict get $target delay] - $centre}]
    set stretch [expr {[dict get $target edge] / [dict get $anchorMeasure edge]}]
    for {set round 0} {$round < $warpRounds} {incr round} {
        set wave [modelWave $lattice $coefficients $centre $shift $stretch $fixture]
        set found [measure $wave]
        set delayError [expr {[dict get $target delay] - [dict get $found delay]}]
        set edgeRatio [expr {[dict get $target edge] / [dict get $found edge]}]
        if {abs($delayError) <= $warpDelay && abs($edgeRatio - 1) <= $warpEdge} {
            return [dict create shift $shift stretch $stretch centre $centre wave $wave]
        }
        set shift [expr {$shift + $delayError}]
        set stretch [expr {$stretch * $edgeRatio}]
        if {$stretch <= 0.05 || $stretch >= 20} {
            break
        }
    }
    error "the model's edge can't be brought to a delay of [format %.1f [expr {[dict get $target delay] * 1e12}]] ps\
        and an edge time of [format %.1f [expr {[dict get $target edge] * 1e12}]] ps in $warpRounds rounds"
}

# Delay and edge-time trends of each process and edge, against the three offsets
proc ::sovita::surrogate::fitTiming {corners} {
    set references [references $corners]
    set fits [dict create]
    dict for {process reference} $references {
        foreach edge {rise fall} {
            set base [dict get $corners $reference measure $edge]
            set delayRows {}
            set edgeRows {}
            dict for {name data} $corners {
                set roles [dict get $data roles]
                if {$name eq $reference || [dict get $data corner process] ne $process
                        || ("transient" ni $roles && "anchor" ni $roles) || ![dict exists $data measure $edge]} {
                    continue
                }
                set terms [offsets [dict get $data corner]]
                set found [dict get $data measure $edge]
                lappend delayRows [list $terms [expr {[dict get $found delay] - [dict get $base delay]}]]
                lappend edgeRows [list $terms [expr {log([dict get $found edge] / [dict get $base edge])}]]
            }
            if {[catch {
                dict set fits $process $edge delay [dict get [leastSquares $delayRows] coefficients]
                dict set fits $process $edge edge [dict get [leastSquares $edgeRows] coefficients]
            } message]} {
                error "the $edge delay trend of process $process can't be fitted: $message"
            }
        }
    }
    return $fits
}

# Predicted delay and edge time of an edge, from the anchor's and the trend
proc ::sovita::surrogate::predictMeasure {model corner anchor edge} {
    set process [dict get $corner process]
    set fit [dict get $model timing $process $edge]
    set anchorData [dict get $model corners $anchor]
    set here [offsets $corner]
    set there [offsets [dict get $anchorData corner]]
    set base [dict get $anchorData measure $edge]
    set delay [expr {[dict get $base delay] + [dot [dict get $fit delay] $here] - [dot [dict get $fit delay] $there]}]
    set edgeTime [expr {[dict get $base edge] * exp([dot [dict get $fit edge] $here] - [dot [dict get $fit edge] $there])}]
    return [dict create delay $delay edge $edgeTime]
}

# Waveforms of a corner: its tables driven by the anchor's switching coefficients,
# shifted and stretched to the predicted delay and edge time. The training fixture of
# each edge is always played, the other fixtures as asked.
proc ::sovita::surrogate::trendWaves {model corner anchor behave fixtures} {
    set anchorData [dict get $model corners $anchor]
    set lattice [padLattice $behave]
    set waves [dict create]
    foreach edge {rise fall} {
        set target [predictMeasure $model $corner $anchor $edge]
        set coefficients [dict get $anchorData coefficients $edge]
        set training [lindex [split [trainingWave $edge] .] 1]
        set found [warp $lattice $coefficients [dict get $anchorData measure $edge] $target $training]
        dict set waves $edge.$training [dict get $found wave]
        foreach fixture $fixtures {
            if {$fixture ne $training} {
                dict set waves $edge.$fixture [modelWave $lattice $coefficients [dict get $found centre] \
                    [dict get $found shift] [dict get $found stretch] $fixture]
            }
        }
    }
    return $waves
}

# Every table and trend waveform of a corner
proc ::sovita::surrogate::predictCorner {model corner {exclude {}} {fixtures {gnd vddio}}} {
    set predicted [predictTables $model $corner $exclude]
    set anchor [dict get $predicted anchor]
    set ccomp [dict get $model corners $anchor ccomp]
    set tables [dict get $predicted tables]
    set behave [behaveForm $tables [dict get $corner vddio] $ccomp]
    return [dict create corner $corner anchor $anchor iv $tables tables $behave ccomp $ccomp \
        waves [trendWaves $model $corner $anchor $behave $fixtures]]
}

# Held-out waveform residual of a transient corner, in % of the direct swing, worst and by edge
proc ::sovita::surrogate::waveResidual {model name} {
    set data [dict get $model corners $name]
    set predicted [predictCorner $model [dict get $data corner] $name {}]
    set worst [dict create pct -1 edges {}]
    foreach edge {rise fall} {
        set key [trainingWave $edge]
        set pct [waveDifference [dict get $predicted waves $key] [dict get $data waves $key]]
        dict set worst edges $edge $pct
        if {$pct > [dict get $worst pct]} {
            dict set worst pct $pct
            dict set worst wave $key
            dict set worst anchor [dict get $predicted anchor]
        }
    }
    return $worst
}

# Largest difference of a waveform from a direct one over the direct one's points, in % of its swing
proc ::sovita::surrogate::waveDifference {wave direct} {
    set swing [expr {abs([dict get $direct end] - [dict get $direct start])}]
    if {$swing <= 0} {
        error "the direct waveform has no swing"
    }
    set times [dict get $wave times]
    set volts [dict get $wave volts]
    set stop [lindex $times end]
    set worst 0.0
    foreach time [dict get $direct times] volt [dict get $direct volts] {
        if {$time > $stop} {
            break
        }
        set worst [expr {max($worst, abs([::sovita::extract::interpolate $times $volts $time] - $volt))}]
    }
    return [expr {100.0 * $worst / $swing}]
}

# Worst held-out waveform residual of a process and edge, in % of swing
proc ::sovita::surrogate::edgeWave {model process edge} {
    set worst ""
    dict for {name found} [dict get $model residuals wave] {
        if {[dict get $model corners $name corner process] eq $process} {
            set pct [dict get $found edges $edge]
            if {$worst eq "" || $pct > $worst} {
                set worst $pct
            }
        }
    }
    if {$worst eq ""} {
        error "the surrogate of [dict get $model pad] holds no held-out transient of $process, so the path of its waveforms is undecided"
    }
    return $worst
}

# Path of each edge's waveforms at a corner of a process: the trend where its held-out
# residual is within half the S10 limit, else the paired transient at the corner
proc ::sovita::surrogate::wavePaths {model process} {
    variable waveLimit
    set paths [dict create]
    foreach edge {rise fall} {
        set residual [edgeWave $model $process $edge]
        dict set paths $edge [dict create residual $residual \
            path [expr {$residual <= 0.5 * $waveLimit ? "trend" : "pair"}]]
    }
    return $paths
}

# Line of a report that names an edge's path and the residual that decided it
proc ::sovita::surrogate::pathLine {process edge found} {
    variable waveLimit
    set name [expr {$edge eq "rise" ? "rising" : "falling"}]
    set residual [format %.2f [dict get $found residual]]
    if {[dict get $found path] eq "trend"} {
        return "$name edge from the trend, whose held-out residual at $process ($residual% of swing)\
            is within half the [format %g $waveLimit]% limit"
    }
    return "$name edge from the paired transient at the corner, because the trend's held-out\
        residual at $process ($residual% of swing) is past half the [format %g $waveLimit]% limit"
}

# Waveforms and C_comp of a corner from its paired transient and AC run
proc ::sovita::surrogate::sweepCorner {pad corner build workers} {
    set paths [::sovita::flow::netlists $build]
    dict set corner label [label [dict get $corner process] [dict get $corner vddio] [dict get $corner vdd] [dict get $corner temp]]
    set jobs [lmap run {pair ccomp} {::sovita::plan::job $pad $corner $run $paths}]
    lassign [::sovita::pool::run $build $jobs -jobs $workers -quiet 1] results counts
    set found [dict create runs [dict get $counts total] started [dict get $counts started]]
    foreach job $jobs {
        set id [dict get $job id]
        set result [dict get $results $id]
        if {[dict get $result status] ne "ok"} {
            error "run $id failed: [dict get $result message]"
        }
        set folder [dict get $result folder]
        if {[string match *.ccomp $id]} {
            dict set found ccomp [::sovita::extract::ccomp [file join $folder ccomp.raw] $::sovita::plan::ccompFrequency]
        } else {
            dict set found waves [::sovita::extract::pairWaves [file join $folder vt_pair.raw]]
        }
    }
    return $found
}

package provide sovita::waves 0.1
