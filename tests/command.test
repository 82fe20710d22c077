# Command line of sovita
source [file join [file dirname [info script]] common.tcl]

set build [scratch command]
set runs [scratch command-runs]
set others [scratch command-others]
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
} -result {1 {sovita: unknown option -pad (known: -build, -columns, -corners, -jobs, -launch, -out, -pads, -pins)}}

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

# Exit code, standard output and standard error of a call, kept apart
proc streams {args} {
    set err [file join $::others stderr.txt]
    set code 0
    if {[catch {exec tclsh [file join $::home bin sovita] {*}$args 2> $err} out details]} {
        set code [lindex [dict get $details -errorcode] 2]
    }
    set out [lsearch -all -inline -not -exact [split $out \n] "child process exited abnormally"]
    return [list $code [join $out \n] [readFile $err]]
}

test command-usage {an unknown subcommand is named on standard error with the usage, and exits 2} -body {
    lassign [streams frob] code out err
    list $code $out [lindex [split $err \n] 0] [string match "*sovita predict -pad PAD*" $err]
} -result {2 {} {sovita: unknown subcommand 'frob' (one of ibis, spice, surrogate, predict, help)} 1}

test command-help {help, -help, --help and -h print the usage on standard output and exit 0} -body {
    lmap word {help -help --help -h} {
        lassign [streams $word] code out err
        list $code [string match "usage: sovita ibis*" $out] $err
    }
} -result {{0 1 {}} {0 1 {}} {0 1 {}} {0 1 {}}}

test command-no-subcommand {a call without a subcommand says so and exits 2} -body {
    lassign [streams] code out err
    list $code [lindex [split $err \n] 0]
} -result {2 {sovita: no subcommand given}}

test command-usage-options {the usage names every option of every subcommand} -body {
    lassign [streams help] code out err
    set missing {}
    foreach {command options} {
        ibis {-pads -build -jobs -launch -out -corners -columns -pins}
        spice {-pad -pin -column -ibis -out}
        surrogate {-pads -build -jobs -launch}
        predict {-pad -process -vddio -vdd -temp -build -jobs -out}
    } {
        set line [lsearch -inline -regexp [split $out \n] "sovita $command "]
        foreach option $options {
            if {![regexp -- "$option\\M" $line]} {
                lappend missing "$command $option"
            }
        }
    }
    set missing
} -result {}

test command-number-options {a numeric option that is not a plain decimal, or has no value, is refused with its name} -body {
    set said {}
    foreach value {0x10 NaN { 25 }} {
        lappend said [sovita predict -pad $pad -process tt -vddio 3.3 -vdd 1.2 -temp $value -build $build]
    }
    lappend said [sovita predict -pad $pad -process tt -vddio 3.3 -vdd 1.2 -temp]
    lappend said [sovita predict -pad $pad -process tt -vddio 3.3 -temp -vdd 1.2]
    join $said \n
} -result {1 {sovita: -temp takes a plain decimal number, not '0x10'}
1 {sovita: -temp takes a plain decimal number, not 'NaN'}
1 {sovita: -temp takes a plain decimal number, not ' 25 '}
1 {sovita: option -temp has no value}
1 {sovita: option -temp has no value}}

test command-corner-fields {a corner table with a duplicate name, a garbled, far or hexadecimal value or an unknown process is refused before the first run, naming the corner and field} -body {
    set said {}
    foreach name {duplicate vdd_point vddio_far temp_far process_xx temp_hex} {
        lappend said [lindex [sovita ibis -pads $pad -corners [file join $::home tests cases corners $name.toml] -build $build] 1]
    }
    list [string map [list [file join $::home tests cases corners]/ {}] [join $said \n]] [glob -nocomplain -directory $build *]
} -match glob -result {{sovita: duplicate.toml: corner typ is given twice
sovita: vdd_point.toml: corner typ: vdd takes a plain decimal number, not '1.2.3'
sovita: vddio_far.toml: corner typ has vddio 33 V, outside 3 V to 3.6 V, the range of the specification's corners
sovita: temp_far.toml: corner typ lies at 200 C, outside -40 C to 125 C
sovita: process_xx.toml: corner typ has process 'xx', which the kit does not have (one of tt ss ff sf fs)
sovita: temp_hex.toml: corner typ: temp takes a plain decimal number, not '0x10'} {}}

