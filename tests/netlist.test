# Netlist copy, driver-off variants and diode copy
source [file join [file dirname [info script]] common.tcl]

set folder [scratch netlist]
set kit [::sovita::spice::kit]
set cases [file join $::home tests cases netlist]

test copy-variants {the copy holds the kit's text and one driver-off variant a pad} -body {
    set target [::sovita::netlist::copy [dict get $kit netlist] [file join $folder sg13g2_io.spi] {sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA}]
    set text [readFile $target]
    list [string first [readFile [dict get $kit netlist]] $text] \
        [llength [regexp -all -inline {\.subckt sg13g2_IOPadOut\d+mA_off } $text]]
} -result {0 2}

test variant-body {the variant keeps every device and holds the gates off in place of the predriver} -body {
    set text [readFile [dict get $kit netlist]]
    set variant [split [::sovita::netlist::offVariant $text sg13g2_IOPadOut16mA] \n]
    list [lindex $variant 0] [lsearch -all -inline -glob $variant V*] \
        [llength [lsearch -all -inline -glob $variant X*]] [lsearch -all -inline -glob $variant *GateLevelUpInv*]
} -result {{.subckt sg13g2_IOPadOut16mA_off vss vdd iovss iovdd c2p pad} {{Vngate_off ngate iovss 0} {Vpgate_off pgate iovdd 0}} 4 {{* sg13g2_GateLevelUpInv left out, output gates held off}}}

test variant-no-predriver {a pad with no predriver fails} -body {
    ::sovita::netlist::offVariant [readFile [file join $cases no_predriver.spi]] sg13g2_IOPadOut16mA
} -returnCodes error -result {sg13g2_IOPadOut16mA holds 0 instances of sg13g2_GateLevelUpInv, so its driver can't be turned off}

test variant-no-pad {a pad the netlist lacks fails} -body {
    ::sovita::netlist::offVariant [readFile [dict get $kit netlist]] sg13g2_IOPadOut8mA
} -returnCodes error -result {the netlist has no subcircuit sg13g2_IOPadOut8mA}

test netlist-no-ends {a subcircuit cut off before .ends fails} -body {
    ::sovita::netlist::subckt [readFile [file join $cases no_ends.spi]] sg13g2_IOPadOut16mA
} -returnCodes error -result {subcircuit sg13g2_IOPadOut16mA has no .ends}

test netlist-missing {a netlist that does not exist fails} -body {
    ::sovita::netlist::copy /nokit/sg13g2_io.spi [file join $folder copy.spi] {}
} -returnCodes error -result {can't read /nokit/sg13g2_io.spi}

test diodes-copy {the copy zeroes the transit time of the four antenna diode cards that carry one} -body {
    set target [file join $folder diodes.lib]
    set changed [::sovita::netlist::diodeCopy [file join [dict get $kit models] diodes.lib] $target]
    set cards [lmap line [split [readFile $target] \n] {
        expr {[regexp -nocase {^\.model (d\w+) D .*\mtt=(\S+)\)} $line -> name value] ? "$name $value" : [continue]}
    }]
    list $changed $cards
} -result {4 {{darea 0} {dperim 0} {dparea 0} {dpperim 0}}}

test diodes-none {a diode library with no transit time to change fails} -body {
    ::sovita::netlist::diodeCopy [file join $cases diodes_no_tt.lib] [file join $folder none.lib]
} -returnCodes error -match glob -result {*sets no transit time on darea; the kit has changed}

cleanupTests
