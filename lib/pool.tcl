# Job pool for ngspice runs

package require Tcl 8.6
package require sovita::spice
package require sovita::cache

namespace eval ::sovita::pool {
    variable state
}

# Run folder of one worker, named by process and worker so that two calls never share one
proc ::sovita::pool::folder {build worker} {
    set path [file join $build run "[pid]-$worker"]
    file delete -force $path
    file mkdir $path
    file copy -force [dict get [::sovita::spice::kit] spiceinit] [file join $path .spiceinit]
    return $path
}

# Remove the run folders of calls whose process has ended
proc ::sovita::pool::removeStale {build} {
    set removed {}
    foreach path [glob -nocomplain -types d -directory [file join $build run] *] {
        if {![regexp {^(\d+)-} [file tail $path] -> owner]} {
            continue
        }
        if {$owner == [pid] || [file exists /proc/$owner]} {
            continue
        }
        file delete -force $path
        lappend removed [file tail $path]
    }
    return $removed
}

# Options of a call, refused before anything runs
proc ::sovita::pool::checkJobs {jobs} {
    if {![regexp {^[1-9][0-9]{0,2}$} $jobs]} {
        error "-jobs takes a whole number from 1 to 999, not '$jobs'"
    }
}

proc ::sovita::pool::checkLaunch {launch} {
    if {[catch {llength $launch}]} {
        error "-launch '$launch' is not a list of words"
    }
    if {[llength $launch] > 0 && [auto_execok [lindex $launch 0]] eq ""} {
        error "-launch names '[lindex $launch 0]', which is not a command on the PATH"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
}

# Run every job; each job is a dict with id, deck (a command prefix taking the attempt) and outputs
proc ::sovita::pool::run {build jobs args} {
    variable state
    array set options {-jobs 2 -launch {} -quiet 0}
    foreach {key value} $args {
        if {![info exists options($key)]} {
            error "unknown pool option $key"
        }
        set options($key) $value
    }
    checkJobs $options(-jobs)
    checkLaunch $options(-launch)

    array unset state
    set state(build) $build
    set state(cache) [file join $build cache]
    set state(launch) $options(-launch)
    set state(quiet) $options(-quiet)
    set state(total) [llength $jobs]
    foreach name {running done failed started cached events peak} {
        set state($name) 0
    }
    set state(error) ""
    set state(queue) {}
    set state(results) [dict create]
    set state(removed) {}

    set stale [removeStale $build]
    if {$stale ne ""} {
        Report "removed the run folders of ended calls: [join $stale {, }]"
    }

    # Key every attempt of every job, then take what the cache holds
    ::sovita::cache::begin $build
    set prepared [Prepare $jobs]
    foreach job $prepared {
        if {[dict exists $job problem]} {
            Fail $job [dict get $job problem]
        } elseif {![Cached $job]} {
            lappend state(queue) $job
        }
    }

    set state(idle) {}
    for {set worker 1} {$worker <= $options(-jobs)} {incr worker} {
        set state(folder,$worker) [folder $build $worker]
        lappend state(idle) $worker
    }

    # Every wake is a finished run or an error, so the starts bound them
    set bound [expr {[llength $jobs] * ([llength $::sovita::spice::retries] + 1) + 1}]
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) [::sovita::kit::get pdk]
    try {
        Fill
        while {$state(running) > 0} {
            vwait ::sovita::pool::state(wake)
            if {[incr state(events)] > $bound && $state(error) eq ""} {
                set state(error) "the pool woke $state(events) times, more than its $bound runs can cause"
            }
            if {$state(error) ne ""} {
                error $state(error)
            }
            Fill
        }
    } on error {message details} {
        Stop
        return -code error "pool: $message"
    } finally {
        set ::env(PDK) $saved
        for {set worker 1} {$worker <= $options(-jobs)} {incr worker} {
            catch {file delete -force $state(folder,$worker)}
        }
    }
    return [list $state(results) [dict create started $state(started) cached $state(cached) \
        total $state(total) failed $state(failed) events $state(events) peak $state(peak) \
        removed $state(removed) stale $stale]]
}

