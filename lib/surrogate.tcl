# Surrogate over supply, temperature and process

package require Tcl 8.6
package require math::linearalgebra
package require sovita::spice
package require sovita::plan
package require sovita::extract
package require sovita::behave
package require sovita::pool
package require sovita::flow

namespace eval ::sovita::surrogate {
    variable processes {tt ss ff sf fs}

    # Lattice levels, the anchor at the middle of each
    variable levels {
        vddio {3.0 3.3 3.6}
        vdd {1.08 1.2 1.32}
        temp {-40 25 125}
    }

    # Temperature of three more sparse corners a process. The knee of a clamp grows about
    # exponentially with temperature, and a quadratic through -40 C, 25 C and 125 C lies
    # above it between 25 C and 125 C; a set of interior corners of no other use missed S9
    # there by 0.95 without this level and 0.35 with it and a cubic term (sg13g2_IOPadInOut30mA).
    variable warmTemp 75

    # Offset scales of the fit
    variable scales {vddio 0.3 vdd 0.12 temp 100.0}

    # Table voltages of the sparse runs. Sixteen left the knee of the power clamp too coarse:
    # a set of interior corners of no other use missed S9 there by 1.23 with 16 and 0.62
    # with 32 (sg13g2_IOPadTriOut16mA).
    variable sparseCount 32

    # Limits of S9 (ratio to the tolerance) and S10 (% of swing); promotion at half of each
    variable currentLimit 1.0
    variable waveLimit 5.0
    variable currentFloor 5e-4
    variable currentShare 0.05

    # Anchors that promotion may add to one pad
    variable anchorLimit 3

    # Time step of the model's own transient, and the warp's tolerances
    variable playStep 5e-12
    variable warpRounds 10
    variable warpDelay 0.5e-12
    variable warpEdge 0.002

    # Files of a trained pad
    variable format 5
}

package require sovita::training
package require sovita::fit
package require sovita::waves

# Training

# Table voltages of the sparse runs, at the bends of the typ anchor's quantities and of
# every other anchor's difference from it. The two sides of the Z state count only on
# the half of the axis where the tables take them.
proc ::sovita::surrogate::sparseAxis {corners} {
    variable sparseCount
    set step 0.01
    set axis {}
    for {set index [expr {round($::sovita::plan::gridLow / $step)}]} {$index <= round($::sovita::plan::gridHigh / $step)} {incr index} {
        lappend axis [expr {$index * $step}]
    }
    set half [expr {[level vddio end] / 2.0}]
    set typ [dict get $corners typ]
    set base [axisValues $typ $axis]
    set curves {}
    set tolerances {}
    foreach kind {pd pu zg zp} {
        lappend curves [dict get $base $kind]
        lappend tolerances [sparseTolerances $kind $axis [dict get $base $kind] $half]
    }
    dict for {name data} $corners {
        if {$name eq "typ" || "anchor" ni [dict get $data roles]} {
            continue
        }
        set other [axisValues $data $axis]
        foreach kind {pd pu zg zp} {
            lappend curves [lmap a [dict get $other $kind] b [dict get $base $kind] {expr {$a - $b}}]
            lappend tolerances [sparseTolerances $kind $axis [dict get $other $kind] $half]
        }
    }
    return [bends $axis $curves $tolerances $sparseCount]
}

proc ::sovita::surrogate::sparseTolerances {kind axis values half} {
    set result {}
    foreach volt $axis value $values {
        lappend result [expr {$kind in {zg zp} && $volt > $half ? Inf : [tolerance $value]}]
    }
    return $result
}

# Fit, trends and held-out residuals of a pad's corners
proc ::sovita::surrogate::build {pad corners axis coordinates} {
    set model [dict create pad $pad axis $axis coordinates $coordinates corners $corners]
    dict set model dc [fitDc $corners $axis $coordinates]
    dict set model timing [fitTiming $corners]
    set current [dict create]
    set wave [dict create]
    dict for {name data} $corners {
        set roles [dict get $data roles]
        if {"anchor" in $roles} {
            continue
        }
        if {"sparse" in $roles} {
            dict set current $name [currentResidual $corners [dict get $model dc] $coordinates $axis $name]
        }
        if {"heldout" in $roles} {
            dict set wave $name [waveResidual $model $name]
        }
    }
    dict set model residuals [dict create current $current wave $wave]
    return $model
}

# Sparse corners past half of the S9 limit, worst first, as {name severity}
proc ::sovita::surrogate::candidates {residuals} {
    variable currentLimit
    set found [dict create]
    dict for {name worst} [dict get $residuals current] {
        set severity [expr {[dict get $worst ratio] / (0.5 * $currentLimit)}]
        if {$severity > 1} {
            dict set found $name $severity
        }
    }
    return [lsort -real -decreasing -stride 2 -index 1 $found]
}

# Corners to promote this round, within what is left of the anchor limit
proc ::sovita::surrogate::promotions {residuals added} {
    variable anchorLimit
    set left [expr {$anchorLimit - $added}]
    if {$left <= 0} {
        return {}
    }
    set chosen {}
    foreach {name severity} [candidates $residuals] {
        if {[llength $chosen] >= $left} {
            break
        }
        lappend chosen $name
    }
    return $chosen
}

