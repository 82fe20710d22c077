# Deck-hash cache of ngspice runs

package require Tcl 8.6
package require sovita::spice

namespace eval ::sovita::cache {
    variable digests
    variable closures
    variable setting {}
    variable base {}
}

# Settings of this call that every key holds
proc ::sovita::cache::begin {{build {}}} {
    variable digests
    variable closures
    variable setting
    variable base
    array unset digests
    array unset closures
    set base [expr {$build eq "" ? "" : [file normalize $build]}]

    set spiceinit [dict get [::sovita::spice::kit] spiceinit]
    set lines [list "spiceinit [::sovita::spice::digest [::sovita::spice::readText $spiceinit]]"]
    foreach osdi [osdiFiles $spiceinit] {
        lappend lines "osdi $osdi [fileDigest $osdi]"
    }
    lappend lines "PDK [::sovita::kit::get pdk]" "PDK_ROOT $::env(PDK_ROOT)" "ngspice [ngspiceVersion]"
    set setting $lines
}

proc ::sovita::cache::ngspiceVersion {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    catch {exec ngspice -v 2>@1} text
    if {![regexp {ngspice-(\S+)} $text -> version]} {
        error "ngspice -v gave no version: [string range $text 0 200]"
    }
    return $version
}

# OSDI files that the kit's .spiceinit loads
proc ::sovita::cache::osdiFiles {spiceinit} {
    set found {}
    foreach line [split [::sovita::spice::readText $spiceinit] \n] {
        if {[regexp {^\s*osdi\s+'?([^'\s]+)'?} $line -> path]} {
            lappend found [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} [::sovita::kit::get pdk]] $path]
        }
    }
    return $found
}

# Digests of files, once a call
proc ::sovita::cache::fileDigest {path} {
    variable digests
    set path [file normalize $path]
    if {![info exists digests($path)]} {
        if {![file isfile $path] || ![file readable $path]} {
            error "can't read $path to take its digest"
        }
        set digests($path) [lindex [exec sha256sum -- $path] 0]
    }
    return $digests($path)
}

# Files that a deck or library includes, by .include, .inc or .lib with a section
proc ::sovita::cache::includes {text folder} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword in {.include .inc} && [llength $words] >= 2
                || $keyword eq ".lib" && [llength $words] >= 3} {
            set path [string trim [lindex $words 1] {"'}]
            if {$folder ne "" && [file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $folder $path]]
            }
            lappend found $path
        }
    }
    return [lsort -unique $found]
}

# Digest lines of a file and of everything it includes in turn
proc ::sovita::cache::closure {path} {
    variable closures
    if {[info exists closures($path)]} {
        return $closures($path)
    }
    set closures($path) {}
    set lines [list "file $path [fileDigest $path]"]
    foreach child [includes [::sovita::spice::readText $path] [file dirname $path]] {
        lappend lines {*}[closure $child]
    }
    set closures($path) [lsort -unique $lines]
    return $closures($path)
}

# Key lines of one deck: its includes, the .spiceinit and the settings
proc ::sovita::cache::manifest {deck} {
    variable setting
    if {$setting eq ""} {
        error "the cache was not set up for this call"
    }
    set lines {}
    foreach path [includes $deck {}] {
        if {[file pathtype $path] ne "absolute"} {
            error "the deck includes $path by a relative path, which its key can't follow"
        }
        if {![file exists $path]} {
            error "the deck includes $path, which does not exist"
        }
        lappend lines {*}[closure $path]
    }
    return [join [concat [lsort -unique $lines] $setting] \n]
}

# SHA-256 of many texts with one call of sha256sum
proc ::sovita::cache::hashes {folder texts} {
    if {[llength $texts] == 0} {
        return {}
    }
    file mkdir $folder
    set paths {}
    set index 0
    foreach text $texts {
        set path [file join $folder [incr index].key]
        set stream [open $path wb]
        puts -nonewline $stream [encoding convertto utf-8 $text]
        close $stream
        lappend paths $path
    }
    set output [exec sha256sum -- {*}$paths]
    file delete -force $folder
    set found {}
    foreach line [split $output \n] {
        lappend found [lindex $line 0]
    }
    if {[llength $found] != [llength $texts]} {
        error "sha256sum gave [llength $found] digests for [llength $texts] keys"
    }
    return $found
}

