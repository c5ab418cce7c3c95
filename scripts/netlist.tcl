# SPICE text helpers shared by the netlist and deck generators

# one element line, continued with "+" past 110 characters
proc wrap {head items} {
    set lines {}
    set line $head
    foreach item $items {
        if {[string length $line] + [string length $item] > 110} {
            lappend lines $line
            set line "+"
        }
        append line " " $item
    }
    lappend lines $line
    return [join $lines \n]
}

# Copy of the column subcircuit in which the cells of every row outside keep are merged into one
# instance of the lowest of those rows, with m set to their count, so that the bitline keeps the
# load of all its cells. Every other line is kept as it is.
proc merge_rows {text name keep} {
    regsub -all {\n\+} $text " " text
    set lines [split $text \n]

    set idle {}
    foreach line $lines {
        if {[regexp -nocase {^xcell(\d+)\s} $line -> row] && $row ni $keep} { lappend idle $row }
    }
    if {[llength $idle] == 0} { error "no rows outside '$keep' to merge" }
    set spare [tcl::mathfunc::min {*}$idle]

    set found 0
    set ports {}
    set merged {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> all]} {
            foreach port $all {
                if {[regexp {^(?:FG|WS|FN)(\d+)$} $port -> row] && $row in $idle && $row != $spare} continue
                lappend ports $port
            }
            lappend merged [wrap ".subckt $name" $ports]
            incr found
        } elseif {[regexp -nocase {^xcell(\d+)\s} $line -> row] && $row in $idle} {
            if {$row == $spare} { lappend merged "$line m=[llength $idle]" }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend merged ".ends $name"
        } else {
            lappend merged $line
        }
    }
    if {$found != 1} { error "expected one .subckt line, found $found" }
    return [dict create text [join $merged \n] ports $ports spare $spare count [llength $idle]]
}

# Wiring capacitors of a flat extracted column, laid onto the nets of its schematic. Names are
# compared without case. An end on an idle row's FG, WS or FN net moves to the spare row's, an end
# on a net inside a block (x1_n) goes to VSS, a capacitor with both ends inside blocks or on one
# net is dropped, and those left between the same two nets are summed. Returns the element lines
# and the capacitance dropped, in farads.
proc wiring_capacitors {extracted nets idle spare} {
    set known [lmap net $nets { string tolower $net }]
    set sums [dict create]
    set dropped 0.0
    foreach line [split $extracted \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} continue
        set ends {}
        foreach net [list $first $second] {
            set net [string tolower $net]
            if {[regexp {^(fg|ws|fn)(\d+)$} $net -> kind row] && $row in $idle} { set net $kind$spare }
            lappend ends [expr {$net in $known ? $net : ""}]
        }
        lassign $ends first second
        if {$first eq "" && $second eq ""} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        if {$first eq ""} { set first vss }
        if {$second eq ""} { set second vss }
        if {$first eq $second} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        set pair [lsort [list $first $second]]
        dict set sums $pair [expr {([dict exists $sums $pair] ? [dict get $sums $pair] : 0.0) + $value}]
    }
    set lines {}
    set index 0
    dict for {pair value} $sums { lappend lines [format "cwire%d %s %s %.6g" [incr index] {*}$pair $value] }
    return [list $lines $dropped]
}
