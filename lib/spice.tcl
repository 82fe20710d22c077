# ngspice decks and raw files

package require Tcl 8.6
package require sovita::kit

namespace eval ::sovita::spice {
    variable home [file dirname [file dirname [file normalize [info script]]]]

    # Retry list, tried in order when a run fails
    variable retries {
        {}
        {method=gear}
        {method=gear itl1=500 itl2=200 itl4=50 gminsteps=20 srcsteps=20}
    }

    # Lines of an ngspice log that show a run that did not converge, which the next retry
    # entry may mend; the decks' own bounds print lines that begin with "sovita: "
    variable convergencePattern {(?i)timestep too small|singular matrix|gmin stepping failed|source stepping failed|iteration limit|no convergence|convergence problem|transient solution failed|dc solution failed|^sovita: }

    # Lines of an ngspice log that void its results
    variable errorPattern {(?i)^\s*(error|fatal)\M|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|no such command|could not find|unknown subckt|too (few|many) parameters for subcircuit|^sovita: }
}

# Kit locations of the current kit
proc ::sovita::spice::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit can't be found"
    }
    set pdk [::sovita::kit::get pdk]
    set root [file join $::env(PDK_ROOT) $pdk]
    if {![file isdirectory $root]} {
        error "no $pdk kit under PDK_ROOT ($::env(PDK_ROOT))"
    }
    set found [dict create name [::sovita::kit::get name] pdk $pdk root $root]
    foreach key {models spiceinit netlist liberty} {
        dict set found $key [file join $root [::sovita::kit::get $key]]
    }
    return $found
}

# Options of a command as a dict, each name checked against the defaults
proc ::sovita::spice::optionValues {defaults arguments} {
    set known "(known: [join [lsort [dict keys $defaults]] {, }])"
    set options $defaults
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set key [lindex $arguments $index]
        if {![dict exists $defaults $key]} {
            error "unknown option $key $known"
        }

        # A value that is itself an option name means that the value was left out
        if {$index + 1 >= [llength $arguments] || [dict exists $defaults [lindex $arguments $index+1]]} {
            error "option $key has no value"
        }
        dict set options $key [lindex $arguments $index+1]
    }
    return $options
}

# Plain decimal number of an option or field, because Tcl's own rules read 010 as octal
# 8 and 0x10 as 16
proc ::sovita::spice::decimal {name value} {
    if {![regexp {^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)$} $value]} {
        error "$name takes a plain decimal number, not '$value'"
    }
    scan $value %f number
    return $number
}

# Template text with every {name} field filled
proc ::sovita::spice::fill {template fields} {
    set text $template
    dict for {name value} $fields {
        set text [string map [list "\{$name\}" $value] $text]
    }
    if {[regexp {\{([a-z_]+)\}} $text -> left]} {
        error "deck template has no value for the field {$left}"
    }
    return $text
}

proc ::sovita::spice::template {name} {
    variable home
    return [readText [file join $home decks $name.sp]]
}

