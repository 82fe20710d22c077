# Surrogate over supply, temperature and process

package require Tcl 8.6
package require math::linearalgebra
package require sovita::spice
package require sovita::plan
package require sovita::extract
package require sovita::behave
package require sovita::pool
package require sovita::flow

namespace eval ::sovita::surrogate {
    variable processes {tt ss ff sf fs}

    # Lattice levels, the anchor at the middle of each
    variable levels {
        vddio {3.0 3.3 3.6}
        vdd {1.08 1.2 1.32}
        temp {-40 25 125}
    }

    # Temperature of three more sparse corners a process. The knee of a clamp grows about
    # exponentially with temperature, and a quadratic through -40 C, 25 C and 125 C lies
    # above it between 25 C and 125 C; a set of interior corners of no other use missed S9
    # there by 0.95 without this level and 0.35 with it and a cubic term (sg13g2_IOPadInOut30mA).
    variable warmTemp 75

    # Offset scales of the fit
    variable scales {vddio 0.3 vdd 0.12 temp 100.0}

    # Table voltages of the sparse runs. Sixteen left the knee of the power clamp too coarse:
    # a set of interior corners of no other use missed S9 there by 1.23 with 16 and 0.62
    # with 32 (sg13g2_IOPadTriOut16mA).
    variable sparseCount 32

    # Limits of S9 (ratio to the tolerance) and S10 (% of swing); promotion at half of each
    variable currentLimit 1.0
    variable waveLimit 5.0
    variable currentFloor 5e-4
    variable currentShare 0.05

    # Anchors that promotion may add to one pad
    variable anchorLimit 3

    # Time step of the model's own transient, and the warp's tolerances
    variable playStep 5e-12
    variable warpRounds 10
    variable warpDelay 0.5e-12
    variable warpEdge 0.002

    # Files of a trained pad
    variable format 4
}

# Kit corner libraries

# Parameters of one section of a corner library
proc ::sovita::surrogate::section {path name} {
    set text [::sovita::spice::readText $path]
    set inside 0
    set found 0
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            set inside [string equal -nocase $section $name]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.param\s+(\S+)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "[file tail $path] section $name: parameter $key is '$value', not a number"
            }
            dict set parameters [string tolower $key] $value
        }
    }
    if {$found == 0} {
        error "[file tail $path] has no section $name, so the $name corner can't be placed between ss, tt and ff"
    }
    return $parameters
}

# Place of a parameter value between ss, tt and ff: -1 at ss, 0 at tt, +1 at ff
proc ::sovita::surrogate::position {value typical slow fast} {
    set step [expr {$value - $typical}]
    if {$step == 0} {
        return 0.0
    }
    if {$step * ($fast - $typical) > 0} {
        return [expr {$step / double($fast - $typical)}]
    }
    if {$step * ($slow - $typical) > 0} {
        return [expr {-$step / double($slow - $typical)}]
    }
    return ""
}

proc ::sovita::surrogate::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "the median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# NMOS and PMOS coordinates of every process, read from the kit's MOS corner libraries
proc ::sovita::surrogate::coordinates {{folder {}}} {
    variable processes
    if {$folder eq ""} {
        set folder [dict get [::sovita::spice::kit] models]
    }
    set positions [dict create nmos {} pmos {}]
    set result [dict create tt {nmos 0.0 pmos 0.0} ss {nmos -1.0 pmos -1.0} ff {nmos 1.0 pmos 1.0}]
    foreach library {cornerMOSlv.lib cornerMOShv.lib} {
        set path [file join $folder $library]
        foreach process $processes {
            set values($process) [section $path mos_$process]
        }
        foreach skew {sf fs} {
            foreach device {nmos pmos} {
                dict for {key typical} $values(tt) {
                    if {![string match *_${device}_* $key]} {
                        continue
                    }
                    foreach process {ss ff} {
                        if {![dict exists $values($process) $key]} {
                            error "$library section mos_$process has no parameter $key of mos_tt"
                        }
                    }
                    if {![dict exists $values($skew) $key]} {
                        error "$library section mos_$skew has no parameter $key of mos_tt"
                    }
                    set place [position [dict get $values($skew) $key] $typical \
                        [dict get $values(ss) $key] [dict get $values(ff) $key]]
                    if {$place ne ""} {
                        lappend place$skew$device $place
                    }
                }
            }
        }
    }

    # Take the median, and require most parameters to agree with it
    foreach skew {sf fs} {
        foreach device {nmos pmos} {
            if {![info exists place$skew$device]} {
                error "no $device parameter of the corner libraries moves between ss, tt and ff"
            }
            set places [set place$skew$device]
            set middle [median $places]
            set agree [llength [lmap place $places {expr {abs($place - $middle) <= 0.02 ? 1 : [continue]}}]]
            if {2 * $agree <= [llength $places]} {
                error "the corner libraries place $skew's $device parameters inconsistently\
                    (median [format %.3f $middle], $agree of [llength $places] within 0.02)"
            }
            dict set result $skew $device $middle
        }
    }
    return $result
}

# Training set

# Label of a corner: a column name where it is one, else process and values
proc ::sovita::surrogate::label {process vddio vdd temp} {
    foreach column $::sovita::plan::columns {
        set corner [::sovita::plan::column $column]
        if {[dict get $corner process] eq $process && [dict get $corner vddio] == $vddio
                && [dict get $corner vdd] == $vdd && [dict get $corner temp] == $temp} {
            return $column
        }
    }
    return [string map {. p - m} [format "%s_%.2f_%.2f_%g" $process $vddio $vdd $temp]]
}

proc ::sovita::surrogate::corner {process vddio vdd temp} {
    return [dict create label [label $process $vddio $vdd $temp] process $process \
        vddio $vddio vdd $vdd temp $temp]
}

proc ::sovita::surrogate::level {name index} {
    variable levels
    return [lindex [dict get $levels $name] $index]
}

proc ::sovita::surrogate::reference {process} {
    return [corner $process [level vddio 1] [level vdd 1] [level temp 1]]
}