# Current residuals past the S9 limit, as a reason to leave a pad out
proc ::sovita::surrogate::misses {residuals} {
    variable currentLimit
    set missed {}
    dict for {name worst} [dict get $residuals current] {
        if {[dict get $worst ratio] > $currentLimit} {
            lappend missed "$name current ratio [format %.3f [dict get $worst ratio]] ([dict get $worst state] at [format %.3f [dict get $worst volt]] V)"
        }
    }
    return $missed
}

# Model as stored: the anchors' data, the fits' coefficients and the residuals
proc ::sovita::surrogate::stored {model} {
    variable format
    set corners [dict create]
    dict for {name data} [dict get $model corners] {
        if {"anchor" in [dict get $data roles]} {
            dict set corners $name [dict remove $data waves sparse]
        } else {
            dict set corners $name [dict create corner [dict get $data corner] roles [dict get $data roles]]
        }
    }
    set fits [dict create]
    dict for {kind byIndex} [dict get $model dc fits] {
        dict for {index fit} $byIndex {
            dict set fits $kind $index [dict create coefficients [dict get $fit coefficients]]
        }
    }
    return [dict create format $format pad [dict get $model pad] axis [dict get $model axis] \
        coordinates [dict get $model coordinates] corners $corners dc [dict create fits $fits] \
        timing [dict get $model timing] residuals [dict get $model residuals] \
        stage [expr {[dict exists $model stage] ? [dict get $model stage] : {}}]]
}

proc ::sovita::surrogate::modelPath {folder pad} {
    return [file join $folder $pad.sur]
}

# Options of sovita surrogate
proc ::sovita::surrogate::options {arguments} {
    array set options [::sovita::spice::optionValues [list -pads $::sovita::plan::pads -build build \
        -jobs 2 -launch {}] $arguments]
    if {[catch {llength $options(-pads)}] || [llength $options(-pads)] == 0} {
        error "-pads needs one pad name or more"
    }
    foreach pad $options(-pads) {
        ::sovita::plan::kind $pad
    }
    if {[llength [lsort -unique $options(-pads)]] != [llength $options(-pads)]} {
        error "a pad is named twice in -pads"
    }
    ::sovita::pool::checkJobs $options(-jobs)
    ::sovita::pool::checkLaunch $options(-launch)
    ::sovita::spice::kit
    set build [file normalize $options(-build)]
    ::sovita::flow::writable [file join $build surrogate]
    return [dict create pads $options(-pads) build $build workers $options(-jobs) launch $options(-launch)]
}

# sovita surrogate: train every pad, promote corners, write the models and the report
proc ::sovita::surrogate::train {args} {
    set options [options $args]
    set build [dict get $options build]
    set lock [::sovita::flow::lock $build "sovita surrogate $args"]
    try {
        return [Train $options]
    } finally {
        file delete $lock
    }
}

