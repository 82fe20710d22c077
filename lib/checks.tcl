# Checks of the tables before they are written

package require Tcl 8.6
package require sovita::plan
package require sovita::extract
package require sovita::ibis

namespace eval ::sovita::checks {
    variable supplyTables {pullup power}
    variable stateTables {Z {gnd power} LOW {pulldown gnd power} HIGH {pullup gnd power}}
    variable driver {LOW pulldown HIGH pullup}

    # Corrections by size, after the IBIS practice of major and minor ones (amperes)
    variable major 1e-3
    variable minor 1e-4

    # A fall smaller than this share of the summed magnitudes is the rounding of doubles
    variable noise 1e-12

    variable endpointLimit 2.0
    variable driveVoltage 0.4
    variable raiseTries 8
}

proc ::sovita::checks::cell {volt} {
    return [expr {round($volt / $::sovita::plan::sweepStep)}]
}

proc ::sovita::checks::volt {cell} {
    return [expr {$cell * $::sovita::plan::sweepStep}]
}

# Entry as the writer prints it
proc ::sovita::checks::written {value} {
    return [expr {double([::sovita::ibis::number $value])}]
}

# Least written entry that is not below a value
proc ::sovita::checks::writtenAbove {value} {
    set rounded [written $value]
    if {$rounded >= $value || $value == 0} {
        return $rounded
    }
    set unit [expr {10.0 ** (floor(log10(abs($value))) - 5)}]
    set rounded [written [expr {ceil($value / $unit) * $unit}]]
    while {$rounded < $value} {
        set rounded [written [expr {$rounded + $unit}]]
    }
    return $rounded
}

# Least-squares non-decreasing fit by pool-adjacent violators, equal weights
proc ::sovita::checks::pav {values} {
    if {[llength $values] == 0} {
        error "the monotonic fit needs one value or more"
    }
    set blocks {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number, so the monotonic fit can't be made"
        }
        lappend blocks [list [expr {double($value)}] 1]
        while {[llength $blocks] > 1} {
            lassign [lindex $blocks end-1] firstSum firstCount
            lassign [lindex $blocks end] lastSum lastCount
            if {$firstSum / $firstCount <= $lastSum / $lastCount} {
                break
            }
            set blocks [lreplace $blocks end-1 end [list [expr {$firstSum + $lastSum}] [expr {$firstCount + $lastCount}]]]
        }
    }
    set fitted {}
    foreach block $blocks {
        lassign $block sum count
        lappend fitted {*}[lrepeat $count [expr {$count == 1 ? $sum : $sum / $count}]]
    }
    return $fitted
}

# Layout of one column: grid cells, VDDIO cell, and the pad voltages at which a
# reader's state sums can bend, inside the range that every table spans
proc ::sovita::checks::layout {iv vddio} {
    set cells [lmap volt [dict get $iv grid] {cell $volt}]
    if {[llength $cells] < 2} {
        error "the tables have fewer than two rows"
    }
    foreach previous [lrange $cells 0 end-1] next [lrange $cells 1 end] {
        if {$next <= $previous} {
            error "the grid does not rise at [format %.2f [volt $next]] V"
        }
    }
    set top [cell $vddio]
    set low [expr {max([lindex $cells 0], $top - [lindex $cells end])}]
    set high [expr {min([lindex $cells end], $top - [lindex $cells 0])}]
    if {$high <= $low} {
        error "the tables span no common range of pad voltage at VDDIO [format %g $vddio] V"
    }
    set points {}
    foreach at $cells {
        foreach point [list $at [expr {$top - $at}]] {
            if {$point >= $low && $point <= $high} {
                lappend points $point
            }
        }
    }
    return [dict create cells $cells top $top points [lsort -integer -unique $points]]
}

# One table at a pad voltage in cells, interpolated as a reader does
proc ::sovita::checks::tableAt {tables layout name point} {
    variable supplyTables
    set at [expr {$name in $supplyTables ? [dict get $layout top] - $point : $point}]
    return [::sovita::extract::interpolate [dict get $layout cells] [dict get $tables $name] $at]
}

# State sum at a pad voltage, with the summed magnitudes of its terms
proc ::sovita::checks::stateAt {tables layout state point} {
    variable stateTables
    set sum 0.0
    set scale 0.0
    foreach name [dict get $stateTables $state] {
        set value [tableAt $tables $layout $name $point]
        set sum [expr {$sum + $value}]
        set scale [expr {$scale + abs($value)}]
    }
    return [list $sum $scale]
}

proc ::sovita::checks::sums {tables layout state} {
    return [lmap point [dict get $layout points] {lindex [stateAt $tables $layout $state $point] 0}]
}