# Nine corners of the three-level lattice a process, a Latin square that leaves out the
# anchor, and three at the warm temperature, one at each VDDIO. Processes take the two
# Latin squares in turn, so that the pooled fit sees eighteen of the twenty-seven corners.
proc ::sovita::surrogate::sparseCorners {process} {
    variable processes
    variable warmTemp
    set shift [expr {[lsearch -exact $processes $process] % 2}]
    set corners {}
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            set k [expr {($i + $j + $shift) % 3}]
            lappend corners [corner $process [level vddio $i] [level vdd $j] [level temp $k]]
        }
    }
    foreach i {0 1 2} {
        set j [expr {($i + 1 + $shift) % 3}]
        lappend corners [corner $process [level vddio $i] [level vdd $j] $warmTemp]
    }
    return $corners
}

# Four corners of a half fraction over the extremes: parity 1 trains, -1 is held out
proc ::sovita::surrogate::transientCorners {process parity} {
    set corners {}
    foreach a {-1 1} {
        foreach b {-1 1} {
            foreach c {-1 1} {
                if {$a * $b * $c == $parity} {
                    lappend corners [corner $process [level vddio [expr {$a + 1}]] \
                        [level vdd [expr {$b + 1}]] [level temp [expr {$c + 1}]]]
                }
            }
        }
    }
    return $corners
}

# Every corner of the training set with its roles
proc ::sovita::surrogate::trainingSet {} {
    variable processes
    set set [dict create]
    foreach process $processes {
        set set [addRole $set [reference $process] anchor reference]
        foreach role {sparse transient heldout} corners [list [sparseCorners $process] \
                [transientCorners $process 1] [transientCorners $process -1]] {
            foreach corner $corners {
                set set [addRole $set $corner $role]
            }
        }
    }
    foreach column $::sovita::plan::columns {
        set set [addRole $set [dict merge [::sovita::plan::column $column] [dict create label $column]] anchor]
    }
    return $set
}

proc ::sovita::surrogate::addRole {set corner args} {
    set name [dict get $corner label]
    set roles [dictValue $set $name roles]
    foreach role $args {
        if {$role ni $roles} {
            lappend roles $role
        }
    }
    dict set set $name [dict create corner $corner roles $roles]
    return $set
}

proc ::sovita::surrogate::dictValue {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return ""
}

# Values of VDDIO, VDD and temperature that a set of corners shares with the training set,
# which must be none for the unseen corners
proc ::sovita::surrogate::clashes {corners set} {
    set found {}
    dict for {name corner} $corners {
        dict for {label entry} $set {
            foreach key {vddio vdd temp} {
                if {[dict get $corner $key] == [dict get $entry corner $key]} {
                    lappend found "$name $key [dict get $corner $key] ($label)"
                }
            }
        }
    }
    return [lsort -unique $found]
}

# Runs of a corner by its roles
proc ::sovita::surrogate::runs {roles} {
    set runs {}
    if {"anchor" in $roles} {
        lappend runs iv rise.gnd rise.vddio fall.gnd fall.vddio ccomp
        return $runs
    }
    if {"sparse" in $roles} {
        lappend runs sparse
    }
    if {"transient" in $roles || "heldout" in $roles} {
        lappend runs rise.gnd fall.vddio
    }
    return $runs
}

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

# Tables of a corner in the behavioural model's form, on the IBIS grid of its VDDIO
proc ::sovita::surrogate::behaveTables {sweeps vddio ccomp} {
    set grid [::sovita::plan::grid [list $vddio]]
    set tables [::sovita::extract::ivTables [dict get $sweeps low] [dict get $sweeps high] \
        [dict get $sweeps z] $vddio $grid]
    return [list $tables [behaveForm $tables $vddio $ccomp]]
}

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

# Runs of the training set

# Jobs of one pad's corners, each run named pad.label.run
proc ::sovita::surrogate::jobs {pad set axis paths} {
    set jobs {}
    dict for {name entry} $set {
        set corner [dict get $entry corner]
        foreach run [runs [dict get $entry roles]] {
            if {$run eq "sparse"} {
                lappend jobs [dict create id $pad.$name.sparse \
                    deck [list ::sovita::surrogate::sparseDeck $pad $corner $axis $paths] \
                    outputs [dict create sparse.raw [list ::sovita::plan::sweepHolds [llength $axis] {axis low high zlow zhigh}]]]
            } else {
                lappend jobs [::sovita::plan::job $pad $corner $run $paths]
            }
        }
    }
    return $jobs
}

# Sparse DC deck: LOW and Z at each table voltage, HIGH and Z at VDDIO less each, one
# operating point each
proc ::sovita::surrogate::sparseDeck {pad corner axis paths attempt} {
    set fields [::sovita::plan::common $pad $corner $paths $attempt]
    set vddio [dict get $fields vddio]
    set output [expr {[::sovita::plan::kind $pad] eq "output"}]
    if {$output} {
        set device "[::sovita::plan::device $pad]\nVpadoff padoff 0 0\n[::sovita::plan::device $pad off Xoff padoff]"
        set zSetup "alter Vc2p dc=0"
        set zSource Vpadoff
    } else {
        set device [::sovita::plan::device $pad]
        set zSetup "alter Vc2p dc=0\nalter Ven dc=0"
        set zSource Vpad
    }
    set direct [lmap volt $axis {format %.6f $volt}]
    set mirrored [lmap volt $axis {format %.6f [expr {$vddio - $volt}]}]
    set states {}
    foreach {state vector setup source volts} [list \
            LOW low "alter Vc2p dc=0" Vpad $direct \
            HIGH high "alter Vc2p dc=[dict get $fields vdd]" Vpad $mirrored \
            Z zlow $zSetup $zSource $direct \
            Z zhigh "" $zSource $mirrored] {
        lappend states "* $state state, vector $vector" {*}[expr {$setup eq "" ? {} : [list $setup]}] "let index = 0" \
            "foreach volt [join $volts]" \
            "  alter $source dc=\$volt" \
            "  let const.found = 0" \
            "  op" \
            "  let const.found = length(i($source))" \
            "  if const.found < 1" \
            "    echo \"sovita: the $state operating point at pad \$volt V did not converge\"" \
            "    quit 6" \
            "  end" \
            "  let const.$vector\[const.index\] = i($source)" \
            "  destroy all" \
            "  setplot const" \
            "  let index = index + 1" \
            "end" ""
    }
    set index 0
    set points {}
    foreach volt $direct {
        lappend points "let axis\[$index\] = $volt"
        incr index
    }
    dict set fields title "$pad [dict get $fields label]: LOW, HIGH and Z at [llength $axis] table voltages"
    dict set fields device $device
    dict set fields count [llength $axis]
    dict set fields states [join [list {*}$points "" {*}$states] \n]
    return [::sovita::spice::fill [::sovita::spice::template sparse] $fields]
}

