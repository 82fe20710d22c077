# Benchmark of the pool and cache
set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require sovita::flow

set pads $::sovita::plan::pads
if {[lindex $argv 0] eq "-pads"} {
    set pads [lindex $argv 1]
}
set folder [file join $home build bench]
file mkdir $folder

# One call of sovita ibis, with its runs, CPU seconds and wall time
proc call {build workers} {
    global home pads
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    set code [catch {exec tclsh [file join $home bin sovita] ibis -pads $pads -build $build -jobs $workers \
        > [file join [file dirname $build] [file tail $build].out] 2>@1} message]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}]
    if {$code} {
        error "sovita ibis in $build failed: $message"
    }
    set report [::sovita::spice::readText [file join $build reports sovita.txt]]
    if {![regexp {runs: (\d+), started: (\d+), found in the cache: (\d+), failed for good: (\d+)} $report -> total started cached failed]} {
        error "the report of $build has no line of run counts"
    }
    return [dict create total $total started $started cached $cached failed $failed cpu $cpu wall $wall]
}

proc say {text} {
    puts "bench: $text"
    flush stdout
}

# Cold calls with two workers and one, then a repeat
set versions [::sovita::flow::versions]
set results [dict create]
foreach {name workers fresh} {cold2 2 1 repeat2 2 0 cold1 1 1} {
    set build [file join $folder jobs$workers]
    if {$fresh} {
        file delete -force $build
    }
    say "$name: sovita ibis of [llength $pads] pads with $workers workers in $build"
    dict set results $name [call $build $workers]
    say "$name: [dict get $results $name]"
}

# Training of one pad from an empty build folder
proc surrogateCall {build pad} {
    global home
    file delete -force $build
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    if {[catch {exec tclsh [file join $home bin sovita] surrogate -pads $pad -build $build -jobs 2 \
            > $build.out 2>@1} message]} {
        error "sovita surrogate of $pad in $build failed: $message"
    }
    set report [::sovita::spice::readText [file join $build surrogate report.txt]]
    if {![regexp {trained in a call of \d+ pads?: runs (\d+), started (\d+), found in the cache (\d+)} $report -> total started cached]} {
        error "the surrogate report of $build has no line of run counts"
    }
    return [dict create total $total started $started cached $cached failed 0 \
        cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}] wall [expr {([clock milliseconds] - $wall) / 1000.0}]]
}

# Unseen corners of the limits file
proc unseenCorners {} {
    set found [dict create]
    dict for {name corner} [::sovita::plan::corners] {
        if {$name ni $::sovita::plan::columns} {
            dict set found $name [dict merge $corner [dict create label $name]]
        }
    }
    return $found
}

# sovita predict of one pad at every unseen corner, in the trained folder
proc predictCalls {build pad} {
    global home
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    set count 0
    file mkdir [file join $build predict]
    dict for {name corner} [unseenCorners] {
        set out [file join $build predict [string tolower $name].ibs]
        if {[catch {exec tclsh [file join $home bin sovita] predict -pad $pad -process [dict get $corner process] \
                -vddio [dict get $corner vddio] -vdd [dict get $corner vdd] -temp [dict get $corner temp] \
                -build $build -out $out -jobs 1 > $out.out 2>@1} message]} {
            error "sovita predict of $pad at $name failed: $message"
        }
        incr count
    }
    return [dict create corners $count cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}] \
        wall [expr {([clock milliseconds] - $wall) / 1000.0}]]
}

# Full sweeps (DC, four transients and AC) of one pad at every unseen corner
proc directCall {build pad} {
    file delete -force $build
    set paths [::sovita::flow::netlists $build]
    set jobs {}
    dict for {name corner} [unseenCorners] {
        set entry [dict create corner $corner roles anchor]
        lappend jobs {*}[::sovita::surrogate::jobs $pad [dict create $name $entry] {} $paths]
    }
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    lassign [::sovita::pool::run $build $jobs -jobs 2 -quiet 1] results counts
    return [dict create corners [dict size [unseenCorners]] total [dict get $counts total] started [dict get $counts started] \
        cached [dict get $counts cached] failed [dict get $counts failed] cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}] \
        wall [expr {([clock milliseconds] - $wall) / 1000.0}]]
}

