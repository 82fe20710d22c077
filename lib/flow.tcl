# Stages of sovita in order

package require Tcl 8.6
package require sovita::spice
package require sovita::netlist
package require sovita::plan
package require sovita::cache
package require sovita::pool
package require sovita::extract
package require sovita::ibis
package require sovita::pins
package require sovita::checks
package require sovita::grid
package require sovita::behave

namespace eval ::sovita::flow {}

# CPU seconds of this process and its finished children
proc ::sovita::flow::cpuSeconds {} {
    set stream [open /proc/self/stat r]
    set fields [split [lindex [split [read $stream] )] end]]
    close $stream
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

proc ::sovita::flow::say {text} {
    puts "sovita: $text"
    flush stdout
}

# Netlist copy and diode copy under build
proc ::sovita::flow::netlists {build} {
    set kit [::sovita::spice::kit]
    set outputs [lmap pad $::sovita::plan::pads {expr {[::sovita::plan::kind $pad] eq "output" ? $pad : [continue]}}]
    set name [file tail [dict get $kit netlist]]
    set netlist [file join $build netlist $name]
    ::sovita::netlist::copy [dict get $kit netlist] $netlist $outputs
    if {![::sovita::kit::has diodes]} {
        say "netlist: copied the kit's $name with [llength $outputs] driver-off variants, kit diodes unchanged"
        return [dict create netlist [file normalize $netlist] diodes ""]
    }
    set diodes [file join $build netlist [file tail [::sovita::kit::get diodes file]]]
    set changed [::sovita::netlist::diodeCopy [file join [dict get $kit root] [::sovita::kit::get diodes file]] $diodes]
    say "netlist: copied the kit's $name with [llength $outputs] driver-off variants, diode copy with $changed transit times set to zero"
    return [dict create netlist [file normalize $netlist] diodes [file normalize $diodes]]
}

# Sweeps of one pad and column, from its DC run
proc ::sovita::flow::sweeps {pad column results} {
    set folder [dict get $results $pad.$column.iv folder]
    return [dict create low [::sovita::extract::sweep [file join $folder low.raw] vpad] \
        high [::sovita::extract::sweep [file join $folder high.raw] vpad] \
        z [::sovita::extract::sweep [file join $folder z.raw] [::sovita::plan::zSource $pad]]]
}

# Tables of one pad and column from its finished runs
proc ::sovita::flow::extractColumn {pad column results grid sweeps} {
    set corner [::sovita::plan::column $column]
    set folder [dict get $results $pad.$column.iv folder]
    set data [dict create iv [::sovita::extract::ivTables [dict get $sweeps low] [dict get $sweeps high] \
        [dict get $sweeps z] [dict get $corner vddio] $grid]]
    foreach edge {rise fall} {
        foreach fixture {gnd vddio} {
            set path [file join [dict get $results $pad.$column.$edge.$fixture folder] vt.raw]
            dict set data wave $edge.$fixture [::sovita::extract::waveform $path \
                [::sovita::plan::stimulusCross] [::sovita::plan::runEnd $pad]]
        }
    }
    dict set data ramp rise [::sovita::extract::ramp [dict get $data wave rise.gnd]]
    dict set data ramp fall [::sovita::extract::ramp [dict get $data wave fall.vddio]]
    dict set data ccomp [::sovita::extract::ccomp \
        [file join [dict get $results $pad.$column.ccomp folder] ccomp.raw] $::sovita::plan::ccompFrequency]
    if {[::sovita::plan::kind $pad] eq "io"} {
        dict set data input [::sovita::extract::inputThresholds [file join $folder input.raw] [dict get $corner vdd]]
    }
    return $data
}