# Results of one corner's runs
proc ::sovita::surrogate::cornerData {pad name entry results} {
    set corner [dict get $entry corner]
    set vddio [dict get $corner vddio]
    set data [dict create corner $corner roles [dict get $entry roles]]
    set runs [runs [dict get $entry roles]]
    foreach run $runs {
        set result [dict get $results $pad.$name.$run]
        if {[dict get $result status] ne "ok"} {
            error "run $pad.$name.$run failed: [dict get $result message]"
        }
        set folder($run) [dict get $result folder]
    }
    if {"iv" in $runs} {
        set sweeps [dict create]
        foreach state {low high z} source [list vpad vpad [::sovita::plan::zSource $pad]] {
            dict set sweeps $state [::sovita::extract::sweep [file join $folder(iv) $state.raw] $source]
        }
        dict set data sums [latticeSums $sweeps]
        set ccomp [::sovita::extract::ccomp [file join $folder(ccomp) ccomp.raw] $::sovita::plan::ccompFrequency]
        dict set data ccomp $ccomp
        lassign [behaveTables $sweeps $vddio $ccomp] tables behave
        dict set data tables $behave
        if {[::sovita::plan::kind $pad] eq "io"} {
            dict set data input [::sovita::extract::inputThresholds [file join $folder(iv) input.raw] [dict get $corner vdd]]
        }
    }
    if {"sparse" in $runs} {
        set raw [::sovita::spice::readRaw [file join $folder(sparse) sparse.raw]]
        set sparse [dict create axis [::sovita::spice::vector $raw axis]]
        foreach state {low high zlow zhigh} {
            dict set sparse $state [lmap amp [::sovita::spice::vector $raw $state] {expr {-$amp}}]
        }
        dict set data sparse $sparse
    }
    set waves [dict create]
    foreach run $runs {
        if {[string match *.* $run]} {
            dict set waves $run [::sovita::extract::waveform [file join $folder($run) vt.raw] \
                [::sovita::plan::stimulusCross] [::sovita::plan::runEnd]]
        }
    }
    dict set data waves $waves
    foreach edge {rise fall} {
        set key [trainingWave $edge]
        if {[dict exists $waves $key]} {
            dict set data measure $edge [measure [dict get $waves $key]]
        }
    }

    # Switching coefficients of an anchor, from its own tables and four waveforms
    if {"anchor" in [dict get $entry roles]} {
        foreach edge {rise fall} {
            set pair {}
            foreach fixture {gnd vddio} {
                set wave [dict get $waves $edge.$fixture]
                lappend pair [dict create resistance 50.0 fixture [expr {$fixture eq "gnd" ? 0.0 : $vddio}] \
                    times [dict get $wave times] volts [dict get $wave volts]]
            }
            set solved [::sovita::behave::solve [dict get $data tables] $pair]
            dict set data coefficients $edge [dict create times [dict get $solved times] \
                ku [dict get $solved ku] kd [dict get $solved kd]]
        }
    }
    return $data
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

# Predicted I-V tables of a corner on the IBIS grid of its VDDIO, as the extraction
# gives them: the ground clamp below VDDIO/2 and the power clamp from VDDIO/2 up
proc ::sovita::surrogate::predictTables {model corner {exclude {}}} {
    set corners [dict get $model corners]
    set anchor [nearestAnchor $corners $corner $exclude]
    set vddio [dict get $corner vddio]
    set half [expr {$vddio / 2.0}]
    set grid [::sovita::plan::grid [list $vddio]]
    set predicted [predictValues [dict get $corners $anchor] [coefficientsOf [dict get $model dc fits]] \
        [dict get $model axis] [dict get $model coordinates] $corner \
        [dict create pd $grid pu $grid zg $grid zp $grid]]
    set tables [dict create grid $grid pulldown [dict get $predicted pd] pullup [dict get $predicted pu] gnd {} power {}]
    foreach volt $grid ground [dict get $predicted zg] power [dict get $predicted zp] {
        dict lappend tables gnd [expr {$volt < $half - 1e-9 ? $ground : 0.0}]
        dict lappend tables power [expr {$vddio - $volt >= $half - 1e-9 ? $power : 0.0}]
    }
    return [dict create tables $tables anchor $anchor]
}

# Tables in the behavioural model's form
proc ::sovita::surrogate::behaveForm {tables vddio ccomp} {
    set result [dict create vddio $vddio ccomp $ccomp]
    foreach key {pulldown pullup gnd power} {
        dict set result $key [list [dict get $tables grid] [dict get $tables $key]]
    }
    return $result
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

# Held-out waveform residual of a transient corner, in % of the direct swing
proc ::sovita::surrogate::waveResidual {model name} {
    set data [dict get $model corners $name]
    set predicted [predictCorner $model [dict get $data corner] $name {}]
    set worst [dict create pct -1]
    foreach edge {rise fall} {
        set key [trainingWave $edge]
        set pct [waveDifference [dict get $predicted waves $key] [dict get $data waves $key]]
        if {$pct > [dict get $worst pct]} {
            set worst [dict create pct $pct wave $key anchor [dict get $predicted anchor]]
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

# Training

# Table voltages of the sparse runs, at the bends of the typ anchor's quantities and of
# every other anchor's difference from it. The two sides of the Z state count only on
# the half of the axis where the tables take them.
proc ::sovita::surrogate::sparseAxis {corners} {
    variable sparseCount
    set step 0.01
    set axis {}
    for {set index [expr {round($::sovita::plan::gridLow / $step)}]} {$index <= round($::sovita::plan::gridHigh / $step)} {incr index} {
        lappend axis [expr {$index * $step}]
    }
    set half [expr {[level vddio end] / 2.0}]
    set typ [dict get $corners typ]
    set base [axisValues $typ $axis]
    set curves {}
    set tolerances {}
    foreach kind {pd pu zg zp} {
        lappend curves [dict get $base $kind]
        lappend tolerances [sparseTolerances $kind $axis [dict get $base $kind] $half]
    }
    dict for {name data} $corners {
        if {$name eq "typ" || "anchor" ni [dict get $data roles]} {
            continue
        }
        set other [axisValues $data $axis]
        foreach kind {pd pu zg zp} {
            lappend curves [lmap a [dict get $other $kind] b [dict get $base $kind] {expr {$a - $b}}]
            lappend tolerances [sparseTolerances $kind $axis [dict get $other $kind] $half]
        }
    }
    return [bends $axis $curves $tolerances $sparseCount]
}

proc ::sovita::surrogate::sparseTolerances {kind axis values half} {
    set result {}
    foreach volt $axis value $values {
        lappend result [expr {$kind in {zg zp} && $volt > $half ? Inf : [tolerance $value]}]
    }
    return $result
}

# Fit, trends and held-out residuals of a pad's corners
proc ::sovita::surrogate::build {pad corners axis coordinates} {
    set model [dict create pad $pad axis $axis coordinates $coordinates corners $corners]
    dict set model dc [fitDc $corners $axis $coordinates]
    dict set model timing [fitTiming $corners]
    set current [dict create]
    set wave [dict create]
    dict for {name data} $corners {
        set roles [dict get $data roles]
        if {"anchor" in $roles} {
            continue
        }
        if {"sparse" in $roles} {
            dict set current $name [currentResidual $corners [dict get $model dc] $coordinates $axis $name]
        }
        if {"heldout" in $roles} {
            dict set wave $name [waveResidual $model $name]
        }
    }
    dict set model residuals [dict create current $current wave $wave]
    return $model
}

# Sparse corners past half of the S9 limit, worst first, as {name severity}
proc ::sovita::surrogate::candidates {residuals} {
    variable currentLimit
    set found [dict create]
    dict for {name worst} [dict get $residuals current] {
        set severity [expr {[dict get $worst ratio] / (0.5 * $currentLimit)}]
        if {$severity > 1} {
            dict set found $name $severity
        }
    }
    return [lsort -real -decreasing -stride 2 -index 1 $found]
}

# Corners to promote this round, within what is left of the anchor limit
proc ::sovita::surrogate::promotions {residuals added} {
    variable anchorLimit
    set left [expr {$anchorLimit - $added}]
    if {$left <= 0} {
        return {}
    }
    set chosen {}
    foreach {name severity} [candidates $residuals] {
        if {[llength $chosen] >= $left} {
            break
        }
        lappend chosen $name
    }
    return $chosen
}

# Current residuals past the S9 limit, as a reason to leave a pad out
proc ::sovita::surrogate::misses {residuals} {
    variable currentLimit
    set missed {}
    dict for {name worst} [dict get $residuals current] {
        if {[dict get $worst ratio] > $currentLimit} {
            lappend missed "$name current ratio [format %.3f [dict get $worst ratio]] ([dict get $worst state] at [format %.3f [dict get $worst volt]] V)"
        }
    }
    return $missed
}

# Worst held-out waveform residual of a process, in % of swing
proc ::sovita::surrogate::processWave {model process} {
    set worst 0.0
    dict for {name found} [dict get $model residuals wave] {
        if {[dict get $model corners $name corner process] eq $process} {
            set worst [expr {max($worst, [dict get $found pct])}]
        }
    }
    return $worst
}

# Whether the waveforms of a corner are swept rather than taken from the trends: where
# the trends' held-out residual of its process is past half the S10 limit
proc ::sovita::surrogate::sweepsWaves {model process} {
    variable waveLimit
    return [expr {[processWave $model $process] > 0.5 * $waveLimit}]
}

# Model as stored: the anchors' data, the fits' coefficients and the residuals
proc ::sovita::surrogate::stored {model} {
    variable format
    set corners [dict create]
    dict for {name data} [dict get $model corners] {
        if {"anchor" in [dict get $data roles]} {
            dict set corners $name [dict remove $data waves sparse]
        } else {
            dict set corners $name [dict create corner [dict get $data corner] roles [dict get $data roles]]
        }
    }
    set fits [dict create]
    dict for {kind byIndex} [dict get $model dc fits] {
        dict for {index fit} $byIndex {
            dict set fits $kind $index [dict create coefficients [dict get $fit coefficients]]
        }
    }
    return [dict create format $format pad [dict get $model pad] axis [dict get $model axis] \
        coordinates [dict get $model coordinates] corners $corners dc [dict create fits $fits] \
        timing [dict get $model timing] residuals [dict get $model residuals]]
}

proc ::sovita::surrogate::modelPath {folder pad} {
    return [file join $folder $pad.sur]
}

# Options of sovita surrogate
proc ::sovita::surrogate::options {arguments} {
    array set options [::sovita::spice::optionValues [list -pads $::sovita::plan::pads -build build \
        -jobs 2 -launch {}] $arguments]
    if {[catch {llength $options(-pads)}] || [llength $options(-pads)] == 0} {
        error "-pads needs one pad name or more"
    }
    foreach pad $options(-pads) {
        ::sovita::plan::kind $pad
    }
    if {[llength [lsort -unique $options(-pads)]] != [llength $options(-pads)]} {
        error "a pad is named twice in -pads"
    }
    ::sovita::pool::checkJobs $options(-jobs)
    ::sovita::pool::checkLaunch $options(-launch)
    ::sovita::spice::kit
    set build [file normalize $options(-build)]
    ::sovita::flow::writable [file join $build surrogate]
    return [dict create pads $options(-pads) build $build workers $options(-jobs) launch $options(-launch)]
}

# sovita surrogate: train every pad, promote corners, write the models and the report
proc ::sovita::surrogate::train {args} {
    set options [options $args]
    set build [dict get $options build]
    set lock [::sovita::flow::lock $build "sovita surrogate $args"]
    try {
        return [Train $options]
    } finally {
        file delete $lock
    }
}

proc ::sovita::surrogate::Train {options} {
    variable anchorLimit
    dict with options {}
    set folder [file join $build surrogate]
    set started [::sovita::flow::cpuSeconds]
    set paths [::sovita::flow::netlists $build]
    set coordinates [coordinates]
    ::sovita::flow::say "surrogate: process coordinates (NMOS, PMOS) [join [lmap {process place} $coordinates {
        format "%s %+.2f %+.2f" $process [dict get $place nmos] [dict get $place pmos]}] {, }]"
    set design [trainingSet]
    foreach pad $pads {
        set sets($pad) $design
        set corners($pad) [dict create]
        set added($pad) {}
    }
    set leftOut [dict create]
    set counts [dict create started 0 cached 0 total 0]
    set retries {}

    # Anchors first, because the sparse points lie at their bends
    set anchors [dict filter $design script {name entry} {expr {"anchor" in [dict get $entry roles]}}]
    set results [Pool $options $pads $anchors {} $paths counts retries "anchors"]
    foreach pad $pads {
        if {[catch {Gather $pad $anchors $results} gathered]} {
            dict set leftOut $pad $gathered
            continue
        }
        set corners($pad) $gathered
        set axis($pad) [sparseAxis $corners($pad)]
        ::sovita::flow::say "surrogate: $pad sparse points (V) [join [lmap volt $axis($pad) {format %.2f $volt}]]"
    }

    # Sparse and transient corners
    set rest [dict filter $design script {name entry} {expr {"anchor" ni [dict get $entry roles]}}]
    set live [lmap pad $pads {expr {[dict exists $leftOut $pad] ? [continue] : $pad}}]
    set results [Pool $options $live $rest [array get axis] $paths counts retries "sparse and transient corners"]
    foreach pad $live {
        if {[catch {Gather $pad $rest $results} gathered]} {
            dict set leftOut $pad $gathered
            continue
        }
        set corners($pad) [dict merge $corners($pad) $gathered]
    }

    # Fit, and promote corners past half a limit until none is or the limit is spent
    set models [dict create]
    while 1 {
        set live [lmap pad $pads {expr {[dict exists $leftOut $pad] ? [continue] : $pad}}]
        set promote [dict create]
        foreach pad $live {
            if {[catch {build $pad $corners($pad) $axis($pad) $coordinates} model]} {
                dict set leftOut $pad "its fit can't be made: $model"
                continue
            }
            dict set models $pad $model
            set chosen [promotions [dict get $model residuals] [llength $added($pad)]]
            if {$chosen ne ""} {
                dict set promote $pad $chosen
            }
        }
        if {[dict size $promote] == 0} {
            break
        }
        set promoted [dict create]
        dict for {pad names} $promote {
            foreach name $names {
                set sets($pad) [addRole $sets($pad) [dict get $sets($pad) $name corner] anchor promoted]
                dict set promoted $pad $name [dict get $sets($pad) $name]
                lappend added($pad) $name
            }
            ::sovita::flow::say "surrogate: $pad promotes [join $names {, }] to anchors ([llength $added($pad)] of $anchorLimit),\
                because their held-out current residual is past half the S9 limit"
        }
        set results [PoolPromoted $options $promoted $paths counts retries]
        dict for {pad entries} $promoted {
            if {[catch {Gather $pad $entries $results} gathered]} {
                dict set leftOut $pad $gathered
                continue
            }
            set corners($pad) [dict merge $corners($pad) $gathered]
        }
    }

    # Write every model, and leave out a pad that still misses a limit
    file mkdir $folder
    foreach pad $pads {
        set path [modelPath $folder $pad]
        if {[dict exists $models $pad] && ![dict exists $leftOut $pad]} {
            set missed [misses [dict get $models $pad residuals]]
            if {$missed ne ""} {
                dict set leftOut $pad "held-out current residual past the S9 limit after [llength $added($pad)] added anchors: [join $missed {; }]"
            }
        }
        set training [trainingText $pad $sets($pad)]
        set record [expr {[dict exists $models $pad] ? [stored [dict get $models $pad]] : [dict create pad $pad]}]
        dict set record added $added($pad)
        dict set record training [::sovita::spice::digest $training]
        if {[dict exists $leftOut $pad]} {
            dict set record leftOut [dict get $leftOut $pad]
            puts stderr "sovita: surrogate left out $pad: [dict get $leftOut $pad]"
        }
        save $path $record
        ::sovita::spice::writeText [file join $folder $pad.training.txt] $training
    }

    # One report a pad, and the whole folder's reports and training sets merged
    set cpu [expr {[::sovita::flow::cpuSeconds] - $started}]
    foreach pad $pads {
        set lines [lsearch -all -inline -glob $retries "$pad.*"]
        ::sovita::spice::writeText [file join $folder $pad.report.txt] \
            [padReport $pad $models $leftOut $added($pad) $counts $cpu [llength $pads] $lines]
    }
    set report [merge $folder]
    ::sovita::flow::say "surrogate: [expr {[llength $pads] - [dict size $leftOut]}] of [llength $pads] pads trained,\
        [dict get $counts started] runs started, [dict get $counts cached] found in the cache, [format %.1f $cpu] CPU s; report $report"
    return [dict create leftOut $leftOut counts $counts cpu $cpu]
}

# report.txt and training.txt of every pad trained in the folder, from the files of each pad
proc ::sovita::surrogate::merge {folder} {
    set reports [list "sovita surrogate report of every pad trained in this folder, merged from the <pad>.report.txt files" ""]
    set trainings [list "Training set of the surrogate, written by sovita surrogate; do not edit." \
        "Every corner with its roles and runs. Promoted corners are anchors that the held-out residual added." ""]
    foreach pad $::sovita::plan::pads {
        set path [file join $folder $pad.report.txt]
        if {[file exists $path]} {
            lappend reports [string trimright [::sovita::spice::readText $path]] ""
        }
        set path [file join $folder $pad.training.txt]
        if {[file exists $path]} {
            lappend trainings [string trimright [::sovita::spice::readText $path]] ""
        }
    }
    ::sovita::spice::writeText [file join $folder training.txt] [join $trainings \n]
    ::sovita::spice::writeText [file join $folder report.txt] [join $reports \n]
    return [file join $folder report.txt]
}

# One pool call for the given corners of every pad
proc ::sovita::surrogate::Pool {options pads entries axisByPad paths countsName retriesName what} {
    upvar 1 $countsName counts $retriesName retries
    set jobs {}
    foreach pad $pads {
        set axis [expr {[dict exists $axisByPad $pad] ? [dict get $axisByPad $pad] : {}}]
        lappend jobs {*}[jobs $pad $entries $axis $paths]
    }
    ::sovita::flow::say "surrogate: [llength $jobs] runs of $what for [llength $pads] pads"
    return [RunJobs $options $jobs counts retries]
}

proc ::sovita::surrogate::PoolPromoted {options promoted paths countsName retriesName} {
    upvar 1 $countsName counts $retriesName retries
    set jobs {}
    dict for {pad entries} $promoted {
        lappend jobs {*}[jobs $pad $entries {} $paths]
    }
    ::sovita::flow::say "surrogate: [llength $jobs] runs of promoted anchors"
    return [RunJobs $options $jobs counts retries]
}

# Runs of the pool, counted, with the report lines of every retry kept
proc ::sovita::surrogate::RunJobs {options jobs countsName retriesName} {
    upvar 1 $countsName counts $retriesName retries
    if {[llength $jobs] == 0} {
        return [dict create]
    }
    lassign [::sovita::pool::run [dict get $options build] $jobs -jobs [dict get $options workers] \
        -launch [dict get $options launch]] results found
    foreach key {started cached total} {
        dict incr counts $key [dict get $found $key]
    }
    lappend retries {*}[::sovita::flow::retryLines $results]
    return $results
}

# Data of the given corners of one pad, or an error that names the first failure
proc ::sovita::surrogate::Gather {pad entries results} {
    set gathered [dict create]
    dict for {name entry} $entries {
        if {[catch {cornerData $pad $name $entry $results} data]} {
            error "corner $name: $data"
        }
        dict set gathered $name $data
    }
    return $gathered
}

# Training set of one pad as written with every run, in the order of the corners' names,
# so that its digest does not depend on the order in which the corners were run
proc ::sovita::surrogate::trainingText {pad set} {
    set lines [list "$pad" [format "  %-20s %-5s %6s %6s %6s  %-32s %s" corner process VDDIO VDD temp roles runs]]
    foreach name [lsort -dictionary [dict keys $set]] {
        set entry [dict get $set $name]
        set corner [dict get $entry corner]
        lappend lines [format "  %-20s %-5s %6.2f %6.2f %6g  %-32s %s" $name [dict get $corner process] \
            [dict get $corner vddio] [dict get $corner vdd] [dict get $corner temp] \
            [join [dict get $entry roles] ,] [join [runs [dict get $entry roles]] ,]]
    }
    return "[join $lines \n]\n"
}

# Report of one pad of a call
proc ::sovita::surrogate::padReport {pad models leftOut added counts cpu padCount retries} {
    variable anchorLimit
    set lines [list "$pad: [expr {[dict exists $leftOut $pad] ? "left out, [dict get $leftOut $pad]" : "trained"}]" \
        "  trained in a call of $padCount [expr {$padCount == 1 ? "pad" : "pads"}]: runs [dict get $counts total], started [dict get $counts started],\
        found in the cache [dict get $counts cached], [format %.1f $cpu] CPU s" \
        "  anchors added: [llength $added] of $anchorLimit[expr {[llength $added] ? " ([join $added {, }])" : ""}]"]
    if {$retries ne ""} {
        lappend lines "  runs that needed a retry entry or a second run:"
        foreach line $retries {
            lappend lines "    [string trim $line]"
        }
    }
    if {![dict exists $models $pad]} {
        return "[join $lines \n]\n"
    }
    set model [dict get $models $pad]
    lappend lines "  sparse points (V): [join [lmap volt [dict get $model axis] {format %.2f $volt}]]" \
        "  held-out current residual of each sparse corner, ratio to max(5%, 0.5 mA):"
    dict for {name worst} [dict get $model residuals current] {
        lappend lines [format "    %-20s %7.3f  %-4s at %7.3f V, predicted %10.4f mA, direct %10.4f mA, from %s" $name \
            [dict get $worst ratio] [dict get $worst state] [dict get $worst volt] \
            [expr {[dict get $worst predicted] * 1e3}] [expr {[dict get $worst direct] * 1e3}] [dict get $worst anchor]]
    }
    lappend lines "  held-out waveform residual of each held-out transient corner, % of swing:"
    dict for {name worst} [dict get $model residuals wave] {
        lappend lines [format "    %-20s %7.3f  %s, from %s" $name [dict get $worst pct] [dict get $worst wave] [dict get $worst anchor]]
    }
    return "[join $lines \n]\n"
}

# Prediction

# Surrogate file: a title, the digest of the lines below it, and one key of the record a line
proc ::sovita::surrogate::save {path record} {
    set body [join [lmap {key value} $record {list $key $value}] \n]
    ::sovita::spice::writeText $path "# Surrogate of [dict get $record pad], written by sovita surrogate; do not edit\ndigest\
        [::sovita::spice::digest $body]\n$body\n"
}

# Record of a surrogate file whose digest holds, or an error that names the file
proc ::sovita::surrogate::readRecord {path} {
    set lines [split [string trimright [::sovita::spice::readText $path] \n] \n]
    if {![regexp {^digest ([0-9a-f]{64})$} [lindex $lines 1] -> digest]} {
        error "$path has no digest line, so it was not written by this sovita or was changed; train again"
    }
    set body [join [lrange $lines 2 end] \n]
    if {[::sovita::spice::digest $body] ne $digest} {
        error "$path does not match its digest, so it was changed after training; train again"
    }
    set record [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            error "$path line $number is garbled"
        }
        dict set record {*}$line
    }
    return $record
}

# Refuse a record whose numbers are garbled, naming the file and the place
proc ::sovita::surrogate::checkNumbers {path record} {
    set lists [list axis [dict get $record axis]]
    dict for {process place} [dict get $record coordinates] {
        lappend lists "coordinates $process" [dict values $place]
    }
    dict for {kind byIndex} [dict get $record dc fits] {
        dict for {index fit} $byIndex {
            lappend lists "fit $kind $index" [dict get $fit coefficients]
        }
    }
    dict for {process edges} [dict get $record timing] {
        dict for {edge trends} $edges {
            dict for {name coefficients} $trends {
                lappend lists "timing $process $edge $name" $coefficients
            }
        }
    }
    dict for {name data} [dict get $record corners] {
        lappend lists "corner $name" [lmap key {vddio vdd temp} {dict get $data corner $key}]
        if {![dict exists $data tables]} {
            continue
        }
        lappend lists "corner $name ccomp" [list [dict get $data ccomp]]
        dict for {key value} [dict get $data tables] {
            lappend lists "corner $name table $key" [concat {*}$value]
        }
        dict for {edge wave} [dict get $data coefficients] {
            lappend lists "corner $name $edge coefficients" [concat {*}[dict values $wave]]
        }
        foreach state {low high z} {
            lappend lists "corner $name $state sum" [dict get $data sums $state]
        }
    }
    foreach {where values} $lists {
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "$path holds '$value' in its $where, which is not a number; train again"
            }
        }
    }
}

