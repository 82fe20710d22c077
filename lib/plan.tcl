# Pads, corners and the runs they need

package require Tcl 8.6
package require sovita::spice
package require sovita::kit

namespace eval ::sovita::plan {
    variable home [file dirname [file dirname [file normalize [info script]]]]

    # Pads, limits file, sweep and grid of the current kit, set by configure
    variable pads {}
    variable columns {typ min max}
    variable specFile {}
    variable cornerFile {}

    # Sweep and grid, in volts
    variable sweepStart
    variable sweepStop
    variable sweepStep
    variable gridLow
    variable gridHigh

    # Fine sweep of the I/O pads' input path, in volts
    variable inputStart
    variable inputStop
    variable inputStep

    # Transient, in seconds
    variable edgeStart 1e-9
    variable edgeTime 100e-12
    variable timeStep 5e-12
    variable timeMax 20e-12
    variable stallChunk 500

    # Window after the edge and rounds of the stall rule, of the current kit. In the paired
    # transient the falling edge starts pairGap after the rising one, and the run ends
    # pairTail after the falling crossing, the window of the flow's own runs.
    variable settleWindow
    variable stallRounds
    variable pairGap
    variable pairTail

    variable ccompFrequency 10e6
}

# Settings of the current kit; a corner table given with -corners is dropped
proc ::sovita::plan::configure {} {
    variable home
    variable pads
    variable specFile
    variable cornerFile
    variable sweepStart
    variable sweepStop
    variable sweepStep
    variable gridLow
    variable gridHigh
    variable inputStart
    variable inputStop
    variable inputStep
    variable settleWindow
    variable stallRounds
    variable pairGap
    variable pairTail
    set pads [dict keys [::sovita::kit::get pads]]
    set specFile [file join $home [::sovita::kit::get limits]]
    set cornerFile $specFile
    lassign [lmap key {start stop step} {::sovita::kit::get sweep $key}] sweepStart sweepStop sweepStep
    lassign [lmap key {low high} {::sovita::kit::get grid $key}] gridLow gridHigh
    lassign [lmap key {start stop step} {::sovita::kit::get input $key}] inputStart inputStop inputStep
    lassign [lmap key {window rounds gap tail} {::sovita::kit::get transient $key}] settleWindow stallRounds pairGap pairTail
    if {[namespace exists ::sovita::grid]} {
        set ::sovita::grid::low [expr {round($gridLow / $sweepStep)}]
        set ::sovita::grid::high [expr {round($gridHigh / $sweepStep)}]
    }
}

# Kind of a pad
proc ::sovita::plan::kind {pad} {
    variable pads
    if {$pad ni $pads} {
        error "unknown pad '$pad' (known: [join $pads {, }])"
    }
    return [::sovita::kit::get pads $pad kind]
}

# Rated drive in amperes, or "" where the kit names none
proc ::sovita::plan::ratedDrive {pad} {
    kind $pad
    set rated [::sovita::kit::get pads $pad rated]
    return [expr {$rated eq "none" ? "" : double($rated)}]
}

# Corners of the locked specification file, or of a table given with -corners, each
# checked against the range of the specification's own corners
proc ::sovita::plan::corners {{path {}}} {
    variable cornerFile
    variable specFile
    if {$path eq ""} {
        set path $cornerFile
    }
    set found [readCorners $path]
    set range [cornerRange [readCorners $specFile]]
    dict for {name corner} $found {
        dict for {field bounds} $range {
            lassign $bounds low high
            set value [dict get $corner $field]
            if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                if {$field eq "temp"} {
                    error "$path: corner $name lies at [format %g $value] C, outside [format %g $low] C to [format %g $high] C"
                }
                error "$path: corner $name has $field [format %g $value] V, outside [format %g $low] V to\
                    [format %g $high] V, the range of the specification's corners"
            }
        }
        if {abs([dict get $corner vddio] * 100 - round([dict get $corner vddio] * 100)) > 1e-6} {
            error "$path: corner $name has vddio [format %g [dict get $corner vddio]] V, which is not on the 10 mV lattice of the tables"
        }
    }
    sweepReaches $path $found
    return $found
}

