# Behavioural model of a written pad

package require Tcl 8.6
package require sovita::spice
package require sovita::plan
package require sovita::extract
package require sovita::ibis

namespace eval ::sovita::behave {
    variable drivers {Output 3-state I/O}

    # A solve is singular when the determinant is this small a share of its terms
    variable singular 1e-9
}

# Time grid of an edge: the rows of its finer waveform, then the other's rows past its end.
# A union of two grids that nearly coincide puts PWL vertices a fraction of a picosecond
# apart, and ngspice then cuts its step to a tenth of that gap after each of them. The
# coarser rows of a long, slowly settling waveform would step over the other's fast edge
# (0.16 ns rows against a fall of 0.3 ns on sky130_fd_io), so a waveform more than 1%
# finer is taken first, and of two alike the one with more rows.
proc ::sovita::behave::timeGrid {waves} {
    set chosen {}
    set chosenStep 0.0
    foreach wave $waves {
        set times [dict get $wave times]
        set step [expr {([lindex $times end] - [lindex $times 0]) / double(max([llength $times] - 1, 1))}]
        if {$chosen eq ""} {
            set finer 1
        } elseif {abs($step - $chosenStep) > 0.01 * $chosenStep} {
            set finer [expr {$step < $chosenStep}]
        } else {
            set finer [expr {[llength $times] > [llength $chosen]}]
        }
        if {$finer} {
            set chosen $times
            set chosenStep $step
        }
    }
    set times $chosen
    foreach wave $waves {
        foreach time [dict get $wave times] {
            if {$time > [lindex $times end]} {
                lappend times $time
            }
        }
    }
    return [lsort -real $times]
}

# Slope of a sampled curve at each of its points
proc ::sovita::behave::slopes {times volts} {
    set count [llength $times]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {max($index - 1, 0)}]
        set right [expr {min($index + 1, $count - 1)}]
        lappend result [expr {([lindex $volts $right] - [lindex $volts $left]) \
            / double([lindex $times $right] - [lindex $times $left])}]
    }
    return $result
}

proc ::sovita::behave::current {table volt} {
    lassign $table volts currents
    return [::sovita::extract::interpolate $volts $currents $volt]
}

# K_u and K_d of one edge from its two fixture waveforms
proc ::sovita::behave::solve {tables waves} {
    variable singular
    if {[llength $waves] != 2} {
        error "the edge has [llength $waves] waveforms, and the solve needs two"
    }
    lassign $waves first second
    if {[dict get $first fixture] == [dict get $second fixture]} {
        error "both waveforms of the edge are taken into a fixture at [dict get $first fixture] V"
    }
    set vddio [dict get $tables vddio]
    set ccomp [dict get $tables ccomp]
    set times [timeGrid $waves]

    # Pad voltage and slope of each fixture on the shared grid
    set rows {}
    foreach wave $waves {
        set volts [lmap time $times {
            ::sovita::extract::interpolate [dict get $wave times] [dict get $wave volts] $time
        }]
        lappend rows [list $volts [slopes $times $volts] [dict get $wave resistance] [dict get $wave fixture]]
    }

    # Solve the fixture currents for the two coefficients
    set ku {}
    set kd {}
    set index 0
    foreach time $times {
        set matrix {}
        set right {}
        foreach row $rows {
            lassign $row volts slopes resistance fixture
            set volt [lindex $volts $index]
            set pullup [current [dict get $tables pullup] [expr {$vddio - $volt}]]
            set pulldown [current [dict get $tables pulldown] $volt]
            set clamps [expr {[current [dict get $tables gnd] $volt] + [current [dict get $tables power] [expr {$vddio - $volt}]]}]
            lappend matrix [list $pullup $pulldown]
            lappend right [expr {($fixture - $volt) / $resistance - $clamps - $ccomp * [lindex $slopes $index]}]
        }
        lassign $matrix rowOne rowTwo
        lassign $rowOne a b
        lassign $rowTwo c d
        lassign $right e f
        set determinant [expr {$a * $d - $b * $c}]
        set size [expr {abs($a * $d) + abs($b * $c)}]
        if {$size == 0 || abs($determinant) <= $singular * $size} {
            error "the two fixtures give no solution for K_u and K_d at [format %.4g $time] s"
        }
        lappend ku [expr {($e * $d - $b * $f) / $determinant}]
        lappend kd [expr {($a * $f - $e * $c) / $determinant}]
        incr index
    }
    return [dict create times $times ku $ku kd $kd]
}

