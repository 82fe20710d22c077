# Writer's checks: monotonic states, load-line end points, drive finding
source [file join [file dirname [info script]] common.tcl]

# Tables of every row as written
proc writtenList {values} {
    return [lmap value $values {::sovita::checks::written $value}]
}

# Falls of every state sum of a column
proc allFalls {iv vddio} {
    set layout [::sovita::checks::layout $iv $vddio]
    set found {}
    foreach state {Z LOW HIGH} {
        foreach fall [::sovita::checks::falls $iv $layout $state] {
            lappend found [list $state {*}$fall]
        }
    }
    return $found
}

# Sums of one state at pad voltages
proc sumsAt {iv vddio state volts} {
    set layout [::sovita::checks::layout $iv $vddio]
    return [lmap volt $volts {
        format %.6g [lindex [::sovita::checks::stateAt $iv $layout $state [::sovita::checks::cell $volt]] 0]
    }]
}

# Monotonic fit

test pav-unchanged {a non-decreasing list comes back as it was} -body {
    set values {-3e-3 -1e-3 -1e-3 0.0 2.5e-3 7e-3}
    lmap fitted [::sovita::checks::pav $values] value $values {expr {$fitted == $value}}
} -result {1 1 1 1 1 1}

test pav-one-pair {one falling pair is replaced by its mean, and no other point moves} -body {
    ::sovita::checks::pav {1.0 2.0 5.0 3.0 6.0 7.0}
} -result {1.0 2.0 4.0 4.0 6.0 7.0}

test pav-pooled {a fall that reaches back pools every point it must} -body {
    ::sovita::checks::pav {1.0 3.0 2.0 0.0 4.0}
} -result {1.0 1.6666666666666667 1.6666666666666667 1.6666666666666667 4.0}