# Text of a key with the build folder's path left out. Files in the build folder are
# keyed by their digests, so a copy of the folder elsewhere finds the same entries.
proc ::sovita::cache::portable {text} {
    variable base
    if {$base eq ""} {
        return $text
    }
    return [string map [list "$base/" {$build/}] $text]
}

# Key of each deck, as a dict of hash, manifest and the whole text that was hashed
proc ::sovita::cache::keys {scratch decks} {
    set manifests [lmap deck $decks {portable [manifest $deck]}]
    set texts [lmap deck $decks manifest $manifests {string cat $manifest "\n\n" [portable $deck]}]
    set found {}
    foreach hash [hashes $scratch $texts] manifest $manifests text $texts {
        lappend found [dict create hash $hash manifest $manifest text $text]
    }
    return $found
}

# Entry of a key if it is whole and passes the run's checks, or ""
proc ::sovita::cache::lookup {root key deck check} {
    set entry [file join $root [dict get $key hash]]
    if {![file exists $entry]} {
        return [list "" ""]
    }
    set problem [entryProblem $entry $key $deck $check]
    if {$problem eq ""} {
        return [list $entry ""]
    }
    if {[catch {file delete -force $entry} message]} {
        error "the cache entry $entry is not usable ($problem) and can't be removed: $message"
    }
    return [list "" $problem]
}

proc ::sovita::cache::entryProblem {entry key deck check} {
    if {![file isdirectory $entry]} {
        return "it is not a folder"
    }
    foreach name {key.txt deck.sp meta.txt ngspice.log} {
        if {![file isfile [file join $entry $name]] || ![file readable [file join $entry $name]]} {
            return "it has no readable $name"
        }
    }
    set stored [::sovita::spice::readText [file join $entry key.txt]]
    if {![dict exists $key text]} {
        if {$stored ne [dict get $key manifest]} {
            return "it was made with other includes, settings or ngspice"
        }
        if {[::sovita::spice::readText [file join $entry deck.sp]] ne $deck} {
            return "its deck differs"
        }
    } elseif {$stored ne [dict get $key text]} {
        set manifest [dict get $key manifest]
        if {[string range $stored 0 [string length $manifest]] ne "$manifest\n"} {
            return "it was made with other includes, settings or ngspice"
        }
        return "its deck differs"
    } else {
        # The deck kept beside the results must still be the one that made them, with the
        # build folder in which it ran
        if {[catch {::sovita::spice::readText [file join $entry base.txt]} base]} {
            return "it has no readable base.txt"
        }
        set kept [string map [list "[string trimright $base \n]/" {$build/}] [::sovita::spice::readText [file join $entry deck.sp]]]
        if {$kept ne [portable $deck]} {
            return "its deck differs"
        }
    }
    set meta [::sovita::spice::readText [file join $entry meta.txt]]
    if {[catch {dict get $meta status} status]} {
        return "its meta.txt is garbled"
    }
    return [{*}$check $entry $status [::sovita::spice::readText [file join $entry ngspice.log]]]
}

# Move a checked run folder into the cache with one rename
proc ::sovita::cache::store {root folder key} {
    set entry [file join $root [dict get $key hash]]
    ::sovita::spice::writeText [file join $folder key.txt] [expr {[dict exists $key text] ? [dict get $key text] : [dict get $key manifest]}]
    ::sovita::spice::writeText [file join $folder base.txt] "$::sovita::cache::base\n"
    file mkdir $root

    # Tcl's file rename would move the folder into an entry that exists, so rename(2) is called through mv -T
    if {[catch {exec mv -T -- $folder $entry 2>@1}]} {
        if {![file isdirectory $entry]} {
            error "can't move $folder into the cache as $entry"
        }
        # Another call filed the same key in the meantime, so its entry stands
        file delete -force $folder
        return [list $entry 0]
    }
    return [list $entry 1]
}

package provide sovita::cache 0.1