# Options of a call, each checked before the first run
proc ::sovita::flow::options {arguments} {
    # Take the kit first, because it gives the pads and the corner table
    set at [lsearch -exact $arguments -kit]
    if {$at >= 0 && $at % 2 == 0} {
        if {$at + 1 >= [llength $arguments]} {
            error "option -kit has no value"
        }
        ::sovita::kit::use [lindex $arguments $at+1]
        set arguments [lreplace $arguments $at $at+1]
    } else {
        ::sovita::kit::use sg13g2_io
    }

    array set options [::sovita::spice::optionValues [list -pads $::sovita::plan::pads \
        -columns $::sovita::plan::columns -build build -jobs 2 -launch {} -out {} -corners {} -pins {}] $arguments]

    # Pads and columns
    if {[catch {llength $options(-pads)}] || [llength $options(-pads)] == 0} {
        error "-pads needs one pad name or more"
    }
    set seen {}
    foreach pad $options(-pads) {
        ::sovita::plan::kind $pad
        if {$pad in $seen} {
            error "$pad is named twice in -pads"
        }
        lappend seen $pad
    }
    if {[catch {lsort -unique $options(-columns)} unique] || [llength $unique] != [llength $options(-columns)]
            || $unique ne [lsort $::sovita::plan::columns]} {
        error "an IBIS file needs the columns typ, min and max (given: $options(-columns))"
    }
    ::sovita::pool::checkJobs $options(-jobs)
    ::sovita::pool::checkLaunch $options(-launch)

    # Package pins
    set pinList {}
    if {$options(-pins) ne ""} {
        set pinList [::sovita::pins::read $options(-pins) $options(-pads)]
    }

    # Kit and corners
    ::sovita::spice::kit
    if {$options(-corners) ne ""} {
        set ::sovita::plan::cornerFile [file normalize $options(-corners)]
    }
    foreach column $options(-columns) {
        ::sovita::plan::column $column
    }

    # Folders that will be written
    # The report and the behavioural models go beside a file written elsewhere, so that
    # such a call leaves the flow's own files alone
    set build [file normalize $options(-build)]
    set default [file join $build ibis [::sovita::kit::get name].ibs]
    set out [expr {$options(-out) eq "" ? $default : [file normalize $options(-out)]}]
    ::sovita::ibis::checkFileName [file tail $out]
    if {$out eq $default} {
        set report [file join $build reports sovita.txt]
        set behave [file join $build behave]
    } else {
        set report "[file rootname $out].txt"
        set behave "[file rootname $out]_behave"
    }

    # Refuse to write over an input or over a file that sovita did not write
    foreach {option input} [list -pins $options(-pins) -corners $options(-corners)] {
        foreach output [list $out $report] {
            if {$input ne "" && [::sovita::spice::sameFile $input $output]} {
                error "$output is the $option file $input, which the call would replace; give another -out"
            }
        }
    }
    claim $build $report $behave $options(-pads) $options(-columns)

    foreach folder [list $build [file dirname $out] [file dirname $report] [file dirname $behave]] {
        writable $folder
    }
    return [dict create pads $options(-pads) columns $options(-columns) workers $options(-jobs) \
        launch $options(-launch) build $build out $out report $report behave $behave pinList $pinList]
}

# First line of a file, or "" where it can't be read
proc ::sovita::flow::firstLine {path} {
    if {![file isfile $path] || [catch {open $path r} stream]} {
        return ""
    }
    chan configure $stream -encoding iso8859-1
    set failed [catch {gets $stream} line]
    close $stream
    return [expr {$failed ? "" : $line}]
}

# Whether a file holds a subcircuit that ::sovita::behave::subckt wrote, by its header
proc ::sovita::flow::ownSubckt {path} {
    return [regexp {^\* Behavioural model of \S+ at \S+, written by sovita spice from$} [firstLine $path]]
}

# List of the subcircuits that sovita ibis wrote in a folder, each call rewriting it
proc ::sovita::flow::listPath {folder} {
    return [file join $folder written.txt]
}

proc ::sovita::flow::listHeader {} {
    return "# Subcircuits written in this folder by sovita ibis, one file a line"
}

# File names on the list of a folder, "" where it has none
proc ::sovita::flow::listed {folder} {
    set path [listPath $folder]
    if {![file exists $path]} {
        return {}
    }
    set names {}
    foreach line [lrange [split [::sovita::spice::readText $path] \n] 1 end] {
        # Take bare names only, so that a garbled line can't point outside the folder
        if {[regexp {^[^/\\]+\.sp$} $line] && $line ni $names} {
            lappend names $line
        }
    }
    return $names
}

proc ::sovita::flow::writeList {folder names} {
    ::sovita::spice::writeText [listPath $folder] "[join [linsert $names 0 [listHeader]] \n]\n"
}

