# Behavioural model and its reader
source [file join [file dirname [info script]] common.tcl]
package require sovita::behave

set folder [scratch behave]
set cases [file join $::home tests cases behave]
set distinct [file join $cases distinct.ibs]
set sample [file join $::home models sg13g2_io_triout16ma.ibs]
set samplePad sg13g2_IOPadTriOut16mA

proc sovita {args} {
    set code [catch {exec tclsh [file join $::home bin sovita] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# Linear driver tables of a hand calculation: pulldown 100 ohm, pullup 80 ohm, no clamps
proc linearTables {} {
    set volts {-4.0 0.0 8.0}
    return [dict create vddio 3.3 ccomp 1e-12 \
        pulldown [list $volts [lmap volt $volts {expr {$volt / 100.0}}]] \
        pullup [list $volts [lmap volt $volts {expr {-$volt / 80.0}}]] \
        gnd [list $volts {0 0 0}] power [list $volts {0 0 0}]]
}

# Pad voltage into one fixture for given K_u, K_d and slope, from the fixture's equation
# (Vf - V)/R = -K_u (3.3 - V)/80 + K_d V/100 + C dV/dt
proc padVoltage {ku kd fixture slope} {
    return [expr {($fixture / 50.0 + $ku * 3.3 / 80.0 - 1e-12 * $slope) / (1 / 50.0 + $ku / 80.0 + $kd / 100.0)}]
}

# Three-point waveform with the given voltage and slope at 1 ns
proc ramp {fixture volt slope} {
    set times {0.0 1e-9 2e-9}
    return [dict create resistance 50.0 fixture $fixture times $times \
        volts [lmap time $times {expr {$volt + $slope * ($time - 1e-9)}}]]
}

# Worst difference of a played model from a table, in % of the table's swing
proc difference {raw wave offset} {
    set times [lmap time [::sovita::spice::vector $raw time] {expr {$time - $offset}}]
    set volts [::sovita::spice::vector $raw v(pad)]
    set table [dict get $wave volts]
    set swing [expr {abs([lindex $table end] - [lindex $table 0])}]
    set worst 0.0
    foreach time [dict get $wave times] volt $table {
        set played [::sovita::extract::interpolate $times $volts $time]
        set worst [expr {max($worst, abs($played - $volt) / $swing * 100)}]
    }
    return $worst
}

# Play one model into one load and return its raw vectors
proc play {model vertices pad column edge load vddio name} {
    set run [file join $::folder $name]
    file mkdir $run
    writeFile [file join $run deck.sp] [::sovita::behave::deck $model $vertices $pad $column $edge $load $vddio]
    set here [pwd]
    cd $run
    try {
        set code [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp >& ngspice.out} message]
    } finally {
        cd $here
    }
    set log [readFile [file join $run ngspice.out]]
    set errors [::sovita::spice::logErrors $log]
    if {$code || $errors ne ""} {
        error "ngspice failed on $name: [lindex [concat $errors [list $message]] 0]"
    }
    return [::sovita::spice::readRaw [file join $run playback.raw]]
}

# Model of every column of a file, written into the scratch folder
proc writeModels {ibis pad name} {
    set models [::sovita::ibis::read $ibis]
    set written [dict create]
    foreach column {typ min max} {
        set model [::sovita::behave::subckt $models $pad $column $ibis]
        set path [writeFile [file join $::folder $name-$column.sp] [dict get $model text]]
        dict set written $column [list $path [dict get $model vertices] [::sovita::ibis::column $models $pad $column]]
    }
    return $written
}

# Worst self-playback error over columns, edges and fixtures, and the points of the longest run
proc selfPlayback {written pad name {exchange 0}} {
    set worst 0.0
    set longest 0
    dict for {column entry} $written {
        lassign $entry path vertices tables
        foreach edge {rise fall} {
            set tableEdge [expr {$exchange ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
            foreach wave [dict get $tables $tableEdge] {
                set load [expr {[dict get $wave fixture] == 0 ? "gnd" : "vddio"}]
                set raw [play $path $vertices $pad $column $edge $load [dict get $tables vddio] $name-$column-$edge-$load]
                set worst [expr {max($worst, [difference $raw $wave [::sovita::plan::stimulusCross]])}]
                set longest [expr {max($longest, [dict get $raw _points])}]
            }
        }
    }
    return [list $worst $longest]
}

# Reader

test read-scales {numbers take the IBIS scale letters and units} -body {
    lmap text {1.5m 2M 3pF -4.2e-3 .5n NA 7} {::sovita::ibis::value $text here}
} -result {0.0015 2000000.0 3e-12 -0.0042 5e-10 NA 7.0}

test read-scales-bad {a word that is no number fails and names its place} -body {
    ::sovita::ibis::value 1.2.3 {x.ibs line 9}
} -returnCodes error -result {x.ibs line 9: entry '1.2.3' is not a number (a decimal with an exponent or an IBIS scale letter)}

test read-entries-good {plain, exponent and scale-letter entries are read to their values} -body {
    lmap text {1.5m 2.0e-3 -4.66163E-03 3 -40.0mA} {::sovita::ibis::value $text here}
} -result {0.0015 0.002 -0.00466163 3.0 -0.04}

test read-entries-bad {a cut exponent, a second point, a letter after an exponent, a doubled sign, an empty entry and a lone scale letter are refused in a file with its name, line and entry} -body {
    set said {}
    foreach bad {-8.17e 1.2.3 1e-3x --1 m 1e-3m} {
        set text [string map [list "   -0.80   -8.17m       -6.23m" "   -0.80   $bad       -6.23m"] [readFile $distinct]]
        catch {::sovita::ibis::read [writeFile [file join $folder entry.ibs] $text]} message
        lappend said [string map [list $folder {}] $message]
    }
    set text [string map {"V_fixture = 0.0" "V_fixture ="} [readFile $distinct]]
    catch {::sovita::ibis::read [writeFile [file join $folder entry.ibs] $text]} message
    lappend said [string map [list $folder {}] $message]
    join $said \n
} -result {/entry.ibs line 27: entry '-8.17e' is not a number (a decimal with an exponent or an IBIS scale letter)
/entry.ibs line 27: entry '1.2.3' is not a number (a decimal with an exponent or an IBIS scale letter)
/entry.ibs line 27: entry '1e-3x' is not a number (a decimal with an exponent or an IBIS scale letter)
/entry.ibs line 27: entry '--1' is not a number (a decimal with an exponent or an IBIS scale letter)
/entry.ibs line 27: entry 'm' is not a number (a decimal with an exponent or an IBIS scale letter)
/entry.ibs line 27: entry '1e-3m' is not a number (a decimal with an exponent or an IBIS scale letter)
/entry.ibs line 62: entry '' is not a number (a decimal with an exponent or an IBIS scale letter)}

test read-entry-spice {sovita spice refuses a file whose entry lost its exponent, and writes nothing} -body {
    set text [string map {"   -0.80   -8.17m       -6.23m" "   -0.80   -8.17e       -6.23m"} [readFile $distinct]]
    set cut [writeFile [file join $folder exponent.ibs] $text]
    set out [file join $folder exponent.sp]
    file delete $out
    list {*}[sovita spice -ibis $cut -pad distinct_driver -out $out] [file exists $out]
} -match glob -result {1 {sovita: */exponent.ibs line 27: entry '-8.17e' is not a number *} 0}

test read-columns {each column takes its own values and fixture voltage} -body {
    set models [::sovita::ibis::read $distinct]
    lmap column {typ min max} {
        set tables [::sovita::ibis::column $models distinct_driver $column]
        list [dict get $tables vddio] [format %.3g [dict get $tables ccomp]] \
            [format %.4g [lindex [dict get $tables pulldown] 1 end]] \
            [dict get [lindex [dict get $tables rise] 1] fixture] [lindex [dict get [lindex [dict get $tables fall] 0] volts] end]
    }
} -result {{3.3 1.2e-12 0.0179 3.3 0.043} {3.0 1.1e-12 0.0128 3.0 0.036} {3.6 1.3e-12 0.0226 3.6 0.052}}

test read-garbled {an unparsed table line fails with its line number} -body {
    set text [string map {"   -0.80   -8.17m       -6.23m       -9.91m" "   -0.80   -8.17m  -6.23m"} [readFile $distinct]]
    ::sovita::ibis::read [writeFile [file join $folder garbled.ibs] $text]
} -returnCodes error -match glob -result {*garbled.ibs line 27: unparsed table line '-0.80   -8.17m  -6.23m'}

test read-na {a column that holds NA fails when it is asked for, and the others are read} -body {
    set text [string map {"    1.90    13.7m        9.83m        17.1m" "    1.90    13.7m        NA           17.1m"} [readFile $distinct]]
    set models [::sovita::ibis::read [writeFile [file join $folder na.ibs] $text]]
    list [catch {::sovita::ibis::column $models distinct_driver min} message] $message \
        [dict get [::sovita::ibis::column $models distinct_driver max] vddio]
} -result {1 {[Model] distinct_driver [Pulldown] min at 1.9 V holds NA} 3.6}

test read-no-range {a model without [Voltage Range] fails} -body {
    set text [string map {"\[Voltage Range\]      3.3         3.0         3.6" ""} [readFile $distinct]]
    ::sovita::ibis::column [::sovita::ibis::read [writeFile [file join $folder norange.ibs] $text]] distinct_driver typ
} -returnCodes error -result {[Model] distinct_driver has no [Voltage Range]}

test read-reference {a reference voltage that the reader does not follow is refused} -body {
    set text [string map {"\[Pulldown\]" "\[Pullup Reference\] 3.3 3.0 3.6\n\[Pulldown\]"} [readFile $distinct]]
    ::sovita::ibis::read [writeFile [file join $folder reference.ibs] $text]
} -returnCodes error -match glob -result {*reference.ibs line 24: \[Model\] distinct_driver uses \[Pullup reference\], which sovita's reader does not take}

test read-missing {a file that does not exist fails} -body {
    ::sovita::ibis::read [file join $folder none.ibs]
} -returnCodes error -match glob -result {can't read the IBIS file */none.ibs}

# Solve of K_u and K_d

test solve-hand {K_u and K_d at one time point match the hand calculation within 1%} -body {
    # K_u 0.3 and K_d 0.6 with the pad rising at 0.1 V/ns give 0.41261 V into ground and 2.63109 V into VDDIO
    set ku 0.3
    set kd 0.6
    set slope 1e8
    set waves [list [ramp 0.0 [padVoltage $ku $kd 0.0 $slope] $slope] [ramp 3.3 [padVoltage $ku $kd 3.3 $slope] $slope]]
    set solved [::sovita::behave::solve [linearTables] $waves]
    list [format %.5f [padVoltage $ku $kd 0.0 $slope]] [format %.5f [padVoltage $ku $kd 3.3 $slope]] \
        [within [lindex [dict get $solved ku] 1] $ku 0.01] [within [lindex [dict get $solved kd] 1] $kd 0.01]
} -result {0.41261 2.63109 1 1}

test solve-exchanged {with the fixture voltages exchanged the solve fails the same check} -body {
    set slope 1e8
    set waves [list [ramp 3.3 [padVoltage 0.3 0.6 0.0 $slope] $slope] [ramp 0.0 [padVoltage 0.3 0.6 3.3 $slope] $slope]]
    set solved [::sovita::behave::solve [linearTables] $waves]
    list [within [lindex [dict get $solved ku] 1] 0.3 0.01] [within [lindex [dict get $solved kd] 1] 0.6 0.01]
} -result {0 0}

test solve-grid {the solve takes the rows of the longer waveform and the other's past its end, in either order} -body {
    set short [dict create times {0.0 1.5e-9 5e-9 6e-9}]
    set long [dict create times {0.0 1e-9 2e-9 3e-9 4e-9}]
    list [::sovita::behave::timeGrid [list $short $long]] [::sovita::behave::timeGrid [list $long $short]]
} -result {{0.0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9} {0.0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}}

test solve-grid-finer {a waveform of finer rows is taken first, so a slow waveform's coarse rows do not step over the other's fast edge, in either order} -body {
    set fine [dict create times {0.0 1e-9 2e-9 3e-9 4e-9 5e-9}]
    set coarse [dict create times {0.0 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9}]
    list [::sovita::behave::timeGrid [list $coarse $fine]] [::sovita::behave::timeGrid [list $fine $coarse]]
} -result {{0.0 1e-9 2e-9 3e-9 4e-9 5e-9 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9} {0.0 1e-9 2e-9 3e-9 4e-9 5e-9 10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9}}

test solve-grid-alike {steps 0.9% apart count as alike and the waveform of more rows is taken, 1.1% apart the finer one with the other's rows past its end} -body {
    set rows {}
    foreach step {1e-9 1.009e-9 1.011e-9} count {4 6 6} {
        set times {}
        for {set index 0} {$index < $count} {incr index} {
            lappend times [expr {$index * $step}]
        }
        lappend rows [dict create times $times]
    }
    lassign $rows base alike apart
    lmap pair [list [list $base $alike] [list $alike $base] [list $base $apart] [list $apart $base]] {
        llength [::sovita::behave::timeGrid $pair]
    }
} -result {6 6 7 7}

test solve-one-wave {an edge with one waveform fails} -body {
    ::sovita::behave::solve [linearTables] [list [ramp 0.0 0.4 0.0]]
} -returnCodes error -result {the edge has 1 waveforms, and the solve needs two}

test solve-same-fixture {two waveforms into the same fixture voltage fail} -body {
    ::sovita::behave::solve [linearTables] [list [ramp 0.0 0.4 0.0] [ramp 0.0 0.5 0.0]]
} -returnCodes error -result {both waveforms of the edge are taken into a fixture at 0.0 V}

test solve-singular {fixtures that leave the drivers undetermined fail} -body {
    set tables [linearTables]
    dict set tables pulldown {{-4.0 0.0 8.0} {0 0 0}}
    ::sovita::behave::solve $tables [list [ramp 0.0 0.4 0.0] [ramp 3.3 2.6 0.0]]
} -returnCodes error -result {the two fixtures give no solution for K_u and K_d at 0 s}

# Tables as ngspice reads them

test pwl-tables {each pwl() table of the subcircuit, off the grid and in its last interval} -body {
    set models [::sovita::ibis::read $distinct]
    set model [::sovita::behave::subckt $models distinct_driver typ $distinct]
    writeFile [file join $folder distinct.sp] [dict get $model text]
    set tables [::sovita::ibis::column $models distinct_driver typ]

    # Pad voltages -0.95 V (pullup in its last interval) and 4.2 V (pulldown in its last interval)
    set pads {-0.95 1.23 4.2}
    set lines [list "pwl tables" ".include [file join $folder distinct.sp]" "Viovdd iovdd 0 3.3" "Vpad pad 0 0" \
        "Xm pad iovdd 0 distinct_driver_typ rise=1 delay=0" ".control" "set num_threads=1" "set numdgt=12"]
    foreach pad $pads {
        lappend lines "alter Vpad dc=$pad" "op" \
            "print @b.xm.bpullup\[i\] @b.xm.bpulldown\[i\] @b.xm.bgnd\[i\] @b.xm.bpower\[i\] v(xm.ku) v(xm.kd)"
    }
    lappend lines ".endc" ".end"
    runDeck $folder pwl [join $lines \n]\n
    set values [regexp -all -line -inline {^(?:@b\S+|v\(\S+\))\s*=\s*(\S+)$} [readFile [file join $folder pwl.out]]]
    set values [lmap {match value} $values {set value}]
    if {[llength $values] != 18} {
        error "ngspice printed [llength $values] of the 18 values"
    }

    set checks {}
    foreach pad $pads {
        lassign [lrange $values 0 5] pullup pulldown gnd power ku kd
        set values [lrange $values 6 end]
        set mirror [expr {3.3 - $pad}]
        lappend checks \
            [within $pullup [expr {$ku * [::sovita::behave::current [dict get $tables pullup] $mirror]}] 1e-6] \
            [within $pulldown [expr {$kd * [::sovita::behave::current [dict get $tables pulldown] $pad]}] 1e-6] \
            [within $gnd [::sovita::behave::current [dict get $tables gnd] $pad] 1e-6] \
            [within $power [::sovita::behave::current [dict get $tables power] $mirror] 1e-6]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test pwl-coefficients {each K source, off the grid, in its last interval and before the edge} -body {
    set models [::sovita::ibis::read $distinct]
    set model [::sovita::behave::subckt $models distinct_driver typ $distinct]
    writeFile [file join $folder distinct.sp] [dict get $model text]
    set lines [list "pwl coefficients" ".include [file join $folder distinct.sp]" "Viovdd iovdd 0 3.3" "Rload pad 0 50" \
        "Xrise pad iovdd 0 distinct_driver_typ rise=1 delay=0.3n" "Xfall padf iovdd 0 distinct_driver_typ rise=0 delay=0.3n" \
        "Rloadf padf 0 50" ".control" "set num_threads=1" "tran 1p 2n"]

    # Times after the edge: 0.37 ns off the grid, 0.93 ns in the last interval of both grids
    set checks {}
    set expected {}
    foreach {name node edge key} {ur xrise.ku rise ku dr xrise.kd rise kd uf xfall.ku fall ku df xfall.kd fall kd} {
        set table [dict get $model coefficients $edge]
        foreach after {-0.2e-9 0.37e-9 0.93e-9} {
            set time [expr {0.3e-9 + $after}]
            set label ${name}[expr {round($after * 1e11)}]
            lappend lines "meas tran $label find v($node) at=$time"
            lappend expected $label [::sovita::extract::interpolate [dict get $table times] [dict get $table $key] [expr {max($after, 0.0)}]]
        }
    }
    lappend lines ".endc" ".end"
    runDeck $folder coefficients [join $lines \n]\n
    set text [readFile [file join $folder coefficients.out]]
    foreach {label value} $expected {
        if {![regexp -line "^$label\\s*=\\s*(\\S+)" $text -> measured]} {
            error "no measure $label in the ngspice output"
        }
        lappend checks [expr {abs($measured - $value) <= 1e-6}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# Played back into its own fixtures

test playback-fixtures {the sample model played into its own fixtures follows the V-t tables within 1% of the swing} -body {
    progress "playing the sample model into its fixtures, 12 runs"
    lassign [selfPlayback [writeModels $sample $samplePad sample] $samplePad sample] worst longest
    list [expr {$worst < 1.0}] [expr {$worst > 0.0}]
} -result {1 1}

test playback-exchanged {a model with its rising and falling tables exchanged misses its fixtures by far more than 1%} -body {
    progress "playing a model with the edges exchanged, 12 runs"
    set text [string map {{[Rising Waveform]} {[Falling Waveform]} {[Falling Waveform]} {[Rising Waveform]}} [readFile $sample]]
    set swapped [writeFile [file join $folder swapped.ibs] $text]
    lassign [selfPlayback [writeModels $swapped $samplePad swapped] $samplePad swapped 1] worst longest
    expr {$worst > 50.0}
} -result 1

# Waveforms of 1000 rows each, on time grids that differ, so the union doubles the vertices
proc longTables {} {
    set text [readFile $::sample]
    set models [::sovita::ibis::read $::sample]
    set output {}
    set lines [split $text \n]
    set index 0
    set waveIndex 0
    set waves {}
    foreach edge {rise fall} {
        foreach column {typ min max} {
            set tables [::sovita::ibis::column $models $::samplePad $column]
            dict set waves $column $edge [dict get $tables $edge]
        }
    }
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {[regexp {^\[(Rising|Falling) Waveform\]} $line -> kind]} {
            set edge [expr {$kind eq "Rising" ? "rise" : "fall"}]
            set order [expr {$waveIndex % 2}]
            incr waveIndex
            lappend output $line
            incr index
            while {![string match |* [lindex $lines $index]]} {
                lappend output [lindex $lines $index]
                incr index
            }
            lappend output [lindex $lines $index]
            incr index
            while {[regexp {^[0-9]} [lindex $lines $index]]} {
                incr index
            }
            set end 5e-9
            set step [expr {$end / (999 + 0.37 * $order)}]
            for {set row 0} {$row < 1000} {incr row} {
                set time [expr {$row * $step}]
                set entry [format %.6e $time]
                foreach column {typ min max} {
                    set wave [lindex [dict get $waves $column $edge] $order]
                    append entry "  " [format %.6e [::sovita::extract::interpolate [dict get $wave times] [dict get $wave volts] $time]]
                }
                lappend output $entry
            }
            continue
        }
        lappend output $line
        incr index
    }
    return [writeFile [file join $::folder long.ibs] [join $output \n]]
}

test playback-count-limit {two 1000-row tables of an edge play back within the count limit of vertices plus the transistor budget} -body {
    progress "playing a model of 1000-row tables, 12 runs"
    set long [longTables]
    set written [writeModels $long $samplePad long]
    set vertices [lindex [dict get $written typ] 1]
    lassign [selfPlayback $written $samplePad long] worst longest
    list $vertices [expr {$worst < 1.0}] [expr {$longest > 3000}] [::sovita::behave::rounds $vertices]
} -result {4000 1 1 14}

test playback-transistor-budget {the same run held to the transistor runs' budget alone spends it} -body {
    set written [writeModels [file join $folder long.ibs] $samplePad long]
    lassign [dict get $written typ] path vertices tables
    play $path 0 $samplePad typ rise gnd [dict get $tables vddio] budget
} -returnCodes error -match glob -result {ngspice failed on budget: sovita: step budget of 6 x 500 points spent at *}

test write-all {a pad whose model can't be made is returned with its reason, and the others are written} -body {
    set text [readFile $distinct]
    set at [string first {[Model]} $text]
    set model [string range $text $at [expr {[string first {[End]} $text] - 1}]]
    set cut [string map {distinct_driver cut_driver} $model]
    set cut [string replace $cut [string first {[Falling Waveform]} $cut] [expr {[string first {[Falling Waveform]} $cut] + 17}] {[Ramp]}]
    set both [writeFile [file join $folder both.ibs] [string map [list {[End]} "$cut\n\[End\]"] $text]]
    set out [file join $folder all]
    file delete -force $out
    lassign [::sovita::behave::writeAll $both {distinct_driver cut_driver} {typ max} $out] written failed
    list $written [dict keys $failed] [string match {*has 1 \[Falling Waveform\] tables*} [dict get $failed cut_driver]] \
        [lsort [lmap path [glob -directory $out *] {file tail $path}]]
} -result {distinct_driver cut_driver 1 {distinct_driver_max.sp distinct_driver_typ.sp}}

# sovita spice

test spice-command {sovita spice writes the chosen pad and column} -body {
    set out [file join $folder command.sp]
    file delete $out
    list [sovita spice -ibis $sample -pad $samplePad -column min -out $out] \
        [regexp -line {^\.subckt sg13g2_IOPadTriOut16mA_min pad iovdd iovss params: rise=1 delay=0 drive=1$} [readFile $out]]
} -match glob -result {{0 {sovita: wrote */command.sp, subcircuit sg13g2_IOPadTriOut16mA_min (pad iovdd iovss), 1624 PWL vertices}} 1}

test spice-missing-waveform {a file with a rising waveform missing gives a clear error and no subcircuit} -body {
    set text [readFile $distinct]
    set at [string first {[Rising Waveform]} $text]
    set next [string first {[Rising Waveform]} $text [expr {$at + 1}]]
    set cut [writeFile [file join $folder cut.ibs] [string replace $text $at [expr {$next - 1}]]]
    set out [file join $folder cut.sp]
    file delete $out
    list [sovita spice -ibis $cut -pad distinct_driver -out $out] [file exists $out]
} -result {{1 {sovita: [Model] distinct_driver has 1 [Rising Waveform] tables, and the model needs two, one into a fixture at ground and one into a fixture at VDDIO}} 0}

test spice-unknown-model {an unknown model name gives a clear error and no subcircuit} -body {
    set out [file join $folder unknown.sp]
    file delete $out
    list [sovita spice -ibis $distinct -pad nopad -out $out] [file exists $out]
} -result {{1 {sovita: no [Model] nopad in the file; it holds distinct_driver}} 0}

test spice-option-bad {an unknown option is named with the known ones} -body {
    sovita spice -pad distinct_driver -edge rise
} -result {1 {sovita: unknown option -edge (known: -column, -ibis, -out, -pad, -pin)}}

test spice-column-bad {an unknown column is refused} -body {
    sovita spice -ibis $distinct -pad distinct_driver -column fast
} -result {1 {sovita: unknown column 'fast' (one of typ min max)}}

test spice-input-model {a model without a driver is refused} -body {
    set text [string map {"Model_type           3-state" "Model_type           Input"} [readFile $distinct]]
    set input [writeFile [file join $folder input.ibs] $text]
    sovita spice -ibis $input -pad distinct_driver -out [file join $folder input.sp]
} -result {1 {sovita: [Model] distinct_driver is of Model_type Input, which has no driver to model}}

# Package pins

# distinct.ibs with a [Pin] list that gives each pin's package, as sovita ibis -pins writes it
proc withPins {} {
    set old "\[Pin\]  signal_name  model_name\n1      out          distinct_driver"
    set new [join {
        {[Pin]  signal_name  model_name  R_pin  L_pin  C_pin}
        {1     out   distinct_driver 1.000e+00 2.500e-09 6.000e-13}
        {2     out2  distinct_driver 5.000e-02 2.000e-09 4.000e-13}
        {vio   vddio POWER           5.500e-02 2.100e-09 5.000e-13}
        {gio   vssio GND             5.500e-02 2.100e-09 5.000e-13}
        {nc1   spare NC              NA        NA        NA}
    } \n]
    set text [readFile $::distinct]
    if {[string first $old $text] < 0} {
        error "distinct.ibs has no \[Pin\] list of the form that withPins replaces"
    }
    return [writeFile [file join $::folder pins.ibs] [string map [list $old $new] $text]]
}

test pins-reader {the [Pin] rows of a file are read with their values, and a file without them gives none} -body {
    list [lmap row [::sovita::ibis::pins [withPins]] {
        list [dict get $row pin] [dict get $row model] [dict get $row resistance] [dict get $row capacitance]}] \
        [::sovita::ibis::pins $distinct]
} -result {{{1 distinct_driver 1.0 6e-13} {2 distinct_driver 0.05 4e-13} {vio POWER 0.055 5e-13} {gio GND 0.055 5e-13} {nc1 NC NA NA}} {{pin 1 signal out model distinct_driver line 14}}}

test pins-reader-garbled {a [Pin] row with a missing entry or a garbled value fails with its line} -body {
    set text [readFile [withPins]]
    set said {}
    foreach {from to} {"1.000e+00 2.500e-09 6.000e-13" "1.000e+00 2.500e-09" "2.500e-09 6.000e-13" "2.5e-0x 6.000e-13"} {
        set path [writeFile [file join $folder pins-bad.ibs] [string map [list $from $to] $text]]
        catch {::sovita::ibis::pins $path} message
        lappend said [string map [list $folder/ {}] $message]
    }
    join $said \n
} -result {pins-bad.ibs line 14: [Pin] row '1     out   distinct_driver 1.000e+00 2.500e-09' has 5 entries, where the header gives 6
pins-bad.ibs line 14: entry '2.5e-0x' is not a number (a decimal with an exponent or an IBIS scale letter)}

test spice-pin-command {sovita spice -pin writes the pad's model inside the pin's subcircuit with the package between die and pin} -body {
    set out [file join $folder pin1.sp]
    file delete $out
    set said [sovita spice -ibis [withPins] -pin 1 -column min -out $out]
    set text [readFile $out]
    list $said [regexp -all -line {^\.subckt .*$} $text] [regexp -inline -all -line {^(?:\.subckt|\.ends|Xdie|Rpin|Lpin|Cpin) .*$} $text]
} -match glob -result {{0 {sovita: wrote */pin1.sp, subcircuit pin_1_min (pin iovdd iovss), * PWL vertices}} 2 {{.subckt pin_1_min pin iovdd iovss params: rise=1 delay=0 drive=1} {.subckt distinct_driver_min pad iovdd iovss params: rise=1 delay=0 drive=1} {.ends distinct_driver_min} {Xdie die iovdd iovss distinct_driver_min rise={rise} delay={delay} drive={drive}} {Rpin die series 1.000000e+00} {Lpin series pin 2.500000e-09} {Cpin pin 0 6.000000e-13} {.ends pin_1_min}}}

test spice-pin-refused {a pin that the file does not hold, a supply or NC pin, a file without per-pin values and -pin with -pad each stop and write nothing} -body {
    set pins [withPins]
    set out [file join $folder refused.sp]
    file delete $out
    set said {}
    foreach arguments [list [list -ibis $pins -pin 9] [list -ibis $pins -pin vio] [list -ibis $pins -pin gio] \
            [list -ibis $pins -pin nc1] [list -ibis $distinct -pin 1] [list -ibis $pins -pin 1 -pad distinct_driver]] {
        lappend said [sovita spice {*}$arguments -out $out]
    }
    lappend said [file exists $out]
    join $said \n
} -result {1 {sovita: no pin 9 in the [Pin] list of pins.ibs; it holds 1, 2, vio, gio, nc1}
1 {sovita: pin vio of pins.ibs is a POWER pin, which has no model to write}
1 {sovita: pin gio of pins.ibs is a GND pin, which has no model to write}
1 {sovita: pin nc1 of pins.ibs is a NC pin, which has no model to write}
1 {sovita: distinct.ibs gives no R_pin, L_pin and C_pin in its [Pin] list, so pin 1 has no package to add; write the file with sovita ibis -pins}
1 {sovita: give -pad or -pin, not both}
0}

test drive-zero {drive=0 holds K_u and K_d at zero, so only the clamps drive the pad, and two pins of one pad share a deck} -body {
    set pins [withPins]
    foreach pin {1 2} {
        writeFile [file join $folder pin$pin-typ.sp] [dict get [::sovita::behave::pinSubckt [::sovita::ibis::read $pins] \
            [lindex [::sovita::ibis::pins $pins] [expr {$pin - 1}]] typ $pins] text]
    }
    set lines [list "drive zero" ".include [file join $folder pin1-typ.sp]" ".include [file join $folder pin2-typ.sp]" \
        "Viovdd iovdd 0 3.3" "Vone one 0 1.23" "Vtwo two 0 1.23" "X1 one iovdd 0 pin_1_typ rise=0 drive=0" \
        "X2 two iovdd 0 pin_2_typ rise=0" ".control" "set num_threads=1" "set numdgt=12" "op" \
        "print v(x1.xdie.ku) v(x1.xdie.kd) v(x2.xdie.ku) @b.x1.b.xdie.bpullup\[i\] @b.x1.b.xdie.bgnd\[i\] @b.x2.b.xdie.bpullup\[i\]" \
        ".endc" ".end"]
    runDeck $folder drive [join $lines \n]\n
    set output [readFile [file join $folder drive.out]]
    set values [lmap {match value} [regexp -all -line -inline {^(?:@b\S+|v\(\S+\))\s*=\s*(\S+)$} $output] {set value}]
    if {[llength $values] != 6 || [::sovita::spice::logErrors $output] ne ""} {
        error "ngspice printed [llength $values] of the 6 values: [lindex [::sovita::spice::logErrors $output] 0]"
    }
    lassign $values ku kd kuDriven pullup gnd pullupDriven
    list [expr {$ku == 0}] [expr {$kd == 0}] [expr {$kuDriven > 0.5}] [expr {$pullup == 0}] [expr {$gnd != 0}] \
        [expr {abs($pullupDriven) > 1e-4}]
} -result {1 1 1 1 1 1}

cleanupTests
