# Case file of one column of a written model
#   tclsh tests/cases/checks/max_column.tcl FILE.ibs PAD COLUMN > CASE.txt
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require sovita::ibis

lassign $argv path pad column
set model [::sovita::ibis::column [::sovita::ibis::read $path] $pad $column]
set stream [open $path r]
regexp -line {^\| sovita (\S+)} [read $stream] -> commit
close $stream
puts "# The $column column of $pad as sovita ibis wrote it in [file tail $path] at"
puts "# commit $commit, made by tests/cases/checks/max_column.tcl"
puts "vddio [dict get $model vddio]"
puts "# v  pulldown  pullup  gnd_clamp  power_clamp"
lassign [dict get $model pulldown] grid pulldown
foreach name {pullup gnd power} {
    lassign [dict get $model $name] volts $name
    if {$volts ne $grid} {
        error "\[$name\] of $pad lies on another grid than \[Pulldown\]"
    }
}
foreach volt $grid down $pulldown up $pullup ground $gnd supply $power {
    puts [format "%6.2f  %12.5e  %12.5e  %12.5e  %12.5e" $volt $down $up $ground $supply]
}