proc ::sovita::surrogate::Train {options} {
    variable anchorLimit
    dict with options {}
    set folder [file join $build surrogate]
    set started [::sovita::flow::cpuSeconds]
    set paths [::sovita::flow::netlists $build]
    set coordinates [coordinates]
    ::sovita::flow::say "surrogate: process coordinates (NMOS, PMOS) [join [lmap {process place} $coordinates {
        format "%s %+.2f %+.2f" $process [dict get $place nmos] [dict get $place pmos]}] {, }]"
    set design [trainingSet]

    # One pad of each output stage is trained, and the others are checked against its fit
    set stageOf [dict create]
    if {![dict exists $options share] || [dict get $options share]} {
        set stageOf [stages $pads]
    }
    set requested $pads
    set pads [lmap pad $pads {expr {[dict exists $stageOf $pad] && [dict get $stageOf $pad] ne $pad ? [continue] : $pad}}]
    foreach pad $pads {
        set sets($pad) $design
        set corners($pad) [dict create]
        set added($pad) {}
    }
    set leftOut [dict create]
    set counts [dict create started 0 cached 0 total 0]
    set retries {}

    # Anchors first, because the sparse points lie at their bends
    set anchors [dict filter $design script {name entry} {expr {"anchor" in [dict get $entry roles]}}]
    set results [Pool $options $pads $anchors {} $paths counts retries "anchors"]
    foreach pad $pads {
        if {[catch {Gather $pad $anchors $results} gathered]} {
            dict set leftOut $pad $gathered
            continue
        }
        set corners($pad) $gathered
        set axis($pad) [sparseAxis $corners($pad)]
        ::sovita::flow::say "surrogate: $pad sparse points (V) [join [lmap volt $axis($pad) {format %.2f $volt}]]"
    }

    # Sparse and transient corners
    set rest [dict filter $design script {name entry} {expr {"anchor" ni [dict get $entry roles]}}]
    set live [lmap pad $pads {expr {[dict exists $leftOut $pad] ? [continue] : $pad}}]
    set results [Pool $options $live $rest [array get axis] $paths counts retries "sparse and transient corners"]
    foreach pad $live {
        if {[catch {Gather $pad $rest $results} gathered]} {
            dict set leftOut $pad $gathered
            continue
        }
        set corners($pad) [dict merge $corners($pad) $gathered]
    }

    # Fit, and promote corners past half a limit until none is or the limit is spent
    set models [dict create]
    while 1 {
        set live [lmap pad $pads {expr {[dict exists $leftOut $pad] ? [continue] : $pad}}]
        set promote [dict create]
        foreach pad $live {
            if {[catch {build $pad $corners($pad) $axis($pad) $coordinates} model]} {
                dict set leftOut $pad "its fit can't be made: $model"
                continue
            }
            dict set models $pad $model
            set chosen [promotions [dict get $model residuals] [llength $added($pad)]]
            if {$chosen ne ""} {
                dict set promote $pad $chosen
            }
        }
        if {[dict size $promote] == 0} {
            break
        }
        set promoted [dict create]
        dict for {pad names} $promote {
            foreach name $names {
                set sets($pad) [addRole $sets($pad) [dict get $sets($pad) $name corner] anchor promoted]
                dict set promoted $pad $name [dict get $sets($pad) $name]
                lappend added($pad) $name
            }
            ::sovita::flow::say "surrogate: $pad promotes [join $names {, }] to anchors ([llength $added($pad)] of $anchorLimit),\
                because their held-out current residual is past half the S9 limit"
        }
        set results [PoolPromoted $options $promoted $paths counts retries]
        dict for {pad entries} $promoted {
            if {[catch {Gather $pad $entries $results} gathered]} {
                dict set leftOut $pad $gathered
                continue
            }
            set corners($pad) [dict merge $corners($pad) $gathered]
        }
    }

    # Other pads of each trained stage: their own sparse runs against the stage's fit
    set retrain {}
    set siblings [lmap pad $requested {expr {$pad in $pads ? [continue] : $pad}}]
    if {$siblings ne ""} {
        set checked [StageCheck $options $models $leftOut $stageOf $siblings $paths counts retries]
        foreach pad $siblings {
            set found [dict get $checked $pad]
            if {[dict get $found shared]} {
                set from [dict get $found from]
                set model [dict get $models $from]
                dict set model pad $pad
                dict set model stage [dict remove $found shared]
                dict set models $pad $model
                set sets($pad) $sets($from)
                set added($pad) $added($from)
                lappend pads $pad
                ::sovita::flow::say "surrogate: $pad takes the fit of $from, its output stage, whose worst state residual\
                    on its own sparse runs is [format %.3f [dict get $found residual]] of max(5%, 0.5 mA)"
            } else {
                lappend retrain $pad
                ::sovita::flow::say "surrogate: $pad is trained on its own: [dict get $found reason]"
            }
        }
    }

    # Write every model, and leave out a pad that still misses a limit
    file mkdir $folder
    foreach pad $pads {
        set path [modelPath $folder $pad]
        if {[dict exists $models $pad] && ![dict exists $leftOut $pad]} {
            set missed [misses [dict get $models $pad residuals]]
            if {$missed ne ""} {
                dict set leftOut $pad "held-out current residual past the S9 limit after [llength $added($pad)] added anchors: [join $missed {; }]"
            }
        }
        set training [trainingText $pad $sets($pad)]
        set record [expr {[dict exists $models $pad] ? [stored [dict get $models $pad]] : [dict create pad $pad]}]
        dict set record added $added($pad)
        dict set record training [::sovita::spice::digest $training]
        if {[dict exists $leftOut $pad]} {
            dict set record leftOut [dict get $leftOut $pad]
            puts stderr "sovita: surrogate left out $pad: [dict get $leftOut $pad]"
        }
        save $path $record
        ::sovita::spice::writeText [file join $folder $pad.training.txt] $training
    }

    # One report a pad, and the whole folder's reports and training sets merged
    set cpu [expr {[::sovita::flow::cpuSeconds] - $started}]
    foreach pad $pads {
        set lines [lsearch -all -inline -glob $retries "$pad.*"]
        ::sovita::spice::writeText [file join $folder $pad.report.txt] \
            [padReport $pad $models $leftOut $added($pad) $counts $cpu [llength $pads] $lines]
    }
    set report [merge $folder]
    ::sovita::flow::say "surrogate: [expr {[llength $pads] - [dict size $leftOut]}] of [llength $pads] pads trained,\
        [dict get $counts started] runs started, [dict get $counts cached] found in the cache, [format %.1f $cpu] CPU s; report $report"
    set result [dict create leftOut $leftOut counts $counts cpu $cpu]

    # A pad whose stage's fit misses its own runs is trained on its own
    if {$retrain ne ""} {
        set own [Train [dict merge $options [dict create pads $retrain share 0]]]
        dict set result leftOut [dict merge $leftOut [dict get $own leftOut]]
        dict set result cpu [expr {$cpu + [dict get $own cpu]}]
        foreach key {started cached total} {
            dict set result counts $key [expr {[dict get $counts $key] + [dict get $own counts $key]}]
        }
    }
    return $result
}

