# IBIS writer

package require Tcl 8.6
package require sovita::plan
package require sovita::extract

namespace eval ::sovita::ibis {
    variable version 5.1
    variable maxLine 80
    variable maxIvRows 100
    variable maxVtRows 1000
    variable vtStep 10e-12
    variable modelTypes {output Output 3-state 3-state io I/O}
}

proc ::sovita::ibis::number {value} {
    if {![string is double -strict $value] || $value != $value} {
        error "'$value' is not a number that a table can hold"
    }
    return [format %.5e $value]
}

# File names of the IBIS specification, General Syntax Rules and Guidelines, rule 3
proc ::sovita::ibis::checkFileName {name} {
    if {![regexp {^[a-z0-9_^$~!#%&{}()@'`-]{1,40}\.ibs$} $name]} {
        error "'$name' is no IBIS file name: it must be lower case, with a base name of at most 40\
            characters of a-z, 0-9 and _^\$~!#%&-\{\}()@'` and the extension .ibs"
    }
}

proc ::sovita::ibis::signal {pad} {
    regsub "^[::sovita::kit::get signal]" $pad {} short
    return [string tolower $short]
}

# Pin list of the component, one pin a pad
proc ::sovita::ibis::pinLines {pads} {
    set lines [list {[Pin]  signal_name  model_name}]
    set index 0
    foreach pad $pads {
        lappend lines [format "%-6s %-12s %s" [incr index] [signal $pad] $pad]
    }
    return $lines
}

# Entry of [Pin] or [Package], four significant digits in nine characters
proc ::sovita::ibis::packageValue {value} {
    if {$value eq "NA"} {
        return NA
    }
    return [format %.3e $value]
}

# Median, least and greatest of a list; an even count takes the mean of the middle two
proc ::sovita::ibis::spread {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values to take the median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    }
    return [list $median [lindex $sorted 0] [lindex $sorted end]]
}

# POWER, GND and NC, the model names that IBIS reserves for pins without a buffer
proc ::sovita::ibis::reservedModel {model} {
    return [expr {$model in {POWER GND NC}}]
}

# [Package] of a pin list: typ, min and max are the median, least and greatest of its
# signal pins
proc ::sovita::ibis::packageLines {rows} {
    set signals [lmap row $rows {expr {[reservedModel [dict get $row model]] ? [continue] : $row}}]
    set lines [list {[Package]} "| variable  typ        min        max"]
    foreach name {R_pkg L_pkg C_pkg} key {resistance inductance capacitance} {
        set row [format %-11s $name]
        foreach value [spread [lmap pin $signals {dict get $pin $key}]] {
            append row [format "%-11s" [packageValue $value]]
        }
        lappend lines [string trimright $row]
    }
    return $lines
}

# [Pin] and [Pin Mapping] of a pin list. A pin whose pad is not written is written NC,
# because a [Pin] row may name only a [Model] of the file.
proc ::sovita::ibis::pinSections {rows pads} {
    set rows [lmap row $rows {
        set model [dict get $row model]
        if {![reservedModel $model] && $model ni $pads} {
            dict set row model NC
            dict set row dropped $model
        }
        set row
    }]
    set lines {}
    foreach row $rows {
        if {[dict exists $row dropped]} {
            foreach line [wrap "Pin [dict get $row pin] ([dict get $row signal]) is written NC, because\
                    [dict get $row dropped] is not in this file." 76] {
                lappend lines "| $line"
            }
        }
    }
    set signalWidth 0
    set modelWidth 0
    foreach row $rows {
        set signalWidth [expr {max($signalWidth, [string length [dict get $row signal]])}]
        set modelWidth [expr {max($modelWidth, [string length [dict get $row model]])}]
    }
    lappend lines {[Pin]  signal_name  model_name  R_pin  L_pin  C_pin}
    foreach row $rows {
        lappend lines [string trimright [format "%-5s %-*s %-*s %-9s %-9s %s" [dict get $row pin] \
            $signalWidth [dict get $row signal] $modelWidth [dict get $row model] \
            [packageValue [dict get $row resistance]] [packageValue [dict get $row inductance]] \
            [packageValue [dict get $row capacitance]]]]
    }

    # IBIS 5.1, [Pin Mapping]: the columns are pulldown_ref, pullup_ref, gnd_clamp_ref and
    # power_clamp_ref in that order. A GND pin names its bus under pulldown_ref and a POWER
    # pin under pullup_ref, and the other of the two must then be NC. The clamp columns of
    # a supply pin are written NC as well.
    lappend lines "" {[Pin Mapping]  pulldown_ref  pullup_ref  gnd_clamp_ref  power_clamp_ref}
    foreach row $rows {
        set bus [dict get $row bus]
        switch -- [dict get $row model] {
            GND {set references [list $bus NC NC NC]}
            POWER {set references [list NC $bus NC NC]}
            NC {set references {NC NC NC NC}}
            default {set references {iovss iovdd iovss iovdd}}
        }
        lappend lines [string trimright [format "%-15s%-14s%-12s%-15s%s" [dict get $row pin] {*}$references]]
    }
    return $lines
}

# One I-V table, typ min max; a column that is not given is written NA
proc ::sovita::ibis::ivTable {keyword name columns} {
    variable maxIvRows
    set grid [dict get [dict get $columns typ] grid]
    if {[llength $grid] > $maxIvRows} {
        error "$keyword of $name has [llength $grid] rows, more than $maxIvRows"
    }
    set lines [list "\[$keyword\]" "|  voltage      I(typ)        I(min)        I(max)"]
    foreach column {min max} {
        if {[dict exists $columns $column] && [dict get [dict get $columns $column] grid] ne $grid} {
            error "the $column column of $name lies on another voltage grid than typ"
        }
    }
    set index 0
    foreach volt $grid {
        set row [format "%8s" $volt]
        foreach column {typ min max} {
            if {[dict exists $columns $column]} {
                append row "  " [number [lindex [dict get $columns $column $name] $index]]
            } else {
                append row "  " [format %-11s NA]
            }
        }
        lappend lines [string trimright $row]
        incr index
    }
    return $lines
}

# Time grid shared by the three columns of a waveform: 10 ps rows to the latest settling
# column. A waveform too slow for that keeps 10 ps rows for its first half, over the edge
# itself, and spreads the other half evenly to the end, because rows spread evenly over
# a sky130_fd_io edge that creeps for 100 ns stepped over its first 0.2 ns.
proc ::sovita::ibis::timeGrid {waves} {
    variable vtStep
    variable maxVtRows
    set settle 0
    foreach wave $waves {
        set settle [expr {max($settle, [dict get $wave settle])}]
    }
    set rows [expr {int(ceil($settle / $vtStep)) + 2}]
    set fine [expr {min($rows, $maxVtRows / 2)}]
    if {$rows <= $maxVtRows} {
        set fine $rows
    }
    set times {}
    for {set index 0} {$index < $fine} {incr index} {
        lappend times [expr {$index * $vtStep}]
    }
    if {$fine < $rows} {
        set start [lindex $times end]
        set coarse [expr {$maxVtRows - $fine}]
        set step [expr {($settle + $vtStep - $start) / $coarse}]
        for {set index 1} {$index <= $coarse} {incr index} {
            lappend times [expr {$start + $index * $step}]
        }
    }
    return $times
}

# One V-t table, typ min max; a column that is not given is written NA
proc ::sovita::ibis::waveform {keyword fixture columns corners} {
    set waves {}
    foreach column {typ min max} {
        if {[dict exists $columns $column]} {
            lappend waves [dict get $columns $column]
        }
    }
    set times [timeGrid $waves]
    set lines [list "\[$keyword\]" "R_fixture = 50"]
    foreach column {typ min max} suffix {"" _min _max} {
        if {[dict exists $columns $column]} {
            set level [expr {$fixture eq "gnd" ? 0.0 : [dict get $corners $column vddio]}]
            lappend lines "V_fixture$suffix = [format %.3f $level]"
        }
    }
    lappend lines "|  time          V(typ)        V(min)        V(max)"
    foreach time $times {
        set row [number $time]
        foreach column {typ min max} {
            if {[dict exists $columns $column]} {
                set wave [dict get $columns $column]
                append row "  " [number [::sovita::extract::interpolate [dict get $wave times] [dict get $wave volts] $time]]
            } else {
                append row "  " [format %-11s NA]
            }
        }
        lappend lines [string trimright $row]
    }
    return $lines
}

proc ::sovita::ibis::range {keyword corners key} {
    set row [format "%-21s" "\[$keyword\]"]
    foreach column {typ min max} {
        append row [format "%-12s" [expr {[dict exists $corners $column] ? [dict get $corners $column $key] : "NA"}]]
    }
    return [string trimright $row]
}

# Enable line of the current kit: active low where its enable net drives at 0 V
proc ::sovita::ibis::enableLine {} {
    return "Enable               [expr {[::sovita::kit::get enable on] eq "0" ? "Active-Low" : "Active-High"}]"
}

# One [Model] of a pad from its three columns
proc ::sovita::ibis::model {pad data corners} {
    variable modelTypes
    set kind [::sovita::plan::kind $pad]
    set lines [list "" "\[Model\]              $pad" "Model_type           [dict get $modelTypes $kind]" \
        "Polarity             Non-Inverting"]
    if {$kind ne "output"} {
        lappend lines [enableLine]
    }
    set given [lmap column {typ min max} {expr {[dict exists $data $column] ? $column : [continue]}}]
    if {"typ" ni $given} {
        error "the model of $pad has no typ column"
    }
    if {$kind eq "io"} {
        set low {}
        set high {}
        set sources [expr {$given eq "typ" ? "typ" : {min max}}]
        foreach column $sources {
            if {![dict exists $data $column input]} {
                error "the I/O pad $pad has no input thresholds in its $column column"
            }
            lappend low [dict get $data $column input low]
            lappend high [dict get $data $column input high]
        }
        lappend lines "Vinl = [format %.4f [tcl::mathfunc::min {*}$low]]" "Vinh = [format %.4f [tcl::mathfunc::max {*}$high]]"
    }
    set row "C_comp              "
    foreach column {typ min max} {
        if {$column in $given} {
            append row " " [number [dict get $data $column ccomp]]
        } else {
            append row " " NA
        }
    }
    lappend lines $row
    lappend lines [range "Temperature Range" $corners temp]
    lappend lines [range "Voltage Range" $corners vddio]

    set iv [dict create]
    foreach column $given {
        dict set iv $column [dict get $data $column iv]
    }
    foreach {keyword name} {Pulldown pulldown Pullup pullup {GND Clamp} gnd {POWER Clamp} power} {
        lappend lines "" {*}[ivTable $keyword $name $iv]
    }

    lappend lines "" {[Ramp]} "|  variable  typ                  min                  max"
    foreach {label edge} {dV/dt_r rise dV/dt_f fall} {
        set row [format "%-11s" $label]
        foreach column {typ min max} {
            if {$column ni $given} {
                append row [format " %-20s" NA]
                continue
            }
            lassign [dict get $data $column ramp $edge] step duration
            append row [format " %-20s" "[format %.4f $step]/[format %.4e $duration]"]
        }
        lappend lines [string trimright $row]
    }
    lappend lines "R_load = 50"

    foreach {keyword edge} {{Rising Waveform} rise {Falling Waveform} fall} {
        foreach fixture {gnd vddio} {
            set columns [dict create]
            foreach column $given {
                dict set columns $column [dict get $data $column wave $edge.$fixture]
            }
            lappend lines "" {*}[waveform $keyword $fixture $columns $corners]
        }
    }
    return $lines
}

# Whole file text. A pin list, as ::sovita::pins::read gives it, names the component and
# gives the package and its pins.
proc ::sovita::ibis::document {name pads data corners notes versions {command ibis} {comments {}} {pinList {}}} {
    variable version
    variable maxLine
    checkFileName $name
    set lines [list \
        "\[IBIS Ver\]           $version" \
        "| Generated by sovita (bin/sovita $command) from its own ngspice runs;" \
        "| do not edit."]
    dict for {tool text} $versions {
        foreach line [wrap "$tool $text" 76] {
            lappend lines "| $line"
        }
    }
    lappend lines \
        "\[File Name\]          $name" \
        "\[File Rev\]           0.1" \
        "\[Source\]             sovita, from ngspice runs of the [::sovita::kit::get name] netlist" \
        "                     of the [::sovita::kit::get pdk] kit" \
        "\[Notes\]"
    foreach note $notes {
        lappend lines {*}[wrap $note 76]
    }
    if {$pinList eq ""} {
        lappend lines "" [format "%-21s%s" {[Component]} [::sovita::kit::get name]] \
            [format "%-21s%s" {[Manufacturer]} [::sovita::kit::get manufacturer]] \
            "\[Package\]" "| variable  typ  min  max" "R_pkg      0    0    0" "L_pkg      0    0    0" "C_pkg      0    0    0" ""
        lappend lines {*}[pinLines $pads]
    } else {
        lappend lines "" [format "%-21s%s" {[Component]} [dict get $pinList component]] \
            [format "%-21s%s" {[Manufacturer]} [::sovita::kit::get manufacturer]] \
            {*}[packageLines [dict get $pinList rows]] "" {*}[pinSections [dict get $pinList rows] $pads]
    }
    foreach pad $pads {
        set block [model $pad [dict get $data $pad] $corners]
        if {[dict exists $comments $pad]} {
            set block [linsert $block 2 {*}[lmap line [dict get $comments $pad] {string cat "| " $line}]]
        }
        lappend lines {*}$block
    }
    lappend lines "" "\[End\]"
    foreach line $lines {
        if {[string length $line] > $maxLine} {
            error "IBIS line longer than $maxLine characters: $line"
        }
    }
    return "[join $lines \n]\n"
}

proc ::sovita::ibis::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

# Reader of IBIS files, for the behavioural model

namespace eval ::sovita::ibis {
    variable scales {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable tableKeywords {pulldown pulldown pullup pullup {gnd clamp} gnd {power clamp} power}

    # Keywords that change a model's currents in ways the reader does not follow
    variable refused {
        {pullup reference} {pulldown reference} {power clamp reference} {gnd clamp reference}
        {driver schedule} {add submodel} {composite current} {isso pu} {isso pd} {c comp corner}
    }
}

# Value of an IBIS number with its scale letter, or NA
proc ::sovita::ibis::value {text where} {
    variable scales
    if {[string toupper $text] eq "NA"} {
        return NA
    }

    # Take an exponent or a scale letter, and a unit only as a whole word, because an
    # exponent cut to "e" would otherwise pass as a unit and scale the entry by 1000
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([TGMkmunpf]?)(?:V|A|Ohm|ohm|F|H|s)?$}
    if {![regexp $pattern $text -> number scale]
            || ($scale ne "" && [regexp {[eE]} $number])} {
        error "$where: entry '$text' is not a number (a decimal with an exponent or an IBIS scale letter)"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $scale]}]
}

