# Claims about the kit's pads, each shown by its own ngspice runs
source [file join [file dirname [info script]] common.tcl]

set build [scratch kit]
set paths [::sovita::flow::netlists $build]

# Netlist copy with the gate antenna diodes of the output clamps removed
set text [readFile [dict get $paths netlist]]
set kept [lmap line [split $text \n] {expr {[regexp -nocase {^XDGATE\s} $line] ? [continue] : $line}}]
set bare [writeFile [file join $build bare.spi] [join $kept \n]]
set removed [expr {[llength [split $text \n]] - [llength $kept]}]
set reference [dict create netlist $bare diodes {}]

proc vtJob {id pad column paths} {
    return [dict create id $id deck [list ::sovita::plan::vtDeck $pad $column rise gnd $paths] \
        outputs [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]]
}

# Transit-time pairs, the ramp for C_comp, the DR4 sweep and the stall, in one pool call
set pad sg13g2_IOPadTriOut16mA
set ramp [dict create pad $pad low 1.55 high 1.75 peak 100e-9 stop 200e-9]
proc rampDeck {pad paths attempt} {
    set fields [::sovita::plan::common $pad typ $paths $attempt]
    dict set fields title "$pad typ: slow triangle on the pad with the driver off"
    dict set fields device [::sovita::plan::device $pad off]
    dict set fields low 1.55
    dict set fields high 1.75
    dict set fields peak 100e-9
    dict set fields stop 200e-9
    dict set fields tstep 0.5e-9
    return [::sovita::spice::fill [::sovita::spice::template ccomp_ramp] $fields]
}
# Rising edge at fs and 25 C with VDD lowered from 1.2 V to 1.1 V, for the second review's first case
proc vddDeck {pad vdd paths attempt} {
    set deck [string map {mos_tt mos_fs} [::sovita::plan::vtDeck $pad typ rise gnd $paths $attempt]]
    return [string map [list "Vvdd vdd 0 1.2" "Vvdd vdd 0 $vdd" "Ven c2p_en 0 1.2" "Ven c2p_en 0 $vdd" "1.1e-09 1.2)" "1.1e-09 $vdd)"] $deck]
}

# Rising edge with the time step held just under and just over 1 ps per 500 points
proc crawlDeck {tmax paths attempt} {
    return [string map [list " 0 2e-11\n" " 0 $tmax\n"] [::sovita::plan::vtDeck sg13g2_IOPadOut16mA typ rise gnd $paths $attempt]]
}

# Slow ramp on an I/O pad with the driver off, up and back down across the input threshold
set ioPad sg13g2_IOPadInOut30mA
set inputRamp [dict create low 0.5 high 0.7 peak 200e-6 stop 400e-6 tmax 200e-9]
proc inputRampDeck {pad paths attempt} {
    set fields [::sovita::plan::common $pad typ $paths $attempt]
    dict set fields title "$pad typ: slow ramp on the pad with the driver off, p2c watched"
    dict set fields diodes ".include [dict get $paths diodes]"
    dict set fields device [::sovita::plan::device $pad]
    dict for {name value} $::inputRamp {
        dict set fields $name $value
    }
    dict set fields tstep [dict get $::inputRamp tmax]
    dict set fields budget [expr {3 * round([dict get $::inputRamp stop] / [dict get $::inputRamp tmax])}]
    return [::sovita::spice::fill [::sovita::spice::template input_ramp] $fields]
}

# DC or AC deck of an I/O pad with sub! left floating
proc floatingDeck {kind pad column paths attempt} {
    set deck [::sovita::plan::${kind}Deck $pad $column $paths $attempt]
    set loose [string map [list ".global sub!\nVsub sub! 0 0\n" ""] $deck]
    if {$loose eq $deck} {
        error "the DC deck holds no sub! tie to take out"
    }
    return $loose
}
set ivJob [lindex [::sovita::plan::jobs [list $ioPad] typ $paths] 0]

