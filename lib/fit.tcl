# Fit of the surrogate and its held-out residuals

package require Tcl 8.6
package require math::linearalgebra
package require sovita::spice
package require sovita::plan
package require sovita::extract
package require sovita::grid

namespace eval ::sovita::surrogate {}

# Offsets and terms of the fit

proc ::sovita::surrogate::offsets {corner} {
    variable scales
    set result {}
    foreach name {vddio vdd temp} {
        lappend result [expr {([dict get $corner $name] - [level $name 1]) / [dict get $scales $name]}]
    }
    return $result
}

# Terms of the DC fit: the offsets, their squares and products, the cube of the
# temperature offset, and the offsets scaled by the process coordinate of the devices
# that carry the current
proc ::sovita::surrogate::terms {corner coordinate} {
    lassign [offsets $corner] u w t
    return [list $u $w $t [expr {$u * $u}] [expr {$w * $w}] [expr {$t * $t}] \
        [expr {$u * $w}] [expr {$u * $t}] [expr {$w * $t}] [expr {$t * $t * $t}] \
        [expr {$coordinate * $u}] [expr {$coordinate * $w}] [expr {$coordinate * $t}]]
}

# Fitted quantities, each on its own table axis: the pulldown and the ground side of
# the Z state against the pad voltage V, the pullup and the power side against VDDIO - V
proc ::sovita::surrogate::device {kind} {
    switch -- $kind {
        pd - zg {return nmos}
        pu - zp {return pmos}
    }
    error "unknown fitted quantity $kind"
}

# Least squares

proc ::sovita::surrogate::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Fit of rows {terms value}: coefficients, and the inverse normal matrix for leave-one-out
proc ::sovita::surrogate::leastSquares {rows} {
    set size [llength [lindex $rows 0 0]]
    if {[llength $rows] < $size + 1} {
        error "a fit of $size terms needs more than $size rows, it has [llength $rows]"
    }
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows {
        lassign $row terms value
        if {[llength $terms] != $size} {
            error "a row of the fit has [llength $terms] terms where $size were expected"
        }
        for {set i 0} {$i < $size} {incr i} {
            set ti [lindex $terms $i]
            lset right $i [expr {[lindex $right $i] + $ti * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $ti * [lindex $terms $j]}]
            }
        }
    }

    # Refuse a singular system, whose inverse does not give back the identity
    set identity {}
    for {set i 0} {$i < $size} {incr i} {
        set line [lrepeat $size 0.0]
        lset line $i 1.0
        lappend identity $line
    }
    set independent [expr {![catch {
        set inverse [::math::linearalgebra::solvePGauss $normal $identity]
        set check [::math::linearalgebra::matmul $normal $inverse]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                if {!(abs([lindex $check $i $j] - ($i == $j)) <= 1e-6)} {
                    error singular
                }
            }
        }
    }]}]
    if {!$independent} {
        error "the fit's terms are not independent over its [llength $rows] rows"
    }
    set coefficients [::math::linearalgebra::matmul $inverse $right]
    return [dict create coefficients $coefficients inverse $inverse]
}

# Coefficients of the same fit made without one of its rows (Sherman-Morrison)
proc ::sovita::surrogate::without {fit row} {
    lassign $row terms value
    set inverse [dict get $fit inverse]
    set coefficients [dict get $fit coefficients]
    set spread [::math::linearalgebra::matmul $inverse $terms]
    set leverage [dot $terms $spread]
    if {$leverage >= 1 - 1e-9} {
        error "the fit can't be made without a row that alone sets one of its terms"
    }
    set residual [expr {$value - [dot $terms $coefficients]}]
    set scale [expr {$residual / (1 - $leverage)}]
    return [lmap coefficient $coefficients step $spread {expr {$coefficient - $step * $scale}}]
}

# Sparse table voltages

