#!/usr/bin/env tclsh
# parallel fingers of a flat extracted subcircuit, merged into one instance each

package require Tcl 8.6
namespace eval parallel {}

# kit MOSFETs: four terminals, the model, then key=value parameters
proc parallel::is_mosfet {model} {
    regexp -nocase {^sky130_fd_pr__\S*[np]fet_} $model
}

proc parallel::number {value} {
    if {![string is double -strict $value]} { error "'$value' is not a number" }
    return [expr {double($value)}]
}

proc parallel::parse {line} {
    set fields [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set positional {}
    set parameters [dict create]
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} {
            if {[dict size $parameters]} { error "'$field' follows the parameters" }
            lappend positional $field
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)=([^=]+)$} $field -> key value]} { error "unreadable parameter '$field'" }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} { error "parameter $key is given twice" }
        dict set parameters $key $value
    }
    if {[llength $positional] < 2} { error "no nets and model" }
    return [list [lindex $fields 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# Returns the merged text and the MOSFET count before and after. Lines other than MOSFETs keep
# their text, continuation lines included.
proc parallel::merge {text} {
    set originals {}
    set joined {}
    set numbers {}
    set number 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        incr number
        if {[string match +* $line] && [llength $originals]} {
            lset originals end "[lindex $originals end]\n$line"
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend originals $line
        lappend joined $line
        lappend numbers $number
    }

    # group the devices
    set subckt 0
    set groups [dict create]
    set devices {}
    set before 0
    foreach line $joined number $numbers {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} { incr subckt }
        if {![regexp -nocase {^x} $line]} {
            lappend devices {}
            continue
        }
        if {[catch {parallel::parse $line} device]} { error "line $number: $device: $line" }
        lassign $device name nets model parameters
        if {![parallel::is_mosfet $model]} {
            lappend devices {}
            continue
        }
        if {[llength $nets] != 4} { error "line $number: $name has [llength $nets] terminals, not 4: $line" }
        foreach key {w l} {
            if {![dict exists $parameters $key]} { error "line $number: $name has no $key: $line" }
        }
        set size {}
        foreach key [lsort [dict keys $parameters]] {
            if {$key in {m ad as pd ps}} {
                if {[catch {parallel::number [dict get $parameters $key]} value]} {
                    error "line $number: $name $key: $value: $line"
                }
                if {$key eq "m" && $value <= 0} { error "line $number: $name has m=$value: $line" }
                continue
            }
            set value [dict get $parameters $key]
            lappend size $key [expr {[string is double -strict $value] ? double($value) : [string tolower $value]}]
        }
        lassign [string tolower $nets] drain gate source bulk
        set key [list $subckt [string tolower $model] $gate $bulk [lsort [list $drain $source]] $size]
        dict lappend groups $key [llength $devices]
        lappend devices [list $name $nets $model $parameters]
        incr before
    }
    if {$subckt == 0} { error "no .subckt line" }

    # One instance stands for each group, with m summed and the junctions averaged over it. A
    # finger drawn the other way round gives its drain's junction to the first one's source. The
    # kit divides a device's mismatch by the square root of its mult, not of m, so mult is raised
    # by the same count: the one draw of the group then has the spread of the sum of its fingers.
    set replaced [dict create]
    dict for {key members} $groups {
        if {[llength $members] == 1} continue
        set first [lindex $devices [lindex $members 0]]
        lassign $first name nets model parameters
        set drain [string tolower [lindex $nets 0]]
        set count 0.0
        set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        set present {}
        foreach index $members {
            set other [lindex $devices $index 1]
            set values [lindex $devices $index 3]
            set multiplier [expr {[dict exists $values m] ? double([dict get $values m]) : 1.0}]
            set count [expr {$count + $multiplier}]
            set turned [expr {[string tolower [lindex $other 0]] ne $drain}]
            foreach {key swapped} {ad as as ad pd ps ps pd} {
                if {![dict exists $values $key]} continue
                set target [expr {$turned ? $swapped : $key}]
                dict set sums $target [expr {[dict get $sums $target] + $multiplier * [dict get $values $key]}]
                lappend present $target
            }
        }
        foreach key {ad as pd ps} {
            if {$key in $present} { dict set parameters $key [format %.6g [expr {[dict get $sums $key] / $count}]] }
        }
        dict set parameters m [format %.6g $count]
        set mult [expr {[dict exists $parameters mult] ? [parallel::number [dict get $parameters mult]] : 1.0}]
        dict set parameters mult [format %.6g [expr {$mult * $count}]]
        set fields [concat $name $nets $model]
        dict for {key value} $parameters { lappend fields $key=$value }
        dict set replaced [lindex $members 0] [join $fields]
        foreach index [lrange $members 1 end] { dict set replaced $index "" }
    }

    set lines {}
    set index 0
    foreach original $originals {
        if {![dict exists $replaced $index]} {
            lappend lines $original
        } elseif {[dict get $replaced $index] ne ""} {
            lappend lines [dict get $replaced $index]
        }
        incr index
    }
    return [list [join $lines \n] $before [dict size $groups]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh scripts/parallel.tcl EXTRACTED.spice MERGED.spice"
        exit 1
    }
    lassign $argv input output
    if {[catch {
        set handle [open $input]
        set text [read $handle]
        close $handle
        lassign [parallel::merge $text] merged before after
        set handle [open $output w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr "parallel: $input: $message"
        exit 1
    }
    puts "parallel: $before MOSFETs in $input, $after in $output"
}
