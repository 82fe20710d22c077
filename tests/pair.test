# Paired transient of a predicted corner, and the rule that chooses it
source [file join [file dirname [info script]] common.tcl]

set build [scratch pair]

# Samples of a paired run that settle at 2 ns after each stimulus start, with one sample
# off its settled value by a share of the swing in the last 2 ns of a window
proc pairSamples {offEdge share} {
    set times {}
    set gnd {}
    set vddio {}
    lassign [::sovita::plan::pairTimes] riseStart fallStart
    for {set index 0} {$index <= 4230} {incr index} {
        set time [expr {$index * 5e-12}]
        set high [expr {$time > $riseStart + 2e-9 && $time <= $fallStart + 2e-9}]
        set level [expr {$high ? 1.0 : 0.0}]
        if {$offEdge eq "rise" && abs($time - 9.5e-9) < 1e-15} {
            set level [expr {1.0 - $share}]
        }
        if {$offEdge eq "fall" && abs($time - 19.5e-9) < 1e-15} {
            set level $share
        }
        lappend times $time
        lappend gnd $level
        lappend vddio [expr {2.0 + $level}]
    }
    return [list $times $gnd $vddio]
}

test pair-settle-window {an edge off by 0.11% of its swing in the last 2 ns of its window fails naming the edge, 0.09% passes} -body {
    set results {}
    foreach edge {rise fall} {
        foreach share {0.0009 0.0011} {
            lassign [pairSamples $edge $share] times gnd vddio
            if {[catch {::sovita::extract::pairEdges $times $gnd $vddio} message]} {
                lappend results [regexp -inline {^the \w+ edge into 50 ohm to ground} $message]
            } else {
                lappend results passed
            }
        }
    }
    set results
} -result {passed {{the rising edge into 50 ohm to ground}} passed {{the falling edge into 50 ohm to ground}}}

test pair-window-times {each table starts at its own stimulus crossing} -body {
    lassign [pairSamples none 0] times gnd vddio
    set waves [::sovita::extract::pairEdges $times $gnd $vddio]
    lmap key {rise.gnd rise.vddio fall.gnd fall.vddio} {
        format "%.3f %.3f %.3g" [dict get $waves $key start] [dict get $waves $key end] [dict get $waves $key settle]
    }
} -result {{0.000 1.000 1.95e-09} {2.000 3.000 1.95e-09} {1.000 0.000 1.95e-09} {3.000 2.000 1.95e-09}}

test pair-short-run {a run that stops before the end of the falling window fails} -body {
    lassign [pairSamples none 0] times gnd vddio
    ::sovita::extract::pairEdges [lrange $times 0 4000] [lrange $gnd 0 4000] [lrange $vddio 0 4000]
} -returnCodes error -result {the run stopped at 2e-08 s, before the end of the falling window at 2.115e-08 s}

test pair-deck {two pads with their own pad and p2c nets, one pulse, the stall rule and twice the step budget} -body {
    set paths [dict create netlist /kit/sg13g2_io.spi diodes /build/diodes.lib]
    set deck [::sovita::plan::pairDeck sg13g2_IOPadInOut30mA typ $paths 0]
    list [regexp -all -line {^Xpad_(gnd|vddio) .* p2c_\1 c2p c2p_en pad_\1 sg13g2_IOPadInOut30mA$} $deck] \
        [regexp -line {^Vc2p c2p 0 pwl\(0 0 1e-09 0 1.1e-09 1.2 1.1e-08 1.2 1.11e-08 0\)$} $deck] \
        [regexp -line {^tran 5e-12 2.115e-08 0 2e-11$} $deck] [regexp -line {^while rounds < 12$} $deck] \
        [regexp -line {^Rvddio pad_vddio iovdd 50$} $deck] [regexp -line {^optran 1 1 1 0 10u 0$} $deck]
} -result {2 1 1 1 1 1}

# Rule of the waveforms

proc residualModel {entries} {
    set model [dict create pad sg13g2_IOPadOut4mA corners {} residuals {current {} wave {}}]
    foreach {name process rise fall} $entries {
        dict set model corners $name corner process $process
        dict set model residuals wave $name [dict create pct [expr {max($rise, $fall)}] edges [dict create rise $rise fall $fall]]
    }
    return $model
}