# Deck text and cache key of each attempt
proc ::sovita::pool::Prepare {jobs} {
    variable state
    set attempts [llength $::sovita::spice::retries]
    set seen {}
    set prepared {}
    set decks {}
    foreach job $jobs {
        set id [dict get $job id]
        if {$id in $seen} {
            error "the pool was given the run $id twice"
        }
        lappend seen $id
        set job [dict merge {attempt 0 repeats 0 notes {}} $job]

        # Make each attempt's deck and its manifest, so that a bad deck fails its job alone
        set texts {}
        try {
            for {set attempt 0} {$attempt < $attempts} {incr attempt} {
                set deck [{*}[dict get $job deck] $attempt]
                ::sovita::cache::manifest $deck
                lappend texts $deck
            }
        } on error {message} {
            dict set job problem "its deck can't be made: $message"
            lappend prepared $job
            continue
        }
        dict set job decks $texts
        lappend decks {*}$texts
        lappend prepared $job
    }

    # Key every deck with one call of sha256sum
    set keys [::sovita::cache::keys [file join $state(build) run "[pid]-keys"] $decks]
    set index 0
    set keyed {}
    foreach job $prepared {
        if {![dict exists $job problem]} {
            dict set job keys [lrange $keys $index [expr {$index + $attempts - 1}]]
            incr index $attempts
        }
        lappend keyed $job
    }
    return $keyed
}

# Result from the cache, if an attempt's entry is there and passes the checks
proc ::sovita::pool::Cached {job} {
    variable state
    set id [dict get $job id]
    foreach key [dict get $job keys] deck [dict get $job decks] {
        lassign [::sovita::cache::lookup $state(cache) $key $deck [list ::sovita::pool::Check $job]] entry problem
        if {$problem ne ""} {
            lappend state(removed) "$id: [dict get $key hash] $problem"
            Report "cache entry of $id removed, because $problem"
        }
        if {$entry ne ""} {
            set meta [::sovita::spice::readText [file join $entry meta.txt]]
            dict set state(results) $id [dict create status ok folder $entry cached 1 \
                repeats [expr {[dict exists $meta repeats] ? [dict get $meta repeats] : 0}] \
                attempt [dict get $meta attempt] options [dict get $meta options] notes [dict get $meta notes]]
            incr state(cached)
            Report "cached $id"
            return 1
        }
    }
    return 0
}