# Whole text files, written through a temporary name
proc ::sovita::spice::readText {path} {
    if {![file readable $path]} {
        error "can't read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# The temporary name holds the process id, because two calls may write the same file at once
proc ::sovita::spice::writeText {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set stream [open $temporary w]
    puts -nonewline $stream $text
    close $stream
    file rename -force $temporary $path
}

# Whether two paths name one file, also through a link or another spelling of the path
proc ::sovita::spice::sameFile {first second} {
    if {[file normalize $first] eq [file normalize $second]} {
        return 1
    }
    if {![file exists $first] || ![file exists $second]} {
        return 0
    }
    file stat $first one
    file stat $second two
    return [expr {$one(dev) == $two(dev) && $one(ino) == $two(ino)}]
}

# Model library lines of a corner
proc ::sovita::spice::libraries {process} {
    return [::sovita::kit::libraries $process [dict get [kit] models]]
}

# Options line of one retry
proc ::sovita::spice::options {attempt} {
    variable retries
    set entry [lindex $retries $attempt]
    if {$entry eq ""} {
        return "* first attempt, default options"
    }
    return ".options $entry"
}

# optran line of one retry
proc ::sovita::spice::optran {attempt} {
    variable retries
    if {$attempt < 0 || $attempt >= [llength $retries]} {
        error "no retry $attempt (the list has [llength $retries])"
    }
    set entry [lindex $retries $attempt]

    # Repeat the entry's own settings, because optran overrides noopiter, gminsteps and srcsteps
    set iterate [expr {"noopiter" in $entry ? 0 : 1}]
    set gminSteps 1
    set sourceSteps 1
    regexp {(?:^|\s)gminsteps=(\d+)} $entry -> gminSteps
    regexp {(?:^|\s)srcsteps=(\d+)} $entry -> sourceSteps
    return "optran $iterate $gminSteps $sourceSteps 0 10u 0"
}

# Binary raw file as a dict of vectors
proc ::sovita::spice::readRaw {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set stream [open $path rb]
    set data [read $stream]
    close $stream

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "raw file $path has no binary section (garbled or written as text)"
    }
    set header [encoding convertfrom iso8859-1 [string range $data 0 [expr {$marker - 1}]]]
    set body [string range $data [expr {$marker + 8}] end]

    set count -1
    set points -1
    set complex 0
    set names {}
    set inVariables 0
    foreach line [split $header \n] {
        if {$inVariables} {
            if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
                lappend names [string tolower $name]
                continue
            }
            set inVariables 0
        }
        switch -regexp -matchvar match -- $line {
            {^No\. Variables:\s*(\d+)} {set count [lindex $match 1]}
            {^No\. Points:\s*(\d+)} {set points [lindex $match 1]}
            {^Flags:.*complex} {set complex 1}
            {^Variables:} {set inVariables 1}
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "raw file $path has a garbled header ($count variables, $points points, [llength $names] names)"
    }

    # Check the size before scanning, because binary scan stops silently at a short end
    set width [expr {$complex ? 2 : 1}]
    set expected [expr {8 * $count * $points * $width}]
    if {[string length $body] != $expected} {
        error "raw file $path holds [string length $body] bytes of data where $points points need $expected (truncated)"
    }
    binary scan $body q* numbers

    set vectors [dict create _points $points _complex $complex]
    foreach name $names {
        dict set vectors $name {}
    }
    set stride [expr {$count * $width}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $stride}]
        for {set index 0} {$index < $count} {incr index} {
            set at [expr {$base + $index * $width}]
            if {$complex} {
                dict lappend vectors [lindex $names $index] [lrange $numbers $at [expr {$at + 1}]]
            } else {
                dict lappend vectors [lindex $names $index] [lindex $numbers $at]
            }
        }
    }
    return $vectors
}

# Vector of a raw dict, by name
proc ::sovita::spice::vector {raw name} {
    set name [string tolower $name]
    if {![dict exists $raw $name]} {
        error "raw data holds no vector $name (it holds [join [dict keys $raw] {, }])"
    }
    return [dict get $raw $name]
}

# Lines of an ngspice log that match a pattern, trimmed
proc ::sovita::spice::logLines {pattern text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Error lines of an ngspice log
proc ::sovita::spice::logErrors {text} {
    variable errorPattern
    return [logLines $errorPattern $text]
}

# First line of an ngspice log that shows a convergence failure, or ""
proc ::sovita::spice::convergence {text} {
    variable convergencePattern
    return [lindex [logLines $convergencePattern $text] 0]
}

# SHA-256 of a text, taken by sha256sum, because tcllib's sha256 in Tcl took 6.7 s on a
# surrogate file of 1 MB, once for every sovita predict
proc ::sovita::spice::digest {text} {
    return [lindex [exec sha256sum << $text] 0]
}

package provide sovita::spice 0.1
