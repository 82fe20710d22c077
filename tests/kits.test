# Kit descriptions
source [file join [file dirname [info script]] common.tcl]

set folder [scratch kits]
set described [readFile [file join $::home kits sg13g2_io.tcl]]

# Description of sg13g2_io with one text replaced, written to the scratch folder
proc variant {name from to} {
    set text [string map [list $from $to] $::described]
    if {$text eq $::described} {
        error "the variant $name changes nothing"
    }
    return [writeFile [file join $::folder $name.tcl] $text]
}

test kit-unknown {a kit that the project does not describe is refused with the known ones} -body {
    ::sovita::kit::description nokit
} -returnCodes error -result {unknown kit 'nokit' (known: sg13g2_io, sky130_fd_io)}

test kit-command-unknown {sovita ibis -kit with an unknown kit fails before any run} -body {
    list [catch {exec tclsh [file join $::home bin sovita] ibis -kit nokit -build $folder 2>@1} output] \
        [string match "*unknown kit 'nokit'*" $output] [file exists [file join $folder cache]]
} -result {1 1 0}

test kit-missing-file {a description that can't be read fails} -body {
    ::sovita::kit::parse [file join $folder absent.tcl]
} -returnCodes error -match glob -result {can't read the kit description */absent.tcl}

test kit-garbled {a description that is no dict fails} -body {
    ::sovita::kit::parse [variant garbled "pdk ihp-sg13g2" "pdk \{ihp-sg13g2"]
} -returnCodes error -match glob -result {*garbled.tcl is no Tcl dict of keys and values}

test kit-missing-key {a description without its supplies fails} -body {
    ::sovita::kit::parse [variant nosupplies "\nsupplies \{" "\nsupply_lines \{"]
} -returnCodes error -match glob -result {*nosupplies.tcl has no supplies}

test kit-process {a model library without lines for a process fails} -body {
    ::sovita::kit::parse [variant nosf "\n    sf \{" "\n    sx \{"]
} -returnCodes error -match glob -result {*nosf.tcl: libraries has no lines for process sf}

test kit-number {a sweep step that is no number fails} -body {
    ::sovita::kit::parse [variant step "step 0.01\}" "step ten\}"]
} -returnCodes error -match glob -result {*step.tcl: sweep step is no number ('ten')}

test kit-kind {a pad of an unknown kind fails} -body {
    ::sovita::kit::parse [variant kind "sg13g2_IOPadOut4mA \{kind output" "sg13g2_IOPadOut4mA \{kind input"]
} -returnCodes error -match glob -result {*kind.tcl: pad sg13g2_IOPadOut4mA has kind 'input' (one of output, 3-state, io)}

test kit-port {an I/O pad with no port on p2c fails} -body {
    ::sovita::kit::parse [variant port "ports \{vss vdd iovss iovdd p2c c2p c2p_en pad\}\}\n    sg13g2_IOPadInOut16mA" \
        "ports \{vss vdd iovss iovdd in c2p c2p_en pad\}\}\n    sg13g2_IOPadInOut16mA"]
} -returnCodes error -match glob -result {*port.tcl: pad sg13g2_IOPadInOut4mA is io but has no port on the deck's net p2c}

test kit-pad-twice {a pad with two ports on the net pad fails} -body {
    ::sovita::kit::parse [variant twice "rated 4e-3 ports \{vss vdd iovss iovdd c2p pad\}" "rated 4e-3 ports \{vss vdd iovss pad c2p pad\}"]
} -returnCodes error -match glob -result {*twice.tcl: pad sg13g2_IOPadOut4mA must have exactly one port on the net pad, and at most one on p2c}

test kit-predriver {output pads without a predriver fail} -body {
    ::sovita::kit::parse [variant predriver "predriver sg13g2_GateLevelUpInv" ""]
} -returnCodes error -match glob -result {*predriver.tcl: a kit with output pads names their predriver, and only such a kit}

test kit-name {a description under another kit's name is refused} -body {
    set saved $::sovita::kit::home
    set ::sovita::kit::home $folder
    file mkdir [file join $folder kits]
    writeFile [file join $folder kits other.tcl] $::described
    try {
        ::sovita::kit::description other
    } finally {
        set ::sovita::kit::home $saved
    }
} -returnCodes error -match glob -result {*other.tcl describes the kit sg13g2_io, not other}

# Digest of every deck kind of all nine pads at the three columns, taken with the code
# of commit 3499f52, before the kit description, with the same paths and axis
test kit-decks-unchanged {the decks of sg13g2_io read from its description are those of the flow before it} -body {
    set paths {netlist /b/netlist/sg13g2_io.spi diodes /b/netlist/diodes.lib}
    set text ""
    foreach pad $::sovita::plan::pads {
        foreach column {typ min max} {
            append text [::sovita::plan::ivDeck $pad $column $paths 0] [::sovita::plan::ccompDeck $pad $column $paths 0] \
                [::sovita::plan::pairDeck $pad $column $paths 0] [::sovita::plan::vtDeck $pad $column rise gnd $paths 0] \
                [::sovita::plan::vtDeck $pad $column fall vddio $paths 0] \
                [::sovita::surrogate::sparseDeck $pad $column {-1.0 0.5 3.3} $paths 0]
        }
    }
    ::sovita::spice::digest $text
} -result f2d38859ece855e19a31b15d8266b52dbb0979070313854af3bc2314e393c8ef

test kit-libraries {the diode section follows the process, with tt for the skewed ones} -body {
    lmap process {tt ss ff sf fs} {lindex [split [::sovita::spice::libraries $process] \n] 2 end}
} -result {dio_tt dio_ss dio_ff dio_tt dio_tt}

test kit-view {each column names its shipped Liberty view, and a VDDIO that the name would round names none} -body {
    list {*}[lmap column {typ min max} {file tail [::sovita::flow::libertyView [::sovita::plan::column $column]]}] \
        [::sovita::flow::libertyView {process tt vdd 1.2 vddio 3.25 temp 25}] \
        [::sovita::flow::libertyView {process sf vdd 1.2 vddio 3.3 temp 25}]
} -result {sg13g2_io_typ_1p2V_3p3V_25C.lib sg13g2_io_slow_1p08V_3p0V_125C.lib sg13g2_io_fast_1p32V_3p6V_m40C.lib {} {}}

test kit-text-field {a supply line with a field other than vdd and vddio fails when a deck is made} -body {
    set saved $::sovita::kit::loaded
    dict set ::sovita::kit::loaded sg13g2_io [::sovita::kit::parse [variant field "Viovdd iovdd 0 \{vddio\}" "Viovdd iovdd 0 \{vdio\}"]]
    try {
        ::sovita::plan::ivDeck sg13g2_IOPadOut4mA typ {netlist /b/x.spi diodes /b/d.lib} 0
    } finally {
        set ::sovita::kit::loaded $saved
    }
} -returnCodes error -result {deck template has no value for the field {vdio}}

# The second kit
test kit-rated-bad {a rated drive that is neither a number nor none fails} -body {
    ::sovita::kit::parse [variant rated "kind output rated 4e-3" "kind output rated 4mA"]
} -returnCodes error -match glob -result {*rated.tcl: pad sg13g2_IOPadOut4mA has rated drive '4mA', which is no number and not none}

test kit-sky130-switch {switching kits changes the pads, the corner table and the drive, and switching back restores them} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        set seen [list $::sovita::plan::pads [file tail $::sovita::plan::cornerFile] \
            [dict get [::sovita::plan::column min] vdd] [::sovita::plan::ratedDrive sky130_fd_io__top_gpiov2_strong]]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    lappend seen [llength $::sovita::plan::pads] [file tail $::sovita::plan::cornerFile] [::sovita::plan::ratedDrive sg13g2_IOPadOut30mA]
} -result {{sky130_fd_io__top_gpiov2_strong sky130_fd_io__top_gpiov2_strong_slow} sky130_fd_io.limits.toml 1.6 {} 9 sg13g2_io.limits.toml 0.03}

test kit-sky130-views {sky130's typ and min columns name the gpiov2 views, and the max column none} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        lmap column {typ min max} {file tail [::sovita::flow::libertyView [::sovita::plan::column $column]]}
    } finally {
        ::sovita::kit::use sg13g2_io
    }
} -result {sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30.lib sky130_ef_io__gpiov2_pad_wrapped_ss_ss_100C_1v60_3v00.lib {}}

