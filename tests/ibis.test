# IBIS writer
source [file join [file dirname [info script]] common.tcl]

set corners [dict create \
    typ {process tt vdd 1.2 temp 25 vddio 3.3} \
    min {process ss vdd 1.08 temp 125 vddio 3.0} \
    max {process ff vdd 1.32 temp -40 vddio 3.6}]

# Column data whose numbers differ from column to column
proc column {scale settle} {
    set grid {-1.00 0.00 1.00}
    set iv [dict create grid $grid]
    foreach name {pulldown pullup gnd power} offset {1 2 3 4} {
        dict set iv $name [lmap volt $grid {expr {$scale * ($offset + $volt) * 1e-3}}]
    }
    set data [dict create iv $iv ccomp [expr {$scale * 1e-13}]]
    foreach edge {rise fall} {
        foreach fixture {gnd vddio} {
            dict set data wave $edge.$fixture [dict create times [list 0.0 $settle 8e-9] volts [list 0.0 $scale $scale] \
                start 0.0 end $scale settle $settle]
        }
        dict set data ramp $edge [list [expr {0.6 * $scale}] 3e-10]
    }
    return $data
}
set pad sg13g2_IOPadTriOut16mA
set data [dict create $pad [dict create typ [column 1.0 1e-9] min [column 0.5 2e-9] max [column 1.5 0.5e-9]]]

test number-format {numbers keep six significant digits} -body {
    list [::sovita::ibis::number 0.0123456789] [::sovita::ibis::number -1]
} -result {1.23457e-02 -1.00000e+00}

test number-bad {a value that is no number fails} -body {
    ::sovita::ibis::number nan
} -returnCodes error -result {'nan' is not a number that a table can hold}

test time-grid-worst {the shared time grid reaches the latest settling column, in either order} -body {
    set early [dict create settle 1e-9]
    set late [dict create settle 3e-9]
    list [format %.4g [lindex [::sovita::ibis::timeGrid [list $early $late]] end]] \
        [format %.4g [lindex [::sovita::ibis::timeGrid [list $late $early]] end]]
} -result {3.01e-09 3.01e-09}

test time-grid-rows {a slow edge is spread over 1000 rows at most} -body {
    set times [::sovita::ibis::timeGrid [list [dict create settle 20e-9]]]
    list [llength $times] [format %.4g [lindex $times end]]
} -result {1000 2.001e-08}

test iv-rows {a table of more than 100 rows fails} -body {
    set grid {}
    for {set index 0} {$index < 101} {incr index} {
        lappend grid [format %.2f [expr {$index * 0.01}]]
    }
    set values [lrepeat 101 0.0]
    set columns [dict create typ [dict create grid $grid pulldown $values] min [dict create grid $grid pulldown $values] \
        max [dict create grid $grid pulldown $values]]
    ::sovita::ibis::ivTable Pulldown pulldown $columns
} -returnCodes error -result {Pulldown of pulldown has 101 rows, more than 100}

test iv-grids {columns on different grids fail} -body {
    set columns [dict create typ [dict create grid {0.00 1.00} pulldown {0 1}] min [dict create grid {0.00 1.10} pulldown {0 1}] \
        max [dict create grid {0.00 1.00} pulldown {0 1}]]
    ::sovita::ibis::ivTable Pulldown pulldown $columns
} -returnCodes error -result {the min column of pulldown lies on another voltage grid than typ}

test document-columns {each table holds typ, min and max in that order} -body {
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {}]
    set lines [split $text \n]
    set at [lsearch $lines {\[Pullup\]}]
    list [lindex $lines [expr {$at + 2}]] [lsearch -inline -glob $lines {C_comp*}] \
        [lsearch -inline -glob $lines {\[Temperature Range\]*}] [lsearch -inline -glob $lines {\[Voltage Range\]*}] \
        [lsearch -inline -glob $lines {dV/dt_r*}]
} -result {{   -1.00  1.00000e-03  5.00000e-04  1.50000e-03} {C_comp               1.00000e-13 5.00000e-14 1.50000e-13} {[Temperature Range]  25          125         -40} {[Voltage Range]      3.3         3.0         3.6} {dV/dt_r     0.6000/3.0000e-10    0.3000/3.0000e-10    0.9000/3.0000e-10}}

test document-fixtures {waveforms name their fixture voltage for each column} -body {
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {}]
    regexp -all {V_fixture = 3.300\nV_fixture_min = 3.000\nV_fixture_max = 3.600} $text
} -result 2

test document-lines {every line fits in 80 characters and the file name is lower case} -body {
    set text [::sovita::ibis::document SG13G2_IO.IBS [list $pad] $data $corners {{a short note}}]
    set long [lmap line [split $text \n] {expr {[string length $line] > 80 ? $line : [continue]}}]
    list $long [lsearch -inline -glob [split $text \n] {\[File Name\]*}]
} -result {{} {[File Name]          sg13g2_io.ibs}}

test document-long-line {a line that can't be wrapped within 80 characters fails} -body {
    ::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners [list [string repeat x 81]]
} -returnCodes error -match glob -result {IBIS line longer than 80 characters*}

test document-pins {one pin a pad, with a short signal name} -body {
    ::sovita::ibis::pins {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA}
} -result {{[Pin]  signal_name  model_name              R_pin  L_pin  C_pin} {1      out16ma      sg13g2_IOPadOut16mA} {2      triout16ma   sg13g2_IOPadTriOut16mA}}

cleanupTests
