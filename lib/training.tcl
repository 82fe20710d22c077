# Training set of the surrogate

package require Tcl 8.6
package require sovita::spice
package require sovita::plan
package require sovita::extract
package require sovita::behave

namespace eval ::sovita::surrogate {}

# Kit corner libraries

# Parameters of one section of a corner library
proc ::sovita::surrogate::section {path name} {
    set text [::sovita::spice::readText $path]
    set inside 0
    set found 0
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            set inside [string equal -nocase $section $name]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.param\s+(\S+)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "[file tail $path] section $name: parameter $key is '$value', not a number"
            }
            dict set parameters [string tolower $key] $value
        }
    }
    if {$found == 0} {
        error "[file tail $path] has no section $name, so the $name corner can't be placed between ss, tt and ff"
    }
    return $parameters
}

# Place of a parameter value between ss, tt and ff: -1 at ss, 0 at tt, +1 at ff
proc ::sovita::surrogate::position {value typical slow fast} {
    set step [expr {$value - $typical}]
    if {$step == 0} {
        return 0.0
    }
    if {$step * ($fast - $typical) > 0} {
        return [expr {$step / double($fast - $typical)}]
    }
    if {$step * ($slow - $typical) > 0} {
        return [expr {-$step / double($slow - $typical)}]
    }
    return ""
}

proc ::sovita::surrogate::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "the median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# NMOS and PMOS coordinates of every process, read from the kit's MOS corner libraries
proc ::sovita::surrogate::coordinates {{folder {}}} {
    variable processes
    if {$folder eq ""} {
        set folder [dict get [::sovita::spice::kit] models]
    }
    set positions [dict create nmos {} pmos {}]
    set result [dict create tt {nmos 0.0 pmos 0.0} ss {nmos -1.0 pmos -1.0} ff {nmos 1.0 pmos 1.0}]
    foreach library {cornerMOSlv.lib cornerMOShv.lib} {
        set path [file join $folder $library]
        foreach process $processes {
            set values($process) [section $path mos_$process]
        }
        foreach skew {sf fs} {
            foreach device {nmos pmos} {
                dict for {key typical} $values(tt) {
                    if {![string match *_${device}_* $key]} {
                        continue
                    }
                    foreach process {ss ff} {
                        if {![dict exists $values($process) $key]} {
                            error "$library section mos_$process has no parameter $key of mos_tt"
                        }
                    }
                    if {![dict exists $values($skew) $key]} {
                        error "$library section mos_$skew has no parameter $key of mos_tt"
                    }
                    set place [position [dict get $values($skew) $key] $typical \
                        [dict get $values(ss) $key] [dict get $values(ff) $key]]
                    if {$place ne ""} {
                        lappend place$skew$device $place
                    }
                }
            }
        }
    }

    # Take the median, and require most parameters to agree with it
    foreach skew {sf fs} {
        foreach device {nmos pmos} {
            if {![info exists place$skew$device]} {
                error "no $device parameter of the corner libraries moves between ss, tt and ff"
            }
            set places [set place$skew$device]
            set middle [median $places]
            set agree [llength [lmap place $places {expr {abs($place - $middle) <= 0.02 ? 1 : [continue]}}]]
            if {2 * $agree <= [llength $places]} {
                error "the corner libraries place $skew's $device parameters inconsistently\
                    (median [format %.3f $middle], $agree of [llength $places] within 0.02)"
            }
            dict set result $skew $device $middle
        }
    }
    return $result
}

# Training set

# Label of a corner: a column name where it is one, else process and values
proc ::sovita::surrogate::label {process vddio vdd temp} {
    variable columnCorners

    # Read the corner table once for each state of its file, because a training set names
    # a hundred corners
    set key [list $::sovita::plan::cornerFile [file mtime $::sovita::plan::cornerFile] [file size $::sovita::plan::cornerFile]]
    if {![info exists columnCorners] || [dict get $columnCorners key] ne $key} {
        set columnCorners [dict create key $key]
        foreach column $::sovita::plan::columns {
            dict set columnCorners $column [::sovita::plan::column $column]
        }
    }
    foreach column $::sovita::plan::columns {
        set corner [dict get $columnCorners $column]
        if {[dict get $corner process] eq $process && [dict get $corner vddio] == $vddio
                && [dict get $corner vdd] == $vdd && [dict get $corner temp] == $temp} {
            return $column
        }
    }
    return [string map {. p - m} [format "%s_%.2f_%.2f_%g" $process $vddio $vdd $temp]]
}

proc ::sovita::surrogate::corner {process vddio vdd temp} {
    return [dict create label [label $process $vddio $vdd $temp] process $process \
        vddio $vddio vdd $vdd temp $temp]
}

proc ::sovita::surrogate::level {name index} {
    variable levels
    return [lindex [dict get $levels $name] $index]
}

proc ::sovita::surrogate::reference {process} {
    return [corner $process [level vddio 1] [level vdd 1] [level temp 1]]
}