proc ::sovita::ibis::values {words where} {
    return [lmap word $words {value $word $where}]
}

# Line numbers and texts of a file's lines that hold more than a comment, up to [End]
proc ::sovita::ibis::contentLines {path} {
    if {![file readable $path]} {
        error "can't read the IBIS file $path"
    }
    set stream [open $path r]
    set lines [split [::read $stream] \n]
    close $stream
    set found {}
    set number 0
    set last 0
    set keyword ""
    foreach raw $lines {
        incr number
        set line [string trim [lindex [split $raw |] 0]]
        if {$line eq ""} {
            continue
        }
        if {[regexp -nocase {^\[\s*end\s*\]} $line]} {
            return $found
        }
        if {[regexp {^(\[[^\]]+\])} $line -> name]} {
            set keyword "$name of line $number"
        }
        lappend found $number $line
        set last $number
    }

    # Refuse a file without [End]. A copy that was killed ends in the middle of a table,
    # and its last row can still read as four numbers.
    if {$last == 0} {
        error "$path holds no IBIS line and no \[End\]"
    }
    if {$keyword eq ""} {
        error "$path line $last: the file ends here without \[End\], before any keyword, so it is cut short"
    }
    error "$path line $last: the file ends here without \[End\], inside $keyword, so it is cut short"
}

