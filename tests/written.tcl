# Tests of a written IBIS file against the runs that made it
source [file join [file dirname [file normalize [info script]]] common.tcl]
configure -verbose {start pass fail error}

set build [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $::home build]}]]
set pad [expr {[llength $argv] > 1 ? [lindex $argv 1] : "sg13g2_IOPadOut4mA"}]
set path [file join $build ibis sg13g2_io.ibs]
set models [::sovita::ibis::read $path]

# Cache folder of each run, from the report of the call
set folders [dict create]
foreach line [split [readFile [file join $build reports sovita.txt]] \n] {
    if {[regexp {^  (sg13g2_\S+) (/\S+/cache/[0-9a-f]{64})$} $line -> id folder]} {
        dict set folders $id $folder
    }
}

# Written tables of a column in the form of the checks
proc writtenColumn {name column} {
    set model [::sovita::ibis::column $::models $name $column]
    set iv [dict create grid [lmap volt [lindex [dict get $model pulldown] 0] {format %.2f $volt}]]
    foreach table {pulldown pullup gnd power} {
        lassign [dict get $model $table] volts currents
        if {[lmap volt $volts {format %.2f $volt}] ne [dict get $iv grid]} {
            error "\[$table\] of $name lies on another grid than \[Pulldown\]"
        }
        dict set iv $table $currents
    }
    return [list $iv [dict get $model vddio]]
}

test written-monotonic {every state sum of every written column rises over the whole table} -body {
    set found {}
    foreach name [lsort [dict keys $models]] {
        foreach column {typ min max} {
            lassign [writtenColumn $name $column] iv vddio
            set layout [::sovita::checks::layout $iv $vddio]
            foreach state {Z LOW HIGH} {
                set falls [::sovita::checks::falls $iv $layout $state]
                progress "$name $column $state: [llength [dict get $layout points]] points, [llength $falls] falls"
                foreach fall $falls {
                    lappend found "$name $column $state $fall"
                }
            }
        }
    }
    set found
} -result {}

test written-endpoint {the HIGH state's intersection with 50 ohm to ground against the end of the rising transient at typ} -body {
    lassign [writtenColumn $pad typ] iv vddio
    set crossing [::sovita::checks::intersection $iv [::sovita::checks::layout $iv $vddio] HIGH 0.0 50.0]
    set raw [::sovita::spice::readRaw [file join [dict get $folders $pad.typ.rise.gnd] vt.raw]]
    set volts [::sovita::spice::vector $raw v(pad)]
    set swing [expr {abs([lindex $volts end] - [lindex $volts 0])}]
    set distance [expr {abs([lindex $volts end] - $crossing) / $swing * 100}]
    progress "$pad typ: intersection [format %.4f $crossing] V, transient ends at [format %.4f [lindex $volts end]] V,\
        [format %.3f $distance]% of its swing"
    expr {$distance < 2.0}
} -result 1

test written-drive {the drive finding of the file against the direct sweeps at 0.4 V, typ column, within max(5%, 0.5 mA)} -body {
    set text [readFile $path]
    set start [string first "\[Model\]              $pad" $text]
    set comment [string map {"\n| " " "} [string range $text $start [expr {$start + 400}]]]
    if {![regexp {current at 0\.4 V is ([0-9.]+) mA typ} $comment -> written]} {
        error "no drive finding at the model of $pad"
    }
    set folder [dict get $folders $pad.typ.iv]
    set low [::sovita::extract::sweep [file join $folder low.raw] vpad]
    set off [::sovita::extract::sweep [file join $folder z.raw] [::sovita::plan::zSource $pad]]
    set direct [expr {([dict get $low 40] - [dict get $off 40]) * 1e3}]
    progress "$pad typ: written [format %.3f $written] mA, direct sweeps [format %.4f $direct] mA"

    # The file gives the pulldown as a reader interpolates it between grid rows, which the
    # grid holds within the tables row's tolerance
    expr {abs($written - $direct) <= max(0.05 * abs($direct), 0.5)}
} -result 1

test written-ecdtools {ecdtools reads the written file, numbers and all, with Python's warnings raised as errors} -body {
    set python [file join $::home build venv bin python]
    set script {import sys, ecdtools.ibis; ibis = ecdtools.ibis.load_file(sys.argv[1], transform=True); print(" ".join(ibis.component_names), len(ibis.models))}
    set said [exec $python -W error -c $script $path 2>@1]
    progress "ecdtools: $said"
    set said
} -result "[file rootname [file tail [file join $::home tests cases pins ci_sample.pins]]] 3"

# Take the count before cleanupTests, which sets it back to zero
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