# Whether a lock file is one that lockText writes. An empty file is taken for a lock that
# a call had made but not yet filled when it ended.
proc ::sovita::flow::lockShaped {path} {
    if {![file isfile $path] || [catch {::sovita::spice::readText $path} text]} {
        return 0
    }
    if {[string trim $text] eq ""} {
        return 1
    }
    return [expr {![catch {llength $text} count] && $count == 4
        && [string is integer -strict [lindex $text 0]] && [string is integer [lindex $text 1]]
        && [string match "sovita *" [lindex $text 3]]}]
}

# Refusal of a call that would replace or remove a file sovita did not write
proc ::sovita::flow::claim {build report behave pads columns} {
    foreach path [list [file join $build sovita.lock] {*}[glob -nocomplain -directory $build sovita.predict.*.lock]] {
        if {[file exists $path] && ![lockShaped $path]} {
            error "$path is no lock of sovita, and the call would remove it; move it out of the build folder"
        }
    }
    if {[file exists $report] && ![string match "sovita ibis report for *" [firstLine $report]]} {
        error "$report is no report of sovita ibis, and the call would replace it with its report; move it or give another -out"
    }
    set list [listPath $behave]
    if {[file exists $list] && [firstLine $list] ne [listHeader]} {
        error "$list is no list of sovita ibis, and the call would replace it with its list of subcircuits; move it or give another -out"
    }
    foreach name [::sovita::behave::files $pads $columns] {
        set path [file join $behave $name]
        if {[file exists $path] && ![ownSubckt $path]} {
            error "$path is no subcircuit written by sovita, and the call would replace it; move it or give another -out"
        }
    }
}

# A folder that can be made and written, or an error
proc ::sovita::flow::writable {folder} {
    if {[catch {file mkdir $folder} message]} {
        error "can't make the folder $folder: $message"
    }
    set probe [file join $folder .sovita-probe-[pid]]
    if {[catch {close [open $probe w]; file delete $probe} message]} {
        error "can't write in the folder $folder: $message"
    }
}

# Start time of a process, which tells a live owner from a reused process id
proc ::sovita::flow::started {process} {
    if {[catch {open /proc/$process/stat r} stream]} {
        return ""
    }
    set text [read $stream]
    close $stream
    return [lindex [split [lindex [split $text )] end]] 20]
}

# Owner of a lock file as {process start time command}, "" where it has ended, or an error
proc ::sovita::flow::lockOwner {path} {
    if {[catch {::sovita::spice::readText $path} text] || [catch {lassign $text owner start time command}]} {
        error "can't read the lock $path of another call: remove it if no sovita call runs in [file dirname $path]"
    }
    if {$owner ne "" && $start ne "" && [started $owner] eq $start} {
        return [list $owner $start $time $command]
    }
    return ""
}

# Refusal of a call while the owner of a lock runs
proc ::sovita::flow::busy {build found what} {
    lassign $found owner start time command
    error "$what runs in $build (process $owner, since $time: $command); wait for it to end or give another -build folder"
}

proc ::sovita::flow::lockText {command} {
    return [list [pid] [started [pid]] [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}] $command]\n
}

# One call at a time in a build folder, except calls of sovita predict, which may share
# one with each other (see share)
proc ::sovita::flow::lock {build command} {
    set path [file join $build sovita.lock]
    for {set tries 0} {$tries < 2} {incr tries} {
        if {![catch {open $path {WRONLY CREAT EXCL}} stream]} {
            puts -nonewline $stream [lockText $command]
            close $stream

            # Take the lock first and look for predictions after, so that of two calls that
            # start together at least one sees the other
            foreach reader [glob -nocomplain -directory $build sovita.predict.*.lock] {
                if {[catch {lockOwner $reader} found] || $found eq ""} {
                    file delete $reader
                    continue
                }
                file delete $path
                busy $build $found "sovita predict"
            }
            return $path
        }
        set found [lockOwner $path]
        if {$found ne ""} {
            busy $build $found "another sovita call"
        }
        file delete $path
    }
    error "can't take the lock $path"
}

# Lock of a sovita predict call, which shares the folder with other predictions only
proc ::sovita::flow::share {build command} {
    file mkdir $build
    set path [file join $build sovita.predict.[pid].lock]
    ::sovita::spice::writeText $path [lockText $command]
    set other [file join $build sovita.lock]
    if {![file exists $other]} {
        return $path
    }
    if {[catch {lockOwner $other} found]} {
        file delete $path
        error $found
    }
    if {$found ne ""} {
        file delete $path
        busy $build $found "another sovita call"
    }
    return $path
}

