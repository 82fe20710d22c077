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
set versions {kit {ihp-sg13g2 under /opt/pdk} ngspice 45 sovita 0123456789ab}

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

test time-grid-two-part {a waveform too slow for 10 ps rows keeps them for its first 500 rows and spreads the other 500 evenly to the end} -body {
    set times [::sovita::ibis::timeGrid [list [dict create settle 100e-9]]]
    set rising 1
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set rising [expr {$rising && $later > $earlier}]
    }
    list [llength $times] [format %.4g [lindex $times 499]] [format %.4g [expr {[lindex $times 499] - [lindex $times 498]}]] \
        [format %.5g [expr {[lindex $times 500] - [lindex $times 499]}]] [format %.6g [lindex $times end]] $rising
} -result {1000 4.99e-09 1e-11 1.9004e-10 1.0001e-07 1}

test time-grid-limit {a waveform that 1000 rows of 10 ps hold keeps them, and one 10 ps longer is split} -body {
    set held [::sovita::ibis::timeGrid [list [dict create settle 9.98e-9]]]
    set split [::sovita::ibis::timeGrid [list [dict create settle 9.99e-9]]]
    list [llength $held] [format %.4g [expr {[lindex $held end] - [lindex $held end-1]}]] \
        [llength $split] [format %.4g [expr {[lindex $split end] - [lindex $split end-1]}]]
} -result {1000 1e-11 1000 1.002e-11}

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
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {} $versions]
    set lines [split $text \n]
    set at [lsearch $lines {\[Pullup\]}]
    list [lindex $lines [expr {$at + 2}]] [lsearch -inline -glob $lines {C_comp*}] \
        [lsearch -inline -glob $lines {\[Temperature Range\]*}] [lsearch -inline -glob $lines {\[Voltage Range\]*}] \
        [lsearch -inline -glob $lines {dV/dt_r*}]
} -result {{   -1.00  1.00000e-03  5.00000e-04  1.50000e-03} {C_comp               1.00000e-13 5.00000e-14 1.50000e-13} {[Temperature Range]  25          125         -40} {[Voltage Range]      3.3         3.0         3.6} {dV/dt_r     0.6000/3.0000e-10    0.3000/3.0000e-10    0.9000/3.0000e-10}}

test document-fixtures {waveforms name their fixture voltage for each column} -body {
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {} $versions]
    regexp -all {V_fixture = 3.300\nV_fixture_min = 3.000\nV_fixture_max = 3.600} $text
} -result 2

test document-lines {every line fits in 80 characters and the file names itself} -body {
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {{a short note}} $versions]
    set long [lmap line [split $text \n] {expr {[string length $line] > 80 ? $line : [continue]}}]
    list $long [lsearch -inline -glob [split $text \n] {\[File Name\]*}]
} -result {{} {[File Name]          sg13g2_io.ibs}}

test document-versions {the header names the kit, ngspice and sovita versions} -body {
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {} $versions]
    lrange [split $text \n] 1 5
} -result {{| Generated by sovita (bin/sovita ibis) from its own ngspice runs;} {| do not edit.} {| kit ihp-sg13g2 under /opt/pdk} {| ngspice 45} {| sovita 0123456789ab}}

test document-long-line {a line that can't be wrapped within 80 characters fails} -body {
    ::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners [list [string repeat x 81]] $versions
} -returnCodes error -match glob -result {IBIS line longer than 80 characters*}

test document-upper-case {an upper-case file name is refused} -body {
    ::sovita::ibis::document SG13G2_IO.IBS [list $pad] $data $corners {} $versions
} -returnCodes error -match glob -result {'SG13G2_IO.IBS' is no IBIS file name: it must be lower case*}

test file-name-limit {a base name of 40 characters is taken and one of 41 is refused} -body {
    ::sovita::ibis::checkFileName [string repeat a 40].ibs
    ::sovita::ibis::checkFileName [string repeat a 41].ibs
} -returnCodes error -match glob -result {'aaaa*' is no IBIS file name*}

