# Tests of the surrogate
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sovita::surrogate

set cases [file join $::home tests cases surrogate]
set folder [scratch surrogate]

# Synthetic corners: sparse values that follow a known polynomial in the fit's terms
proc synthetic {axis coefficients {spike {}}} {
    set coordinates [dict create tt {nmos 0.0 pmos 0.0} ss {nmos -1.0 pmos -1.0} ff {nmos 1.0 pmos 1.0} \
        sf {nmos -0.5 pmos 0.5} fs {nmos 0.5 pmos -0.5}]
    set corners [dict create]
    foreach process $::sovita::surrogate::processes {
        set reference [::sovita::surrogate::reference $process]
        set entries [list [list $reference {anchor reference}]]
        foreach corner [::sovita::surrogate::sparseCorners $process] {
            lappend entries [list $corner sparse]
        }
        foreach entry $entries {
            lassign $entry corner roles
            set sparse [dict create axis $axis low {} high {} zlow {} zhigh {}]
            foreach volt $axis {
                set values {}
                foreach kind {pd pu zg zp} {
                    set q [dict get $coordinates $process [::sovita::surrogate::device $kind]]
                    set value [::sovita::surrogate::dot $coefficients [::sovita::surrogate::terms $corner $q]]
                    if {[dict get $corner label] eq $spike} {
                        set value [expr {$value + 2e-3}]
                    }
                    dict set values $kind $value
                }
                dict lappend sparse low [expr {[dict get $values pd] + [dict get $values zg]}]
                dict lappend sparse high [expr {[dict get $values pu] + [dict get $values zp]}]
                dict lappend sparse zlow [dict get $values zg]
                dict lappend sparse zhigh [dict get $values zp]
            }
            dict set corners [dict get $corner label] [dict create corner $corner roles $roles sparse $sparse]
            if {"anchor" in $roles} {
                set zeros [lrepeat [::sovita::plan::sweepCount] 0.0]
                dict set corners [dict get $corner label] sums [dict create start -4.2 step 0.01 low $zeros high $zeros z $zeros]
            }
        }
    }
    return [list $corners $coordinates]
}

set axis {-3.6 -1.0 0.5 2.0 7.2}
set known {1e-3 -2e-3 3e-3 4e-4 -5e-4 6e-4 7e-5 -8e-5 9e-5 -4e-5 1e-4 -2e-4 3e-4}

test training-disjoint {the unseen corners of the sign-off configuration share no VDDIO, VDD or temperature with the training set (DR5)} -body {
    set text [readFile [file join $::home signoff sg13g2_io.toml]]
    regexp {include\s*=\s*"([^"]+)"} $text -> limits
    set unseen [dict filter [::sovita::plan::corners [file join $::home $limits]] script {name corner} {
        expr {$name ni {typ min max}}
    }]
    list [dict size $unseen] [::sovita::surrogate::clashes $unseen [::sovita::surrogate::trainingSet]]
} -result {5 {}}

test training-clash {a corner on a training value is named by the disjointness check} -body {
    ::sovita::surrogate::clashes {bad {process sf vddio 3.3 vdd 1.16 temp 60}} [::sovita::surrogate::trainingSet]
} -match glob -result {{bad vddio 3.3 (*)}}

test training-roles {every process has its reference anchor, twelve sparse corners and four transient corners of each half} -body {
    set set [::sovita::surrogate::trainingSet]
    set counts {}
    foreach process $::sovita::surrogate::processes {
        foreach role {reference sparse transient heldout} {
            set count 0
            dict for {name entry} $set {
                if {[dict get $entry corner process] eq $process && $role in [dict get $entry roles]} {
                    incr count
                }
            }
            lappend counts $count
        }
    }
    list [lsort -integer -unique $counts] [dict get $set min roles] [dict get $set max roles]
} -result {{1 4 12} {transient anchor} {heldout anchor}}

test coordinates-kit {the kit's corner libraries place sf at NMOS -0.5 and PMOS +0.5, fs the reverse (DR1)} -body {
    set found [::sovita::surrogate::coordinates]
    lmap process {sf fs} {list [dict get $found $process nmos] [dict get $found $process pmos]}
} -result {{-0.5 0.5} {0.5 -0.5}}

test coordinates-case {made-up libraries give the skews by the median of their parameters} -body {
    set found [::sovita::surrogate::coordinates [file join $cases skews]]
    lmap process {sf fs} {format "%.3f %.3f" [dict get $found $process nmos] [dict get $found $process pmos]}
} -result {{-0.500 0.500} {0.500 -0.500}}