test command-predict-surrogate-file {sovita predict refuses a changed surrogate file, and one of another pad, with the file's name and before any run} -body {
    set folder [file join $others predict-sur]
    file delete -force $folder
    set path [file join $folder surrogate $pad.sur]
    file mkdir [file dirname $path]
    set said {}
    foreach {from to} {-0.000221 -0.221 -0.000221 abc} {
        ::sovita::surrogate::save $path [fakeRecord $pad]
        writeFile $path [string map [list $from $to] [readFile $path]]
        lappend said [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $folder]
    }
    ::sovita::surrogate::save $path [fakeRecord $pad]
    set lines [split [readFile $path] \n]
    writeFile $path [join [lreplace $lines 5 5] \n]
    lappend said [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $folder]
    ::sovita::surrogate::save $path [fakeRecord sg13g2_IOPadTriOut16mA]
    lappend said [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $folder]
    list [string map [list $folder/ {}] [join $said \n]] [lsort [lmap item [glob -directory $folder *] {file tail $item}]]
} -result {{1 {sovita: surrogate/sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again}
1 {sovita: surrogate/sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again}
1 {sovita: surrogate/sg13g2_IOPadOut4mA.sur does not match its digest, so it was changed after training; train again}
1 {sovita: surrogate/sg13g2_IOPadOut4mA.sur is not a surrogate of sg13g2_IOPadOut4mA}} {predict surrogate}}