# Trained pad of each pad's output stage, among the pads of a call: the I/O pad of the
# drive strength where it is given, because only it has input thresholds, else the
# 3-state pad, else the output pad
proc ::sovita::surrogate::stages {pads} {
    set found [dict create]
    foreach pad $pads {
        ::sovita::plan::kind $pad
        regexp {(\d+)mA$} $pad -> drive
        lappend byDrive($drive) $pad
    }
    foreach drive [array names byDrive] {
        set chosen ""
        foreach prefix {sg13g2_IOPadInOut sg13g2_IOPadTriOut sg13g2_IOPadOut} {
            set match [lsearch -inline -exact $byDrive($drive) $prefix${drive}mA]
            if {$chosen eq "" && $match ne ""} {
                set chosen $match
            }
        }
        foreach pad $byDrive($drive) {
            dict set found $pad $chosen
        }
    }
    return $found
}

# Whether a stage's fit serves a pad, from the worst state residual of the pad's own
# sparse runs: within half the S9 limit
proc ::sovita::surrogate::serves {residual} {
    variable currentLimit
    if {![string is double -strict $residual] || $residual != $residual || $residual < 0} {
        error "the stage residual '$residual' is not a ratio"
    }
    return [expr {$residual <= 0.5 * $currentLimit}]
}

# Sparse runs of each other pad of a stage at one sparse corner of each process of the
# trained pad's set, on its sparse points, and their worst state residual against its fit
proc ::sovita::surrogate::StageCheck {options models leftOut stageOf siblings paths countsName retriesName} {
    upvar 1 $countsName counts $retriesName retries
    set jobs {}
    set chosen [dict create]
    foreach pad $siblings {
        set from [dict get $stageOf $pad]
        if {![dict exists $models $from] || [dict exists $leftOut $from]} {
            continue
        }
        set model [dict get $models $from]
        set names {}
        set seen {}
        foreach name [lsort [dict keys [dict get $model corners]]] {
            set data [dict get $model corners $name]
            set process [dict get $data corner process]
            if {"sparse" in [dict get $data roles] && "anchor" ni [dict get $data roles] && $process ni $seen} {
                lappend seen $process
                lappend names $name
                lappend jobs [dict create id $pad.$name.stage deck [list ::sovita::surrogate::sparseDeck $pad \
                    [dict get $data corner] [dict get $model axis] $paths] outputs [dict create sparse.raw \
                    [list ::sovita::plan::sweepHolds [llength [dict get $model axis]] {axis low high zlow zhigh}]]]
            }
        }
        dict set chosen $pad $names
    }
    set results [dict create]
    if {$jobs ne ""} {
        ::sovita::flow::say "surrogate: [llength $jobs] sparse runs of [dict size $chosen] pads against the fit of their output stage"
        set results [RunJobs $options $jobs counts retries]
    }

    set found [dict create]
    foreach pad $siblings {
        set from [dict get $stageOf $pad]
        if {![dict exists $chosen $pad]} {
            dict set found $pad [dict create shared 0 reason "its stage's pad $from was not trained"]
            continue
        }
        set model [dict get $models $from]
        set worst 0.0
        set where ""
        set failed ""
        foreach name [dict get $chosen $pad] {
            set result [dict get $results $pad.$name.stage]
            if {[dict get $result status] ne "ok"} {
                set failed "its sparse run at $name failed: [dict get $result message]"
                break
            }
            set raw [::sovita::spice::readRaw [file join [dict get $result folder] sparse.raw]]
            set sparse [dict create axis [::sovita::spice::vector $raw axis]]
            foreach state {low high zlow zhigh} {
                dict set sparse $state [lmap amp [::sovita::spice::vector $raw $state] {expr {-$amp}}]
            }
            set corner [dict get $model corners $name corner]
            set anchor [nearestAnchor [dict get $model corners] $corner]
            set residual [stateResidual [dict get $model corners $anchor] [coefficientsOf [dict get $model dc fits]] \
                [dict get $model axis] [dict get $model coordinates] $corner $sparse]
            if {[dict get $residual ratio] > $worst} {
                set worst [dict get $residual ratio]
                set where $name
            }
        }
        if {$failed ne ""} {
            dict set found $pad [dict create shared 0 reason $failed]
        } elseif {![serves $worst]} {
            dict set found $pad [dict create shared 0 reason "the fit of $from misses its sparse run at $where by\
                [format %.3f $worst] of max(5%, 0.5 mA), past half the S9 limit"]
        } else {
            dict set found $pad [dict create shared 1 from $from residual $worst at $where corners [dict get $chosen $pad]]
        }
    }
    return $found
}