test coordinates-missing-skew {a corner library without a skew fails with a clear message} -body {
    ::sovita::surrogate::coordinates [file join $cases noskew]
} -returnCodes error -result {cornerMOShv.lib has no section mos_fs, so the mos_fs corner can't be placed between ss, tt and ff}

test coordinates-inconsistent {parameters that place a skew at both extremes fail} -body {
    ::sovita::surrogate::coordinates [file join $cases mixed]
} -returnCodes error -match glob -result {the corner libraries place sf's nmos parameters inconsistently*}

test coordinates-no-library {a missing corner library fails} -body {
    ::sovita::surrogate::coordinates $folder
} -returnCodes error -match glob -result {can't read */cornerMOSlv.lib}

test fit-exact {the fit gives back the coefficients of a table set that follows its own polynomial} -body {
    lassign [synthetic $axis $known] corners coordinates
    set dc [::sovita::surrogate::fitDc $corners $axis $coordinates]
    set worst 0.0
    foreach kind {pd pu zg zp} {
        foreach index {0 1 2 3 4} {
            foreach got [dict get $dc fits $kind $index coefficients] want $known {
                set worst [expr {max($worst, abs($got - $want))}]
            }
        }
    }
    expr {$worst < 1e-12}
} -result 1

test fit-spike {a corner off the polynomial by 2 mA misses its held-out prediction by exactly that} -body {
    lassign [synthetic $axis $known ss_3p30_1p08_125] corners coordinates
    set dc [::sovita::surrogate::fitDc $corners $axis $coordinates]
    set worst [::sovita::surrogate::currentResidual $corners $dc $coordinates $axis ss_3p30_1p08_125]
    list [format %.6f [expr {abs([dict get $worst predicted] - [dict get $worst direct]) * 1e3}]] \
        [expr {[dict get $worst state] in {LOW HIGH}}]
} -result {4.000000 1}

test fit-without {the fit made without a row equals a fit of the other rows} -body {
    set rows {}
    expr {srand(7)}
    for {set index 0} {$index < 9} {incr index} {
        set terms [list [expr {rand()}] [expr {rand() - 0.5}] [expr {2 * rand()}]]
        lappend rows [list $terms [expr {rand()}]]
    }
    set quick [::sovita::surrogate::without [::sovita::surrogate::leastSquares $rows] [lindex $rows 4]]
    set direct [dict get [::sovita::surrogate::leastSquares [lreplace $rows 4 4]] coefficients]
    tcl::mathfunc::max {*}[lmap a $quick b $direct {expr {abs($a - $b) < 1e-12}}]
} -result 1

test fit-singular {a fit whose terms are not independent fails} -body {
    ::sovita::surrogate::leastSquares {{{1 2} 1} {{2 4} 2} {{3 6} 3}}
} -returnCodes error -result {the fit's terms are not independent over its 3 rows}

test fit-short {a fit with no more rows than terms fails} -body {
    ::sovita::surrogate::leastSquares {{{1 2} 1} {{2 1} 2}}
} -returnCodes error -result {a fit of 2 terms needs more than 2 rows, it has 2}

# Coefficients of one quantity on three sparse points, every entry its own
set table [dict create pd [dict create 0 {1.0 2.0} 1 {3.0 7.0} 2 {11.0 13.0}]]
set tableAxis {-1.0 0.5 2.0}

test interpolate-off-grid {a trend between sparse points and between corners is linear in both} -body {
    # 40% of the way from 0.5 V to 2.0 V, with term offsets of 0.3 and -0.7
    set got [::sovita::surrogate::trendAt $table $tableAxis pd 1.1 {0.5 -0.2} {0.2 0.5}]
    set want [expr {(3.0 + 0.4 * 8.0) * 0.3 + (7.0 + 0.4 * 6.0) * -0.7}]
    format %.12f [expr {$got - $want}]
} -result 0.000000000000

test interpolate-first-interval {a trend in the first interval uses its own two points} -body {
    set got [::sovita::surrogate::trendAt $table $tableAxis pd -0.4 {1.0 1.0} {0.0 0.0}]
    format %.9f [expr {$got - ((1.0 + 0.4 * 2.0) + (2.0 + 0.4 * 5.0))}]
} -result 0.000000000

test interpolate-last-interval {a trend in the last interval and beyond the ends} -body {
    lmap value [list [::sovita::surrogate::trendAt $table $tableAxis pd 1.85 {1.0 0.0} {0.0 0.0}] \
        [::sovita::surrogate::trendAt $table $tableAxis pd 9.0 {1.0 0.0} {0.0 0.0}] \
        [::sovita::surrogate::trendAt $table $tableAxis pd -9.0 {0.0 1.0} {0.0 0.0}]] {format %.6g $value}
} -result {10.2 11 2}

test lattice-off-grid {a sweep is read between its points and in its last interval} -body {
    lmap volt {-0.4 0.4} {format %.6g [::sovita::surrogate::onLattice -1.0 0.5 {1.0 4.0 9.0 3.0} $volt]}
} -result {5 4.2}

test lattice-outside {a voltage outside the sweep fails} -body {
    ::sovita::surrogate::onLattice -1.0 0.5 {1.0 4.0 9.0 3.0} 0.6
} -returnCodes error -result {0.6000 V lies outside the sweep from -1.00 V to 0.50 V}

proc residuals {current {wave {}}} {
    set result [dict create current {} wave {}]
    foreach {name ratio} $current {
        dict set result current $name [dict create ratio $ratio state LOW volt 1.0]
    }
    foreach {name pct} $wave {
        dict set result wave $name [dict create pct $pct wave rise.gnd]
    }
    return $result
}

test promote-half {a sparse corner just past half the S9 limit becomes an anchor, one just inside does not} -body {
    ::sovita::surrogate::promotions [residuals {a 0.5001 b 0.4999}] 0
} -result a

test promote-order {the worst corners are promoted first, in either order of the residuals} -body {
    list [::sovita::surrogate::promotions [residuals {a 0.6 b 0.9 c 0.7}] 1] \
        [::sovita::surrogate::promotions [residuals {b 0.9 c 0.7 a 0.6}] 1]
} -result {{b c} {b c}}

test promote-limit {the anchor limit stops promotion} -body {
    ::sovita::surrogate::promotions [residuals {a 0.9 b 0.8}] $::sovita::surrogate::anchorLimit
} -result {}

test promote-waves {a waveform residual does not promote a corner} -body {
    ::sovita::surrogate::promotions [residuals {} {h 40.0}] 0
} -result {}

test misses-limit {a current residual just past the S9 limit leaves the pad out, one just inside does not} -body {
    llength [::sovita::surrogate::misses [residuals {a 1.0001 b 0.9999}]]
} -result 1

test bends-kink {the sparse points fall on the bends of a curve, ends included} -body {
    set points {}
    set curve {}
    for {set index 0} {$index <= 100} {incr index} {
        set volt [expr {$index * 0.1}]
        lappend points $volt
        lappend curve [expr {$volt < 3.0 ? 0.0 : ($volt < 7.0 ? ($volt - 3.0) * 0.01 : 0.04)}]
    }
    lmap volt [::sovita::surrogate::bends $points [list $curve] [list [lrepeat 101 5e-4]] 4] {format %.1f $volt}
} -result {0.0 3.0 7.0 10.0}

test wave-difference {the waveform figure is the largest gap in % of the direct swing} -body {
    set direct [dict create times {0 1e-9 2e-9 3e-9} volts {0.0 1.0 2.0 2.0} start 0.0 end 2.0]
    set model [dict create times {0 1e-9 2e-9 3e-9} volts {0.0 1.1 1.9 2.0}]
    list [format %.3f [::sovita::surrogate::waveDifference $model $direct]] \
        [format %.3f [::sovita::surrogate::waveDifference $direct [dict merge $model {start 0.0 end 2.0}]]]
} -result {5.000 5.000}

test check-corner {a corner outside the trained range or off the grid is refused} -body {
    set said {}
    foreach {process vddio vdd temp} {nokit 3.3 1.2 25 tt 3.7 1.2 25 tt 3.3 1.0 25 tt 3.3 1.2 130 tt 3.305 1.2 25 tt 3.3 abc 25} {
        catch {::sovita::surrogate::checkCorner $process $vddio $vdd $temp} message
        lappend said $message
    }
    join $said \n
} -result {unknown process 'nokit' (one of tt, ss, ff, sf, fs)
-vddio 3.7 lies outside the trained range 3.0 to 3.6
-vdd 1.0 lies outside the trained range 1.08 to 1.32
-temp 130 lies outside the trained range -40 to 125
-vddio 3.305 is not on the 10 mV grid of the tables
-vdd takes a plain decimal number, not 'abc'}

test load-missing {a pad with no trained surrogate is refused with the command that trains it} -body {
    ::sovita::surrogate::load $folder sg13g2_IOPadOut4mA
} -returnCodes error -match glob -result {no trained surrogate of sg13g2_IOPadOut4mA in *; run sovita surrogate (make surrogate) first}

# Surrogate file with its text changed, its digest taken again where asked
proc changed {path from to {digest 0}} {
    set text [string map [list $from $to] [readFile $path]]
    if {$digest} {
        set lines [split [string trimright $text \n] \n]
        set body [join [lrange $lines 2 end] \n]
        set text "[lindex $lines 0]\ndigest [::sovita::spice::digest $body]\n$body\n"
    }
    writeFile $path $text
}

test load-record {a file written by save is loaded as it was saved} -body {
    set record [fakeRecord sg13g2_IOPadOut4mA]
    ::sovita::surrogate::save [file join $folder sg13g2_IOPadOut4mA.sur] $record
    expr {[::sovita::surrogate::load $folder sg13g2_IOPadOut4mA] eq $record}
} -result 1

test load-order {a file whose corners are stored in another order than the training set loads} -body {
    set record [fakeRecord sg13g2_IOPadOut4mA]
    set corners [dict get $record corners]
    set reversed [dict create]
    foreach name [lreverse [dict keys $corners]] {
        dict set reversed $name [dict get $corners $name]
    }
    dict set record corners $reversed
    ::sovita::surrogate::save [file join $folder sg13g2_IOPadOut4mA.sur] $record
    expr {[dict keys [dict get [::sovita::surrogate::load $folder sg13g2_IOPadOut4mA] corners]] eq [lreverse [dict keys $corners]]}
} -result 1

test load-left-out {a pad that the surrogate left out is refused with its residual} -body {
    ::sovita::surrogate::save [file join $folder sg13g2_IOPadOut4mA.sur] {pad sg13g2_IOPadOut4mA leftOut {a 1.2}}
    ::sovita::surrogate::load $folder sg13g2_IOPadOut4mA
} -returnCodes error -result {the surrogate left out sg13g2_IOPadOut4mA: a 1.2}

test load-changed {a coefficient changed to another number or to text, a line removed, no digest line, a garbled value under a digest taken again, an older training set and another pad's file are each refused with the file's name} -body {
    set path [file join $folder sg13g2_IOPadOut4mA.sur]
    set said {}
    foreach {from to digest} [list -0.000221 -0.221 0 -0.000221 abc 0 -0.000221 1.2.3 0 "\ntiming " "\nxtiming " 0 \
            "\ndigest " "\nsum " 0 -0.000221 abc 1 -0.000221 NaN 1] {
        ::sovita::surrogate::save $path [fakeRecord sg13g2_IOPadOut4mA]
        changed $path $from $to $digest
        catch {::sovita::surrogate::load $folder sg13g2_IOPadOut4mA} message
        lappend said [string map [list $folder/ {}] $message]
    }

    # One line removed
    ::sovita::surrogate::save $path [fakeRecord sg13g2_IOPadOut4mA]
    set lines [split [readFile $path] \n]
    writeFile $path [join [lreplace $lines 4 4] \n]
    catch {::sovita::surrogate::load $folder sg13g2_IOPadOut4mA} message
    lappend said [string map [list $folder/ {}] $message]

    # A training corner dropped, with both digests taken again
    set record [fakeRecord sg13g2_IOPadOut4mA]
    set corners [dict remove [dict get $record corners] typ]
    dict set record corners $corners
    dict set record training [::sovita::spice::digest [::sovita::surrogate::trainingText sg13g2_IOPadOut4mA $corners]]
    ::sovita::surrogate::save $path $record
    catch {::sovita::surrogate::load $folder sg13g2_IOPadOut4mA} message
    lappend said [string map [list $folder/ {}] $message]

    # Another pad's file under this pad's name
    ::sovita::surrogate::save $path [fakeRecord sg13g2_IOPadTriOut16mA]
    catch {::sovita::surrogate::load $folder sg13g2_IOPadOut4mA} message
    lappend said [string map [list $folder/ {}] $message]
    join $said \n
} -result {sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again
sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again
sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again
sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again
sg13g2_IOPadOut4mA.sur has no digest line, so it was not written by this sovita or was changed; train again
sg13g2_IOPadOut4mA.sur holds 'abc' in its fit pd 0, which is not a number; train again
sg13g2_IOPadOut4mA.sur holds 'NaN' in its fit pd 0, which is not a number; train again
sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again
sg13g2_IOPadOut4mA.sur lacks the training corner typ of this sovita; train again
sg13g2_IOPadOut4mA.sur is not a surrogate of sg13g2_IOPadOut4mA}

test load-garbled {a file that is not a surrogate file is refused} -body {
    writeFile [file join $folder sg13g2_IOPadOut4mA.sur] "pad \{unbalanced\n"
    ::sovita::surrogate::load $folder sg13g2_IOPadOut4mA
} -returnCodes error -match glob -result {*sg13g2_IOPadOut4mA.sur has no digest line, so it was not written by this sovita or was changed; train again}

test report-retries {a pad's report lists the runs that needed a retry entry or a second run, as the flow's report does} -body {
    set results [dict create \
        sg13g2_IOPadOut4mA.typ.iv {status ok attempt 1 repeats 0 options {.options method=gear} notes {{attempt 1: ngspice exited with status 6: sovita: the Z sweep stopped after 12 of 1141 points}}} \
        sg13g2_IOPadOut4mA.typ.ccomp {status ok attempt 0 repeats 1 options {* first attempt, default options} notes {{attempt 1: ngspice was killed by SIGINT; run again with the same deck, because the log shows no convergence failure}}} \
        sg13g2_IOPadOut4mA.min.iv {status ok attempt 0 repeats 0 options {* first attempt, default options} notes {}}]
    set lines [::sovita::flow::retryLines $results]
    set text [::sovita::surrogate::padReport sg13g2_IOPadOut4mA {} {} {} {total 3 started 3 cached 0} 12.5 1 $lines]
    lrange [split $text \n] 3 8
} -result {{  runs that needed a retry entry or a second run:} {    sg13g2_IOPadOut4mA.typ.iv passed on attempt 2 with .options method=gear} {    sg13g2_IOPadOut4mA.typ.iv attempt 1: ngspice exited with status 6: sovita: the Z sweep stopped after 12 of 1141 points} {    sg13g2_IOPadOut4mA.typ.ccomp passed on a second run of the same deck} {    sg13g2_IOPadOut4mA.typ.ccomp attempt 1: ngspice was killed by SIGINT; run again with the same deck, because the log shows no convergence failure} {}}

test report-merge {the merged report and training set hold every pad trained in the folder, in the order of the pads, so a call on one pad keeps the others} -body {
    set merged [file join $folder merged]
    file delete -force $merged
    foreach pad {sg13g2_IOPadInOut30mA sg13g2_IOPadOut4mA} {
        writeFile [file join $merged $pad.report.txt] "$pad: trained\n"
        writeFile [file join $merged $pad.training.txt] "$pad\n  corner\n"
    }
    ::sovita::surrogate::merge $merged
    writeFile [file join $merged sg13g2_IOPadOut4mA.report.txt] "sg13g2_IOPadOut4mA: trained again\n"
    ::sovita::surrogate::merge $merged
    list [lsearch -all -inline -glob [split [readFile [file join $merged report.txt]] \n] sg13g2_*] \
        [lsearch -all -inline -glob [split [readFile [file join $merged training.txt]] \n] sg13g2_*]
} -result {{{sg13g2_IOPadOut4mA: trained again} {sg13g2_IOPadInOut30mA: trained}} {sg13g2_IOPadOut4mA sg13g2_IOPadInOut30mA}}

test sparse-deck {the sparse deck runs LOW and Z at each table voltage and HIGH and Z at VDDIO less it} -body {
    set corner [::sovita::surrogate::corner ss 3.0 1.32 -40]
    set deck [::sovita::surrogate::sparseDeck sg13g2_IOPadOut4mA $corner {-1.0 2.0} {netlist /n.spi diodes {}} 0]
    list [regexp -all {foreach volt -1.000000 2.000000} $deck] [regexp -all {foreach volt 4.000000 1.000000} $deck] \
        [regexp -all {alter Vpadoff dc=\$volt} $deck] [regexp {\.temp -40} $deck] [regexp {mos_ss} $deck]
} -result {2 2 2 1 1}

# The model's own transient against ngspice playing the same tables
test play-second-simulation {the Tcl transient of a model follows ngspice's playback of it within 1% of the swing} -body {
    set models [::sovita::ibis::read [file join $::home models sg13g2_io_triout16ma.ibs]]
    set pad sg13g2_IOPadTriOut16mA
    set model [::sovita::behave::subckt $models $pad typ sample.ibs]
    set tables [::sovita::ibis::column $models $pad typ]
    writeFile [file join $folder model.sp] [dict get $model text]
    writeFile [file join $folder play.sp] [::sovita::behave::deck [file join $folder model.sp] \
        [dict get $model vertices] $pad typ rise gnd [dict get $tables vddio]]
    runDeck $folder play [readFile [file join $folder play.sp]]
    set raw [::sovita::spice::readRaw [file join $folder playback.raw]]
    set direct [::sovita::extract::edge [::sovita::spice::vector $raw time] [::sovita::spice::vector $raw v(pad)] \
        [::sovita::plan::stimulusCross] [::sovita::plan::runEnd]]
    set lattice [::sovita::surrogate::padLattice $tables]
    set wave [::sovita::surrogate::modelWave $lattice [dict get $model coefficients rise] 0.0 0.0 1.0 gnd]
    progress "Tcl against ngspice: [format %.3f [::sovita::surrogate::waveDifference $wave $direct]]% of swing"
    expr {[::sovita::surrogate::waveDifference $wave $direct] < 1.0}
} -result 1

test warp-target {the warp brings the model's edge to a delay and edge time it is asked for} -body {
    set models [::sovita::ibis::read [file join $::home models sg13g2_io_triout16ma.ibs]]
    set tables [::sovita::ibis::column $models sg13g2_IOPadTriOut16mA typ]
    set model [::sovita::behave::subckt $models sg13g2_IOPadTriOut16mA typ sample.ibs]
    set lattice [::sovita::surrogate::padLattice $tables]
    set coefficients [dict get $model coefficients fall]
    set own [::sovita::surrogate::measure [::sovita::surrogate::modelWave $lattice $coefficients 0.0 0.0 1.0 vddio]]
    set target [dict create delay [expr {[dict get $own delay] + 80e-12}] edge [expr {[dict get $own edge] * 1.2}]]
    set found [::sovita::surrogate::warp $lattice $coefficients $own $target vddio]
    set got [::sovita::surrogate::measure [dict get $found wave]]
    list [expr {abs([dict get $got delay] - [dict get $target delay]) < 1e-12}] \
        [expr {abs([dict get $got edge] / [dict get $target edge] - 1) < 0.005}]
} -result {1 1}

test repaid-hand {corners after which a training is repaid, by hand from CPU seconds} -body {
    # 600 s of training, 3 s a prediction against 18 s of full sweeps: 600 / 15 = 40 corners,
    # and 601 s needs a 41st
    list [::sovita::surrogate::repaid 600.0 3.0 18.0] [::sovita::surrogate::repaid 601.0 3.0 18.0] \
        [::sovita::surrogate::repaid 600.0 18.0 3.0] [::sovita::surrogate::repaid 600.0 18.0 18.0] \
        [catch {::sovita::surrogate::repaid 600.0 abc 18.0} message] $message \
        [catch {::sovita::surrogate::repaid -5 3.0 18.0} message] $message
} -result {40 41 never never 1 {the CPU seconds of the prediction are not a number of seconds: 'abc'} 1 {the CPU seconds of the training are not a number of seconds: '-5'}}

test stages-chosen {the pad trained for an output stage is the I/O pad where given, else the 3-state pad, in any order} -body {
    set results {}
    foreach pads {{sg13g2_IOPadOut4mA sg13g2_IOPadInOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA}
            {sg13g2_IOPadOut30mA sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA sg13g2_IOPadOut4mA}} {
        set stages [::sovita::surrogate::stages $pads]
        lappend results [lmap pad [lsort [dict keys $stages]] {list $pad [dict get $stages $pad]}]
    }
    expr {[lindex $results 0] eq [lindex $results 1] ? [lindex $results 0] : $results}
} -result {{sg13g2_IOPadInOut4mA sg13g2_IOPadInOut4mA} {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA} {sg13g2_IOPadOut30mA sg13g2_IOPadOut30mA} {sg13g2_IOPadOut4mA sg13g2_IOPadInOut4mA} {sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut16mA}}

test stages-serves {a stage's fit serves a pad within half the S9 limit and not just past it} -body {
    list [::sovita::surrogate::serves 0.4999] [::sovita::surrogate::serves 0.5] [::sovita::surrogate::serves 0.5001] \
        [catch {::sovita::surrogate::serves abc} message] $message [catch {::sovita::surrogate::serves NaN}]
} -result {1 1 0 1 {the stage residual 'abc' is not a ratio} 1}

cleanupTests
