# Kit descriptions

package require Tcl 8.6

namespace eval ::sovita::kit {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable current sg13g2_io
    variable loaded {}

    variable required {name pdk manufacturer signal limits spiceinit models netlist liberty view libraries
        supplies diodes enable sweep grid input transient pads}
    variable kinds {output 3-state io}
    variable processes {tt ss ff sf fs}

    # Step of the DC sweep in volts, which the tables' grid takes as its lattice
    variable lattice 0.01
}

# Names of the kits that the project describes
proc ::sovita::kit::names {} {
    variable home
    return [lsort [lmap path [glob -nocomplain -directory [file join $home kits] *.tcl] {file rootname [file tail $path]}]]
}

# Description of a kit, read and checked once a call
proc ::sovita::kit::description {name} {
    variable loaded
    if {[dict exists $loaded $name]} {
        return [dict get $loaded $name]
    }
    set path [path $name]
    if {![regexp {^[A-Za-z0-9_]+$} $name] || ![file isfile $path]} {
        error "unknown kit '$name' (known: [join [names] {, }])"
    }
    set kit [parse $path]
    if {[dict get $kit name] ne $name} {
        error "$path describes the kit [dict get $kit name], not $name"
    }
    dict set loaded $name $kit
    return $kit
}

# Path of a kit's description
proc ::sovita::kit::path {name} {
    variable home
    return [file join $home kits $name.tcl]
}

# Description file read and checked
proc ::sovita::kit::parse {path} {
    if {![file readable $path]} {
        error "can't read the kit description $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    # Drop comment lines, which a dict can't hold
    set kit [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $kit}]} {
        error "$path is no Tcl dict of keys and values"
    }
    check $path $kit

    # Drop a diodes entry of none, so that the flow makes no diode copy
    if {[dict get $kit diodes] eq "none"} {
        set kit [dict remove $kit diodes]
    }
    return $kit
}

# A voltage on the lattice of the tables' grid, within 1 nV
proc ::sovita::kit::onLattice {volt} {
    variable lattice
    set steps [expr {$volt / $lattice}]
    return [expr {abs($steps - round($steps)) * $lattice <= 1e-9}]
}