# Trained model of a pad, or an error that says why there is none
proc ::sovita::surrogate::load {folder pad} {
    variable format
    ::sovita::plan::kind $pad
    set path [modelPath $folder $pad]
    if {![file exists $path]} {
        error "no trained surrogate of $pad in $folder; run sovita surrogate (make surrogate) first"
    }
    set record [readRecord $path]
    if {![dict exists $record pad] || [dict get $record pad] ne $pad} {
        error "$path is not a surrogate of $pad"
    }
    if {[dict exists $record leftOut]} {
        error "the surrogate left out $pad: [dict get $record leftOut]"
    }
    foreach key {format axis coordinates corners dc timing residuals training} {
        if {![dict exists $record $key]} {
            error "$path has no $key"
        }
    }
    if {[dict get $record format] != $format} {
        error "$path is of format [dict get $record format], and this sovita reads format $format; train again"
    }
    if {[catch {checkNumbers $path $record} message]} {
        error [expr {[string match "$path *" $message] ? $message : "$path is garbled: $message"}]
    }
    checkTraining $path $record
    return $record
}

# Refuse a record whose training set is not the one that this sovita trains, so that a file
# of an older training design is never taken for a current one
proc ::sovita::surrogate::checkTraining {path record} {
    set design [trainingSet]
    set stored [dict create]
    dict for {name data} [dict get $record corners] {
        dict set stored $name [dict create corner [dict get $data corner] roles [dict get $data roles]]
    }
    if {[::sovita::spice::digest [trainingText [dict get $record pad] $stored]] ne [dict get $record training]} {
        error "$path does not match the digest of its own training set; train again"
    }
    dict for {name entry} $design {
        if {![dict exists $stored $name]} {
            error "$path lacks the training corner $name of this sovita; train again"
        }
        set roles [dict get $stored $name roles]
        if {"promoted" in $roles} {
            set roles [lsearch -all -inline -not -regexp $roles {^(anchor|promoted)$}]
        }
        foreach key {process vddio vdd temp} {
            if {[dict get $stored $name corner $key] != [dict get $entry corner $key]} {
                error "$path has the training corner $name at another $key; train again"
            }
        }
        if {[lsort $roles] ne [lsort [dict get $entry roles]]} {
            error "$path gives the training corner $name the roles [join $roles ,], not [join [dict get $entry roles] ,]; train again"
        }
    }
    if {[dict size $stored] != [dict size $design]} {
        error "$path holds [dict size $stored] training corners, and this sovita trains [dict size $design]; train again"
    }
}

