# Surrogate file of a user's build for the check of make test
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [file normalize [lindex $argv 0]]
set pad sg13g2_IOPadOut4mA
::sovita::surrogate::save [::sovita::surrogate::modelPath $folder $pad] [fakeRecord $pad]
::sovita::surrogate::load $folder $pad
puts "ci: wrote and loaded [::sovita::surrogate::modelPath $folder $pad]"