# report.txt and training.txt of every pad trained in the folder, from the files of each pad
proc ::sovita::surrogate::merge {folder} {
    set reports [list "sovita surrogate report of every pad trained in this folder, merged from the <pad>.report.txt files" ""]
    set trainings [list "Training set of the surrogate, written by sovita surrogate; do not edit." \
        "Every corner with its roles and runs. Promoted corners are anchors that the held-out residual added." ""]
    foreach pad $::sovita::plan::pads {
        set path [file join $folder $pad.report.txt]
        if {[file exists $path]} {
            lappend reports [string trimright [::sovita::spice::readText $path]] ""
        }
        set path [file join $folder $pad.training.txt]
        if {[file exists $path]} {
            lappend trainings [string trimright [::sovita::spice::readText $path]] ""
        }
    }
    ::sovita::spice::writeText [file join $folder training.txt] [join $trainings \n]
    ::sovita::spice::writeText [file join $folder report.txt] [join $reports \n]
    return [file join $folder report.txt]
}

# One pool call for the given corners of every pad
proc ::sovita::surrogate::Pool {options pads entries axisByPad paths countsName retriesName what} {
    upvar 1 $countsName counts $retriesName retries
    set jobs {}
    foreach pad $pads {
        set axis [expr {[dict exists $axisByPad $pad] ? [dict get $axisByPad $pad] : {}}]
        lappend jobs {*}[jobs $pad $entries $axis $paths]
    }
    ::sovita::flow::say "surrogate: [llength $jobs] runs of $what for [llength $pads] pads"
    return [RunJobs $options $jobs counts retries]
}

proc ::sovita::surrogate::PoolPromoted {options promoted paths countsName retriesName} {
    upvar 1 $countsName counts $retriesName retries
    set jobs {}
    dict for {pad entries} $promoted {
        lappend jobs {*}[jobs $pad $entries {} $paths]
    }
    ::sovita::flow::say "surrogate: [llength $jobs] runs of promoted anchors"
    return [RunJobs $options $jobs counts retries]
}

# Runs of the pool, counted, with the report lines of every retry kept
proc ::sovita::surrogate::RunJobs {options jobs countsName retriesName} {
    upvar 1 $countsName counts $retriesName retries
    if {[llength $jobs] == 0} {
        return [dict create]
    }
    lassign [::sovita::pool::run [dict get $options build] $jobs -jobs [dict get $options workers] \
        -launch [dict get $options launch]] results found
    foreach key {started cached total} {
        dict incr counts $key [dict get $found $key]
    }
    lappend retries {*}[::sovita::flow::retryLines $results]
    return $results
}

# Data of the given corners of one pad, or an error that names the first failure
proc ::sovita::surrogate::Gather {pad entries results} {
    set gathered [dict create]
    dict for {name entry} $entries {
        if {[catch {cornerData $pad $name $entry $results} data]} {
            error "corner $name: $data"
        }
        dict set gathered $name $data
    }
    return $gathered
}

# Training set of one pad as written with every run, in the order of the corners' names,
# so that its digest does not depend on the order in which the corners were run
proc ::sovita::surrogate::trainingText {pad set} {
    set lines [list "$pad" [format "  %-20s %-5s %6s %6s %6s  %-32s %s" corner process VDDIO VDD temp roles runs]]
    foreach name [lsort -dictionary [dict keys $set]] {
        set entry [dict get $set $name]
        set corner [dict get $entry corner]
        lappend lines [format "  %-20s %-5s %6.2f %6.2f %6g  %-32s %s" $name [dict get $corner process] \
            [dict get $corner vddio] [dict get $corner vdd] [dict get $corner temp] \
            [join [dict get $entry roles] ,] [join [runs [dict get $entry roles]] ,]]
    }
    return "[join $lines \n]\n"
}

# Report of one pad of a call
proc ::sovita::surrogate::padReport {pad models leftOut added counts cpu padCount retries} {
    variable anchorLimit
    set lines [list "$pad: [expr {[dict exists $leftOut $pad] ? "left out, [dict get $leftOut $pad]" : "trained"}]" \
        "  trained in a call of $padCount [expr {$padCount == 1 ? "pad" : "pads"}]: runs [dict get $counts total], started [dict get $counts started],\
        found in the cache [dict get $counts cached], [format %.1f $cpu] CPU s" \
        "  anchors added: [llength $added] of $anchorLimit[expr {[llength $added] ? " ([join $added {, }])" : ""}]"]
    if {$retries ne ""} {
        lappend lines "  runs that needed a retry entry or a second run:"
        foreach line $retries {
            lappend lines "    [string trim $line]"
        }
    }
    if {![dict exists $models $pad]} {
        return "[join $lines \n]\n"
    }
    set model [dict get $models $pad]
    if {[dict exists $model stage] && [dict get $model stage] ne ""} {
        set stage [dict get $model stage]
        lappend lines "  the fit of [dict get $stage from], the same output stage: worst state residual\
            [format %.3f [dict get $stage residual]] of max(5%, 0.5 mA) over this pad's own sparse runs at\
            [join [dict get $stage corners] {, }]; the residuals below are those of [dict get $stage from]"
    }
    lappend lines "  sparse points (V): [join [lmap volt [dict get $model axis] {format %.2f $volt}]]" \
        "  held-out current residual of each sparse corner, ratio to max(5%, 0.5 mA):"
    dict for {name worst} [dict get $model residuals current] {
        lappend lines [format "    %-20s %7.3f  %-4s at %7.3f V, predicted %10.4f mA, direct %10.4f mA, from %s" $name \
            [dict get $worst ratio] [dict get $worst state] [dict get $worst volt] \
            [expr {[dict get $worst predicted] * 1e3}] [expr {[dict get $worst direct] * 1e3}] [dict get $worst anchor]]
    }
    lappend lines "  held-out waveform residual of each held-out transient corner, % of swing:"
    dict for {name worst} [dict get $model residuals wave] {
        lappend lines [format "    %-20s %7.3f  %s, from %s" $name [dict get $worst pct] [dict get $worst wave] [dict get $worst anchor]]
    }
    lappend lines "  waveforms of a predicted corner, by process and edge, from the worst held-out residual:"
    foreach process $::sovita::surrogate::processes {
        if {[catch {wavePaths $model $process} paths]} {
            lappend lines "    $process: $paths"
            continue
        }
        foreach edge {rise fall} {
            lappend lines "    $process [pathLine $process $edge [dict get $paths $edge]]"
        }
    }
    return "[join $lines \n]\n"
}