# A corner given on the command line, checked against the trained range
proc ::sovita::surrogate::checkCorner {process vddio vdd temp} {
    variable processes
    variable levels
    if {$process ni $processes} {
        error "unknown process '$process' (one of [join $processes {, }])"
    }
    foreach name {vddio vdd temp} {
        set text [set $name]
        set given($name) $text
        set value [::sovita::spice::decimal -$name $text]
        set $name $value
        set low [lindex [dict get $levels $name] 0]
        set high [lindex [dict get $levels $name] end]
        if {$value < $low || $value > $high} {
            error "-$name $text lies outside the trained range $low to $high"
        }
    }
    if {abs($vddio * 100 - round($vddio * 100)) > 1e-6} {
        error "-vddio $given(vddio) is not on the 10 mV grid of the tables"
    }
    return [dict create label predicted process $process vddio [expr {double($vddio)}] \
        vdd [expr {double($vdd)}] temp [expr {double($temp)}]]
}

# Held-out residuals of the corners near a prediction, as comment lines
proc ::sovita::surrogate::neighbourhood {model corner anchor} {
    set process [dict get $corner process]
    set target [offsets $corner]
    set nearest ""
    set nearestDistance Inf
    set worstCurrent 0.0
    dict for {name worst} [dict get $model residuals current] {
        set other [dict get $model corners $name corner]
        if {[dict get $other process] ne $process} {
            continue
        }
        set worstCurrent [expr {max($worstCurrent, [dict get $worst ratio])}]
        set distance 0.0
        foreach a [offsets $other] b $target {
            set distance [expr {$distance + ($a - $b) ** 2}]
        }
        if {$distance < $nearestDistance} {
            set nearestDistance $distance
            set nearest $name
        }
    }
    set lines [list "I-V tables predicted by the sovita surrogate at $process, VDDIO" \
        "[format %g [dict get $corner vddio]] V, VDD [format %g [dict get $corner vdd]] V,\
        [format %g [dict get $corner temp]] C, from anchor $anchor."]
    if {$nearest ne ""} {
        lappend lines "Held-out current residual of the nearest sparse corner $nearest:" \
            "  [format %.3f [dict get $model residuals current $nearest ratio]] of max(5%, 0.5 mA); worst of $process [format %.3f $worstCurrent]."
    }
    return $lines
}

