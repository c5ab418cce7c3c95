# the 16-word test pattern of the readback and access benches

namespace eval pattern {
    variable words 16
    variable bits 8
    variable ohms {2k 2e3 5k 5e3 50k 50e3 virgin 10e6}
    variable trip {normal 155e3 verify 15.5e3}
}

# word 0 all 2 kOhm, word 1 seven 2 kOhm and one 50 kOhm cell, word 2 all virgin,
# the rest a fixed mix
proc pattern::kind {word bit} {
    if {$word == 0} { return 2k }
    if {$word == 1} { return [expr {$bit == 3 ? "50k" : "2k"}] }
    if {$word == 2} { return virgin }
    return [lindex {2k 5k 50k virgin} [expr {($word + 3 * $bit + ($word * $bit) % 3) % 4}]]
}

proc pattern::ohms {word bit} {
    variable ohms
    return [dict get $ohms [kind $word $bit]]
}

proc pattern::expected {word bit range} {
    variable trip
    return [expr {[ohms $word $bit] < [dict get $trip $range]}]
}

proc pattern::word_value {word range} {
    variable bits
    set value 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set value [expr {$value | ([expected $word $bit $range] << $bit)}]
    }
    return $value
}

# readback order: every word in the normal range, an inhibit-only program
# operation, a read straight after it, then every word in the verify range
proc pattern::readback_ops {} {
    variable words
    set ops {}
    for {set word 0} {$word < $words} {incr word} { lappend ops [list read $word normal] }
    lappend ops {program 2 0}
    lappend ops {read 0 normal}
    for {set word 0} {$word < $words} {incr word} { lappend ops [list read $word verify] }
    return $ops
}
