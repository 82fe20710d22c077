# Findings of the report
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::home tests cases liberty]

test liberty-kit {the kit's typ view gives 0.241 pF on the pad of sg13g2_IOPadTriOut16mA} -body {
    format %.5f [expr {[::sovita::flow::libertyCapacitance sg13g2_IOPadTriOut16mA typ] * 1e12}]
} -result 0.24106

test liberty-pad-after-other-pin {the pad pin is found after another pin of its cell} -body {
    format %.5f [expr {[::sovita::flow::libertyCapacitance sg13g2_IOPadTriOut16mA typ $cases] * 1e12}]
} -result 0.24106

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
} -returnCodes error -match glob -result {can't read */sg13g2_io_slow_1p08V_3p0V_125C.lib}

cleanupTests
