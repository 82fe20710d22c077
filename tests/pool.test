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

# Deck that stops as the flow's decks do when a run does not converge
proc stalledDeck {attempt} {
    return "* deck that reports a stall\nVpad pad 0 1\nR1 pad 0 1k\n.control\nset num_threads=1\necho \"sovita: stalled at 1e-09 s, less than 1 ps in the last 500 points\"\nquit 3\n.endc\n.end\n"
}

test pool-failure-isolated {a run that fails for good does not stop the others} -body {
    lassign [::sovita::pool::run $build [list [job good1 {resistorDeck 1000}] [job bad brokenDeck] [job good2 {resistorDeck 500}]] -quiet 1] results counts
    list [dict get $results good1 status] [dict get $results bad status] [dict get $results good2 status] \
        [current [dict get $results good1]] [current [dict get $results good2]] [dict get $counts started] \
        [llength [dict get $results bad notes]]
} -result {ok failed ok 0.001 0.002 4 2}

test pool-error-repeat {a deck that fails without a convergence failure runs once more with the same deck and never takes the next retry entry} -body {
    lassign [::sovita::pool::run $build [list [job broken brokenDeck]] -quiet 1] results counts
    set notes [dict get $results broken notes]
    list [dict get $counts started] [dict get $results broken status] [lmap note $notes {lindex [split $note :] 0}] \
        [string match "*run again with the same deck*" [lindex $notes 0]]
} -result {2 failed {{attempt 1} {attempt 1}} 1}

test pool-convergence-retries {a deck that reports a convergence failure takes every retry entry in turn} -body {
    lassign [::sovita::pool::run $build [list [job stalls stalledDeck]] -quiet 1] results counts
    list [dict get $counts started] [dict get $results stalls status] [llength [dict get $results stalls notes]] \
        [dict get $results stalls message]
} -result {3 failed 3 {ngspice exited with status 3: sovita: stalled at 1e-09 s, less than 1 ps in the last 500 points}}

test pool-events-bounded {the pool wakes once a finished run, so its wakes are bounded by its starts} -body {
    lassign [::sovita::pool::run $build [list [job bounded1 {resistorDeck 1100}] [job bounded2 brokenDeck] [job bounded3 stalledDeck]] -quiet 1] results counts
    list [dict get $counts started] [dict get $counts events]
} -result {6 6}

test pool-killed-status {a status of a signal, or of a launcher that reports one as 128 plus its number, counts as killed} -body {
    lmap status {{killed by SIGINT} 130 137 3 0 {error: x}} {::sovita::pool::Killed $status}
} -result {1 1 1 0 0 0}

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

test pool-jobs-bad {a pool of no workers, or a count that is not a plain whole number, is refused} -body {
    lmap count {0 -1 abc 0x2 " 2" 2.0 1000} {catch {::sovita::pool::run $build {} -jobs $count}}
} -result {1 1 1 1 1 1 1}

test pool-jobs-message {the refusal names the count} -body {
    ::sovita::pool::run $build {} -jobs 0x2
} -returnCodes error -result {-jobs takes a whole number from 1 to 999, not '0x2'}

test pool-launch-missing {a launch prefix that is no command is refused before any run} -body {
    ::sovita::pool::run $build [list [job never {resistorDeck 10}]] -launch {nokit_launcher -n1}
} -returnCodes error -result {-launch names 'nokit_launcher', which is not a command on the PATH}

test pool-twice {a run named twice is refused} -body {
    ::sovita::pool::run $build [list [job same {resistorDeck 10}] [job same {resistorDeck 20}]] -quiet 1
} -returnCodes error -result {the pool was given the run same twice}

# Deck that spends about half a second in a transient before it writes its one point
proc slowDeck {ohms attempt} {
    return "* slow deck of $ohms ohm\nVpad pad 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 pad out $ohms\nC1 out 0 1p\n.control\nset num_threads=1\nset filetype=binary\ntran 1p 60n 0 1p\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
}

foreach workers {1 3} {
    test pool-keeps-jobs-$workers "the pool keeps exactly $workers runs going while runs wait" -body {
        set jobs {}
        for {set index 0} {$index < 7} {incr index} {
            lappend jobs [job slow$workers.$index [list slowDeck [expr {1000 + 10 * $workers + $index}]]]
        }
        lassign [::sovita::pool::run $build $jobs -jobs $workers -quiet 1] results counts
        list [dict get $counts peak] [dict get $counts started] [dict get $counts events]
    } -result [list $workers 7 7]
}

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