test kit-sky130-decks {the gpiov2 decks hold OE_N low to drive and at VCCD to disable, with SLOW by model} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        set paths {netlist /b/netlist/sky130_fd_io.spice diodes {}}
        set iv [::sovita::plan::ivDeck sky130_fd_io__top_gpiov2_strong min $paths 0]
        set ccomp [::sovita::plan::ccompDeck sky130_fd_io__top_gpiov2_strong_slow typ $paths 0]
        set ports [::sovita::kit::get pads sky130_fd_io__top_gpiov2_strong_slow ports]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    list [regexp -line {^\.lib \S+/libs\.tech/ngspice/sky130\.lib\.spice ss$} $iv] [regexp -line {^Ven c2p_en 0 0$} $iv] \
        [regexp -line {^alter Ven dc=1\.6$} $iv] [regexp -line {^Vvdd vdd 0 1\.6$} $iv] [regexp -line {^Viovdd iovdd 0 3\.0$} $iv] \
        [regexp -line {^Ven c2p_en 0 1\.8$} $ccomp] [lindex $ports 25] [llength $ports] \
        [regexp {\nunset ngbehavior\n(.*\n)*dc Vpad } $iv] [string first ngbehavior $ccomp]
} -result {1 1 1 1 1 1 vdd 39 1 -1}

