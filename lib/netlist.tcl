# Netlist copy and driver-off variants

package require Tcl 8.6
package require sovita::spice

namespace eval ::sovita::netlist {
    # Nets that a deck drives, and the nets it only watches
    variable drivenNets {0 vss vdd iovss iovdd c2p c2p_en}
    variable watchedNets {p2c pad}
}

# Body lines of one .subckt, with its port list first
proc ::sovita::netlist::subckt {text name} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set inside 0
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            lappend found [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} {
            return $found
        }
        if {$inside && $line ne "" && ![string match {\**} [string trim $line]]} {
            lappend found $line
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "the netlist has no subcircuit $name"
}

proc ::sovita::netlist::ports {text name} {
    return [lindex [subckt $text $name] 0]
}

# Directions of a subcircuit's ports from its *.PININFO lines, none where the netlist gives none
proc ::sovita::netlist::directions {text name} {
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $name]
        } elseif {$inside && $first eq ".ends"} {
            break
        } elseif {$inside && $first eq "*.pininfo"} {
            foreach word [lrange $words 1 end] {
                if {[regexp {^(.+):([A-Za-z])$} $word -> port direction]} {
                    dict set found [string tolower $port] [string toupper $direction]
                }
            }
        }
    }
    return $found
}

# Port nets of a description against the netlist: one net a port, each a net that the
# decks know, and every input held at a level that a deck drives
proc ::sovita::netlist::checkPorts {text pad} {
    variable drivenNets
    variable watchedNets
    set cell [::sovita::kit::cell $pad]
    set nets [::sovita::kit::get pads $pad ports]
    set ports [ports $text $cell]
    if {[llength $nets] != [llength $ports]} {
        error "pad $pad: the kit description gives [llength $nets] port nets, but $cell has [llength $ports] ports ([join $ports { }])"
    }
    set directions [directions $text $cell]
    foreach port $ports net $nets {
        set local [expr {[string index $net 0] eq "~"}]
        if {!$local && $net ni [concat $drivenNets $watchedNets]} {
            error "pad $pad: port $port of $cell is on net '$net', which no deck has"
        }
        set key [string tolower $port]
        if {[dict exists $directions $key] && [dict get $directions $key] eq "I" && $net ni $drivenNets} {
            error "pad $pad: input $port of $cell is on net '$net', so nothing holds it at a level"
        }
    }
}

# Driver-off variant of an output pad
proc ::sovita::netlist::offVariant {text pad} {
    set predriver [::sovita::kit::get predriver]
    set body [subckt $text $pad]
    set ports [lindex $body 0]
    set gatePorts [ports $text $predriver]
    set ngateAt [lsearch -exact $gatePorts ngate]
    set pgateAt [lsearch -exact $gatePorts pgate]
    if {$ngateAt < 0 || $pgateAt < 0} {
        error "$predriver has no ngate or pgate port (its ports: $gatePorts)"
    }

    set lines [list ".subckt ${pad}_off $ports"]
    set replaced 0
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words end] $predriver]} {
            set nodes [lrange $words 1 end-1]
            set ngate [lindex $nodes $ngateAt]
            set pgate [lindex $nodes $pgateAt]
            lappend lines "* $predriver left out, output gates held off"
            lappend lines "Vngate_off $ngate iovss 0"
            lappend lines "Vpgate_off $pgate iovdd 0"
            incr replaced
            continue
        }
        lappend lines $line
    }
    if {$replaced != 1} {
        error "$pad holds $replaced instances of $predriver, so its driver can't be turned off"
    }
    lappend lines ".ends ${pad}_off"
    return [join $lines \n]
}

# Netlist copy with the variants appended
proc ::sovita::netlist::copy {source target outputPads} {
    set text [::sovita::spice::readText $source]
    foreach pad [dict keys [::sovita::kit::get pads]] {
        checkPorts $text $pad
    }
    set variants {}
    foreach pad $outputPads {
        lappend variants [offVariant $text $pad]
    }
    set added [join [list "" "* Driver-off variants added by sovita" {*}$variants ""] \n]
    ::sovita::spice::writeText $target $text$added
    return $target
}

# Kit diodes with zero transit time
proc ::sovita::netlist::diodeCopy {source target} {
    set antennaDiodes [::sovita::kit::get diodes models]
    set text [::sovita::spice::readText $source]

    set models {}
    foreach diode $antennaDiodes {
        foreach line [lrange [subckt $text $diode] 1 end] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase d* [lindex $words 0]]} {
                lappend models [string tolower [lindex $words 3]]
            }
        }
    }
    set models [lsort -unique $models]
    if {$models eq ""} {
        error "$source holds no diode model under [join $antennaDiodes { or }]"
    }

    set changed 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s} $line -> model]
                && [string tolower $model] in $models
                && [regexp -nocase {\mtt\s*=\s*[-+0-9.eE]+} $line]} {
            regsub -nocase {\mtt\s*=\s*[-+0-9.eE]+} $line {tt=0} line
            incr changed
        }
        lappend lines $line
    }
    if {$changed == 0} {
        error "$source sets no transit time on [join $models {, }]; the kit has changed"
    }
    set head "* Copy of the kit's diodes.lib made by sovita: transit time set to zero on [join $models {, }]"
    ::sovita::spice::writeText $target "$head\n[join $lines \n]"
    return $changed
}

package provide sovita::netlist 0.1