# Cache

test cache-hit {a repeated call finds every run in the cache and starts none} -body {
    set jobs [list [job hit1 {resistorDeck 2000}] [job hit2 {resistorDeck 4000}]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] first firstCounts
    lassign [::sovita::pool::run $build $jobs -quiet 1] second secondCounts
    list [dict get $firstCounts started] [dict get $secondCounts started] [dict get $secondCounts cached] \
        [current [dict get $second hit1]] [dict get $second hit1 cached] \
        [expr {[dict get $first hit1 folder] eq [dict get $second hit1 folder]}] \
        [string match */cache/* [dict get $second hit1 folder]]
} -result {2 0 2 0.0005 1 1 1}

test cache-retry-hit {a run that passed on a retry is found again without the failing first attempt} -body {
    proc retryDeck {attempt} {
        if {$attempt == 0} {
            return [stalledDeck 0]
        }
        return [resistorDeck 3300 $attempt]
    }
    lassign [::sovita::pool::run $build [list [job retried retryDeck]] -quiet 1] first firstCounts
    lassign [::sovita::pool::run $build [list [job retried retryDeck]] -quiet 1] second secondCounts
    list [dict get $firstCounts started] [dict get $secondCounts started] [dict get $second retried attempt] \
        [llength [dict get $second retried notes]]
} -result {2 0 1 1}

proc entryOf {result} {
    return [dict get $result folder]
}

test cache-truncated {a truncated raw file in the cache is found, removed and run again} -body {
    set jobs [list [job cut {resistorDeck 5000}]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] results
    set raw [file join [entryOf [dict get $results cut]] r.raw]
    set size [file size $raw]
    set stream [open $raw r+]
    chan truncate $stream [expr {$size - 8}]
    close $stream
    lassign [::sovita::pool::run $build $jobs -quiet 1] results counts
    list [dict get $counts started] [llength [dict get $counts removed]] [string match {*truncated*} [dict get $counts removed]] \
        [file size $raw] [current [dict get $results cut]]
} -result [list 1 1 1 [file size [file join [dict get [lindex [::sovita::pool::run $build [list [job sizeonly {resistorDeck 5000}]] -quiet 1] 0] sizeonly folder] r.raw]] 0.0002]

test cache-stale-include {an entry made before an included file changed is not used} -body {
    set include [writeFile [file join $build part.spi] "R2 pad 0 1000\n"]
    proc includeDeck {path attempt} {
        return "* deck with an include\nVpad pad 0 1\n.include $path\n.control\nset num_threads=1\nset filetype=binary\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
    }
    set jobs [list [job included [list includeDeck $include]]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] first
    writeFile $include "R2 pad 0 250\n"
    lassign [::sovita::pool::run $build $jobs -quiet 1] second counts
    list [dict get $counts started] [current [dict get $first included]] [current [dict get $second included]]
} -result {1 0.001 0.004}

test cache-moved-build {a copy of the build folder at another path finds the entries of runs that include its files} -body {
    proc partDeck {path attempt} {
        return "* deck with a part in the build folder\nVpad pad 0 1\n.include $path\n.control\nset num_threads=1\nset filetype=binary\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
    }
    set first [file join $build moved first]
    set second [file join $build moved second]
    file delete -force [file dirname $first]
    writeFile [file join $first netlist part.spi] "R2 pad 0 500\n"
    lassign [::sovita::pool::run $first [list [job part [list partDeck [file join $first netlist part.spi]]]] -quiet 1] \
        results counts
    file copy $first $second
    set jobs [list [job part [list partDeck [file join $second netlist part.spi]]]]
    lassign [::sovita::pool::run $second $jobs -quiet 1] copied copiedCounts
    writeFile [file join $second netlist part.spi] "R2 pad 0 250\n"
    lassign [::sovita::pool::run $second $jobs -quiet 1] changed changedCounts
    list [dict get $counts started] [dict get $copiedCounts started] [dict get $copiedCounts cached] \
        [current [dict get $copied part]] [dict get $changedCounts started] [current [dict get $changed part]]
} -result {1 0 1 0.002 1 0.004}

test cache-edited-deck {an entry whose kept deck was edited is removed and run again} -body {
    set jobs [list [job edited {resistorDeck 4000}]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] results
    set deck [file join [entryOf [dict get $results edited]] deck.sp]
    writeFile $deck [string map {4000 2000} [readFile $deck]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] results counts
    list [dict get $counts started] [string match "*its deck differs*" [dict get $counts removed]] \
        [current [dict get $results edited]]
} -result {1 1 0.00025}

test cache-other-pdk-key {the same deck under another PDK has another key, so its entry is never found} -body {
    set deck [resistorDeck 6000 0]
    set here [lindex [::sovita::cache::keys [file join $build keys] [list $deck]] 0]
    set saved $::sovita::cache::setting
    set ::sovita::cache::setting [string map {"PDK ihp-sg13g2" "PDK sky130A"} $saved]
    set other [lindex [::sovita::cache::keys [file join $build keys] [list $deck]] 0]
    set ::sovita::cache::setting $saved
    list [expr {[dict get $here hash] ne [dict get $other hash]}] [string match "*PDK ihp-sg13g2*" [dict get $here manifest]] \
        [string match "*PDK_ROOT $::env(PDK_ROOT)*" [dict get $here manifest]] [string match "*ngspice 45*" [dict get $here manifest]]
} -result {1 1 1 1}

test cache-other-pdk-entry {an entry at the key whose manifest names another PDK is removed and run again} -body {
    set jobs [list [job pdk {resistorDeck 7000}]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] results
    set key [file join [entryOf [dict get $results pdk]] key.txt]
    writeFile $key [string map {"PDK ihp-sg13g2" "PDK sky130A"} [readFile $key]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] results counts
    list [dict get $counts started] [string match "*made with other includes, settings or ngspice*" [dict get $counts removed]] \
        [string match "*PDK ihp-sg13g2*" [readFile $key]]
} -result {1 1 1}

test cache-unreadable-entry {an entry that is a plain file, or whose record is garbled, is removed and run again} -body {
    set jobs [list [job plain {resistorDeck 8000}] [job garbled {resistorDeck 9000}]]
    lassign [::sovita::pool::run $build $jobs -quiet 1] results
    set plain [entryOf [dict get $results plain]]
    file delete -force $plain
    writeFile $plain "not a folder\n"
    writeFile [file join [entryOf [dict get $results garbled]] meta.txt] "status"
    lassign [::sovita::pool::run $build $jobs -quiet 1] results counts
    list [dict get $counts started] [lsort [lmap line [dict get $counts removed] {lindex [split $line :] 0}]] \
        [file isdirectory $plain] [current [dict get $results garbled]]
} -result {2 {garbled plain} 1 0.000111111}

test cache-failure-not-filed {a run that fails is never filed, so it runs again on the next call} -body {
    lassign [::sovita::pool::run $build [list [job neverfiled stalledDeck]] -quiet 1] results first
    lassign [::sovita::pool::run $build [list [job neverfiled stalledDeck]] -quiet 1] results second
    list [dict get $first started] [dict get $second started] [dict get $second cached]
} -result {3 3 0}

test cache-filed-meanwhile {an entry that another call filed in the meantime is used and the new run dropped} -body {
    set root [file join $build raced]
    set key [dict create hash 0123abcd manifest "x"]
    file mkdir [file join $root 0123abcd]
    writeFile [file join $root 0123abcd r.raw] "first\n"
    set folder [file join $build racer]
    file mkdir $folder
    writeFile [file join $folder r.raw] "second\n"
    lassign [::sovita::cache::store $root $folder $key] entry moved
    list [file tail $entry] $moved [readFile [file join $entry r.raw]] [file exists $folder]
} -result {0123abcd 0 {first
} 0}

test cache-killed-run {a call killed midway files nothing, and the next call removes its run folder and runs again} -body {
    set script [file join $build killed.tcl]
    writeFile $script [string map [list @HOME@ $::home] {
        lappend auto_path @HOME@/lib
        package require sovita::pool
        lassign $argv build
        proc deck {attempt} {
            return "* long transient\nVpad pad 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 pad out 1234\nC1 out 0 1p\n.control\nset num_threads=1\nset filetype=binary\ntran 1p 2u 0 1p\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
        }
        ::sovita::pool::run $build [list [dict create id long deck deck outputs [dict create r.raw {::sovita::pool::points 1}]]] -quiet 1
    }]
    set child [open "|tclsh $script $build" r]
    set owner [pid $child]
    set folder [file join $build run $owner-1]

    # Wait for ngspice to start, by count of polls
    for {set poll 0} {$poll < 200 && ![file exists [file join $folder deck.sp]]} {incr poll} {
        after 50
    }
    after 300

    # Stop the call first, so that it can't start a retry between the two kills
    catch {exec kill -STOP $owner}
    catch {exec pkill -KILL -P $owner}
    catch {exec kill -KILL $owner}
    catch {close $child}
    set before [llength [glob -nocomplain -directory [file join $build cache] *]]
    set left [file isdirectory $folder]
    proc longDeck {attempt} {
        return "* long transient\nVpad pad 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 pad out 1234\nC1 out 0 1p\n.control\nset num_threads=1\nset filetype=binary\ntran 1p 2u 0 1p\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
    }
    lassign [::sovita::pool::run $build [list [job long longDeck]] -quiet 1] results counts
    list $left [expr {$poll < 200}] [expr {"$owner-1" in [dict get $counts stale]}] [dict get $counts started] \
        [dict get $results long status] [file isdirectory $folder] \
        [expr {[llength [glob -nocomplain -directory [file join $build cache] *]] - $before}]
} -result {1 1 1 1 ok 0 1}

test pool-interrupted {a run interrupted by SIGINT runs again with the same deck, never with the next retry entry, and gives the clean result} -body {
    set script [file join $build interrupted.tcl]
    writeFile $script [string map [list @HOME@ $::home] {
        lappend auto_path @HOME@/lib
        package require sovita::pool
        lassign $argv build
        proc deck {attempt} {
            return "* transient of about a second\nVpad pad 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 pad out 2345\nR2 out 0 1000\nC1 out 0 1p\n.control\nset num_threads=1\nset filetype=binary\ntran 1p 150n 0 1p\ndc Vpad 1 1 1\nwrite r.raw i(Vpad)\nquit 0\n.endc\n.end\n"
        }
        lassign [::sovita::pool::run $build [list [dict create id interrupted deck deck outputs [dict create r.raw {::sovita::pool::points 1}]]] -jobs 1 -quiet 1] results counts
        set result [dict get $results interrupted]
        set raw [::sovita::spice::readRaw [file join [dict get $result folder] r.raw]]
        puts [list [dict get $result status] [dict get $result attempt] [dict get $result repeats] [dict get $counts started] \
            [format %.6g [expr {-[lindex [::sovita::spice::vector $raw i(vpad)] 0]}]] [dict get $result notes]]
    }]
    set child [open "|tclsh $script $build" r]
    set owner [pid $child]

    # Wait for ngspice to start, by count of polls, and interrupt it once
    set spice ""
    for {set poll 0} {$poll < 400 && $spice eq ""} {incr poll} {
        after 10
        catch {exec pgrep -P $owner ngspice} spice
        if {![string is integer -strict $spice]} {
            set spice ""
        }
    }
    after 200
    catch {exec kill -INT $spice}
    set said [string trim [read $child]]
    catch {close $child}
    lassign $said status attempt repeats started current notes
    list [expr {$spice ne ""}] $status $attempt $repeats $started $current [string match "*killed by SIGINT*run again with the same deck*" $notes]
} -result {1 ok 0 1 2 0.000298954 1}

test pool-callback-error {an error inside a pool callback ends the call and names the run} -body {
    proc ::sovita::pool::raising {raw} {
        error "planted error in the output check"
    }
    set jobs [list [job fine {resistorDeck 1234}] \
        [dict create id raises deck {resistorDeck 4321} outputs [dict create r.raw ::sovita::pool::raising]]]
    ::sovita::pool::run $build $jobs -quiet 1
} -cleanup {
    rename ::sovita::pool::raising {}
} -returnCodes error -match glob -result {pool: run raises in *-?: planted error in the output check}

cleanupTests
