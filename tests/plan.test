# Pads, corners, grid and decks
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::home tests cases corners]

test corners-locked {the locked file gives the three columns and five unseen corners} -body {
    set table [::sovita::plan::corners]
    list [dict keys $table] [dict get $table min]
} -result {{typ min max unseen_tt_hot unseen_ss_cold unseen_ff_warm unseen_sf unseen_fs} {process ss vdd 1.08 temp 125 vddio 3.0}}

test corners-range-edges {corners at 125 C and -40 C are taken} -body {
    dict keys [::sovita::plan::corners [file join $cases edge.toml]]
} -result {hot cold}

test corners-hot {a corner at 126 C fails} -body {
    ::sovita::plan::corners [file join $cases hot.toml]
} -returnCodes error -match glob -result {*lies at 126 C, outside -40 C to 125 C}

test corners-cold {a corner at -41 C fails} -body {
    ::sovita::plan::corners [file join $cases cold.toml]
} -returnCodes error -match glob -result {*lies at -41 C, outside -40 C to 125 C}

test corners-incomplete {a corner with no I/O supply fails} -body {
    ::sovita::plan::corners [file join $cases no_vddio.toml]
} -returnCodes error -match glob -result {*corner typ has no vddio}

test corners-garbled {a line that can't be read fails} -body {
    ::sovita::plan::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*can't read the corner line 'vdd == 1.2'}

test corners-missing {a missing corner table fails} -body {
    ::sovita::plan::corners [file join $cases nokit.toml]
} -returnCodes error -match glob -result {can't read the corner table*}

test corners-refused {a duplicate name, a garbled, hexadecimal or far value, a value off the lattice and a process that the kit lacks are each refused with the corner and field named} -body {
    set said {}
    foreach name {duplicate vdd_point temp_hex vddio_far vdd_low temp_far process_xx vddio_off_lattice} {
        catch {::sovita::plan::corners [file join $cases $name.toml]} message
        lappend said [string map [list $cases/ {}] $message]
    }
    join $said \n
} -result {duplicate.toml: corner typ is given twice
vdd_point.toml: corner typ: vdd takes a plain decimal number, not '1.2.3'
temp_hex.toml: corner typ: temp takes a plain decimal number, not '0x10'
vddio_far.toml: corner typ has vddio 33 V, outside 3 V to 3.6 V, the range of the specification's corners
vdd_low.toml: corner typ has vdd 1.07 V, outside 1.08 V to 1.32 V, the range of the specification's corners
temp_far.toml: corner typ lies at 200 C, outside -40 C to 125 C
process_xx.toml: corner typ has process 'xx', which the kit does not have (one of tt ss ff sf fs)
vddio_off_lattice.toml: corner typ has vddio 3.305 V, which is not on the 10 mV lattice of the tables}

test corners-octal {a value with a leading zero is read as a decimal, not as octal} -body {
    set path [writeFile [file join [scratch plan] octal.toml] [string map {"temp = 25" "temp = 010"} \
        [readFile [file join $cases temp_far.toml]]]]
    set path [writeFile $path [string map {"temp = 200" "temp = 010"} [readFile $path]]]
    dict get [::sovita::plan::corners $path] typ temp
} -result 10.0

test corners-range {the range of the specification's corners, least and greatest of each field} -body {
    ::sovita::plan::cornerRange [::sovita::plan::readCorners $::sovita::plan::specFile]
} -result {vddio {3.0 3.6} vdd {1.08 1.32} temp {-40 125}}

test corners-range-orders {the least and greatest of each field do not depend on the order of the corners} -body {
    set first {vddio 3.6 vdd 1.0 temp 5}
    set second {vddio 3.0 vdd 1.3 temp -5}
    list [::sovita::plan::cornerRange [dict create a $first b $second]] [::sovita::plan::cornerRange [dict create b $second a $first]]
} -result {{vddio {3.0 3.6} vdd {1.0 1.3} temp {-5 5}} {vddio {3.0 3.6} vdd {1.0 1.3} temp {-5 5}}}

test column-unknown {an unknown column fails} -body {
    ::sovita::plan::column typical
} -returnCodes error -result {unknown column 'typical' (one of typ, min, max)}

test pad-unknown {an unknown pad name fails and lists the known ones} -body {
    ::sovita::plan::kind sg13g2_IOPadOut8mA
} -returnCodes error -match glob -result {unknown pad 'sg13g2_IOPadOut8mA' (known: sg13g2_IOPadOut4mA, *)}

test pad-kinds {each family of pads has its kind} -body {
    lmap pad {sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA} {::sovita::plan::kind $pad}
} -result {output 3-state io}

test rated-drive {rated drive from the pad name} -body {
    ::sovita::plan::ratedDrive sg13g2_IOPadTriOut16mA
} -result 0.016

set paths {netlist /nowhere/sg13g2_io.spi diodes /nowhere/diodes.lib}

test deck-iv-output {the DC deck of an output pad sweeps its driver-off variant for Z} -body {
    set deck [::sovita::plan::ivDeck sg13g2_IOPadOut16mA typ $paths 0]
    list [string match "* sg13g2_IOPadOut16mA typ:*" [lindex [split $deck \n] 0]] \
        [regexp {Xoff vss vdd iovss iovdd c2p padoff sg13g2_IOPadOut16mA_off} $deck] \
        [regexp {dc Vpadoff -4.2 7.2 0.01} $deck] [regexp {set num_threads=1} $deck] \
        [regexp {mos_tt} $deck] [regexp {\.temp 25\M} $deck]
} -result {1 1 1 1 1 1}

test deck-iv-tristate {the DC deck of a 3-state pad turns its enable low for Z} -body {
    set deck [::sovita::plan::ivDeck sg13g2_IOPadTriOut16mA min $paths 0]
    list [regexp {alter Ven dc=0\ndc Vpad -4.2 7.2 0.01\n.*\nwrite z.raw i\(Vpad\)\n} $deck] [regexp {mos_ss} $deck] \
        [regexp {Viovdd iovdd 0 3.0} $deck] [regexp {Vvdd vdd 0 1.08} $deck]
} -result {1 1 1 1}

test deck-iv-io {the DC deck of an I/O pad turns its enable low for Z, then sweeps the input path finely} -body {
    set deck [::sovita::plan::ivDeck sg13g2_IOPadInOut30mA max $paths 0]
    list [regexp {Xdut vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA} $deck] \
        [regexp {alter Ven dc=0\ndc Vpad -4.2 7.2 0.01\n.*\nwrite z.raw i\(Vpad\)\n} $deck] \
        [regexp {\ndc Vpad 0.4 0.8 0.00025\n.*if points < 1601\n.*\nwrite input.raw v\(p2c\)\n} $deck] \
        [regexp {write (low|high).raw i\(Vpad\)\n} $deck] [regexp {mos_ff} $deck]
} -result {1 1 1 1 1}

test deck-iv-output-input {the DC deck of an output pad has no input sweep} -body {
    set deck [::sovita::plan::ivDeck sg13g2_IOPadTriOut30mA typ $paths 0]
    list [regexp {input} $deck] [regexp {\n\* no input path\n} $deck]
} -result {1 1}

test deck-io-enable {the I/O pad's transient drives with the enable high, its AC run holds it low} -body {
    set vt [::sovita::plan::vtDeck sg13g2_IOPadInOut4mA typ rise gnd $paths 0]
    set ac [::sovita::plan::ccompDeck sg13g2_IOPadInOut4mA typ $paths 0]
    list [regexp {Ven c2p_en 0 1.2\n} $vt] [regexp {Ven c2p_en 0 0\n} $ac] \
        [regexp {Xdut vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut4mA\n} $ac]
} -result {1 1 1}

test deck-sub-tie {every deck template ties sub! itself or takes the kit's supplies, which tie it on sg13g2_io} -body {
    set loose {}
    foreach path [lsort [glob -directory [file join $::home decks] *.sp]] {
        set text [readFile $path]
        if {[string first "\n\{supplies\}\n" $text] < 0 && (![regexp {\n\.global sub!\n} $text] || ![regexp {\nVsub sub! 0 0\n} $text])} {
            lappend loose [file tail $path]
        }
    }
    set supplies [::sovita::kit::get supplies]
    list $loose [regexp {\n\.global sub!\n} $supplies] [regexp {\nVsub sub! 0 0\n} $supplies]
} -result {{} 1 1}

test deck-iv-bound {the DC deck switches optran off and stops on a sweep that falls short of its points} -body {
    set deck [::sovita::plan::ivDeck sg13g2_IOPadOut16mA typ $paths 2]
    list [regexp {\noptran 1 20 20 0 10u 0\n} $deck] [llength [regexp -all -inline {if points < 1141\n} $deck]] \
        [regexp {let points = length\(i\(Vpadoff\)\)\nif points < 1141\n  echo "sovita: the Z sweep stopped after \$&points of 1141 points"\n  quit 6\n} $deck] \
        [llength [regexp -all -inline {\ndestroy all\n} $deck]]
} -result {1 3 1 3}

test deck-ccomp-bound {the AC deck switches optran off and stops when it holds no point} -body {
    set deck [::sovita::plan::ccompDeck sg13g2_IOPadInOut16mA min $paths 0]
    list [regexp {\noptran 1 1 1 0 10u 0\nac lin} $deck] [regexp {if points < 1\n  echo "sovita: the AC run holds no point} $deck]
} -result {1 1}

test deck-optran {every deck template switches optran off} -body {
    set on {}
    foreach path [lsort [glob -directory [file join $::home decks] *.sp]] {
        if {![regexp {\n\{optran\}\n} [readFile $path]]} {
            lappend on [file tail $path]
        }
    }
    set on
} -result {}

test deck-vt {a transient deck loads the diode copy ahead of the kit's libraries and bounds its steps} -body {
    set deck [::sovita::plan::vtDeck sg13g2_IOPadOut16mA max fall vddio $paths 1]
    set lines [split $deck \n]
    list [lindex $lines 1] [string match ".lib *cornerMOSlv.lib mos_ff" [lindex $lines 2]] \
        [regexp {Rfixture pad iovdd 50} $deck] [regexp {pwl\(0 1.32 1e-09 1.32 1.1e-09 0\)} $deck] \
        [regexp {\.options method=gear} $deck] [regexp {stop after 500} $deck] [regexp {while rounds < 6} $deck]
} -result {{.include /nowhere/diodes.lib} 1 1 1 1 1 1}

test deck-vt-kit-diodes {with no diode copy the deck says so and loads the kit's} -body {
    set deck [::sovita::plan::vtDeck sg13g2_IOPadOut16mA typ rise gnd {netlist /nowhere/a.spi diodes {}} 0]
    lindex [split $deck \n] 1
} -result {* kit diodes unchanged}

test deck-ccomp {the AC deck holds the pad at half of VDDIO with the driver off} -body {
    set deck [::sovita::plan::ccompDeck sg13g2_IOPadOut16mA typ $paths 0]
    list [regexp {Vpad pad 0 dc 1.65 ac 1} $deck] [regexp {sg13g2_IOPadOut16mA_off} $deck] [regexp {ac lin 1 1e\+07 1e\+07} $deck]
} -result {1 1 1}

test jobs-count {each pad and column has one DC, four transient and one AC run} -body {
    set jobs [::sovita::plan::jobs {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA} {typ min max} $paths]
    list [llength $jobs] [lsort -unique [lmap job $jobs {lindex [split [dict get $job id] .] end}]]
} -result {36 {ccomp gnd iv vddio}}

set sweep [dict create _points 1601 _complex 0 v(v-sweep) {} v(p2c) {}]
proc inputCheck {pad raw} {
    set job [lindex [::sovita::plan::jobs [list $pad] {typ} $::paths] 0]
    {*}[dict get $job outputs input.raw] $raw
}

test jobs-input-io {an I/O pad's input sweep must hold p2c and every point} -body {
    list [inputCheck sg13g2_IOPadInOut16mA $sweep] \
        [inputCheck sg13g2_IOPadInOut16mA [dict remove $sweep v(p2c)]] \
        [inputCheck sg13g2_IOPadInOut16mA [dict replace $sweep _points 1600]]
} -result {{} {no vector v(p2c) among v(v-sweep)} {1600 points where 1601 were asked for}}

test jobs-input-output {an output pad's DC run writes no input sweep} -body {
    dict keys [dict get [lindex [::sovita::plan::jobs sg13g2_IOPadOut16mA {typ} $paths] 0] outputs]
} -result {low.raw high.raw z.raw}

test jobs-bad-pad {planning an unknown pad fails before any run} -body {
    ::sovita::plan::jobs {sg13g2_IOPadOut16mA nokit_pad} {typ} $paths
} -returnCodes error -match glob -result {unknown pad 'nokit_pad'*}

cleanupTests