# A whole number of at least 1, written as such
proc ::sovita::kit::isCount {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

proc ::sovita::kit::check {path kit} {
    variable required
    variable kinds
    variable processes
    foreach key $required {
        if {![dict exists $kit $key]} {
            error "$path has no $key"
        }
    }
    foreach process $processes {
        if {![dict exists $kit libraries $process] || [llength [dict get $kit libraries $process]] == 0} {
            error "$path: libraries has no lines for process $process"
        }
    }
    foreach {group keys} {sweep {start stop step} grid {low high} input {start stop step} enable {on off}
            transient {window rounds gap tail}} {
        foreach key $keys {
            if {[catch {dict get $kit $group $key} value]} {
                error "$path: $group has no $key"
            }
            if {$group ne "enable" && ![string is double -strict $value]} {
                error "$path: $group $key is no number ('$value')"
            }
        }
    }
    checkSweeps $path $kit
    checkTransient $path $kit

    # Check the Liberty view and the diode copy
    foreach key {pattern speed vdd vddio temp} {
        if {[catch {dict get $kit view $key}]} {
            error "$path: view has no $key"
        }
    }
    set diodes [dict get $kit diodes]
    if {$diodes ne "none"} {
        if {[catch {dict size $diodes}]} {
            error "$path: diodes is neither none nor a dict of file and models ('$diodes')"
        }
        foreach key {file models} {
            if {![dict exists $diodes $key] || [llength [dict get $diodes $key]] == 0} {
                error "$path: diodes has no $key"
            }
        }
    }

    if {[catch {dict size [dict get $kit pads]}] || [dict size [dict get $kit pads]] == 0} {
        error "$path: pads holds no pad"
    }
    dict for {pad entry} [dict get $kit pads] {
        foreach key {kind rated ports} {
            if {[catch {dict get $entry $key}]} {
                error "$path: pad $pad has no $key"
            }
        }
        if {[dict get $entry kind] ni $kinds} {
            error "$path: pad $pad has kind '[dict get $entry kind]' (one of [join $kinds {, }])"
        }
        set rated [dict get $entry rated]
        if {![string is double -strict $rated] && $rated ne "none"} {
            error "$path: pad $pad has rated drive '$rated', which is no number and not none"
        }
        if {$rated ne "none" && $rated <= 0} {
            error "$path: pad $pad has rated drive $rated, which is not above zero"
        }
        set ports [dict get $entry ports]
        foreach net [dict get {output {c2p pad} 3-state {c2p c2p_en pad} io {p2c c2p c2p_en pad}} [dict get $entry kind]] {
            if {$net ni $ports} {
                error "$path: pad $pad is [dict get $entry kind] but has no port on the deck's net $net"
            }
        }
        if {[llength [lsearch -all -exact $ports pad]] != 1 || [llength [lsearch -all -exact $ports p2c]] > 1} {
            error "$path: pad $pad must have exactly one port on the net pad, and at most one on p2c"
        }
        if {[dict exists $entry transient]} {
            foreach key {window rounds} {
                if {[catch {dict get $entry transient $key} value]} {
                    error "$path: pad $pad has a transient without $key"
                }
            }
            set window [dict get $entry transient window]
            if {![string is double -strict $window] || $window <= 0} {
                error "$path: pad $pad transient window is no positive number ('$window')"
            }
            set rounds [dict get $entry transient rounds]
            if {![isCount $rounds]} {
                error "$path: pad $pad transient rounds $rounds is no whole number of at least 1"
            }
        }
    }
    if {[dict exists $kit sweeps] && [catch {llength [dict get $kit sweeps]}]} {
        error "$path: sweeps is no list of control lines"
    }
    if {[dict exists $kit predriver] != ([lsearch -exact [lmap entry [dict values [dict get $kit pads]] {dict get $entry kind}] output] >= 0)} {
        error "$path: a kit with output pads names their predriver, and only such a kit"
    }
}

# Sweep, grid and input sweep against each other and the tables' lattice
proc ::sovita::kit::checkSweeps {path kit} {
    variable lattice
    lassign [lmap key {start stop step} {dict get $kit sweep $key}] start stop step
    if {$step <= 0} {
        error "$path: sweep step $step is not above zero"
    }
    if {abs($step - $lattice) > 1e-9} {
        error "$path: sweep step $step is not $lattice V, the 10 mV lattice on which the tables' grid lies"
    }
    foreach key {start stop} {
        if {![onLattice [set $key]]} {
            error "$path: sweep $key [set $key] is off the 10 mV lattice on which the tables' grid lies"
        }
    }
    if {$start >= $stop} {
        error "$path: sweep start $start is not below the sweep stop $stop"
    }

    # Check the grid against the lattice and the sweep
    lassign [lmap key {low high} {dict get $kit grid $key}] low high
    foreach key {low high} {
        if {![onLattice [set $key]]} {
            error "$path: grid $key [set $key] is off the 10 mV lattice on which the tables' grid lies"
        }
    }
    if {$low >= $high} {
        error "$path: grid low $low is not below the grid high $high"
    }
    foreach key {low high} {
        if {[set $key] < $start - 1e-9 || [set $key] > $stop + 1e-9} {
            error "$path: grid $key [set $key] lies outside the sweep from $start to $stop"
        }
    }

    # Check that the input step divides its span. A span that it does not divide can end
    # the ngspice sweep one point short of the count that the deck checks.
    lassign [lmap key {start stop step} {dict get $kit input $key}] start stop step
    if {$step <= 0} {
        error "$path: input step $step is not above zero"
    }
    if {$start >= $stop} {
        error "$path: input start $start is not below the input stop $stop"
    }
    set steps [expr {($stop - $start) / $step}]
    if {$steps < 1.0 - 1e-9} {
        error "$path: input step $step is larger than the input span from $start to $stop"
    }
    if {abs($steps - round($steps)) > 1e-6} {
        error "$path: input step $step does not divide the input span from $start to $stop into whole steps"
    }
}

# Transient window, rounds, gap and tail
proc ::sovita::kit::checkTransient {path kit} {
    lassign [lmap key {window rounds gap tail} {dict get $kit transient $key}] window rounds gap tail
    foreach key {window gap tail} {
        if {[set $key] <= 0} {
            error "$path: transient $key [set $key] is not above zero"
        }
    }
    if {![isCount $rounds]} {
        error "$path: transient rounds $rounds is no whole number of at least 1"
    }
    if {$gap < $window} {
        error "$path: transient gap $gap is shorter than the window $window, so the paired transient's\
            rising edge can't settle before its falling edge starts"
    }
    if {$tail < $window} {
        error "$path: transient tail $tail is shorter than the window $window, so the paired transient's\
            falling edge can't settle before the run ends"
    }
}

# Switch the flow to a kit
proc ::sovita::kit::use {name} {
    variable current
    description $name
    set current $name
    if {[namespace exists ::sovita::plan]} {
        ::sovita::plan::configure
    }
    return $name
}

# Value of the current kit
proc ::sovita::kit::get {args} {
    variable current
    return [dict get [description $current] {*}$args]
}

# Netlist subcircuit of a pad, which is the pad's own name unless the description gives one
proc ::sovita::kit::cell {pad} {
    if {[has pads $pad cell]} {
        return [get pads $pad cell]
    }
    return $pad
}

proc ::sovita::kit::has {args} {
    variable current
    return [dict exists [description $current] {*}$args]
}

# Model library lines of a process
proc ::sovita::kit::libraries {process models} {
    variable processes
    if {$process ni $processes} {
        error "unknown process '$process' (one of [join $processes { }])"
    }
    return [join [lmap line [get libraries $process] {string map [list "{models}" $models] $line}] \n]
}

# Worst gap between two model libraries, from pairs of currents of the same device and
# bias: {device current_a current_b ...}. Returns the gap in % of the first library's
# current, and the device that gives it.
proc ::sovita::kit::libraryGap {currents} {
    if {[llength $currents] == 0 || [llength $currents] % 3 != 0} {
        error "the library gap needs triples of device and two currents, not '$currents'"
    }
    set worst -1.0
    set device ""
    foreach {name first second} $currents {
        if {![string is double -strict $first] || ![string is double -strict $second] || $first == 0} {
            error "$name: currents '$first' and '$second' can't be compared"
        }
        set gap [expr {100.0 * abs($second - $first) / abs($first)}]
        if {$gap > $worst} {
            set worst $gap
            set device $name
        }
    }
    return [list $worst $device]
}

package provide sovita::kit 0.1
