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