set jobs [list \
    [dict replace $ivJob id io.typ] \
    [dict create id input.ramp deck [list inputRampDeck $ioPad $paths] \
        outputs [dict create input.raw [list ::sovita::pool::reaches [dict get $inputRamp stop]]]] \
    [dict replace $ivJob id floating.min deck [list floatingDeck iv sg13g2_IOPadInOut16mA min $paths]] \
    [dict create id floating.ac deck [list floatingDeck ccomp sg13g2_IOPadInOut16mA min $paths] \
        outputs [dict create ccomp.raw {::sovita::pool::points 1}]] \
    [vtJob copy.typ $pad typ $paths] [vtJob bare.typ $pad typ $reference] \
    [vtJob copy.max $pad max $paths] [vtJob bare.max $pad max $reference] \
    [dict create id ac deck [list ::sovita::plan::ccompDeck $pad typ $paths] outputs [dict create ccomp.raw {::sovita::pool::points 1}]] \
    [dict create id ramp deck [list rampDeck $pad $paths] outputs [dict create ramp.raw {::sovita::pool::reaches 200e-9}]] \
    [dict create id dr4 deck [list ::sovita::plan::ivDeck sg13g2_IOPadOut16mA min $paths] \
        outputs [dict create low.raw {::sovita::pool::points 1141} high.raw {::sovita::pool::points 1141} z.raw {::sovita::pool::points 1141}]] \
    [dict create id dr23 deck [list ::sovita::plan::ivDeck sg13g2_IOPadTriOut30mA max $paths] \
        outputs [dict create low.raw {::sovita::pool::points 1141} high.raw {::sovita::pool::points 1141} z.raw {::sovita::pool::points 1141}]] \
    [dict create id vdd1.2 deck [list vddDeck $pad 1.2 $paths] outputs [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]] \
    [dict create id vdd1.1 deck [list vddDeck $pad 1.1 $paths] outputs [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]] \
    [dict create id z.typ deck [list ::sovita::plan::ivDeck $pad typ $paths] \
        outputs [dict create low.raw {::sovita::pool::points 1141} high.raw {::sovita::pool::points 1141} z.raw {::sovita::pool::points 1141}]] \
    [dict create id crawl1.9 deck [list crawlDeck 1.9e-15 $paths] outputs [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]] \
    [dict create id crawl2.1 deck [list crawlDeck 2.1e-15 $paths] outputs [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]] \
    [dict create id stall deck [list ::sovita::plan::vtDeck $pad min rise gnd $reference] \
        outputs [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]]]
progress "running [llength $jobs] kit decks; the stalled one spends its step budget on each of its three attempts, and the input ramp takes about 6 s"
lassign [::sovita::pool::run $build $jobs -quiet 1] results counts

proc padVolts {result} {
    set raw [::sovita::spice::readRaw [file join [dict get $result folder] vt.raw]]
    return [list [::sovita::spice::vector $raw time] [::sovita::spice::vector $raw v(pad)]]
}
proc worstDifference {first second} {
    lassign [padVolts $first] times volts
    lassign [padVolts $second] otherTimes otherVolts
    set worst 0
    for {set step 0} {$step <= 1100} {incr step} {
        set time [expr {$step * 1e-11}]
        set difference [expr {abs([::sovita::extract::interpolate $times $volts $time] - [::sovita::extract::interpolate $otherTimes $otherVolts $time])}]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

test transit-gate-diodes {the reference leaves out the gate antenna diodes of the six output clamps and of the supply clamp} -body {
    set removed
} -result 7

foreach column {typ max} {
    test transit-$column "with the diode copy the rising edge into 50 ohm to ground at $column is within 1 mV of the kit's diodes without gate antenna diodes" -body {
        set worst [worstDifference [dict get $results copy.$column] [dict get $results bare.$column]]
        progress "worst difference at $column: [format %.3g [expr {$worst * 1e3}]] mV"
        expr {$worst < 1e-3}
    } -result 1
}

test cpu-one-thread {one short deck uses no more CPU time than 1.2 times its wall time} -body {
    set folder [file join $build cpu]
    file mkdir $folder
    file copy -force [dict get [::sovita::spice::kit] spiceinit] $folder
    writeFile [file join $folder deck.sp] [::sovita::plan::ivDeck sg13g2_IOPadOut16mA typ $paths 0]
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    set here [pwd]
    cd $folder
    try {
        exec env PDK=ihp-sg13g2 ngspice -b deck.sp > deck.out 2>@1
    } finally {
        cd $here
    }
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}]
    progress "short deck: [format %.2f $cpu] s CPU in [format %.2f $wall] s"
    expr {$cpu <= 1.2 * $wall}
} -result 1