# Corners after which a training is repaid: the training's CPU over what one prediction
# saves against the full sweeps of a corner, or never where it saves nothing
proc ::sovita::surrogate::repaid {training predict direct} {
    foreach {name value} [list training $training prediction $predict "direct sweep" $direct] {
        if {![string is double -strict $value] || $value != $value || $value < 0} {
            error "the CPU seconds of the $name are not a number of seconds: '$value'"
        }
    }
    if {$predict >= $direct} {
        return never
    }
    return [expr {int(ceil($training / ($direct - $predict)))}]
}

# Prediction

# Surrogate file: a title, the digest of the lines below it, and one key of the record a line
proc ::sovita::surrogate::save {path record} {
    set body [join [lmap {key value} $record {list $key $value}] \n]
    ::sovita::spice::writeText $path "# Surrogate of [dict get $record pad], written by sovita surrogate; do not edit\ndigest\
        [::sovita::spice::digest $body]\n$body\n"
}

# Record of a surrogate file whose digest holds, or an error that names the file
proc ::sovita::surrogate::readRecord {path} {
    set lines [split [string trimright [::sovita::spice::readText $path] \n] \n]
    if {![regexp {^digest ([0-9a-f]{64})$} [lindex $lines 1] -> digest]} {
        error "$path has no digest line, so it was not written by this sovita or was changed; train again"
    }
    set body [join [lrange $lines 2 end] \n]
    if {[::sovita::spice::digest $body] ne $digest} {
        error "$path does not match its digest, so it was changed after training; train again"
    }
    set record [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            error "$path line $number is garbled"
        }
        dict set record {*}$line
    }
    return $record
}

# Refuse a record whose numbers are garbled, naming the file and the place
proc ::sovita::surrogate::checkNumbers {path record} {
    set lists [list axis [dict get $record axis]]
    dict for {process place} [dict get $record coordinates] {
        lappend lists "coordinates $process" [dict values $place]
    }
    dict for {kind byIndex} [dict get $record dc fits] {
        dict for {index fit} $byIndex {
            lappend lists "fit $kind $index" [dict get $fit coefficients]
        }
    }
    dict for {process edges} [dict get $record timing] {
        dict for {edge trends} $edges {
            dict for {name coefficients} $trends {
                lappend lists "timing $process $edge $name" $coefficients
            }
        }
    }
    dict for {name data} [dict get $record corners] {
        lappend lists "corner $name" [lmap key {vddio vdd temp} {dict get $data corner $key}]
        if {![dict exists $data tables]} {
            continue
        }
        lappend lists "corner $name ccomp" [list [dict get $data ccomp]]
        dict for {key value} [dict get $data tables] {
            lappend lists "corner $name table $key" [concat {*}$value]
        }
        dict for {edge wave} [dict get $data coefficients] {
            lappend lists "corner $name $edge coefficients" [concat {*}[dict values $wave]]
        }
        foreach state {low high z} {
            lappend lists "corner $name $state sum" [dict get $data sums $state]
        }
    }
    dict for {name found} [dict get $record residuals wave] {
        if {[catch {list [dict get $found pct] {*}[dict values [dict get $found edges]]} values]} {
            error "$path holds no residual of each edge of $name; train again"
        }
        lappend lists "waveform residual of $name" $values
    }
    foreach {where values} $lists {
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "$path holds '$value' in its $where, which is not a number; train again"
            }
        }
    }
}

# Trained model of a pad, or an error that says why there is none
proc ::sovita::surrogate::load {folder pad} {
    variable format
    ::sovita::plan::kind $pad
    set path [modelPath $folder $pad]
    if {![file exists $path]} {
        error "no trained surrogate of $pad in $folder; run sovita surrogate (make surrogate) first"
    }
    set record [readRecord $path]
    if {![dict exists $record pad] || [dict get $record pad] ne $pad} {
        error "$path is not a surrogate of $pad"
    }
    if {[dict exists $record leftOut]} {
        error "the surrogate left out $pad: [dict get $record leftOut]"
    }
    foreach key {format axis coordinates corners dc timing residuals training} {
        if {![dict exists $record $key]} {
            error "$path has no $key"
        }
    }
    if {[dict get $record format] != $format} {
        error "$path is of format [dict get $record format], and this sovita reads format $format; train again"
    }
    if {[catch {checkNumbers $path $record} message]} {
        error [expr {[string match "$path *" $message] ? $message : "$path is garbled: $message"}]
    }
    checkTraining $path $record
    return $record
}

