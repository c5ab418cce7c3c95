# read plan of the trip search, so that every decision follows a known read history

package require Tcl 8.6
namespace eval history {}

# A read is a dict with row (test or history), range (normal or verify) and cells, one entry a
# column. A history cell is {fixed KIND}. A test cell is {KEY ACTION}, where KEY is the
# bisection "HISTORY RANGE BIT" and ACTION is warmup, step, low or high.

proc history::test_read {range keys action} {
    return [dict create row test range $range cells [lmap key $keys {list $key $action}]]
}

proc history::history_read {range word} {
    return [dict create row history range $range cells [lmap kind $word {list fixed $kind}]]
}

proc history::keys {name range bits} {
    set keys {}
    for {set bit 0} {$bit < $bits} {incr bit} { lappend keys [list $name $range $bit] }
    return $keys
}

# one pass of a same-range block: each history word and the test read after it, then a test
# read right after a test read
proc history::block_pass {range words bits action} {
    set reads {}
    foreach word $words {
        lappend reads [history_read $range $word]
        set keys {}
        for {set bit 0} {$bit < $bits} {incr bit} { lappend keys [list after_[lindex $word $bit] $range $bit] }
        lappend reads [test_read $range $keys $action]
    }
    lappend reads [test_read $range [keys same_range $range $bits] $action]
    return $reads
}

proc history::change_pass {bits action} {
    return [list [test_read normal [keys range_change normal $bits] $action] \
        [test_read verify [keys range_change verify $bits] $action]]
}

proc history::block {range words bits steps} {
    set reads {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend reads {*}[block_pass $range $words $bits step]
    }
    foreach end {low high} { lappend reads {*}[block_pass $range $words $bits $end] }
    return $reads
}

# A warm-up read, whose decision is not used, stands before the first decision wherever the
# two reads before it would otherwise differ from those before the later ones. The verify
# block follows the range-change search, which ends on a verify read, so it needs none.
proc history::plan {steps bits words} {
    if {$steps < 1} { error "a search needs at least one step, got $steps" }
    foreach word $words {
        if {[llength $word] != $bits} { error "history word '$word' does not have $bits cells" }
    }
    set reads [list [test_read normal [keys same_range normal $bits] warmup]]
    lappend reads {*}[block normal $words $bits $steps]

    lappend reads [test_read verify [keys range_change verify $bits] warmup]
    for {set step 0} {$step < $steps} {incr step} { lappend reads {*}[change_pass $bits step] }
    foreach end {low high} { lappend reads {*}[change_pass $bits $end] }

    lappend reads {*}[block verify $words $bits $steps]
    return $reads
}

# every bisection that the plan feeds
proc history::bisections {reads} {
    set found {}
    foreach read $reads {
        foreach cell [dict get $read cells] {
            lassign $cell key action
            if {$key ne "fixed" && $key ni $found} { lappend found $key }
        }
    }
    return $found
}

# The history that a read gives the cell in column bit of the read after it.
proc history::left_by {read bit} {
    if {[dict get $read row] eq "history"} { return "after_[lindex [dict get $read cells] $bit 1]" }
    return test
}

# Checks that each decision follows the history that its bisection is named after, and that
# the two reads before every decision of a bisection are alike, so its first decision is no
# different from the later ones.
proc history::check {reads} {
    set seen [dict create]
    set index 0
    foreach read $reads {
        set bit 0
        foreach cell [dict get $read cells] {
            lassign $cell key action
            if {$key ne "fixed" && $action ne "warmup"} {
                lassign $key name range
                if {$index < 2} { error "[join $key] is decided within two reads of start-up" }
                set previous [lindex $reads $index-1]
                set left [left_by $previous $bit]
                set same [expr {[dict get $previous range] eq $range}]
                switch -glob -- $name {
                    same_range { set ok [expr {$same && $left eq "test"}] }
                    range_change { set ok [expr {!$same}] }
                    after_* { set ok [expr {$same && $left eq $name}] }
                    default { error "unknown history $name" }
                }
                if {!$ok} {
                    error "[join $key] is decided after a [dict get $previous range] read that left '$left'"
                }
                set before {}
                foreach earlier [lrange $reads $index-2 $index-1] {
                    lappend before [dict get $earlier range] [left_by $earlier $bit]
                }
                if {[dict exists $seen $key] && [dict get $seen $key] ne $before} {
                    error "[join $key] is decided after '[dict get $seen $key]' and after '$before'"
                }
                dict set seen $key $before
            }
            incr bit
        }
        incr index
    }
    return 1
}