test dr4-pullup-top-row {the min column's [Pullup] row at 7.2 V is taken from a swept point at -4.2 V} -body {
    set folder [dict get $results dr4 folder]
    set sweeps [dict create low [::sovita::extract::sweep [file join $folder low.raw] vpad] \
        high [::sovita::extract::sweep [file join $folder high.raw] vpad] \
        z [::sovita::extract::sweep [file join $folder z.raw] vpadoff]]
    set grid [dict get [::sovita::grid::place [list [::sovita::grid::column min $sweeps 3.0]]] grid]
    set tables [::sovita::extract::ivTables [dict get $sweeps low] [dict get $sweeps high] [dict get $sweeps z] 3.0 $grid]
    set row [lsearch $grid 7.20]
    list [lindex $grid end] [dict exists $sweeps high -420] \
        [expr {[lindex [dict get $tables pullup] $row] == [dict get $sweeps high -420] - [dict get $sweeps z -420]}]
} -result {7.20 1 1}

test dr23-grid-bound {the grid of sg13g2_IOPadTriOut30mA at max reaches 0.2 of the tolerance within 100 points} -body {
    set folder [dict get $results dr23 folder]
    set sweeps [dict create low [::sovita::extract::sweep [file join $folder low.raw] vpad] \
        high [::sovita::extract::sweep [file join $folder high.raw] vpad] \
        z [::sovita::extract::sweep [file join $folder z.raw] vpad]]
    set found [::sovita::grid::place [list [::sovita::grid::column max $sweeps 3.6]]]
    set worst [dict get $found worst]
    progress "TriOut30mA at max: [dict get $found count] points, worst own miss [format %.3f [dict get $worst ratio]],\
        [dict get $worst state] at [format %.2f [dict get $worst volt]] V carried by [dict get $worst table]"
    list [expr {[dict get $found count] <= 100}] [expr {[dict get $worst ratio] < 0.2}]
} -result {1 1}

test ccomp-ramp {C_comp from the AC run agrees with a slow ramp within 2%} -body {
    set ac [::sovita::extract::ccomp [file join [dict get $results ac folder] ccomp.raw] $::sovita::plan::ccompFrequency]
    set raw [::sovita::spice::readRaw [file join [dict get $results ramp folder] ramp.raw]]
    set times [::sovita::spice::vector $raw time]
    set amps [::sovita::spice::vector $raw i(vpad)]
    set up [expr {-[::sovita::extract::interpolate $times $amps 50e-9]}]
    set down [expr {-[::sovita::extract::interpolate $times $amps 150e-9]}]
    set slope [expr {0.2 / 100e-9}]
    set ramp [expr {($up - $down) / (2 * $slope)}]
    progress "C_comp: AC [format %.4f [expr {$ac * 1e12}]] pF, ramp [format %.4f [expr {$ramp * 1e12}]] pF"
    expr {abs($ac - $ramp) / $ramp < 0.02}
} -result 1

test stall-kit-diodes {a transient with the kit's diodes at 125 C fails by its step budget and is never filed} -body {
    set result [dict get $results stall]
    list [dict get $result status] [string match "*step budget of 6 x 500 points*" [dict get $result message]] \
        [dict exists $result folder]
} -result {failed 1 0}

test stall-rule-past {500 steps of 1.9 fs, 0.95 ps in all, stop the run by the stall rule} -body {
    set result [dict get $results crawl1.9]
    list [dict get $result status] [string match "*stalled at * less than 1 ps in the last 500 points*" [dict get $result message]]
} -result {failed 1}

test stall-rule-inside {500 steps of 2.1 fs, 1.05 ps in all, pass the stall rule and end on the step budget} -body {
    set result [dict get $results crawl2.1]
    list [dict get $result status] [string match "*step budget of 6 x 500 points*" [dict get $result message]]
} -result {failed 1}

# Input thresholds of the rising and the falling half of the ramp
proc rampThresholds {result vdd} {
    set raw [::sovita::spice::readRaw [file join [dict get $result folder] input.raw]]
    set times [::sovita::spice::vector $raw time]
    set pads [::sovita::spice::vector $raw v(pad)]
    set outputs [::sovita::spice::vector $raw v(p2c)]
    set peak [lsearch -exact -real $pads [tcl::mathfunc::max {*}$pads]]
    return [dict create \
        rising [::sovita::extract::thresholds [lrange $pads 0 $peak] [lrange $outputs 0 $peak] $vdd] \
        falling [::sovita::extract::thresholds [lreverse [lrange $pads $peak end]] [lreverse [lrange $outputs $peak end]] $vdd]]
}
proc millivolts {found} {
    return "10% [format %.2f [expr {[dict get $found low] * 1e3}]] mV, 90% [format %.2f [expr {[dict get $found high] * 1e3}]] mV"
}