# Falls of a state sum between successive points, as {from to size}
proc ::sovita::checks::falls {tables layout state} {
    variable noise
    set found {}
    set previous ""
    foreach point [dict get $layout points] {
        lassign [stateAt $tables $layout $state $point] sum scale
        if {$previous ne ""} {
            lassign $previous from before beforeScale
            if {$before - $sum > $noise * ($scale + $beforeScale)} {
                lappend found [list $from $point [expr {$before - $sum}]]
            }
        }
        set previous [list $point $sum $scale]
    }
    return $found
}

# Row of a table at a pad voltage in cells, or -1
proc ::sovita::checks::row {layout name point} {
    variable supplyTables
    set at [expr {$name in $supplyTables ? [dict get $layout top] - $point : $point}]
    return [lsearch -exact -integer -sorted [dict get $layout cells] $at]
}

proc ::sovita::checks::addAt {tablesVar name index change} {
    upvar 1 $tablesVar tables
    set values [dict get $tables $name]
    lset values $index [expr {[lindex $values $index] + $change}]
    dict set tables $name $values
}

# Raise one row of a table so that a state sum does not fall from point to next. The
# row is the table's first at or above next in pad voltage, whose rise lifts next by
# more than point.
proc ::sovita::checks::raise {tablesVar layout name point next fall} {
    variable supplyTables
    upvar 1 $tablesVar tables
    set cells [dict get $layout cells]
    set top [dict get $layout top]

    # Rows of the table in order of pad voltage
    set rows {}
    set index 0
    foreach at $cells {
        lappend rows [list [expr {$name in $supplyTables ? $top - $at : $at}] $index]
        incr index
    }
    set rows [lsort -integer -index 0 $rows]
    set found [lsearch -integer -sorted -bisect -index 0 $rows [expr {$next - 1}]]
    incr found
    if {$found <= 0 || $found >= [llength $rows]} {
        error "no row of \[[string totitle $name]\] lies above [format %.2f [volt $next]] V"
    }
    lassign [lindex $rows $found] at index
    set before [lindex $rows $found-1 0]
    set lift [expr {double($next - $before) / ($at - $before) - max(0.0, double($point - $before) / ($at - $before))}]

    set old [lindex [dict get $tables $name] $index]
    set new [writtenAbove [expr {$old + $fall / $lift}]]
    if {$new <= $old} {
        set new [writtenAbove [expr {$old + abs($old) * 1e-5 + 1e-30}]]
    }
    dict set tables $name [lreplace [dict get $tables $name] $index $index $new]
    return [list $name [volt $at] [expr {$new - $old}]]
}

# Size of a correction in words
proc ::sovita::checks::size {amperes} {
    variable major
    variable minor
    if {$amperes > $major} {
        return "over [format %g [expr {$major * 1e3}]] mA"
    }
    if {$amperes < $minor} {
        return "under [format %g [expr {$minor * 1e3}]] mA"
    }
    return "between [format %g [expr {$minor * 1e3}]] and [format %g [expr {$major * 1e3}]] mA"
}