test pav-garbled {a value that is no number, NaN or an empty list fails} -body {
    list [catch {::sovita::checks::pav {1.0 abc 2.0}} first] $first \
        [catch {::sovita::checks::pav {1.0 NaN}} second] [catch {::sovita::checks::pav {}} third] $third
} -result {1 {'abc' is not a number, so the monotonic fit can't be made} 1 1 {the monotonic fit needs one value or more}}

test written-above {the least six-digit entry at or above a value, of either sign} -body {
    list [::sovita::checks::writtenAbove -9.999996e-4] [::sovita::checks::writtenAbove 1.2345671e-3] \
        [::sovita::checks::writtenAbove 2.5e-3] [::sovita::checks::writtenAbove 0.0]
} -result {-0.000999999 0.00123457 0.0025 0.0}

# State sums as a reader interpolates them

test state-interpolation {tables at pad voltages off the grid, on both axes and in the last interval} -body {
    # Grid -1.0, 1.0, 4.0 V and VDDIO 3.0 V, every row different:
    #   [Pulldown] at pad 0.5 V: 1 + (3 - 1) * 1.5 / 2 = 2.5 mA
    #   [Pullup] at pad 0.5 V, v = 2.5 V, last interval: -6 + (-9 + 6) * 1.5 / 3 = -7.5 mA
    #   [Pulldown] at pad 2.5 V, last interval: 3 + (8 - 3) * 1.5 / 3 = 5.5 mA
    #   [Pullup] at pad 2.5 V, v = 0.5 V: -2 + (-6 + 2) * 1.5 / 2 = -5 mA
    set iv [dict create grid {-1.00 1.00 4.00} pulldown {1e-3 3e-3 8e-3} pullup {-2e-3 -6e-3 -9e-3} \
        gnd {0.0 0.0 0.0} power {0.0 0.0 0.0}]
    set layout [::sovita::checks::layout $iv 3.0]
    lmap {name volt} {pulldown 0.5 pullup 0.5 pulldown 2.5 pullup 2.5} {
        format %.6g [::sovita::checks::tableAt $iv $layout $name [::sovita::checks::cell $volt]]
    }
} -result {0.0025 -0.0075 0.0055 -0.005}

test state-points {a reader's sums bend at the grid and at its mirror about VDDIO, inside the common range} -body {
    set layout [::sovita::checks::layout [dict create grid {-1.00 0.50 4.00}] 3.0]
    lmap point [dict get $layout points] {format %.2f [::sovita::checks::volt $point]}
} -result {-1.00 0.50 2.50 4.00}

# Per-state monotonic tables

# Lattice sweeps of three states that all rise, and their tables on a grid
proc lattice {script} {
    set table [dict create]
    for {set index -420} {$index <= 720} {incr index} {
        set volt [expr {$index * 0.01}]
        dict set table $index [expr $script]
    }
    return $table
}
proc clamps {volt} {
    expr {$volt < 0 ? 0.02 * $volt ** 3 : ($volt > 3.3 ? 3.3e-9 + 0.02 * ($volt - 3.3) ** 3 : 1e-9 * $volt)}
}
set rising [dict create \
    low [lattice {[clamps $volt] + 0.004 * $volt + 0.001 * $volt * abs($volt)}] \
    high [lattice {[clamps $volt] + 0.003 * ($volt - 3.3) - 0.0002 * $volt * $volt}] \
    off [lattice {[clamps $volt]}]]
# A grid whose rows pair up about VDDIO/2 of 1.65 V, so that the clamps are cut between
# the same two pad voltages
set grid {-3.60 -2.70 -2.10 -1.50 -0.90 -0.30 0.00 0.45 1.05 1.35 1.60 1.70 1.95 2.25 2.85 3.30 3.60 4.20 4.80
    5.40 6.00 6.90 7.20}

test monotonic-unchanged {tables whose sums already rise are written as extracted, the pulldown I_low minus I_z at every row} -body {
    dict with rising {}
    set iv [::sovita::extract::ivTables $low $high $off 3.3 $grid]
    set checked [::sovita::checks::monotonic $iv 3.3]
    set differ {}
    foreach volt $grid written [dict get $checked iv pulldown] {
        set cell [::sovita::checks::cell $volt]
        if {$written != [::sovita::checks::written [expr {[dict get $low $cell] - [dict get $off $cell]}]]} {
            lappend differ $volt
        }
    }
    list [dict get $checked corrections] [dict get $checked warnings] $differ \
        [expr {[dict get $checked iv pullup] == [writtenList [dict get $iv pullup]]}]
} -result {{} {} {} 1}

test monotonic-case5 {a Z fall that is corrected alone would make HIGH fall, so pullup follows the fitted HIGH sum} -body {
    # Pad 3.9, 4.2 and 4.5 V: I_z 5, 4, 6 mA and I_high 1.0, 1.1, 1.2 mA, so the pullup
    # is -4.0, -2.9 and -4.8 mA. Z fits to 4.5, 4.5, 6 mA; a pullup left as it was would
    # give HIGH 0.5, 1.6, 1.2 mA.
    set case [readTables [file join $::home tests cases pullup_in_clamp_region tables.txt]]
    set iv [dict get $case iv]
    set grid [dict get $iv grid]
    foreach {volt z high} {3.9 5e-3 1.0e-3 4.2 4e-3 1.1e-3 4.5 6e-3 1.2e-3} {
        set row [lsearch $grid [format %.2f [expr {3.3 - $volt}]]]
        dict set iv power [lreplace [dict get $iv power] $row $row $z]
        dict set iv pullup [lreplace [dict get $iv pullup] $row $row [expr {$high - $z}]]
    }
    # Keep the sums below those points under 1 mA
    set row [lsearch $grid -0.30]
    dict set iv power [lreplace [dict get $iv power] $row $row 0.2e-3]
    dict set iv pullup [lreplace [dict get $iv pullup] $row $row 0.3e-3]
    set checked [::sovita::checks::monotonic $iv 3.3]
    list [sumsAt $iv 3.3 HIGH {3.9 4.2 4.5}] [sumsAt [dict get $checked iv] 3.3 Z {3.9 4.2 4.5}] \
        [sumsAt [dict get $checked iv] 3.3 HIGH {3.9 4.2 4.5}] [allFalls [dict get $checked iv] 3.3]
} -result {{0.001 0.0011 0.0012} {0.0045 0.0045 0.006} {0.001 0.0011 0.0012} {}}

test monotonic-max-column {the Z sum of the max column as written at 6a89bbe falls by 5 pA between 1.5 V and 1.6 V, and no sum falls after the checks} -body {
    set case [readTables [file join $::home tests cases checks max_column.txt]]
    set iv [dict get $case iv]
    set before [allFalls $iv 3.6]
    set checked [::sovita::checks::monotonic $iv 3.6]
    set correction [lindex [dict get $checked corrections] 0]
    progress "Z moved by [format %.3g [dict get $correction moved]] A, [dict get $correction size]"
    list [llength $before] [lindex $before 0 0] [format %.2f [::sovita::checks::volt [lindex $before 0 1]]] \
        [format %.2f [::sovita::checks::volt [lindex $before 0 2]]] [format %.2g [lindex $before 0 3]] \
        [allFalls [dict get $checked iv] 3.6] [dict get $correction state] [dict get $correction size]
} -result {1 Z 1.50 1.60 5.7e-12 {} Z {under 0.1 mA}}

test monotonic-sizes {a correction is named by its size} -body {
    lmap amperes {2e-3 1e-3 5e-4 1e-4 5e-5} {::sovita::checks::size $amperes}
} -result {{over 1 mA} {between 0.1 and 1 mA} {between 0.1 and 1 mA} {between 0.1 and 1 mA} {under 0.1 mA}}

test monotonic-large {a LOW fall of 2 mA is fitted in the pulldown, and reported over 1 mA} -body {
    set case [readTables [file join $::home tests cases pullup_in_clamp_region tables.txt]]
    set iv [dict get $case iv]
    set row [lsearch [dict get $iv grid] 2.10]
    dict set iv pulldown [lreplace [dict get $iv pulldown] $row $row 2.12e-3]
    set checked [::sovita::checks::monotonic $iv 3.3]
    set correction [lindex [dict get $checked corrections] 0]
    list [dict get $correction state] [dict get $correction size] [format %.2f [dict get $correction at]] \
        [sumsAt [dict get $checked iv] 3.3 LOW {1.5 1.8 2.1}] [expr {[dict get $checked iv gnd] == [dict get $iv gnd]}] \
        [allFalls [dict get $checked iv] 3.3]
} -result {LOW {over 1 mA} 2.10 {0.00339333 0.00339333 0.00339333} 1 {}}

test monotonic-garbled {a table entry that is no number, a grid that does not rise or a short table fails} -body {
    set case [readTables [file join $::home tests cases pullup_in_clamp_region tables.txt]]
    set iv [dict get $case iv]
    set results {}
    lappend results [catch {::sovita::checks::monotonic [dict set iv gnd [lreplace [dict get $iv gnd] 3 3 abc]] 3.3} message] $message
    set iv [dict get $case iv]
    lappend results [catch {::sovita::checks::monotonic [dict set iv grid [lreplace [dict get $iv grid] 3 3 -0.70]] 3.3} message] $message
    set iv [dict get $case iv]
    lappend results [catch {::sovita::checks::monotonic [dict set iv power [lrange [dict get $iv power] 1 end]] 3.3} message] $message
} -result {1 {'abc' is not a number that a table can hold} 1 {the grid does not rise at -0.70 V} 1 {[Power] has 19 rows on a grid of 20}}

test clamp-region-case {per-curve fitting of the case moves its HIGH sum by more than the limit, the per-state fit not at all} -body {
    set case [readTables [file join $::home tests cases pullup_in_clamp_region tables.txt]]
    set iv [dict get $case iv]
    set checked [::sovita::checks::monotonic $iv 3.3]
    set perCurve $iv
    dict set perCurve pullup [lreverse [::sovita::checks::pav [lreverse [dict get $iv pullup]]]]
    lassign [stateMove $iv $perCurve 3.3 HIGH] ratio at
    list [dict get $checked corrections] [lindex [stateMove $iv [dict get $checked iv] 3.3 HIGH] 0] \
        [expr {$ratio > 1}] $at
} -result {{} 0.0 1 3.90}

# Load-line intersections

# Straight tables on the grid -3.3 V to 6.6 V at VDDIO 3.3 V, so that every sum is a line:
# the pulldown is 10 ohm to ground and the pullup 20 ohm to VDDIO, no clamp current
set straight [dict create grid {-3.30 6.60} pulldown {-0.33 0.66} pullup {0.165 -0.33} gnd {0.0 0.0} power {0.0 0.0}]

test intersection-hand {LOW and HIGH against 50 ohm load lines, by hand within 0.1 mV} -body {
    # LOW into 50 ohm to VDDIO: V / 10 = (3.3 - V) / 50, so V = 3.3 / 6 = 0.55 V
    # HIGH into 50 ohm to ground: (V - 3.3) / 20 = -V / 50, so V = 16.5 / 7 = 2.357143 V
    set layout [::sovita::checks::layout $straight 3.3]
    set low [::sovita::checks::intersection $straight $layout LOW 3.3 50.0]
    set high [::sovita::checks::intersection $straight $layout HIGH 0.0 50.0]
    list [expr {abs($low - 0.55) < 1e-4}] [expr {abs($high - 16.5 / 7) < 1e-4}] [format %.5f $low] [format %.5f $high]
} -result {1 1 0.55000 2.35714}

test intersection-none {a sum that meets the load line nowhere within the tables fails} -body {
    set far [dict replace $straight pulldown {1.0 1.0}]
    set layout [::sovita::checks::layout $far 3.3]
    ::sovita::checks::intersection $far $layout LOW 0.0 50.0
} -returnCodes error -result {the LOW sum meets the load line of 50 ohm to 0 V nowhere between -3.30 V and 6.60 V}

# A pad's data with one column whose four V-t tables start and end where given
proc straightPad {ends} {
    set data [dict create iv $::straight ccomp 1e-12]
    foreach {key first last} $ends {
        dict set data wave $key [dict create times {0.0 1e-9 2e-9} volts [list $first $last $last] \
            start $first end $last settle 1e-9]
    }
    return [dict create typ $data]
}

# Intersections of the straight tables: LOW into ground 0 V, HIGH into ground 16.5 / 7 V,
# LOW into VDDIO 0.55 V, HIGH into VDDIO 3.3 V
set highGround [expr {16.5 / 7}]

# End that lies a share of its swing away from its intersection, on the far side
proc pastEnd {from to share} {
    return [expr {$to + ($to - $from) * $share / (1 - $share)}]
}
proc pastStart {from to share} {
    return [expr {$from - ($to - $from) * $share / (1 - $share)}]
}

proc endpointLines {ends} {
    set checked [::sovita::checks::pad sg13g2_IOPadOut4mA [straightPad $ends] [dict create typ {vddio 3.3}]]
    return [list [lsearch -all -inline [dict get $checked lines] {* warning: *}] [dict get $checked worst]]
}

test endpoint-just-past {an end 2.01% of its swing from its intersection is flagged and one at 1.99% is not, at either end} -body {
    # The rising table into ground moves its start, the falling one its end, each alone
    set results {}
    foreach {rising falling} {0.0199 0.0201 0.0201 0.0199} {
        lassign [endpointLines [list rise.gnd [pastStart 0.0 $highGround $rising] $highGround rise.vddio 0.55 3.3 \
            fall.gnd $highGround [pastEnd $highGround 0.0 $falling] fall.vddio 3.3 0.55]] warnings worst
        lappend results [llength $warnings] [regexp -inline {the (first|last) point of the table (rising|falling)} \
            [lindex $warnings 0]] [dict get $worst end] [format %.2f [dict get $worst distance]]
    }
    set results
} -result {1 {{the last point of the table falling} last falling} last 2.01 1 {{the first point of the table rising} first rising} first 2.01}

test endpoint-worst {the worst end point is picked whichever table comes first} -body {
    set results {}
    foreach {rising falling} {0.015 0.005 0.005 0.015} {
        lassign [endpointLines [list rise.gnd 0.0 [pastEnd 0.0 $highGround $rising] rise.vddio 0.55 3.3 \
            fall.gnd $highGround 0.0 fall.vddio 3.3 [pastEnd 3.3 0.55 $falling]]] warnings worst
        lappend results [llength $warnings] [dict get $worst edge] [dict get $worst fixture] [format %.2f [dict get $worst distance]]
    }
    set results
} -result {0 rise gnd 1.50 0 fall vddio 1.50}

test endpoint-sense {a rising table from the HIGH to the LOW intersection is flagged at both ends} -body {
    lassign [endpointLines [list rise.gnd $highGround 0.0 rise.vddio 0.55 3.3 fall.gnd $highGround 0.0 fall.vddio 3.3 0.55]] \
        warnings worst
    list [llength $warnings] [format %.0f [dict get $worst distance]]
} -result {2 100}

test endpoint-garbled {a V-t table that does not move fails} -body {
    ::sovita::checks::pad sg13g2_IOPadOut4mA [straightPad {rise.gnd 0.0 0.0 rise.vddio 0.55 3.3 fall.gnd 2.0 0.0 fall.vddio 3.3 0.55}] \
        [dict create typ {vddio 3.3}]
} -returnCodes error -result {the rise table into 50 ohm to gnd at typ swings 0 V}

# Drive finding

test drive-finding {the pulldown at 0.4 V between grid rows, with the rated drive, in the comment and the report} -body {
    # [Pulldown] of the straight tables at 0.4 V: -0.33 + 0.99 * 3.7 / 9.9 = 0.04 A
    set checked [::sovita::checks::pad sg13g2_IOPadOut4mA [straightPad {rise.gnd 0.0 2.357142857 rise.vddio 0.55 3.3 \
        fall.gnd 2.357142857 0.0 fall.vddio 3.3 0.55}] [dict create typ {vddio 3.3}]]
    list [format %.6f [dict get $checked drive typ]] [join [dict get $checked comments]] \
        [lsearch -inline [dict get $checked lines] {*drive finding*}]
} -result {0.040000 {Drive finding: the [Pulldown] current at 0.4 V is 40.000 mA typ, beside a rated drive of 4 mA.} {sg13g2_IOPadOut4mA drive finding: the [Pulldown] current at 0.4 V is 40.000 mA typ, beside a rated drive of 4 mA}}

cleanupTests