# Points at which a set of curves on a shared axis bends most, both ends included.
# A tolerance of Inf leaves a point of a curve out.
proc ::sovita::surrogate::bends {axis curves tolerances count} {
    set size [llength $axis]
    if {$size < $count} {
        error "the curves hold $size points, fewer than the $count to choose"
    }
    set chosen [list 0 [expr {$size - 1}]]
    while {[llength $chosen] < $count} {
        set chosen [lsort -integer $chosen]
        set worst -1
        set worstIndex -1
        foreach left [lrange $chosen 0 end-1] right [lrange $chosen 1 end] {
            set x0 [lindex $axis $left]
            set x1 [lindex $axis $right]
            for {set index [expr {$left + 1}]} {$index < $right} {incr index} {
                set share [expr {([lindex $axis $index] - $x0) / ($x1 - $x0)}]
                foreach curve $curves tolerance $tolerances {
                    set y0 [lindex $curve $left]
                    set line [expr {$y0 + ([lindex $curve $right] - $y0) * $share}]
                    set error [expr {abs([lindex $curve $index] - $line) / [lindex $tolerance $index]}]
                    if {$error > $worst} {
                        set worst $error
                        set worstIndex $index
                    }
                }
            }
        }
        if {$worstIndex < 0} {
            error "no point is left between the chosen values of x"
        }
        lappend chosen $worstIndex
    }
    return [lmap index [lsort -integer $chosen] {lindex $axis $index}]
}

proc ::sovita::surrogate::tolerance {current} {
    variable currentFloor
    variable currentShare
    return [expr {max($currentShare * abs($current), $currentFloor)}]
}

# Tables of an anchor

# Lattice sums of a full sweep as {start step low high z}, current into the pad
proc ::sovita::surrogate::latticeSums {sweeps} {
    set indices [lsort -integer [dict keys [dict get $sweeps low]]]
    set first [lindex $indices 0]
    set result [dict create start [expr {$first * $::sovita::plan::sweepStep}] step $::sovita::plan::sweepStep]
    foreach state {low high z} {
        set values {}
        set expected $first
        foreach index $indices {
            if {$index != $expected || ![dict exists $sweeps $state $index]} {
                error "the $state sweep misses the point at [format %.2f [expr {$expected * $::sovita::plan::sweepStep}]] V"
            }
            lappend values [dict get $sweeps $state $index]
            incr expected
        }
        dict set result $state $values
    }
    return $result
}