# Waveforms and C_comp of a corner from its own transistor runs
proc ::sovita::surrogate::sweepCorner {pad corner build workers} {
    set paths [::sovita::flow::netlists $build]
    dict set corner label [label [dict get $corner process] [dict get $corner vddio] [dict get $corner vdd] [dict get $corner temp]]
    set jobs [lmap run {rise.gnd rise.vddio fall.gnd fall.vddio ccomp} {::sovita::plan::job $pad $corner $run $paths}]
    lassign [::sovita::pool::run $build $jobs -jobs $workers -quiet 1] results counts
    set found [dict create waves {} runs [dict get $counts total] started [dict get $counts started]]
    foreach job $jobs {
        set id [dict get $job id]
        set result [dict get $results $id]
        if {[dict get $result status] ne "ok"} {
            error "run $id failed: [dict get $result message]"
        }
        set run [lindex [split $id .] end]
        if {$run eq "ccomp"} {
            dict set found ccomp [::sovita::extract::ccomp [file join [dict get $result folder] ccomp.raw] $::sovita::plan::ccompFrequency]
        } else {
            set key [join [lrange [split $id .] end-1 end] .]
            dict set found waves $key [::sovita::extract::waveform [file join [dict get $result folder] vt.raw] \
                [::sovita::plan::stimulusCross] [::sovita::plan::runEnd]]
        }
    }
    return $found
}

