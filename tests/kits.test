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
} -returnCodes error -result {unknown kit 'nokit' (known: sg13g2_io)}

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

test kit-pad-last {a pad whose ports do not end with the net pad fails} -body {
    ::sovita::kit::parse [variant last "rated 4e-3 ports \{vss vdd iovss iovdd c2p pad\}" "rated 4e-3 ports \{vss vdd iovss iovdd pad c2p\}"]
} -returnCodes error -match glob -result {*last.tcl: pad sg13g2_IOPadOut4mA must list the net pad last in its ports}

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

cleanupTests
