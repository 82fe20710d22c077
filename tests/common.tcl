# Shared set-up of the tests
package require tcltest
namespace import -force ::tcltest::*

set ::home [file dirname [file dirname [file normalize [info script]]]]
if {$::home ni $auto_path} {
    lappend auto_path [file join $::home lib]
}
package require sovita::flow

# Scratch folder of one test file
proc scratch {name} {
    set path [file join $::home build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc readFile {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc progress {text} {
    puts "  $text"
    flush stdout
}

# Run one small deck of plain elements, no kit models, and return its folder
proc runDeck {folder name text} {
    file mkdir $folder
    writeFile [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    try {
        exec env PDK=ihp-sg13g2 ngspice -b $name.sp >& $name.out
    } finally {
        cd $here
    }
    return $folder
}