# Nine corners of the three-level lattice a process, a Latin square that leaves out the
# anchor, and three at the warm temperature, one at each VDDIO. Processes take the two
# Latin squares in turn, so that the pooled fit sees eighteen of the twenty-seven corners.
proc ::sovita::surrogate::sparseCorners {process} {
    variable processes
    variable warmTemp
    set shift [expr {[lsearch -exact $processes $process] % 2}]
    set corners {}
    foreach i {0 1 2} {
        foreach j {0 1 2} {
            set k [expr {($i + $j + $shift) % 3}]
            lappend corners [corner $process [level vddio $i] [level vdd $j] [level temp $k]]
        }
    }
    foreach i {0 1 2} {
        set j [expr {($i + 1 + $shift) % 3}]
        lappend corners [corner $process [level vddio $i] [level vdd $j] $warmTemp]
    }
    return $corners
}

# Four corners of a half fraction over the extremes: parity 1 trains, -1 is held out
proc ::sovita::surrogate::transientCorners {process parity} {
    set corners {}
    foreach a {-1 1} {
        foreach b {-1 1} {
            foreach c {-1 1} {
                if {$a * $b * $c == $parity} {
                    lappend corners [corner $process [level vddio [expr {$a + 1}]] \
                        [level vdd [expr {$b + 1}]] [level temp [expr {$c + 1}]]]
                }
            }
        }
    }
    return $corners
}

# Every corner of the training set with its roles
proc ::sovita::surrogate::trainingSet {} {
    variable processes
    set set [dict create]
    foreach process $processes {
        set set [addRole $set [reference $process] anchor reference]
        foreach role {sparse transient heldout} corners [list [sparseCorners $process] \
                [transientCorners $process 1] [transientCorners $process -1]] {
            foreach corner $corners {
                set set [addRole $set $corner $role]
            }
        }
    }
    foreach column $::sovita::plan::columns {
        set set [addRole $set [dict merge [::sovita::plan::column $column] [dict create label $column]] anchor]
    }
    return $set
}

proc ::sovita::surrogate::addRole {set corner args} {
    set name [dict get $corner label]
    set roles [dictValue $set $name roles]
    foreach role $args {
        if {$role ni $roles} {
            lappend roles $role
        }
    }
    dict set set $name [dict create corner $corner roles $roles]
    return $set
}

proc ::sovita::surrogate::dictValue {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return ""
}

# Values of VDDIO, VDD and temperature that a set of corners shares with the training set,
# which must be none for the unseen corners
proc ::sovita::surrogate::clashes {corners set} {
    set found {}
    dict for {name corner} $corners {
        dict for {label entry} $set {
            foreach key {vddio vdd temp} {
                if {[dict get $corner $key] == [dict get $entry corner $key]} {
                    lappend found "$name $key [dict get $corner $key] ($label)"
                }
            }
        }
    }
    return [lsort -unique $found]
}

# Runs of a corner by its roles
proc ::sovita::surrogate::runs {roles} {
    set runs {}
    if {"anchor" in $roles} {
        lappend runs iv rise.gnd rise.vddio fall.gnd fall.vddio ccomp
        return $runs
    }
    if {"sparse" in $roles} {
        lappend runs sparse
    }
    if {"transient" in $roles || "heldout" in $roles} {
        lappend runs pair
    }
    return $runs
}

# Runs of the training set

# Jobs of one pad's corners, each run named pad.label.run
proc ::sovita::surrogate::jobs {pad set axis paths} {
    set jobs {}
    dict for {name entry} $set {
        set corner [dict get $entry corner]
        foreach run [runs [dict get $entry roles]] {
            if {$run eq "sparse"} {
                lappend jobs [dict create id $pad.$name.sparse \
                    deck [list ::sovita::surrogate::sparseDeck $pad $corner $axis $paths] \
                    outputs [dict create sparse.raw [list ::sovita::plan::sweepHolds [llength $axis] {axis low high zlow zhigh}]]]
            } else {
                lappend jobs [::sovita::plan::job $pad $corner $run $paths]
            }
        }
    }
    return $jobs
}

