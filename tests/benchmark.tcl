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

# Surrogate from an empty build folder, against direct full sweeps at the corners it predicts
proc surrogateCall {build} {
    global home pads
    file delete -force $build
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    if {[catch {exec tclsh [file join $home bin sovita] surrogate -pads $pads -build $build -jobs 2 \
            > $build.out 2>@1} message]} {
        error "sovita surrogate in $build failed: $message"
    }
    set report [::sovita::spice::readText [file join $build surrogate report.txt]]
    if {![regexp {trained in a call of \d+ pads?: runs (\d+), started (\d+), found in the cache (\d+)} $report -> total started cached]} {
        error "the surrogate report of $build has no line of run counts"
    }
    return [dict create total $total started $started cached $cached failed 0 \
        cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}] wall [expr {([clock milliseconds] - $wall) / 1000.0}]]
}

proc directCall {build} {
    global pads
    file delete -force $build
    set paths [::sovita::flow::netlists $build]
    set jobs {}
    dict for {name corner} [::sovita::plan::corners] {
        if {$name in $::sovita::plan::columns} {
            continue
        }
        dict set corner label $name
        foreach pad $pads {
            set entry [dict create corner $corner roles anchor]
            lappend jobs {*}[::sovita::surrogate::jobs $pad [dict create $name $entry] {} $paths]
        }
    }
    set cpu [::sovita::flow::cpuSeconds]
    set wall [clock milliseconds]
    lassign [::sovita::pool::run $build $jobs -jobs 2 -quiet 1] results counts
    return [dict create total [dict get $counts total] started [dict get $counts started] cached [dict get $counts cached] \
        failed [dict get $counts failed] cpu [expr {[::sovita::flow::cpuSeconds] - $cpu}] \
        wall [expr {([clock milliseconds] - $wall) / 1000.0}]]
}

package require sovita::surrogate
say "surrogate: sovita surrogate of [llength $pads] pads with 2 workers"
dict set results surrogate [surrogateCall [file join $folder surrogate]]
say "surrogate: [dict get $results surrogate]"
say "direct: full sweeps of [llength $pads] pads at the unseen corners with 2 workers"
dict set results direct [directCall [file join $folder direct]]
say "direct: [dict get $results direct]"

set lines [list "sovita pool and cache benchmark of [llength $pads] pads" \
    [format "%-8s %8s %8s %8s %8s %10s %8s" call workers runs started cached "CPU s" "wall s"]]
foreach {name workers} {cold2 2 repeat2 2 cold1 1 surrogate 2 direct 2} {
    set row [dict get $results $name]
    lappend lines [format "%-8s %8d %8d %8d %8d %10.1f %8.1f" $name $workers [dict get $row total] \
        [dict get $row started] [dict get $row cached] [dict get $row cpu] [dict get $row wall]]
}
lappend lines "surrogate: training of sovita surrogate from an empty build folder; direct: the full sweeps" \
    "(DC, four transients and AC) that the same pads need at each unseen corner"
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
foreach name {cold2 repeat2 cold1 surrogate direct} {
    if {[dict get $results $name failed] != 0} {
        puts stderr "bench: $name had [dict get $results $name failed] runs that failed for good"
        exit 1
    }
}