# sovita predict: the IBIS model of one pad at one corner
proc ::sovita::surrogate::command {args} {
    array set options [::sovita::spice::optionValues {-pad {} -process {} -vddio {} -vdd {} -temp {} -build build -out {} -jobs 1} $args]
    foreach key {-pad -process -vddio -vdd -temp} {
        if {$options($key) eq ""} {
            error "$key is not given"
        }
    }
    set corner [checkCorner $options(-process) $options(-vddio) $options(-vdd) $options(-temp)]
    ::sovita::pool::checkJobs $options(-jobs)
    set pad $options(-pad)
    ::sovita::plan::kind $pad
    set build [file normalize $options(-build)]
    set out $options(-out)
    if {$out eq ""} {
        set name [string map {. p - m} [format "%s_%s_%.2f_%.2f_%g" [::sovita::ibis::signal $pad] \
            $options(-process) [dict get $corner vddio] [dict get $corner vdd] [dict get $corner temp]]]
        set out [file join $build predict $name.ibs]
    }
    set out [file normalize $out]
    ::sovita::ibis::checkFileName [file tail $out]
    ::sovita::flow::writable [file dirname $out]
    if {[file exists $out] && (![file isfile $out] || ![file writable $out])} {
        error "can't write $out"
    }

    set lock [::sovita::flow::share $build "sovita predict $args"]
    try {
        return [Predict $pad $corner $build $out $options(-jobs)]
    } finally {
        file delete $lock
    }
}