test command-predict-out {sovita predict refuses an output it can't write before it loads or runs anything} -body {
    set folder [file join $others predict-out]
    file delete -force $folder
    file mkdir $folder
    writeFile [file join $folder plain] "a file, not a folder\n"
    list [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $folder -out [file join $folder plain p.ibs]] \
        [lsort [lmap item [glob -directory $folder *] {file tail $item}]]
} -match glob -result {{1 {sovita: can't make the folder */plain: *}} plain}

test command-predict-no-build {sovita predict refuses a build folder that does not exist and makes nothing there} -body {
    set folder [file join $others predict-nobuild]
    file delete -force $folder
    set said [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build [file join $folder absent]]
    progress "refused: [lindex $said 1]"
    list [string map [list $folder/ {}] $said] [file exists $folder]
} -match glob -result {{1 {sovita: the build folder absent does not exist; train sg13g2_IOPadOut4mA there first with sovita surrogate -pads sg13g2_IOPadOut4mA -build absent}} 0}

test command-predict-name {the default name of a prediction is the pad's signal name, process and corner, as the usage gives it} -body {
    set name [::sovita::surrogate::predictName $pad tt [dict create vddio 3.15 vdd 1.14 temp -20]]
    lassign [streams help] code usage
    list $name [string match "*DIR/predict/<signal>_<process>_<vddio>_<vdd>_<temp>.ibs*" $usage] \
        [string match "*`<build>/predict/<signal>_<process>_<vddio>_<vdd>_<temp>.ibs`*" [readFile [file join $::home doc guide.md]]]
} -result {out4ma_tt_3p15_1p14_m20.ibs 1 1}

test command-predict-lock {sovita predict is refused while sovita ibis or surrogate holds the build folder, and they are refused while a prediction runs} -body {
    set folder [file join $others predict-lock]
    file delete -force $folder
    file mkdir $folder
    set me [list [pid] [::sovita::flow::started [pid]] "2026-12-20 10:00:00"]
    writeFile [file join $folder sovita.lock] "[linsert $me end {sovita ibis}]\n"
    set first [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $folder]
    file delete [file join $folder sovita.lock]
    writeFile [file join $folder sovita.predict.[pid].lock] "[linsert $me end {sovita predict}]\n"
    set second [sovita ibis -pads $pad -build $folder]
    set third [sovita surrogate -pads $pad -build $folder]
    list $first $second $third [lsort [lmap item [glob -directory $folder *] {file tail $item}]]
} -match glob -result {{1 {sovita: another sovita call runs in */predict-lock (process *, since 2026-12-20 10:00:00: sovita ibis); wait for it to end or give another -build folder}} {1 {sovita: sovita predict runs in */predict-lock (process *, since 2026-12-20 10:00:00: sovita predict); wait for it to end or give another -build folder}} {1 {sovita: sovita predict runs in *}} {ibis predict reports sovita.predict.*.lock surrogate}}

test command-predict-share {two predictions may share a build folder, and a stale prediction lock does not stop sovita ibis} -body {
    set folder [file join $others predict-share]
    file delete -force $folder
    file mkdir $folder
    set dead 4194000
    while {[file exists /proc/$dead]} {
        incr dead
    }
    set me [list [pid] [::sovita::flow::started [pid]] "2026-12-20 10:00:00" {sovita predict}]
    writeFile [file join $folder sovita.predict.[pid].lock] "$me\n"
    writeFile [file join $folder sovita.predict.$dead.lock] "[list $dead 12345 {2026-01-01 00:00:00} {sovita predict}]\n"
    set said [sovita predict -pad $pad -process tt -vddio 3.15 -vdd 1.14 -temp 85 -build $folder]
    file delete [file join $folder sovita.predict.[pid].lock]
    set lock [::sovita::flow::lock $folder test]
    file delete $lock
    list $said [lsort [lmap item [glob -nocomplain -directory $folder *.lock] {file tail $item}]]
} -match glob -result {{1 {sovita: no trained surrogate of sg13g2_IOPadOut4mA in */predict-share/surrogate; run sovita surrogate (make surrogate) first}} {}}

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
    writeFile [file join $runs behave sg13g2_IOPadOut16mA_typ.sp] \
        "* Behavioural model of sg13g2_IOPadOut16mA at typ, written by sovita spice from\n* model of an earlier call\n"
    set list [file join $runs behave written.txt]
    writeFile $list "[readFile $list]sg13g2_IOPadOut16mA_typ.sp\n"
} -body {
    sovita ibis -pads $pad -build $runs
    lsort [lmap path [glob -directory [file join $runs behave] *] {file tail $path}]
} -result {sg13g2_IOPadOut4mA_max.sp sg13g2_IOPadOut4mA_min.sp sg13g2_IOPadOut4mA_typ.sp written.txt}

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
} -result {{1 1 1} 1 114}

proc entryOf {run} {
    set line [reportLine [file join $::runs reports sovita.txt] "  $::pad.$run /*"]
    if {$line eq ""} {
        error "the report names no cache folder of $::pad.$run"
    }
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

# Digest of every file below the flow's own outputs
proc outputs {build} {
    set found {}
    foreach folder {ibis behave reports} {
        foreach path [lsort [glob -nocomplain -types f -directory [file join $build $folder] *]] {
            lappend found [file tail $path] [::sovita::spice::digest [readFile $path]]
        }
    }
    return $found
}

test command-out-elsewhere {a file written elsewhere has its report and subcircuits beside it and leaves the flow's own files alone} -body {
    set before [outputs $runs]
    set said [sovita ibis -pads $pad -build $runs -out [file join $runs other pads.ibs]]
    list $said [expr {[outputs $runs] eq $before}] [expr {[llength $before] > 0}] \
        [lindex [split [readFile [file join $runs other pads.txt]] \n] 0] \
        [reportLine [file join $runs other pads.ibs] {\[File Name\]*}] \
        [lsort [lmap path [glob -directory [file join $runs other pads_behave] *] {file tail $path}]]
} -match glob -result {{0 {sovita: report: */other/pads.txt}} 1 1 {sovita ibis report for pads.ibs} {?File Name?          pads.ibs} {sg13g2_IOPadOut4mA_max.sp sg13g2_IOPadOut4mA_min.sp sg13g2_IOPadOut4mA_typ.sp written.txt}}

test command-spice-stdout {sovita spice without -out writes the subcircuit to standard output and leaves the flow's own files alone} -body {
    set before [outputs $runs]
    lassign [streams spice -pad $pad -column min -ibis [file join $runs ibis sg13g2_io.ibs]] code out err
    list $code [regexp -line "^\\.subckt ${pad}_min pad iovdd iovss params: rise=1 delay=0 drive=1\$" $out] \
        [expr {$out eq [string trimright [readFile [file join $runs behave ${pad}_min.sp]]]}] $err [expr {[outputs $runs] eq $before}]
} -result {0 1 1 {} 1}

test command-interrupted-run {a run interrupted by SIGINT is run again with the same deck, and the file equals a clean call's} -body {
    set clean [::sovita::spice::digest [readFile [file join $runs ibis sg13g2_io.ibs]]]
    file delete -force [entryOf typ.rise.gnd]
    set call [open [list | tclsh [file join $::home bin sovita] ibis -pads $pad -build $runs -jobs 1 2>@1] r]
    set owner [pid $call]

    # Interrupt the one ngspice run that the call starts, by count of polls
    set spice ""
    for {set poll 0} {$poll < 1000 && $spice eq ""} {incr poll} {
        after 10
        if {[catch {exec pgrep -P $owner ngspice} spice] || ![string is integer -strict $spice]} {
            set spice ""
        }
    }
    after 100
    catch {exec kill -INT $spice}
    set output [read $call]
    set code [catch {close $call}]
    set report [file join $runs reports sovita.txt]
    list [expr {$spice ne ""}] $code [reportLine $report "runs:*"] [reportLine $report "$pad.typ.rise.gnd passed*"] \
        [string match "*attempt 1: ngspice was killed by SIGINT*run again with the same deck*" [reportLine $report "  $pad.typ.rise.gnd *"]] \
        [expr {[::sovita::spice::digest [readFile [file join $runs ibis sg13g2_io.ibs]]] eq $clean}]
} -result {1 0 {runs: 18, started: 2, found in the cache: 17, failed for good: 0} {sg13g2_IOPadOut4mA.typ.rise.gnd passed on a second run of the same deck} 1 1}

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
} -result {{1 {sovita: no pad could be modelled, so no IBIS file was written and sg13g2_io.ibs was removed}} {sovita: left out sg13g2_IOPadOut4mA: sg13g2_IOPadOut4mA.typ.rise.gnd: ngspice exited with status 3} {runs: 18, started: 2, found in the cache: 17, failed for good: 1} {  sg13g2_IOPadOut4mA: sg13g2_IOPadOut4mA.typ.rise.gnd: ngspice exited with status 3} 0}

test command-callback-error {an error raised inside a pool callback ends the call with exit 1 and names the run} -body {
    # Fill the cache first, so that the AC run is the only one to store
    sovita ibis -pads $pad -build $runs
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
