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

# The same merge for a flat extracted column, whose cells are bare devices on the FG, WS and FN
# nets of their rows. Every idle row's nets become the spare row's, each group of devices that then
# sit on the spare row's nets with equal terminals (drain and source in either order) and size
# becomes one device with m set to the group's size, and a capacitor left with both ends on one
# net is dropped.
proc merge_flat_rows {text name keep} {
    regsub -all {\n\+} $text " " text
    set lines [split $text \n]

    set header [lsearch -inline -regexp -nocase $lines {^\.subckt\s}]
    if {$header eq ""} { error "no .subckt line in the extracted column" }
    set idle {}
    foreach port [lrange $header 2 end] {
        if {[regexp {^FG(\d+)$} $port -> row] && $row ni $keep} { lappend idle $row }
    }
    if {[llength $idle] == 0} { error "no rows outside '$keep' to merge" }
    set spare [tcl::mathfunc::min {*}$idle]
    set rename {}
    foreach row $idle {
        foreach kind {FG WS FN} { dict set rename $kind$row $kind$spare }
    }
    set spare_nets [list FG$spare WS$spare FN$spare]

    set ports {}
    set merged {}
    set groups [dict create]
    set order {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            foreach port [lrange $line 2 end] {
                if {[regexp {^(?:FG|WS|FN)(\d+)$} $port -> row] && $row in $idle && $row != $spare} continue
                lappend ports $port
            }
            lappend merged [wrap ".subckt $name" $ports]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend merged ".ends $name"
        } elseif {[regexp -nocase {^([xc])\S*\s} $line -> kind]} {
            set element [lindex $line 0]
            set count [expr {[string equal -nocase $kind x] ? 4 : 2}]
            set nets [lmap net [lrange $line 1 $count] { expr {[dict exists $rename $net] ? [dict get $rename $net] : $net} }]
            set rest [lrange $line [expr {$count + 1}] end]
            if {[string equal -nocase $kind c]} {
                if {[lindex $nets 0] ne [lindex $nets 1]} { lappend merged [join [concat $element $nets $rest]] }
                continue
            }
            set on_spare 0
            foreach net $nets { if {$net in $spare_nets} { set on_spare 1 } }
            if {!$on_spare} {
                lappend merged $line
                continue
            }
            set size [lsearch -all -inline -regexp -nocase $rest {^(w|l|m|nf)=}]
            lassign $nets drain gate source body
            set key [concat [lsort [list $drain $source]] $gate $body [lindex $rest 0] [lsort $size]]
            if {![dict exists $groups $key]} {
                lappend order $key
                lappend merged "@group [llength $order]"
                dict set groups $key [list [concat $element $nets $rest] 0]
            }
            dict set groups $key [list [lindex [dict get $groups $key] 0] [expr {[lindex [dict get $groups $key] 1] + 1}]]
        } else {
            lappend merged $line
        }
    }

    set result {}
    foreach line $merged {
        if {[regexp {^@group (\d+)$} $line -> index]} {
            lassign [dict get $groups [lindex $order $index-1]] device copies
            if {$copies % [llength $idle] != 0} {
                error "[lindex $device 0]: $copies devices merge onto the spare row's nets, not a multiple of [llength $idle]"
            }
            lappend result "[join $device] m=$copies"
        } else {
            lappend result $line
        }
    }
    return [dict create text [join $result \n] ports $ports spare $spare count [llength $idle]]
}