# The supply-referenced tables take the sweep at VDDIO - v for every grid voltage v, so the
# kit's sweep must reach those points at every corner of a table
proc ::sovita::plan::sweepReaches {path table} {
    variable sweepStart
    variable sweepStop
    variable gridLow
    variable gridHigh
    set description [::sovita::kit::path [::sovita::kit::get name]]
    dict for {name corner} $table {
        set vddio [dict get $corner vddio]
        set lowest [expr {$vddio - $gridHigh}]
        if {$sweepStart > $lowest + 1e-9} {
            error "$description: sweep start $sweepStart lies above [format %.2f $lowest] V, VDDIO - grid high at\
                corner $name (VDDIO $vddio V) of $path, so the sweep misses rows that the tables take about VDDIO"
        }
        set highest [expr {$vddio - $gridLow}]
        if {$sweepStop < $highest - 1e-9} {
            error "$description: sweep stop $sweepStop lies below [format %.2f $highest] V, VDDIO - grid low at\
                corner $name (VDDIO $vddio V) of $path, so the sweep misses rows that the tables take about VDDIO"
        }
    }
}

# Least and greatest VDDIO, VDD and temperature of a corner table
proc ::sovita::plan::cornerRange {table} {
    set range [dict create]
    foreach field {vddio vdd temp} {
        set values [lmap corner [dict values $table] {dict get $corner $field}]
        dict set range $field [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $range
}

# Corner blocks of a TOML file, every field checked and no name given twice
proc ::sovita::plan::readCorners {path} {
    if {![file readable $path]} {
        error "can't read the corner table $path"
    }
    set stream [open $path r]
    set lines [split [read $stream] \n]
    close $stream

    set blocks {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "\[\[corner\]\]"} {
            lappend blocks {}
            set inside 1
            continue
        }
        if {![info exists inside] || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            unset inside
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^params\s*=\s*\{\s*(vddio)\s*=\s*(\S+?)\s*\}$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            set entry [lindex $blocks end]
            if {[dict exists $entry $key]} {
                error "$path: a corner gives $key twice"
            }
            lset blocks end [dict set entry $key $value]
        } else {
            error "$path: can't read the corner line '$line'"
        }
    }

    set found [dict create]
    set index 0
    foreach entry $blocks {
        incr index
        set name [expr {[dict exists $entry name] ? [dict get $entry name] : "number $index"}]
        foreach key {name process vdd temp vddio} {
            if {![dict exists $entry $key]} {
                error "$path: corner $name has no $key"
            }
        }
        foreach key [dict keys $entry] {
            if {$key ni {name process vdd temp vddio}} {
                error "$path: corner $name has the unknown field $key"
            }
        }
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path: corner name '$name' holds a character other than a letter, digit or underscore"
        }
        if {[dict exists $found $name]} {
            error "$path: corner $name is given twice"
        }
        set process [dict get $entry process]
        if {$process ni {tt ss ff sf fs}} {
            error "$path: corner $name has process '$process', which the kit does not have (one of tt ss ff sf fs)"
        }

        # Keep the text as written, so that the file shows it, unless Tcl would read it as octal
        foreach key {vdd temp vddio} {
            set text [dict get $entry $key]
            if {[catch {::sovita::spice::decimal $key $text} value]} {
                error "$path: corner $name: $value"
            }
            if {[catch {expr {$text == $value}} same] || !$same} {
                dict set entry $key $value
            }
        }
        dict set found $name [dict remove $entry name]
    }
    if {[dict size $found] == 0} {
        error "$path holds no corner"
    }
    return $found
}

# Corner of one IBIS column
proc ::sovita::plan::column {name {path {}}} {
    variable columns
    if {$name ni $columns} {
        error "unknown column '$name' (one of [join $columns {, }])"
    }
    set table [corners $path]
    if {![dict exists $table $name]} {
        error "the corner table has no corner $name"
    }
    return [dict get $table $name]
}