test kit-local-nets {the two copies of a pad in the paired deck keep their own ~ nets and share the supplies} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        set deck [::sovita::plan::pairDeck sky130_fd_io__top_gpiov2_strong typ {netlist /b/x.spice diodes {}} 0]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    set lines [lsearch -all -inline -regexp [split $deck \n] {^Xpad_}]
    lmap line $lines {
        set words [regexp -all -inline {\S+} $line]
        list [lindex $words 0] [lindex $words 1] [lindex $words 17] [lindex $words 18] [lindex $words 22] [lindex $words 29]
    }
} -result {{Xpad_gnd xpad_gnd_amuxbus_a p2c_gnd xpad_gnd_in_h pad_gnd vdd} {Xpad_vddio xpad_vddio_amuxbus_a p2c_vddio xpad_vddio_in_h pad_vddio vdd}}

test kit-sky130-liberty {the pad capacitance is read from the PAD pin of the wrapped cell that the sky130 description names} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        set found [lmap column {typ min} {format %.5f [expr {[::sovita::flow::libertyCapacitance sky130_fd_io__top_gpiov2_strong $column] * 1e12}]}]
        lappend found [catch {::sovita::flow::libertyCapacitance sky130_fd_io__top_gpiov2_strong max} message] $message
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    set found
} -result {1.11722 1.16301 1 {the kit has no Liberty view at the max corner}}

test kit-enable {the enable is active low on sky130_fd_io, whose OE_N drives at 0 V, and active high on sg13g2_io} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        set low [::sovita::ibis::enableLine]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    list $low [::sovita::ibis::enableLine]
} -result {{Enable               Active-Low} {Enable               Active-High}}

# Descriptions of sky130_fd_io against its netlist, each refused before the first run
set skyDescribed [readFile [file join $::home kits sky130_fd_io.tcl]]
set skyNetlist [::sovita::spice::readText [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]]

proc skyVariant {from to script} {
    set text [string map [list $from $to] $::skyDescribed]
    if {$text eq $::skyDescribed} {
        error "the sky130 variant changes nothing"
    }
    set saved [list $::sovita::kit::home $::sovita::kit::loaded]
    set ::sovita::kit::home [file join $::folder sky]
    set ::sovita::kit::loaded [dict remove $::sovita::kit::loaded sky130_fd_io]
    writeFile [file join $::folder sky kits sky130_fd_io.tcl] $text
    try {
        ::sovita::kit::use sky130_fd_io
        uplevel 1 $script
    } finally {
        lassign $saved ::sovita::kit::home ::sovita::kit::loaded
        ::sovita::kit::use sg13g2_io
    }
}

test kit-ports-netlist {both kits' descriptions match their netlists port for port} -body {
    set checked {}
    foreach kit {sg13g2_io sky130_fd_io} {
        ::sovita::kit::use $kit
        try {
            set text [::sovita::spice::readText [dict get [::sovita::spice::kit] netlist]]
            foreach pad $::sovita::plan::pads {
                ::sovita::netlist::checkPorts $text $pad
                lappend checked $pad
            }
        } finally {
            ::sovita::kit::use sg13g2_io
        }
    }
    llength $checked
} -result 11

test kit-missing-port {a description one port short of the netlist's gpiov2 is refused} -body {
    skyVariant "~amuxbus_a ~amuxbus_b 0 0 0" "~amuxbus_a 0 0 0" {
        ::sovita::netlist::checkPorts $::skyNetlist sky130_fd_io__top_gpiov2_strong
    }
} -returnCodes error -match glob -result {pad sky130_fd_io__top_gpiov2_strong: the kit description gives 38 port nets, but sky130_fd_io__top_gpiov2 has 39 ports (AMUXBUS_A *)}