proc ::sovita::pool::Fill {} {
    variable state
    while {[llength $state(idle)] > 0 && [llength $state(queue)] > 0} {
        set worker [lindex $state(idle) 0]
        set state(idle) [lrange $state(idle) 1 end]
        set job [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        Start $worker $job
    }
}

proc ::sovita::pool::Start {worker job} {
    variable state
    set folder $state(folder,$worker)
    foreach entry [glob -nocomplain -directory $folder *] {
        file delete -force $entry
    }
    set attempt [dict get $job attempt]
    ::sovita::spice::writeText [file join $folder deck.sp] [lindex [dict get $job decks] $attempt]

    set here [pwd]
    cd $folder
    try {
        set pipe [open [list | {*}$state(launch) ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0 -translation binary
    set state(log,$worker) ""
    set state(job,$worker) $job
    set state(pipe,$worker) $pipe
    incr state(running)
    incr state(started)
    set state(peak) [expr {max($state(peak), $state(running))}]
    fileevent $pipe readable [list ::sovita::pool::Read $worker $pipe]
}

# An error here would leave the run for ever unfinished, so it ends the call instead
proc ::sovita::pool::Read {worker pipe} {
    variable state
    try {
        append state(log,$worker) [read $pipe]
        if {![eof $pipe]} {
            return
        }
        fconfigure $pipe -blocking 1
        set status 0
        try {
            close $pipe
        } trap CHILDSTATUS {message details} {
            set status [lindex [dict get $details -errorcode] 2]
        } trap CHILDKILLED {message details} {
            set status "killed by [lindex [dict get $details -errorcode] 2]"
        } on error {message} {
            set status "error: $message"
        }
        unset state(pipe,$worker)
        incr state(running) -1
        Finish $worker $status
        lappend state(idle) $worker
    } on error {message} {
        set state(error) "run [dict get $state(job,$worker) id] in [file tail $state(folder,$worker)]: $message"
    }
    set state(wake) 1
}

proc ::sovita::pool::Finish {worker status} {
    variable state
    set job $state(job,$worker)
    set id [dict get $job id]
    set folder $state(folder,$worker)
    set log [encoding convertfrom iso8859-1 $state(log,$worker)]
    ::sovita::spice::writeText [file join $folder ngspice.log] $log

    set attempt [dict get $job attempt]
    set problem [Check $job $folder $status $log]
    if {$problem eq ""} {
        set options [::sovita::spice::options $attempt]
        ::sovita::spice::writeText [file join $folder meta.txt] \
            [dict create id $id status $status attempt $attempt repeats [dict get $job repeats] options $options \
            notes [dict get $job notes]]
        lassign [::sovita::cache::store $state(cache) $folder [lindex [dict get $job keys] $attempt]] entry moved
        set state(folder,$worker) [folder $state(build) $worker]
        dict set state(results) $id [dict create status ok folder $entry cached 0 attempt $attempt \
            repeats [dict get $job repeats] options $options notes [dict get $job notes]]
        incr state(done)
        Report "done $id[expr {$attempt ? " (attempt [expr {$attempt + 1}])" : ""}][expr {$moved ? "" : ", another call had filed it"}]"
        return
    }

    # Only a run that did not converge takes the next retry entry. A run killed by a signal,
    # or one that failed for another reason, runs the same deck once more, because another
    # method would change its result.
    set converge [expr {[Killed $status] ? "" : [::sovita::spice::convergence $log]}]
    set note "attempt [expr {$attempt + 1}]: $problem"
    if {$converge ne "" && $attempt + 1 < [llength $::sovita::spice::retries]} {
        dict lappend job notes $note
        dict set job attempt [expr {$attempt + 1}]
        set state(queue) [linsert $state(queue) 0 $job]
        Report "retry $id: $problem"
        return
    }
    if {$converge eq "" && [dict get $job repeats] == 0} {
        dict lappend job notes "$note; run again with the same deck, because the log shows no convergence failure"
        dict set job repeats 1
        set state(queue) [linsert $state(queue) 0 $job]
        Report "again $id: $problem"
        return
    }
    dict lappend job notes $note
    Fail $job $problem
}

# A run ended by a signal, directly or as a launcher reports it (128 plus the signal)
proc ::sovita::pool::Killed {status} {
    return [expr {[string match "killed by *" $status] || ([string is integer -strict $status] && $status > 128)}]
}

proc ::sovita::pool::Fail {job problem} {
    variable state
    set id [dict get $job id]
    dict set state(results) $id [dict create status failed message $problem notes [dict get $job notes]]
    incr state(failed)
    Report "FAILED $id: $problem"
}

# End the runs still going
proc ::sovita::pool::Stop {} {
    variable state
    foreach name [array names state pipe,*] {
        set pipe $state($name)
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
        unset state($name)
    }
}

# Reasons a finished run can't be used, or ""
proc ::sovita::pool::Check {job folder status log} {
    if {$status ne "0"} {
        set said [lsearch -all -inline -regexp [split $log \n] {^sovita: }]
        set errors [::sovita::spice::logErrors $log]
        set reason [expr {$said ne "" ? [lindex $said 0] : [lindex $errors 0]}]
        set how [expr {[string match "killed by *" $status] ? "ngspice was $status" : "ngspice exited with status $status"}]
        return "$how[expr {$reason ne "" ? ": [string trim $reason]" : ""}]"
    }
    set errors [::sovita::spice::logErrors $log]
    if {$errors ne ""} {
        return "ngspice said: [lindex $errors 0]"
    }
    dict for {name expected} [dict get $job outputs] {
        set path [file join $folder $name]
        if {[catch {::sovita::spice::readRaw $path} raw]} {
            return $raw
        }
        set problem [{*}$expected $raw]
        if {$problem ne ""} {
            return "$name: $problem"
        }
    }
    return ""
}

proc ::sovita::pool::Report {text} {
    variable state
    if {$state(quiet)} {
        return
    }
    puts "pool: $text ($state(done) done, $state(cached) cached, $state(running) running,\
        [llength $state(queue)] waiting, $state(failed) failed of $state(total))"
    flush stdout
}

# Output checks
proc ::sovita::pool::points {count raw} {
    set found [dict get $raw _points]
    if {$found != $count} {
        return "$found points where $count were asked for"
    }
    return ""
}

proc ::sovita::pool::reaches {end raw} {
    set times [::sovita::spice::vector $raw time]
    set last [lindex $times end]
    if {$last < $end * (1 - 1e-9)} {
        return "stopped at [format %.4g $last] s before its end time [format %.4g $end] s"
    }
    return ""
}

package provide sovita::pool 0.1
