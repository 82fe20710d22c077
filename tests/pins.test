# Package pin lists, the package in the IBIS file and the model of a pin
source [file join [file dirname [info script]] common.tcl]
package require sovita::pins
package require sovita::behave

set folder [scratch pins]
set runs [scratch pins-runs]
set cases [file join $::home tests cases pins]
set pad sg13g2_IOPadOut4mA
set samplePads {sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA}
set pi [expr {acos(-1)}]

proc sovita {args} {
    set code [catch {exec tclsh [file join $::home bin sovita] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# A good list of one signal pin and its two supply pins
set goodRows {
    {o4   out4   sg13g2_IOPadOut4mA  -      47m  2.2n  0.44p}
    {vio  vddio  POWER               iovdd  60m  3.1n  0.6p}
    {gio  vssio  GND                 iovss  60m  3.1n  0.6p}
}

# Message of a list whose rows are the good ones with one replaced, removed or added, or
# kept as they are, read for the pad of the call. The header comment is line 1, so row
# index 0 stands on line 2.
proc refusal {index row {name bad.pins}} {
    set rows $::goodRows
    if {$index eq "add"} {
        lappend rows $row
    } elseif {$index ne "keep" && $row eq ""} {
        set rows [lreplace $rows $index $index]
    } elseif {$index ne "keep"} {
        lset rows $index $row
    }
    set path [writeFile [file join $::folder $name] "# pin signal model bus R_pin L_pin C_pin\n[join $rows \n]\n"]
    if {![catch {::sovita::pins::read $path [list $::pad]} message]} {
        return "taken"
    }
    return [string map [list $::folder/ {}] $message]
}

# Row of a signal or supply pin as the reader gives it
proc pinRow {pin model resistance inductance capacitance {bus -}} {
    return [dict create pin $pin signal s$pin model $model bus $bus \
        resistance $resistance inductance $inductance capacitance $capacitance]
}

# Reader of the pin list

test pins-sample {the CI sample is read in its own order, with its component named after the file} -body {
    set list [::sovita::pins::read [file join $cases ci_sample.pins] $samplePads]
    list [dict get $list component] [lmap row [dict get $list rows] {dict get $row pin}] \
        [lmap row [dict get $list rows] {dict get $row bus}] \
        [lmap key {resistance inductance capacitance} {format %.4g [dict get [lindex [dict get $list rows] 1] $key]}]
} -result {ci_sample {1 2 3 4 5 6 7} {- - - iovdd iovss vdd vss} {0.07 4.5e-09 8.5e-13}}

test pins-order {pins in another order than the pads are taken in the list's order, whatever the order of -pads} -body {
    set path [file join $cases reordered.pins]
    set first [::sovita::pins::read $path $samplePads]
    set second [::sovita::pins::read $path [lreverse $samplePads]]
    set lines [::sovita::ibis::pinSections [dict get $first rows] $samplePads]
    set mapping [lrange $lines [expr {[lsearch $lines {\[Pin Mapping\]*}] + 1}] end]
    list [lmap row [dict get $first rows] {dict get $row pin}] [expr {$first eq $second}] \
        [lmap line [lrange $lines 1 7] {lindex $line 0}] [lmap line $mapping {lrange $line 0 2}]
} -result {{3 7 4 1 5 2 8} 1 {3 7 4 1 5 2 8} {{3 iovss iovdd} {7 vss NC} {4 NC iovdd} {1 iovss iovdd} {5 iovss NC} {2 iovss iovdd} {8 NC NC}}}

test pins-scales {a value takes each IBIS scale letter, each here giving R_pin 2.5 ohm} -body {
    progress "R_pin of 2.5 ohm written with each scale letter"
    set rows [lrange $goodRows 1 2]
    foreach letter {T G M k m u n p f} mantissa {0.0000000000025 0.0000000025 0.0000025 0.0025 2500 2500000 \
            2500000000 2500000000000 2500000000000000} {
        lappend rows "p$letter  s$letter  $pad  -  $mantissa$letter  1n  1p"
    }
    set path [writeFile [file join $folder scales.pins] [join $rows \n]\n]
    lmap row [lrange [dict get [::sovita::pins::read $path [list $pad]] rows] 2 end] {format %.4g [dict get $row resistance]}
} -result {2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5}

test pins-good {the good list, a pin name of 5 characters, a signal name of 20 and an NC pin without values are taken} -body {
    list [refusal keep {} good.pins] [refusal 0 "abcde out4 $pad - 47m 2.2n 0.44p" good.pins] \
        [refusal 0 "o4 [string repeat s 20] $pad - 47m 2.2n 0.44p" good.pins] [refusal add "nc1 spare NC - - - -" good.pins] \
        [refusal add "nc2 spare NC - 1 2n 3p" good.pins]
} -result {taken taken taken taken taken}

test pins-refused-model {a pad that the call does not model, a model that is no pad, and a signal pin without a model are refused} -body {
    join [list [refusal 0 "o4 out4 sg13g2_IOPadOut16mA - 47m 2.2n 0.44p"] [refusal 0 "o4 out4 nokit_pad - 47m 2.2n 0.44p"] \
        [refusal 0 "o4 out4 - - 47m 2.2n 0.44p"]] \n
} -result {bad.pins line 2, model: sg13g2_IOPadOut16mA is not a pad of this call (-pads sg13g2_IOPadOut4mA)
bad.pins line 2, model: 'nokit_pad' is neither a pad nor POWER, GND or NC
bad.pins line 2, model: pin o4 (out4) has no model; give a pad of the call, POWER, GND or NC}

test pins-refused-name {a pin named twice, a pin name of 6 characters or with a dash, and a signal name of 21 characters are refused} -body {
    join [list [refusal add "vio out4b $pad - 47m 2.2n 0.44p"] [refusal 0 "abcdef out4 $pad - 47m 2.2n 0.44p"] \
        [refusal 0 "o-4 out4 $pad - 47m 2.2n 0.44p"] [refusal 0 "o4 [string repeat s 21] $pad - 47m 2.2n 0.44p"]] \n
} -result {bad.pins line 5, pin: pin vio is named twice (first at line 3)
bad.pins line 2, pin: 'abcdef' is no IBIS pin name (at most 5 letters, digits or _)
bad.pins line 2, pin: 'o-4' is no IBIS pin name (at most 5 letters, digits or _)
bad.pins line 2, signal: 'sssssssssssssssssssss' is longer than 20 characters, so its [Pin] row would not fit in 80}

test pins-refused-value {a negative, missing, garbled or infinite value, and a missing or extra field, are refused} -body {
    join [list [refusal 0 "o4 out4 $pad - -47m 2.2n 0.44p"] [refusal 0 "o4 out4 $pad - 47m - 0.44p"] \
        [refusal 0 "o4 out4 $pad - 47m NA 0.44p"] [refusal 0 "o4 out4 $pad - 47m 2.2x 0.44p"] \
        [refusal 0 "o4 out4 $pad - 47m 2.2n 1.2.3"] [refusal 0 "o4 out4 $pad - 1e400 2.2n 0.44p"] \
        [refusal 0 "o4 out4 $pad - 47m 2.2n"] [refusal 0 "o4 out4 $pad - 47m 2.2n 0.44p 1"]] \n
} -result {bad.pins line 2, R_pin: -47m is negative
bad.pins line 2, L_pin: missing
bad.pins line 2, L_pin: missing
bad.pins line 2, L_pin: entry '2.2x' is not a number (a decimal with an exponent or an IBIS scale letter)
bad.pins line 2, C_pin: entry '1.2.3' is not a number (a decimal with an exponent or an IBIS scale letter)
bad.pins line 2, R_pin: 1e400 is no finite package value
bad.pins line 2, C_pin: missing
bad.pins line 2: 8 fields, where a row has 7 (pin, signal, model, bus, R_pin, L_pin, C_pin)}

test pins-refused-bus {a supply pin without a bus or on a bus not in the list or of the other kind, and a bus on a signal or NC pin, are refused} -body {
    join [list [refusal 1 "vio vddio POWER - 60m 3.1n 0.6p"] [refusal 2 "gio vssio GND vio 60m 3.1n 0.6p"] \
        [refusal 1 "vio vddio POWER iovss 60m 3.1n 0.6p"] [refusal 0 "o4 out4 $pad iovdd 47m 2.2n 0.44p"] \
        [refusal add "nc1 spare NC vss - - -"]] \n
} -result {bad.pins line 3, bus: the POWER pin vio has no bus; give iovdd or vdd
bad.pins line 4, bus: 'vio' is not a supply that a GND pin feeds (iovss or vss)
bad.pins line 3, bus: 'iovss' is not a supply that a POWER pin feeds (iovdd or vdd)
bad.pins line 2, bus: a signal pin takes '-' as its bus, not 'iovdd'
bad.pins line 5, bus: an NC pin takes '-' as its bus, not 'vss'}

test pins-refused-list {a list without a POWER pin on iovdd or a signal pin, a missing file and a file name that is no component name are refused} -body {
    set said [list [refusal 1 ""] [refusal 0 ""]]
    lappend said [refusal keep {} bad.name.pins]
    catch {::sovita::pins::read [file join $folder none.pins] [list $pad]} message
    lappend said [string map [list $folder/ {}] $message]
    join $said \n
} -result {bad.pins: no POWER pin feeds iovdd, which the [Pin Mapping] row of every driver pin names
bad.pins holds no signal pin of the pads of this call
bad.name.pins: the component is named after the file, and 'bad.name' is no IBIS component name (1 to 40 letters, digits, _ and -)
can't read the pin list none.pins}

test pins-command-refused {sovita ibis stops on a bad pin list before any run and makes nothing} -body {
    set build [file join $folder refused-build]
    list [sovita ibis -pads $pad -pins [file join $cases ci_sample.pins] -build $build] [file exists $build]
} -match glob -result {{1 {sovita: */ci_sample.pins line 6, model: sg13g2_IOPadTriOut16mA is not a pad of this call (-pads sg13g2_IOPadOut4mA)}} 0}

# Units and package ranges

# Message of the good list with one value of its signal pin replaced, or "taken" and
# the value read
proc valueRefusal {field word} {
    set index [lsearch -exact {R_pin L_pin C_pin} $field]
    set row [lindex $::goodRows 0]
    lset row [expr {4 + $index}] $word
    set said [refusal 0 $row]
    if {$said ne "taken"} {
        return $said
    }
    set rows [dict get [::sovita::pins::read [file join $::folder bad.pins] [list $::pad]] rows]
    set key [lindex {resistance inductance capacitance} $index]
    return "taken [format %.6g [dict get [lindex $rows 0] $key]]"
}

test pins-unit-other {a unit of another quantity after the scale letter is refused} -body {
    set said {}
    foreach {field word} {L_pin 0.6F L_pin 2.5nF L_pin 2.5nOhm C_pin 3nH C_pin 0.6pohm C_pin 0.6pO R_pin 1pF
            R_pin 47mH R_pin 47mV L_pin 2.5nA C_pin 1ps} {
        progress "$field $word"
        lappend said [valueRefusal $field $word]
    }
    join $said \n
} -result {bad.pins line 2, L_pin: 0.6F is given in F, a unit of capacitance, where L_pin takes H or no unit
bad.pins line 2, L_pin: 2.5nF is given in F, a unit of capacitance, where L_pin takes H or no unit
bad.pins line 2, L_pin: 2.5nOhm is given in Ohm, a unit of resistance, where L_pin takes H or no unit
bad.pins line 2, C_pin: 3nH is given in H, a unit of inductance, where C_pin takes F or no unit
bad.pins line 2, C_pin: 0.6pohm is given in ohm, a unit of resistance, where C_pin takes F or no unit
bad.pins line 2, C_pin: 0.6pO is given in O, a unit of resistance, where C_pin takes F or no unit
bad.pins line 2, R_pin: 1pF is given in F, a unit of capacitance, where R_pin takes Ohm, ohm, O or no unit
bad.pins line 2, R_pin: 47mH is given in H, a unit of inductance, where R_pin takes Ohm, ohm, O or no unit
bad.pins line 2, R_pin: 47mV is given in V, a unit of voltage, where R_pin takes Ohm, ohm, O or no unit
bad.pins line 2, L_pin: 2.5nA is given in A, a unit of current, where L_pin takes H or no unit
bad.pins line 2, C_pin: 1ps is given in s, a unit of time, where C_pin takes F or no unit}

test pins-unit-own {the unit of its own quantity, after the scale letter or alone, is taken, and a second scale letter is no unit} -body {
    set said {}
    foreach {field word} {R_pin 47mOhm R_pin 47mohm R_pin 47mO R_pin 2Ohm L_pin 2.5nH C_pin 0.6pF C_pin 0.6pf} {
        progress "$field $word"
        lappend said "$word [valueRefusal $field $word]"
    }
    join $said \n
} -result {47mOhm taken 0.047
47mohm taken 0.047
47mO taken 0.047
2Ohm taken 2
2.5nH taken 2.5e-09
0.6pF taken 6e-13
0.6pf bad.pins line 2, C_pin: entry '0.6pf' is not a number (a decimal with an exponent or an IBIS scale letter)}

test pins-range {a value just past either bound of its package range is refused and the bounds and values just inside are taken} -body {
    set said {}
    foreach {field word} {C_pin 0.0099p C_pin 0.01p C_pin 0.0101p C_pin 99.9p C_pin 100p C_pin 100.1p C_pin 0.6
            L_pin 0.0099n L_pin 0.01n L_pin 0.0101n L_pin 99.9n L_pin 100n L_pin 100.1n L_pin 2.5
            R_pin 0.99m R_pin 1m R_pin 1.01m R_pin 9.99 R_pin 10 R_pin 10.01 R_pin 0} {
        progress "$field $word"
        lappend said [valueRefusal $field $word]
    }
    join $said \n
} -result {bad.pins line 2, C_pin: 0.0099p reads as 0.0099 pF, outside 0.01 pF to 100 pF, the plausible range of a package's C_pin
taken 1e-14
taken 1.01e-14
taken 9.99e-11
taken 1e-10
bad.pins line 2, C_pin: 100.1p reads as 100.1 pF, outside 0.01 pF to 100 pF, the plausible range of a package's C_pin
bad.pins line 2, C_pin: 0.6 reads as 6e+11 pF, outside 0.01 pF to 100 pF, the plausible range of a package's C_pin
bad.pins line 2, L_pin: 0.0099n reads as 0.0099 nH, outside 0.01 nH to 100 nH, the plausible range of a package's L_pin
taken 1e-11
taken 1.01e-11
taken 9.99e-08
taken 1e-07
bad.pins line 2, L_pin: 100.1n reads as 100.1 nH, outside 0.01 nH to 100 nH, the plausible range of a package's L_pin
bad.pins line 2, L_pin: 2.5 reads as 2.5e+09 nH, outside 0.01 nH to 100 nH, the plausible range of a package's L_pin
bad.pins line 2, R_pin: 0.99m reads as 0.00099 ohm, outside 1 mohm to 10 ohm, the plausible range of a package's R_pin
taken 0.001
taken 0.00101
taken 9.99
taken 10
bad.pins line 2, R_pin: 10.01 reads as 10.01 ohm, outside 1 mohm to 10 ohm, the plausible range of a package's R_pin
bad.pins line 2, R_pin: 0 reads as 0 ohm, outside 1 mohm to 10 ohm, the plausible range of a package's R_pin}

test pins-range-nc {an NC pin may leave its values out, and values it gives are held to the same ranges} -body {
    progress "NC pins with and without values"
    list [refusal add "nc1 spare NC - - - -"] [refusal add "nc1 spare NC - NA NA NA"] [refusal add "nc1 spare NC - 47m 2.2n 0.44p"] \
        [refusal add "nc1 spare NC - 47m 2.2nF 0.44p"] [refusal add "nc1 spare NC - 47m 2.2n 0.6"]
} -result {taken taken taken {bad.pins line 5, L_pin: 2.2nF is given in F, a unit of capacitance, where L_pin takes H or no unit} {bad.pins line 5, C_pin: 0.6 reads as 6e+11 pF, outside 0.01 pF to 100 pF, the plausible range of a package's C_pin}}

# Pads of the call without a pin

test pins-unused-pad {a pad of the call that the list does not use is refused, alone or with others, with the list named} -body {
    progress "ci_sample.pins read for the CI sample and one or two pads more"
    set path [file join $cases ci_sample.pins]
    set said {}
    foreach pads [list [linsert $samplePads 1 sg13g2_IOPadOut16mA] [concat sg13g2_IOPadTriOut4mA $samplePads sg13g2_IOPadInOut4mA]] {
        catch {::sovita::pins::read $path $pads} message
        lappend said [string map [list $cases/ {}] $message]
    }
    lappend said [refusal keep {} good.pins]
    catch {::sovita::pins::read [file join $folder good.pins] [list $pad sg13g2_IOPadOut30mA]} message
    lappend said [string map [list $folder/ {}] $message]
    join $said \n
} -result {ci_sample.pins has no pin for the pad sg13g2_IOPadOut16mA of -pads; add a pin for it to the list or leave it out of -pads
ci_sample.pins has no pin for the pads sg13g2_IOPadTriOut4mA, sg13g2_IOPadInOut4mA of -pads; add a pin for each to the list or leave them out of -pads
taken
good.pins has no pin for the pad sg13g2_IOPadOut30mA of -pads; add a pin for it to the list or leave it out of -pads}

test pins-unused-pad-command {sovita ibis refuses a pad without a pin before any run and makes no build folder} -body {
    progress "sovita ibis with the CI sample and sg13g2_IOPadOut16mA, ci_sample.pins"
    set build [file join $folder unused-build]
    file delete -force $build
    list {*}[sovita ibis -pads [concat $samplePads sg13g2_IOPadOut16mA] -pins [file join $cases ci_sample.pins] -build $build] \
        [file exists $build]
} -match glob -result {1 {sovita: */ci_sample.pins has no pin for the pad sg13g2_IOPadOut16mA of -pads; add a pin for it to the list or leave it out of -pads} 0}

# Pads of a Makefile variable, with its continued lines joined
proc makePads {name} {
    set text [string map [list \\\n { }] [readFile [file join $::home Makefile]]]
    if {![regexp -line "^$name := (.*)$" $text -> pads] || [llength $pads] == 0} {
        error "the Makefile gives no pads in $name"
    }
    return $pads
}

test pins-make-lists {the lists of make signoff and make release are taken with the pads that the Makefile passes with them} -body {
    set said {}
    foreach {list variable} {ci_sample.pins SAMPLE release.pins ALL} {
        set pads [makePads $variable]
        progress "$list with \$($variable), [llength $pads] pads"
        set rows [dict get [::sovita::pins::read [file join $cases $list] $pads] rows]
        lappend said [llength $pads] [expr {[lsort $pads] eq [lsort $::sovita::plan::pads]}] [llength $rows]
    }
    set said
} -result {3 0 7 9 1 13}

# [Package]

test package-median {three signal pins whose values differ give the median, least and greatest, in either order} -body {
    set first [list [pinRow 1 $pad 92m 2.2n 0.85p] [pinRow 2 $pad 47m 7.3n 1.3p] [pinRow 3 $pad 70m 4.5n 0.44p]]
    set second [list [lindex $first 2] [lindex $first 0] [lindex $first 1]]
    set rows {}
    foreach pins [list $first $second] {
        set pins [lmap row $pins {
            foreach key {resistance inductance capacitance} {
                dict set row $key [::sovita::ibis::value [dict get $row $key] here]
            }
            set row
        }]
        lappend rows [lrange [::sovita::ibis::packageLines $pins] 2 end]
    }
    list [expr {[lindex $rows 0] eq [lindex $rows 1]}] {*}[lindex $rows 0]
} -result {1 {R_pkg      7.000e-02  4.700e-02  9.200e-02} {L_pkg      4.500e-09  2.200e-09  7.300e-09} {C_pkg      8.500e-13  4.400e-13  1.300e-12}}

test package-even {four signal pins take the mean of the middle two, and supply and NC pins stay out, in either order} -body {
    set rows [list [pinRow 1 $pad 8.0 8e-9 8e-12] [pinRow 2 $pad 1.0 1e-9 1e-12] [pinRow 9 POWER 100.0 1e-6 1e-9 iovdd] \
        [pinRow 3 $pad 4.0 4e-9 4e-12] [pinRow 8 NC 0.0 0.0 0.0] [pinRow 4 $pad 2.0 2e-9 2e-12]]
    list [lrange [::sovita::ibis::packageLines $rows] 2 end] \
        [expr {[::sovita::ibis::packageLines $rows] eq [::sovita::ibis::packageLines [lreverse $rows]]}]
} -result {{{R_pkg      3.000e+00  1.000e+00  8.000e+00} {L_pkg      3.000e-09  1.000e-09  8.000e-09} {C_pkg      3.000e-12  1.000e-12  8.000e-12}} 1}

test package-spread {the spread of one value is that value, and of none is an error} -body {
    list [::sovita::ibis::spread {5.0}] [catch {::sovita::ibis::spread {}} message] $message
} -result {{5.0 5.0 5.0} 1 {no values to take the median of}}

test package-left-out {a pin whose pad is not in the file is written NC, with a comment, in [Pin] and [Pin Mapping]} -body {
    set list [::sovita::pins::read [file join $cases ci_sample.pins] $samplePads]
    set lines [::sovita::ibis::pinSections [dict get $list rows] {sg13g2_IOPadOut4mA sg13g2_IOPadInOut30mA}]
    set mapping [lrange $lines [lsearch -glob $lines {\[Pin Mapping\]*}] end]
    list [lrange $lines 0 1] [lsearch -inline -glob $lines {2 *}] [lsearch -inline -all -glob $mapping {2 *}]
} -result {{{| Pin 2 (tri16) is written NC, because sg13g2_IOPadTriOut16mA is not in this} {| file.}} {2     tri16  NC                    7.000e-02 4.500e-09 8.500e-13} {{2              NC            NC          NC             NC}}}

# The written file, from one pad

proc section {lines keyword} {
    set at [lsearch -glob $lines "\\\[$keyword\\\]*"]
    if {$at < 0} {
        error "no \[$keyword\] in the file"
    }
    set end [lsearch -start [expr {$at + 1}] -regexp $lines {^(\[|$)}]
    return [lrange $lines $at [expr {$end - 1}]]
}

set written [file join $runs pins hand_out4.ibs]
set bare [file join $runs bare hand_out4.ibs]

test written-pins {sovita ibis -pins names the component after the list and writes its [Package], [Pin] and [Pin Mapping] within 80 characters} -body {
    progress "writing $pad with the pin list hand_out4.pins, 18 runs"
    set said [sovita ibis -pads $pad -pins [file join $cases hand_out4.pins] -build $runs -out $written]
    set lines [split [readFile $written] \n]
    set long [lmap line $lines {expr {[string length $line] > 80 ? $line : [continue]}}]
    set report [split [readFile [file join $runs pins hand_out4.txt]] \n]
    list [lindex $said 0] [lsearch -inline -glob $lines {\[Component\]*}] [section $lines Package] [section $lines Pin] \
        [section $lines {Pin Mapping}] $long [lsearch -inline -glob $report {  o4 *}]
} -result {0 {[Component]          hand_out4} {{[Package]} {| variable  typ        min        max} {R_pkg      1.000e+00  1.000e+00  1.000e+00} {L_pkg      2.500e-09  2.500e-09  2.500e-09} {C_pkg      6.000e-13  6.000e-13  6.000e-13}} {{[Pin]  signal_name  model_name  R_pin  L_pin  C_pin} {o4    out4  sg13g2_IOPadOut4mA 1.000e+00 2.500e-09 6.000e-13} {vio   vddio POWER              5.500e-02 2.100e-09 5.000e-13} {gio   vssio GND                5.500e-02 2.100e-09 5.000e-13}} {{[Pin Mapping]  pulldown_ref  pullup_ref  gnd_clamp_ref  power_clamp_ref} {o4             iovss         iovdd       iovss          iovdd} {vio            NC            iovdd       NC             NC} {gio            iovss         NC          NC             NC}} {} {  o4    out4                 sg13g2_IOPadOut4mA       -      1.000e+00  2.500e-09  6.000e-13}}

test written-bare {without -pins the same call writes the bare die's component, and the models are the same} -body {
    set said [sovita ibis -pads $pad -build $runs -out $bare]
    set with [split [readFile $written] \n]
    set without [split [readFile $bare] \n]
    set model [lsearch -glob $with {\[Model\]*}]
    set component [lsearch -glob $without {\[Component\]*}]
    list [lindex $said 0] [expr {[lrange $with $model end] eq [lrange $without [lsearch -glob $without {\[Model\]*}] end]}] \
        [lrange $without $component [expr {[lsearch -glob $without {\[Model\]*}] - 1}]] \
        [lsearch -glob $without {\[Pin Mapping\]*}] [lsearch -inline -glob $without {The package is*}] \
        [lsearch -inline -glob [split [readFile [file join $runs bare hand_out4.txt]] \n] runs:*]
} -result {0 1 {{[Component]          sg13g2_io} {[Manufacturer]       IHP open PDK (sg13g2_io)} {[Package]} {| variable  typ  min  max} {R_pkg      0    0    0} {L_pkg      0    0    0} {C_pkg      0    0    0} {} {[Pin]  signal_name  model_name} {1      out4ma       sg13g2_IOPadOut4mA} {}} -1 {The package is written as zero, because the models are of the bare die.} {runs: 18, started: 0, found in the cache: 18, failed for good: 0}}

test written-read {the reader still takes the models of the file, and gives its [Pin] rows with their values} -body {
    set models [::sovita::ibis::read $written]
    set typ [::sovita::ibis::column $models $pad typ]
    list [dict keys $models] [dict get $typ vddio] [lmap row [::sovita::ibis::pins $written] {
        list [dict get $row pin] [dict get $row model] [format %.4g [dict get $row resistance]] \
            [format %.4g [dict get $row inductance]] [format %.4g [dict get $row capacitance]]}] \
        [lmap row [::sovita::ibis::pins $bare] {dict keys $row}]
} -result {sg13g2_IOPadOut4mA 3.3 {{o4 sg13g2_IOPadOut4mA 1 2.5e-09 6e-13} {vio POWER 0.055 2.1e-09 5e-13} {gio GND 0.055 2.1e-09 5e-13}} {{pin signal model line}}}

test written-spice-pin {sovita spice -pin writes the pin's model, and refuses a supply pin of the file} -body {
    set out [file join $folder pin_o4.sp]
    set said [sovita spice -pin o4 -ibis $written -out $out]
    set text [readFile $out]
    set refused [file join $folder pin_vio.sp]
    list $said [regexp -line {^\.subckt pin_o4_typ pin iovdd iovss params: rise=1 delay=0 drive=1$} $text] \
        [regexp -all -line {^(Rpin die series|Lpin series pin|Cpin pin 0) } $text] \
        [sovita spice -pin vio -ibis $written -out $refused] [file exists $refused]
} -match glob -result {{0 {sovita: wrote */pin_o4.sp, subcircuit pin_o4_typ (pin iovdd iovss), * PWL vertices}} 1 3 {1 {sovita: pin vio of hand_out4.ibs is a POWER pin, which has no model to write}} 0}

# DR20, hand calculations on the model of a pin

# Run one deck of the pin model and return its raw vectors
proc runPin {name model lines analysis vectors} {
    set text [join [list "pin o4: $name" ".include $model" "Viovdd iovdd 0 3.3" {*}$lines \
        .control "set num_threads=1" "set filetype=binary" $analysis "write $name.raw $vectors" .endc .end] \n]
    runDeck $::folder $name $text\n
    set errors [::sovita::spice::logErrors [readFile [file join $::folder $name.out]]]
    if {$errors ne ""} {
        error "ngspice failed on $name: [lindex $errors 0]"
    }
    return [::sovita::spice::readRaw [file join $::folder $name.raw]]
}

# Capacitance at the pin at 1 MHz and the series resonance, the first frequency at which
# the pin's reactance turns from capacitive to inductive, of an AC run at 1 V
proc acFigures {raw} {
    set expected 1001
    if {[dict get $raw _points] != $expected} {
        error "the AC run holds [dict get $raw _points] of its $expected points"
    }
    set frequencies [lmap point [::sovita::spice::vector $raw frequency] {lindex $point 0}]
    set currents [::sovita::spice::vector $raw i(vac)]

    # Current into the pin is the negative of the source's
    lassign [lindex $currents 0] real imaginary
    set capacitance [expr {-$imaginary / (2 * $::pi * [lindex $frequencies 0])}]
    set previous {}
    foreach frequency $frequencies current $currents {
        lassign $current real imaginary
        set reactance [expr {$imaginary / ($real * $real + $imaginary * $imaginary)}]
        if {$previous ne "" && [lindex $previous 1] < 0 && $reactance >= 0} {
            lassign $previous below before
            set resonance [expr {$below + ($frequency - $below) * -$before / ($reactance - $before)}]
            return [list $capacitance $resonance]
        }
        set previous [list $frequency $reactance]
    }
    error "the AC run shows no series resonance up to [lindex $frequencies end] Hz"
}

proc acRun {name text} {
    set model [writeFile [file join $::folder $name-model.sp] $text]
    set raw [runPin $name $model {"Vac pin 0 dc 1.65 ac 1" "Xpin pin iovdd 0 pin_o4_typ drive=0"} "ac dec 200 1e6 1e11" i(vac)]
    return [acFigures $raw]
}

test dr20-dc {the pin's DC value into 50 ohm lies below the die pad's by the pin current times R_pin, within 0.1 mV} -body {
    progress "DC operating point of pin o4, driven high into 50 ohm"
    set resistance [dict get [lindex [::sovita::ibis::pins $written] 0] resistance]
    set raw [runPin dc [file join $folder pin_o4.sp] {"Rload pin 0 50" "Xpin pin iovdd 0 pin_o4_typ rise=0"} op "v(pin) v(xpin.die)"]
    set pin [lindex [::sovita::spice::vector $raw v(pin)] 0]
    set die [lindex [::sovita::spice::vector $raw v(xpin.die)] 0]
    set drop [expr {$die - $pin}]
    set expected [expr {$pin / 50.0 * $resistance}]
    progress [format "die %.6f V, pin %.6f V, drop %.4f mV against I x R_pin %.4f mV" $die $pin [expr {$drop * 1e3}] [expr {$expected * 1e3}]]
    list [expr {abs($drop - $expected) < 0.1e-3}] [expr {$drop > 1e-3}]
} -result {1 1}

# Pin and die values of the written file
proc handValues {} {
    set row [lindex [::sovita::ibis::pins $::written] 0]
    set ccomp [dict get [::sovita::ibis::column [::sovita::ibis::read $::written] $::pad typ] ccomp]
    set capacitance [expr {[dict get $row capacitance] + $ccomp}]
    set resonance [expr {1 / (2 * $::pi * sqrt([dict get $row inductance] * $ccomp))}]
    return [list $capacitance $resonance]
}

test dr20-ac {with drive=0 the pin shows C_pin + C_comp at low frequency and its series resonance at 1/(2 pi sqrt(L_pin C_comp)), each within 5%} -body {
    progress "AC run of pin o4 three-stated, 1001 points"
    lassign [handValues] capacitance resonance
    lassign [acRun ac [readFile [file join $folder pin_o4.sp]]] measured frequency
    progress [format "capacitance %.4f pF against %.4f pF, resonance %.4f GHz against %.4f GHz" \
        [expr {$measured * 1e12}] [expr {$capacitance * 1e12}] [expr {$frequency * 1e-9}] [expr {$resonance * 1e-9}]]
    list [within $measured $capacitance 0.05] [within $frequency $resonance 0.05]
} -result {1 1}

test dr20-variants {C_pin doubled, L_pin doubled and C_pin on the die side each move one figure outside its 5%} -body {
    lassign [handValues] capacitance resonance
    set text [readFile [file join $folder pin_o4.sp]]
    regexp -line {^Cpin pin 0 (\S+)$} $text -> cpin
    regexp -line {^Lpin series pin (\S+)$} $text -> lpin
    set checks {}
    foreach {name map} [list \
        double_cpin [list "Cpin pin 0 $cpin" "Cpin pin 0 [expr {2 * $cpin}]"] \
        double_lpin [list "Lpin series pin $lpin" "Lpin series pin [expr {2 * $lpin}]"] \
        die_cpin [list "Cpin pin 0 $cpin" "Cpin die 0 $cpin"]] {
        set edited [string map $map $text]
        if {$edited eq $text} {
            error "the variant $name changed nothing in the model"
        }
        progress "AC run of the variant $name"
        lassign [acRun $name $edited] measured frequency
        progress [format "  %s: capacitance %.4f pF (%+.1f%%), resonance %.4f GHz (%+.1f%%)" $name [expr {$measured * 1e12}] \
            [expr {($measured / $capacitance - 1) * 100}] [expr {$frequency * 1e-9}] [expr {($frequency / $resonance - 1) * 100}]]
        lappend checks [list $name [within $measured $capacitance 0.05] [within $frequency $resonance 0.05]]
    }
    set checks
} -result {{double_cpin 0 1} {double_lpin 1 0} {die_cpin 1 0}}

cleanupTests
