# Command line of sovita
source [file join [file dirname [info script]] common.tcl]

set build [scratch command]
set runs [scratch command-runs]
set pad sg13g2_IOPadOut4mA

proc sovita {args} {
    set code [catch {exec tclsh [file join $::home bin sovita] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

# Files below a folder with their sizes, to show that a call left them alone
proc snapshot {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[snapshot $path]
        } else {
            lappend found [list $path [file size $path] [file mtime $path]]
        }
    }
    return [lsort $found]
}

proc models {path name} {
    return [regexp -all -line "^\\\[Model\\\]\\s+$name\$" [readFile $path]]
}

proc reportLine {path pattern} {
    return [lsearch -inline -glob [split [readFile $path] \n] $pattern]
}

# Refused before anything is made

test command-unknown-pad {an unknown pad name stops before any run and writes nothing} -body {
    list {*}[sovita ibis -pads nokit_pad -build $build] [glob -nocomplain -directory $build *]
} -result {1 {sovita: unknown pad 'nokit_pad' (known: sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA)} {}}

test command-unknown-option {an unknown option is named} -body {
    sovita ibis -pad sg13g2_IOPadOut16mA -build $build
} -result {1 {sovita: unknown option -pad (known: -build, -columns, -corners, -jobs, -launch, -out, -pads)}}

test command-columns {a file without all three columns is refused} -body {
    list [sovita ibis -pads $pad -columns {typ max} -build $build] [sovita ibis -pads $pad -columns {typ min max max} -build $build]
} -result {{1 {sovita: an IBIS file needs the columns typ, min and max (given: typ max)}} {1 {sovita: an IBIS file needs the columns typ, min and max (given: typ min max max)}}}

test command-no-kit {a kit root that does not exist is named, and nothing is run} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
} -body {
    list {*}[sovita ibis -pads sg13g2_IOPadOut16mA -build $build] [glob -nocomplain -directory $build *]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {sovita: no ihp-sg13g2 kit under PDK_ROOT (/nokit)} {}}

test command-usage {an unknown command prints the usage} -body {
    sovita train
} -result {1 {       sovita predict -pad PAD -process P -vddio V -vdd V -temp T ?-build DIR? ?-out FILE?}}

test command-surrogate-options {sovita surrogate refuses bad options before any run} -body {
    set said {}
    foreach arguments [list {-pads nokit_pad} [list -pads "$pad $pad"] [list -pads $pad -jobs 0] {-pads {}}] {
        lappend said [sovita surrogate {*}$arguments -build $build]
    }
    join $said \n
} -match glob -result {1 {sovita: unknown pad 'nokit_pad' *}
1 {sovita: a pad is named twice in -pads}
1 {sovita: -jobs takes a whole number from 1 to 999, not '0'}
1 {sovita: -pads needs one pad name or more}}

test command-duplicate-pad {a pad named twice is refused before any run} -body {
    list {*}[sovita ibis -pads "$pad sg13g2_IOPadOut16mA $pad" -build $build] [glob -nocomplain -directory $build *]
} -result {1 {sovita: sg13g2_IOPadOut4mA is named twice in -pads} {}}

test command-jobs-bad {a worker count that is not a plain whole number of 1 or more is refused before any run} -body {
    set said {}
    foreach count {0 -1 abc 0x2 { 2}} {
        lappend said [sovita ibis -pads $pad -jobs $count -build $build]
    }
    list $said [glob -nocomplain -directory $build *]
} -result {{{1 {sovita: -jobs takes a whole number from 1 to 999, not '0'}} {1 {sovita: -jobs takes a whole number from 1 to 999, not '-1'}} {1 {sovita: -jobs takes a whole number from 1 to 999, not 'abc'}} {1 {sovita: -jobs takes a whole number from 1 to 999, not '0x2'}} {1 {sovita: -jobs takes a whole number from 1 to 999, not ' 2'}}} {}}

test command-launch-missing {a launch prefix that is no command is refused before any run} -body {
    sovita ibis -pads $pad -launch {nokit_launcher -n1} -build $build
} -result {1 {sovita: -launch names 'nokit_launcher', which is not a command on the PATH}}

test command-corner-hot {a corner table with a corner at 126 C is refused before any run} -body {
    list {*}[sovita ibis -pads $pad -corners [file join $::home tests cases corners hot.toml] -build $build] \
        [glob -nocomplain -directory $build *]
} -match glob -result {1 {sovita: *hot.toml: corner typ lies at 126 C, outside -40 C to 125 C} {}}