# Models of an IBIS file as dicts, each table row as numbers or NA
proc ::sovita::ibis::read {path} {
    variable tableKeywords
    variable refused
    set models [dict create]
    set model ""
    set section ""
    foreach {number line} [contentLines $path] {
        set where "$path line $number"

        # Keyword lines
        if {[regexp {^\[([^\]]+)\]\s*(.*)$} $line -> keyword rest]} {
            set keyword [string tolower [string map {_ " "} $keyword]]
            set rest [regexp -all -inline {\S+} $rest]
            if {$keyword eq "model"} {
                set model [lindex $rest 0]
                if {$model eq ""} {
                    error "$where: \[Model\] without a name"
                }
                if {[dict exists $models $model]} {
                    error "$where: \[Model\] $model is given twice"
                }
                dict set models $model [dict create name $model rise {} fall {}]
                set section model
                continue
            }
            if {$model eq "" || $keyword in {component {model selector} {define package model}}} {
                set model ""
                set section skip
                continue
            }
            if {$keyword in $refused} {
                error "$where: \[Model\] $model uses \[[string totitle $keyword]\], which sovita's reader does not take"
            }
            switch -- $keyword {
                {voltage range} - {temperature range} {
                    if {[llength $rest] != 3} {
                        error "$where: \[[string totitle $keyword]\] needs typ, min and max"
                    }
                    dict set models $model [lindex $keyword 0] [values $rest $where]
                    set section model
                }
                {rising waveform} - {falling waveform} {
                    set edge [expr {$keyword eq "rising waveform" ? "rise" : "fall"}]
                    set waves [dict get $models $model $edge]
                    lappend waves [dict create rows {} line $number]
                    dict set models $model $edge $waves
                    set section $edge
                }
                default {
                    if {[dict exists $tableKeywords $keyword]} {
                        set name [dict get $tableKeywords $keyword]
                        if {[dict exists $models $model $name]} {
                            error "$where: \[Model\] $model holds two \[$keyword\] tables"
                        }
                        dict set models $model $name {}
                        set section $name
                    } else {
                        set section skip
                    }
                }
            }
            continue
        }

        set words [regexp -all -inline {\S+} $line]
        switch -- $section {
            skip {
                continue
            }
            model {
                set name [string tolower [lindex $words 0]]
                switch -glob -- $name {
                    model_type {
                        dict set models $model type [lindex $words 1]
                    }
                    c_comp {
                        if {[llength $words] != 4} {
                            error "$where: C_comp needs typ, min and max"
                        }
                        dict set models $model ccomp [values [lrange $words 1 end] $where]
                    }
                    c_comp_* {
                        error "$where: \[Model\] $model splits C_comp, which sovita's reader does not take"
                    }
                }
            }
            rise - fall {
                set waves [dict get $models $model $section]
                set wave [lindex $waves end]
                if {[regexp {^([A-Za-z_]+)\s*=\s*(\S*)$} $line -> name text]} {
                    set name [string tolower $name]
                    if {$name ni {r_fixture v_fixture v_fixture_min v_fixture_max c_fixture l_fixture r_dut l_dut c_dut}} {
                        error "$where: unknown waveform parameter $name"
                    }
                    dict set wave $name [value $text $where]
                } elseif {[llength $words] == 4} {
                    dict lappend wave rows [values $words $where]
                } else {
                    error "$where: unparsed waveform line '$line'"
                }
                lset waves end $wave
                dict set models $model $section $waves
            }
            default {
                if {[llength $words] != 4} {
                    error "$where: unparsed table line '$line'"
                }
                set rows [dict get $models $model $section]
                lappend rows [values $words $where]
                dict set models $model $section $rows
            }
        }
    }
    if {[dict size $models] == 0} {
        error "$path holds no \[Model\]"
    }
    return $models
}