test input-thresholds-ramp {the 10% and 90% points of the input sweep of an I/O pad at typ are within 1% of a slow ramp's} -body {
    set vdd [dict get [::sovita::plan::column typ] vdd]
    set swept [::sovita::extract::inputThresholds [file join [dict get $results io.typ folder] input.raw] $vdd]
    set ramped [dict get [rampThresholds [dict get $results input.ramp] $vdd] rising]
    progress "$ioPad typ: DC sweep [millivolts $swept], rising ramp [millivolts $ramped]"
    lmap key {low high} {
        set error [expr {([dict get $swept $key] - [dict get $ramped $key]) / [dict get $ramped $key]}]
        progress "  $key point off by [format %+.2f [expr {$error * 100}]]%"
        expr {abs($error) < 0.01}
    }
} -result {1 1}

test input-no-hysteresis {the falling half of the ramp crosses 10% and 90% within 1% of the rising half} -body {
    set found [rampThresholds [dict get $results input.ramp] [dict get [::sovita::plan::column typ] vdd]]
    progress "$ioPad typ: rising ramp [millivolts [dict get $found rising]], falling ramp [millivolts [dict get $found falling]]"
    lmap key {low high} {
        expr {abs([dict get $found falling $key] - [dict get $found rising $key]) < 0.01 * [dict get $found rising $key]}
    }
} -result {1 1}

# With sub! floating at 125 C, the first point ran in ngspice's transient operating point for over
# 12 minutes of CPU. With optran off each attempt fails after about 100 iterations and 0.5 s of CPU.
# The healthy sweeps took 2400 to 2800 iterations for 1141 points, and the bound allows 50 (itl2)
# at each point before one operating point search by gmin and source stepping.
test dc-floating-bound {a DC sweep with sub! floating at min fails on every retry within its count bound} -body {
    set result [dict get $results floating.min]
    set notes [dict get $result notes]
    progress "floating sub!: [dict get $result message]"
    list [dict get $result status] [llength $notes] \
        [llength [lsearch -all -glob $notes "*sovita: the LOW sweep stopped after 0 of 1141 points"]]
} -result {failed 3 3}

test ac-floating-bound {an AC run with sub! floating at min fails on every retry when its operating point fails} -body {
    set result [dict get $results floating.ac]
    list [dict get $result status] \
        [llength [lsearch -all -glob [dict get $result notes] "*sovita: the AC run holds no point, so its operating point did not converge"]]
} -result {failed 3}

test review-case1-vdd-delay {lowering VDD from 1.2 V to 1.1 V at fs moves the rising delay by more than 42 ps} -body {
    set delays {}
    foreach vdd {1.2 1.1} {
        lassign [padVolts [dict get $results vdd$vdd]] times volts
        set half [expr {[lindex $volts end] / 2.0}]
        lappend delays [expr {[::sovita::extract::crossing $times $volts $half] - [::sovita::plan::stimulusCross]}]
    }
    set shift [expr {[lindex $delays 1] - [lindex $delays 0]}]
    progress "50% delay at fs, 25 C: [format %.0f [expr {[lindex $delays 0] * 1e12}]] ps at VDD 1.2 V, [format %.0f [expr {[lindex $delays 1] * 1e12}]] ps at 1.1 V"
    expr {$shift > 42e-12}
} -result 1

test review-case4-clamp-end {holding the Z current of 6.66 V for 7.2 V is more than 5% low} -body {
    set off [::sovita::extract::sweep [file join [dict get $results z.typ folder] z.raw] vpad]
    set low [expr {1 - [dict get $off 666] / [dict get $off 720]}]
    progress "Z current at typ: [format %.2f [expr {[dict get $off 666] * 1e3}]] mA at 6.66 V, [format %.2f [expr {[dict get $off 720] * 1e3}]] mA at 7.2 V, [format %.1f [expr {$low * 100}]]% low"
    expr {$low > 0.05}
} -result 1

cleanupTests