# Sparse DC deck: LOW and Z at each table voltage, HIGH and Z at VDDIO less each, one
# operating point each
proc ::sovita::surrogate::sparseDeck {pad corner axis paths attempt} {
    set fields [::sovita::plan::common $pad $corner $paths $attempt]
    set vddio [dict get $fields vddio]
    set output [expr {[::sovita::plan::kind $pad] eq "output"}]
    if {$output} {
        set device "[::sovita::plan::device $pad]\nVpadoff padoff 0 0\n[::sovita::plan::device $pad off Xoff padoff]"
        set zSetup "alter Vc2p dc=0"
        set zSource Vpadoff
    } else {
        set device [::sovita::plan::device $pad]
        set zSetup "alter Vc2p dc=0\nalter Ven dc=[dict get $fields enable_off]"
        set zSource Vpad
    }
    set direct [lmap volt $axis {format %.6f $volt}]
    set mirrored [lmap volt $axis {format %.6f [expr {$vddio - $volt}]}]
    set states {}
    foreach {state vector setup source volts} [list \
            LOW low "alter Vc2p dc=0" Vpad $direct \
            HIGH high "alter Vc2p dc=[dict get $fields vdd]" Vpad $mirrored \
            Z zlow $zSetup $zSource $direct \
            Z zhigh "" $zSource $mirrored] {
        lappend states "* $state state, vector $vector" {*}[expr {$setup eq "" ? {} : [list $setup]}] "let index = 0" \
            "foreach volt [join $volts]" \
            "  alter $source dc=\$volt" \
            "  let const.found = 0" \
            "  op" \
            "  let const.found = length(i($source))" \
            "  if const.found < 1" \
            "    echo \"sovita: the $state operating point at pad \$volt V did not converge\"" \
            "    quit 6" \
            "  end" \
            "  let const.$vector\[const.index\] = i($source)" \
            "  destroy all" \
            "  setplot const" \
            "  let index = index + 1" \
            "end" ""
    }
    set index 0
    set points {}
    foreach volt $direct {
        lappend points "let axis\[$index\] = $volt"
        incr index
    }
    dict set fields title "$pad [dict get $fields label]: LOW, HIGH and Z at [llength $axis] table voltages"
    dict set fields optran [::sovita::plan::sweepControl [dict get $fields optran]]
    dict set fields device $device
    dict set fields count [llength $axis]
    dict set fields states [join [list {*}$points "" {*}$states] \n]
    return [::sovita::spice::fill [::sovita::spice::template sparse] $fields]
}

# Results of one corner's runs
proc ::sovita::surrogate::cornerData {pad name entry results} {
    set corner [dict get $entry corner]
    set vddio [dict get $corner vddio]
    set data [dict create corner $corner roles [dict get $entry roles]]
    set runs [runs [dict get $entry roles]]
    foreach run $runs {
        set result [dict get $results $pad.$name.$run]
        if {[dict get $result status] ne "ok"} {
            error "run $pad.$name.$run failed: [dict get $result message]"
        }
        set folder($run) [dict get $result folder]
    }
    if {"iv" in $runs} {
        set sweeps [dict create]
        foreach state {low high z} source [list vpad vpad [::sovita::plan::zSource $pad]] {
            dict set sweeps $state [::sovita::extract::sweep [file join $folder(iv) $state.raw] $source]
        }
        dict set data sums [latticeSums $sweeps]
        set ccomp [::sovita::extract::ccomp [file join $folder(ccomp) ccomp.raw] $::sovita::plan::ccompFrequency]
        dict set data ccomp $ccomp
        lassign [behaveTables $sweeps $vddio $ccomp] tables behave
        dict set data tables $behave
        if {[::sovita::plan::kind $pad] eq "io"} {
            dict set data input [::sovita::extract::inputThresholds [file join $folder(iv) input.raw] [dict get $corner vdd]]
        }
    }
    if {"sparse" in $runs} {
        set raw [::sovita::spice::readRaw [file join $folder(sparse) sparse.raw]]
        set sparse [dict create axis [::sovita::spice::vector $raw axis]]
        foreach state {low high zlow zhigh} {
            dict set sparse $state [lmap amp [::sovita::spice::vector $raw $state] {expr {-$amp}}]
        }
        dict set data sparse $sparse
    }
    set waves [dict create]
    foreach run $runs {
        if {$run eq "pair"} {
            set waves [dict merge $waves [::sovita::extract::pairWaves [file join $folder(pair) vt_pair.raw]]]
        } elseif {[string match *.* $run]} {
            dict set waves $run [::sovita::extract::waveform [file join $folder($run) vt.raw] \
                [::sovita::plan::stimulusCross] [::sovita::plan::runEnd $pad]]
        }
    }
    dict set data waves $waves
    foreach edge {rise fall} {
        set key [trainingWave $edge]
        if {[dict exists $waves $key]} {
            dict set data measure $edge [measure [dict get $waves $key]]
        }
    }

    # Switching coefficients of an anchor, from its own tables and four waveforms
    if {"anchor" in [dict get $entry roles]} {
        foreach edge {rise fall} {
            set pair {}
            foreach fixture {gnd vddio} {
                set wave [dict get $waves $edge.$fixture]
                lappend pair [dict create resistance 50.0 fixture [expr {$fixture eq "gnd" ? 0.0 : $vddio}] \
                    times [dict get $wave times] volts [dict get $wave volts]]
            }
            set solved [::sovita::behave::solve [dict get $data tables] $pair]
            dict set data coefficients $edge [dict create times [dict get $solved times] \
                ku [dict get $solved ku] kd [dict get $solved kd]]
        }
    }
    return $data
}

package provide sovita::training 0.1