# Pairs of a PWL, four to a continuation line
proc ::sovita::behave::pairs {xs ys xFormat separator} {
    set items {}
    foreach x $xs y $ys {
        lappend items "[format $xFormat $x]$separator[format %.6e $y]"
    }
    set lines {}
    for {set index 0} {$index < [llength $items]} {incr index 4} {
        lappend lines "+ [join [lrange $items $index [expr {$index + 3}]] $separator]"
    }
    return $lines
}

# B-source of a table, current into the pad
proc ::sovita::behave::tableSource {name from to control scale table} {
    lassign $table volts currents
    set body [pairs $volts $currents %.10g ", "]

    # Separate the pairs by commas across lines, as the pwl() function of a B-source takes them
    set lines [list "$name $from $to i=${scale}pwl($control,"]
    foreach line [lrange $body 0 end-1] {
        lappend lines "$line,"
    }
    lappend lines "[lindex $body end])"
    return $lines
}

proc ::sovita::behave::coefficient {name table key} {
    set lines [list "V$name $name 0 pwl("]
    lappend lines {*}[pairs [dict get $table times] [dict get $table $key] %.10g " "]
    lappend lines "+ ) td=\{delay\}"
    return $lines
}

# Subcircuit name of a pad and column
proc ::sovita::behave::name {pad column} {
    return ${pad}_$column
}

# Subcircuit files that writeAll writes for pads and columns
proc ::sovita::behave::files {pads columns} {
    return [concat {*}[lmap pad $pads {lmap column $columns {string cat [name $pad $column] .sp}}]]
}

# ngspice subcircuit of one pad and column of a read IBIS file
proc ::sovita::behave::subckt {models pad column source} {
    variable drivers
    set tables [::sovita::ibis::column $models $pad $column]
    if {[dict get $tables type] ni $drivers} {
        error "\[Model\] $pad is of Model_type [dict get $tables type], which has no driver to model"
    }
    foreach {edge label} {rise {[Rising Waveform]} fall {[Falling Waveform]}} {
        set waves [dict get $tables $edge]
        if {[llength $waves] != 2} {
            error "\[Model\] $pad has [llength $waves] $label tables, and the model needs two,\
                one into a fixture at ground and one into a fixture at VDDIO"
        }
        try {
            dict set coefficients $edge [solve $tables $waves]
        } on error {message} {
            error "\[Model\] $pad $column $label: $message"
        }
    }

    set vertices 0
    foreach edge {rise fall} {
        incr vertices [expr {2 * [llength [dict get $coefficients $edge times]]}]
    }
    set lines [list \
        "* Behavioural model of $pad at $column, written by sovita spice from" \
        "* [file tail $source]; do not edit." \
        "* VDDIO [dict get $tables vddio] V, C_comp [format %.5e [dict get $tables ccomp]] F." \
        "* rise=1 plays the rising edge and rise=0 the falling edge. delay is the instant" \
        "* at which c2p crosses VDD/2, time zero of the V-t tables. The edge is chosen" \
        "* with .if, so ngspice stops only at the PWL vertices of the edge played." \
        "* drive=0 holds K_u and K_d at zero, so that only the clamps and C_comp remain." \
        "* The model holds $vertices PWL vertices in all." \
        ".subckt [name $pad $column] pad iovdd iovss params: rise=1 delay=0 drive=1" \
        "" \
        "* switching coefficients" \
        ".if (drive < 0.5)" \
        "Vku ku 0 0" \
        "Vkd kd 0 0"]
    foreach edge {rise fall} keyword {".elseif (rise > 0.5)" .else} {
        set table [dict get $coefficients $edge]
        lappend lines $keyword {*}[coefficient ku $table ku] {*}[coefficient kd $table kd]
    }
    lappend lines \
        .endif \
        "" \
        "* driver and clamps, current into the pad" \
        {*}[tableSource Bpullup pad iovdd v(iovdd,pad) v(ku)* [dict get $tables pullup]] \
        {*}[tableSource Bpulldown pad iovss v(pad,iovss) v(kd)* [dict get $tables pulldown]] \
        {*}[tableSource Bgnd pad iovss v(pad,iovss) "" [dict get $tables gnd]] \
        {*}[tableSource Bpower pad iovdd v(iovdd,pad) "" [dict get $tables power]] \
        "Ccomp pad iovss [format %.6e [dict get $tables ccomp]]" \
        ".ends [name $pad $column]"
    return [dict create text "[join $lines \n]\n" vertices $vertices coefficients $coefficients]
}

