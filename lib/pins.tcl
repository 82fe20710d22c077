# Package pin list

package require Tcl 8.6
package require sovita::plan
package require sovita::ibis

namespace eval ::sovita::pins {
    variable fields {pin signal model bus R_pin L_pin C_pin}
    variable supplies {POWER {iovdd vdd} GND {iovss vss}}

    # Keep a [Pin] row within 80 characters: pin 5, model 22, three values of 9 and
    # the blanks between them leave 21 for the signal name
    variable signalLength 20

    # Units that may follow the scale letter, and the quantity each belongs to
    variable units {R_pin {Ohm ohm O} L_pin H C_pin F}
    variable quantities {Ohm resistance ohm resistance O resistance H inductance F capacitance
        V voltage A current s time}

    # Plausible package values: least, greatest, their text, and the unit of a message
    variable ranges {
        R_pin {1e-3 10 {1 mohm} {10 ohm} 1 ohm}
        L_pin {1e-11 1e-7 {0.01 nH} {100 nH} 1e-9 nH}
        C_pin {1e-14 1e-10 {0.01 pF} {100 pF} 1e-12 pF}
    }
}

# Value of one package entry, in the unit of its field and within the range of a package
proc ::sovita::pins::packageValue {word field where} {
    variable units
    variable quantities
    variable ranges
    set number $word

    # Check the unit after the scale letter
    if {[regexp {^(.*[0-9.][TGMkmunpf]?)(Ohm|ohm|O|H|F|V|A|s)$} $word -> number unit]} {
        set allowed [dict get $units $field]
        if {$unit ni $allowed} {
            error "$where: $word is given in $unit, a unit of [dict get $quantities $unit], where $field\
                takes [join $allowed {, }] or no unit"
        }
    }

    # Read the number and its scale letter
    set value [::sovita::ibis::value $number $where]
    if {$value eq "NA"} {
        error "$where: missing"
    }
    if {$value < 0} {
        error "$where: $word is negative"
    }
    if {$value > 1e30} {
        error "$where: $word is no finite package value"
    }

    # Check the range. The bounds themselves are taken, and a scale letter gives them only
    # to rounding (0.01n reads as 1.0000000000000001e-11), so they are widened by 1e-9.
    lassign [dict get $ranges $field] least greatest leastText greatestText scale unitName
    if {$value < $least * (1 - 1e-9) || $value > $greatest * (1 + 1e-9)} {
        error "$where: $word reads as [format %.4g [expr {$value / $scale}]] $unitName, outside\
            $leastText to $greatestText, the plausible range of a package's $field"
    }
    return $value
}

# Rows of a pin list, each checked against the pads of the call
proc ::sovita::pins::read {path pads} {
    variable fields
    variable supplies
    variable signalLength
    if {![file readable $path]} {
        error "can't read the pin list $path"
    }
    set name [file tail $path]
    set component [file rootname $name]
    if {![regexp {^[A-Za-z0-9_-]{1,40}$} $component]} {
        error "$path: the component is named after the file, and '$component' is no IBIS component\
            name (1 to 40 letters, digits, _ and -)"
    }
    set stream [open $path r]
    set lines [split [::read $stream] \n]
    close $stream

    set rows {}
    set seen [dict create]
    set number 0
    foreach raw $lines {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $raw #] 0]]
        if {$words eq ""} {
            continue
        }
        set where "$path line $number"

        # Field count
        if {[llength $words] < [llength $fields]} {
            error "$where, [lindex $fields [llength $words]]: missing"
        }
        if {[llength $words] > [llength $fields]} {
            error "$where: [llength $words] fields, where a row has [llength $fields] ([join $fields {, }])"
        }
        lassign $words pin signal model bus

        # Pin and signal names; IBIS allows a pin name of 5 characters at most
        if {![regexp {^[A-Za-z0-9_]{1,5}$} $pin]} {
            error "$where, pin: '$pin' is no IBIS pin name (at most 5 letters, digits or _)"
        }
        if {[dict exists $seen $pin]} {
            error "$where, pin: pin $pin is named twice (first at line [dict get $seen $pin])"
        }
        dict set seen $pin $number
        if {[string length $signal] > $signalLength} {
            error "$where, signal: '$signal' is longer than $signalLength characters, so its \[Pin\] row\
                would not fit in 80"
        }

        # Model and bus
        if {$model eq "-"} {
            error "$where, model: pin $pin ($signal) has no model; give a pad of the call, POWER, GND or NC"
        }
        if {[dict exists $supplies $model]} {
            set allowed [dict get $supplies $model]
            if {$bus eq "-"} {
                error "$where, bus: the $model pin $pin has no bus; give [join $allowed { or }]"
            }
            if {$bus ni $allowed} {
                error "$where, bus: '$bus' is not a supply that a $model pin feeds ([join $allowed { or }])"
            }
        } else {
            if {$model ne "NC" && $model ni $pads} {
                if {$model in $::sovita::plan::pads} {
                    error "$where, model: $model is not a pad of this call (-pads [join $pads { }])"
                }
                error "$where, model: '$model' is neither a pad nor POWER, GND or NC"
            }
            if {$bus ne "-"} {
                error "$where, bus: [expr {$model eq "NC" ? "an NC" : "a signal"}] pin takes '-' as its bus, not '$bus'"
            }
        }

        # Values; an NC pin may leave them out
        set row [dict create pin $pin signal $signal model $model bus $bus line $number]
        foreach field {R_pin L_pin C_pin} key {resistance inductance capacitance} word [lrange $words 4 6] {
            if {$model eq "NC" && $word in {- NA}} {
                dict set row $key NA
                continue
            }
            if {$word in {- NA na}} {
                error "$where, $field: missing"
            }
            dict set row $key [packageValue $word $field "$where, $field"]
        }
        lappend rows $row
    }

    # Every bus label of [Pin Mapping] must stand on a POWER or GND pin
    set signals [lmap row $rows {expr {[dict get $row model] in $pads ? $row : [continue]}}]
    if {$signals eq ""} {
        error "$path holds no signal pin of the pads of this call"
    }

    # Every pad of the call must have a pin, because a model without one would be written
    # with no [Pin] row and no word of it
    set used [lmap row $signals {dict get $row model}]
    set unused [lmap pad $pads {expr {$pad in $used ? [continue] : $pad}}]
    if {[llength $unused] == 1} {
        error "$path has no pin for the pad $unused of -pads; add a pin for it to the list or leave\
            it out of -pads"
    }
    if {[llength $unused] > 1} {
        error "$path has no pin for the pads [join $unused {, }] of -pads; add a pin for each to the\
            list or leave them out of -pads"
    }
    foreach {model bus} {POWER iovdd GND iovss} {
        if {![llength [lmap row $rows {expr {[dict get $row model] eq $model && [dict get $row bus] eq $bus ? 1 : [continue]}}]]} {
            error "$path: no $model pin feeds $bus, which the \[Pin Mapping\] row of every driver pin names"
        }
    }
    return [dict create component $component file $name rows $rows]
}

package provide sovita::pins 0.1