# Whole flow: netlist, plan, pool, extract, writer
proc ::sovita::flow::ibis {args} {
    set options [options $args]
    set build [dict get $options build]
    set lock [lock $build "sovita ibis $args"]
    try {
        return [Run $options]
    } finally {
        file delete $lock
    }
}

proc ::sovita::flow::Run {options} {
    dict with options {}
    set corners [dict create]
    foreach column $columns {
        dict set corners $column [::sovita::plan::column $column]
    }

    set cpu [cpuSeconds]
    set paths [netlists $build]
    set stages [dict create netlist [expr {[cpuSeconds] - $cpu}]]

    set cpu [cpuSeconds]
    set jobs [::sovita::plan::jobs $pads $columns $paths]
    say "plan: [llength $jobs] runs for [llength $pads] pads at [join $columns {, }]"
    lassign [::sovita::pool::run $build $jobs -jobs $workers -launch $launch] results counts
    dict set stages pool [expr {[cpuSeconds] - $cpu}]

    set cpu [cpuSeconds]
    set data [dict create]
    set grids [dict create]
    set leftOut [dict create]
    foreach pad $pads {
        set failed {}
        dict for {id result} $results {
            if {[string match $pad.* $id] && [dict get $result status] ne "ok"} {
                lappend failed "$id: [dict get $result message]"
            }
        }
        if {$failed ne ""} {
            dict set leftOut $pad [join $failed "; "]
            continue
        }
        try {
            # Grid of the pad's tables, placed on its swept state sums
            set placed {}
            foreach column $columns {
                set sweeps($column) [sweeps $pad $column $results]
                lappend placed [::sovita::grid::column $column $sweeps($column) [dict get $corners $column vddio]]
            }
            set placed [::sovita::grid::place $placed]
            dict set grids $pad $placed
            foreach column $columns {
                dict set data $pad $column [extractColumn $pad $column $results [dict get $placed grid] $sweeps($column)]
            }
        } on error {message} {
            dict set leftOut $pad "its tables can't be taken: $message"
            dict unset data $pad
        }
    }
    dict set stages extract [expr {[cpuSeconds] - $cpu}]

    # Monotonic states, load-line end points and the drive finding, pad by pad
    set cpu [cpuSeconds]
    set comments [dict create]
    set findings {}
    foreach pad $pads {
        if {![dict exists $data $pad]} {
            continue
        }
        if {[catch {::sovita::checks::pad $pad [dict get $data $pad] $corners} checked]} {
            dict set leftOut $pad "its tables fail the writer's checks: $checked"
            dict unset data $pad
            continue
        }
        dict set data $pad [dict get $checked data]
        dict set comments $pad [dict get $checked comments]
        set miss [dict get $grids $pad worst]
        lappend findings "$pad grid: [dict get $grids $pad count] points, worst own miss [format %.3f [dict get $miss ratio]]\
            of max(5%, 0.5 mA), [dict get $miss state] at [dict get $miss column], pad [format %.2f [dict get $miss volt]] V,\
            carried by [dict get {pulldown {[Pulldown]} pullup {[Pullup]} gnd {[GND Clamp]} power {[POWER Clamp]}} [dict get $miss table]]"
        lappend findings {*}[dict get $checked lines]
    }
    say "checks: [llength [dict keys $data]] pads checked, [llength [lsearch -all $findings {* warning: *}]] warnings"
    dict set stages checks [expr {[cpuSeconds] - $cpu}]

    # Name every pad left out on standard error as well as in the report
    set cpu [cpuSeconds]
    set written [lmap pad $pads {expr {[dict exists $data $pad] ? $pad : [continue]}}]
    dict for {pad reason} $leftOut {
        puts stderr "sovita: left out $pad: $reason"
    }
    set versions [versions]
    if {$written eq ""} {
        noneWritten $report $out $versions $leftOut $results $counts $stages $data $findings $pinList
    }
    set notes {}
    if {[::sovita::kit::has diodes]} {
        lappend notes "The transient runs load a copy of the kit's [file tail [::sovita::kit::get diodes file]] in which the transit time\
            of the [join [::sovita::kit::get diodes models] { and }] model cards is zero. With the kit's value ngspice 45 stops\
            the pad transients with a time step too small. The pads stay within their rails into every fixture, so the diodes\
            store no diffusion charge there."
    }
    if {[::sovita::kit::has notes]} {
        lappend notes {*}[::sovita::kit::get notes]
    }
    lappend notes \
        "I-V tables are taken from 10 mV DC sweeps at exact grid points, clamps measured with the driver off and subtracted. The Z, HIGH and LOW sums of the tables, as a reader interpolates them, are made monotonic per state by a least-squares fit, Z first, and never per curve. The report of the call gives each correction with its size and the load-line end points of every V-t table." \
        "The package is written as zero, because the models are of the bare die."
    if {$pinList ne ""} {
        lset notes end "The package is that of the pin list [dict get $pinList file]. Each \[Pin\] row gives\
            its own R_pin, L_pin and C_pin, and \[Package\] gives the median, least and greatest of\
            the signal pins' values as typ, min and max."
    }
    ::sovita::spice::writeText $out [::sovita::ibis::document [file tail $out] $written $data $corners $notes $versions ibis \
        $comments $pinList]
    say "writer: [file tail $out] holds [llength $written] of [llength $pads] pads"
    dict set stages writer [expr {[cpuSeconds] - $cpu}]

    # Read the written file back into behavioural models, and leave out a pad that gives none.
    # Check the folder again, because a user's file may have been placed there during the runs.
    # The list names every file about to be written before the first is written, so that a
    # call that stops halfway leaves none of its files unlisted.
    set cpu [cpuSeconds]
    claim $build $report $behave $written $columns
    set earlier [listed $behave]
    writeList $behave [lsort -unique [concat $earlier [::sovita::behave::files $written $columns]]]
    lassign [::sovita::behave::writeAll $out $written $columns $behave] modelled failed

    # Remove the listed subcircuits of an earlier call that this call did not write again
    set names [::sovita::behave::files $modelled $columns]
    foreach name $earlier {
        set path [file join $behave $name]
        if {$name ni $names && [ownSubckt $path]} {
            file delete $path
        }
    }
    writeList $behave $names
    dict for {pad reason} $failed {
        puts stderr "sovita: left out $pad: its behavioural model can't be made: $reason"
        dict set leftOut $pad "its behavioural model can't be made: $reason"
    }
    if {[dict size $failed] > 0} {
        set written $modelled
        if {$written eq ""} {
            noneWritten $report $out $versions $leftOut $results $counts $stages $data $findings $pinList
        }
        ::sovita::spice::writeText $out [::sovita::ibis::document [file tail $out] $written $data $corners $notes $versions ibis \
            $comments $pinList]
        say "writer: [file tail $out] written again with [llength $written] of [llength $pads] pads"
    }
    say "behave: [expr {[llength $written] * [llength $columns]}] subcircuits in $behave"
    dict set stages behave [expr {[cpuSeconds] - $cpu}]

    report $report $out $versions $written $leftOut $results $counts $stages $data $findings $pinList
    return [dict create written $written leftOut $leftOut file $out report $report stages $stages counts $counts]
}