# Transient count limit of a run of a model, in rounds of the stall check
proc ::sovita::behave::rounds {vertices {pad {}}} {
    set chunk $::sovita::plan::stallChunk
    set budget [expr {$vertices + [::sovita::plan::runRounds $pad] * $chunk}]
    return [expr {($budget + $chunk - 1) / $chunk}]
}

# Deck that plays a model into one load
proc ::sovita::behave::deck {model vertices pad column edge load vddio} {
    set loads [dict create \
        gnd "Rload pad 0 50" \
        vddio "Rload pad iovdd 50" \
        10p "Cload pad 0 10p"]
    if {![dict exists $loads $load]} {
        error "unknown load '$load' (one of [join [dict keys $loads] {, }])"
    }
    if {$edge ni {rise fall}} {
        error "unknown edge '$edge' (rise or fall)"
    }
    set fields [dict create \
        title "$pad $column: behavioural model, [expr {$edge eq "rise" ? "rising" : "falling"}] edge into $load" \
        model [file normalize $model] \
        instance "Xmodel pad iovdd 0 [name $pad $column] rise=[expr {$edge eq "rise"}] delay=[format %g [::sovita::plan::stimulusCross]]" \
        vddio $vddio \
        load [dict get $loads $load] \
        tstep [format %g $::sovita::plan::timeStep] \
        tmax [format %g $::sovita::plan::timeMax] \
        tstop [format %g [::sovita::plan::runEnd $pad]] \
        optran [::sovita::spice::optran 0] \
        chunk $::sovita::plan::stallChunk \
        rounds [rounds $vertices $pad]]
    return [::sovita::spice::fill [::sovita::spice::template playback] $fields]
}

# Subcircuit name of a package pin and column
proc ::sovita::behave::pinName {pin column} {
    return pin_${pin}_$column
}

# [Pin] row of a pin that has a model, with its own R_pin, L_pin and C_pin
proc ::sovita::behave::pinRow {path pin} {
    set rows [::sovita::ibis::pins $path]
    set names [lmap row $rows {dict get $row pin}]
    set at [lsearch -exact $names $pin]
    if {$at < 0} {
        error "no pin $pin in the \[Pin\] list of [file tail $path]; it holds [join $names {, }]"
    }
    set row [lindex $rows $at]
    set model [dict get $row model]
    if {$model in {POWER GND NC}} {
        error "pin $pin of [file tail $path] is a $model pin, which has no model to write"
    }
    if {![dict exists $row resistance]} {
        error "[file tail $path] gives no R_pin, L_pin and C_pin in its \[Pin\] list, so pin $pin has\
            no package to add; write the file with sovita ibis -pins"
    }
    foreach key {resistance inductance capacitance} label {R_pin L_pin C_pin} {
        if {[dict get $row $key] eq "NA"} {
            error "pin $pin of [file tail $path] gives $label as NA"
        }
    }
    return $row
}