# Value of a lattice list at a voltage, linear between points
proc ::sovita::surrogate::onLattice {start step values volt} {
    set position [expr {($volt - $start) / $step}]
    set last [expr {[llength $values] - 1}]
    if {$position < -1e-6 || $position > $last + 1e-6} {
        error "[format %.4f $volt] V lies outside the sweep from [format %.2f $start] V to [format %.2f [expr {$start + $last * $step}]] V"
    }
    set index [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set share [expr {$position - $index}]
    set y0 [lindex $values $index]
    return [expr {$y0 + ([lindex $values [expr {$index + 1}]] - $y0) * $share}]
}

# Fitted quantities of a swept corner at table voltages
proc ::sovita::surrogate::axisValues {data axis {kinds {pd pu zg zp}}} {
    set sums [dict get $data sums]
    set vddio [dict get $data corner vddio]
    set start [dict get $sums start]
    set step [dict get $sums step]
    set result [dict create]
    foreach kind $kinds {
        set values {}
        foreach volt $axis {
            set pad [expr {$kind in {pd zg} ? $volt : $vddio - $volt}]
            set z [onLattice $start $step [dict get $sums z] $pad]
            switch -- $kind {
                pd {lappend values [expr {[onLattice $start $step [dict get $sums low] $pad] - $z}]}
                pu {lappend values [expr {[onLattice $start $step [dict get $sums high] $pad] - $z}]}
                default {lappend values $z}
            }
        }
        dict set result $kind $values
    }
    return $result
}

# Tables of a swept corner in the behavioural model's form, on a grid placed on its sums
proc ::sovita::surrogate::behaveTables {sweeps vddio ccomp} {
    set grid [dict get [::sovita::grid::place [list [::sovita::grid::column anchor $sweeps $vddio]]] grid]
    set tables [::sovita::extract::ivTables [dict get $sweeps low] [dict get $sweeps high] \
        [dict get $sweeps z] $vddio $grid]
    return [list $tables [behaveForm $tables $vddio $ccomp]]
}

# Fit of a pad

# Fitted quantities of a corner at the sparse table voltages
proc ::sovita::surrogate::sparseValues {data axis} {
    if {[dict exists $data sums]} {
        return [axisValues $data $axis]
    }
    set sparse [dict get $data sparse]
    foreach volt [dict get $sparse axis] want $axis {
        if {abs($volt - $want) > 1e-5} {
            error "the sparse run of [dict get $data corner label] lies at [format %.4f $volt] V, not at [format %.4f $want] V"
        }
    }
    set result [dict create pd {} pu {} zg {} zp {}]
    foreach low [dict get $sparse low] high [dict get $sparse high] zLow [dict get $sparse zlow] zHigh [dict get $sparse zhigh] {
        dict lappend result pd [expr {$low - $zLow}]
        dict lappend result pu [expr {$high - $zHigh}]
        dict lappend result zg $zLow
        dict lappend result zp $zHigh
    }
    return $result
}

proc ::sovita::surrogate::coordinate {coordinates process device} {
    if {![dict exists $coordinates $process $device]} {
        error "no $device coordinate of process $process"
    }
    return [dict get $coordinates $process $device]
}

# Reference anchor label of each process
proc ::sovita::surrogate::references {corners} {
    set result [dict create]
    dict for {name data} $corners {
        if {"reference" in [dict get $data roles]} {
            dict set result [dict get $data corner process] $name
        }
    }
    return $result
}

# Rows of the DC fit at one sparse point, one a corner that is not its process's reference
proc ::sovita::surrogate::dcRows {corners values coordinates kind index} {
    set references [references $corners]
    set device [device $kind]
    set rows [dict create]
    dict for {name data} $corners {
        if {![dict exists $values $name] || "reference" in [dict get $data roles]} {
            continue
        }
        set process [dict get $data corner process]
        if {![dict exists $references $process]} {
            error "process $process has no reference anchor"
        }
        set base [lindex [dict get $values [dict get $references $process] $kind] $index]
        set value [lindex [dict get $values $name $kind] $index]
        dict set rows $name [list [terms [dict get $data corner] [coordinate $coordinates $process $device]] \
            [expr {$value - $base}]]
    }
    return $rows
}

# DC fit of every quantity at every sparse point
proc ::sovita::surrogate::fitDc {corners axis coordinates} {
    set values [dict create]
    dict for {name data} $corners {
        if {[dict exists $data sums] || [dict exists $data sparse]} {
            dict set values $name [sparseValues $data $axis]
        }
    }
    set fits [dict create]
    foreach kind {pd pu zg zp} {
        for {set index 0} {$index < [llength $axis]} {incr index} {
            set rows [dcRows $corners $values $coordinates $kind $index]
            dict set fits $kind $index [dict merge [leastSquares [dict values $rows]] [dict create rows $rows]]
        }
    }
    return [dict create values $values fits $fits]
}

# Anchor of a process nearest to a corner in the fit's offsets
proc ::sovita::surrogate::nearestAnchor {corners corner {exclude {}}} {
    set best ""
    set bestDistance Inf
    set target [offsets $corner]
    dict for {name data} $corners {
        if {$name eq $exclude || "anchor" ni [dict get $data roles]
                || [dict get $data corner process] ne [dict get $corner process]} {
            continue
        }
        set distance 0.0
        foreach a [offsets [dict get $data corner]] b $target {
            set distance [expr {$distance + ($a - $b) ** 2}]
        }
        if {$distance < $bestDistance} {
            set bestDistance $distance
            set best $name
        }
    }
    if {$best eq ""} {
        error "process [dict get $corner process] has no anchor"
    }
    return $best
}

# Coefficients of every quantity at every sparse point, from fits made without one corner
proc ::sovita::surrogate::coefficientsWithout {fits name} {
    set result [dict create]
    dict for {kind byIndex} $fits {
        dict for {index fit} $byIndex {
            if {[dict exists $fit rows $name]} {
                set coefficients [without $fit [dict get $fit rows $name]]
            } else {
                set coefficients [dict get $fit coefficients]
            }
            dict set result $kind $index $coefficients
        }
    }
    return $result
}

proc ::sovita::surrogate::coefficientsOf {fits} {
    set result [dict create]
    dict for {kind byIndex} $fits {
        dict for {index fit} $byIndex {
            dict set result $kind $index [dict get $fit coefficients]
        }
    }
    return $result
}

# Trend of a quantity at a table voltage between two corners, the coefficients taken
# linearly between the sparse points and held beyond the ends
proc ::sovita::surrogate::trendAt {coefficients axis kind volt termsHere termsAnchor} {
    set last [expr {[llength $axis] - 1}]
    if {$volt <= [lindex $axis 0]} {
        set low 0
        set share 0.0
    } elseif {$volt >= [lindex $axis end]} {
        set low [expr {$last - 1}]
        set share 1.0
    } else {
        set low 0
        while {[lindex $axis [expr {$low + 1}]] < $volt} {
            incr low
        }
        set share [expr {($volt - [lindex $axis $low]) / ([lindex $axis [expr {$low + 1}]] - [lindex $axis $low])}]
    }
    set first [dict get $coefficients $kind $low]
    set second [dict get $coefficients $kind [expr {$low + 1}]]
    set sum 0.0
    foreach a $first b $second here $termsHere there $termsAnchor {
        set sum [expr {$sum + ($a + ($b - $a) * $share) * ($here - $there)}]
    }
    return $sum
}

# Predicted fitted quantities of a corner at table voltages, from one anchor; requests
# gives the table voltages of each quantity
proc ::sovita::surrogate::predictValues {anchorData coefficients axis coordinates corner requests} {
    set process [dict get $corner process]
    set anchorCorner [dict get $anchorData corner]
    set result [dict create]
    dict for {kind volts} $requests {
        set base [dict get [axisValues $anchorData $volts [list $kind]] $kind]
        set q [coordinate $coordinates $process [device $kind]]
        set here [terms $corner $q]
        set there [terms $anchorCorner $q]
        set values {}
        foreach volt $volts value $base {
            lappend values [expr {$value + [trendAt $coefficients $axis $kind $volt $here $there]}]
        }
        dict set result $kind $values
    }
    return $result
}

# Table voltage and side of the Z state at a pad voltage: the ground side below VDDIO/2
proc ::sovita::surrogate::zSide {pad vddio} {
    if {$pad < $vddio / 2.0} {
        return [list zg $pad]
    }
    return [list zp [expr {$vddio - $pad}]]
}

proc ::sovita::surrogate::onAxis {volt} {
    return [expr {$volt >= $::sovita::plan::gridLow - 1e-9 && $volt <= $::sovita::plan::gridHigh + 1e-9}]
}

# Held-out current residual of a sparse corner, predicted from fits made without it
proc ::sovita::surrogate::currentResidual {corners dc coordinates axis name} {
    set data [dict get $corners $name]
    set anchor [nearestAnchor $corners [dict get $data corner] $name]
    set worst [stateResidual [dict get $corners $anchor] [coefficientsWithout [dict get $dc fits] $name] \
        $axis $coordinates [dict get $data corner] [dict get $data sparse]]
    dict set worst anchor $anchor
    return $worst
}

# Worst state sum of a corner's sparse run against its prediction, as a ratio to the S9
# tolerance: LOW and Z at each table voltage of the run, HIGH and Z at VDDIO less it. A
# state sum whose Z lies beyond the clamp tables is left out, because no table holds it.
proc ::sovita::surrogate::stateResidual {anchorData coefficients axis coordinates corner sparse} {
    set vddio [dict get $corner vddio]

    # Points to compare, each {state pad quantity table-voltage z-side z-voltage direct}
    set points {}
    set requests [dict create pd {} pu {} zg {} zp {}]
    set index 0
    foreach volt [dict get $sparse axis] {
        set mirror [expr {$vddio - $volt}]
        foreach state {LOW HIGH Z Z} pad [list $volt $mirror $volt $mirror] kind {pd pu {} {}} \
                direct [list [lindex [dict get $sparse low] $index] [lindex [dict get $sparse high] $index] \
                    [lindex [dict get $sparse zlow] $index] [lindex [dict get $sparse zhigh] $index]] {
            lassign [zSide $pad $vddio] zKind zVolt
            if {![onAxis $zVolt]} {
                continue
            }
            dict lappend requests $zKind $zVolt
            if {$kind ne ""} {
                dict lappend requests $kind $volt
            }
            lappend points [list $state $pad $kind $volt $zKind $zVolt $direct]
        }
        incr index
    }
    set predicted [predictValues $anchorData $coefficients $axis $coordinates $corner $requests]

    # Read the predictions back in request order
    foreach kind {pd pu zg zp} {
        set next($kind) 0
    }
    set worst [dict create ratio -1]
    foreach point $points {
        lassign $point state pad kind volt zKind zVolt direct
        set guess [lindex [dict get $predicted $zKind] $next($zKind)]
        incr next($zKind)
        if {$kind ne ""} {
            set guess [expr {$guess + [lindex [dict get $predicted $kind] $next($kind)]}]
            incr next($kind)
        }
        set ratio [expr {abs($guess - $direct) / [tolerance $direct]}]
        if {$ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio state $state volt $pad predicted $guess direct $direct]
        }
    }
    if {[dict get $worst ratio] < 0} {
        error "the run at [dict get $corner label] has no point that the tables hold"
    }
    return $worst
}

