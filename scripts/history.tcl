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

proc history::word_keys {name range word} {
    set keys {}
    set bit 0
    foreach kind $word { lappend keys [list ${name}_after_$kind $range $bit]; incr bit }
    return $keys
}

# one pass of a same-range block: each history word and a test read right after it
proc history::block_pass {range words action} {
    set reads {}
    foreach word $words {
        lappend reads [history_read $range $word] [test_read $range [word_keys same_range $range $word] $action]
    }
    return $reads
}

# One pass of the range-change search: each test read follows a history word in the other range,
# and the last read in its own range was a history word too. The mirror reference of each range
# recovers over more than one read, so a test read in its own range there would make every
# decision follow the one before.
proc history::change_pass {words action} {
    set reads {}
    foreach word $words {
        lappend reads [history_read verify $word] [test_read normal [word_keys range_change normal $word] $action] \
            [history_read normal $word] [test_read verify [word_keys range_change verify $word] $action]
    }
    return $reads
}

proc history::passes {kind arguments steps} {
    set reads {}
    for {set step 0} {$step < $steps} {incr step} { lappend reads {*}[$kind {*}$arguments step] }
    foreach end {low high} { lappend reads {*}[$kind {*}$arguments $end] }
    return $reads
}

# Warm-up reads, whose decisions are not used, stand before the first decision of a search
# wherever the reads before it would otherwise differ from those before the later ones. The
# verify block follows the range-change search, which ends on a verify test read; without that
# search it gets a warm-up of its own.
proc history::plan {steps bits words {changes 1}} {
    if {$steps < 1} { error "a search needs at least one step, got $steps" }
    if {[llength $words] == 0} { error "the plan needs at least one history word" }
    foreach word $words {
        if {[llength $word] != $bits} { error "history word '$word' does not have $bits cells" }
    }
    set last [lindex $words end]

    set reads [list [test_read normal [word_keys same_range normal [lindex $words 0]] warmup]]
    lappend reads {*}[passes block_pass [list normal $words] $steps]

    if {$changes} {
        lappend reads [history_read normal $last] [test_read verify [word_keys range_change verify $last] warmup]
        lappend reads {*}[passes change_pass [list $words] $steps]
    } else {
        lappend reads [history_read verify $last] [test_read verify [word_keys same_range verify $last] warmup]
    }

    lappend reads {*}[passes block_pass [list verify $words] $steps]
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

# the read before index in the given range, or an empty string
proc history::last_in {reads index range} {
    for {set earlier [expr {$index - 1}]} {$earlier >= 0} {incr earlier -1} {
        if {[dict get [lindex $reads $earlier] range] eq $range} { return [lindex $reads $earlier] }
    }
    return ""
}

# Checks that each decision follows the history that its bisection is named after, and that the
# two reads before every decision of a bisection, and the last read in its own range, are alike,
# so its first decision is no different from the later ones.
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
                if {![regexp {^(same_range|range_change)_(after_.*)$} $name -> order wanted]} {
                    error "unknown history $name"
                }
                if {$same != ($order eq "same_range") || $left ne $wanted} {
                    error "[join $key] is decided after a [dict get $previous range] read that left '$left'"
                }
                set before {}
                foreach earlier [list [lindex $reads $index-2] $previous [last_in $reads $index $range]] {
                    if {$earlier eq ""} {
                        lappend before none
                    } else {
                        lappend before [dict get $earlier range] [left_by $earlier $bit]
                    }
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
