# Voltage grid of the I-V tables

package require Tcl 8.6
package require sovita::plan

namespace eval ::sovita::grid {
    # Ends of the grid on the 10 mV lattice, in lattice steps
    variable low [expr {round($::sovita::plan::gridLow / $::sovita::plan::sweepStep)}]
    variable high [expr {round($::sovita::plan::gridHigh / $::sovita::plan::sweepStep)}]

    # A table holds at most this many rows, and the grid stops adding points once the
    # worst miss is below this share of the tables row's tolerance
    variable points 100
    variable bound 0.2

    variable tables {pulldown pullup gnd power}
    variable supply {pullup power}
    variable states {LOW {pulldown gnd power} HIGH {pullup gnd power} Z {gnd power}}
}

proc ::sovita::grid::tolerance {current} {
    return [expr {max(0.05 * abs($current), 5e-4)}]
}

proc ::sovita::grid::cell {volt} {
    return [expr {round($volt / $::sovita::plan::sweepStep)}]
}

# Four tables of one column on every lattice point of their own axes, from its three
# sweeps (dicts of lattice index and current), split as the extraction splits them
proc ::sovita::grid::column {name sweeps vddio} {
    variable low
    variable high
    set top [cell $vddio]
    foreach state {low high z} {
        set sweep($state) [dict get $sweeps $state]
    }
    set found [dict create name $name top $top pulldown {} pullup {} gnd {} power {}]
    for {set at $low} {$at <= $high} {incr at} {
        set mirror [expr {$top - $at}]
        foreach {state index} [list low $at z $at high $mirror z $mirror] {
            if {![dict exists $sweep($state) $index]} {
                error "the [string toupper $state] sweep of the $name column has no point at [format %.2f [expr {$index / 100.0}]] V"
            }
            set value [dict get $sweep($state) $index]
            if {![string is double -strict $value] || $value != $value} {
                error "the [string toupper $state] sweep of the $name column holds '$value' at [format %.2f [expr {$index / 100.0}]] V"
            }
        }
        set here [dict get $sweep(z) $at]
        set there [dict get $sweep(z) $mirror]
        dict lappend found pulldown [expr {[dict get $sweep(low) $at] - $here}]
        dict lappend found pullup [expr {[dict get $sweep(high) $mirror] - $there}]
        dict lappend found gnd [expr {2 * $at < $top ? $here : 0.0}]
        dict lappend found power [expr {2 * $mirror >= $top ? $there : 0.0}]
    }
    return $found
}

# Interpolation error of a table between two grid points, written into its error list
proc ::sovita::grid::Span {errorsName values from to} {
    variable low
    upvar 1 $errorsName errors
    set first [lindex $values [expr {$from - $low}]]
    set last [lindex $values [expr {$to - $low}]]
    for {set at $from} {$at <= $to} {incr at} {
        lset errors [expr {$at - $low}] [expr {$first + ($last - $first) * ($at - $from) / double($to - $from) \
            - [lindex $values [expr {$at - $low}]]}]
    }
}

# Miss of each state sum of a column at pad voltages from -VDDIO to 2 VDDIO, as a
# ratio to the tolerance, with the table of the largest error at each
proc ::sovita::grid::Misses {column errors from to} {
    variable low
    variable states
    set top [dict get $column top]
    foreach name {pulldown pullup gnd power} {
        set values($name) [dict get $column $name]
        set error($name) [dict get $errors $name]
    }
    set found {}
    for {set pad $from} {$pad <= $to} {incr pad} {
        set here [expr {$pad - $low}]
        set there [expr {$top - $pad - $low}]
        set value(pulldown) [lindex $values(pulldown) $here]
        set value(gnd) [lindex $values(gnd) $here]
        set value(pullup) [lindex $values(pullup) $there]
        set value(power) [lindex $values(power) $there]
        set miss(pulldown) [lindex $error(pulldown) $here]
        set miss(gnd) [lindex $error(gnd) $here]
        set miss(pullup) [lindex $error(pullup) $there]
        set miss(power) [lindex $error(power) $there]
        foreach {state names} $states {
            set sum 0.0
            set total 0.0
            set carrier ""
            foreach name $names {
                set sum [expr {$sum + $value($name)}]
                set total [expr {$total + $miss($name)}]
                if {$carrier eq "" || abs($miss($name)) > abs($miss($carrier))} {
                    set carrier $name
                }
            }
            lappend found [list [expr {abs($total) / [tolerance $sum]}] $state $pad $carrier]
        }
    }
    return $found
}