# [Pin] rows of an IBIS file, each with its R_pin, L_pin and C_pin where the file gives them
proc ::sovita::ibis::pins {path} {
    set rows {}
    set inside 0
    set found 0
    foreach {number line} [contentLines $path] {
        set where "$path line $number"
        if {[regexp {^\[([^\]]+)\]\s*(.*)$} $line -> keyword rest]} {
            set inside [expr {[string tolower $keyword] eq "pin"}]
            if {$inside} {
                if {$found} {
                    error "$where: a second \[Pin\] list, which sovita's reader does not take"
                }
                set found 1
                set header [string tolower [regexp -all -inline {\S+} $rest]]
                if {$header eq "signal_name model_name r_pin l_pin c_pin"} {
                    set values 1
                } elseif {$header eq "signal_name model_name"} {
                    set values 0
                } else {
                    error "$where: \[Pin\] has the columns '$rest', neither signal_name model_name\
                        nor those with R_pin L_pin C_pin"
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != ($values ? 6 : 3)} {
            error "$where: \[Pin\] row '$line' has [llength $words] entries, where the header gives [expr {$values ? 6 : 3}]"
        }
        set row [dict create pin [lindex $words 0] signal [lindex $words 1] model [lindex $words 2] line $number]
        if {$values} {
            foreach key {resistance inductance capacitance} word [lrange $words 3 5] {
                dict set row $key [value $word $where]
            }
        }
        lappend rows $row
    }
    if {!$found} {
        error "$path holds no \[Pin\] list"
    }
    return $rows
}

# Entry of one column of a row, refusing NA
proc ::sovita::ibis::pick {row index where} {
    set entry [lindex $row $index]
    if {$entry eq "NA"} {
        error "$where holds NA"
    }
    return $entry
}

# One column of a model, with each table as two lists
proc ::sovita::ibis::column {models name column} {
    if {![dict exists $models $name]} {
        error "no \[Model\] $name in the file; it holds [join [lsort [dict keys $models]] {, }]"
    }
    set model [dict get $models $name]
    set index [lsearch -exact {typ min max} $column]
    if {$index < 0} {
        error "unknown column '$column' (one of typ min max)"
    }

    set result [dict create name $name column $column]
    foreach {key label} {type Model_type voltage {[Voltage Range]} ccomp C_comp} {
        if {![dict exists $model $key]} {
            error "\[Model\] $name has no $label"
        }
    }
    dict set result type [dict get $model type]
    dict set result vddio [pick [dict get $model voltage] $index "\[Model\] $name \[Voltage Range\] $column"]
    dict set result ccomp [pick [dict get $model ccomp] $index "\[Model\] $name C_comp $column"]

    # I-V tables
    foreach {key label} {pulldown {[Pulldown]} pullup {[Pullup]} gnd {[GND Clamp]} power {[POWER Clamp]}} {
        if {![dict exists $model $key] || [llength [dict get $model $key]] < 2} {
            error "\[Model\] $name has no $label table of two rows or more"
        }
        set volts {}
        set currents {}
        foreach row [lsort -real -index 0 [dict get $model $key]] {
            set where "\[Model\] $name $label $column at [lindex $row 0] V"
            if {[llength $volts] > 0 && [lindex $row 0] <= [lindex $volts end]} {
                error "$where: the voltage repeats"
            }
            lappend volts [pick $row 0 $where]
            lappend currents [pick $row [expr {$index + 1}] $where]
        }
        dict set result $key [list $volts $currents]
    }

    # V-t tables
    foreach {edge label} {rise {[Rising Waveform]} fall {[Falling Waveform]}} {
        set waves {}
        foreach wave [dict get $model $edge] {
            set where "\[Model\] $name $label of line [dict get $wave line]"
            foreach key {c_fixture l_fixture r_dut l_dut c_dut} {
                if {[dict exists $wave $key] && [dict get $wave $key] != 0} {
                    error "$where sets [string totitle $key 0 0] to [dict get $wave $key], which sovita's reader does not take"
                }
            }
            foreach key {r_fixture v_fixture} {
                if {![dict exists $wave $key]} {
                    error "$where has no [string totitle $key 0 0]"
                }
            }
            set fixture [dict get $wave v_fixture]
            if {$column ne "typ" && [dict exists $wave v_fixture_$column]} {
                set fixture [dict get $wave v_fixture_$column]
            }
            set times {}
            set volts {}
            foreach row [dict get $wave rows] {
                set time [pick $row 0 "$where, time"]
                if {[llength $times] > 0 && $time <= [lindex $times end]} {
                    error "$where: time $time does not follow [lindex $times end]"
                }
                lappend times $time
                lappend volts [pick $row [expr {$index + 1}] "$where at $time s"]
            }
            if {[llength $times] < 2} {
                error "$where holds fewer than two rows"
            }
            lappend waves [dict create resistance [dict get $wave r_fixture] fixture $fixture times $times volts $volts]
        }
        dict set result $edge $waves
    }
    return $result
}

package provide sovita::ibis 0.1