test kit-control-level {a control input on a net of its own, at no level, is refused} -body {
    skyVariant "~pad_a_noesd_h\n            vdd\n" "~pad_a_noesd_h\n            ~slow\n" {
        ::sovita::netlist::checkPorts $::skyNetlist sky130_fd_io__top_gpiov2_strong_slow
    }
} -returnCodes error -result {pad sky130_fd_io__top_gpiov2_strong_slow: input SLOW of sky130_fd_io__top_gpiov2 is on net '~slow', so nothing holds it at a level}

test kit-control-watched {a control input on the watched net p2c is refused} -body {
    skyVariant "p2c ~in_h\n            0 c2p_en" "~in ~in_h\n            p2c c2p_en" {
        ::sovita::netlist::checkPorts $::skyNetlist sky130_fd_io__top_gpiov2_strong
    }
} -returnCodes error -result {pad sky130_fd_io__top_gpiov2_strong: input INP_DIS of sky130_fd_io__top_gpiov2 is on net 'p2c', so nothing holds it at a level}

test kit-unknown-net {a port on a net that no deck has is refused} -body {
    skyVariant "\n            vdd vdd 0\n" "\n            vdd dm1 0\n" {
        ::sovita::netlist::checkPorts $::skyNetlist sky130_fd_io__top_gpiov2_strong
    }
} -returnCodes error -result {pad sky130_fd_io__top_gpiov2_strong: port DM[1] of sky130_fd_io__top_gpiov2 is on net 'dm1', which no deck has}

test kit-refused-before-run {the netlist copy refuses a short description, and no run is started} -body {
    set build [file join $folder shortbuild]
    file delete -force $build
    skyVariant "~amuxbus_a ~amuxbus_b 0 0 0" "~amuxbus_a 0 0 0" {
        set code [catch {::sovita::flow::netlists $build} message]
    }
    list $code [string match "*gives 38 port nets*" $message] [file exists [file join $build cache]] \
        [file exists [file join $build netlist sky130_fd_io.spice]]
} -result {1 1 0 0}

test kit-corner-outside {a corner table without the max column is refused before any run} -body {
    set table [writeFile [file join $folder nomax.toml] [string map {{name = "max"} {name = "fast"}} \
        [readFile [file join $::home signoff sky130_fd_io.limits.toml]]]]
    set build [file join $folder nomaxbuild]
    file delete -force $build
    list [catch {exec tclsh [file join $::home bin sovita] ibis -kit sky130_fd_io -corners $table -build $build 2>@1} output] \
        [string match "*the corner table has no corner max*" $output] [file exists [file join $build cache]]
} -result {1 1 0}

test kit-corner-unknown {a column outside the table's names is refused before any run} -body {
    set build [file join $folder fastbuild]
    file delete -force $build
    list [catch {exec tclsh [file join $::home bin sovita] ibis -kit sky130_fd_io -columns {typ min fast} -build $build 2>@1} output] \
        [string match "*needs the columns typ, min and max*" $output] [file exists [file join $build cache]]
} -result {1 1 0}

