# Deck templates and raw files
source [file join [file dirname [info script]] common.tcl]

set folder [scratch spice]
progress "making raw files from a resistor and a capacitor"
runDeck $folder plain {* resistor and capacitor for the raw reader
V1 a 0 dc 0 ac 1
R1 a b 1k
R2 b 0 1k
C1 b 0 1p
.control
set num_threads=1
set filetype=binary
dc V1 0 1 0.25
write dc.raw i(V1) v(b)
ac lin 1 1meg 1meg
write ac.raw i(V1)
quit 0
.endc
.end
}

test raw-dc {DC sweep read as doubles, every point in place} -body {
    set raw [::sovita::spice::readRaw [file join $folder dc.raw]]
    list [dict get $raw _points] [::sovita::spice::vector $raw v(v-sweep)] \
        [lmap value [::sovita::spice::vector $raw i(v1)] {format %.6g [expr {$value * 1e3}]}]
} -result {5 {0.0 0.25 0.5 0.75 1.0} {0 -0.125 -0.25 -0.375 -0.5}}

test raw-ac {AC run read as complex pairs} -body {
    set raw [::sovita::spice::readRaw [file join $folder ac.raw]]
    list [dict get $raw _complex] [llength [lindex [::sovita::spice::vector $raw i(v1)] 0]]
} -result {1 2}