# Predicted I-V tables of a corner, as the extraction gives them (the ground clamp below
# VDDIO/2 and the power clamp from VDDIO/2 up), on a grid placed on the predicted sums
proc ::sovita::surrogate::predictTables {model corner {exclude {}}} {
    set corners [dict get $model corners]
    set anchor [nearestAnchor $corners $corner $exclude]
    set vddio [dict get $corner vddio]

    # Every quantity on every lattice point of its own axis
    set low $::sovita::grid::low
    set volts {}
    for {set at $low} {$at <= $::sovita::grid::high} {incr at} {
        lappend volts [format %.2f [expr {$at / 100.0}]]
    }
    set predicted [predictValues [dict get $corners $anchor] [coefficientsOf [dict get $model dc fits]] \
        [dict get $model axis] [dict get $model coordinates] $corner \
        [dict create pd $volts pu $volts zg $volts zp $volts]]
    set top [::sovita::grid::cell $vddio]
    set column [dict create name predicted top $top pulldown [dict get $predicted pd] pullup [dict get $predicted pu] \
        gnd {} power {}]
    set at $low
    foreach ground [dict get $predicted zg] power [dict get $predicted zp] {
        dict lappend column gnd [expr {2 * $at < $top ? $ground : 0.0}]
        dict lappend column power [expr {2 * ($top - $at) >= $top ? $power : 0.0}]
        incr at
    }

    # Rows of the placed grid
    set placed [::sovita::grid::place [list $column]]
    set tables [dict create grid [dict get $placed grid]]
    foreach name {pulldown pullup gnd power} {
        dict set tables $name [lmap volt [dict get $placed grid] {
            lindex [dict get $column $name] [expr {[::sovita::grid::cell $volt] - $low}]
        }]
    }
    return [dict create tables $tables anchor $anchor grid [dict remove $placed grid]]
}

# Tables in the behavioural model's form
proc ::sovita::surrogate::behaveForm {tables vddio ccomp} {
    set result [dict create vddio $vddio ccomp $ccomp]
    foreach key {pulldown pullup gnd power} {
        dict set result $key [list [dict get $tables grid] [dict get $tables $key]]
    }
    return $result
}

package provide sovita::fit 0.1