# Per-state monotonic tables of one column. The sums are formed from the extracted
# tables as they will be written, at every pad voltage where a table has a row, which is
# where a reader's sums can bend. Z is fitted first and its change goes into the clamp
# of the point's half; pullup and pulldown are then the fitted HIGH and LOW sums less
# the corrected Z. A fall left between rows of the grid, or by the six-digit rounding,
# is removed by raising the next row of the state's own table.
proc ::sovita::checks::monotonic {iv vddio} {
    variable driver
    variable raiseTries
    set layout [layout $iv $vddio]
    set points [dict get $layout points]
    set top [dict get $layout top]

    set tables [dict create]
    foreach name {pulldown pullup gnd power} {
        if {[llength [dict get $iv $name]] != [llength [dict get $layout cells]]} {
            error "\[[string totitle $name]\] has [llength [dict get $iv $name]] rows on a grid of [llength [dict get $layout cells]]"
        }
        dict set tables $name [lmap value [dict get $iv $name] {written $value}]
    }
    set before [dict create]
    foreach state {Z LOW HIGH} {
        dict set before $state [sums $tables $layout $state]
    }

    # Z first, its change into the clamp of the point's half
    set fitted [dict create]
    dict set fitted Z [pav [dict get $before Z]]
    foreach point $points old [dict get $before Z] new [dict get $fitted Z] {
        if {$new != $old} {
            set name [expr {2 * $point < $top ? "gnd" : "power"}]
            set index [row $layout $name $point]
            if {$index >= 0} {
                addAt tables $name $index [expr {$new - $old}]
            }
        }
    }
    set zAfter [sums $tables $layout Z]

    # Driver tables from the fitted HIGH and LOW sums less the corrected Z
    foreach state {LOW HIGH} {
        set name [dict get $driver $state]
        dict set fitted $state [pav [dict get $before $state]]
        foreach point $points old [dict get $before $state] new [dict get $fitted $state] \
                zOld [dict get $before Z] zNew $zAfter {
            set change [expr {($new - $old) - ($zNew - $zOld)}]
            set index [row $layout $name $point]
            if {$change != 0 && $index >= 0} {
                addAt tables $name $index $change
            }
        }
    }
    foreach name {pulldown pullup gnd power} {
        dict set tables $name [lmap value [dict get $tables $name] {written $value}]
    }

    # Falls between rows, state by state; a Z row raised here moves HIGH and LOW too,
    # so Z goes first
    set raised [dict create Z {} LOW {} HIGH {}]
    foreach state {Z LOW HIGH} {
        for {set index 0} {$index < [llength $points] - 1} {incr index} {
            set point [lindex $points $index]
            set next [lindex $points $index+1]
            for {set tries 0} {$tries < $raiseTries} {incr tries} {
                set fall [lsearch -inline -index 0 [falls $tables [dict create cells [dict get $layout cells] \
                    top $top points [list $point $next]] $state] $point]
                if {$fall eq ""} {
                    break
                }
                if {$state eq "Z"} {
                    set name [expr {2 * $next < $top ? "gnd" : "power"}]
                } else {
                    set name [dict get $driver $state]
                }
                dict lappend raised $state [raise tables $layout $name $point $next [lindex $fall 2]]
            }
        }
    }

    # Corrections by state, and what still falls
    set corrections {}
    set warnings {}
    foreach state {Z LOW HIGH} {
        set after [sums $tables $layout $state]
        set moved 0.0
        set at ""
        foreach point $points old [dict get $before $state] new $after {
            if {abs($new - $old) > $moved} {
                set moved [expr {abs($new - $old)}]
                set at [volt $point]
            }
        }
        set fittedCount 0
        foreach old [dict get $before $state] new [dict get $fitted $state] {
            incr fittedCount [expr {$new != $old}]
        }
        if {$fittedCount > 0 || [llength [dict get $raised $state]] > 0} {
            lappend corrections [dict create state $state moved $moved at $at fitted $fittedCount \
                raised [dict get $raised $state] size [size $moved]]
        }
        foreach fall [falls $tables $layout $state] {
            lassign $fall from to amount
            lappend warnings "the $state sum still falls by [format %.3g $amount] A from\
                [format %.2f [volt $from]] V to [format %.2f [volt $to]] V"
        }
    }

    set result [dict merge $iv $tables]
    return [dict create iv $result corrections $corrections warnings $warnings]
}

# DC intersection of a state sum with a fixture's load line, in volts. The current into
# the pad from the fixture is (fixture - V) / resistance.
proc ::sovita::checks::intersection {tables layout state fixture resistance} {
    set previous ""
    set roots {}
    set falling 0
    foreach point [dict get $layout points] {
        set volt [volt $point]
        set excess [expr {[lindex [stateAt $tables $layout $state $point] 0] - ($fixture - $volt) / $resistance}]
        if {$previous eq ""} {
            if {$excess == 0} {
                lappend roots $volt
            }
        } else {
            lassign $previous before beforeExcess
            if {$beforeExcess < 0 && $excess >= 0} {
                lappend roots [expr {$before + ($volt - $before) * $beforeExcess / ($beforeExcess - $excess)}]
            } elseif {$beforeExcess >= 0 && $excess < 0} {
                incr falling
            }
        }
        set previous [list $volt $excess]
    }
    if {[llength $roots] == 1 && $falling == 0} {
        return [lindex $roots 0]
    }
    set where "the $state sum meets the load line of [format %g $resistance] ohm to [format %g $fixture] V"
    if {[llength $roots] + $falling == 0} {
        error "$where nowhere between [format %.2f [volt [lindex [dict get $layout points] 0]]] V and\
            [format %.2f [volt [lindex [dict get $layout points] end]]] V"
    }
    error "$where [expr {[llength $roots] + $falling}] times, so its end point is undecided"
}