# ngspice subcircuit of a package pin: the die model of its pad with the pin's package.
# The die model is defined inside, so that the models of two pins of one pad can share
# a deck.
proc ::sovita::behave::pinSubckt {models row column source} {
    set pad [dict get $row model]
    set die [subckt $models $pad $column $source]
    set pin [dict get $row pin]
    set name [pinName $pin $column]
    lassign [lmap key {resistance inductance capacitance} {dict get $row $key}] resistance inductance capacitance
    set lines [list \
        "* Behavioural model of pin $pin ([dict get $row signal]) at $column: the model of $pad" \
        "* with the pin's package, written by sovita spice from [file tail $source];" \
        "* do not edit. R_pin [format %.4g $resistance] ohm, L_pin [format %.4g $inductance] H,\
            C_pin [format %.4g $capacitance] F." \
        "* rise, delay and drive are passed to the die model, and drive=0 three-states it." \
        ".subckt $name pin iovdd iovss params: rise=1 delay=0 drive=1" \
        "" \
        {*}[split [string trimright [dict get $die text]] \n] \
        "" \
        "Xdie die iovdd iovss [name $pad $column] rise=\{rise\} delay=\{delay\} drive=\{drive\}" \
        "" \
        "* package, as IBIS 5.1 places it in \[Package\] and \[Pin\]: R_pin and L_pin in series" \
        "* from the die pad to the pin, C_pin from the pin to ground" \
        "Rpin die series [format %.6e $resistance]" \
        "Lpin series pin [format %.6e $inductance]" \
        "Cpin pin 0 [format %.6e $capacitance]" \
        ".ends $name"]
    return [dict create text "[join $lines \n]\n" vertices [dict get $die vertices] name $name]
}

# sovita spice: one pad, or one package pin, and column of a written file as a subcircuit
proc ::sovita::behave::command {args} {
    array set options [::sovita::spice::optionValues [list -ibis build/ibis/[::sovita::kit::get name].ibs -pad {} -pin {} -column typ -out {}] $args]
    if {$options(-pad) ne "" && $options(-pin) ne ""} {
        error "give -pad or -pin, not both"
    }
    if {$options(-pad) eq "" && $options(-pin) eq ""} {
        error "-pad names no pad and -pin no pin"
    }
    if {$options(-column) ni {typ min max}} {
        error "unknown column '$options(-column)' (one of typ min max)"
    }

    # Refuse an -out that names the -ibis file, also through a link or another spelling
    set out $options(-out)
    if {$out ne "" && [::sovita::spice::sameFile $out $options(-ibis)]} {
        error "$out is the -ibis file $options(-ibis), which the subcircuit would replace; give another -out"
    }

    # Without -out the subcircuit goes to standard output, never over the flow's own models
    set models [::sovita::ibis::read $options(-ibis)]
    if {$options(-pin) ne ""} {
        set row [pinRow $options(-ibis) $options(-pin)]
        set model [pinSubckt $models $row $options(-column) $options(-ibis)]
        set ports "pin iovdd iovss"
    } else {
        set model [subckt $models $options(-pad) $options(-column) $options(-ibis)]
        dict set model name [name $options(-pad) $options(-column)]
        set ports "pad iovdd iovss"
    }
    if {$out eq ""} {
        puts -nonewline [dict get $model text]
        return ""
    }
    ::sovita::spice::writeText $out [dict get $model text]
    puts "sovita: wrote $out, subcircuit [dict get $model name] ($ports),\
        [dict get $model vertices] PWL vertices"
    return $out
}

# Subcircuits of every pad and column of a written file
proc ::sovita::behave::writeAll {ibis pads columns folder} {
    set models [::sovita::ibis::read $ibis]
    set written {}
    set failed [dict create]
    foreach pad $pads {
        try {
            set texts {}
            foreach column $columns {
                lappend texts $column [dict get [subckt $models $pad $column $ibis] text]
            }
            foreach {column text} $texts {
                ::sovita::spice::writeText [file join $folder [files $pad $column]] $text
            }
            lappend written $pad
        } on error {message} {
            dict set failed $pad $message
        }
    }
    return [list $written $failed]
}

package provide sovita::behave 0.1