test kit-pad-window {the slow model's single-edge runs and behavioural decks wait 500 ns, the strong model's the kit's 250 ns} -body {
    ::sovita::kit::use sky130_fd_io
    try {
        set found {}
        foreach pad {sky130_fd_io__top_gpiov2_strong sky130_fd_io__top_gpiov2_strong_slow} {
            set deck [::sovita::plan::vtDeck $pad min fall vddio {netlist /b/x.spice diodes {}} 0]
            set model [::sovita::behave::deck /b/model.sp 10 $pad min fall gnd 3.0]
            lappend found [lindex [regexp -inline -line {^tran \S+ (\S+) } $deck] 1] \
                [lindex [regexp -inline -line {^while rounds < (\d+)$} $deck] 1] \
                [lindex [regexp -inline -line {^tran \S+ (\S+) } $model] 1]
        }
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    set found
} -result {2.511e-07 60 2.511e-07 5.011e-07 120 5.011e-07}

test kit-pad-window-bad {a pad's transient without rounds, or with a window that is no number, fails} -body {
    set saved $::sovita::kit::home
    set ::sovita::kit::home [file join $folder sky]
    try {
        lmap {from to} {
            "transient \{window 500e-9 rounds 120\}" "transient \{window 500e-9\}"
            "transient \{window 500e-9 rounds 120\}" "transient \{window long rounds 120\}"
        } {
            writeFile [file join $folder sky kits sky130_fd_io.tcl] [string map [list $from $to] $::skyDescribed]
            catch {::sovita::kit::parse [file join $folder sky kits sky130_fd_io.tcl]} message
            lindex [split $message :] end
        }
    } finally {
        set ::sovita::kit::home $saved
    }
} -result {{ pad sky130_fd_io__top_gpiov2_strong_slow has a transient without rounds} { pad sky130_fd_io__top_gpiov2_strong_slow transient window is no positive number ('long')}}

# Ranges of the description's numbers, its view and its diode copy
proc parseVariant {name from to} {
    progress "$name: '[string trim $from]' becomes '[string trim $to]'"
    return [::sovita::kit::parse [variant $name $from $to]]
}

# Run a script with sg13g2_io read from a scratch home that holds one variant of it
proc sgVariant {from to script} {
    progress "sg13g2_io from a scratch home: '[string trim $from]' becomes '[string trim $to]'"
    set text [string map [list $from $to] $::described]
    if {$text eq $::described} {
        error "the sg13g2 variant changes nothing"
    }
    set saved [list $::sovita::kit::home $::sovita::kit::loaded]
    set ::sovita::kit::home [file join $::folder sg]
    set ::sovita::kit::loaded [dict remove $::sovita::kit::loaded sg13g2_io]
    writeFile [file join $::folder sg kits sg13g2_io.tcl] $text
    try {
        ::sovita::kit::use sg13g2_io
        uplevel 1 $script
    } finally {
        lassign $saved ::sovita::kit::home ::sovita::kit::loaded
        ::sovita::kit::use sg13g2_io
    }
}

test kit-sweep-step-taken {a sweep step of 10 mV is taken however it is written} -body {
    lmap step {0.010 10e-3 0.0100000000001} {
        dict get [parseVariant steptaken "step 0.01\}" "step $step\}"] sweep step
    }
} -result {0.010 10e-3 0.0100000000001}

test kit-sweep-step-15mv {a sweep step of 15 mV, off the tables' lattice, is refused} -body {
    parseVariant step15 "step 0.01\}" "step 0.015\}"
} -returnCodes error -match glob -result {*/step15.tcl: sweep step 0.015 is not 0.01 V, the 10 mV lattice on which the tables' grid lies}

test kit-sweep-step-near {a sweep step 2 nV off 10 mV is refused} -body {
    parseVariant stepnear "step 0.01\}" "step 0.010000002\}"
} -returnCodes error -match glob -result {*/stepnear.tcl: sweep step 0.010000002 is not 0.01 V, the 10 mV lattice on which the tables' grid lies}

test kit-sweep-step-zero {a sweep step of zero is refused} -body {
    parseVariant stepzero "step 0.01\}" "step 0\}"
} -returnCodes error -match glob -result {*/stepzero.tcl: sweep step 0 is not above zero}

test kit-sweep-step-negative {a negative sweep step is refused} -body {
    parseVariant stepnegative "step 0.01\}" "step -0.01\}"
} -returnCodes error -match glob -result {*/stepnegative.tcl: sweep step -0.01 is not above zero}

test kit-sweep-swapped {a sweep that starts above its stop is refused} -body {
    parseVariant sweepswapped "sweep \{start -4.2 stop 7.2" "sweep \{start 7.2 stop -4.2"
} -returnCodes error -match glob -result {*/sweepswapped.tcl: sweep start 7.2 is not below the sweep stop -4.2}

test kit-sweep-off-lattice {a sweep start of -4.205 V, between two lattice points, is refused} -body {
    parseVariant sweepoff "sweep \{start -4.2 " "sweep \{start -4.205 "
} -returnCodes error -match glob -result {*/sweepoff.tcl: sweep start -4.205 is off the 10 mV lattice on which the tables' grid lies}

test kit-grid-swapped {a grid whose low lies above its high is refused} -body {
    parseVariant gridswapped "grid \{low -3.6 high 7.2\}" "grid \{low 7.2 high -3.6\}"
} -returnCodes error -match glob -result {*/gridswapped.tcl: grid low 7.2 is not below the grid high -3.6}

test kit-grid-taken {a grid high of 7.2 V or 7.19 V and a grid low at the sweep start are taken} -body {
    list [dict get [parseVariant gridtaken "high 7.2\}" "high 7.20\}"] grid high] \
        [dict get [parseVariant gridtaken "high 7.2\}" "high 7.19\}"] grid high] \
        [dict get [parseVariant gridtaken "low -3.6 " "low -4.2 "] grid low]
} -result {7.20 7.19 -4.2}

test kit-grid-past-sweep {a grid high of 7.25 V, past the sweep stop, is refused} -body {
    parseVariant gridpast "high 7.2\}" "high 7.25\}"
} -returnCodes error -match glob -result {*/gridpast.tcl: grid high 7.25 lies outside the sweep from -4.2 to 7.2}

test kit-grid-off-lattice {a grid high of 7.195 V, between two lattice points, is refused} -body {
    parseVariant gridoff "high 7.2\}" "high 7.195\}"
} -returnCodes error -match glob -result {*/gridoff.tcl: grid high 7.195 is off the 10 mV lattice on which the tables' grid lies}

test kit-grid-above-sweep {a grid high of 7.21 V, past the sweep stop, is refused} -body {
    parseVariant gridabove "high 7.2\}" "high 7.21\}"
} -returnCodes error -match glob -result {*/gridabove.tcl: grid high 7.21 lies outside the sweep from -4.2 to 7.2}

test kit-grid-below-sweep {a grid low of -4.21 V, below the sweep start, is refused} -body {
    parseVariant gridbelow "low -3.6 " "low -4.21 "
} -returnCodes error -match glob -result {*/gridbelow.tcl: grid low -4.21 lies outside the sweep from -4.2 to 7.2}

test kit-sweep-reach-taken {a sweep start of -4.2 V reaches VDDIO - grid high at the min column's 3.0 V} -body {
    sgVariant "sweep \{start -4.2 " "sweep \{start -4.20 " {
        set found [list $::sovita::plan::sweepStart [dict get [::sovita::plan::column min] vddio]]
    }
    set found
} -result {-4.20 3.0}

test kit-sweep-reach-start {a sweep start of -4.19 V misses VDDIO - grid high at the min column} -body {
    sgVariant "sweep \{start -4.2 " "sweep \{start -4.19 " {
        ::sovita::plan::column typ
    }
} -returnCodes error -match glob -result {*/sg/kits/sg13g2_io.tcl: sweep start -4.19 lies above -4.20 V, VDDIO - grid high at corner min (VDDIO 3.0 V) of */signoff/sg13g2_io.limits.toml, so the sweep misses rows that the tables take about VDDIO}

test kit-sweep-reach-stop {a grid low of -3.61 V puts VDDIO - grid low at the max column past the sweep stop} -body {
    sgVariant "low -3.6 " "low -3.61 " {
        ::sovita::plan::column max
    }
} -returnCodes error -match glob -result {*/sg/kits/sg13g2_io.tcl: sweep stop 7.2 lies below 7.21 V, VDDIO - grid low at corner max (VDDIO 3.6 V) of */signoff/sg13g2_io.limits.toml, so the sweep misses rows that the tables take about VDDIO}

test kit-sweep-reach-command {sovita ibis refuses a sweep start of -4.0 V before any run} -body {
    set project [file join $folder project]
    file delete -force $project
    file mkdir $project
    foreach name {bin lib kits signoff decks} {
        file copy [file join $::home $name] $project
    }
    writeFile [file join $project kits sg13g2_io.tcl] [string map {"sweep \{start -4.2 " "sweep \{start -4.0 "} $::described]
    set build [file join $folder reachbuild]
    file delete -force $build
    progress "sovita ibis of a copy whose sg13g2_io sweep starts at -4.0 V"
    set code [catch {exec tclsh [file join $project bin sovita] ibis -kit sg13g2_io -pads sg13g2_IOPadOut4mA -build $build 2>@1} output]
    progress [lindex [split $output \n] 0]
    list $code [string match "*sg13g2_io.tcl: sweep start -4.0 lies above -4.20 V, VDDIO - grid high at corner min (VDDIO 3.0 V)*" $output] \
        [file exists [file join $build cache]] [file exists [file join $build sovita.lock]]
} -result {1 1 0 0}

test kit-input-taken {an input step of the whole input span is taken} -body {
    dict get [parseVariant inputtaken "step 0.00025\}" "step 0.4\}"] input
} -result {start 0.4 stop 0.8 step 0.4}

test kit-input-step-zero {an input step of zero is refused} -body {
    parseVariant inputzero "step 0.00025\}" "step 0\}"
} -returnCodes error -match glob -result {*/inputzero.tcl: input step 0 is not above zero}

test kit-input-swapped {an input sweep that starts above its stop is refused} -body {
    parseVariant inputswapped "input \{start 0.4 stop 0.8" "input \{start 0.8 stop 0.4"
} -returnCodes error -match glob -result {*/inputswapped.tcl: input start 0.8 is not below the input stop 0.4}

test kit-input-step-wide {an input step larger than the input span is refused} -body {
    parseVariant inputwide "step 0.00025\}" "step 0.41\}"
} -returnCodes error -match glob -result {*/inputwide.tcl: input step 0.41 is larger than the input span from 0.4 to 0.8}

test kit-input-step-split {an input step that leaves a part step at the stop is refused} -body {
    parseVariant inputsplit "step 0.00025\}" "step 0.0003\}"
} -returnCodes error -match glob -result {*/inputsplit.tcl: input step 0.0003 does not divide the input span from 0.4 to 0.8 into whole steps}

test kit-window-negative {a negative transient window is refused} -body {
    parseVariant windownegative "window 10e-9 rounds" "window -10e-9 rounds"
} -returnCodes error -match glob -result {*/windownegative.tcl: transient window -10e-9 is not above zero}

test kit-rounds-taken {a single round of the stall rule is taken} -body {
    dict get [parseVariant roundstaken "rounds 6 gap" "rounds 1 gap"] transient rounds
} -result 1

test kit-rounds-zero {zero rounds of the stall rule are refused} -body {
    parseVariant roundszero "rounds 6 gap" "rounds 0 gap"
} -returnCodes error -match glob -result {*/roundszero.tcl: transient rounds 0 is no whole number of at least 1}

test kit-rounds-fraction {a fraction of a round is refused} -body {
    parseVariant roundsfraction "rounds 6 gap" "rounds 1.5 gap"
} -returnCodes error -match glob -result {*/roundsfraction.tcl: transient rounds 1.5 is no whole number of at least 1}

test kit-gap-taken {a gap and a tail each equal to the window are taken} -body {
    dict get [parseVariant gaptaken "tail 10.1e-9\}" "tail 10e-9\}"] transient
} -result {window 10e-9 rounds 6 gap 10e-9 tail 10e-9}

test kit-gap-short {a gap shorter than the window is refused} -body {
    parseVariant gapshort "gap 10e-9" "gap 9.9e-9"
} -returnCodes error -match glob -result {*/gapshort.tcl: transient gap 9.9e-9 is shorter than the window 10e-9, so the paired transient's rising edge can't settle before its falling edge starts}

test kit-tail-short {a tail shorter than the window is refused} -body {
    parseVariant tailshort "tail 10.1e-9" "tail 9.9e-9"
} -returnCodes error -match glob -result {*/tailshort.tcl: transient tail 9.9e-9 is shorter than the window 10e-9, so the paired transient's falling edge can't settle before the run ends}

test kit-gap-zero {a gap of zero is refused} -body {
    parseVariant gapzero "gap 10e-9" "gap 0"
} -returnCodes error -match glob -result {*/gapzero.tcl: transient gap 0 is not above zero}

test kit-pad-rounds {a pad's own transient with zero or a fraction of rounds, or a negative window, is refused} -body {
    lmap to {
        "transient \{window 500e-9 rounds 0\}"
        "transient \{window 500e-9 rounds 1.5\}"
        "transient \{window -500e-9 rounds 120\}"
    } {
        catch {skyVariant "transient \{window 500e-9 rounds 120\}" $to {}} message
        progress $message
        lindex [split $message :] end
    }
} -result {{ pad sky130_fd_io__top_gpiov2_strong_slow transient rounds 0 is no whole number of at least 1} { pad sky130_fd_io__top_gpiov2_strong_slow transient rounds 1.5 is no whole number of at least 1} { pad sky130_fd_io__top_gpiov2_strong_slow transient window is no positive number ('-500e-9')}}

test kit-rated-zero {a rated drive of zero is refused} -body {
    parseVariant ratedzero "kind output rated 4e-3" "kind output rated 0"
} -returnCodes error -match glob -result {*/ratedzero.tcl: pad sg13g2_IOPadOut4mA has rated drive 0, which is not above zero}

test kit-view-missing {a description without its Liberty view is refused} -body {
    regexp {\nview \{.*?\n\}\n} $::described block
    parseVariant noview $block "\n"
} -returnCodes error -match glob -result {*/noview.tcl has no view}

test kit-view-pattern {a view without its name pattern is refused} -body {
    parseVariant nopattern "    pattern \{sg13g2_io_\{speed\}_\{vdd\}V_\{vddio\}V_\{temp\}C.lib\}\n" ""
} -returnCodes error -match glob -result {*/nopattern.tcl: view has no pattern}

test kit-diodes-missing {a description without its diodes entry is refused} -body {
    parseVariant nodiodes "diodes \{file libs.tech/ngspice/models/diodes.lib models \{dantenna dpantenna\}\}" ""
} -returnCodes error -match glob -result {*/nodiodes.tcl has no diodes}

test kit-diodes-models {a diode copy without its model names is refused} -body {
    parseVariant diodemodels " models \{dantenna dpantenna\}\}" "\}"
} -returnCodes error -match glob -result {*/diodemodels.tcl: diodes has no models}

test kit-diodes-word {a diodes entry that is neither none nor a dict is refused} -body {
    parseVariant diodeword "diodes \{file libs.tech/ngspice/models/diodes.lib models \{dantenna dpantenna\}\}" "diodes nothing"
} -returnCodes error -match glob -result {*/diodeword.tcl: diodes is neither none nor a dict of file and models ('nothing')}

test kit-diodes-none {sky130_fd_io writes diodes none, reads, and has no diode copy, while sg13g2_io keeps its copy} -body {
    set written [regexp -line {^diodes none$} $::skyDescribed]
    set kit [::sovita::kit::parse [file join $::home kits sky130_fd_io.tcl]]
    ::sovita::kit::use sky130_fd_io
    try {
        set sky [::sovita::kit::has diodes]
    } finally {
        ::sovita::kit::use sg13g2_io
    }
    progress "sky130_fd_io: diodes none written $written, diode copy $sky; sg13g2_io: diode copy [::sovita::kit::has diodes]"
    list $written [dict exists $kit diodes] $sky [::sovita::kit::has diodes]
} -result {1 0 0 1}

# Combined library against the older one, which the flow loads for sky130_fd_io
proc libraryDeck {library devices prints} {
    return "* 5 V devices of the gpiov2 under libs.tech/$library\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/$library/sky130.lib.spice tt\n.temp 25\nVd d 0 3.3\nVg g 0 3.3\nVdp dp 0 0\nVs s 0 3.3\n$devices\n.control\nset num_threads=1\nop\nprint $prints\nquit 0\n.endc\n.end\n"
}

proc runLibrary {name deck} {
    set folder [file join $::folder $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]
    writeFile [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        catch {exec env PDK=sky130A ngspice -b deck.sp 2>@1} output
    } finally {
        cd $here
    }
    return $output
}

test library-gap-limit {the library gap picks the worst device in either order, and fails on a garbled current} -body {
    list [::sovita::kit::libraryGap {a 1.0 1.0499 b 2.0 2.1002}] [::sovita::kit::libraryGap {b 2.0 2.1002 a 1.0 1.0499}] \
        [catch {::sovita::kit::libraryGap {a 1.0 x}} message] $message [catch {::sovita::kit::libraryGap {a 1.0}}]
} -match glob -result {{5.01* b} {5.01* b} 1 {a: currents '1.0' and 'x' can't be compared} 1}

test sky130-combined-esd-bin {the combined library has no bin for the gpiov2's ESD NMOS of W 5.4 um and L 0.6 um, and the older library runs it} -body {
    set device "XMe d g 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4 l=0.6"
    set combined [runLibrary combined_esd [libraryDeck combined $device i(Vd)]]
    set older [runLibrary ngspice_esd [libraryDeck ngspice $device i(Vd)]]
    progress "combined: [lindex [lsearch -all -inline [split $combined \n] *modelname*] 0]"
    list [string match "*could not find a valid modelname*" $combined] [regexp {i\(vd\) = -?[0-9.]+e-0[0-9]} $older]
} -result {1 1}

test sky130-library-gap {the older library's 5 V NMOS, PMOS and ESD NMOS lie within 5% of the combined library's at 3.3 V} -body {
    set devices [join {
        "XMn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5"
        "XMp dp 0 s s sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5"
        "Vde de 0 3.3"
        "XMe de g 0 0 sky130_fd_pr__esd_nfet_g5v0d10v5 w=40.31 l=0.55"
    } \n]
    set currents {}
    array unset gapCurrent
    foreach library {combined ngspice} {
        set output [runLibrary gap_$library [libraryDeck $library $devices "i(Vd) i(Vdp) i(Vde)"]]
        foreach vector {vd vdp vde} {
            if {![regexp "i\\($vector\\) = (\\S+)" $output -> gapCurrent($library,$vector)]} {
                error "no i($vector) from the $library library: [string range $output end-400 end]"
            }
        }
    }
    foreach {name vector} {nfet_g5v0d10v5 vd pfet_g5v0d10v5 vdp esd_nfet_g5v0d10v5 vde} {
        lappend currents $name $gapCurrent(combined,$vector) $gapCurrent(ngspice,$vector)
    }
    lassign [::sovita::kit::libraryGap $currents] gap device
    progress "worst gap [format %.2f $gap]% ($device), currents [join $currents { }]"
    expr {$gap <= 5.0}
} -result 1

cleanupTests