# Instance lines of the pad under test. A port on a net whose name begins with ~ gets a
# net of this instance alone, so that two copies of a pad in one deck never share it.
proc ::sovita::plan::device {pad {state on} {name Xdut} {node pad}} {
    set kind [kind $pad]
    set ports [::sovita::kit::get pads $pad ports]
    set cell [::sovita::kit::cell $pad]
    if {$state eq "off" && $kind eq "output"} {
        set cell ${pad}_off
    }
    set local [string tolower $name]
    set nodes [lmap net $ports {
        if {$net eq "pad"} {
            set node
        } elseif {[string index $net 0] eq "~"} {
            string cat $local _ [string range $net 1 end]
        } else {
            set net
        }
    }]
    return "$name $nodes $cell"
}

# Corner of a deck: a column name, or a dict with a label and the four corner values
proc ::sovita::plan::resolve {corner} {
    if {[llength $corner] == 1} {
        return [dict merge [column $corner] [dict create label $corner]]
    }
    if {[llength $corner] % 2 != 0} {
        error "a corner is a column name or a dict, not '$corner'"
    }
    foreach key {label process vddio vdd temp} {
        if {![dict exists $corner $key]} {
            error "the corner [expr {[dict exists $corner label] ? [dict get $corner label] : $corner}] has no $key"
        }
    }
    return $corner
}

# Control lines of a DC deck ahead of its first sweep: the retry's optran line, then the
# kit's own lines, if it has any
proc ::sovita::plan::sweepControl {optran} {
    if {![::sovita::kit::has sweeps]} {
        return $optran
    }
    return [join [list $optran {*}[::sovita::kit::get sweeps]] \n]
}

# Text of the kit description with the corner's {vdd} and {vddio} filled, through the
# decks' own filler, so that any other field fails
proc ::sovita::plan::kitText {text corner} {
    return [::sovita::spice::fill $text [dict create vdd [dict get $corner vdd] vddio [dict get $corner vddio]]]
}

proc ::sovita::plan::common {pad column paths attempt} {
    set corner [resolve $column]
    return [dict create \
        supplies [kitText [::sovita::kit::get supplies] $corner] \
        enable_on [kitText [::sovita::kit::get enable on] $corner] \
        enable_off [kitText [::sovita::kit::get enable off] $corner] \
        libraries [::sovita::spice::libraries [dict get $corner process]] \
        netlist [dict get $paths netlist] \
        options [::sovita::spice::options $attempt] \
        optran [::sovita::spice::optran $attempt] \
        temp [dict get $corner temp] \
        vdd [dict get $corner vdd] \
        vddio [dict get $corner vddio] \
        label [dict get $corner label]]
}

# Source whose current is the Z sweep
proc ::sovita::plan::zSource {pad} {
    return [expr {[kind $pad] eq "output" ? "Vpadoff" : "Vpad"}]
}

# Fine sweep of the input path, with the driver still off after the Z sweep
proc ::sovita::plan::inputSweep {pad} {
    variable inputStart
    variable inputStop
    variable inputStep
    if {[kind $pad] ne "io"} {
        return "* no input path"
    }
    set count [inputCount]
    return [join [list \
        "* input path in steps of [format %g [expr {$inputStep * 1e3}]] mV, because p2c makes its whole swing within 10 mV" \
        "dc Vpad $inputStart $inputStop $inputStep" \
        "let points = 0" \
        "let points = length(v(p2c))" \
        "if points < $count" \
        "  echo \"sovita: the input sweep stopped after \$&points of $count points\"" \
        "  quit 6" \
        "end" \
        "write input.raw v(p2c)" \
        "destroy all"] \n]
}

proc ::sovita::plan::inputCount {} {
    variable inputStart
    variable inputStop
    variable inputStep
    return [expr {round(($inputStop - $inputStart) / $inputStep) + 1}]
}

# DC deck of the three states
proc ::sovita::plan::ivDeck {pad column paths attempt} {
    variable sweepStart
    variable sweepStop
    variable sweepStep
    set fields [common $pad $column $paths $attempt]
    set sweep "$sweepStart $sweepStop $sweepStep"
    if {[kind $pad] eq "output"} {
        set device "[device $pad]\nVpadoff padoff 0 0\n[device $pad off Xoff padoff]"
        set zsweep "dc Vpadoff $sweep"
    } else {
        set device [device $pad]
        set zsweep "alter Ven dc=[dict get $fields enable_off]\ndc Vpad $sweep"
    }
    dict set fields title "$pad [dict get $fields label]: LOW, HIGH and Z sweeps of the pad"
    dict set fields optran [sweepControl [dict get $fields optran]]
    dict set fields device $device
    dict set fields zsweep $zsweep
    dict set fields zsource [zSource $pad]
    dict set fields inputsweep [inputSweep $pad]
    dict set fields vstart $sweepStart
    dict set fields vstop $sweepStop
    dict set fields vstep $sweepStep
    dict set fields count [sweepCount]
    return [::sovita::spice::fill [::sovita::spice::template iv] $fields]
}