# Refuse a record whose training set is not the one that this sovita trains, so that a file
# of an older training design is never taken for a current one
proc ::sovita::surrogate::checkTraining {path record} {
    set design [trainingSet]
    set stored [dict create]
    dict for {name data} [dict get $record corners] {
        dict set stored $name [dict create corner [dict get $data corner] roles [dict get $data roles]]
    }
    if {[::sovita::spice::digest [trainingText [dict get $record pad] $stored]] ne [dict get $record training]} {
        error "$path does not match the digest of its own training set; train again"
    }
    dict for {name entry} $design {
        if {![dict exists $stored $name]} {
            error "$path lacks the training corner $name of this sovita; train again"
        }
        set roles [dict get $stored $name roles]
        if {"promoted" in $roles} {
            set roles [lsearch -all -inline -not -regexp $roles {^(anchor|promoted)$}]
        }
        foreach key {process vddio vdd temp} {
            if {[dict get $stored $name corner $key] != [dict get $entry corner $key]} {
                error "$path has the training corner $name at another $key; train again"
            }
        }
        if {[lsort $roles] ne [lsort [dict get $entry roles]]} {
            error "$path gives the training corner $name the roles [join $roles ,], not [join [dict get $entry roles] ,]; train again"
        }
    }
    if {[dict size $stored] != [dict size $design]} {
        error "$path holds [dict size $stored] training corners, and this sovita trains [dict size $design]; train again"
    }
}

# A corner given on the command line, checked against the trained range
proc ::sovita::surrogate::checkCorner {process vddio vdd temp} {
    variable processes
    variable levels
    if {$process ni $processes} {
        error "unknown process '$process' (one of [join $processes {, }])"
    }
    foreach name {vddio vdd temp} {
        set text [set $name]
        set given($name) $text
        set value [::sovita::spice::decimal -$name $text]
        set $name $value
        set low [lindex [dict get $levels $name] 0]
        set high [lindex [dict get $levels $name] end]
        if {$value < $low || $value > $high} {
            error "-$name $text lies outside the trained range $low to $high"
        }
    }
    if {abs($vddio * 100 - round($vddio * 100)) > 1e-6} {
        error "-vddio $given(vddio) is not on the 10 mV grid of the tables"
    }
    return [dict create label predicted process $process vddio [expr {double($vddio)}] \
        vdd [expr {double($vdd)}] temp [expr {double($temp)}]]
}

# Held-out residuals of the corners near a prediction, as comment lines
proc ::sovita::surrogate::neighbourhood {model corner anchor} {
    set process [dict get $corner process]
    set target [offsets $corner]
    set nearest ""
    set nearestDistance Inf
    set worstCurrent 0.0
    dict for {name worst} [dict get $model residuals current] {
        set other [dict get $model corners $name corner]
        if {[dict get $other process] ne $process} {
            continue
        }
        set worstCurrent [expr {max($worstCurrent, [dict get $worst ratio])}]
        set distance 0.0
        foreach a [offsets $other] b $target {
            set distance [expr {$distance + ($a - $b) ** 2}]
        }
        if {$distance < $nearestDistance} {
            set nearestDistance $distance
            set nearest $name
        }
    }
    set lines [list "I-V tables predicted by the sovita surrogate at $process, VDDIO" \
        "[format %g [dict get $corner vddio]] V, VDD [format %g [dict get $corner vdd]] V,\
        [format %g [dict get $corner temp]] C, from anchor $anchor."]
    if {$nearest ne ""} {
        lappend lines "Held-out current residual of the nearest sparse corner $nearest:" \
            "  [format %.3f [dict get $model residuals current $nearest ratio]] of max(5%, 0.5 mA); worst of $process [format %.3f $worstCurrent]."
    }
    return $lines
}

# Default file of a prediction: the pad's signal name, process and corner, with . as p and - as m
proc ::sovita::surrogate::predictName {pad process corner} {
    return [string map {. p - m} [format "%s_%s_%.2f_%.2f_%g" [::sovita::ibis::signal $pad] \
        $process [dict get $corner vddio] [dict get $corner vdd] [dict get $corner temp]]].ibs
}