# Load-line end points of the V-t tables of a pad, each as written
proc ::sovita::checks::endpoints {data corners} {
    set found {}
    set columns [lmap column {typ min max} {expr {[dict exists $data $column] ? $column : [continue]}}]
    foreach edge {rise fall} {
        lassign [expr {$edge eq "rise" ? {LOW HIGH} : {HIGH LOW}}] startState endState
        foreach fixture {gnd vddio} {
            set times [::sovita::ibis::timeGrid [lmap column $columns {dict get $data $column wave $edge.$fixture}]]
            foreach column $columns {
                set vddio [dict get $corners $column vddio]
                set level [expr {$fixture eq "gnd" ? 0.0 : $vddio}]
                set wave [dict get $data $column wave $edge.$fixture]
                set first [written [::sovita::extract::interpolate [dict get $wave times] [dict get $wave volts] 0.0]]
                set last [written [::sovita::extract::interpolate [dict get $wave times] [dict get $wave volts] [lindex $times end]]]
                set swing [expr {abs($last - $first)}]
                if {$swing < 1e-3} {
                    error "the $edge table into 50 ohm to $fixture at $column swings [format %.3g $swing] V"
                }
                set iv [dict get $data $column iv]
                set layout [layout $iv $vddio]
                foreach end {first last} state [list $startState $endState] value [list $first $last] {
                    set crossing [intersection $iv $layout $state $level 50.0]
                    dict set found $edge.$fixture.$column.$end [dict create edge $edge fixture $fixture column $column \
                        end $end state $state value $value crossing $crossing \
                        distance [expr {abs($value - $crossing) / $swing * 100}]]
                }
            }
        }
    }
    return $found
}

# Pulldown current at 0.4 V of each column
proc ::sovita::checks::drive {data} {
    variable driveVoltage
    set found [dict create]
    foreach column {typ min max} {
        if {[dict exists $data $column]} {
            set iv [dict get $data $column iv]
            dict set found $column [::sovita::extract::interpolate [dict get $iv grid] [dict get $iv pulldown] $driveVoltage]
        }
    }
    return $found
}

proc ::sovita::checks::edgeName {edge fixture} {
    return "[expr {$edge eq "rise" ? "rising" : "falling"}] into 50 ohm to [expr {$fixture eq "gnd" ? "ground" : "VDDIO"}]"
}

# Every check of one pad: its data with the monotonic tables, the comment lines of its
# model and the lines of the report
proc ::sovita::checks::pad {pad data corners} {
    variable endpointLimit
    variable driveVoltage
    set comments {}
    set lines {}
    foreach column {typ min max} {
        if {![dict exists $data $column]} {
            continue
        }
        set checked [monotonic [dict get $data $column iv] [dict get $corners $column vddio]]
        dict set data $column iv [dict get $checked iv]
        foreach correction [dict get $checked corrections] {
            dict with correction {
                set line "$pad $column $state sum moved by up to [format %.3g $moved] A ($size)\
                    at [format %.2f $at] V, $fitted points of the fit changed"
                if {[llength $raised] > 0} {
                    append line ", [llength $raised] rows raised between grid points"
                }
            }
            lappend lines $line
        }
        foreach warning [dict get $checked warnings] {
            lappend comments "Warning, $column column: $warning."
            lappend lines "$pad $column warning: $warning"
        }
    }

    # Load-line end points
    set worst ""
    dict for {key point} [endpoints $data $corners] {
        dict with point {}
        if {$worst eq "" || $distance > [dict get $worst distance]} {
            set worst $point
        }
        if {$distance > $endpointLimit} {
            set text "the [expr {$end eq "first" ? "first" : "last"}] point of the table [edgeName $edge $fixture]\
                ([format %.4f $value] V) lies [format %.2f $distance]% of its swing from the $state state's\
                load-line intersection ([format %.4f $crossing] V)"
            lappend comments "Warning, $column column: $text."
            lappend lines "$pad $column warning: $text"
        }
    }
    dict with worst {
        lappend lines "$pad worst end point: [format %.3f $distance]% of swing, $column column, $end point of the\
            table [edgeName $edge $fixture] at [format %.4f $value] V against [format %.4f $crossing] V"
    }

    # Drive finding
    set rated [::sovita::plan::ratedDrive $pad]
    set found [drive $data]
    set parts [lmap {column amperes} $found {format "%.3f mA %s" [expr {$amperes * 1e3}] $column}]
    if {$rated eq ""} {
        set text "the \[Pulldown\] current at [format %g $driveVoltage] V is [join $parts {, }], and the kit names\
            no rated drive for this pad"
    } else {
        set text "the \[Pulldown\] current at [format %g $driveVoltage] V is [join $parts {, }], beside a rated\
            drive of [format %g [expr {$rated * 1e3}]] mA"
    }
    lappend comments "Drive finding: $text."
    lappend lines "$pad drive finding: $text"

    set wrapped {}
    foreach comment $comments {
        lappend wrapped {*}[::sovita::ibis::wrap $comment 76]
    }
    return [dict create data $data comments $wrapped lines $lines worst $worst drive $found]
}

package provide sovita::checks 0.1
