# Voltage grid placed on the state sums
source [file join [file dirname [info script]] common.tcl]
package require sovita::grid

# Sweeps of made-up state currents over the lattice of the flow's sweep, and one column
# of tables from them
proc sweepsOf {low high z} {
    set sweeps [dict create low {} high {} z {}]
    for {set index -420} {$index <= 720} {incr index} {
        set V [expr {$index * 0.01}]
        foreach state {low high z} script [list $low $high $z] {
            dict set sweeps $state $index [expr $script]
        }
    }
    return $sweeps
}
proc placed {columns {points 100}} {
    set saved $::sovita::grid::points
    set ::sovita::grid::points $points
    try {
        return [::sovita::grid::place $columns]
    } finally {
        set ::sovita::grid::points $saved
    }
}

# Clamps that conduct beyond the rails, a driver of 40 ohm and a pullup of 60 ohm
set clamps {($V < 0 ? -0.05 * $V * $V : 0.0) + ($V > 3.3 ? 0.05 * ($V - 3.3) ** 2 : 0.0)}
set smooth [list "$clamps + 0.025 * \$V" "$clamps + (\$V - 3.3) / 60.0" $clamps]

test grid-ends {the grid runs from -3.6 V to 7.2 V on the 10 mV lattice through 0 V and each VDDIO, within 100 points} -body {
    set columns [lmap {name vddio} {typ 3.3 min 3.0 max 3.6} {
        ::sovita::grid::column $name [sweepsOf {*}$smooth] $vddio
    }]
    set found [placed $columns]
    set grid [dict get $found grid]
    progress "[dict get $found count] points, worst [format %.3f [dict get $found worst ratio]]"
    list [lindex $grid 0] [lindex $grid end] [expr {"0.00" in $grid && "3.30" in $grid && "3.00" in $grid && "3.60" in $grid}] \
        [expr {[llength $grid] <= 100}] [expr {[dict get $found worst ratio] < 0.2}] \
        [lmap volt $grid {expr {abs(round($volt * 100) - $volt * 100) > 1e-6 ? $volt : [continue]}}]
} -result {-3.60 7.20 1 1 1 {}}

test grid-bound-worst {the grid stops as soon as the worst miss is below 0.2 of the tolerance, not before} -body {
    set column [::sovita::grid::column typ [sweepsOf {*}$smooth] 3.3]
    set found [placed [list $column]]
    set fewer [placed [list $column] [expr {[dict get $found count] - 1}]]
    list [expr {[dict get $found worst ratio] < 0.2}] [expr {[dict get $fewer worst ratio] >= 0.2}]
} -result {1 1}

test grid-last-interval {a miss in the last interval of the grid adds its point there} -body {
    set bend [list "0.025 * \$V + (\$V > 6.0 ? 0.2 * (\$V - 6.0) ** 2 : 0.0)" "(\$V - 3.3) / 60.0" 0.0]
    set column [::sovita::grid::column typ [sweepsOf {*}$bend] 3.3]
    set worst [dict get [placed [list $column] 4] worst]
    set added [lmap volt [dict get [placed [list $column] 5] grid] {expr {$volt in {-3.60 0.00 3.30 7.20} ? [continue] : $volt}}]
    list [dict get $worst state] [dict get $worst table] [expr {$added > 3.3 && $added < 7.2}] \
        [expr {$added == [format %.2f [dict get $worst volt]]}]
} -result {LOW pulldown 1 1}

test grid-supply-axis {a miss carried by the power clamp adds its point at VDDIO - V of that column (DR23)} -body {
    set knee [list "0.025 * \$V" "(\$V - 3.0) / 60.0" "\$V > 4.0 ? 0.3 * (\$V - 4.0) ** 2 : 0.0"]
    set column [::sovita::grid::column min [sweepsOf {*}$knee] 3.0]
    set worst [dict get [placed [list $column] 4] worst]
    set added [lmap volt [dict get [placed [list $column] 5] grid] {expr {$volt in {-3.60 0.00 3.00 7.20} ? [continue] : $volt}}]
    list [dict get $worst table] [expr {[dict get $worst volt] > 4.0}] \
        [expr {$added == [format %.2f [expr {3.0 - [dict get $worst volt]}]]}]
} -result {power 1 1}

test grid-kink {a state sum with a kink between lattice points reaches the bound} -body {
    set kink [list "\$V > 1.005 ? 0.08 * (\$V - 1.005) : 0.0" "(\$V - 3.3) / 60.0" 0.0]
    set found [placed [list [::sovita::grid::column typ [sweepsOf {*}$kink] 3.3]]]
    set near [lmap volt [dict get $found grid] {expr {abs($volt - 1.005) < 0.011 ? $volt : [continue]}}]
    progress "points near the kink: $near, worst [format %.3f [dict get $found worst ratio]]"
    list [expr {[dict get $found worst ratio] < 0.2}] [expr {[llength $near] > 0}]
} -result {1 1}

test grid-limit {a grid that reaches 100 points before the bound stops there and reports its miss} -body {
    set rough [list "0.025 * \$V + 0.005 * sin(\$V * 157.08)" "(\$V - 3.3) / 60.0" 0.0]
    set found [placed [list [::sovita::grid::column typ [sweepsOf {*}$rough] 3.3]]]
    list [dict get $found count] [llength [dict get $found grid]] [expr {[dict get $found worst ratio] > 0.2}]
} -result {100 100 1}

test grid-garbled {a sweep that lacks a point or holds no number fails, naming it} -body {
    set sweeps [sweepsOf {*}$smooth]
    dict unset sweeps z 150
    set results [list [catch {::sovita::grid::column typ $sweeps 3.3} message] $message]
    set sweeps [sweepsOf {*}$smooth]
    dict set sweeps high 100 abc
    lappend results [catch {::sovita::grid::column typ $sweeps 3.3} message] $message
    lappend results [catch {::sovita::grid::place {}} message] $message
} -result {1 {the Z sweep of the typ column has no point at 1.50 V} 1 {the HIGH sweep of the typ column holds 'abc' at 1.00 V} 1 {the grid needs one column or more}}

cleanupTests