# Held-out state residual of the other pads of a trained pad's output stage, from a few
# sparse runs of theirs at corners of its training set, predicted by its fit
proc stageCall {build pad} {
    regexp {(\d+mA)$} $pad -> drive
    set model [::sovita::surrogate::load [file join $build surrogate] $pad]
    set paths [::sovita::flow::netlists $build]
    set chosen [dict create]
    dict for {name data} [dict get $model corners] {
        set process [dict get $data corner process]
        if {"sparse" in [dict get $data roles] && ![dict exists $chosen $process]} {
            dict set chosen $process $name
        }
    }
    set found [dict create]
    foreach other $::sovita::plan::pads {
        if {$other eq $pad || ![string match *$drive $other]} {
            continue
        }
        set jobs {}
        dict for {process name} $chosen {
            set corner [dict merge [dict get $model corners $name corner] [dict create label stage.$name]]
            lappend jobs [dict create id $other.$name deck [list ::sovita::surrogate::sparseDeck $other $corner \
                [dict get $model axis] $paths] outputs [dict create sparse.raw [list ::sovita::plan::sweepHolds \
                [llength [dict get $model axis]] {axis low high zlow zhigh}]]]
        }
        lassign [::sovita::pool::run $build $jobs -jobs 2 -quiet 1] results
        set worst 0.0
        dict for {process name} $chosen {
            set result [dict get $results $other.$name]
            if {[dict get $result status] ne "ok"} {
                error "the sparse run of $other at $name failed: [dict get $result message]"
            }
            set raw [::sovita::spice::readRaw [file join [dict get $result folder] sparse.raw]]
            set sparse [dict create axis [::sovita::spice::vector $raw axis]]
            foreach state {low high zlow zhigh} {
                dict set sparse $state [lmap amp [::sovita::spice::vector $raw $state] {expr {-$amp}}]
            }
            set corner [dict get $model corners $name corner]
            set anchor [::sovita::surrogate::nearestAnchor [dict get $model corners] $corner]
            set residual [::sovita::surrogate::stateResidual [dict get $model corners $anchor] \
                [::sovita::surrogate::coefficientsOf [dict get $model dc fits]] [dict get $model axis] \
                [dict get $model coordinates] $corner $sparse]
            set worst [expr {max($worst, [dict get $residual ratio])}]
        }
        dict set found $other $worst
    }
    return $found
}

package require sovita::surrogate
set training [dict create]
foreach pad $pads {
    set build [file join $folder surrogate $pad]
    file mkdir [file dirname $build]
    say "surrogate: sovita surrogate of $pad with 2 workers in $build"
    dict set training $pad [surrogateCall $build $pad]
    say "surrogate: $pad [dict get $training $pad]"
    say "predict: sovita predict of $pad at the unseen corners"
    dict set training $pad predict [predictCalls $build $pad]
    say "predict: $pad [dict get $training $pad predict]"
    say "direct: full sweeps of $pad at the unseen corners with 2 workers"
    dict set training $pad direct [directCall [file join $folder direct $pad] $pad]
    say "direct: $pad [dict get $training $pad direct]"
    say "stage: sparse runs of the other pads of the output stage of $pad"
    dict set training $pad stage [stageCall $build $pad]
    say "stage: $pad [dict get $training $pad stage]"
}

set lines [list "sovita pool and cache benchmark of [llength $pads] pads" \
    [format "%-8s %8s %8s %8s %8s %10s %8s" call workers runs started cached "CPU s" "wall s"]]
foreach {name workers} {cold2 2 repeat2 2 cold1 1} {
    set row [dict get $results $name]
    lappend lines [format "%-8s %8d %8d %8d %8d %10.1f %8.1f" $name $workers [dict get $row total] \
        [dict get $row started] [dict get $row cached] [dict get $row cpu] [dict get $row wall]]
}
lappend lines "" "Surrogate of each pad: training from an empty build folder, one prediction and the full sweeps" \
    "(DC, four transients and AC) at each of the [dict size [unseenCorners]] unseen corners, in CPU seconds, and the corners after" \
    "which the training is repaid" \
    [format "%-24s %6s %10s %10s %10s %8s" pad runs training predict direct repaid]
foreach pad $pads {
    set row [dict get $training $pad]
    set predict [expr {[dict get $row predict cpu] / [dict get $row predict corners]}]
    set direct [expr {[dict get $row direct cpu] / [dict get $row direct corners]}]
    lappend lines [format "%-24s %6d %10.1f %10.2f %10.2f %8s" $pad [dict get $row started] [dict get $row cpu] \
        $predict $direct [::sovita::surrogate::repaid [dict get $row cpu] $predict $direct]]
}
lappend lines "" "Worst state residual of the other pads of each output stage, from sparse runs at one corner" \
    "of each process of the trained pad's training set, as a ratio to max(5%, 0.5 mA):"
foreach pad $pads {
    dict for {other ratio} [dict get $training $pad stage] {
        lappend lines [format "  %-24s by the fit of %-24s %7.3f" $other $pad $ratio]
    }
}
dict for {tool version} $versions {
    lappend lines "$tool $version"
}
::sovita::spice::writeText [file join $home build reports bench.txt] "[join $lines \n]\n"
puts [join $lines \n]

# A repeated call that starts a run, or any failed run, fails the benchmark
if {[dict get $results repeat2 started] != 0} {
    puts stderr "bench: the repeated call started [dict get $results repeat2 started] runs, where it must start none"
    exit 1
}
foreach name {cold2 repeat2 cold1} {
    if {[dict get $results $name failed] != 0} {
        puts stderr "bench: $name had [dict get $results $name failed] runs that failed for good"
        exit 1
    }
}
foreach pad $pads {
    if {[dict get $training $pad direct failed] != 0} {
        puts stderr "bench: the direct sweeps of $pad had [dict get $training $pad direct failed] runs that failed for good"
        exit 1
    }
}