test command-out-upper {an upper-case file name is refused before any run} -body {
    list {*}[sovita ibis -pads $pad -out [file join $build Pads.IBS] -build $build] [glob -nocomplain -directory $build *]
} -match glob -result {1 {sovita: 'Pads.IBS' is no IBIS file name: it must be lower case*} {}}

test command-out-unwritable {an output folder that can't be made is found before any run} -body {
    writeFile [file join $build plain] "a file, not a folder\n"
    list {*}[sovita ibis -pads $pad -out [file join $build plain pads.ibs] -build $build] \
        [lsort [lmap path [glob -nocomplain -directory $build *] {file tail $path}]]
} -match glob -result {1 {sovita: can't make the folder */plain: *} plain}

# Runs of one pad, then the same call on a damaged cache

test command-first-run {one pad at three columns starts 18 runs and writes its model} -body {
    progress "writing $pad from 18 runs"
    set said [sovita ibis -pads $pad -build $runs]
    set report [file join $runs reports sovita.txt]
    list $said [reportLine $report runs:*] [models [file join $runs ibis sg13g2_io.ibs] $pad] \
        [reportLine $report "ngspice *"] [reportLine [file join $runs ibis sg13g2_io.ibs] "| ngspice *"]
} -match glob -result [list {0 {sovita: report: */reports/sovita.txt}} {runs: 18, started: 18, found in the cache: 0, failed for good: 0} 1 \
    {ngspice  45} {| ngspice 45}]

test command-repeat {a repeated call starts no run} -body {
    sovita ibis -pads $pad -build $runs
    reportLine [file join $runs reports sovita.txt] runs:*
} -result {runs: 18, started: 0, found in the cache: 18, failed for good: 0}

test command-behave {the flow writes the behavioural model of each column, and no model of an earlier call stays} -setup {
    writeFile [file join $runs behave sg13g2_IOPadOut16mA_typ.sp] "* model of an earlier call\n"
} -body {
    sovita ibis -pads $pad -build $runs
    lsort [lmap path [glob -directory [file join $runs behave] *] {file tail $path}]
} -result {sg13g2_IOPadOut4mA_max.sp sg13g2_IOPadOut4mA_min.sp sg13g2_IOPadOut4mA_typ.sp}

test command-bad-input-cache {bad input leaves the cache as it was} -setup {
    set saved $::env(PDK_ROOT)
} -body {
    set before [snapshot [file join $runs cache]]
    set said [list [sovita ibis -pads nokit_pad -build $runs] \
        [sovita ibis -pads $pad -corners [file join $::home tests cases corners hot.toml] -build $runs]]
    set ::env(PDK_ROOT) /nokit
    lappend said [sovita ibis -pads $pad -build $runs]
    set ::env(PDK_ROOT) $saved
    list [lmap item $said {lindex $item 0}] [expr {[snapshot [file join $runs cache]] eq $before}] [llength $before]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{1 1 1} 1 96}

proc entryOf {run} {
    set line [reportLine [file join $::runs reports sovita.txt] "  $::pad.$run *"]
    return [lindex $line 1]
}

test command-damaged-cache {stale folders, a partial entry and an unreadable entry give a complete file} -body {
    set dead 4194000
    while {[file exists /proc/$dead]} {
        incr dead
    }
    file mkdir [file join $runs out $pad.typ.iv.tmp] [file join $runs cache 0123.tmp] [file join $runs run $dead-1]
    writeFile [file join $runs out $pad.typ.iv.tmp deck.sp] "* stale\n"
    writeFile [file join $runs run $dead-1 z.raw] "Title: partial\n"

    # Cut the Z sweep of one entry and garble the record of another
    set raw [file join [entryOf min.iv] z.raw]
    set stream [open $raw r+]
    chan truncate $stream [expr {[file size $raw] / 2}]
    close $stream
    writeFile [file join [entryOf max.ccomp] meta.txt] "status"

    set said [sovita ibis -pads $pad -build $runs]
    set report [file join $runs reports sovita.txt]
    list $said [reportLine $report runs:*] [reportLine $report "pool wakes:*"] [file exists [file join $runs run $dead-1]] \
        [models [file join $runs ibis sg13g2_io.ibs] $pad]
} -match glob -result {{0 *} {runs: 18, started: 2, found in the cache: 16, failed for good: 0} {pool wakes: 2, bounded by the runs started} 0 1}

test command-out-elsewhere {a file written elsewhere has its report beside it and leaves build/reports alone} -body {
    set report [file join $runs reports sovita.txt]
    set before [readFile $report]
    set mtime [file mtime $report]
    set said [sovita ibis -pads $pad -build $runs -out [file join $runs other pads.ibs]]
    list $said [expr {[readFile $report] eq $before && [file mtime $report] == $mtime}] \
        [lindex [split [readFile [file join $runs other pads.txt]] \n] 0] \
        [reportLine [file join $runs other pads.ibs] {\[File Name\]*}]
} -match glob -result {{0 {sovita: report: */other/pads.txt}} 1 {sovita ibis report for pads.ibs} {?File Name?          pads.ibs}}

test command-two-calls {a second call in the same build folder is refused while the first runs, and the first writes its pad} -body {
    file delete -force [entryOf typ.ccomp]
    set gate [file join $runs gate]
    file delete $gate
    set launch [list sh -c "n=0; while \[ ! -e $gate \] && \[ \$n -lt 600 \]; do sleep 0.1; n=\$((n+1)); done; exec \"\$@\"" sh]
    set first [open [list | tclsh [file join $::home bin sovita] ibis -pads $pad -build $runs -launch $launch 2>@1] r]

    # Wait for the first call's lock, by count of polls
    set lock [file join $runs sovita.lock]
    for {set poll 0} {$poll < 400 && ![file exists $lock]} {incr poll} {
        after 50
    }
    set second [sovita ibis -pads sg13g2_IOPadOut16mA -build $runs]
    writeFile $gate ""
    set output [read $first]
    set code [catch {close $first}]
    list [expr {$poll < 400}] $second $code [models [file join $runs ibis sg13g2_io.ibs] $pad] \
        [models [file join $runs ibis sg13g2_io.ibs] sg13g2_IOPadOut16mA] \
        [file exists $lock]
} -match glob -result {1 {1 {sovita: another sovita call runs in */command-runs (process *, since *: sovita ibis -pads sg13g2_IOPadOut4mA *); wait for it to end or give another -build folder}} 0 1 0 0}

test command-stale-lock {a lock left by a call that has ended is taken over} -body {
    set dead 4194000
    while {[file exists /proc/$dead]} {
        incr dead
    }
    writeFile [file join $runs sovita.lock] [list $dead 12345 "2026-01-01 00:00:00" "sovita ibis"]\n
    list [lindex [sovita ibis -pads $pad -build $runs] 0] [file exists [file join $runs sovita.lock]]
} -result {0 0}

test command-left-out {a pad whose run fails every retry is left out, named on standard error and in the report} -body {
    file delete -force [entryOf typ.rise.gnd]
    set said [sovita ibis -pads $pad -build $runs -launch {sh -c {exit 3} sh}]
    set code [catch {exec tclsh [file join $::home bin sovita] ibis -pads $pad -build $runs -launch {sh -c {exit 3} sh} 2>@1} output]
    set report [file join $runs reports sovita.txt]
    list $said [lsearch -inline -glob [split $output \n] "sovita: left out*"] [reportLine $report runs:*] \
        [reportLine $report "  $pad: *"] [file exists [file join $runs ibis sg13g2_io.ibs]]
} -result {{1 {sovita: no pad could be modelled, so no IBIS file was written and sg13g2_io.ibs was removed}} {sovita: left out sg13g2_IOPadOut4mA: sg13g2_IOPadOut4mA.typ.rise.gnd: ngspice exited with status 3} {runs: 18, started: 3, found in the cache: 17, failed for good: 1} {  sg13g2_IOPadOut4mA: sg13g2_IOPadOut4mA.typ.rise.gnd: ngspice exited with status 3} 0}

test command-callback-error {an error raised inside a pool callback ends the call with exit 1 and names the run} -body {
    file delete -force [entryOf typ.ccomp]
    set script [writeFile [file join $build planted.tcl] [string map [list @HOME@ $::home] {
        lappend auto_path @HOME@/lib
        package require sovita::flow
        proc ::sovita::cache::store {args} {
            error "planted error in the cache store"
        }
        set argv [lrange $argv 0 end]
        source @HOME@/bin/sovita
    }]]
    set code [catch {exec tclsh $script ibis -pads $pad -build $runs 2>@1} output]
    list $code [lindex [split [string trim $output] \n] end-1] [file exists [file join $runs sovita.lock]]
} -match glob -result {1 {sovita: pool: run sg13g2_IOPadOut4mA.typ.ccomp in *-?: planted error in the cache store} 0}

cleanupTests