# Transient deck of one edge into one fixture
proc ::sovita::plan::vtDeck {pad column edge fixture paths attempt} {
    variable edgeStart
    variable edgeTime
    variable timeStep
    variable timeMax
    variable stallChunk
    set fields [common $pad $column $paths $attempt]
    set vdd [dict get $fields vdd]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    dict set fields title "$pad [dict get $fields label]: [expr {$edge eq "rise" ? "rising" : "falling"}] edge into 50 ohm to [expr {$fixture eq "gnd" ? "ground" : "VDDIO"}]"
    if {[dict get $paths diodes] eq ""} {
        dict set fields diodes "* kit diodes unchanged"
    } else {
        dict set fields diodes ".include [dict get $paths diodes]"
    }
    dict set fields device [device $pad]
    dict set fields from $from
    dict set fields to $to
    dict set fields start [format %g $edgeStart]
    dict set fields end [format %g [expr {$edgeStart + $edgeTime}]]
    dict set fields fixture [expr {$fixture eq "gnd" ? 0 : "iovdd"}]
    dict set fields tstep [format %g $timeStep]
    dict set fields tmax [format %g $timeMax]
    dict set fields tstop [format %g [runEnd $pad]]
    dict set fields chunk $stallChunk
    dict set fields rounds [runRounds $pad]
    return [::sovita::spice::fill [::sovita::spice::template vt] $fields]
}

# Paired transient of a corner: two copies of the pad, one into 50 ohm to ground and one
# into 50 ohm to VDDIO, each with its own p2c net, and one c2p pulse that gives both edges
proc ::sovita::plan::pairDeck {pad column paths attempt} {
    variable edgeTime
    variable timeStep
    variable timeMax
    variable stallChunk
    variable stallRounds
    set fields [common $pad $column $paths $attempt]
    dict set fields title "$pad [dict get $fields label]: rising and falling edges into 50 ohm to ground and to VDDIO"
    if {[dict get $paths diodes] eq ""} {
        dict set fields diodes "* kit diodes unchanged"
    } else {
        dict set fields diodes ".include [dict get $paths diodes]"
    }
    set devices {}
    foreach fixture {gnd vddio} {
        set line [device $pad on Xpad_$fixture pad_$fixture]
        if {[kind $pad] eq "io"} {
            regsub { p2c } $line " p2c_$fixture " line
        }
        lappend devices $line
    }
    dict set fields devices [join $devices \n]
    lassign [pairTimes] riseStart fallStart
    dict set fields rise_start [format %g $riseStart]
    dict set fields rise_end [format %g [expr {$riseStart + $edgeTime}]]
    dict set fields fall_start [format %g $fallStart]
    dict set fields fall_end [format %g [expr {$fallStart + $edgeTime}]]
    dict set fields tstep [format %g $timeStep]
    dict set fields tmax [format %g $timeMax]
    dict set fields tstop [format %g [pairEnd]]
    dict set fields chunk $stallChunk

    # Each edge has the step budget of a run of its own
    dict set fields rounds [expr {2 * $stallRounds}]
    return [::sovita::spice::fill [::sovita::spice::template vt_pair] $fields]
}

# Start of the rising and of the falling stimulus of the paired transient
proc ::sovita::plan::pairTimes {} {
    variable edgeStart
    variable pairGap
    return [list $edgeStart [expr {$edgeStart + $pairGap}]]
}

proc ::sovita::plan::pairEnd {} {
    variable edgeTime
    variable pairTail
    return [expr {[lindex [pairTimes] 1] + $edgeTime / 2.0 + $pairTail}]
}