# sovita predict: the IBIS model of one pad at one corner
proc ::sovita::surrogate::command {args} {
    array set options [::sovita::spice::optionValues {-pad {} -process {} -vddio {} -vdd {} -temp {} -build build -out {} -jobs 1} $args]
    foreach key {-pad -process -vddio -vdd -temp} {
        if {$options($key) eq ""} {
            error "$key is not given"
        }
    }
    set corner [checkCorner $options(-process) $options(-vddio) $options(-vdd) $options(-temp)]
    ::sovita::pool::checkJobs $options(-jobs)
    set pad $options(-pad)
    ::sovita::plan::kind $pad
    set build [file normalize $options(-build)]
    if {![file isdirectory $build]} {
        error "the build folder $build does not exist; train $pad there first with sovita surrogate -pads $pad -build $options(-build)"
    }
    set out $options(-out)
    if {$out eq ""} {
        set out [file join $build predict [predictName $pad $options(-process) $corner]]
    }
    set out [file normalize $out]
    ::sovita::ibis::checkFileName [file tail $out]
    ::sovita::flow::writable [file dirname $out]
    if {[file exists $out] && (![file isfile $out] || ![file writable $out])} {
        error "can't write $out"
    }

    set lock [::sovita::flow::share $build "sovita predict $args"]
    try {
        return [Predict $pad $corner $build $out $options(-jobs)]
    } finally {
        file delete $lock
    }
}

proc ::sovita::surrogate::Predict {pad corner build out jobs} {
    set model [load [file join $build surrogate] $pad]

    # Tables from the fit, waveforms from the trends or from the corner's own runs
    set process [dict get $corner process]
    set predicted [predictTables $model $corner]
    set anchor [dict get $predicted anchor]
    set anchorData [dict get $model corners $anchor]
    set tables [dict get $predicted tables]
    set comments [neighbourhood $model $corner $anchor]
    set miss [dict get $predicted grid worst]
    puts "sovita: grid: [dict get $predicted grid count] points, worst own miss [format %.3f [dict get $miss ratio]] of\
        max(5%, 0.5 mA), [dict get $miss state] at pad [format %.2f [dict get $miss volt]] V"

    # Each edge from the trend or from the paired transient, as its held-out residual decides
    set paths [wavePaths $model $process]
    set waves [dict create]
    set ccomp [dict get $anchorData ccomp]
    set paired [lmap edge {rise fall} {expr {[dict get $paths $edge path] eq "pair" ? $edge : [continue]}}]
    if {$paired ne ""} {
        set swept [sweepCorner $pad $corner $build $jobs]
        set ccomp [dict get $swept ccomp]
        foreach edge $paired {
            foreach fixture {gnd vddio} {
                dict set waves $edge.$fixture [dict get $swept waves $edge.$fixture]
            }
        }
        lappend comments "C_comp comes from the AC run of the pad at this corner."
    }
    if {[llength $paired] < 2} {
        set trend [trendWaves $model $corner $anchor [behaveForm $tables [dict get $corner vddio] $ccomp] {gnd vddio}]
        foreach edge {rise fall} {
            if {$edge ni $paired} {
                foreach fixture {gnd vddio} {
                    dict set waves $edge.$fixture [dict get $trend $edge.$fixture]
                }
            }
        }
        lappend comments "A trend's edge drives these tables with the switching coefficients of" \
            "$anchor, shifted and stretched to the delay and edge-time trends."
    }
    foreach edge {rise fall} {
        set line [pathLine $process $edge [dict get $paths $edge]]
        puts "sovita: waveforms: $line"
        lappend comments {*}[::sovita::ibis::wrap "[string totitle $line 0 0]." 76]
    }
    set data [dict create iv $tables wave $waves ccomp $ccomp]
    dict set data ramp rise [::sovita::extract::ramp [dict get $waves rise.gnd]]
    dict set data ramp fall [::sovita::extract::ramp [dict get $waves fall.vddio]]
    if {[::sovita::plan::kind $pad] eq "io" && [dict exists $anchorData input]} {
        dict set data input [dict get $anchorData input]
        lappend comments "Vinl and Vinh are those of anchor $anchor."
    }
    if {[dict exists $model stage] && [dict get $model stage] ne ""} {
        set stage [dict get $model stage]
        lappend comments {*}[::sovita::ibis::wrap "The I-V fit is that of [dict get $stage from], the same output stage, whose\
            worst state residual on this pad's own sparse runs was [format %.3f [dict get $stage residual]] of max(5%, 0.5 mA)." 76]
    }
    set notes [list \
        "The typ column of this file is predicted by the sovita surrogate, which is fitted to ngspice runs of the pad at other corners. The min and max columns are not given." \
        "The Z, HIGH and LOW sums of the predicted tables are made monotonic per state by the writer's least-squares fit, Z first, and never per curve." \
        "The package is written as zero, because the models are of the bare die."]
    set checked [::sovita::checks::pad $pad [dict create typ $data] [dict create typ $corner]]
    foreach line [dict get $checked lines] {
        puts "sovita: checks: $line"
    }
    lappend comments {*}[dict get $checked comments]
    set text [::sovita::ibis::document [file tail $out] [list $pad] [dict create $pad [dict get $checked data]] \
        [dict create typ $corner] $notes [::sovita::flow::versions] predict [dict create $pad $comments]]
    ::sovita::spice::writeText $out $text
    puts "sovita: wrote $out, $pad predicted at $process, VDDIO [format %g [dict get $corner vddio]] V,\
        VDD [format %g [dict get $corner vdd]] V, [format %g [dict get $corner temp]] C from anchor $anchor"
    return $out
}

package provide sovita::surrogate 0.1
