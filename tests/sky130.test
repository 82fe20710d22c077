# Transistor runs of the sky130_fd_io description
source [file join [file dirname [info script]] common.tcl]

set folder [scratch sky130]
set sample [file join $::home models sky130_fd_io_gpiov2_strong.ibs]
set kitNetlist [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]

# Fields of a deck of the sky130 description at a column
proc skyFields {pad column} {
    ::sovita::kit::use sky130_fd_io
    try {
        return [::sovita::plan::common $pad $column [dict create netlist $::kitNetlist diodes {}] 0]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
}

# Instance line of a description's pad with its own nets for pad, p2c and the enable
proc skyDevice {pad name node enable} {
    ::sovita::kit::use sky130_fd_io
    try {
        set line [::sovita::plan::device $pad on $name $node]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    set words [regexp -all -inline {\S+} $line]
    return [join [lmap word $words {
        switch -- $word p2c {string cat p2c_ $node} c2p_en {set enable} default {set word}
    }] " "]
}

# Start every deck, then wait for each, so that the runs share the cores
proc runDecks {decks} {
    set pipes {}
    foreach {name text} $decks {
        set where [file join $::folder $name]
        file delete -force $where
        file mkdir $where
        file copy [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $where .spiceinit]
        writeFile [file join $where deck.sp] $text
        set here [pwd]
        cd $where
        lappend pipes $name [open "|env PDK=sky130A ngspice -b deck.sp 2>@1" r]
        cd $here
    }
    set logs {}
    foreach {name pipe} $pipes {
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            error "ngspice failed on $name: [lindex [split [string trim $log] \n] end] ($message)"
        }
        writeFile [file join $::folder $name ngspice.log] $log
        dict set logs $name $log
    }
    return $logs
}

# Printed value of a vector, which ngspice writes as "name = value"
proc printed {log name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value of $name"
    }
    return $value
}

# Time and the two pad voltages of a sense run
proc senseWaves {path} {
    set rows [lrange [split [string trim [readFile $path]] \n] 1 end]
    set columns {{} {} {}}
    foreach row $rows {
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]} {
            error "$path holds a bad line: $row"
        }
        foreach index {0 1 2} {
            lset columns $index end+1 [lindex $words $index]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds no waveform"
    }
    return $columns
}

# Pulldown of the written model against one operating point of the transistor pad
test sky130-pulldown-op {the strong model's pulldown at 1.06 V at typ is a direct operating point's LOW less Z current within 0.1%, and DM[0] inverted moves it past the tables' tolerance} -body {
    set pad sky130_fd_io__top_gpiov2_strong
    set model [::sovita::ibis::column [::sovita::ibis::read $sample] $pad typ]
    lassign [dict get $model pulldown] volts currents
    set at [lsearch -exact -real $volts 1.06]
    if {$at < 0} {
        error "the sample's \[Pulldown\] has no row at 1.06 V"
    }
    set written [lindex $currents $at]

    set fields [skyFields $pad typ]
    set low [skyDevice $pad Xlow pad_low zero]
    set z [skyDevice $pad Xz pad_z one]
    set weak [regexp -all -inline {\S+} [skyDevice $pad Xweak pad_weak zero]]
    if {[lindex $weak 8] ne "0"} {
        error "DM\[0\] of the strong model is on [lindex $weak 8], not 0"
    }
    set weak [lreplace $weak 8 8 vdd]
    set lines [list "* [string map {_ " "} $pad] pulldown at typ by one operating point" \
        [dict get $fields libraries] ".include $::kitNetlist" ".temp [dict get $fields temp]" "" \
        [dict get $fields supplies] "Vzero zero 0 0" "Vone one 0 [dict get $fields vdd]" \
        "Vc2p c2p 0 0" "Vpad vpad 0 1.06" "Vlow vpad pad_low 0" "Vz vpad pad_z 0" "Vweak vpad pad_weak 0" \
        $low $z [join $weak " "] "" ".control" "set num_threads=1" "op" \
        "print i(vlow) i(vz) i(vweak)" "quit 0" ".endc" ".end"]
    set log [dict get [runDecks [list pulldown [join $lines \n]]] pulldown]
    set direct [expr {[printed $log i(vlow)] - [printed $log i(vz)]}]
    set inverted [expr {[printed $log i(vweak)] - [printed $log i(vz)]}]
    set tolerance [expr {max(0.05 * abs($direct), 0.5e-3)}]
    puts "sky130: pulldown at 1.06 V typ, written [format %.6g $written] A, direct [format %.6g $direct] A,\
        DM\[0\] inverted [format %.6g $inverted] A"
    list [expr {abs($written - $direct) <= 1e-3 * abs($direct)}] [expr {abs($inverted - $direct) > $tolerance}]
} -result {1 1}

# Sense of the SLOW pin: both models in one deck a column, each into its own 50 ohm
test sky130-slow-sense {the rising 50% delay into 50 ohm to ground with SLOW high is longer than with SLOW low at every column} -body {
    set decks {}
    foreach column {typ min max} {
        set fields [skyFields sky130_fd_io__top_gpiov2_strong $column]
        set vdd [dict get $fields vdd]
        set lines [list "* gpiov2 at $column, SLOW low and high, rising into 50 ohm to ground" \
            [dict get $fields libraries] ".include $::kitNetlist" ".temp [dict get $fields temp]" "" \
            [dict get $fields supplies] "Vc2p c2p 0 pwl(0 0 1n 0 1.1n $vdd)" "Ven enable 0 0" \
            [skyDevice sky130_fd_io__top_gpiov2_strong Xfast pad_fast enable] \
            [skyDevice sky130_fd_io__top_gpiov2_strong_slow Xslow pad_slow enable] \
            "Rfast pad_fast 0 50" "Rslow pad_slow 0 50" "" \
            ".control" "set num_threads=1" "optran 1 1 1 0 10u 0" "stop after 8000" \
            "tran 5e-12 200e-9 0 2e-10" "let points = length(time)" "let reached = time\[points - 1\]" \
            "if reached < 200e-9 * 0.999999" "  echo \"sense: stopped at \$&reached s\"" "  quit 4" "end" \
            "set wr_singlescale" "set wr_vecnames" "wrdata sense.txt v(pad_fast) v(pad_slow)" \
            "quit 0" ".endc" ".end"]
        lappend decks sense_$column [join $lines \n]
    }
    runDecks $decks
    lmap column {typ min max} {
        lassign [senseWaves [file join $folder sense_$column sense.txt]] times fastWave slowWave
        set fast [expr {[::sovita::extract::crossing $times $fastWave [expr {[lindex $fastWave end] / 2.0}]] - 1.05e-9}]
        set slow [expr {[::sovita::extract::crossing $times $slowWave [expr {[lindex $slowWave end] / 2.0}]] - 1.05e-9}]
        puts "sky130: $column rising 50% delay, SLOW low [format %.3f [expr {$fast * 1e9}]] ns,\
            SLOW high [format %.3f [expr {$slow * 1e9}]] ns"
        expr {$slow > $fast}
    }
} -result {1 1 1}

cleanupTests