test raw-truncated {a raw file cut short fails and names the cause} -body {
    set stream [open [file join $folder dc.raw] rb]
    set data [read $stream]
    close $stream
    set cut [open [file join $folder cut.raw] wb]
    puts -nonewline $cut [string range $data 0 end-12]
    close $cut
    ::sovita::spice::readRaw [file join $folder cut.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-garbled-header {a raw file with a broken header fails} -body {
    set stream [open [file join $folder dc.raw] rb]
    set data [read $stream]
    close $stream
    set bad [open [file join $folder garbled.raw] wb]
    puts -nonewline $bad [string map {"No. Points:" "No. Pints:"} $data]
    close $bad
    ::sovita::spice::readRaw [file join $folder garbled.raw]
} -returnCodes error -match glob -result {*garbled header*}

test raw-text {a raw file written as text fails} -body {
    writeFile [file join $folder text.raw] "Title: x\nNo. Variables: 1\nNo. Points: 1\nValues:\n0 1\n"
    ::sovita::spice::readRaw [file join $folder text.raw]
} -returnCodes error -match glob -result {*no binary section*}

test raw-missing {a missing raw file fails} -body {
    ::sovita::spice::readRaw [file join $folder none.raw]
} -returnCodes error -match glob -result {*does not exist*}

test raw-vector-missing {asking for a vector that is not there fails} -body {
    ::sovita::spice::vector [::sovita::spice::readRaw [file join $folder dc.raw]] i(vnone)
} -returnCodes error -match glob -result {*no vector i(vnone)*}

test fill-fields {every field of a template is filled} -body {
    ::sovita::spice::fill "* {title}\nR1 a 0 {ohms}" {title test ohms 50}
} -result "* test\nR1 a 0 50"

test fill-missing {a field left empty fails} -body {
    ::sovita::spice::fill "* {title}\nR1 a 0 {ohms}" {title test}
} -returnCodes error -result {deck template has no value for the field {ohms}}

test libraries-skew {a skewed process loads the typical diodes} -body {
    lmap line [split [::sovita::spice::libraries sf] \n] {lindex $line end}
} -result {mos_sf mos_sf dio_tt res_typ}

test libraries-unknown {an unknown process fails} -body {
    ::sovita::spice::libraries xx
} -returnCodes error -match glob -result {unknown process 'xx'*}

test kit-missing {a kit root that does not exist fails clearly} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
} -body {
    ::sovita::spice::kit
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {no ihp-sg13g2 kit under PDK_ROOT (/nokit)}

test log-errors {error lines of a log are found, notes are not} -body {
    ::sovita::spice::logErrors "Note: No compatibility mode selected!\nError: no such vector x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nWarning: redefinition of .subckt dantenna, ignored"
} -result {{Error: no such vector x} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

test options-retries {each retry has its own options line in the deck} -body {
    list [::sovita::spice::options 0] [::sovita::spice::options 1]
} -result {{* first attempt, default options} {.options method=gear}}

test optran-retries {every retry switches the transient operating point off and keeps its own stepping} -body {
    lmap attempt {0 1 2} {::sovita::spice::optran $attempt}
} -result {{optran 1 1 1 0 10u 0} {optran 1 1 1 0 10u 0} {optran 1 20 20 0 10u 0}}

test optran-every-entry {no entry of the retry list leaves optran on} -body {
    set on {}
    for {set attempt 0} {$attempt < [llength $::sovita::spice::retries]} {incr attempt} {
        if {![regexp {^optran [01] \d+ \d+ 0 10u 0$} [::sovita::spice::optran $attempt]]} {
            lappend on $attempt
        }
    }
    set on
} -result {}

test optran-noopiter {an entry that skips the first iteration says so to optran} -setup {
    set saved $::sovita::spice::retries
    set ::sovita::spice::retries [list {} {noopiter gminsteps=5}]
} -body {
    ::sovita::spice::optran 1
} -cleanup {
    set ::sovita::spice::retries $saved
} -result {optran 0 5 1 0 10u 0}

test optran-past {an attempt past the end of the retry list fails} -body {
    ::sovita::spice::optran [llength $::sovita::spice::retries]
} -returnCodes error -match glob -result {no retry 3 (the list has 3)}

test digest-known {the digest of "abc" and of an empty text are the SHA-256 values of FIPS 180-2 and of no input} -body {
    list [::sovita::spice::digest abc] [::sovita::spice::digest ""]
} -result {ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855}

test convergence-lines {convergence messages of ngspice and of the decks' bounds are found, other failures are not} -body {
    set said {}
    foreach line {
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"
        "Warning: singular matrix:  check node pad"
        "Warning: gmin stepping failed"
        "sovita: stalled at 1e-09 s, less than 1 ps in the last 500 points"
        "sovita: the Z sweep stopped after 12 of 1141 points"
        "Error: unknown subckt: x1 nokit_pad"
        "Reference value :  3.34855e-08"
        ""
    } {
        lappend said [expr {[::sovita::spice::convergence "Circuit: deck\n$line\n"] ne ""}]
    }
    set said
} -result {1 1 1 1 1 0 0 0}

test decimal-plain {a plain decimal is read as written, with a leading zero read as decimal} -body {
    lmap text {25 -20 +3.5 .5 5. 010} {::sovita::spice::decimal -temp $text}
} -result {25.0 -20.0 3.5 0.5 5.0 10.0}

test decimal-refused {hexadecimal, NaN, padded, exponent and empty values are refused with the option's name} -body {
    lmap text {0x10 NaN { 25 } 1e3 {} --1} {catch {::sovita::spice::decimal -temp $text} message; set message}
} -result {{-temp takes a plain decimal number, not '0x10'} {-temp takes a plain decimal number, not 'NaN'} {-temp takes a plain decimal number, not ' 25 '} {-temp takes a plain decimal number, not '1e3'} {-temp takes a plain decimal number, not ''} {-temp takes a plain decimal number, not '--1'}}

test option-values {an option left without a value is named, whether it is last or followed by another option} -body {
    set defaults {-pad {} -temp {}}
    lmap arguments {{-temp} {-temp -pad x} {-pad x -temp -20} {-frob 1}} {
        catch {::sovita::spice::optionValues $defaults $arguments} message
        set message
    }
} -result {{option -temp has no value} {option -temp has no value} {-pad x -temp -20} {unknown option -frob (known: -pad, -temp)}}

cleanupTests