# Grid of one pad's tables over its columns. Starting from both ends, 0 V and each
# column's VDDIO, a point is added where the state sums of the tables, as a reader
# interpolates them, miss the swept sums by most, until the worst miss is below the
# bound or the grid holds its limit of points. The point goes on the axis of the table
# that carries the miss, because a point at the pad voltage can't move a table read at
# VDDIO - V.
proc ::sovita::grid::place {columns} {
    variable low
    variable high
    variable points
    variable bound
    variable supply
    if {[llength $columns] == 0} {
        error "the grid needs one column or more"
    }
    set grid [list $low 0 $high]
    foreach column $columns {
        lappend grid [dict get $column top]
    }
    set grid [lsort -integer -unique [lmap at $grid {expr {$at >= $low && $at <= $high ? $at : [continue]}}]]

    # Errors of every table of every column on the first grid
    set count [expr {$high - $low + 1}]
    foreach column $columns {
        set name [dict get $column name]
        foreach table {pulldown pullup gnd power} {
            if {[llength [dict get $column $table]] != $count} {
                error "the $table table of the $name column has [llength [dict get $column $table]] points, not $count"
            }
            set errors [lrepeat $count 0.0]
            foreach from [lrange $grid 0 end-1] to [lrange $grid 1 end] {
                Span errors [dict get $column $table] $from $to
            }
            dict set errorsOf($name) $table $errors
        }
        set top [dict get $column top]
        set tops($name) $top
        set misses($name) [Misses $column $errorsOf($name) [expr {-$top}] [expr {2 * $top}]]
    }

    while 1 {
        # Worst miss over the columns
        set worst [list -1.0]
        foreach column $columns {
            set name [dict get $column name]
            set ratios [lmap entry $misses($name) {lindex $entry 0}]
            set largest [tcl::mathfunc::max {*}$ratios]
            if {$largest > [lindex $worst 0]} {
                set worst [list {*}[lindex $misses($name) [lsearch -exact -real $ratios $largest]] $name]
            }
        }
        lassign $worst ratio state pad carrier name
        set top $tops($name)
        if {$ratio < $bound || [llength $grid] >= $points} {
            break
        }

        # Point on the axis of the table that carries the miss
        set at [expr {$carrier in $supply ? $top - $pad : $pad}]
        if {$at in $grid} {
            error "the grid already holds [format %.2f [expr {$at / 100.0}]] V, where $carrier of the $name column misses"
        }
        set index [lsearch -integer -sorted -bisect $grid $at]
        set from [lindex $grid $index]
        set to [lindex $grid $index+1]
        set grid [linsert $grid [expr {$index + 1}] $at]

        # Errors of every table between the new point's neighbours, and the misses there
        foreach column $columns {
            set name [dict get $column name]
            set top [dict get $column top]
            foreach table {pulldown pullup gnd power} {
                set errors [dict get $errorsOf($name) $table]
                Span errors [dict get $column $table] $from $at
                Span errors [dict get $column $table] $at $to
                dict set errorsOf($name) $table $errors
            }
            foreach {first last} [list $from $to [expr {$top - $to}] [expr {$top - $from}]] {
                set first [expr {max($first, -$top)}]
                set last [expr {min($last, 2 * $top)}]
                if {$first > $last} {
                    continue
                }
                set start [expr {$first + $top}]
                set span [expr {$last - $first + 1}]
                set fresh [Misses $column $errorsOf($name) $first $last]
                set before [lrange $misses($name) 0 [expr {3 * $start - 1}]]
                set after [lrange $misses($name) [expr {3 * ($start + $span)}] end]
                set misses($name) [concat $before $fresh $after]
            }
        }
    }
    return [dict create grid [lmap at $grid {format %.2f [expr {$at / 100.0}]}] count [llength $grid] \
        worst [dict create ratio $ratio state $state column $name volt [expr {$pad / 100.0}] table $carrier]]
}

package provide sovita::grid 0.1