# Report of a call that modelled no pad, with the old file removed so that no bench judges it
proc ::sovita::flow::noneWritten {path out versions leftOut results counts stages data {findings {}} {pinList {}}} {
    report $path $out $versions {} $leftOut $results $counts $stages $data $findings $pinList
    file delete $out
    error "no pad could be modelled, so no IBIS file was written and [file tail $out] was removed"
}

# Versions of the kit, ngspice and sovita that made a file
proc ::sovita::flow::versions {} {
    set kit [::sovita::spice::kit]
    set digest [string range [::sovita::cache::fileDigest [dict get $kit netlist]] 0 15]
    if {[catch {exec git -C $::sovita::plan::home rev-parse --short=12 HEAD 2>@1} commit]} {
        set commit "unknown, not a git checkout"
    } elseif {![catch {exec git -C $::sovita::plan::home status --porcelain --untracked-files=no} changes]
            && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return [dict create \
        kit "[dict get $kit pdk] under $::env(PDK_ROOT), [file tail [dict get $kit netlist]] sha256 $digest" \
        ngspice [::sovita::cache::ngspiceVersion] \
        sovita $commit]
}

# Kit's shipped Liberty view at a corner, or "" where the kit ships none there. A value
# that the view's name rounds (VDDIO named to 0.1 V, say) names no view.
proc ::sovita::flow::libertyView {corner {folder {}}} {
    set view [::sovita::kit::get view]
    set speeds [dict get $view speed]
    if {![dict exists $speeds [dict get $corner process]]} {
        return ""
    }
    set name [string map [list "{speed}" [dict get $speeds [dict get $corner process]]] [dict get $view pattern]]
    foreach field {vdd vddio temp} {
        lassign [dict get $view $field] pattern point mapped
        # Read the text back with scan, because Tcl's own rules read 025 as octal
        set text [format $pattern [dict get $corner $field]]
        if {[scan $text %f back] != 1 || abs($back - [dict get $corner $field]) > 1e-9} {
            return ""
        }
        set name [string map [list "\{$field\}" [string map [list $point $mapped] $text]] $name]
    }
    if {$folder eq ""} {
        set folder [dict get [::sovita::spice::kit] liberty]
    }
    set path [file join $folder $name]
    return [expr {[file exists $path] ? $path : ""}]
}

# Pad capacitance of the kit's shipped Liberty view of a column, in farads. The bench
# benches/kit.py reads the same figure with its own Liberty reader, and
# tests/bench/test_kit_liberty.py holds both readers to the same cases.
proc ::sovita::flow::libertyCapacitance {pad column {folder {}}} {
    set corner [::sovita::plan::column $column]
    set path [libertyView $corner $folder]
    if {$path eq ""} {
        error "the kit has no Liberty view at the $column corner"
    }
    set name [file tail $path]

    # The kit's view may hold every pad under one cell of its own, with its own pin name
    set cell [expr {[::sovita::kit::has view cell] ? [::sovita::kit::get view cell] : $pad}]
    set pinName [expr {[::sovita::kit::has view pin] ? [::sovita::kit::get view pin] : "pad"}]

    # Drop the comments, so that a group named in one is not taken for the group
    regsub -all {/\*.*?\*/} [::sovita::spice::readText $path] {} text

    # The cell, up to the next cell; a name may stand in quotes
    set quoted [regsub -all {\W} $cell {\\&}]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$quoted\"?\\s*\\)" $text found]} {
        error "$name has no cell $cell"
    }
    set text [string range $text [lindex $found 1] end]
    if {[regexp -indices {\mcell\s*\(} $text next]} {
        set text [string range $text 0 [lindex $next 0]]
    }

    # The pad pin, up to the next pin of the cell
    if {![regexp -indices "\\mpin\\s*\\(\\s*\"?$pinName\"?\\s*\\)" $text pin]} {
        error "$name has no pin $pinName in cell $cell"
    }
    set block [string range $text [lindex $pin 1] end]
    if {[regexp -indices {\m(pg_)?pin\s*\(} $block end]} {
        set block [string range $block 0 [lindex $end 0]]
    }
    if {![regexp {\mcapacitance\s*:\s*([0-9.eE+-]+)\s*;} $block -> picofarads]} {
        error "$name gives no capacitance of pin $pinName of $cell"
    }
    return [expr {$picofarads * 1e-12}]
}

# Report lines of the runs that needed a retry entry or a second run
proc ::sovita::flow::retryLines {results} {
    set lines {}
    dict for {id result} $results {
        if {[dict get $result status] eq "ok" && [dict get $result attempt] > 0} {
            lappend lines "$id passed on attempt [expr {[dict get $result attempt] + 1}] with [dict get $result options]"
        }
        if {[dict get $result status] eq "ok" && [dict exists $result repeats] && [dict get $result repeats] > 0} {
            lappend lines "$id passed on a second run of the same deck"
        }
        foreach note [dict get $result notes] {
            lappend lines "  $id $note"
        }
    }
    return $lines
}

# Report lines of the package pins, as the file gives them
proc ::sovita::flow::pinReport {pinList written} {
    set rows [dict get $pinList rows]
    set lines [list "" "Package pins of [dict get $pinList file], \[Component\] [dict get $pinList component]\
        (R_pin in ohm, L_pin in H, C_pin in F):" [format "  %-5s %-20s %-24s %-6s %-10s %-10s %s" \
        pin signal model bus R_pin L_pin C_pin]]
    foreach row $rows {
        set model [dict get $row model]
        if {$model ni {POWER GND NC} && $model ni $written} {
            set model "NC (left out: $model)"
        }
        lappend lines [format "  %-5s %-20s %-24s %-6s %-10s %-10s %s" [dict get $row pin] [dict get $row signal] \
            $model [dict get $row bus] {*}[lmap key {resistance inductance capacitance} {
                ::sovita::ibis::packageValue [dict get $row $key]}]]
    }
    lappend lines "  \[Package\], the median, least and greatest of the signal pins:"
    foreach line [lrange [::sovita::ibis::packageLines $rows] 1 end] {
        lappend lines "  $line"
    }
    return $lines
}

# Short text report of the call
proc ::sovita::flow::report {path out versions written leftOut results counts stages data {findings {}} {pinList {}}} {
    set lines [list "sovita ibis report for [file tail $out]" ""]
    dict for {name version} $versions {
        lappend lines [format "%-8s %s" $name $version]
    }
    set failed [llength [lmap result [dict values $results] {
        expr {[dict get $result status] eq "ok" ? [continue] : 1}}]]
    lappend lines "" "runs: [dict get $counts total], started: [dict get $counts started],\
        found in the cache: [dict get $counts cached], failed for good: $failed" \
        "pool wakes: [dict get $counts events], bounded by the runs started" \
        "pads written: [llength $written], left out: [dict size $leftOut]"
    foreach removed [dict get $counts removed] {
        lappend lines "  cache entry removed and run again, $removed"
    }
    lappend lines {*}[retryLines $results]
    if {[dict size $leftOut] > 0} {
        lappend lines "" "Pads left out of the file:"
        dict for {pad reason} $leftOut {
            lappend lines "  $pad: $reason"
        }
    }

    if {$pinList ne ""} {
        lappend lines {*}[pinReport $pinList $written]
    }

    lappend lines "" "CPU seconds per stage:"
    dict for {stage seconds} $stages {
        lappend lines [format "  %-8s %8.1f" $stage $seconds]
    }

    lappend lines "" "Writer's checks: corrections of the monotonic state sums with their size, warnings that are\
        written as comments at their model, the worst load-line end point of each pad in % of its\
        table's swing (flagged beyond $::sovita::checks::endpointLimit%), and the drive finding:"
    foreach line $findings {
        lappend lines "  $line"
    }

    lappend lines "" "C_comp of the netlist beside the pad capacitance of the kit's Liberty view (pF), a finding:" \
        [format "  %-24s %-6s %8s %8s" pad column netlist Liberty]
    foreach pad $written {
        foreach column {typ min max} {
            if {[libertyView [::sovita::plan::column $column]] eq ""} {
                set kit "none, the kit has no Liberty view at this corner"
            } elseif {[catch {format %8.4f [expr {[libertyCapacitance $pad $column] * 1e12}]} kit]} {
                set kit [expr {[string match "*gives no capacitance*" $kit] ? "no pad capacitance in the view" : "not read: $kit"}]
            }
            lappend lines [format "  %-24s %-6s %8.4f %s" $pad $column [expr {[dict get $data $pad $column ccomp] * 1e12}] $kit]
        }
    }
    lappend lines "  The kit's pad netlists hold no wiring and no bond pad, so their C_comp is expected to lie below the Liberty figure."

    set inputs [lmap pad $written {expr {[::sovita::plan::kind $pad] eq "io" ? $pad : [continue]}}]
    if {$inputs ne ""} {
        lappend lines "" "Input thresholds (V): the pad voltages of the input sweep (driver off, $::sovita::plan::inputStart V to\
            $::sovita::plan::inputStop V in steps of [format %g [expr {$::sovita::plan::inputStep * 1e3}]] mV)" \
            "at which p2c has moved 10% and 90% of its swing, pad voltage rising." \
            "Vinl is the lower 10% point of the min and max columns, and Vinh the higher 90% point." \
            [format "  %-24s %-6s %8s %8s" pad column 10% 90%]
        foreach pad $inputs {
            foreach column {typ min max} {
                lappend lines [format "  %-24s %-6s %8.4f %8.4f" $pad $column \
                    [dict get $data $pad $column input low] [dict get $data $pad $column input high]]
            }
        }
    }

    lappend lines "" "Cache folder of each run (deck.sp, .spiceinit, ngspice.log and raw files):"
    foreach id [lsort -dictionary [dict keys $results]] {
        if {[dict get $results $id status] eq "ok"} {
            lappend lines "  $id [dict get $results $id folder]"
        }
    }
    ::sovita::spice::writeText $path "[join $lines \n]\n"
    say "report: $path"
}

package provide sovita::flow 0.1
