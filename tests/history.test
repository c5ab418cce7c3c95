package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts history.tcl]

set alternating {2k virgin 2k virgin 2k virgin 2k virgin}
set plan [history::plan 5 8 [list $alternating]]

proc decisions {reads key} {
    set found {}
    foreach read $reads {
        foreach cell [dict get $read cells] {
            if {[lindex $cell 0] eq $key} { lappend found [lindex $cell 1] }
        }
    }
    return $found
}

proc first_index {reads action} {
    set index 0
    foreach read $reads {
        if {[lindex [dict get $read cells] 0 1] eq $action} { return $index }
        incr index
    }
}

test plan-reads {eight reads a step with one history word, twelve with two} -body {
    list [llength $plan] [llength [history::plan 5 8 [list [lrepeat 8 2k] [lrepeat 8 virgin]]]]
} -result {58 86}

test plan-columns {the alternating word gives even columns a 2 kOhm history and odd columns a virgin one} -body {
    set columns {}
    foreach key [history::bisections $plan] {
        lassign $key name range bit
        if {$range eq "verify"} { dict lappend columns $name $bit }
    }
    lsort -stride 2 $columns
} -result {after_2k {0 2 4 6} after_virgin {1 3 5 7} range_change {0 1 2 3 4 5 6 7} same_range {0 1 2 3 4 5 6 7}}

test plan-decisions {each bisection has its steps, then one reading of each end} -body {
    list [decisions $plan {after_virgin normal 3}] [decisions $plan {range_change verify 0}] \
        [decisions $plan {same_range normal 7}]
} -result {{step step step step step low high} {warmup step step step step step low high} {warmup step step step step step low high}}

test plan-checked {every decision follows its own history} -body {
    history::check $plan
} -result 1

test check-swapped-cell {a history word whose cell does not match the bisection fails} -body {
    set read [lindex $plan 1]
    dict set read cells [lreplace [dict get $read cells] 0 0 {fixed virgin}]
    history::check [lreplace $plan 1 1 $read]
} -returnCodes error -result {after_2k normal 0 is decided after a normal read that left 'after_virgin'}

test check-same-range {a range change before a same-range decision fails} -body {
    set read [lindex $plan 2]
    dict set read range verify
    history::check [lreplace $plan 2 2 $read]
} -returnCodes error -result {same_range normal 0 is decided after a verify read that left 'test'}

test check-range-change {a range-change search without its warm-up read starts after a read of its own range} -body {
    set index [expr {[first_index [lrange $plan 1 end] warmup] + 1}]
    history::check [lreplace $plan $index $index]
} -returnCodes error -result {range_change normal 0 is decided after a normal read that left 'test'}

test check-start-up {without the warm-up read the first decision follows start-up} -body {
    history::check [lrange $plan 1 end]
} -returnCodes error -result {after_2k normal 0 is decided within two reads of start-up}

test check-two-reads {a first decision whose read before last differs from the later ones fails} -body {
    set read [lindex $plan 0]
    dict set read range verify
    history::check [lreplace $plan 0 0 $read]
} -returnCodes error -result {after_2k normal 0 is decided after 'verify test normal after_2k' and after 'normal test normal after_2k'}

test plan-bad-word {a history word must have a cell for each column} -body {
    history::plan 5 8 {{2k virgin}}
} -returnCodes error -result {history word '2k virgin' does not have 8 cells}

cleanupTests
