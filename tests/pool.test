# Job pool
source [file join [file dirname [info script]] common.tcl]

set build [scratch pool]

# Deck of one resistor whose current shows which call made it
proc resistorDeck {ohms attempt} {
    return "* resistor of $ohms ohm\nVpad pad 0 1\nR1 pad 0 $ohms\n.control\nset num_threads=1\nset filetype=binary\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
}
proc brokenDeck {attempt} {
    return "* deck with an unknown element\nVpad pad 0 1\nQbad pad 0 0 nomodel\n.control\nset num_threads=1\ndc Vpad 1 1 1\nquit 0\n.endc\n.end\n"
}
proc job {id deck {points 1}} {
    return [dict create id $id deck $deck outputs [dict create r.raw [list ::sovita::pool::points $points]]]
}
proc current {result} {
    set raw [::sovita::spice::readRaw [file join [dict get $result folder] r.raw]]
    return [format %.6g [expr {-[lindex [::sovita::spice::vector $raw i(vpad)] 0]}]]
}

test pool-failure-isolated {a run that fails every retry does not stop the others} -body {
    lassign [::sovita::pool::run $build [list [job good1 {resistorDeck 1000}] [job bad brokenDeck] [job good2 {resistorDeck 500}]] -quiet 1] results counts
    list [dict get $results good1 status] [dict get $results bad status] [dict get $results good2 status] \
        [current [dict get $results good1]] [current [dict get $results good2]] [dict get $counts started] \
        [llength [dict get $results bad notes]]
} -result {ok failed ok 0.001 0.002 5 3}

test pool-short-output {a run with fewer points than asked for fails and is not kept} -body {
    lassign [::sovita::pool::run $build [list [job short {resistorDeck 1000} 2]] -quiet 1] results counts
    list [dict get $results short status] [dict get $results short message] [file exists [file join $build out short]]
} -result {failed {r.raw: 1 points where 2 were asked for} 0}

test pool-wrong-pdk {a run under PDK=sky130A fails with the OSDI message} -body {
    set kit [::sovita::spice::kit]
    proc kitDeck {attempt} {
        set models [dict get [::sovita::spice::kit] models]
        return "* one kit transistor\n.lib $models/cornerMOSlv.lib mos_tt\nVd d 0 1\nVg g 0 1\nXm d g 0 0 sg13_lv_nmos l=0.13u w=1u\n.control\nset num_threads=1\nset filetype=binary\ndc Vd 1 1 1\nwrite r.raw i(Vd)\nquit 0\n.endc\n.end\n"
    }
    lassign [::sovita::pool::run $build [list [job wrongpdk kitDeck]] -quiet 1 -launch {env PDK=sky130A}] results counts
    list [dict get $results wrongpdk status] [string match "*sky130A*osdi*" [dict get $results wrongpdk message]]
} -result {failed 1}

test pool-jobs-bad {a pool of no workers is refused} -body {
    ::sovita::pool::run $build {} -jobs 0
} -returnCodes error -result {-jobs takes a whole number of 1 or more, not '0'}

test pool-two-calls {two calls in one tree at once each keep their own results} -body {
    set script [file join $build twice.tcl]
    writeFile $script [string map [list @HOME@ $::home] {
        lappend auto_path @HOME@/lib
        package require sovita::pool
        lassign $argv build ohms
        proc deck {ohms attempt} {
            return "* resistor\nVpad pad 0 1\nR1 pad 0 $ohms\n.control\nset num_threads=1\nset filetype=binary\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
        }
        set jobs {}
        for {set index 0} {$index < 6} {incr index} {
            lappend jobs [dict create id $ohms.$index deck [list deck $ohms] outputs [dict create r.raw {::sovita::pool::points 1}]]
        }
        lassign [::sovita::pool::run $build $jobs -quiet 1] results
        set seen {}
        dict for {id result} $results {
            set raw [::sovita::spice::readRaw [file join [dict get $result folder] r.raw]]
            lappend seen [format %.6g [expr {1.0 / -[lindex [::sovita::spice::vector $raw i(vpad)] 0]}]]
        }
        puts [lsort -unique $seen]
    }]
    set first [open "|tclsh $script $build 100" r]
    set second [open "|tclsh $script $build 300" r]
    list [string trim [read $first]] [string trim [read $second]] [catch {close $first}] [catch {close $second}]
} -result {100 300 0 0}

test pool-folders {each process and worker has its own run folder} -body {
    set folder [::sovita::pool::folder $build 1]
    list [file tail $folder] [file exists [file join $folder .spiceinit]]
} -result [list "[pid]-1" 1]

cleanupTests
