# Job pool for ngspice runs

package require Tcl 8.6
package require sovita::spice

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

# Run every job; each job is a dict with id, deck (a command prefix taking the attempt), outputs and check
proc ::sovita::pool::run {build jobs args} {
    variable state
    array set options {-jobs 2 -launch {} -quiet 0}
    array set options $args
    if {![string is integer -strict $options(-jobs)] || $options(-jobs) < 1} {
        error "-jobs takes a whole number of 1 or more, not '$options(-jobs)'"
    }

    array unset state
    set state(queue) {}
    foreach job $jobs {
        lappend state(queue) [dict merge {attempt 0 notes {}} $job]
    }
    set state(total) [llength $jobs]
    set state(running) 0
    set state(done) 0
    set state(failed) 0
    set state(started) 0
    set state(results) [dict create]
    set state(build) $build
    set state(launch) $options(-launch)
    set state(quiet) $options(-quiet)
    set state(idle) {}
    for {set worker 1} {$worker <= $options(-jobs)} {incr worker} {
        set state(folder,$worker) [folder $build $worker]
        lappend state(idle) $worker
    }

    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    try {
        Fill
        while {$state(running) > 0} {
            vwait ::sovita::pool::state(wake)
            Fill
        }
    } finally {
        set ::env(PDK) $saved
        for {set worker 1} {$worker <= $options(-jobs)} {incr worker} {
            file delete -force $state(folder,$worker)
        }
    }
    return [list $state(results) [dict create started $state(started) total $state(total) failed $state(failed)]]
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
    set text [{*}[dict get $job deck] [dict get $job attempt]]
    set stream [open [file join $folder deck.sp] w]
    puts -nonewline $stream $text
    close $stream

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
    incr state(running)
    incr state(started)
    fileevent $pipe readable [list ::sovita::pool::Read $worker $pipe]
}

proc ::sovita::pool::Read {worker pipe} {
    variable state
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
    } on error {message} {
        set status "error: $message"
    }
    incr state(running) -1
    Finish $worker $status
    lappend state(idle) $worker
    set state(wake) 1
}

proc ::sovita::pool::Finish {worker status} {
    variable state
    set job $state(job,$worker)
    set id [dict get $job id]
    set folder $state(folder,$worker)
    set log [encoding convertfrom iso8859-1 $state(log,$worker)]
    set stream [open [file join $folder ngspice.log] w]
    puts -nonewline $stream $log
    close $stream

    set problem [Check $folder $job $status $log]
    set attempt [dict get $job attempt]
    if {$problem eq ""} {
        set target [file join $state(build) out $id]
        file delete -force $target
        file mkdir [file dirname $target]
        file mkdir $target.tmp
        foreach entry [glob -nocomplain -directory $folder *] {
            file rename $entry [file join $target.tmp [file tail $entry]]
        }
        file copy [file join $folder .spiceinit] $target.tmp
        file rename $target.tmp $target
        dict set state(results) $id [dict create status ok folder $target attempt $attempt \
            options [::sovita::spice::options $attempt] notes [dict get $job notes]]
        incr state(done)
        Report "done $id[expr {$attempt ? " (attempt [expr {$attempt + 1}])" : ""}]"
        return
    }

    set notes [dict get $job notes]
    lappend notes "attempt [expr {$attempt + 1}]: $problem"
    if {$attempt + 1 < [llength $::sovita::spice::retries]} {
        dict set job attempt [expr {$attempt + 1}]
        dict set job notes $notes
        set state(queue) [linsert $state(queue) 0 $job]
        Report "retry $id: $problem"
        return
    }
    dict set state(results) $id [dict create status failed message $problem notes $notes]
    incr state(failed)
    Report "FAILED $id: $problem"
}

# Reasons a finished run can't be used, or ""
proc ::sovita::pool::Check {folder job status log} {
    if {$status ne "0"} {
        set said [lsearch -all -inline -regexp [split $log \n] {^sovita: }]
        set errors [::sovita::spice::logErrors $log]
        set reason [expr {$said ne "" ? [lindex $said 0] : [lindex $errors 0]}]
        return "ngspice exited with status $status[expr {$reason ne "" ? ": [string trim $reason]" : ""}]"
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
    puts "pool: $text ([expr {$state(done)}] done, $state(running) running, [llength $state(queue)] waiting, $state(failed) failed of $state(total))"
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