# End of a single-edge run, and its budget in rounds of the stall check. A pad whose
# description gives a transient of its own has a longer window than the kit's.
proc ::sovita::plan::runEnd {{pad {}}} {
    variable edgeStart
    variable edgeTime
    variable settleWindow
    set window $settleWindow
    if {$pad ne "" && [::sovita::kit::has pads $pad transient]} {
        set window [::sovita::kit::get pads $pad transient window]
    }
    return [expr {$edgeStart + $edgeTime + $window}]
}

proc ::sovita::plan::runRounds {{pad {}}} {
    variable stallRounds
    if {$pad ne "" && [::sovita::kit::has pads $pad transient]} {
        return [::sovita::kit::get pads $pad transient rounds]
    }
    return $stallRounds
}

# Instant the stimulus crosses VDD/2
proc ::sovita::plan::stimulusCross {} {
    variable edgeStart
    variable edgeTime
    return [expr {$edgeStart + $edgeTime / 2.0}]
}

# AC deck for C_comp, driver off
proc ::sovita::plan::ccompDeck {pad column paths attempt} {
    variable ccompFrequency
    set fields [common $pad $column $paths $attempt]
    dict set fields title "$pad [dict get $fields label]: pad admittance with the driver off"
    dict set fields device [device $pad off]
    dict set fields bias [expr {[dict get $fields vddio] / 2.0}]
    dict set fields frequency [format %g $ccompFrequency]
    return [::sovita::spice::fill [::sovita::spice::template ccomp] $fields]
}

proc ::sovita::plan::sweepCount {} {
    variable sweepStart
    variable sweepStop
    variable sweepStep
    return [expr {round(($sweepStop - $sweepStart) / $sweepStep) + 1}]
}

# Every run of the given pads and columns
proc ::sovita::plan::jobs {pads columns paths} {
    set jobs {}
    foreach pad $pads {
        kind $pad
        foreach column $columns {
            column $column
            foreach run {iv rise.gnd rise.vddio fall.gnd fall.vddio ccomp} {
                lappend jobs [job $pad $column $run $paths]
            }
        }
    }
    return $jobs
}

# Job of one run of a pad at a corner (a column name or a corner dict), named pad.label.run
proc ::sovita::plan::job {pad corner run paths} {
    set id $pad.[dict get [resolve $corner] label].$run
    switch -glob -- $run {
        iv {
            set count [sweepCount]
            set outputs [dict create low.raw [list ::sovita::plan::sweepHolds $count {}] \
                high.raw [list ::sovita::plan::sweepHolds $count {}] \
                z.raw [list ::sovita::plan::sweepHolds $count {}]]
            if {[kind $pad] eq "io"} {
                dict set outputs input.raw [list ::sovita::plan::sweepHolds [inputCount] {v(p2c)}]
            }
            return [dict create id $id deck [list ::sovita::plan::ivDeck $pad $corner $paths] outputs $outputs]
        }
        ccomp {
            return [dict create id $id deck [list ::sovita::plan::ccompDeck $pad $corner $paths] \
                outputs [dict create ccomp.raw [list ::sovita::pool::points 1]]]
        }
        pair {
            return [dict create id $id deck [list ::sovita::plan::pairDeck $pad $corner $paths] \
                outputs [dict create vt_pair.raw [list ::sovita::extract::pairSettled]]]
        }
        rise.gnd - rise.vddio - fall.gnd - fall.vddio {
            lassign [split $run .] edge fixture
            return [dict create id $id deck [list ::sovita::plan::vtDeck $pad $corner $edge $fixture $paths] \
                outputs [dict create vt.raw [list ::sovita::pool::reaches [runEnd $pad]]]]
        }
    }
    error "unknown run '$run'"
}

# Output check of a DC sweep
proc ::sovita::plan::sweepHolds {count vectors raw} {
    set problem [::sovita::pool::points $count $raw]
    if {$problem ne ""} {
        return $problem
    }
    foreach name $vectors {
        if {![dict exists $raw $name]} {
            return "no vector $name among [join [lsearch -all -inline -not -glob [dict keys $raw] _*] {, }]"
        }
    }
    return ""
}

::sovita::plan::configure

package provide sovita::plan 0.1
