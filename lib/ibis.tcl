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
    regsub {^sg13g2_IOPad} $pad {} short
    return [string tolower $short]
}

# Pin list of the component
proc ::sovita::ibis::pins {pads} {
    set lines [list {[Pin]  signal_name  model_name}]
    set index 0
    foreach pad $pads {
        lappend lines [format "%-6s %-12s %s" [incr index] [signal $pad] $pad]
    }
    return $lines
}

# One I-V table, typ min max
proc ::sovita::ibis::ivTable {keyword name columns} {
    variable maxIvRows
    set grid [dict get [dict get $columns typ] grid]
    if {[llength $grid] > $maxIvRows} {
        error "$keyword of $name has [llength $grid] rows, more than $maxIvRows"
    }
    set lines [list "\[$keyword\]" "|  voltage      I(typ)        I(min)        I(max)"]
    foreach column {min max} {
        if {[dict get [dict get $columns $column] grid] ne $grid} {
            error "the $column column of $name lies on another voltage grid than typ"
        }
    }
    set index 0
    foreach volt $grid {
        set row [format "%8s" $volt]
        foreach column {typ min max} {
            append row "  " [number [lindex [dict get $columns $column $name] $index]]
        }
        lappend lines $row
        incr index
    }
    return $lines
}

# Time grid shared by the three columns of a waveform
proc ::sovita::ibis::timeGrid {waves} {
    variable vtStep
    variable maxVtRows
    set settle 0
    foreach wave $waves {
        set settle [expr {max($settle, [dict get $wave settle])}]
    }
    set rows [expr {int(ceil($settle / $vtStep)) + 2}]
    set step $vtStep
    if {$rows > $maxVtRows} {
        set rows $maxVtRows
        set step [expr {($settle + $vtStep) / ($rows - 1)}]
    }
    set times {}
    for {set index 0} {$index < $rows} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# One V-t table, typ min max
proc ::sovita::ibis::waveform {keyword fixture columns corners} {
    set waves {}
    foreach column {typ min max} {
        lappend waves [dict get $columns $column]
    }
    set times [timeGrid $waves]
    set lines [list "\[$keyword\]" "R_fixture = 50"]
    foreach column {typ min max} suffix {"" _min _max} {
        set level [expr {$fixture eq "gnd" ? 0.0 : [dict get $corners $column vddio]}]
        lappend lines "V_fixture$suffix = [format %.3f $level]"
    }
    lappend lines "|  time          V(typ)        V(min)        V(max)"
    foreach time $times {
        set row [number $time]
        foreach wave $waves {
            append row "  " [number [::sovita::extract::interpolate [dict get $wave times] [dict get $wave volts] $time]]
        }
        lappend lines $row
    }
    return $lines
}

proc ::sovita::ibis::range {keyword corners key} {
    set row [format "%-21s" "\[$keyword\]"]
    foreach column {typ min max} {
        append row [format "%-12s" [dict get $corners $column $key]]
    }
    return [string trimright $row]
}

# One [Model] of a pad from its three columns
proc ::sovita::ibis::model {pad data corners} {
    variable modelTypes
    set kind [::sovita::plan::kind $pad]
    set lines [list "" "\[Model\]              $pad" "Model_type           [dict get $modelTypes $kind]" \
        "Polarity             Non-Inverting"]
    if {$kind ne "output"} {
        lappend lines "Enable               Active-High"
    }
    if {$kind eq "io"} {
        set low {}
        set high {}
        foreach column {min max} {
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
        append row " " [number [dict get $data $column ccomp]]
    }
    lappend lines $row
    lappend lines [range "Temperature Range" $corners temp]
    lappend lines [range "Voltage Range" $corners vddio]

    set iv [dict create]
    foreach column {typ min max} {
        dict set iv $column [dict get $data $column iv]
    }
    foreach {keyword name} {Pulldown pulldown Pullup pullup {GND Clamp} gnd {POWER Clamp} power} {
        lappend lines "" {*}[ivTable $keyword $name $iv]
    }

    lappend lines "" {[Ramp]} "|  variable  typ                  min                  max"
    foreach {label edge} {dV/dt_r rise dV/dt_f fall} {
        set row [format "%-11s" $label]
        foreach column {typ min max} {
            lassign [dict get $data $column ramp $edge] step duration
            append row [format " %-20s" "[format %.4f $step]/[format %.4e $duration]"]
        }
        lappend lines [string trimright $row]
    }
    lappend lines "R_load = 50"

    foreach {keyword edge} {{Rising Waveform} rise {Falling Waveform} fall} {
        foreach fixture {gnd vddio} {
            set columns [dict create]
            foreach column {typ min max} {
                dict set columns $column [dict get $data $column wave $edge.$fixture]
            }
            lappend lines "" {*}[waveform $keyword $fixture $columns $corners]
        }
    }
    return $lines
}

# Whole file text
proc ::sovita::ibis::document {name pads data corners notes versions} {
    variable version
    variable maxLine
    checkFileName $name
    set lines [list \
        "\[IBIS Ver\]           $version" \
        "| Generated by sovita (bin/sovita ibis) from its own ngspice runs; do not edit."]
    dict for {tool text} $versions {
        foreach line [wrap "$tool $text" 76] {
            lappend lines "| $line"
        }
    }
    lappend lines \
        "\[File Name\]          $name" \
        "\[File Rev\]           0.1" \
        "\[Source\]             sovita, from ngspice runs of the sg13g2_io netlist" \
        "                     of the ihp-sg13g2 kit" \
        "\[Notes\]"
    foreach note $notes {
        lappend lines {*}[wrap $note 76]
    }
    lappend lines "" "\[Component\]          sg13g2_io" "\[Manufacturer\]       IHP open PDK (sg13g2_io)" \
        "\[Package\]" "| variable  typ  min  max" "R_pkg      0    0    0" "L_pkg      0    0    0" "C_pkg      0    0    0" ""
    lappend lines {*}[pins $pads]
    foreach pad $pads {
        lappend lines {*}[model $pad [dict get $data $pad] $corners]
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

package provide sovita::ibis 0.1
