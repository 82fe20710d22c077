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

# Reader, on copies of the committed sample

set sample [file join $::home models sg13g2_io_triout16ma.ibs]
set samplePad sg13g2_IOPadTriOut16mA
set copies [scratch ibis-copies]

proc sovita {args} {
    set code [catch {exec tclsh [file join $::home bin sovita] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

# Lines of the sample, without the newline that ends it
proc sampleLines {} {
    return [split [string trimright [readFile $::sample] \n] \n]
}

# What the reader and sovita spice say of one copy, and whether -out was written
proc refusals {name text} {
    set path [writeFile [file join $::copies $name] $text]
    set out [file join $::copies [file rootname $name].sp]
    file delete $out
    if {[catch {::sovita::ibis::read $path} message]} {
        set read [string map [list $::copies/ {}] $message]
    } else {
        set read taken
    }
    lassign [sovita spice -pad $::samplePad -column typ -ibis $path -out $out] code said
    return [list $read $code [string map [list $::copies/ {}] $said] [file exists $out]]
}

test read-sample {the committed sample is read whole, to the last row of its last V-t table, and sovita spice writes it} -body {
    progress "reading [file tail $sample]"
    set models [::sovita::ibis::read $sample]
    set last [lindex [dict get $models $samplePad fall] end]
    set out [file join $copies sample.sp]
    file delete $out
    list [dict keys $models] [dict get $last line] [llength [dict get $last rows]] [lindex [dict get $last rows] end] \
        [lindex [sovita spice -pad $samplePad -column typ -ibis $sample -out $out] 0] [file exists $out]
} -result {sg13g2_IOPadTriOut16mA 1366 379 {3.78e-9 2.51831 2.53471 2.42759} 0 1}

test read-cut-line {a copy cut in the middle of a row of its last V-t table, whose last row still holds four numbers, is refused at its last line} -body {
    set lines [sampleLines]
    set row [expr {[lsearch -exact $lines {[End]}] - 10}]
    set cut [string range [lindex $lines $row] 0 end-6]
    progress "cutting the sample at line [expr {$row + 1}], which ends in '$cut'"
    refusals cut.ibs [join [concat [lrange $lines 0 [expr {$row - 1}]] [list $cut]] \n]
} -result {{cut.ibs line 1742: the file ends here without [End], inside [Falling Waveform] of line 1366, so it is cut short} 1 {sovita: cut.ibs line 1742: the file ends here without [End], inside [Falling Waveform] of line 1366, so it is cut short} 0}

test read-no-end {a copy with only its [End] line removed is refused at its last line} -body {
    progress "removing \[End\] from the sample"
    set lines [sampleLines]
    set at [lsearch -exact $lines {[End]}]
    refusals no_end.ibs [join [lreplace $lines $at $at] \n]\n
} -result {{no_end.ibs line 1750: the file ends here without [End], inside [Falling Waveform] of line 1366, so it is cut short} 1 {sovita: no_end.ibs line 1750: the file ends here without [End], inside [Falling Waveform] of line 1366, so it is cut short} 0}

test read-short-row {a row one entry short in any table of the model, in C_comp or in a range is refused with its line, by the reader and by sovita spice} -body {
    set lines [sampleLines]
    set targets [lsearch -all -regexp $lines {^(C_comp|\[Temperature Range\]|\[Voltage Range\])}]
    foreach at [lsearch -all -regexp $lines {^\[(Pulldown|Pullup|GND Clamp|POWER Clamp|Rising Waveform|Falling Waveform)\]}] {
        lappend targets [expr {$at + [lindex [lsearch -all -regexp [lrange $lines $at end] {^\s*[-+0-9.]}] 4]}]
    }
    set said {}
    foreach row $targets {
        regsub {\s+\S+\s*$} [lindex $lines $row] {} short
        progress "line [expr {$row + 1}] cut to '$short'"
        lassign [refusals short.ibs [join [lreplace $lines $row $row $short] \n]\n] read code command written
        lappend said [list $read $code [expr {$command eq "sovita: $read"}] $written]
    }
    join $said \n
} -result {{short.ibs line 42: C_comp needs typ, min and max} 1 1 0
{short.ibs line 43: [Temperature range] needs typ, min and max} 1 1 0
{short.ibs line 44: [Voltage range] needs typ, min and max} 1 1 0
{short.ibs line 52: unparsed table line '-1.14  -1.61744e-02  -1.07724e-02'} 1 1 0
{short.ibs line 92: unparsed table line '-1.14  1.67121e-02  9.70544e-03'} 1 1 0
{short.ibs line 132: unparsed table line '-1.14  -3.83052e-03  -4.03209e-03'} 1 1 0
{short.ibs line 172: unparsed table line '-1.14  9.32756e-03  1.26026e-02'} 1 1 0
{short.ibs line 222: unparsed waveform line '4.00000e-11  -2.84094e-04  -1.79758e-04'} 1 1 0
{short.ibs line 662: unparsed waveform line '4.00000e-11  2.51883e+00  2.53446e+00'} 1 1 0
{short.ibs line 1042: unparsed waveform line '4.00000e-11  7.76408e-01  4.64410e-01'} 1 1 0
{short.ibs line 1376: unparsed waveform line '4.00000e-11  3.30004e+00  3.00002e+00'} 1 1 0}

test read-end-forms {[end] in lower case ends the file, text after [End] is not read, and an empty file is refused} -body {
    progress "a second model after \[End\], and an empty file"
    set text [string map [list {[End]} "\[end\]\n\n\[Model\]              after_end\nModel_type           Output"] [readFile $sample]]
    set models [::sovita::ibis::read [writeFile [file join $copies after_end.ibs] $text]]
    catch {::sovita::ibis::read [writeFile [file join $copies empty.ibs] ""]} message
    list [dict keys $models] [string map [list $copies/ {}] $message]
} -result {sg13g2_IOPadTriOut16mA {empty.ibs holds no IBIS line and no [End]}}

cleanupTests
