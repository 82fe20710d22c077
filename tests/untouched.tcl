# Files of a user's build folder that make test must leave alone

lassign $argv mode list root
if {$root eq ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
set list [file normalize $list]
cd $root

# The CI sample lives in build/ci, the benches' Python in build/venv and signoff's own
# reports in build/signoff, so those three are left out.
proc digests {} {
    if {![file isdirectory build]} {
        return {}
    }
    set command {find build \( -path build/ci -o -path build/venv -o -path build/signoff \) -prune -o -type f -print0 | LC_ALL=C sort -z | xargs -0 -r sha256sum}
    set found {}
    foreach line [split [exec sh -c $command] \n] {
        if {$line ne ""} {
            lappend found [string range $line 66 end] [string range $line 0 63]
        }
    }
    return $found
}

switch -- $mode {
    record {
        file mkdir [file dirname $list]
        set stream [open $list w]
        puts $stream [digests]
        close $stream
        puts "untouched: [expr {[llength [digests]] / 2}] files under build recorded outside build/ci, build/venv and build/signoff"
    }
    compare {
        if {![file readable $list]} {
            puts stderr "untouched: no record $list, so the build folder can't be compared"
            exit 1
        }
        set stream [open $list r]
        set before [string trim [read $stream]]
        close $stream
        if {[catch {dict size $before}]} {
            puts stderr "untouched: the record $list is garbled"
            exit 1
        }
        set after [digests]
        set problems {}
        dict for {path digest} $before {
            if {![dict exists $after $path]} {
                lappend problems "removed $path"
            } elseif {[dict get $after $path] ne $digest} {
                lappend problems "changed $path"
            }
        }
        dict for {path digest} $after {
            if {![dict exists $before $path]} {
                lappend problems "added $path"
            }
        }
        if {$problems ne ""} {
            puts stderr "untouched: make test touched files of the build folder outside build/ci:"
            foreach problem $problems {
                puts stderr "  $problem"
            }
            exit 1
        }
        puts "untouched: the [dict size $before] files under build outside build/ci, build/venv and build/signoff are as they were"
    }
    default {
        puts stderr "usage: tclsh tests/untouched.tcl record|compare FILE ?ROOT?"
        exit 2
    }
}
