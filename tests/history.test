package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts history.tcl]

set alternating {2k virgin 2k virgin 2k virgin 2k virgin}
set plan [history::plan 5 8 [list $alternating]]

proc actions {reads key} {
    set found {}
    foreach read $reads {
        foreach cell [dict get $read cells] {
            if {[lindex $cell 0] eq $key} { lappend found [lindex $cell 1] }
        }
    }
    return $found
}

proc index_of {reads key action} {
    set index 0
    foreach read $reads {
        if {[list $key $action] in [dict get $read cells]} { return $index }
        incr index
    }
}

proc change_read {reads index field value} {
    set read [lindex $reads $index]
    dict set read $field $value
    return [lreplace $reads $index $index $read]
}

test plan-reads {eight reads a step with one history word, sixteen with two} -body {
    list [llength $plan] [llength [history::plan 5 8 [list [lrepeat 8 2k] [lrepeat 8 virgin]]]]
} -result {59 115}

test plan-columns {the alternating word gives even columns a 2 kOhm history and odd columns a virgin one} -body {
    set columns {}
    foreach key [history::bisections $plan] {
        lassign $key name range bit
        if {$range eq "verify"} { dict lappend columns $name $bit }
    }
    lsort -stride 2 $columns
} -result {range_change_after_2k {0 2 4 6} range_change_after_virgin {1 3 5 7} same_range_after_2k {0 2 4 6} same_range_after_virgin {1 3 5 7}}

test plan-actions {each bisection has its steps, then one reading of each end} -body {
    list [actions $plan {same_range_after_virgin normal 3}] [actions $plan {range_change_after_2k verify 0}] \
        [actions $plan {same_range_after_2k verify 6}]
} -result {{warmup step step step step step low high} {warmup step step step step step low high} {step step step step step low high}}

test plan-checked {every decision follows its own history} -body {
    history::check $plan
} -result 1

test plan-checked-two-words {a plan with a word of 2 kOhm cells and a word of virgin cells passes too} -body {
    history::check [history::plan 3 8 [list [lrepeat 8 2k] [lrepeat 8 virgin]]]
} -result 1

test check-swapped-cell {a history word whose cell does not match the bisection fails} -body {
    set read [lindex $plan 1]
    dict set read cells [lreplace [dict get $read cells] 0 0 {fixed virgin}]
    history::check [lreplace $plan 1 1 $read]
} -returnCodes error -result {same_range_after_2k normal 0 is decided after a normal read that left 'after_virgin'}

test check-same-range {a history word in the other range before a same-range decision fails} -body {
    history::check [change_read $plan 1 range verify]
} -returnCodes error -result {same_range_after_2k normal 0 is decided after a verify read that left 'after_2k'}

test check-range-change {a history word in the same range before a range-change decision fails} -body {
    set index [index_of $plan {range_change_after_2k normal 0} step]
    history::check [change_read $plan $index-1 range normal]
} -returnCodes error -result {range_change_after_2k normal 0 is decided after a normal read that left 'after_2k'}

test check-start-up {without the warm-up read the first decision follows start-up} -body {
    history::check [lrange $plan 1 end]
} -returnCodes error -result {same_range_after_2k normal 0 is decided within two reads of start-up}

test check-two-reads {a first decision whose read before last differs from the later ones fails} -body {
    history::check [change_read $plan 0 range verify]
} -returnCodes error -result {same_range_after_2k normal 0 is decided after 'verify test normal after_2k normal after_2k' and after 'normal test normal after_2k normal after_2k'}

test check-own-range {a first range-change decision whose last read in its own range differs fails} -body {
    set index [index_of $plan {range_change_after_2k verify 0} warmup]
    history::check [lreplace $plan $index-1 $index-1]
} -returnCodes error -result {range_change_after_2k normal 0 is decided after 'verify test verify after_2k normal test' and after 'verify test verify after_2k normal after_2k'}

test plan-bad-word {a history word must have a cell for each column} -body {
    history::plan 5 8 {{2k virgin}}
} -returnCodes error -result {history word '2k virgin' does not have 8 cells}


test plan-same-range-only {a plan without range changes passes its own check and has no range-change search} -body {
    set plan [history::plan 3 8 {{2k virgin 2k virgin 2k virgin 2k virgin}} 0]
    history::check $plan
    set changes 0
    foreach read $plan {
        foreach cell [dict get $read cells] {
            if {[string match range_change* [lindex $cell 0 0]]} { incr changes }
        }
    }
    set changes
} -result 0

cleanupTests
