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
