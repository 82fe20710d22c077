# Files that sovita may replace or remove
source [file join [file dirname [info script]] common.tcl]

set root [scratch files]
set build [file join $root build]
set pad sg13g2_IOPadOut4mA
set header "* Behavioural model of $pad at typ, written by sovita spice from"

proc sovita {args} {
    set code [catch {exec tclsh [file join $::home bin sovita] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

# Digest of a file, failing where it is missing
proc digest {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    return [::sovita::spice::digest [readFile $path]]
}

proc digests {paths} {
    lmap path $paths {digest $path}
}

proc reportLine {path pattern} {
    return [lsearch -inline -glob [split [readFile $path] \n] $pattern]
}

proc names {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
}

# Replaced and removed files in the behavioural folders

test files-behave-user-files {a user's files beside the subcircuits stay as they were, while the flow's own earlier subcircuit of the pad is replaced} -body {
    set behave [file join $build behave]
    set chip [file join $root userdir chip.ibs]
    set user [list [writeFile [file join $behave mine.sp] "* testbench of the output pad\n.include sg13g2_IOPadOut4mA_typ.sp\n"] \
        [writeFile [file join $behave notes.txt] "typ model taken into the board run\n"] \
        [writeFile [file join $root userdir chip_behave bench.sp] "* board testbench\n.end\n"]]
    set earlier [writeFile [file join $behave ${pad}_typ.sp] "$header\n* sg13g2_io.ibs; do not edit.\n.subckt ${pad}_typ pad iovdd iovss\n.ends\n"]
    set before [digests $user]
    set old [digest $earlier]

    progress "writing $pad beside a user's bench.sp from 18 runs"
    set elsewhere [sovita ibis -pads $pad -build $build -out $chip]
    set first [reportLine [file join $root userdir chip.txt] runs:*]
    progress "writing $pad again into the build folder beside mine.sp and notes.txt"
    set default [sovita ibis -pads $pad -build $build]
    set second [reportLine [file join $build reports sovita.txt] runs:*]

    list [lindex $elsewhere 0] [lindex $default 0] $first $second \
        [expr {[digests $user] eq $before}] [expr {[digest $earlier] ne $old}] \
        [regexp -line "^\\.subckt ${pad}_typ pad iovdd iovss params:" [readFile $earlier]] \
        [names $behave] [names [file join $root userdir chip_behave]] \
        [lrange [split [string trim [readFile [file join $behave written.txt]]] \n] 1 end]
} -result [list 0 0 {runs: 18, started: 18, found in the cache: 0, failed for good: 0} \
    {runs: 18, started: 0, found in the cache: 18, failed for good: 0} 1 1 1 \
    [list mine.sp notes.txt ${pad}_max.sp ${pad}_min.sp ${pad}_typ.sp written.txt] \
    [list bench.sp ${pad}_max.sp ${pad}_min.sp ${pad}_typ.sp written.txt] \
    [list ${pad}_typ.sp ${pad}_min.sp ${pad}_max.sp]]

test files-behave-list {a call removes only the listed subcircuits that still carry the flow's header, and keeps the rest} -body {
    set behave [file join $build behave]
    set other sg13g2_IOPadOut16mA
    set listedOwn [writeFile [file join $behave ${other}_typ.sp] \
        "* Behavioural model of $other at typ, written by sovita spice from\n.subckt ${other}_typ pad iovdd iovss\n.ends\n"]
    set unlisted [writeFile [file join $behave ${other}_min.sp] \
        "* Behavioural model of $other at min, written by sovita spice from\n.subckt ${other}_min pad iovdd iovss\n.ends\n"]
    set edited [writeFile [file join $behave ${other}_max.sp] "* the board team's own max model\n.subckt ${other}_max pad iovdd iovss\n.ends\n"]
    set list [file join $behave written.txt]
    set outside [writeFile [file join $build outside.sp] \
        "* Behavioural model of $other at typ, written by sovita spice from\n.subckt ${other}_typ pad iovdd iovss\n.ends\n"]
    writeFile $list "[readFile $list]${other}_typ.sp\n${other}_max.sp\n../outside.sp\n"
    set kept [digests [list $unlisted $edited $outside [file join $behave mine.sp] [file join $behave notes.txt]]]

    progress "writing $pad from the cache with two subcircuits of $other on the list"
    set said [sovita ibis -pads $pad -build $build]
    list [lindex $said 0] [file exists $listedOwn] \
        [expr {[digests [list $unlisted $edited $outside [file join $behave mine.sp] [file join $behave notes.txt]]] eq $kept}] \
        [lrange [split [string trim [readFile $list]] \n] 1 end]
} -result [list 0 0 1 [list ${pad}_typ.sp ${pad}_min.sp ${pad}_max.sp]]

# Refusals before the first run

test files-refuse-report {a user's file where the report goes is refused before any run and kept, while the flow's own earlier report is replaced} -body {
    set report [file join $root userdir chip.txt]
    set earlier [reportLine $report runs:*]
    progress "writing $pad over the report of an earlier call"
    set again [sovita ibis -pads $pad -build $build -out [file join $root userdir chip.ibs]]

    set fresh [file join $root fresh]
    set user [writeFile [file join $root userdir2 chip.txt] "chip notes of the pad ring\n"]
    set before [digest $user]
    progress "writing $pad beside a user's chip.txt"
    set said [sovita ibis -pads $pad -build $fresh -out [file join $root userdir2 chip.ibs]]
    progress "refused: [lindex $said 1]"

    list $earlier [lindex $again 0] [reportLine $report runs:*] [lindex [split [readFile $report] \n] 0] \
        [string map [list $root/ {}] $said] [expr {[digest $user] eq $before}] [file exists $fresh] \
        [names [file join $root userdir2]]
} -result {{runs: 18, started: 18, found in the cache: 0, failed for good: 0} 0 {runs: 18, started: 0, found in the cache: 18, failed for good: 0} {sovita ibis report for chip.ibs} {1 {sovita: userdir2/chip.txt is no report of sovita ibis, and the call would replace it with its report; move it or give another -out}} 1 0 chip.txt}

test files-refuse-subckt {a user's file named like a subcircuit of the call is refused before any run and kept} -body {
    set folder [file join $root planted]
    set user [writeFile [file join $folder behave ${pad}_typ.sp] "* the board team's typ model\n.subckt ${pad}_typ pad iovdd iovss\n.ends\n"]
    set before [digest $user]
    progress "writing $pad over a user's ${pad}_typ.sp"
    set said [sovita ibis -pads $pad -build $folder]
    progress "refused: [lindex $said 1]"
    list [string map [list $root/ {}] $said] [expr {[digest $user] eq $before}] [names $folder] [names [file join $folder behave]]
} -result [list {1 {sovita: planted/behave/sg13g2_IOPadOut4mA_typ.sp is no subcircuit written by sovita, and the call would replace it; move it or give another -out}} \
    1 behave ${pad}_typ.sp]

test files-refuse-list {a user's written.txt in the folder of the subcircuits is refused before any run and kept} -body {
    set folder [file join $root listed]
    set user [writeFile [file join $folder behave written.txt] "decks written for the board run\n"]
    set before [digest $user]
    progress "writing $pad over a user's written.txt"
    set said [sovita ibis -pads $pad -build $folder]
    progress "refused: [lindex $said 1]"
    list [string map [list $root/ {}] $said] [expr {[digest $user] eq $before}] [names $folder] [names [file join $folder behave]]
} -result {{1 {sovita: listed/behave/written.txt is no list of sovita ibis, and the call would replace it with its list of subcircuits; move it or give another -out}} 1 behave written.txt}

test files-refuse-lock {a user's file named sovita.lock in the build folder is refused before any run and kept} -body {
    set folder [file join $root locked]
    set user [writeFile [file join $folder sovita.lock] "lock the bench room at six\n"]
    set before [digest $user]
    progress "writing $pad beside a user's sovita.lock"
    set said [sovita ibis -pads $pad -build $folder]
    progress "refused: [lindex $said 1]"
    list [string map [list $root/ {}] $said] [expr {[digest $user] eq $before}] [names $folder]
} -result {{1 {sovita: locked/sovita.lock is no lock of sovita, and the call would remove it; move it out of the build folder}} 1 sovita.lock}

# Outputs that name an input

test files-spice-same-file {sovita spice refuses an -out that is the -ibis file, also through a link or another path, and keeps the file} -body {
    set folder [file join $root spice]
    file mkdir [file join $folder sub]
    set ibis [file join $folder sg13g2_io_triout16ma.ibs]
    file copy -force [file join $::home models sg13g2_io_triout16ma.ibs] $ibis
    file link -symbolic [file join $folder link.ibs] $ibis
    set before [digest $ibis]
    set model sg13g2_IOPadTriOut16mA

    set said {}
    foreach out [list $ibis [file join $folder link.ibs] [file join $folder sub .. sg13g2_io_triout16ma.ibs]] {
        progress "writing $model over [string map [list $root/ {}] $out]"
        lappend said [string map [list $root/ {}] [sovita spice -pad $model -ibis $ibis -out $out]]
    }
    progress "writing $model from the link into its own file"
    set written [sovita spice -pad $model -ibis [file join $folder link.ibs] -out [file join $folder model.sp]]

    list [join $said \n] [expr {[digest $ibis] eq $before}] [file type [file join $folder link.ibs]] \
        [lindex $written 0] [regexp -line "^\\.subckt ${model}_typ pad iovdd iovss" [readFile [file join $folder model.sp]]]
} -result {{1 {sovita: spice/sg13g2_io_triout16ma.ibs is the -ibis file spice/sg13g2_io_triout16ma.ibs, which the subcircuit would replace; give another -out}
1 {sovita: spice/link.ibs is the -ibis file spice/sg13g2_io_triout16ma.ibs, which the subcircuit would replace; give another -out}
1 {sovita: spice/sub/../sg13g2_io_triout16ma.ibs is the -ibis file spice/sg13g2_io_triout16ma.ibs, which the subcircuit would replace; give another -out}} 1 link 0 1}

test files-ibis-same-file {sovita ibis refuses an -out that is the -pins or -corners file before any run and keeps the file} -body {
    set folder [file join $root inputs]
    set pins [file join $folder out4.ibs]
    file mkdir $folder
    file copy -force [file join $::home tests cases pins hand_out4.pins] $pins
    set corners [file join $folder corners.ibs]
    file copy -force [file join $::home signoff sg13g2_io.limits.toml] $corners
    file link -symbolic [file join $folder link.ibs] $pins
    set before [digests [list $pins $corners]]
    set fresh [file join $root inputs-build]

    set said {}
    foreach {option input out} [list -pins $pins $pins -pins $pins [file join $folder link.ibs] -corners $corners $corners] {
        progress "writing $pad over its $option file through [file tail $out]"
        lappend said [string map [list $root/ {}] [sovita ibis -pads $pad -build $fresh $option $input -out $out]]
    }
    list [join $said \n] [expr {[digests [list $pins $corners]] eq $before}] [file exists $fresh]
} -result {{1 {sovita: inputs/out4.ibs is the -pins file inputs/out4.ibs, which the call would replace; give another -out}
1 {sovita: inputs/link.ibs is the -pins file inputs/out4.ibs, which the call would replace; give another -out}
1 {sovita: inputs/corners.ibs is the -corners file inputs/corners.ibs, which the call would replace; give another -out}} 1 0}

cleanupTests
