# Findings of the report
source [file join [file dirname [info script]] common.tcl]

# A made-up Liberty case of tests/cases/liberty in a folder of its own, under
# the file name of the kit's typ view, which libertyView looks for
proc caseFolder {case} {
    set folder [scratch liberty-[file rootname $case]]
    file copy [file join $::home tests cases liberty $case] [file join $folder sg13g2_io_typ_1p2V_3p3V_25C.lib]
    return $folder
}
set cases [caseFolder pad_pins.lib]
set quoted [caseFolder pad_quoted.lib]

test liberty-kit {the kit's typ view gives 0.241 pF on the pad of sg13g2_IOPadTriOut16mA} -body {
    format %.5f [expr {[::sovita::flow::libertyCapacitance sg13g2_IOPadTriOut16mA typ] * 1e12}]
} -result 0.24106

test liberty-pad-after-other-pin {the pad pin is found after another pin of its cell} -body {
    format %.5f [expr {[::sovita::flow::libertyCapacitance sg13g2_IOPadTriOut16mA typ $cases] * 1e12}]
} -result 0.31250

test liberty-quoted {names in quotes, groups without a space and a pad pin named in a comment} -body {
    list [format %.5f [expr {[::sovita::flow::libertyCapacitance sg13g2_IOPadInOut4mA typ $quoted] * 1e12}]] \
        [catch {::sovita::flow::libertyCapacitance sg13g2_IOPadInOut16mA typ $quoted} message] $message \
        [catch {::sovita::flow::libertyCapacitance sg13g2_IOPadInOut30mA typ $quoted} message] $message
} -result {0.27500 1 {sg13g2_io_typ_1p2V_3p3V_25C.lib has no pin pad in cell sg13g2_IOPadInOut16mA} 1 {sg13g2_io_typ_1p2V_3p3V_25C.lib gives no capacitance of pin pad of sg13g2_IOPadInOut30mA}}

test liberty-no-capacitance {a pad pin with no capacitance fails rather than take the next pin's} -body {
    ::sovita::flow::libertyCapacitance sg13g2_IOPadOut16mA typ $cases
} -returnCodes error -result {sg13g2_io_typ_1p2V_3p3V_25C.lib gives no capacitance of pin pad of sg13g2_IOPadOut16mA}

test liberty-no-pin {a cell with no pad pin fails rather than take the next cell's} -body {
    ::sovita::flow::libertyCapacitance sg13g2_IOPadTriOut4mA typ $cases
} -returnCodes error -result {sg13g2_io_typ_1p2V_3p3V_25C.lib has no pin pad in cell sg13g2_IOPadTriOut4mA}

test liberty-no-cell {a cell the view lacks fails} -body {
    ::sovita::flow::libertyCapacitance sg13g2_IOPadInOut4mA typ $cases
} -returnCodes error -result {sg13g2_io_typ_1p2V_3p3V_25C.lib has no cell sg13g2_IOPadInOut4mA}

test liberty-no-file {a view that is not there fails} -body {
    ::sovita::flow::libertyCapacitance sg13g2_IOPadTriOut16mA min $cases
} -returnCodes error -result {the kit has no Liberty view at the min corner}

test liberty-views {the kit's views are found at its three corners and at no other} -body {
    lmap corner {
        {process tt vdd 1.2 vddio 3.3 temp 25} {process ss vdd 1.08 vddio 3.0 temp 125} {process ff vdd 1.32 vddio 3.6 temp -40}
        {process fs vdd 1.2 vddio 3.3 temp 25} {process tt vdd 1.21 vddio 3.4 temp 80} {process tt vdd 1.2 vddio 3.34 temp 25}
        {process tt vdd 1.2 vddio 3.3 temp 26}
    } {file tail [::sovita::flow::libertyView $corner]}
} -result {sg13g2_io_typ_1p2V_3p3V_25C.lib sg13g2_io_slow_1p08V_3p0V_125C.lib sg13g2_io_fast_1p32V_3p6V_m40C.lib {} {} {} {}}

test liberty-report-fs {with a corner table at fs the report's C_comp finding says that the kit has no view there} -setup {
    set saved $::sovita::plan::cornerFile
    set folder [scratch report]
    set table {}
    foreach {name process vdd temp vddio} {typ fs 1.2 25 3.3 min ss 1.08 125 3.0 max ff 1.32 -40 3.6} {
        append table "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\nparams = {vddio = $vddio}\n\n"
    }
    set ::sovita::plan::cornerFile [writeFile [file join $folder fs.toml] $table]
} -body {
    set pad sg13g2_IOPadTriOut16mA
    set data [dict create $pad [dict create typ {ccomp 1.5e-13} min {ccomp 1.6e-13} max {ccomp 1.4e-13}]]
    set path [file join $folder fs.txt]
    ::sovita::flow::report $path x.ibs {} [list $pad] {} {} {total 0 started 0 cached 0 events 0 removed {}} {} $data
    join [lsearch -all -inline -glob [split [readFile $path] \n] "  $pad *"] \n
} -cleanup {
    set ::sovita::plan::cornerFile $saved
} -match glob -result {  sg13g2_IOPadTriOut16mA   typ      0.1500 none, the kit has no Liberty view at this corner
  sg13g2_IOPadTriOut16mA   min      0.1600   0.????
  sg13g2_IOPadTriOut16mA   max      0.1400   0.????}

cleanupTests