test file-name-extension {a name without the extension .ibs is refused} -body {
    ::sovita::ibis::checkFileName sg13g2_io.txt
} -returnCodes error -match glob -result {'sg13g2_io.txt' is no IBIS file name*}

test file-name-characters {a name with a character outside the set is refused} -body {
    list [catch {::sovita::ibis::checkFileName pads_(v2)~1.ibs}] [catch {::sovita::ibis::checkFileName {pads v2.ibs}}] \
        [catch {::sovita::ibis::checkFileName pads.v2.ibs}]
} -result {0 1 1}

test document-pins {one pin a pad, with a short signal name and no empty R, L or C columns} -body {
    ::sovita::ibis::pinLines {sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA}
} -result {{[Pin]  signal_name  model_name} {1      out16ma      sg13g2_IOPadOut16mA} {2      triout16ma   sg13g2_IOPadTriOut16mA}}

test document-bare-die {without a pin list the file is exactly that of the writer of commit 3e7f648, before pin lists} -body {
    set text [::sovita::ibis::document sg13g2_io.ibs [list $pad] $data $corners {{a short note}} $versions ibis \
        [dict create $pad {{a comment at the model}}]]
    list [llength [split $text \n]] [::sovita::spice::digest $text]
} -result {905 d34ed18b952f3f57c3b5045814377a1852479b8fe533a26c133688a27f5aa676}

# Input thresholds that differ in every column and order
proc withInput {data low high} {
    foreach column {typ min max} lowValue $low highValue $high {
        dict set data $column input [dict create low $lowValue high $highValue]
    }
    return $data
}

test document-typ-only {a model of the typ column alone is written with NA in min and max, and read back} -body {
    set only [dict create $pad [dict create typ [dict get $data $pad typ]]]
    set text [::sovita::ibis::document predicted.ibs [list $pad] $only [dict create typ [dict get $corners typ]] {} $versions predict \
        [dict create $pad {{a comment at the model}}]]
    set path [writeFile [file join [scratch ibis-typ] predicted.ibs] $text]
    set models [::sovita::ibis::read $path]
    set typ [::sovita::ibis::column $models $pad typ]
    list [lsearch -inline -glob [split $text \n] {C_comp*}] [lsearch -inline -glob [split $text \n] {V_fixture*}] \
        [lsearch -inline -glob [split $text \n] {| a comment*}] [dict get $typ vddio] \
        [catch {::sovita::ibis::column $models $pad min} message] $message
} -result {{C_comp               1.00000e-13 NA NA} {V_fixture = 0.000} {| a comment at the model} 3.3 1 {[Model] sg13g2_IOPadTriOut16mA [Voltage Range] min holds NA}}

test model-thresholds {Vinl is the lower 10% point of min and max and Vinh the higher 90% point, in either order} -body {
    set base [dict get $data $pad]
    set first [::sovita::ibis::model sg13g2_IOPadInOut30mA [withInput $base {1.0 1.2 1.1} {2.0 2.2 2.1}] $corners]
    set second [::sovita::ibis::model sg13g2_IOPadInOut30mA [withInput $base {1.0 1.1 1.2} {2.0 2.1 2.2}] $corners]
    list [lsearch -all -inline -glob $first Vin*] [lsearch -all -inline -glob $second Vin*] [lsearch -inline -glob $first Model_type*]
} -result {{{Vinl = 1.1000} {Vinh = 2.2000}} {{Vinl = 1.1000} {Vinh = 2.2000}} {Model_type           I/O}}

test model-thresholds-missing {an I/O pad without input thresholds fails} -body {
    ::sovita::ibis::model sg13g2_IOPadInOut30mA [dict get $data $pad] $corners
} -returnCodes error -result {the I/O pad sg13g2_IOPadInOut30mA has no input thresholds in its min column}

cleanupTests
