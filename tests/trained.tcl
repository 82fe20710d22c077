# Tests of a trained surrogate against runs of their own
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require sovita::surrogate
configure -verbose {start pass fail error}

set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $::home build]}]]
set pad [expr {[llength $argv] > 1 ? [lindex $argv 1] : "sg13g2_IOPadOut4mA"}]
set model [::sovita::surrogate::load [file join $build surrogate] $pad]
set corners [::sovita::plan::corners]
set unseen [dict merge [dict get $corners unseen_tt_hot] {label unseen_tt_hot}]
set paths [::sovita::flow::netlists $build]

# A test whose figure is known to miss passes only while it still misses
set misses [lsearch -all -inline -not -glob [split [readFile [file join $::home tests cases surrogate misses.txt]] \n] #*]
proc judged {name within figure} {
    set listed [expr {[lsearch -glob $::misses "$name *"] >= 0}]
    progress "$name: $figure[expr {$within ? "" : ", a miss"}][expr {$listed ? " (listed in misses.txt)" : ""}]"
    return [expr {$within ? ($listed ? "passes but is listed as a miss" : "within") : ($listed ? "listed miss" : "miss")}]
}

proc runOne {id deck outputs} {
    lassign [::sovita::pool::run $::build [list [dict create id $id deck $deck outputs $outputs]] -jobs 1 -quiet 1] results
    set result [dict get $results $id]
    if {[dict get $result status] ne "ok"} {
        error "$id failed: [dict get $result message]"
    }
    return [dict get $result folder]
}

test trained-current {the predicted state sums at an unseen corner against a direct run of its own} -body {
    set predicted [::sovita::surrogate::predictTables $model $unseen]
    set tables [dict get $predicted tables]
    set vddio [dict get $unseen vddio]
    set volts {-1.0 0.5 1.5 2.5 4.0}
    set folder [runOne $pad.unseen_tt_hot.check [list ::sovita::surrogate::sparseDeck $pad $unseen $volts $paths] \
        [dict create sparse.raw [list ::sovita::plan::sweepHolds [llength $volts] {axis low high zlow zhigh}]]]
    set raw [::sovita::spice::readRaw [file join $folder sparse.raw]]
    set grid [dict get $tables grid]
    set worst 0.0
    set index 0
    foreach volt $volts {
        set mirror [expr {$vddio - $volt}]
        set zHere [expr {[::sovita::extract::interpolate $grid [dict get $tables gnd] $volt] \
            + [::sovita::extract::interpolate $grid [dict get $tables power] $mirror]}]
        set zThere [expr {[::sovita::extract::interpolate $grid [dict get $tables gnd] $mirror] \
            + [::sovita::extract::interpolate $grid [dict get $tables power] $volt]}]
        set low [expr {[::sovita::extract::interpolate $grid [dict get $tables pulldown] $volt] + $zHere}]
        set high [expr {[::sovita::extract::interpolate $grid [dict get $tables pullup] $volt] + $zThere}]
        foreach guess [list $low $high $zHere $zThere] vector {low high zlow zhigh} {
            set direct [expr {-[lindex [::sovita::spice::vector $raw $vector] $index]}]
            set worst [expr {max($worst, abs($guess - $direct) / [::sovita::surrogate::tolerance $direct])}]
        }
        incr index
    }
    judged trained-current [expr {$worst <= 1.0}] "worst ratio [format %.3f $worst] of max(5%, 0.5 mA)"
} -result within

test trained-delay {the delay trend at an unseen corner against a direct transient} -body {
    set anchor [::sovita::surrogate::nearestAnchor [dict get $model corners] $unseen]
    set predicted [::sovita::surrogate::predictMeasure $model $unseen $anchor rise]
    set folder [runOne $pad.unseen_tt_hot.rise.gnd [list ::sovita::plan::vtDeck $pad $unseen rise gnd $paths] \
        [dict create vt.raw [list ::sovita::pool::reaches [::sovita::plan::runEnd]]]]
    set direct [::sovita::surrogate::measure [::sovita::extract::waveform [file join $folder vt.raw] \
        [::sovita::plan::stimulusCross] [::sovita::plan::runEnd]]]

    # 5% of the swing in time, with the edge's 20% to 80% slope
    set allowed [expr {0.05 * [dict get $direct edge] / 0.6}]
    set error [expr {[dict get $predicted delay] - [dict get $direct delay]}]
    judged trained-delay [expr {abs($error) <= $allowed}] "predicted [format %.1f [expr {[dict get $predicted delay] * 1e12}]] ps,\
        direct [format %.1f [expr {[dict get $direct delay] * 1e12}]] ps, allowed [format %.1f [expr {$allowed * 1e12}]] ps"
} -result within

test trained-predict {sovita predict writes the pad at an unseen corner, typ only, with its comments and the waveforms of its paired transient} -body {
    set out [file join [scratch trained] predicted.ibs]
    set code [catch {exec tclsh [file join $::home bin sovita] predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 \
        -build $build -out $out 2>@1} said]
    set text [readFile $out]
    set typ [::sovita::ibis::column [::sovita::ibis::read $out] $pad typ]
    list $code [dict get $typ vddio] [llength [dict get $typ rise]] [regexp {I-V tables predicted by the sovita surrogate} $text] \
        [expr {[regexp {Rising edge from the paired transient} $text] && [regexp {Falling edge from the paired transient} $text]
            && [regexp {C_comp comes from the AC run} $text]}] \
        [catch {::sovita::ibis::column [::sovita::ibis::read $out] $pad max}]
} -result {0 3.15 2 1 1 1}

test trained-predict-refused {sovita predict refuses a build folder with no trained surrogate and a corner outside the range, and writes nothing} -body {
    set out [file join [scratch trained-refused] refused.ibs]
    set said {}
    set empty [scratch trained-empty]
    foreach arguments [list [list -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $empty] \
            [list -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 130 -build $build]] {
        catch {exec tclsh [file join $::home bin sovita] predict {*}$arguments -out $out 2>@1} message
        lappend said [lindex [split $message \n] 0]
    }
    list {*}$said [file exists $out]
} -match glob -result {{sovita: no trained surrogate of sg13g2_IOPadOut4mA in *} {sovita: -temp 130 lies outside the trained range -40 to 125} 0}

test trained-file-changed {the trained file with one fitted coefficient changed is refused with its name} -body {
    set folder [file join [scratch trained-changed] surrogate]
    file mkdir $folder
    set text [readFile [file join $build surrogate $pad.sur]]
    set lines [split $text \n]
    set index [lsearch -glob $lines "dc \{fits *"]
    set first [lindex [dict get [lindex [lindex $lines $index] 1] fits pd 0 coefficients] 0]
    lset lines $index [string map [list "coefficients \{$first" "coefficients \{[expr {$first + 0.001}]"] [lindex $lines $index]]
    writeFile [file join $folder $pad.sur] [join $lines \n]
    catch {::sovita::surrogate::load $folder $pad} message
    string map [list $folder/ {}] $message
} -result "$pad.sur does not match its digest, so it was changed after training; train again"

# Take the count before cleanupTests, which sets it back to zero
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