test rule-half-limit {an edge within half the S10 limit takes the trend and one just past takes the paired transient, per process and edge} -body {
    set results {}
    foreach order {0 1} {
        set entries {tt_a tt 2.49 2.51 ss_a ss 2.51 2.49 tt_b tt 1.0 1.0 ss_b ss 0.5 0.5}
        if {$order} {
            set entries [concat [lrange $entries 8 end] [lrange $entries 0 7]]
        }
        set model [residualModel $entries]
        foreach process {tt ss} {
            set paths [::sovita::surrogate::wavePaths $model $process]
            lappend results $process [dict get $paths rise path] [dict get $paths fall path] \
                [format %.2f [dict get $paths rise residual]]
        }
    }
    set results
} -result {tt trend pair 2.49 ss pair trend 2.51 tt trend pair 2.49 ss pair trend 2.51}

test rule-worst-corner {the worst held-out corner of a process and edge decides, whichever comes first} -body {
    set results {}
    foreach entries {{tt_a tt 0.5 3.0 tt_b tt 3.5 0.2} {tt_b tt 3.5 0.2 tt_a tt 0.5 3.0}} {
        set paths [::sovita::surrogate::wavePaths [residualModel $entries] tt]
        lappend results [dict get $paths rise residual] [dict get $paths fall residual]
    }
    set results
} -result {3.5 3.0 3.5 3.0}

test rule-undecided {a process with no held-out transient can't be decided and fails} -body {
    ::sovita::surrogate::wavePaths [residualModel {tt_a tt 1.0 1.0}] sf
} -returnCodes error -result {the surrogate of sg13g2_IOPadOut4mA holds no held-out transient of sf, so the path of its waveforms is undecided}

# Paired runs against four separate ones: one corner of each sample pad, the last the
# slowest settling measured (DR24)
set corners [dict create \
    sg13g2_IOPadOut4mA {label pair_max process ff vddio 3.6 vdd 1.32 temp -40} \
    sg13g2_IOPadTriOut16mA {label pair_min process ss vddio 3.0 vdd 1.08 temp 125} \
    sg13g2_IOPadInOut30mA {label pair_sf process sf vddio 3.6 vdd 1.08 temp 125}]

test pair-second-simulation {each table of the paired run within 1% of swing of its own run, over 50% with the fixtures exchanged} -body {
    set paths [::sovita::flow::netlists $build]
    set jobs {}
    dict for {pad corner} $corners {
        foreach run {pair rise.gnd rise.vddio fall.gnd fall.vddio} {
            lappend jobs [::sovita::plan::job $pad $corner $run $paths]
        }
    }
    progress "running [llength $jobs] transients of three pads, about 40 CPU seconds"
    lassign [::sovita::pool::run $build $jobs -jobs 4 -quiet 1] results
    set found {}
    dict for {pad corner} $corners {
        set label [dict get $corner label]
        set pair [::sovita::extract::pairWaves [file join [dict get $results $pad.$label.pair folder] vt_pair.raw]]
        set worst 0.0
        set exchanged Inf
        foreach key {rise.gnd rise.vddio fall.gnd fall.vddio} other {rise.vddio rise.gnd fall.vddio fall.gnd} {
            set own [::sovita::extract::waveform [file join [dict get $results $pad.$label.$key folder] vt.raw] \
                [::sovita::plan::stimulusCross] [::sovita::plan::runEnd]]
            set worst [expr {max($worst, [::sovita::surrogate::waveDifference [dict get $pair $key] $own])}]
            set swapped [::sovita::extract::waveform [file join [dict get $results $pad.$label.$other folder] vt.raw] \
                [::sovita::plan::stimulusCross] [::sovita::plan::runEnd]]
            set exchanged [expr {min($exchanged, [::sovita::surrogate::waveDifference [dict get $pair $key] $swapped])}]
        }
        progress "$pad at $label: worst [format %.3f $worst]% of swing, exchanged fixtures at least [format %.1f $exchanged]%,\
            rising into ground settled [format %.2f [expr {[dict get $pair rise.gnd settle] * 1e9}]] ns after its crossing"
        lappend found [expr {$worst <= 1.0}] [expr {$exchanged > 50.0}]
    }
    set found
} -result {1 1 1 1 1 1}

cleanupTests