proc ::sovita::surrogate::Predict {pad corner build out jobs} {
    variable waveLimit
    set model [load [file join $build surrogate] $pad]

    # Tables from the fit, waveforms from the trends or from the corner's own runs
    set process [dict get $corner process]
    set predicted [predictTables $model $corner]
    set anchor [dict get $predicted anchor]
    set anchorData [dict get $model corners $anchor]
    set tables [dict get $predicted tables]
    set comments [neighbourhood $model $corner $anchor]
    if {[sweepsWaves $model $process]} {
        set swept [sweepCorner $pad $corner $build $jobs]
        set waves [dict get $swept waves]
        set ccomp [dict get $swept ccomp]
        lappend comments "The V-t tables and C_comp come from [dict get $swept runs] ngspice runs of the pad at this" \
            "corner, because the delay and edge-time trends of $process miss the held-out" \
            "transients by [format %.2f [processWave $model $process]]% of swing, more than half the\
            [format %g $waveLimit]% limit."
    } else {
        set ccomp [dict get $anchorData ccomp]
        set waves [trendWaves $model $corner $anchor [behaveForm $tables [dict get $corner vddio] $ccomp] {gnd vddio}]
        lappend comments "The V-t tables drive these tables with the switching coefficients of $anchor," \
            "shifted and stretched to the delay and edge-time trends."
    }
    set data [dict create iv $tables wave $waves ccomp $ccomp]
    dict set data ramp rise [::sovita::extract::ramp [dict get $waves rise.gnd]]
    dict set data ramp fall [::sovita::extract::ramp [dict get $waves fall.vddio]]
    if {[dict exists $anchorData input]} {
        dict set data input [dict get $anchorData input]
        lappend comments "Vinl and Vinh are those of anchor $anchor."
    }
    set notes [list \
        "The typ column of this file is predicted by the sovita surrogate, which is fitted to ngspice runs of the pad at other corners. The min and max columns are not given." \
        "The Z, HIGH and LOW sums of the predicted tables are made monotonic per state by the writer's least-squares fit, Z first, and never per curve." \
        "The package is written as zero, because the models are of the bare die."]
    set checked [::sovita::checks::pad $pad [dict create typ $data] [dict create typ $corner]]
    foreach line [dict get $checked lines] {
        puts "sovita: checks: $line"
    }
    lappend comments {*}[dict get $checked comments]
    set text [::sovita::ibis::document [file tail $out] [list $pad] [dict create $pad [dict get $checked data]] \
        [dict create typ $corner] $notes [::sovita::flow::versions] predict [dict create $pad $comments]]
    ::sovita::spice::writeText $out $text
    puts "sovita: wrote $out, $pad predicted at $process, VDDIO [format %g [dict get $corner vddio]] V,\
        VDD [format %g [dict get $corner vdd]] V, [format %g [dict get $corner temp]] C from anchor $anchor"
    return $out
}

package provide sovita::surrogate 0.1
