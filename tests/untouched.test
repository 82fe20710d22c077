# The check that make test leaves a user's build folder alone
source [file join [file dirname [info script]] common.tcl]

set root [scratch untouched]
set record [file join $root record.txt]

proc untouched {mode} {
    set code [catch {exec tclsh [file join $::home tests untouched.tcl] $mode $::record $::root 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

proc project {} {
    file delete -force [file join $::root build]
    writeFile [file join $::root build ibis sg13g2_io.ibs] "model\n"
    writeFile [file join $::root build surrogate sg13g2_IOPadOut4mA.sur] "fit\n"
    writeFile [file join $::root build ci ibis sg13g2_io.ibs] "sample\n"
    writeFile [file join $::root build venv done] "\n"
}

test untouched-same {files outside build/ci, build/venv and build/signoff that stay as they were pass, whatever changes inside those} -body {
    project
    untouched record
    writeFile [file join $root build ci ibis sg13g2_io.ibs] "sample written again\n"
    writeFile [file join $root build signoff sg13g2_io report.json] "{}\n"
    writeFile [file join $root build venv done] "again\n"
    untouched compare
} -result {0 {untouched: the 2 files under build outside build/ci, build/venv and build/signoff are as they were}}

test untouched-changed {a user's file changed, removed or added fails} -body {
    set said {}
    foreach change {changed removed added} {
        project
        untouched record
        switch -- $change {
            changed {writeFile [file join $root build surrogate sg13g2_IOPadOut4mA.sur] "fit of three pads\n"}
            removed {file delete [file join $root build ibis sg13g2_io.ibs]}
            added {writeFile [file join $root build behave sg13g2_IOPadOut4mA_typ.sp] "subcircuit\n"}
        }
        lappend said [untouched compare]
    }
    join $said \n
} -result {1 {  changed build/surrogate/sg13g2_IOPadOut4mA.sur}
1 {  removed build/ibis/sg13g2_io.ibs}
1 {  added build/behave/sg13g2_IOPadOut4mA_typ.sp}}

test untouched-record-bad {a missing or garbled record fails} -body {
    project
    file delete $record
    set missing [untouched compare]
    writeFile $record "build/ibis/sg13g2_io.ibs \{\n"
    list $missing [untouched compare]
} -match glob -result {{1 {untouched: no record */record.txt, so the build folder can't be compared}} {1 {untouched: the record */record.txt is garbled}}}

cleanupTests
